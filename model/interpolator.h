#pragma once
#include <cmath>
#include <map>

#include "parameters.h"

// PHASE INTERPOLATOR
// CK phase = phi - 2 pi f d(code); d from LO I's rise to CK's rise, measured per code modulo the LO
// period, unwrapped in code order and linear between measured codes
class Interpolator {
public:
    Interpolator(const Parameters &parameters) {
        double period = 2.0 * parameters.value("ui");
        std::map<int, double> measured;
        for (const auto &row : parameters.rows("pi", 2)) {
            int code = static_cast<int>(row[0]);
            if (code != row[0] || code < 0 || code > 15) throw ParameterError("pi code out of 0-15");
            measured[code] = row[1];
        }
        if (measured.size() < 2) throw ParameterError("pi needs two measured codes or more");
        double previous = measured.begin()->second;
        for (auto &entry : measured) {
            entry.second -= period * std::round((entry.second - previous) / period);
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

    double delay(int code) const { return table[code & 15]; }

private:
    double table[16] = {};
};
