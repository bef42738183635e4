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
};

// Runs each job as "LAUNCHER ngspice -b deck.sp" in its worker's folder with
// OMP_NUM_THREADS=1 and PDK set, looks in the cache first, stores passed jobs,
// and prints "[done/total] kind cell corner cached|run" per finished job.
// An entry that fails its digest check or no longer parses is erased and the
// job is run again, and the result and the progress line say so.
std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolSettings& settings, const Cache& cache,
                                std::ostream& progress);

// one ngspice process; returns exit status, fills out and err
int run_ngspice(const std::filesystem::path& folder, const std::string& deck, const PoolSettings& settings,
                std::string& out, std::string& err);

}
