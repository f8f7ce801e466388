#!/usr/bin/env python3
"""The Cirlock lane from the model's state"""
import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "lib"))
import blockruns  # noqa: E402
import dcolaw  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

UI = 1e-9
CLK250 = 4e-9             # clk250's period
BITS_CHECKED = 128        # 32 frames of 4 bits: every PRBS7 pattern once, and one more bit
WORDS_CHECKED = 8         # whole words at the word port: 128 bits
PHASE_LIMIT = 20e-12      # refuse to count beyond this (design review R3)
FILL = 3e-9              # the channel fills (the pulse is down to 1e-4 of its peak 2 ns after launch)
CHECK_AFTER = 12e-9       # first checked frame and word group this long after the logic starts
TX_SEED = 0x7F            # PRBS7 start states of the victim and the aggressor (the model's)
AGG_SEED = 0x35
# A load clears the register stage and the vote's count buffer; the word (and the vote) read at
# a word clock's rising edge holds the groups captured 7, 6, 5 and 4 clk250 edges before it, so
# the first whole one after the load is read at the 8th rising edge after the release.
WHOLE_EDGE = 8
WORD_READ = 2e-9          # the word is read this long after word_clk rises (it changes 4 ns after)
VOTE_READ = 0.5e-9        # the vote, fine code and proportional cells, as the model reads them
# the lane: the settle, up to four edges to the next word's first group, its 28 ns to the read,
# seven more words and the read's delay
LANE_SPAN = CHECK_AFTER + 4 * CLK250 + 7 * CLK250 + (WORDS_CHECKED - 1) * 4 * CLK250 + WORD_READ
SIGN_SHIFT = 100e-12      # the sign runs: transmitter this much early and late
SIGN_AFTER = 45e-9        # each sign run goes on this long after the logic starts: one whole vote
SIGN_LEAST = 2.0          # a sign run's mean vote must be at least this in magnitude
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
# the word port, the vote and the DCO codes, saved from the lane for the word check and the
# trajectory
WORD_SAVES = [f"word{i}" for i in range(16)] + [f"vote{k}" for k in range(6)] + \
             [f"r{i}" for i in range(8)] + [f"c{i}" for i in range(8)] + [f"p{i}" for i in range(8)]
# the edge slicers' q, their clocks and the clocks of the deser4 flops that retime them (a on
# ckbi, b on ckai): late edge decisions (design review E8)
EDGE_PATHS = (("qe90", "ck90", "xdse.ckbr"), ("qe270", "ck270", "xdse.ckar"))
EDGE_SAVES = [f"xlane.{node}" for path in EDGE_PATHS for node in path]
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


def without_ring_walk(params, folder):
    """folder/model_params.txt: the parameter file with the ring's random walk and the array's
    flicker off, for the train and follow runs. Every other record is copied as it is."""
    lines = [line for line in Path(params).read_text().splitlines()
             if (line.split() or [""])[0] not in ("dco_rw_c_s", "dco_flicker_rel")]
    lines += ["# the transistor lane runs without device noise, and its continuation already has",
              "# random jitter and noise off", "dco_rw_c_s 0", "dco_flicker_rel 0 1 0"]
    path = Path(folder) / "model_params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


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


def handover_edge(t, o0_edges, clk250, vdd):
    """The first o0 rising edge at which clk250 is high: the model hands over just after a
    word clock's rise, which is a clk250 rise, so clk250's next edge after the ring edge that
    follows is a fall."""
    for edge in o0_edges:
        if np.interp(edge, t, clk250) > vdd / 2:
            return float(edge)
    raise LaneError("the DCO start run has no ring edge with clk250 high: the divider stopped")


def start_run(folder, header, cells, figures, vdd):
    """Lane at the handed-over codes from rest (dco_rst released): every node at the first o0
    rising edge after the settle with clk250 high, the ring period, and ck0's delay after that
    edge."""
    band, fine, prop, trims = code_levels(folder, figures)
    cycles = 2
    tstop = blockruns.SETTLE + (cycles + 1.5) * 2.2e-9
    # every node is saved, from shortly before the settle ends. KLU: the same ring period to
    # 0.01 ps and 0.6 of the CPU; the ring's edges all start 6.7 ps later, which the handover
    # takes with them, as the lane starts from the state at one of these edges
    text = blockruns.lane_dc_deck(header, cells, band, fine, prop, tstop, ["all"],
                                  title="DCO start run for the lane", trims=trims,
                                  tstart=blockruns.SETTLE - 0.2e-9, options=" klu")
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
    t_ic = handover_edge(t, edges[:cycles], vec(raw, "clk250"), vdd)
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
    deck = [
        "* Cirlock lane: transmitter, channel, the transistor lane and the logic in d_cosim",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/dco.sp",
        f".include {ROOT}/spice/lane.sp",
        f".include {ROOT}/bench/lib/link.sp",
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
        *logic_lines(vdd),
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
            [f"v({name})" for name in WORD_SAVES] + [f"v({name})" for name in EDGE_SAVES]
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


def bridge_model(vdd):
    """The input bridges into d_cosim: one threshold, half the supply. With an unknown band
    between two thresholds each rising input goes 0 -> x -> 1, and Verilog takes both steps as
    rising edges, so the logic would step twice on every clock rise (design review E1)."""
    return (f".model adc_in adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}"
            " rise_delay=1p fall_delay=1p")


def logic_lines(vdd, din=DIN, dout=DOUT, bridge=None):
    """The logic in d_cosim between its bridges: din analog nodes in, dout analog nodes out
    (rtl/cosim/rx_cosim.sv's vectors, most significant bit first). bridge: the input bridges'
    .model line (default: bridge_model(vdd))."""
    din_d = " ".join(f"{n}_d" for n in din)
    dout_d = " ".join(f"{n}_d" for n in dout)
    return [
        "* the logic in d_cosim (rtl/cosim/rx_cosim.sv): input bridges at one threshold, half the",
        "* supply; node lists most significant bit first; output delay after a Verilog event 1 ps",
        "* (the model's default is 1 ns)",
        f"aadc [ {' '.join(din)} ] [ {din_d} ] adc_in",
        bridge or bridge_model(vdd),
        f"alogic [ {din_d} ] [ {dout_d} ] rxlogic",
        '.model rxlogic d_cosim simulation="ivlng" sim_args=["rx_cosim.vvp"] delay=1p',
        f"adac [ {dout_d} ] [ {' '.join(dout)} ] dac_out",
        f".model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}"
        " t_rise=20p t_fall=20p",
    ]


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
    K lies K periods after the lane's start, moved by start's edge_shift_s (the edge run's
    measure of the lane's own first periods) when it has one.
    bit: the transmitter's bit time (UI at 0 ppm)."""
    period = start["period_s"]
    k = int(np.ceil(FILL / period))
    t_edge = k * period + start.get("edge_shift_s", 0.0)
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


def fine_cells_on(r, c):
    """Cells on in the fine array for row word r and column word c (Cirlock architecture, DCO):
    cell (i, j) is on when r[i] | (r[i-1] & c'[j]), r[-1] = 1, c' = c in even rows, ~c in odd."""
    count = 0
    for i in range(8):
        row_on = (r >> i) & 1
        previous = 1 if i == 0 else (r >> (i - 1)) & 1
        for j in range(8):
            column = (c >> j) & 1
            if i & 1:
                column = 1 - column
            count += 1 if row_on or (previous and column) else 0
    return count


def bus(raw, name, width, t, vdd):
    """The unsigned value of the bus name0..name{width-1} at each instant of t."""
    t_raw = raw["time"]
    value = np.zeros(len(t), dtype=int)
    for k in range(width):
        value |= (np.interp(t, t_raw, vec(raw, f"{name}{k}")) > vdd / 2).astype(int) << k
    return value


def word_reads(raw, vdd, t_release, t_end):
    """Each rising edge of word_clk after the load's release whose reads fall before t_end:
    its time, the clk250 rising edges since the release (this one included), the word (read
    WORD_READ after it), and the vote, fine code and proportional cells (read VOTE_READ after
    it, as the model reads them on that edge)."""
    t = raw["time"]
    rises = measure.crossings(t, vec(raw, "word_clk"), vdd / 2)
    rises = rises[(rises > t_release) & (rises + WORD_READ <= t_end)]
    if len(rises) == 0:
        raise LaneError("the word clock never rose after the load's release")
    clocks = measure.crossings(t, vec(raw, "clk250"), vdd / 2)
    clocks = clocks[clocks > t_release]
    # word_clk rises on a clk250 rising edge, a bridge and a Verilog event later
    edges = np.searchsorted(clocks, rises + 0.1e-9)
    words = bus(raw, "word", 16, rises + WORD_READ, vdd)
    votes = bus(raw, "vote", 6, rises + VOTE_READ, vdd)
    votes = np.where(votes >= 32, votes - 64, votes)
    r = bus(raw, "r", 8, rises + VOTE_READ, vdd)
    c = bus(raw, "c", 8, rises + VOTE_READ, vdd)
    p = bus(raw, "p", 8, rises + VOTE_READ, vdd)
    return [{"t": float(tw), "edges": int(n), "word": int(w), "vote": int(v),
             "fine": fine_cells_on(int(rk), int(ck)), "prop": bin(int(pk)).count("1")}
            for tw, n, w, v, rk, ck, pk in zip(rises, edges, words, votes, r, c, p)]


def capture_edges(raw, vdd, t_release):
    """clk250's rising edges after the load's release: edge n (from 1) is element n - 1."""
    clocks = measure.crossings(raw["time"], vec(raw, "clk250"), vdd / 2)
    return clocks[clocks > t_release]


def whole_words(reads, captures, t_settle):
    """The reads of whole words (the first group captured at or after the release's first
    edge) whose first group was captured at or after t_settle."""
    out = []
    for read in reads:
        first = read["edges"] - (WHOLE_EDGE - 1)
        if read["edges"] >= WHOLE_EDGE and captures[first - 1] >= t_settle:
            out.append(read)
    return out


def check_words(words, sent=None):
    """Errors and bits of whole words (word[0] first in time) against the transmitted PRBS7,
    at the best alignment: (errors, bits). Consecutive words must be 16 bits apart: a missing
    or doubled word misaligns the rest and counts as errors."""
    if not words:
        raise LaneError("no whole word to check: the word clock gave no edge after the settle")
    received = [(int(w) >> k) & 1 for w in words for k in range(16)]
    errors, _ = measure.check_bits(received, sent or prbs.prbs7(127, TX_SEED))
    return errors, len(received)


def d0_trajectory(raw, aperture, vdd, place, centre, lo, hi):
    """D0's data sampling instants (ck0's rising crossing plus the aperture delay) in [lo, hi]:
    the transmitted bit each decides (the model's index: the bit whose pulse centre is nearest)
    and its phase against that bit's launch plus half a bit, as the model states it."""
    instants = measure.crossings(raw["time"], vec(raw, "xlane.ck0"), vdd / 2) + aperture
    instants = instants[(instants >= lo) & (instants <= hi)]
    bit, launch0 = place["bit"], place["launch0"]
    bits = np.floor((instants - launch0 - centre) / bit + 0.5).astype(int)
    phase = instants - (launch0 + bits * bit) - bit / 2
    return bits, phase, instants


def read_trajectory(path):
    """The model's follow case's file: its words [(t_s, edges, vote, fine, prop, d0_bit,
    d0_phase_s)] and its D0 decisions {bit: phase_s}."""
    words, d0 = [], {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LaneError(f"the model's trajectory is missing: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        items = line.split()
        if not items or items[0].startswith("#"):
            continue
        try:
            if items[0] == "word" and len(items) == 8:
                t, n, vote, fine, prop, bit, ph = items[1:]
                words.append({"t": float(t) * 1e-9, "edges": int(n), "vote": int(vote),
                              "fine": int(fine), "prop": int(prop), "d0_bit": int(bit),
                              "d0_phase": float(ph) * 1e-12})
            elif items[0] == "d0" and len(items) == 4:
                d0[int(items[1])] = float(items[2]) * 1e-12
            else:
                raise ValueError("not a word or d0 row")
        except ValueError as error:
            raise LaneError(f"{path}:{number}: unparsed line '{line}' ({error})") from error
    if not words or not d0:
        raise LaneError(f"{path}: no words or no D0 decisions")
    return words, d0


def phase_differences(bits, phases, model_d0):
    """The lane's D0 phases less the model's, matched by transmitted bit. Every lane bit must be
    among the model's D0 bits (the same parity and span), else the two did not run the same
    loop."""
    if len(bits) == 0:
        raise LaneError("no lane D0 decision in the checked span")
    missing = [int(b) for b in bits if int(b) not in model_d0]
    if missing:
        raise LaneError(f"{len(missing)} of the lane's {len(bits)} D0 bits (first {missing[0]})"
                        " are not among the model's D0 decisions")
    return np.array([ph - model_d0[int(b)] for b, ph in zip(bits, phases)])


def phase_rms(bits, phases, model_d0):
    """Rms difference of the lane's D0 phases and the model's, matched by transmitted bit:
    (rms, bits matched)."""
    diff = phase_differences(bits, phases, model_d0)
    return float(np.sqrt(np.mean(diff ** 2))), len(diff)


def phase_offset(bits, phases, model_d0):
    """Mean of the lane's D0 phases less the model's, matched by transmitted bit (< 0: the lane
    samples earlier than the model)."""
    return float(np.mean(phase_differences(bits, phases, model_d0)))


def votes_agreeing(pairs):
    """Words whose lane and model votes have the same sign (both zero counts), of (lane, model)
    pairs."""
    return sum(1 for x, y in pairs if np.sign(x) == np.sign(y))


def sign_wrong(mean, want):
    """A sign run counts as wrong when its mean vote has the wrong sign or is weaker than
    SIGN_LEAST in magnitude."""
    return bool(np.sign(mean) != want or abs(mean) < SIGN_LEAST)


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
            "phase": phase, "after_launch": own - launch}


# ---------------------------------------------------------------------------------------------

def cpu_now():
    """CPU seconds of this process and its finished children so far."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def prepare(folder, header, cells, corner, vdd, ppm):
    """Block runs, the model to TRAINED, the DCO start run."""
    say("lane: block runs")
    at = cpu_now()
    measured = blockruns.measure(folder / "blocks", header, cells, corner)
    params = blockruns.read_params(measured)
    say(f"block_runs_cpu_s = {cpu_now() - at:.1f}")
    params_path = without_ring_walk(measured, folder)
    say(f"lane: the model on {params_path.name}, the block runs' parameters with the ring's random walk off")
    say("lane: the model to TRAINED")
    build_model()
    at = cpu_now()
    figures = train(folder, params_path, ppm)
    say(f"train_cpu_s = {cpu_now() - at:.1f}")
    for name in ("band", "fine", "prop_cells", "trim0", "trim1", "trim2", "trim3", "tx_bit",
                 "phase_tx_ps", "ring_edge_after_tx_ps"):
        say(f"model_{name} = {figures[name]:.6g}")
    say("lane: DCO start run at the model's codes")
    start = start_run(folder, header, cells, figures, vdd)
    say(f"start_run_cpu_s = {start['cpu_s']:.1f}")
    say(f"start_freq_mhz = {start['freq_hz'] / 1e6:.4f}")
    say(f"start_ck0_after_o0_ps = {start['ck0_after_s'] * 1e12:.2f}")
    build_logic(folder)
    say("lane: the edge run, the lane's ring edge K from the handed-over state")
    start["edge_shift_s"] = edge_run(folder, header, cells, start, figures, vdd)
    say(f"lane_edge_shift_ps = {start['edge_shift_s'] * 1e12:.2f}")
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


def edge_run(folder, header, cells, start, figures, vdd):
    """The lane's ring edge K from the handed-over state: the lane's deck, transmitter where
    placement puts it, until just after K. Restarted from the start run's state, the lane's
    first periods are a few ps shorter than the start run's (the logic's outputs come up from
    zero through the bridges): the shift of K from K periods, which the placement then takes
    in."""
    place = placement(figures, start, 0.0)
    tstop = place["t_edge"] + 0.4e-9
    raw, _ = run_lane(folder, header, cells, start, figures, place, tstop, "edge_run", vdd)
    t = raw["time"]
    edges = measure.crossings(t, vec(raw, "xlane.xdco.o0") - vec(raw, "xlane.xdco.vring") / 2, 0.0)
    return ring_edge_shift(edges, place["t_edge"], start["period_s"])


def ring_edge_shift(edges, t_edge, period):
    """The lane's o0 edge nearest t_edge less t_edge; one within a quarter period is needed."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise LaneError("the edge run gave no ring edge: the DCO did not restart")
    near = float(edges[np.argmin(np.abs(edges - t_edge))])
    if not abs(near - t_edge) < period / 4:
        raise LaneError(f"the edge run's ring edge nearest {t_edge * 1e9:.3f} ns lies"
                        f" {(near - t_edge) * 1e12:+.1f} ps from it: not the start run's ring")
    return near - t_edge


def follow(folder, params_path, place, tstop, ppm):
    """The model on from the handover over the lane's span, loaded and released as the lane
    is (its follow case): its words and D0 decisions."""
    path = Path(folder) / "model_trajectory.txt"
    at = cpu_now()
    figures, _ = run_model(params_path, "follow", folder, "--state-file",
                           Path(folder) / "logic_state.txt", "--spread-mv", 0, "--ppm", ppm,
                           "--first-bit", place["j0"],
                           "--release-ps", f"{(place['t_edge'] - place['t_release']) * 1e12:.3f}",
                           "--span-ns", f"{(tstop - place['t_edge']) * 1e9 + 1:.3f}",
                           "--trajectory", path)
    say(f"follow_cpu_s = {cpu_now() - at:.1f}")
    if "follow_words" not in figures:
        raise LaneError("the model's follow case printed no follow_words")
    return read_trajectory(path)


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
    place = placement(figures, start, 0.0, UI / (1 + ppm * 1e-6))
    tstop = place["t_release"] + LANE_SPAN
    say("lane: the model on from the handover over the lane's span")
    model_words, model_d0 = follow(folder, params_path, place, tstop, ppm)
    say(f"lane: the transistor lane, {tstop * 1e9:.1f} ns")
    raw, victim = run_lane(folder, header, cells, start, figures, place, tstop, "lane", vdd)
    report_lane(folder, raw, victim, place, params_path, params, figures, vdd, tstop,
                model_words, model_d0)


def late_edges(raw, vdd, t_from):
    """The edge slicers' decisions from t_from on that settle after the deser4 flop that
    retimes them closes (measure.late_decisions), both slicers together."""
    t = raw["time"]
    late, moved, decisions, slack = 0, 0, 0, []
    for q, ck, retime in EDGE_PATHS:
        r = measure.late_decisions(t, vec(raw, f"xlane.{q}"), vec(raw, f"xlane.{ck}"),
                                   vec(raw, f"xlane.{retime}"), vdd, t_from=t_from)
        late, moved, decisions = late + r["late"], moved + r["moved"], decisions + r["decisions"]
        slack.append(r["least_slack_s"])
    return {"late": late, "moved": moved, "decisions": decisions,
            "least_slack_s": float(np.nanmin(slack)) if moved else float("nan")}


def edge_instant(raw, vdd, t_from):
    """The edge slicers' own sampling instant in the lane, as a point sample of the lane's input
    after their clock's crossing (measure.decision_instant), E90 and E270 together."""
    t = raw["time"]
    vd = vec(raw, "xlane.inp") - vec(raw, "xlane.inn")
    parts = [measure.decision_instant(t, vd, vec(raw, f"xlane.{q}"), vec(raw, f"xlane.{ck}"),
                                      vdd, t_from=t_from)
             for q, ck, _ in EDGE_PATHS]
    lo, hi = max(r["lo_s"] for r in parts), min(r["hi_s"] for r in parts)
    if lo > hi:
        # the two slicers' intervals do not meet: the span of both
        lo, hi = min(r["lo_s"] for r in parts), max(r["hi_s"] for r in parts)
    return {"instant_s": (lo + hi) / 2, "width_s": hi - lo,
            "misses": sum(r["misses"] for r in parts),
            "decisions": sum(r["decisions"] for r in parts), "near": sum(r["near"] for r in parts)}


def handover_phase(samples, place, centre, count=4):
    """The lane's phase as the model states it (data sampling instant less its bit's launch and
    half a bit) over its first `count` data sampling instants after the handover edge."""
    bit, t0 = place["bit"], place["t0"]
    first = samples[samples >= place["t_edge"]][:count]
    if len(first) < count:
        raise LaneError("too few data sampling instants after the handover")
    k = np.floor((first - t0 - centre) / bit + 0.5)
    return float(np.mean(first - t0 - k * bit - bit / 2))


def lane_trajectory(reads, bits, phases, instants, aperture):
    """Each word read with the D0 decision of the last ck0 edge before it (as the model keeps
    its D0 phase at a word clock edge)."""
    crossings = instants - aperture
    out = []
    for read in reads:
        k = int(np.searchsorted(crossings, read["t"])) - 1
        if k < 0:
            raise LaneError("a word clock edge before the first D0 decision")
        out.append(dict(read, d0_bit=int(bits[k]), d0_phase=float(phases[k])))
    return out


def print_trajectories(lane_words, model_words, t_edge):
    """Both word trajectories side by side, matched by clk250 edges since the release."""
    model_at = {w["edges"]: w for w in model_words}
    say("# word trajectories after the load's release, matched by clk250 rising edges since it;"
        " t from the handover ring edge; * a whole word")
    say("# edges | lane: t_ns vote fine prop d0_bit d0_phase_ps | model: t_ns vote fine prop"
        " d0_bit d0_phase_ps")

    def row(w, t):
        return (f"{t * 1e9:8.3f} {w['vote']:+3d} {w['fine']:2d} {w['prop']}"
                f" {w['d0_bit']:d} {w['d0_phase'] * 1e12:8.2f}")
    for w in lane_words:
        m = model_at.get(w["edges"])
        mark = "*" if w["edges"] >= WHOLE_EDGE else " "
        say(f"# {w['edges']:3d}{mark} | {row(w, w['t'] - t_edge)} | "
            f"{row(m, m['t']) if m else 'no word at this edge'}")


def report_lane(folder, raw, victim, place, params_path, params, figures, vdd, tstop,
                model_words, model_d0):
    aperture = float(params["aperture_s"][0])
    centre = pulse_centre(params)
    a = analyse(folder, raw, victim, place, centre, aperture, vdd, figures)
    model_phase = figures["phase_tx_ps"] * 1e-12
    phase_start = handover_phase(lane_instants(raw, aperture, vdd), place, centre)
    # the receiver's word port: whole words after the settle against the transmitted PRBS7
    t_settle = place["t_release"] + CHECK_AFTER
    reads = word_reads(raw, vdd, place["t_release"], tstop)
    captures = capture_edges(raw, vdd, place["t_release"])
    whole = whole_words(reads, captures, t_settle)
    word_errors, word_bits = check_words([w["word"] for w in whole])
    # the model's D0 phases against the lane's, bit by bit, from the settle to the capture of
    # the last checked word's last group
    t_last = captures[whole[-1]["edges"] - 5]
    bits, phases, instants = d0_trajectory(raw, aperture, vdd, place, centre, t_settle, t_last)
    phase_error, matched = phase_rms(bits, phases, model_d0)
    d0_offset = phase_offset(bits, phases, model_d0)
    all_bits, all_phases, all_instants = d0_trajectory(raw, aperture, vdd, place, centre,
                                                       place["t_release"], tstop)
    lane_words = lane_trajectory(reads, all_bits, all_phases, all_instants, aperture)
    print_trajectories(lane_words, model_words, place["t_edge"])
    lane_votes = [w["vote"] for w in lane_words if w["edges"] >= WHOLE_EDGE]
    model_votes = [w["vote"] for w in model_words if w["edges"] >= WHOLE_EDGE]
    say(f"# votes_lane (whole words): {' '.join(f'{v:+d}' for v in lane_votes)}")
    say(f"# votes_model (whole words): {' '.join(f'{v:+d}' for v in model_votes)}")
    model_at = {w["edges"]: w["vote"] for w in model_words}
    pairs = [(w["vote"], model_at[w["edges"]]) for w in lane_words
             if w["edges"] >= WHOLE_EDGE and w["edges"] in model_at]
    say(f"# votes (lane/model, whole words): {' '.join(f'{x:+d}/{y:+d}' for x, y in pairs)}:"
        f" the same sign in {votes_agreeing(pairs)} of {len(pairs)}")
    # the model's margin at the lane's own instants, each as its offset from its bit's launch
    model_v = superpose(folder, params_path, np.array(a["indices"]) * UI + a["after_launch"],
                        a["indices"])
    model_margin = float(np.min(np.where(np.array(a["labels"]) == 1, model_v, -model_v)))
    lane_margin = float(np.min(a["lane_margin"]))
    refuse = abs(phase_start - model_phase) > PHASE_LIMIT
    if refuse:
        say(f"lane: the lane's sampling phase after the handover is "
            f"{(phase_start - model_phase) * 1e12:.1f} ps from the model's, beyond "
            f"{PHASE_LIMIT * 1e12:.0f} ps (design review R3); the bench refuses to count")
    say(f"word_bits_checked = {0 if refuse else word_bits}")
    say(f"word_errors = {WORDS_CHECKED * 16 if refuse else word_errors}")
    say(f"words_checked = {len(whole)}")
    say("# word_errors: whole words at the word port (word[15:0] read 2 ns after word_clk rises)"
        " against the transmitted PRBS7; errors and bits_checked: d0-d3 at clk250's rising"
        " edges, a diagnostic")
    say(f"bits_checked = {0 if refuse else a['received']}")
    say(f"errors = {BITS_CHECKED if refuse else a['errors']}")
    rises = np.array([w["t"] for w in reads])
    say(f"word_clk_ns = {float(np.mean(np.diff(rises))) * 1e9 if len(rises) > 1 else 0.0:.3f}")
    say(f"clk250_ns = {float(np.mean(np.diff(captures))) * 1e9:.3f}")
    say(f"phase_lane_ps = {phase_start * 1e12:.2f}")
    say(f"phase_checked_ps = {float(np.mean(a['phase'])) * 1e12:.2f}")
    say(f"phase_model_ps = {model_phase * 1e12:.2f}")
    say(f"phase_error_ps = {phase_error * 1e12:.2f}")
    say(f"phase_error_bits = {matched}")
    say(f"d0_offset_ps = {d0_offset * 1e12:.2f}")
    say("# phase_error_ps: rms difference of the lane's and the model's D0 phases, matched by"
        " transmitted bit, over the checked words' span; the model carried on from the handover,"
        " loaded and released as the lane, with no random jitter or slicer noise; d0_offset_ps:"
        " their mean difference, lane less model")
    say(f"eye_height_mv = {a['height'] * 1e3:.2f}")
    say(f"eye_width_ui = {a['width']:.3f}")
    say(f"eye_centre_ui = {a['centre_ui']:.3f}")
    say(f"margin_mv = {lane_margin * 1e3:.2f}")
    say(f"model_margin_mv = {model_margin * 1e3:.2f}")
    say(f"margin_error_pct = {abs(model_margin - lane_margin) / abs(lane_margin) * 100:.2f}")
    edges = late_edges(raw, vdd, place["t_release"])
    say(f"late_edge_decisions = {edges['late']}")
    say(f"edge_decisions = {edges['decisions']}")
    say(f"edge_decisions_moved = {edges['moved']}")
    if edges["moved"]:
        say(f"edge_slack_ps = {edges['least_slack_s'] * 1e12:.1f}")
    say("# late_edge_decisions: E90 and E270 decisions from the load's release on whose q comes"
        " within 10 % of its rail after the deser4 flop that retimes it closes (design review"
        " E8); edge_slack_ps: the least time from q settling to that flop's clock edge")
    own = edge_instant(raw, vdd, place["t_release"])
    say(f"edge_instant_lane_ps = {own['instant_s'] * 1e12:.2f}")
    say(f"edge_instant_lane_width_ps = {own['width_s'] * 1e12:.2f}")
    say(f"edge_instant_model_ps = {float(params['edge_aperture_s'][0]) * 1e12:.2f}")
    say(f"edge_instant_misses = {own['misses']}")
    say(f"edge_instant_near = {own['near']}")
    say("# edge_instant_lane_ps: where E90 and E270 sample the lane's own input after their"
        " clock's crossing of vdd/2, as the point sample that misses the fewest of their"
        f" {own['decisions']} decisions (edge_instant_near of them within 20 mV of zero there);"
        " edge_instant_model_ps: the block runs' edge_aperture_s")
    say(f"energy_pj = {a['energy_pj']:.3f}")
    say(f"energy_vdd_pj = {a['energy_vdd_pj']:.3f}")
    say(f"energy_vddo_pj = {a['energy_vddo_pj']:.3f}")
    if lane_votes:
        say(f"vote_mean = {float(np.mean(lane_votes)):.3f}")
    say(f"words_voted = {len(lane_votes)}")
    say(f"votes_same_sign = {votes_agreeing(pairs)}")
    say(f"votes_compared = {len(pairs)}")


def main_sign(folder, header, cells, corner, vdd, ppm):
    params_path, params, figures, start = prepare(folder, header, cells, corner, vdd, ppm)
    sign_runs(folder, header, cells, figures, start, vdd, ppm)


def sign_runs(folder, header, cells, figures, start, vdd, ppm=0.0):
    """Two short lanes side by side, transmitter 100 ps late (clock early) and 100 ps early
    (clock late), each until the first whole word's vote after the load is out; the votes of
    the words that the load's cleared count buffer still holds are skipped."""
    runs = {}
    with ThreadPoolExecutor(max_workers=SIGN_WORKERS) as pool:
        for name, shift, want in SIGN_RUNS:
            place = placement(figures, start, shift, UI / (1 + ppm * 1e-6))
            tstop = place["t_release"] + SIGN_AFTER
            runs[name] = (place, tstop, want, pool.submit(
                run_lane, folder, header, cells, start, figures, place, tstop, f"sign_{name}",
                vdd))
    sign_errors = 0
    for name, (place, tstop, want, future) in runs.items():
        raw, _ = future.result()
        reads = word_reads(raw, vdd, place["t_release"], tstop)
        skipped = [r["vote"] for r in reads if r["edges"] < WHOLE_EDGE]
        votes = [r["vote"] for r in reads if r["edges"] >= WHOLE_EDGE]
        if not votes:
            raise LaneError(f"the {name} run read no whole word's vote")
        mean = float(np.mean(votes))
        say(f"# votes_{name}: {' '.join(f'{v:+d}' for v in votes)} (skipped, the cleared count"
            f" buffer: {' '.join(f'{v:+d}' for v in skipped) or 'none'})")
        say(f"vote_mean_{name} = {mean:.3f}")
        say(f"words_voted_{name} = {len(votes)}")
        if sign_wrong(mean, want):
            sign_errors += 1
    say(f"sign_errors = {sign_errors}")
    say(f"# sign_errors: a run counts when its mean vote has the wrong sign or is weaker than"
        f" {SIGN_LEAST:g} in magnitude")


def corner_vdd(corner, header, given=None):
    """The corner's supply: signoff's SIGNOFF_VDD, else the signed-off corners' table, else (a
    crossed corner of bench/hand/header.sh) the header's `.param vdd`."""
    if given:
        return float(given)
    if corner in blockruns.CORNER_VDD:
        return blockruns.CORNER_VDD[corner]
    return dcolaw.header_vdd(header)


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
    try:
        vdd = corner_vdd(corner, header, os.environ.get("SIGNOFF_VDD"))
    except (OSError, ValueError) as error:
        fail(f"no supply for corner {corner}: {error}")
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
