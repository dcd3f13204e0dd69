#pragma once

#include <cstdint>
#include <functional>
#include <initializer_list>
#include <utility>
#include <vector>

#include "run.hpp"

namespace welsor {

// register map of welsor_logic
namespace address {
constexpr uint8_t command = 0x00;
constexpr uint8_t control = 0x01;
constexpr uint8_t ctle_start = 0x02;
constexpr uint8_t level_start = 0x03;
constexpr uint8_t state = 0x10;
constexpr uint8_t failure = 0x11;
constexpr uint8_t calibration = 0x12;
constexpr uint8_t align = 0x13;
constexpr uint8_t align_code0 = 0x14;
constexpr uint8_t prbs = 0x18;
constexpr uint8_t bits0 = 0x19;
constexpr uint8_t errors0 = 0x1c;
constexpr uint8_t ctle = 0x20;
constexpr uint8_t h1 = 0x21;
constexpr uint8_t level_one = 0x22;
constexpr uint8_t level_zero = 0x23;
constexpr uint8_t h2 = 0x24;
constexpr uint8_t h3 = 0x25;
constexpr uint8_t trim_e1 = 0x2b;
}

constexpr uint16_t command_start = 0x1;
constexpr uint16_t command_present = 0x2;
constexpr uint16_t command_clear = 0x4;
constexpr uint16_t control_prbs31 = 0x2;
constexpr uint16_t control_count = 0x4;

enum State { state_reset = 0, state_calibrate, state_wait, state_align, state_adapt, state_track, state_fail };

// what the host does and how long it waits, in cycles of ck312
struct Sequence {
    int ctle_start = 8;
    int level_start = 16;
    bool far_end_sends = true;
    uint64_t far_end_after = 313;  // from the end of calibration to the far end's first bit
    uint64_t present_after = 625;  // from the far end's first bit to the data present command
    uint64_t calibrate_limit = 15626;  // twice the calibration time-out
    uint64_t train_limit = 96876;      // twice the align and adapt time-outs
};

struct Training {
    bool calibrated = false;
    bool reached_adapt = false;
    bool reached_track = false;
    uint64_t start_cycle = 0;
    uint64_t wait_cycle = 0;
    uint64_t sending_cycle = 0;
    uint64_t present_cycle = 0;
    uint64_t adapt_cycle = 0;
    uint64_t track_cycle = 0;
    int state = 0;
    int failure = 0;
    int calibration = 0;
    int align = 0;
    int align_code[4] = {0, 0, 0, 0};
};

struct PrbsCount {
    bool lock = false;
    uint64_t bits = 0;
    uint64_t errors = 0;
};

// the system's side of the register block, one access a cycle at most; it reads the state after every cycle
class Host {
public:
    explicit Host(Loop& loop) : loop_(loop) {}

    // combinational read, no clock edge
    uint16_t read(uint8_t address);
    int read_signed(uint8_t address) { return static_cast<int16_t>(read(address)); }

    // one cycle with write_enable high
    void write(uint8_t address, uint16_t value);

    void run(uint64_t cycles);

    // cycles until the state is one of these; false when the count ran out first
    bool run_until(std::initializer_list<int> states, uint64_t cycles);

    // rst_n low for these cycles, then the two cycles of its synchroniser
    void reset(uint64_t cycles);

    // calibration with the far end quiet, then data present some time after the far end starts
    Training train(const Sequence& sequence);

    // clears the counters, counts PRBS-31 for this many cycles, stops counting and reads
    PrbsCount count_prbs(uint64_t cycles);

    // first cycle at or after this one in which the state was read, and the history of states read
    bool entered(int state, uint64_t from, uint64_t& cycle) const;
    const std::vector<std::pair<uint64_t, int>>& states() const { return states_; }

    // called after every cycle that the host runs
    std::function<void()> watch;

private:
    Loop& loop_;
    std::vector<std::pair<uint64_t, int>> states_;

    void cycle();
};

}
