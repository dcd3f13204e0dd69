#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "characterisation.hpp"
#include "host.hpp"
#include "link.hpp"
#include "prbs.hpp"
#include "run.hpp"
#include "verilated_logic.hpp"

using namespace welsor;

namespace {

constexpr uint64_t reset_cycles = 8;
constexpr uint64_t snapshot_cycles = 8;
constexpr int settle_band = 2;
constexpr uint64_t checked_bits = 10000000;
constexpr uint64_t eye_bits = 16384;
constexpr double offset_share = 0.9;
constexpr int trim_full_code = 31;
// the lane trains until every code has stayed within the band this long, and fails at the limit
constexpr uint64_t lane_hold_ui = 2000000;
constexpr uint64_t lane_limit_ui = 20000000;
constexpr uint64_t held_bits = 64;

void figure(const char* name, double value, const char* format, const std::string& note) {
    std::printf("%s = ", name);
    std::printf(format, value);
    std::printf(" (%s)\n", note.c_str());
}

const char* state_names[] = {"reset", "calibrate", "wait", "align", "adapt", "track", "fail"};

uint64_t count_argument(const char* text, const char* name) {
    char* stop = nullptr;
    unsigned long long value = std::strtoull(text, &stop, 10);
    if (stop == text || *stop || text[0] == '-') throw std::invalid_argument(std::string(name) + " must be a whole number, not \"" + text + "\"");
    return value;
}

// the lane bench's transmitter: PRBS-7 from an all-ones register, then its last level held
std::vector<int8_t> lane_pattern(uint64_t sent) {
    Prbs prbs(7);
    std::vector<int8_t> symbols;
    for (uint64_t n = 0; n < sent; ++n) symbols.push_back(prbs.next() ? 1 : -1);
    symbols.insert(symbols.end(), held_bits, symbols.back());
    return symbols;
}

void print_codes(const Codes& codes) {
    std::printf("code_ctle = %d\ncode_h2 = %d\ncode_h3 = %d\ncode_position = %d\n", codes.ctle, codes.h2, codes.h3, codes.position);
    for (int s = 0; s < slicer_count; ++s) std::printf("code_thr_%s = %d\n", slicer_names[s], codes.threshold[s]);
    for (int s = 0; s < slicer_count; ++s) std::printf("code_trim_%s = %d\n", slicer_names[s], codes.trim[s]);
}

}

int main(int argc, char** argv) {
    bool lane = argc == 6 && std::string(argv[3]) == "--lane";
    if (argc != 3 && !lane) {
        std::fprintf(stderr, "usage: model_bench CHARACTERISATION SEED [--lane SENT FIRST]\n");
        return 2;
    }
    try {
        Characterisation c = load_characterisation(argv[1]);
        uint64_t seed = count_argument(argv[2], "SEED");
        uint64_t lane_sent = lane ? count_argument(argv[4], "SENT") : 0;
        uint64_t lane_first = lane ? count_argument(argv[5], "FIRST") : 0;
        if (lane && !(lane_first > 0 && lane_first + 8 < lane_sent))
            throw std::invalid_argument("FIRST must lie between 1 and SENT less 8");

        // offsets at 90 % of each trim range, alternating in sign, to stress calibration; the lane keeps the
        // characterised ones, because its transistor slicers have exactly those
        if (!lane)
            for (int s = 0; s < slicer_count; ++s)
                c.slicers[s].offset_v = (s % 2 ? -1.0 : 1.0) * offset_share * trim_full_code * c.slicers[s].trim_lsb_v;

        LinkOptions options;
        options.seed = seed;
        options.pattern = Pattern::prbs31;
        Link link(c, options);
        VerilatedLogic logic(static_cast<uint32_t>(seed));
        Loop loop(link, logic);
        Host host(loop);

        SettleWatch settling(settle_band);
        std::vector<uint64_t> row_cycles;
        host.watch = [&] {
            if (loop.cycles() % snapshot_cycles) return;
            settling.add(settling_columns(loop.codes(), host.read_signed(address::level_one), host.read_signed(address::level_zero)));
            row_cycles.push_back(loop.cycles());
        };
        auto settled_cycle = [&] { return settling.settled() < row_cycles.size() ? row_cycles[settling.settled()] : loop.cycles(); };

        std::clock_t start = std::clock();
        host.reset(reset_cycles);
        uint64_t release = loop.cycles() - 2;
        Training t = host.train(Sequence{});

        if (lane) {
            uint64_t limit = release + lane_limit_ui / word_bits;
            auto held = [&] { return !row_cycles.empty() && row_cycles.back() - settled_cycle() >= lane_hold_ui / word_bits; };
            while (t.reached_track && !held() && loop.cycles() < limit) host.run(1);
            bool settled = t.reached_track && held();
            double cpu = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
            uint64_t trained_ui = (loop.cycles() - release) * word_bits;
            uint64_t settle_ui = settled ? (settled_cycle() > release ? settled_cycle() - release : 0) * word_bits : trained_ui;
            ConditionedEye eye = pattern_eye(link, loop.codes(), lane_pattern(lane_sent), lane_first, lane_sent - lane_first);

            std::printf("link model (C++) with the Verilated logic for the lane, corner %s, characterisation %s, seed %llu\n",
                        c.corner.c_str(), argv[1], static_cast<unsigned long long>(seed));
            std::printf("training: state %s, failure code %d, trained for %llu UI\n", state_names[std::min(t.state, 6)], t.failure,
                        static_cast<unsigned long long>(trained_ui));
            figure("reached_track", t.reached_track, "%.0f", "model");
            figure("failure", logic.ports.failure & 1, "%.0f", "model, the logic's failure port");
            figure("settle_ui", settle_ui, "%.0f", "model, from the release of reset until every code and both data levels stay within 2 LSB");
            figure("trained_ui", trained_ui, "%.0f", "model, from the release of reset until the codes had stayed within 2 LSB for " +
                                                         std::to_string(lane_hold_ui) + " UI");
            print_codes(loop.codes());
            figure("eye_height_mv", 1e3 * eye.worse.height_v, "%.2f", "model, h1-conditioned at the summing node over the lane's bits, noiseless");
            figure("eye_width_ui", eye.worse.width_ui, "%.3f", "model");
            figure("eye_after_one_mv", 1e3 * eye.after_one.height_v, "%.2f", "model");
            figure("eye_after_zero_mv", 1e3 * eye.after_zero.height_v, "%.2f", "model");
            figure("model_cpu_seconds", cpu, "%.2f", "model, training");
            if (t.reached_track && !settled) {
                std::fprintf(stderr, "model_bench: error: the codes did not stay within %d LSB for %llu UI in %llu UI of training\n",
                             settle_band, static_cast<unsigned long long>(lane_hold_ui), static_cast<unsigned long long>(lane_limit_ui));
                return 1;
            }
            return t.reached_track && !(logic.ports.failure & 1) ? 0 : 1;
        }

        uint64_t cycles = (checked_bits + word_bits - 1) / word_bits;
        cycles += cycles % 2;
        PrbsCount count = host.count_prbs(cycles);
        double cpu = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;

        uint64_t settled = settled_cycle();
        uint64_t settle_ui = (settled > release ? settled - release : 0) * word_bits;
        if (!t.reached_track) settle_ui = (loop.cycles() - release) * word_bits;

        const Codes& codes = loop.codes();
        Statistics s = statistics(link, codes);
        uint64_t margin = static_cast<uint64_t>(std::ceil(c.pulse[0].size() * c.pulse_step_s / c.ui_s)) + 3;
        ConditionedEye eye = model_eye(link, codes, link.ui() - margin - eye_bits, eye_bits);

        bool floored = !(s.ber > 1e-300);
        double ber_log10 = std::log10(floored ? 1e-300 : s.ber);
        char assumed[160];
        std::snprintf(assumed, sizeof assumed, "model estimate at the final codes, assuming %.2f mV rms input-referred noise and %.2f ps rms random jitter%s",
                      1e3 * s.noise_v_rms, 1e12 * s.jitter_s_rms, floored ? ", floored at 1e-300" : "");

        std::printf("link model (C++) with the Verilated logic, corner %s, characterisation %s, seed %llu\n", c.corner.c_str(), argv[1],
                    static_cast<unsigned long long>(seed));
        std::printf("training: state %s, failure code %d, calibration flags 0x%x, align 0x%x, calibrated at %llu UI, track at %llu UI\n",
                    state_names[std::min(t.state, 6)], t.failure, t.calibration, t.align,
                    static_cast<unsigned long long>((t.wait_cycle - release) * word_bits),
                    static_cast<unsigned long long>(t.reached_track ? (t.track_cycle - release) * word_bits : 0));
        std::printf("final codes: ctle %d, h2 %d, h3 %d, thr %d %d %d %d %d, trim %d %d %d %d %d\n", codes.ctle, codes.h2, codes.h3,
                    codes.threshold[e1], codes.threshold[e0], codes.threshold[o1], codes.threshold[o0], codes.threshold[er],
                    codes.trim[e1], codes.trim[e0], codes.trim[o1], codes.trim[o0], codes.trim[er]);
        figure("settle_ui", settle_ui, "%.0f", "model, from the release of reset until every code and both data levels stay within 2 LSB");
        figure("reached_track", t.reached_track, "%.0f", "model");
        figure("failure", logic.ports.failure & 1, "%.0f", "model, the logic's failure port");
        figure("prbs_lock", count.lock, "%.0f", "model, the logic's PRBS-31 checker");
        figure("bit_errors", static_cast<double>(count.errors), "%.0f", "model, PRBS-31 errors counted by the logic's checker after training");
        figure("bits_checked", static_cast<double>(count.bits), "%.0f", "model, PRBS-31 bits counted by the logic's checker");
        figure("ber_log10", ber_log10, "%.2f", assumed);
        figure("noise_mv_rms", 1e3 * s.noise_v_rms, "%.3f", "model, input-referred noise from .noise at the corner");
        figure("jitter_ps_rms", 1e12 * s.jitter_s_rms, "%.3f", "model, random jitter assumed");
        figure("jitter_noise_mv_rms", 1e3 * s.jitter_noise_v_rms, "%.3f", "model");
        figure("residual_isi_mv_rms", 1e3 * s.residual_isi_v_rms, "%.3f", "model");
        figure("mean_distance_mv", 1e3 * s.mean_distance_v, "%.3f", "model");
        figure("snr_db", std::isfinite(s.snr_db) ? s.snr_db : 300.0, "%.2f", "model, same noise and jitter as ber_log10");
        figure("eye_height_mv", 1e3 * eye.worse.height_v, "%.2f", "model, h1-conditioned at the summing node, noiseless");
        figure("eye_width_ui", eye.worse.width_ui, "%.3f", "model");
        figure("ui_simulated", static_cast<double>(link.ui()), "%.0f", "model");
        figure("model_cpu_seconds", cpu, "%.2f", "model, training and the checked bits");
        figure("ui_per_cpu_second", cpu > 0 ? link.ui() / cpu : 0.0, "%.0f", "model");
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_bench: error: %s\n", error.what());
        return 1;
    }
}
