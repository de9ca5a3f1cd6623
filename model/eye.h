#pragma once
#include <algorithm>
#include <cmath>
#include <limits>
#include <vector>

#include "far_end.h"
#include "front_end.h"
#include "interpolator.h"
#include "mixer.h"
#include "sampler.h"

// a read window in seconds from the first bit's launch; not given (both zero): every covered instant
struct ReadWindow {
    double start = 0.0, stop = 0.0;
    bool given() const { return start != 0.0 || stop != 0.0; }
    bool holds(double t) const { return !given() || (t >= start && t <= stop); }
};

struct EyeResult {
    double inner = 0.0;     // least one less largest zero, V
    int ones = 0, zeros = 0;
};

// OPEN-LOOP EYE
// bits launched at k T, T = P / 2; CK rises at delay + j P and falls half a period later; each instant
// (edge plus aperture) is judged against the bit whose pulse peaks nearest it, noiseless. With a window, the
// instants inside it, the far end idle (no bit) before the first launch as in the transistor lane's
inline EyeResult open_loop_eye(FrontEnd &front, const Sampler &sampler, double ck_period, double delay,
                               const std::vector<int> &bits, int boost, const ReadWindow &window = {}) {
    double bit_period = ck_period / 2.0;
    FarEnd far(bit_period, 0.0);
    far.use_pattern(bits);
    far.advance_to((bits.size() - 1) * bit_period);
    front.set(boost, false);

    double low_one = std::numeric_limits<double>::infinity();
    double high_zero = -std::numeric_limits<double>::infinity();
    EyeResult result;
    if (window.given() && window.stop >= front.covered_until(far, static_cast<int64_t>(bits.size())))
        return result;    // the window reaches past the given bits: no eye
    int64_t first = static_cast<int64_t>(std::floor(-delay / ck_period)) - 1;
    int64_t last = static_cast<int64_t>(std::ceil((bits.size() * bit_period - delay) / ck_period)) + 1;
    for (int64_t j = first; j <= last; ++j) {
        double rise = delay + j * ck_period;
        for (double instant : {sampler.instant(rise, true), sampler.instant(rise + bit_period, false)}) {
            if (window.given() ? !window.holds(instant)
                               : !front.covered(instant, far, static_cast<int64_t>(bits.size())))
                continue;
            int64_t k = std::llround((instant - front.cursor()) / bit_period);
            if (k < 0 || k >= static_cast<int64_t>(bits.size())) continue;
            double y = front.signal(instant, far);
            if (bits[k]) {
                low_one = std::min(low_one, y);
                ++result.ones;
            } else {
                high_zero = std::max(high_zero, y);
                ++result.zeros;
            }
        }
    }
    result.inner = (result.ones && result.zeros) ? low_one - high_zero : 0.0;
    return result;
}

struct BasebandResult {
    double a_rms = 0.0;       // sqrt((var(a) + var(b)) / 2), V
    double angle = 0.0;       // angle of u = a + jb from the mean of u^2, mod pi, rad
    double window = 0.0;      // s
};

// OPEN-LOOP BASEBAND
// the same bits and CK as the open-loop eye; LO I rises d(code) LO periods before CK, so
// phi(t) = 2 pi (t - delay) / P + 2 pi d(code); a and b from the mixer at the boost's amplitude, read every
// time step from ten time constants of the slower baseband pole after the first instant at which every
// contributing bit lies inside the sequence, to the last such instant. With a window: from the far end idle
// at time zero, read over the window
inline BasebandResult open_loop_baseband(FrontEnd &front, Mixer &mixer, const Interpolator &interpolator,
                                         double ck_period, double delay, int pi_code, const std::vector<int> &bits,
                                         int boost, const ReadWindow &window = {}) {
    double bit_period = ck_period / 2.0;
    double dt = bit_period / 32.0;
    FarEnd far(bit_period, 0.0);
    far.use_pattern(bits);
    far.advance_to((bits.size() - 1) * bit_period);
    front.set(boost, false);
    mixer.set_amplitude(front.amplitude());
    int64_t count = static_cast<int64_t>(bits.size());
    double settle = 10.0 / (2.0 * M_PI * mixer.slowest());
    double lo_q = 2.0 * M_PI * mixer.lo_q_turns();
    double sum[2] = {0.0, 0.0}, square[2] = {0.0, 0.0}, product = 0.0;
    int64_t read = 0;
    double first = -1.0, begin = -1.0, last = -1.0;    // first covered step, first and last read
    double limit = window.given() ? window.stop : count * bit_period + 4e-9;
    if (window.given() && window.stop - mixer.delay() >= front.covered_until(far, count)) return BasebandResult{};
    for (int64_t n = 0; n * dt <= limit; ++n) {
        double t = n * dt;
        double shifted = t - mixer.delay();
        if (!window.given() && !front.covered(shifted, far, count)) {
            if (first >= 0) break;
            continue;
        }
        if (first < 0) first = t;
        double phi = 2.0 * M_PI * (t - delay) / ck_period + 2.0 * M_PI * interpolator.turns(pi_code);
        mixer.step(front.signal(shifted, far), std::sin(phi), std::sin(phi - lo_q));
        if (window.given() ? t < window.start : t - first < settle) continue;
        if (begin < 0) begin = t;
        double ab[2] = {mixer.a(), mixer.b()};
        for (int k = 0; k < 2; ++k) {
            sum[k] += ab[k];
            square[k] += ab[k] * ab[k];
        }
        product += ab[0] * ab[1];
        last = t;
        ++read;
    }
    BasebandResult result;
    if (read < 2) return result;
    double mean[2] = {sum[0] / read, sum[1] / read};
    double var[2] = {square[0] / read - mean[0] * mean[0], square[1] / read - mean[1] * mean[1]};
    result.a_rms = std::sqrt(std::max(0.0, (var[0] + var[1]) / 2.0));
    // mean of u^2 with the means out: var(a) - var(b) + 2j cov(a, b)
    double covariance = product / read - mean[0] * mean[1];
    double angle = 0.5 * std::atan2(2.0 * covariance, var[0] - var[1]);
    result.angle = angle < 0 ? angle + M_PI : angle;
    result.window = last - begin;
    return result;
}
