#include <catch2/catch_test_macros.hpp>

#include <cmath>

#include "check/check.hpp"
#include "common/error.hpp"

using namespace udl;

namespace {

constexpr double pico = 1e-12;
constexpr double power_floor = playback_floor_amps * 1.2;

}

TEST_CASE("within_bound takes 3% of the measured value", "[bounds]")
{
    // 30 pW relative bound
    CHECK(within_bound(1029.9 * pico, 1000 * pico, power_floor));
    CHECK_FALSE(within_bound(1030.1 * pico, 1000 * pico, power_floor));
    CHECK(within_bound(970.1 * pico, 1000 * pico, power_floor));
    CHECK_FALSE(within_bound(969.9 * pico, 1000 * pico, power_floor));

    // negative, as for VSS
    CHECK(within_bound(-1029.9 * pico, -1000 * pico, playback_floor_amps));
    CHECK_FALSE(within_bound(-1030.1 * pico, -1000 * pico, playback_floor_amps));
}

TEST_CASE("within_bound takes the 10 pA floor at 1.2 V below 400 pW", "[bounds]")
{
    CHECK(within_bound(111.9 * pico, 100 * pico, power_floor));
    CHECK_FALSE(within_bound(112.1 * pico, 100 * pico, power_floor));
    CHECK(within_bound(88.1 * pico, 100 * pico, power_floor));
    CHECK_FALSE(within_bound(87.9 * pico, 100 * pico, power_floor));

    // floor around zero
    CHECK(within_bound(9.9 * pico, 0, playback_floor_amps));
    CHECK_FALSE(within_bound(-10.1 * pico, 0, playback_floor_amps));
}

TEST_CASE("within_bound fails on a value that is not finite", "[bounds]")
{
    CHECK_FALSE(within_bound(std::nan(""), 100 * pico, power_floor));
    CHECK_FALSE(within_bound(100 * pico, std::nan(""), power_floor));
    CHECK_FALSE(within_bound(INFINITY, INFINITY, power_floor));
}

TEST_CASE("settled judges total power with sources at 0 V", "[bounds]")
{
    // 0 V sources add nothing
    double vdd = 1.2;
    double first = vdd * 11.6683 * pico + 0 * 53.1 * pico + vdd * 20.2509 * pico + 0 * 21.2 * pico;
    double second = vdd * 11.6690 * pico + 0 * 53.1 * pico + vdd * 20.2500 * pico + 0 * 21.2 * pico;
    CHECK(settled(first, second, vdd));

    // zero total power
    CHECK(settled(0, 0, vdd));
}

TEST_CASE("settled allows 0.5% or 0.1 pA at VDD", "[bounds]")
{
    CHECK(settled(100.49 * pico, 100 * pico, 1.2));
    CHECK_FALSE(settled(100.51 * pico, 100 * pico, 1.2));
    CHECK(settled(99.51 * pico, 100 * pico, 1.2));
    CHECK_FALSE(settled(99.49 * pico, 100 * pico, 1.2));

    // floor of 0.12 pW
    CHECK(settled(10.11 * pico, 10 * pico, 1.2));
    CHECK_FALSE(settled(10.13 * pico, 10 * pico, 1.2));
    CHECK_FALSE(settled(std::nan(""), 10 * pico, 1.2));
}

TEST_CASE("median of odd and even counts", "[bounds]")
{
    CHECK(median({3, 1, 2}) == 2);
    CHECK(median({1, 2, 3}) == 2);
    CHECK(median({4, 1, 3, 2}) == 2.5);
    CHECK(median({1, 2, 3, 4}) == 2.5);
    CHECK(median({0.25}) == 0.25);
    CHECK_THROWS_AS(median({}), Error);
}

TEST_CASE("a report passes only with items that all pass", "[bounds]")
{
    Report report;
    CHECK_FALSE(report.pass());

    Item good;
    good.pass = true;
    report.items.push_back(good);
    CHECK(report.pass());
    CHECK(report.failures().empty());

    Item bad;
    bad.state = "A&B";
    report.items.push_back(bad);
    CHECK_FALSE(report.pass());
    REQUIRE(report.failures().size() == 1);
    CHECK(report.failures().front().state == "A&B");
}
