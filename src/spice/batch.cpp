#include "spice/batch.hpp"

#include <utility>

#include "common/error.hpp"

namespace udl {

std::size_t Batch::add(JobGroup group)
{
    members_.emplace_back();
    errors_.push_back(group.error);
    for (Job& job : group.jobs) {
        members_.back().push_back(jobs_.size());
        jobs_.push_back(std::move(job));
    }
    return members_.size() - 1;
}

JobResult Batch::merged(const std::vector<JobResult>& results, std::size_t member) const
{
    if (member >= members_.size() || results.size() != jobs_.size())
        throw Error("batch: no results for member " + std::to_string(member));
    JobResult merged;
    merged.ok = errors_[member].empty();
    merged.error = errors_[member];
    merged.cached = merged.ok;
    if (!merged.ok)
        return merged;
    for (std::size_t index : members_[member]) {
        const JobResult& result = results[index];
        if (!result.ok) {
            merged.ok = false;
            merged.error = result.error;
            merged.output = result.output;
            merged.exit_status = result.exit_status;
            merged.rows.clear();
            return merged;
        }
        merged.rows.insert(merged.rows.end(), result.rows.begin(), result.rows.end());
        merged.seconds += result.seconds;
        merged.cached = merged.cached && result.cached;
    }
    return merged;
}

}
