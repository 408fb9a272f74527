"""Records: the uniformly sampled waveforms that the ring decks write, and what produced them.

A ring deck writes, after `linearize` at 2 ns, `wrdata` with `set wr_singlescale` and
`set wr_vecnames`: a header line of names, then rows of numbers, e.g.

    time v(ph000) v(ph045) v(ph090) v(ph135) v(ph180) v(ph225) v(ph270) v(ph315) i(vsup)

Next to it (ring.txt -> ring.meta) the deck echoes one line saying what produced it:

    codes ft=NN gt=NN temp=T vdd=V run=ID

Lines starting with '#' before the header, and in the sidecar, are comments. ft is decimal
0..63; gt is the 2-bit code, written as two binary digits (gt=11 is code 3) or as
one decimal digit 0..3. A record is refused (RecordError) when a column is missing, a value is
not finite, the time base does not increase or has a gap, or it is too short for what is asked;
a record whose sidecar does not match the request (another run, other codes, T or V) is refused
as stale (StaleRecord, design-review R5).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PHASES = ("ph000", "ph045", "ph090", "ph135", "ph180", "ph225", "ph270", "ph315")
RING_COLUMNS = PHASES + ("i(vsup)",)

# A step longer than this many median steps is a gap in the time base.
GAP_FACTOR = 1.5
# Sidecar tolerances: the deck echoes what it was given, so these only absorb its formatting.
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
        return format_meta(self.ft, self.gt, self.temp, self.vdd, self.run)


def _norm(name: str) -> str:
    """Canonical column name: lower case; v(x) and x are one name, vsup#branch is i(vsup)."""
    n = name.strip().lower()
    if n.endswith("#branch"):
        return f"i({n[:-len('#branch')]})"
    if n.startswith("v(") and n.endswith(")"):
        return n[2:-1]
    return n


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
        self._col = {}
        for i, n in enumerate(names):
            key = _norm(n)
            if key in self._col:
                raise RecordError(f"record{where}: column {n!r} appears twice")
            self._col[key] = i
        if "time" not in self._col:
            raise RecordError(f"record{where}: no time column (header {names})")
        self.require(require)
        bad = ~np.isfinite(data)
        if bad.any():
            row, col = np.argwhere(bad)[0]
            raise RecordError(f"record{where}: {int(bad.sum())} values are NaN or inf, first in "
                              f"column {names[col]!r} at row {row + 1}")
        self.data = data
        t = data[:, self._col["time"]]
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

    # -- access ------------------------------------------------------------------------------
    def has(self, name: str) -> bool:
        return _norm(name) in self._col

    def require(self, names) -> None:
        missing = [n for n in names if not self.has(n)]
        if missing:
            where = f" ({self.path})" if self.path else ""
            raise RecordError(f"record{where}: missing column(s) {', '.join(missing)}; "
                              f"it has {', '.join(self.names)}")

    def __getitem__(self, name: str) -> np.ndarray:
        self.require([name])
        return self.data[:, self._col[_norm(name)]]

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
        """Refuse the record if it does not reach back to t0 (what: the measurement asking)."""
        if t0 < self.t[0] - 0.5 * self.dt:
            raise RecordError(f"record too short for {what}: needs data from t = {t0:.6g} s, "
                              f"it starts at {self.t[0]:.6g} s ({self.duration * 1e6:.3g} us long)")


# -- sidecar ---------------------------------------------------------------------------------
def sidecar_path(path) -> Path:
    """The sidecar of a record file: ring.txt -> ring.meta."""
    return Path(path).with_suffix(".meta")


def format_meta(ft: int, gt: int, temp: float, vdd: float, run: str) -> str:
    return f"codes ft={int(ft)} gt={int(gt) >> 1 & 1}{int(gt) & 1} temp={temp:g} vdd={vdd:g} run={run}"


def _gt_value(text: str) -> int:
    """gt as two binary digits (11 = code 3) or one decimal number 0..3."""
    if len(text) == 2 and set(text) <= {"0", "1"}:
        return int(text, 2)
    v = float(text)
    if v != int(v):
        raise ValueError(f"gt={text}")
    return int(v)


def parse_meta(text: str, source: str = "sidecar") -> Meta:
    """Read a sidecar line `codes ft=NN gt=NN temp=T vdd=V run=ID`."""
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    if len(lines) != 1:
        raise RecordError(f"{source}: expected one line 'codes ft=.. gt=.. temp=.. vdd=.. run=..', "
                          f"found {len(lines)}")
    words = lines[0].split()
    if not words or words[0].lower() != "codes":
        raise RecordError(f"{source}: the line does not start with 'codes': {lines[0]!r}")
    kv = {}
    for w in words[1:]:
        if "=" not in w:
            raise RecordError(f"{source}: {w!r} is not key=value")
        k, v = w.split("=", 1)
        kv[k.lower()] = v
    for key in ("ft", "gt", "temp", "vdd", "run"):
        if not kv.get(key):
            raise RecordError(f"{source}: field {key} is missing or empty in {lines[0]!r}")
    try:
        ft = int(float(kv["ft"]))
        gt = _gt_value(kv["gt"])
        temp = float(kv["temp"])
        vdd = float(kv["vdd"])
    except ValueError as e:
        raise RecordError(f"{source}: unreadable value in {lines[0]!r} ({e})") from None
    if not (0 <= ft <= 63 and float(kv["ft"]) == ft):
        raise RecordError(f"{source}: ft={kv['ft']} is not a code 0..63")
    if not 0 <= gt <= 3:
        raise RecordError(f"{source}: gt={kv['gt']} is not a code 0..3 (or two binary digits)")
    if not (math.isfinite(temp) and math.isfinite(vdd)):
        raise RecordError(f"{source}: temp or vdd not finite in {lines[0]!r}")
    return Meta(ft, gt, temp, vdd, kv["run"], kv)


def read_meta(path) -> Meta:
    p = Path(path)
    if not p.is_file():
        raise RecordError(f"no sidecar {p}: a record must say what produced it")
    return parse_meta(p.read_text(), str(p))


def check_meta(record: Record, ft: int, gt: int, temp: float, vdd: float,
               run: str | None = None) -> Meta:
    """Refuse a record that was not made by this request (StaleRecord); returns its Meta."""
    m = record.meta
    where = record.path or "record"
    if m is None:
        raise StaleRecord(f"{where}: no sidecar, so nothing shows which run made it")
    wrong = []
    if m.ft != ft:
        wrong.append(f"ft={m.ft} (asked {ft})")
    if m.gt != gt:
        wrong.append(f"gt={m.gt} (asked {gt})")
    if abs(m.temp - temp) > TEMP_TOL:
        wrong.append(f"temp={m.temp:g} (asked {temp:g})")
    if abs(m.vdd - vdd) > VDD_TOL:
        wrong.append(f"vdd={m.vdd:g} (asked {vdd:g})")
    if run is not None and m.run != run:
        wrong.append(f"run={m.run} (asked {run})")
    if wrong:
        raise StaleRecord(f"{where}: stale record, its sidecar says " + ", ".join(wrong))
    return m


# -- files -----------------------------------------------------------------------------------
def read_record(path, require=RING_COLUMNS, sidecar=True) -> Record:
    """Load a wrdata record by name; sidecar True reads path's .meta (required), a path reads
    that file, False reads none (then the record cannot pass check_meta)."""
    p = Path(path)
    if not p.is_file():
        raise RecordError(f"no record {p}")
    lines = p.read_text().splitlines()
    while lines and lines[0].lstrip().startswith("#"):  # leading comments (not from wrdata)
        lines = lines[1:]
    if not lines:
        raise RecordError(f"record {p} is empty")
    names = lines[0].split()
    if not names or _looks_numeric(names[0]):
        raise RecordError(f"record {p}: first line is not a header of names (set wr_vecnames)")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        if not ln.strip():
            continue
        w = ln.split()
        if len(w) != len(names):
            raise RecordError(f"record {p}: row at line {i} has {len(w)} values, the header "
                              f"{len(names)} (truncated or damaged)")
        try:
            rows.append([float(x) for x in w])
        except ValueError:
            raise RecordError(f"record {p}: unreadable number at line {i}: {ln.strip()[:60]!r}") \
                from None
    meta = None
    if sidecar is True:
        meta = read_meta(sidecar_path(p))
    elif sidecar:
        meta = read_meta(sidecar)
    if not rows:
        raise RecordError(f"record {p}: header only, no rows")
    return Record(names, np.array(rows), meta=meta, path=p, require=require)


def _looks_numeric(word: str) -> bool:
    try:
        float(word)
        return True
    except ValueError:
        return False


def write_record(path, names, columns, meta: Meta | None = None, fmt: str = "%.9e") -> Path:
    """Write a record as ngspice wrdata does (header of names, rows), and its sidecar."""
    p = Path(path)
    data = np.column_stack([np.asarray(c, dtype=float) for c in columns])
    with p.open("w") as fh:
        fh.write(" ".join(f"{n:<14s}" for n in names).rstrip() + "\n")
        np.savetxt(fh, data, fmt=fmt, delimiter=" ")
    if meta is not None:
        sidecar_path(p).write_text(meta.line() + "\n")
    return p
