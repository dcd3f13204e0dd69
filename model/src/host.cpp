#include "host.hpp"

namespace welsor {

uint16_t Host::read(uint8_t address) {
    LogicPorts& ports = loop_.logic().ports;
    ports.address = address;
    loop_.logic().eval();
    return ports.read_data;
}

void Host::cycle() {
    loop_.cycle();
    int state = read(address::state);
    if (states_.empty() || states_.back().second != state) states_.emplace_back(loop_.cycles(), state);
    if (watch) watch();
}

void Host::write(uint8_t address, uint16_t value) {
    LogicPorts& ports = loop_.logic().ports;
    ports.address = address;
    ports.write_data = value;
    ports.write_enable = 1;
    cycle();
    ports.write_enable = 0;
    ports.write_data = 0;
}

void Host::run(uint64_t cycles) {
    for (uint64_t k = 0; k < cycles; ++k) cycle();
}

bool Host::run_until(std::initializer_list<int> states, uint64_t cycles) {
    for (uint64_t k = 0;; ++k) {
        int now = read(address::state);
        for (int state : states)
            if (now == state) return true;
        if (k == cycles) return false;
        cycle();
    }
}

void Host::reset(uint64_t cycles) {
    loop_.set_reset(true);
    run(cycles);
    loop_.set_reset(false);
    run(2);
}

bool Host::entered(int state, uint64_t from, uint64_t& cycle) const {
    for (const auto& entry : states_)
        if (entry.first >= from && entry.second == state) {
            cycle = entry.first;
            return true;
        }
    return false;
}

Training Host::train(const Sequence& sequence) {
    Training t;
    Link& link = loop_.link();
    if (sequence.ctle_start != 8) write(address::ctle_start, static_cast<uint16_t>(sequence.ctle_start));
    if (sequence.level_start != 16) write(address::level_start, static_cast<uint16_t>(sequence.level_start));

    // the short passes part of a live signal, so the far end is quiet while the slicers are trimmed
    link.set_sending(false);
    t.start_cycle = loop_.cycles();
    write(address::command, command_start);
    run_until({state_wait, state_fail}, sequence.calibrate_limit);
    t.calibrated = entered(state_wait, t.start_cycle, t.wait_cycle);

    if (t.calibrated) {
        run(sequence.far_end_after);
        if (sequence.far_end_sends) link.set_sending(true);
        t.sending_cycle = loop_.cycles();
        run(sequence.present_after);
        t.present_cycle = loop_.cycles();
        write(address::command, command_present);
        run_until({state_track, state_fail}, sequence.train_limit);
        t.reached_adapt = entered(state_adapt, t.present_cycle, t.adapt_cycle);
        t.reached_track = entered(state_track, t.present_cycle, t.track_cycle);
    }

    t.state = read(address::state);
    t.failure = read(address::failure);
    t.calibration = read(address::calibration);
    t.align = read(address::align);
    for (int code = 0; code < 4; ++code) t.align_code[code] = read(address::align_code0 + code);
    return t;
}

PrbsCount Host::count_prbs(uint64_t cycles) {
    write(address::control, control_prbs31 | control_count);
    write(address::command, command_clear);
    run(cycles);
    // the counters move while they are read
    write(address::control, control_prbs31);
    PrbsCount count;
    count.lock = read(address::prbs) & 1;
    for (int k = 2; k >= 0; --k) count.bits = (count.bits << 16) | read(address::bits0 + k);
    for (int k = 1; k >= 0; --k) count.errors = (count.errors << 16) | read(address::errors0 + k);
    write(address::control, control_prbs31 | control_count);
    return count;
}

}
