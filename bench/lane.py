#!/usr/bin/env python3
"""The lane bench of Cirlock (Cirlock architecture, "Benches": lane).

At one corner it
 1. finds the DCO code nearest 500 MHz and the DCO's node voltages at that code, from block runs
    of the DCO (bench/dcorun.py) through the corner's header and the cells' netlist;
 2. measures the slicer's aperture delay (bench/slicerrun.py), so that the lane's data sampling
    instant is the ck0/ck180 crossing at the slicer plus that delay;
 3. finds the eye centre at the sampler input from a run of the transmitter, channel and the
    termination alone, and delays the transmitter so that the data slicers sample at that centre;
 4. runs the whole lane on transistors from that state: the DCO nodes from the DCO run (.ic), the
    logic in d_cosim loaded through its state-load port (rtl/cosim/rx_cosim.sv), the transmitter
    and the aggressor started one pulse length before checking;
 5. checks 128 bits of the deserialisers' output against the transmitted PRBS7, and prints
    errors, bits_checked, eye_height_mv, eye_width_ui, energy_pj, the sampling phase at the start of
    checking (phase_ps) and the smallest |v| at the data sampling instants (margin_mv).
It refuses to count (prints bits_checked = 0 and errors = 128) when the sampling phase at the
start of checking is more than 20 ps from the eye centre where it was set (review R3).

Under signoff (bench `lane`): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER
come from the environment. By hand: --corner C uses build/hand/C.spice and spice/*.sp, and
--behav term,slicer,clkdiv2,deser4,dco (or all) puts the behavioural stand-ins of bench/behav/
in place of those blocks (the lane was first closed on them; Cirlock issue "The whole lane at
typical").
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import prbs  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

UI = 1e-9                 # 1.0 Gb/s
LEAVES = ["term", "slicer", "clkdiv2", "deser4", "dco_array", "dco_ring", "clkbuf"]
DCO_LEAVES = ["dco_array", "dco_ring", "clkbuf"]
BITS_CHECKED = 128        # 32 frames of 4 bits: every PRBS7 pattern once, and one more bit
SETTLE = 16e-9            # channel fill (one pulse length, about 2 ns) and the first loop words
PHASE_LIMIT = 20e-12      # review R3: refuse to count beyond this
TX_SEED = 0x7F            # PRBS7 start state of the victim transmitter (fixed)
AGG_SEED = 0x35           # and of the aggressor on the neighbouring trace (fixed)


def fail(message):
    print(f"lane.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def ngspice(deck_path, folder):
    """Run one deck in its folder; return the log, stop the bench on any ngspice error."""
    try:
        return spicerun.run(deck_path, folder).log
    except spicerun.SpiceError as error:
        fail(str(error))


# ---------------------------------------------------------------------------------------------
# cells: the leaf netlist, with behavioural stand-ins where asked

def subckt_blocks(text):
    """Split a netlist into {subckt name: text} and the rest."""
    blocks, rest, current, name = {}, [], None, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, current = low.split()[1], [line]
            continue
        if current is not None:
            current.append(line)
            if low.startswith(".ends"):
                blocks[name] = "\n".join(current)
                current = None
            continue
        rest.append(line)
    return blocks, rest


def make_cells(folder, netlist, behav):
    """Write folder/cells.sp: the signoff netlist (or spice/*.sp), stand-ins replacing `behav`."""
    replaced = set(behav) | (set(DCO_LEAVES) if "dco" in behav else set())
    text = Path(netlist).read_text() if netlist else "\n".join(
        (ROOT / "spice" / f"{leaf}.sp").read_text() for leaf in LEAVES if leaf not in replaced)
    blocks, rest = subckt_blocks(text)
    missing = [leaf for leaf in LEAVES if leaf not in blocks and leaf not in replaced]
    if missing:
        fail(f"the cells' netlist lacks {', '.join(missing)}")
    out = ["* cells of the lane run, written by bench/lane.py"] + rest
    for name, body in blocks.items():
        if name in behav or (name in DCO_LEAVES and "dco" in behav):
            continue
        out.append(body)
    for name in sorted(behav - {"dco"}):     # the behavioural dco is a parent: the deck includes it
        out.append((ROOT / "bench" / "behav" / f"{name}.sp").read_text())
    path = folder / "cells.sp"
    path.write_text("\n".join(out) + "\n")
    return path


# ---------------------------------------------------------------------------------------------
# analysis of the lane run

def vec(raw, *names):
    """One vector of the raw file, by any of the names ngspice may give it."""
    for name in names:
        for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            if key in raw:
                return raw[key]
    fail(f"the lane's raw file has none of {names}")


# ---------------------------------------------------------------------------------------------
# decks

CODES = ["b2", "b1", "b0"] + [f"r{i}" for i in range(7, -1, -1)] + \
        [f"c{i}" for i in range(7, -1, -1)] + [f"p{i}" for i in range(7, -1, -1)]
DIN = ["ld", "rst_n", "clk250", "e3", "e2", "e1", "e0", "d3", "d2", "d1", "d0"]      # din[10:0]
DOUT = [f"vote{i}" for i in range(5, -1, -1)] + [f"word{i}" for i in range(15, -1, -1)] + \
       ["word_clk", "dco_rst"] + [f"p{i}" for i in range(7, -1, -1)] + \
       [f"c{i}" for i in range(7, -1, -1)] + [f"r{i}" for i in range(7, -1, -1)] + ["b2", "b1", "b0"]


def pwl_source(name, node, bits, t0, vhi=0.4, vlo=-0.4):
    return f"{name} {node} 0 PWL({prbs.pwl(bits, ui=UI, t0=t0, vhi=vhi, vlo=vlo)})"


def link_lines(tx_t0, nbits):
    """Victim and aggressor transmitters, the coupled channel, the pads and the aggressor's end."""
    victim = prbs.prbs7(nbits, TX_SEED)
    aggressor = prbs.prbs7(nbits, AGG_SEED)
    return [
        "* victim transmitter: PRBS7 from state 0x7F; aggressor on the neighbouring trace, its own",
        "* PRBS7 at the same swing, co-directional, its edges half a UI from the victim's so that its",
        "* far-end crosstalk pulses fall on the victim's bit centres (the harder alignment)",
        pwl_source("vtx", "dtx", victim, tx_t0),
        "xtx dtx 0 tp tn txdrv",
        pwl_source("vag", "dag", aggressor, tx_t0 + UI / 2),
        "xtxa dag 0 ap an txdrv",
        "xch tp tn padp padn ap an apr anr chan25",
        "xrx padp padn rxpads",
        "xrxa apr anr rxpads",
        "* the aggressor's own receiver: 50 ohm a side to 0.9 V",
        "rapt apr acm 50",
        "rant anr acm 50",
        "vacm acm 0 0.9",
    ], victim


def align_deck(header, cells, nbits, tstop):
    """Transmitter, channel, pads and the termination with the slicer-side loads (no clocks)."""
    lines, _ = link_lines(0.0, nbits)
    return "\n".join([
        "* Cirlock lane bench: eye centre at the sampler input (transmitter, channel, term)",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/bench/link.sp",
        "vdd vdd 0 {vdd}",
        *lines,
        "xterm padp padn inp inn vcm cal cal_b vdd 0 term",
        "vcal cal 0 0",
        "vcalb cal_b 0 {vdd}",
        "* pad-to-slicer wire (40 fF a side) and four slicer inputs (about 5 fF each, a stand-in",
        "* for their gates in this run only)",
        "cwp inp 0 60f",
        "cwn inn 0 60f",
        ".save v(inp) v(inn)",
        f".tran 5p {tstop:.4e}",
        ".control",
        "set filetype=binary",
        "run",
        "write align.raw v(inp) v(inn)",
        ".endc",
        ".end",
    ]) + "\n"


def lane_deck(header, cells, dco_file, tx_t0, nbits, tstop, ic, dac_high, raw="lane.raw"):
    lines, victim = link_lines(tx_t0, nbits)
    code_ports = " ".join(CODES)
    dout_d = " ".join(f"{n}_d" for n in DOUT)
    dout_a = " ".join(DOUT)
    deck = [
        "* Cirlock lane: transmitter, channel, the transistor lane and the logic in d_cosim",
        f".include {header}",
        f".include {cells}",
        f".include {dco_file}",
        f".include {ROOT}/spice/lane.sp",
        f".include {ROOT}/bench/link.sp",
        "vdd vdd 0 {vdd}",
        "* vddo: the quiet DCO supply pin, at the corner's vdd in every bench (architecture, Lane)",
        "vddo vddo 0 {vdd}",
        *lines,
        f"xlane padp padn cal cal_b {code_ports} dco_rst d0 d1 d2 d3 e0 e1 e2 e3 clk250 clk250_b"
        " vdd vddo 0 lane",
        "* the calibration short is open in traffic (offset calibration comes with the next logic)",
        "vcal cal 0 0",
        "vcalb cal_b 0 {vdd}",
        "* the logic: state-load strobe for the first 300 ps, reset released",
        "vld ld 0 PWL(0 {vdd} 300p {vdd} 320p 0)",
        "vrst rst_n 0 {vdd}",
        "aadc [ " + " ".join(DIN) + " ] [ " + " ".join(f"{n}_d" for n in DIN) + " ] adc_in",
        ".model adc_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p",
        "alogic [ " + " ".join(f"{n}_d" for n in DIN) + " ] [ " + dout_d + " ] rxlogic",
        "* d_cosim (rtl/cosim/rx_cosim.sv): node lists most significant bit first; its output delay",
        "* after a Verilog event is 1 ps (the model's default is 1 ns)",
        '.model rxlogic d_cosim simulation="ivlng" sim_args=["rx_cosim.vvp"] delay=1p',
        "adac [ " + dout_d + " ] [ " + dout_a + " ] dac_out",
        f".model dac_out dac_bridge out_low=0 out_high={dac_high} out_undef={dac_high / 2}"
        " t_rise=20p t_fall=20p",
        "* the logic's outputs drive the DCO's code inputs; the others end in light loads",
        *[f"rl{n} {n} 0 1meg" for n in DOUT if n not in CODES and n != "dco_rst"],
    ]
    deck += [f".ic v(xlane.xdco.{node})={volts:.6f}" for node, volts in sorted(ic.items())]
    saves = ["v(xlane.inp)", "v(xlane.inn)", "v(xlane.ck0)", "v(xlane.ck180)", "v(clk250)",
             "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(vote5)", "v(vote4)", "v(vote3)", "v(vote2)",
             "v(vote1)", "v(vote0)", "v(word_clk)", "i(vdd)", "i(vddo)"]
    deck += [
        f".save {' '.join(saves)}",
        "* KLU and a 20 ps step ceiling: 35 % less CPU than the default solver at 10 ps in a",
        "* 40 ns trial of this deck. rshunt: 10 Gohm from every node to ground (0.18 nA a node at",
        "* 1.8 V) stops the time step collapsing on microvolt ringing in a flip-flop's body network",
        "* (docs/failures.md, lane run time)",
        ".options klu rshunt=1e10",
        f".tran 5p {tstop:.4e} 0 20p",
        ".control",
        "set filetype=binary",
        "run",
        "rusage trantime",
        f"write {raw} {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n", victim


# ---------------------------------------------------------------------------------------------
# the bench

CORNER_VDD = {"tt_027C_1v80": 1.8, "ss_105C_1v71": 1.71, "ff_n40C_1v89": 1.89}


def eye_centre_from_link(raw, bits, skip):
    """Phase (s after each bit's launch instant) of the eye centre at the sampler input."""
    try:
        return measure.eye_centre(raw["time"], raw["v(inp)"] - raw["v(inn)"], bits, skip)
    except ValueError as error:
        fail(f"alignment run: {error}")


def build_logic(folder):
    files = [ROOT / line.strip() for line in (ROOT / "rtl" / "files.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    out = folder / "rx_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(out), "-s", "rx_cosim",
                           str(ROOT / "rtl" / "cosim" / "rx_cosim.sv"), *map(str, files)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"iverilog failed: {done.stderr.strip()}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--behav", default="", help="blocks in behavioural stand-ins: "
                        "term,slicer,clkdiv2,deser4,dco or all")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build" / "hand" / f"{corner}.spice")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "lane" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or CORNER_VDD[corner])
    behav = {"term", "slicer", "clkdiv2", "deser4", "dco"} if args.behav == "all" else \
        {b for b in args.behav.split(",") if b}
    cells = make_cells(folder, netlist, behav)

    # 1. the DCO code nearest 500 MHz and the DCO's nodes there (block runs)
    if "dco" in behav:
        band, n_real, prop_codes = 3, 32.0, 0.0
        ic, t_ck0 = {"ph": 0.0}, 0.0
        dco_file = ROOT / "bench" / "behav" / "dco.sp"
        n_ic = 32
    else:
        import dcorun
        try:
            found = dcorun.find_code(folder / "dco", header, cells)
        except RuntimeError as error:       # no band holds 500 MHz here: the lane cannot run
            fail(f"the DCO block runs found no code for 500 MHz at {corner}: {error}")
        band, n_real = found["band"], found["n_real"]
        n_ic = int(round(n_real))
        start = dcorun.run(folder / "dco", header, cells, band, n_ic, save_ic=True)
        with_prop = dcorun.run(folder / "dco", header, cells, band, n_ic, prop=3)
        step = math.log(found["f_hi_hz"] / found["f_lo_hz"]) / (found["n_hi"] - found["n_lo"])
        prop_codes = math.log(with_prop["freq_hz"] / start["freq_hz"]) / step / 3
        ic, t_ck0 = start["ic"], start["t_ck0_after_ic_s"]
        dco_file = ROOT / "spice" / "dco.sp"
        print(f"dco_runs = {found['n_runs'] + 2}")
        print(f"dco_freq_at_ic_mhz = {start['freq_hz'] / 1e6:.4f}")
        print(f"dco_power_uw = {start.get('power_w', float('nan')) * 1e6:.1f}")
    print(f"dco_band = {band}")
    print(f"dco_fine_code = {n_real:.3f}")
    print(f"prop_cell_codes = {prop_codes:.4f}")

    # 2. aperture delay of the data slicers
    if "slicer" in behav:
        aperture = 1e-12
    else:
        import slicerrun
        aperture = slicerrun.aperture(folder / "slicer", header, cells)["aperture_s"]
    print(f"aperture_ps = {aperture * 1e12:.2f}")

    # 3. eye centre at the sampler input from the link and the termination alone
    nb_align = 48
    (folder / "align.sp").write_text(align_deck(header, cells, nb_align, nb_align * UI))
    ngspice(folder / "align.sp", folder)
    phi_c, width_align, _ = eye_centre_from_link(rawfile.read(folder / "align.raw"),
                                                 prbs.prbs7(nb_align, TX_SEED), 10e-9)
    print(f"link_delay_to_centre_ps = {phi_c * 1e12:.1f}")
    print(f"link_eye_width_ui = {width_align:.3f}")

    # 4. the lane from that state. The first ck0 crossing after the .ic is taken from a 3 ns run
    # of the lane deck itself, with the clock loads it really has (slicer, deserialiser and
    # divider pins and the wire); the DCO block run's own loads only estimate it.
    # the logic's state: band, integrator (6.12) less half the proportional cells' mean share
    # (the loop dithers p between none and C_PROP = 3 cells), accumulator, p, word phase
    integ = int(round((n_real - prop_codes * 1.5) * 4096))
    integ = max(0, min(63 * 4096, integ))
    (folder / "logic_state.txt").write_text(f"{band:x}\n{integ:x}\n0\n0\n0\n")
    build_logic(folder)
    pre, _ = lane_deck(header, cells, dco_file, 0.0, 8, 3e-9, ic, vdd, raw="pre.raw")
    (folder / "pre.sp").write_text(pre)
    ngspice(folder / "pre.sp", folder)
    pre_raw = rawfile.read(folder / "pre.raw")
    first = measure.crossings(pre_raw["time"], vec(pre_raw, "xlane.ck0"), vdd / 2)
    if len(first) == 0:
        fail("no ck0 edge in the first 3 ns after the DCO's .ic")
    print(f"ck0_block_run_ps = {t_ck0 * 1e12:.2f}")
    t_ck0 = float(first[0])
    print(f"ck0_lane_ps = {t_ck0 * 1e12:.2f}")
    print(f"clock_path_ps = {(t_ck0 + aperture) * 1e12:.2f}")
    t_first = t_ck0 + aperture                      # first data sampling instant after the .ic
    tx_t0 = (t_first - phi_c) % UI
    nbits = int((SETTLE + 16e-9 + (BITS_CHECKED // 4 + 2) * 4 * UI) / UI) + 8
    tstop = tx_t0 + (nbits - 4) * UI
    deck, victim = lane_deck(header, cells, dco_file, tx_t0, nbits, tstop, ic, vdd)
    (folder / "lane.sp").write_text(deck)
    log = ngspice(folder / "lane.sp", folder)
    cpu = re.search(r"(?i)transient analysis time\s*=\s*([\d.eE+-]+)", log)
    if cpu:
        print(f"lane_cpu_s = {float(cpu.group(1)):.1f}")
    analyse(folder, rawfile.read(folder / "lane.raw"), victim, tx_t0, phi_c, aperture, vdd)


def analyse(folder, raw, victim, tx_t0, phi_c, aperture, vdd):
    t = raw["time"]
    vd = vec(raw, "xlane.inp") - vec(raw, "xlane.inn")
    half = vdd / 2
    # data sampling instants: ck0 and ck180 rising at the slicers, plus the aperture delay
    samples = np.sort(np.concatenate([measure.crossings(t, vec(raw, "xlane.ck0"), half),
                                      measure.crossings(t, vec(raw, "xlane.ck180"), half)])) + aperture
    # deserialiser frames at clk250's rising edge, where the logic captures them
    edges = measure.crossings(t, vec(raw, "clk250"), half)
    edges = edges[edges > SETTLE]
    nframes = BITS_CHECKED // 4
    if len(edges) < nframes:
        print(f"lane: only {len(edges)} clk250 edges after the settle; the DCO or divider stopped")
        print(f"bits_checked = 0\nerrors = {BITS_CHECKED}")
        return
    edges = edges[:nframes]
    dq = [vec(raw, f"d{k}") for k in range(4)]
    received, capture = [], []
    for tc in edges:
        for k in range(4):
            received.append(int(np.interp(tc, t, dq[k]) > half))
            capture.append(tc)
    errors, offset = measure.check_bits(received, prbs.prbs7(127, TX_SEED))

    # the transmitted bit behind each received bit: same PRBS7 position, the latest whose centre
    # reached the sampler at least 1 ns before its capture
    centres, indices = [], []
    for i, tc in enumerate(capture):
        j = (offset + i) % 127
        while tx_t0 + phi_c + (j + 127) * UI <= tc - UI:
            j += 127
        indices.append(j)
        centres.append(tx_t0 + phi_c + j * UI)
    centres = np.array(centres)
    latency = np.array(capture) - centres
    # each checked bit's own sampling instant: the lane's instant nearest its set centre
    near = samples[np.clip(np.searchsorted(samples, centres), 1, len(samples) - 1)]
    prev = samples[np.clip(np.searchsorted(samples, centres) - 1, 0, len(samples) - 1)]
    own = np.where(np.abs(near - centres) < np.abs(prev - centres), near, prev)
    labels = [victim[j] for j in indices]
    phase_start = float(np.mean(own[:16] - centres[:16]))
    phase_rms = float(np.sqrt(np.mean((own - centres) ** 2)))

    theta, low1, high0 = measure.fold_eye(t, vd, own, labels)
    width, centre_ui, height = measure.eye_figures(theta, low1, high0)
    at_own = np.interp(own, t, vd)
    signs = np.where(np.array(labels) == 1, at_own, -at_own)
    margin = float(np.min(signs))

    lo_t, hi_t = own[0] - UI / 2, own[-1] + UI / 2
    win = (t >= lo_t) & (t <= hi_t)
    p_vdd = -vdd * vec(raw, "vdd#branch", "i(vdd)")
    p_vddo = -vdd * vec(raw, "vddo#branch", "i(vddo)")
    e_vdd = float(np.trapezoid(p_vdd[win], t[win]))
    e_vddo = float(np.trapezoid(p_vddo[win], t[win]))
    nbits = len(own)

    # the logic's vote over the checked words (observation): two's complement from the bridges
    vbits = [vec(raw, f"vote{k}") for k in range(6)]
    wclk = measure.crossings(t, vec(raw, "word_clk"), half)
    wclk = wclk[(wclk > lo_t) & (wclk < hi_t)]
    votes = []
    for tw in wclk:
        value = sum((int(np.interp(tw - 0.5e-9, t, vbits[k]) > half) << k) for k in range(6))
        votes.append(value - 64 if value >= 32 else value)

    np.savez(folder / "eye.npz", t=t[win], vd=vd[win], own=own, labels=np.array(labels),
             theta=theta, low1=low1, high0=high0)
    refuse = abs(phase_start) > PHASE_LIMIT
    if refuse:
        print(f"lane: the sampling phase at the start of checking is {phase_start * 1e12:.1f} ps "
              f"from the eye centre where it was set, beyond {PHASE_LIMIT * 1e12:.0f} ps (review R3);"
              " the bench refuses to count")
    print(f"bits_checked = {0 if refuse else len(received)}")
    print(f"errors = {BITS_CHECKED if refuse else errors}")
    print(f"phase_ps = {phase_start * 1e12:.2f}")
    print(f"phase_rms_ps = {phase_rms * 1e12:.2f}")
    print(f"latency_ns = {float(np.mean(latency)) * 1e9:.3f}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"eye_centre_ui = {centre_ui:.3f}")
    print(f"margin_mv = {margin * 1e3:.2f}")
    print(f"energy_pj = {(e_vdd + e_vddo) / nbits * 1e12:.3f}")
    print(f"energy_vdd_pj = {e_vdd / nbits * 1e12:.3f}")
    print(f"energy_vddo_pj = {e_vddo / nbits * 1e12:.3f}")
    if votes:
        print(f"vote_mean = {float(np.mean(votes)):.3f}")
        print(f"words_voted = {len(votes)}")


if __name__ == "__main__":
    main()
