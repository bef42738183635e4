#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "spice/cache.hpp"
#include "spice/job.hpp"

namespace udl {

struct PoolSettings {
    int workers = 2;
    std::filesystem::path runs = "build/runs";   // worker-N below
    std::filesystem::path spiceinit;             // copied beside every deck
    std::string launcher;                        // split on blanks, quotes respected
    std::string ngspice = "ngspice";
    std::string pdk = "ihp-sg13g2";              // PDK in ngspice's environment
    std::filesystem::path pdk_root;              // PDK_ROOT for ngspice, made absolute; empty keeps the caller's
};

// ngspice's environment: one thread, PDK, and PDK_ROOT absolute because ngspice runs in a worker folder
std::vector<std::string> child_environment(const PoolSettings& settings);

// cache first, then ngspice
std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolSettings& settings, const Cache& cache,
                                std::ostream& progress);

// returns the exit status
int run_ngspice(const std::filesystem::path& folder, const std::string& deck, const PoolSettings& settings,
                std::string& out, std::string& err);

}
