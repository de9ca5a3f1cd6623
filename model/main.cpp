#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

#include "eye.h"
#include "parameters.h"
#include "session.h"

namespace {

// OPTIONS
struct Options {
    std::string run, parameters, trace, bits;
    std::set<std::string> given;
    std::map<std::string, double> value = {
        {"ppm", 300},       {"reference-ppm", 0},  {"jitter-fs", 100},   {"noise-mv", 1},
        {"seed", 1},        {"timeout-us", 60},    {"hold-us", 2},       {"phases", 9},
        {"idle-us", 1},     {"ppm-per-kelvin", -596}, {"kelvin-per-us", 0.1}, {"kelvin", 78},
        {"ck-period", 0},   {"lock-phase", 0},     {"boost", 0},         {"bit-count", 254},
        {"seeds", 5},       {"pullin-step", 1000}, {"pullin-max", 6000}, {"pi-code", 0},
        {"window-start", 0}, {"window-stop", 0},
    };
};

const char *USAGE =
    "usage: alfiq_model RUN --params FILE [--name value ...]\n"
    "  cold    cold lock at +ppm and -ppm, seeds 1 to --seeds\n"
    "                                               (--ppm 300 --seeds 5 --timeout-us 60 --hold-us 2 --trace FILE)\n"
    "  pullin  FD pull-in: cold start, then the VCO moved off the data at the FD's start, both signs\n"
    "                                               (--pullin-step 1000 --pullin-max 6000)\n"
    "  relock  re-lock from idle over phases        (--ppm 300 --phases 9 --idle-us 1 --trace FILE)\n"
    "  drift   temperature drift while locked       (--ppm-per-kelvin -596 --kelvin-per-us 0.1 --kelvin 78)\n"
    "  train   codes, lock phase and VREF over a_rms after training  (--ppm 0)\n"
    "  train-drift  train and drift from one cold start and training, their figures\n"
    "  eye     open-loop noiseless eye and baseband (--ck-period S --lock-phase S --boost N --pi-code N\n"
    "                                               --bits FILE | --bit-count N; --window-start S --window-stop S:\n"
    "                                               read both over that span from the first bit's launch,\n"
    "                                               the far end idle before it)\n"
    "  common: --reference-ppm 0 --jitter-fs 100 --noise-mv 1 --seed 1 (cold: the seeds it runs)\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

Options parse(int argc, char **argv) {
    Options options;
    if (argc < 2) throw UsageError("no run given");
    options.run = argv[1];
    for (int i = 2; i < argc; i += 2) {
        std::string name = argv[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= argc) throw UsageError("bad option " + name);
        name = name.substr(2);
        std::string text = argv[i + 1];
        if (name == "params") {
            options.parameters = text;
        } else if (name == "trace") {
            options.trace = text;
        } else if (name == "bits") {
            options.bits = text;
        } else if (options.value.count(name)) {
            char *end = nullptr;
            options.value[name] = std::strtod(text.c_str(), &end);
            options.given.insert(name);
            if (*end != '\0') throw UsageError("option --" + name + " needs a number");
        } else {
            throw UsageError("unknown option --" + name);
        }
    }
    if (options.parameters.empty()) throw UsageError("--params FILE is required");
    return options;
}

LinkSettings settings_from(const Options &options, double ppm) {
    LinkSettings settings;
    settings.data_ppm = ppm;
    settings.reference_ppm = options.value.at("reference-ppm");
    settings.jitter = options.value.at("jitter-fs") * 1e-15;
    settings.decision_noise = options.value.at("noise-mv") * 1e-3;
    settings.seed = static_cast<uint64_t>(options.value.at("seed"));
    return settings;
}

void assumptions(const Options &options, const Parameters &parameters) {
    std::printf("model: parameters from %s (corner %s)\n", parameters.source().c_str(), parameters.corner().c_str());
    if (options.run == "eye") {
        std::printf("model: assumes no noise and no jitter (open-loop eye)\n");
        return;
    }
    std::printf("model: assumes VCO white period jitter %.0f fs rms, comparator and sampler input noise %.2f mV rms,"
                " no far-end jitter, no channel noise; seed %.0f\n",
                options.value.at("jitter-fs"), options.value.at("noise-mv"), options.value.at("seed"));
}

void figure(const std::string &name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

void write_trace(const std::string &path, const Link &link, double origin) {
    if (path.empty()) return;
    std::ofstream file(path);
    if (!file) throw std::runtime_error("cannot write " + path);
    file << "time_us,error_ppm,phase_ps,band,dac,locked\n";
    for (const auto &row : link.trace())
        file << (row.time - origin) * 1e6 << "," << row.error_ppm << "," << row.phase * 1e12 << "," << row.band << ","
             << row.dac << "," << row.locked << "\n";
}

// lock reached when locked rises and stays over the hold time; returns the rise time or -1
double lock_and_hold(Session &session, double until, double hold) {
    Link &link = session.link();
    while (link.time() < until) {
        int step = session.wait_for(mask(STEP_FAILED), until, true);
        if (step == STEP_FAILED || !link.locked()) return -1.0;
        int falls = link.lock_falls();
        double rise = link.lock_rise();
        session.wait_for(mask(STEP_FAILED), link.time() + hold);
        if (link.locked() && link.lock_falls() == falls) return rise;
    }
    return -1.0;
}

// the boost and pi sweep after the first lock
constexpr double SWEEP_TIMEOUT = 200e-6;

std::string ppm_tag(double ppm) {
    char text[32];
    std::snprintf(text, sizeof text, "%s%.0f", ppm < 0 ? "m" : "p", std::abs(ppm));
    return text;
}

// RUNS
// one cold lock at a signed ppm and a seed; prints its figures with the tag and returns the lock time (the time-out
// if never)
struct ColdResult {
    double time, search_max, a_rms, vref;
};

ColdResult cold_one(const Options &options, const Parameters &parameters, double signed_ppm, uint64_t seed,
                    const std::string &tag, bool traced) {
    double timeout = options.value.at("timeout-us") * 1e-6;
    LinkSettings settings = settings_from(options, signed_ppm);
    settings.seed = seed;
    if (traced) settings.trace_interval = 10e-9;
    Session session(parameters, settings);
    Link &link = session.link();
    double begin = session.start();
    link.clear_vco_max();
    session.wait_for(mask(STEP_FREQUENCY) | mask(STEP_FAILED), begin + timeout);
    double search_max = link.vco_max();
    // a and b at boost 0 from the FD's start until locked first rises (the sweep moves the boost after it)
    link.start_measurement();
    session.wait_for(mask(STEP_FAILED), begin + timeout, true);
    BasebandStatistics acquiring = link.baseband();
    double rise = lock_and_hold(session, begin + timeout, options.value.at("hold-us") * 1e-6);
    double lock_time = rise < 0 ? timeout : rise - begin;
    if (rise < 0) {
        Status status = session.status();
        std::printf("model: cold lock at %+.0f ppm, seed %llu not reached in %.0f us (step %s, status calibration %d"
                    " search %d time-out %d in step %s); the time-out is printed as the figure\n",
                    signed_ppm, static_cast<unsigned long long>(seed), timeout * 1e6, step_name(status.step),
                    status.failed_calibration, status.failed_search, status.timed_out,
                    step_name(status.timeout_step));
    }
    figure("cold_lock_" + tag + "_us", lock_time * 1e6);
    for (int step : {STEP_CALIBRATION, STEP_BAND, STEP_DAC, STEP_FREQUENCY, STEP_PHASE})
        figure(std::string("cold_lock_phase_") + step_name(step) + "_" + tag + "_us", session.spent(step) * 1e6);
    if (traced) write_trace(options.trace, link, begin);
    return {lock_time, search_max, acquiring.rms(), acquiring.vref};
}

int cold(const Options &options, const Parameters &parameters) {
    double ppm = std::abs(options.value.at("ppm"));
    int seeds = static_cast<int>(options.value.at("seeds"));
    if (seeds < 1) throw UsageError("--seeds needs 1 or more");
    std::vector<double> offsets = {ppm, -ppm};
    if (ppm == 0) offsets.pop_back();
    double worst = 0.0, highest = 0.0, rms_sum = 0.0, vref = 0.0;
    int runs = 0;
    for (double signed_ppm : offsets) {
        double worst_here = 0.0;
        for (int seed = 1; seed <= seeds; ++seed) {
            std::string tag = ppm_tag(signed_ppm) + "_s" + std::to_string(seed);
            ColdResult result = cold_one(options, parameters, signed_ppm, seed, tag,
                                         seed == 1 && signed_ppm > 0 && !options.trace.empty());
            worst_here = std::max(worst_here, result.time);
            highest = std::max(highest, result.search_max);
            rms_sum += result.a_rms;
            vref = result.vref;
            ++runs;
        }
        figure("cold_lock_" + ppm_tag(signed_ppm) + "_us", worst_here * 1e6);
        worst = std::max(worst, worst_here);
    }
    figure("cold_lock_us", worst * 1e6);
    figure("search_f_max_ghz", highest * 1e-9);
    // VREF over a_rms at boost 0 while the loop acquires, the mean over the runs
    figure("cold_a_rms_mv", rms_sum / runs * 1e3);
    figure("cold_vref_mv", vref * 1e3);
    if (rms_sum > 0) figure("cold_vref_ratio", vref / (rms_sum / runs));
    return 0;
}

// FD PULL-IN
// a cold start at 0 ppm; when the FD step begins, the VCO is moved so that it runs the trial's offset off the data,
// and the trial passes when locked rises before the logic's own time-outs with CK within 100 ppm of the data over
// the next 0.5 us; offsets grow by --pullin-step up to --pullin-max on each side until one fails
// every trial's cold start is the same run (same seed, 0 ppm) up to the FD step: it runs once, and each trial goes
// on in a child process forked there, a copy of the whole state (the Verilated logic included)
bool pullin_trial(Session &session, double trial, double timeout) {
    Link &link = session.link();
    double found = link.frequency_error_ppm();
    link.set_vco_drift((1.0 + trial * 1e-6) / (1.0 + found * 1e-6) - 1.0);
    double fd_start = link.time();
    session.wait_for(mask(STEP_FAILED), fd_start + timeout, true);
    bool locked = link.locked();
    double lock_time = link.time() - fd_start;
    double error = 0.0;
    if (locked) {
        link.start_measurement();
        link.run_for(0.5e-6);
        error = (2.0 * link.ck_frequency() / link.data_rate() - 1.0) * 1e6;
    }
    bool pass = locked && std::abs(error) < 100.0;
    std::string tag = ppm_tag(trial);
    std::printf("model: pull-in trial at %+.0f ppm (search left %+.0f ppm): %s\n", trial, found,
                !locked ? "no lock before the logic's time-outs"
                        : pass ? "locked at the data rate" : "locked off the data rate");
    figure("fd_pullin_" + tag + "_us", locked ? lock_time * 1e6 : timeout * 1e6);
    figure("fd_pullin_" + tag + "_error_ppm", locked ? error : trial);
    figure("fd_pullin_" + tag + "_pass", pass ? 1 : 0);
    return pass;
}

// the trial in a child process: 0 passed, 1 failed
bool forked_trial(Session &session, double trial, double timeout) {
    std::fflush(stdout);
    pid_t child = fork();
    if (child < 0) throw std::runtime_error("fork failed for the pull-in trial");
    if (child == 0) {
        int code = 3;
        try {
            code = pullin_trial(session, trial, timeout) ? 0 : 1;
        } catch (const std::exception &error) {
            std::fprintf(stderr, "alfiq_model: pull-in trial at %+.0f ppm: %s\n", trial, error.what());
        }
        std::fflush(stdout);
        std::fflush(stderr);
        _exit(code);
    }
    int status = 0;
    if (waitpid(child, &status, 0) != child || !WIFEXITED(status) || WEXITSTATUS(status) > 1)
        throw std::runtime_error("the pull-in trial at " + std::to_string(trial) + " ppm did not complete");
    return WEXITSTATUS(status) == 0;
}

int pullin(const Options &options, const Parameters &parameters) {
    double step_ppm = options.value.at("pullin-step"), largest = options.value.at("pullin-max");
    if (step_ppm <= 0 || largest < step_ppm) throw UsageError("--pullin-step must be positive and under --pullin-max");
    double timeout = options.value.at("timeout-us") * 1e-6;
    double reach[2] = {0.0, 0.0};
    Session session(parameters, settings_from(options, 0.0));
    double begin = session.start();
    int step = session.wait_for(mask(STEP_FREQUENCY) | mask(STEP_FAILED), begin + timeout);
    for (int side = 0; side < 2; ++side) {
        double sign = side == 0 ? 1.0 : -1.0;
        for (double offset = step_ppm; offset <= largest + 1e-9; offset += step_ppm) {
            double trial = sign * offset;
            if (step != STEP_FREQUENCY) {
                std::printf("model: pull-in trial at %+.0f ppm: the logic never reached the FD step (step %s)\n",
                            trial, step_name(step));
                break;
            }
            if (!forked_trial(session, trial, timeout)) break;
            reach[side] = offset;
        }
    }
    figure("fd_pullin_ppm", std::min(reach[0], reach[1]));
    return 0;
}

int relock(const Options &options, const Parameters &parameters) {
    double ppm = options.value.at("ppm");
    double timeout = options.value.at("timeout-us") * 1e-6;
    double hold = options.value.at("hold-us") * 1e-6;
    int phases = static_cast<int>(options.value.at("phases"));
    if (phases < 2) throw UsageError("--phases needs 2 or more");
    LinkSettings settings = settings_from(options, ppm);
    if (!options.trace.empty()) settings.trace_interval = 10e-9;
    Session session(parameters, settings);
    Link &link = session.link();
    double begin = session.start();
    if (lock_and_hold(session, begin + timeout, hold) < 0 ||
        session.wait_for(mask(STEP_RUN) | mask(STEP_FAILED), link.time() + SWEEP_TIMEOUT) != STEP_RUN) {
        std::printf("model: first lock and training at %+.0f ppm not reached; the time-out is printed as the figure\n",
                    ppm);
        figure("relock_us", timeout * 1e6);
        return 0;
    }
    double worst = 0.0;
    for (int index = 0; index < phases; ++index) {
        double degrees = 180.0 * index / (phases - 1);
        link.start_measurement();
        link.run_for(0.5e-6);
        // the logic takes idle in run only; a loss of lock in run before it is a failure of the lock
        int before_idle = session.status().step;
        link.write_register(registers::CONTROL, registers::IDLE);
        if (session.wait_for(mask(STEP_IDLE), link.time() + 2e-6) != STEP_IDLE || link.locked()) {
            std::printf("model: the logic did not go idle at %.1f deg (idle written in step %s, %d falls of locked"
                        " so far); the time-out is printed as the figure\n",
                        degrees, step_name(before_idle), link.lock_falls());
            worst = timeout;
            break;
        }
        link.run_for(options.value.at("idle-us") * 1e-6);
        link.arm_phase_shift(degrees / 360.0);
        link.write_register(registers::CONTROL, registers::WAKE);
        double wake = link.time();
        double rise = lock_and_hold(session, wake + timeout, hold);
        double time = rise < 0 ? timeout : rise - wake;
        if (rise < 0)
            std::printf("model: re-lock at %.1f deg not reached in %.0f us; the time-out is printed as the figure\n",
                        degrees, timeout * 1e6);
        char name[64];
        std::snprintf(name, sizeof name, "relock_%03.0fdeg_us", degrees);
        figure(name, time * 1e6);
        worst = std::max(worst, time);
        if (rise < 0) break;
    }
    figure("relock_us", worst * 1e6);
    write_trace(options.trace, link, begin);
    return 0;
}

// the drift's rate (ppm/us) and span (s) from the options, with its header line
struct DriftPlan {
    double rate;
    double span;
};

DriftPlan drift_plan(const Options &options) {
    double rate = options.value.at("ppm-per-kelvin") * options.value.at("kelvin-per-us");
    double span = options.value.at("kelvin") / options.value.at("kelvin-per-us") * 1e-6;
    std::printf("model: VCO drift %.0f ppm/K at fixed codes (the vco bench's band 15 moves -4.65 %% from 27 to 105 C"
                " and +3.49 %% from 27 to -40 C), %.2f K/us over %+.0f K: %.0f ppm/us for %.1f us\n",
                options.value.at("ppm-per-kelvin"), options.value.at("kelvin-per-us"), options.value.at("kelvin"), rate,
                span * 1e6);
    if (span <= 0) throw UsageError("drift needs --kelvin and --kelvin-per-us of the same sign");
    return {rate, span};
}

// lock and training from a cold start; false when not reached
bool trained(Session &session, const Options &options, double begin) {
    Link &link = session.link();
    double timeout = options.value.at("timeout-us") * 1e-6;
    return lock_and_hold(session, begin + timeout, options.value.at("hold-us") * 1e-6) >= 0 &&
           session.wait_for(mask(STEP_RUN) | mask(STEP_FAILED), link.time() + SWEEP_TIMEOUT) == STEP_RUN;
}

// the VCO drifts while locked, from the end of training
void drift_from(Session &session, const Options &options, double begin, double rate, double span) {
    Link &link = session.link();
    int falls = link.lock_falls();
    link.start_measurement();
    double start = link.time();
    double held_for = -1.0;
    while (link.time() < start + span) {
        link.run_for(10e-9);
        link.set_vco_drift(rate * 1e-6 * (link.time() - start) * 1e6);
        if (held_for < 0 && !link.locked()) held_for = link.time() - start;
    }
    if (held_for < 0) held_for = span;
    Status status = session.status();
    bool held = link.locked() && link.lock_falls() == falls && status.step == STEP_RUN;
    if (!held)
        std::printf("model: lock lost during the drift (%d falls of locked; step %s, time-out %d in step %s,"
                    " DAC %d to %d)\n",
                    link.lock_falls() - falls, step_name(status.step), status.timed_out,
                    step_name(status.timeout_step), link.dac_low(), link.dac_high());
    figure("drift_lock_held", held ? 1 : 0);
    figure("drift_ppm_per_us", rate);
    figure("drift_total_ppm", rate * span * 1e6);
    figure("drift_dac_low", link.dac_low());
    figure("drift_dac_high", link.dac_high());
    figure("drift_band", link.pins().band);
    figure("drift_held_kelvin", held_for * 1e6 * options.value.at("kelvin-per-us"));
    write_trace(options.trace, link, begin);
}

void drift_not_reached() {
    std::printf("model: lock and training before the drift not reached\n");
    figure("drift_lock_held", 0);
}

int drift(const Options &options, const Parameters &parameters) {
    DriftPlan plan = drift_plan(options);
    LinkSettings settings = settings_from(options, 0.0);
    if (!options.trace.empty()) settings.trace_interval = 10e-9;
    Session session(parameters, settings);
    double begin = session.start();
    if (!trained(session, options, begin))
        drift_not_reached();
    else
        drift_from(session, options, begin, plan.rate, plan.span);
    return 0;
}

// the codes and the baseband over 2 us after training, then the word check over 2 us
void train_from(Session &session, double begin) {
    Link &link = session.link();
    figure("train_us", (link.time() - begin) * 1e6);
    link.start_measurement();
    link.run_for(2e-6);
    const LogicPins &pins = link.pins();
    double two_bits = 2.0 / link.data_rate();
    double delay = link.sampling_delay();
    figure("code_band", pins.band);
    figure("code_dac", std::round(link.dac_mean()));
    figure("code_boost", pins.boost);
    figure("code_pi", pins.pi_code);
    figure("code_vref", pins.vref_code);
    const char *comparator_names[COMPARATORS] = {"ah", "al", "bh", "bl", "d", "s"};
    for (int k = 0; k < COMPARATORS; ++k)
        figure(std::string("code_trim_") + comparator_names[k], pins.trim[k]);
    figure("lock_phase_ps", (delay - two_bits * std::floor(delay / two_bits)) * 1e12);
    figure("lock_delay_ps", delay * 1e12);
    figure("f_ck_hz", link.ck_frequency());
    figure("baseband_angle_deg", link.baseband_angle() * 180.0 / M_PI);
    // VREF over a_rms = sqrt((var(a) + var(b)) / 2) of the comparator inputs at the decisions of the window
    const BasebandStatistics &baseband = link.baseband();
    figure("a_rms_mv", baseband.rms() * 1e3);
    figure("vref_mv", baseband.vref * 1e3);
    figure("vref_ratio", baseband.rms() > 0 ? baseband.vref / baseband.rms() : 0.0);
    figure("pd_kept_share", baseband.either_share());
    figure("fd_kept_share", baseband.both_share());
    link.word_checker().restart();
    link.run_for(2e-6);
    figure("word_bits_checked", link.word_checker().checked);
    figure("word_bit_errors", link.word_checker().errors);
}

void train_not_reached(const Options &options, double ppm) {
    double timeout = options.value.at("timeout-us") * 1e-6;
    std::printf("model: lock and training at %+.0f ppm not reached in %.0f us: no codes; the time-out is printed"
                " as the figure\n", ppm, (timeout + SWEEP_TIMEOUT) * 1e6);
    figure("train_us", (timeout + SWEEP_TIMEOUT) * 1e6);
}

int train(const Options &options, const Parameters &parameters) {
    double ppm = options.given.count("ppm") ? options.value.at("ppm") : 0.0;
    Session session(parameters, settings_from(options, ppm));
    double begin = session.start();
    if (!trained(session, options, begin))
        train_not_reached(options, ppm);
    else
        train_from(session, begin);
    return 0;
}

// TRAIN AND DRIFT
// runs train and drift at 0 ppm share their whole cold start and training (same seed): it runs once, train's
// measurement goes on in a child process forked there (a copy of the whole state), then the drift; the figures
// are those of the two runs
int train_drift(const Options &options, const Parameters &parameters) {
    if (options.given.count("ppm") && options.value.at("ppm") != 0)
        throw UsageError("train-drift runs at 0 ppm");
    DriftPlan plan = drift_plan(options);
    LinkSettings settings = settings_from(options, 0.0);
    if (!options.trace.empty()) settings.trace_interval = 10e-9;
    Session session(parameters, settings);
    double begin = session.start();
    if (!trained(session, options, begin)) {
        train_not_reached(options, 0.0);
        drift_not_reached();
        return 0;
    }
    std::fflush(stdout);
    pid_t child = fork();
    if (child < 0) throw std::runtime_error("fork failed for the training figures");
    if (child == 0) {
        int code = 0;
        try {
            train_from(session, begin);
        } catch (const std::exception &error) {
            std::fprintf(stderr, "alfiq_model: training figures: %s\n", error.what());
            code = 3;
        }
        std::fflush(stdout);
        std::fflush(stderr);
        _exit(code);
    }
    int status = 0;
    if (waitpid(child, &status, 0) != child || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("the training figures did not complete");
    drift_from(session, options, begin, plan.rate, plan.span);
    return 0;
}

int eye(const Options &options, const Parameters &parameters) {
    double period = options.value.at("ck-period");
    if (period <= 0) throw UsageError("eye needs --ck-period");
    std::vector<int> bits;
    if (!options.bits.empty()) {
        std::ifstream file(options.bits);
        if (!file) throw std::runtime_error("cannot read " + options.bits);
        char c;
        while (file.get(c)) {
            if (c == '0' || c == '1')
                bits.push_back(c - '0');
            else if (!std::isspace(static_cast<unsigned char>(c)))
                throw std::runtime_error(options.bits + ": only 0, 1 and white space allowed");
        }
    } else {
        FarEnd far(period / 2, 0.0);
        int count = static_cast<int>(options.value.at("bit-count"));
        far.advance_to((count - 1) * period / 2);
        for (int k = 0; k < count; ++k) bits.push_back(far.bit(k));
    }
    int boost = static_cast<int>(options.value.at("boost"));
    int pi_code = static_cast<int>(options.value.at("pi-code"));
    if (boost != options.value.at("boost") || boost < 0 || boost > 7) throw UsageError("--boost needs 0 to 7");
    if (pi_code != options.value.at("pi-code") || pi_code < 0 || pi_code > 15)
        throw UsageError("--pi-code needs 0 to 15");
    // a read window given in seconds from the first bit's launch, as the transistor lane reads its own
    ReadWindow window{options.value.at("window-start"), options.value.at("window-stop")};
    if (window.given() && !(window.start > 0 && window.stop > window.start))
        throw UsageError("--window-start and --window-stop need 0 < start < stop");
    FrontEnd front(parameters);
    Sampler sampler(parameters, 0.0, 1);
    EyeResult result = open_loop_eye(front, sampler, period, options.value.at("lock-phase"), bits, boost, window);
    if (result.ones == 0 || result.zeros == 0) {
        std::printf("model: no instant with every contributing bit inside the %zu given bits\n", bits.size());
        return 1;
    }
    figure("model_eye_mv", result.inner * 1e3);
    figure("eye_instants", result.ones + result.zeros);
    // the baseband on the same bits, LO I at the CK rise less the interpolator's delay at the code
    Mixer mixer(parameters, period / 64.0);
    Interpolator interpolator(parameters);
    BasebandResult baseband =
        open_loop_baseband(front, mixer, interpolator, period, options.value.at("lock-phase"), pi_code, bits, boost,
                           window);
    if (baseband.window <= 0) {
        std::printf("model: the %zu given bits leave no settled baseband window\n", bits.size());
        return 1;
    }
    std::printf("model: baseband at boost %d (tone amplitude %.1f mV: mixer gain %.3f, delay %.2f ps), pi code %d,"
                " read over %.2f ns\n", boost, front.amplitude() * 1e3, mixer.gain(), mixer.delay() * 1e12, pi_code,
                baseband.window * 1e9);
    figure("model_a_rms_mv", baseband.a_rms * 1e3);
    figure("model_baseband_angle_deg", baseband.angle * 180.0 / M_PI);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        Options options = parse(argc, argv);
        Parameters parameters(options.parameters);
        assumptions(options, parameters);
        if (options.run == "cold") return cold(options, parameters);
        if (options.run == "pullin") return pullin(options, parameters);
        if (options.run == "relock") return relock(options, parameters);
        if (options.run == "drift") return drift(options, parameters);
        if (options.run == "train") return train(options, parameters);
        if (options.run == "train-drift") return train_drift(options, parameters);
        if (options.run == "eye") return eye(options, parameters);
        throw UsageError("unknown run " + options.run);
    } catch (const UsageError &error) {
        std::fprintf(stderr, "alfiq_model: %s\n%s", error.what(), USAGE);
        return 2;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "alfiq_model: %s\n", error.what());
        return 2;
    }
}
