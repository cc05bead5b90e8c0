"""Block figures that the loop model runs on, as measured by the block benches at one corner."""

import hashlib
import json
import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

BANDS = 16
TRIMS = 8
OPTIONAL = ("netlists", "pushing_hz_per_v")


class BlocksError(ValueError):
    """A block set with a missing, garbled or inconsistent field."""


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise BlocksError(f"{name} is not a number")
    number = float(value)
    if not math.isfinite(number):
        raise BlocksError(f"{name} is not finite")
    if positive and number <= 0:
        raise BlocksError(f"{name} must be positive")
    return number


def _table(name, value, shape):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise BlocksError(f"{name} is not a table of numbers") from None
    if array.ndim != len(shape) or any(want is not None and size != want for size, want in zip(array.shape, shape)):
        raise BlocksError(f"{name} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise BlocksError(f"{name} holds a value that is not finite")
    array.setflags(write=False)
    return array


def _ascending(name, array):
    if array.size < 2 or np.any(np.diff(array) <= 0):
        raise BlocksError(f"{name} is not strictly ascending")


# Netlist hash

def spice_lines(text):
    """The lines of a netlist that ngspice reads, without comments and with single spaces."""
    lines = []
    for line in text.splitlines():
        words = re.split(r"[$;]", line, maxsplit=1)[0].split()
        if words and not words[0].startswith("*"):
            lines.append(" ".join(words))
    return lines


def netlist_digest(paths):
    """SHA-256 of the netlists' SPICE lines in the order given, each line ended by a newline.

    A comment or spacing edit keeps the digest, while any device, value or connection changes it.
    """
    digest = hashlib.sha256()
    for path in paths:
        try:
            text = Path(path).read_text()
        except FileNotFoundError:
            raise BlocksError(f"netlist {path} does not exist") from None
        for line in spice_lines(text):
            digest.update(f"{line}\n".encode())
    return digest.hexdigest()


def _netlists(value):
    if value is None:
        return None
    if not isinstance(value, dict) or sorted(value) != ["files", "sha256"]:
        raise BlocksError("netlists is not a record of files and sha256")
    files, digest = value["files"], value["sha256"]
    if not isinstance(files, list) or not files or not all(isinstance(name, str) and name for name in files):
        raise BlocksError("netlists names no files")
    if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise BlocksError("netlists holds no SHA-256 digest")
    return {"files": list(files), "sha256": digest}


@dataclass(frozen=True, eq=False)
class Blocks:
    corner: str
    process: str
    vdd: float
    temp: float
    vctrl: np.ndarray
    freq: np.ndarray
    divider_max_hz: float
    v2i_pole_hz: float
    icp: np.ndarray
    charge_error: np.ndarray
    charge: np.ndarray
    charge_trim: int
    leak: float
    reset: float
    skew: float
    r1: float
    c1: float
    c2: float
    vlo: float
    vmid: float
    vhi: float
    generated_by: str

    # Files that the benches included, relative to the project's root, and their netlist_digest.
    # Figures that no bench made have none.
    netlists: dict | None = None

    # The ring's DC supply pushing (Hz/V) at the lock voltage, where a bench has measured it
    pushing_hz_per_v: float | None = None

    def __post_init__(self):
        set_field = lambda name, value: object.__setattr__(self, name, value)
        for name in ("corner", "process", "generated_by"):
            if not isinstance(getattr(self, name), str) or not getattr(self, name):
                raise BlocksError(f"{name} is not a text")
        for name in ("vdd", "divider_max_hz", "v2i_pole_hz", "reset", "r1", "c1", "c2"):
            set_field(name, _number(name, getattr(self, name), positive=True))
        for name in ("temp", "leak", "skew", "vlo", "vmid", "vhi"):
            set_field(name, _number(name, getattr(self, name)))

        # Ring table
        vctrl = _table("vctrl", self.vctrl, (None,))
        _ascending("vctrl", vctrl)
        if vctrl[0] > 0.15 + 1e-6 or vctrl[-1] < self.vdd - 0.15 - 1e-6:
            raise BlocksError(f"vctrl spans {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, short of 0.15 V to VDD - 0.15 V")
        freq = _table("freq", self.freq, (BANDS, vctrl.size))
        if np.any(freq <= 0):
            raise BlocksError("freq holds a frequency that is not positive")
        if np.any(np.diff(freq, axis=1) <= 0):
            raise BlocksError("freq does not rise with vctrl in every band")
        set_field("vctrl", vctrl)
        set_field("freq", freq)

        # Pump
        icp = _table("icp", self.icp, (TRIMS,))
        if np.any(icp <= 0):
            raise BlocksError("icp holds a current that is not positive")
        set_field("icp", icp)
        error = _table("charge_error", self.charge_error, (None,))
        _ascending("charge_error", error)
        if error[0] > -100e-12 * (1 - 1e-6) or error[-1] < 100e-12 * (1 - 1e-6):
            raise BlocksError("charge_error does not span -100 to +100 ps")
        set_field("charge_error", error)
        set_field("charge", _table("charge", self.charge, (error.size,)))
        if np.any(np.diff(self.charge) <= 0):
            raise BlocksError("charge does not rise with the phase error")
        if isinstance(self.charge_trim, bool) or not isinstance(self.charge_trim, (int, np.integer)):
            raise BlocksError("charge_trim is not a whole number")
        if not 0 <= self.charge_trim < TRIMS:
            raise BlocksError(f"charge_trim {self.charge_trim} is not a trim code")
        set_field("charge_trim", int(self.charge_trim))

        # Force levels
        if not 0 < self.vlo < self.vmid < self.vhi < self.vdd:
            raise BlocksError("force levels are not 0 < vlo < vmid < vhi < VDD")

        set_field("netlists", _netlists(self.netlists))
        if self.pushing_hz_per_v is not None:
            set_field("pushing_hz_per_v", _number("pushing_hz_per_v", self.pushing_hz_per_v))

    def check_netlists(self, root):
        """Raise BlocksError unless the recorded netlists under root still give the recorded digest."""
        if self.netlists is None:
            raise BlocksError("the block figures record no netlist digest")
        today = netlist_digest([Path(root) / name for name in self.netlists["files"]])
        if today != self.netlists["sha256"]:
            raise BlocksError(f"the netlists under {root} hash to {today[:12]}, not to the recorded "
                              f"{self.netlists['sha256'][:12]}: the figures are stale")

    def to_json(self, path):
        record = {}
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "pushing_hz_per_v" and value is None:
                continue
            record[field.name] = value.tolist() if isinstance(value, np.ndarray) else value
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            record = json.loads(path.read_text())
        except FileNotFoundError:
            raise BlocksError(f"{path} does not exist") from None
        except json.JSONDecodeError as error:
            raise BlocksError(f"{path} is not JSON: {error}") from None
        if not isinstance(record, dict):
            raise BlocksError(f"{path} does not hold one record")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in record and name not in OPTIONAL]
        unknown = [name for name in record if name not in names]
        if missing or unknown:
            raise BlocksError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**record)

    def level(self, vsel):
        """Force level for the controller's {vsel1, vsel0} code."""
        return {0b01: self.vlo, 0b10: self.vhi}.get(vsel, self.vmid)

    @staticmethod
    def blend(a, b, x):
        """Block figures a fraction x of the way from a to b, on a's tables."""
        x = _number("x", x)
        if not 0 <= x <= 1:
            raise BlocksError("blend fraction must lie in 0 to 1")
        mix = lambda p, q: (1 - x) * p + x * q

        freq_b = np.array([np.interp(a.vctrl, b.vctrl, row) for row in b.freq])
        charge_b = np.interp(a.charge_error, b.charge_error, b.charge) * b.icp[a.charge_trim] / b.icp[b.charge_trim]
        numbers = {name: mix(getattr(a, name), getattr(b, name))
                   for name in ("vdd", "temp", "divider_max_hz", "v2i_pole_hz", "leak", "reset", "skew",
                                "r1", "c1", "c2", "vlo", "vmid", "vhi")}
        pushing = None if None in (a.pushing_hz_per_v, b.pushing_hz_per_v) else \
            mix(a.pushing_hz_per_v, b.pushing_hz_per_v)
        return Blocks(
            corner=a.corner, process=a.process, vctrl=a.vctrl, freq=mix(a.freq, freq_b),
            icp=mix(a.icp, b.icp), charge_error=a.charge_error, charge=mix(a.charge, charge_b),
            charge_trim=a.charge_trim, generated_by=f"blend {x:.3g} from {a.temp:g} C to {b.temp:g} C",
            netlists=a.netlists if a.netlists == b.netlists else None, pushing_hz_per_v=pushing, **numbers,
        )


blend = Blocks.blend
