"""Slicer block runs

Used by the lane bench (bench/lane.py) and the offset bench.

Cirlock architecture, Blocks and ports: `slicer inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss`,
StrongARM deciding at ck's rising edge, SR latch holding q for one DCO period, trim = sign ts
plus 5-bit magnitude t4..t0 of capacitance on the integrating nodes.

Each function writes one plain ngspice deck into `workdir` that includes a model header (which
sets .temp and `.param vdd`: build/hand/CORNER.spice or signoff's $SIGNOFF_HEADER) and a file
holding the slicer subcircuit (spice/slicer.sp or signoff's $SIGNOFF_NETLIST). The bench around
the slicer is ideal: a 500 MHz 0/vdd clock with 40 ps linear edges, input sources at the common
mode, 15 fF on q and on qb (10 fF of wire and a deserialiser flip-flop input). The bisection runs
inside ngspice's control language, one transient per step, one decision per step, noise-free;
ngspice runs single-threaded through build/hand/.spiceinit.

Signed trim code c in -31..+31: ts = 1 for c > 0, magnitude |c| on t4..t0. A positive code adds
capacitance on the inp side's integrating node, so the input offset at which the decision flips
rises with the code.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

PERIOD = 2e-9        # one DCO period at 500 MHz
EDGE = 40e-12        # clock buffer edges, 0-100 % linear
TD = 0.5e-9          # delay of the first rising edge of ck
LOAD = 15e-15        # q and qb: 10 fF of wire + 5 fF deserialiser input
TRIM_BITS = 5



def trim_levels(code):
    """Signed code -> (ts, [t4, t3, t2, t1, t0]) as 0/1."""
    code = int(code)
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} outside -31..+31")
    mag = abs(code)
    return (1 if code > 0 else 0), [(mag >> k) & 1 for k in range(TRIM_BITS - 1, -1, -1)]


def _common(header, cells, code, vcm, edge=EDGE):
    ts, bits = trim_levels(code)
    trims = "\n".join(
        f"Vt{k} t{k} 0 {{{'vdd' if b else '0'}}}"
        for k, b in zip(range(TRIM_BITS - 1, -1, -1), bits))
    return f"""\
.include {os.path.abspath(header)}
.include {os.path.abspath(cells)}
.param vcm={vcm}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vck ck 0 pulse(0 {{vdd}} {TD:g} {edge:g} {edge:g} {PERIOD/2 - edge:g} {PERIOD:g})
Vts ts 0 {{{'vdd' if ts else '0'}}}
{trims}
Xdut inp inn ck q qb ts t4 t3 t2 t1 t0 vdd vss slicer
Cq q 0 {LOAD:g}
Cqb qb 0 {LOAD:g}
.option noinit
"""


def _run(workdir, name, text):
    """Run one deck; return (values printed as `name = number`, CPU seconds of ngspice)."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    try:
        done = spicerun.run(deck, workdir, need=("result_ok",))
    except spicerun.SpiceError as error:
        raise RuntimeError(str(error)) from error
    return done.values, done.cpu_s


def offset(workdir, header, cells, code, steps=14, vcm=0.9, span=0.128):
    """Input offset in volts at which the decision flips, trim code `code` (-31..+31).

    Bisection on the differential input v(inp) - v(inn) over [-span, +span], `steps` steps,
    each a two-period transient with the input held: the first decision brings the SR latch to
    the steady state of a held input, the second is the one read. q = 1 means the input is
    above the offset. Raises if the flip lies outside the span.
    """
    t_read = TD + EDGE / 2 + PERIOD + 0.45 * PERIOD    # second decision, before ck falls
    text = f"""\
* Cirlock slicer: input offset at trim code {code} by bisection ({steps} steps)
{_common(header, cells, code, vcm)}
Vp inp 0 dc {vcm}
Vn inn 0 dc {vcm}
.control
let lo = {-span}
let hi = {span}
let k = 0
while k < {steps}
  let mid = (lo + hi) / 2
  let vpv = {vcm} + mid / 2
  let vnv = {vcm} - mid / 2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  tran 5p {t_read:g}
  let last = length(v(q)) - 1
  let dq = v(q)[last] - v(qb)[last]
  if dq > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let off = (lo + hi) / 2
echo "offset = $&off"
echo "runs = {steps}"
echo "result_ok = 1"
.endc
.end
"""
    tag = f"p{code}" if code > 0 else (f"m{-code}" if code < 0 else "0")
    values, cpu = _run(workdir, f"slicer_offset_{tag}", text)
    off = values["offset"]
    if abs(off) > span * (1 - 2.0 ** (1 - steps)):
        raise RuntimeError(f"offset at code {code} outside +/-{span} V (bisection ends at {off})")
    return off


STEP_AMP = 0.020      # the step: -20 mV to +20 mV differential
STEP_RAMP = 2e-12     # over 2 ps
RAMP_AMP = 0.130      # the ramp: +/-130 mV differential about its centre, at the given slope
WAVE_POINTS = 2000    # at most this many points in a given input


def input_wave(slope=None, centre=0.0, wave=None):
    """The aperture deck's input as (tau, v): the differential input in volts against the time in
    seconds from the instant, held at its first and last value beyond. A step (neither slope nor
    wave) goes from -20 to +20 mV in 2 ps; with `slope` (V/s) a ramp goes from centre - 130 mV to
    centre + 130 mV; `wave` is any such (tau, v), such as the data's own crossing, with centre
    added."""
    if wave is not None:
        tau, v = (np.asarray(x, dtype=float) for x in wave)
        if not (tau.ndim == 1 and tau.shape == v.shape and 2 <= tau.size <= WAVE_POINTS):
            raise ValueError(f"aperture: a wave needs 2 to {WAVE_POINTS} times and as many values")
        if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(v)) and np.all(np.diff(tau) > 0)):
            raise ValueError("aperture: a wave's times must rise and its values be finite")
        if not (v[0] < 0 < v[-1]) or tau[0] >= 0 or tau[-1] <= 0:
            raise ValueError("aperture: a wave must rise through zero at its instant, tau = 0")
        return tau, v + centre
    if slope is None:
        return (np.array([-STEP_RAMP / 2, STEP_RAMP / 2]),
                np.array([-STEP_AMP, STEP_AMP]) + centre)
    slope = float(slope)
    if not (slope > 0 and slope < 1e12 and abs(centre) < RAMP_AMP):
        raise ValueError(f"aperture: a ramp needs a slope in (0, 1e12) V/s and a centre within "
                         f"+/-{RAMP_AMP} V (slope {slope}, centre {centre})")
    return (np.array([-RAMP_AMP / slope, RAMP_AMP / slope]),
            np.array([-RAMP_AMP, RAMP_AMP]) + centre)


def pwl_lines(name, node, tau, v):
    """A PWL source of the given points on continuation lines, six pairs a line."""
    pairs = [f"{t:.6e} {x:.6f}" for t, x in zip(tau, v)]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


def aperture(workdir, header, cells, vcm=0.9, steps=12, window=(-300e-12, 500e-12), edge=EDGE,
             tstep=2e-12, slope=None, centre=0.0, wave=None, name="slicer_aperture"):
    """Sampling instant of the slicer, relative to ck's rising crossing of vdd/2, by bisection of
    the place of an input change: positive when the slicer samples after the clock crossing.

    The input (input_wave): a differential step from -20 mV to +20 mV (2 ps ramp, centred on the
    instant); with `slope` (V/s) a linear ramp from centre - 130 mV to centre + 130 mV whose
    midpoint is the instant; or a given `wave` (tau, v) that rises through zero at tau = 0, plus
    centre. A slicer that weights its input over time by a sampling function w decides 1 when the
    weighted input is above zero: after a step that is when the instant lies before w's median,
    and on a ramp that covers w when it lies before w's mean. So the step gives the median (the
    instant of a data slicer, which sees a settled bit) and a ramp the mean; the data's own
    crossing, which settles within w's tail, gives what an edge slicer sees. centre: the slicer's
    offset, so that the input crosses the level at which the slicer flips (the lane's slicers are
    trimmed to it).

    Two periods a run: the first decision, with the first level held, sets q low; the input
    change is placed around the second rising edge. The ends of `window` are run first (the
    decision must be 1 with the change at the early end and 0 at the late end), then `steps`
    bisection steps. clk_to_q_s: ck crossing of vdd/2 to q rising through vdd/2 with the high
    level well before the edge (the early end's run).
    edge: the clock's 0-100 % ramp (the lane's clock buffers give about 125 ps).
    tstep: the transients' largest step (the input's points are break points whatever it is).
    Returns dict(aperture_s, clk_to_q_s, runs, cpu_s).
    """
    tau, dv = input_wave(slope, centre, wave)
    if not (len(window) == 2 and window[0] < window[1]) or steps < 1:
        raise ValueError("aperture: a window (early, late) and at least one step are needed")
    t_edge = TD + PERIOD + edge / 2                    # second rising crossing of vdd/2
    t_read = TD + edge / 2 + PERIOD + 0.45 * PERIOD
    # the earliest change must start after the first decision, once ck has fallen
    if t_edge + window[0] + tau[0] <= TD + PERIOD / 2 + edge:
        raise ValueError("aperture: the input change reaches back to the first decision; a"
                         " larger slope, a shorter wave or a later window is needed")
    if slope is None and wave is None:
        kind = "a -20 mV to +20 mV step"
    else:
        kind = (f"{'a ramp' if wave is None else 'a wave'} of {dv[0] * 1e3:+.1f} mV to"
                f" {dv[-1] * 1e3:+.1f} mV over {(tau[-1] - tau[0]) * 1e12:.1f} ps")
    # inp and inn about vcm; the templates hold the input against the instant, and each run
    # shifts their times to the instant under test
    vp, vn = vcm + dv / 2, vcm - dv / 2
    text = f"""\
* Cirlock slicer: sampling instant by bisection of {kind} ({steps} steps)
{_common(header, cells, 0, vcm, edge)}
Vp inp 0 dc {vp[0]:.6f}
Vn inn 0 dc {vn[0]:.6f}
* the input's templates, times from the instant
{pwl_lines("Vtp", "tpl_p", tau, vp)}
{pwl_lines("Vtn", "tpl_n", tau, vn)}
Rtp tpl_p 0 1meg
Rtn tpl_n 0 1meg
.control
let tedge = {t_edge:.6e}
let lo = {window[0]:g}
let hi = {window[1]:g}
let base_p = @vtp[pwl]
let base_n = @vtn[pwl]
let idx = vector(length(base_p))
let mask = 1 - (idx - 2 * floor(idx / 2))
let k = -2
let bad = 1
let cq = 0
while k < {steps}
  if k = -2
    let mid = lo
  else
    if k = -1
      let mid = hi
    else
      let mid = (lo + hi) / 2
    end
  end
  let t0 = tedge + mid
  let pw_p = base_p + t0 * mask
  let pw_n = base_n + t0 * mask
  alter @vp[pwl] = pw_p
  alter @vn[pwl] = pw_n
  tran {tstep * 1e12:g}p {t_read:g}
  let last = length(v(q)) - 1
  let dq = v(q)[last] - v(qb)[last]
  if k = -2
    if dq > 0
      let bad = 0
    end
    let vh = v(vdd)[0] / 2
    meas tran tq_early when v(q)=$&vh rise=1 from={t_edge - PERIOD / 4:g}
    let cq = tq_early - tedge
  else
    if k = -1
      if dq > 0
        let bad = 1
      end
    else
      if dq > 0
        let lo = mid
      else
        let hi = mid
      end
    end
  end
  destroy all
  let k = k + 1
end
let ap = (lo + hi) / 2
echo "aperture = $&ap"
echo "clk_to_q = $&cq"
echo "bracket_bad = $&bad"
echo "runs = {steps + 2}"
echo "result_ok = 1"
.endc
.end
"""
    values, cpu = _run(workdir, name, text)
    return instant_from(values, window, f"{workdir}/{name}.log") | {"cpu_s": cpu}


def instant_from(values, window, log="the log"):
    """The aperture deck's printed values -> dict(aperture_s, clk_to_q_s, runs). Raises when a
    value is missing, the early end's run gave no clock-to-q edge, the decision did not change
    across the window, or the instant lies at an end of it."""
    need = ("aperture", "clk_to_q", "bracket_bad", "runs")
    missing = [k for k in need if k not in values]
    if missing:
        raise RuntimeError(f"aperture: {', '.join(missing)} not printed; see {log}")
    if not values["clk_to_q"] > 0:
        raise RuntimeError(f"aperture: no clock-to-q edge; see {log}")
    if values["bracket_bad"] != 0:
        raise RuntimeError(f"aperture: the decision does not change across the window {window};"
                           f" see {log}")
    return dict(aperture_s=values["aperture"], clk_to_q_s=values["clk_to_q"],
                runs=int(values["runs"]))


if __name__ == "__main__":
    import argparse
    import resource
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default="build/work/slicer/run")
    ap.add_argument("--header", default="build/hand/tt_027C_1v80.spice")
    ap.add_argument("--cells", default="spice/slicer.sp")
    ap.add_argument("--codes", default="0")
    ap.add_argument("--aperture", action="store_true")
    ap.add_argument("--slope", type=float, help="the aperture with a ramp of this slope, mV/ps")
    ap.add_argument("--centre", type=float, default=0.0, help="the ramp's centre, V")
    ap.add_argument("--edge", type=float, default=EDGE, help="the clock's 0-100 %% ramp, s")
    a = ap.parse_args()
    for c in [int(x) for x in a.codes.split(",") if x]:
        t = resource.getrusage(resource.RUSAGE_CHILDREN)
        v = offset(a.workdir, a.header, a.cells, c)
        u = resource.getrusage(resource.RUSAGE_CHILDREN)
        tag = f"p{c}" if c > 0 else (f"m{-c}" if c < 0 else "0")
        print(f"offset_code_{tag} = {v:.6e}")
        print(f"offset_cpu_s_{tag} = {u.ru_utime + u.ru_stime - t.ru_utime - t.ru_stime:.2f}")
    if a.aperture:
        r = aperture(a.workdir, a.header, a.cells, edge=a.edge, centre=a.centre,
                     slope=None if a.slope is None else a.slope * 1e9)
        print(f"aperture_s = {r['aperture_s']:.6e}")
        print(f"clk_to_q_s = {r['clk_to_q_s']:.6e}")
        print(f"aperture_runs = {r['runs']}")
        print(f"aperture_cpu_s = {r['cpu_s']:.2f}")
