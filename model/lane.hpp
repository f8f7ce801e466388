// Cirlock model lane
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "bert.hpp"
#include "dco.hpp"
#include "link.hpp"
#include "params.hpp"
#include "random.hpp"

class Vrx_logic;
class VerilatedContext;

// What the far end, the slicers and the DCO do in one run, besides the parameters.
struct Scenario {
    double ppm = 0.0;                 // transmitter frequency offset, > 0 = faster
    double rj_s = 2e-12;              // random jitter on each sampling instant, rms
    double sj_uipp = 0.0;             // transmitter's sinusoidal jitter
    double sj_hz = 1e6;
    double sj_start_s = 0.0;          // instant from which it is applied (after training)
    uint64_t seed = 1;
    unsigned victim_state = 0x7F;     // PRBS7 start states, as the lane bench
    unsigned aggressor_state = 0x35;
    double spread_v = 45e-3;          // slicer offset spread, +/- across the four slicers
    double extra_offset_v[4] = {0, 0, 0, 0};
    int stuck_slicer = -1;            // a slicer whose decision never changes
    int stuck_value = 0;
    double dco_scale = 1.0;           // every code's frequency times this
};

// Sequencer states, as the logic encodes them
enum SeqState { kOffsetCal = 0, kFreqAcq = 1, kPhaseLock = 2, kTrained = 3, kStates = 4 };

// What the margin case keeps of each DCO cycle and data decision after training
struct CycleRecord {
    std::vector<double> period_s;      // ring period, with a band hand-off's kick and the walk
    std::vector<double> walk_s;        // the ring's random walk in it, the array's flicker included
    std::vector<double> flicker_s;     // the array's flicker in it
    std::vector<uint8_t> prop_cells;   // proportional cells on during it
    std::vector<double> data_t_s;      // D0 then D180 instants, before random jitter
    std::vector<float> data_rj_s;      // the random jitter each one had
    std::vector<float> data_left_v;    // slicer offset left after its trim
};

// What the follow case keeps after the handover: each word and each D0 decision. Times from
// the handover ring edge; phases against the bit's launch + half a bit, as the lane bench states
// them.
struct FollowWord {
    double t_s;
    int edges;          // clk250 rising edges since the load's release, this one included
    int vote;
    int fine;
    int prop_cells;
    int64_t d0_bit;
    double d0_phase_s;
};

struct FollowBit {
    int64_t bit;
    double phase_s;
    double t_s;
};

struct FollowRecord {
    double t_handover_s = 0.0;
    std::vector<FollowWord> words;
    std::vector<FollowBit> d0;
};

struct TracePoint {
    double t;
    int state;
    int band;
    int fine;
    double phase_s;
    uint64_t errors;    // counted so far
    int vote;
    int prop_cells;
};

// DCO periods simulated by every lane of this process, for the rate printed
extern double simulated_bits_total;

class Lane {
public:
    Lane(const Params &params, const Scenario &scenario);
    ~Lane();

    // one event: a refclk edge, the reset's release, or a DCO cycle with its clk250 edge
    void step();
    void run_until(double t_stop) {
        while (t_ < t_stop) step();
    }

    // disturbances from an instant on
    void set_drift(double start_s, double per_s) { drift_start_ = start_s; drift_per_s_ = per_s; }
    void set_vddo_step(double at_s, double mv) { vddo_at_ = at_s; vddo_mv_ = mv; }
    void set_phase_step(double seconds);
    void set_sinusoidal(double uipp, double hz);
    void stop_ring_at(double t) { stop_at_ = t; }

    // The transistor lane's start from this lane's state: random jitter, slicer noise and the
    // ring's random walk off,
    // the transmitted bits before first_bit held at its level (the bench's source before its
    // first bit) and the decisions still in the deserialisers made again on that signal, the
    // logic's state loaded through ld at once and ld released at release_s; then each word and
    // D0 decision recorded into `into`.
    void hand_over(int64_t first_bit, double release_s, FollowRecord *into);

    // error counting on the received words
    void start_count() { bert_ = Bert(); counting_ = true; slips_ = 0; }
    const Bert &bert() const { return bert_; }
    uint64_t slips() const { return slips_; }
    void trace(bool on, int every_words) { tracing_ = on; trace_every_ = every_words; }
    void record(CycleRecord *into) { record_ = into; }
    const std::vector<TracePoint> &trace_points() const { return trace_; }

    // observations
    double time() const { return t_; }
    bool trained() const;
    int seq_state() const;
    bool ring_running() const { return ring_running_; }
    double state_time(int s) const { return state_time_[s]; }
    int restarts() const { return restarts_; }
    int flip_windows() const { return flip_windows_; }
    int flip_max() const { return flip_max_; }
    double flip_mean() const { return flip_windows_ ? flip_sum_ / flip_windows_ : 0.0; }
    int watchdog_trips() const { return watchdog_trips_; }
    bool cal_done_seen() const { return cal_done_; }
    double cal_residual_v() const { return cal_residual_v_; }
    int cal_fail_bits() const;
    int band() const { return band_; }
    int fine() const { return fine_cells_on(r_, c_); }
    int prop_cells() const { return cells_set(prop_); }
    int trim_code(int i) const { return trim_[i]; }
    double slicer_offset_v(int i) const { return offset_[i]; }
    double d0_phase_s() const { return d0_phase_; }              // against the pulse centre
    int64_t d0_bit() const { return d0_bit_; }
    double d0_instant_s() const { return d0_instant_; }
    double d0_clean_s() const { return d0_clean_; }             // before random jitter
    double ring_edge_s() const { return t_edge_; }
    double period_s() const { return period_; }
    double launch_s(int64_t j) { return tx_.launch(j); }
    double pulse_centre_s() const { return centre_; }
    int word_phase() const;
    std::string state_hex() const;
    int state_bits() const;
    uint64_t decisions() const { return decisions_; }
    long codes_beyond_table() const { return dco_.codes_beyond_table; }

private:
    // the logic's ports (logic_ports.cpp)
    void logic_inputs_at_reset();
    void read_slicer_controls();
    void set_refclk(int level);
    int dco_reset() const;
    int status_restarts() const;     // STATUS restarts[2:0], saturating at 7
    void set_load(int level);        // ld; raised with ld_state = the logic's own state

    void eval();
    void after_eval();
    void dco_cycle();
    void on_word();
    void after_cal();
    void read_codes();
    int decide(int slicer, double t);
    double d0_phase_s_tx() { return d0_instant_ - tx_.launch(d0_bit_) - 0.5 * tx_.bit_s(); }

    const Params &par_;
    Scenario s_;
    Transmitter tx_;
    Link link_;
    Dco dco_;
    Random random_;
    Random ring_random_;              // the ring's walk, apart so that c leaves the rest unchanged
    Random flicker_random_;           // the array's flicker, apart as well
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;

    // time and clocks
    double t_ = 0.0;
    double next_ref_ = 0.0;
    double release_at_ = 0.0;
    bool released_ = false;
    bool ring_running_ = false;
    bool ring_latched_ = false;
    double t_edge_ = 0.0;
    double period_ = 2e-9;
    bool loading_ = false;
    double load_release_at_ = 0.0;
    double stop_at_ = -1.0;
    uint64_t cycle_ = 0;
    int clk250_ = 0;
    int refclk_ = 0;
    int word_clk_ = 0;

    // disturbances
    double drift_start_ = 1e9, drift_per_s_ = 0.0;
    double vddo_at_ = 1e9, vddo_mv_ = 0.0;

    // codes the logic drives
    int band_ = 0;
    uint8_t r_ = 0, c_ = 0, prop_ = 0;
    int trim_[4] = {0, 0, 0, 0};
    int cal_ = 0;
    double f_codes_ = 500e6;

    // slicers
    double offset_[4];
    uint8_t history_[8][4];
    double history_t_[8][4];          // their instants, before random jitter
    bool noise_off_ = false;
    bool walk_off_ = false;
    uint64_t decisions_ = 0;

    // D0's sampling phase
    double centre_ = 0.0;
    double d0_phase_ = 0.0;
    double d0_instant_ = 0.0;
    double d0_clean_ = 0.0;
    int64_t d0_bit_ = 0;
    bool d0_bit_valid_ = false;
    uint64_t slips_ = 0;

    // words
    Bert bert_;
    bool counting_ = false;
    uint64_t words_ = 0;
    bool tracing_ = false;
    int trace_every_ = 1;
    std::vector<TracePoint> trace_;
    CycleRecord *record_ = nullptr;
    FollowRecord *follow_ = nullptr;
    int follow_edges_ = 0;
    double state_time_[kStates] = {0, 0, 0, 0};
    double last_word_t_ = 0.0;
    int last_state_ = -1;
    int restarts_ = 0;
    int watchdog_trips_ = 0;
    int last_hold_ = 1;
    int last_sign_ = 0, window_words_ = 0, window_flips_ = 0;
    int flip_windows_ = 0, flip_max_ = 0;
    double flip_sum_ = 0.0;
    bool cal_done_ = false;
    double cal_residual_v_ = -1.0;
};
