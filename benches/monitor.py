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
