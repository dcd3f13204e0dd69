#include "run.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <deque>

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

uint64_t settled_word(const std::vector<Codes>& words, int band) {
    if (words.empty()) return 0;
    std::array<int, tracked_codes> low = tracked(words.back()), high = low;
    uint64_t word = words.size() - 1;
    while (word > 0) {
        auto codes = tracked(words[word - 1]);
        bool inside = true;
        for (int i = 0; i < tracked_codes; ++i)
            if (std::max(high[i], codes[i]) - std::min(low[i], codes[i]) > band) inside = false;
        if (!inside) break;
        for (int i = 0; i < tracked_codes; ++i) {
            low[i] = std::min(low[i], codes[i]);
            high[i] = std::max(high[i], codes[i]);
        }
        --word;
    }
    return word;
}

RunResult run(Link& link, Logic& logic, const RunOptions& options) {
    RunResult result;
    uint64_t train_words = (options.train_ui + word_bits - 1) / word_bits;
    uint64_t check_words = (options.check_bits + word_bits - 1) / word_bits;
    uint64_t total = options.reset_cycles + train_words + check_words;

    LogicPorts& ports = logic.ports;
    ports.rst_n = 0;
    ports.clk = 0;
    logic.eval();

    std::vector<Codes> words;
    words.reserve(train_words + check_words);
    std::deque<std::pair<uint64_t, int>> errors;

    std::clock_t start = std::clock();
    for (uint64_t cycle = 0; cycle < total; ++cycle) {
        // outputs after the last edge drive this word
        Codes codes = decode_ports(ports);
        bool fire = ports.strobe & 1;
        WordResult word = link.word(codes, fire);
        if (fire) errors.emplace_back(cycle + options.error_latency, word.error);
        while (!errors.empty() && errors.front().first <= cycle) {
            ports.error = static_cast<uint8_t>(errors.front().second);
            errors.pop_front();
        }

        bool released = cycle >= options.reset_cycles;
        if (released) words.push_back(codes);
        if (released && cycle - options.reset_cycles >= train_words) {
            result.bit_errors += __builtin_popcount((word.data ^ word.sent) & word.sent_valid);
            result.bits_checked += __builtin_popcount(word.sent_valid);
        }

        ports.rst_n = cycle >= options.reset_cycles;
        ports.data = word.data;
        clock(logic);
        result.final_codes = codes;
    }
    result.cpu_seconds = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    result.ui_simulated = link.ui();
    result.failure = ports.failure & 1;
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
