#pragma once
#include <cstdint>

// PRBS CHECKER
// self-synchronising PRBS7: e_n = b_n xor b_(n-6) xor b_(n-7); counted once seven bits have been seen
class PrbsChecker {
public:
    void bit(int value) {
        if (seen >= 7) {
            bool expected = ((history >> 5) ^ (history >> 6)) & 1;
            if (expected != bool(value)) ++errors;
            ++checked;
        }
        history = ((history << 1) | unsigned(value & 1)) & 0x7f;
        ++seen;
    }

    void restart() {
        seen = 0;
        errors = 0;
        checked = 0;
    }

    int64_t errors = 0;
    int64_t checked = 0;

private:
    unsigned history = 0;
    int64_t seen = 0;
};
