#pragma once

#include <cstdint>
#include <vector>

#include "codes.hpp"
#include "link.hpp"

namespace welsor {

struct Statistics {
    double ber = 0.0;
    double mean_distance_v = 0.0;
    double residual_isi_v_rms = 0.0;
    double noise_v_rms = 0.0;
    double jitter_s_rms = 0.0;
    double jitter_noise_v_rms = 0.0;
    double snr_db = 0.0;
};

// distribution at each data slicer's sampling point with these codes and the far end sending
Statistics statistics(const Link& link, const Codes& codes);

struct Eye {
    double height_v = 0.0;
    double width_ui = 0.0;
    double threshold_v = 0.0;
};

struct ConditionedEye {
    Eye after_one;
    Eye after_zero;
    Eye worse;
};

class AnalysisError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// traces[i] spans one UI in equal steps around the centre of a bit; as the lane bench's conditioned eye
ConditionedEye conditioned_eye(const std::vector<std::vector<double>>& traces, const std::vector<int>& current,
                               const std::vector<int>& previous);

// noiseless summing node over sent bits first .. first + count - 1, around the data slicers' mean instant
ConditionedEye model_eye(const Link& link, const Codes& codes, uint64_t first, uint64_t count, int points = 201);

// as model_eye, over symbols[first .. first + count - 1] of a sequence of +1 and -1 in place of the run's own bits
ConditionedEye pattern_eye(const Link& link, const Codes& codes, const std::vector<int8_t>& symbols, uint64_t first,
                           uint64_t count, int points = 201);

}
