#!/usr/bin/env python3
# Stage-1 jitter estimate

# ngspice has no periodic noise analysis and its devices are silent in transient,
# so this bench estimates jitter. It freezes latch A at the crossing of its deciding
# node, takes the node's noise from .noise there, and divides it by the node's slew
# from a transient.

import math
import os
import pathlib
import re
import sys

import numpy as np

import waveform

PICO = 1e-12
NANO = 1e-9
FEMTO = 1e-15
MICRO = 1e-6

# Stimulus
SOURCE_RESISTANCE = 200
EDGE = 50e-12
PERIOD = 4e-9
HIGH_TIME = 2.5e-9
FIRST_EDGE = 1.5e-9
DELTAS = (0.0, 0.0, 20e-12, -20e-12)
OUTPUT_LOAD = 20e-15
STEP = 1e-12

# Keep the largest step off the stimulus's 1 ps grid. With a step that divides the
# gaps between breakpoints, ngspice 45 can land one rounding error short of a
# breakpoint and stop with 'timestep too small'.
MAX_STEP = 1.913e-12

# Noise band
BAND_LOW = 1e6
BAND_FACTOR = 10
POINTS_PER_DECADE = 20
HOLD_INDUCTANCE = 100
TOTAL_TOLERANCE = 0.02
SLEW_WINDOW = 5e-12

TRANSIENT_COLUMNS = ("v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)", "v(x1.sa)", "v(x1.ra)",
                     "v(x1.qa)", "v(x1.qba)", "v(x1.xxora.x)", "v(x1.vddv)")
SPICEINIT = waveform.SPICEINIT

# Stage 1 is drawn in halves: the first half of latch A stands for its set and reset
# edges and its filter node. The drawn stage's extracted netlist is flat, with the
# schematic's flattened names (xa1.set becomes xa1_set).
INNER = {"v(x1.sa)": ("xa1", "set"), "v(x1.ra)": ("xa1", "reset"), "v(x1.xxora.x)": ("xa1", "xfilter.x")}


class JitterError(Exception):
    pass


def progress(message):
    print(f"jitter: {message}", file=sys.stderr)


# Tables written by wrdata

def read_table(path, scale, columns):
    """Read a wrdata file (wr_singlescale, wr_vecnames) whose first column is scale."""
    return waveform.read(path, JitterError, scale, columns)


def read_printed(log, names):
    """Values that ngspice's print wrote to its log as 'name = value', last one kept."""
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise JitterError(f"ngspice printed no value for {', '.join(missing)}")
    return values


# Edges and slopes

crossings = waveform.crossings


def first_crossing(time, values, threshold, rising, start, stop, name):
    found = crossings(time, values, threshold, rising)
    found = found[(found > start) & (found < stop)]
    if not len(found):
        sense = "rises" if rising else "falls"
        raise JitterError(f"{name} never {sense} through {threshold:.3f} V between "
                          f"{start / NANO:.3f} and {stop / NANO:.3f} ns")
    return float(found[0])


def local_slope(time, values, at, window=SLEW_WINDOW):
    """Slope of a least-squares line through the samples within a window around one instant."""
    near = np.abs(time - at) <= window
    if np.count_nonzero(near) < 3:
        raise JitterError(f"fewer than three samples within {window / PICO:.1f} ps of {at / NANO:.4f} ns")
    slope, _ = np.polyfit((time[near] - at) / PICO, values[near], 1)
    return float(slope) / PICO


# Fits

def fit_gain(delta, output):
    """Best-fit slope of the output time difference against the input one."""
    delta = np.asarray(delta, dtype=float)
    if len(np.unique(delta)) < 2:
        raise JitterError("the gain fit needs two distinct inputs")
    slope, _ = np.polyfit(delta / PICO, np.asarray(output) / PICO, 1)
    if not slope > 0:
        raise JitterError(f"stage gain {slope:.3f} is not positive, so the outputs are swapped or dead")
    return float(slope)


def fit_tau(imbalance, decision):
    """Regeneration time constant from decision time against the log of the input imbalance."""
    imbalance = np.asarray(imbalance, dtype=float)
    if np.any(imbalance <= 0):
        raise JitterError("a latch input imbalance is not positive, so R leads S")
    if len(np.unique(imbalance)) < 2:
        raise JitterError("the regeneration fit needs two distinct imbalances")
    slope, _ = np.polyfit(np.log(imbalance), np.asarray(decision) / PICO, 1)
    tau = -float(slope) * PICO
    if not tau > 0:
        raise JitterError(f"decision time does not fall with the imbalance (tau {tau / PICO:.2f} ps)")
    return tau


# Noise

def band_power(frequency, density, low, high):
    """Integral of a noise power density over one band, exact for a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < low < high:
        raise JitterError(f"empty band {low:.4g} to {high:.4g} Hz")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise JitterError(f"spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                          f"not the band {low:.4g} to {high:.4g} Hz")
    if np.any(density <= 0):
        raise JitterError("noise density is not positive")

    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        level = s1 * (start / f1) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += level * start * math.log(stop / start)
        else:
            total += level * start / (exponent + 1) * ((stop / start) ** (exponent + 1) - 1)
    return total


def band_top(tau):
    """Top of the noise band on the sweep's own grid, at or above ten regeneration bandwidths."""
    # tau is the slope of qa's own decision time against the log of the latch input imbalance
    wanted = BAND_FACTOR / (2 * math.pi * tau)
    steps = math.ceil(POINTS_PER_DECADE * math.log10(wanted / BAND_LOW) - 1e-9)
    return BAND_LOW * 10 ** (steps / POINTS_PER_DECADE)


def node_noise(path, high, total=None):
    """Rms noise of the node over the band from its .noise spectrum (V/sqrt(Hz))."""
    table = read_table(path, "frequency", ["onoise_spectrum"])
    noise = math.sqrt(band_power(table["frequency"], table["onoise_spectrum"] ** 2, BAND_LOW, high))

    # Compare with ngspice's own total over the same sweep
    if total is not None:
        if not total > 0 or abs(noise / total - 1) > TOTAL_TOLERANCE:
            raise JitterError(f"integrated noise {noise:.4e} V differs from ngspice's onoise_total {total:.4e} V")
    return noise


def jitter_figures(noise, slew, gain):
    """Latch and input-referred jitter from the node noise (V), slew (V/s) and stage gain."""
    if not noise > 0:
        raise JitterError(f"node noise {noise} V is not positive")
    if not slew > 0:
        raise JitterError(f"slew {slew} V/s is not positive")
    if not gain > 0:
        raise JitterError(f"stage gain {gain} is not positive")
    latch = noise / slew

    # The output time difference holds two independent latches
    return latch, math.sqrt(2) * latch / gain


# Transient

def inner_nodes(netlist):
    """Node of each half's inner net in this netlist: (half, path) -> x1.half.path or x1.half_path."""
    flat = "xa1_set" in pathlib.Path(netlist).read_text()
    return lambda half, path: f"x1.{half}_{path.replace('.', '_')}" if flat else f"x1.{half}.{path}"


def probe_vectors(node):
    """Saved vector of each transient column."""
    return [f"v({node(*INNER[name])})" if name in INNER else name for name in TRANSIENT_COLUMNS]


def measure_transient(data, vdd):
    """Stage gain, and latch A at the crossing of its deciding node in the conversion nearest zero input."""
    for name in TRANSIENT_COLUMNS:
        if name not in data:
            raise JitterError(f"missing column {name}")
    time = data["time"]

    # Pair the input edges
    edges_p = crossings(time, data["v(in_p)"], vdd / 2, rising=True)
    edges_n = crossings(time, data["v(in_n)"], vdd / 2, rising=True)
    if len(edges_p) != len(DELTAS) or len(edges_n) != len(DELTAS):
        raise JitterError(f"{len(edges_p)} and {len(edges_n)} rising input edges, {len(DELTAS)} expected")
    starts = np.minimum(edges_p, edges_n)
    stops = np.append(starts[1:], time[-1])
    delta = edges_n - edges_p

    # Time every conversion after the warm-up
    outputs_p = crossings(time, data["v(out_p)"], vdd / 2, rising=True)
    outputs_n = crossings(time, data["v(out_n)"], vdd / 2, rising=True)
    conversions = []
    for k in range(1, len(DELTAS)):
        start, stop = starts[k], stops[k]
        supply = float(np.median(data["v(x1.vddv)"][(time > start) & (time < stop)]))
        out_p = outputs_p[(outputs_p > start) & (outputs_p < stop)]
        out_n = outputs_n[(outputs_n > start) & (outputs_n < stop)]
        if len(out_p) != 1 or len(out_n) != 1:
            raise JitterError(f"conversion {k}: {len(out_p)} rising edges of v(out_p) and {len(out_n)} of v(out_n), "
                              "one each expected")
        set_edge = first_crossing(time, data["v(x1.sa)"], supply / 2, True, start, stop, "v(x1.sa)")
        reset_edge = first_crossing(time, data["v(x1.ra)"], supply / 2, True, start, stop, "v(x1.ra)")
        if reset_edge <= set_edge:
            raise JitterError(f"conversion {k}: S of latch A does not lead R, so qa is not the deciding node")

        # Time qa at mid-supply, where the filter starts to pull its node up. The filter
        # output itself lags by about 180 ps at tt (schematic), when qa has nearly settled.
        cross = first_crossing(time, data["v(x1.qa)"], supply / 2, False, reset_edge, stop, "v(x1.qa)")
        conversions.append({
            "delta": delta[k], "output": out_n[0] - out_p[0], "supply": supply,
            "imbalance": reset_edge - set_edge, "decision": cross - reset_edge, "cross": cross,
        })
    gain = fit_gain([conversion["delta"] for conversion in conversions],
                    [conversion["output"] for conversion in conversions])
    tau = fit_tau([conversion["imbalance"] for conversion in conversions],
                  [conversion["decision"] for conversion in conversions])

    # Freeze latch A at the crossing of the conversion nearest zero input
    centre = min(conversions, key=lambda conversion: abs(conversion["delta"]))
    at = centre["cross"]
    values = {name: float(np.interp(at, time, data[name])) for name in TRANSIENT_COLUMNS}
    slew = -local_slope(time, data["v(x1.qa)"], at)
    return {
        "gain": gain, "tau": tau, "slew": slew, "at": at, "supply": centre["supply"],
        "offset_delay": centre["imbalance"], "set": values["v(x1.sa)"], "reset": values["v(x1.ra)"],
        "node": values["v(x1.qa)"], "other": values["v(x1.qba)"], "filter": values["v(x1.xxora.x)"],
    }


# Decks

def pwl(vdd, shifts):
    """Return-to-zero pulses with one rising-edge shift each."""
    points = [(0.0, 0.0)]
    for k, shift in enumerate(shifts):
        rise = FIRST_EDGE + k * PERIOD + shift
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (rise + HIGH_TIME - EDGE / 2, vdd), (rise + HIGH_TIME + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def deck_head(title, header, netlist, vdd):
    return f"""{title}
.include {header}
.include {netlist}

* supplies and controls: awake, clamps released
vdd vdd 0 {vdd:.6g}
vsleep sleep 0 0
vclamp clamp_n 0 {vdd:.6g}
"""


def transient_deck(header, netlist, vdd, node):
    stop = FIRST_EDGE + len(DELTAS) * PERIOD
    vectors = probe_vectors(node)
    shifts_p = [-delta / 2 for delta in DELTAS]
    shifts_n = [delta / 2 for delta in DELTAS]
    return deck_head("Stage-1 jitter transient", header, netlist, vdd) + f"""
* inputs: one warm-up conversion, then 0 and +-20 ps
vsrcp srcp 0 pwl({pwl(vdd, shifts_p)})
vsrcn srcn 0 pwl({pwl(vdd, shifts_n)})
rsrcp srcp in_p {SOURCE_RESISTANCE}
rsrcn srcn in_n {SOURCE_RESISTANCE}

x1 in_p in_n out_p out_n sleep clamp_n vdd 0 tda_stage1
cloadp out_p 0 {OUTPUT_LOAD:.3g}
cloadn out_n 0 {OUTPUT_LOAD:.3g}

.options klu

.control
save {' '.join(vectors)}
tran {STEP / PICO:g}p {stop / NANO:.3f}n 0 {MAX_STEP / PICO:g}p
set wr_singlescale
set wr_vecnames
wrdata transient.dat {' '.join(vectors)}
rusage tranpoints totalcputime
.endc
.end
"""


def noise_deck(header, netlist, vdd, frozen, high, node):
    # Element lines reach the stage's inner nets by their flattened names (x1.qa), so
    # the stage keeps its own sizes and loads. The loop is opened by forcing QB from an
    # ideal source, because the closed latch has no stable point at the crossing and
    # its noise gain there is not physical. This leaves out the QB side's noise, which
    # reaches Q only through the loop. Q is held at its crossing voltage through a large
    # inductor, which carries the current that charged the node in transient and is
    # open over the whole band.
    # KLU breaks .noise, so the deck asks for the sparse solver.
    return deck_head("Stage-1 latch noise at the crossing", header, netlist, vdd) + f"""
.options sparse

* inputs held high through the source resistance
vsrcp srcp 0 {vdd:.6g}
vsrcn srcn 0 {vdd:.6g}
rsrcp srcp in_p {SOURCE_RESISTANCE}
rsrcn srcn in_n {SOURCE_RESISTANCE}

x1 in_p in_n out_p out_n sleep clamp_n vdd 0 tda_stage1
cloadp out_p 0 {OUTPUT_LOAD:.3g}
cloadn out_n 0 {OUTPUT_LOAD:.3g}

* latch A frozen at the crossing, both halves
vset {node('xa1', 'set')} 0 dc {frozen['set']:.6g} ac 1
vset2 {node('xa2', 'set')} 0 dc {frozen['set']:.6g}
vreset {node('xa1', 'reset')} 0 dc {frozen['reset']:.6g}
vreset2 {node('xa2', 'reset')} 0 dc {frozen['reset']:.6g}
vother x1.qba 0 dc {frozen['other']:.6g}
lhold x1.qa hold {HOLD_INDUCTANCE}
vhold hold 0 dc {frozen['node']:.6g}

* latch B decided: with both inputs high a free latch B can sit at its metastable point
vdecided x1.qbb x1.vddv 0

.control
op
print v(x1.qa) v(x1.qb) v(x1.qbb) i(vhold)
noise v(x1.qa) vset dec {POINTS_PER_DECADE} {BAND_LOW:.6g} {high * 1.001:.6g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
setplot noise2
print onoise_total
rusage totalcputime
.endc
.end
"""


def simulate(folder, name, text):
    return waveform.simulate(folder, name, text, JitterError)


# Command

def environment():
    return waveform.signoff_environment(JitterError)


def run():
    folder, vdd, header, netlist = environment()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    progress(f"corner {corner}, {vdd} V, transistor netlist {netlist}, run folder {folder}")
    progress("estimate: .noise of latch A frozen at its crossing over the node's slew, because ngspice "
             "has no periodic noise analysis and its devices are silent in transient")

    # Find the crossing in a transient
    node = inner_nodes(netlist)
    simulate(folder, "transient", transient_deck(header, netlist, vdd, node))
    table = read_table(folder / "transient.dat", "time", probe_vectors(node))
    for name, vector in zip(TRANSIENT_COLUMNS, probe_vectors(node)):
        table[name] = table.pop(vector)
    frozen = measure_transient(table, vdd)
    progress(f"qa crosses {frozen['node']:.3f} V at {frozen['at'] / NANO:.4f} ns with qba {frozen['other']:.3f} V, "
             f"S {frozen['set']:.3f} V, R {frozen['reset']:.3f} V, filter node {frozen['filter']:.3f} V")
    progress(f"T_off at latch A {frozen['offset_delay'] / PICO:.1f} ps, tau at qa {frozen['tau'] / PICO:.1f} ps, "
             f"stage gain {frozen['gain']:.3f}")

    # Take the node noise at that point
    high = band_top(frozen["tau"])
    log = simulate(folder, "noise", noise_deck(header, netlist, vdd, frozen, high, node))
    printed = read_printed(log, ["v(x1.qb)", "v(x1.qbb)", "i(vhold)", "onoise_total"])
    if abs(printed["v(x1.qb)"] - printed["v(x1.qbb)"]) < vdd / 2:
        raise JitterError(f"latch B did not decide in the noise deck (qb {printed['v(x1.qb)']:.3f} V, "
                          f"qbb {printed['v(x1.qbb)']:.3f} V)")
    noise = node_noise(folder / "noise.dat", high, printed["onoise_total"])
    held = abs(printed["i(vhold)"])
    progress(f"band 1 MHz to {high / 1e9:.2f} GHz, held current {held / MICRO:.1f} uA "
             f"({held / frozen['slew'] / FEMTO:.1f} fF at the slew)")

    latch, jitter = jitter_figures(noise, frozen["slew"], frozen["gain"])
    return {
        "jitter_ps": jitter / PICO,
        "node_noise_uv": noise / MICRO,
        "slew_v_per_ns": frozen["slew"] * NANO,
        "latch_jitter_fs": latch / FEMTO,
        "stage_gain": frozen["gain"],
        "tau_node_ps": frozen["tau"] / PICO,
        "noise_band_ghz": high / 1e9,
    }


def main():
    try:
        figures = run()
    except JitterError as error:
        print(f"jitter: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    progress("every figure above is an estimate from the transistor netlist, not a periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
