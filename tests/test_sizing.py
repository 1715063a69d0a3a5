# =====================================================================
#  test_sizing.py -- netlist widths against the sizing sheet
# =====================================================================

import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from sahra.gmid import Table
from sahra.sizing import (TGB, TGBN, TGBP, Block, Copy, GmId, Least, NetlistError, Ratio, Ron, Row, Sheet,
                          check_netlists, compare, read_netlist, read_netlists, within)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def pair_block():
    point = Table("nfet_01v8", "tt").point(1.0, 0.8, 0.5)
    return Block("case_pair", "sized pair", [
        Row("xa", "nfet_01v8", 1.0, GmId(point["gm_id"], 2.0 * point["id_w"], 0.5)),
        Row("xb", "nfet_01v8", 1.0, Copy("xa", Fraction(1, 1), "mirror"), m=2),
        Row("xp", "pfet_01v8", 1.0, Ratio("xb", 1.25)),
    ])


def problems(case):
    devices = read_netlist(CASES / case)
    block = pair_block()
    return compare(Sheet([block], devices), devices)


# ---------------------------------------------------------------------
#  Project netlists
# ---------------------------------------------------------------------

def test_netlists_hold_to_sheet():
    _, devices, found = check_netlists()
    assert not found, "netlists off the sizing sheet:\n" + "\n".join(found)
    assert any(device.kind == "mos" for device in devices)


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "sahra.sizing", "--block", "sahra_tgb"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sahra_tgb" in result.stdout and "sahra_ota" not in result.stdout
    wrong = subprocess.run([sys.executable, "-m", "sahra.sizing", "--block", "sahra_none"],
                           cwd=ROOT, capture_output=True, text=True)
    assert wrong.returncode == 2 and "no block sahra_none" in wrong.stderr


# ---------------------------------------------------------------------
#  Reader
# ---------------------------------------------------------------------

def test_reader_fields():
    devices = {device.name: device for device in read_netlist(CASES / "sizing_reader.sp")}
    assert set(devices) == {"xa", "Xb", "xc", "xd", "xr", "xcap"}
    first = devices["xa"]
    assert (first.block, first.model, first.w, first.l, first.nf, first.m) == \
        ("case_reader", "nfet_01v8", 2.0, 1.0, 2, 3)
    assert devices["Xb"].l == 0.5 and devices["Xb"].m == 1
    assert [devices[name].rounding for name in ("xa", "Xb", "xc", "xd", "xr")] == \
        [(5.0, "%"), (0.01, "um"), (0.1, "um"), (0.01, "um"), (0.1, "um")]
    assert [devices[name].kind for name in ("xd", "xr", "xcap")] == ["mos", "res", "cap"]


@pytest.mark.parametrize("case, message", [
    ("sizing_missing.sp", "no such file"),
    ("sizing_garbled.sp", "cannot read w"),
    ("sizing_nolength.sp", "no positive l"),
])
def test_reader_refuses(case, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / case)


# ---------------------------------------------------------------------
#  Sheet and comparison
# ---------------------------------------------------------------------

def test_known_pair():
    devices = read_netlist(CASES / "sizing_pair.sp")
    block = pair_block()
    sheet = Sheet([block], devices)
    assert sheet.result(block, block.rows[0]).width == pytest.approx(2.0, rel=1e-3)
    assert sheet.result(block, block.rows[1]).width == pytest.approx(1.0, abs=1e-12)
    assert sheet.result(block, block.rows[2]).width == pytest.approx(2.5, abs=1e-12)
    assert compare(sheet, devices) == []


@pytest.mark.parametrize("case, message", [
    ("sizing_extra.sp", "case_pair xq has no sheet row"),
    ("sizing_short.sp", "sheet row case_pair xp has no device"),
    ("sizing_wide.sp", "case_pair xp width 2.52 um is outside the sheet's 2.5 um rounded to 0.01 um"),
    ("sizing_bare.sp", "case_pair xb states no width rounding"),
])
def test_pair_faults(case, message):
    assert [problem for problem in problems(case) if message in problem], problems(case)


def test_rounding_half_step():
    assert within(1.025, 1.0, (0.05, "um")) and not within(1.03, 1.0, (0.05, "um"))
    assert within(0.975, 1.0, (0.05, "um")) and not within(0.97, 1.0, (0.05, "um"))
    assert within(10.2, 10.0, (5, "%")) and not within(10.3, 10.0, (5, "%"))


@pytest.mark.parametrize("levels", [(0.65, 1.15), (1.15, 0.65)])
def test_switch_takes_worst_level(levels):
    def width(levels):
        block = Block("case_switch", "switch unit", [
            Row("xn", "nfet_01v8_lvt", 0.2, Least("least width"), finger=0.42),
            Row("xp", "pfet_01v8_lvt", 0.35, Ron(5e3, levels, "rail", "xn"), finger=2.0),
        ])
        return Sheet([block]).result(block, block.rows[1]).width

    low, high = width((0.65,)), width((1.15,))
    assert abs(low - high) > 0.1
    assert width(levels) == pytest.approx(max(low, high), rel=1e-9)


def test_missing_table(tmp_path):
    block = pair_block()
    sheet = Sheet([block], read_netlist(CASES / "sizing_pair.sp"), folder=tmp_path)
    with pytest.raises(FileNotFoundError, match="make tables"):
        sheet.result(block, block.rows[0])


@pytest.mark.parametrize("unit, level, middle, spread", [(TGBP, 1.15, 0.96, 0.02), (TGBN, 0.65, 0.84, 0.03)])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_cold"])
def test_reference_units_follow_the_unit(unit, level, middle, spread, corner):
    sheet = Sheet(devices=read_netlists())
    own = sheet.resistance(unit, ("xn", "xp"), "channel", corner, level)
    shared = sheet.resistance(TGB, ("xn", "xp"), "channel", corner, middle)
    assert abs(own / shared - 1) <= spread
    # the shared unit itself is not flat, so the check can tell the levels apart
    assert abs(sheet.resistance(TGB, ("xn", "xp"), "channel", "ss_cold", level)
               / sheet.resistance(TGB, ("xn", "xp"), "channel", "ss_cold", middle) - 1) > 0.05
