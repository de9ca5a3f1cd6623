#pragma once
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "comparators.h"
#include "demux.h"
#include "divider.h"
#include "far_end.h"
#include "front_end.h"
#include "interpolator.h"
#include "logic.h"
#include "mixer.h"
#include "parameters.h"
#include "prbs_checker.h"
#include "sampler.h"
#include "vco.h"

struct LinkSettings {
    double data_ppm = 0.0;             // far end against 10 Gb/s
    double reference_ppm = 0.0;        // clk_ref against 125 MHz
    double jitter = 100e-15;           // VCO period jitter, rms
    double decision_noise = 1e-3;      // comparator and sampler input noise, rms
    uint64_t seed = 1;
    double trace_interval = 0.0;       // 0: no trace
};

// a and b at the comparators' decisions since start_measurement
struct BasebandStatistics {
    int64_t decisions = 0, either_outside = 0, both_outside = 0;
    double sum_a = 0.0, sum_a2 = 0.0, sum_b = 0.0, sum_b2 = 0.0, vref = 0.0;

    // sqrt((var(a) + var(b)) / 2)
    double rms() const {
        if (decisions < 2) return 0.0;
        double n = static_cast<double>(decisions);
        double var_a = sum_a2 / n - (sum_a / n) * (sum_a / n);
        double var_b = sum_b2 / n - (sum_b / n) * (sum_b / n);
        return std::sqrt(std::max(0.0, (var_a + var_b) / 2.0));
    }
    // shares of decisions with |a| or |b| over VREF (the PD keeps them) and with both over it (the FD's)
    double either_share() const { return decisions ? double(either_outside) / decisions : 0.0; }
    double both_share() const { return decisions ? double(both_outside) / decisions : 0.0; }
};

// phase: sampling instant after the middle of the sampled bit's pulse
struct TraceRow {
    double time, error_ppm, phase, frequency;
    int band, dac, locked;
};

// LINK
// the time-stepped loop at ui / 32: far end, front end, mixers, comparators, VCO, interpolator, sampler,
// demultiplexer and divider around the logic; the logic's codes reach the blocks on the next time step
class Link {
public:
    Link(const Parameters &parameters, Logic &logic, const LinkSettings &settings);

    double time() const { return now; }
    double ui() const { return unit_interval; }
    const LogicPins &pins() const { return pin; }

    void run_until(double t);
    void run_for(double seconds) { run_until(now + seconds); }
    void reference_cycles(int count);
    void set_reset(bool asserted);
    void write_register(unsigned address, uint32_t value);
    uint32_t read_register(unsigned address);

    // test conditions
    void set_comparator_offset(Comparator which, double volts) { comparators.set_offset(which, volts); }
    void set_vco_drift(double relative) { vco.set_drift(relative); }
    void set_reference_ppm(double ppm);
    // at the next fall of pd, puts CK's rise the given share of a CK period after the sampling delay
    // measured since start_measurement
    void arm_phase_shift(double share);

    // observation
    void start_measurement();
    double sampling_delay() const;    // mean time from a bit's launch to the CK rise that samples it
    double baseband_angle() const;    // mean angle of u = a + jb, mod pi, over decisions outside the dead zone
    const BasebandStatistics &baseband() const { return statistics; }
    double ck_frequency() const;
    double data_rate() const { return 1.0 / far.period(); }
    double frequency_error_ppm() const { return (2.0 * vco_frequency / data_rate() - 1.0) * 1e6; }
    double vco_max() const { return highest_frequency; }
    void clear_vco_max() { highest_frequency = 0.0; }
    int dac_low() const { return dac_min; }
    double dac_mean() const { return dac_count ? double(dac_sum) / dac_count : pin.dac; }
    int dac_high() const { return dac_max; }
    bool locked() const { return pin.locked; }
    double lock_rise() const { return last_lock_rise; }
    int lock_falls() const { return lock_fall_count; }
    PrbsChecker &word_checker() { return checker; }
    const std::vector<TraceRow> &trace() const { return rows; }
    double cursor() const { return front.cursor(); }

private:
    enum EventKind { CK_RISE, CK_FALL, REFERENCE, COMPARATORS_SETTLED };
    struct Event {
        double time;
        EventKind kind;
    };

    void step();
    void evaluate();
    void ck_rise(double t);
    void ck_fall(double t);
    void clk250_edge(bool rising, double t);
    void comparators_settled();
    void reference_edge();
    void apply_phase_shift();
    double ck_phase(double phi) const;

    Logic &logic;
    LinkSettings settings;
    LogicPins pin;
    double unit_interval, dt;
    int64_t steps = 0;
    double now = 0.0;

    FarEnd far;
    FrontEnd front;
    Mixer mixer;
    Comparators comparators;
    Vco vco;
    Interpolator interpolator;
    Divider divider;
    Sampler sampler;
    Demux demux;
    PrbsChecker checker;
    // LO Q = sin(phi - 2 pi q) = sin(phi) cos(2 pi q) - cos(phi) sin(2 pi q)
    const double quadrature_cos, quadrature_sin;

    double reference_half_period;
    double next_reference;
    int64_t reference_rises = 0;
    double vco_frequency = 0.0;
    double theta = 0.0;
    int64_t last_edge = 0;
    int64_t rise_count = 0;
    bool running = false;
    bool phase_shift_armed = false;
    double phase_shift_share = 0.0, phase_shift_delay = 0.0;
    bool previous_clk_word = false;
    // comparator decision taken at a clk250 rise, presented to the logic a clock-to-q delay later
    std::array<bool, COMPARATORS> settling{};
    double settles_at = -1.0;
    double last_lock_rise = -1.0;
    int lock_fall_count = 0;
    bool previous_locked = false;

    // measurement since start_measurement
    double delay_sum = 0.0, delay_last = 0.0, offset_last = 0.0;
    int64_t delay_count = 0;
    double angle_cos = 0.0, angle_sin = 0.0;
    BasebandStatistics statistics;
    double first_rise = -1.0, last_rise = -1.0;
    int64_t rises_measured = 0;
    double highest_frequency = 0.0;
    int dac_min = 4096, dac_max = -1;
    int64_t dac_sum = 0, dac_count = 0;
    double next_trace = 0.0;
    std::vector<TraceRow> rows;
};
