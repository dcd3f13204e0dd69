#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace welsor {

constexpr int ctle_codes = 16;

enum Slicer { e1 = 0, e0 = 1, o1 = 2, o0 = 3, er = 4 };
constexpr int slicer_count = 5;
extern const std::array<const char*, slicer_count> slicer_names;

class CharacterisationError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct TapCharacter {
    double lsb_v = 0.0;
    double delay_s = 0.0;
    double settle_s = 0.0;
};

struct SlicerCharacter {
    double offset_v = 0.0;
    double trim_lsb_v = 0.0;
    double threshold_lsb_v = 0.0;
    double instant_s = 0.0;
    double sensitivity_v = 0.0;
};

struct Characterisation {
    std::string generator;
    std::string corner;
    double ui_s = 0.0;
    double vdd = 0.0;
    double vcc = 0.0;

    double pulse_step_s = 0.0;
    double pulse_start_s = 0.0;
    std::array<std::vector<double>, ctle_codes> pulse;

    std::vector<std::pair<double, double>> summer_transfer;
    TapCharacter h2, h3;
    std::array<SlicerCharacter, slicer_count> slicers;

    double short_attenuation_db = 0.0;
    double noise_v_rms = 0.0;
    double jitter_s_rms = 0.0;
};

// throws CharacterisationError naming the file and the key at fault
Characterisation parse_characterisation(const std::string& text, const std::string& source);
Characterisation load_characterisation(const std::string& path);
void check_characterisation(const Characterisation& characterisation, const std::string& source);

}
