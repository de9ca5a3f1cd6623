#include "verilated_logic.h"

#include "Valfiq_logic.h"
#include "verilated.h"

VerilatedLogic::VerilatedLogic() : context(new VerilatedContext), top(new Valfiq_logic(context.get())) {}

VerilatedLogic::~VerilatedLogic() { top->final(); }

void VerilatedLogic::eval(LogicPins &pins) {
    Valfiq_logic &logic = *top;
    logic.clk_ref = pins.clk_ref;
    logic.rst_n = pins.rst_n;
    logic.clk250 = pins.clk250;
    logic.rx_data = pins.rx_data;
    logic.cmp_ah = pins.comparator[AH];
    logic.cmp_al = pins.comparator[AL];
    logic.cmp_bh = pins.comparator[BH];
    logic.cmp_bl = pins.comparator[BL];
    logic.cmp_d = pins.comparator[D];
    logic.cmp_s = pins.comparator[S];
    logic.reg_en = pins.reg_en;
    logic.reg_we = pins.reg_we;
    logic.reg_addr = pins.reg_addr;
    logic.reg_wdata = pins.reg_wdata;

    logic.eval();

    pins.pd = logic.pd;
    pins.rx_rstn = logic.rx_rstn;
    pins.boost = logic.boost;
    pins.squelch = logic.squelch;
    pins.band = logic.band;
    pins.dac = logic.dac;
    pins.pi_code = logic.pi_code;
    pins.vref_code = logic.vref_code;
    pins.trim = {logic.trim_ah, logic.trim_al, logic.trim_bh, logic.trim_bl, logic.trim_d, logic.trim_s};
    pins.clk_word = logic.clk_word;
    for (int i = 0; i < 3; ++i) pins.word[i] = logic.word[i];
    pins.locked = logic.locked;
    pins.reg_rdata = logic.reg_rdata;
}
