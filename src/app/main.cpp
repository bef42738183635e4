#include <iostream>
#include <string>

#include <CLI/CLI.hpp>

#include "app/flow.hpp"
#include "app/shift.hpp"
#include "common/error.hpp"

int main(int argc, char** argv)
{
    CLI::App app{"static leakage of sg13g2 standard cells in ngspice"};
    app.require_subcommand(1);

    // options around the command
    app.fallthrough();

    udl::Options options;
    std::string config = options.config.string();
    int jobs = 0;
    std::string cache;
    std::string launcher;
    app.add_option("--config", config, "configuration file")->capture_default_str();
    app.add_option("--jobs", jobs, "ngspice workers");
    app.add_option("--cache", cache, "cache folder");
    app.add_flag("--no-cache", options.no_cache, "run every job, store nothing");
    app.add_flag("--split-states", options.split_states, "one ngspice process per state (benchmark)");
    app.add_option("--launcher", launcher, "prefix for each ngspice process, e.g. \"srun --ntasks=1\"");

    CLI::App* run = app.add_subcommand("run", "characterise, check in build/stage, publish to build/lib");
    CLI::App* check = app.add_subcommand("check", "the checks again on the staged files");
    CLI::App* leakage = app.add_subcommand("leakage", "the leakage decks alone, timed, for the benchmark");
    CLI::App* sweep = app.add_subcommand("sweep", "the temperature sweep of the published cells, its report and plots");
    CLI::App* model = app.add_subcommand("model", "fit the devices, predict every published state and list the misses");
    CLI::App* shift = app.add_subcommand("shift", "leakage with l doubled in each off stack, for the stack fault");
    std::string which = "all";
    check->add_option("which", which, "readback, playback, capacitance, kit, sta or all")->capture_default_str();

    // option errors are configuration errors, so they exit 2 rather than with CLI11's own codes
    try {
        app.parse(argc, argv);
    } catch (const CLI::CallForHelp& help) {
        return app.exit(help);
    } catch (const CLI::CallForAllHelp& help) {
        return app.exit(help);
    } catch (const CLI::ParseError& fault) {
        std::cerr << "udleaksheet: " << fault.what() << "\n";
        return 2;
    }

    options.config = config;
    if (app.count("--jobs"))
        options.jobs = jobs;
    if (app.count("--cache"))
        options.cache = cache;
    if (app.count("--launcher"))
        options.launcher = launcher;
    options.command_line = "udleaksheet";
    if (config != "udleaksheet.toml")
        options.command_line += " --config " + config;
    options.command_line += " run";

    try {
        if (*run)
            return udl::run_command(options, std::cout, std::cerr);
        if (*sweep)
            return udl::sweep_command(options, std::cout, std::cerr);
        if (*model)
            return udl::model_command(options, std::cout, std::cerr);
        if (*shift)
            return udl::shift_command(options, std::cout, std::cerr);
        if (*leakage)
            return udl::leakage_command(options, std::cout, std::cerr);
        return udl::check_command(options, which, std::cout, std::cerr);
    } catch (const std::exception& fault) {
        std::cerr << "udleaksheet: " << fault.what() << "\n";
        return 2;
    }
}
