// Cirlock model parameters
#pragma once

#include <string>
#include <vector>

struct Params {
    std::string corner;
    double ui_s = 0;
    double pulse_dt_s = 0;
    double victim_t0_s = 0;
    std::vector<double> victim;
    double victim_mid_v = 0;
    double aggressor_t0_s = 0;
    std::vector<double> aggressor;
    std::vector<double> dco_f_hz;          // 512: index 64 * band + fine
    double dco_prop_rel = 0;
    double dco_kick_s = 0;                 // a band step up: the next edge later by this
    double dco_kick_down_s = 0;            // a band step down
    double dco_kv_per_mv = 0;
    double dco_rw_c_s = 0;                 // ring's random walk: timing error variance c tau after tau
    std::vector<double> dco_flicker_rel;   // 3: the array's flicker as relative frequency noise:
                                           // density at 1 MHz (1/Hz), slope, top of its band (Hz)
    double clock_path_s = 0;
    std::vector<double> phase_err_s;       // 4: D0, E90, D180, E270
    double slicer_noise_v = 0;
    std::vector<double> slicer_offset_v;   // 4
    std::vector<double> trim_v;            // 63: code -31..+31
    double cal_leak = 0;
    double aperture_s = 0;                 // data slicers' instant (a step), inside clock_path_s
    double edge_aperture_s = 0;            // edge slicers' instant (a ramp at the data's slope)
};

// Read a parameter file; throws std::runtime_error naming the file and line on any fault.
Params read_params(const std::string &path);
