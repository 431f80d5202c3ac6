import fcntl
import hashlib
import json
import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "shared"
# every file that a characterisation or a model run reads from the project
SOURCES = (("analog", "*.sp"), ("channel", "*"), ("benches", "*.py"), ("model", "*.sv"), ("rtl", "*.sv"),
           ("tb", "*.sv*"))


class SharedError(RuntimeError):
    pass


def normalised(text, unused):
    """A netlist's lines without comments and without the parameters that the result does not read."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param" and words[1].split("=")[0].lower() in unused:
            continue
        kept.append(line)
    return "\n".join(kept)


def key(kind, point, unused=()):
    """A digest of the kind, the point without the unused parameters, signoff's header and netlist, and the project's
    sources."""
    digest = hashlib.sha256(kind.encode())
    digest.update(json.dumps({name: value for name, value in point.items() if name not in unused},
                             sort_keys=True).encode())
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if variable in os.environ:
            path = pathlib.Path(os.environ[variable])
            if not path.is_file():
                raise SharedError(f"{variable} names {path}, which is not a file")
            digest.update(f"\0{variable}\0".encode() + normalised(path.read_text(), unused).encode())
    for folder, pattern in SOURCES:
        for path in sorted((ROOT / folder).glob(pattern)):
            if path.is_file():
                digest.update(f"\0{path.relative_to(ROOT)}\0".encode() + path.read_bytes())
    return digest.hexdigest()[:32]


def once(kind, point, make, unused=()):
    """(result, made here) of make(), a JSON value, made once for all runs with the same key and read back from its
    file by every run, the one that made it too. A run that finds the key being made waits for it; a result that can't
    be read fails."""
    return _locked(kind, point, make, unused, wait=True)


def several(point, parts):
    """({kind: result}, {kind: made here}) for parts {kind: (make, unused)}, each as once would give it. A run first
    takes the parts that no other run is making and only then waits for the others, so that runs that start together
    make different parts side by side."""
    results, made = {}, {}
    for wait in (False, True):
        for kind, (make, unused) in parts.items():
            if kind not in results:
                found = _locked(kind, point, make, unused, wait)
                if found is not None:
                    results[kind], made[kind] = found
    return results, made


def _locked(kind, point, make, unused, wait):
    FOLDER.mkdir(parents=True, exist_ok=True)
    name = f"{kind}-{key(kind, point, unused)}"
    path = FOLDER / f"{name}.json"
    with open(FOLDER / f"{name}.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return None
        made = not path.exists()
        if made:
            spare = path.with_name(f"{name}.{os.getpid()}.part")
            spare.write_text(json.dumps(make()))
            os.replace(spare, path)
        try:
            return json.loads(path.read_text()), made
        except ValueError:
            raise SharedError(f"{path} is not JSON") from None
