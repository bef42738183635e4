#include "common/command.hpp"

#include <cerrno>
#include <cstdlib>
#include <cstring>

#include <fcntl.h>
#include <spawn.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include "common/error.hpp"

extern char** environ;

namespace udl {

std::vector<std::string> split_command(const std::string& text)
{
    std::vector<std::string> words;
    std::string word;
    bool in_word = false;
    for (std::size_t i = 0; i < text.size(); ++i) {
        char c = text[i];
        if (c == ' ' || c == '\t' || c == '\n') {
            if (in_word)
                words.push_back(word);
            word.clear();
            in_word = false;
            continue;
        }
        in_word = true;
        if (c == '\'') {
            auto end = text.find('\'', i + 1);
            if (end == std::string::npos)
                throw Error("launcher \"" + text + "\": unterminated single quote");
            word += text.substr(i + 1, end - i - 1);
            i = end;
        } else if (c == '"') {
            std::size_t j = i + 1;
            for (; j < text.size() && text[j] != '"'; ++j) {
                if (text[j] == '\\' && j + 1 < text.size() && (text[j + 1] == '"' || text[j + 1] == '\\'))
                    ++j;
                word += text[j];
            }
            if (j >= text.size())
                throw Error("launcher \"" + text + "\": unterminated double quote");
            i = j;
        } else if (c == '\\') {
            if (i + 1 >= text.size())
                throw Error("launcher \"" + text + "\": trailing backslash");
            word += text[++i];
        } else {
            word += c;
        }
    }
    if (in_word)
        words.push_back(word);
    return words;
}

std::string find_program(const std::string& command)
{
    std::vector<std::string> words = split_command(command);
    if (words.empty() || words.front().empty())
        throw Error("no program given in '" + command + "'");
    const std::string& program = words.front();
    auto runnable = [](const std::string& file) {
        struct stat status {};
        return ::stat(file.c_str(), &status) == 0 && S_ISREG(status.st_mode) && ::access(file.c_str(), X_OK) == 0;
    };
    if (program.find('/') != std::string::npos) {
        if (runnable(program))
            return program;
        throw Error("program '" + program + "' is not an executable file");
    }

    const char* path = std::getenv("PATH");
    std::string folders = path ? path : "";
    std::size_t start = 0;
    for (;;) {
        std::size_t end = folders.find(':', start);
        std::string folder = folders.substr(start, end == std::string::npos ? std::string::npos : end - start);
        std::string file = (folder.empty() ? "." : folder) + "/" + program;
        if (runnable(file))
            return file;
        if (end == std::string::npos)
            break;
        start = end + 1;
    }
    throw Error("program '" + program + "' is not found on PATH (" + folders + ")");
}

Captured run_captured(const std::vector<std::string>& words)
{
    std::string command;
    for (const std::string& word : words)
        command += (command.empty() ? "" : " ") + word;
    if (words.empty() || words.front().empty())
        throw Error("cannot run '" + command + "': no program given");

    // close-on-exec keeps the write end out of processes that other threads start, which would hold off EOF
    int pipe_ends[2];
    if (pipe2(pipe_ends, O_CLOEXEC) != 0)
        throw Error("cannot run '" + command + "': pipe: " + std::strerror(errno));

    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addclose(&actions, pipe_ends[0]);
    posix_spawn_file_actions_adddup2(&actions, pipe_ends[1], STDOUT_FILENO);
    posix_spawn_file_actions_adddup2(&actions, pipe_ends[1], STDERR_FILENO);
    posix_spawn_file_actions_addclose(&actions, pipe_ends[1]);
    posix_spawn_file_actions_addopen(&actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0);

    std::vector<std::string> copies = words;
    std::vector<char*> arguments;
    for (std::string& word : copies)
        arguments.push_back(word.data());
    arguments.push_back(nullptr);

    pid_t child = 0;
    int status = posix_spawnp(&child, arguments[0], &actions, nullptr, arguments.data(), environ);
    posix_spawn_file_actions_destroy(&actions);
    close(pipe_ends[1]);
    if (status != 0) {
        close(pipe_ends[0]);
        throw Error("cannot run '" + command + "': " + std::strerror(status));
    }

    Captured captured;
    char buffer[4096];
    for (;;) {
        ssize_t count = read(pipe_ends[0], buffer, sizeof buffer);
        if (count > 0)
            captured.output.append(buffer, static_cast<std::size_t>(count));
        else if (count == 0 || errno != EINTR)
            break;
    }
    close(pipe_ends[0]);

    int exit_status = 0;
    while (waitpid(child, &exit_status, 0) < 0)
        if (errno != EINTR)
            throw Error("cannot run '" + command + "': waitpid: " + std::strerror(errno));
    captured.signalled = WIFSIGNALED(exit_status);
    captured.status = captured.signalled ? WTERMSIG(exit_status) : WIFEXITED(exit_status) ? WEXITSTATUS(exit_status) : -1;
    return captured;
}

}
