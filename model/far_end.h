#pragma once
#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <vector>

// FAR END
// PRBS7 (x^7 + x^6 + 1, first bit the register's top bit), or a given pattern repeated;
// bit k launched at t_k = t_start + k T, T = ui / (1 + ppm 1e-6), s_k = 2 b_k - 1
class FarEnd {
public:
    FarEnd(double ui, double ppm, double start = 0.0)
        : bit_period(ui / (1.0 + ppm * 1e-6)), start_time(start), history(HISTORY, 0) {}

    void use_pattern(const std::vector<int> &bits) {
        if (bits.empty()) throw std::invalid_argument("empty bit pattern");
        pattern = bits;
        generated = 0;
    }

    double period() const { return bit_period; }
    double start() const { return start_time; }
    double launch(int64_t k) const { return start_time + k * bit_period; }
    int64_t count() const { return generated; }

    // bits launched at or before t
    void advance_to(double t) {
        while (launch(generated) <= t) {
            int bit;
            if (!pattern.empty()) {
                bit = pattern[generated % pattern.size()];
            } else {
                bit = (state >> 6) & 1;
                int next = ((state >> 6) ^ (state >> 5)) & 1;
                state = ((state << 1) | next) & 0x7f;
            }
            history[generated & (HISTORY - 1)] = static_cast<int8_t>(bit);
            signs[generated & (HISTORY - 1)] = bit ? 1.0 : -1.0;
            ++generated;
        }
    }

    int bit(int64_t k) const {
        reach(k, k);
        return history[k & (HISTORY - 1)];
    }

    // s_k of bits first to last, checked once by reach
    void reach(int64_t first, int64_t last) const {
        if (first < 0 || last >= generated || generated - first > HISTORY)
            throw std::out_of_range("far-end bit out of reach");
    }
    double sign(int64_t k) const { return signs[k & (HISTORY - 1)]; }

private:
    static constexpr int64_t HISTORY = 8192;
    double bit_period;
    double start_time;
    unsigned state = 0x7f;
    int64_t generated = 0;
    std::vector<int8_t> history;
    std::vector<double> signs = std::vector<double>(HISTORY, -1.0);
    std::vector<int> pattern;
};
