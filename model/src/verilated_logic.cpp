#include "verilated_logic.hpp"

#include "Vwelsor_logic.h"
#include "verilated.h"

namespace welsor {

struct VerilatedLogic::Model {
    VerilatedContext context;
    std::unique_ptr<Vwelsor_logic> top;
};

VerilatedLogic::VerilatedLogic(uint32_t seed) : model_(new Model) {
    // randomised initial values, so that only the reset makes a state known
    model_->context.randReset(2);
    model_->context.randSeed(static_cast<int>(seed & 0x7fffffff));
    model_->top.reset(new Vwelsor_logic(&model_->context, "welsor_logic"));
    eval();
}

VerilatedLogic::~VerilatedLogic() {
    model_->top->final();
}

void VerilatedLogic::eval() {
    Vwelsor_logic& top = *model_->top;
    top.clk = ports.clk;
    top.rst_n = ports.rst_n;
    top.data = ports.data;
    top.error = ports.error;
    top.address = ports.address;
    top.write_data = ports.write_data;
    top.write_enable = ports.write_enable;

    top.eval();

    ports.strobe = top.strobe;
    ports.position = top.position;
    ports.short_input = top.short_input;
    ports.ctle_code = top.ctle_code;
    ports.h2_lines = top.h2_lines;
    ports.h3_lines = top.h3_lines;
    ports.thr_e1_lines = top.thr_e1_lines;
    ports.thr_e0_lines = top.thr_e0_lines;
    ports.thr_o1_lines = top.thr_o1_lines;
    ports.thr_o0_lines = top.thr_o0_lines;
    ports.thr_er_lines = top.thr_er_lines;
    ports.trim_e1_lines = top.trim_e1_lines;
    ports.trim_e0_lines = top.trim_e0_lines;
    ports.trim_o1_lines = top.trim_o1_lines;
    ports.trim_o0_lines = top.trim_o0_lines;
    ports.trim_er_lines = top.trim_er_lines;
    ports.read_data = top.read_data;
    ports.word = top.word;
    ports.word_valid = top.word_valid;
    ports.failure = top.failure;
}

}
