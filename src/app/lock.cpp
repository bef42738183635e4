#include "app/lock.hpp"

#include <cerrno>
#include <cstring>
#include <string>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

BuildLock::BuildLock(const std::filesystem::path& build) : file_(build / "udleaksheet.lock")
{
    std::error_code code;
    std::filesystem::create_directories(build, code);
    if (code)
        throw Error(build.string() + ": cannot create build folder: " + code.message());

    descriptor_ = ::open(file_.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (descriptor_ < 0)
        throw Error(file_.string() + ": cannot open lock: " + std::strerror(errno));

    if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
        int fault = errno;
        ::close(descriptor_);
        descriptor_ = -1;
        if (fault != EWOULDBLOCK)
            throw Error(file_.string() + ": cannot lock: " + std::strerror(fault));
        std::string holder = trim(read_file(file_, "lock"));
        throw Error(file_.string() + ": held by process " + (holder.empty() ? std::string("(not yet written)") : holder) +
                    ", another udleaksheet run in " + build.string());
    }

    std::string pid = std::to_string(::getpid()) + "\n";
    if (::ftruncate(descriptor_, 0) != 0 ||
        ::pwrite(descriptor_, pid.data(), pid.size(), 0) != static_cast<ssize_t>(pid.size())) {
        int fault = errno;
        ::close(descriptor_);
        throw Error(file_.string() + ": cannot write the process id: " + std::strerror(fault));
    }
}

BuildLock::~BuildLock()
{
    if (descriptor_ >= 0)
        ::close(descriptor_);
}

}
