// Cirlock model logic ports

#include <cstdio>
#include <string>

#include "Vrx_logic.h"
#include "lane.hpp"

// Development stand-in for the first-cut logic (no sequencer, calibration or watchdog yet).

void Lane::logic_inputs_at_reset() {
    top_->c_int = 11;
    top_->c_prop = 3;
    top_->band_up = 0;
    top_->band_dn = 0;
    top_->ld_state = 0;
}

void Lane::read_slicer_controls() {
    for (int i = 0; i < 4; ++i) trim_[i] = 0;
    cal_ = 0;
}

void Lane::set_refclk(int) {}

int Lane::watchdog_status() const { return 0; }

bool Lane::trained() const { return words_ > 3000; }

int Lane::seq_state() const { return words_ > 3000 ? kTrained : kPhaseLock; }

int Lane::cal_fail_bits() const { return 0; }

int Lane::word_phase() const { return static_cast<int>(top_->state & 3u); }

int Lane::state_bits() const { return 43; }

std::string Lane::state_hex() const {
    char text[32];
    std::snprintf(text, sizeof text, "%011llx", static_cast<unsigned long long>(top_->state));
    return text;
}
