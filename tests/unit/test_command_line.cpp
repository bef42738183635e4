#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using Catch::Matchers::ContainsSubstring;

namespace {

struct Outcome {
    int status = -1;
    std::string output;
};

// run the built tool
Outcome tool(const std::string& arguments)
{
    const char* path = std::getenv("UDL_TOOL");
    REQUIRE(path);
    std::string command = "'" + std::string(path) + "' " + arguments + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    REQUIRE(pipe);
    Outcome outcome;
    char buffer[4096];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        outcome.output.append(buffer, count);
    int status = pclose(pipe);
    if (WIFEXITED(status))
        outcome.status = WEXITSTATUS(status);
    return outcome;
}

const std::string unknown_cell = "--config tests/cases/config/unknown_cell.toml";

}

TEST_CASE("options are accepted before the command", "[command]")
{
    for (const std::string& arguments : {unknown_cell + " run", unknown_cell + " check kit", unknown_cell + " check"}) {
        INFO(arguments);
        Outcome outcome = tool(arguments);
        CHECK(outcome.status == 2);
        CHECK_THAT(outcome.output, ContainsSubstring("unknown_cell.toml:2"));
    }
}

TEST_CASE("options are accepted after the command", "[command]")
{
    for (const std::string& arguments : {"run " + unknown_cell, "check kit " + unknown_cell, "check " + unknown_cell,
                                         "check " + unknown_cell + " kit"}) {
        INFO(arguments);
        Outcome outcome = tool(arguments);
        CHECK(outcome.status == 2);
        CHECK_THAT(outcome.output, ContainsSubstring("unknown_cell.toml:2"));
    }
}

TEST_CASE("every option is accepted after the command", "[command]")
{
    Outcome outcome = tool("run --jobs 1 --cache build/test-unknown-cell/cache --no-cache --launcher env "
                           "--split-states " + unknown_cell);
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.output, ContainsSubstring("unknown_cell.toml:2"));
}

TEST_CASE("an unknown option or a missing value is refused on either side of the command", "[command]")
{
    for (const std::string& arguments : {"--colour run " + unknown_cell, "run --colour " + unknown_cell,
                                         "check kit --colour " + unknown_cell, unknown_cell + " run --jobs",
                                         unknown_cell + " run --jobs many", "run " + unknown_cell + " extra"}) {
        INFO(arguments);
        Outcome outcome = tool(arguments);
        CHECK(outcome.status == 2);
        CHECK_THAT(outcome.output, ContainsSubstring("udleaksheet: "));
        CHECK_THAT(outcome.output, !ContainsSubstring("unknown_cell.toml:2"));
    }
}

TEST_CASE("option errors exit 2 with the parser's message, as configuration errors do", "[command]")
{
    Outcome letters = tool("--jobs abc run " + unknown_cell);
    CHECK(letters.status == 2);
    CHECK_THAT(letters.output, ContainsSubstring("--jobs"));
    CHECK_THAT(letters.output, ContainsSubstring("abc"));

    Outcome none = tool(unknown_cell);
    CHECK(none.status == 2);
    CHECK_THAT(none.output, ContainsSubstring("subcommand"));

    Outcome unknown = tool("--colour run " + unknown_cell);
    CHECK(unknown.status == 2);
    CHECK_THAT(unknown.output, ContainsSubstring("--colour"));

    Outcome help = tool("--help");
    CHECK(help.status == 0);
    CHECK_THAT(help.output, ContainsSubstring("run"));
}
