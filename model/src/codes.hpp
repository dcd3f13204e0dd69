#pragma once

#include <array>
#include <cstdint>
#include <stdexcept>
#include <string>

#include "characterisation.hpp"

namespace welsor {

constexpr int dac_limit = 31;
constexpr int dac_line_count = 17;

class CodeError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// bit 0 s, bit 1 m0, bits 2..16 t1..t15
uint32_t dac_lines(int value);
int dac_value(uint32_t lines);

struct Codes {
    int ctle = 0;
    int h2 = 0;
    int h3 = 0;
    std::array<int, slicer_count> threshold{};
    std::array<int, slicer_count> trim{};
    bool short_input = false;
    int position = 0;

    bool operator==(const Codes& other) const;
};

// 'name = integer' lines with optional [sections]; the lane bench's own keys are accepted and left unused
Codes read_codes_file(const std::string& path, const std::string& section);
void set_code(Codes& codes, const std::string& name, long value);

}
