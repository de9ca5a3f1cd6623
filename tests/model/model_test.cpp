#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "demux.h"
#include "divider.h"
#include "eye.h"
#include "far_end.h"
#include "front_end.h"
#include "interpolator.h"
#include "link.h"
#include "mixer.h"
#include "parameters.h"
#include "prbs_checker.h"
#include "comparators.h"
#include "vco.h"

namespace {

int failures = 0;
int checks = 0;

void check(bool pass, const std::string &name) {
    ++checks;
    if (!pass) ++failures;
    std::printf("%s %s\n", pass ? "pass" : "FAIL", name.c_str());
}

bool near(double value, double expected, double tolerance) { return std::abs(value - expected) <= tolerance; }

bool throws(const std::function<void()> &action) {
    try {
        action();
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

std::string directory;

std::string write_file(const std::string &name, const std::string &text) {
    std::string path = directory + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// the typical file with its pulse lines replaced
std::string with_pulse(const std::string &typical, const std::string &pulse_line) {
    std::ifstream input(typical);
    std::string line, text;
    while (std::getline(input, line))
        if (line.rfind("pulse_b", 0) != 0) text += line + "\n";
    for (int boost = 0; boost < 8; ++boost) text += "pulse_b" + std::to_string(boost) + " " + pulse_line + "\n";
    return text;
}

// the typical file with one key's line replaced
std::string with_key(const std::string &typical, const std::string &key_line) {
    std::string key = key_line.substr(0, key_line.find(' '));
    std::ifstream input(typical);
    std::string line, text;
    while (std::getline(input, line))
        if (line.rfind(key + " ", 0) != 0) text += line + "\n";
    return text + key_line + "\n";
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.12e", value);
    return text;
}

// the typical file with every line of the given keys dropped and the given lines added
std::string replaced(const std::string &typical, const std::vector<std::string> &keys, const std::string &added) {
    std::ifstream input(typical);
    std::string line, text;
    while (std::getline(input, line)) {
        bool dropped = false;
        for (const auto &key : keys) dropped |= line.rfind(key + " ", 0) == 0;
        if (!dropped) text += line + "\n";
    }
    return text + added;
}

// LOGIC STAND-IN
// a bang-bang PD with a proportional and an integral path, at band 7; or open loop at a fixed dac; it takes the
// comparators at the clk250 rise, as the logic does
class StandIn : public Logic {
public:
    bool closed = true;
    int fixed_dac = 2048;
    int pi_code = 8;
    long square_sum = 0;
    int integral = 0;

    void eval(LogicPins &pins) override {
        pins.pd = !pins.rst_n;
        pins.rx_rstn = pins.rst_n;
        pins.band = 7;
        pins.vref_code = 3;
        pins.pi_code = pi_code;
        pins.trim.fill(16);
        if (!previous_clock && pins.clk250) decide(pins.comparator);
        previous_clock = pins.clk250;
        int proportional = closed ? 6 * error : 0;
        pins.dac = closed ? fixed_dac + (integral >> 3) + proportional : fixed_dac;
    }

private:
    void decide(const std::array<bool, COMPARATORS> &c) {
        bool a_big = c[AH] || c[AL], b_big = c[BH] || c[BL];
        error = (a_big || b_big) ? ((c[D] == c[S]) ? 1 : -1) : 0;
        integral += error;
        if (a_big && b_big) {
            // u^2: real part from sgn(a - b) sgn(a + b), imaginary from sgn(a) sgn(b)
            bool real = c[D] == c[S], imaginary = c[AH] == c[BH];
            int square = real ? (imaginary ? 0 : 3) : (imaginary ? 1 : 2);
            if (last_square >= 0) {
                int step = (square - last_square + 4) % 4;
                square_sum += step == 1 ? 1 : step == 3 ? -1 : 0;
            }
            last_square = square;
        }
    }

    bool previous_clock = true;
    int error = 0;
    int last_square = -1;
};

}  // namespace

int main(int argc, char **argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: model_test PARAMS_TT WORK_DIRECTORY\n");
        return 2;
    }
    const std::string typical = argv[1];
    directory = argv[2];
    Parameters parameters(typical);

    // PARAMETER FILE
    check(throws([] { Parameters("/nonexistent/params.txt"); }), "a missing file fails");
    check(throws([&] { Parameters(write_file("garbled.txt", "corner tt\nui 1e-10x\n")); }), "a garbled value fails");
    check(throws([&] { Parameters(write_file("short.txt", "corner tt\nui 1e-10\n")).value("mixer_poles"); }),
          "a missing key fails");
    check(throws([&] { Parameters(write_file("twice.txt", "corner tt\nui 1e-10\nui 2e-10\n")); }),
          "a key given twice fails");
    check(throws([&] { Parameters(typical).values("vref", 7); }), "a wrong count fails");

    // FAR END
    {
        FarEnd far(100e-12, 0.0);
        far.advance_to(300 * 100e-12);
        const int first[14] = {1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1};
        bool same = true;
        int ones = 0;
        for (int k = 0; k < 14; ++k) same &= far.bit(k) == first[k];
        for (int k = 0; k < 127; ++k) {
            ones += far.bit(k);
            same &= far.bit(k) == far.bit(k + 127);
        }
        check(same && ones == 64, "PRBS7 starts with seven ones, 64 ones in 127, period 127");
        FarEnd fast(100e-12, 300.0);
        check(near(fast.launch(10000) * 1e9, 1000.0 / 1.0003 * 1e-0, 1e-6), "bit 10000 at +300 ppm launched at 999.7 ns");
    }

    // FRONT END
    {
        // 0.1 V from 0 to 100 ps at 3.125 ps a sample, ramps at both ends
        std::string pulse = "0";
        for (int i = 1; i <= 32; ++i) pulse += " 0.1";
        pulse += " 0 0 0";
        Parameters square(write_file("square.txt", with_pulse(typical, pulse)));
        FrontEnd front(square);
        FarEnd far(100e-12, 0.0);
        far.use_pattern({1, 0, 0, 1});
        far.advance_to(1e-9);
        check(near(front.output(50e-12, far), 0.1, 1e-12), "bit 0 (one) at +100 mV mid bit");
        check(near(front.output(150e-12, far), -0.1, 1e-12), "bit 1 (zero) at -100 mV mid bit");
        check(near(front.output(1.5625e-12, far), 0.05, 1e-12), "half way up the first sample: 50 mV");
        front.set(0, true);
        check(front.output(50e-12, far) == 0.0, "squelch gives 0");
    }

    // FRONT END ON THE LINK'S STEPS: the samples ahead against the sum at each instant
    {
        FrontEnd stepped(parameters), direct(parameters);
        FarEnd far(100e-12, 300.0);
        double dt = 3.125e-12, worst = 0.0, largest = 0.0;
        int squelched = 0;
        for (int64_t n = 1; n < 40000; ++n) {
            int boost = n < 15000 ? 0 : 7;                    // a new boost rebuilds the samples ahead
            double lag = n < 25000 ? 10e-12 : -5e-12;           // so does a new lag
            bool squelch = n >= 38000;
            if (n == 30000) n += 17;                            // and a step out of turn
            far.advance_to(n * dt + 1e-9 + 5e-12);
            stepped.set(boost, squelch);
            direct.set(boost, squelch);
            double y = stepped.output_at_step(n, dt, lag, far);
            worst = std::max(worst, std::abs(y - direct.output(n * dt - lag, far)));
            largest = std::max(largest, std::abs(y));
            squelched += squelch && y != 0.0;
        }
        check(largest > 0.05 && worst < 1e-12, "stepped front end as the sum at each instant, boost, lag and skip");
        check(squelched == 0, "stepped front end squelched gives 0");
        FarEnd late(100e-12, 0.0);
        late.advance_to(4e-12);
        FrontEnd front(parameters);
        for (int64_t n = 1; n < 100; ++n) front.output_at_step(n, dt, 0.0, late);
        late.advance_to(400e-12);
        check(throws([&] { front.output_at_step(100, dt, 0.0, late); }),
              "stepped front end: a bit launched after its pulse began fails");
    }

    // MIXER
    {
        double dt = 3.125e-12, f = 5e9, amplitude = 0.02;
        Mixer mixer(parameters, dt);
        for (int n = 0; n < 64000; ++n) {
            double t = n * dt, phi = 2 * M_PI * f * t;
            mixer.step(amplitude * std::sin(phi), std::sin(phi), std::sin(phi - 2 * M_PI * f * 50e-12));
        }
        double gain = mixer.gain();
        check(near(mixer.a(), gain * amplitude / 2, 0.01 * gain * amplitude / 2), "in phase: a = G A / 2");
        check(near(mixer.b(), 0.0, 0.01 * gain * amplitude / 2), "in phase: b = 0");
        Mixer late(parameters, dt);
        for (int n = 0; n < 64000; ++n) {
            double t = n * dt, phi = 2 * M_PI * f * t;
            late.step(amplitude * std::sin(phi - M_PI / 2), std::sin(phi), std::sin(phi - M_PI / 2));
        }
        check(near(late.b(), gain * amplitude / 2, 0.01 * gain * amplitude / 2) && near(late.a(), 0.0, 1e-3),
              "a quarter period late: b = G A / 2, a = 0");
        Mixer pole(parameters, dt);
        int n = 0;
        while (pole.a() < gain * (1 - 3 * std::exp(-2.0)) && n < 100000) {
            pole.step(1.0, 1.0, 0.0);
            ++n;
        }
        // two poles at 200 MHz: step response 1 - (1 + x) exp(-x), x = 2 pi p t, reaches 1 - 3 exp(-2) at x = 2
        check(near(n * dt, 2.0 / (2 * M_PI * 200e6), 0.02e-9), "two 200 MHz poles: step response time");
    }

    // MIXER AGAINST RF AMPLITUDE
    {
        // the larger tone first in the file: the table is ordered by amplitude, not by line
        Parameters toned(write_file("toned.txt", replaced(typical, {"mixer_tone"},
                                                          "mixer_tone 0.3 4 10e-12\nmixer_tone 0.1 8 20e-12\n")));
        Mixer mixer(toned, 3.125e-12);
        mixer.set_amplitude(0.2);
        check(near(mixer.gain(), 6.0, 1e-12) && near(mixer.delay(), 15e-12, 1e-18), "tone 0.2 V: G 6, tau 15 ps");
        mixer.set_amplitude(0.05);
        check(near(mixer.gain(), 8.0, 1e-12) && near(mixer.delay(), 20e-12, 1e-18), "below the tones: held at 0.1 V");
        mixer.set_amplitude(0.5);
        check(near(mixer.gain(), 4.0, 1e-12) && near(mixer.delay(), 10e-12, 1e-18), "above the tones: held at 0.3 V");
        check(throws([&] { Mixer(Parameters(write_file("untoned.txt", replaced(typical, {"mixer_tone"}, ""))), 1e-12); }),
              "no mixer_tone fails");
        check(throws([&] {
                  Mixer(Parameters(write_file("twice_toned.txt", replaced(typical, {"mixer_tone"},
                                                                          "mixer_tone 0.1 8 2e-11\nmixer_tone 0.1 7 2e-11\n"))),
                        1e-12);
              }),
              "a tone amplitude given twice fails");
        check(throws([&] { Mixer(Parameters(write_file("bad_q.txt", replaced(typical, {"lo_q_phase"}, "lo_q_phase 50e-12\nlo_q_phase 1.25\n"))), 1e-12); }),
              "lo_q_phase given twice fails");
        check(throws([&] { Mixer(Parameters(write_file("seconds_q.txt", replaced(typical, {"lo_q_phase"}, "lo_q_phase 1.25\n"))), 1e-12); }),
              "lo_q_phase past one period fails");
    }

    // COMPARATORS
    {
        Comparators comparators(parameters, 0.0, 1);
        std::array<int, COMPARATORS> centre;
        centre.fill(16);
        double vref = parameters.values("vref")[3];
        auto high = comparators.decide(vref + 1e-3, 0.0, 3, centre);
        auto trimmed = centre;
        trimmed[AH] = 15;
        auto low = comparators.decide(vref + 1e-3, 0.0, 3, trimmed);
        check(high[AH] && !low[AH], "ah: a trim code lower raises the threshold by 2.4 mV");
        auto negative = comparators.decide(-vref - 1e-3, 0.0, 3, centre);
        check(negative[AL] && !negative[AH] && !negative[D] && !negative[S], "al on -a, d and s signs");
        auto quadrant = comparators.decide(0.01, -0.03, 3, centre);
        check(quadrant[D] && !quadrant[S] && quadrant[BL] && !quadrant[AH], "d = a - b > 0, s = a + b > 0");
        trimmed = centre;
        trimmed[D] = 18;
        check(comparators.decide(-4e-3, 0.0, 3, trimmed)[D] && !comparators.decide(-5e-3, 0.0, 3, trimmed)[D],
              "d trimmed two codes up toggles at -4.8 mV");
    }

    // BASEBAND STATISTICS
    {
        // a = 10 mV +- 3 mV, b = -4 mV +- 4 mV: var 9 and 16, rms sqrt(12.5); VREF 3.5 mV
        for (bool swapped : {false, true}) {
            BasebandStatistics stats;
            for (int k = 0; k < 1000; ++k) {
                double a = 10e-3 + (k % 2 ? 3e-3 : -3e-3), b = -4e-3 + (k % 4 < 2 ? 4e-3 : -4e-3);
                if (swapped) std::swap(a, b);
                ++stats.decisions;
                stats.sum_a += a;
                stats.sum_a2 += a * a;
                stats.sum_b += b;
                stats.sum_b2 += b * b;
                stats.either_outside += std::abs(a) > 3.5e-3 || std::abs(b) > 3.5e-3;
                stats.both_outside += std::abs(a) > 3.5e-3 && std::abs(b) > 3.5e-3;
            }
            check(near(stats.rms(), std::sqrt(12.5e-6), 1e-9),
                  std::string("a_rms from var(a) and var(b), offsets removed") + (swapped ? ", a and b swapped" : ""));
            // b = -8 mV or 0: half of the decisions have |b| under VREF
            check(near(stats.either_share(), 1.0, 1e-12) && near(stats.both_share(), 0.5, 1e-12),
                  std::string("shares outside the dead zone") + (swapped ? ", a and b swapped" : ""));
        }
        check(BasebandStatistics().rms() == 0.0, "no decisions: a_rms 0");
    }

    // COMPARATOR TIMING
    {
        // q changes a clock-to-q delay after the clk250 rise, before the fall or after it, never at the fall
        check(throws([&] {
                  Parameters negative(write_file("negative_cq.txt", with_key(typical, "cmp_clk_to_q -1e-9")));
                  Comparators(negative, 0.0, 1);
              }),
              "a negative clock-to-q fails");
        for (double delay : {1.4e-9, 2.4e-9}) {
            char line[64];
            std::snprintf(line, sizeof line, "cmp_clk_to_q %.3e", delay);
            Parameters timed(write_file("timed.txt", with_key(typical, line)));
            struct Recorder : Logic {
                const Link *link = nullptr;
                bool previous = true;
                double rise = -1.0, fall = -1.0, earliest = 1.0, latest = 0.0;
                int changes = 0, at_fall = 0;
                std::array<bool, COMPARATORS> last{};
                void eval(LogicPins &pins) override {
                    pins.pd = !pins.rst_n;
                    pins.rx_rstn = pins.rst_n;
                    pins.band = 7;
                    pins.dac = 2048;
                    pins.vref_code = 0;
                    pins.pi_code = 8;
                    pins.trim.fill(16);
                    if (!link) return;
                    if (!previous && pins.clk250) rise = link->time();
                    if (previous && !pins.clk250) fall = link->time();
                    previous = pins.clk250;
                    if (pins.comparator != last && rise > 0 && link->time() > 100e-9) {
                        ++changes;
                        earliest = std::min(earliest, link->time() - rise);
                        latest = std::max(latest, link->time() - rise);
                        at_fall += link->time() == fall;
                    }
                    last = pins.comparator;
                }
            } recorder;
            LinkSettings settings;
            Link link(timed, recorder, settings);
            recorder.link = &link;
            link.set_reset(true);
            link.run_for(20e-9);
            link.set_reset(false);
            link.run_for(2e-6);
            double dt = timed.value("ui") / 32;
            check(recorder.changes > 100 && recorder.at_fall == 0 && near(recorder.earliest, delay, 2 * dt) &&
                      near(recorder.latest, delay, 2 * dt),
                  std::string(line) + ": comparators change that long after the clk250 rise (" +
                      std::to_string(recorder.changes) + " changes, " + std::to_string(recorder.earliest * 1e12) +
                      " to " + std::to_string(recorder.latest * 1e12) + " ps)");
        }
    }

    // VCO
    {
        Vco vco(parameters, 3.125e-12, 0.0, 1);
        check(near(vco.frequency(7, 2334), 5.0106e9, 1.0), "band 7 at dac 2334: measured point");
        check(near(vco.frequency(7, 2191), (4.9568e9 + 5.0106e9) / 2, 2e5), "band 7 at dac 2191: half way");
        check(near(vco.frequency(3, 2048), 3.9583e9 * std::pow(4.9568 / 3.9583, 3.0 / 7), 1.0), "band 3: ln f linear");
        check(near(vco.frequency(8, 0), 5.1382e9 * 4.79 / 4.9568, 1.0), "band 8 takes band 7's relative curve");
        check(near(vco.frequency(10, 2048), std::sqrt(5.322e9 * 5.7272e9), 1.0), "band 10 between 9 and 11");
        double start = vco.phase();
        for (int n = 0; n < 320; ++n) vco.step(7, 2048);
        check(near(vco.phase() - start, 2 * M_PI * 4.9568e9 * 1e-9, 1e-9), "phase over 1 ns, no jitter");
        Vco noisy(parameters, 3.125e-12, 100e-15, 5);
        std::vector<double> periods;
        double last = 0.0, previous_phase = noisy.phase();
        for (int n = 1; n < 3200000; ++n) {
            noisy.step(7, 2048);
            if (std::floor(noisy.phase() / (2 * M_PI)) > std::floor(previous_phase / (2 * M_PI))) {
                double crossing = (n - 1 + (2 * M_PI * std::floor(noisy.phase() / (2 * M_PI)) - previous_phase) /
                                               (noisy.phase() - previous_phase)) * 3.125e-12;
                if (last > 0) periods.push_back(crossing - last);
                last = crossing;
            }
            previous_phase = noisy.phase();
        }
        double mean = 0, square = 0;
        for (double p : periods) mean += p;
        mean /= periods.size();
        for (double p : periods) square += (p - mean) * (p - mean);
        double rms = std::sqrt(square / periods.size());
        check(near(rms, 100e-15, 10e-15), "period jitter 100 fs rms: " + std::to_string(rms * 1e15) + " fs");
    }

    // INTERPOLATOR
    {
        Interpolator interpolator(parameters);
        check(near(interpolator.turns(5), -0.047, 1e-12) && near(interpolator.turns(15), -0.2165, 1e-12),
              "pi phases: code 5 at -0.047, code 15 at -0.2165 periods");
        check(near(interpolator.turns(2), 0.0025 + 0.4 * -0.0495, 1e-12), "pi code 2 between codes 0 and 5");
        // stored past a whole period: unwrapped in code order
        Interpolator wrapped(Parameters(write_file("wrapped.txt", replaced(typical, {"pi_phase"},
                                                                          "pi_phase 0 0.1\npi_phase 15 -0.95\n"))));
        check(near(wrapped.turns(15), 0.05, 1e-12) && near(wrapped.turns(5), 0.1 - 0.05 / 3, 1e-12),
              "pi phases unwrapped in code order: -0.95 after 0.1 is 0.05");
        check(throws([&] { Interpolator(Parameters(write_file("pi_seconds.txt", replaced(typical, {"pi_phase"},
                                                                                          "pi_phase 0 0\npi_phase 15 150\n")))); }),
              "a pi phase past one period fails");
    }

    // DEMUX AND DIVIDER
    {
        Demux demux(6);
        for (int64_t n = 1; n <= 40; ++n) {
            demux.decision(n, false, (2 * n) % 3 == 0);
            demux.decision(n, true, (2 * n + 1) % 3 == 0);
        }
        uint64_t q = demux.word(6 + 20 + 1);
        bool order = true;
        for (int bit = 0; bit < 40; ++bit) order &= Demux::serial_bit(q, bit) == ((2 + bit) % 3 == 0);
        check(order, "word at rise 27 with latency 6: serial bits of periods 1 to 20");
        check(((q >> 5) & 1) == ((2 + 1) % 3 == 0) && ((q >> 1) & 1) == ((2 + 8) % 3 == 0),
              "q[5] holds serial bit 1, q[1] serial bit 8");
        Divider divider;
        int toggles = 0;
        for (int n = 0; n < 100; ++n) toggles += divider.rise(true);
        check(toggles == 10 && divider.clock(), "clk250 toggles every tenth CK rise");
        divider.rise(false);
        check(divider.clock(), "clk250 held high in reset");
    }

    // PRBS CHECKER
    {
        FarEnd far(100e-12, 0.0);
        far.advance_to(500e-9);
        PrbsChecker clean, hit;
        for (int k = 3; k < 4000; ++k) {
            clean.bit(far.bit(k));
            hit.bit(k == 2000 ? !far.bit(k) : far.bit(k));
        }
        check(clean.errors == 0 && clean.checked == 3990, "clean PRBS7: 0 errors in 3990");
        check(hit.errors == 3, "one flipped bit: 3 errors");
    }

    // OPEN-LOOP EYE
    {
        // 100 mV main cursor over one bit, 20 mV on the next
        std::string pulse = "0";
        for (int i = 1; i <= 32; ++i) pulse += " 0.1";
        for (int i = 1; i <= 32; ++i) pulse += " 0.02";
        pulse += " 0 0";
        Parameters tail(write_file("tail.txt", with_pulse(typical, pulse)));
        FrontEnd front(tail);
        Sampler sampler(tail, 0.0, 1);
        std::vector<int> bits;
        FarEnd source(100e-12, 0.0);
        source.advance_to(200 * 100e-12);
        for (int k = 0; k < 200; ++k) bits.push_back(source.bit(k));
        // aperture -14.03 and -6.36 ps: CK rise 60 ps after a launch samples at 46 ps, the fall at 153.6 ps
        EyeResult eye = open_loop_eye(front, sampler, 200e-12, 60e-12, bits, 0);
        check(near(eye.inner, 2 * (0.1 - 0.02), 1e-9) && eye.ones > 90 && eye.zeros > 90,
              "eye of a 100 mV cursor with 20 mV post-cursor: 160 mV");
        // the rise samples at 100.78125 ps: 80 mV of its own bit, 15 mV from the one before and 25 mV from
        // the next one's first ramp
        EyeResult late = open_loop_eye(front, sampler, 200e-12, 100.78125e-12 + 14.03e-12, bits, 0);
        check(near(late.inner, 2 * (0.08 - 0.015 - 0.025), 1e-9), "late rise on the pulse's falling ramp: 80 mV");
        // a read window: the instants inside it alone, two of them a CK period
        EyeResult inside = open_loop_eye(front, sampler, 200e-12, 60e-12, bits, 0, ReadWindow{1e-9, 3e-9});
        check(near(inside.inner, eye.inner, 1e-12) && inside.ones + inside.zeros == 20,
              "eye over a 2 ns window: 20 instants, the same 160 mV");
        // from the far end idle: the first instant (bit 0 at 46 ps) sees no bit before it, 100 mV
        EyeResult start = open_loop_eye(front, sampler, 200e-12, 60e-12, bits, 0, ReadWindow{1e-12, 0.1e-9});
        check(start.ones + start.zeros == 1 && near(start.inner, 0.0, 1e-12), "window on the first bit alone");
        EyeResult beyond = open_loop_eye(front, sampler, 200e-12, 60e-12, bits, 0, ReadWindow{1e-9, 20e-9});
        check(beyond.ones == 0 && beyond.zeros == 0, "a window reaching past the given bits gives no eye");
    }

    // SAMPLING DELAY
    {
        // a VCO at exactly 5 GHz from the release of reset at 20 ns, CK on LO I: rises at 20 ns + m 200 ps
        std::ifstream input(typical);
        std::string line, text;
        while (std::getline(input, line))
            if (line.rfind("vco ", 0) != 0 && line.rfind("pi_phase ", 0) != 0) text += line + "\n";
        text += "vco 0 0 5e9\nvco 0 4095 5e9\nvco 7 0 5e9\nvco 7 4095 5e9\npi_phase 0 0\npi_phase 15 0\n";
        Parameters exact(write_file("exact.txt", text));
        StandIn logic;
        logic.closed = false;
        LinkSettings settings;
        settings.jitter = 0.0;
        settings.decision_noise = 0.0;
        Link link(exact, logic, settings);
        link.set_reset(true);
        link.run_until(20e-9 - 1e-15);
        link.set_reset(false);
        link.run_for(1e-6);
        link.start_measurement();
        link.run_for(1e-6);
        double aperture = exact.values("aperture")[0];
        double expected = -100e-12 * std::round((aperture - link.cursor()) / 100e-12);
        check(near(link.sampling_delay(), expected, 0.01e-12),
              "sampling delay: the cursor bit's launch to the CK rise, " + std::to_string(expected * 1e12) + " ps");
        check(near(link.ck_frequency(), 5e9, 1e3), "CK frequency measured at 5 GHz");
    }

    // PHASES AT A PERIOD OTHER THAN 200 PS
    {
        // the VCO at 4.8 GHz and data at 9.6 Gb/s: code 15 puts CK a quarter of 208.33 ps earlier
        const double ui = 1.0 / 9.6e9;
        std::string text = replaced(typical, {"ui", "vco", "pi_phase"}, "");
        text += "ui " + number(ui) + "\n";
        text += "vco 0 0 4.8e9\nvco 0 4095 4.8e9\nvco 7 0 4.8e9\nvco 7 4095 4.8e9\npi_phase 0 0\npi_phase 15 -0.25\n";
        Parameters slow(write_file("slow.txt", text));
        double delays[2];
        for (int index = 0; index < 2; ++index) {
            StandIn logic;
            logic.closed = false;
            logic.pi_code = index ? 15 : 0;
            LinkSettings settings;
            settings.jitter = 0.0;
            settings.decision_noise = 0.0;
            Link link(slow, logic, settings);
            link.set_reset(true);
            link.run_until(20e-9);
            link.set_reset(false);
            link.run_for(0.5e-6);
            link.start_measurement();
            link.run_for(0.5e-6);
            delays[index] = link.sampling_delay();
        }
        double moved = std::fmod(delays[0] - delays[1] + 10 * ui, ui);
        check(near(moved, 0.25 / 4.8e9, 0.05e-12),
              "code 15 at -0.25 periods moves CK 52.08 ps at 4.8 GHz: " + std::to_string(moved * 1e12) + " ps");

        // open-loop baseband: 1010 then 0101 in blocks of 2000 bits, a 0.1 V square pulse of one UI
        std::string pulse = "0";
        for (int i = 1; i <= 32; ++i) pulse += " 0.1";
        pulse += " 0 0 0";
        std::string square = with_pulse(write_file("slow_base.txt",
                                                   replaced(write_file("slow_text.txt", text), {"mixer_tone", "pulse_step", "lo_q_phase"},
                                                            "pulse_step " + number(ui / 32) +
                                                                "\nmixer_tone 0.2 4 10e-12\nmixer_tone 0.1 8 10e-12\n"
                                                                "lo_q_phase 0.25\n")),
                                        pulse);
        Parameters tone(write_file("slow_square.txt", square));
        std::vector<int> bits;
        for (int block = 0; block < 4; ++block)
            for (int k = 0; k < 2000; ++k) bits.push_back((k + block) % 2 == 0);
        FrontEnd front(tone);
        Interpolator interpolator(tone);
        // y's fundamental (0.4 / pi) cos(2 pi (t - tau - t_c) / P), t_c = 16.5 samples, is in phase with
        // LO I = sin(2 pi (t - delay) / P) at delay = t_c + tau - P / 4
        double period = 2 * ui, centre = 16.5 * ui / 32;
        double delay = centre + 10e-12 - period / 4;
        // A = sqrt(2 x 0.01 x 31.667 / 32) = 0.1407 V, so G = 8 - 4 x 0.407 = 6.373
        double amplitude = std::sqrt(2 * 0.01 * (31.0 + 2.0 / 3.0) / 32.0);
        double gain = 8.0 - 4.0 * (amplitude - 0.1) / 0.1;
        double expected = gain * 0.4 / M_PI / 2 / std::sqrt(2.0);
        for (int code : {0, 15}) {
            Mixer mixer(tone, period / 64);
            BasebandResult baseband = open_loop_baseband(front, mixer, interpolator, period, delay, code, bits, 0);
            double angle = baseband.angle * 180 / M_PI;
            char name[160];
            std::snprintf(name, sizeof name, "baseband at code %d: a_rms %.3f mV (expected %.3f), angle %.2f deg",
                          code, baseband.a_rms * 1e3, expected * 1e3, angle);
            // the transitions between blocks take about 1 % off
            double off = std::fmod(angle - (code ? 90.0 : 0.0) + 270.0, 180.0) - 90.0;
            check(near(baseband.a_rms, expected, 0.02 * expected) && near(off, 0.0, 0.5) &&
                      baseband.window > 600e-9,
                  name);
        }
        // over a read window from the far end idle: u is constant within a block and turns half a turn at the
        // next, so a window centred on the first change holds half of each and reads the same a_rms
        Mixer windowed(tone, period / 64);
        double change = 2000 * ui;
        BasebandResult part = open_loop_baseband(front, windowed, interpolator, period, delay, 0, bits, 0,
                                                 ReadWindow{change - 100e-9, change + 100e-9});
        check(near(part.a_rms, expected, 0.02 * expected) && near(part.window, 200e-9, period / 64),
              "baseband over a 200 ns window across a block's change: the same a_rms, read over 200 ns");
        Mixer past(tone, period / 64);
        check(open_loop_baseband(front, past, interpolator, period, delay, 0, bits, 0,
                                 ReadWindow{20e-9, 8000 * ui + 1e-9}).window == 0.0,
              "baseband window past the given bits: no window");
    }

    // CLOSED LOOP ON THE STAND-IN
    {
        // open loop at a fixed dac: u turns counter-clockwise when the VCO runs fast
        for (int sign : {1, -1}) {
            StandIn logic;
            logic.closed = false;
            LinkSettings settings;
            settings.data_ppm = 0.0;
            Link link(parameters, logic, settings);
            double target = 5e9;
            int dac = 2048;
            while (dac < 4095 && link.data_rate() > 0 &&
                   Vco(parameters, 3.125e-12, 0, 1).frequency(7, dac) < target * (1 + sign * 2e-3))
                ++dac;
            logic.fixed_dac = dac;
            link.set_reset(true);
            link.run_for(20e-9);
            link.set_reset(false);
            link.run_for(5e-6);
            // u's own sign flips hide its turn, so the turn is read from u^2
            bool right = sign > 0 ? logic.square_sum > 200 : logic.square_sum < -200;
            check(right, std::string("VCO ") + (sign > 0 ? "fast" : "slow") + " by 2000 ppm: u^2 turns " +
                             (sign > 0 ? "counter-clockwise" : "clockwise") + " (" +
                             std::to_string(logic.square_sum) + " quadrant steps)");
        }
        // closed loop from 300 ppm: PD lock puts u at 45 deg
        StandIn logic;
        logic.fixed_dac = 2270;
        LinkSettings settings;
        settings.data_ppm = 300.0;
        Link link(parameters, logic, settings);
        link.set_reset(true);
        link.run_for(20e-9);
        link.set_reset(false);
        link.run_for(10e-6);
        link.start_measurement();
        link.run_for(4e-6);
        double angle = link.baseband_angle() * 180 / M_PI;
        std::printf("stand-in lock: angle %.1f deg, error %.1f ppm, sampling delay %.2f ps\n", angle,
                    (link.ck_frequency() * 2 / link.data_rate() - 1) * 1e6, link.sampling_delay() * 1e12);
        check(near(angle, 45.0, 10.0), "PD lock at u = 45 deg (mod 180)");
        check(near((link.ck_frequency() * 2 / link.data_rate() - 1) * 1e6, 0.0, 30.0), "locked CK at the data rate");
    }

    std::printf("model_test: %d checks, %d failures\n", checks, failures);
    return failures ? 1 : 0;
}
