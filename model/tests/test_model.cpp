#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include "analysis.hpp"
#include "characterisation.hpp"
#include "codes.hpp"
#include "host.hpp"
#include "link.hpp"
#include "logic.hpp"
#include "prbs.hpp"
#include "run.hpp"

using namespace welsor;

namespace {

std::string root;
std::string scratch;

struct Failure {
    std::string message;
};

#define CHECK(condition)                                                                              \
    do {                                                                                              \
        if (!(condition)) throw Failure{std::string(__FILE__ ":") + std::to_string(__LINE__) + ": " #condition}; \
    } while (0)

#define CHECK_NEAR(value, expected, tolerance)                                                        \
    do {                                                                                              \
        double v_ = (value), e_ = (expected);                                                         \
        if (!(std::fabs(v_ - e_) <= (tolerance)))                                                     \
            throw Failure{std::string(#value " = ") + std::to_string(v_) + ", expected " + std::to_string(e_)}; \
    } while (0)

template <typename Error>
std::string thrown(const std::function<void()>& body) {
    try {
        body();
    } catch (const Error& error) {
        return error.what();
    }
    throw Failure{"nothing was thrown"};
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

double q_function(double x) {
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

std::string read(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Failure{"cannot read " + path};
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file) throw Failure{"cannot write " + path};
}

struct Command {
    int status;
    std::string output;
};

Command shell(const std::string& command) {
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw Failure{"cannot run " + command};
    std::string output;
    char buffer[4096];
    size_t got;
    while ((got = fread(buffer, 1, sizeof buffer, pipe)) > 0) output.append(buffer, got);
    int status = pclose(pipe);
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

std::map<std::string, double> figures(const std::string& output) {
    std::map<std::string, double> out;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        size_t equals = line.find(" = ");
        if (equals == std::string::npos || line.find(' ') < equals) continue;
        out[line.substr(0, equals)] = std::strtod(line.c_str() + equals + 3, nullptr);
    }
    return out;
}

// one UI is 100 samples of 1 ps; every slicer samples at 500 ps
constexpr int centre_sample = 500;

Characterisation bench(double noise = 0.0, double jitter = 0.0) {
    Characterisation c;
    c.generator = "test";
    c.corner = "tt";
    c.ui_s = 1e-10;
    c.vdd = 1.2;
    c.vcc = 2.5;
    c.pulse_step_s = 1e-12;
    c.pulse_start_s = 0.0;
    for (auto& pulse : c.pulse) pulse.assign(1001, 0.0);
    c.summer_transfer = {{-1.0, -1.0}, {1.0, 1.0}};
    c.h2 = {0.004, 1.5e-10, 0.0};
    c.h3 = {0.004, 2.5e-10, 0.0};
    for (auto& slicer : c.slicers) slicer = {0.0, 0.001, 0.005, centre_sample * 1e-12, 0.0};
    c.short_attenuation_db = 20.0;
    c.noise_v_rms = noise;
    c.jitter_s_rms = jitter;
    return c;
}

void cursor(Characterisation& c, int k, double h) {
    for (auto& pulse : c.pulse) pulse[centre_sample + 100 * k] = 2.0 * h;
}

std::vector<TraceEntry> simulate(const Characterisation& c, const Codes& codes, int words, LinkOptions options = {}) {
    options.record = true;
    Link link(c, options);
    for (int w = 0; w < words; ++w) link.word(codes, false);
    std::vector<TraceEntry> trace = link.trace();
    return std::vector<TraceEntry>(trace.begin() + 64, trace.end());
}

RunResult quick_run(const Characterisation& c, const Codes& codes, uint64_t check_bits, uint64_t seed = 1) {
    LinkOptions link_options;
    link_options.seed = seed;
    Link link(c, link_options);
    FixedCodeLogic logic(codes);
    RunOptions options;
    options.train_ui = 3200;
    options.check_bits = check_bits;
    options.eye_bits = 4096;
    return run(link, logic, options);
}

// lines of welsor/codes.py, as printed by python from the project's root
std::map<int, uint32_t> python_lines() {
    Command result = shell("cd '" + root + "' && python3 -c 'from welsor.codes import dac_lines\n"
                           "for v in range(-31, 32): print(v, sum(int(x) << i for i, x in enumerate(dac_lines(v))))' 2>&1");
    if (result.status != 0) throw Failure{"python3 with welsor.codes failed: " + result.output};
    std::map<int, uint32_t> out;
    std::istringstream lines(result.output);
    int value;
    unsigned long word;
    while (lines >> value >> word) out[value] = static_cast<uint32_t>(word);
    if (out.size() != 63) throw Failure{"expected 63 codes from welsor.codes, read " + std::to_string(out.size())};
    return out;
}

std::vector<std::pair<std::string, std::function<void()>>> tests = {
    {"segmented lines of known codes", [] {
         const std::vector<std::pair<int, uint32_t>> known = {{0, 0x0}, {1, 0x2}, {5, 0xe}, {-6, 0x1d}, {31, 0x1fffe},
                                                              {-31, 0x1ffff}, {16, 0x3fc}, {-17, 0x3ff}};
         for (const auto& entry : known) {
             CHECK(dac_lines(entry.first) == entry.second);
             CHECK(dac_value(entry.second) == entry.first);
         }
     }},
    {"segmented lines match welsor/codes.py both ways", [] {
         for (const auto& entry : python_lines()) {
             CHECK(dac_lines(entry.first) == entry.second);
             CHECK(dac_value(entry.second) == entry.first);
         }
     }},
    {"broken thermometers and codes out of range are rejected", [] {
         for (uint32_t lines : {0x8u, 0x14u, 0x3f4u, 1u << 17, 0x1fffeu | (1u << 20)})
             thrown<CodeError>([&] { dac_value(lines); });
         thrown<CodeError>([] { dac_lines(32); });
         thrown<CodeError>([] { dac_lines(-32); });
         LogicPorts ports;
         ports.thr_o0_lines = 0x14;
         CHECK(contains(thrown<CodeError>([&] { decode_ports(ports); }), "thr_o0_lines"));
     }},
    {"PRBS-7 matches its recurrence and welsor/prbs.py", [] {
         Prbs prbs(7);
         std::vector<int> reference(7, 1);
         std::string first;
         for (int n = 0; n < 254; ++n) {
             int expected = reference[reference.size() - 7] ^ reference[reference.size() - 6];
             reference.push_back(expected);
             int bit = prbs.next();
             CHECK(bit == expected);
             if (n < 40) first += bit ? '1' : '0';
         }
         CHECK(first == "0000001000001100001010001111001000101100");
         Prbs again(7);
         int period = 0;
         do {
             again.next();
             ++period;
         } while (again.state() != 0x7f && period < 1000);
         CHECK(period == 127);
     }},
    {"PRBS-31 matches its recurrence and welsor/prbs.py", [] {
         Prbs prbs(31);
         std::vector<int> reference(31, 1);
         std::string first;
         for (int n = 0; n < 4000; ++n) {
             int expected = reference[reference.size() - 31] ^ reference[reference.size() - 28];
             reference.push_back(expected);
             int bit = prbs.next();
             CHECK(bit == expected);
             if (n < 64) first += bit ? '1' : '0';
         }
         CHECK(first == "0000000000000000000000000000111000000000000000000000000011111100");
     }},
    {"PRBS-31 period is 2^31 - 1", [] {
         Prbs prbs(31);
         uint32_t seed = prbs.state();
         uint64_t steps = 0;
         do {
             prbs.next();
             ++steps;
         } while (prbs.state() != seed && steps <= (1ull << 31));
         CHECK(steps == (1ull << 31) - 1);
     }},
    {"ideal pulse gives no errors and the SNR of its noise", [] {
         Characterisation c = bench(0.010, 1e-12);
         cursor(c, 0, 0.175);
         RunResult result = quick_run(c, Codes{}, 200000);
         CHECK(result.bits_checked == 200000);
         CHECK(result.bit_errors == 0);
         CHECK_NEAR(result.statistics.snr_db, 20.0 * std::log10(17.5), 0.01);
         CHECK_NEAR(result.statistics.residual_isi_v_rms, 0.0, 1e-6);
         CHECK_NEAR(result.statistics.jitter_noise_v_rms, 0.0, 1e-9);
         CHECK_NEAR(std::log10(result.statistics.ber), std::log10(q_function(17.5)), 0.02);
     }},
    {"SNR of h0 175, h-1 20, h4 10 mV without noise is 17.9 dB", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         cursor(c, -1, 0.020);
         cursor(c, 4, 0.010);
         Link link(c, {});
         Statistics s = statistics(link, Codes{});
         CHECK_NEAR(s.snr_db, 20.0 * std::log10(175.0 / std::sqrt(20.0 * 20.0 + 10.0 * 10.0)), 0.02);
         CHECK_NEAR(s.residual_isi_v_rms, std::sqrt(0.02 * 0.02 + 0.01 * 0.01), 5e-5);
         CHECK_NEAR(s.mean_distance_v, 0.175, 1e-6);
     }},
    {"BER estimate against Q with and without an offset", [] {
         Characterisation c = bench(0.010);
         cursor(c, 0, 0.050);
         Link centred(c, {});
         CHECK_NEAR(std::log10(statistics(centred, Codes{}).ber), std::log10(q_function(5.0)), 0.01);
         for (double offset : {0.010, -0.010}) {
             for (int s : {e1, e0, o1, o0}) c.slicers[s].offset_v = offset;
             Link moved(c, {});
             double expected = 0.5 * (q_function(4.0) + q_function(6.0));
             CHECK_NEAR(std::log10(statistics(moved, Codes{}).ber), std::log10(expected), 0.01);
         }
     }},
    {"inside the sensitivity band decisions are random", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.005);
         for (auto& slicer : c.slicers) slicer.sensitivity_v = 0.010;
         RunResult result = quick_run(c, Codes{}, 200000);
         CHECK_NEAR(static_cast<double>(result.bit_errors) / result.bits_checked, 0.5, 0.01);
         CHECK_NEAR(result.statistics.ber, 0.5, 1e-9);
     }},
    {"BER estimate agrees with the counted errors", [] {
         // h1 thresholds of the wrong sign and h2, h3 on the wrong side leave a rate near 1e-2
         Characterisation c = load_characterisation(root + "/tests/cases/model_synthetic.json");
         Codes codes;
         codes.ctle = 15;
         codes.h2 = -1;
         codes.h3 = -1;
         codes.threshold = {-9, 9, -9, 9, 0};
         codes.trim = {-18, -18, -18, -18, 0};
         RunResult result = quick_run(c, codes, 400000, 5);
         double counted = static_cast<double>(result.bit_errors) / result.bits_checked;
         CHECK(result.bit_errors > 1000);
         CHECK_NEAR(std::log10(counted), std::log10(result.statistics.ber), 0.03);
         CHECK_NEAR(result.eye.worse.height_v, 0.350 - 2 * (0.020 + 0.004) - 2 * (0.012 + 0.004), 1e-9);
     }},
    {"offset beyond the eye gives errors of one sign", [] {
         Characterisation c = bench(0.002);
         cursor(c, 0, 0.175);
         c.slicers[e1].offset_v = 0.100;
         CHECK(quick_run(c, Codes{}, 200000).bit_errors == 0);

         // e1 decides zero whenever it is selected, so a sent one after a one is lost on even bits: 1 bit in 8
         c.slicers[e1].offset_v = 0.300;
         RunResult result = quick_run(c, Codes{}, 200000);
         CHECK_NEAR(static_cast<double>(result.bit_errors) / result.bits_checked, 0.125, 0.005);
         CHECK(result.statistics.ber > 0.1);
         for (const auto& entry : simulate(c, Codes{}, 2000))
             if (entry.decided != (entry.sent > 0)) CHECK(entry.sent > 0 && entry.slicer == e1);
     }},
    {"h2 with the wrong sign raises the residual ISI", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         cursor(c, 2, 0.020);
         Codes codes;
         std::map<int, double> expected = {{5, 0.0}, {0, 0.020}, {-5, 0.040}};
         for (const auto& entry : expected) {
             codes.h2 = entry.first;
             Link link(c, {});
             CHECK_NEAR(statistics(link, codes).residual_isi_v_rms, entry.second, 2e-5);
         }
     }},
    {"the unrolled select picks e1 after a one", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         for (bool swapped : {false, true}) {
             c.slicers[e1].offset_v = swapped ? 1.0 : -1.0;
             c.slicers[e0].offset_v = swapped ? -1.0 : 1.0;
             auto trace = simulate(c, Codes{}, 200);
             for (size_t n = 1; n < trace.size(); ++n) {
                 bool even = n % 2 == 0;
                 if (even) {
                     CHECK(trace[n].slicer == (trace[n - 1].decided ? e1 : e0));
                     CHECK(trace[n].decided == (swapped ? !trace[n - 1].decided : trace[n - 1].decided));
                 } else {
                     CHECK(trace[n].slicer == (trace[n - 1].decided ? o1 : o0));
                     CHECK(trace[n].decided == (trace[n].sent > 0));
                 }
             }
         }
     }},
    {"thresholds at plus and minus h1 open an eye that h0 alone cannot", [] {
         Characterisation c = bench(0.010);
         cursor(c, 0, 0.100);
         cursor(c, 1, 0.120);
         Codes codes;
         codes.threshold = {24, -24, 24, -24, 0};
         RunResult result = quick_run(c, codes, 100000);
         CHECK(result.bit_errors == 0);
         CHECK_NEAR(std::log10(result.statistics.ber), std::log10(q_function(10.0)), 0.02);
         codes.threshold = {-24, 24, -24, 24, 0};
         CHECK(quick_run(c, codes, 100000).bit_errors > 10000);
     }},
    {"tap delay and settling pick the decision and its share", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         Codes codes;
         codes.h2 = 5;
         struct Case {
             double delay, settle;
             std::vector<double> share;  // of decisions n-1, n-2, n-3
         };
         for (const Case& test : {Case{1.5e-10, 0.0, {0.0, 1.0, 0.0}}, Case{0.5e-10, 0.0, {1.0, 0.0, 0.0}},
                                  Case{1.5e-10, 1e-10, {0.0, 0.5, 0.5}}}) {
             c.h2.delay_s = test.delay;
             c.h2.settle_s = test.settle;
             auto trace = simulate(c, codes, 100);
             for (size_t n = 3; n < trace.size(); ++n) {
                 double expected = 0.175 * trace[n].sent;
                 for (int j = 1; j <= 3; ++j) expected -= 0.020 * test.share[j - 1] * trace[n - j].sent;
                 CHECK_NEAR(trace[n].clean_v, expected, 1e-9);
             }
         }
     }},
    {"the short attenuates what the far end sends", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         Codes codes;
         codes.short_input = true;
         for (const auto& entry : simulate(c, codes, 20)) CHECK_NEAR(std::fabs(entry.clean_v), 0.0175, 1e-9);
         LinkOptions idle;
         idle.pattern = Pattern::idle;
         for (const auto& entry : simulate(c, Codes{}, 20, idle)) CHECK(entry.clean_v == 0.0 && entry.sent == 0);
     }},
    {"the summer's transfer compresses the summing node", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         for (double shift : {0.0, 0.05}) {
             c.summer_transfer = {{-0.2, -0.2 + shift}, {-0.05, -0.1 + shift}, {0.05, 0.1 + shift}, {0.2, 0.2 + shift}};
             for (const auto& entry : simulate(c, Codes{}, 20)) CHECK_NEAR(entry.clean_v, 0.125 * entry.sent, 1e-9);
         }
     }},
    {"jitter turns into noise through the slope", [] {
         Characterisation c = bench(0.0, 1e-12);
         double slope = 5e9;
         for (auto& pulse : c.pulse)
             for (int j = -30; j <= 30; ++j) pulse[centre_sample + j] = 2.0 * (0.175 + slope * j * 1e-12);
         Link link(c, {});
         CHECK_NEAR(statistics(link, Codes{}).jitter_noise_v_rms, 0.005, 1e-6);
         auto trace = simulate(c, Codes{}, 3000);
         double power = 0.0;
         for (const auto& entry : trace) power += (entry.volts - entry.clean_v) * (entry.volts - entry.clean_v);
         CHECK_NEAR(std::sqrt(power / trace.size()), 0.005, 0.0001);
     }},
    {"conditioned eye of rectangular cursors, worse eye in both orders", [] {
         for (double h1 : {0.08, -0.08}) {
             Characterisation c = bench();
             c.summer_transfer = {{-1.0, -1.0}, {0.15, 0.15}, {1.0, 0.575}};
             for (auto& pulse : c.pulse)
                 for (int j = -50; j < 50; ++j) {
                     pulse[centre_sample + j] = 0.2;
                     pulse[centre_sample + 100 + j] = 2.0 * h1;
                     pulse[centre_sample + 200 + j] = 0.04;
                 }
             LinkOptions options;
             Link link(c, options);
             for (int w = 0; w < 400; ++w) link.word(Codes{}, false);
             ConditionedEye eye = model_eye(link, Codes{}, 1000, 8000);
             double compressed = 0.155, plain = 0.16;
             CHECK_NEAR(eye.after_one.height_v, h1 > 0 ? compressed : plain, 1e-9);
             CHECK_NEAR(eye.after_zero.height_v, h1 > 0 ? plain : compressed, 1e-9);
             CHECK_NEAR(eye.worse.height_v, compressed, 1e-9);
             CHECK(eye.worse.width_ui > 0.9);
         }
     }},
    {"conditioned eye over a given pattern: the run's own bits, PRBS-7, idle and short patterns", [] {
         Characterisation c = bench();
         c.summer_transfer = {{-1.0, -1.0}, {0.15, 0.15}, {1.0, 0.575}};
         for (auto& pulse : c.pulse)
             for (int j = -50; j < 50; ++j) {
                 pulse[centre_sample + j] = 0.2;
                 pulse[centre_sample + 100 + j] = 0.16;
                 pulse[centre_sample + 200 + j] = 0.04;
             }
         Link link(c, {});
         for (int w = 0; w < 400; ++w) link.word(Codes{}, false);
         ConditionedEye own = model_eye(link, Codes{}, 1000, 8000);
         ConditionedEye given = pattern_eye(link, Codes{}, link.sent(), 1000, 8000);
         CHECK(own.worse.height_v == given.worse.height_v && own.after_zero.height_v == given.after_zero.height_v);

         Prbs prbs(7);
         std::vector<int8_t> lane;
         for (int n = 0; n < 1100; ++n) lane.push_back(prbs.next() ? 1 : -1);
         lane.insert(lane.end(), 64, lane.back());
         ConditionedEye eye = pattern_eye(link, Codes{}, lane, 100, 1000);
         CHECK_NEAR(eye.after_one.height_v, 0.155, 1e-9);
         CHECK_NEAR(eye.after_zero.height_v, 0.16, 1e-9);
         CHECK_NEAR(eye.worse.height_v, 0.155, 1e-9);

         std::vector<int8_t> idle = lane;
         idle[500] = 0;
         thrown<AnalysisError>([&] { pattern_eye(link, Codes{}, idle, 100, 1000); });
         thrown<AnalysisError>([&] { pattern_eye(link, Codes{}, lane, 100, 1100); });
         thrown<AnalysisError>([&] { pattern_eye(link, Codes{}, lane, 0, 1000); });
     }},
    {"conditioned eye agrees with welsor/measure.py", [] {
         // a raised-cosine pulse with a tail, sampled on a grid of UI / 200 so that numpy's interpolation is exact
         const int points = 201, steps = 200, bits = 600;
         Prbs prbs(7);
         std::vector<int> sent(bits);
         for (auto& bit : sent) bit = prbs.next();
         std::vector<double> v((bits + 2) * steps, 0.0);
         for (int n = 0; n < bits; ++n)
             for (int i = 0; i < 5 * steps; ++i) {
                 size_t at = n * steps + i;
                 if (at >= v.size()) break;
                 double x = i / static_cast<double>(steps);
                 double shape = x < 2.0 ? 0.5 * (1.0 - std::cos(M_PI * x)) : 0.3 * std::exp(-(x - 2.0)) - 0.1 * (x - 2.0);
                 v[at] += (sent[n] ? 0.1 : -0.1) * shape;
             }
         std::vector<std::vector<double>> traces;
         std::vector<int> current, previous;
         std::ostringstream samples, bit_text;
         for (double value : v) samples << value << "\n";
         for (int bit : sent) bit_text << bit << "\n";
         write(scratch + "/eye_v.txt", samples.str());
         write(scratch + "/eye_bits.txt", bit_text.str());
         for (int n = 1; n + 2 < bits; ++n) {
             traces.emplace_back(v.begin() + n * steps + 100, v.begin() + n * steps + 100 + points);
             current.push_back(sent[n]);
             previous.push_back(sent[n - 1]);
         }
         ConditionedEye eye = conditioned_eye(traces, current, previous);
         Command result = shell(
             "cd '" + root + "' && python3 -c 'import numpy as np\nfrom welsor.measure import conditioned_eye\n"
             "v = np.loadtxt(\"" + scratch + "/eye_v.txt\"); bits = np.loadtxt(\"" + scratch + "/eye_bits.txt\").astype(int)\n"
             "ui = 1.0; t = np.arange(len(v)) / 200.0\n"
             "centres = np.arange(len(bits) - 2) + 1.0 - 0.5 + 0.5\n"
             "eyes, worse = conditioned_eye(t, v, centres, bits[:len(centres)], ui)\n"
             "print(eyes[1][0], eyes[1][1], eyes[0][0], eyes[0][1])' 2>&1");
         if (result.status != 0) throw Failure{"welsor.measure failed: " + result.output};
         std::istringstream numbers(result.output);
         double one_height, one_width, zero_height, zero_width;
         CHECK(numbers >> one_height >> one_width >> zero_height >> zero_width);
         CHECK_NEAR(eye.after_one.height_v, one_height, 1e-6);
         CHECK_NEAR(eye.after_one.width_ui, one_width, 1e-9);
         CHECK_NEAR(eye.after_zero.height_v, zero_height, 1e-6);
         CHECK_NEAR(eye.after_zero.width_ui, zero_width, 1e-9);
     }},
    {"error slicer samples the position's bit in the word after the strobe, ERROR_LATENCY cycles after it", [] {
         // strobes every other cycle, as the logic
         struct Recorder : Logic {
             int position;
             std::vector<uint32_t> data;
             std::vector<int> error;
             std::vector<int> strobe;
             uint8_t last = 0;
             explicit Recorder(int p) : position(p) {}
             void eval() override {
                 if (ports.clk && !last) {
                     data.push_back(ports.data);
                     error.push_back(ports.error);
                     strobe.push_back(ports.strobe);
                     Codes codes;
                     codes.position = position;
                     encode_ports(codes, ports);
                     ports.strobe = !ports.strobe;
                 }
                 last = ports.clk;
             }
         };
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         // a position past bit 31 samples the next word
         for (int base : {6, 28}) {
             for (int position = 0; position < 4; ++position) {
                 LinkOptions link_options;
                 link_options.error_base = base;
                 Link link(c, link_options);
                 Recorder logic(position);
                 RunOptions options;
                 options.reset_cycles = 0;
                 options.train_ui = 32 * 300;
                 options.check_bits = 0;
                 options.analyse = false;
                 run(link, logic, options);
                 int bit = base + 2 * position, words = 1 + bit / 32, mismatches = 0, earlier = 0, strobes = 0;
                 bit %= 32;
                 for (size_t cycle = 10; cycle + error_latency < logic.data.size(); ++cycle) {
                     if (!logic.strobe[cycle]) continue;
                     ++strobes;
                     int sampled = (logic.data[cycle + words] >> bit) & 1;
                     mismatches += logic.error[cycle + error_latency] != sampled;
                     earlier += logic.error[cycle + error_latency - 1] != sampled;
                 }
                 CHECK(strobes > 100);
                 CHECK(mismatches == 0);
                 CHECK(earlier > 25);
             }
         }
     }},
    {"error threshold code raises the error slicer's threshold", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         c.slicers[er].threshold_lsb_v = 0.007;
         for (int code : {31, -31}) {
             Codes codes;
             codes.threshold[er] = code;
             Link link(c, {});
             for (int w = 0; w < 200; ++w) {
                 WordResult word = link.word(codes, true);
                 CHECK(word.error == (code < 0 ? 1 : 0));
             }
         }
     }},
    {"settle_ui takes the last code to settle, in either order", [] {
         auto words = [](int h2_at, int threshold_at, int dither_from) {
             std::vector<Codes> out(400);
             for (int w = 0; w < 400; ++w) {
                 out[w].h2 = w >= h2_at ? 5 : 0;
                 out[w].threshold[e1] = w >= threshold_at ? -9 : 0;
                 if (w >= dither_from) out[w].h3 = 3 + (w % 3) - 1;
             }
             return out;
         };
         CHECK(settled_word(words(100, 300, 1000), 2) == 300);
         CHECK(settled_word(words(300, 100, 1000), 2) == 300);
         CHECK(settled_word(words(100, 50, 200), 2) == 200);
         CHECK(settled_word(words(100, 50, 150), 2) == 150);
         CHECK(settled_word(words(100, 50, 150), 1) == 399);
         CHECK(settled_row({{0, 4}, {3, 4}, {1, 4}, {2, 5}}, 2) == 1);
         CHECK(settled_row({{4, 0}, {4, 3}, {4, 1}, {5, 2}}, 2) == 1);
         thrown<std::invalid_argument>([] { settled_row({{0, 1}, {0}}, 2); });

         // the error threshold alternating 11 and 18 with steady levels is settled; a level or trim step is not
         auto rows = [](int level_at, int trim_at) {
             std::vector<std::vector<int>> out;
             for (int r = 0; r < 20; ++r) {
                 Codes codes;
                 codes.threshold[er] = r % 2 ? 18 : 11;
                 codes.trim[er] = r >= trim_at ? -20 : -17;
                 out.push_back(settling_columns(codes, 11, r >= level_at ? 18 : 15));
             }
             return out;
         };
         CHECK(settled_row(rows(30, 30), 2) == 0);
         CHECK(settled_row(rows(5, 30), 2) == 5);
         CHECK(settled_row(rows(5, 12), 2) == 12);
         CHECK(settled_row(rows(12, 5), 2) == 12);
         CHECK(settled_row(rows(5, 30), 3) == 0);

         // the watch gives settled_row of the rows so far after every row
         SettleWatch watch(2);
         for (int r = 0; r < 6; ++r) watch.add({r < 3 ? 0 : 5, 1});
         CHECK(watch.settled() == 3);
         watch.add({7, 1});
         CHECK(watch.settled() == 3);
         watch.add({8, 1});
         CHECK(watch.settled() == 6);
         watch.add({6, 4});
         CHECK(watch.settled() == 8);
         thrown<std::invalid_argument>([&] { watch.add({6}); });
         Random random(5);
         std::vector<std::vector<int>> walk;
         SettleWatch walked(2);
         int code = 0, level = 10;
         for (int r = 0; r < 3000; ++r) {
             if (random.bit() && random.bit()) code += random.bit() ? 1 : -1;
             if (r % 7 == 0) level += random.bit() ? 1 : -1;
             walk.push_back({code, level});
             walked.add(walk.back());
             if (walked.settled() != settled_row(walk, 2)) throw Failure{"watch and settled_row differ at row " + std::to_string(r)};
         }

         Characterisation c = bench();
         cursor(c, 0, 0.175);
         CHECK(quick_run(c, Codes{}, 10000).settle_ui == 0);
         Codes codes;
         codes.h2 = 5;
         CHECK(quick_run(c, codes, 10000).settle_ui == 32);
     }},
    {"characterisation faults fail with the key named", [] {
         std::string path = root + "/tests/cases/model_synthetic.json";
         std::string text = read(path);
         Characterisation good = parse_characterisation(text, path);
         CHECK(good.corner == "tt");
         CHECK_NEAR(good.slicers[e1].offset_v, 0.006, 1e-15);
         CHECK_NEAR(good.pulse[15][30], 0.35, 1e-15);
         CHECK_NEAR(good.pulse[0][70], 0.06, 1e-15);

         CHECK(contains(thrown<CharacterisationError>([] { load_characterisation("/nonexistent/model.json"); }), "cannot open"));
         auto fault = [&](const std::string& from, const std::string& to) {
             std::string changed = text;
             size_t at = changed.find(from);
             if (at == std::string::npos) throw Failure{"no \"" + from + "\" in the synthetic file"};
             changed.replace(at, from.size(), to);
             return thrown<CharacterisationError>([&] { parse_characterisation(changed, "changed.json"); });
         };
         CHECK(contains(thrown<CharacterisationError>([&] { parse_characterisation(text.substr(0, text.size() / 2), "half.json"); }),
                        "not valid JSON"));
         CHECK(contains(fault("\"ui_s\": 1e-10", "\"ui_s\": \"1e-10\""), "ui_s: expected a number"));
         CHECK(contains(fault("\"o0\": {", "\"o9\": {"), "unknown key \"o9\""));
         CHECK(contains(fault("\"7\": [", "\"x\": ["), "unknown key \"x\""));
         CHECK(contains(fault("\"12\": [0, ", "\"12\": ["), "pulse.codes.12"));
         CHECK(contains(fault("[0.3, 0.6]", "[0.3, -0.65]"), "must not fall"));
         CHECK(contains(fault("\"instant_s\": 3.01e-10", "\"instant_s\": 3.01e-9"), "slicers.e0.instant_s"));
         CHECK(contains(fault("\"noise_v_rms\": 0.02", "\"noise_v_rms\": -0.02"), "noise_v_rms"));
         CHECK(contains(fault("\"settle_s\": 3e-11}", "\"settle\": 3e-11}"), "taps.h2"));
         CHECK(contains(fault(",\n  \"jitter_s_rms\": 1e-12", ""), "missing key \"jitter_s_rms\""));
     }},
    {"codes file: the stand-in lane's codes parse, faults fail", [] {
         Codes tt = read_codes_file(root + "/tests/cases/standin_codes.toml", "tt");
         CHECK(tt.ctle == 15 && tt.h2 == 0 && tt.h3 == 0);
         CHECK(tt.threshold[e1] == 10 && tt.threshold[e0] == -10 && tt.threshold[o0] == -10 && tt.trim[o0] == 0 && tt.threshold[er] == 0);
         thrown<CodeError>([] { read_codes_file(root + "/tests/cases/standin_codes.toml", "nokit"); });
         thrown<CodeError>([] { read_codes_file(scratch + "/none.toml", ""); });
         for (const char* text : {"h2 = 40\n", "thr_e7 = 1\n", "ctle 3\n", "h2 = 1.5\n", "[tt\n"}) {
             write(scratch + "/codes.toml", text);
             thrown<CodeError>([] { read_codes_file(scratch + "/codes.toml", ""); });
         }
     }},
    {"a logic that drives a broken thermometer stops the run", [] {
         struct Broken : Logic {
             void eval() override { ports.h3_lines = 0x8; }
         };
         Characterisation c = bench();
         Link link(c, {});
         Broken logic;
         RunOptions options;
         options.train_ui = 320;
         options.check_bits = 0;
         options.analyse = false;
         CHECK(contains(thrown<CodeError>([&] { run(link, logic, options); }), "h3_lines"));
     }},
    {"a flip inverts the data bit of its UI on the way to the logic only", [] {
         struct Recorder : Logic {
             std::vector<uint32_t> data;
             uint8_t last = 0;
             void eval() override {
                 if (ports.clk && !last && ports.rst_n) data.push_back(ports.data);
                 last = ports.clk;
             }
         };
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         Link link(c, {});
         Recorder logic;
         Loop loop(link, logic);
         loop.set_reset(false);
         loop.flip(32 * 3 + 5);
         loop.flip(32 * 3 + 31);
         loop.flip(32 * 6);
         for (int w = 0; w < 8; ++w) loop.cycle();
         CHECK(loop.flipped() == 3 && loop.slicer_errors() == 0 && loop.slicer_bits() == 256);
         for (int w = 0; w < 8; ++w) {
             uint32_t sent = 0;
             for (int b = 0; b < 32; ++b) sent |= (link.sent()[32 * w + b] > 0 ? 1u : 0u) << b;
             uint32_t flips = w == 3 ? (1u << 5) | (1u << 31) : w == 6 ? 1u : 0u;
             CHECK(logic.data[w] == (sent ^ flips));
         }
         thrown<std::invalid_argument>([&] { loop.flip(32 * 7); });
     }},
    {"the far end goes quiet and resumes its PRBS where it stopped", [] {
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         Link link(c, {});
         link.word(Codes{}, false);
         link.set_sending(false);
         link.word(Codes{}, false);
         link.word(Codes{}, false);
         link.set_sending(true);
         link.word(Codes{}, false);
         Prbs prbs(31);
         const auto& sent = link.sent();
         for (int n = 0; n < 128; ++n) {
             bool quiet = n >= 32 && n < 96;
             if (quiet) CHECK(sent[n] == 0);
             else CHECK(sent[n] == (prbs.next() ? 1 : -1));
         }
     }},
    {"the host writes one cycle and reads the counters low word first", [] {
         // registers of known values, and a log of every write strobe
         struct Registers : Logic {
             std::map<int, uint16_t> value = {{0x18, 1}, {0x19, 0x5678}, {0x1a, 0x1234}, {0x1b, 0x0001}, {0x1c, 0xbeef}, {0x1d, 0x00ad}};
             std::vector<std::pair<int, int>> writes;
             uint8_t last = 0;
             void eval() override {
                 ports.read_data = value.count(ports.address) ? value[ports.address] : 0;
                 if (ports.clk && !last && ports.write_enable) writes.emplace_back(ports.address, ports.write_data);
                 last = ports.clk;
             }
         };
         Characterisation c = bench();
         cursor(c, 0, 0.175);
         Link link(c, {});
         Registers logic;
         Loop loop(link, logic);
         loop.set_reset(false);
         Host host(loop);
         PrbsCount count = host.count_prbs(10);
         CHECK(count.lock && count.bits == 0x000112345678ull && count.errors == 0x00adbeefull);
         // count on, clear, ten cycles, count off for the read, count on again
         std::vector<std::pair<int, int>> expected = {{0x01, 0x6}, {0x00, 0x4}, {0x01, 0x2}, {0x01, 0x6}};
         CHECK(logic.writes == expected);
         CHECK(loop.cycles() == 14);
         CHECK(host.read_signed(0x1c) == static_cast<int16_t>(0xbeef));
     }},
    {"a seed repeats its noise and another seed does not", [] {
         Characterisation c = bench(0.01, 1e-12);
         cursor(c, 0, 0.175);
         LinkOptions first, second;
         first.seed = second.seed = 7;
         auto a = simulate(c, Codes{}, 50, first), b = simulate(c, Codes{}, 50, second);
         second.seed = 8;
         auto d = simulate(c, Codes{}, 50, second);
         bool same = true, differ = false;
         for (size_t i = 0; i < a.size(); ++i) {
             same &= a[i].volts == b[i].volts;
             differ |= a[i].volts != d[i].volts;
         }
         CHECK(same && differ);
     }},
    {"welsor_model exits non-zero on a missing or garbled characterisation", [] {
         std::string model = "'" + root + "/model/welsor_model'";
         Command missing = shell(model + " --characterisation /nonexistent/model.json --seed 1 --code h2=0 2>&1");
         CHECK(missing.status == 1 && contains(missing.output, "cannot open"));
         std::string text = read(root + "/tests/cases/model_synthetic.json");
         write(scratch + "/garbled.json", text.substr(0, 2000));
         Command garbled = shell(model + " --characterisation '" + scratch + "/garbled.json' --seed 1 --code h2=0 2>&1");
         CHECK(garbled.status == 1 && contains(garbled.output, "not valid JSON"));
         Command no_seed = shell(model + " --characterisation '" + root + "/tests/cases/model_synthetic.json' --code h2=0 2>&1");
         CHECK(no_seed.status == 2 && contains(no_seed.output, "--seed"));
     }},
    {"welsor_model on the synthetic characterisation", [] {
         std::string command = "'" + root + "/model/welsor_model' --characterisation '" + root +
                               "/tests/cases/model_synthetic.json' --seed 3 --train-ui 3200 --check-bits 300000"
                               " --code ctle=15 --code h2=5 --code h3=3 --code thr_e1=10 --code thr_e0=-10 --code thr_o1=10"
                               " --code thr_o0=-10 --code thr_er=25 --code trim_e1=-4 --code trim_e0=2 --code trim_o0=-3"
                               " --code trim_er=-2 2>&1";
         Command result = shell(command);
         if (result.status != 0) throw Failure{"exit " + std::to_string(result.status) + ": " + result.output};
         auto found = figures(result.output);
         for (const char* name : {"settle_ui", "bit_errors", "bits_checked", "ber_log10", "snr_db", "eye_height_mv", "ui_per_cpu_second"})
             CHECK(found.count(name));
         CHECK(found["settle_ui"] == 32);
         CHECK(found["bit_errors"] == 0 && found["bits_checked"] == 300000);
         CHECK_NEAR(found["snr_db"], 20.0 * std::log10(175.0 / 20.0), 0.01);
         CHECK_NEAR(found["residual_isi_mv_rms"], 0.0, 0.001);
         CHECK_NEAR(found["eye_height_mv"], 350.0, 0.01);
         double band = 0.5 * (q_function(0.174 / 0.02) + q_function(0.176 / 0.02));
         CHECK_NEAR(found["ber_log10"], std::log10(band), 0.02);
     }},
    {"transistor characterisation at tt: cursors as the script printed them, no errors at the trained codes", [] {
         std::string path = root + "/tests/cases/model_tt.json";
         Characterisation c = load_characterisation(path);
         CHECK(c.corner == "tt");
         CHECK(contains(c.generator, "generated by benches/characterise.py"));
         // the script writes the cursors of its reference code at the data slicers' mean instant into the generator
         auto after = [&](const std::string& key) {
             size_t at = c.generator.find(key);
             if (at == std::string::npos) throw Failure{"no \"" + key + "\" in the generator of " + path};
             return std::stod(c.generator.substr(at + key.size()));
         };
         int code = static_cast<int>(after("reference ctle code "));
         double h0 = after("h0 ") * 1e-3, h1 = after("h1 ") * 1e-3;
         LinkOptions link_options;
         link_options.seed = 5;
         Link link(c, link_options);
         double instant = 0.0;
         for (int s : {e1, e0, o1, o0}) instant += c.slicers[s].instant_s / 4;
         CHECK_NEAR(link.pulse_at(code, instant) / 2, h0, 0.5e-3);
         CHECK_NEAR(link.pulse_at(code, instant + c.ui_s) / 2, h1, 0.5e-3);

         // codes that the trained logic held at the end of the model bench at tt
         Codes codes;
         codes.ctle = 13;
         codes.h2 = 6;
         codes.h3 = 6;
         codes.threshold = {-7, 7, -7, 7, 20};
         codes.trim = {-1, -1, -1, -1, -1};
         FixedCodeLogic logic(codes);
         RunOptions options;
         options.train_ui = 3200;
         options.check_bits = 300000;
         RunResult result = run(link, logic, options);
         CHECK(result.bits_checked == 300000);
         CHECK(result.bit_errors == 0);
         CHECK(result.statistics.snr_db > 19.5);
     }},
    {"2,000,000 UI of training and 10,000,000 checked bits in under a CPU minute", [] {
         Characterisation c = load_characterisation(root + "/tests/cases/model_synthetic.json");
         Codes codes;
         codes.ctle = 15;
         codes.h2 = 5;
         codes.h3 = 3;
         codes.threshold = {10, -10, 10, -10, 25};
         codes.trim = {-4, 2, 0, -3, -2};
         LinkOptions link_options;
         link_options.seed = 1;
         Link link(c, link_options);
         FixedCodeLogic logic(codes);
         RunResult result = run(link, logic, RunOptions{});
         CHECK(result.bits_checked == 10000000);
         CHECK(result.bit_errors == 0);
         CHECK(result.cpu_seconds < 60.0);
         std::printf("  %llu UI in %.2f CPU s, %.0f UI per CPU second\n", static_cast<unsigned long long>(result.ui_simulated),
                     result.cpu_seconds, result.ui_simulated / result.cpu_seconds);
     }},
};

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_model PROJECT_ROOT\n");
        return 2;
    }
    root = argv[1];
    char folder[] = "/tmp/welsor_model_test.XXXXXX";
    if (!mkdtemp(folder)) {
        std::perror("mkdtemp");
        return 2;
    }
    scratch = folder;

    int passed = 0, failed = 0;
    for (const auto& test : tests) {
        std::string message;
        try {
            test.second();
        } catch (const Failure& failure) {
            message = failure.message;
        } catch (const std::exception& error) {
            message = std::string("unexpected exception: ") + error.what();
        }
        if (message.empty()) {
            ++passed;
            std::printf("PASS %s\n", test.first.c_str());
        } else {
            ++failed;
            std::printf("FAIL %s: %s\n", test.first.c_str(), message.c_str());
        }
        std::fflush(stdout);
    }
    shell("rm -rf '" + scratch + "'");
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
