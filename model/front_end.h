#pragma once
#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "far_end.h"
#include "parameters.h"

// FRONT END
// channel, termination and CTLE: y(t) = sum_k s_k h_boost(t - t_k), h linear between its samples,
// zero outside them; y = 0 in squelch
// amplitude A_boost = sqrt(2 integral h_boost^2 dt / T): the tone of the power that random bits give y
class FrontEnd {
public:
    explicit FrontEnd(const Parameters &parameters) : step(parameters.value("pulse_step")) {
        if (step <= 0) throw ParameterError("pulse_step must be positive");
        double ui = parameters.value("ui");
        if (ui <= 0) throw ParameterError("ui must be positive");
        for (int code = 0; code < 8; ++code) {
            Pulse pulse;
            pulse.samples = parameters.values("pulse_b" + std::to_string(code));
            auto &s = pulse.samples;
            auto first = std::find_if(s.begin(), s.end(), [](double v) { return v != 0.0; });
            if (first == s.end()) throw ParameterError("pulse_b" + std::to_string(code) + " is all zero");
            pulse.begin = (first - s.begin() - 1) * step;
            pulse.end = (s.size() - 1) * step;
            double peak = *std::max_element(s.begin(), s.end());
            auto rise = std::find_if(s.begin(), s.end(), [peak](double v) { return v >= peak / 2; });
            auto fall = std::find_if(s.rbegin(), s.rend(), [peak](double v) { return v >= peak / 2; });
            pulse.cursor = 0.5 * ((rise - s.begin()) + (s.rend() - fall - 1)) * step;
            double energy = 0.0;
            for (double v : s) energy += v * v * step;
            pulse.amplitude = std::sqrt(2.0 * energy / ui);
            pulses.push_back(pulse);
        }
    }

    void set(int boost_code, bool squelched) {
        boost = std::clamp(boost_code, 0, 7);
        squelch = squelched;
    }

    int boost_code() const { return boost; }

    // time from a bit's launch to the middle of its pulse's span over half the peak
    double cursor() const { return pulses[boost].cursor; }

    double response(double t) const { return sample(pulses[boost], t); }

    // the equal-power tone amplitude at the present boost, V
    double amplitude() const { return pulses[boost].amplitude; }

    double output(double t, const FarEnd &far) const {
        if (squelch) return 0.0;
        return signal(t, far);
    }

    // unsquelched, for the open-loop eye
    double signal(double t, const FarEnd &far) const {
        const Pulse &pulse = pulses[boost];
        double period = far.period();
        int64_t low = static_cast<int64_t>(std::ceil((t - pulse.end - far.start()) / period));
        int64_t high = static_cast<int64_t>(std::floor((t - pulse.begin - far.start()) / period));
        low = std::max<int64_t>(low, 0);
        high = std::min<int64_t>(high, far.count() - 1);
        double y = 0.0;
        for (int64_t k = low; k <= high; ++k) {
            double h = sample(pulse, t - far.launch(k));
            y += far.bit(k) ? h : -h;
        }
        return y;
    }

    // whether every bit that reaches y(t) lies inside the far end's sequence
    bool covered(double t, const FarEnd &far, int64_t bits) const {
        const Pulse &pulse = pulses[boost];
        return t - pulse.end - far.start() >= 0.0 && t - pulse.begin - far.start() < bits * far.period();
    }

private:
    struct Pulse {
        std::vector<double> samples;
        double begin = 0.0, end = 0.0, cursor = 0.0, amplitude = 0.0;
    };

    double sample(const Pulse &pulse, double t) const {
        if (t <= 0.0) return 0.0;
        double position = t / step;
        size_t index = static_cast<size_t>(position);
        if (index + 1 >= pulse.samples.size()) return 0.0;
        double fraction = position - index;
        return pulse.samples[index] + fraction * (pulse.samples[index + 1] - pulse.samples[index]);
    }

    double step;
    std::vector<Pulse> pulses;
    int boost = 0;
    bool squelch = false;
};
