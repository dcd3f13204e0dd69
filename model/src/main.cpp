#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterisation.hpp"
#include "codes.hpp"
#include "link.hpp"
#include "logic.hpp"
#include "run.hpp"

using namespace welsor;

namespace {

const char* usage =
    "usage: welsor_model --characterisation FILE --seed N (--codes FILE [--corner NAME] | --code NAME=VALUE ...)\n"
    "                    [--code NAME=VALUE ...] [--pattern prbs31|prbs7|idle|bits:0101...] [--idle-ui N]\n"
    "                    [--train-ui N] [--check-bits N] [--reset-cycles N] [--error-base N] [--eye-bits N]\n"
    "                    [--settle-band N]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

uint64_t count(const std::string& option, const std::string& text) {
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos)
        throw UsageError(option + " needs a whole number, not \"" + text + "\"");
    errno = 0;
    unsigned long long value = std::strtoull(text.c_str(), nullptr, 10);
    if (errno) throw UsageError(option + " " + text + " is out of range");
    return value;
}

void figure(const char* name, double value, const char* format, const std::string& note) {
    std::printf("%s = ", name);
    std::printf(format, value);
    std::printf(" (%s)\n", note.c_str());
}

}

int main(int argc, char** argv) {
    std::map<std::string, std::string> single;
    std::vector<std::string> overrides;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string option = argv[i];
            if (option == "--help" || option == "-h") {
                std::fputs(usage, stdout);
                return 0;
            }
            static const std::vector<std::string> known = {"--characterisation", "--codes", "--corner", "--seed", "--pattern",
                                                           "--idle-ui", "--train-ui", "--check-bits", "--reset-cycles",
                                                           "--error-base", "--eye-bits", "--settle-band", "--code"};
            bool listed = false;
            for (const auto& name : known) listed |= name == option;
            if (!listed) throw UsageError("unknown option " + option);
            if (i + 1 >= argc) throw UsageError(option + " needs a value");
            std::string value = argv[++i];
            if (option == "--code") overrides.push_back(value);
            else if (!single.emplace(option, value).second) throw UsageError(option + " is given twice");
        }
        if (!single.count("--characterisation")) throw UsageError("--characterisation is required");
        if (!single.count("--seed")) throw UsageError("--seed is required");
        if (!single.count("--codes") && overrides.empty()) throw UsageError("codes are required (--codes or --code)");
        if (single.count("--corner") && !single.count("--codes")) throw UsageError("--corner needs --codes");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "welsor_model: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        Characterisation characterisation = load_characterisation(single["--characterisation"]);

        Codes codes;
        std::string codes_source = "command line";
        if (single.count("--codes")) {
            codes = read_codes_file(single["--codes"], single.count("--corner") ? single["--corner"] : "");
            codes_source = single["--codes"] + (single.count("--corner") ? " [" + single["--corner"] + "]" : "");
        }
        for (const auto& entry : overrides) {
            size_t equals = entry.find('=');
            if (equals == std::string::npos) throw UsageError("--code needs NAME=VALUE, not \"" + entry + "\"");
            std::string text = entry.substr(equals + 1);
            char* stop = nullptr;
            long value = std::strtol(text.c_str(), &stop, 10);
            if (text.empty() || *stop) throw UsageError("--code " + entry + ": not an integer");
            set_code(codes, entry.substr(0, equals), value);
        }

        LinkOptions link_options;
        link_options.seed = count("--seed", single["--seed"]);
        std::string pattern = single.count("--pattern") ? single["--pattern"] : "prbs31";
        if (pattern == "prbs31") link_options.pattern = Pattern::prbs31;
        else if (pattern == "prbs7") link_options.pattern = Pattern::prbs7;
        else if (pattern == "idle") link_options.pattern = Pattern::idle;
        else if (pattern.rfind("bits:", 0) == 0 && pattern.size() > 5 && pattern.find_first_not_of("01", 5) == std::string::npos) {
            link_options.pattern = Pattern::bits;
            for (size_t i = 5; i < pattern.size(); ++i) link_options.bits.push_back(pattern[i] == '1');
        } else {
            throw UsageError("--pattern must be prbs31, prbs7, idle or bits: followed by 0s and 1s");
        }
        if (single.count("--idle-ui")) link_options.idle_ui = count("--idle-ui", single["--idle-ui"]);
        if (single.count("--error-base")) link_options.error_base = static_cast<int>(count("--error-base", single["--error-base"]));

        RunOptions run_options;
        if (single.count("--train-ui")) run_options.train_ui = count("--train-ui", single["--train-ui"]);
        if (single.count("--check-bits")) run_options.check_bits = count("--check-bits", single["--check-bits"]);
        if (single.count("--reset-cycles")) run_options.reset_cycles = count("--reset-cycles", single["--reset-cycles"]);
        if (single.count("--eye-bits")) run_options.eye_bits = count("--eye-bits", single["--eye-bits"]);
        if (single.count("--settle-band")) run_options.settle_band = static_cast<int>(count("--settle-band", single["--settle-band"]));
        if (link_options.idle_ui > run_options.reset_cycles * word_bits + run_options.train_ui)
            throw UsageError("--idle-ui reaches into the checked bits");

        Link link(characterisation, link_options);
        FixedCodeLogic logic(codes);
        RunResult result = run(link, logic, run_options);

        const Statistics& s = result.statistics;
        bool clamped = !(s.ber > 1e-300);
        double ber_log10 = std::log10(clamped ? 1e-300 : s.ber);
        double snr = std::isfinite(s.snr_db) ? s.snr_db : (s.snr_db > 0 ? 300.0 : -300.0);

        std::printf("link model (C++), corner %s, characterisation %s (%s), codes from the fixed-code stand-in (%s), seed %llu\n",
                    characterisation.corner.c_str(), single["--characterisation"].c_str(), characterisation.generator.c_str(),
                    codes_source.c_str(), static_cast<unsigned long long>(link_options.seed));
        figure("settle_ui", result.settle_ui, "%.0f", "model, from the release of reset until every code stays within " +
                                                          std::to_string(run_options.settle_band) + " LSB");
        figure("bit_errors", result.bit_errors, "%.0f", "model, " + pattern + " after " + std::to_string(run_options.train_ui) + " UI");
        figure("bits_checked", result.bits_checked, "%.0f", "model");
        figure("ber_log10", ber_log10, "%.2f", clamped ? "model estimate, floored at 1e-300" : "model estimate, statistical at the sampling point");
        figure("noise_mv_rms", 1e3 * s.noise_v_rms, "%.3f", "model, input-referred at the summing node, assumed by ber_log10 and snr_db");
        figure("jitter_ps_rms", 1e12 * s.jitter_s_rms, "%.3f", "model, random, assumed by ber_log10 and snr_db");
        figure("jitter_noise_mv_rms", 1e3 * s.jitter_noise_v_rms, "%.3f", "model, jitter through the slope at the sampling point");
        figure("residual_isi_mv_rms", 1e3 * s.residual_isi_v_rms, "%.3f", "model");
        figure("mean_distance_mv", 1e3 * s.mean_distance_v, "%.3f", "model, from threshold at the sampling point");
        figure("snr_db", snr, "%.2f", std::isfinite(s.snr_db) ? "model" : "model, capped at 300");
        figure("eye_height_mv", 1e3 * result.eye.worse.height_v, "%.2f",
               "model, h1-conditioned at the summing node, noiseless, over " + std::to_string(result.eye_bits) + " checked bits");
        figure("eye_width_ui", result.eye.worse.width_ui, "%.3f", "model, as eye_height_mv");
        figure("eye_after_one_mv", 1e3 * result.eye.after_one.height_v, "%.2f", "model");
        figure("eye_after_zero_mv", 1e3 * result.eye.after_zero.height_v, "%.2f", "model");
        figure("failure", result.failure, "%.0f", "model, the logic's failure port at the end");
        figure("ui_simulated", result.ui_simulated, "%.0f", "model");
        figure("cpu_seconds", result.cpu_seconds, "%.2f", "model, the bit-by-bit loop");
        figure("ui_per_cpu_second", result.cpu_seconds > 0 ? result.ui_simulated / result.cpu_seconds : 0.0, "%.0f", "model");
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "welsor_model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "welsor_model: error: %s\n", error.what());
        return 1;
    }
}
