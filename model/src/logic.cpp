#include "logic.hpp"

namespace welsor {

void clock(Logic& logic) {
    logic.ports.clk = 0;
    logic.eval();
    logic.ports.clk = 1;
    logic.eval();
}

namespace {

int decode(uint32_t lines, const char* port) {
    try {
        return dac_value(lines);
    } catch (const CodeError& error) {
        throw CodeError(std::string(port) + ": " + error.what());
    }
}

}

Codes decode_ports(const LogicPorts& p) {
    Codes codes;
    if (p.ctle_code > 15) throw CodeError("ctle_code: " + std::to_string(p.ctle_code) + " is wider than four bits");
    if (p.position > 3) throw CodeError("position: " + std::to_string(p.position) + " is wider than two bits");
    codes.ctle = p.ctle_code;
    codes.position = p.position;
    codes.short_input = p.short_input & 1;
    codes.h2 = decode(p.h2_lines, "h2_lines");
    codes.h3 = decode(p.h3_lines, "h3_lines");
    codes.threshold[e1] = decode(p.thr_e1_lines, "thr_e1_lines");
    codes.threshold[e0] = decode(p.thr_e0_lines, "thr_e0_lines");
    codes.threshold[o1] = decode(p.thr_o1_lines, "thr_o1_lines");
    codes.threshold[o0] = decode(p.thr_o0_lines, "thr_o0_lines");
    codes.threshold[er] = decode(p.thr_er_lines, "thr_er_lines");
    codes.trim[e1] = decode(p.trim_e1_lines, "trim_e1_lines");
    codes.trim[e0] = decode(p.trim_e0_lines, "trim_e0_lines");
    codes.trim[o1] = decode(p.trim_o1_lines, "trim_o1_lines");
    codes.trim[o0] = decode(p.trim_o0_lines, "trim_o0_lines");
    codes.trim[er] = decode(p.trim_er_lines, "trim_er_lines");
    return codes;
}

void encode_ports(const Codes& codes, LogicPorts& p) {
    p.ctle_code = static_cast<uint8_t>(codes.ctle);
    p.position = static_cast<uint8_t>(codes.position);
    p.short_input = codes.short_input;
    p.h2_lines = dac_lines(codes.h2);
    p.h3_lines = dac_lines(codes.h3);
    p.thr_e1_lines = dac_lines(codes.threshold[e1]);
    p.thr_e0_lines = dac_lines(codes.threshold[e0]);
    p.thr_o1_lines = dac_lines(codes.threshold[o1]);
    p.thr_o0_lines = dac_lines(codes.threshold[o0]);
    p.thr_er_lines = dac_lines(codes.threshold[er]);
    p.trim_e1_lines = dac_lines(codes.trim[e1]);
    p.trim_e0_lines = dac_lines(codes.trim[e0]);
    p.trim_o1_lines = dac_lines(codes.trim[o1]);
    p.trim_o0_lines = dac_lines(codes.trim[o0]);
    p.trim_er_lines = dac_lines(codes.trim[er]);
}

void FixedCodeLogic::eval() {
    bool rising = ports.clk && !last_clk_;
    last_clk_ = ports.clk;

    if (!ports.rst_n) {
        Codes zero;
        encode_ports(zero, ports);
        ports.strobe = 0;
        ports.word = 0;
        ports.word_valid = 0;
        ports.failure = 0;
        ports.read_data = 0;
        odd_ = false;
        low_half_ = 0;
        return;
    }
    if (!rising) return;

    encode_ports(codes_, ports);
    ports.strobe = !odd_;
    if (odd_) {
        ports.word = (static_cast<uint64_t>(ports.data) << 32) | low_half_;
        ports.word_valid = 1;
    } else {
        low_half_ = ports.data;
        ports.word_valid = 0;
    }
    odd_ = !odd_;
}

}
