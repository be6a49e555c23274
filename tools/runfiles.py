"""What the project's record generators read alike from signoff's runs (tools/crossings_table.py,
tools/datasheet_plots.py, tools/sweeps.py): a configuration with its includes, and which
cells a run simulated from their schematics and which from an extraction."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class InputError(Exception):
    pass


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
