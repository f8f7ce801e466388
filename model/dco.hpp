// Cirlock model DCO
#pragma once

#include <cmath>
#include <cstdint>
#include <vector>

#include "params.hpp"
#include "random.hpp"

// Cells on in the fine array: cell (i, j) is on when r[i] | (r[i-1] & c'[j]), r[-1] = 1,
// c' = c in even rows and ~c in odd rows.
inline int fine_cells_on(uint8_t r, uint8_t c) {
    int count = 0;
    for (int i = 0; i < 8; ++i) {
        bool row_on = (r >> i) & 1u;
        bool previous = i == 0 ? true : ((r >> (i - 1)) & 1u);
        for (int j = 0; j < 8; ++j) {
            bool column = (c >> j) & 1u;
            if (i & 1) column = !column;
            if (row_on || (previous && column)) ++count;
        }
    }
    return count;
}

inline int cells_set(uint8_t bits) {
    int count = 0;
    for (; bits; bits &= bits - 1) ++count;
    return count;
}

// The array's flicker as relative frequency noise y, one value a ring period: one-sided
// density F (1 MHz / f)^alpha from kLow to the record's top (1 / the ring-noise run's span; c
// holds what is above). A sum of first-order Gauss-Markov terms, two a decade from kLow to the
// top, term j of density 4 s_j^2 tau_j / (1 + (2 pi f tau_j)^2) with s_j^2 in proportion to
// f_j^(1 - alpha), scaled to the target in the log mean over the band: within 10 % of it from
// 3 kLow to top / 3; its soft edges add 13 to 28 % to the hard band's timing variance.
// A term whose corner is below a hundredth of the word rate moves once a word (8 periods).
class Flicker {
public:
    static constexpr double kLow = 1e3;

    Flicker(double f1, double alpha, double top, double period) {
        if (!(f1 > 0) || !(top > kLow) || !(period > 0)) return;
        const double pi = 3.14159265358979323846;
        const int n = static_cast<int>(std::ceil(2.0 * std::log10(top / kLow))) + 1;
        std::vector<double> fc(n), w(n);
        for (int j = 0; j < n; ++j) {
            fc[j] = kLow * std::pow(top / kLow, static_cast<double>(j) / (n - 1));
            w[j] = std::pow(fc[j], 1.0 - alpha);
        }
        // the scale: the log mean of target over sum, 200 points in the band
        double log_ratio = 0.0;
        for (int k = 0; k < 200; ++k) {
            double f = kLow * std::pow(top / kLow, k / 199.0), sum = 0.0;
            for (int j = 0; j < n; ++j) {
                double tau = 1.0 / (2 * pi * fc[j]);
                sum += 4 * w[j] * tau / (1 + std::pow(2 * pi * f * tau, 2));
            }
            log_ratio += std::log(f1 * std::pow(1e6 / f, alpha) / sum) / 200.0;
        }
        const double scale = std::exp(log_ratio);
        for (int j = 0; j < n; ++j) {
            Term t;
            t.stride = fc[j] < 0.01 / (8 * period) ? 8 : 1;
            double tau = 1.0 / (2 * pi * fc[j]);
            t.a = std::exp(-t.stride * period / tau);
            t.sigma = std::sqrt(scale * w[j]);
            t.drive = t.sigma * std::sqrt(1 - t.a * t.a);
            terms_.push_back(t);
        }
    }

    bool on() const { return !terms_.empty(); }

    // y for the next period; the terms start in their stationary state
    double next(Random &random) {
        double y = 0.0;
        for (Term &t : terms_) {
            if (!t.started) {
                t.x = t.sigma * random.normal();
                t.started = true;
            } else if (count_ % t.stride == 0) {
                t.x = t.a * t.x + t.drive * random.normal();
            }
            y += t.x;
        }
        ++count_;
        return y;
    }

private:
    struct Term {
        int stride = 1;
        double a = 0, sigma = 0, drive = 0, x = 0;
        bool started = false;
    };
    std::vector<Term> terms_;
    uint64_t count_ = 0;
};

class Dco {
public:
    explicit Dco(const Params &params)
        : p_(params), flicker_(params.dco_flicker_rel.size() == 3 ? params.dco_flicker_rel[0] : 0.0,
                               params.dco_flicker_rel.size() == 3 ? params.dco_flicker_rel[1] : 1.0,
                               params.dco_flicker_rel.size() == 3 ? params.dco_flicker_rel[2] : 0.0,
                               2.0 * params.ui_s) {}

    // frequency for the codes, before drift and supply: the table times the proportional cells
    double frequency(int band, uint8_t r, uint8_t c, uint8_t prop) {
        int n = fine_cells_on(r, c);
        if (n > 63) {
            ++codes_beyond_table;
            n = 63;
        }
        return p_.dco_f_hz[64 * band + n] * (1.0 + p_.dco_prop_rel * cells_set(prop));
    }

    // period with drift (relative) and the vddo step (mV) applied
    double period(double f_codes, double drift, double vddo_mv) const {
        return 1.0 / (f_codes * (1.0 + drift) * (1.0 + p_.dco_kv_per_mv * vddo_mv));
    }

    // edge shift of a band change: the kick up for each band up, the kick down for each band down
    double kick(int band_before, int band_after) const {
        int steps = band_after - band_before;
        return steps > 0 ? p_.dco_kick_s * steps : p_.dco_kick_down_s * -steps;
    }

    // the ring's own random walk over one period: variance c T; none drawn when c is 0
    double walk(double period, Random &random) const {
        return p_.dco_rw_c_s > 0.0 ? std::sqrt(p_.dco_rw_c_s * period) * random.normal() : 0.0;
    }

    // the array's flicker over one period: the edge moves by -y T (a faster ring comes sooner)
    double flicker(double period, Random &random) { return flicker_.on() ? -flicker_.next(random) * period : 0.0; }

    // rms of the walk over one 16-bit word
    double word_rms(double ui) const { return std::sqrt(p_.dco_rw_c_s * 16.0 * ui); }

    long codes_beyond_table = 0;

private:
    const Params &p_;
    Flicker flicker_;
};
