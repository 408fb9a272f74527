"""The part under trim, as the production trim sees it (architecture section 5, R4, R9).

A Chip sets the trim pins (ft 0..63, gt 0..3), the conditions (temperature, supply), enables the
macro and records its outputs. On a tester these calls go to the instrument; in the project a
simulated chip runs ngspice (SpiceChip, one ngspice process a chip run) and tests use a synthetic
chip (pennon.synth.SynthChip). The trim uses nothing else: no corner, no internal node.

A run powers the part up with en low, raises en at t_en and records the eight single-ended
outputs and the supply current, uniformly sampled (pennon.record). Its sidecar echoes the codes,
temperature, supply and the run id it was given; the trim refuses a record whose sidecar does not
match (a stale record, R5).

Output loading (review case C2): the ph outputs are the integrators' own
nodes, so any load on them is part of the frequency. A tester records them only through the
front end's permanently connected buffers, which load each phase with the same 0.2 pF in test
and in service; no pad, probe or instrument input may touch a ph node directly (1 pF more on
ph000 and ph180 moves f by about 5.6%, which the trim would then trim into the part). Every
simulated run (benches/ring.sp) connects that same 0.2 pF to each output.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from abc import ABC, abstractmethod
from pathlib import Path

from . import nominal
from .record import Record, read_record


class Chip(ABC):
    """Abstract part: codes and conditions are held here; run() is the instrument's."""

    #: enable edge in the record (s); the ring bench uses the same 1 us
    t_en: float = 1e-6
    #: a bound below the kick's release in the record (s): rdy comes 0.8 to 1.6 us after en
    #: and the hold lasts 1.0 to 3.3 us after rdy (doc/datasheet.md, start-up), so the release
    #: is never before en + 0.3 us; the growth fit never starts before it and finds the
    #: growing stretch itself (measure.growth_rate)
    t_release: float = 1e-6 + 0.3e-6
    #: record length (s); None keeps the instrument's own
    t_stop: float | None = None

    def __init__(self) -> None:
        self.ft = nominal.FT_DEFAULT
        self.gt = nominal.GT_DEFAULT
        self.temp = nominal.TRIM_TEMP
        self.vdd = nominal.TRIM_VDD

    @property
    def codes(self) -> tuple:
        return self.ft, self.gt

    def set_codes(self, ft: int, gt: int) -> None:
        """Write the trim pins: ft 0..63 (ft5..ft0), gt 0..3 (gt1 gt0)."""
        ft, gt = int(ft), int(gt)
        if not nominal.FT_MIN <= ft <= nominal.FT_MAX:
            raise ValueError(f"ft = {ft} is not a code {nominal.FT_MIN}..{nominal.FT_MAX}")
        if not nominal.GT_MIN <= gt <= nominal.GT_MAX:
            raise ValueError(f"gt = {gt} is not a code {nominal.GT_MIN}..{nominal.GT_MAX}")
        self.ft, self.gt = ft, gt

    def set_conditions(self, temp: float, vdd: float) -> None:
        """Chamber temperature (C) and supply (V) for the next runs."""
        self.temp, self.vdd = float(temp), float(vdd)

    @abstractmethod
    def run(self, run_id: str) -> Record:
        """Enable at t_en with the present codes and conditions; return the record of the eight
        outputs and i(vsup), with its sidecar (codes, temp, vdd, run=run_id) read into .meta."""


class SpiceChip(Chip):
    """The simulated part: one ngspice run of the whole macro a chip run (architecture section 5).

    Each run is the ring bench (benches/ring.sp: supply, reference, pins through 1 kOhm, 0.2 pF
    loads, en at 1 us) with the codes, temperature and supply of the call, in a folder of its own.
    The kit's models come from the sign-off header of the corner ($SIGNOFF_HEADER), whose
    temperature and supply lines are replaced by the chip's conditions (the trim runs at 27 C,
    1.2 V at every process corner); the leaf cells from $SIGNOFF_NETLIST; the levels above them
    from spice/. Nothing of the corner reaches the trim but the record.
    """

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
        head, _, body = self.template.partition("\n")
        body, n = re.subn(r"(?m)^\.param ftc=\S+ gtc=\S+", f".param ftc={self.ft} gtc={self.gt}", body)
        if n != 1:
            raise RuntimeError("the ring deck has no `.param ftc=.. gtc=..` line to set the codes")
        body, n = re.subn(r"run=ring\b", f"run={run_id}", body)
        if n != 1:
            raise RuntimeError("the ring deck writes no sidecar with run=ring")
        body = re.sub(r"(?m)^\.include (spice/\S+)", lambda m: f".include {self.root / m[1]}", body)
        header, n = re.subn(r"(?m)^\.temp .*$", f".temp {self.temp:g}", self.header)
        if n != 1:
            raise RuntimeError("the sign-off header has no .temp line")
        header, n = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={self.vdd:g}", header)
        if n != 1:
            raise RuntimeError("the sign-off header has no .param vdd line")
        body, n = re.subn(r"(?mi)^\.end\s*\Z", "", body.rstrip())
        if n != 1:
            raise RuntimeError("the ring deck does not end with .end")
        # idle = 0: no disabled-current run (a tester's trim reads only the ring's record); the
        # last .param of a name wins, and both go before .end
        tail = [".param idle=0", f".param vdd={self.vdd:g}"]
        if self.t_stop:
            tail.append(f".param tstop={self.t_stop:g}")
        return "\n".join([head, header, f".include {self.netlist}", body.rstrip(), *tail, ".end", ""])

    def run(self, run_id: str) -> Record:
        folder = self.workdir / run_id
        if folder.exists():
            shutil.rmtree(folder)  # never read an earlier run's record (R5)
        folder.mkdir(parents=True)
        (folder / "ring.sp").write_text(self.deck(run_id))
        with open(folder / "run.log", "w") as log:
            done = subprocess.run([self.ngspice, "-b", "ring.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)\b", text):
            raise SimulationError(f"ngspice failed in {folder}: see run.log")
        return read_record(folder / "ring.txt")


class SimulationError(RuntimeError):
    """The simulated part's run failed: no reading exists (the trim bench exits non-zero)."""
