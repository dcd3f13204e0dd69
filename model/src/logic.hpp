#pragma once

#include <cstdint>

#include "codes.hpp"

namespace welsor {

constexpr int error_latency = 4;

// same names and widths as the ports of welsor_logic (Verilator's CData, SData, IData and QData)
struct LogicPorts {
    // inputs
    uint8_t clk = 0;
    uint8_t rst_n = 0;
    uint32_t data = 0;
    uint8_t error = 0;
    uint8_t address = 0;
    uint16_t write_data = 0;
    uint8_t write_enable = 0;

    // outputs
    uint8_t strobe = 0;
    uint8_t position = 0;
    uint8_t short_input = 0;
    uint8_t ctle_code = 0;
    uint32_t h2_lines = 0;
    uint32_t h3_lines = 0;
    uint32_t thr_e1_lines = 0;
    uint32_t thr_e0_lines = 0;
    uint32_t thr_o1_lines = 0;
    uint32_t thr_o0_lines = 0;
    uint32_t thr_er_lines = 0;
    uint32_t trim_e1_lines = 0;
    uint32_t trim_e0_lines = 0;
    uint32_t trim_o1_lines = 0;
    uint32_t trim_o0_lines = 0;
    uint32_t trim_er_lines = 0;
    uint16_t read_data = 0;
    uint64_t word = 0;
    uint8_t word_valid = 0;
    uint8_t failure = 0;
};

class Logic {
public:
    virtual ~Logic() = default;

    // settle the outputs after an input change, as Verilator's eval()
    virtual void eval() = 0;

    LogicPorts ports;
};

// one ck312 cycle: falling then rising edge
void clock(Logic& logic);

// codes from the output lines; throws CodeError naming the port for a broken thermometer
Codes decode_ports(const LogicPorts& ports);
void encode_ports(const Codes& codes, LogicPorts& ports);

// fixed codes after reset, a strobe every other cycle, no training
class FixedCodeLogic : public Logic {
public:
    explicit FixedCodeLogic(const Codes& codes) : codes_(codes) {}
    void eval() override;

private:
    Codes codes_;
    uint8_t last_clk_ = 0;
    bool odd_ = false;
    uint32_t low_half_ = 0;
};

}
