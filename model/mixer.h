#pragma once
#include <cmath>

#include "parameters.h"

// MIXERS AND BASEBAND AMPLIFIERS
// a = G LPF2[y(t - tau) LO_I] + offset_a, b = G LPF2[y(t - tau) LO_Q] + offset_b,
// LPF2(s) = 1 / ((1 + s / 2 pi p1)(1 + s / 2 pi p2)), LO_I = sin(phi), LO_Q = sin(phi - 2 pi f t_q)
class Mixer {
public:
    Mixer(const Parameters &parameters, double time_step)
        : gain(parameters.value("mixer_gain")),
          delay_time(parameters.value("mixer_delay")),
          quadrature_delay(parameters.value("lo_q_delay")) {
        const auto &poles = parameters.values("mixer_poles", 2);
        const auto &offsets = parameters.values("mixer_offset", 2);
        if (poles[0] <= 0 || poles[1] <= 0) throw ParameterError("mixer_poles must be positive");
        first = 1.0 - std::exp(-2.0 * M_PI * poles[0] * time_step);
        second = 1.0 - std::exp(-2.0 * M_PI * poles[1] * time_step);
        offset_a = offsets[0];
        offset_b = offsets[1];
    }

    double delay() const { return delay_time; }
    double lo_q_delay() const { return quadrature_delay; }

    // one time step, input held over it
    // I and Q side by side in pairs, so that the compiler keeps them packed
    void step(double y_delayed, double lo_i, double lo_q) {
        double input[2] = {y_delayed * lo_i, y_delayed * lo_q};
        for (int k = 0; k < 2; ++k) {
            pole1[k] += first * (input[k] - pole1[k]);
            pole2[k] += second * (pole1[k] - pole2[k]);
        }
    }

    double a() const { return gain * pole2[0] + offset_a; }
    double b() const { return gain * pole2[1] + offset_b; }

private:
    double gain, delay_time, quadrature_delay;
    double first = 0.0, second = 0.0;
    double offset_a = 0.0, offset_b = 0.0;
    alignas(16) double pole1[2] = {0.0, 0.0};
    alignas(16) double pole2[2] = {0.0, 0.0};
};
