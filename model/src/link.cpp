#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace welsor {

namespace {

// cursors below this are dropped from both ends of the response
constexpr double negligible_v = 1e-9;

}

Link::Link(const Characterisation& characterisation, const LinkOptions& options)
    : c_(characterisation), options_(options), random_(options.seed), prbs_(options.pattern == Pattern::prbs7 ? 7 : 31) {
    check_characterisation(c_, "characterisation");
    if (options_.pattern == Pattern::bits && options_.bits.empty()) throw std::invalid_argument("an empty bit pattern");
    if (options_.error_base < 0 || options_.error_base >= word_bits || options_.error_base % 2)
        throw std::invalid_argument("the error slicer samples even bits: error base must be even and within the word");

    short_scale_ = std::pow(10.0, -c_.short_attenuation_db / 20.0);

    // small-signal gain of the summer at zero input
    const auto& table = c_.summer_transfer;
    size_t above = 0;
    while (above < table.size() && table[above].first <= 0.0) ++above;
    auto interpolate = [&](double x) {
        if (x <= table.front().first) return table.front().second;
        if (x >= table.back().first) return table.back().second;
        auto it = std::upper_bound(table.begin(), table.end(), x, [](double value, const std::pair<double, double>& point) {
            return value < point.first;
        });
        const auto& right = *it;
        const auto& left = *(it - 1);
        return left.second + (right.second - left.second) * (x - left.first) / (right.first - left.first);
    };
    transfer_zero_ = interpolate(0.0);
    const auto& right = table[above];
    const auto& left = table[above - 1];
    double gain = (right.second - left.second) / (right.first - left.first);
    if (left.first == 0.0 && above >= 2) {
        const auto& before = table[above - 2];
        gain = 0.5 * (gain + (left.second - before.second) / (left.first - before.first));
    }
    if (!(gain > 0.0)) throw CharacterisationError("summer_transfer: no gain at zero input");
    small_signal_gain_ = gain;

    // cursor range common to every code and slicer
    double first = -c_.pulse_start_s;
    double last = first + (c_.pulse[0].size() - 1) * c_.pulse_step_s;
    int low = 1 << 30, high = -(1 << 30);
    for (const auto& slicer : c_.slicers) {
        low = std::min(low, static_cast<int>(std::ceil((first - slicer.instant_s) / c_.ui_s - 1e-9)));
        high = std::max(high, static_cast<int>(std::floor((last - slicer.instant_s) / c_.ui_s + 1e-9)));
    }
    int used_low = high, used_high = low;
    for (int code = 0; code < ctle_codes; ++code)
        for (const auto& slicer : c_.slicers)
            for (int k = low; k <= high; ++k) {
                double tau = slicer.instant_s + k * c_.ui_s;
                if (std::fabs(pulse_at(code, tau)) > negligible_v || std::fabs(slope_at(code, tau)) * 1e-12 > negligible_v) {
                    used_low = std::min(used_low, k);
                    used_high = std::max(used_high, k);
                }
            }
    if (used_low > used_high) used_low = used_high = 0;
    first_cursor_ = used_low;
    last_cursor_ = used_high;
    window_ = last_cursor_ - first_cursor_ + 1;
    if (window_ > 4096) throw CharacterisationError("pulse record spans more than 4096 UI");

    // window element m holds the symbol of bit n - last_cursor + m
    for (int code = 0; code < ctle_codes; ++code)
        for (int s = 0; s < slicer_count; ++s) {
            auto& cursor = cursors_[code][s];
            auto& slope = slopes_[code][s];
            cursor.assign(window_, 0.0);
            slope.assign(window_, 0.0);
            for (int m = 0; m < window_; ++m) {
                double tau = c_.slicers[s].instant_s + (last_cursor_ - m) * c_.ui_s;
                cursor[m] = 0.5 * pulse_at(code, tau);
                slope[m] = 0.5 * slope_at(code, tau);
            }
        }

    tap_span_[0] = static_cast<int>(std::ceil((c_.h2.delay_s + c_.h2.settle_s) / c_.ui_s)) + 1;
    tap_span_[1] = static_cast<int>(std::ceil((c_.h3.delay_s + c_.h3.settle_s) / c_.ui_s)) + 1;
    if (std::max(tap_span_[0], tap_span_[1]) + 2 >= decision_ring) throw CharacterisationError("taps: delay and settling span too many UI");

    uint64_t size = 1;
    while (size < static_cast<uint64_t>(window_) + 2 * word_bits + 8) size <<= 1;
    ring_.assign(2 * size, 0.0);
    ring_mask_ = size - 1;
}

double Link::pulse_at(int code, double tau) const {
    const auto& samples = c_.pulse[code];
    double position = (tau + c_.pulse_start_s) / c_.pulse_step_s;
    if (position < 0.0 || position > samples.size() - 1) return 0.0;
    size_t index = static_cast<size_t>(position);
    if (index >= samples.size() - 1) return samples.back();
    double fraction = position - index;
    return samples[index] + fraction * (samples[index + 1] - samples[index]);
}

double Link::slope_at(int code, double tau) const {
    double step = c_.pulse_step_s;
    return (pulse_at(code, tau + step) - pulse_at(code, tau - step)) / (2.0 * step);
}

double Link::summer(double linear_v) const {
    const auto& table = c_.summer_transfer;
    double x = linear_v / small_signal_gain_;
    double y;
    if (x <= table.front().first) {
        y = table.front().second;
    } else if (x >= table.back().first) {
        y = table.back().second;
    } else {
        size_t lo = 0, hi = table.size() - 1;
        while (hi - lo > 1) {
            size_t mid = (lo + hi) / 2;
            if (table[mid].first <= x) lo = mid;
            else hi = mid;
        }
        y = table[lo].second + (table[hi].second - table[lo].second) * (x - table[lo].first) / (table[hi].first - table[lo].first);
    }
    // the summer's own offset is part of each slicer's measured offset
    return y - transfer_zero_;
}

double Link::ramp(const TapCharacter& tap, double tau) {
    if (tap.settle_s <= 0.0) return tau >= tap.delay_s ? 1.0 : 0.0;
    double fraction = (tau - tap.delay_s) / tap.settle_s;
    return fraction <= 0.0 ? 0.0 : (fraction >= 1.0 ? 1.0 : fraction);
}

double Link::threshold(int slicer, const Codes& codes) const {
    const SlicerCharacter& s = c_.slicers[slicer];
    return s.offset_v + codes.threshold[slicer] * s.threshold_lsb_v + codes.trim[slicer] * s.trim_lsb_v;
}

int Link::transmit(uint64_t index) {
    if (index < options_.idle_ui || !sending_) return 0;
    switch (options_.pattern) {
    case Pattern::idle: return 0;
    case Pattern::bits: return options_.bits[pattern_index_++ % options_.bits.size()] ? 1 : -1;
    default: return prbs_.next() ? 1 : -1;
    }
}

void Link::set_sending(bool sending) {
    sending_ = sending;
}

void Link::generate_to(uint64_t index) {
    while (generated_ <= index) {
        int symbol = transmit(generated_);
        sent_.push_back(static_cast<int8_t>(symbol));
        // bit i sits at ring position i + window_, so that no window reaches below zero
        uint64_t slot = (generated_ + window_) & ring_mask_;
        ring_[slot] = symbol;
        ring_[slot + ring_mask_ + 1] = symbol;
        ++generated_;
    }
}

double Link::tap_level(const TapCharacter& tap, int span, double instant) const {
    double level = 0.0;
    double before = 0.0;
    for (int j = 1; j <= span; ++j) {
        uint64_t slot = (ui_ - j) % decision_ring;
        double done = ramp(tap, j * c_.ui_s + instant - decided_at_[slot]);
        if (ui_ < static_cast<uint64_t>(j)) done = before;
        else level += (done - before) * decided_[slot];
        before = done;
    }
    if (ui_ >= static_cast<uint64_t>(span + 1)) level += (1.0 - before) * decided_[(ui_ - span - 1) % decision_ring];
    return level;
}

WordResult Link::word(const Codes& codes, bool fire_error) {
    return word_at(codes, fire_error ? (options_.error_base + 2 * codes.position) % word_bits : -1);
}

WordResult Link::word_at(const Codes& codes, int error_bit) {
    WordResult result;
    if (codes.ctle < 0 || codes.ctle >= ctle_codes) throw CodeError("ctle code outside 0 to 15");
    if (error_bit >= word_bits) throw std::invalid_argument("error slicer bit outside the word");

    std::array<double, slicer_count> thresholds;
    for (int s = 0; s < slicer_count; ++s) thresholds[s] = threshold(s, codes);
    double scale = codes.short_input ? short_scale_ : 1.0;
    double h2_v = codes.h2 * c_.h2.lsb_v;
    double h3_v = codes.h3 * c_.h3.lsb_v;
    double noise = c_.noise_v_rms;
    double jitter = c_.jitter_s_rms;
    const auto& cursors = cursors_[codes.ctle];
    const auto& slopes = slopes_[codes.ctle];

    for (int bit = 0; bit < word_bits; ++bit, ++ui_) {
        // precursors need symbols ahead of the current bit
        generate_to(ui_ - std::min(first_cursor_, 0));
        const double* window = &ring_[(ui_ + window_ - last_cursor_) & ring_mask_];

        bool even = (bit & 1) == 0;
        int previous = even ? previous_odd_ : previous_even_;
        int slicer = even ? (previous ? e1 : e0) : (previous ? o1 : o0);

        double dt = jitter > 0.0 ? jitter * random_.normal() : 0.0;
        double node_noise = noise > 0.0 ? noise * random_.normal() : 0.0;

        auto node = [&](int s, double& clean) {
            const double* cursor = cursors[s].data();
            double sum = 0.0;
            for (int m = 0; m < window_; ++m) sum += cursor[m] * window[m];
            double moved = sum;
            if (dt != 0.0) {
                const double* slope = slopes[s].data();
                double rate = 0.0;
                for (int m = 0; m < window_; ++m) rate += slope[m] * window[m];
                moved += dt * rate;
            }
            double instant = c_.slicers[s].instant_s;
            double taps = h2_v * tap_level(c_.h2, tap_span_[0], instant) + h3_v * tap_level(c_.h3, tap_span_[1], instant);
            clean = summer(scale * sum) - taps;
            return summer(scale * moved) - taps + node_noise;
        };

        auto decide = [&](int s, double volts) {
            double difference = volts - thresholds[s];
            if (std::fabs(difference) < c_.slicers[s].sensitivity_v) return random_.bit();
            return difference > 0.0 ? 1 : 0;
        };

        double clean;
        double volts = node(slicer, clean);
        int decided = decide(slicer, volts);

        if (bit == error_bit) {
            double unused;
            result.error = decide(er, node(er, unused));
            result.error_bit = bit;
        }

        int sent = sent_[ui_];
        if (decided) result.data |= 1u << bit;
        if (sent > 0) result.sent |= 1u << bit;
        if (sent != 0) result.sent_valid |= 1u << bit;
        if (options_.record) trace_.push_back({clean, volts, thresholds[slicer], slicer, sent, decided});

        (even ? previous_even_ : previous_odd_) = decided;
        decided_[ui_ % decision_ring] = decided ? 1.0 : -1.0;
        decided_at_[ui_ % decision_ring] = c_.slicers[slicer].instant_s;
    }
    return result;
}

}
