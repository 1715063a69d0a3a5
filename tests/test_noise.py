# =====================================================================
#  test_noise.py -- noise extractor and summing-node capacitance read
# =====================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sahra.noise import Capacitance, estimate, read_capacitance, summing_ktc
from sahra.settling import RecordError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
BENCH     = ROOT / "benches" / "noise.sp"
LIBRARY   = "sky130A/libs.tech/combined/sky130.lib.spice"
BOLTZMANN = 1.380649e-23
FLOOR     = 20e-9
CORNER    = 50e6

# kit MIM at tt: capacitance per area and drawn-size growth
MIM_AREA = 2e-15
MIM_GROW = 0.15

# test network of noise_read.sp
UNIT      = MIM_AREA * (7.76 + MIM_GROW)**2
CS        = 3 * UNIT
CF        = 4 * UNIT
PARASITIC = 150e-15
BETA      = CF / (CS + CF + PARASITIC)

# synthetic read of noise_capacitance.dat
SYNTHETIC_BETA = 0.4
SYNTHETIC_CF   = 0.5e-12


def run(*args):
    return subprocess.run([sys.executable, "-m", "sahra.noise", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def pole_power(low, high):
    return FLOOR**2 * CORNER * (math.atan(high / CORNER) - math.atan(low / CORNER))


def ktc(temp, beta, cf):
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) / (beta * cf))


# ---------------------------------------------------------------------
#  Kit deck with the bench's read
# ---------------------------------------------------------------------

def bench_read():
    lines = BENCH.read_text().splitlines()
    start = lines.index("*  Summing-node capacitance in hold")
    end = next(index for index in range(start + 2, len(lines)) if lines[index].startswith("* ----"))
    return lines[start + 2:end]


def run_read(folder, kit_root):
    case = (CASES / "noise_read.sp").read_text().splitlines()
    deck = [case[0], f".lib {kit_root}/{LIBRARY} tt", *case[1:],
            ".control", "set num_threads=1", *bench_read(), ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)


@pytest.fixture(scope="module")
def kit_read(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_read")
    result = run_read(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder / "noise_capacitance.dat"


def test_case_separates_reads():
    # a read without the parasitic, or with the whole node as Cf, is over 14% off
    assert abs(CF / (CS + CF) / BETA - 1) > 0.14
    assert abs((CS + CF + PARASITIC) / CF - 1) > 0.14
    assert abs(CS / CF - 1) > 0.14


def test_kit_read(kit_read):
    capacitance = read_capacitance(kit_read)
    assert capacitance.beta == pytest.approx(BETA, rel=0.01)
    assert capacitance.cf == pytest.approx(CF, rel=0.01)
    assert capacitance.summing == pytest.approx(CS + CF + PARASITIC, rel=0.01)


def test_kit_read_cli(kit_read):
    result = run(CASES / "noise_pole.txt", "--capacitance", kit_read, "--temp", 85)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert float(values["beta"]) == pytest.approx(BETA, rel=0.01)
    assert float(values["cf_ff"]) == pytest.approx(1e15 * CF, rel=0.01)
    assert float(values["ktc_uvrms"]) == pytest.approx(1e6 * ktc(85, BETA, CF), rel=0.01)


def test_missing_kit(tmp_path):
    result = run_read(tmp_path, "/nokit")
    assert result.returncode != 0
    with pytest.raises(RecordError, match="no such file"):
        read_capacitance(tmp_path / "noise_capacitance.dat")


# ---------------------------------------------------------------------
#  Spectrum and sampled term
# ---------------------------------------------------------------------

@pytest.mark.parametrize("case, top", [("noise_pole", 1000 * CORNER), ("noise_cut", 2 * CORNER)])
def test_single_pole(case, top):
    noise = estimate(CASES / f"{case}.txt", 85, Capacitance(0.5, 0.5e-12))
    total = pole_power(1, top)
    assert noise.hold == pytest.approx(math.sqrt(total), rel=0.01)
    assert noise.top_decade == pytest.approx(100 * pole_power(top / 10, top) / total, rel=0.02)


def test_summing_ktc():
    kt = BOLTZMANN * (85 + 273.15)
    assert summing_ktc(85, 0.5, 0.5e-12) == pytest.approx(math.sqrt(8 * kt / 1e-12), rel=1e-6)
    assert summing_ktc(85, 0.444, 449e-15) == pytest.approx(223e-6, abs=0.5e-6)
    assert summing_ktc(27, 0.3, 0.6e-12) == pytest.approx(
        math.sqrt(2 * BOLTZMANN * 300.15 / (0.3 * 0.6e-12)), rel=1e-6)


def test_synthetic_read():
    capacitance = read_capacitance(CASES / "noise_capacitance.dat")
    assert capacitance.beta == pytest.approx(SYNTHETIC_BETA, rel=1e-6)
    assert capacitance.cf == pytest.approx(SYNTHETIC_CF, rel=1e-6)
    assert capacitance.summing == pytest.approx(SYNTHETIC_CF / SYNTHETIC_BETA, rel=1e-6)


def test_cli():
    result = run(CASES / "noise_pole.txt", "--capacitance", CASES / "noise_capacitance.dat",
                 "--temp", 85)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["beta", "cf_ff", "c_sum_ff", "hold_uvrms", "ktc_uvrms",
                            "top_decade_pct", "total_uvrms"]
    assert float(values["beta"]) == pytest.approx(SYNTHETIC_BETA, rel=1e-5)
    assert float(values["cf_ff"]) == pytest.approx(500, rel=1e-5)
    assert float(values["c_sum_ff"]) == pytest.approx(1250, rel=1e-5)
    hold, sampled, total = (float(values[name]) for name in ("hold_uvrms", "ktc_uvrms", "total_uvrms"))
    assert hold == pytest.approx(1e6 * math.sqrt(pole_power(1, 1000 * CORNER)), rel=0.01)
    assert sampled == pytest.approx(1e6 * ktc(85, SYNTHETIC_BETA, SYNTHETIC_CF), rel=1e-5)
    assert total == pytest.approx(math.hypot(hold, sampled), rel=1e-5)


# ---------------------------------------------------------------------
#  Bad inputs
# ---------------------------------------------------------------------

def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("noise_garbled", "not a number"),
    ("noise_negative", "negative noise density"),
    ("noise_short", "rows, at least")])
def test_bad_spectrum(case, message):
    assert_fails(run(CASES / f"{case}.txt", "--capacitance", CASES / "noise_capacitance.dat",
                     "--temp", 85), message)


@pytest.mark.parametrize("case, message", [
    ("noise_capacitance_missing", "no such file"),
    ("noise_capacitance_garbled", "not a number"),
    ("noise_capacitance_columns", "11 columns, expected 12"),
    ("noise_capacitance_beta_high", "beta 0.7 outside"),
    ("noise_capacitance_beta_low", "beta 0.15 outside"),
    ("noise_capacitance_cf_high", "Cf 800 fF outside"),
    ("noise_capacitance_cf_low", "Cf 200 fF outside")])
def test_bad_capacitance(case, message):
    assert_fails(run(CASES / "noise_pole.txt", "--capacitance", CASES / f"{case}.dat",
                     "--temp", 85), message)


def test_capacitance_required():
    result = run(CASES / "noise_pole.txt", "--temp", 85)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--capacitance" in result.stderr
