#pragma once
#include <random>

#include "front_end.h"

// SAMPLER
// on CK rise: d = y(t_rise + t_aperture_rise) > o + n;  on CK fall: d = y(t_fall + t_aperture_fall) > o + n
class Sampler {
public:
    Sampler(const Parameters &parameters, double noise_rms, uint64_t seed)
        : offset(parameters.value("sampler_offset")), noise(noise_rms), random(seed) {
        const auto &aperture = parameters.values("aperture", 2);
        aperture_rise = aperture[0];
        aperture_fall = aperture[1];
    }

    double instant(double edge, bool rising) const { return edge + (rising ? aperture_rise : aperture_fall); }

    bool decide(double y) { return y > offset + (noise > 0 ? noise * gauss(random) : 0.0); }

private:
    double offset, noise;
    double aperture_rise = 0.0, aperture_fall = 0.0;
    std::mt19937_64 random;
    std::normal_distribution<double> gauss{0.0, 1.0};
};
