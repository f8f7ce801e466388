// Cirlock bit-level model

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane.hpp"
#include "link.hpp"
#include "params.hpp"
#include "verilated.h"

namespace {

const char *kUsage =
    "usage: cirlock_model PARAMS CASE [--option value ...]\n"
    "cases: lock, drift, phase-step, vddo-step, jtol-point, watchdog, stop-dco, train, follow, trace,\n"
    "       superpose, decode, count-stream, margin, dco-noise\n"
    "options: --ppm --bits --label --seed --rj-ps --sj-uipp --sj-hz --drift --step-ps --mv\n"
    "         --settle-us --limit-us --state-file --csv --pairs --out --extra-offset-mv I:MV\n"
    "         --stuck I:V --dco-scale K --spread-mv MV --r R --c C --stream FILE\n"
    "         --ber-level --window-words --scan-ps --scan-step-ps --scan-mv --scan-step-mv\n"
    "         --scan-samples --first-bit --release-ps --span-ns --trajectory\n";

struct Options {
    std::map<std::string, std::string> values;

    bool has(const std::string &name) const { return values.count(name) != 0; }

    double number(const std::string &name, double fallback) const {
        auto found = values.find(name);
        if (found == values.end()) return fallback;
        char *end = nullptr;
        double x = std::strtod(found->second.c_str(), &end);
        if (end == found->second.c_str() || *end != '\0' || !std::isfinite(x))
            throw std::runtime_error("option --" + name + ": '" + found->second + "' is not a number");
        return x;
    }

    std::string text(const std::string &name, const std::string &fallback) const {
        auto found = values.find(name);
        return found == values.end() ? fallback : found->second;
    }
};

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

void figure(const std::string &name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

void note(const std::string &text) {
    std::printf("# %s\n", text.c_str());
    std::fflush(stdout);
}

std::string format(const char *pattern, double a, double b = 0, double c = 0, double d = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

Scenario scenario_of(const Options &o) {
    Scenario s;
    s.ppm = o.number("ppm", 0.0);
    s.rj_s = o.number("rj-ps", 2.0) * 1e-12;
    s.seed = static_cast<uint64_t>(o.number("seed", 1));
    s.spread_v = o.number("spread-mv", 45.0) * 1e-3;
    s.dco_scale = o.number("dco-scale", 1.0);
    if (o.has("extra-offset-mv")) {
        std::string spec = o.text("extra-offset-mv", "");
        size_t colon = spec.find(':');
        if (colon == std::string::npos) throw std::runtime_error("--extra-offset-mv takes SLICER:MV");
        int i = std::stoi(spec.substr(0, colon));
        if (i < 0 || i > 3) throw std::runtime_error("--extra-offset-mv: slicer 0..3");
        s.extra_offset_v[i] = std::stod(spec.substr(colon + 1)) * 1e-3;
    }
    if (o.has("stuck")) {
        std::string spec = o.text("stuck", "");
        size_t colon = spec.find(':');
        if (colon == std::string::npos) throw std::runtime_error("--stuck takes SLICER:VALUE");
        s.stuck_slicer = std::stoi(spec.substr(0, colon));
        s.stuck_value = std::stoi(spec.substr(colon + 1)) ? 1 : 0;
        if (s.stuck_slicer < 0 || s.stuck_slicer > 3) throw std::runtime_error("--stuck: slicer 0..3");
    }
    return s;
}

void assumptions(const Params &p, const Scenario &s) {
    double ring_word = Dco(p).word_rms(p.ui_s);
    note(format("estimates: %.3g ps rms random jitter on each sampling instant, %.3g mV rms slicer noise,",
                s.rj_s * 1e12, p.slicer_noise_v * 1e3) +
         format(" slicer offsets spread +/-%.3g mV, transmitter at %+.4g ppm,", s.spread_v * 1e3, s.ppm) +
         format(" ring random walk c = %.3g s (%.3g ps rms a 16-bit word),", p.dco_rw_c_s, ring_word * 1e12) +
         format(" the array's flicker %.3g /Hz at 1 MHz, slope %.3g, %.3g kHz to %.3g MHz", p.dco_flicker_rel[0],
                p.dco_flicker_rel[1], Flicker::kLow * 1e-3, p.dco_flicker_rel[2] * 1e-6));
    figure("ring_jitter_ps_word", ring_word * 1e12);
}

// Reset to TRAINED: false if the limit passes first.
bool bring_up(Lane &lane, double limit_s) {
    double next_note = 20e-6;
    while (!lane.trained() && lane.time() < limit_s) {
        lane.step();
        if (lane.time() >= next_note) {
            note(format("t = %.0f us: state %.0f, band %.0f, fine %.0f", lane.time() * 1e6, lane.seq_state(),
                        lane.band(), lane.fine()));
            next_note += 20e-6;
        }
    }
    return lane.trained();
}

void print_bring_up(Lane &lane, bool trained) {
    figure("trained_us", trained ? lane.time() * 1e6 : 1e9);
    figure("t_offset_cal_us", lane.state_time(kOffsetCal) * 1e6);
    figure("t_freq_acq_us", lane.state_time(kFreqAcq) * 1e6);
    figure("t_phase_lock_us", lane.state_time(kPhaseLock) * 1e6);
    figure("restarts", lane.restarts());
    figure("cal_residual_mv", lane.cal_done_seen() ? lane.cal_residual_v() * 1e3 : 1e9);
    figure("cal_fail_bits", lane.cal_fail_bits());
    for (int i = 0; i < 4; ++i)
        note(format("slicer %.0f: offset %+.2f mV, trim code %+.0f", i, lane.slicer_offset_v(i) * 1e3,
                    lane.trim_code(i)));
    note(format("PHASE_LOCK: vote sign changes in 64 words: mean %.1f, most %.0f, over %.0f windows",
                lane.flip_mean(), lane.flip_max(), lane.flip_windows()));
    if (!trained) note("never trained: the lock figures below count every bit as an error");
}

// Count bits on the received words.
void count_bits(Lane &lane, double bits, const std::string &label) {
    lane.start_count();
    double next_note = 1e6;
    while (static_cast<double>(lane.bert().bits) < bits) {
        lane.step();
        if (static_cast<double>(lane.bert().bits) >= next_note) {
            note(label + format(": %.0f bits, %.0f errors, band %.0f, fine %.0f", static_cast<double>(lane.bert().bits),
                        static_cast<double>(lane.bert().errors), lane.band(), lane.fine()));
            next_note += 1e6;
        }
    }
}

// ---------------------------------------------------------------- cases

int case_lock(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    std::string label = o.text("label", "lock");
    double bits = o.number("bits", 1e7);
    Lane lane(p, s);
    bool trained = bring_up(lane, o.number("limit-us", 1000.0) * 1e-6);
    print_bring_up(lane, trained);
    count_bits(lane, bits, label);
    double errors = trained ? static_cast<double>(lane.bert().errors) : bits;
    figure("errors_" + label, errors);
    figure("slips_" + label, static_cast<double>(lane.slips()));
    figure("resyncs_" + label, static_cast<double>(lane.bert().resyncs));
    figure("bits_per_run", static_cast<double>(lane.bert().bits));
    figure("watchdog_trips", lane.watchdog_trips());
    figure("codes_beyond_table", static_cast<double>(lane.codes_beyond_table()));
    return 0;
}

// A drift of the DCO after training that carries the fine code across two band hand-offs:
// from 0 to --drift (relative; by default sized from the code table) over the counted bits.
// From a lock in band 0..3 the DCO slows (the code rises to 59, the band steps up), from band
// 4..7 it speeds up, so that both hand-offs stay inside the table.
double drift_for_two_hand_offs(const Params &p, int band, int fine) {
    std::vector<double> steps;
    for (int b = 0; b < 8; ++b)
        for (int n = 0; n < 63; ++n) steps.push_back(p.dco_f_hz[64 * b + n + 1] / p.dco_f_hz[64 * b + n] - 1.0);
    std::nth_element(steps.begin(), steps.begin() + steps.size() / 2, steps.end());
    double fine_step = steps[steps.size() / 2];
    double band_codes = std::log(p.dco_f_hz[64 * 4 + 32] / p.dco_f_hz[64 * 3 + 32]) / std::log1p(fine_step);
    bool up = band <= 3;
    double to_first = up ? 59 - fine : fine - 4;
    double codes = to_first + band_codes + 12.0;
    double total = std::pow(1.0 + fine_step, codes) - 1.0;
    return up ? -total / (1.0 + total) : total;
}

// The drift case's trace (--csv): every word from 64 before each band hand-off to 512 after it,
// and 64 words each side of every word that counted an error; a note for each hand-off with
// its codes, the D0 phase's swing after it and the errors near it.
void write_hand_offs(const std::vector<TracePoint> &trace, size_t from, const std::string &path, const Params &p) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# Cirlock model drift trace, written by the model's drift case (" << p.corner
        << "): words near each band hand-off and each error\n";
    out << "word,time_us,band,fine,prop_cells,vote,phase_ps,errors\n";
    std::vector<bool> keep(trace.size(), false);
    auto mark = [&](size_t k, long before, long after) {
        for (long j = static_cast<long>(k) - before; j <= static_cast<long>(k) + after; ++j)
            if (j >= static_cast<long>(from) && j < static_cast<long>(trace.size())) keep[j] = true;
    };
    for (size_t k = from + 1; k < trace.size(); ++k) {
        if (trace[k].band != trace[k - 1].band) {
            mark(k, 64, 512);
            double low = 1e9, high = -1e9, before_mean = 0.0;
            int n_before = 0;
            for (size_t j = k > from + 64 ? k - 64 : from; j < k; ++j, ++n_before) before_mean += trace[j].phase_s;
            before_mean /= std::max(n_before, 1);
            for (size_t j = k; j < std::min(trace.size(), k + 512); ++j) {
                low = std::min(low, trace[j].phase_s);
                high = std::max(high, trace[j].phase_s);
            }
            uint64_t e0 = trace[k > from + 64 ? k - 64 : from].errors;
            uint64_t e1 = trace[std::min(trace.size() - 1, k + 512)].errors;
            note(format("hand-off at %.2f us: band %.0f fine %.0f", trace[k].t * 1e6, trace[k - 1].band,
                        trace[k - 1].fine) +
                 format(" -> band %.0f fine %.0f,", trace[k].band, trace[k].fine) +
                 format(" D0 phase %.1f ps before, %.1f to %.1f ps in the 512 words after,", before_mean * 1e12,
                        low * 1e12, high * 1e12) +
                 format(" %.0f errors from 64 words before to 512 after", static_cast<double>(e1 - e0)));
        }
        if (trace[k].errors != trace[k - 1].errors) mark(k, 64, 64);
    }
    char line[160];
    for (size_t k = from; k < trace.size(); ++k) {
        if (!keep[k]) continue;
        const TracePoint &w = trace[k];
        std::snprintf(line, sizeof line, "%zu,%.4f,%d,%d,%d,%d,%.2f,%llu\n", k - from, w.t * 1e6, w.band, w.fine,
                      w.prop_cells, w.vote, w.phase_s * 1e12, static_cast<unsigned long long>(w.errors));
        out << line;
    }
}

int case_drift(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    double bits = o.number("bits", 1e7);
    Lane lane(p, s);
    bool trained = bring_up(lane, o.number("limit-us", 1000.0) * 1e-6);
    print_bring_up(lane, trained);
    int band_start = lane.band();
    double total = o.has("drift") ? o.number("drift", 0.0) : drift_for_two_hand_offs(p, lane.band(), lane.fine());
    note(format("drift from 0 to %+.3g %% of f over %.3g bits, from band %.0f fine %.0f", total * 100, bits,
                lane.band(), lane.fine()));
    lane.set_drift(lane.time(), total / (bits * p.ui_s));
    std::string csv = o.text("csv", "");
    if (!csv.empty()) lane.trace(true, 1);
    size_t from = lane.trace_points().size();
    count_bits(lane, bits, "drift");
    if (!csv.empty()) write_hand_offs(lane.trace_points(), from, csv, p);
    figure("errors_drift", trained ? static_cast<double>(lane.bert().errors) : bits);
    figure("slips_drift", static_cast<double>(lane.slips()));
    figure("drift_bits", static_cast<double>(lane.bert().bits));
    figure("drift_pct", total * 100);
    figure("drift_band_steps", std::abs(lane.band() - band_start));
    note(format("drift ends in band %.0f fine %.0f", lane.band(), lane.fine()));
    return 0;
}

// Settle after training, apply a disturbance, count.
Lane *settled(const Params &p, const Scenario &s, const Options &o, bool &trained) {
    Lane *lane = new Lane(p, s);
    trained = bring_up(*lane, o.number("limit-us", 1000.0) * 1e-6);
    print_bring_up(*lane, trained);
    lane->run_until(lane->time() + o.number("settle-us", 20.0) * 1e-6);
    return lane;
}

int case_phase_step(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    bool trained;
    std::unique_ptr<Lane> lane(settled(p, s, o, trained));
    double step = o.number("step-ps", 100.0) * 1e-12;
    double bits = o.number("bits", 1e6);
    note(format("transmitter phase step of %.0f ps at %.1f us", step * 1e12, lane->time() * 1e6));
    lane->start_count();
    lane->set_phase_step(step);
    count_bits(*lane, bits, "phase step");
    figure("phase_step_slips", trained ? static_cast<double>(lane->slips()) : 1e9);
    figure("phase_step_errors", trained ? static_cast<double>(lane->bert().errors) : bits);
    figure("phase_step_bits", static_cast<double>(lane->bert().bits));
    return 0;
}

int case_vddo_step(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    bool trained;
    std::unique_ptr<Lane> lane(settled(p, s, o, trained));
    double mv = o.number("mv", 1.0);
    double bits = o.number("bits", 1e6);
    note(format("vddo step of %+.2f mV at %.1f us (%.0f ppm of f)", mv, lane->time() * 1e6,
                mv * p.dco_kv_per_mv * 1e6));
    lane->start_count();
    lane->set_vddo_step(lane->time(), mv);
    count_bits(*lane, bits, "vddo step");
    figure("vddo_step_mv", mv);
    figure("vddo_step_errors", trained ? static_cast<double>(lane->bert().errors) : bits);
    figure("vddo_step_slips", static_cast<double>(lane->slips()));
    figure("vddo_step_bits", static_cast<double>(lane->bert().bits));
    return 0;
}

int case_jtol_point(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    bool trained;
    std::unique_ptr<Lane> lane(settled(p, s, o, trained));
    double uipp = o.number("sj-uipp", 0.0);
    double hz = o.number("sj-hz", 1e6);
    double bits = o.number("bits", 1e6);
    note(format("sinusoidal jitter %.4f UIpp at %.3g Hz from %.1f us", uipp, hz, lane->time() * 1e6));
    lane->set_sinusoidal(uipp, hz);
    count_bits(*lane, bits, "jitter");
    figure("sj_uipp", uipp);
    figure("sj_errors", trained ? static_cast<double>(lane->bert().errors + lane->slips()) : bits);
    figure("sj_bits", static_cast<double>(lane->bert().bits));
    return 0;
}

int case_watchdog(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    double bits = o.number("bits", 1e7);
    Lane lane(p, s);
    bool trained = bring_up(lane, o.number("limit-us", 1000.0) * 1e-6);
    print_bring_up(lane, trained);
    count_bits(lane, bits, "0 ppm");
    figure("watchdog_trips", trained ? lane.watchdog_trips() : 1e9);
    figure("errors_0ppm", trained ? static_cast<double>(lane.bert().errors) : bits);
    figure("bits_0ppm", static_cast<double>(lane.bert().bits));
    return 0;
}

// The ring latches after training: the watchdog must restart it and the lane train again.
int case_stop_dco(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    bool trained;
    std::unique_ptr<Lane> lane(settled(p, s, o, trained));
    double stop = lane->time();
    lane->stop_ring_at(stop);
    note(format("ring latched at %.1f us", stop * 1e6));
    // out of TRAINED first, then back
    double limit = stop + o.number("limit-us", 1000.0) * 1e-6;
    while (lane->trained() && lane->time() < limit) lane->step();
    bool left = !lane->trained();
    double left_at = lane->time();
    while (!lane->trained() && lane->time() < limit) lane->step();
    bool again = lane->trained();
    figure("stop_watchdog_trips", lane->watchdog_trips());
    figure("stop_left_trained_us", left ? (left_at - stop) * 1e6 : 1e9);
    figure("stop_retrained_us", again && left ? (lane->time() - stop) * 1e6 : 1e9);
    count_bits(*lane, o.number("bits", 1e5), "after restart");
    figure("stop_errors", again ? static_cast<double>(lane->bert().errors) : 1e9);
    return 0;
}

// Reset to TRAINED, a short settle and two words on, stopped just after a word clock's rising
// edge: the state and phase from which a transistor lane starts. Null if it never trained.
std::unique_ptr<Lane> at_handover(const Params &p, const Scenario &s, const Options &o) {
    bool trained;
    std::unique_ptr<Lane> lane(settled(p, s, o, trained));
    if (!trained) return nullptr;
    lane->start_count();
    while (lane->bert().bits < 16 * 2) lane->step();
    return lane;
}

int case_train(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    std::unique_ptr<Lane> lane = at_handover(p, s, o);
    if (!lane) {
        note("never trained: no state written");
        return 1;
    }
    std::string path = o.text("state-file", "");
    if (!path.empty()) {
        std::ofstream out(path);
        if (!out) throw std::runtime_error("cannot write " + path);
        out << lane->state_hex() << "\n";
    }
    int64_t j = lane->d0_bit();
    double tx_centre = lane->launch_s(j) + 0.5 * p.ui_s;
    figure("state_bits", lane->state_bits());
    std::printf("state_hex = %s\n", lane->state_hex().c_str());
    figure("tx_bit", static_cast<double>(j));
    figure("phase_tx_ps", (lane->d0_clean_s() - tx_centre) * 1e12);
    figure("phase_tx_rj_ps", (lane->d0_instant_s() - tx_centre) * 1e12);
    figure("phase_centre_ps", lane->d0_phase_s() * 1e12);
    figure("band", lane->band());
    figure("fine", lane->fine());
    figure("prop_cells", lane->prop_cells());
    for (int i = 0; i < 4; ++i) figure("trim" + std::to_string(i), lane->trim_code(i));
    figure("word_phase", lane->word_phase());
    figure("ring_edge_after_tx_ps", (lane->ring_edge_s() - lane->launch_s(j)) * 1e12);
    figure("period_ps", lane->period_s() * 1e12);
    figure("t_us", lane->time() * 1e6);
    note("phase_tx_ps: D0's sampling instant (ring o0 edge + clock path) minus the centre of");
    note("transmitted bit tx_bit (its launch + UI/2), phase_tx_rj_ps the same with its random jitter;");
    note("ring_edge_after_tx_ps: the next ring o0 rising");
    note("edge after that bit's launch; tx_bit counts from the transmitter's first bit, PRBS7 from 0x7F");
    return 0;
}

// The train case's run, then on from its handover as the transistor lane goes on: no random
// jitter or slicer noise, the transmitted bits before --first-bit held at its level (the lane's
// source before its first bit), the state loaded through ld and released --release-ps before
// the handover ring edge, for --span-ns after that edge. --state-file is the train case's: a
// state that differs from this run's stops the case. Writes each word and each D0 decision to
// --trajectory and prints the words.
int case_follow(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    std::string state_path = o.text("state-file", ""), out_path = o.text("trajectory", "");
    if (state_path.empty() || out_path.empty() || !o.has("first-bit") || !o.has("span-ns"))
        throw std::runtime_error("follow needs --state-file, --first-bit, --span-ns and --trajectory");
    std::ifstream in(state_path);
    std::string handed;
    if (!in || !(in >> handed)) throw std::runtime_error("cannot read a state from " + state_path);
    std::unique_ptr<Lane> lane = at_handover(p, s, o);
    if (!lane) {
        note("never trained: no trajectory");
        return 1;
    }
    if (lane->state_hex() != handed)
        throw std::runtime_error("the state at the handover differs from " + state_path +
                                 " (other parameters or options than the train case's)");
    double span = o.number("span-ns", 0.0) * 1e-9, release = o.number("release-ps", 300.0) * 1e-12;
    int64_t first = static_cast<int64_t>(o.number("first-bit", 0.0));
    if (span <= 0.0 || release <= 0.0) throw std::runtime_error("follow: --span-ns and --release-ps above 0");
    FollowRecord rec;
    double t_edge = lane->ring_edge_s();
    lane->hand_over(first, t_edge - release, &rec);
    lane->run_until(t_edge + span);
    if (!lane->ring_running() || rec.words.empty()) throw std::runtime_error("follow: the ring stopped");

    std::ofstream out(out_path);
    if (!out) throw std::runtime_error("cannot write " + out_path);
    out << "# Cirlock model trajectory after the handover, written by the model's follow case (" << p.corner
        << ")\n# times in ns from the handover ring edge; phases in ps against each bit's launch + half a bit\n"
        << "# word t_ns edges vote fine prop_cells d0_bit d0_phase_ps\n# d0 bit phase_ps t_ns\n";
    char line[160];
    note("word  t_ns  edges  vote  fine  prop  d0_bit  d0_phase_ps");
    for (const FollowWord &w : rec.words) {
        std::snprintf(line, sizeof line, "word %.4f %d %d %d %d %lld %.3f\n", w.t_s * 1e9, w.edges, w.vote, w.fine,
                      w.prop_cells, static_cast<long long>(w.d0_bit), w.d0_phase_s * 1e12);
        out << line;
        note(std::string(line, std::strlen(line) - 1));
    }
    for (const FollowBit &b : rec.d0) {
        std::snprintf(line, sizeof line, "d0 %lld %.3f %.4f\n", static_cast<long long>(b.bit), b.phase_s * 1e12,
                      b.t_s * 1e9);
        out << line;
    }
    figure("follow_words", static_cast<double>(rec.words.size()));
    figure("follow_d0", static_cast<double>(rec.d0.size()));
    figure("follow_first_bit", static_cast<double>(first));
    return 0;
}

int case_trace(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    Lane lane(p, s);
    lane.trace(true, 4);
    bool trained = bring_up(lane, o.number("limit-us", 1000.0) * 1e-6);
    print_bring_up(lane, trained);
    lane.run_until(lane.time() + o.number("settle-us", 20.0) * 1e-6);
    std::string path = o.text("csv", "");
    if (path.empty()) throw std::runtime_error("trace needs --csv FILE");
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# Cirlock model training trace, written by the model's trace case\n";
    out << "time_us,state,band,fine,phase_ps\n";
    for (const TracePoint &point : lane.trace_points()) {
        char line[128];
        std::snprintf(line, sizeof line, "%.4f,%d,%d,%d,%.2f\n", point.t * 1e6, point.state, point.band,
                      point.fine, point.phase_s * 1e12);
        out << line;
    }
    figure("trace_points", static_cast<double>(lane.trace_points().size()));
    return 0;
}

// Pulse superposition at given instants: each line "instant_s bit_index", the instant counted
// from the launch of transmitted bit 0; bits before 0 hold bit 0's level (a bench source).
int case_superpose(const Params &p, const Options &o) {
    std::string path = o.text("pairs", "");
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read the pairs file '" + path + "'");
    Transmitter tx(p.ui_s, 0.0);
    Link link(p, tx, static_cast<unsigned>(o.number("victim-state", 0x7F)),
              static_cast<unsigned>(o.number("aggressor-state", 0x35)));
    link.hold_before_start(true);
    std::ofstream out;
    if (o.has("out")) {
        out.open(o.text("out", ""));
        if (!out) throw std::runtime_error("cannot write " + o.text("out", ""));
        out << "# instant_s bit_index v_v margin_v\n";
    }
    std::string line;
    int count = 0, number = 0;
    double least = INFINITY, least_abs = INFINITY;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first[0] == '#') continue;
        double instant;
        long long index;
        std::string extra;
        char *end = nullptr;
        instant = std::strtod(first.c_str(), &end);
        if (*end != '\0' || !(words >> index) || (words >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": needs 'instant_s bit_index'");
        double v = link.v(instant);
        double margin = link.victim_sign(index) * v;
        if (margin < least) least = margin;
        if (std::fabs(v) < least_abs) least_abs = std::fabs(v);
        if (out.is_open()) {
            char text[128];
            std::snprintf(text, sizeof text, "%.6e %lld %.6e %.6e\n", instant, index, v, margin);
            out << text;
        }
        ++count;
    }
    if (count == 0) throw std::runtime_error(path + ": no pairs");
    figure("superposed", count);
    figure("min_margin_mv", least * 1e3);
    figure("min_abs_v_mv", least_abs * 1e3);
    return 0;
}

// The error counter on a stream of 0/1 characters (whitespace ignored).
int case_count_stream(const Params &, const Options &o) {
    std::string path = o.text("stream", "");
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read the stream file '" + path + "'");
    Bert bert;
    for (char ch; in.get(ch);) {
        if (ch == '0' || ch == '1')
            bert.push(ch - '0');
        else if (!std::isspace(static_cast<unsigned char>(ch)))
            throw std::runtime_error(path + ": a stream holds only 0 and 1");
    }
    if (bert.bits == 0) throw std::runtime_error(path + ": no bits");
    figure("stream_bits", static_cast<double>(bert.bits));
    figure("stream_errors", static_cast<double>(bert.errors));
    figure("stream_resyncs", static_cast<double>(bert.resyncs));
    return 0;
}

// Fine code from row and column words, as the array decodes them.
int case_decode(const Params &, const Options &o) {
    int r = static_cast<int>(o.number("r", -1)), c = static_cast<int>(o.number("c", -1));
    if (r < 0 || r > 255 || c < 0 || c > 255) throw std::runtime_error("decode needs --r and --c, 0..255");
    figure("fine", fine_cells_on(static_cast<uint8_t>(r), static_cast<uint8_t>(c)));
    return 0;
}

// ---------------------------------------------------------------- sampling phase and margins

double q_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

struct Spread {
    double mean = 0.0, rms = 0.0, peak = 0.0;   // peak: largest |x - mean|
};

Spread spread_of(const std::vector<double> &x, size_t from, size_t to) {
    Spread s;
    double n = static_cast<double>(to - from);
    for (size_t k = from; k < to; ++k) s.mean += x[k] / n;
    for (size_t k = from; k < to; ++k) {
        double d = x[k] - s.mean;
        s.rms += d * d / n;
        s.peak = std::max(s.peak, std::fabs(d));
    }
    s.rms = std::sqrt(s.rms);
    return s;
}

// x minus its centred moving mean over 2 half + 1 points, and that mean, for k in [half, n - half)
void split_by_mean(const std::vector<double> &x, size_t half, std::vector<double> &fast,
                   std::vector<double> &slow) {
    std::vector<double> sum(x.size() + 1, 0.0);
    for (size_t k = 0; k < x.size(); ++k) sum[k + 1] = sum[k] + x[k];
    fast.assign(x.size(), 0.0);
    slow.assign(x.size(), 0.0);
    for (size_t k = half; k + half < x.size(); ++k) {
        slow[k] = (sum[k + half + 1] - sum[k - half]) / static_cast<double>(2 * half + 1);
        fast[k] = x[k] - slow[k];
    }
}

// Edge of the region around index `from` where ber <= level, stepping by `dir`; interpolated
// in log(ber) between grid points. Returns the grid's end if it never rises above level.
double edge_at(const std::vector<double> &grid, const std::vector<double> &ber, size_t from, int dir,
               double level) {
    size_t k = from;
    while (true) {
        size_t next = k + dir;
        if ((dir < 0 && k == 0) || next >= grid.size()) return grid[k];
        if (ber[next] > level) {
            double a = std::log(std::max(ber[k], 1e-300)), b = std::log(ber[next]);
            double f = (std::log(level) - a) / (b - a);
            return grid[k] + f * (grid[next] - grid[k]);
        }
        k = next;
    }
}

// After training at --ppm, --bits counted: the data sampling instant against the eye centre
// (the victim pulse's centre), split into the proportional path's dither, the fine code's
// (delta-sigma) wander, the ring's own random walk and the slow rest; then the estimated error rate of the data decisions
// against an extra phase and an extra slicer offset, from the recorded instants, the corner's
// slicer noise and the random jitter. Both scans shift the data slicers alone: the edge
// slicers, and so the loop, stay as they were.
int case_margin(const Params &p, const Options &o) {
    Scenario s = scenario_of(o);
    assumptions(p, s);
    double bits = o.number("bits", 2e6);
    double level = o.number("ber-level", 1e-7);
    double window_words = o.number("window-words", 64);
    double scan_ps = o.number("scan-ps", 500), step_ps = o.number("scan-step-ps", 5);
    double scan_mv = o.number("scan-mv", 300), step_mv = o.number("scan-step-mv", 1);
    double scan_samples = o.number("scan-samples", 1e5);
    std::string csv = o.text("csv", "");
    if (bits < 1e5 || window_words < 1 || step_ps <= 0 || step_mv <= 0 || scan_samples < 1 || level <= 0)
        throw std::runtime_error("margin: --bits >= 1e5, positive steps, --window-words >= 1");

    bool trained;
    std::unique_ptr<Lane> lane(settled(p, s, o, trained));
    if (!trained) {
        note("never trained: no sampling phase, no margins");
        for (const char *name : {"phase_mean_ps", "phase_rms_ps", "phase_pk_ps", "dither_bb_pk_ps",
                                 "wander_ds_pk_ps", "slow_pk_ps", "h_margin_ui", "v_half_eye_mv"})
            figure(name, 1e9);
        return 1;
    }
    CycleRecord rec;
    lane->record(&rec);
    count_bits(*lane, bits, "margin");
    lane->record(nullptr);
    size_t cycles = rec.period_s.size();
    if (rec.data_t_s.size() != 2 * cycles || cycles < 1000)
        throw std::runtime_error("margin: the ring stopped while recording");

    // D0's phase each cycle, against the centre of the bit it decides
    Transmitter tx(p.ui_s, s.ppm);
    Link link(p, tx, s.victim_state, s.aggressor_state);
    const double centre = link.pulse_centre_s(), bit = tx.bit_s();
    auto nearest = [&](double t) {
        int64_t j = static_cast<int64_t>(std::floor((t - centre) / bit + 0.5));
        while (t - tx.launch(j) - centre > 0.5 * bit) ++j;
        while (t - tx.launch(j) - centre < -0.5 * bit) --j;
        return j;
    };
    std::vector<double> phase(cycles), phase_rj(cycles), prop(cycles), fine(cycles), ring(cycles), flick(cycles);
    double prop_sum = 0.0, fine_sum = 0.0, ring_sum = 0.0, flick_sum = 0.0;
    for (size_t k = 0; k < cycles; ++k) {
        double t = rec.data_t_s[2 * k];
        phase[k] = t - tx.launch(nearest(t)) - centre;
        phase_rj[k] = phase[k] + rec.data_rj_s[2 * k];
        // period = 1 / (f(band, n) (1 + prop_rel m)) + walk: the proportional cells' share of
        // it is -period prop_rel m, the ring's walk its own; the rest, against two transmitted
        // bits, is the fine code's
        prop[k] = prop_sum;
        fine[k] = fine_sum;
        ring[k] = ring_sum;
        flick[k] = flick_sum;
        flick_sum += rec.flicker_s[k];
        double coded = rec.period_s[k] - rec.walk_s[k];
        double share = -coded * p.dco_prop_rel * rec.prop_cells[k];
        prop_sum += share;
        ring_sum += rec.walk_s[k];
        fine_sum += coded - share - 2.0 * bit;
    }
    size_t half = static_cast<size_t>(window_words * 8 / 2);
    if (2 * half + 1 >= cycles) throw std::runtime_error("margin: --bits too few for --window-words");
    std::vector<double> prop_fast, prop_slow, fine_fast, fine_slow, ring_fast, ring_slow, slow(cycles);
    split_by_mean(prop, half, prop_fast, prop_slow);
    split_by_mean(fine, half, fine_fast, fine_slow);
    split_by_mean(ring, half, ring_fast, ring_slow);
    std::vector<double> flick_fast, flick_slow;
    split_by_mean(flick, half, flick_fast, flick_slow);
    size_t from = half, to = cycles - half;
    Spread total = spread_of(phase, from, to), with_rj = spread_of(phase_rj, from, to);
    for (size_t k = from; k < to; ++k) slow[k] = prop_slow[k] + fine_slow[k] + ring_slow[k];
    Spread slow_s = spread_of(slow, from, to);
    Spread bb = spread_of(prop_fast, from, to), ds = spread_of(fine_fast, from, to);
    Spread rw = spread_of(ring_fast, from, to), fl = spread_of(flick_fast, from, to);
    double split_error = 0.0;
    for (size_t k = from; k < to; ++k) {
        double parts = prop_fast[k] + fine_fast[k] + ring_fast[k] + slow[k] - bb.mean - ds.mean - rw.mean -
                       slow_s.mean;
        split_error = std::max(split_error, std::fabs(phase[k] - total.mean - parts));
    }
    note(format("D0 phase against the pulse centre over %.0f cycles (moving mean of %.0f words out of each path)",
                static_cast<double>(to - from), window_words));
    figure("phase_cycles", static_cast<double>(to - from));
    figure("phase_mean_ps", total.mean * 1e12);
    figure("phase_rms_ps", total.rms * 1e12);
    figure("phase_pk_ps", total.peak * 1e12);
    figure("phase_rj_rms_ps", with_rj.rms * 1e12);
    figure("phase_rj_pk_ps", with_rj.peak * 1e12);
    figure("dither_bb_rms_ps", bb.rms * 1e12);
    figure("dither_bb_pk_ps", bb.peak * 1e12);
    figure("wander_ds_rms_ps", ds.rms * 1e12);
    figure("wander_ds_pk_ps", ds.peak * 1e12);
    figure("ring_walk_rms_ps", rw.rms * 1e12);
    figure("ring_walk_pk_ps", rw.peak * 1e12);
    figure("array_flicker_rms_ps", fl.rms * 1e12);

    // the walk as simulated: rms a period, and over each word's eight periods
    double period_sq = 0.0, word_sq = 0.0;
    size_t words = cycles / 8;
    for (size_t k = 0; k < cycles; ++k) period_sq += rec.walk_s[k] * rec.walk_s[k];
    for (size_t w = 0; w < words; ++w) {
        double sum = 0.0;
        for (size_t k = 8 * w; k < 8 * w + 8; ++k) sum += rec.walk_s[k];
        word_sq += sum * sum;
    }
    figure("ring_walk_period_rms_ps", std::sqrt(period_sq / static_cast<double>(cycles)) * 1e12);
    figure("ring_walk_word_rms_ps", std::sqrt(word_sq / static_cast<double>(words)) * 1e12);
    double flick_word_sq = 0.0;
    for (size_t w = 0; w < words; ++w) {
        double sum = 0.0;
        for (size_t k = 8 * w; k < 8 * w + 8; ++k) sum += rec.flicker_s[k];
        flick_word_sq += sum * sum;
    }
    figure("array_flicker_word_rms_ps", std::sqrt(flick_word_sq / static_cast<double>(words)) * 1e12);
    figure("slow_rms_ps", slow_s.rms * 1e12);
    figure("slow_pk_ps", slow_s.peak * 1e12);
    figure("split_error_ps", split_error * 1e12);

    // estimated error rate: each data decision a Gaussian tail in noise and in the random
    // jitter through the slope of v, over evenly spaced decisions of the run
    size_t n_data = rec.data_t_s.size();
    size_t stride = std::max<size_t>(1, static_cast<size_t>(std::ceil(n_data / scan_samples)));
    std::vector<double> t_k, left_k, sign_k;
    for (size_t k = 2 * from; k < 2 * to; k += stride) {
        t_k.push_back(rec.data_t_s[k]);
        left_k.push_back(rec.data_left_v[k]);
        sign_k.push_back(link.victim_sign(nearest(rec.data_t_s[k])));
    }
    const double dt = 1e-12, n2 = p.slicer_noise_v * p.slicer_noise_v, rj2 = s.rj_s * s.rj_s;
    auto rate = [&](double shift_s, double extra_v) {
        double sum = 0.0;
        for (size_t k = 0; k < t_k.size(); ++k) {
            double t = t_k[k] + shift_s;
            double v = link.v(t), slope = (link.v(t + dt) - link.v(t - dt)) / (2 * dt);
            double sigma = std::sqrt(n2 + slope * slope * rj2);
            sum += q_tail(sign_k[k] * (v - left_k[k] - extra_v) / sigma);
        }
        return sum / static_cast<double>(t_k.size());
    };
    std::vector<double> grid_t, ber_t, grid_v, ber_v;
    int nt = static_cast<int>(std::floor(scan_ps / step_ps)), nv = static_cast<int>(std::floor(scan_mv / step_mv));
    for (int k = -nt; k <= nt; ++k) {
        grid_t.push_back(k * step_ps);
        ber_t.push_back(rate(k * step_ps * 1e-12, 0.0));
    }
    // the vertical scan: v and its slope at each decision once, then the offsets
    std::vector<double> m_k(t_k.size()), sigma_k(t_k.size());
    for (size_t k = 0; k < t_k.size(); ++k) {
        double v = link.v(t_k[k]), slope = (link.v(t_k[k] + dt) - link.v(t_k[k] - dt)) / (2 * dt);
        m_k[k] = v - left_k[k];
        sigma_k[k] = std::sqrt(n2 + slope * slope * rj2);
    }
    for (int k = -nv; k <= nv; ++k) {
        double extra = k * step_mv * 1e-3, sum = 0.0;
        for (size_t i = 0; i < t_k.size(); ++i) sum += q_tail(sign_k[i] * (m_k[i] - extra) / sigma_k[i]);
        grid_v.push_back(k * step_mv);
        ber_v.push_back(sum / static_cast<double>(t_k.size()));
    }
    double at_centre = ber_t[nt];
    double left = 0, right = 0, low = 0, high = 0;
    if (at_centre <= level) {
        left = edge_at(grid_t, ber_t, nt, -1, level);
        right = edge_at(grid_t, ber_t, nt, +1, level);
        low = edge_at(grid_v, ber_v, nv, -1, level);
        high = edge_at(grid_v, ber_v, nv, +1, level);
    } else {
        note("the estimated rate at the sampling point is above the level: no margin");
    }
    note(format("estimated rates over %.0f data decisions, %.3g mV rms slicer noise, %.3g ps rms random jitter",
                static_cast<double>(t_k.size()), p.slicer_noise_v * 1e3, s.rj_s * 1e12));
    figure("scan_decisions", static_cast<double>(t_k.size()));
    figure("ber_level", level);
    figure("ber_at_centre", at_centre);
    figure("h_left_ps", left);
    figure("h_right_ps", right);
    figure("h_margin_ui", (right - left) * 1e-12 / p.ui_s);
    figure("v_low_mv", low);
    figure("v_high_mv", high);
    figure("v_half_eye_mv", std::min(high, -low));
    if (!csv.empty()) {
        std::ofstream out(csv);
        if (!out) throw std::runtime_error("cannot write " + csv);
        out << "# Cirlock model margin scan, written by the model's margin case (" << p.corner << ", "
            << s.ppm << " ppm)\n";
        out << "axis,offset,ber_estimate\n";
        char line[96];
        for (size_t k = 0; k < grid_t.size(); ++k) {
            std::snprintf(line, sizeof line, "phase_ps,%.3f,%.6e\n", grid_t[k], ber_t[k]);
            out << line;
        }
        for (size_t k = 0; k < grid_v.size(); ++k) {
            std::snprintf(line, sizeof line, "offset_mv,%.3f,%.6e\n", grid_v[k], ber_v[k]);
            out << line;
        }
    }
    return 0;
}

// The DCO's noise generators alone at the nominal period (two bits): the array's flicker as
// relative frequency, --bits / 2 periods from --seed. Prints the timing variance of the flicker
// over windows of 8 periods (a word), 80 and 800, and with --out writes each word's mean of y,
// one a line, for a spectrum.
int case_dco_noise(const Params &p, const Options &o) {
    const double period = 2.0 * p.ui_s;
    const double periods = std::floor(o.number("bits", 2e6) / 2.0);
    if (periods < 8000) throw std::runtime_error("dco-noise: --bits 16000 or more");
    Dco dco(p);
    Random random(static_cast<uint64_t>(o.number("seed", 1)) ^ 0x464C4B52);
    std::string out_path = o.text("out", "");
    std::ofstream out;
    if (!out_path.empty()) {
        out.open(out_path);
        if (!out) throw std::runtime_error("cannot write " + out_path);
        out << "# Cirlock model: the array's flicker as relative frequency, each word's mean of y (" << p.corner
            << ", period " << period << " s, 8 periods a word)\n";
    }
    const int windows[3] = {8, 80, 800};
    double sums[3] = {0, 0, 0}, sq[3] = {0, 0, 0}, count[3] = {0, 0, 0};
    double word_y = 0.0;
    char line[48];
    for (long k = 0; k < static_cast<long>(periods); ++k) {
        double x = dco.flicker(period, random);
        word_y += -x / period / 8.0;
        for (int w = 0; w < 3; ++w) {
            sums[w] += x;
            if ((k + 1) % windows[w] == 0) {
                sq[w] += sums[w] * sums[w];
                count[w] += 1;
                sums[w] = 0.0;
            }
        }
        if ((k + 1) % 8 == 0) {
            if (out) {
                std::snprintf(line, sizeof line, "%.6e\n", word_y);
                out << line;
            }
            word_y = 0.0;
        }
    }
    simulated_bits_total += 2.0 * periods;
    figure("flicker_periods", periods);
    figure("flicker_var_8_s2", sq[0] / count[0]);
    figure("flicker_var_80_s2", sq[1] / count[1]);
    figure("flicker_var_800_s2", sq[2] / count[2]);
    figure("flicker_word_ps", std::sqrt(sq[0] / count[0]) * 1e12);
    return 0;
}

int run_case(const std::string &which, const Params &p, const Options &o);

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(1, argv);
    if (argc < 3) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    try {
        Options o;
        for (int k = 3; k < argc; k += 2) {
            std::string name = argv[k];
            if (name.rfind("--", 0) != 0 || k + 1 >= argc)
                throw std::runtime_error("options go as --name value: '" + name + "'");
            o.values[name.substr(2)] = argv[k + 1];
        }
        std::string which = argv[2];
        Params p = read_params(argv[1]);
        std::printf("# corner %s, case %s\n", p.corner.c_str(), which.c_str());
        double start = cpu_seconds();
        int status = run_case(which, p, o);
        double cpu = cpu_seconds() - start;
        figure("sim_bits", simulated_bits_total);
        figure("cpu_s", cpu);
        if (cpu > 0 && simulated_bits_total > 0) figure("bits_per_s", simulated_bits_total / cpu);
        return status;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "cirlock_model: error: %s\n", error.what());
        return 1;
    }
}

namespace {

int run_case(const std::string &which, const Params &p, const Options &o) {
    if (which == "lock") return case_lock(p, o);
    if (which == "drift") return case_drift(p, o);
    if (which == "phase-step") return case_phase_step(p, o);
    if (which == "vddo-step") return case_vddo_step(p, o);
    if (which == "jtol-point") return case_jtol_point(p, o);
    if (which == "watchdog") return case_watchdog(p, o);
    if (which == "stop-dco") return case_stop_dco(p, o);
    if (which == "train") return case_train(p, o);
    if (which == "follow") return case_follow(p, o);
    if (which == "trace") return case_trace(p, o);
    if (which == "superpose") return case_superpose(p, o);
    if (which == "decode") return case_decode(p, o);
    if (which == "count-stream") return case_count_stream(p, o);
    if (which == "margin") return case_margin(p, o);
    if (which == "dco-noise") return case_dco_noise(p, o);
    throw std::runtime_error("unknown case '" + which + "'");
}

}  // namespace
