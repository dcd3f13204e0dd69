#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "characterisation.hpp"
#include "codes.hpp"
#include "prbs.hpp"
#include "random.hpp"

namespace welsor {

constexpr int word_bits = 32;

enum class Pattern { prbs31, prbs7, idle, bits };

struct LinkOptions {
    uint64_t seed = 1;
    Pattern pattern = Pattern::prbs31;
    std::vector<uint8_t> bits;  // repeated when pattern is bits
    uint64_t idle_ui = 0;       // far end idle from the start for this many UI
    int error_base = 0;         // word bit that the error slicer samples at position 0
    bool record = false;        // keep a trace of every UI
};

struct TraceEntry {
    double clean_v;  // at the selected slicer's instant, without noise or jitter
    double volts;    // what the slicer decided on
    double threshold_v;
    int slicer;
    int sent;  // symbol: -1, 0 (idle) or +1
    int decided;
};

struct WordResult {
    uint32_t data = 0;
    uint32_t sent = 0;
    uint32_t sent_valid = 0;  // bits whose symbol was not idle
    int error = -1;           // the error slicer's decision, -1 when it did not fire
    int error_bit = -1;
};

class Link {
public:
    Link(const Characterisation& characterisation, const LinkOptions& options);

    // the next 32 UI with these codes; the error slicer fires once in them when asked
    WordResult word(const Codes& codes, bool fire_error);

    // as word(), with the error slicer on word bit error_bit, or on none when it is negative
    WordResult word_at(const Codes& codes, int error_bit);

    // the far end goes quiet or sends its pattern from the next symbol generated
    void set_sending(bool sending);
    bool sending() const { return sending_; }
    int error_base() const { return options_.error_base; }

    const Characterisation& characterisation() const { return c_; }
    uint64_t ui() const { return ui_; }
    const std::vector<int8_t>& sent() const { return sent_; }
    const std::vector<TraceEntry>& trace() const { return trace_; }

    // linear pulse response and slope, volts and volts per second against time after launch
    double pulse_at(int code, double tau) const;
    double slope_at(int code, double tau) const;

    // the summer's large-signal transfer, from the linear summing-node voltage
    double summer(double linear_v) const;
    double summer_gain() const { return small_signal_gain_; }

    // fraction of a tap step completed tau after the decision it carries
    static double ramp(const TapCharacter& tap, double tau);

    double threshold(int slicer, const Codes& codes) const;
    double short_scale() const { return short_scale_; }

    // cursor k of bit n at a slicer's instant is h_k = pulse(instant + k UI) / 2
    int first_cursor() const { return first_cursor_; }
    int last_cursor() const { return last_cursor_; }

private:
    Characterisation c_;
    LinkOptions options_;
    Random random_;
    Prbs prbs_;
    double short_scale_;
    double small_signal_gain_;
    double transfer_zero_;

    int first_cursor_ = 0;
    int last_cursor_ = 0;
    int window_ = 0;
    std::array<std::array<std::vector<double>, slicer_count>, ctle_codes> cursors_;
    std::array<std::array<std::vector<double>, slicer_count>, ctle_codes> slopes_;

    int tap_span_[2] = {0, 0};

    // mirrored ring of transmitted symbols, so that every window is contiguous
    std::vector<double> ring_;
    uint64_t ring_mask_ = 0;
    uint64_t generated_ = 0;
    uint64_t pattern_index_ = 0;
    bool sending_ = true;
    std::vector<int8_t> sent_;

    // decided symbols and their instants for the tap streams
    static constexpr int decision_ring = 64;
    std::array<double, decision_ring> decided_{};
    std::array<double, decision_ring> decided_at_{};

    uint64_t ui_ = 0;
    int previous_even_ = 0;
    int previous_odd_ = 0;
    std::vector<TraceEntry> trace_;

    int transmit(uint64_t index);
    void generate_to(uint64_t index);
    double tap_level(const TapCharacter& tap, int span, double instant) const;
};

}
