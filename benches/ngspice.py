import math
import os
import pathlib
import re
import subprocess
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
PARENTS = ("vga", "rx_lane")
LIMITS = ROOT / "signoff" / "grips.limits.toml"
CORNER_KEYS = ("rscale", "cscale", "wscale", "lossdb", "vinppd")


# the package's trace length is fitted between 7 and 9 dB at 4 GHz; 2 dB beyond either end it misses by about 0.2 dB
LOSS_RANGE_DB = (5.0, 11.0)


class SimulationError(RuntimeError):
    pass


class InputError(ValueError):
    pass


def checked(point):
    """The corner's parameters, or an InputError that names the first bad one."""
    low, high = LOSS_RANGE_DB
    if not point["vinppd"] > 0:
        raise InputError(f"the launched swing vinppd must be above 0 V, not {point['vinppd']:g}")
    if not low <= point["lossdb"] <= high:
        raise InputError(f"the channel loss lossdb {point['lossdb']:g} dB lies outside {low:g} to {high:g} dB, "
                         "where the package's trace length is fitted")
    for key in ("wscale", "rscale", "cscale"):
        if not point[key] > 0:
            raise InputError(f"{key} must be above 0, not {point[key]:g}")
    if not point["vdd"] > 0:
        raise InputError(f"vdd must be above 0 V, not {point['vdd']:g}")
    return point


CHANGE_KEYS = ("vdd", "temp") + CORNER_KEYS


def changes(text):
    """{key: value} of '--at key=value[,key=value...]', which changes a corner's values, or an InputError."""
    if text is None:
        return {}
    found = {}
    for item in text.split(","):
        key, sign, value = item.partition("=")
        key = key.strip()
        if not sign:
            raise InputError(f"--at needs key=value, not '{item.strip()}'")
        if key not in CHANGE_KEYS:
            raise InputError(f"--at: unknown key '{key}', the keys are {', '.join(CHANGE_KEYS)}")
        if key in found:
            raise InputError(f"--at gives {key} twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise InputError(f"--at: {key} must be a number, not '{value.strip()}'")
        found[key] = number
    return found


def at_option(parser):
    """The option --at of a block bench, read by changes()."""
    parser.add_argument("--at", metavar="KEY=VALUE[,KEY=VALUE...]",
                        help=f"change the corner's values, keys {', '.join(CHANGE_KEYS)}")


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name=None, **changes):
    """The corner's process, supply, temperature and parameters, from signoff's environment or the limits file."""
    if name is None and "SIGNOFF_CORNER" in os.environ:
        try:
            found = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                     "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
            for key in CORNER_KEYS:
                found[key] = float(os.environ["SIGNOFF_" + key.upper()])
        except (KeyError, ValueError) as problem:
            raise InputError(f"signoff's corner is incomplete or garbled: {problem}") from None
        found["signoff"] = True
    else:
        known = corners()
        if (name or "tt") not in known:
            raise InputError(f"unknown corner '{name}', the corners are {', '.join(known)}")
        entry = known[name or "tt"]
        found = {"name": entry["name"], "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
        found |= {key: float(value) for key, value in entry["params"].items()}
        found["signoff"] = False
    for key, value in changes.items():
        if value is not None:
            found[key] = float(value) if key not in ("name", "process") else value
    return checked(found)


def locked(point):
    """True when the point is its named corner of the limits file unchanged, False at a crossing made from it."""
    if point["name"] not in corners():
        return False
    wanted = corner(point["name"])
    return all(key in point and (point[key] == wanted[key] if key == "process" else
                                 math.isclose(point[key], wanted[key], rel_tol=1e-6))
               for key in ("process", "vdd", "temp") + CORNER_KEYS)


def header(point):
    """Models, temperature and parameters. Under signoff its own header is used, with any changes made by hand after it."""
    lines = []
    if point["signoff"]:
        lines.append(f'.include "{os.environ["SIGNOFF_HEADER"]}"')
    else:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines += [f".include {pdk}/asap7/models/ngspice/7nm_{point['process'].upper()}.pm", f".temp {point['temp']}"]
    lines.append(f".param vdd={point['vdd']}")
    lines += [f".param {key}={point[key]}" for key in CORNER_KEYS]
    return "\n".join(lines)


def cells(*extra):
    """The leaf cells, from signoff's netlist where there is one, then the parent levels and any extra files."""
    if "SIGNOFF_NETLIST" in os.environ:
        lines = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    else:
        lines = [f'.include "{path}"' for path in sorted(ANALOG.glob("*.sp")) if path.stem not in PARENTS]
    lines += [f'.include "{ANALOG / (name + ".sp")}"' for name in PARENTS if (ANALOG / (name + ".sp")).exists()]
    lines += [f'.include "{ROOT / path}"' for path in extra]
    return "\n".join(lines)


def bias_block(ldo_input, supply="vdd", tag=""):
    """The lane's bias block on its 10 uA master current, feeding an LDO's reference input through the 0 V probe
    vildo, so that the LDO sees the current that it gets in the lane."""
    return [f"imaster{tag} {supply} master{tag} 10u", f"xbias{tag} {supply} 0 master{tag} ildo{tag} dacref{tag} bias",
            f"vildo{tag} ildo{tag} {ldo_input} 0"]


REFERENCE_PROBE = ["let ldo_reference_ua = i(vildo) * 1e6", "print ldo_reference_ua"]


def ldo_reference_ua(text):
    """The LDO's reference current that an operating point printed through REFERENCE_PROBE."""
    found = values(text).get("ldo_reference_ua")
    if found is None:
        raise SimulationError("the operating point did not print the LDO's reference current")
    return found


def referred_to_open_vga(frequency, gain, vga, open_frequency, vga_open):
    """gain vga / vga_open, the CTLE's gain from the VGA's output at boost 0, complex or magnitude alike. Boost2's
    divider bypass loads the VGA, and the VGA is taken at boost 0 elsewhere, so the loss counts against the CTLE."""
    frequency, open_frequency = np.asarray(frequency, float), np.asarray(open_frequency, float)
    gain, vga, vga_open = (np.asarray(x) for x in (gain, vga, vga_open))
    if frequency.shape != open_frequency.shape or not np.array_equal(frequency, open_frequency):
        raise ValueError("the AC runs of the boost and of boost 0 have different frequencies")
    if frequency.ndim != 1 or not gain.shape == vga.shape == vga_open.shape == frequency.shape:
        raise ValueError("the CTLE and VGA responses do not match their frequencies")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(vga)) and np.all(np.isfinite(vga_open))):
        raise ValueError("a CTLE or VGA response is not finite")
    if np.any(vga_open == 0):
        raise ValueError("the VGA's response at boost 0 is zero")
    return gain * vga / vga_open


def work_folder(bench, point, given=None):
    if given:
        folder = pathlib.Path(given)
    elif "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "run" / bench / point["name"]
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def environment(folder):
    """ngspice's start-up file. signoff gives one; by hand it is written into the run folder."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        pdk = env.get("PDK_ROOT", "/opt/pdk")
        # written aside and renamed, because runs started at once in one folder would read it half written
        spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        os.replace(spare, folder / ".spiceinit")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OPENBLAS_NUM_THREADS"] = "1"
    return env


FATAL = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|undefined parameter|too (few|many) parameters|no such vector|non-increasing pwl")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


# simulations yield to the flow bench's router, whose eight threads would otherwise get about half the machine
# beside seven simulations and end the sign-off run last: at niceness 5 they get about three quarters of it. no
# figure depends on it
YIELDING = ["nice", "-n", "5"]


def run(deck, folder, name, tran_end=None):
    """Run a deck in folder. Raises SimulationError on any error line, a missing end time or a non-zero exit."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(YIELDING + ["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    if bad := FATAL.search(done.stdout):
        raise SimulationError(f"{name}: ngspice said '{bad.group(0).strip()}', see {log}")
    if tran_end is not None:
        reached = [float(value) for value in re.findall(r"(?m)^\s*tran_end\s*=\s*(\S+)", done.stdout)]
        if not reached or reached[-1] < tran_end * 0.999:
            raise SimulationError(f"{name}: the transient did not reach {tran_end:g} s, see {log}")
    return done.stdout


def run_again(deck, fallback, folder, name, tran_end=None):
    """(output, whether the fallback ran) of deck, or of fallback where deck fails. The failed run's log is kept as
    NAME_first.log, and a failing fallback raises."""
    try:
        return run(deck, folder, name, tran_end), False
    except SimulationError as stopped:
        print(f"note: {name} stopped ({stopped}) and runs again in its fallback form")
        log = folder / f"{name}.log"
        if log.exists():
            log.replace(folder / f"{name}_first.log")
        return run(fallback, folder, name, tran_end), True


def values(text):
    """{name: value} of the lines 'name = number' that the deck printed; the last one wins."""
    found = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def vector(values, what, least=1, kind=float):
    """values as a one-row array of at least least finite numbers, or a ValueError that names what they are."""
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise ValueError(f"{what} are not numbers") from None
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{what} need at least {least} values in one row")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} hold a value that is not finite")
    return array


def magnitude_response(freq, magnitude):
    """Checked arrays of an AC sweep: rising positive frequencies and positive magnitudes, equal in count."""
    freq = vector(freq, "frequencies", 3)
    magnitude = vector(magnitude, "magnitudes", 3)
    if freq.size != magnitude.size:
        raise ValueError("frequencies and magnitudes differ in count")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise ValueError("magnitudes must be positive")
    return freq, magnitude


def read_table(path, columns):
    """Columns of a wrdata file, which writes a time (or frequency) column before every vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], data[:, 1::2]


PRINTED = re.compile(r"^\s*(v\([\w.]+\)|@[\w.]+\[\w+\])\s*=\s*(\S+)\s*$", re.M)


def printed(text):
    """{name: value} of ngspice's print lines for node voltages and device parameters, names in lower case."""
    found = {}
    for name, value in PRINTED.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise ValueError(f"{name} printed as '{value}'") from None
    return found


def vds_margin(volts, vdsat, devices):
    """Least |vds| - |vdsat| over (device, high node, low node), vds from the node voltages."""
    least = None
    for name, high, low in devices:
        if high not in volts or low not in volts or name not in vdsat:
            raise ValueError(f"the operating point lacks {name}")
        margin = volts[high] - volts[low] - abs(vdsat[name])
        least = margin if least is None else min(least, margin)
    if least is None:
        raise ValueError("no device to judge")
    return least
