#include <array>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "parameters.h"
#include "session.h"

namespace {

// CHECKS
struct Case {
    std::string name;
    std::vector<std::string> passed, failed;

    void check(bool pass, const std::string &what) { (pass ? passed : failed).push_back(what); }
};

std::vector<Case> cases;
double search_highest = 0.0;
std::string file_tag;          // appended to the case names of a measured parameter file

void report(const Case &item) {
    std::printf("case %s: %zu checks, %zu failed:", item.name.c_str(), item.passed.size() + item.failed.size(),
                item.failed.size());
    for (const auto &what : item.failed) std::printf(" [FAIL %s]", what.c_str());
    for (const auto &what : item.passed) std::printf(" [pass %s]", what.c_str());
    std::printf("\n");
    std::fflush(stdout);
}

std::string text(const char *format, double value) {
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

// watches the status until locked rises and holds; -1 if it never does
double lock_time(Session &session, double begin, double until, double hold) {
    Link &link = session.link();
    while (link.time() < until) {
        int step = session.wait_for(mask(STEP_FAILED), until, true);
        if (step == STEP_FAILED || !link.locked()) return -1.0;
        int falls = link.lock_falls();
        double rise = link.lock_rise();
        session.wait_for(mask(STEP_FAILED), link.time() + hold);
        if (link.locked() && link.lock_falls() == falls) return rise - begin;
    }
    return -1.0;
}

// COLD LOCK, TRAINING AND RUN, THEN RE-LOCK FROM IDLE
void cold_lock(const Parameters &parameters, double ppm, bool with_relock) {
    Case item;
    item.name = std::string("cold_lock_") + (ppm > 0 ? "p" : "m") + text("%.0f", std::abs(ppm)) + file_tag;
    LinkSettings settings;
    settings.data_ppm = ppm;
    Session session(parameters, settings);
    Link &link = session.link();
    double begin = session.start();
    link.clear_vco_max();

    session.wait_for(mask(STEP_FREQUENCY) | mask(STEP_FAILED), begin + 40e-6);
    double highest = link.vco_max();
    search_highest = std::max(search_highest, highest);
    item.check(highest < 5.8e9, text("VCO under 5.8 GHz in the search (%.3f GHz)", highest * 1e-9));

    double locked_after = lock_time(session, begin, begin + 40e-6, 1e-6);
    item.check(locked_after >= 0 && locked_after <= 20e-6,
               locked_after < 0 ? std::string("locked within 20 us (never locked)")
                                : text("locked within 20 us (%.2f us)", locked_after * 1e6));
    Status status = session.status();
    item.check(!status.failed_calibration && !status.failed_search && !status.timed_out,
               "no failure or time-out status");

    bool locked = locked_after >= 0;
    if (locked) {
        link.start_measurement();
        link.run_for(1e-6);
        double angle = link.baseband_angle() * 180.0 / M_PI;
        item.check(std::abs(angle - 45.0) < 20.0, text("PD holds u at 45 deg mod 180 (%.1f deg)", angle));
        double error = (2.0 * link.ck_frequency() / link.data_rate() - 1.0) * 1e6;
        item.check(std::abs(error) < 50.0, text("CK at the data rate (%.1f ppm)", error));
    }

    int step = session.wait_for(mask(STEP_RUN) | mask(STEP_FAILED), link.time() + 150e-6);
    item.check(step == STEP_RUN, std::string("boost and pi sweep ends in run (step ") + step_name(step) + ")");
    const LogicPins &pins = link.pins();
    bool trims_inside = true;
    for (int trim : pins.trim) trims_inside &= trim > 0 && trim < 31;
    item.check(trims_inside, "trims inside 1 to 30");
    item.check(pins.dac > 64 && pins.dac < 4031, text("DAC code off its ends (%.0f)", pins.dac));
    item.check(!pins.squelch && !pins.pd, "squelch and pd low in run");

    if (step == STEP_RUN) {
        link.write_register(registers::CONTROL, registers::CLEAR_ERRORS);
        link.run_for(0.2e-6);
        link.word_checker().restart();
        link.run_for(3e-6);
        uint32_t errors = link.read_register(registers::ERROR_COUNT);
        item.check(errors == 0, text("logic's PRBS error count 0 after lock (%.0f)", errors));
        const PrbsChecker &checker = link.word_checker();
        item.check(checker.errors == 0 && checker.checked > 20000,
                   text("word output PRBS7 error-free (%.0f errors in ", double(checker.errors)) +
                       text("%.0f bits)", double(checker.checked)));
        item.check(link.locked() && session.status().step == STEP_RUN, "still locked in run");
    }
    cases.push_back(item);
    report(item);
    if (!with_relock) return;

    Case again;
    again.name = "relock_from_idle" + file_tag;
    if (step != STEP_RUN) {
        again.check(false, "cold lock reached run first");
        cases.push_back(again);
        report(again);
        return;
    }
    for (double degrees : {0.0, 90.0, 180.0}) {
        int band = link.pins().band, boost = link.pins().boost, pi = link.pins().pi_code;
        int vref = link.pins().vref_code;
        std::array<int, COMPARATORS> trims = link.pins().trim;
        link.start_measurement();
        link.run_for(0.5e-6);
        double dac = link.dac_mean();
        link.write_register(registers::CONTROL, registers::IDLE);
        int idle = session.wait_for(mask(STEP_IDLE), link.time() + 2e-6);
        again.check(idle == STEP_IDLE && link.pins().pd, text("idle with pd high (%.0f deg)", degrees));
        link.run_for(1e-6);
        again.check(link.pins().vref_code == vref && link.pins().trim == trims,
                    text("VREF code and the six trims held in idle (%.0f deg)", degrees));
        link.arm_phase_shift(degrees / 360.0);
        link.write_register(registers::CONTROL, registers::WAKE);
        double wake = link.time();
        session.forget_steps();
        double relocked = lock_time(session, wake, wake + 10e-6, 1e-6);
        again.check(relocked >= 0 && relocked <= 2e-6,
                    relocked < 0 ? text("re-locked within 2 us (never, %.0f deg)", degrees)
                                 : text("re-locked within 2 us (%.2f us, ", relocked * 1e6) +
                                       text("%.0f deg)", degrees));
        // idle keeps every code and re-lock checks none of them again
        again.check(session.entered(STEP_CALIBRATION) < 0 && session.entered(STEP_BAND) < 0 &&
                        session.entered(STEP_DAC) < 0 && session.entered(STEP_SWEEP) < 0,
                    text("no calibration, search or sweep (%.0f deg)", degrees));
        again.check(link.pins().band == band && link.pins().boost == boost && link.pins().pi_code == pi,
                    text("band, boost and pi kept (%.0f deg)", degrees));
        again.check(link.pins().vref_code == vref && link.pins().trim == trims,
                    text("VREF code and the six trims kept (%.0f deg)", degrees));
        link.start_measurement();
        link.run_for(0.5e-6);
        again.check(std::abs(link.dac_mean() - dac) < 16, text("DAC kept within 16 codes (%.0f deg)", degrees));
    }
    cases.push_back(again);
    report(again);
}

// CALIBRATION THAT CAN'T SUCCEED
void calibration_failure(const Parameters &parameters) {
    Case item;
    item.name = "calibration_failure";
    Session session(parameters, LinkSettings());
    Link &link = session.link();
    // 60 mV on ah is past the trim's reach of 16 codes of 2.4 mV
    link.set_comparator_offset(AH, 60e-3);
    double begin = session.start();
    uint32_t timeouts = link.read_register(registers::TIMEOUTS_A);
    double limit = ((timeouts >> 8) & 0xff) * 128 * 8e-9;
    int step = session.wait_for(mask(STEP_FAILED) | mask(STEP_BAND), begin + limit + 2e-6);
    double ended = link.time() - begin;
    Status status = session.status();
    item.check(step == STEP_FAILED, std::string("sequence ends in failed (step ") + step_name(step) + ")");
    item.check(status.failed_calibration, "calibration-failed status set");
    item.check(status.failed_comparators == 1, text("failed comparators: ah alone (mask %.0f)", status.failed_comparators));
    item.check(!status.timed_out, "ended by the failure, not by the time-out");
    double calibration = session.entered(STEP_CALIBRATION);
    item.check(calibration >= 0 && ended <= limit + (calibration - begin) + 0.1e-6,
               text("within the calibration time-out (%.2f us, ", ended * 1e6) + text("limit %.2f us)", limit * 1e6));
    link.run_for(5e-6);
    status = session.status();
    item.check(status.step == STEP_FAILED && !link.locked() && link.pins().pd, "stays stopped with pd high");
    cases.push_back(item);
    report(item);
}

// REFERENCE OUT OF EVERY BAND'S REACH
void search_failure(const Parameters &parameters) {
    Case item;
    item.name = "search_failure";
    LinkSettings settings;
    // 187.5 MHz asks for a 7.5 GHz VCO, past the top band's highest code
    settings.reference_ppm = 500000.0;
    Session session(parameters, settings);
    Link &link = session.link();
    double begin = session.start();
    uint32_t timeouts = link.read_register(registers::TIMEOUTS_A) / 1;
    // time-outs count clk_ref cycles, here 1.5 times faster
    double limit = (((timeouts >> 16) & 0xff) + ((timeouts >> 24) & 0xff) + ((timeouts >> 8) & 0xff) +
                    (timeouts & 0xff)) * 128 * 8e-9 / 1.5;
    int step = session.wait_for(mask(STEP_FAILED) | mask(STEP_FREQUENCY), begin + limit + 2e-6);
    Status status = session.status();
    item.check(step == STEP_FAILED, std::string("sequence ends in failed (step ") + step_name(step) + ")");
    item.check(status.failed_search, "search-failed status set");
    item.check(!status.timed_out, "ended by the failure, not by a time-out");
    item.check(link.time() - begin <= limit, text("within the time-outs (%.2f us, ", (link.time() - begin) * 1e6) +
                                                 text("limit %.2f us)", limit * 1e6));
    uint32_t result = link.read_register(registers::SEARCH_RESULT);
    item.check(((result >> 4) & 0xf) == 15, text("highest band reached is 15 (%.0f)", (result >> 4) & 0xf));
    link.run_for(5e-6);
    item.check(session.status().step == STEP_FAILED && link.pins().pd, "stays stopped with pd high");
    cases.push_back(item);
    report(item);
}

// REGISTER WRITE OUT OF RANGE
void register_refusal(const Parameters &parameters) {
    Case item;
    item.name = "register_refusal";
    Session session(parameters, LinkSettings());
    Link &link = session.link();
    link.set_reset(true);
    link.run_for(100e-9);
    link.set_reset(false);
    link.reference_cycles(8);
    uint32_t before = link.read_register(registers::TIMEOUTS_A);
    item.check(!session.status().refused, "refused bit clear after reset");
    link.write_register(registers::TIMEOUTS_A, before & 0xffff00ff);
    item.check(link.read_register(registers::TIMEOUTS_A) == before, "calibration time-out of 0 refused, register unchanged");
    item.check(session.status().refused, "refused-write bit set");
    link.write_register(registers::STATUS, 1u << 18);
    item.check(!session.status().refused, "refused bit cleared by writing it");
    link.write_register(31, 0x12345678);
    item.check(session.status().refused, "write to an unused address refused");
    link.write_register(registers::STATUS, 1u << 18);
    uint32_t longer = before + (1u << 8);
    link.write_register(registers::TIMEOUTS_A, longer);
    item.check(link.read_register(registers::TIMEOUTS_A) == longer && !session.status().refused,
               "a legal write lands");
    cases.push_back(item);
    report(item);
}

}  // namespace

int main(int argc, char **argv) {
    // the hand-made file runs every case; each measured file runs the lock cases
    if (argc < 2) {
        std::fprintf(stderr, "usage: logic_bench STAND_IN_PARAMETER_FILE [MEASURED_PARAMETER_FILE ...]\n");
        return 2;
    }
    std::vector<int> failed_by_file;
    try {
        for (int index = 1; index < argc; ++index) {
            Parameters parameters(argv[index]);
            bool stand_in = index == 1;
            file_tag = stand_in ? "" : "_" + parameters.corner() + "_measured";
            std::printf("logic bench: parameters from %s (corner %s, %s); model noise as LinkSettings' defaults: VCO "
                        "period jitter 100 fs rms, comparator and sampler noise 1 mV rms\n",
                        parameters.source().c_str(), parameters.corner().c_str(),
                        stand_in ? "every case" : "lock cases");
            size_t first = cases.size();
            if (stand_in) {
                register_refusal(parameters);
                calibration_failure(parameters);
                search_failure(parameters);
            }
            cold_lock(parameters, 300.0, true);
            cold_lock(parameters, -300.0, false);
            int failures = 0;
            for (size_t k = first; k < cases.size(); ++k) failures += static_cast<int>(cases[k].failed.size());
            failed_by_file.push_back(failures);
            if (stand_in)
                std::printf("failures_stand_in = %d\n", failures);
            else
                std::printf("failures_%s_measured = %d\n", parameters.corner().c_str(), failures);
        }
    } catch (const std::exception &error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    int failures = 0;
    for (int count : failed_by_file) failures += count;
    std::printf("search_f_max_ghz = %.4f\n", search_highest * 1e-9);
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
