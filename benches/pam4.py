import numpy as np

UI = 125e-12
LEVELS = (-3, -1, 1, 3)
GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, as a Fibonacci register shifting left; the output is the new bit."""
    if not 0 < state < 128:
        raise ValueError("a PRBS7 state needs seven bits, not all zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def symbols(bits):
    """Bits in pairs, first bit as MSB, Gray-mapped to -3, -1, +1, +3."""
    bits = np.asarray(bits, dtype=int)
    if bits.size % 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("symbols need an even count of 0 and 1 bits")
    return np.array([GRAY[(int(a), int(b))] for a, b in bits.reshape(-1, 2)])


def decide(thermometer):
    """Three slicer decisions (lower, middle, upper threshold) to a level; a bubble is counted, not mended."""
    thermometer = np.asarray(thermometer, dtype=int)
    if thermometer.ndim != 2 or thermometer.shape[1] != 3 or not np.isin(thermometer, (0, 1)).all():
        raise ValueError("decisions come as rows of three 0/1 values")
    bubble = np.any(np.diff(thermometer, axis=1) > 0, axis=1)
    return -3 + 2 * thermometer.sum(axis=1), bubble


def compare(sent, received, lags=range(-2, 3)):
    """Symbol errors at the lag that fits best: received[n] stands for sent[n + lag]. Returns (errors, lag)."""
    sent, received = np.asarray(sent), np.asarray(received)
    if received.size == 0:
        raise ValueError("no received symbols")
    best = None
    for lag in lags:
        index = np.arange(received.size) + lag
        if index.min() < 0 or index.max() >= sent.size:
            continue
        errors = int(np.count_nonzero(sent[index] != received))
        if best is None or errors < best[0]:
            best = (errors, lag)
    if best is None:
        raise ValueError("the sent pattern does not cover the received one at any lag")
    return best


def _compared(time, signal, sent, first, ui):
    """The arrays of a PAM4 waveform and the ideal centres of its compared symbols, or a ValueError."""
    time, signal, sent = np.asarray(time, float), np.asarray(signal, float), np.asarray(sent)
    if time.size < 2 or time.size != signal.size or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform needs rising times and one value for each")
    if not np.isin(sent, LEVELS).all() or sent.size < 8:
        raise ValueError("the sent symbols must be PAM4 levels, at least eight of them")
    if any(np.count_nonzero(sent == level) == 0 for level in LEVELS):
        raise ValueError("every PAM4 level must occur in the compared symbols")
    centres = first + np.arange(sent.size) * ui
    if centres[0] - ui / 2 < time[0] or centres[-1] + ui / 2 > time[-1]:
        raise ValueError("the waveform does not cover the compared symbols")
    return time, signal, sent, centres


def levels_at(time, signal, sent, first, ui=UI):
    """Mean of each level's samples at first + n * ui, in symbol order (-3, -1, +1, +3)."""
    time, signal, sent, centres = _compared(time, signal, sent, first, ui)
    sample = np.interp(centres, time, signal)
    return np.array([sample[sent == level].mean() for level in LEVELS])


def baseline_wander(time, signal, sent, first, window=32, ui=UI):
    """Largest shift, in V, of the mean residual over any run of window compared symbols, each sample's residual
    taken from its own level's mean over all of them. A shift of the baseline moves every level alike, so the residual
    averages the levels together and leaves their intersymbol spread to the window."""
    time, signal, sent, centres = _compared(time, signal, sent, first, ui)
    if not 1 <= window <= sent.size:
        raise ValueError(f"a window of {window} symbols does not fit {sent.size} compared symbols")
    sample = np.interp(centres, time, signal)
    residual = sample.copy()
    for level in LEVELS:
        residual[sent == level] -= sample[sent == level].mean()
    running = np.convolve(residual, np.ones(window) / window, mode="valid")
    return float(np.abs(running).max())


def eyes(time, signal, sent, first, step=1e-12, ui=UI):
    """Eye heights and widths of a PAM4 waveform.

    The ideal centre of symbol n lies at first + n * ui; the instants searched span one UI around it. For each instant
    the opening of eye k is the lowest sample of the symbols above it less the highest of those below. Returns
    (heights in V, widths in UI, best offset of each eye in s, openings over the offsets), eyes ordered low to high.
    """
    time, signal, sent, centres = _compared(time, signal, sent, first, ui)
    half = int(round(ui / 2 / step))
    offsets = np.arange(-half, half + 1) * step
    openings = np.empty((3, offsets.size))
    for column, offset in enumerate(offsets):
        sample = np.interp(centres + offset, time, signal)
        for eye in range(3):
            above = sample[sent >= LEVELS[eye + 1]]
            below = sample[sent <= LEVELS[eye]]
            openings[eye, column] = above.min() - below.max()
    heights = openings.max(axis=1)
    best = offsets[openings.argmax(axis=1)]
    widths = np.array([_open_span(openings[eye], openings[eye].argmax()) * step / ui for eye in range(3)])
    return heights, widths, best, openings


def eye_centres(time, signal, sent, first, ui=UI):
    """Vertical centre of each eye at the sampling instants first + n * ui: the midpoint of the lowest sample above the
    eye and the highest below it. Eyes ordered low to high, in V."""
    time, signal, sent, centres = _compared(time, signal, sent, first, ui)
    sample = np.interp(centres, time, signal)
    return np.array([(sample[sent >= LEVELS[eye + 1]].min() + sample[sent <= LEVELS[eye]].max()) / 2
                     for eye in range(3)])


def openings_at(time, signal, sent, first, ui=UI):
    """Opening of each eye at the sampling instants first + n * ui: the lowest sample above the eye less the highest
    below it, eyes ordered low to high, in V. A closed eye's opening is negative."""
    time, signal, sent, centres = _compared(time, signal, sent, first, ui)
    sample = np.interp(centres, time, signal)
    return np.array([sample[sent >= LEVELS[eye + 1]].min() - sample[sent <= LEVELS[eye]].max() for eye in range(3)])


def threshold_errors(thresholds, centres):
    """Largest distance between each eye's thresholds, one a phase ([phase][eye] in V), and its centre (V)."""
    thresholds, centres = np.asarray(thresholds, float), np.asarray(centres, float)
    if thresholds.ndim != 2 or thresholds.shape[1] != 3 or centres.shape != (3,):
        raise ValueError("thresholds need one value for each eye of each phase, and centres one for each eye")
    if not np.all(np.isfinite(thresholds)) or not np.all(np.isfinite(centres)):
        raise ValueError("a threshold or a centre is not finite")
    return np.abs(thresholds - centres).max(axis=0)


def _open_span(opening, centre):
    """Count of instants, around the best one, at which the eye stays open."""
    if opening[centre] <= 0:
        return 0
    low = centre
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high = centre
    while high < opening.size - 1 and opening[high + 1] > 0:
        high += 1
    return high - low


def energy_pj_per_bit(time, current, vdd, start, stop, bitrate=16e9):
    """Mean supply power over [start, stop] divided by the bit rate; current flows out of the supply as positive."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size != current.size or time.size < 2:
        raise ValueError("the supply current needs one value for each time")
    if np.any(np.diff(time) < 0):
        raise ValueError("the supply current's times run backwards")
    # ngspice repeats a breakpoint's time; the second sample of the pair is kept
    keep = np.append(np.diff(time) > 0, True)
    time, current = time[keep], current[keep]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("the window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    mean = np.trapezoid(values, grid) / (stop - start)
    if mean <= 0:
        raise ValueError("the supply delivers no power: check the current's sign")
    return mean * vdd / bitrate * 1e12


def pwl(levels, ui=UI, edge=30e-12, start=0.0, hold=0.0):
    """(time, value) corners of a waveform that holds 0 until start + hold, then one level a UI.

    edge is the 10 to 90% time; the linear ramp spans 0 to 100% in edge / 0.8.
    """
    edge = edge / 0.8
    points = [(0.0, 0.0), (start + hold, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        begin = start + hold + index * ui
        if level != previous:
            points += [(begin, previous), (begin + edge, level)]
        previous = level
    points.append((start + hold + len(levels) * ui, previous))
    times, values = [], []
    for time, value in points:
        if times and time <= times[-1]:
            if time < times[-1] or value != values[-1]:
                raise ValueError("the edge is longer than a UI")
            continue
        times.append(time)
        values.append(value)
    return np.array(times), np.array(values)
