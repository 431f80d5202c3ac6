import numpy as np

EYES = 3
PARTS = ("lower", "upper", "valid", "closed", "limit")


def edges(result):
    """Each eye's (lower, upper, valid, closed, limit) as the monitor's scan printed them."""
    found = []
    for eye in range(EYES):
        try:
            lower, upper, valid, closed, limit = (int(result[f"monitor_eye{eye}_{part}"]) for part in PARTS)
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"the monitor's scan of eye {eye} is missing or garbled") from None
        if valid not in (0, 1) or closed not in (0, 1) or limit not in (0, 1) or valid == closed:
            raise ValueError(f"eye {eye} is both or neither valid and closed: {valid}, {closed}")
        if valid and not -128 <= lower < upper <= 127:
            raise ValueError(f"eye {eye}'s edges {lower} and {upper} are not two rising codes")
        found.append((lower, upper, valid, closed, limit))
    return found


def heights(result, codes, volts):
    """In-service height of each eye in V: the DAC's threshold half a code above the upper edge less that half a code
    below the lower edge, through the measured curve (codes, volts). A closed eye has height 0."""
    codes, volts = np.asarray(codes, float), np.asarray(volts, float)
    if codes.size < 2 or codes.size != volts.size or np.any(np.diff(codes) <= 0) or np.any(np.diff(volts) <= 0):
        raise ValueError("the DAC's threshold curve is not rising over its codes")
    found = []
    for lower, upper, valid, _, _ in edges(result):
        if not valid:
            found.append(0.0)
            continue
        top, bottom = min(upper + 0.5, codes[-1]), max(lower - 0.5, codes[0])
        found.append(float(np.interp(top, codes, volts) - np.interp(bottom, codes, volts)))
    return np.array(found)


def height_error(monitor_heights, waveform_openings):
    """Distance in V between the smallest eye that the monitor reports and the smallest opening on the waveform."""
    monitor_heights, waveform_openings = np.asarray(monitor_heights, float), np.asarray(waveform_openings, float)
    if monitor_heights.shape != (EYES,) or waveform_openings.shape != (EYES,):
        raise ValueError("the monitor and the waveform need one figure for each of the three eyes")
    if not np.all(np.isfinite(monitor_heights)) or not np.all(np.isfinite(waveform_openings)):
        raise ValueError("an eye height is not finite")
    return float(abs(monitor_heights.min() - max(waveform_openings.min(), 0.0)))


def report(result, slicer, openings):
    """Prints the monitor's scan: its lag, each eye's edges and in-service height, and the height's distance from the
    smallest opening of the waveform at the sampling instant (openings in V, eyes low to high)."""
    found = edges(result)
    measured = heights(result, slicer["codes"], slicer["threshold_v"])
    for name in ("monitor_done", "monitor_closed", "monitor_timeout", "monitor_limit", "monitor_lag_valid", "monitor_lag",
                 "monitor_lag_misses"):
        print(f"{name} = {int(result[name])}")
    print(f"monitor_us = {float(result['monitor_us']):.3f}")
    if int(result["monitor_done"]) != 1 or int(result["monitor_timeout"]) != 0:
        raise ValueError("the monitor's scan did not finish")
    target = int(result["target"])
    for eye, name in enumerate(("lower", "middle", "upper")):
        lower, upper, valid, closed, limit = found[eye]
        print(f"monitor_{name}_edges = {lower} {upper}" if valid else f"note: the monitor found the {name} eye closed")
        print(f"monitor_height_{name}_mv = {measured[eye] * 1e3:.2f}")
        print(f"waveform_opening_{name}_mv = {openings[eye] * 1e3:.2f}")
    print(f"monitor_height_mv = {measured.min() * 1e3:.2f}")
    smallest = min((upper - lower + 1 if valid else 0) for lower, upper, valid, _, _ in found)
    print(f"monitor_height_of_vo = {smallest / target:.4f}")
    print(f"monitor_height_error_mv = {height_error(measured, openings) * 1e3:.2f}")
    print(f"monitor_scan_errors = {int(result['errors'])}")
    print(f"monitor_scan_decision_errors = {int(result['decision_errors'])}")
    print(f"monitor_scan_words = {int(result['checked_words'])}")


# three halvings place a sample's flip code in a window of 8 codes about its prediction, which the monitor's trimmed
# offset and its kickback on the transistor lane leave within a code or two
SEARCH_STEPS = (4, 2, 1)
LEVELS = (-3, -1, 1, 3)


def search(predicted, decide, steps=SEARCH_STEPS):
    """Each sample's flip code, the highest code at which the monitor decides 1 on it, by halving over repeated runs
    of the same stimulus: decide(codes) returns the monitor's decisions on every sample with each at its own code.
    Returns (flip codes, saturated), a saturated sample's flip code lying at or beyond an end of its window."""
    predicted = np.asarray(predicted, float)
    if predicted.size == 0 or not np.all(np.isfinite(predicted)):
        raise ValueError("the search needs a finite predicted code for each sample")
    low = np.floor(predicted).astype(int) - sum(steps) // 2 - 1
    first = low.copy()
    for step in steps:
        trial = np.clip(low + step, -128, 127)
        decided = np.asarray(decide(trial))
        if decided.shape != low.shape or not np.all((decided == 0) | (decided == 1)):
            raise ValueError("a search run did not give one 0 or 1 decision for each sample")
        low = np.where(decided == 1, trial, low)
    return low, (low == first) | (low == first + sum(steps))


def search_edges(flips, saturated, levels):
    """Each eye's (lower, upper) edge codes from the samples' flip codes and their data levels, as the monitor's walk
    with a target of 1 finds them: the upper edge is the least flip code above the eye, the lower edge one above the
    greatest flip code below it. An edge set by a saturated sample is not known."""
    flips, saturated, levels = np.asarray(flips, int), np.asarray(saturated, bool), np.asarray(levels)
    if flips.size == 0 or not flips.shape == saturated.shape == levels.shape or not np.isin(levels, LEVELS).all():
        raise ValueError("each sample needs a flip code, a saturation flag and a PAM4 level")
    found = []
    for eye in range(3):
        above, below = np.nonzero(levels >= LEVELS[eye + 1])[0], np.nonzero(levels <= LEVELS[eye])[0]
        if above.size == 0 or below.size == 0:
            raise ValueError(f"no sample lies on one side of eye {eye}")
        top, bottom = above[np.argmin(flips[above])], below[np.argmax(flips[below])]
        if saturated[top] or saturated[bottom]:
            raise ValueError(f"an edge of eye {eye} rests on a sample outside its search window")
        found.append((int(flips[bottom]) + 1, int(flips[top])))
    return found
