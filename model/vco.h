#pragma once
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <map>
#include <random>
#include <vector>

#include "parameters.h"

// VCO
// f(band, dac): linear in dac between a band's measured points; a band measured at one point takes the
// relative curve of the nearest band measured at two or more; ln f linear in band between measured bands.
// phi += 2 pi f (1 + drift) dt + 2 pi f sigma_T sqrt(f dt) n: white period jitter sigma_T
class Vco {
public:
    Vco(const Parameters &parameters, double time_step, double jitter_rms, uint64_t seed)
        : dt(time_step), jitter(jitter_rms), random(seed) {
        for (const auto &row : parameters.rows("vco", 3)) {
            int band = static_cast<int>(row[0]);
            if (band != row[0] || band < 0 || band > 15 || row[1] < 0 || row[1] > 4095 || row[2] <= 0)
                throw ParameterError("vco line out of range (band 0-15, dac 0-4095, f > 0)");
            points[band][row[1]] = row[2];
        }
        for (const auto &entry : points)
            if (entry.second.size() >= 2) shaped.push_back(entry.first);
        if (shaped.empty()) throw ParameterError("vco needs one band measured at two dac codes or more");
        for (int band = 0; band < 16; ++band)
            for (int dac = 0; dac < 4096; ++dac) table[band * 4096 + dac] = interpolate(band, dac);
    }

    double frequency(int band, int dac) const { return table[(band & 15) * 4096 + std::clamp(dac, 0, 4095)] * (1.0 + drift); }

    void set_drift(double relative) { drift = relative; }

    // advance one time step; returns the frequency used
    double step(int band, int dac) {
        double f = frequency(band, dac);
        phi += 2.0 * M_PI * f * dt;
        if (jitter > 0) phi += 2.0 * M_PI * f * jitter * std::sqrt(f * dt) * gauss(random);
        return f;
    }

    double phase() const { return phi; }
    void set_phase(double value) { phi = value; }

private:
    double curve(int band, double dac) const {
        const auto &measured = points.at(band);
        if (measured.size() == 1) {
            int nearest = shaped.front();
            for (int candidate : shaped)
                if (std::abs(candidate - band) < std::abs(nearest - band)) nearest = candidate;
            auto only = measured.begin();
            return only->second * curve(nearest, dac) / curve(nearest, only->first);
        }
        auto upper = measured.upper_bound(dac);
        if (upper == measured.begin()) ++upper;
        if (upper == measured.end()) --upper;
        auto lower = std::prev(upper);
        double slope = (upper->second - lower->second) / (upper->first - lower->first);
        return lower->second + slope * (dac - lower->first);
    }

    double interpolate(int band, int dac) const {
        if (points.count(band)) return curve(band, dac);
        std::vector<int> bands;
        for (const auto &entry : points) bands.push_back(entry.first);
        if (bands.size() == 1) throw ParameterError("vco needs two measured bands");
        auto upper = std::upper_bound(bands.begin(), bands.end(), band);
        if (upper == bands.begin()) ++upper;
        if (upper == bands.end()) --upper;
        int high = *upper, low = *std::prev(upper);
        double weight = double(band - low) / (high - low);
        return std::exp((1.0 - weight) * std::log(curve(low, dac)) + weight * std::log(curve(high, dac)));
    }

    double dt, jitter;
    double drift = 0.0;
    double phi = 0.0;
    std::map<int, std::map<double, double>> points;
    std::vector<int> shaped;
    std::vector<double> table = std::vector<double>(16 * 4096);
    std::mt19937_64 random;
    std::normal_distribution<double> gauss{0.0, 1.0};
};
