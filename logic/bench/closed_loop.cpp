#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterisation.hpp"
#include "host.hpp"
#include "link.hpp"
#include "random.hpp"
#include "run.hpp"
#include "verilated_logic.hpp"

using namespace welsor;

namespace {

constexpr uint64_t ui_per_cycle = word_bits;

// training budget of the architecture, and the specification's settling limit from reset
constexpr uint64_t calibration_budget_ui = 250000;
constexpr uint64_t align_budget_ui = 50000;
constexpr uint64_t adaptation_budget_ui = 1500000;
constexpr uint64_t settle_budget_ui = 2000000;

constexpr double residual_limit_v = 0.008;
constexpr int settle_band = 2;
constexpr int optimum_band = 2;
constexpr int sides_band = 2;
constexpr uint64_t reset_cycles = 8;
constexpr uint64_t snapshot_cycles = 8;
constexpr int error_latency_cycles = 4;
constexpr int strobe_words = LoopOptions{}.strobe_words;

// cursors of the synthetic characterisation at the summing node; h4 is zero at ctle 15
constexpr double cursor_h0 = 0.175;
constexpr double cursor_h1 = 0.050;
constexpr double cursor_h2 = 0.020;
constexpr double cursor_h3 = 0.012;
constexpr int optimum_ctle = 15;

std::string number(double value) {
    char text[32];
    value = std::round(value * 1e6) / 1e6;
    if (value == 0.0) value = 0.0;
    if (value == std::floor(value) && std::fabs(value) < 1e15) std::snprintf(text, sizeof text, "%.0f", value);
    else std::snprintf(text, sizeof text, "%.2f", value);
    return text;
}

class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    void check(const std::string& what, double value, bool pass, const std::string& limit) {
        checks_.push_back(what + " " + number(value) + " (" + limit + ") " + (pass ? "ok" : "MISS"));
        missed_ += !pass;
    }
    void at_most(const std::string& what, double value, double limit) {
        check(what, value, value <= limit, "at most " + number(limit));
    }
    void equal(const std::string& what, double value, double expected) {
        check(what, value, value == expected, number(expected));
    }
    void near(const std::string& what, double value, double expected, double band) {
        check(what, value, std::fabs(value - expected) <= band, number(expected) + " +- " + number(band));
    }

    int missed() const { return missed_; }
    std::string line() const {
        std::string text = "case " + name_ + ": " + std::to_string(missed_) + " of " + std::to_string(checks_.size()) +
                           " checks missed";
        for (const auto& check : checks_) text += "; " + check;
        return text;
    }

private:
    std::string name_;
    std::vector<std::string> checks_;
    int missed_ = 0;
};

LinkOptions link_options(uint64_t seed, int error_base) {
    LinkOptions options;
    options.seed = seed;
    options.pattern = Pattern::prbs31;
    options.error_base = error_base;
    return options;
}

uint64_t simulated_ui = 0;

// codes that the dacs get, and the data levels from their registers
const std::vector<std::string> snapshot_names = {"ctle",    "h2",      "h3",      "thr_e1",  "thr_e0",    "thr_o1",    "thr_o0",
                                                 "trim_e1", "trim_e0", "trim_o1", "trim_o0", "trim_er", "level_one", "level_zero"};

class Session {
public:
    Session(const Characterisation& c, uint64_t seed, int error_base = 0)
        : link(c, link_options(seed, error_base)), logic(static_cast<uint32_t>(LOGIC_SEED * 1000 + seed)), loop(link, logic),
          host(loop) {
        host.watch = [this] { snapshot(); };
    }
    ~Session() { simulated_ui += link.ui(); }

    Link link;
    VerilatedLogic logic;
    Loop loop;
    Host host;
    uint64_t release_cycle = 0;

    void reset() {
        host.reset(reset_cycles);
        release_cycle = loop.cycles() - 2;
    }

    // the first snapshot after which every code stays within the band to the end, in UI from the release of reset
    uint64_t settle_ui() const {
        size_t row = settled_row(rows_, settle_band);
        uint64_t cycle = row < cycles_.size() ? cycles_[row] : 0;
        return cycle > release_cycle ? (cycle - release_cycle) * ui_per_cycle : 0;
    }

    // the code that left the band last, and the span of every code from a cycle on
    std::string last_to_settle() const {
        size_t row = settled_row(rows_, settle_band);
        if (row == 0) return "none";
        std::vector<std::vector<int>> columns(rows_.begin() + row - 1, rows_.end());
        for (size_t i = 0; i < snapshot_names.size(); ++i) {
            int low = columns[0][i], high = low;
            for (const auto& codes : columns) {
                low = std::min(low, codes[i]);
                high = std::max(high, codes[i]);
            }
            if (high - low > settle_band) return snapshot_names[i];
        }
        return "none";
    }

    std::string spans_from(uint64_t cycle) const {
        std::string text;
        for (size_t i = 0; i < snapshot_names.size(); ++i) {
            int low = 1 << 20, high = -(1 << 20);
            for (size_t k = 0; k < rows_.size(); ++k)
                if (cycles_[k] >= cycle) {
                    low = std::min(low, rows_[k][i]);
                    high = std::max(high, rows_[k][i]);
                }
            text += (i ? ", " : "") + snapshot_names[i] + " " + std::to_string(low) + " to " + std::to_string(high);
        }
        return text;
    }

private:
    std::vector<std::vector<int>> rows_;
    std::vector<uint64_t> cycles_;

    void snapshot() {
        uint64_t cycle = loop.cycles();
        if (cycle % snapshot_cycles) return;
        const Codes& c = loop.codes();
        rows_.push_back({c.ctle, c.h2, c.h3, c.threshold[e1], c.threshold[e0], c.threshold[o1], c.threshold[o0], c.trim[e1],
                         c.trim[e0], c.trim[o1], c.trim[o0], c.trim[er], host.read_signed(address::level_one),
                         host.read_signed(address::level_zero)});
        cycles_.push_back(cycle);
    }
};

uint64_t ui_between(uint64_t from, uint64_t to) {
    return (to - from) * ui_per_cycle;
}

double residual_v(const Characterisation& c, const Session& session, int slicer) {
    return c.slicers[slicer].offset_v + session.loop.codes().trim[slicer] * c.slicers[slicer].trim_lsb_v;
}

void check_residuals(Case& test, const Characterisation& c, const Session& session, std::initializer_list<int> slicers) {
    for (int s : slicers)
        test.at_most(std::string("residual_") + slicer_names[s] + "_mv", std::fabs(1e3 * residual_v(c, session, s)),
                     1e3 * residual_limit_v);
}

void check_calibration(Case& test, const Characterisation& c, const Session& session, const Training& t) {
    test.equal("calibrated", t.calibrated, 1);
    if (t.calibrated) test.at_most("calibration_ui", ui_between(t.start_cycle, t.wait_cycle), calibration_budget_ui);
    test.equal("range_flags", t.calibration & 0x1f, 0);
    check_residuals(test, c, session, {e1, e0, o1, o0, er});
}

void check_training(Case& test, const Training& t) {
    test.equal("state", t.state, state_track);
    test.equal("failure_code", t.failure, 0);
    test.equal("reached_adapt", t.reached_adapt, 1);
    if (t.reached_adapt) test.at_most("align_ui", ui_between(t.present_cycle, t.adapt_cycle), align_budget_ui);
    test.equal("reached_track", t.reached_track, 1);
    if (t.reached_track) test.at_most("adaptation_ui", ui_between(t.adapt_cycle, t.track_cycle), adaptation_budget_ui);
}

// the sampled bit fires strobe_words after the strobe and reaches the logic ERROR_LATENCY cycles after it; the lag
// counts back from the last bit of that cycle
int expected_lag(int error_base, int position) {
    int bit = error_base + 2 * position;
    int words = strobe_words + bit / word_bits;
    return (error_latency_cycles - words + 1) * word_bits - 1 - bit % word_bits;
}

void check_align(Case& test, const Training& t, int error_base) {
    test.equal("align_found", (t.align >> 7) & 1, 1);
    test.equal("align_position", (t.align >> 8) & 3, 0);
    test.equal("align_lag", t.align & 0x7f, expected_lag(error_base, 0));
    for (int code = 1; code < 4; ++code)
        test.equal("align_lag_position" + std::to_string(code),
                   (t.align_code[code] >> 7) & 1 ? t.align_code[code] & 0x7f : -1, expected_lag(error_base, code));
}

struct Adapted {
    int ctle, h1, h2, h3, level_one, level_zero;
};

Adapted adapted(Host& host) {
    return {host.read_signed(address::ctle), host.read_signed(address::h1),        host.read_signed(address::h2),
            host.read_signed(address::h3),   host.read_signed(address::level_one), host.read_signed(address::level_zero)};
}

// codes that cancel the synthetic cursors, with the level after a one held inside the error threshold's range
void check_optimum(Case& test, const Characterisation& c, const Adapted& a) {
    double step = c.slicers[er].threshold_lsb_v;
    test.near("ctle", a.ctle, optimum_ctle, optimum_band);
    test.near("h1", a.h1, std::lround(cursor_h1 / c.slicers[e1].threshold_lsb_v), optimum_band);
    test.near("h2", a.h2, std::lround(cursor_h2 / c.h2.lsb_v), optimum_band);
    test.near("h3", a.h3, std::lround(cursor_h3 / c.h3.lsb_v), optimum_band);
    test.near("level_one", a.level_one, std::min(31L, std::lround((cursor_h0 + cursor_h1) / step)), optimum_band);
    test.near("level_zero", a.level_zero, std::lround((cursor_h0 - cursor_h1) / step), optimum_band);
}

// PRBS-31 counted by the logic's checker, and the slicers' decisions against the sent bits
void check_prbs(Case& test, Session& session, uint64_t bits) {
    uint64_t cycles = bits / ui_per_cycle;
    session.loop.clear_counts();
    PrbsCount count = session.host.count_prbs(cycles);
    test.equal("prbs_lock", count.lock, 1);
    test.equal("prbs_bits", static_cast<double>(count.bits), static_cast<double>(cycles * ui_per_cycle));
    test.equal("prbs_errors", static_cast<double>(count.errors), 0);
    test.equal("slicer_errors", static_cast<double>(session.loop.slicer_errors()), 0);
}

Characterisation characterisation;

Case normal_training() {
    Case test("normal_training");
    Session session(characterisation, 1);
    session.reset();
    Training t = session.host.train(Sequence{});
    check_calibration(test, characterisation, session, t);
    check_align(test, t, 0);
    check_training(test, t);
    if (t.reached_track)
        test.at_most("track_from_reset_ui", ui_between(session.release_cycle, t.track_cycle),
                     calibration_budget_ui + align_budget_ui + adaptation_budget_ui);
    check_optimum(test, characterisation, adapted(session.host));
    check_prbs(test, session, 10000000);
    test.at_most("settle_ui", session.settle_ui(), settle_budget_ui);
    std::printf("  normal_training: last code to leave a %d LSB band %s; codes from track on: %s\n", settle_band,
                session.last_to_settle().c_str(), session.spans_from(t.track_cycle).c_str());
    return test;
}

Case calibration_out_of_range() {
    Case test("calibration_out_of_range");
    Characterisation c = characterisation;
    // 60 mV on e1 against a trim range of 31 x 1.5 mV
    c.slicers[e1].offset_v = 0.060;
    Session session(c, 2);
    session.reset();
    Training t = session.host.train(Sequence{});
    test.equal("state", t.state, state_fail);
    test.equal("failure_code", t.failure, 3);
    test.equal("failure_port", session.logic.ports.failure, 1);
    test.equal("range_flags", t.calibration & 0x1f, 0x01);
    test.equal("trim_e1", session.loop.codes().trim[e1], -31);
    uint64_t fail_cycle = 0;
    bool failed = session.host.entered(state_fail, t.start_cycle, fail_cycle);
    test.equal("reached_fail", failed, 1);
    if (failed) test.at_most("calibration_ui", ui_between(t.start_cycle, fail_cycle), calibration_budget_ui);
    check_residuals(test, c, session, {e0, o1, o0, er});
    return test;
}

Case far_end_silent() {
    Case test("far_end_silent");
    Session session(characterisation, 3);
    session.reset();
    Sequence sequence;
    sequence.far_end_sends = false;
    Training t = session.host.train(sequence);
    test.equal("calibrated", t.calibrated, 1);
    // align can match on noise alone, because the error slicer and the data slicers see the same noise, so it is
    // the adapt state that waits for a data level
    test.equal("state", t.state, state_fail);
    test.equal("failure_port", session.logic.ports.failure, 1);
    test.equal("failure_code", t.failure, 6);
    uint64_t fail_cycle = 0;
    bool failed = session.host.entered(state_fail, t.present_cycle, fail_cycle);
    test.equal("reached_fail", failed, 1);
    if (failed)
        test.at_most("present_to_fail_ui", ui_between(t.present_cycle, fail_cycle),
                     align_budget_ui + adaptation_budget_ui + 2 * ui_per_cycle);
    std::printf("  far_end_silent: align register 0x%03x, level_one %d, level_zero %d at the end\n", t.align,
                session.host.read_signed(address::level_one), session.host.read_signed(address::level_zero));
    return test;
}

Case late_data_present() {
    Case test("late_data_present");
    Session session(characterisation, 4);
    session.reset();
    Sequence sequence;
    sequence.present_after = 31250;
    Training t = session.host.train(sequence);
    // only the host's command leaves the wait state
    uint64_t left = 0;
    bool early = false;
    for (int state : {state_reset, state_calibrate, state_align, state_adapt, state_track, state_fail})
        if (session.host.entered(state, t.wait_cycle + 1, left) && left <= t.present_cycle) early = true;
    test.equal("left_wait_early", early, 0);
    test.equal("present_after_ui", ui_between(t.sending_cycle, t.present_cycle), 1000000);
    check_training(test, t);
    check_prbs(test, session, 1000000);
    return test;
}

Case injected_errors() {
    Case test("injected_errors");
    Session session(characterisation, 5);
    session.reset();
    Training t = session.host.train(Sequence{});
    check_training(test, t);

    // a lone error counts three (the bit and the two taps that read it), a pair one tap apart four, an adjacent pair six
    struct Group {
        const char* name;
        std::vector<int> offsets;
        int weight;
    };
    Random random(77);
    for (const Group& group : {Group{"isolated", {0}, 3}, Group{"tap_apart", {0, 28}, 4}, Group{"adjacent", {0, 1}, 6}}) {
        const uint64_t cycles = 6250, spacing = 1000, groups = 100;
        uint64_t first = (session.loop.cycles() + 4) * ui_per_cycle + 2000;
        for (uint64_t g = 0; g < groups; ++g) {
            uint64_t at = first + g * spacing + random.next() % 500;
            for (int offset : group.offsets) session.loop.flip(at + offset);
        }
        uint64_t flipped = session.loop.flipped();
        session.loop.clear_counts();
        PrbsCount count = session.host.count_prbs(cycles);
        std::string name = group.name;
        test.equal(name + "_flipped", static_cast<double>(session.loop.flipped() - flipped),
                   static_cast<double>(groups * group.offsets.size()));
        test.equal(name + "_errors", static_cast<double>(count.errors), static_cast<double>(groups * group.weight));
        test.equal(name + "_lock", count.lock, 1);
        test.equal(name + "_slicer_errors", static_cast<double>(session.loop.slicer_errors()), 0);
    }
    return test;
}

Case lms_from_both_sides() {
    Case test("lms_from_both_sides");
    // the ctle's optimum is its top code, so it starts below it and at it; h2 and h3 always start at zero
    Sequence low, high;
    low.ctle_start = 4;
    low.level_start = 0;
    high.ctle_start = 15;
    high.level_start = 31;
    Adapted result[2];
    const Sequence* sequences[2] = {&low, &high};
    for (int side = 0; side < 2; ++side) {
        Session session(characterisation, 6);
        session.reset();
        Training t = session.host.train(*sequences[side]);
        std::string prefix = side ? "high_" : "low_";
        test.equal(prefix + "state", t.state, state_track);
        if (t.reached_track) test.at_most(prefix + "adaptation_ui", ui_between(t.adapt_cycle, t.track_cycle), adaptation_budget_ui);
        session.host.run(20000);
        result[side] = adapted(session.host);
    }
    test.near("ctle_high_minus_low", result[1].ctle - result[0].ctle, 0, sides_band);
    test.near("h1_high_minus_low", result[1].h1 - result[0].h1, 0, sides_band);
    test.near("h2_high_minus_low", result[1].h2 - result[0].h2, 0, sides_band);
    test.near("h3_high_minus_low", result[1].h3 - result[0].h3, 0, sides_band);
    test.near("level_one_high_minus_low", result[1].level_one - result[0].level_one, 0, sides_band);
    test.near("level_zero_high_minus_low", result[1].level_zero - result[0].level_zero, 0, sides_band);
    return test;
}

Case reset_during_training() {
    Case test("reset_during_training");
    Session session(characterisation, 7);
    session.reset();
    Host& host = session.host;
    Sequence sequence;
    sequence.train_limit = 3125;
    host.train(sequence);
    test.equal("adapting_before_reset", host.read(address::state), state_adapt);

    session.reset();
    test.equal("state_after_reset", host.read(address::state), state_reset);
    test.equal("failure_after_reset", host.read(address::failure), 0);
    test.equal("ctle_after_reset", host.read_signed(address::ctle), 8);
    test.equal("trim_e1_after_reset", host.read_signed(address::trim_e1), 0);

    Training t = host.train(Sequence{});
    check_calibration(test, characterisation, session, t);
    check_training(test, t);
    check_prbs(test, session, 1000000);
    return test;
}

Case error_sample_moved() {
    Case test("error_sample_moved");
    // the error slicer two UI later in the word than in the other cases
    Session session(characterisation, 8, 2);
    session.reset();
    Training t = session.host.train(Sequence{});
    check_align(test, t, 2);
    check_training(test, t);
    check_prbs(test, session, 1000000);
    return test;
}

Case far_end_during_calibration() {
    Case test("far_end_during_calibration");
    Session session(characterisation, 9);
    session.reset();
    // a host that starts calibration with the far end sending
    Host& host = session.host;
    uint64_t start = session.loop.cycles();
    host.write(address::command, command_start);
    host.run_until({state_wait, state_fail}, Sequence{}.calibrate_limit);
    int state = host.read(address::state);
    uint64_t end = 0;
    bool ended = host.entered(state_wait, start, end) || host.entered(state_fail, start, end);
    test.equal("ended", ended, 1);
    if (ended) test.at_most("calibration_ui", ui_between(start, end), calibration_budget_ui);
    double worst = 0.0;
    for (int s = 0; s < slicer_count; ++s) worst = std::max(worst, std::fabs(residual_v(characterisation, session, s)));
    test.check("worst_residual_mv", 1e3 * worst, state == state_fail || worst <= residual_limit_v,
               "at most " + number(1e3 * residual_limit_v) + " unless the failure flag is set");
    return test;
}

// h1 threshold lsbs per error threshold lsb of level difference, as the logic was built
bool lsb_ratio_matches(const Characterisation& c, std::string& message) {
    double built = static_cast<double>(H1_NUMERATOR) / H1_DENOMINATOR;
    for (int s : {e1, e0, o1, o0}) {
        double wanted = c.slicers[er].threshold_lsb_v / (2.0 * c.slicers[s].threshold_lsb_v);
        if (std::fabs(wanted - built) > 1e-6 * wanted) {
            message = "the logic is built with H1_NUMERATOR / H1_DENOMINATOR = " + number(built) + ", but the threshold lsbs of " +
                      slicer_names[s] + " and er ask for " + number(wanted);
            return false;
        }
    }
    return true;
}

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: closed_loop CHARACTERISATION\n");
        return 2;
    }
    try {
        characterisation = load_characterisation(argv[1]);
        std::string message;
        if (!lsb_ratio_matches(characterisation, message)) throw std::runtime_error(message);

        std::printf("closed-loop bench of welsor_logic (Verilator) around the link model\n");
        std::printf("characterisation %s, corner %s, written by: %s\n", argv[1], characterisation.corner.c_str(),
                    characterisation.generator.c_str());
        std::printf("no characterisation from transistor benches exists yet, so every case runs on this file\n");
        std::printf("logic built with H1_NUMERATOR %d, H1_DENOMINATOR %d, ERROR_LATENCY %d; the error slicer fires %d word "
                    "after the strobe\n",
                    H1_NUMERATOR, H1_DENOMINATOR, error_latency_cycles, strobe_words);
        std::fflush(stdout);

        const std::vector<std::function<Case()>> cases = {
            normal_training,   calibration_out_of_range, far_end_silent,     late_data_present,         injected_errors,
            lms_from_both_sides, reset_during_training,  error_sample_moved, far_end_during_calibration};
        int failures = 0, count = 0;
        std::clock_t start = std::clock();
        for (const auto& run : cases) {
            std::clock_t begin = std::clock();
            Case test = run();
            std::printf("%s; cpu_seconds %.1f\n", test.line().c_str(), static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC);
            std::fflush(stdout);
            failures += test.missed();
            ++count;
        }
        std::printf("cases = %d\n", count);
        std::printf("failures = %d\n", failures);
        std::printf("cpu_seconds = %.1f\n", static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
        std::printf("ui_simulated = %llu\n", static_cast<unsigned long long>(simulated_ui));
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "closed_loop: %s\n", error.what());
        return 1;
    }
}
