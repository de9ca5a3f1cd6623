#pragma once

// DIVIDER
// clk250 = CK / 20 (CK / 4, then / 5): it toggles on every tenth CK rise, held high while rx_rstn is low
class Divider {
public:
    // on a CK rise; true when clk250 toggled
    bool rise(bool running) {
        if (!running) {
            hold();
            return false;
        }
        if (++count < 10) return false;
        count = 0;
        level = !level;
        return true;
    }

    void hold() {
        count = 0;
        level = true;
    }

    bool clock() const { return level; }

private:
    int count = 0;
    bool level = true;
};
