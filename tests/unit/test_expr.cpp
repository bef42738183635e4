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

// brute-force least cover, cubes as masks of the 8 states
std::pair<int, int> least_cover(const std::vector<bool>& on, const std::vector<bool>& dont_care = std::vector<bool>(8))
{
    unsigned wanted = 0, allowed = 0;
    for (unsigned state = 0; state < 8; ++state) {
        wanted |= unsigned(on[state]) << state;
        allowed |= unsigned(on[state] || dont_care[state]) << state;
    }

    std::vector<std::pair<unsigned, int>> cubes;   // states, literals
    for (unsigned care = 0; care < 8; ++care)
        for (unsigned values = 0; values < 8; ++values) {
            if ((values & ~care) != 0)
                continue;
            unsigned states = 0;
            for (unsigned state = 0; state < 8; ++state)
                if ((state & care) == values)
                    states |= 1u << state;
            if ((states & ~allowed) == 0)
                cubes.emplace_back(states, __builtin_popcount(care));
        }

    std::pair<int, int> best{99, 99};
    auto search = [&](auto& self, std::size_t first, int terms, unsigned covered, int literals) -> void {
        if (terms && (covered & wanted) == wanted)
            best = std::min(best, std::pair<int, int>{terms, literals});
        if (terms == 4)
            return;
        for (std::size_t c = first; c < cubes.size(); ++c)
            self(self, c + 1, terms + 1, covered | cubes[c].first, literals + cubes[c].second);
    };
    search(search, 0, 0, 0, 0);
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

TEST_CASE("don't-cares give the driven function of a three-state buffer", "[expr]")
{
    // sg13g2_ebufn_2: Z follows A while TE_B is low and floats while it is high
    std::vector<std::string> inputs{"A", "TE_B"};
    std::vector<bool> high{false, false, true, false};
    std::vector<bool> floating{false, true, false, true};
    CHECK(udl::sum_of_products(high, inputs) == "A&!TE_B");
    CHECK(udl::sum_of_products(high, floating, inputs) == "A");
    CHECK(udl::sum_of_products(floating, inputs) == "TE_B");
}

TEST_CASE("don't-cares widen a term and drop one", "[expr]")
{
    std::vector<std::string> abc{"A", "B", "C"};
    std::vector<bool> none(8, false);

    // A&B&C widens to A&B over the don't-care A&B&!C
    std::vector<bool> on = table("A&B&C", abc);
    CHECK(udl::sum_of_products(on, abc) == "A&B&C");
    CHECK(udl::sum_of_products(on, table("A&B&!C", abc), abc) == "A&B");

    // the don't-care !A&B&C joins two terms into one
    on = table("A&B&C|!A&!B&C", abc);
    CHECK(udl::sum_of_products(on, none, abc) == "!A&!B&C|A&B&C");
    CHECK(udl::sum_of_products(on, table("!A&B&C|A&!B&C", abc), abc) == "C");

    // a don't-care that helps nothing is left out
    on = table("A&B", abc);
    CHECK(udl::sum_of_products(on, table("!A&!B&!C", abc), abc) == "A&B");

    // every state on or don't-care
    on = table("A", abc);
    CHECK(udl::sum_of_products(on, table("!A", abc), abc) == "1");
}

TEST_CASE("don't-cares alone or with no on state give 0", "[expr]")
{
    std::vector<std::string> ab{"A", "B"};
    CHECK(udl::sum_of_products({false, false, false, false}, {true, true, true, true}, ab) == "0");
    CHECK(udl::sum_of_products({false, false, false, false}, {false, true, false, true}, ab) == "0");
    CHECK(udl::sum_of_products({false, false}, {false, false}, {"A"}) == "0");
}

TEST_CASE("don't-cares of the wrong size or on as well fail", "[expr]")
{
    std::vector<std::string> ab{"A", "B"};
    std::vector<bool> on{true, false, false, false};
    CHECK_THROWS_WITH(udl::sum_of_products(on, {false, false, false}, ab), ContainsSubstring("don't-care"));
    CHECK_THROWS_WITH(udl::sum_of_products(on, {false, false, false, false, false}, ab), ContainsSubstring("5"));
    CHECK_THROWS_WITH(udl::sum_of_products(on, {true, false, false, false}, ab),
                      ContainsSubstring("!A&!B") && ContainsSubstring("both"));
}

TEST_CASE("sum of products with every set of don't-cares of three inputs", "[expr]")
{
    // each state is off, on or don't-care, 3^8 functions
    std::vector<std::string> abc{"A", "B", "C"};
    for (unsigned code = 0; code < 6561; ++code) {
        std::vector<bool> on(8), dont_care(8);
        unsigned rest = code;
        for (unsigned state = 0; state < 8; ++state, rest /= 3) {
            on[state] = rest % 3 == 1;
            dont_care[state] = rest % 3 == 2;
        }
        std::string sum = udl::sum_of_products(on, dont_care, abc);
        std::vector<bool> covered = table(sum, abc);
        INFO("code " << code << ": " << sum);
        bool exact = true;
        for (unsigned state = 0; state < 8; ++state)
            exact = exact && (dont_care[state] || covered[state] == on[state]);
        CHECK(exact);
        if (std::count(on.begin(), on.end(), true) == 0)
            CHECK(sum == "0");
        else if (sum != "1")
            CHECK(cost(sum) == least_cover(on, dont_care));
    }
}

TEST_CASE("don't-cares above six inputs take the budgeted search", "[expr]")
{
    // seven inputs, on where A..F have odd parity and G is low, don't-care while G is high
    std::vector<std::string> seven{"A", "B", "C", "D", "E", "F", "G"};
    std::vector<bool> on = table("(A^B^C^D^E^F)&!G", seven);
    std::vector<bool> dont_care = table("G", seven);
    std::string sum = udl::sum_of_products(on, dont_care, seven);
    CHECK(sum.find('G') == std::string::npos);
    CHECK(cost(sum) == std::pair<int, int>{32, 192});
    std::vector<bool> covered = table(sum, seven);
    for (unsigned state = 0; state < on.size(); ++state)
        if (!dont_care[state])
            CHECK(covered[state] == on[state]);
}
