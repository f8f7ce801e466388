"""DCO ring noise

The ring's own timing noise at the lock current, as a random-walk constant c: the accumulated
timing error of the ring's edges after tau seconds has the variance c * tau. One block run
(ring_noise), in the order its steps run:

1. reference: dco.sp's ring and clock buffers (each rail clock loaded as in the lane) fed by the
   lock current, no noise: the edges every other run is measured against, the ring's bias at 16
   points of the period and the ring and buffers' power from vddo;
2. densities: `.noise` of every ring device on o0 at each of the 16 biases, the N devices'
   drain current and the P devices' apart, and of the array at the lock code with vring held
   (its output current into vring); each fitted as a white floor plus flicker;
3. noisy runs: the reference deck with seeded PWL current sources: one N and one P source on
   each of the four ring nodes, white at the thermal densities averaged over the period, and the
   array's on vring, synthesised from the array's own `.noise` density (its shape up to the
   PWL's bandwidth) from the run's span up and at its white floor below; several runs side by
   side;
4. the fit: sigma^2(m) of the edge-time error (noisy less reference, the runs' common drift
   taken out) over m = 1 .. LAGS periods, weighted least squares of sigma^2 = s0 + c m T;
5. the impulse-sensitivity check, one run: charge injected at 16 points of the period on o0 and
   at 4 on vring, each with both signs; c from the same stationary densities (against step 4)
   and from the densities at each bias (the cyclostationary estimate), and the flicker's share
   over a word from the sensitivities' means.

The ring devices' flicker is not in the noisy runs: it reaches the phase only through the mean
of o0's sensitivity, which is small. The array's flicker above 1 / run_span is in them, and so in
c; below it a run cannot hold it, and step 5 prints what it adds over a 16 ns word from
FLICKER_FROM_HZ (the loop tracks what is slower) up to 1 / run_span, and the whole walk over a
word, sqrt(c * 16 ns + that flicker^2). The model takes the array's fitted flicker below
1 / run_span as frequency noise (`flicker_record`).
"""
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import measure as measurement  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from dcorun import clock_loads  # noqa: E402

PHASES = 16               # bias points and injection points a period
NOISE_DT = 40e-12         # PWL step of the noise sources: sinc^4, 0.98 of S at 1.75 GHz
RUNS = 4                  # noisy runs, side by side
RUN_SPAN = 136e-9         # measured span of each noisy run: 68 periods
LAGS = 64                 # sigma^2 over 1 .. LAGS periods
SEED = 1101               # run r's sources from seed SEED + r
RELEASE = 0.5e-9          # dco_rst falls here
START = RELEASE + 4e-9    # the first measured edge after this (the phases settle in 4 ns at ss)
TSTEP = 10e-12
WORD = 16e-9
INJECT_Q = 1e-15          # charge of one injection (the ring node holds about 20 fC)
INJECT_WIDTH = 10e-12
INJECT_GAP = 2            # periods from an injection on o0 to the next (one more on vring)
# W + F (1 MHz / f)^alpha fitted to the .noise densities over these bands: the ring devices' up
# to where their gate noise rises, the array's below its mirror's pole (100 MHz and up)
DEVICE_BAND = (1e5, 3e9)
ARRAY_BAND = (1e5, 3e7)
FLICKER_AT = 1e6          # flicker given as its density here
FLICKER_FROM_HZ = 1e6     # flicker below this is the loop's to track
DF = 1e6                  # offset of the figure of merit
ISF_AGREE = 2.0           # c and the impulse-sensitivity estimate within this factor


class RingNoiseError(RuntimeError):
    pass


_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(f"ringnoise: {text}", flush=True)


# ---------------------------------------------------------------------------------------------
# measurement code (tests/test_ringnoise.py)

def white_samples(rng, n, dt, density):
    """n samples of a seeded white current of one-sided density S (A^2/Hz) as a PWL of step dt.

    The PWL joins the samples with straight lines: its spectrum is S sinc^4(f dt), flat to
    within 2 % up to f = 0.07 / dt. For S at low frequency the samples' variance is
    S / (2 dt): the mean of the PWL over a long time T is the samples' mean, of variance
    sigma^2 dt / T, and white noise of one-sided density S has a mean of variance S / (2 T)."""
    if not density >= 0 or not dt > 0 or n < 2:
        raise ValueError("white_samples: a density >= 0, a step > 0 and two samples or more")
    return rng.normal(0.0, math.sqrt(density / (2.0 * dt)), n)


def density_table(freq, density):
    """(f, S) of a .noise output: frequencies rising and above 0, densities (A/rtHz) finite and
    above 0, four points or more; returns S in A^2/Hz."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if (freq.ndim != 1 or freq.shape != density.shape or len(freq) < 4
            or not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density))
            or np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(density <= 0)):
        raise ValueError("density_table: a density needs four points or more, frequencies "
                         "rising and above 0, values finite and above 0")
    return freq, density ** 2


def shaped_density(f, freq, density, floor_hz, white):
    """One-sided density (A^2/Hz) at the frequencies f: the .noise density (freq, A/rtHz)
    interpolated in log-log and held beyond its ends, from floor_hz up; `white` (A^2/Hz) below."""
    freq, s = density_table(freq, density)
    f = np.asarray(f, float)
    out = np.exp(np.interp(np.log(np.maximum(f, freq[0])), np.log(freq), np.log(s)))
    return np.where(f >= floor_hz, out, white)


def coloured_samples(rng, n, dt, freq, density, floor_hz, white):
    """n samples of a seeded current of the one-sided density shaped_density (A^2/Hz) as a PWL
    of step dt. Synthesised in frequency over m >= 4 n samples, of which the first n are kept:
    bin k at k / (m dt) gets a complex amplitude of mean square S m / (2 dt) (real at 0 and m/2),
    the rfft of white samples of variance S / (2 dt) (white_samples); the PWL adds sinc^4(f dt)
    as it does to white samples. The bins below floor_hz, which a run of n dt cannot tell from
    a frequency offset, get the white floor."""
    if not dt > 0 or n < 2 or not white >= 0:
        raise ValueError("coloured_samples: a step > 0, two samples or more and a white floor "
                         ">= 0")
    m = 1 << int(math.ceil(math.log2(4 * n)))
    f = np.arange(m // 2 + 1) / (m * dt)
    s = shaped_density(f, freq, density, floor_hz, white)
    scale = np.sqrt(s * m / (2 * dt))
    spectrum = scale * (rng.normal(size=len(f)) + 1j * rng.normal(size=len(f))) / math.sqrt(2)
    spectrum[0] = scale[0] * rng.normal()
    spectrum[-1] = scale[-1] * rng.normal()
    return np.fft.irfft(spectrum, m)[:n]


def word_density(freq, density, floor_hz, white, tau=None, f_top=None, points=4000):
    """The white density (A^2/Hz) that gives the same timing variance over tau (WORD) through a
    flat sensitivity as shaped_density does: (2 / tau) times the integral of
    S(f) |sin(pi f tau) / (pi f)|^2 from 0 to f_top (the PWL's 0.5 / NOISE_DT); a flat density
    gives itself."""
    tau = WORD if tau is None else tau
    f_top = 0.5 / NOISE_DT if f_top is None else f_top
    f = np.exp(np.linspace(math.log(1e3), math.log(f_top), points))
    g = shaped_density(f, freq, density, floor_hz, white) * (np.sin(np.pi * f * tau) /
                                                             (np.pi * f)) ** 2
    low = white * tau ** 2 * 1e3          # below 1 kHz, where the transfer is tau^2
    return float(2 / tau * (np.trapezoid(g * f, np.log(f)) + low))


def pwl_text(samples, dt):
    return " ".join(f"{k * dt:.5e} {x:.5e}" for k, x in enumerate(samples))


def accumulated(edges, reference, lags):
    """sigma^2(m), m = 1 .. lags, of the edge-time error x_k = edge_k - reference_k, and the
    periods the runs hold in all. The runs share a steady drift against the reference (the
    noise sources' time grid moves the ring's frequency by about 3e-5: -0.065 ps a period at tt
    with every source at zero; a shift of the mean frequency is the loop's to track): it is
    taken from the runs' end-to-end errors pooled, d = sum (x_last - x_first) / sum periods,
    and each increment is x_{k+m} - x_k - m d. The mean of its square over every k of every run
    is sigma^2(m), which for a random walk is c m T (1 - m / periods): fit_random_walk takes
    that factor out. edges: a list of runs, each an array of edge times, one for each reference
    edge from the first (a run may stop earlier)."""
    reference = np.asarray(reference, float)
    xs = []
    for run in edges:
        run = np.asarray(run, float)
        if len(run) < lags + 1 or len(run) > len(reference):
            raise ValueError(f"accumulated: a run of {len(run)} edges against {len(reference)} "
                             f"reference edges; {lags + 1} needed")
        xs.append(run - reference[:len(run)])
    if not xs:
        raise ValueError("accumulated: no runs")
    periods = sum(len(x) - 1 for x in xs)
    drift = sum(x[-1] - x[0] for x in xs) / periods
    sums, counts = np.zeros(lags), np.zeros(lags)
    for x in xs:
        for m in range(1, lags + 1):
            d = x[m:] - x[:-m] - m * drift
            sums[m - 1] += float(np.sum(d * d))
            counts[m - 1] += len(d)
    return sums / counts, periods


def fit_random_walk(var, period, periods, run_periods):
    """Weighted least squares of sigma^2(m) = s0 + c m T (1 - m / periods) over m = 1 ..
    len(var): returns (c in s, s0 in s^2). The factor is the pooled drift's share
    (accumulated). Each lag's relative error is weighted by ((N - m) / m)^3, N = run_periods:
    (N - m) / m is about the number of independent windows a lag holds, and the lags share their
    windows; on synthetic walks of 4 runs of 68 periods the cube gave c within 18 % rms, the
    first power 26 %. s0 is the part that does not accumulate: white edge noise (twice its
    variance), and below zero vring's memory (the array's noise reaches the ring through vring's
    0.6 ns, so the walk lags c tau by about c 0.6 ns)."""
    var = np.asarray(var, float)
    if len(var) < 3 or not np.all(np.isfinite(var)) or not period > 0:
        raise ValueError("fit_random_walk: three lags or more of finite variance")
    if not (periods > 2 * len(var) and run_periods > len(var)):
        raise ValueError(f"fit_random_walk: {periods} periods in all, {run_periods} a run, for "
                         f"{len(var)} lags")
    m = np.arange(1, len(var) + 1)
    tau = period * m
    w = ((run_periods - m) / m) ** 1.5 / tau
    a = np.column_stack([np.ones_like(tau), tau * (1 - m / periods)]) * w[:, None]
    (s0, c), *_ = np.linalg.lstsq(a, var * w, rcond=None)
    if not c > 0:
        raise ValueError(f"fit_random_walk: no growth with tau (c = {c:.3g} s)")
    return float(c), float(s0)


def jackknife(edges, reference, lags, period):
    """Standard error of fit_random_walk's c over the runs: each run left out in turn."""
    if len(edges) < 3:
        raise ValueError("jackknife: three runs or more")
    cs = []
    for k in range(len(edges)):
        var, periods = accumulated(edges[:k] + edges[k + 1:], reference, lags)
        cs.append(fit_random_walk(var, period, periods, periods / (len(edges) - 1))[0])
    cs, n = np.array(cs), len(cs)
    return float(math.sqrt((n - 1) / n * np.sum((cs - cs.mean()) ** 2)))


def edge_match(edges, reference, period):
    """The edges of a noisy run, one for each reference edge (nearest, within a quarter period),
    up to the first reference edge that has none (where the run ends). A run that skips or adds
    an edge on the way fails."""
    edges, reference = np.asarray(edges, float), np.asarray(reference, float)
    out = []
    for r in reference:
        if len(edges) == 0:
            break
        k = int(np.argmin(np.abs(edges - r)))
        if abs(edges[k] - r) > period / 4:
            if r < edges[-1]:
                raise ValueError("edge_match: a noisy run's edge strays a quarter period from "
                                 "its reference")
            break
        out.append(edges[k])
    inside = edges[(edges > out[0] - period / 4) & (edges < out[-1] + period / 4)] if out else []
    if len(inside) != len(out):
        raise ValueError(f"edge_match: {len(inside)} noisy edges where the reference has "
                         f"{len(out)}: the run added or merged an edge")
    return np.array(out)


def isf_steps(edges_inj, edges_ref, t_inject, q, settle):
    """Sensitivity h (s/C) of each injection of charge q (one for all, or one each): the step of
    the edge-time error (injected run less reference) across the injection, each read at the
    last edge before the next injection (the last one at the run's last edge), which must come
    `settle` seconds or more after it. Edges must pair one to one."""
    edges_inj, edges_ref = np.asarray(edges_inj, float), np.asarray(edges_ref, float)
    if len(edges_inj) != len(edges_ref):
        raise ValueError("isf_steps: the two runs' edges do not pair")
    x = edges_inj - edges_ref
    t_inject = np.asarray(t_inject, float)
    marks = []
    for k, t in enumerate(t_inject):
        nxt = t_inject[k + 1] if k + 1 < len(t_inject) else np.inf
        before = np.nonzero(edges_ref < t)[0]
        upto = np.nonzero(edges_ref < nxt)[0]
        if len(before) == 0 or len(upto) == 0 or upto[-1] <= before[-1]:
            raise ValueError("isf_steps: an injection without an edge on each side")
        if edges_ref[upto[-1]] - t < settle:
            raise ValueError(f"isf_steps: the injection at {t:.4g} s is read "
                             f"{(edges_ref[upto[-1]] - t) * 1e12:.0f} ps after it")
        marks.append((before[-1], upto[-1]))
    return np.array([x[b] - x[a] for a, b in marks]) / np.asarray(q, float)


def c_from_isf(h_node, h_vring, s_n, s_p, s_array, nodes=4):
    """c (s) of white sources through their sensitivities (s/C) over one period, each source's
    contribution (S / 2) <h^2>: the N devices' current from node to vss (h_node), the P devices'
    from vring to node (h_node - h_vring), the array's into vring (h_vring), and `nodes` ring
    nodes alike. s_n, s_p: densities (A^2/Hz), one for every phase of h or one for all."""
    h, hv = np.asarray(h_node, float), np.asarray(h_vring, float)
    s_n = np.broadcast_to(np.asarray(s_n, float), h.shape)
    s_p = np.broadcast_to(np.asarray(s_p, float), h.shape)
    ring = np.mean(s_n * h ** 2 + s_p * (h - hv) ** 2) / 2
    return float(nodes * ring + s_array * np.mean(hv ** 2) / 2)


def flicker_sigma2(f1, alpha, h_mean, tau, f_lo, f_hi, points=4000):
    """Timing variance over tau (s^2) of a flicker current of one-sided density
    f1 (FLICKER_AT / f)^alpha (A^2/Hz) through a sensitivity whose mean over the period is
    h_mean (s/C): the error grows as h_mean times the current's integral over tau, whose
    transfer is |sin(pi f tau) / (pi f)|^2."""
    f = np.exp(np.linspace(math.log(f_lo), math.log(f_hi), points))
    g = f1 * (FLICKER_AT / f) ** alpha * (np.sin(np.pi * f * tau) / (np.pi * f)) ** 2
    return float(h_mean ** 2 * np.trapezoid(g * f, np.log(f)))


def figure_of_merit(c, f0, power, df=DF):
    """FoM (dB) = L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW), L(df) = 10 log10(f0^2 c / df^2)
    for a random walk of constant c (s)."""
    if not (c > 0 and f0 > 0 and power > 0):
        raise ValueError("figure_of_merit: c, f0 and P must be positive")
    phase_noise = 10 * math.log10(f0 ** 2 * c / df ** 2)
    return phase_noise - 20 * math.log10(f0 / df) + 10 * math.log10(power / 1e-3), phase_noise


def white_flicker(freq, density, band):
    """(W, F, alpha) of S(f) = W + F (1 MHz / f)^alpha (A^2/Hz) fitted to a .noise output of
    density (A/rtHz) over band: least squares of the relative error, alpha from 0.7 to 1.5; a
    density with no flicker (a device in triode carries no current) gives F = 0."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    m = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(m) < 4 or not np.all(np.isfinite(density[m])) or np.any(density[m] <= 0):
        raise ValueError("white_flicker: too few points in the band, or a density not > 0")
    f, s = freq[m], density[m] ** 2
    w0 = float(np.sum(1 / s) / np.sum(1 / s ** 2))
    best = (float(np.sum((w0 / s - 1) ** 2)), w0, 0.0, 1.0)
    for alpha in np.arange(0.7, 1.5001, 0.01):
        a = np.column_stack([1 / s, (FLICKER_AT / f) ** alpha / s])
        (w, k), *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
        err = float(np.sum((a @ [w, k] - 1) ** 2))
        if w > 0 and k >= 0 and err < best[0]:
            best = (err, float(w), float(k), float(alpha))
    return best[1:]


# ---------------------------------------------------------------------------------------------
# the ring's devices on o0

def ring_devices(cells, node="o0"):
    """Devices of dco_ring with a drain or source on `node`: [(name, kind, d, g, s, b, rest)],
    kind 'n' or 'p', found by their connections so that an extraction serves as well."""
    joined = []
    for line in Path(cells).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, found = False, []
    for line in joined:
        words = line.split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"] and len(low) > 1:
            inside = low[1] == "dco_ring"
            ports = low[2:]
            continue
        if inside and low[:1] == [".ends"]:
            break
        if inside and len(low) > 5 and low[0][0] in "xm" and ("fet" in low[5]):
            kind = "n" if "nfet" in low[5] else "p"
            d, g, s, b = low[1:5]
            if node in (d, s):
                found.append((low[0], kind, d, g, s, b, words[5:]))
    if not found:
        raise RingNoiseError(f"the cells' dco_ring has no device on {node}")
    for name, kind, d, g, s, b, _ in found:
        for net in (d, g, s, b):
            if net not in ports:
                raise RingNoiseError(f"device {name} of dco_ring reaches {net}, not a port: "
                                     "no bias for its replica")
    return found


def replica_lines(devices, phase, node="o0"):
    """Replicas of the devices for one bias: the node's terminal through ammeter vn{phase} (N
    devices) or vp{phase} (P devices) at the node's voltage, every other terminal at its own."""
    lines = []
    for name, kind, d, g, s, b, rest in devices:
        nets = []
        for net in (d, g, s, b):
            if net == node:
                nets.append(f"a{kind}{phase}")
            elif net == "vss":
                nets.append("0")
            else:
                nets.append(f"b_{net}_{phase}")
        lines.append(f"x{name}_{phase} " + " ".join(nets) + " " + " ".join(rest))
    return lines


def density_deck(header, cells, biases, node="o0"):
    """.noise of the devices on the node at each bias ({net: volts}, one a phase): per phase,
    the N devices' and P devices' drain current densities written to dens_{n,p}{k}.txt."""
    devices = ring_devices(cells, node)
    nets = sorted({net for _, _, d, g, s, b, _ in devices for net in (d, g, s, b)}
                  - {node, "vss"})
    lines = ["* Cirlock block run: ring device noise at the ring's bias", f".include {header}",
             f".include {cells}"]
    for k, bias in enumerate(biases):
        for net in nets:
            if net not in bias:
                raise RingNoiseError(f"no bias for net {net}")
            lines.append(f"vb_{net}_{k} b_{net}_{k} 0 dc {bias[net]:.6g}" +
                         (" ac 1" if k == 0 and net == nets[0] else ""))
        for kind in "np":
            lines += [f"va{kind}{k} a{kind}{k} 0 dc {bias[node]:.6g}",
                      f"h{kind}{k} out{kind}{k} 0 va{kind}{k} 1",
                      f"r{kind}{k} out{kind}{k} 0 1e9"]
        lines += replica_lines(devices, k, node)
    lines += [".control"]
    for k in range(len(biases)):
        for kind in "np":
            lines += [f"noise v(out{kind}{k}) vb_{nets[0]}_0 dec 5 1e5 1e10",
                      "setplot noise1", f"wrdata dens_{kind}{k}.txt onoise_spectrum",
                      "setplot const", "destroy all"]
    lines += ["echo \"result_ok = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# decks

def with_sources(dco_text, lines):
    """A copy of the DCO's text with source lines inside subckt dco, before its .ends."""
    out, done = [], False
    for line in dco_text.splitlines():
        if line.strip().lower().startswith(".ends") and not done:
            out += lines
            done = True
        out.append(line)
    if not done:
        raise RingNoiseError("the DCO text has no .ends")
    return "\n".join(out) + "\n"


def ring_deck(title, header, cells, dco, vring0, tstop, saves):
    """The DCO from `dco` (the array a current source) with its rail clock loads, codes at 0,
    dco_rst released at RELEASE, vring started at its operating point."""
    codes = ["b2", "b1", "b0"] + [f"{x}{i}" for x in "rcp" for i in range(7, -1, -1)]
    lines = [
        f"* Cirlock block run: {title}",
        f".include {header}", f".include {cells}", f".include {dco}",
        "vdd vddo 0 {vdd}",
        *[f"v{name} {name} 0 0" for name in codes],
        f"vrst rst 0 pwl(0 {{vdd}} {RELEASE * 1e9:.4g}n {{vdd}} {RELEASE * 1e9 + 0.05:.4g}n 0)",
        "xdco vddo " + " ".join(codes) + " rst ck0 ck90 ck180 ck270 0 dco",
        *clock_loads("cl"),
        f".ic v(xdco.vring)={vring0:.6g}",
        f".save {' '.join(saves)}",
        ".options reltol=1e-4 abstol=1e-12 vntol=1e-7",
        f".tran {TSTEP * 1e12:.4g}p {tstop:.4e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def array_noise_deck(header, cells, band, code, vring0, levels):
    """.noise of the array at a code ({port: 0/1}) with vring held at vring0: the density of its
    output current into vring, written to dens_array.txt."""
    ports = ["b2", "b1", "b0"] + [f"{x}{i}" for x in "rcp" for i in range(7, -1, -1)]
    lines = [
        f"* Cirlock block run: DCO array output noise at band {band} code {code}",
        f".include {header}", f".include {cells}",
        "vdd vddo 0 dc {vdd} ac 1",
        *[f"v{name} {name} 0 {{vdd*{levels[name]}}}" for name in ports],
        f"vhold vring 0 dc {vring0:.6g}",
        "hout out 0 vhold 1",
        "rout out 0 1e9",
        "xarr vddo vring " + " ".join(ports) + " 0 dco_array",
        ".control",
        "noise v(out) vdd dec 5 1e5 1e10",
        "setplot noise1",
        "wrdata dens_array.txt onoise_spectrum",
        "echo \"result_ok = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# the block run

SAVES = ["v(ck0)", "v(vddo)", "v(xdco.o0)", "v(xdco.o90)", "v(xdco.o180)", "v(xdco.o270)",
         "v(xdco.vring)", "i(vdd)"]
RING_NETS = {"o0": "v(xdco.o0)", "o90": "v(xdco.o90)", "o180": "v(xdco.o180)",
             "o270": "v(xdco.o270)", "vring": "v(xdco.vring)"}


class Runner:
    """ngspice runs in sub-folders of folder, at most as many at once as the slots allow, their
    CPU summed."""

    def __init__(self, folder, slots):
        self.folder, self.slots = Path(folder), slots
        self.cpu, self.lock = 0.0, threading.Lock()

    def __call__(self, name, text, raw=None, need=()):
        sub = self.folder / name
        sub.mkdir(parents=True, exist_ok=True)
        deck = sub / f"{name}.sp"
        deck.write_text(text)
        try:
            with self.slots:
                done = spicerun.run(deck, sub, raw=raw, need=need, write_raw=bool(raw))
        except spicerun.SpiceError as error:
            raise RingNoiseError(str(error)) from error
        with self.lock:
            self.cpu += done.cpu_s
        if not raw:
            return None, sub
        try:
            return rawfile.read(sub / raw), sub
        except (OSError, ValueError) as error:
            raise RingNoiseError(f"{name}: its raw file cannot be read: {error}") from error


def rising_edges(d, t_from):
    t = d["time"]
    vdd = float(np.median(d["v(vddo)"]))
    edges = measurement.crossings(t, d["v(ck0)"], vdd / 2)
    return edges[edges > t_from]


def injection_schedule(ref_edges, period, q):
    """The injections of the one injected run: each of the PHASES points of the period (the
    middles of its sixteenths after a ck0 edge) on o0, then every fourth on vring (its
    sensitivity moves by 2 % over a period), each with +q and then -q; one every INJECT_GAP
    periods on o0 and INJECT_GAP + 1 on vring (it settles in 1.5 periods), so that each is read
    at least a period after it. Returns (times, charges, on o0: bool array, the PWL texts on o0
    and on vring); triangles INJECT_WIDTH wide."""
    plan = [(True, j, sign) for j in range(PHASES) for sign in (1, -1)] + \
           [(False, j, sign) for j in range(0, PHASES, 4) for sign in (1, -1)]
    times, slot = [], 1
    for on_node, j, _ in plan:
        if slot >= len(ref_edges) - 2:
            raise RingNoiseError(f"the reference run holds {len(ref_edges)} edges, too few for "
                                 f"{len(plan)} injections")
        times.append(ref_edges[slot] + (j + 0.5) * period / PHASES)
        slot += INJECT_GAP + (0 if on_node else 1)
    charges = np.array([sign * q for _, _, sign in plan])
    on_o0 = np.array([on_node for on_node, _, _ in plan])

    def pwl(pick):
        pts = ["0 0"]
        for t, charge in zip(np.array(times)[pick], charges[pick]):
            pts += [f"{t:.6e} 0", f"{t + INJECT_WIDTH / 2:.6e} {2 * charge / INJECT_WIDTH:.6e}",
                    f"{t + INJECT_WIDTH:.6e} 0"]
        return "pwl(" + " ".join(pts) + ")"
    return np.array(times), charges, on_o0, pwl(on_o0), pwl(~on_o0)


def injection_span(period):
    """The injected run's span after START."""
    return (1 + PHASES * 2 * INJECT_GAP + PHASES // 4 * 2 * (INJECT_GAP + 1) + 3) * period


def sensitivities(steps, on_o0):
    """h on o0 at each of the PHASES points, h on vring at every fourth spread to all of them
    (periodic interpolation), each the mean of the +q and -q injections' steps (the second order
    cancels); and the largest half difference of the two signs on o0 (s/C)."""
    steps = np.asarray(steps, float)
    node = steps[on_o0].reshape(PHASES, 2)
    vring = steps[~on_o0].reshape(-1, 2)
    k = np.arange(0, PHASES, PHASES // len(vring))
    h_vring = np.interp(np.arange(PHASES), np.concatenate([k, [PHASES]]),
                        np.concatenate([vring.mean(axis=1), vring[:1].mean(axis=1)]))
    return node.mean(axis=1), h_vring, float(np.max(np.abs(node[:, 0] - node[:, 1]) / 2))


def ring_noise(folder, header, cells, dco_text, lock, slots=None, runs=RUNS, run_span=RUN_SPAN,
               lags=LAGS):
    """The block run (module docstring). dco_text: spice/dco.sp with its array replaced by the
    lock current (blockruns.source_dco); lock: {i_a, vring_v, band, code, levels} of the lock
    point, levels the array's code ports ({name: 0/1}). Returns the figures and cpu_s."""
    if runs < 3:
        raise RingNoiseError(f"{runs} noisy runs: three or more for the standard error")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = Path(header).resolve(), Path(cells).resolve()
    run = Runner(folder, slots or threading.BoundedSemaphore(2))
    vring0 = float(lock["vring_v"])
    t_nominal = 2.2e-9
    ref_span = max(run_span + 2 * t_nominal, injection_span(t_nominal))
    tstop_ref = START + ref_span

    def deck_file(name, lines):
        path = (folder / f"{name}_dco.sp").resolve()
        path.write_text(with_sources(dco_text, lines))
        return path

    # 1. the reference
    say(f"reference run, {ref_span * 1e9:.0f} ns")
    ref, _ = run("reference", ring_deck("DCO ring and buffers at the lock current, no noise",
                                        header, cells, deck_file("reference", []), vring0,
                                        tstop_ref, SAVES), raw="ring.raw")
    ref_edges = rising_edges(ref, START)
    if len(ref_edges) < lags + 3:
        raise RingNoiseError(f"the reference run gives {len(ref_edges)} ck0 edges")
    period = float(np.mean(np.diff(ref_edges)))
    t = ref["time"]
    m = (t >= ref_edges[0]) & (t <= ref_edges[-1])
    vdd = float(np.median(ref["v(vddo)"]))
    power = float(-np.trapezoid(ref["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd)
    t_bias = ref_edges[0] + period * (np.arange(PHASES) + 0.5) / PHASES
    biases = [{net: float(np.interp(tb, t, ref[v])) for net, v in RING_NETS.items()}
              | {"dco_rst": 0.0} for tb in t_bias]
    say(f"reference: f0 {1e-6 / period:.2f} MHz, P {power * 1e3:.4f} mW")

    # 2. densities, 3. noisy and injected runs, side by side
    def densities():
        _, sub = run("densities", density_deck(header, cells, biases), need=("result_ok",))
        out = {}
        for kind in "np":
            fits = [white_flicker(*np.loadtxt(sub / f"dens_{kind}{k}.txt").T[:2], DEVICE_BAND)
                    for k in range(PHASES)]
            out[kind] = tuple(np.array(x) for x in zip(*fits))
        return out

    def array_density():
        _, sub = run("array_noise", array_noise_deck(header, cells, lock["band"], lock["code"],
                                                     vring0, lock["levels"]), need=("result_ok",))
        data = np.loadtxt(sub / "dens_array.txt")
        density_table(data[:, 0], data[:, 1])
        return white_flicker(data[:, 0], data[:, 1], ARRAY_BAND) + (data[:, 0], data[:, 1])

    def injected():
        times, charges, on_o0, on_node, on_vring = injection_schedule(ref_edges, period, INJECT_Q)
        d, _ = run("inject", ring_deck(f"DCO ring, charge injected at {PHASES} points of the"
                                       " period on o0 and on vring", header, cells,
                                       deck_file("inject", [f"iq0 vss o0 {on_node}",
                                                            f"iqr vss vring {on_vring}"]),
                                       vring0, START + injection_span(period), SAVES[:2]),
                   raw="ring.raw")
        edges = edge_match(rising_edges(d, START - period / 2), ref_edges, period)
        if len(edges) < len(times) + 2:
            raise RingNoiseError(f"the injected run gives {len(edges)} edges")
        return sensitivities(isf_steps(edges, ref_edges[:len(edges)], times, charges, period),
                             on_o0)

    with ThreadPoolExecutor(max_workers=4) as pool:
        dens_f = pool.submit(densities)
        arr_f = pool.submit(array_density)
        inj_f = pool.submit(injected)
        dens, (s_array, f_array, a_array, arr_freq, arr_dens) = dens_f.result(), arr_f.result()
        floor_hz = 1 / run_span
        s_n, s_p = float(np.mean(dens["n"][0])), float(np.mean(dens["p"][0]))
        say(f"densities: N {math.sqrt(s_n) * 1e12:.3f} pA/rtHz, P {math.sqrt(s_p) * 1e12:.3f}"
            f" pA/rtHz a node (period mean), array {math.sqrt(s_array) * 1e12:.3f} pA/rtHz "
            f"white, its measured shape injected from {floor_hz / 1e6:.2f} MHz up")

        def noisy(r):
            tstop = START + run_span + period
            n = int(math.ceil(tstop / NOISE_DT)) + 2
            rng = np.random.default_rng(SEED + r)

            def source(name, plus, minus, samples):
                return f"{name} {plus} {minus} pwl({pwl_text(samples, NOISE_DT)})"
            # N devices from the node to vss, P devices from vring to the node
            lines = []
            for node in ("o0", "o90", "o180", "o270"):
                lines += [source(f"inn_{node}", "vss", node,
                                 white_samples(rng, n, NOISE_DT, s_n)),
                          source(f"inp_{node}", "vring", node,
                                 white_samples(rng, n, NOISE_DT, s_p))]
            lines.append(source("inarr", "vss", "vring",
                                coloured_samples(rng, n, NOISE_DT, arr_freq, arr_dens, floor_hz,
                                                 s_array)))
            name = f"noisy_{r}"
            d, _ = run(name, ring_deck(f"DCO ring with seeded noise, seed {SEED + r}", header,
                                       cells, deck_file(name, lines), vring0, tstop, SAVES[:2]),
                       raw="ring.raw")
            edges = edge_match(rising_edges(d, START - period / 2), ref_edges, period)
            say(f"noisy run {r}: {len(edges)} edges")
            return edges

        noisy_f = [pool.submit(noisy, r) for r in range(runs)]
        h_node, h_vring, h_asym = inj_f.result()
        edges = [f.result() for f in noisy_f]

    out = summary(edges, ref_edges, lags, period, power, (h_node, h_vring), dens,
                  (s_array, f_array, a_array), (arr_freq, arr_dens, floor_hz))
    # the ring devices' share against the ring's own power, as published rings are quoted
    core_power = float(lock["i_a"]) * vdd
    out.update(h_asym=h_asym, runs=runs, cpu_s=run.cpu, core_power_w=core_power,
               core_fom_db=figure_of_merit(out["c_isf_s"] - out["c_isf_array_s"], 1 / period,
                                           core_power)[0])
    return out


def summary(edges, ref_edges, lags, period, power, sens, dens, array, shape):
    """Steps 4 and 5 from the runs' results: the noisy runs' edges and the reference's, the
    sensitivities (h on o0, h on vring, PHASES each), the devices' densities ({n, p}: white,
    flicker at 1 MHz, slope; PHASES each), the array's fit (white, flicker, slope) and what was
    injected for it (the .noise table's frequencies and A/rtHz, and the floor in Hz below which
    the white fit stood for it). A c that the impulse-sensitivity estimate from the same
    densities (the array's as word_density) misses by more than ISF_AGREE fails."""
    h_node, h_vring = (np.asarray(x, float) for x in sens)
    s_array, f_array, a_array = array
    arr_freq, arr_dens, floor_hz = shape
    s_word = word_density(arr_freq, arr_dens, floor_hz, s_array)
    s_n, s_p = float(np.mean(dens["n"][0])), float(np.mean(dens["p"][0]))
    var, periods = accumulated(edges, ref_edges, lags)
    c, s0 = fit_random_walk(var, period, periods, periods / len(edges))
    c_se = jackknife(edges, ref_edges, lags, period)
    c_isf = c_from_isf(h_node, h_vring, s_n, s_p, s_word)
    c_isf_array = c_from_isf(h_node, h_vring, 0.0, 0.0, s_word)
    c_cyclo = c_from_isf(h_node, h_vring, dens["n"][0], dens["p"][0], s_word)
    say(f"c {c:.4g} s (standard error {c_se / c * 100:.0f} %), impulse-sensitivity estimate "
        f"{c_isf:.4g} s")
    if not 1 / ISF_AGREE <= c / c_isf <= ISF_AGREE:
        raise RingNoiseError(f"the noisy runs' c {c:.4g} s and the impulse-sensitivity estimate "
                             f"{c_isf:.4g} s from the same densities differ by more than "
                             f"{ISF_AGREE:g} times")
    f_hi = 0.5 / period
    flicker_ring = 4 * sum(
        flicker_sigma2(1.0, float(np.mean(dens[kind][2])),
                       float(np.mean(np.sqrt(dens[kind][1]) * h)), WORD, FLICKER_FROM_HZ, f_hi)
        for kind, h in (("n", h_node), ("p", h_node - h_vring)))
    flicker_array = flicker_sigma2(f_array, a_array, float(np.mean(h_vring)), WORD,
                                   FLICKER_FROM_HZ, floor_hz) if floor_hz > FLICKER_FROM_HZ else 0.0
    fom, l_df = figure_of_merit(c, 1 / period, power)
    return {"c_s": c, "c_se_s": c_se, "s0_s2": s0, "var_s2": var, "periods": periods,
            "period_s": period, "power_w": power, "period_jitter_s": math.sqrt(var[0]),
            "word_jitter_s": math.sqrt(c * WORD), "fom_db": fom, "l_df_dbc": l_df,
            "c_isf_s": c_isf, "c_isf_array_s": c_isf_array, "c_cyclo_s": c_cyclo,
            "h_node": h_node, "h_vring": h_vring, "s_n": s_n, "s_p": s_p, "s_array": s_array,
            "f_array": f_array, "a_array": a_array, "dens": dens, "flicker_ring_s2": flicker_ring,
            "flicker_array_s2": flicker_array, "edges": len(edges[0]), "s_array_word": s_word,
            "floor_hz": floor_hz, "h_vring_mean": float(np.mean(h_vring)),
            "walk_8_s": math.sqrt(var[7]) if len(var) >= 8 else float("nan"),
            "walk_s": math.sqrt(c * WORD + flicker_array)}


def flicker_record(ring):
    """The model's `dco_flicker_rel` record: the array's fitted flicker as relative frequency
    noise, F h^2 (1/Hz at FLICKER_AT), its slope alpha, and the top of its band (Hz), the
    noisy runs' floor, above which c holds it. A current i into vring moves the edges by
    h i dt (h the mean sensitivity on vring, s/C), so the period's relative change is h i and
    its density h^2 times the current's."""
    return [ring["f_array"] * ring["h_vring_mean"] ** 2, ring["a_array"], ring["floor_hz"]]


def figures(ring):
    """The block run's printed figures: (name, value)."""
    return [
        ("dco_rw_c_s", ring["c_s"]),
        ("ring_jitter_ps_word", ring["word_jitter_s"] * 1e12),
        ("ring_period_jitter_ps", ring["period_jitter_s"] * 1e12),
        ("ring_fom_db", ring["fom_db"]),
        ("ring_l_1mhz_dbc", ring["l_df_dbc"]),
        ("ring_power_mw", ring["power_w"] * 1e3),
        ("ring_c_se_pct", ring["c_se_s"] / ring["c_s"] * 100),
        ("ring_c_isf_s", ring["c_isf_s"]),
        ("ring_c_over_isf", ring["c_s"] / ring["c_isf_s"]),
        ("ring_c_cyclo_s", ring["c_cyclo_s"]),
        ("ring_array_share_pct", ring["c_isf_array_s"] / ring["c_isf_s"] * 100),
        ("ring_core_fom_db", ring["core_fom_db"]),
        ("ring_core_power_mw", ring["core_power_w"] * 1e3),
        ("ring_flicker_ps_word", math.sqrt(ring["flicker_ring_s2"]) * 1e12),
        ("array_flicker_ps_word", math.sqrt(ring["flicker_array_s2"]) * 1e12),
        ("dco_walk_ps_word", ring["walk_s"] * 1e12),
        ("ring_walk_8_periods_ps", ring["walk_8_s"] * 1e12),
        ("array_word_density_pa2", ring["s_array_word"] * 1e24),
        ("array_white_pa2", ring["s_array"] * 1e24),
        ("ring_periods", ring["periods"]),
    ]


def main():
    import argparse
    import os
    parser = argparse.ArgumentParser(description="The DCO ring's noise block run alone, after "
                                     "the DCO law that gives its lock point")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--slots", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--runs", type=int, default=RUNS,
                        help=f"noisy runs (the block run's {RUNS}; more for a check by hand)")
    parser.add_argument("--seed", type=int, default=SEED,
                        help=f"the first noisy run's seed (the block run's {SEED})")
    args = parser.parse_args()
    import blockruns
    blockruns.SLOTS = threading.BoundedSemaphore(args.slots)
    blockruns.ringnoise.SEED = args.seed
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build" / "hand" / f"{corner}.spice")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "ringnoise" / corner)
    try:
        if not header.exists():
            raise RingNoiseError(f"no corner header {header}")
        cells = blockruns.leaf_cells(folder, os.environ.get("SIGNOFF_NETLIST"))
        law = blockruns.dco_law(folder, header, cells)
        say(f"DCO law done ({law['cpu_s']:.1f} CPU s): band {law['band']} code {law['n_int']}, "
            f"{law['lock_i_a'] * 1e6:.2f} uA")
        ring = blockruns.dco_ring_noise(folder, header, cells, law, runs=args.runs)
    except (blockruns.BlockRunError, RingNoiseError, RuntimeError, ValueError) as error:
        print(f"ringnoise.py: error: {error}", file=sys.stderr)
        sys.exit(1)
    say(f"ring noise done ({ring['cpu_s']:.1f} CPU s)")
    for name, value in figures(ring) + [("law_cpu_s", law["cpu_s"]),
                                        ("ring_noise_cpu_s", ring["cpu_s"])]:
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
