#include "codes.hpp"

#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>

namespace welsor {

uint32_t dac_lines(int value) {
    if (value < -dac_limit || value > dac_limit)
        throw CodeError("code " + std::to_string(value) + " lies outside -31 to 31");
    unsigned magnitude = value < 0 ? -value : value;
    unsigned upper = magnitude >> 1;
    uint32_t lines = (value < 0 ? 1u : 0u) | ((magnitude & 1u) << 1);
    for (unsigned k = 1; k <= 15; ++k)
        if (k <= upper) lines |= 1u << (k + 1);
    return lines;
}

namespace {

std::string hex(uint32_t lines) {
    char buffer[16];
    std::snprintf(buffer, sizeof buffer, "0x%05x", lines);
    return buffer;
}

}

int dac_value(uint32_t lines) {
    if (lines >> dac_line_count) throw CodeError("lines " + hex(lines) + " set bits above t15");
    uint32_t thermometer = lines >> 2;
    unsigned upper = __builtin_popcount(thermometer);
    if (thermometer != (1u << upper) - 1u) throw CodeError("lines " + hex(lines) + " are not a contiguous thermometer");
    int magnitude = 2 * upper + ((lines >> 1) & 1u);
    return (lines & 1u) ? -magnitude : magnitude;
}

bool Codes::operator==(const Codes& other) const {
    return ctle == other.ctle && h2 == other.h2 && h3 == other.h3 && threshold == other.threshold &&
           trim == other.trim && short_input == other.short_input && position == other.position;
}

void set_code(Codes& codes, const std::string& name, long value) {
    auto dac = [&](int& target) {
        if (value < -dac_limit || value > dac_limit)
            throw CodeError(name + " = " + std::to_string(value) + " lies outside -31 to 31");
        target = static_cast<int>(value);
    };
    if (name == "ctle") {
        if (value < 0 || value >= ctle_codes) throw CodeError("ctle = " + std::to_string(value) + " lies outside 0 to 15");
        codes.ctle = static_cast<int>(value);
        return;
    }
    if (name == "position") {
        if (value < 0 || value > 3) throw CodeError("position = " + std::to_string(value) + " lies outside 0 to 3");
        codes.position = static_cast<int>(value);
        return;
    }
    if (name == "short_input") {
        if (value != 0 && value != 1) throw CodeError("short_input must be 0 or 1");
        codes.short_input = value == 1;
        return;
    }
    if (name == "h2") return dac(codes.h2);
    if (name == "h3") return dac(codes.h3);
    for (int s = 0; s < slicer_count; ++s) {
        if (name == std::string("thr_") + slicer_names[s]) return dac(codes.threshold[s]);
        if (name == std::string("trim_") + slicer_names[s]) return dac(codes.trim[s]);
    }
    throw CodeError("unknown code \"" + name + "\"");
}

Codes read_codes_file(const std::string& path, const std::string& section) {
    std::ifstream file(path);
    if (!file) throw CodeError(path + ": cannot open the codes file");

    // the clock phase and idac units belong to the transistor lane; the characterisation already holds their effect
    static const std::set<std::string> lane_keys = {"phase_ps", "unit_h1", "unit_trim", "unit_er"};

    Codes codes;
    std::string current;
    bool found_section = section.empty();
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number) + ": ";
        size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        size_t begin = line.find_first_not_of(" \t\r");
        if (begin == std::string::npos) continue;
        size_t end = line.find_last_not_of(" \t\r");
        line = line.substr(begin, end - begin + 1);

        if (line.front() == '[') {
            if (line.back() != ']' || line.size() < 3) throw CodeError(where + "malformed section header");
            current = line.substr(1, line.size() - 2);
            if (current == section) found_section = true;
            continue;
        }
        size_t equals = line.find('=');
        if (equals == std::string::npos) throw CodeError(where + "expected 'name = value'");
        std::string name = line.substr(0, equals);
        std::string value = line.substr(equals + 1);
        name.erase(name.find_last_not_of(" \t") + 1);
        value.erase(0, value.find_first_not_of(" \t"));
        if (name.empty() || value.empty()) throw CodeError(where + "expected 'name = value'");
        for (char c : name)
            if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) throw CodeError(where + "malformed name \"" + name + "\"");
        if (current != section) continue;

        char* stop = nullptr;
        if (lane_keys.count(name)) {
            std::strtod(value.c_str(), &stop);
            if (stop == value.c_str() || *stop) throw CodeError(where + "malformed number \"" + value + "\"");
            continue;
        }
        long parsed = std::strtol(value.c_str(), &stop, 10);
        if (stop == value.c_str() || *stop) throw CodeError(where + "\"" + value + "\" is not an integer");
        try {
            set_code(codes, name, parsed);
        } catch (const CodeError& error) {
            throw CodeError(where + error.what());
        }
    }
    if (!found_section) throw CodeError(path + ": no section [" + section + "]");
    return codes;
}

}
