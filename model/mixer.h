#pragma once
#include <algorithm>
#include <cmath>
#include <map>

#include "parameters.h"

// MIXERS AND BASEBAND AMPLIFIERS
// a = G(A) LPF2[y(t - tau(A)) LO_I] + o_a,  b = G(A) LPF2[y(t - tau(A)) LO_Q] + o_b
// LPF2(s) = 1 / ((1 + s / 2 pi p1)(1 + s / 2 pi p2)),  LO_I = sin(phi),  LO_Q = sin(phi - 2 pi q)
// G(A) and tau(A): the gain and conversion delay of mixer and bbamp on data whose equal-power tone has
// amplitude A at the RF pins, linear in A between the measured amplitudes and held beyond them; A is the
// amplitude the CTLE output presents at its boost (FrontEnd::amplitude).
// q: LO Q after LO I in LO periods
class Mixer {
public:
    Mixer(const Parameters &parameters, double time_step) : quadrature(parameters.value("lo_q_phase")) {
        for (const auto &row : parameters.rows("mixer_tone", 3)) {
            if (row[0] < 0 || row[1] <= 0) throw ParameterError("mixer_tone needs an amplitude of 0 or more and a positive gain");
            if (tones.count(row[0])) throw ParameterError("mixer_tone amplitude given twice");
            tones[row[0]] = {row[1], row[2]};
        }
        const auto &poles = parameters.values("mixer_poles", 2);
        const auto &offsets = parameters.values("mixer_offset", 2);
        if (poles[0] <= 0 || poles[1] <= 0) throw ParameterError("mixer_poles must be positive");
        if (std::abs(quadrature) >= 1.0) throw ParameterError("lo_q_phase must lie within one LO period");
        first = 1.0 - std::exp(-2.0 * M_PI * poles[0] * time_step);
        second = 1.0 - std::exp(-2.0 * M_PI * poles[1] * time_step);
        slowest_pole = std::min(poles[0], poles[1]);
        offset_a = offsets[0];
        offset_b = offsets[1];
        set_amplitude(tones.begin()->first);
    }

    // G and tau at the RF amplitude A
    void set_amplitude(double amplitude) {
        if (amplitude == present) return;
        present = amplitude;
        auto upper = tones.lower_bound(amplitude);
        if (upper == tones.end()) {
            gain_now = std::prev(upper)->second.gain;
            delay_now = std::prev(upper)->second.delay;
        } else if (upper == tones.begin()) {
            gain_now = upper->second.gain;
            delay_now = upper->second.delay;
        } else {
            auto lower = std::prev(upper);
            double weight = (amplitude - lower->first) / (upper->first - lower->first);
            gain_now = lower->second.gain + weight * (upper->second.gain - lower->second.gain);
            delay_now = lower->second.delay + weight * (upper->second.delay - lower->second.delay);
        }
    }

    double gain() const { return gain_now; }
    double delay() const { return delay_now; }
    double lo_q_turns() const { return quadrature; }
    double slowest() const { return slowest_pole; }

    // one time step, input held over it
    // I and Q side by side in pairs, so that the compiler keeps them packed
    void step(double y_delayed, double lo_i, double lo_q) {
        double input[2] = {y_delayed * lo_i, y_delayed * lo_q};
        for (int k = 0; k < 2; ++k) {
            pole1[k] += first * (input[k] - pole1[k]);
            pole2[k] += second * (pole1[k] - pole2[k]);
        }
    }

    double a() const { return gain_now * pole2[0] + offset_a; }
    double b() const { return gain_now * pole2[1] + offset_b; }

private:
    struct Tone {
        double gain, delay;
    };
    std::map<double, Tone> tones;
    double quadrature;
    double present = -1.0, gain_now = 0.0, delay_now = 0.0;
    double first = 0.0, second = 0.0, slowest_pole = 0.0;
    double offset_a = 0.0, offset_b = 0.0;
    alignas(16) double pole1[2] = {0.0, 0.0};
    alignas(16) double pole2[2] = {0.0, 0.0};
};
