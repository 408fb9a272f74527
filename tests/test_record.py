"""The record reader refuses what it cannot use, and the sidecar refuses a stale record."""
import shutil

import numpy as np
import pytest

from gen_cases import CASES
from pennon.measure import check_sustained, frequency
from pennon.record import (Meta, Record, RecordError, StaleRecord, check_meta, parse_meta,
                           read_record, write_record)


def test_reads_columns_by_name_any_case():
    rec = read_record(CASES / "rec_good.txt")
    assert np.array_equal(rec["ph000"], rec["V(PH000)"])
    assert np.array_equal(rec["v(ph000)"], rec["Ph000"])
    assert rec.dt == pytest.approx(20e-9, rel=1e-9)
    assert rec.meta == Meta(26, 3, 27.0, 1.2, "case1")


def test_branch_current_name_is_i_of_source(tmp_path):
    t = np.arange(10) * 1e-9
    write_record(tmp_path / "r.txt", ["time", "vsup#branch"], [t, -t])
    rec = read_record(tmp_path / "r.txt", require=["i(vsup)"], sidecar=False)
    assert np.allclose(rec["i(vsup)"], -t, rtol=1e-8, atol=0)


@pytest.mark.parametrize("name, message", [
    ("rec_missing_col.txt", r"missing column\(s\) ph090"),
    ("rec_nan.txt", r"NaN or inf"),
    ("rec_gap.txt", r"gap in the time base"),
    ("rec_backwards.txt", r"time does not increase"),
    ("rec_truncated.txt", r"truncated or damaged"),
])
def test_damaged_record_refused(name, message):
    with pytest.raises(RecordError, match=message):
        read_record(CASES / name, sidecar=False)


def test_missing_column_asked_by_name():
    rec = read_record(CASES / "rec_good.txt")
    with pytest.raises(RecordError, match="missing column"):
        rec["ph999"]


def test_too_few_cycles_refused():
    # 5 us of a 1 MHz ring, short of 10 whole cycles and of the sustained check's 10 us
    rec = read_record(CASES / "rec_short.txt")
    with pytest.raises(RecordError, match="too short"):
        frequency(rec)
    with pytest.raises(RecordError, match="too short"):
        check_sustained(rec)


def test_record_without_sidecar_refused(tmp_path):
    shutil.copy(CASES / "rec_good.txt", tmp_path / "ring.txt")
    with pytest.raises(RecordError, match="no sidecar"):
        read_record(tmp_path / "ring.txt")


def test_unreadable_sidecar_refused():
    with pytest.raises(RecordError, match="missing or empty"):
        read_record(CASES / "rec_good.txt", sidecar=CASES / "bad.meta")


def test_matching_sidecar_accepted():
    rec = read_record(CASES / "rec_good.txt")
    assert check_meta(rec, ft=26, gt=3, temp=27, vdd=1.2, run="case1").run == "case1"


@pytest.mark.parametrize("meta, message", [
    ("stale_codes.meta", "ft=32 \\(asked 26\\)"),
    ("stale_run.meta", "run=case0 \\(asked case1\\)"),
    ("stale_temp.meta", "temp=85 \\(asked 27\\)"),
])
def test_stale_record_refused(meta, message):
    rec = read_record(CASES / "rec_good.txt", sidecar=CASES / meta)
    with pytest.raises(StaleRecord, match=message):
        check_meta(rec, ft=26, gt=3, temp=27, vdd=1.2, run="case1")


def test_record_without_meta_cannot_pass_the_check():
    rec = read_record(CASES / "rec_good.txt", sidecar=False)
    with pytest.raises(StaleRecord, match="no sidecar"):
        check_meta(rec, ft=26, gt=3, temp=27, vdd=1.2)


@pytest.mark.parametrize("text, gt", [("11", 3), ("10", 2), ("01", 1), ("00", 0), ("3", 3),
                                      ("2", 2)])
def test_gain_code_written_binary_or_decimal(text, gt):
    assert parse_meta(f"codes ft=5 gt={text} temp=-40 vdd=1.08 run=a").gt == gt


def test_out_of_range_codes_refused():
    with pytest.raises(RecordError, match="ft=64"):
        parse_meta("codes ft=64 gt=11 temp=27 vdd=1.2 run=a")
    with pytest.raises(RecordError, match="gt=7"):
        parse_meta("codes ft=4 gt=7 temp=27 vdd=1.2 run=a")


def test_range_in_the_sidecar():
    meta = parse_meta("codes ft=26 gt=11 temp=27 vdd=1.2 rng=1 run=a")
    assert meta.rng == 1
    assert parse_meta("codes ft=26 gt=11 temp=27 vdd=1.2 run=a").rng is None
    with pytest.raises(RecordError, match="rng=2"):
        parse_meta("codes ft=26 gt=11 temp=27 vdd=1.2 rng=2 run=a").rng


def test_write_then_read_round_trip(tmp_path):
    t = np.arange(100) * 2e-9
    meta = Meta(17, 2, -40.0, 1.08, "x7")
    write_record(tmp_path / "ring.txt", ["time", "v(a)"], [t, np.sin(t * 1e8)], meta)
    rec = read_record(tmp_path / "ring.txt", require=["a"])
    assert rec.meta == meta
    assert np.allclose(rec["a"], np.sin(t * 1e8), atol=1e-9)


def test_record_object_refuses_bad_arrays():
    with pytest.raises(RecordError, match="no time column"):
        Record(["a", "b"], np.zeros((5, 2)))
    with pytest.raises(RecordError, match="too short"):
        Record(["time", "a"], np.zeros((2, 2)))
