#include "session.h"

const char *step_name(int step) {
    static const char *names[STEPS] = {"off", "bias", "calibration", "band", "dac", "fd", "phase", "sweep",
                                       "run", "idle", "failed"};
    return step >= 0 && step < STEPS ? names[step] : "unknown";
}

Status decode_status(uint32_t word) {
    Status status;
    status.locked = word & 1;
    status.failed_calibration = (word >> 1) & 1;
    status.failed_comparators = (word >> 2) & 0x3f;
    status.failed_search = (word >> 8) & 1;
    status.timed_out = (word >> 9) & 1;
    status.timeout_step = (word >> 10) & 0xf;
    status.step = (word >> 14) & 0xf;
    status.refused = (word >> 18) & 1;
    return status;
}

Session::Session(const Parameters &parameters, const LinkSettings &settings)
    : logic(new VerilatedLogic), loop(new Link(parameters, *logic, settings)) {}

double Session::start() {
    loop->set_reset(true);
    loop->run_for(100e-9);
    loop->set_reset(false);
    loop->reference_cycles(8);
    loop->write_register(registers::CONTROL, registers::START);
    double begin = loop->time();
    step = STEP_OFF;
    forget_steps();
    return begin;
}

void Session::forget_steps() {
    entry.clear();
    total.clear();
    since = loop->time();
}

int Session::wait_for(unsigned wanted, double until, bool until_locked) {
    while (loop->time() < until) {
        int now = status().step;
        if (now != step) {
            total[step] += loop->time() - since;
            since = loop->time();
            if (!entry.count(now)) entry[now] = loop->time();
            step = now;
        }
        if ((wanted & mask(step)) || (until_locked && loop->locked())) return step;
    }
    return step;
}

double Session::entered(int which) const {
    auto found = entry.find(which);
    return found == entry.end() ? -1.0 : found->second;
}

double Session::spent(int which) const {
    auto found = total.find(which);
    return found == total.end() ? 0.0 : found->second;
}
