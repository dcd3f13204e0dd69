#include "characterisation.hpp"

#include "json.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace welsor {

const std::array<const char*, slicer_count> slicer_names = {"e1", "e0", "o1", "o0", "er"};

namespace {

class Reader {
public:
    explicit Reader(const std::string& source) : source_(source) {}

    [[noreturn]] void fail(const std::string& path, const std::string& message) const {
        throw CharacterisationError(source_ + ": " + (path.empty() ? "" : path + ": ") + message);
    }

    const Json& member(const Json& object, const std::string& path, const std::string& key) const {
        const Json* found = object.find(key);
        if (!found) fail(path, "missing key \"" + key + "\"");
        return *found;
    }

    void only(const Json& object, const std::string& path, const std::set<std::string>& keys) const {
        for (const auto& entry : object.members)
            if (!keys.count(entry.first)) fail(path, "unknown key \"" + entry.first + "\"");
    }

    const Json& object(const Json& parent, const std::string& path, const std::string& key,
                       const std::set<std::string>& keys) const {
        const Json& value = member(parent, path, key);
        std::string here = join(path, key);
        if (value.kind != Json::Kind::object) fail(here, std::string("expected an object, found ") + Json::kind_name(value.kind));
        only(value, here, keys);
        return value;
    }

    double number(const Json& parent, const std::string& path, const std::string& key) const {
        const Json& value = member(parent, path, key);
        if (value.kind != Json::Kind::number)
            fail(join(path, key), std::string("expected a number, found ") + Json::kind_name(value.kind));
        return value.number;
    }

    std::string string(const Json& parent, const std::string& path, const std::string& key) const {
        const Json& value = member(parent, path, key);
        if (value.kind != Json::Kind::string)
            fail(join(path, key), std::string("expected a string, found ") + Json::kind_name(value.kind));
        return value.text;
    }

    std::vector<double> numbers(const Json& value, const std::string& path) const {
        if (value.kind != Json::Kind::array) fail(path, std::string("expected an array, found ") + Json::kind_name(value.kind));
        std::vector<double> out;
        out.reserve(value.items.size());
        for (size_t i = 0; i < value.items.size(); ++i) {
            if (value.items[i].kind != Json::Kind::number)
                fail(path + "[" + std::to_string(i) + "]", std::string("expected a number, found ") + Json::kind_name(value.items[i].kind));
            out.push_back(value.items[i].number);
        }
        return out;
    }

    static std::string join(const std::string& path, const std::string& key) {
        return path.empty() ? key : path + "." + key;
    }

private:
    std::string source_;
};

}

Characterisation parse_characterisation(const std::string& text, const std::string& source) {
    Json root;
    try {
        root = parse_json(text);
    } catch (const JsonError& error) {
        throw CharacterisationError(source + ": not valid JSON: " + error.what());
    }
    Reader reader(source);
    if (root.kind != Json::Kind::object) reader.fail("", "the document is not an object");
    reader.only(root, "", {"generator", "corner", "ui_s", "vdd", "vcc", "pulse", "summer_transfer", "taps", "slicers",
                           "short_attenuation_db", "noise_v_rms", "jitter_s_rms"});

    Characterisation out;
    out.generator = reader.string(root, "", "generator");
    out.corner = reader.string(root, "", "corner");
    out.ui_s = reader.number(root, "", "ui_s");
    out.vdd = reader.number(root, "", "vdd");
    out.vcc = reader.number(root, "", "vcc");

    // pulse responses
    const Json& pulse = reader.object(root, "", "pulse", {"step_s", "start_s", "codes"});
    out.pulse_step_s = reader.number(pulse, "pulse", "step_s");
    out.pulse_start_s = reader.number(pulse, "pulse", "start_s");
    std::set<std::string> code_keys;
    for (int code = 0; code < ctle_codes; ++code) code_keys.insert(std::to_string(code));
    const Json& codes = reader.object(pulse, "pulse", "codes", code_keys);
    for (int code = 0; code < ctle_codes; ++code) {
        std::string key = std::to_string(code);
        out.pulse[code] = reader.numbers(reader.member(codes, "pulse.codes", key), "pulse.codes." + key);
    }

    // summer transfer
    const Json& transfer = reader.member(root, "", "summer_transfer");
    if (transfer.kind != Json::Kind::array) reader.fail("summer_transfer", "expected an array of [input_v, output_v] pairs");
    for (size_t i = 0; i < transfer.items.size(); ++i) {
        std::string path = "summer_transfer[" + std::to_string(i) + "]";
        std::vector<double> pair = reader.numbers(transfer.items[i], path);
        if (pair.size() != 2) reader.fail(path, "expected [input_v, output_v]");
        out.summer_transfer.emplace_back(pair[0], pair[1]);
    }

    // taps
    const Json& taps = reader.object(root, "", "taps", {"h2", "h3"});
    for (const char* name : {"h2", "h3"}) {
        std::string path = std::string("taps.") + name;
        const Json& tap = reader.object(taps, "taps", name, {"lsb_v", "delay_s", "settle_s"});
        TapCharacter& target = std::string(name) == "h2" ? out.h2 : out.h3;
        target.lsb_v = reader.number(tap, path, "lsb_v");
        target.delay_s = reader.number(tap, path, "delay_s");
        target.settle_s = reader.number(tap, path, "settle_s");
    }

    // slicers
    const Json& slicers = reader.object(root, "", "slicers", {"e1", "e0", "o1", "o0", "er"});
    for (int s = 0; s < slicer_count; ++s) {
        std::string path = std::string("slicers.") + slicer_names[s];
        const Json& slicer = reader.object(slicers, "slicers", slicer_names[s],
                                           {"offset_v", "trim_lsb_v", "threshold_lsb_v", "instant_s", "sensitivity_v"});
        SlicerCharacter& target = out.slicers[s];
        target.offset_v = reader.number(slicer, path, "offset_v");
        target.trim_lsb_v = reader.number(slicer, path, "trim_lsb_v");
        target.threshold_lsb_v = reader.number(slicer, path, "threshold_lsb_v");
        target.instant_s = reader.number(slicer, path, "instant_s");
        target.sensitivity_v = reader.number(slicer, path, "sensitivity_v");
    }

    out.short_attenuation_db = reader.number(root, "", "short_attenuation_db");
    out.noise_v_rms = reader.number(root, "", "noise_v_rms");
    out.jitter_s_rms = reader.number(root, "", "jitter_s_rms");

    check_characterisation(out, source);
    return out;
}

void check_characterisation(const Characterisation& c, const std::string& source) {
    auto fail = [&](const std::string& path, const std::string& message) {
        throw CharacterisationError(source + ": " + path + ": " + message);
    };
    auto positive = [&](double value, const std::string& path) {
        if (!(value > 0.0) || !std::isfinite(value)) fail(path, "must be positive");
    };
    auto non_negative = [&](double value, const std::string& path) {
        if (!(value >= 0.0) || !std::isfinite(value)) fail(path, "must not be negative");
    };

    if (c.corner.empty()) fail("corner", "is empty");
    positive(c.ui_s, "ui_s");
    positive(c.vdd, "vdd");
    positive(c.vcc, "vcc");
    positive(c.pulse_step_s, "pulse.step_s");
    if (c.pulse_step_s > c.ui_s / 4) fail("pulse.step_s", "must be a quarter of ui_s or finer");

    size_t length = c.pulse[0].size();
    if (length < 2) fail("pulse.codes.0", "needs two samples or more");
    for (int code = 0; code < ctle_codes; ++code)
        if (c.pulse[code].size() != length)
            fail("pulse.codes." + std::to_string(code), std::to_string(c.pulse[code].size()) + " samples where code 0 has " + std::to_string(length));

    // span of the record after launch
    double first = -c.pulse_start_s;
    double last = first + (length - 1) * c.pulse_step_s;
    for (int s = 0; s < slicer_count; ++s) {
        std::string path = std::string("slicers.") + slicer_names[s];
        const SlicerCharacter& slicer = c.slicers[s];
        if (!std::isfinite(slicer.offset_v)) fail(path + ".offset_v", "must be finite");
        positive(slicer.trim_lsb_v, path + ".trim_lsb_v");
        positive(slicer.threshold_lsb_v, path + ".threshold_lsb_v");
        non_negative(slicer.sensitivity_v, path + ".sensitivity_v");
        if (!(slicer.instant_s >= first && slicer.instant_s <= last))
            fail(path + ".instant_s", "lies outside the pulse record");
    }

    const auto& transfer = c.summer_transfer;
    if (transfer.size() < 2) fail("summer_transfer", "needs two points or more");
    for (size_t i = 0; i < transfer.size(); ++i) {
        if (i > 0 && !(transfer[i].first > transfer[i - 1].first))
            fail("summer_transfer[" + std::to_string(i) + "]", "input must rise from point to point");
        if (i > 0 && transfer[i].second < transfer[i - 1].second)
            fail("summer_transfer[" + std::to_string(i) + "]", "output must not fall as the input rises");
    }
    if (!(transfer.front().first < 0.0 && transfer.back().first > 0.0))
        fail("summer_transfer", "input must span zero");

    for (const auto& tap : {std::make_pair("taps.h2", c.h2), std::make_pair("taps.h3", c.h3)}) {
        positive(tap.second.lsb_v, std::string(tap.first) + ".lsb_v");
        positive(tap.second.delay_s, std::string(tap.first) + ".delay_s");
        non_negative(tap.second.settle_s, std::string(tap.first) + ".settle_s");
    }

    non_negative(c.short_attenuation_db, "short_attenuation_db");
    non_negative(c.noise_v_rms, "noise_v_rms");
    non_negative(c.jitter_s_rms, "jitter_s_rms");
}

Characterisation load_characterisation(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw CharacterisationError(path + ": cannot open the characterisation file");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad()) throw CharacterisationError(path + ": cannot read the characterisation file");
    return parse_characterisation(text.str(), path);
}

}
