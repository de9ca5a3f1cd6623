#pragma once
#include <memory>

#include "logic.h"

class VerilatedContext;
class Valfiq_logic;

// VERILATED LOGIC
// rtl/alfiq_logic.sv as Verilator builds it, unchanged
class VerilatedLogic : public Logic {
public:
    VerilatedLogic();
    ~VerilatedLogic() override;
    void eval(LogicPins &pins) override;

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Valfiq_logic> top;
};
