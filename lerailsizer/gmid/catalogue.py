# gm/ID units and plans

import hashlib
import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lerailsizer import kit as kits
from lerailsizer import spec
from lerailsizer.errors import KitError, LerailError

FORMAT = 2

# Grid in volts: (start, stop, step) segments, each one ngspice sweep
GATE = ((0.0, 3.6, 0.025),)
DRAIN = ((0.0, 0.4, 0.025), (0.45, 1.0, 0.05), (1.1, 3.6, 0.1))
BODY = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, *np.round(np.arange(0.3, 3.65, 0.1), 9))

# Instance parameters of the model that the tables are built from
PARAMETERS = ("id", "isub", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "css", "cdb", "csb",
              "cdg", "cds", "csg", "csd",
              "capbd", "capbs", "cgso", "cgdo", "cgbo")

# Diffusion geometry of one finger, as the kit's xschem symbol writes it for nf=1
GEOMETRY = "ad={a} as={a} pd={p} ps={p} nrd={r} nrs={r} sa=0 sb=0 sd=0"

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)", re.I | re.M)


def segments_grid(segments):
    points = []
    for start, stop, step in segments:
        count = int(round((stop - start) / step)) + 1
        points.extend(np.round(start + step * np.arange(count), 9))
    return np.array(points)


def gate_grid():
    return segments_grid(GATE)


def drain_grid():
    return segments_grid(DRAIN)


def body_grid(polarity):
    return np.array(BODY if polarity == "n" else (0.0,))


# Model files and keys

_digests = {}


def digest(path):
    path = Path(path).resolve()
    if path not in _digests:
        _digests[path] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[path]


def model_chain(lines):
    """Every file that the model lines load, following .include and .lib through the files."""
    pending = [Path(match[1].strip("\"'")) for match in INCLUDE.finditer("\n".join(lines))]
    found = set()
    while pending:
        path = pending.pop().resolve()
        if path in found:
            continue
        if not path.is_file():
            raise KitError(f"the model library loads {path}, which is missing")
        found.add(path)
        text = path.read_text(errors="replace")
        pending.extend(path.parent / match[1].strip("\"'") for match in INCLUDE.finditer(text))
    return sorted(found)


def models(lines):
    """Digest of every model file that the lines load, named from PDK_ROOT where it lies there."""
    base = kits.pdk_root()
    return {str(path.relative_to(base)) if path.is_relative_to(base) else str(path): digest(path)
            for path in model_chain(lines)}


def key(text, digests, version=FORMAT):
    return {"format": version, "deck": hashlib.sha256(text.encode()).hexdigest(), "models": digests}


def stored_key(path):
    """The key in a stored meta file, or None when the file is missing; a garbled file raises ValueError."""
    path = Path(path)
    if not path.is_file():
        return None
    meta = json.loads(path.read_text())
    if not isinstance(meta, dict):
        raise ValueError(f"{path.name} holds no table of facts")
    return meta.get("key")


# Plans

@dataclass
class Plan:
    unit: str
    device: str
    model: str
    polarity: str
    l: float
    w: float
    corner: spec.Corner
    deck: str
    key: dict
    stem: Path

    @property
    def label(self):
        return f"{self.unit} {self.corner.name}"

    def expected(self):
        """Meta entries that a stored table of this plan must carry."""
        return {"unit": self.unit, "corner": self.corner.name, "device": self.device, "l": self.l, "w": self.w,
                "key": self.key}

    def current(self):
        """Whether both files are stored and the stored key is this plan's; the arrays are not read."""
        if not self.stem.with_suffix(".npz").is_file():
            return False
        try:
            return stored_key(self.stem.with_suffix(".json")) == self.key
        except (OSError, ValueError):
            return False


def units(design):
    entries = design.choices.get("unit")
    if not isinstance(entries, dict) or not entries:
        raise LerailError("design.toml names no [unit.*] entries")
    found = {}
    for name, entry in entries.items():
        try:
            device, l, w = entry["device"], float(entry["l"]), float(entry["w"])
        except (KeyError, TypeError, ValueError) as error:
            raise LerailError(f"unit {name} needs device, l and w: {error}") from error
        device_key, facts = kits.device(device)
        if l < facts["lmin"] or w < facts["wmin"]:
            raise LerailError(f"unit {name} is {w} um by {l} um, below the {device_key} minimum of "
                              f"{facts['wmin']} um by {facts['lmin']} um")
        found[name] = (device_key, facts, l, w)
    return found


def deck(unit, facts, l, w, corner, lines):
    model = facts["model"]
    polarity = facts["polarity"]
    instance = "xn" if polarity == "n" else "xp"
    inner = kits.INNER.format(instance=instance, model=model)
    geometry = GEOMETRY.format(a=f"{0.29 * w:.6g}", p=f"{2 * (w + 0.29):.6g}", r=f"{0.29 / w:.6g}")

    # Gate and drain sources sit on the source node, so the swept values are vgs and vds (vsg and vsd for p)
    if polarity == "n":
        circuit = ["vs s 0 dc 0", "vg g s dc 0", "vd d s dc 0", "vb b 0 dc 0",
                   f"{instance} d g s b {model} l={l:g} w={w:g} nf=1 {geometry}"]
    else:
        circuit = ["vs s 0 dc 0", "vg s g dc 0", "vd s d dc 0",
                   f"{instance} d g s s {model} l={l:g} w={w:g} nf=1 {geometry}"]

    saves = " ".join(f"@{inner}[{name}]" for name in PARAMETERS)
    sweeps = []
    for gate in GATE:
        for drain in DRAIN:
            sweeps += [f"dc vg {gate[0]:g} {gate[1]:g} {gate[2]:g} vd {drain[0]:g} {drain[1]:g} {drain[2]:g}",
                       "write table.raw"]
    bodies = " ".join(f"{value:g}" for value in body_grid(polarity))
    return "\n".join([
        f"* lerailsizer characterisation of unit {unit}: {model} L={l:g} W={w:g} at {corner.name}",
        *lines,
        f".temp {corner.temp:g}",
        *circuit,
        ".control",
        f"save v(g) v(d) v(s) i(vd) {saves}",
        "set filetype=binary",
        "set appendwrite",
        f"foreach vsb {bodies}",
        "alter vs dc=$vsb",
        *sweeps,
        "end",
        ".endc",
        ".end",
        "",
    ])


def plans(design, build_folder, kit="sky130A"):
    if isinstance(design, str):
        design = spec.load(design)
    kits.kit_folder(kit)
    folder = Path(build_folder) / "tables"
    found = []
    chosen = units(design)
    for corner in design.corners:
        lines = kits.model_lines(corner.process, corner.res, corner.cap, kit=kit)
        digests = models(lines)
        for unit, (device, facts, l, w) in chosen.items():
            text = deck(unit, facts, l, w, corner, lines)
            found.append(Plan(unit, device, facts["model"], facts["polarity"], l, w, corner, text,
                              key(text, digests), folder / f"{unit}__{corner.name}"))

    # Start the long n-channel sweeps first, to balance the pool
    found.sort(key=lambda plan: plan.polarity != "n")
    return found
