"""What the project's record generators read alike from signoff's runs (tools/crossings_table.py,
tools/datasheet_plots.py, tools/sweeps.py): a configuration with its includes, and which
cells a run simulated from their schematics and which from an extraction."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# the key=value lines that `make crossings` and `make sweeps` write for each run (STEM.run)
RUN_KEYS = ("config", "bench", "corner", "command", "commit", "changed", "exit", "start", "end")


class InputError(Exception):
    pass


def run_record(path):
    """The key=value lines of one STEM.run, exit, start and end as integers; InputError when
    the file is missing, a line is not one of RUN_KEYS, or a key is missing."""
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: missing (the run did not finish)" % path)
    rec = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        k, eq, v = line.partition("=")
        if not eq or k not in RUN_KEYS:
            raise InputError("%s line %d: not a key=value line of the run: %r" % (path, n, line))
        rec[k] = v
    if set(rec) != set(RUN_KEYS):
        raise InputError("%s: lacks %s" % (path, ", ".join(sorted(set(RUN_KEYS) - set(rec)))))
    try:
        for k in ("exit", "start", "end"):
            rec[k] = int(rec[k])
    except ValueError:
        raise InputError("%s: exit, start and end must be integers" % path)
    return rec


def load_toml(path, seen=()):
    """The configuration and every file it includes, in order: [(path, dict)]. An include's
    path counts from the project's root, as signoff reads it."""
    p = Path(path)
    if not p.is_file():
        raise InputError("%s: no such configuration" % path)
    if str(p) in seen:
        raise InputError("%s: included twice" % path)
    try:
        cfg = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as err:
        raise InputError("%s: %s" % (path, err))
    inc = cfg.get("include", [])
    out = []
    for q in [inc] if isinstance(inc, str) else inc:
        out += load_toml(q if Path(q).is_absolute() else ROOT / q, seen + (str(p),))
    return out + [(str(p), cfg)]


def netlists(run, error=InputError):
    """'giasdc_ota extracted; giasdc_bank, ... schematic' from a run's netlists folder ('' when
    it has none); a netlist that is neither a schematic nor an extraction raises error."""
    d = Path(run) / "netlists"
    ext, sch = [], []
    for p in sorted(d.glob("*.spice")):
        if p.name.endswith(".schematic.spice"):
            sch.append(p.name[:-len(".schematic.spice")])
        elif "extracted" in p.read_text(errors="replace").split("\n", 1)[0]:
            ext.append(p.name[:-len(".spice")])
        else:
            raise error("%s: neither a schematic nor an extraction" % p)
    parts = ([", ".join(ext) + " extracted"] if ext else []) + \
            ([", ".join(sch) + " schematic"] if sch else [])
    return "; ".join(parts)
