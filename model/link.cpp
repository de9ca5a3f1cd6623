#include "link.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace {

constexpr double REFERENCE_HALF_PERIOD = 4e-9;

double wrap(double value, double period) { return value - period * std::floor(value / period); }

}  // namespace

Link::Link(const Parameters &parameters, Logic &logic_under_test, const LinkSettings &link_settings)
    : logic(logic_under_test),
      settings(link_settings),
      unit_interval(parameters.value("ui")),
      dt(parameters.value("ui") / 32.0),
      far(parameters.value("ui"), link_settings.data_ppm),
      front(parameters),
      mixer(parameters, dt),
      comparators(parameters, link_settings.decision_noise, link_settings.seed * 7 + 1),
      vco(parameters, dt, link_settings.jitter, link_settings.seed * 7 + 2),
      interpolator(parameters),
      sampler(parameters, link_settings.decision_noise, link_settings.seed * 7 + 3),
      demux(static_cast<int>(parameters.value("demux_latency"))),
      quadrature_cos(std::cos(2.0 * M_PI * mixer.lo_q_turns())),
      quadrature_sin(std::sin(2.0 * M_PI * mixer.lo_q_turns())) {
    if (parameters.value("demux_latency") < 0) throw ParameterError("demux_latency must not be negative");
    set_reference_ppm(settings.reference_ppm);
    next_reference = reference_half_period;
    evaluate();
}

void Link::set_reference_ppm(double ppm) { reference_half_period = REFERENCE_HALF_PERIOD / (1.0 + ppm * 1e-6); }

void Link::run_until(double t) {
    while (now < t) step();
}

void Link::reference_cycles(int count) {
    int64_t target = reference_rises + count;
    while (reference_rises < target) step();
}

void Link::set_reset(bool asserted) {
    pin.rst_n = !asserted;
    evaluate();
}

// REGISTER PORT
void Link::write_register(unsigned address, uint32_t value) {
    pin.reg_en = true;
    pin.reg_we = true;
    pin.reg_addr = address;
    pin.reg_wdata = value;
    reference_cycles(1);
    pin.reg_en = false;
    pin.reg_we = false;
}

uint32_t Link::read_register(unsigned address) {
    pin.reg_en = true;
    pin.reg_we = false;
    pin.reg_addr = address;
    reference_cycles(1);
    pin.reg_en = false;
    reference_cycles(1);
    return pin.reg_rdata;
}

// OBSERVATION
void Link::start_measurement() {
    delay_sum = 0.0;
    delay_count = 0;
    angle_cos = angle_sin = 0.0;
    statistics = BasebandStatistics();
    first_rise = last_rise = -1.0;
    rises_measured = 0;
    dac_min = 4096;
    dac_max = -1;
    dac_sum = dac_count = 0;
}

double Link::sampling_delay() const { return delay_count ? delay_sum / delay_count : delay_last; }

double Link::baseband_angle() const { return wrap(0.5 * std::atan2(angle_sin, angle_cos), M_PI); }

double Link::ck_frequency() const {
    return rises_measured > 1 ? (rises_measured - 1) / (last_rise - first_rise) : vco_frequency;
}

void Link::arm_phase_shift(double share) {
    phase_shift_armed = true;
    phase_shift_share = share;
    phase_shift_delay = sampling_delay();
}

// the next CK rise goes to a launch plus the kept delay plus the share of a period, modulo two bits
void Link::apply_phase_shift() {
    phase_shift_armed = false;
    double f = vco.frequency(pin.band, pin.dac);
    double period = 1.0 / f;
    double to_rise = wrap(-theta, 2.0 * M_PI) / (2.0 * M_PI * f);
    double rise = now + to_rise;
    double target = phase_shift_delay + phase_shift_share * period;
    double late = wrap(target - (rise - far.start()), 2.0 * far.period());
    vco.set_phase(vco.phase() - 2.0 * M_PI * f * late);
    theta = ck_phase(vco.phase());
    last_edge = static_cast<int64_t>(std::floor(theta / M_PI));
}

// CK phase = phi - 2 pi d(code), d in LO periods: the same share of the period at any VCO frequency
double Link::ck_phase(double phi) const {
    return phi - 2.0 * M_PI * interpolator.turns(pin.pi_code);
}

// TIME STEP
void Link::step() {
    double start = now;
    ++steps;
    now = steps * dt;

    bool was_running = running;
    running = !pin.pd;
    if (running && !was_running) {
        vco_frequency = vco.frequency(pin.band, pin.dac);
        theta = ck_phase(vco.phase());
        last_edge = static_cast<int64_t>(std::floor(theta / M_PI));
        if (phase_shift_armed) apply_phase_shift();
    }
    if (!pin.rx_rstn && !pin.clk250) clk250_edge(true, now);

    far.advance_to(now + 1e-9 + std::max(0.0, -mixer.delay()));
    front.set(pin.boost, pin.squelch);
    mixer.set_amplitude(front.amplitude());

    Event events[9];
    int count = 0;
    if (settles_at >= 0.0 && settles_at <= now) events[count++] = {settles_at, COMPARATORS_SETTLED};
    if (running) {
        vco_frequency = vco.step(pin.band, pin.dac);
        highest_frequency = std::max(highest_frequency, vco_frequency);
        double phi = vco.phase();
        double lo_i, lo_cos;
        sincos(phi, &lo_i, &lo_cos);
        double lo_q = lo_i * quadrature_cos - lo_cos * quadrature_sin;
        mixer.step(front.output_at_step(steps, dt, mixer.delay(), far), lo_i, lo_q);

        double previous = theta;
        theta = ck_phase(phi);
        while ((last_edge + 1) * M_PI <= theta && count < 6) {
            ++last_edge;
            double crossing = last_edge * M_PI;
            double t = crossing > previous ? start + (crossing - previous) / (theta - previous) * dt : now;
            events[count++] = {t, (last_edge & 1) ? CK_FALL : CK_RISE};
        }
        dac_min = std::min(dac_min, pin.dac);
        dac_max = std::max(dac_max, pin.dac);
        dac_sum += pin.dac;
        ++dac_count;
    }
    while (next_reference <= now && count < 9) {
        events[count++] = {next_reference, REFERENCE};
        next_reference += reference_half_period;
    }
    std::sort(events, events + count, [](const Event &x, const Event &y) { return x.time < y.time; });

    for (int i = 0; i < count; ++i) {
        switch (events[i].kind) {
        case CK_RISE: ck_rise(events[i].time); break;
        case CK_FALL: ck_fall(events[i].time); break;
        case REFERENCE: reference_edge(); break;
        case COMPARATORS_SETTLED: comparators_settled(); break;
        }
    }

    if (settings.trace_interval > 0 && now >= next_trace) {
        next_trace += settings.trace_interval;
        rows.push_back({now, running ? frequency_error_ppm() : 0.0, offset_last, vco_frequency, pin.band, pin.dac,
                        pin.locked ? 1 : 0});
    }
}

void Link::ck_rise(double t) {
    ++rise_count;
    double instant = sampler.instant(t, true);
    demux.decision(rise_count, false, sampler.decide(front.output(instant, far)));

    int64_t bit = std::llround((instant - far.start() - front.cursor()) / far.period());
    delay_last = t - far.launch(bit);
    offset_last = instant - far.launch(bit) - front.cursor();
    delay_sum += delay_last;
    ++delay_count;
    if (first_rise < 0) first_rise = t;
    last_rise = t;
    ++rises_measured;

    bool before = divider.clock();
    if (divider.rise(pin.rx_rstn) || divider.clock() != before) clk250_edge(divider.clock(), t);
}

void Link::ck_fall(double t) {
    double instant = sampler.instant(t, false);
    demux.decision(rise_count, true, sampler.decide(front.output(instant, far)));
}

// the comparators decide on a and b at the clk250 rise and their SR latches hold q from a clock-to-q delay
// after it until the same delay after the next rise; the logic captures q at the rise, before it changes;
// demux15 launches on the fall
void Link::clk250_edge(bool rising, double t) {
    if (!pin.rx_rstn) divider.hold();
    if (rising) {
        if (settles_at >= 0.0)
            throw std::runtime_error("a comparator decision had not settled at the next clk250 rise (clock-to-q " +
                                     std::to_string(comparators.clock_to_q() * 1e12) + " ps)");
        pin.clk250 = true;
        evaluate();
        double a = mixer.a(), b = mixer.b();
        settling = comparators.decide(a, b, pin.vref_code, pin.trim);
        settles_at = t + comparators.clock_to_q();
        double level = comparators.threshold(pin.vref_code);
        bool a_outside = std::abs(a) > level, b_outside = std::abs(b) > level;
        if (a_outside || b_outside) {
            double angle = 2.0 * std::atan2(b, a);
            angle_cos += std::cos(angle);
            angle_sin += std::sin(angle);
        }
        ++statistics.decisions;
        statistics.either_outside += a_outside || b_outside;
        statistics.both_outside += a_outside && b_outside;
        statistics.sum_a += a;
        statistics.sum_a2 += a * a;
        statistics.sum_b += b;
        statistics.sum_b2 += b * b;
        statistics.vref = level;
    } else {
        pin.clk250 = false;
        evaluate();
        pin.rx_data = demux.word(rise_count);
        evaluate();
    }
}

void Link::comparators_settled() {
    settles_at = -1.0;
    pin.comparator = settling;
    evaluate();
}

void Link::reference_edge() {
    pin.clk_ref = !pin.clk_ref;
    evaluate();
    if (pin.clk_ref) ++reference_rises;
}

void Link::evaluate() {
    logic.eval(pin);
    if (pin.locked != previous_locked) {
        if (pin.locked)
            last_lock_rise = now;
        else
            ++lock_fall_count;
        previous_locked = pin.locked;
    }
    if (pin.clk_word && !previous_clk_word)
        for (int i = 0; i < 80; ++i) checker.bit((pin.word[i / 32] >> (i % 32)) & 1);
    previous_clk_word = pin.clk_word;
}
