#pragma once

#include <cmath>
#include <cstdint>

namespace welsor {

// xoshiro256** seeded by splitmix64, and the polar method for normals, so that a seed gives the same draws with any
// standard library
class Random {
public:
    explicit Random(uint64_t seed) {
        for (auto& word : state_) {
            seed += 0x9e3779b97f4a7c15ull;
            uint64_t z = seed;
            z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
            z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
            word = z ^ (z >> 31);
        }
    }

    uint64_t next() {
        uint64_t result = rotate(state_[1] * 5, 7) * 9;
        uint64_t t = state_[1] << 17;
        state_[2] ^= state_[0];
        state_[3] ^= state_[1];
        state_[1] ^= state_[2];
        state_[0] ^= state_[3];
        state_[2] ^= t;
        state_[3] = rotate(state_[3], 45);
        return result;
    }

    double uniform() { return (next() >> 11) * 0x1.0p-53; }

    int bit() { return static_cast<int>(next() >> 63); }

    double normal() {
        if (cached_) {
            cached_ = false;
            return spare_;
        }
        double u, v, s;
        do {
            u = 2.0 * uniform() - 1.0;
            v = 2.0 * uniform() - 1.0;
            s = u * u + v * v;
        } while (s >= 1.0 || s == 0.0);
        double factor = std::sqrt(-2.0 * std::log(s) / s);
        spare_ = v * factor;
        cached_ = true;
        return u * factor;
    }

private:
    uint64_t state_[4];
    double spare_ = 0.0;
    bool cached_ = false;

    static uint64_t rotate(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }
};

}
