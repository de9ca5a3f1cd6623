#pragma once
#include <cmath>
#include <map>

#include "parameters.h"

// PHASE INTERPOLATOR
// CK phase = phi - 2 pi d(code); d in LO periods from LO I's rise to CK's rise, measured at every code in
// one run, unwrapped in code order and linear between measured codes. A delay kept in periods holds at the
// model's own VCO frequency, whatever the period it was measured at
class Interpolator {
public:
    explicit Interpolator(const Parameters &parameters) {
        std::map<int, double> measured;
        for (const auto &row : parameters.rows("pi_phase", 2)) {
            int code = static_cast<int>(row[0]);
            if (code != row[0] || code < 0 || code > 15) throw ParameterError("pi_phase code out of 0-15");
            if (std::abs(row[1]) >= 1.0) throw ParameterError("pi_phase must lie within one LO period");
            measured[code] = row[1];
        }
        if (measured.size() < 2) throw ParameterError("pi_phase needs two measured codes or more");
        double previous = measured.begin()->second;
        for (auto &entry : measured) {
            entry.second -= std::round(entry.second - previous);
            previous = entry.second;
        }
        for (int code = 0; code < 16; ++code) {
            auto upper = measured.upper_bound(code);
            if (upper == measured.begin()) ++upper;
            if (upper == measured.end()) --upper;
            auto lower = std::prev(upper);
            double weight = double(code - lower->first) / (upper->first - lower->first);
            table[code] = lower->second + weight * (upper->second - lower->second);
        }
    }

    // LO periods from LO I's rise to CK's rise
    double turns(int code) const { return table[code & 15]; }

private:
    double table[16] = {};
};
