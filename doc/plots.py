import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402
import channel  # noqa: E402
import characterise  # noqa: E402
import lane  # noqa: E402
import model  # noqa: E402
import monitor  # noqa: E402
import ngspice  # noqa: E402
import pam4  # noqa: E402

IMAGES = ROOT / "doc" / "img"


def channel_loss(folder):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for lossdb in (7.0, 9.0):
        frequency, sdd21 = channel.curve(lossdb, folder / f"channel{lossdb:g}", "tt")
        keep = frequency > 0
        axes.plot(frequency[keep] / 1e9, sdd21[keep], label=f"lossdb = {lossdb:g}")
    axes.axvline(4, color="grey", lw=0.6)
    axes.set_xlim(0, 16)
    axes.set_ylim(-25, 1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.set_title("package channel, schematic")
    axes.grid(lw=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(IMAGES / "channel_loss.png", dpi=80)


def eye(run, name="tt", title="tt eye"):
    data = np.load(run / "lane.npz")
    time, signal, centre = data["time"], data["signal"], float(data["centre"])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for n in range(24, 24 + 128):
        inside = (time > centre + (n - 1) * pam4.UI) & (time < centre + (n + 1) * pam4.UI)
        axes.plot((time[inside] - centre - n * pam4.UI) * 1e12, signal[inside] * 1e3, color="tab:blue", lw=0.3)
    axes.set_xlim(-125, 125)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"{title}, slicer inputs, benches/lane.py, schematic", fontsize=8)
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / f"eye_{name}.png", dpi=80)


def training(folder):
    """VGA code and the upper phase-0 threshold against time, on the model at tt, from the harness's control trace."""
    characterisation = json.loads((ROOT / "tests" / "cases" / "characterisation_tt.json").read_text())
    figure, (gain, threshold) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for vinppd, colour in ((0.24, "tab:blue"), (0.12, "tab:orange")):
        trace = folder / f"trace_{vinppd * 1e3:.0f}.txt"
        result = model.simulate(characterisation, folder / f"train_{vinppd * 1e3:.0f}", "train", vinppd,
                                trace=str(trace.resolve()))
        rows = np.loadtxt(trace, ndmin=2)
        if rows.shape[0] < 2:
            raise ValueError(f"{trace} holds no trace")
        time, mute, code, coarse, upper = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 6]
        end = result["train_us"] + time[0] if "train_us" in result else time[-1]
        time, code, upper = np.append(time, end + 0.2), np.append(code, code[-1]), np.append(upper, upper[-1])
        label = f"{vinppd * 1e3:.0f} mVppd"
        gain.step(time, code + 15 * np.append(coarse, coarse[-1]), where="post", color=colour, label=label)
        threshold.step(time, upper, where="post", color=colour, label=label)
        muted = np.append(mute, mute[-1]) > 0
        for start, stop in zip(time[:-1][muted[:-1]], time[1:][muted[:-1]]):
            gain.axvspan(start, stop, color="grey", alpha=0.08, lw=0)
    gain.set_ylabel("code + 15 x coarse")
    threshold.set_ylabel("upper slicer code, phase 0")
    threshold.set_xlabel("time (us)")
    gain.set_title("training on the model at tt (shaded: muted calibration)")
    for axes in (gain, threshold):
        axes.grid(lw=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "training_tt.png", dpi=80)


def bathtub(folder, swing=0.12, target=1e-12):
    """Estimated symbol error rate of each eye against the sampling offset, from an eye run of the model at tt on the
    committed characterisation, at the codes that the lane's boost program finds there at the swing, with the front
    end's .noise at those codes and the slicers' own noise."""
    characterisation = json.loads((ROOT / "tests" / "cases" / "characterisation_tt.json").read_text())
    trained = model.simulate(characterisation, folder / "boost", "boost", swing)
    if trained.get("state") != 3:
        raise ValueError(f"the boost program ended in state {trained.get('state')}")
    found = lane.setting_from_model(trained)
    setting = lane.eye_options(found, 128)
    print("bathtub_setting = " + ", ".join(f"{name} {value}" for name, value in setting.items()))
    result = model.simulate(characterisation, folder, "eye", swing, **setting)
    time, signal, sent, first = budget.eye_samples(result, folder / "eye.txt")
    noise = characterise.noise_at(ngspice.corner("tt"), folder / "noise", found)["rms_v"]
    slicer = float(characterisation["slicer"]["noise_rms_v"])
    print(f"bathtub_noise_mv = {noise * 1e3:.3f}")
    offsets = np.arange(-62, 63) * 1e-12
    rates = budget.bathtub(time, signal, sent, first, noise, offsets, slicer_noise_rms=slicer)
    total = rates.sum(axis=0)
    print(f"bathtub_ser_at_instant = {total[offsets.size // 2]:.1e}")
    if total.min() < target:
        low, high = budget.span_below(offsets, total, target)
        print(f"bathtub_span_ps = {low * 1e12:.0f} to {high * 1e12:.0f} at {target:g}")
    else:
        print(f"note: the estimated rate never falls to {target:g}, its least is {total.min():.1e}")

    figure, axes = plt.subplots(figsize=(5, 3.2))
    floor = 1e-40
    for name, row in zip(budget.NAMES, rates):
        axes.semilogy(offsets * 1e12, np.maximum(row, floor), lw=0.8, label=f"{name} eye")
    axes.semilogy(offsets * 1e12, np.maximum(total, floor), color="black", lw=1.2, label="sum")
    axes.axhline(target, color="grey", lw=0.6, ls="--")
    axes.set_xlim(-62.5, 62.5)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling offset from the model's instant (ps)")
    axes.set_ylabel("symbol error rate, estimate")
    axes.set_title(f"bathtub at tt, {swing * 1e3:.0f} mVppd, model eye and noise budget", fontsize=9)
    axes.grid(lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "bathtub_tt.png", dpi=80)


def monitor_scan(folder):
    """The model's eye at tt on the committed characterisation, over the mission words before the monitor's scan, with
    the thresholds half a code beyond each edge that the scan reported, read through the DAC's curve."""
    characterisation = json.loads((ROOT / "tests" / "cases" / "characterisation_tt.json").read_text())
    boost = int(np.argmax(model.model_params.render(characterisation)[1]["linear_eyes"]))
    result = model.simulate(characterisation, folder, "monitor", 0.24, dump_mission=32, boost=boost)
    if result.get("state") != 3:
        raise ValueError(f"training ended in state {result.get('state')}")
    grid, fine, sent, first, _ = model.eye_samples(result, folder / "eye.txt")
    slicer = characterisation["slicer"]
    heights = monitor.heights(result, slicer["codes"], slicer["threshold_v"])
    openings = model.openings(result, folder / "eye.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for n in range(1, sent.size - 1):
        inside = (grid > first + (n - 1) * pam4.UI) & (grid < first + (n + 1) * pam4.UI)
        axes.plot((grid[inside] - first - n * pam4.UI) * 1e12, fine[inside] * 1e3, color="tab:blue", lw=0.3)
    for eye, (lower, upper, valid, _, _) in enumerate(monitor.edges(result)):
        if not valid:
            continue
        for code, offset in ((upper, 0.5), (lower, -0.5)):
            level = np.interp(code + offset, slicer["codes"], slicer["threshold_v"]) * 1e3
            axes.plot([-30, 30], [level, level], color="tab:red", lw=1.6)
        print(f"monitor_plot_{budget.NAMES[eye]} = {heights[eye] * 1e3:.1f} mV against {openings[eye] * 1e3:.1f}")
    axes.set_xlim(-125, 125)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"model eye at tt, boost {boost}, and the monitor's edges (red)", fontsize=8)
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "monitor_tt.png", dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lane", default=str(ROOT / "build" / "run" / "lane" / "tt"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "run" / "plots"))
    parser.add_argument("--monitor", action="store_true", help="only the monitor's scan, as doc/img/monitor_tt.png")
    parser.add_argument("--eye", action="append", default=[], metavar="NAME=FOLDER",
                        help="only the eye of a lane run folder, as doc/img/eye_NAME.png")
    args = parser.parse_args()
    IMAGES.mkdir(parents=True, exist_ok=True)
    if args.eye:
        for item in args.eye:
            name, _, run = item.partition("=")
            if not name or not run:
                parser.error(f"--eye takes NAME=FOLDER, not {item}")
            eye(pathlib.Path(run), name, name + " eye")
        return
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    if args.monitor:
        monitor_scan(folder / "monitor")
        return
    channel_loss(folder)
    eye(pathlib.Path(args.lane))
    training(folder / "training")
    bathtub(folder / "bathtub")
    monitor_scan(folder / "monitor")


if __name__ == "__main__":
    main()
