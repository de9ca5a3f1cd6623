#pragma once
#include <cstdint>
#include <map>
#include <memory>
#include <string>

#include "link.h"
#include "parameters.h"
#include "verilated_logic.h"

// REGISTER MAP AND STEP CODES
// as rtl/README.md gives them
namespace registers {
constexpr unsigned CONTROL = 0, STATUS = 1, OVERRIDE_ENABLE = 2, OVERRIDE_CODES = 3, TIMEOUTS_A = 7,
                   TIMEOUTS_B = 8, SETTLE = 9, SEARCH = 10, LOCK = 11, LOOP = 12, SWEEP = 13, ERROR_COUNT = 14,
                   SEARCH_RESULT = 15, CODES = 18;
constexpr uint32_t START = 1, IDLE = 2, WAKE = 4, CLEAR_ERRORS = 16;
}  // namespace registers

enum Step { STEP_OFF, STEP_BIAS, STEP_CALIBRATION, STEP_BAND, STEP_DAC, STEP_FREQUENCY, STEP_PHASE, STEP_SWEEP,
            STEP_RUN, STEP_IDLE, STEP_FAILED, STEPS };

const char *step_name(int step);

struct Status {
    bool locked, failed_calibration, failed_search, timed_out, refused;
    int failed_comparators, timeout_step, step;
};

Status decode_status(uint32_t word);

// SESSION
// one Verilated logic in one link, driven through its register port and watched step by step
class Session {
public:
    Session(const Parameters &parameters, const LinkSettings &settings);

    Link &link() { return *loop; }
    Status status() { return decode_status(loop->read_register(registers::STATUS)); }

    // reset, release, start command; returns the start time
    double start();

    // polls the status until the step is one of the wanted ones (bit mask of steps), locked is high when
    // asked for, or the time passes; returns the step reached; entry and exit times of every step are kept
    int wait_for(unsigned wanted, double until, bool until_locked = false);
    double entered(int step) const;     // first entry, -1 if never
    double spent(int step) const;       // time in the step over every stay
    void forget_steps();

    int last_step() const { return step; }

private:
    std::unique_ptr<VerilatedLogic> logic;
    std::unique_ptr<Link> loop;
    int step = STEP_OFF;
    double since = 0.0;
    std::map<int, double> entry, total;
};

constexpr unsigned mask(int step) { return 1u << step; }
