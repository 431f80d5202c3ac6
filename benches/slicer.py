#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice

PERIOD = 500e-12
EDGE = 20e-12
LEAD = 30e-12
# the logic captures a phase's outputs on the opposite phase, 250 ps after its edge; q is read just before
READ = 240e-12
# the nand latch holds q and qb apart once the strongarm has decided, and both sit high until then, so a pair apart
# this soon after the edge gives the decision read at READ. a run with any pair not apart is made again to READ
EARLY_READ = 180e-12
STEP = 1e-12
TMAX = 1e-12
PHASE_IMPEDANCE = 50
DATA_IMPEDANCE = "{1k*rscale}"
CAPTURE_LOAD = "{1f*cscale}"
ROUTE = "{8f*wscale}"
MASTER_CURRENT = "10u"
SLICERS_PER_BUFFER = 3

LSB_TARGET_MV = 2.0
CODE_MIN, CODE_MAX = -128, 127
CLOCK_TO_Q_INPUT = 0.010
CLOCK_TO_Q_CYCLES = 5
DELAY_STEP = 0.010
DELAY_WINDOW = (-16e-12, 112e-12)
DELAY_STEPS = 7
# the decision turns 30 to 55 ps into the window over the corners
DELAY_CENTRE = 40e-12
DELAY_HALVINGS = 6
# the end codes are searched in a window that starts at 0 V, so that a DAC that runs out of headroom short of
# its span is still measured
SPAN_WINDOW = (0.0, 0.640)
SPAN_STEPS = 10
ZERO_WINDOW = 0.032
STEP_CODE = 50
STEP_WINDOW = (0.020, 0.180)
OFFSET_RANGE = 0.048
OFFSET_STEPS = 5
RESIDUAL_RANGE = 0.020
RESIDUAL_STEPS = 6
RESIDUAL_HALVINGS = 3

SEEDS = (1201, 1202, 1203, 1204, 1205, 1206, 1207, 1208)
SIGMA_ONE_FIN = 0.025

QUICK_START = ".options gminsteps=0 srcsteps=1"

VREF_RANGE = (0.38, 0.60)
IREF_RANGE = (0.15, 0.55)


class MeasurementError(ValueError):
    pass


def _vector(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"{name}: need a vector of at least {least} values")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: data holds nan or inf")
    return array


def code_bits(code):
    """Two's complement bits code0 ... code7 of a DAC code."""
    if int(code) != code or not CODE_MIN <= code <= CODE_MAX:
        raise MeasurementError(f"code {code} is outside {CODE_MIN} ... {CODE_MAX}")
    word = int(code) & 0xFF
    return [(word >> bit) & 1 for bit in range(8)]


def bisection(decide, low, high, steps, strict=True):
    """Points where decide turns from 0 (at low) to 1 (at high), for several slicers at once, by halving each
    window steps times. decide(points) returns one decision per slicer; a point that never left its window fails, or
    is nan where strict is false."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or np.any(high <= low) or steps < 1:
        raise MeasurementError("bisection needs windows with high above low and at least one step")
    bottom, top = low.copy(), high.copy()
    for _ in range(steps):
        middle = (low + high) / 2
        answer = np.asarray(decide(middle))
        if answer.shape != middle.shape or not np.all((answer == 0) | (answer == 1)):
            raise MeasurementError(f"decide returned {answer!r}, not {middle.size} decisions of 0 or 1")
        high = np.where(answer == 1, middle, high)
        low = np.where(answer == 1, low, middle)
    outside = (low == bottom) | (high == top)
    if strict and np.any(outside):
        raise MeasurementError(f"no change of decision inside the windows of slicers {np.nonzero(outside)[0]}")
    return np.where(outside, np.nan, (low + high) / 2)


def grid_window(low, high, steps, centre, halvings):
    """(low, high) of the run of 2**halvings cells of bisection's grid over low ... high in steps halvings that sits
    about centre, inside low ... high. Bisection in it meets only points of that grid."""
    low, high, centre, steps = (np.array(value, dtype=float) for value in (low, high, centre, steps))
    if (low.shape != high.shape or low.shape != centre.shape or np.any(high <= low) or halvings < 1
            or np.any(steps < halvings)):
        raise MeasurementError("a grid window needs windows with high above low and 1 to steps halvings")
    if not np.all(np.isfinite(centre)):
        raise MeasurementError(f"grid window centres {centre!r} are not all numbers")
    cells, count = 2.0 ** steps, 2.0 ** halvings
    width = (high - low) / cells
    first = np.clip(np.round((centre - low) / width - count / 2), 0, cells - count)
    return low + first * width, low + (first + count) * width


def narrowed_bisection(decide, low, high, steps, centre, halvings):
    """bisection over low ... high in steps halvings, started in the grid window of 2**halvings cells about centre.
    decide(chosen, points) returns the decisions of the slicers chosen (indices) at points. Slicers whose threshold
    was not inside their narrow window are searched again over the whole window."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    every = np.arange(low.size)
    narrow_low, narrow_high = grid_window(low, high, steps, centre, halvings)
    found = bisection(lambda points: decide(every, points), narrow_low, narrow_high, halvings, strict=False)
    missed = every[np.isnan(found)]
    if missed.size:
        found[missed] = bisection(lambda points: decide(missed, points), low[missed], high[missed], steps)
    return found


def trim_search(decide, estimate, bits=8):
    """Trim codes: the last code at which each slicer still says 1 (threshold below the input), or the bottom code
    where none does, as the logic's successive approximation finds them. The search steps 1, 2, 4 ... codes away from
    an estimate of each until the decision turns, then halves between the last two codes. decide(chosen, codes)
    returns the decisions of the slicers chosen (indices) at codes, which fall as the code rises."""
    bottom, top = -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    estimate = np.asarray(estimate, dtype=float)
    if estimate.ndim != 1 or not np.all(np.isfinite(estimate)):
        raise MeasurementError(f"trim estimates {estimate!r} are not a vector of numbers")
    # last code known to decide 1 and first known to decide 0, with one beyond each end while unknown
    ones = np.full(estimate.size, bottom - 1)
    zeros = np.full(estimate.size, top + 1)
    stride = np.ones(estimate.size, dtype=int)
    start = np.clip(np.round(estimate), bottom, top).astype(int)
    for _ in range(4 * bits + 4):
        open_ = np.nonzero(zeros - ones > 1)[0]
        if open_.size == 0:
            return np.maximum(ones, bottom)
        below, above = ones[open_] >= bottom, zeros[open_] <= top
        trial = np.where(below & above, (ones[open_] + zeros[open_]) // 2,
                         np.where(below, np.minimum(ones[open_] + stride[open_], top),
                                  np.where(above, np.maximum(zeros[open_] - stride[open_], bottom), start[open_])))
        answer = np.asarray(decide(open_, trial))
        if answer.shape != trial.shape or not np.all((answer == 0) | (answer == 1)):
            raise MeasurementError(f"decide returned {answer!r}, not {trial.size} decisions of 0 or 1")
        stride[open_] = np.where(below ^ above, 2 * stride[open_], stride[open_])
        ones[open_] = np.where(answer == 1, trial, ones[open_])
        zeros[open_] = np.where(answer == 1, zeros[open_], trial)
    raise MeasurementError("the trim search did not settle")


def crossing(time, wave, level, rising, after=-np.inf):
    """First time after `after` at which the wave crosses level in the given direction, linearly interpolated."""
    time = _vector("time", time, 2)
    wave = _vector("wave", wave, 2)
    if time.size != wave.size:
        raise MeasurementError("time and wave differ in length")
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == bool(rising)]
    found = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    found = found[found > after]
    if found.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g}")
    return found[0]


def span_and_lsb(top_mv, bottom_mv):
    """Threshold span from code -128 to code 127 and the LSB; the top threshold must lie above the bottom one."""
    span = float(top_mv) - float(bottom_mv)
    if not np.isfinite(span) or span <= 0:
        raise MeasurementError(f"threshold at code 127 ({top_mv}) is not above code -128 ({bottom_mv})")
    return span, span / (CODE_MAX - CODE_MIN)


def step_asymmetry(upper_mv, zero_mv, lower_mv, code=STEP_CODE):
    """LSB above and below code 0, from the thresholds at +code, 0 and -code, and their difference in percent of
    their mean."""
    try:
        upper, zero, lower = (float(value) for value in (upper_mv, zero_mv, lower_mv))
    except (TypeError, ValueError):
        upper = zero = lower = np.nan
    if not (np.isfinite(upper) and np.isfinite(zero) and np.isfinite(lower)):
        raise MeasurementError(f"thresholds {upper_mv}, {zero_mv} and {lower_mv} mV are not all numbers")
    if not lower < zero < upper:
        raise MeasurementError(f"thresholds at codes -{code}, 0 and +{code} ({lower}, {zero} and {upper} mV) "
                               "do not rise with code")
    above, below = (upper - zero) / code, (zero - lower) / code
    return above, below, abs(above - below) / ((above + below) / 2) * 100


def lsb_spread_pct(lsb_mv, target_mv=LSB_TARGET_MV):
    if not np.isfinite(lsb_mv) or lsb_mv <= 0:
        raise MeasurementError(f"LSB {lsb_mv} is not positive")
    return abs(lsb_mv - target_mv) / target_mv * 100


def offset_figures(untrimmed, residual):
    """Sample sigma of the untrimmed offsets and the largest residual magnitude after trim."""
    untrimmed = _vector("untrimmed offsets", untrimmed, 2)
    residual = _vector("residual offsets", residual, 1)
    return float(np.std(untrimmed, ddof=1)), float(np.abs(residual).max())


def worst(*delays):
    delays = _vector("delays", delays, 1)
    return delays.max()


def decisions_at(time, q, edges, level, read=READ):
    """q read `read` after each edge, READ being where the logic captures it; a level between 20% and 80% of the
    swing is a failure."""
    time = _vector("time", time, 2)
    q = _vector("q", q, 2)
    if time.size != q.size:
        raise MeasurementError("time and q differ in length")
    edges = np.asarray(edges, dtype=float)
    if np.any(edges + read > time[-1]) or np.any(edges < time[0]):
        raise MeasurementError("a read falls outside the waveform")
    found = np.interp(edges + read, time, q)
    if np.any((found > 0.2 * level) & (found < 0.8 * level)):
        raise MeasurementError(f"q holds no logic level at some reads: {np.round(found, 3)}")
    return (found > level / 2).astype(int)


def settled_decisions(time, q, qb, edges, level, read):
    """Decisions of q read `read` after each edge where qb holds the other level, as the nand latch does once the
    strongarm has decided; a pair that is not apart fails."""
    decided, other = decisions_at(time, q, edges, level, read), decisions_at(time, qb, edges, level, read)
    if np.any(decided == other):
        raise MeasurementError(f"q and qb are not apart at some reads: q {decided}, qb {other}")
    return decided


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between start and stop; current is the source's branch current."""
    time = _vector("time", time, 2)
    current = _vector("current", current, 2)
    inside = (time >= start) & (time <= stop)
    if time.size != current.size or np.count_nonzero(inside) < 2 or stop <= start:
        raise MeasurementError("the power window holds no samples")
    return -volts * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def mismatch_deck(text, name, seed):
    """A copy of subckt name from a netlist, renamed with the seed, each device given delvtrand drawn with sigma
    25 mV / sqrt(nfin)."""
    block = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if block is None:
        raise MeasurementError(f"subckt {name} not found")
    generator = np.random.default_rng(seed)
    lines = []
    for line in re.sub(r"\n\+", " ", block.group(0)).splitlines():
        if re.match(rf"(?i)^\.subckt\s+{name}\b", line):
            line = re.sub(rf"(?i)^(\.subckt\s+){name}\b", rf"\g<1>{name}_{seed}", line)
        elif re.match(r"(?i)^\.ends", line):
            line = f".ends {name}_{seed}"
        elif re.match(r"(?i)^n\w*\s", line):
            fins = re.search(r"(?i)\bnfin\s*=\s*([0-9]+)\b", line.partition("$")[0])
            if fins is None:
                raise MeasurementError(f"no integer nfin in '{line}'")
            shift = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(fins.group(1))))
            # the draw goes ahead of an inline comment, where ngspice would not read it
            device, mark, comment = line.partition("$")
            line = f"{device.rstrip()} delvtrand={shift:.6e}" + (f" {mark}{comment}" if mark else "")
        lines.append(line)
    return "\n".join(lines)


def netlist_text():
    if "SIGNOFF_NETLIST" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ngspice.ANALOG / f"{name}.sp").read_text() for name in ("slicer", "thdac"))


def cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Bench:
    """Decks around slicer instances: the bias block with the ldo's replica cell on ildo, clock buffers of three
    slicers each from one bench phase, and per slicer its thdac, codes and an input source at the common mode."""

    def __init__(self, point, folder):
        self.point = point
        self.folder = folder
        self.vdd = point["vdd"]
        self.common = None
        self.zero = None
        self.step = None
        self.runs = 0
        self.retries = 0
        self.late = 0

    def frame(self, extra="", quick=False):
        return [f"* slicer bench at {self.point['name']}", ngspice.header(self.point), ngspice.cells(), extra,
                "* the dac's open bus floats, and operating points at ss_cold fail without the shunt",
                ".options rshunt=1e9", QUICK_START if quick else "",
                "vdd vdd 0 {vdd}", "vdds vdds 0 {vdd}", "vddc vddc 0 {vdd}", f"iib vdd ibias {MASTER_CURRENT}",
                "xbias vdd 0 ibias ildo iref bias",
                "* the ldo's replica cell, whose trip point is the chain's common mode",
                "xreplica cm cm vdd 0 ildo 0 vga_cell fins=2"]

    def operating_point(self):
        lines = self.frame() + [".control", "op", 'echo "vref = $&v(ildo)"', 'echo "common = $&v(cm)"',
                                'echo "iref = $&v(iref)"', ".endc"]
        found = ngspice.values(ngspice.run("\n".join(lines), self.folder, "op"))
        for key in ("vref", "common", "iref"):
            if key not in found:
                raise ngspice.SimulationError(f"op: {key} was not printed")
        if not VREF_RANGE[0] <= found["vref"] <= VREF_RANGE[1]:
            raise ngspice.SimulationError(f"op: ildo sits at {found['vref']:.3f} V")
        if not 0.4 * found["vref"] <= found["common"] <= 0.6 * found["vref"]:
            raise ngspice.SimulationError(f"op: replica trip point {found['common']:.3f} V against {found['vref']:.3f} V")
        if not IREF_RANGE[0] <= found["iref"] <= IREF_RANGE[1]:
            raise ngspice.SimulationError(f"op: iref sits at {found['iref']:.3f} V")
        self.common = found["common"]
        return found

    def instance(self, k, source, code, slicer="slicer", dac="thdac", supply="vdd"):
        """Slicer k on clock buffer k // 3. source is a differential level or a PWL list of (time, volts); dac None
        leaves the slicer as a bare clock load."""
        buffer = k // SLICERS_PER_BUFFER
        if isinstance(source, (list, tuple)):
            positive = "pwl(" + " ".join(f"{t:.5e} {self.common + v / 2:.6f}" for t, v in source) + ")"
            negative = "pwl(" + " ".join(f"{t:.5e} {self.common - v / 2:.6f}" for t, v in source) + ")"
        else:
            positive, negative = f"{self.common + source / 2:.6f}", f"{self.common - source / 2:.6f}"
        lines = [f"vsp{k} sp{k} 0 {positive}", f"vsn{k} sn{k} 0 {negative}",
                 f"rsp{k} sp{k} inp{k} {DATA_IMPEDANCE}", f"rsn{k} sn{k} inn{k} {DATA_IMPEDANCE}",
                 f"crp{k} inp{k} 0 {ROUTE}", f"crn{k} inn{k} 0 {ROUTE}",
                 f"xs{k} inp{k} inn{k} ck{buffer} q{k} qb{k} {supply} 0 dacp{k} dacn{k} {slicer}",
                 f"cq{k} q{k} 0 {CAPTURE_LOAD}"]
        if dac is None:
            return lines
        lines.append(f"xd{k} " + " ".join(f"c{k}_{b}" for b in range(8)) + f" dacp{k} dacn{k} {supply} 0 iref {dac}")
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"vc{k}_{bit} c{k}_{bit} 0 {{vdd*{level}}}")
        return lines

    def simulate(self, rows, cycles, saved, extra="", tmax=TMAX, pad=True, end=None):
        """One transient of cycles evaluations; rows are (source, code, slicer, dac, supply) per slicer, padded with
        bare slicers to whole clock buffers unless pad is false, and ending just after the last read unless end is
        given. Returns the phase edges (50% of the source), time and waves. The operating point is tried first without
        gmin stepping, which halves the run, and again with the defaults if that fails."""
        buffers = -(-len(rows) // SLICERS_PER_BUFFER)
        edges = LEAD + PERIOD * np.arange(cycles)
        body = [f"vph pho 0 pulse(0 {{vdd}} {LEAD - EDGE / 2:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD})",
                f"rph pho ph {PHASE_IMPEDANCE}"]
        for b in range(buffers):
            body += [f"xck{b} ph ck{b} vddc 0 clkbuf", f"ccap{b} ck{b} 0 {CAPTURE_LOAD}"]
        for k in range(buffers * SLICERS_PER_BUFFER if pad else len(rows)):
            if k < len(rows):
                body += self.instance(k, *rows[k])
            else:
                body += self.instance(k, 0.0, 0, dac=None)
        end = edges[-1] + READ + 10e-12 if end is None else end
        self.runs += 1
        name = f"run{self.runs}"
        body += [".save " + " ".join(saved), ".control", f"tran {STEP} {end:.5e} 0 {tmax}",
                 "let tran_end = time[length(time) - 1]", 'echo "tran_end = $&tran_end"',
                 f"wrdata {name}.txt " + " ".join(saved), ".endc"]
        try:
            ngspice.run("\n".join(self.frame(extra, quick=True) + body), self.folder, name, tran_end=end)
        except ngspice.SimulationError:
            self.retries += 1
            ngspice.run("\n".join(self.frame(extra) + body), self.folder, name, tran_end=end)
        time, columns = ngspice.read_table(self.folder / f"{name}.txt", len(saved))
        return edges, time, dict(zip(saved, columns.T))

    def evaluate(self, rows, saved=(), extra="", tmax=TMAX, pad=True):
        """One evaluation of each row's slicer: edges, time, waves (q of every row and saved) and decisions. The run
        ends soon after EARLY_READ, and is made again to READ where a q has not settled by then."""
        outputs = [f"v({name}{k})" for k in range(len(rows)) for name in ("q", "qb")]
        saved = list(dict.fromkeys(outputs + list(saved)))
        edges, time, wave = self.simulate(rows, 1, saved, extra, tmax, pad, end=LEAD + EARLY_READ + 10e-12)
        try:
            decisions = [settled_decisions(time, wave[f"v(q{k})"], wave[f"v(qb{k})"], edges, self.vdd, EARLY_READ)[0]
                         for k in range(len(rows))]
        except MeasurementError:
            self.late += 1
            edges, time, wave = self.simulate(rows, 1, saved, extra, tmax, pad)
            decisions = [decisions_at(time, wave[f"v(q{k})"], edges, self.vdd)[0] for k in range(len(rows))]
        return edges, time, wave, np.array(decisions)

    def decide(self, inputs, codes, instances, extra="", pad=True):
        """One evaluation of each slicer at a constant input. The simulation has no noise, so a single decision
        stands for the 64 that the logic takes at each trim step."""
        rows = [(float(v), int(c), *instances[k]) for k, (v, c) in enumerate(zip(inputs, codes))]
        return self.evaluate(rows, extra=extra, pad=pad)[3]

    def thresholds(self, centres, half, steps, codes, instances, extra="", pad=True):
        return bisection(lambda points: self.decide(points, codes, instances, extra, pad),
                         np.asarray(centres) - half, np.asarray(centres) + half, steps)

    def span(self):
        """Thresholds at codes 127, -128, 0, +STEP_CODE and -STEP_CODE, each by bisection over its own window, all
        five in each run. A slicer's threshold moves by a few tenths of a millivolt with the codes and decisions of
        the other DACs on the shared reference, so the five always run together."""
        low, high = SPAN_WINDOW
        near, far = STEP_WINDOW
        codes = [CODE_MAX, CODE_MIN, 0, STEP_CODE, -STEP_CODE]
        centres = [(low + high) / 2, -(low + high) / 2, 0.0, (near + far) / 2, -(near + far) / 2]
        halves = [(high - low) / 2, (high - low) / 2, ZERO_WINDOW, (far - near) / 2, (far - near) / 2]
        instances = [("slicer", "thdac")] * len(codes)
        found = bisection(lambda points: self.decide(points, codes, instances),
                          np.subtract(centres, halves), np.add(centres, halves), SPAN_STEPS)
        self.zero = found[2]
        self.step = (found[3] - found[4]) / (2 * STEP_CODE)
        return found

    def zero_threshold(self, steps=6):
        """Threshold at code 0 alone, on which the sampling-delay and clock-to-q inputs are centred."""
        self.zero = self.thresholds([0.0], ZERO_WINDOW, steps, [0], [("slicer", "thdac")])[0]
        return self.zero

    def step_source(self, offset, rising):
        """A DELAY_STEP differential step about the code-0 threshold, crossing it at the first edge plus offset."""
        sign = 1 if rising else -1
        at = LEAD + offset
        return [(0.0, self.zero - sign * DELAY_STEP / 2), (at - EDGE / 2, self.zero - sign * DELAY_STEP / 2),
                (at + EDGE / 2, self.zero + sign * DELAY_STEP / 2)]

    def sample_delay(self, window=DELAY_WINDOW, steps=DELAY_STEPS, halvings=DELAY_HALVINGS):
        """Step time (rising and falling) at which the decision turns, from the phase's 50% edge to the step's
        zero crossing at the slicer pins. The search starts in the grid window of 2**halvings cells about
        DELAY_CENTRE."""
        instances = [("slicer", "thdac")] * 2
        last = {}

        def late(chosen, points):
            offsets = np.full(2, np.mean(window))
            offsets[chosen] = points
            rows = [(self.step_source(offsets[0], True), 0, *instances[0]),
                    (self.step_source(offsets[1], False), 0, *instances[1])]
            saved = ["v(ph)", "v(inp0)", "v(inn0)", "v(inp1)", "v(inn1)"]
            _, time, wave, (rising, falling) = self.evaluate(rows, saved, tmax=STEP)
            last.update(time=time, wave=wave, offsets=offsets)
            return np.array([1 - rising, falling])[chosen]

        low, high = window
        found = narrowed_bisection(late, [low, low], [high, high], steps, [DELAY_CENTRE] * 2, halvings)
        time, wave = last["time"], last["wave"]
        edge = crossing(time, wave["v(ph)"], self.vdd / 2, True)
        delays = []
        for k, rising in ((0, True), (1, False)):
            pins = crossing(time, wave[f"v(inp{k})"] - wave[f"v(inn{k})"], self.zero, rising)
            delays.append(found[k] + (pins - (LEAD + last["offsets"][k])) + (LEAD - edge))
        return delays

    def clock_and_power(self):
        """Clock to q of a slicer at code 0 with a +-10 mV input that alternates every evaluation, and the power of
        a slicer at code -128 with its DAC and a third of the clock buffer."""
        cycles = CLOCK_TO_Q_CYCLES + 1
        edges = LEAD + PERIOD * np.arange(cycles)
        levels = [self.zero + CLOCK_TO_Q_INPUT * (1 if n % 2 else -1) for n in range(cycles)]
        points = [(0.0, levels[0])]
        for n in range(1, cycles):
            change = edges[n] - PERIOD / 2 + EDGE
            points += [(change, levels[n - 1]), (change + EDGE, levels[n])]
        rows = [(points, 0, "slicer", "thdac", "vdd"), (points, CODE_MIN, "slicer", "thdac", "vdds")]
        saved = ["v(q0)", "v(ph)", "i(vdds)", "i(vddc)"]
        start, stop = edges[1] - PERIOD / 2, edges[-1] - PERIOD / 2
        # the run ends with the power window, before the last evaluation, whose clock to q repeats the first rise
        edges, time, wave = self.simulate(rows, cycles, saved, tmax=STEP, end=stop + 10e-12)
        half = self.vdd / 2
        rise, fall = [], []
        for n in range(1, cycles - 1):
            edge = crossing(time, wave["v(ph)"], half, True, edges[n] - PERIOD / 4)
            rising = levels[n] > self.zero
            q = crossing(time, wave["v(q0)"], half, rising, edge)
            if q > edge + PERIOD / 2:
                raise MeasurementError(f"q did not follow evaluation {n}")
            (rise if rising else fall).append(q - edge)
        power = (average_power(time, wave["i(vdds)"], self.vdd, start, stop)
                 + average_power(time, wave["i(vddc)"], self.vdd, start, stop) / SLICERS_PER_BUFFER)
        return max(rise), max(fall), power

    def mismatch(self):
        """Untrimmed offset, trim code and residual offset for every seed, each run holding every seed still searching.
        The last clock buffer drives two slicers here rather than three, which saves a bare slicer in every run. The
        trim search starts from the code that the untrimmed offset and the span's step predict, and the residual, which
        the trim leaves within a step below zero, starts in a narrow window of its grid there."""
        if self.step is None:
            raise MeasurementError("the mismatch runs need the DAC step of the span runs")
        text = netlist_text()
        extra = "\n".join(mismatch_deck(text, "slicer", seed) + "\n" + mismatch_deck(text, "thdac", seed)
                          for seed in SEEDS)
        instances = [(f"slicer_{seed}", f"thdac_{seed}") for seed in SEEDS]
        count = len(SEEDS)
        untrimmed = self.thresholds([0.0] * count, OFFSET_RANGE, OFFSET_STEPS, [0] * count, instances, extra, False)

        def at_codes(chosen, trial):
            return self.decide([0.0] * len(chosen), trial, [instances[k] for k in chosen], extra, False)

        codes = trim_search(at_codes, -untrimmed / self.step - 0.5)

        def at_points(chosen, points):
            return self.decide(points, codes[chosen], [instances[k] for k in chosen], extra, False)

        residual = narrowed_bisection(at_points, [-RESIDUAL_RANGE] * count, [RESIDUAL_RANGE] * count,
                                      RESIDUAL_STEPS, [-self.step / 2] * count, RESIDUAL_HALVINGS)
        return untrimmed, codes, residual


def characterise(bench):
    """Operating point, DAC span, sampling delay, clock to q and power, without the mismatch runs. The lane and the
    model can call this on their own Bench."""
    found = bench.operating_point()
    top, bottom, zero, upper, lower = bench.span()
    span, lsb = span_and_lsb(top * 1e3, bottom * 1e3)
    above, below, asymmetry = step_asymmetry(upper * 1e3, zero * 1e3, lower * 1e3)
    rising, falling = bench.sample_delay()
    rise, fall, power = bench.clock_and_power()
    return {"vref_v": found["vref"], "common_mode_v": found["common"], "iref_v": found["iref"],
            "threshold_top_mv": top * 1e3, "threshold_bottom_mv": bottom * 1e3, "threshold_zero_mv": zero * 1e3,
            "threshold_upper_mv": upper * 1e3, "threshold_lower_mv": lower * 1e3,
            "dac_span_mv": span, "lsb_mv": lsb, "lsb_spread_pct": lsb_spread_pct(lsb),
            "lsb_above_mv": above, "lsb_below_mv": below, "lsb_asymmetry_pct": asymmetry,
            "sample_delay_rising_ps": rising * 1e12, "sample_delay_falling_ps": falling * 1e12,
            "sample_delay_ps": (rising + falling) / 2 * 1e12, "clk_to_q_rise_ps": rise * 1e12,
            "clk_to_q_fall_ps": fall * 1e12, "clk_to_q_ps": worst(rise, fall) * 1e12, "power_uw": power * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--skip-mismatch", action="store_true")
    ngspice.at_option(parser)
    args = parser.parse_args(argv)
    point = ngspice.corner(args.corner, **ngspice.changes(args.at))
    folder = ngspice.work_folder("slicer", point, args.dir)
    bench = Bench(point, folder)
    spent = {}

    began = cpu()
    for name, value in characterise(bench).items():
        print(f"{name} = {value:.4f}")
    spent["characterise"] = cpu() - began

    # the offset rows are judged at the locked corners only, so a crossing runs no mismatch seeds
    if args.skip_mismatch or not ngspice.locked(point):
        where = "" if args.skip_mismatch else " at this point, which is not a locked corner"
        print(f"note: mismatch runs skipped{where}, so offset_sigma_mv and offset_trimmed_mv are not measured")
    else:
        began = cpu()
        untrimmed, codes, residual = bench.mismatch()
        for seed, before, code, after in zip(SEEDS, untrimmed, codes, residual):
            print(f"seed {seed}: untrimmed {before * 1e3:.2f} mV, code {code}, trimmed {after * 1e3:.2f} mV")
        sigma, trimmed = offset_figures(untrimmed, residual)
        print(f"offset_sigma_mv = {sigma * 1e3:.2f}")
        print(f"offset_trimmed_mv = {trimmed * 1e3:.2f}")
        spent["mismatch"] = cpu() - began
    print(f"runs = {bench.runs}")
    print(f"runs_retried = {bench.retries}")
    print(f"runs_read_late = {bench.late}")
    for part, seconds in spent.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ngspice.InputError, MeasurementError) as problem:
        print(f"slicer failed: {problem}", file=sys.stderr)
        sys.exit(1)
