#include "spice/pool.hpp"

#include <atomic>
#include <cerrno>
#include <chrono>
#include <cstring>
#include <exception>
#include <fstream>
#include <mutex>
#include <ostream>
#include <thread>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "common/command.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/parser.hpp"

extern char** environ;

namespace udl {

namespace {

void write_file(const std::filesystem::path& file, const std::string& text)
{
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out)
        throw Error(file.string() + ": cannot write");
}

void prepare_folder(const std::filesystem::path& folder, const PoolSettings& settings, const std::string& deck)
{
    std::error_code code;
    std::filesystem::create_directories(folder, code);
    if (code)
        throw Error(folder.string() + ": cannot create run folder: " + code.message());
    for (const auto& entry : std::filesystem::directory_iterator(folder)) {
        std::filesystem::remove_all(entry.path(), code);
        if (code)
            throw Error(entry.path().string() + ": cannot remove: " + code.message());
    }

    std::filesystem::copy_file(settings.spiceinit, folder / ".spiceinit",
                               std::filesystem::copy_options::overwrite_existing, code);
    if (code)
        throw Error(settings.spiceinit.string() + ": cannot copy to " + folder.string() + ": " + code.message());
    write_file(folder / "deck.sp", deck);
}

}

std::vector<std::string> child_environment(const PoolSettings& settings)
{
    std::vector<std::string> variables;
    for (char** entry = environ; *entry; ++entry) {
        std::string_view text(*entry);
        bool root = !settings.pdk_root.empty() && text.rfind("PDK_ROOT=", 0) == 0;
        if (text.rfind("OMP_NUM_THREADS=", 0) != 0 && text.rfind("PDK=", 0) != 0 && !root)
            variables.emplace_back(text);
    }
    // every deck also sets num_threads=1, because ngspice 45 takes two threads at setup whatever this says
    variables.push_back("OMP_NUM_THREADS=1");
    variables.push_back("PDK=" + settings.pdk);
    if (!settings.pdk_root.empty())
        variables.push_back("PDK_ROOT=" + std::filesystem::absolute(settings.pdk_root).lexically_normal().string());
    return variables;
}

namespace {

std::vector<char*> pointers(std::vector<std::string>& words)
{
    std::vector<char*> result;
    for (auto& word : words)
        result.push_back(word.data());
    result.push_back(nullptr);
    return result;
}

void write_message(int fd, const char* text)
{
    auto ignored = ::write(fd, text, std::strlen(text));
    (void)ignored;
}

}

int run_ngspice(const std::filesystem::path& folder, const std::string& deck, const PoolSettings& settings,
                std::string& out, std::string& err)
{
    prepare_folder(folder, settings, deck);

    std::vector<std::string> command = split_command(settings.launcher);
    command.push_back(settings.ngspice);
    command.push_back("-b");
    command.push_back("deck.sp");
    std::vector<std::string> environment = child_environment(settings);
    std::vector<char*> argv = pointers(command);
    std::vector<char*> envp = pointers(environment);
    const std::string directory = folder.string();
    const std::string failure = "udleaksheet: cannot start " + command.front() + "\n";

    // the descriptors are close-on-exec, so a process forked by another worker never holds them
    auto out_file = folder / "stdout.txt";
    auto err_file = folder / "stderr.txt";
    int out_fd = ::open(out_file.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    int err_fd = ::open(err_file.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    int null_fd = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
    if (out_fd < 0 || err_fd < 0 || null_fd < 0) {
        for (int fd : {out_fd, err_fd, null_fd})
            if (fd >= 0)
                ::close(fd);
        throw Error(folder.string() + ": cannot open ngspice output files: " + std::strerror(errno));
    }

    pid_t pid = ::fork();
    if (pid == 0) {
        // only async-signal-safe calls between fork and exec
        if (::chdir(directory.c_str()) != 0 || ::dup2(null_fd, 0) < 0 || ::dup2(out_fd, 1) < 0 ||
            ::dup2(err_fd, 2) < 0)
            ::_exit(127);
        ::execvpe(argv[0], argv.data(), envp.data());
        write_message(2, failure.c_str());
        ::_exit(127);
    }
    ::close(out_fd);
    ::close(err_fd);
    ::close(null_fd);
    if (pid < 0)
        throw Error(std::string("cannot fork for ngspice: ") + std::strerror(errno));

    int status = 0;
    while (::waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR)
            throw Error(std::string("cannot wait for ngspice: ") + std::strerror(errno));
    }

    out = read_file(out_file, "ngspice output");
    err = read_file(err_file, "ngspice output");
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    if (WIFSIGNALED(status))
        return 128 + WTERMSIG(status);
    return -1;
}

std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolSettings& settings, const Cache& cache,
                                std::ostream& progress)
{
    if (settings.workers < 1)
        throw Error("job count must be at least 1, not " + std::to_string(settings.workers));
    if (settings.spiceinit.empty() || !std::filesystem::is_regular_file(settings.spiceinit))
        throw Error(settings.spiceinit.string() + ": .spiceinit not found");
    split_command(settings.launcher);

    std::vector<JobResult> results(jobs.size());
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stop{false};
    std::mutex lock;
    std::size_t done = 0;
    std::exception_ptr failure;
    const int width = static_cast<int>(std::to_string(jobs.size()).size());

    auto work = [&](const std::filesystem::path& folder) {
        for (std::size_t index = next++; index < jobs.size() && !stop; index = next++) {
            try {
                const Job& job = jobs[index];
                const auto start = std::chrono::steady_clock::now();
                JobResult result;
                bool cached = false;

                std::string key;
                std::string rejection;
                if (cache.enabled()) {
                    key = cache.key(job.deck);
                    auto entry = cache.load(key);
                    if (entry) {
                        std::string out, err;
                        if (unpack_output(entry.content, out, err))
                            result = parse_output(job, out, err, 0);
                        cached = result.ok;
                        if (!cached)
                            rejection = "cache entry no longer parsed";
                    } else if (entry.state == CacheEntry::State::failed) {
                        rejection = "cache entry failed its check";
                    }
                    if (!rejection.empty())
                        cache.erase(key);
                }

                if (!cached) {
                    std::string out, err;
                    int status = run_ngspice(folder, job.deck, settings, out, err);
                    result = parse_output(job, out, err, status);
                    // an entry whose stdout holds the separator could not be split again, so it is not kept
                    if (result.ok && cache.enabled() && out.find(stderr_separator) == std::string::npos)
                        cache.store(key, result.output);
                }
                result.cached = cached;
                result.entry_rejected = !rejection.empty();
                if (cached)
                    result.cache_entry = cache.path(key);
                result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

                std::lock_guard<std::mutex> guard(lock);
                ++done;
                progress << fmt::format("[{:>{}}/{}] {} {} {} ", done, width, jobs.size(), job.kind, job.cell,
                                        job.corner)
                         << (cached ? std::string("cached") : fmt::format("run {:.1f} s", result.seconds))
                         << (result.ok ? "" : " failed") << (rejection.empty() ? "" : ", " + rejection)
                         << std::endl;
                results[index] = std::move(result);
            } catch (...) {
                std::lock_guard<std::mutex> guard(lock);
                if (!failure)
                    failure = std::current_exception();
                stop = true;
            }
        }
    };

    const std::size_t count = std::min<std::size_t>(static_cast<std::size_t>(settings.workers), jobs.size());
    std::vector<std::thread> threads;
    for (std::size_t worker = 0; worker < count; ++worker)
        threads.emplace_back(work, settings.runs / ("worker-" + std::to_string(worker + 1)));
    for (auto& thread : threads)
        thread.join();

    if (failure)
        std::rethrow_exception(failure);
    return results;
}

}
