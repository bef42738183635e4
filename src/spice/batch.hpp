#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "spice/decks.hpp"
#include "spice/job.hpp"

namespace udl {

// one logical job
struct JobGroup {
    std::vector<Job> jobs;
    std::string error;   // failed deck build
};

template <typename Build>
JobGroup per_state(const DeckSettings& settings, unsigned states, Build build)
{
    JobGroup group;
    try {
        if (!settings.split_states)
            group.jobs.push_back(build(settings));
        for (unsigned state = 0; settings.split_states && state < states; ++state) {
            DeckSettings one = settings;
            one.states.assign(1, state);
            group.jobs.push_back(build(one));
        }
    } catch (const Error& fault) {
        group.jobs.clear();
        group.error = fault.what();
    }
    return group;
}

// groups for one pool call
class Batch {
public:
    std::size_t add(JobGroup group);
    const std::vector<Job>& jobs() const { return jobs_; }
    std::size_t size() const { return members_.size(); }
    JobResult merged(const std::vector<JobResult>& results, std::size_t member) const;

private:
    std::vector<Job> jobs_;
    std::vector<std::vector<std::size_t>> members_;
    std::vector<std::string> errors_;
};

}
