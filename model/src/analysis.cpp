#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace welsor {

namespace {

double below(double x) {
    return 0.5 * std::erfc(-x / std::sqrt(2.0));
}

// probabilities that noise of rms sigma takes v below or above a level; each tail is computed directly, because
// one minus the other loses every digit below 1e-16
double probability_below(double level, double v, double sigma) {
    if (sigma > 0.0) return below((level - v) / sigma);
    return v < level ? 1.0 : (v > level ? 0.0 : 0.5);
}

double probability_above(double level, double v, double sigma) {
    if (sigma > 0.0) return below((v - level) / sigma);
    return v > level ? 1.0 : (v < level ? 0.0 : 0.5);
}

// chance of a wrong decision at a noiseless level v, with a band of random decisions around the threshold
double error_probability(double v, int symbol, double threshold, double band, double sigma) {
    double low = threshold - band, high = threshold + band;
    double inside;
    if (v < low) inside = probability_above(low, v, sigma) - probability_above(high, v, sigma);
    else if (v > high) inside = probability_below(high, v, sigma) - probability_below(low, v, sigma);
    else inside = 1.0 - probability_below(low, v, sigma) - probability_above(high, v, sigma);
    inside = std::max(0.0, inside);
    return (symbol > 0 ? probability_below(low, v, sigma) : probability_above(high, v, sigma)) + 0.5 * inside;
}

// discrete distribution of a sum of +-h terms on a uniform grid
struct Distribution {
    double step = 1.0;
    double origin = 0.0;
    std::vector<double> weight;
};

Distribution isi_distribution(const std::vector<double>& terms) {
    double reach = 0.0;
    for (double h : terms) reach += std::fabs(h);
    Distribution d;
    d.step = std::max(reach / 20000.0, 1e-7);
    // every term can widen the occupied span by one bin more than its shift
    int half = static_cast<int>(std::ceil(reach / d.step)) + static_cast<int>(terms.size()) + 2;
    d.origin = -half * d.step;
    d.weight.assign(2 * half + 1, 0.0);
    d.weight[half] = 1.0;

    // each term splits between the two nearest bins, so the mean stays exact
    std::vector<double> next(d.weight.size());
    int low = half, high = half;
    for (double h : terms) {
        double shift = std::fabs(h) / d.step;
        int whole = static_cast<int>(shift);
        double fraction = shift - whole;
        std::fill(next.begin() + std::max(0, low - whole - 1), next.begin() + std::min<int>(next.size(), high + whole + 2), 0.0);
        for (int i = low; i <= high; ++i) {
            double w = 0.5 * d.weight[i];
            if (w == 0.0) continue;
            next[i + whole] += w * (1.0 - fraction);
            next[i + whole + 1] += w * fraction;
            next[i - whole] += w * (1.0 - fraction);
            next[i - whole - 1] += w * fraction;
        }
        low = std::max(0, low - whole - 1);
        high = std::min<int>(next.size() - 1, high + whole + 1);
        for (int i = low; i <= high; ++i) d.weight[i] = next[i];
    }
    return d;
}

}

Statistics statistics(const Link& link, const Codes& codes) {
    const Characterisation& c = link.characterisation();
    double ui = c.ui_s;
    double h2_v = codes.h2 * c.h2.lsb_v;
    double h3_v = codes.h3 * c.h3.lsb_v;
    int first = link.first_cursor(), last = link.last_cursor();

    Statistics out;
    out.noise_v_rms = c.noise_v_rms;
    out.jitter_s_rms = c.jitter_s_rms;

    double distance_sum = 0.0, variance_sum = 0.0, jitter_variance_sum = 0.0, ber_sum = 0.0;
    int cases = 0;

    for (int s : {e1, e0, o1, o0}) {
        double instant = c.slicers[s].instant_s;
        int previous = (s == e1 || s == o1) ? 1 : -1;
        double threshold = link.threshold(s, codes);
        double band = c.slicers[s].sensitivity_v;

        // linear cursors and their slopes at this instant
        auto cursor = [&](int k) { return 0.5 * link.pulse_at(codes.ctle, instant + k * ui); };
        double slope_power = 0.0;
        for (int k = first; k <= last; ++k) {
            double slope = 0.5 * link.slope_at(codes.ctle, instant + k * ui);
            slope_power += slope * slope;
        }
        double jitter_noise = c.jitter_s_rms * std::sqrt(slope_power);
        double sigma = std::sqrt(c.noise_v_rms * c.noise_v_rms + jitter_noise * jitter_noise);
        jitter_variance_sum += jitter_noise * jitter_noise;

        // tap weight on each earlier decision, taken at the same instant
        int span = static_cast<int>(std::ceil(std::max(c.h2.delay_s + c.h2.settle_s, c.h3.delay_s + c.h3.settle_s) / ui)) + 2;
        std::vector<double> tap(span + 1, 0.0);
        double done2 = 0.0, done3 = 0.0;
        for (int j = 1; j <= span; ++j) {
            double r2 = Link::ramp(c.h2, j * ui), r3 = Link::ramp(c.h3, j * ui);
            tap[j] = h2_v * (r2 - done2) + h3_v * (r3 - done3);
            done2 = r2;
            done3 = r3;
        }

        // decisions that a tap acts on are enumerated, because the taps act after the summer's transfer
        std::vector<int> enumerated;
        for (int j = 2; j <= span; ++j)
            if (tap[j] != 0.0) enumerated.push_back(j);
        if (enumerated.size() > 12) throw AnalysisError("taps act on too many earlier decisions");

        std::vector<double> terms;
        for (int k = first; k <= last; ++k) {
            if (k == 0 || k == 1 || std::find(enumerated.begin(), enumerated.end(), k) != enumerated.end()) continue;
            double h = cursor(k);
            if (std::fabs(h) > 1e-9) terms.push_back(h);
        }
        Distribution isi = isi_distribution(terms);

        for (int symbol : {1, -1}) {
            double mean = 0.0, square = 0.0, errors = 0.0;
            int combinations = 1 << enumerated.size();
            for (int pattern = 0; pattern < combinations; ++pattern) {
                double linear = cursor(0) * symbol + cursor(1) * previous;
                double subtracted = tap[1] * previous;
                for (size_t e = 0; e < enumerated.size(); ++e) {
                    int d = (pattern >> e) & 1 ? 1 : -1;
                    int j = enumerated[e];
                    linear += cursor(j) * d;
                    subtracted += tap[j] * d;
                }
                for (size_t i = 0; i < isi.weight.size(); ++i) {
                    double w = isi.weight[i];
                    if (w < 1e-300) continue;
                    double v = link.summer(linear + isi.origin + i * isi.step) - subtracted;
                    mean += w * v;
                    square += w * v * v;
                    errors += w * error_probability(v, symbol, threshold, band, sigma);
                }
            }
            mean /= combinations;
            square /= combinations;
            errors /= combinations;
            distance_sum += symbol > 0 ? mean - threshold : threshold - mean;
            variance_sum += std::max(0.0, square - mean * mean);
            ber_sum += errors;
            ++cases;
        }
    }

    out.mean_distance_v = distance_sum / cases;
    out.residual_isi_v_rms = std::sqrt(variance_sum / cases);
    out.jitter_noise_v_rms = std::sqrt(jitter_variance_sum / 4);
    out.ber = ber_sum / cases;
    double spread = std::sqrt(variance_sum / cases + c.noise_v_rms * c.noise_v_rms + jitter_variance_sum / 4);
    if (out.mean_distance_v <= 0.0) out.snr_db = -INFINITY;
    else if (spread == 0.0) out.snr_db = INFINITY;
    else out.snr_db = 20.0 * std::log10(out.mean_distance_v / spread);
    return out;
}

ConditionedEye conditioned_eye(const std::vector<std::vector<double>>& traces, const std::vector<int>& current,
                               const std::vector<int>& previous) {
    if (traces.size() != current.size() || traces.size() != previous.size())
        throw AnalysisError("traces and bits differ in length");
    if (traces.empty()) throw AnalysisError("no traces to draw the eye");
    size_t points = traces[0].size();
    if (points < 3) throw AnalysisError("a trace needs three points or more");
    for (const auto& trace : traces)
        if (trace.size() != points) throw AnalysisError("traces differ in length");

    ConditionedEye out;
    for (int condition : {1, 0}) {
        std::vector<double> top(points, INFINITY), bottom(points, -INFINITY);
        int ones = 0, zeros = 0;
        for (size_t i = 0; i < traces.size(); ++i) {
            if (previous[i] != condition) continue;
            if (current[i]) {
                ++ones;
                for (size_t p = 0; p < points; ++p) top[p] = std::min(top[p], traces[i][p]);
            } else {
                ++zeros;
                for (size_t p = 0; p < points; ++p) bottom[p] = std::max(bottom[p], traces[i][p]);
            }
        }
        if (ones < 4 || zeros < 4)
            throw AnalysisError("too few bits after a " + std::to_string(condition) + " to draw its eye");

        std::vector<double> opening(points);
        for (size_t p = 0; p < points; ++p) opening[p] = top[p] - bottom[p];
        size_t widest = std::max_element(opening.begin(), opening.end()) - opening.begin();
        Eye eye;
        if (opening[widest] <= 0.0) {
            eye.height_v = opening[widest];
            eye.width_ui = 0.0;
            eye.threshold_v = 0.5 * (top[widest] + bottom[widest]);
        } else {
            double threshold = 0.5 * (top[widest] + bottom[widest]);
            auto inside = [&](size_t p) { return bottom[p] < threshold && top[p] > threshold; };
            size_t left = widest, right = widest;
            while (left > 0 && inside(left - 1)) --left;
            while (right < points - 1 && inside(right + 1)) ++right;
            eye.width_ui = static_cast<double>(right - left) / (points - 1);
            eye.height_v = opening[(left + right) / 2];
            eye.threshold_v = threshold;
        }
        (condition ? out.after_one : out.after_zero) = eye;
    }
    out.worse = out.after_one.height_v <= out.after_zero.height_v ? out.after_one : out.after_zero;
    return out;
}

ConditionedEye model_eye(const Link& link, const Codes& codes, uint64_t first, uint64_t count, int points) {
    return pattern_eye(link, codes, link.sent(), first, count, points);
}

ConditionedEye pattern_eye(const Link& link, const Codes& codes, const std::vector<int8_t>& sent, uint64_t first,
                           uint64_t count, int points) {
    const Characterisation& c = link.characterisation();
    double ui = c.ui_s;
    double centre = 0.25 * (c.slicers[e1].instant_s + c.slicers[e0].instant_s + c.slicers[o1].instant_s + c.slicers[o0].instant_s);
    double h2_v = codes.h2 * c.h2.lsb_v;
    double h3_v = codes.h3 * c.h3.lsb_v;

    // cursors of the whole record at each offset in the UI
    double record_first = -c.pulse_start_s;
    double record_last = record_first + (c.pulse[0].size() - 1) * c.pulse_step_s;
    int low = static_cast<int>(std::floor((record_first - centre - ui) / ui));
    int high = static_cast<int>(std::ceil((record_last - centre + ui) / ui));
    int span = static_cast<int>(std::ceil(std::max(c.h2.delay_s + c.h2.settle_s, c.h3.delay_s + c.h3.settle_s) / ui)) + 2;
    uint64_t reach_back = std::max(high, span + 1);
    uint64_t reach_ahead = std::max(0, -low);
    if (first < reach_back || first + count + reach_ahead > sent.size())
        throw AnalysisError("the eye's bits lie too close to the ends of the run");

    std::vector<std::vector<double>> cursor(points, std::vector<double>(high - low + 1));
    std::vector<std::vector<double>> tap(points, std::vector<double>(span + 1));
    for (int p = 0; p < points; ++p) {
        double offset = -0.5 * ui + p * ui / (points - 1);
        for (int k = low; k <= high; ++k) cursor[p][k - low] = 0.5 * link.pulse_at(codes.ctle, centre + offset + k * ui);
        double done2 = 0.0, done3 = 0.0;
        for (int j = 0; j <= span; ++j) {
            double r2 = Link::ramp(c.h2, j * ui + offset), r3 = Link::ramp(c.h3, j * ui + offset);
            tap[p][j] = h2_v * (r2 - done2) + h3_v * (r3 - done3);
            done2 = r2;
            done3 = r3;
        }
    }

    std::vector<std::vector<double>> traces(count, std::vector<double>(points));
    std::vector<int> current(count), previous(count);
    for (uint64_t i = 0; i < count; ++i) {
        uint64_t n = first + i;
        for (uint64_t back = 0; back <= reach_back; ++back)
            if (sent[n - back] == 0) throw AnalysisError("the far end was idle within the eye's bits");
        current[i] = sent[n] > 0;
        previous[i] = sent[n - 1] > 0;
        for (int p = 0; p < points; ++p) {
            double linear = 0.0;
            for (int k = low; k <= high; ++k) linear += cursor[p][k - low] * sent[n - k];
            double subtracted = 0.0;
            for (int j = 0; j <= span; ++j) subtracted += tap[p][j] * sent[n - j];
            traces[i][p] = link.summer(linear) - subtracted;
        }
    }
    return conditioned_eye(traces, current, previous);
}

}
