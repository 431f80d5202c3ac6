import argparse
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model  # noqa: E402
import model_params  # noqa: E402
import pam4  # noqa: E402

# stated assumption: random clock jitter at the slicers, not simulated anywhere in the project
JITTER_RMS_S = 1e-12
NAMES = ("lower", "middle", "upper")
LEVELS = (-3, -1, 1, 3)


def q(x):
    """Gaussian tail probability."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def sampled_eye(time, signal, sent, first, ui=pam4.UI):
    """(values, slopes) at the sampling instants first + n ui of each sent symbol; the slope in V/s comes from the
    waveform's two neighbouring samples."""
    time, signal, sent = np.asarray(time, float), np.asarray(signal, float), np.asarray(sent)
    if time.size < 3 or time.size != signal.size or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform needs rising times and one value for each")
    if not np.isin(sent, LEVELS).all() or any(np.count_nonzero(sent == level) == 0 for level in LEVELS):
        raise ValueError("every PAM4 level must occur in the sent symbols")
    instants = first + np.arange(sent.size) * ui
    if instants[0] < time[1] or instants[-1] > time[-2]:
        raise ValueError("the waveform does not cover the sampling instants")
    values = np.interp(instants, time, signal)
    gradient = np.gradient(signal, time)
    return values, np.interp(instants, time, gradient)


def estimate(values, slopes, sent, noise_rms, jitter_rms=JITTER_RMS_S, thresholds=None, slicer_noise_rms=0.0,
             buffer_jitter_rms=0.0):
    """Symbol error rate of each eye, per symbol sent: every sample of the two levels beside the eye adds
    Q(margin / sigma). sigma adds the noise and the slicers' own input-referred noise in quadrature with the slope
    times the jitter, which adds the clock buffers' jitter in quadrature. Thresholds default to each eye's centre at
    the sampling instant. Returns (rates, thresholds, openings)."""
    values, slopes, sent = np.asarray(values, float), np.asarray(slopes, float), np.asarray(sent)
    if not (values.size == slopes.size == sent.size) or values.size == 0:
        raise ValueError("values, slopes and symbols differ in count")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(slopes)):
        raise ValueError("the sampled eye holds a value that is not finite")
    if not noise_rms > 0 or not jitter_rms >= 0:
        raise ValueError("the noise must be positive and the jitter not negative")
    if not slicer_noise_rms >= 0 or not buffer_jitter_rms >= 0:
        raise ValueError("the slicers' noise and the buffers' jitter must not be negative")
    jitter = np.hypot(jitter_rms, buffer_jitter_rms)
    sigma = np.sqrt(noise_rms ** 2 + slicer_noise_rms ** 2 + (slopes * jitter) ** 2)
    rates, centres, openings = [], [], []
    for eye in range(3):
        below, above = sent == LEVELS[eye], sent == LEVELS[eye + 1]
        low, high = values[below].max(), values[above].min()
        threshold = (low + high) / 2 if thresholds is None else thresholds[eye]
        tails = [q((values[i] - threshold) / sigma[i]) for i in np.nonzero(above)[0]]
        tails += [q((threshold - values[i]) / sigma[i]) for i in np.nonzero(below)[0]]
        rates.append(sum(tails) / sent.size)
        centres.append(threshold)
        openings.append(high - low)
    return np.array(rates), np.array(centres), np.array(openings)


def bathtub(time, signal, sent, first, noise_rms, offsets, jitter_rms=JITTER_RMS_S, slicer_noise_rms=0.0,
            buffer_jitter_rms=0.0):
    """Symbol error rate of each eye (rows) at each sampling offset from first (columns). The thresholds stay where
    estimate puts them at offset 0, as the slicers' DAC codes would hold them."""
    terms = {"slicer_noise_rms": slicer_noise_rms, "buffer_jitter_rms": buffer_jitter_rms}
    values, slopes = sampled_eye(time, signal, sent, first)
    _, thresholds, _ = estimate(values, slopes, sent, noise_rms, jitter_rms, **terms)
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("the offsets must be finite numbers in one row")
    rates = np.empty((3, offsets.size))
    for column, offset in enumerate(offsets):
        values, slopes = sampled_eye(time, signal, sent, first + offset)
        rates[:, column] = estimate(values, slopes, sent, noise_rms, jitter_rms, thresholds, **terms)[0]
    return rates


def span_below(offsets, rates, target):
    """(first, last) offset of the run around the lowest rate over which the rate stays at or below target."""
    offsets, rates = np.asarray(offsets, float), np.asarray(rates, float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.size != rates.size or np.any(np.diff(offsets) <= 0):
        raise ValueError("the offsets must rise, with one rate for each")
    if not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise ValueError("the rates must be finite and not negative")
    low = high = int(rates.argmin())
    if rates[low] > target:
        raise ValueError(f"the rate never falls to {target:g}")
    while low > 0 and rates[low - 1] <= target:
        low -= 1
    while high < rates.size - 1 and rates[high + 1] <= target:
        high += 1
    return offsets[low], offsets[high]


def eye_samples(result, dump):
    """(time, signal, sent, first instant) of an eye program's run: its dump, interpolated as the slicers sample, the
    PRBS7 symbols inside it less one at each end, and the run's sampling instant of the first of them."""
    time, signal = model.read_eye(dump)
    step = time[1] - time[0]
    factor = max(1, int(round(step / 1e-12)))
    fine = model_params.upsample(signal, factor)
    grid = time[0] + np.arange(fine.size) * step / factor
    start, instant = result["data_start_ps"] * 1e-12, result["instant_ps"] * 1e-12
    first = int(np.ceil((time[0] - start - instant) / pam4.UI)) + 1
    last = int(np.floor((time[-1] - start - instant) / pam4.UI)) - 1
    sent = pam4.symbols(pam4.prbs7(2 * (last + 1)))[first:last]
    return grid, fine, sent, start + first * pam4.UI + instant


def from_eye_run(result, dump, noise_rms, jitter_rms=JITTER_RMS_S, slicer_noise_rms=0.0, buffer_jitter_rms=0.0):
    """The estimate for an eye program's run at the run's instant."""
    time, signal, sent, first = eye_samples(result, dump)
    values, slopes = sampled_eye(time, signal, sent, first)
    return estimate(values, slopes, sent, noise_rms, jitter_rms, slicer_noise_rms=slicer_noise_rms,
                    buffer_jitter_rms=buffer_jitter_rms) + (sent.size,)


def term_note(what, value, source, unit, scale):
    """A note line on one added quadrature term, or on its being left out."""
    if value == 0:
        return f"note: {what} is not a separate term of the estimate"
    if not source:
        raise ValueError(f"{what} of {value:g} needs a source")
    return f"note: {what} of {value * scale:.3f} {unit} rms ({source}) is added in quadrature"


def report(result, dump, noise_rms, noise_source, slicer_noise_rms=0.0, slicer_noise_source=None,
           buffer_jitter_rms=0.0, buffer_jitter_source=None):
    """Prints the estimate for an eye program's run, with what it assumes."""
    notes = [term_note("the slicers' own input-referred noise", slicer_noise_rms, slicer_noise_source, "mV", 1e3),
             term_note("the clock buffers' jitter", buffer_jitter_rms, buffer_jitter_source, "ps", 1e12)]
    if not noise_source:
        raise ValueError("the noise needs a source")
    rates, thresholds, openings, count = from_eye_run(result, dump, noise_rms, slicer_noise_rms=slicer_noise_rms,
                                                      buffer_jitter_rms=buffer_jitter_rms)
    print(f"note: the error-rate estimate takes the model's eye over {count} PRBS7 symbols, with each threshold at "
          "its eye's centre at the sampling instant and no impairment beyond those listed")
    print(f"note: the estimate assumes Gaussian noise of {noise_rms * 1e3:.3f} mV rms at the slicer inputs "
          f"({noise_source})")
    print(f"note: the estimate assumes {JITTER_RMS_S * 1e12:.1f} ps rms of random clock jitter times the local "
          "slope, which no simulation in the project gives")
    for line in notes:
        print(line)
    for name, rate, opening in zip(NAMES, rates, openings):
        print(f"ser_estimate_{name} = {rate:.3e}")
        print(f"eye_opening_{name}_mv = {opening * 1e3:.2f}")
    print(f"ser_estimate = {rates.sum():.3e}")
    return rates


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("characterisation")
    parser.add_argument("--dir", default=str(model.ROOT / "build" / "model" / "budget"))
    parser.add_argument("--vinppd", type=float, default=0.24)
    parser.add_argument("--set", action="append", default=[], help="name=value plusargs of the eye run")
    args = parser.parse_args(argv)
    characterisation = json.loads(pathlib.Path(args.characterisation).read_text())
    result = model.simulate(characterisation, args.dir, "eye", args.vinppd, **dict(i.split("=", 1) for i in args.set))
    report(result, pathlib.Path(args.dir) / "eye.txt", float(characterisation["noise"]["slicer_input_rms_v"]),
           characterisation["noise"].get("source", ""))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, ValueError, KeyError) as problem:
        print(f"budget failed: {problem!r}", file=sys.stderr)
        sys.exit(1)
