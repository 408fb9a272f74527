"""The part under trim, as the production trim sees it on a tester or in simulation."""
from __future__ import annotations

import re
import shutil
import subprocess
from abc import ABC, abstractmethod
from pathlib import Path

from . import nominal
from .record import Record, read_record


class Chip(ABC):
    """A part as the trim sees it, its pins and records only, with run() left to the instrument."""

    t_en: float = 1e-6  # s, enable edge, as in the ring bench
    # rdy comes 0.8 to 1.6 us after en and the kick's hold lasts 1.0 to 3.3 us more, so en +
    # 0.3 us is safely before the release. The growth fit finds the growing stretch after it.
    t_release: float = 1e-6 + 0.3e-6
    t_stop: float | None = None  # s, record length at 1 MHz; None keeps the instrument's own

    def __init__(self) -> None:
        self.ft = nominal.FT_DEFAULT
        self.gt = nominal.GT_DEFAULT
        self.temp = nominal.TRIM_TEMP
        self.vdd = nominal.TRIM_VDD
        self.rng = 0

    @property
    def codes(self) -> tuple:
        return self.ft, self.gt

    def set_codes(self, ft: int, gt: int) -> None:
        """Write the trim pins, ft 0..63 (ft5..ft0) and gt 0..3 (gt1 gt0)."""
        ft, gt = int(ft), int(gt)
        if not nominal.FT_MIN <= ft <= nominal.FT_MAX:
            raise ValueError(f"ft = {ft} is not a code {nominal.FT_MIN}..{nominal.FT_MAX}")
        if not nominal.GT_MIN <= gt <= nominal.GT_MAX:
            raise ValueError(f"gt = {gt} is not a code {nominal.GT_MIN}..{nominal.GT_MAX}")
        self.ft, self.gt = ft, gt

    def set_range(self, rng: int) -> None:
        """The range pin, 0 for 1 MHz and 1 for 250 kHz."""
        if int(rng) not in nominal.RANGE_SCALE:
            raise ValueError(f"rng = {rng} is not 0 or 1")
        self.rng = int(rng)

    @property
    def time_scale(self) -> float:
        """Periods, growth and record lengths against the 1 MHz range."""
        return nominal.RANGE_SCALE[self.rng]

    def set_conditions(self, temp: float, vdd: float) -> None:
        """Chamber temperature (C) and supply (V) for the next runs."""
        self.temp, self.vdd = float(temp), float(vdd)

    # The ph nodes are the integrators' own, so any load on them is part of f. A tester must read
    # them only through the front end's buffers (0.2 pF a phase, as in service), because the
    # trim would build a probe's load into the part.
    @abstractmethod
    def run(self, run_id: str) -> Record:
        """Enable at t_en and return the record of the eight outputs and i(vsup), with its Meta."""


class SpiceChip(Chip):
    """The simulated part, one ngspice run of the ring bench a chip run, in a folder of its own."""

    def __init__(self, workdir, header, netlist, root=None, template="benches/ring.sp",
                 ngspice="ngspice") -> None:
        super().__init__()
        self.workdir = Path(workdir)
        self.header = Path(header).read_text()
        self.netlist = Path(netlist)
        self.root = Path(root) if root else Path(__file__).resolve().parents[1]
        self.template = (self.root / template).read_text()
        self.ngspice = ngspice

    def deck(self, run_id: str) -> str:
        title, _, body = self.template.partition("\n")

        # CODES AND RUN ID
        body, count = re.subn(r"(?m)^\.param ftc=\S+ gtc=\S+",
                              f".param ftc={self.ft} gtc={self.gt}", body)
        if count != 1:
            raise RuntimeError("the ring deck has no `.param ftc=.. gtc=..` line to set the codes")
        body, count = re.subn(r"run=ring\b", f"run={run_id}", body)
        if count != 1:
            raise RuntimeError("the ring deck writes no sidecar with run=ring")
        body = re.sub(r"(?m)^\.include (spice/\S+)",
                      lambda match: f".include {self.root / match[1]}", body)

        # KIT MODELS AT THE CHIP'S CONDITIONS
        # The corner's sign-off header keeps its process but not its temperature and supply,
        # because the trim runs at 27 C, 1.2 V at every process corner.
        header, count = re.subn(r"(?m)^\.temp .*$", f".temp {self.temp:g}", self.header)
        if count != 1:
            raise RuntimeError("the sign-off header has no .temp line")
        header, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={self.vdd:g}", header)
        if count != 1:
            raise RuntimeError("the sign-off header has no .param vdd line")
        body, count = re.subn(r"(?mi)^\.end\s*\Z", "", body.rstrip())
        if count != 1:
            raise RuntimeError("the ring deck does not end with .end")

        # OVERRIDES
        # The last .param of a name wins, so these go just before .end. idle=0 skips the
        # disabled-current run, which a tester's trim never reads.
        tail = [".param idle=0", f".param vdd={self.vdd:g}", f".param rng={self.rng}"]
        if self.t_stop:
            tail.append(f".param tstop={self.t_stop * self.time_scale:g}")
        return "\n".join([title, header, f".include {self.netlist}", body.rstrip(), *tail, ".end",
                          ""])

    def run(self, run_id: str) -> Record:
        folder = self.workdir / run_id
        if folder.exists():
            shutil.rmtree(folder)  # never read an earlier run's record
        folder.mkdir(parents=True)
        (folder / "ring.sp").write_text(self.deck(run_id))
        run_ngspice(folder, "ring.sp", "run.log", self.ngspice)
        return read_record(folder / "ring.txt")


def run_ngspice(folder: Path, deck: str, log_name: str, ngspice: str = "ngspice") -> str:
    """One batch run of a deck in its folder; returns the log, or raises SimulationError."""
    with open(folder / log_name, "w") as log:
        done = subprocess.run([ngspice, "-b", deck], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", text):
        raise SimulationError(f"ngspice failed on {deck} in {folder}: see {log_name}")
    return text


class SimulationError(RuntimeError):
    """The simulated part's run failed, so no reading exists."""
