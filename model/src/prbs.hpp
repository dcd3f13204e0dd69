#pragma once

#include <cstdint>
#include <stdexcept>

namespace welsor {

// shifts left and feeds back the two taps (x^7 + x^6 + 1, x^31 + x^28 + 1); the new bit is the output
class Prbs {
public:
    explicit Prbs(int order, uint32_t seed = 0xffffffffu) : order_(order) {
        if (order == 7) {
            first_ = 7;
            second_ = 6;
        } else if (order == 31) {
            first_ = 31;
            second_ = 28;
        } else {
            throw std::invalid_argument("no PRBS of order " + std::to_string(order));
        }
        mask_ = (order == 31) ? 0x7fffffffu : ((1u << order) - 1u);
        state_ = seed & mask_;
        if (state_ == 0) throw std::invalid_argument("an all-zero seed locks the register");
    }

    int next() {
        uint32_t bit = ((state_ >> (first_ - 1)) ^ (state_ >> (second_ - 1))) & 1u;
        state_ = ((state_ << 1) | bit) & mask_;
        return static_cast<int>(bit);
    }

    uint32_t state() const { return state_; }
    int order() const { return order_; }

private:
    int order_;
    int first_ = 0;
    int second_ = 0;
    uint32_t mask_ = 0;
    uint32_t state_ = 0;
};

}
