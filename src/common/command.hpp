#pragma once

#include <string>
#include <vector>

namespace udl {

// sh-style word split
std::vector<std::string> split_command(const std::string& text);

// a program run to its end with stdin from /dev/null and stdout and stderr together
struct Captured {
    std::string output;
    bool signalled = false;
    int status = 0;          // exit status, or the signal
};

// throws Error naming the command when it cannot be started
Captured run_captured(const std::vector<std::string>& words);

// the file that the first word of a command runs, searched on PATH unless it holds a slash; throws Error naming
// the program when no executable file is found
std::string find_program(const std::string& command);

}
