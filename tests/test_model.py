# =====================================================================
#  test_model.py -- hold model against known responses
# =====================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sahra import model
from sahra.model import (VREF, Channel, Events, ModelError, cancelling_rf,
                         channel_table, doublet, doublet_step, flip_around,
                         hold_response, paper_poles_zero, poles, read_admittance,
                         read_curve, read_switch_tables, read_timing, set_slew,
                         track_pct, worst)
from sahra.settling import RecordError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NS    = 1e-9

GM    = 1.5e-3
CS    = 0.5e-12
CF    = 0.5e-12
RON   = 5.5e3
C_OUT = 1.0e-12


def hold(r_feedback, gm=GM, c_sum=1e-16):
    return flip_around(gm=gm, gds=1e-9, cs=CS, cf=CF, c_sum=c_sum, c_out=C_OUT,
                       ron_s=RON, r_feedback=r_feedback, c_plate=1e-16, fold_pole=1e12)


def step(network, times):
    output, final = hold_response(network, 0.0, 1, 0.0, times, Events())
    return output, final


# ---------------------------------------------------------------------
#  Pole-zero cancellation
# ---------------------------------------------------------------------

def test_paper_equations_cancel():
    r_f = cancelling_rf(1e-3, 1, 50)
    # table 1 of the paper, with the output load equal to C_po
    zero, slow, fast = paper_poles_zero(1e-3, 6e-12, 300e-15, 300e-15, 1, 50, r_f)
    assert slow.real == pytest.approx(zero, rel=1e-6)
    assert fast.real > 10 * slow.real


def test_zero_on_pole_gives_one_exponential():
    # the whole Cf branch holds m ron_s + (m + 1)/gm with m = 1
    network = hold(RON + 2 / GM)
    zero, pole, distance = doublet(network)
    assert distance < 0.5

    # read before the 0.1% residue of the doublet, from the plate
    # parasitics, shows against the faster loop pole
    times = np.linspace(1, 4, 7) * NS
    output, final = step(network, times)
    error = np.abs(output - final)
    rates = -np.diff(np.log(error)) / np.diff(times)
    assert np.ptp(rates) < 0.01 * np.mean(rates)
    assert final == pytest.approx(-0.5, rel=1e-3)

    # the remaining rate is the loop pole, not the switch pole
    remaining = [abs(value) for value in poles(network)
                 if abs(abs(value) - abs(pole)) > 0.01 * abs(pole)]
    assert np.mean(rates) == pytest.approx(min(remaining), rel=0.01)


def test_zero_off_pole_gives_doublet_amplitude():
    network = hold(1.3 * (RON + 2 / GM))
    zero, pole, distance = doublet(network)
    assert distance > 5
    slow, fast = sorted(np.abs(poles(network))[:2])

    times = np.linspace(1, 12, 12) * NS
    output, final = step(network, times)
    expected = final * doublet_step(times, slow, fast, zero)
    assert np.max(np.abs(output - expected)) < 2e-3 * abs(final)

    # amplitudes of both parts of the tail: (1 - p/z) times the pole ratio
    basis = np.column_stack([np.exp(-slow * times), np.exp(-fast * times)])
    fitted = np.linalg.lstsq(basis, (final - output) / final, rcond=None)[0]
    expected = [(1 - slow / zero) * fast / (fast - slow),
                (1 - fast / zero) * slow / (slow - fast)]
    assert fitted == pytest.approx(expected, rel=0.02)


def test_pure_slewing_gives_ramp():
    gm, current, ron = 0.1, 20e-6, 1e3
    network = flip_around(gm=gm, gds=1e-9, cs=CS, cf=CF, c_sum=1e-16, c_out=C_OUT,
                          ron_s=ron, r_feedback=ron + 2 / gm, c_plate=1e-15,
                          fold_pole=1e12)
    set_slew(network, current, gm)
    times = np.linspace(4, 9, 6) * NS
    output, _ = step(network, times)
    slopes = np.diff(output) / np.diff(times)
    assert np.ptp(slopes) < 0.01 * abs(np.mean(slopes))

    # differential output, so twice the current into the output load
    load = C_OUT + CF * CS / (CF + CS)
    assert abs(np.mean(slopes)) == pytest.approx(2 * current / load, rel=0.03)


@pytest.mark.parametrize("wide", ["dpos", "dpos_edge"])
def test_doublet_report_takes_each_code_at_its_worst(wide):
    networks = {entry.name: hold(RON + 2 / GM) for entry in model.HOLDS}
    networks[wide] = hold(1.3 * (RON + 2 / GM))
    figures = dict(model.doublet_report(networks))
    _, _, distance = doublet(networks[wide])
    assert figures["doublet_pct_p"] == pytest.approx(distance)
    assert figures["doublet_worst_pct"] == pytest.approx(distance)
    assert figures["doublet_pct_z"] < 0.5 and figures["doublet_pct_n"] < 0.5

    # the Cf branch's zero, 1 / (Cf (rf - 1/gm)), in MHz
    expected = 1 / (CF * (1.3 * (RON + 2 / GM) - 1 / GM)) / (2e6 * np.pi)
    assert figures[f"zero_mhz_{wide}"] == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------------
#  Worst picks
# ---------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [[("dpos", 1.0), ("zneg", 2.5)],
                                   [("zneg", 2.5), ("dpos", 1.0)]])
def test_worst_in_both_orders(pairs):
    assert worst(pairs) == ("zneg", 2.5)


def test_worst_rejects_nan_and_empty():
    with pytest.raises(ModelError):
        worst([("dpos", float("nan")), ("dneg", 1.0)])
    with pytest.raises(ModelError):
        worst([])


@pytest.mark.parametrize("model_mv, transistor_mv, pct", [
    (11.0, 10.0, 10.0), (10.0, 11.0, 100 / 11), (0.3, 0.0, 10.0), (-0.1, 0.2, 10.0)])
def test_track_allowance(model_mv, transistor_mv, pct):
    assert track_pct(model_mv, transistor_mv) == pytest.approx(pct)


# ---------------------------------------------------------------------
#  Block records
# ---------------------------------------------------------------------

def test_missing_admittance_fails():
    with pytest.raises(RecordError, match="no such file"):
        read_admittance(CASES / "model_absent", "dpos")


def test_garbled_admittance_fails():
    with pytest.raises(RecordError, match="not a number"):
        read_admittance(CASES / "model_garbled", "dpos")


def test_garbled_timing_fails():
    with pytest.raises(RecordError, match="missing or out of range"):
        read_timing(CASES / "model_timing_failed.log")


def test_short_curve_fails():
    with pytest.raises(RecordError, match="at least 9"):
        read_curve(CASES / "model_curve_short.log")


def test_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "sahra.model"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# ---------------------------------------------------------------------
#  Switch channels
# ---------------------------------------------------------------------

def test_channel_integral_of_a_ramp():
    levels = np.linspace(-0.3, 0.3, 7)
    channel = Channel("f", "o", levels, 1 + levels)
    for level in (-0.3, -0.07, 0.0, 0.21, 0.3):
        expected = (level + level**2 / 2) - (-0.3 + 0.09 / 2)
        assert channel.integral(level) == pytest.approx(expected, abs=1e-12)
    # held constant past the table's ends
    assert channel.integral(0.4) - channel.integral(0.3) == pytest.approx(0.13)


def test_flat_channels_leave_the_response():
    network = hold(RON + 2 / GM)
    times = np.linspace(1, 12, 12) * NS
    linear, final = step(network, times)
    levels = np.linspace(-0.4, 0.4, 9)
    flat = np.ones_like(levels)
    network.channels = [Channel("f", "o", levels, flat), Channel("r", "f", levels, flat),
                        Channel("a", None, levels, flat, VREF / 2)]
    channelled, channelled_final = step(network, times)
    assert channelled == pytest.approx(linear, abs=1e-9)
    assert channelled_final == pytest.approx(final, abs=1e-9)


def test_weak_dac_channel_slows_the_hold():
    network = hold(RON + 2 / GM)
    times = np.array([6.0]) * NS
    linear, final = step(network, times)
    levels = np.linspace(-0.4, 0.4, 9)
    # half the conductance away from the DAC level
    network.channels = [Channel("a", None, levels, np.where(levels < 0.2, 0.5, 1.0),
                                VREF / 2)]
    slowed, slowed_final = step(network, times)
    assert slowed_final == pytest.approx(final, abs=1e-6)
    assert abs(slowed[0] - final) > abs(linear[0] - final)


def test_channel_table_is_relative_to_the_final_level():
    levels, relative = channel_table([0.1, -0.1, 0.0, 0.2, -0.2], [2, 4, 3, 1, 5], 0.0, "case")
    assert list(levels) == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert list(relative) == pytest.approx([5 / 3, 4 / 3, 1, 2 / 3, 1 / 3])
    with pytest.raises(RecordError, match="off the table"):
        channel_table([0.1, -0.1, 0.0, 0.2, -0.2], [2, 4, 3, 1, 5], 0.3, "case")
    with pytest.raises(RecordError, match="at or below zero"):
        channel_table([0.1, -0.1, 0.0, 0.2, -0.2], [2, 4, 0, 1, 5], 0.0, "case")


def test_switch_tables_without_a_code_fail():
    with pytest.raises(RecordError, match="no DAC switch table for code -1"):
        read_switch_tables(CASES / "model_tables_no_dac.log")


def test_unfinished_log_fails_on_reuse():
    with pytest.raises(ModelError, match="did not finish"):
        model.check_log(CASES / "model_tables_no_dac.log", "network")


# ---------------------------------------------------------------------
#  Decks that do not converge
# ---------------------------------------------------------------------

CELLS         = ("core", "ota", "cmfb", "rf", "bias", "clkgen")
NETWORK_PARTS = (*model.DECKS["network"], "benches/supplies.sp")


def test_point_without_operating_point_ends_the_network_deck(tmp_path):
    # schematic cells and the kit's models stand in for the extracted core
    copy = tmp_path / "tree"
    for part in NETWORK_PARTS:
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        (copy / part).write_text((ROOT / part).read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "model_bad_point.patch")],
                   cwd=copy, check=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = kit / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library}: no kit library"
    header = tmp_path / "header.sp"
    header.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in CELLS))
    run = tmp_path / "run"
    run.mkdir()

    with pytest.raises(ModelError, match="network: operating point failed on the OTA "
                                         "curve at drive 0.6"):
        model.run_deck(run, "network", header, netlist, copy, timeout=300)

    # the point before it ran, nothing after it, and no transient operating point
    curve = [line.split()[1] for line in (run / "network.log").read_text().splitlines()
             if line.startswith("curve ")]
    assert curve == ["0"]
    assert "Transient op" not in (run / "network.err").read_text()
