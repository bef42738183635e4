#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <utility>

#include "common/error.hpp"
#include "liberty/expr.hpp"
#include "logic/logic.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

// truth table in state order
std::vector<bool> table(const std::string& text, const std::vector<std::string>& inputs)
{
    udl::BoolExpr expr = udl::BoolExpr::parse(text, "test");
    std::vector<bool> on;
    for (unsigned state = 0; state < (1u << inputs.size()); ++state)
        on.push_back(expr.eval(udl::levels(state, inputs)));
    return on;
}

std::vector<bool> bits(unsigned pattern, unsigned count)
{
    std::vector<bool> on;
    for (unsigned state = 0; state < count; ++state)
        on.push_back((pattern >> state) & 1u);
    return on;
}

// brute-force least cover
std::pair<int, int> least_cover(const std::vector<bool>& on)
{
    std::vector<std::pair<unsigned, unsigned>> cubes;   // care mask, values
    for (unsigned care = 0; care < 8; ++care)
        for (unsigned values = 0; values < 8; ++values) {
            if ((values & ~care) != 0)
                continue;
            bool inside = true;
            for (unsigned state = 0; state < 8; ++state)
                if ((state & care) == values && !on[state])
                    inside = false;
            if (inside)
                cubes.emplace_back(care, values);
        }

    unsigned wanted = 0;
    for (unsigned state = 0; state < 8; ++state)
        if (on[state])
            wanted |= 1u << state;

    std::pair<int, int> best{99, 99};
    std::vector<std::size_t> chosen;
    auto search = [&](auto& self, std::size_t first) -> void {
        unsigned covered = 0;
        int literals = 0;
        for (std::size_t c : chosen) {
            literals += __builtin_popcount(cubes[c].first);
            for (unsigned state = 0; state < 8; ++state)
                if ((state & cubes[c].first) == cubes[c].second)
                    covered |= 1u << state;
        }
        if (!chosen.empty() && covered == wanted)
            best = std::min(best, std::pair<int, int>{static_cast<int>(chosen.size()), literals});
        if (chosen.size() == 4)
            return;
        for (std::size_t c = first; c < cubes.size(); ++c) {
            chosen.push_back(c);
            self(self, c + 1);
            chosen.pop_back();
        }
    };
    search(search, 0);
    return best;
}

std::pair<int, int> cost(const std::string& sum)
{
    if (sum == "0" || sum == "1")
        return {sum == "1" ? 1 : 0, 0};
    int terms = 1 + static_cast<int>(std::count(sum.begin(), sum.end(), '|'));
    int literals = 0;
    for (char c : sum)
        literals += c >= 'A' && c <= 'Z';
    return {terms, literals};
}

}

TEST_CASE("expression parse and eval", "[expr]")
{
    std::vector<std::string> ab{"A", "B"};
    CHECK(table("!(A+B)", ab) == std::vector<bool>{true, false, false, false});
    CHECK(table("A&!B", ab) == std::vector<bool>{false, false, true, false});
    CHECK(table("A B", ab) == std::vector<bool>{false, false, false, true});
    CHECK(table("A*B", ab) == std::vector<bool>{false, false, false, true});
    CHECK(table("(A^B)", ab) == std::vector<bool>{false, true, true, false});
    CHECK(table("A|B", ab) == std::vector<bool>{false, true, true, true});
    CHECK(table("A'", {"A"}) == std::vector<bool>{true, false});
    CHECK(table("(A B)'", ab) == std::vector<bool>{true, true, true, false});
    CHECK(table("!A'", {"A"}) == std::vector<bool>{false, true});
    CHECK(table("1", {"A"}) == std::vector<bool>{true, true});
    CHECK(table("A&0", {"A"}) == std::vector<bool>{false, false});

    // precedence not, and, xor, or
    std::vector<std::string> abc{"A", "B", "C"};
    CHECK(table("A|B&C", abc) == table("A|(B&C)", abc));
    CHECK(table("A^B&C", abc) == table("A^(B&C)", abc));
    CHECK(table("A|B^C", abc) == table("A|(B^C)", abc));
    CHECK(table("!A&B", abc) == table("(!A)&B", abc));
    CHECK(table("A B+C", abc) == table("(A&B)|C", abc));

    udl::BoolExpr oai = udl::BoolExpr::parse("A1&A2&!B1&!Y", "test");
    CHECK(oai.variables() == std::set<std::string>{"A1", "A2", "B1", "Y"});
    CHECK(oai.eval({{"A1", true}, {"A2", true}, {"B1", false}, {"Y", false}}));
    CHECK_FALSE(oai.eval({{"A1", true}, {"A2", true}, {"B1", false}, {"Y", true}}));
    CHECK(oai.text() == "A1&A2&!B1&!Y");
}

TEST_CASE("expression faults", "[expr]")
{
    for (const char* text : {"A&", "(A|B", "A|B)", "A&&B", "", "A#B", "2&A", "!"})
        CHECK_THROWS_WITH(udl::BoolExpr::parse(text, "cell.lib:12"), ContainsSubstring("cell.lib:12"));

    udl::BoolExpr expr = udl::BoolExpr::parse("A&!B", "cell.lib:7");
    CHECK_THROWS_AS(expr.eval({{"A", true}}), udl::Error);
    CHECK_THROWS_WITH(expr.eval({{"A", true}}), ContainsSubstring("B"));
    CHECK_THROWS_WITH(expr.eval({{"A", true}}), ContainsSubstring("cell.lib:7"));
}

TEST_CASE("states and when strings", "[expr]")
{
    std::vector<std::string> abc{"A", "B", "C"};
    CHECK(udl::when_string(0, abc) == "!A&!B&!C");
    CHECK(udl::when_string(2, abc) == "!A&B&!C");
    CHECK(udl::when_string(4, abc) == "A&!B&!C");
    CHECK(udl::when_string(7, abc) == "A&B&C");
    CHECK(udl::levels(4, abc) == std::map<std::string, bool>{{"A", true}, {"B", false}, {"C", false}});
    CHECK(udl::level(1, 2, 3));
    CHECK_FALSE(udl::level(1, 0, 3));

    for (unsigned state = 0; state < 8; ++state)
        for (unsigned other = 0; other < 8; ++other)
            CHECK(udl::BoolExpr::parse(udl::when_string(state, abc), "test").eval(udl::levels(other, abc)) ==
                  (state == other));
}

TEST_CASE("side states of a middle pin", "[expr]")
{
    std::vector<std::string> abc{"A", "B", "C"};
    CHECK(udl::sides_of(1, 3) == std::vector<unsigned>{0, 1, 4, 5});
    CHECK(udl::side_when(0, 1, abc) == "!A&!C");
    CHECK(udl::side_when(1, 1, abc) == "!A&C");
    CHECK(udl::side_when(4, 1, abc) == "A&!C");
    CHECK(udl::side_when(5, 1, abc) == "A&C");
}

TEST_CASE("side state of a one-input cell", "[expr]")
{
    CHECK(udl::sides_of(0, 1) == std::vector<unsigned>{0});
    CHECK(udl::side_when(0, 0, {"A"}).empty());
}

TEST_CASE("sum of products", "[expr]")
{
    std::vector<std::string> ab{"A", "B"};
    std::vector<std::string> abc{"A", "B", "C"};
    CHECK(udl::sum_of_products({true, false, false, false}, ab) == "!A&!B");
    CHECK(udl::sum_of_products({true, true, true, true, true, true, true, false}, abc) == "!A|!B|!C");
    CHECK(udl::sum_of_products({true, false}, {"A"}) == "!A");
    CHECK(udl::sum_of_products({true, false, false, true}, ab) == "!A&!B|A&B");
    CHECK(udl::sum_of_products(table("A&B|A&C|B&C", abc), abc) == "A&B|A&C|B&C");
    CHECK(udl::sum_of_products({false, false, false, false}, ab) == "0");
    CHECK(udl::sum_of_products({true, true, true, true}, ab) == "1");
    CHECK_THROWS_AS(udl::sum_of_products({true, false, false}, ab), udl::Error);

    std::vector<std::string> mux{"A0", "A1", "S"};
    CHECK(udl::sum_of_products(table("A0&!S|A1&S", mux), mux) == "A0&!S|A1&S");

    std::vector<std::string> six{"A", "B", "C", "D", "E", "F"};
    std::string parity = "A^B^C^D^E^F";
    std::string sum = udl::sum_of_products(table(parity, six), six);
    CHECK(table(sum, six) == table(parity, six));
    CHECK(cost(sum) == std::pair<int, int>{32, 192});
}

TEST_CASE("sum of products of every function of three inputs", "[expr]")
{
    std::vector<std::string> abc{"A", "B", "C"};
    for (unsigned pattern = 0; pattern < 256; ++pattern) {
        std::vector<bool> on = bits(pattern, 8);
        std::string sum = udl::sum_of_products(on, abc);
        INFO("pattern " << pattern << ": " << sum);
        CHECK(table(sum, abc) == on);
        if (pattern != 0 && pattern != 255)
            CHECK(cost(sum) == least_cover(on));
    }
}

TEST_CASE("sum of products finds the four-term cover of a cyclic function", "[expr]")
{
    // every implicant has three literals, so the eight states need at least four terms
    std::vector<std::string> abcd{"A", "B", "C", "D"};
    std::vector<bool> on = bits(0x776, 16);
    std::string sum = udl::sum_of_products(on, abcd);
    CHECK(sum == "!A&B&!D|!A&!C&D|A&!B&!C|!B&C&!D");
    CHECK(table(sum, abcd) == on);
    CHECK(cost(sum) == std::pair<int, int>{4, 12});
}
