#pragma once
#include <array>
#include <cstdint>
#include <random>
#include <vector>

#include "parameters.h"

enum Comparator { AH, AL, BH, BL, D, S, COMPARATORS };

// COMPARATORS
// ah: a > V(vref) - s (t_ah - 16) + o_ah + n,  al: -a > V(vref) - s (t_al - 16) + o_al + n,  bh, bl alike on b,
// d: a - b > -s (t_d - 16) + o_d + n,  s: a + b > -s (t_s - 16) + o_s + n;  n white, rms sigma;
// decided on a and b at the clk250 rise, q valid from the rise + t_cq until the next rise + t_cq
class Comparators {
public:
    Comparators(const Parameters &parameters, double noise_rms, uint64_t seed)
        : vref(parameters.values("vref", 8)), trim_step(parameters.value("trim_step")),
          delay(parameters.value("cmp_clk_to_q")), noise(noise_rms), random(seed) {
        const auto &offsets = parameters.values("cmp_offset", COMPARATORS);
        for (int i = 0; i < COMPARATORS; ++i) offset[i] = offsets[i];
        if (!(delay >= 0.0 && delay < 4e-9)) throw ParameterError("cmp_clk_to_q must lie in 0 to 4 ns");
    }

    void set_offset(Comparator which, double volts) { offset[which] = volts; }
    double threshold(int vref_code) const { return vref[vref_code & 7]; }
    double clock_to_q() const { return delay; }

    std::array<bool, COMPARATORS> decide(double a, double b, int vref_code, const std::array<int, COMPARATORS> &trim) {
        double level = vref[vref_code & 7];
        std::array<double, COMPARATORS> input = {a, -a, b, -b, a - b, a + b};
        std::array<bool, COMPARATORS> decision{};
        for (int i = 0; i < COMPARATORS; ++i) {
            double reference = (i < D ? level : 0.0) - trim_step * (trim[i] - 16) + offset[i];
            decision[i] = input[i] > reference + noise * gauss(random);
        }
        return decision;
    }

private:
    std::vector<double> vref;
    double trim_step;
    double delay;
    double noise;
    std::array<double, COMPARATORS> offset{};
    std::mt19937_64 random;
    std::normal_distribution<double> gauss{0.0, 1.0};
};
