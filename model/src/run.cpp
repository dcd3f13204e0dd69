#include "run.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <deque>
#include <stdexcept>

namespace welsor {

namespace {

constexpr int tracked_codes = 1 + 2 + 2 * slicer_count;

std::array<int, tracked_codes> tracked(const Codes& codes) {
    std::array<int, tracked_codes> out;
    out[0] = codes.ctle;
    out[1] = codes.h2;
    out[2] = codes.h3;
    for (int s = 0; s < slicer_count; ++s) {
        out[3 + s] = codes.threshold[s];
        out[3 + slicer_count + s] = codes.trim[s];
    }
    return out;
}

}

size_t settled_row(const std::vector<std::vector<int>>& rows, int band) {
    if (rows.empty()) return 0;
    std::vector<int> low = rows.back(), high = low;
    size_t row = rows.size() - 1;
    while (row > 0) {
        const auto& codes = rows[row - 1];
        if (codes.size() != low.size()) throw std::invalid_argument("rows of codes differ in length");
        bool inside = true;
        for (size_t i = 0; i < codes.size(); ++i)
            if (std::max(high[i], codes[i]) - std::min(low[i], codes[i]) > band) inside = false;
        if (!inside) break;
        for (size_t i = 0; i < codes.size(); ++i) {
            low[i] = std::min(low[i], codes[i]);
            high[i] = std::max(high[i], codes[i]);
        }
        --row;
    }
    return row;
}

void SettleWatch::add(const std::vector<int>& row) {
    if (!rows_.empty() && row.size() != rows_.back().size()) throw std::invalid_argument("rows of codes differ in length");
    rows_.push_back(row);
    if (rows_.size() == 1) {
        low_ = high_ = row;
        return;
    }
    bool inside = true;
    for (size_t i = 0; i < row.size(); ++i)
        if (std::max(high_[i], row[i]) - std::min(low_[i], row[i]) > band_) inside = false;
    if (inside) {
        for (size_t i = 0; i < row.size(); ++i) {
            low_[i] = std::min(low_[i], row[i]);
            high_[i] = std::max(high_[i], row[i]);
        }
        return;
    }

    // the new row breaks the band, so the start moves to where the backward walk stops
    start_ = rows_.size() - 1;
    low_ = high_ = row;
    while (start_ > 0) {
        const auto& codes = rows_[start_ - 1];
        bool fits = true;
        for (size_t i = 0; i < codes.size(); ++i)
            if (std::max(high_[i], codes[i]) - std::min(low_[i], codes[i]) > band_) fits = false;
        if (!fits) break;
        for (size_t i = 0; i < codes.size(); ++i) {
            low_[i] = std::min(low_[i], codes[i]);
            high_[i] = std::max(high_[i], codes[i]);
        }
        --start_;
    }
}

std::vector<int> settling_columns(const Codes& codes, int level_one, int level_zero) {
    return {codes.ctle, codes.h2, codes.h3, codes.threshold[e1], codes.threshold[e0], codes.threshold[o1],
            codes.threshold[o0], level_one, level_zero, codes.trim[e1], codes.trim[e0], codes.trim[o1], codes.trim[o0],
            codes.trim[er]};
}

uint64_t settled_word(const std::vector<Codes>& words, int band) {
    std::vector<std::vector<int>> rows;
    rows.reserve(words.size());
    for (const auto& codes : words) {
        auto tracked_codes = tracked(codes);
        rows.emplace_back(tracked_codes.begin(), tracked_codes.end());
    }
    return settled_row(rows, band);
}

Loop::Loop(Link& link, Logic& logic, const LoopOptions& options) : link_(link), logic_(logic), options_(options) {
    if (options_.strobe_words < 0 || options_.error_latency < options_.strobe_words + 1)
        throw std::invalid_argument("the error must reach the logic after the word in which the error slicer fires");
    logic_.ports.rst_n = 0;
    logic_.ports.clk = 0;
    logic_.eval();
    // a reset held low from the start has no falling edge, so one clock edge applies it before the first word
    clock(logic_);
}

void Loop::flip(uint64_t ui) {
    if (ui < link_.ui()) throw std::invalid_argument("a flip in a word already simulated");
    auto at = std::upper_bound(flips_.begin(), flips_.end(), ui);
    flips_.insert(at, ui);
}

const WordResult& Loop::cycle() {
    LogicPorts& ports = logic_.ports;
    uint64_t word = cycles_;

    // outputs after the last edge drive this word
    codes_ = decode_ports(ports);
    if (ports.strobe & 1) fires_.push_back({word + options_.strobe_words, -1, word + options_.error_latency});

    int error_bit = -1;
    Fire fired{0, -1, 0};
    while (!fires_.empty() && fires_.front().word == word) {
        Fire next = fires_.front();
        fires_.pop_front();
        int bit = next.bit >= 0 ? next.bit : link_.error_base() + 2 * codes_.position;
        // a position past the end of the word samples the next one
        if (bit >= word_bits) {
            auto at = fires_.begin();
            while (at != fires_.end() && at->word <= word + 1) ++at;
            fires_.insert(at, {word + 1, bit - word_bits, next.deliver});
        } else if (error_bit >= 0) {
            throw std::runtime_error("the error slicer would fire twice in word " + std::to_string(word));
        } else {
            error_bit = bit;
            fired = next;
        }
    }

    uint64_t first_ui = link_.ui();
    last_ = link_.word_at(codes_, error_bit);
    if (error_bit >= 0) errors_.emplace_back(fired.deliver, last_.error);
    while (!errors_.empty() && errors_.front().first <= word) {
        ports.error = static_cast<uint8_t>(errors_.front().second);
        errors_.pop_front();
    }

    slicer_errors_ += __builtin_popcount((last_.data ^ last_.sent) & last_.sent_valid);
    slicer_bits_ += __builtin_popcount(last_.sent_valid);

    uint32_t data = last_.data;
    while (!flips_.empty() && flips_.front() < first_ui + word_bits) {
        data ^= 1u << (flips_.front() - first_ui);
        flips_.pop_front();
        ++flipped_;
    }

    ports.rst_n = !reset_;
    ports.data = data;
    clock(logic_);
    ++cycles_;
    return last_;
}

RunResult run(Link& link, Logic& logic, const RunOptions& options) {
    RunResult result;
    uint64_t train_words = (options.train_ui + word_bits - 1) / word_bits;
    uint64_t check_words = (options.check_bits + word_bits - 1) / word_bits;
    uint64_t total = options.reset_cycles + train_words + check_words;

    LoopOptions loop_options;
    loop_options.error_latency = options.error_latency;
    loop_options.strobe_words = options.strobe_words;
    Loop loop(link, logic, loop_options);

    std::vector<Codes> words;
    words.reserve(train_words + check_words);

    std::clock_t start = std::clock();
    for (uint64_t cycle = 0; cycle < total; ++cycle) {
        bool released = cycle >= options.reset_cycles;
        loop.set_reset(!released);
        if (released && cycle - options.reset_cycles == train_words) loop.clear_counts();
        loop.cycle();
        if (released) words.push_back(loop.codes());
        result.final_codes = loop.codes();
    }
    if (check_words > 0) {
        result.bit_errors = loop.slicer_errors();
        result.bits_checked = loop.slicer_bits();
    }
    result.cpu_seconds = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    result.ui_simulated = link.ui();
    result.failure = logic.ports.failure & 1;
    result.settle_ui = settled_word(words, options.settle_band) * word_bits;

    if (options.analyse) {
        result.statistics = statistics(link, result.final_codes);
        // the eye ends a pulse record before the last bit, because its precursors need later symbols
        const Characterisation& c = link.characterisation();
        uint64_t margin = static_cast<uint64_t>(std::ceil(c.pulse[0].size() * c.pulse_step_s / c.ui_s)) + 3;
        uint64_t checked = check_words * word_bits;
        result.eye_bits = std::min(options.eye_bits, checked > margin ? checked - margin : 0);
        result.eye = model_eye(link, result.final_codes, link.ui() - margin - result.eye_bits, result.eye_bits);
    }
    return result;
}

}
