// Cirlock model lane

#include "lane.hpp"

#include <cmath>
#include <cstdio>
#include <limits>

#include "Vrx_logic.h"
#include "verilated.h"

namespace {

constexpr double kInfinity = std::numeric_limits<double>::infinity();
constexpr double kRefHalf = 32e-9;      // refclk 15.625 MHz
constexpr double kReset = 200e-9;       // rst_n held low from 0
constexpr double kDivider = 0.25e-9;    // ck0 rising to clk250's edge (clkdiv2 at typical)
constexpr double kStart = 2e-9;         // ring's first edge after dco_rst falls
constexpr uint64_t kRingSeed = 0x52494E47;   // the walk's seed, apart from the scenario's
constexpr uint64_t kFlickerSeed = 0x464C4B52;   // the flicker's

}  // namespace

Lane::Lane(const Params &params, const Scenario &scenario)
    : par_(params), s_(scenario), tx_(params.ui_s, scenario.ppm),
      link_(params, tx_, scenario.victim_state, scenario.aggressor_state), dco_(params),
      random_(scenario.seed), ring_random_(scenario.seed ^ kRingSeed),
      flicker_random_(scenario.seed ^ kFlickerSeed), context_(new VerilatedContext),
      top_(new Vrx_logic(context_.get())) {
    // offsets: the block run's, the stated spread (+/-spread, +/-spread/3) in a seeded order,
    // and a case's extra
    double spread[4] = {+1.0, -1.0, +1.0 / 3.0, -1.0 / 3.0};
    for (int i = 3; i > 0; --i) {
        int k = static_cast<int>(random_.uniform() * (i + 1));
        std::swap(spread[i], spread[k]);
    }
    for (int i = 0; i < 4; ++i)
        offset_[i] = par_.slicer_offset_v[i] + s_.spread_v * spread[i] + s_.extra_offset_v[i];

    centre_ = link_.pulse_centre_s();
    for (auto &cycle : history_)
        for (auto &bit : cycle) bit = 0;
    for (auto &cycle : history_t_)
        for (auto &t : cycle) t = 0.0;

    // Reset held from time 0. Verilator acts on an asynchronous reset only at its edge, so
    // rst_n starts high for one evaluation.
    release_at_ = kReset;
    top_->rst_n = 1;
    eval();
    top_->rst_n = 0;
    top_->clk250 = 0;
    top_->d4 = 0;
    top_->e4 = 0;
    logic_inputs_at_reset();
    eval();
    read_codes();
}

double simulated_bits_total = 0.0;

Lane::~Lane() {
    simulated_bits_total += t_ / par_.ui_s;
    top_->final();
}

void Lane::set_phase_step(double seconds) {
    tx_.set_step(tx_.index_near(t_) + 64, seconds);
}

void Lane::set_sinusoidal(double uipp, double hz) { tx_.set_sinusoidal(uipp, hz, t_); }

// ---------------------------------------------------------------- events

void Lane::hand_over(int64_t first_bit, double release_s, FollowRecord *into) {
    s_.rj_s = 0.0;
    noise_off_ = true;
    walk_off_ = true;
    link_.hold_before(first_bit);
    for (int slot = 0; slot < 8; ++slot)
        for (int i = 0; i < 4; ++i) history_[slot][i] = static_cast<uint8_t>(decide(i, history_t_[slot][i]));
    loading_ = true;
    load_release_at_ = release_s;
    set_load(1);
    eval();
    after_eval();
    follow_ = into;
    follow_edges_ = 0;
    if (follow_) follow_->t_handover_s = t_edge_;
}

void Lane::step() {
    double t_clock = ring_running_ ? t_edge_ + kDivider : kInfinity;
    double t_release = released_ ? kInfinity : release_at_;

    if (loading_ && load_release_at_ <= t_clock && load_release_at_ <= next_ref_ &&
        load_release_at_ <= t_release) {
        t_ = load_release_at_;
        loading_ = false;
        set_load(0);
        eval();
        after_eval();
        return;
    }

    if (next_ref_ <= t_clock && next_ref_ <= t_release) {
        t_ = next_ref_;
        next_ref_ += kRefHalf;
        refclk_ = !refclk_;
        set_refclk(refclk_);
        eval();
        after_eval();
        return;
    }
    if (t_release <= t_clock) {
        t_ = t_release;
        released_ = true;
        top_->rst_n = 1;
        eval();
        after_eval();
        return;
    }
    dco_cycle();
}

// One DCO period from the ck0 edge at t_edge_: four decisions, then the clk250 edge that
// follows it.
void Lane::dco_cycle() {
    const double t_ck0 = t_edge_;

    // a ring that latches stops here, until dco_rst
    if (stop_at_ >= 0.0 && t_ck0 >= stop_at_) {
        stop_at_ = -1.0;
        ring_running_ = false;
        ring_latched_ = true;
        t_ = t_ck0;
        return;
    }

    // period from the codes now set
    double drift = t_ck0 > drift_start_ ? drift_per_s_ * (t_ck0 - drift_start_) : 0.0;
    double vddo = t_ck0 > vddo_at_ ? vddo_mv_ : 0.0;
    period_ = dco_.period(f_codes_ * s_.dco_scale, drift, vddo);
    const double flicker = walk_off_ ? 0.0 : dco_.flicker(period_, flicker_random_);
    const double walk = walk_off_ ? 0.0 : dco_.walk(period_, ring_random_) + flicker;
    period_ += walk;
    const int prop_in_period = cells_set(prop_);

    // sampling instants and decisions: D0, E90, D180, E270
    uint8_t *decided = history_[cycle_ & 7];
    for (int i = 0; i < 4; ++i) {
        // the edge slicers sample a slow crossing: their instant is the sampling function's
        // mean (a ramp), the data slicers' its median (a step, in clock_path_s)
        const double edge = (i & 1) ? par_.edge_aperture_s - par_.aperture_s : 0.0;
        double t_clean = t_ck0 + 0.25 * i * period_ + par_.clock_path_s + edge + par_.phase_err_s[i];
        double rj = s_.rj_s * random_.normal();
        double t_s = t_clean + rj;
        decided[i] = static_cast<uint8_t>(decide(i, t_s));
        history_t_[cycle_ & 7][i] = t_clean;
        if (record_ && (i == 0 || i == 2)) {
            record_->data_t_s.push_back(t_clean);
            record_->data_rj_s.push_back(static_cast<float>(rj));
            record_->data_left_v.push_back(static_cast<float>(offset_[i] + par_.trim_v[trim_[i] + 31]));
        }
        if (i == 0) {
            // D0's phase against the centre of the bit it decides
            int64_t j = static_cast<int64_t>(std::floor((t_s - centre_) / tx_.bit_s() + 0.5));
            double phase = t_s - tx_.launch(j) - centre_;
            while (phase > 0.5 * tx_.bit_s()) phase = t_s - tx_.launch(++j) - centre_;
            while (phase < -0.5 * tx_.bit_s()) phase = t_s - tx_.launch(--j) - centre_;
            if (counting_ && d0_bit_valid_ && j - d0_bit_ != 2) ++slips_;
            d0_bit_ = j;
            d0_bit_valid_ = true;
            d0_phase_ = phase;
            d0_instant_ = t_s;
            d0_clean_ = t_clean;
            if (follow_)
                follow_->d0.push_back({j, t_s - tx_.launch(j) - 0.5 * tx_.bit_s(), t_s - follow_->t_handover_s});
        }
    }
    decisions_ += 4;
    ++cycle_;

    // clk250 edge: refclk edges before it first
    const double t_clock = t_ck0 + kDivider;
    while (next_ref_ <= t_clock) {
        t_ = next_ref_;
        next_ref_ += kRefHalf;
        refclk_ = !refclk_;
        set_refclk(refclk_);
        eval();
        after_eval();
        if (!ring_running_) return;     // the watchdog held the ring
    }
    t_ = t_clock;
    if (clk250_) {
        // falling: the deserialisers launch the groups of the last three periods
        const uint8_t *m3 = history_[(cycle_ - 4) & 7];   // cycle_ now counts the one done
        const uint8_t *m2 = history_[(cycle_ - 3) & 7];
        const uint8_t *m1 = history_[(cycle_ - 2) & 7];
        top_->d4 = static_cast<uint8_t>(m3[2] | (m2[0] << 1) | (m2[2] << 2) | (m1[0] << 3));
        top_->e4 = static_cast<uint8_t>(m3[3] | (m2[1] << 1) | (m2[3] << 2) | (m1[1] << 3));
        clk250_ = 0;
    } else {
        clk250_ = 1;
        if (follow_ && !loading_) ++follow_edges_;
    }
    top_->clk250 = clk250_;
    eval();
    int band_before = band_;
    after_eval();

    // next edge, with the kick of a band hand-off
    t_edge_ = t_ck0 + period_;
    if (band_ != band_before) t_edge_ += dco_.kick(band_before, band_);
    if (record_) {
        record_->period_s.push_back(t_edge_ - t_ck0);
        record_->walk_s.push_back(walk);
        record_->flicker_s.push_back(flicker);
        record_->prop_cells.push_back(static_cast<uint8_t>(prop_in_period));
    }
}

void Lane::eval() { top_->eval(); }

// After any change of the logic: codes, the ring's hold, and the word hooks.
void Lane::after_eval() {
    read_codes();

    int hold = dco_reset();
    if (hold && !last_hold_ && released_) ++watchdog_trips_;
    last_hold_ = hold;
    if (hold) {
        ring_running_ = false;
        ring_latched_ = false;
    } else if (!ring_running_ && !ring_latched_ && released_) {
        ring_running_ = true;
        t_edge_ = t_ + kStart;
    }

    int word_clk = top_->word_clk;
    if (word_clk && !word_clk_) on_word();
    word_clk_ = word_clk;
}

int Lane::decide(int slicer, double t) {
    if (slicer == s_.stuck_slicer) return s_.stuck_value;
    double v = link_.v(t);
    if (cal_) v *= par_.cal_leak;
    double noise = par_.slicer_noise_v > 0.0 && !noise_off_ ? par_.slicer_noise_v * random_.normal() : 0.0;
    return v - offset_[slicer] - par_.trim_v[trim_[slicer] + 31] + noise > 0.0 ? 1 : 0;
}

// ---------------------------------------------------------------- word clock

void Lane::on_word() {
    ++words_;
    int state = seq_state();
    if (last_state_ >= 0 && last_state_ < kStates)
        state_time_[last_state_] += t_ - last_word_t_;
    if (last_state_ != state && state == kFreqAcq && last_state_ != kOffsetCal && last_state_ >= 0)
        ++restarts_;
    if (status_restarts() > restarts_) restarts_ = status_restarts();
    last_word_t_ = t_;
    last_state_ = state;

    int vote = static_cast<int8_t>(static_cast<uint8_t>(top_->vote << 2)) >> 2;
    if (follow_ && !loading_)
        follow_->words.push_back({t_ - follow_->t_handover_s, follow_edges_, vote, fine(), prop_cells(),
                                  d0_bit_, d0_phase_s_tx()});

    // sign changes of the word vote, 64 words a window, while in PHASE_LOCK
    if (state == kPhaseLock) {
        if (vote != 0) {
            int sign = vote > 0 ? 1 : -1;
            if (last_sign_ != 0 && sign != last_sign_) ++window_flips_;
            last_sign_ = sign;
        }
        if (++window_words_ == 64) {
            ++flip_windows_;
            flip_sum_ += window_flips_;
            if (window_flips_ > flip_max_) flip_max_ = window_flips_;
            window_words_ = 0;
            window_flips_ = 0;
        }
    }

    if (counting_) {
        unsigned word = top_->word;
        for (int k = 0; k < 16; ++k) bert_.push((word >> k) & 1u);
    }
    if (tracing_ && words_ % static_cast<uint64_t>(trace_every_) == 0)
        trace_.push_back({t_, state, band_, fine(), d0_phase_, bert_.errors, vote, prop_cells()});
}

// The residual input offset that calibration leaves, when cal first falls.
void Lane::after_cal() {
    cal_done_ = true;
    cal_residual_v_ = 0.0;
    for (int i = 0; i < 4; ++i) {
        double left = std::fabs(offset_[i] + par_.trim_v[trim_[i] + 31]);
        if (left > cal_residual_v_) cal_residual_v_ = left;
    }
}

void Lane::read_codes() {
    int band = top_->band;
    uint8_t r = top_->r, c = top_->c, p = top_->p;
    if (band != band_ || r != r_ || c != c_ || p != prop_) {
        band_ = band;
        r_ = r;
        c_ = c;
        prop_ = p;
        f_codes_ = dco_.frequency(band_, r_, c_, prop_);
    }
    int was_cal = cal_;
    read_slicer_controls();
    if (was_cal && !cal_ && !cal_done_) after_cal();
}
