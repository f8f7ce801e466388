// Cirlock model parameter reader

#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace {

struct Record {
    std::vector<double> *values;
    double *value;
    size_t min_count;
    size_t max_count;
};

[[noreturn]] void reject(const std::string &path, int line, const std::string &why) {
    std::ostringstream text;
    text << path;
    if (line > 0)
        text << ":" << line;
    text << ": " << why;
    throw std::runtime_error(text.str());
}

bool parse_number(const std::string &word, double &out) {
    const char *start = word.c_str();
    char *end = nullptr;
    out = std::strtod(start, &end);
    return end != start && *end == '\0' && std::isfinite(out);
}

}  // namespace

Params read_params(const std::string &path) {
    Params p;
    std::map<std::string, Record> records = {
        {"ui_s", {nullptr, &p.ui_s, 1, 1}},
        {"pulse_dt_s", {nullptr, &p.pulse_dt_s, 1, 1}},
        {"victim_t0_s", {nullptr, &p.victim_t0_s, 1, 1}},
        {"victim", {&p.victim, nullptr, 2, 1000000}},
        {"victim_mid_v", {nullptr, &p.victim_mid_v, 1, 1}},
        {"aggressor_t0_s", {nullptr, &p.aggressor_t0_s, 1, 1}},
        {"aggressor", {&p.aggressor, nullptr, 2, 1000000}},
        {"dco_f_hz", {&p.dco_f_hz, nullptr, 512, 512}},
        {"dco_prop_rel", {nullptr, &p.dco_prop_rel, 1, 1}},
        {"dco_kick_s", {nullptr, &p.dco_kick_s, 1, 1}},
        {"dco_kick_down_s", {nullptr, &p.dco_kick_down_s, 1, 1}},
        {"dco_kv_per_mv", {nullptr, &p.dco_kv_per_mv, 1, 1}},
        {"dco_rw_c_s", {nullptr, &p.dco_rw_c_s, 1, 1}},
        {"dco_flicker_rel", {&p.dco_flicker_rel, nullptr, 3, 3}},
        {"clock_path_s", {nullptr, &p.clock_path_s, 1, 1}},
        {"phase_err_s", {&p.phase_err_s, nullptr, 4, 4}},
        {"slicer_noise_v", {nullptr, &p.slicer_noise_v, 1, 1}},
        {"slicer_offset_v", {&p.slicer_offset_v, nullptr, 4, 4}},
        {"trim_v", {&p.trim_v, nullptr, 63, 63}},
        {"cal_leak", {nullptr, &p.cal_leak, 1, 1}},
        {"aperture_s", {nullptr, &p.aperture_s, 1, 1}},
        {"edge_aperture_s", {nullptr, &p.edge_aperture_s, 1, 1}},
    };

    std::ifstream in(path);
    if (!in)
        reject(path, 0, "cannot open the parameter file");

    std::map<std::string, bool> seen;
    bool corner_seen = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string name;
        if (!(words >> name) || name[0] == '#')
            continue;

        std::vector<std::string> rest;
        for (std::string word; words >> word;)
            rest.push_back(word);

        if (name == "corner") {
            if (corner_seen)
                reject(path, number, "record corner given twice");
            if (rest.size() != 1)
                reject(path, number, "record corner needs exactly one word");
            p.corner = rest[0];
            corner_seen = true;
            continue;
        }

        auto found = records.find(name);
        if (found == records.end())
            reject(path, number, "unknown record '" + name + "'");
        if (seen[name])
            reject(path, number, "record " + name + " given twice");
        seen[name] = true;

        const Record &record = found->second;
        if (rest.size() < record.min_count || rest.size() > record.max_count) {
            std::ostringstream why;
            why << "record " << name << " has " << rest.size() << " values, needs "
                << record.min_count;
            if (record.max_count != record.min_count)
                why << " or more";
            reject(path, number, why.str());
        }
        std::vector<double> values;
        for (const std::string &word : rest) {
            double x;
            if (!parse_number(word, x))
                reject(path, number, "record " + name + ": '" + word + "' is not a number");
            values.push_back(x);
        }
        if (record.value)
            *record.value = values[0];
        else
            *record.values = values;
    }

    // every record present
    if (!corner_seen)
        reject(path, 0, "record corner is missing");
    const std::map<std::string, std::string> hints = {
        {"dco_kick_down_s", " (the band hand-off's kick down; dco_kick_s is the kick up only)"},
        {"dco_rw_c_s", " (the ring's random-walk constant in s; 0 turns it off and must be given)"},
        {"dco_flicker_rel", " (the array's flicker below the ring-noise run's span: density at 1 MHz in 1/Hz, slope,"
                            " top of its band in Hz; a density of 0 turns it off and must be given)"},
        {"edge_aperture_s", " (the edge slicers' instant for the data's own crossing;"
                            " aperture_s is the data slicers' from a step)"},
    };
    for (const auto &entry : records)
        if (!seen[entry.first]) {
            auto hint = hints.find(entry.first);
            reject(path, 0, "record " + entry.first + " is missing" + (hint == hints.end() ? "" : hint->second));
        }

    // ranges the model relies on
    if (!(p.ui_s > 0 && p.pulse_dt_s > 0))
        reject(path, 0, "ui_s and pulse_dt_s must be positive");
    for (double f : p.dco_f_hz)
        if (!(f > 0))
            reject(path, 0, "dco_f_hz holds a frequency that is not positive");
    if (p.slicer_noise_v < 0)
        reject(path, 0, "slicer_noise_v is negative");
    if (p.cal_leak < 0)
        reject(path, 0, "cal_leak is negative");
    if (p.dco_rw_c_s < 0)
        reject(path, 0, "dco_rw_c_s is negative");
    // A constant above 1e-12 s (126 ps rms a word) is a unit slip, not a ring.
    if (p.dco_rw_c_s > 1e-12)
        reject(path, 0, "dco_rw_c_s is above 1e-12 s: not a ring's random-walk constant in seconds");
    // The flicker: a density above 1e-9 /Hz at 1 MHz (30 ns rms a word) is a unit slip.
    const double f1 = p.dco_flicker_rel[0], alpha = p.dco_flicker_rel[1], top = p.dco_flicker_rel[2];
    if (f1 < 0 || f1 > 1e-9)
        reject(path, 0, "dco_flicker_rel: the density at 1 MHz must be 0 to 1e-9 /Hz (relative frequency)");
    if (f1 > 0 && !(alpha >= 0.5 && alpha <= 2.0))
        reject(path, 0, "dco_flicker_rel: the slope must be 0.5 to 2");
    if (f1 > 0 && !(top >= 1e4 && top <= 1e9))
        reject(path, 0, "dco_flicker_rel: the top of the band must be 1e4 to 1e9 Hz");
    // Both instants are one slicer's sampling function, its median and its mean: apart by more
    // than 50 ps they are not.
    if (!(std::fabs(p.edge_aperture_s - p.aperture_s) <= 50e-12))
        reject(path, 0, "edge_aperture_s is over 50 ps from aperture_s: not the same slicer's instants");
    return p;
}
