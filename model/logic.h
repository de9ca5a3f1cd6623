#pragma once
#include <array>
#include <cstdint>

#include "comparators.h"

// LOGIC PINS
// alfiq_logic's ports as the model drives and reads them
struct LogicPins {
    // inputs
    bool clk_ref = false;
    bool rst_n = false;
    bool clk250 = true;
    uint64_t rx_data = 0;
    std::array<bool, COMPARATORS> comparator{};
    bool reg_en = false;
    bool reg_we = false;
    unsigned reg_addr = 0;
    uint32_t reg_wdata = 0;

    // outputs
    bool pd = true;
    bool rx_rstn = false;
    int boost = 0;
    bool squelch = false;
    int band = 0;
    int dac = 0;
    int pi_code = 0;
    int vref_code = 0;
    std::array<int, COMPARATORS> trim{};
    bool clk_word = false;
    std::array<uint32_t, 3> word{};   // word[0] is bit 0 of the 80
    bool locked = false;
    uint32_t reg_rdata = 0;
};

// the Verilated alfiq_logic in the product; a unit test may put its own stand-in behind this
class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(LogicPins &pins) = 0;
};
