import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from ngspice import printed, vds_margin  # noqa: E402

BOOST_CODES = 8
VGA_CODES = 15
SLICERS = 13
VGA_CODE = 4
CLOCK_LEVELS = (0, 1)
REFERENCE_HZ = 1e6
TARGET_HZ = 4e9
LIFT_HZ = 1e9
LOW_HZ, HIGH_HZ = 1e6, 1e11
POST_STATES = 4
POST_START = 0.25
VDDR_START = 0.55
POST_NODES = ("xpost.ap", "xpost.an", "xpost.mp", "xpost.mn", "xpost.bp", "xpost.bn", "postp", "postn")


def _response(freq, magnitude):
    freq, magnitude = ngspice.magnitude_response(freq, magnitude)
    return np.log10(freq), 20 * np.log10(magnitude)


def level_db(freq, magnitude, at):
    """Magnitude in dB at one frequency, interpolated on a log frequency axis."""
    logf, db = _response(freq, magnitude)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), logf, db))


def relative_db(freq, magnitude, at, reference=REFERENCE_HZ):
    """Gain at one frequency over the gain at the reference (the dc gain), in dB."""
    return level_db(freq, magnitude, at) - level_db(freq, magnitude, reference)


def peak(freq, magnitude, reference=REFERENCE_HZ):
    """(frequency, dB over the reference) of the highest point, refined by a parabola through its neighbours."""
    logf, db = _response(freq, magnitude)
    base = level_db(freq, magnitude, reference)
    top = int(np.argmax(db))
    if top in (0, db.size - 1):
        return float(10 ** logf[top]), float(db[top] - base)
    left, middle, right = db[top - 1:top + 2]
    curve = left - 2 * middle + right
    shift = 0.0 if curve == 0 else 0.5 * (left - right) / curve
    step = logf[top + 1] - logf[top] if shift > 0 else logf[top] - logf[top - 1]
    height = middle - 0.25 * (left - right) * shift
    return float(10 ** (logf[top] + shift * step)), float(height - base)


def bandwidth(freq, magnitude, reference=REFERENCE_HZ):
    """Frequency at which the magnitude falls 3 dB below its value at the reference, by log interpolation."""
    logf, db = _response(freq, magnitude)
    target = level_db(freq, magnitude, reference) - 3.0
    start = int(np.searchsorted(logf, np.log10(reference), side="right"))
    below = np.nonzero(db[start:] < target)[0]
    if below.size == 0:
        raise ValueError("the magnitude never falls 3 dB within the sweep")
    high = start + below[0]
    low = high - 1
    fraction = (db[low] - target) / (db[low] - db[high])
    return float(10 ** (logf[low] + fraction * (logf[high] - logf[low])))


def best_boost(boosts_db):
    """(code, dB) of the largest boost; the lower code wins a tie."""
    boosts = ngspice.vector(boosts_db, "boosts", 1)
    code = int(np.argmax(boosts))
    return code, float(boosts[code])


# deck pieces

def supply():
    """vdd, and vddr from the LDO on the bias block's reference."""
    for name in ("vga_ldo", "bias"):
        if not (ngspice.ANALOG / f"{name}.sp").exists():
            raise ngspice.SimulationError(f"analog/{name}.sp is missing, and the bench runs only on the real LDO")
    return ["vsupply vdd 0 {vdd}"] + ngspice.bias_block("ldobias") + ["xldo vdd 0 ldobias vddr vga_ldo"]


def slicers():
    """The twelve data slicers and the monitor on the postamp outputs. The deck runs its sweeps with the clocks held
    low (reset) and high (evaluation), and the figures take the worse of the two."""
    lines = ["vclock clock 0 0"]
    lines += [f"xslicer{k} postp postn clock q{k} qb{k} vdd 0 dacp{k} dacn{k} slicer" for k in range(SLICERS)]
    return lines


def chain(point, source, vga_code=VGA_CODE, boost=0, state=0):
    """Source, rx_term, vga, ctle, postamp and slicers, with the controls as named voltage sources. state is the
    post-amplifier's coarse gain state, 2 coarse1 + coarse0."""
    if not (ngspice.ANALOG / "vga.sp").exists():
        raise ngspice.SimulationError("analog/vga.sp is missing")
    vdd = point["vdd"]
    codes = " ".join(f"code{bit}" for bit in range(VGA_CODES))
    lines = [ngspice.header(point), ngspice.cells(), "", "* supply"] + supply()
    lines += ["", "* 2 x 50 ohm source", source, "rsrcp srcp padp 50", "rsrcn srcn padn 50"]
    lines += ["", "* chain",
              "xterm padp padn vinp vinn vbias 0 rx_term",
              f"xvga vinp vinn vgap vgan {codes} mute vbias vddr 0 vga",
              "xctle vgap vgan ctlep ctlen boost0 boost1 boost2 vddr 0 ctle",
              "xpost ctlep ctlen postp postn coarse0 coarse1 vddr 0 postamp"]
    lines += ["", "* slicer loads"] + slicers()
    lines += ["", "* static controls", "vmute mute 0 0"]
    lines += [f"vcoarse{bit} coarse{bit} 0 {vdd if state >> bit & 1 else 0}" for bit in range(2)]
    lines += [f"vcode{bit} code{bit} 0 {vdd if bit < vga_code else 0}" for bit in range(VGA_CODES)]
    lines += [f"vboost{bit} boost{bit} 0 {vdd if boost >> bit & 1 else 0}" for bit in range(3)]
    # start vddr and the post-amplifier's nodes near their levels, since the operating point fails to converge
    # without them
    lines += ["", f".nodeset v(vddr)={VDDR_START} " + " ".join(f"v({name})={POST_START}" for name in POST_NODES)]
    # the lane's 1 Gohm shunt on every node, without which the operating point fails at ss_cold at 0.735 V
    lines.append(".option rshunt=1e9")
    return lines


def amplifier_devices():
    """Signal devices of the ctle and postamp, with the nodes that bound their vds (switches are left out)."""
    devices = []
    for side, out in (("p", "ctlen"), ("n", "ctlep")):
        for cell, p_source, n_source in (("i", "sp", "sn"), ("l", "lp", "ln")):
            devices.append((f"n.xctle.n{cell}p{side}", f"xctle.{p_source}{side}", out))
            devices.append((f"n.xctle.n{cell}n{side}", out, f"xctle.{n_source}{side}"))
    for side in ("p", "n"):
        for stage, out in (("a", f"xpost.m{side}"), ("b", f"post{side}")):
            devices.append((f"n.xpost.n{stage}p{side}", "vddr", out))
            devices.append((f"n.xpost.n{stage}n{side}", out, "0"))
    return devices


def states(state, vdd):
    """alter lines that set the post-amplifier's coarse state."""
    return [f"alter vcoarse{bit} dc={vdd if state >> bit & 1 else 0}" for bit in range(2)]


def node(name):
    return f"v({name})"


def deck(point):
    source = "vsrcp srcp 0 0 ac 0.5\nvsrcn srcn 0 0 ac -0.5"
    lines = [f"ctle bench {point['name']}"] + chain(point, source)
    devices = amplifier_devices()
    nodes = sorted(({high for _, high, _ in devices} | {low for _, _, low in devices} | {"vddr", "vbias", "vgap"}) - {"0"})
    vdd = point["vdd"]
    lines += ["", ".control", "op"] + ngspice.REFERENCE_PROBE + [
              "print " + " ".join(node(name) for name in nodes),
              "print " + " ".join(f"@{name}[vdssat]" for name, _, _ in devices)]
    sweep = f"ac dec 40 {LOW_HZ:g} {HIGH_HZ:g}"
    post = "let post = mag((v(postp) - v(postn)) / (v(ctlep) - v(ctlen)))"
    for phase, clock in enumerate(CLOCK_LEVELS):
        lines += [f"alter vclock dc={clock * vdd}"] + states(0, vdd)
        for code in range(BOOST_CODES):
            lines += [f"alter vboost{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]
            lines += [sweep, "let ctle = mag((v(ctlep) - v(ctlen)) / (v(vgap) - v(vgan)))", post,
                      "let vga = mag((v(vgap) - v(vgan)) / (v(vinp) - v(vinn)))",
                      f"wrdata boost{code}_{phase}.txt ctle post vga"]
        lines += [f"alter vboost{bit} dc=0" for bit in range(3)]
        for state in range(1, POST_STATES):
            lines += states(state, vdd) + [sweep, post, f"wrdata state{state}_{phase}.txt post"]
    for state in range(POST_STATES):
        lines += states(state, vdd) + ["op", f"let postamp_out_mv_{state} = (v(postp) + v(postn)) * 500",
                                       f"print postamp_out_mv_{state}"]
    lines += [".endc"]
    return "\n".join(lines)


def check_bias(volts):
    """The operating point must sit where the design puts it, or every figure after it is void."""
    vddr = volts["v(vddr)"]
    if not 0.3 < vddr < 0.65:
        raise ngspice.SimulationError(f"vddr is {vddr:.3f} V")
    for name in ("vbias", "vgap", "ctlep", "ctlen", "postp", "postn"):
        level = volts.get(f"v({name})")
        if level is None:
            raise ngspice.SimulationError(f"the operating point lacks {name}")
        if abs(level - vddr / 2) > 0.06:
            raise ngspice.SimulationError(f"{name} sits at {level:.3f} V with vddr at {vddr:.3f} V")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    ngspice.at_option(parser)
    args = parser.parse_args()

    point = ngspice.corner(args.corner, **ngspice.changes(args.at))
    folder = ngspice.work_folder("ctle", point, args.dir)
    text = ngspice.run(deck(point), folder, "ctle")

    values = printed(text)
    check_bias(values)
    reference = ngspice.ldo_reference_ua(text)
    vdsat = {name[1:].split("[")[0]: value for name, value in values.items() if name.startswith("@")}
    values["v(0)"] = 0.0
    margin = vds_margin(values, vdsat, [(name, node(high), node(low)) for name, high, low in amplifier_devices()])

    boosts, owns, responses, post_dc, post_bw = [], [], [], [], []
    for phase in range(len(CLOCK_LEVELS)):
        found, own = [], []
        for code in range(BOOST_CODES):
            freq, table = ngspice.read_table(folder / f"boost{code}_{phase}.txt", 3)
            if code == 0:
                open_freq, vga_open = freq, table[:, 2]
            gain = ngspice.referred_to_open_vga(freq, table[:, 0], table[:, 2], open_freq, vga_open)
            found.append((freq, gain, table[:, 1]))
            own.append(relative_db(freq, table[:, 0], TARGET_HZ))
        responses.append(found)
        owns.append(own)
        boosts.append([relative_db(freq, ctle, TARGET_HZ) for freq, ctle, _ in found])
        posts = [(found[0][0], found[0][2])]
        for state in range(1, POST_STATES):
            freq, table = ngspice.read_table(folder / f"state{state}_{phase}.txt", 1)
            posts.append((freq, table[:, 0]))
        post_dc.append([level_db(freq, post, REFERENCE_HZ) for freq, post in posts])
        post_bw.append([bandwidth(freq, post) for freq, post in posts])
    steps = np.diff(post_dc, axis=1)
    lifts = [[relative_db(freq, ctle, LIFT_HZ) for freq, ctle, _ in found] for found in responses]
    worst = np.min(boosts, axis=0)
    code, boost = best_boost(worst)
    phase = int(np.argmin(np.asarray(boosts)[:, code]))
    freq, ctle, _ = responses[phase][code]
    peak_hz, _ = peak(freq, ctle)

    print(f"ldo_reference_ua = {reference:.3f}")
    print(f"vddr_mv = {values['v(vddr)'] * 1e3:.1f}")
    print(f"boost_4ghz_db = {boost:.2f}")
    print(f"boost_code = {code}")
    print(f"ctle_own_4ghz_db = {np.min(owns, axis=0)[code]:.2f}")
    print(f"peak_ghz = {peak_hz / 1e9:.2f}")
    for each, (boost_db, lift_db) in enumerate(zip(worst, np.max(lifts, axis=0))):
        print(f"boost_4ghz_db_{each} = {boost_db:.2f}")
        print(f"lift_1ghz_db_{each} = {lift_db:.2f}")
    print(f"ctle_dc_db = {level_db(freq, ctle, REFERENCE_HZ):.2f}")
    gains, bands = np.min(post_dc, axis=0), np.min(post_bw, axis=0)
    print(f"postamp_dc_db = {gains[0]:.2f}")
    for state in range(POST_STATES):
        print(f"postamp_dc_db_{state} = {gains[state]:.2f}")
        print(f"postamp_bw_ghz_{state} = {bands[state] / 1e9:.2f}")
        print(f"postamp_out_mv_{state} = {ngspice.values(text)[f'postamp_out_mv_{state}']:.1f}")
    for state in range(1, POST_STATES):
        print(f"coarse_step_db_{state} = {np.min(steps[:, state - 1]):.2f}")
    print(f"coarse_step_db = {np.min(steps):.2f}")
    print(f"coarse_step_max_db = {np.max(steps):.2f}")
    print(f"postamp_bw_ghz = {np.min(bands) / 1e9:.2f}")
    print(f"vds_margin_mv = {margin * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"ctle bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
