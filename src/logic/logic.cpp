#include "logic/logic.hpp"

#include <algorithm>
#include <tuple>
#include <utility>

#include "common/error.hpp"

namespace udl {

namespace {

// cube over the state bits
struct Cube {
    unsigned bits = 0;
    unsigned free = 0;
    bool operator<(const Cube& other) const
    {
        return std::tie(free, bits) < std::tie(other.free, other.bits);
    }
    bool operator==(const Cube& other) const { return free == other.free && bits == other.bits; }
    bool covers(unsigned state) const { return (state & ~free) == bits; }
};

int popcount(unsigned value)
{
    int count = 0;
    for (; value; value &= value - 1)
        ++count;
    return count;
}

std::vector<Cube> prime_implicants(const std::vector<unsigned>& minterms)
{
    std::vector<Cube> primes;
    std::vector<Cube> level;
    for (unsigned minterm : minterms)
        level.push_back({minterm, 0});

    while (!level.empty()) {
        std::sort(level.begin(), level.end());
        level.erase(std::unique(level.begin(), level.end()), level.end());
        std::vector<bool> merged(level.size(), false);
        std::vector<Cube> next;
        for (std::size_t i = 0; i < level.size(); ++i)
            for (std::size_t j = i + 1; j < level.size(); ++j) {
                if (level[i].free != level[j].free)
                    break;
                unsigned differ = level[i].bits ^ level[j].bits;
                if (popcount(differ) != 1)
                    continue;
                merged[i] = merged[j] = true;
                next.push_back({level[i].bits & ~differ, level[i].free | differ});
            }
        for (std::size_t i = 0; i < level.size(); ++i)
            if (!merged[i])
                primes.push_back(level[i]);
        level = std::move(next);
    }
    return primes;
}

// fewest terms, then fewest literals
class Cover {
public:
    Cover(std::vector<Cube> primes, std::vector<unsigned> minterms, std::size_t count, long budget)
        : primes_(std::move(primes)), minterms_(std::move(minterms)), count_(count), budget_(budget),
          limited_(budget >= 0)
    {
        for (std::size_t m = 0; m < minterms_.size(); ++m) {
            std::vector<std::size_t> by;
            for (std::size_t p = 0; p < primes_.size(); ++p)
                if (primes_[p].covers(minterms_[m]))
                    by.push_back(p);
            covering_.push_back(by);
        }
    }

    std::vector<Cube> solve()
    {
        std::vector<int> covered(minterms_.size(), 0);
        std::vector<std::size_t> chosen;
        search(covered, chosen, 0);
        std::vector<Cube> result;
        for (std::size_t p : best_)
            result.push_back(primes_[p]);
        return result;
    }

private:
    int literals(std::size_t prime) const { return static_cast<int>(count_) - popcount(primes_[prime].free); }

    // minterms that share no prime each need a term of their own
    int lower_bound(const std::vector<int>& covered) const
    {
        std::vector<bool> used(primes_.size(), false);
        int bound = 0;
        for (std::size_t m = 0; m < minterms_.size(); ++m) {
            if (covered[m])
                continue;
            bool clash = false;
            for (std::size_t p : covering_[m])
                clash = clash || used[p];
            if (clash)
                continue;
            ++bound;
            for (std::size_t p : covering_[m])
                used[p] = true;
        }
        return bound;
    }

    void search(std::vector<int>& covered, std::vector<std::size_t>& chosen, int literal_count)
    {
        if (limited_ && found_ && budget_-- <= 0)
            return;

        std::size_t pick = minterms_.size();
        for (std::size_t m = 0; m < minterms_.size(); ++m)
            if (!covered[m] && (pick == minterms_.size() || covering_[m].size() < covering_[pick].size()))
                pick = m;

        if (pick == minterms_.size()) {
            std::pair<std::size_t, int> cost{chosen.size(), literal_count};
            if (!found_ || cost < best_cost_) {
                found_ = true;
                best_cost_ = cost;
                best_ = chosen;
            }
            return;
        }

        if (found_) {
            std::size_t terms = chosen.size() + static_cast<std::size_t>(lower_bound(covered));
            if (terms > best_cost_.first || (terms == best_cost_.first && literal_count >= best_cost_.second))
                return;
        }

        std::vector<std::size_t> options = covering_[pick];
        std::stable_sort(options.begin(), options.end(),
                         [&](std::size_t a, std::size_t b) { return literals(a) < literals(b); });
        for (std::size_t p : options) {
            for (std::size_t m = 0; m < minterms_.size(); ++m)
                if (primes_[p].covers(minterms_[m]))
                    ++covered[m];
            chosen.push_back(p);
            search(covered, chosen, literal_count + literals(p));
            chosen.pop_back();
            for (std::size_t m = 0; m < minterms_.size(); ++m)
                if (primes_[p].covers(minterms_[m]))
                    --covered[m];
        }
    }

    std::vector<Cube> primes_;
    std::vector<unsigned> minterms_;
    std::size_t count_;
    long budget_;
    bool limited_;
    std::vector<std::vector<std::size_t>> covering_;
    bool found_ = false;
    std::pair<std::size_t, int> best_cost_{0, 0};
    std::vector<std::size_t> best_;
};

}

unsigned state_count(std::size_t inputs)
{
    if (inputs > 16)
        throw Error(std::to_string(inputs) + " inputs are too many to enumerate");
    return 1u << inputs;
}

bool level(unsigned state, std::size_t input, std::size_t count)
{
    return (state >> (count - 1 - input)) & 1u;
}

std::map<std::string, bool> levels(unsigned state, const std::vector<std::string>& inputs)
{
    std::map<std::string, bool> values;
    for (std::size_t i = 0; i < inputs.size(); ++i)
        values[inputs[i]] = level(state, i, inputs.size());
    return values;
}

std::string when_string(unsigned state, const std::vector<std::string>& inputs)
{
    if (inputs.empty())
        return "1";
    std::string text;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (i)
            text += '&';
        if (!level(state, i, inputs.size()))
            text += '!';
        text += inputs[i];
    }
    return text;
}

std::vector<unsigned> sides_of(std::size_t pin, std::size_t count)
{
    std::vector<unsigned> sides;
    for (unsigned state = 0; state < (1u << count); ++state)
        if (!level(state, pin, count))
            sides.push_back(state);
    return sides;
}

std::string side_when(unsigned side, std::size_t pin, const std::vector<std::string>& inputs)
{
    std::string text;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (i == pin)
            continue;
        if (!text.empty())
            text += '&';
        if (!level(side, i, inputs.size()))
            text += '!';
        text += inputs[i];
    }
    return text;
}

std::string sum_of_products(const std::vector<bool>& on, const std::vector<std::string>& inputs)
{
    return sum_of_products(on, std::vector<bool>(on.size(), false), inputs);
}

std::string sum_of_products(const std::vector<bool>& on, const std::vector<bool>& dont_care,
                            const std::vector<std::string>& inputs)
{
    std::size_t count = inputs.size();
    if (count > 16)
        throw Error("sum of products: " + std::to_string(count) + " inputs is too many");
    std::size_t states = std::size_t(1) << count;
    if (on.size() != states)
        throw Error("sum of products: " + std::to_string(on.size()) + " states given for " + std::to_string(count) +
                    " inputs, expected " + std::to_string(states));
    if (dont_care.size() != states)
        throw Error("sum of products: " + std::to_string(dont_care.size()) + " don't-care states given for " +
                    std::to_string(count) + " inputs, expected " + std::to_string(states));

    std::vector<unsigned> minterms;
    std::vector<unsigned> allowed;
    for (unsigned state = 0; state < states; ++state) {
        if (on[state] && dont_care[state])
            throw Error("sum of products: state " + when_string(state, inputs) + " is both on and don't-care");
        if (on[state])
            minterms.push_back(state);
        if (on[state] || dont_care[state])
            allowed.push_back(state);
    }
    if (minterms.empty())
        return "0";
    if (allowed.size() == states)
        return "1";

    // primes grow over the don't-cares, but only those that cover an on state can help
    std::vector<Cube> primes;
    for (const Cube& prime : prime_implicants(allowed))
        if (std::any_of(minterms.begin(), minterms.end(), [&](unsigned state) { return prime.covers(state); }))
            primes.push_back(prime);

    // exact up to 6 inputs, above that the best cover found within a budget
    long budget = count <= 6 ? -1 : 200000;
    std::vector<Cube> terms = Cover(std::move(primes), minterms, count, budget).solve();

    // negated, plain, then absent
    auto key = [&](const Cube& cube) {
        std::vector<int> codes;
        for (std::size_t i = 0; i < count; ++i) {
            unsigned bit = 1u << (count - 1 - i);
            codes.push_back((cube.free & bit) ? 2 : ((cube.bits & bit) ? 1 : 0));
        }
        return codes;
    };
    std::sort(terms.begin(), terms.end(), [&](const Cube& a, const Cube& b) { return key(a) < key(b); });

    std::string text;
    for (const Cube& cube : terms) {
        if (!text.empty())
            text += '|';
        std::string term;
        for (std::size_t i = 0; i < count; ++i) {
            unsigned bit = 1u << (count - 1 - i);
            if (cube.free & bit)
                continue;
            if (!term.empty())
                term += '&';
            if (!(cube.bits & bit))
                term += '!';
            term += inputs[i];
        }
        text += term;
    }
    return text;
}

}
