#pragma once

#include <cstdint>

#include "analysis.hpp"
#include "link.hpp"
#include "logic.hpp"

namespace welsor {

struct RunOptions {
    uint64_t reset_cycles = 4;
    uint64_t train_ui = 2000000;
    uint64_t check_bits = 10000000;
    int settle_band = 2;  // a code has settled once it stays within this many LSB, peak to peak
    uint64_t eye_bits = 16384;
    int error_latency = welsor::error_latency;
    bool analyse = true;
};

struct RunResult {
    uint64_t ui_simulated = 0;
    uint64_t settle_ui = 0;
    uint64_t bit_errors = 0;
    uint64_t bits_checked = 0;
    double cpu_seconds = 0.0;
    bool failure = false;
    Codes final_codes;
    Statistics statistics;
    ConditionedEye eye;
    uint64_t eye_bits = 0;
};

// rst_n low for the reset cycles, then training and the checked bits; every word goes through the logic
RunResult run(Link& link, Logic& logic, const RunOptions& options);

// first word after which every code stays within the band; words are counted from the release of reset
uint64_t settled_word(const std::vector<Codes>& words, int band);

}
