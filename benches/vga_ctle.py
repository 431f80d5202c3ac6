import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ctle  # noqa: E402
import ngspice  # noqa: E402
import pam4  # noqa: E402

# the pads see dc levels only, so the channel's loss is left out here and the boost code does not matter.
# boost code 0 is used because it settles fastest.
TARGET = 0.150
CODES = 16
SYMBOLS = (3, 1, -1, -3)
HOLD = 1.5e-9
START = 0.3e-9
WINDOW = 0.3e-9
MAX_STEP = "20p"
FINE_STEP = "2p"
WEAK = (0.12, 0.14)
PROBE = 8
STATES = 4
START_STATE = 2
STATE_CODES = 5
# the AGC aims at the threshold of the Vo code, up to 175 mV at ff_hot, so the spacing is also taken at 180 mV
HIGH_TARGET = 0.180


def levels_of(amplitude):
    """Open-circuit differential source levels for a launched swing: the source drives twice what 100 ohm sees."""
    if not amplitude > 0:
        raise ValueError("the launched swing must be positive")
    return np.array(SYMBOLS) * amplitude / 3


def settled(time, signal, ends, window=WINDOW):
    """Mean of the signal over the last window before each end."""
    time = ngspice.vector(time, "times", 2)
    signal = ngspice.vector(signal, "signal", 2)
    if time.size != signal.size or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform needs rising times and one value for each")
    found = []
    for end in ends:
        start = end - window
        if start < time[0] or end > time[-1] or window <= 0:
            raise ValueError(f"the window before {end:g} s lies outside the waveform")
        inside = (time > start) & (time < end)
        grid = np.concatenate(([start], time[inside], [end]))
        found.append(np.trapezoid(np.interp(grid, time, signal), grid) / window)
    return np.array(found)


def spacing_ratio(levels):
    """Smallest over largest spacing of four levels given in symbol order (-3, -1, +1, +3).

    A level out of order gives a negative spacing and so a negative ratio; a chain that inverts fails.
    """
    levels = ngspice.vector(levels, "levels", 4)
    if levels.size != 4:
        raise ValueError("PAM4 has four levels")
    spacings = np.diff(levels)
    if spacings.max() <= 0:
        raise ValueError("the levels do not rise with the symbol")
    return float(spacings.min() / spacings.max())


def outer(levels):
    """Half the distance between the outer levels, which removes any offset."""
    levels = ngspice.vector(levels, "levels", 4)
    if levels.size != 4:
        raise ValueError("PAM4 has four levels")
    return float((levels[-1] - levels[0]) / 2)


def nearest_code(measure, target, codes=CODES, start=0):
    """Code whose outer level lies nearest the target, for a level that rises with the code.

    Steps one code at a time from start toward the target, as the AGC does, and stops once the target is crossed.
    The lower code wins a tie.
    """
    if not 0 <= start < codes:
        raise ValueError(f"start code {start} is outside 0 to {codes - 1}")
    code = start
    level = measure(code)
    direction = 1 if level < target else -1
    while True:
        following = code + direction
        if not 0 <= following < codes:
            return code
        after = measure(following)
        if (after >= target) if direction > 0 else (after < target):
            pair = sorted([(code, level), (following, after)])
            (low, low_level), (high, high_level) = pair
            return low if abs(low_level - target) <= abs(high_level - target) else high
        code, level = following, after


def first_guess(measure, target, codes=CODES, probe=PROBE):
    """Code where the target falls on the line through the levels (in dB) at code 0 and at the probe code."""
    if not 0 < probe < codes:
        raise ValueError(f"probe code {probe} is outside 1 to {codes - 1}")
    low, high = measure(0), measure(probe)
    if low <= 0 or high <= 0:
        raise ValueError("an outer level is not positive")
    per_code = np.log(high / low) / probe
    if per_code <= 0:
        raise ValueError("the outer level does not rise with the code")
    return int(np.clip(round(np.log(target / low) / per_code), 0, codes - 1))


def train(measure, target=TARGET, codes=CODES, probe=PROBE, states=STATES):
    """(code, state) as the AGC picks them. It starts at state 2 and moves the code toward the target. A code pinned
    at the top below the target steps the state up and the code back by STATE_CODES, a code pinned at 0 above the
    target steps the state down and the code forward, and only state 3 code 15 or state 0 code 0 saturate."""
    state = START_STATE
    level = lambda code: measure(code, state)  # noqa: E731
    code = nearest_code(level, target, codes, first_guess(level, target, codes, probe))
    moves = set()
    while True:
        if code == codes - 1 and state < states - 1 and level(code) < target:
            move, state, start = 1, state + 1, code - STATE_CODES
        elif code == 0 and state > 0 and level(code) > target:
            move, state, start = -1, state - 1, code + STATE_CODES
        else:
            return code, state
        if -move in moves:
            raise ValueError(f"the AGC moves back and forth between states {state - move} and {state}")
        moves.add(move)
        code = nearest_code(level, target, codes, start)


# deck

def deck(point, amplitude, code, state, fine=False):
    time, level = pam4.pwl(levels_of(amplitude), ui=HOLD, hold=START)
    positive = " ".join(f"{t:.6e} {v / 2:.6f}" for t, v in zip(time, level))
    negative = " ".join(f"{t:.6e} {-v / 2:.6f}" for t, v in zip(time, level))
    source = f"vsrcp srcp 0 pwl({positive})\nvsrcn srcn 0 pwl({negative})"
    end = time[-1]
    lines = [f"vga and ctle bench {point['name']}"] + ctle.chain(point, source, vga_code=code, boost=0, state=state)
    # gear, because trapezoidal integration stalls on the LDO's bias node at the steps. a ceiling of 1 or 5 ps
    # stops with timestep too small at a source corner, so the step is left to the error control up to 20 ps.
    # only levels settled for over a nanosecond are read.
    # the fine form is the lane's integration, seven times slower, for a run that stalls in gear: at ss_hot with the
    # wires doubled gear stopped on the bias block's master node
    method, tran = (".option rshunt=1e9 klu", f"tran {FINE_STEP} {end:.6e} 0 {FINE_STEP}") if fine else (
        ".option method=gear", f"tran 1p {end:.6e} 0 {MAX_STEP}")
    lines += ["", method, ".control", "save v(postp) v(postn) v(vddr) v(vbias)", tran,
              "wrdata levels.txt v(postp)-v(postn) v(vddr)",
              "let tran_end = time[length(time) - 1]", "print tran_end", ".endc"]
    ends = START + HOLD * (np.arange(len(SYMBOLS)) + 1)
    return "\n".join(lines), end, ends


class Chain:
    """Settled post-amplifier levels in symbol order, one transient for each swing, code and coarse state."""

    def __init__(self, point, folder):
        self.point = point
        self.folder = folder
        self.found = {}

    def levels(self, amplitude, code, state):
        key = (amplitude, code, state)
        if key not in self.found:
            text, end, ends = deck(self.point, amplitude, code, state)
            name = f"a{amplitude * 1e3:.0f}_c{code}_s{state}"
            fine, _, _ = deck(self.point, amplitude, code, state, fine=True)
            ngspice.run_again(text, fine, self.folder, name, tran_end=end)
            path = self.folder / f"{name}.txt"
            (self.folder / "levels.txt").replace(path)
            time, table = ngspice.read_table(path, 2)
            if not (0.3 < table[:, 1].min() and table[:, 1].max() < 0.65):
                raise ngspice.SimulationError(f"{name}: vddr left 0.3 to 0.65 V")
            self.found[key] = settled(time, table[:, 0], ends)[::-1]
        return self.found[key]

    def outer(self, amplitude, code, state):
        return outer(self.levels(amplitude, code, state))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    ngspice.at_option(parser)
    args = parser.parse_args()

    point = ngspice.corner(args.corner, **ngspice.changes(args.at))
    folder = ngspice.work_folder("vga_ctle", point, args.dir)
    chain = Chain(point, folder)

    results = {}
    strong = point["vinppd"]
    runs = [(strong, TARGET)] + [(amplitude, TARGET) for amplitude in WEAK] + [(strong, HIGH_TARGET)]
    for amplitude, target in runs:
        code, state = train(lambda code, state: chain.outer(amplitude, code, state), target)
        levels = chain.levels(amplitude, code, state)
        results[amplitude, target] = (spacing_ratio(levels), outer(levels), code, state)

    ratio, level, code, state = results[strong, TARGET]
    print(f"spacing_ratio = {ratio:.4f}")
    print(f"outer_mv = {level * 1e3:.1f}")
    print(f"vga_code = {code}")
    print(f"coarse = {state}")
    for amplitude in WEAK:
        ratio, level, code, state = results[amplitude, TARGET]
        suffix = f"{amplitude * 1e3:.0f}"
        print(f"spacing_ratio_{suffix} = {ratio:.4f}")
        print(f"outer_{suffix}_mv = {level * 1e3:.1f}")
        print(f"vga_code_{suffix} = {code}")
        print(f"coarse_{suffix} = {state}")
    ratio, level, code, state = results[strong, HIGH_TARGET]
    suffix = f"{HIGH_TARGET * 1e3:.0f}mv"
    print(f"spacing_ratio_{suffix} = {ratio:.4f}")
    print(f"outer_{suffix}_mv = {level * 1e3:.1f}")
    print(f"vga_code_{suffix} = {code}")
    print(f"coarse_{suffix} = {state}")

    # ends of the AGC window: the strong input at the least gain and the weakest at the most
    print(f"outer_least_gain_mv = {chain.outer(strong, 0, 0) * 1e3:.1f}")
    print(f"outer_most_gain_mv = {chain.outer(min(WEAK), CODES - 1, STATES - 1) * 1e3:.1f}")
    print(f"transients = {len(chain.found)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"vga_ctle bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
