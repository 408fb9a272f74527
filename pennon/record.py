"""Ring records as the decks write them, and the sidecars that say what produced them."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PHASES = ("ph000", "ph045", "ph090", "ph135", "ph180", "ph225", "ph270", "ph315")
RING_COLUMNS = PHASES + ("i(vsup)",)

GAP_FACTOR = 1.5  # a step longer than this many median steps is a gap

# The deck echoes what it was given, so these tolerances only absorb its number formatting.
TEMP_TOL = 0.05  # C
VDD_TOL = 0.5e-3  # V


class RecordError(ValueError):
    """A record that cannot be used: missing column, bad value, broken time base, too short."""


class StaleRecord(RecordError):
    """A record whose sidecar does not match the run that was asked for."""


@dataclass(frozen=True)
class Meta:
    """What produced a record, as its deck echoed it."""

    ft: int
    gt: int
    temp: float
    vdd: float
    run: str
    fields: dict = field(default_factory=dict, compare=False)

    def line(self) -> str:
        return format_meta(self.ft, self.gt, self.temp, self.vdd, self.run, self.rng)

    @property
    def rng(self) -> int | None:
        """The range pin as the deck echoed it, None if the sidecar does not say."""
        text = self.fields.get("rng")
        if text is None:
            return None
        value = float(text)
        if value not in (0.0, 1.0):
            raise RecordError(f"rng={text} is not 0 or 1")
        return int(value)


def _canonical(name: str) -> str:
    """Lower case, with v(x) read as x and vsup#branch as i(vsup)."""
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


class Record:
    """Columns of a uniformly sampled record, by name (case-insensitive), with its Meta."""

    def __init__(self, names, data, meta: Meta | None = None, path: Path | None = None,
                 require=()):
        data = np.asarray(data, dtype=float)
        names = [str(n) for n in names]
        where = f" ({path})" if path else ""
        if data.ndim != 2 or data.shape[1] != len(names):
            raise RecordError(f"record{where}: {len(names)} names but data of shape {data.shape}")
        if data.shape[0] < 3:
            raise RecordError(f"record{where}: {data.shape[0]} rows, too short to use")
        self.names = names
        self.path = path
        self.meta = meta

        # COLUMNS
        self._column = {}
        for i, name in enumerate(names):
            key = _canonical(name)
            if key in self._column:
                raise RecordError(f"record{where}: column {name!r} appears twice")
            self._column[key] = i
        if "time" not in self._column:
            raise RecordError(f"record{where}: no time column (header {names})")
        self.require(require)

        # VALUES
        bad = ~np.isfinite(data)
        if bad.any():
            row, col = np.argwhere(bad)[0]
            raise RecordError(f"record{where}: {int(bad.sum())} values are NaN or inf, first in "
                              f"column {names[col]!r} at row {row + 1}")
        self.data = data

        # TIME BASE
        t = data[:, self._column["time"]]
        dt = np.diff(t)
        if (dt <= 0).any():
            i = int(np.argmax(dt <= 0))
            raise RecordError(f"record{where}: time does not increase at row {i + 2} "
                              f"(t = {t[i]:.6g} s then {t[i + 1]:.6g} s)")
        step = float(np.median(dt))
        if dt.max() > GAP_FACTOR * step:
            i = int(np.argmax(dt))
            raise RecordError(f"record{where}: gap in the time base at t = {t[i]:.6g} s: a step "
                              f"of {dt[i]:.3g} s against the median {step:.3g} s")
        self.t = t
        self.dt = step

    # ACCESS
    def has(self, name: str) -> bool:
        return _canonical(name) in self._column

    def require(self, names) -> None:
        missing = [name for name in names if not self.has(name)]
        if missing:
            where = f" ({self.path})" if self.path else ""
            raise RecordError(f"record{where}: missing column(s) {', '.join(missing)}; "
                              f"it has {', '.join(self.names)}")

    def __getitem__(self, name: str) -> np.ndarray:
        self.require([name])
        return self.data[:, self._column[_canonical(name)]]

    @property
    def t_start(self) -> float:
        return float(self.t[0])

    @property
    def t_end(self) -> float:
        return float(self.t[-1])

    @property
    def duration(self) -> float:
        return float(self.t[-1] - self.t[0])

    def require_span(self, t0: float, what: str) -> None:
        """Refuse the record if it does not reach back to t0; what names the measurement."""
        if t0 < self.t[0] - 0.5 * self.dt:
            raise RecordError(f"record too short for {what}: needs data from t = {t0:.6g} s, "
                              f"it starts at {self.t[0]:.6g} s ({self.duration * 1e6:.3g} us long)")


# SIDECAR
def sidecar_path(path) -> Path:
    """The sidecar of a record file: ring.txt -> ring.meta."""
    return Path(path).with_suffix(".meta")


def format_meta(ft: int, gt: int, temp: float, vdd: float, run: str,
                rng: int | None = None) -> str:
    """The sidecar line, with gt as two binary digits."""
    code = int(gt)
    line = f"codes ft={int(ft)} gt={code >> 1 & 1}{code & 1} temp={temp:g} vdd={vdd:g}"
    if rng is not None:
        line += f" rng={int(rng)}"
    return f"{line} run={run}"


def _gt_value(text: str) -> int:
    """gt as two binary digits (11 is code 3) or one decimal number 0..3."""
    if len(text) == 2 and set(text) <= {"0", "1"}:
        return int(text, 2)
    value = float(text)
    if value != int(value):
        raise ValueError(f"gt={text}")
    return int(value)


def parse_meta(text: str, source: str = "sidecar") -> Meta:
    """Read a sidecar line `codes ft=NN gt=NN temp=T vdd=V run=ID`; '#' lines are comments."""
    lines = [line for line in text.splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) != 1:
        raise RecordError(f"{source}: expected one line 'codes ft=.. gt=.. temp=.. vdd=.. run=..', "
                          f"found {len(lines)}")
    words = lines[0].split()
    if not words or words[0].lower() != "codes":
        raise RecordError(f"{source}: the line does not start with 'codes': {lines[0]!r}")
    fields = {}
    for word in words[1:]:
        if "=" not in word:
            raise RecordError(f"{source}: {word!r} is not key=value")
        key, value = word.split("=", 1)
        fields[key.lower()] = value
    for key in ("ft", "gt", "temp", "vdd", "run"):
        if not fields.get(key):
            raise RecordError(f"{source}: field {key} is missing or empty in {lines[0]!r}")
    try:
        ft = int(float(fields["ft"]))
        gt = _gt_value(fields["gt"])
        temp = float(fields["temp"])
        vdd = float(fields["vdd"])
    except ValueError as e:
        raise RecordError(f"{source}: unreadable value in {lines[0]!r} ({e})") from None
    if not (0 <= ft <= 63 and float(fields["ft"]) == ft):
        raise RecordError(f"{source}: ft={fields['ft']} is not a code 0..63")
    if not 0 <= gt <= 3:
        raise RecordError(f"{source}: gt={fields['gt']} is not a code 0..3 (or two binary digits)")
    if not (math.isfinite(temp) and math.isfinite(vdd)):
        raise RecordError(f"{source}: temp or vdd not finite in {lines[0]!r}")
    return Meta(ft, gt, temp, vdd, fields["run"], fields)


def read_meta(path) -> Meta:
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no sidecar {path}: a record must say what produced it")
    return parse_meta(path.read_text(), str(path))


def check_meta(record: Record, ft: int, gt: int, temp: float, vdd: float,
               run: str | None = None, rng: int | None = None) -> Meta:
    """Refuse a record that this request did not make (StaleRecord); returns its Meta."""
    meta = record.meta
    where = record.path or "record"
    if meta is None:
        raise StaleRecord(f"{where}: no sidecar, so nothing shows which run made it")
    wrong = []
    if meta.ft != ft:
        wrong.append(f"ft={meta.ft} (asked {ft})")
    if meta.gt != gt:
        wrong.append(f"gt={meta.gt} (asked {gt})")
    if abs(meta.temp - temp) > TEMP_TOL:
        wrong.append(f"temp={meta.temp:g} (asked {temp:g})")
    if abs(meta.vdd - vdd) > VDD_TOL:
        wrong.append(f"vdd={meta.vdd:g} (asked {vdd:g})")
    if run is not None and meta.run != run:
        wrong.append(f"run={meta.run} (asked {run})")
    if rng is not None and meta.rng != int(rng):
        said = "nothing" if meta.rng is None else meta.rng
        wrong.append(f"rng={said} (asked {int(rng)})")
    if wrong:
        raise StaleRecord(f"{where}: stale record, its sidecar says " + ", ".join(wrong))
    return meta


# FILES
def read_record(path, require=RING_COLUMNS, sidecar=True) -> Record:
    """Load a wrdata record (a header of names, then rows) and its sidecar.

    sidecar True reads the record's own .meta, which must exist; a path reads that file; False
    reads none, and the record then cannot pass check_meta.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    lines = path.read_text().splitlines()
    while lines and lines[0].lstrip().startswith("#"):
        lines = lines[1:]
    if not lines:
        raise RecordError(f"record {path} is empty")
    names = lines[0].split()
    if not names or _looks_numeric(names[0]):
        raise RecordError(f"record {path}: first line is not a header of names (set wr_vecnames)")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise RecordError(f"record {path}: row at line {number} has {len(words)} values, "
                              f"the header {len(names)} (truncated or damaged)")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"record {path}: unreadable number at line {number}: "
                              f"{line.strip()[:60]!r}") from None

    # SIDECAR
    meta = None
    if sidecar is True:
        meta = read_meta(sidecar_path(path))
    elif sidecar:
        meta = read_meta(sidecar)
    if not rows:
        raise RecordError(f"record {path}: header only, no rows")
    return Record(names, np.array(rows), meta=meta, path=path, require=require)


def _looks_numeric(word: str) -> bool:
    try:
        float(word)
        return True
    except ValueError:
        return False


def write_record(path, names, columns, meta: Meta | None = None, fmt: str = "%.9e") -> Path:
    """Write a record as ngspice wrdata does (header of names, rows), and its sidecar."""
    path = Path(path)
    data = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    with path.open("w") as out:
        out.write(" ".join(f"{name:<14s}" for name in names).rstrip() + "\n")
        np.savetxt(out, data, fmt=fmt, delimiter=" ")
    if meta is not None:
        sidecar_path(path).write_text(meta.line() + "\n")
    return path
