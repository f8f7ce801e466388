#!/usr/bin/env python3
"""The Cirlock lane from the model's state"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import blockruns  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

UI = 1e-9
BITS_CHECKED = 128        # 32 frames of 4 bits: every PRBS7 pattern once, and one more bit
PHASE_LIMIT = 20e-12      # refuse to count beyond this (design review R3)
FILL = 3e-9              # the channel fills (the pulse is down to 1e-4 of its peak 2 ns after launch)
CHECK_AFTER = 12e-9       # first checked frame this long after the logic starts
TX_SEED = 0x7F            # PRBS7 start states of the victim and the aggressor (the model's)
AGG_SEED = 0x35
SIGN_SHIFT = 100e-12      # the sign runs: transmitter this much early and late
SIGN_AFTER = 25e-9        # each sign run goes on this long after the logic starts
SIGN_WORKERS = 2          # the two sign runs side by side
SIGN_CORNER = "tt_027C_1v80"
# data later than the model's phase: the clock samples early and must vote to slow down
# (negative in bbpd_vote's convention); data earlier: the clock samples late, vote to speed up
SIGN_RUNS = (("late_data", SIGN_SHIFT, -1), ("early_data", -SIGN_SHIFT, +1))
REFCLK_PERIOD = 64e-9     # 15.625 MHz
MODEL = ROOT / "build" / "model" / "cirlock_model"

CODES = blockruns.LANE_CODES
TRIMS = blockruns.TRIM_PORTS
# d_cosim vectors of rtl/cosim/rx_cosim.sv, most significant bit first
DIN = ["refclk", "ld", "rst_n", "clk250", "e3", "e2", "e1", "e0", "d3", "d2", "d1", "d0"]
DOUT = ["trained"] + [f"vote{i}" for i in range(5, -1, -1)] + \
       [f"word{i}" for i in range(15, -1, -1)] + ["word_clk", "dco_rst", "cal_b", "cal"] + \
       [f"trim{s}_{b}" for s in range(3, -1, -1) for b in range(5, -1, -1)] + \
       [f"p{i}" for i in range(7, -1, -1)] + [f"c{i}" for i in range(7, -1, -1)] + \
       [f"r{i}" for i in range(7, -1, -1)] + ["b2", "b1", "b0"]
# ivlng maps the one output list across the wrapper's three output ports in their order
LANE_DRIVEN = set(CODES) | set(TRIMS) | {"dco_rst", "cal", "cal_b"}
LANE_OUTPUTS = {"d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3", "clk250", "clk250_b"}


class LaneError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def fail(message):
    print(f"lane.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def ngspice(deck_path, text, **kw):
    deck_path = Path(deck_path)
    deck_path.write_text(text)
    try:
        return spicerun.run(deck_path, deck_path.parent, **kw)
    except spicerun.SpiceError as error:
        raise LaneError(str(error)) from error


def vec(raw, *names):
    for name in names:
        for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            if key in raw:
                return raw[key]
    raise LaneError(f"the raw file has none of {names}")


# ---------------------------------------------------------------------------------------------
# the model

def build_model():
    """make -s model under the model bench's lock."""
    try:
        model_bench.build_model()
    except model_bench.BenchError as error:
        raise LaneError(str(error)) from error


def run_model(params, case, folder, *options):
    if not MODEL.exists():
        raise LaneError(f"no model binary {MODEL} (make model)")
    done = subprocess.run([str(MODEL), str(params), case, *map(str, options)], cwd=folder,
                          capture_output=True, text=True)
    (Path(folder) / f"model_{case}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        notes = [line[2:] for line in done.stdout.splitlines() if line.startswith("# ")][-3:]
        raise LaneError(f"the model's {case} case failed: "
                        f"{'; '.join(notes + [done.stderr.strip()[-300:]]).strip('; ')}")
    figures = spicerun.values_of(done.stdout)
    hexes = re.findall(r"(?m)^state_hex = ([0-9a-fA-F]+)\s*$", done.stdout)
    return figures, (hexes[0] if hexes else None)


def train(folder, params, ppm):
    """The model to TRAINED with the transistor lane's own slicers: the block runs' offsets and
    no stated spread (the lane's slicers have no mismatch), the transmitter at `ppm`."""
    state = Path(folder) / "logic_state.txt"
    figures, state_hex = run_model(params, "train", folder, "--state-file", state,
                                   "--spread-mv", 0, "--ppm", ppm)
    need = ["tx_bit", "phase_tx_ps", "band", "fine", "prop_cells", "trim0", "trim1", "trim2",
            "trim3", "ring_edge_after_tx_ps", "period_ps"]
    missing = [name for name in need if name not in figures]
    if missing or not state.exists():
        raise LaneError(f"the model's train case gave no {', '.join(missing) or 'state file'}")
    return figures


def superpose(folder, params, instants, indices):
    """The model's pulse superposition at instants counted from bit 0's launch (its own
    transmitter, bit j launched at j UI)."""
    pairs = Path(folder) / "superpose_pairs.txt"
    out = Path(folder) / "superpose_out.txt"
    pairs.write_text("".join(f"{t:.9e} {j}\n" for t, j in zip(instants, indices)))
    run_model(params, "superpose", folder, "--pairs", pairs, "--out", out)
    table = np.loadtxt(out, comments="#", ndmin=2)
    if table.shape[0] != len(instants):
        raise LaneError("the model's superposition returned a different number of instants")
    return table[:, 2]


def pulse_centre(params):
    """Delay from a bit's launch to its pulse centre (midpoint of the half-peak crossings)."""
    p = params["victim"]
    k = int(np.argmax(p))
    half = p[k] / 2
    rise = next(i - 1 + (half - p[i - 1]) / (p[i] - p[i - 1]) for i in range(k, 0, -1)
                if p[i - 1] <= half)
    fall = next(i + (p[i] - half) / (p[i] - p[i + 1]) for i in range(k, len(p) - 1)
                if p[i + 1] <= half)
    return float(params["victim_t0_s"][0] + (rise + fall) / 2 * params["pulse_dt_s"][0])


# ---------------------------------------------------------------------------------------------
# the DCO start run: the lane at the model's codes, its state at a ring edge

def state_layout(path=ROOT / "rtl" / "rx_pkg.sv"):
    """Field (lsb, width) of the logic's state, read from rx_pkg's localparams NAME_L, NAME_N."""
    text = Path(path).read_text()
    lsb = dict(re.findall(r"localparam\s+int\s+(\w+)_L\s*=\s*(\d+)", text))
    width = dict(re.findall(r"localparam\s+int\s+(\w+)_N\s*=\s*(\d+)", text))
    fields = {name: (int(lsb[name]), int(width[name])) for name in lsb if name in width}
    need = {"P", "ACC", "INTEG", "BAND", "TRIM", "SEQ"}
    if not need <= set(fields):
        raise LaneError(f"rx_pkg.sv lacks the state fields {sorted(need - set(fields))}")
    return fields


def decode_state(text, fields):
    """The DCO codes and trims that the logic drives right after loading the state: band, the
    fine code of a load (integer part, plus one when the accumulator is below the fraction, as
    dsm1 loads it), the eight p bits and the four signed trim codes."""
    value = int(text.strip(), 16)

    def get(name):
        lo, n = fields[name]
        return (value >> lo) & ((1 << n) - 1)
    integ, acc = get("INTEG"), get("ACC")
    fine = (integ >> 12) + (1 if acc < (integ & 0xFFF) else 0)
    if not 0 <= fine <= 63:
        raise LaneError(f"the state's fine code {fine} is outside 0..63")
    trims = []
    for k in range(4):
        code = (get("TRIM") >> (6 * k)) & 0x3F
        trims.append((code & 0x1F) * (1 if code & 0x20 else -1))
    return {"band": get("BAND"), "fine": fine, "p_bits": [(get("P") >> k) & 1 for k in range(8)],
            "trims": trims, "seq": get("SEQ")}


def code_levels(folder, figures):
    """The codes of the start run, from the state file, checked against the model's figures."""
    state = decode_state((Path(folder) / "logic_state.txt").read_text(), state_layout())
    model = (int(figures["band"]), int(round(figures["fine"])), int(figures["prop_cells"]),
             [int(figures[f"trim{s}"]) for s in range(4)])
    mine = (state["band"], state["fine"], sum(state["p_bits"]), state["trims"])
    if model != mine:
        raise LaneError(f"the model's codes {model} differ from its state file's {mine}")
    return state["band"], state["fine"], state["p_bits"], state["trims"]


def start_run(folder, header, cells, figures, vdd):
    """Lane at the handed-over codes from rest (dco_rst released): every node at o0's rising
    edge after the settle, the ring period, and ck0's delay after that edge."""
    band, fine, prop, trims = code_levels(folder, figures)
    cycles = 2
    tstop = blockruns.SETTLE + (cycles + 1.5) * 2.2e-9
    # every node is saved, from shortly before the settle ends
    text = blockruns.lane_dc_deck(header, cells, band, fine, prop, tstop, ["all"],
                                  title="DCO start run for the lane", trims=trims,
                                  tstart=blockruns.SETTLE - 0.2e-9)
    sub = Path(folder) / "start"
    sub.mkdir(parents=True, exist_ok=True)
    done = ngspice(sub / "start.sp", text, raw="dcrun.raw")
    raw = rawfile.read(sub / "dcrun.raw")
    t = raw["time"]
    vring = vec(raw, "xlane.xdco.vring")
    edges = measure.crossings(t, vec(raw, "xlane.xdco.o0") - vring / 2, 0.0)
    edges = edges[edges > blockruns.SETTLE]
    if len(edges) < cycles + 1:
        raise LaneError("the DCO start run gave too few ring edges")
    period = float((edges[cycles] - edges[0]) / cycles)
    t_ic = float(edges[0])
    ck0 = measure.crossings(t, vec(raw, "xlane.ck0"), vdd / 2)
    ck0_after = float(ck0[ck0 > t_ic][0] - t_ic)
    ic, nodeset = {}, {}
    for name, values in raw.items():
        m = re.match(r"^v\((.+)\)$", name) or re.match(r"^([a-z0-9_.]+)$", name)
        if not m or name == "time" or "#" in name or name.startswith("i("):
            continue
        node = m.group(1)
        if not node.startswith("xlane.") and node not in LANE_OUTPUTS:
            continue
        (ic if node.startswith("xlane.xdco.") else nodeset)[node] = float(np.interp(t_ic, t, values))
    return {"ic": ic, "nodeset": nodeset, "period_s": period, "ck0_after_s": ck0_after,
            "freq_hz": 1 / period, "cpu_s": done.cpu_s}


# ---------------------------------------------------------------------------------------------
# the lane deck

def link_lines(j0, t0, nbits, bit):
    """Victim from model bit j0 launched at t0, aggressor half a UI later, the coupled channel."""
    victim = prbs.prbs7(127 + nbits, TX_SEED)
    aggressor = prbs.prbs7(127 + nbits, AGG_SEED)
    shift = j0 % 127
    victim, aggressor = victim[shift:shift + nbits], aggressor[shift:shift + nbits]
    return [
        "* victim transmitter: the model's PRBS7 from bit j0 on; aggressor on the neighbouring",
        "* trace, its own PRBS7, edges half a UI after the victim's",
        *blockruns.link(prbs.pwl(victim, ui=bit, t0=t0),
                        prbs.pwl(aggressor, ui=bit, t0=t0 + bit / 2)),
    ], victim


def lane_deck(header, cells, start, j0, tx_t0, nbits, t_release, tstop, raw, vdd, bit):
    lines, victim = link_lines(j0, tx_t0, nbits, bit)
    din_d = " ".join(f"{n}_d" for n in DIN)
    dout_d = " ".join(f"{n}_d" for n in DOUT)
    deck = [
        "* Cirlock lane: transmitter, channel, the transistor lane and the logic in d_cosim",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/dco.sp",
        f".include {ROOT}/spice/lane.sp",
        f".include {ROOT}/bench/link.sp",
        "vdd vdd 0 {vdd}",
        "* vddo: the DCO's own supply pin, at the corner's vdd",
        "vddo vddo 0 {vdd}",
        *lines,
        f"xlane padp padn cal cal_b {' '.join(CODES)} dco_rst {' '.join(TRIMS)}"
        " d0 d1 d2 d3 e0 e1 e2 e3 clk250 clk250_b vdd vddo 0 lane",
        "* the logic: state load held while the channel fills, reset released; refclk 15.625 MHz",
        "* through 1 kohm",
        f"vld lds 0 PWL(0 {{vdd}} {t_release:.6e} {{vdd}} {t_release + 50e-12:.6e} 0)",
        "rld lds ld 1k",
        "cld ld 0 5f",
        "vrst rst_n 0 {vdd}",
        f"vref refs 0 pulse(0 {{vdd}} 5n 200p 200p {REFCLK_PERIOD / 2 - 200e-12:.4e}"
        f" {REFCLK_PERIOD:.4e})",
        "rref refs refclk 1k",
        "cref refclk 0 5f",
        f"aadc [ {' '.join(DIN)} ] [ {din_d} ] adc_in",
        ".model adc_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p",
        f"alogic [ {din_d} ] [ {dout_d} ] rxlogic",
        "* d_cosim (rtl/cosim/rx_cosim.sv): node lists most significant bit first; output delay",
        "* after a Verilog event 1 ps (the model's default is 1 ns)",
        '.model rxlogic d_cosim simulation="ivlng" sim_args=["rx_cosim.vvp"] delay=1p',
        f"adac [ {dout_d} ] [ {' '.join(DOUT)} ] dac_out",
        f".model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}"
        " t_rise=20p t_fall=20p",
        "* outputs that drive no block end in light loads",
        *[f"rl{n} {n} 0 1meg" for n in DOUT if n not in LANE_DRIVEN],
        "* DCO nodes from the start run at o0's rising edge; every other lane node set near its",
        "* value there, so that the operating point converges without gmin stepping",
    ]
    deck += [f".ic v({node})={volts:.6f}" for node, volts in sorted(start["ic"].items())]
    deck += [f".nodeset v({node})={volts:.6f}" for node, volts in sorted(start["nodeset"].items())]
    saves = ["v(xlane.inp)", "v(xlane.inn)", "v(xlane.ck0)", "v(xlane.ck180)",
             "v(xlane.xdco.o0)", "v(xlane.xdco.vring)", "v(clk250)", "v(d0)", "v(d1)", "v(d2)",
             "v(d3)", "v(word_clk)", "v(trained)", "v(cal)", "i(vdd)", "i(vddo)"] + \
            [f"v(vote{k})" for k in range(6)]
    deck += [
        f".save {' '.join(saves)}",
        "* KLU and a 20 ps step ceiling: 35 % less CPU than the default solver at 10 ps in a",
        "* 40 ns trial. rshunt: 10 Gohm from every node to ground stops the time step collapsing",
        "* on microvolt ringing in a flip-flop's body network",
        ".options klu rshunt=1e10",
        f".tran 5p {tstop:.4e} 0 20p",
        ".control",
        "set filetype=binary",
        "rusage",
        "run",
        "rusage",
        f"write {raw} {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n", victim


def build_logic(folder):
    files = [ROOT / line.strip() for line in (ROOT / "rtl" / "files.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    done = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o",
                           str(Path(folder) / "rx_cosim.vvp"), "-s", "rx_cosim",
                           *map(str, files), str(ROOT / "rtl" / "cosim" / "rx_cosim.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LaneError(f"iverilog failed: {done.stderr.strip()}")


def placement(figures, start, shift, bit=UI):
    """Where the lane's transmitter goes: model bit j launches ring_edge_after_tx before the
    lane's ring edge K (the first after the fill), plus `shift` (> 0: data later, clock early).
    bit: the transmitter's bit time (UI at 0 ppm)."""
    period = start["period_s"]
    k = int(np.ceil(FILL / period))
    t_edge = k * period
    j = int(figures["tx_bit"])
    t_j = t_edge - figures["ring_edge_after_tx_ps"] * 1e-12 + shift
    back = int(np.floor(t_j / bit))
    j0, t0 = j - back, t_j - back * bit
    return {"j0": j0, "t0": t0, "t_edge": t_edge, "launch0": t0 - j0 * bit,
            "t_release": t_edge - 0.3e-9, "bit": bit}


# ---------------------------------------------------------------------------------------------
# analysis

def lane_instants(raw, aperture, vdd):
    t = raw["time"]
    both = np.concatenate([measure.crossings(t, vec(raw, "xlane.ck0"), vdd / 2),
                           measure.crossings(t, vec(raw, "xlane.ck180"), vdd / 2)])
    return np.sort(both) + aperture


def votes_of(raw, vdd, lo, hi, after=0.5e-9):
    """The logic's word votes (two's complement from the bridges), read `after` each rising
    word clock in (lo, hi): the vote register loads on that edge."""
    t = raw["time"]
    bits = [vec(raw, f"vote{k}") for k in range(6)]
    clocks = measure.crossings(t, vec(raw, "word_clk"), vdd / 2)
    votes = []
    for tw in clocks[(clocks > lo) & (clocks + after < hi)]:
        value = sum((int(np.interp(tw + after, t, bits[k]) > vdd / 2) << k) for k in range(6))
        votes.append(value - 64 if value >= 32 else value)
    return votes


def analyse(folder, raw, victim, place, centre, aperture, vdd, figures):
    """Bit check, eye, margin, energy and the sampling phase against the model's."""
    t = raw["time"]
    vd = vec(raw, "xlane.inp") - vec(raw, "xlane.inn")
    samples = lane_instants(raw, aperture, vdd)
    # deserialiser frames at clk250's rising edge, where the logic captures them
    edges = measure.crossings(t, vec(raw, "clk250"), vdd / 2)
    edges = edges[edges > place["t_release"] + CHECK_AFTER]
    nframes = BITS_CHECKED // 4
    if len(edges) < nframes:
        raise LaneError(f"only {len(edges)} clk250 edges after the settle; the DCO or divider"
                        " stopped")
    edges = edges[:nframes]
    dq = [vec(raw, f"d{k}") for k in range(4)]
    received, capture = [], []
    for tc in edges:
        for k in range(4):
            received.append(int(np.interp(tc, t, dq[k]) > vdd / 2))
            capture.append(tc)
    errors, offset = measure.check_bits(received, prbs.prbs7(127, TX_SEED))
    # the lane bit behind each received bit: same PRBS7 position, the latest whose centre
    # reached the sampler at least 1 ns before its capture
    lane_launch0 = place["t0"]                      # lane bit 0 is model bit j0
    shift = place["j0"] % 127
    bit = place["bit"]
    centres, indices = [], []
    for i, tc in enumerate(capture):
        k = (offset + i - shift) % 127
        while lane_launch0 + centre + (k + 127) * bit <= tc - UI:
            k += 127
        indices.append(place["j0"] + k)
        centres.append(lane_launch0 + centre + k * bit)
    centres = np.array(centres)
    pos = np.clip(np.searchsorted(samples, centres), 1, len(samples) - 1)
    own = np.where(np.abs(samples[pos] - centres) < np.abs(samples[pos - 1] - centres),
                   samples[pos], samples[pos - 1])
    labels = [victim[j - place["j0"]] for j in indices]
    theta, low1, high0 = measure.fold_eye(t, vd, own, labels)
    width, centre_ui, height = measure.eye_figures(theta, low1, high0)
    signs = np.where(np.array(labels) == 1, 1.0, -1.0)
    lane_margin = signs * np.interp(own, t, vd)
    lo_t, hi_t = own[0] - UI / 2, own[-1] + UI / 2
    win = (t >= lo_t) & (t <= hi_t)
    e_vdd = float(np.trapezoid(-vdd * vec(raw, "vdd#branch", "i(vdd)")[win], t[win]))
    e_vddo = float(np.trapezoid(-vdd * vec(raw, "vddo#branch", "i(vddo)")[win], t[win]))
    # the lane's phase as the model states it: D0/D180 instant minus its bit's launch + UI/2
    launch = lane_launch0 + (np.array(indices) - place["j0"]) * bit
    phase = own - launch - bit / 2
    np.savez(folder / "eye.npz", t=t[win], vd=vd[win], own=own, labels=np.array(labels),
             theta=theta, low1=low1, high0=high0)
    return {"errors": errors, "received": len(received), "own": own, "indices": indices,
            "labels": labels, "lane_margin": lane_margin, "height": height, "width": width,
            "centre_ui": centre_ui, "energy_pj": (e_vdd + e_vddo) / len(own) * 1e12,
            "energy_vdd_pj": e_vdd / len(own) * 1e12, "energy_vddo_pj": e_vddo / len(own) * 1e12,
            "phase": phase, "after_launch": own - launch,
            "votes": votes_of(raw, vdd, lo_t, hi_t)}


# ---------------------------------------------------------------------------------------------

def prepare(folder, header, cells, corner, vdd, ppm):
    """Block runs, the model to TRAINED, the DCO start run."""
    say("lane: block runs")
    params_path = blockruns.measure(folder / "blocks", header, cells, corner)
    params = blockruns.read_params(params_path)
    say("lane: the model to TRAINED")
    build_model()
    figures = train(folder, params_path, ppm)
    for name in ("band", "fine", "prop_cells", "trim0", "trim1", "trim2", "trim3", "tx_bit",
                 "phase_tx_ps", "ring_edge_after_tx_ps"):
        say(f"model_{name} = {figures[name]:.6g}")
    say("lane: DCO start run at the model's codes")
    start = start_run(folder, header, cells, figures, vdd)
    say(f"start_run_cpu_s = {start['cpu_s']:.1f}")
    say(f"start_freq_mhz = {start['freq_hz'] / 1e6:.4f}")
    say(f"start_ck0_after_o0_ps = {start['ck0_after_s'] * 1e12:.2f}")
    build_logic(folder)
    return params_path, params, figures, start


def run_lane(folder, header, cells, start, figures, place, tstop, name, vdd):
    nbits = int(np.ceil((tstop - place["t0"]) / place["bit"])) + 2
    deck, victim = lane_deck(header, cells, start, place["j0"], place["t0"], nbits,
                             place["t_release"], tstop, f"{name}.raw", vdd, place["bit"])
    done = ngspice(folder / f"{name}.sp", deck, raw=f"{name}.raw")
    if "rx_cosim: ERROR" in done.log or "rx_cosim: band" not in done.log:
        raise LaneError(f"the logic did not load the model's state (log {folder / name}.log)")
    say(f"{name}_cpu_s = {done.cpu_s:.1f}")
    op = re.findall(r"(?i)gmin stepping", done.log)
    say(f"{name}_gmin_stepping = {len(op)}")
    return rawfile.read(folder / f"{name}.raw"), victim


def main_lane(folder, header, cells, corner, vdd, ppm):
    params_path, params, figures, start = prepare(folder, header, cells, corner, vdd, ppm)
    if corner != SIGN_CORNER:
        lane_from(folder, header, cells, params_path, params, figures, start, vdd, ppm)
        return
    # the sign runs go with the typical lane, from the same handed-over state, beside it
    with ThreadPoolExecutor(max_workers=1) as side:
        signs = side.submit(sign_runs, folder, header, cells, dict(figures), dict(start), vdd, ppm)
        lane_from(folder, header, cells, params_path, params, figures, start, vdd, ppm)
        signs.result()


def lane_from(folder, header, cells, params_path, params, figures, start, vdd, ppm=0.0):
    """The lane from a handed-over state, its analysis against the model."""
    aperture = float(params["aperture_s"][0])
    centre = pulse_centre(params)
    place = placement(figures, start, 0.0, UI / (1 + ppm * 1e-6))
    tstop = place["t_release"] + CHECK_AFTER + (BITS_CHECKED + 12) * UI
    say(f"lane: the transistor lane, {tstop * 1e9:.1f} ns")
    raw, victim = run_lane(folder, header, cells, start, figures, place, tstop, "lane", vdd)
    report_lane(folder, raw, victim, place, params_path, params, figures, vdd)


def handover_phase(samples, place, centre, count=4):
    """The lane's phase as the model states it (data sampling instant less its bit's launch and
    half a bit) over its first `count` data sampling instants after the handover edge."""
    bit, t0 = place["bit"], place["t0"]
    first = samples[samples >= place["t_edge"]][:count]
    if len(first) < count:
        raise LaneError("too few data sampling instants after the handover")
    k = np.floor((first - t0 - centre) / bit + 0.5)
    return float(np.mean(first - t0 - k * bit - bit / 2))


def report_lane(folder, raw, victim, place, params_path, params, figures, vdd):
    aperture = float(params["aperture_s"][0])
    centre = pulse_centre(params)
    a = analyse(folder, raw, victim, place, centre, aperture, vdd, figures)
    model_phase = figures["phase_tx_ps"] * 1e-12
    phase_start = handover_phase(lane_instants(raw, aperture, vdd), place, centre)
    # the model's data sampling instants: its handover phase carried on at each bit (the model
    # prints no trajectory after the handover)
    phase_error = float(np.sqrt(np.mean((a["phase"] - model_phase) ** 2)))
    # each instant as its offset from its own bit's launch, on the model's transmitter
    model_v = superpose(folder, params_path, np.array(a["indices"]) * UI + a["after_launch"],
                        a["indices"])
    model_margin = float(np.min(np.where(np.array(a["labels"]) == 1, model_v, -model_v)))
    lane_margin = float(np.min(a["lane_margin"]))
    refuse = abs(phase_start - model_phase) > PHASE_LIMIT
    if refuse:
        say(f"lane: the lane's sampling phase after the handover is "
            f"{(phase_start - model_phase) * 1e12:.1f} ps from the model's, beyond "
            f"{PHASE_LIMIT * 1e12:.0f} ps (design review R3); the bench refuses to count")
    say(f"bits_checked = {0 if refuse else a['received']}")
    say(f"errors = {BITS_CHECKED if refuse else a['errors']}")
    say(f"phase_lane_ps = {phase_start * 1e12:.2f}")
    say(f"phase_checked_ps = {float(np.mean(a['phase'])) * 1e12:.2f}")
    say(f"phase_model_ps = {model_phase * 1e12:.2f}")
    say(f"phase_error_ps = {phase_error * 1e12:.2f}")
    say("# phase_error_ps: rms over the checked bits of the lane's phase against the model's phase"
        " at the handover (the model gives no trajectory after it)")
    say(f"eye_height_mv = {a['height'] * 1e3:.2f}")
    say(f"eye_width_ui = {a['width']:.3f}")
    say(f"eye_centre_ui = {a['centre_ui']:.3f}")
    say(f"margin_mv = {lane_margin * 1e3:.2f}")
    say(f"model_margin_mv = {model_margin * 1e3:.2f}")
    say(f"margin_error_pct = {abs(model_margin - lane_margin) / abs(lane_margin) * 100:.2f}")
    say(f"energy_pj = {a['energy_pj']:.3f}")
    say(f"energy_vdd_pj = {a['energy_vdd_pj']:.3f}")
    say(f"energy_vddo_pj = {a['energy_vddo_pj']:.3f}")
    if a["votes"]:
        say(f"vote_mean = {float(np.mean(a['votes'])):.3f}")
        say(f"words_voted = {len(a['votes'])}")


def main_sign(folder, header, cells, corner, vdd, ppm):
    params_path, params, figures, start = prepare(folder, header, cells, corner, vdd, ppm)
    sign_runs(folder, header, cells, figures, start, vdd, ppm)


def sign_runs(folder, header, cells, figures, start, vdd, ppm=0.0):
    """Two short lanes side by side, transmitter 100 ps late (clock early) and 100 ps early
    (clock late), each until the first whole word's vote is out."""
    runs = {}
    with ThreadPoolExecutor(max_workers=SIGN_WORKERS) as pool:
        for name, shift, want in SIGN_RUNS:
            place = placement(figures, start, shift, UI / (1 + ppm * 1e-6))
            # a partial word's vote and, for most loaded word phases, the first whole word's:
            # 23 ns after the release at typical with the word phase at 0
            tstop = place["t_release"] + SIGN_AFTER
            runs[name] = (place, tstop, want, pool.submit(
                run_lane, folder, header, cells, start, figures, place, tstop, f"sign_{name}",
                vdd))
    sign_errors = 0
    for name, (place, tstop, want, future) in runs.items():
        raw, _ = future.result()
        votes = votes_of(raw, vdd, place["t_release"], tstop)
        if not votes:
            raise LaneError(f"the {name} run read no word vote")
        mean = float(np.mean(votes))
        say(f"votes_{name} = {' '.join(str(v) for v in votes)}")
        say(f"vote_mean_{name} = {mean:.3f}")
        if np.sign(mean) != want:
            sign_errors += 1
    say(f"sign_errors = {sign_errors}")


def main():
    parser = argparse.ArgumentParser(description="The Cirlock lane from the model's state")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--sign", action="store_true", help="the two short sign runs")
    parser.add_argument("--ppm", type=float, default=0.0,
                        help="transmitter frequency offset of the model and the lane (hand runs)")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build" / "hand" / f"{corner}.spice")
    name = "lane_sign" if args.sign else "lane"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / name / corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or blockruns.CORNER_VDD[corner])
    if args.sign and corner != SIGN_CORNER:
        say(f"lane_sign: the sign runs are made at {SIGN_CORNER} only (Cirlock architecture,"
            f" Benches); nothing is run at {corner}")
        return
    try:
        cells = blockruns.leaf_cells(folder, os.environ.get("SIGNOFF_NETLIST"))
        (main_sign if args.sign else main_lane)(folder.resolve(), header.resolve(),
                                                cells.resolve(), corner, vdd, args.ppm)
        spicerun.print_cpu()
    except (LaneError, blockruns.BlockRunError, RuntimeError, ValueError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
