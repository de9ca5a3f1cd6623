#pragma once
#include <algorithm>
#include <cmath>
#include <cstring>
#include <stdexcept>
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
            for (size_t i = 0; i + 1 < s.size(); ++i) pulse.slopes.push_back(s[i + 1] - s[i]);
            pulse.slopes.push_back(0.0);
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

    // output at t_n = n dt - lag for n = 1, 2, ... in turn, the link's time steps: when dt is the pulse step,
    // each bit's pulse goes once into the samples ahead (overlap-add, bits in launch order as in signal), and a
    // new boost or lag, or a step out of turn, rebuilds them from the bits launched so far; the bits must be
    // launched before their pulses reach t_n
    double output_at_step(int64_t n, double dt, double lag, const FarEnd &far) {
        if (std::abs(dt - step) > 1e-9 * step) return output(n * dt - lag, far);
        if (n != next_step || boost != ahead_boost || lag != ahead_lag) rebuild(n, dt, lag, far);
        while (added < far.count()) add(added++, n, lag, far, false);
        double y = ahead[n & ahead_mask];
        ahead[n & ahead_mask] = 0.0;
        next_step = n + 1;
        return squelch ? 0.0 : y;
    }

    // unsquelched, for the open-loop eye
    // bit k sits p_k = (t - t_k) / step = P - k R samples into its pulse: h(p) = h[i] + (p - i) (h[i+1] - h[i]),
    // i = floor(p); four partial sums, so that the additions do not wait on each other
    double signal(double t, const FarEnd &far) const {
        const Pulse &pulse = pulses[boost];
        double period = far.period();
        int64_t low = static_cast<int64_t>(std::ceil((t - pulse.end - far.start()) / period));
        int64_t high = static_cast<int64_t>(std::floor((t - pulse.begin - far.start()) / period));
        low = std::max<int64_t>(low, 0);
        high = std::min<int64_t>(high, far.count() - 1);
        if (low > high) return 0.0;
        far.reach(low, high);
        const double *h = pulse.samples.data(), *slope = pulse.slopes.data();
        const double last = static_cast<double>(pulse.samples.size() - 1);
        const double from = (t - far.start()) / step, stride = period / step;
        auto term = [&](int64_t k) {
            double position = from - k * stride;
            if (!(position > 0.0 && position < last)) return 0.0;
            int index = static_cast<int>(position);
            return far.sign(k) * (h[index] + (position - index) * slope[index]);
        };
        double y0 = 0.0, y1 = 0.0, y2 = 0.0, y3 = 0.0;
        int64_t k = low;
        for (; k + 3 <= high; k += 4) {
            y0 += term(k);
            y1 += term(k + 1);
            y2 += term(k + 2);
            y3 += term(k + 3);
        }
        for (; k <= high; ++k) y0 += term(k);
        return (y0 + y1) + (y2 + y3);
    }

    // whether every bit that reaches y(t) lies inside the far end's sequence
    bool covered(double t, const FarEnd &far, int64_t bits) const {
        const Pulse &pulse = pulses[boost];
        return t - pulse.end - far.start() >= 0.0 && t - pulse.begin - far.start() < bits * far.period();
    }

    // the first instant at which a bit after the last of the sequence would contribute
    double covered_until(const FarEnd &far, int64_t bits) const {
        return far.start() + bits * far.period() + pulses[boost].begin;
    }

private:
    struct Pulse {
        std::vector<double> samples, slopes;    // slopes[i] = samples[i + 1] - samples[i]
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

    // the samples ahead from step n on, with the bits that reach t_n
    void rebuild(int64_t n, double dt, double lag, const FarEnd &far) {
        const Pulse &pulse = pulses[boost];
        size_t size = 1;
        while (size < pulse.samples.size() + 4096) size <<= 1;
        ahead.assign(size, 0.0);
        ahead_mask = static_cast<int64_t>(size) - 1;
        ahead_boost = boost;
        ahead_lag = lag;
        int64_t first = static_cast<int64_t>(std::floor((n * dt - lag - pulse.end - far.start()) / far.period()));
        added = std::max<int64_t>(first - 1, 0);
        while (added < far.count()) add(added++, n, lag, far, true);
    }

    // bit k at step m sits p = m - c samples into its pulse, c = (lag + t_k) / step: from the first step past c
    // the index goes up by one a step and the fraction stays; a rebuild skips the steps before n
    void add(int64_t k, int64_t n, double lag, const FarEnd &far, bool rebuilding) {
        const Pulse &pulse = pulses[boost];
        const double *h = pulse.samples.data(), *slope = pulse.slopes.data();
        const int64_t last = static_cast<int64_t>(pulse.samples.size()) - 1;
        double c = (lag + far.launch(k)) / step;
        int64_t first = static_cast<int64_t>(std::floor(c)) + 1;
        double position = first - c;
        int64_t index = static_cast<int64_t>(position);
        double fraction = position - index, sign = far.sign(k);
        int64_t skip = std::max<int64_t>(n - first, 0);
        if (skip > 0 && !rebuilding)
            throw std::logic_error("a far-end bit reached the front end after its pulse began");
        if (first + (last - index) - n > ahead_mask) throw std::logic_error("front-end samples ahead overrun");
        // in at most two runs that do not wrap round the ring, so that the compiler can pack them
        for (int64_t j = skip; index + j < last;) {
            int64_t at = (first + j) & ahead_mask;
            int64_t count = std::min(last - index - j, ahead_mask + 1 - at);
            accumulate(ahead.data() + at, h + index + j, slope + index + j, count, sign, fraction);
            j += count;
        }
    }

    // two samples at a time (the same arithmetic as one at a time)
    static void accumulate(double *out, const double *h, const double *slope, int64_t count, double sign,
                           double fraction) {
        typedef double Pair __attribute__((vector_size(16)));
        const Pair signs = {sign, sign}, fractions = {fraction, fraction};
        int64_t i = 0;
        for (; i + 2 <= count; i += 2) {
            Pair o, a, b;
            std::memcpy(&o, out + i, sizeof o);
            std::memcpy(&a, h + i, sizeof a);
            std::memcpy(&b, slope + i, sizeof b);
            o += signs * (a + fractions * b);
            std::memcpy(out + i, &o, sizeof o);
        }
        for (; i < count; ++i) out[i] += sign * (h[i] + fraction * slope[i]);
    }

    double step;
    std::vector<Pulse> pulses;
    int boost = 0;
    bool squelch = false;
    std::vector<double> ahead;
    int64_t ahead_mask = 0, next_step = -1, added = 0;
    int ahead_boost = -1;
    double ahead_lag = 0.0;
};
