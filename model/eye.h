#pragma once
#include <algorithm>
#include <cmath>
#include <limits>
#include <vector>

#include "far_end.h"
#include "front_end.h"
#include "sampler.h"

struct EyeResult {
    double inner = 0.0;     // least one less largest zero, V
    int ones = 0, zeros = 0;
};

// OPEN-LOOP EYE
// bits launched at k T, T = P / 2; CK rises at delay + j P and falls half a period later; each instant
// (edge plus aperture) is judged against the bit whose pulse peaks nearest it, noiseless
inline EyeResult open_loop_eye(FrontEnd &front, const Sampler &sampler, double ck_period, double delay,
                               const std::vector<int> &bits, int boost) {
    double bit_period = ck_period / 2.0;
    FarEnd far(bit_period, 0.0);
    far.use_pattern(bits);
    far.advance_to((bits.size() - 1) * bit_period);
    front.set(boost, false);

    double low_one = std::numeric_limits<double>::infinity();
    double high_zero = -std::numeric_limits<double>::infinity();
    EyeResult result;
    int64_t first = static_cast<int64_t>(std::floor(-delay / ck_period)) - 1;
    int64_t last = static_cast<int64_t>(std::ceil((bits.size() * bit_period - delay) / ck_period)) + 1;
    for (int64_t j = first; j <= last; ++j) {
        double rise = delay + j * ck_period;
        for (double instant : {sampler.instant(rise, true), sampler.instant(rise + bit_period, false)}) {
            if (!front.covered(instant, far, static_cast<int64_t>(bits.size()))) continue;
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
