#pragma once

#include <cstdint>
#include <deque>
#include <vector>

#include "analysis.hpp"
#include "link.hpp"
#include "logic.hpp"

namespace welsor {

struct LoopOptions {
    int error_latency = welsor::error_latency;
    // the demultiplexer's arm register takes the strobe at the end of its cycle, so the error slicer fires a word later
    int strobe_words = 1;
};

// the link and the logic, one ck312 cycle at a time
class Loop {
public:
    Loop(Link& link, Logic& logic, const LoopOptions& options = {});

    // rst_n for the edges from the next cycle on; the loop starts in reset
    void set_reset(bool asserted) { reset_ = asserted; }
    bool in_reset() const { return reset_; }

    // a word with the codes that the logic drove after the last edge, then the edge
    const WordResult& cycle();

    // the bit of this UI is inverted on its way to the logic, after the slicers and the taps
    void flip(uint64_t ui);

    Link& link() { return link_; }
    Logic& logic() { return logic_; }
    uint64_t cycles() const { return cycles_; }
    const Codes& codes() const { return codes_; }
    const WordResult& last() const { return last_; }

    // decisions against the sent bits since the last clear
    void clear_counts() { slicer_errors_ = slicer_bits_ = 0; }
    uint64_t slicer_errors() const { return slicer_errors_; }
    uint64_t slicer_bits() const { return slicer_bits_; }
    uint64_t flipped() const { return flipped_; }

private:
    struct Fire {
        uint64_t word;
        int bit;  // -1 until the word's position code is known
        uint64_t deliver;
    };

    Link& link_;
    Logic& logic_;
    LoopOptions options_;
    bool reset_ = true;
    uint64_t cycles_ = 0;
    Codes codes_;
    WordResult last_;
    std::deque<Fire> fires_;
    std::deque<std::pair<uint64_t, int>> errors_;
    std::deque<uint64_t> flips_;
    uint64_t slicer_errors_ = 0;
    uint64_t slicer_bits_ = 0;
    uint64_t flipped_ = 0;
};

struct RunOptions {
    uint64_t reset_cycles = 4;
    uint64_t train_ui = 2000000;
    uint64_t check_bits = 10000000;
    int settle_band = 2;  // a code has settled once it stays within this many LSB, peak to peak
    uint64_t eye_bits = 16384;
    int error_latency = welsor::error_latency;
    int strobe_words = LoopOptions{}.strobe_words;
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

// first row after which every column stays within the band, peak to peak, up to the last row
size_t settled_row(const std::vector<std::vector<int>>& rows, int band);

// settled_row of the rows added so far, kept up to date one row at a time
class SettleWatch {
public:
    explicit SettleWatch(int band) : band_(band) {}

    void add(const std::vector<int>& row);

    // first row after which every column stays within the band, up to the last row added
    size_t settled() const { return start_; }
    size_t rows() const { return rows_.size(); }

private:
    int band_;
    std::vector<std::vector<int>> rows_;
    size_t start_ = 0;
    std::vector<int> low_, high_;
};

// columns of settled_row for the trained logic; the error threshold alternates between the two data levels by
// design, 2 h1 apart, so the levels stand in its place
std::vector<int> settling_columns(const Codes& codes, int level_one, int level_zero);

}
