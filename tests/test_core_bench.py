import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import core
from benches import trim as bench
from benches.measure import MeasureError
from model import fit_trim


# design values from the nominal readings

def taps(step):
    slope = [36.0 + step * (code - 32) for code in range(64)]
    mag = [24.0 + 0.05 * code for code in range(64)]
    return slope, mag


def test_design_values_known_answer():
    slope, mag = taps(0.036)
    values = fit_trim.design_values(0.6, 0.66, 0.68, 0.6015, -2e-3, slope, mag)
    i2_step = 36.0 / 36.036 - 1
    assert values["slope_step"] == pytest.approx(i2_step, rel=1e-12)
    assert values["a2"] == pytest.approx(0.0015 / (0.68 * -i2_step), rel=1e-12)
    assert values["gain_vbe"] == pytest.approx(values["a2"] * (36.0 / core.R1_UNITS - 1), rel=1e-12)
    assert values["vref_nom"] == 0.6 and values["vbe_nom"] == 0.66 and values["vbe2_nom"] == 0.68
    assert values["r_step"] == pytest.approx(0.05)


def test_design_values_follow_the_sign_of_the_step():
    slope, mag = taps(0.036)
    rising = fit_trim.design_values(0.6, 0.66, 0.68, 0.6015, -2e-3, slope, mag)
    falling = fit_trim.design_values(0.6, 0.66, 0.68, 0.5985, -2e-3, slope, mag)
    assert rising["a2"] > 0 > falling["a2"]
    assert rising["a2"] == pytest.approx(-falling["a2"], rel=1e-12)


def test_core_bench_needs_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        core.Core()


def test_core_bench_fails_on_simulator(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: unknown subckt bandgap_core'\n")
    script.chmod(0o755)
    with pytest.raises(bench.BenchError, match="nominal.sp: ngspice reported"):
        core.design_values(core.Core())


def test_mos_variant_switches_off_pnp_and_resistors():
    line = core.VARIANTS["mos"]
    for switch in ("pnp_05v5_W0p68L0p68_is=0", "pnp_05v5_W0p68L0p68_bf=0", "res_high_po=0", "res_generic_po_head=0"):
        assert switch in line
    assert "MC_MM_SWITCH=0" in core.VARIANTS["nominal"]
    assert core.VARIANTS["all"] == ""


# headroom nets of the trim bench at forced codes

def write_nets(folder, temperature, values):
    name = bench.headroom_name("nets", temperature)
    row = " ".join(f"{temperature} {value}" for value in values)
    (folder / f"headroom_{name}.txt").write_text(f" {row}\n")


def test_headroom_names():
    assert bench.headroom_name("gp", 27) == "gp_27c"
    assert bench.headroom_name("g2", -40) == "g2_minus40c"


def test_headroom_at_a_cold_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    write_nets(tmp_path, 27, [0.70, 0.50, 0.55, 0.60])
    write_nets(tmp_path, -40, [0.85, 0.30, 0.26, 0.28])
    figures = bench.headroom(SimpleNamespace(folder=tmp_path))
    assert figures == {"r2_drive_27c": 0.70, "gp_27c": 0.50, "g1_27c": 0.55, "g2_27c": 0.60,
                       "r2_drive_minus40c": 0.85, "gp_minus40c": 0.30, "g1_minus40c": 0.26, "g2_minus40c": 0.28}


def test_headroom_at_a_hot_corner_reads_27c_only(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    write_nets(tmp_path, 27, [0.60, 0.65, 0.62, 0.64])
    figures = bench.headroom(SimpleNamespace(folder=tmp_path))
    assert list(figures) == ["r2_drive_27c", "gp_27c", "g1_27c", "g2_27c"]
    assert figures["gp_27c"] == 0.65 and figures["g2_27c"] == 0.64


def test_headroom_lines_ask_for_both_temperatures_when_cold(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    lines = bench.headroom_lines(SimpleNamespace(folder=tmp_path))
    assert lines[0] == "dc temp 27 27 1" and lines[2] == "dc temp -40 -40 1"
    assert "v(xdut.r2_drive) v(xdut.gp) v(xdut.g1) v(xdut.g2)" in lines[1]


def test_headroom_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    write_nets(tmp_path, 27, [0.70, 0.50, 0.55, 0.60])
    with pytest.raises(MeasureError, match="no such file"):
        bench.headroom(SimpleNamespace(folder=tmp_path))


def test_headroom_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "headroom_nets_27c.txt").write_text(" 27 0.7 27 0.5 27 nan? 27 0.6\n")
    with pytest.raises(MeasureError):
        bench.headroom(SimpleNamespace(folder=tmp_path))


def test_headroom_wrong_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "headroom_nets_27c.txt").write_text(" 25 0.7 25 0.5 25 0.55 25 0.6\n")
    with pytest.raises(bench.BenchError, match="27 C"):
        bench.headroom(SimpleNamespace(folder=tmp_path))


# slope code offset of the nominal die

def nominal_sweep(slope, curvature=0.0):
    temps = [-40.0, -10.0, 27.0, 60.0, 90.0, 125.0]
    vbe2 = [0.68 - 2e-3 * (t - 27.0) for t in temps]
    vref = [0.6 + slope * (t - 27.0) + curvature * (t - 42.5) ** 2 for t in temps]
    return temps, vref, vbe2


def test_slope_offset_known_answer():
    # a step of 1 mV per code carries -2.94 uV/C, so +5.88 uV/C takes two codes up
    temps, vref, vbe2 = nominal_sweep(5.88235e-6)
    assert fit_trim.slope_offset(temps, vref, vbe2, 1e-3) == pytest.approx(2.0, abs=0.011)
    temps, vref, vbe2 = nominal_sweep(-5.88235e-6)
    assert fit_trim.slope_offset(temps, vref, vbe2, 1e-3) == pytest.approx(-2.0, abs=0.011)


def test_slope_offset_zero_for_a_flat_sweep_with_a_bow():
    temps, vref, vbe2 = nominal_sweep(0.0, curvature=-1e-8)
    assert fit_trim.slope_offset(temps, vref, vbe2, 1e-3) == pytest.approx(0.0, abs=0.011)


def test_slope_offset_out_of_reach_fails():
    temps, vref, vbe2 = nominal_sweep(1e-4)
    with pytest.raises(ValueError, match="slope codes"):
        fit_trim.slope_offset(temps, vref, vbe2, 1e-3)


def test_slope_offset_needs_27c():
    temps, vref, vbe2 = nominal_sweep(0.0)
    temps[2] = 28.0
    with pytest.raises(ValueError, match="27 C"):
        fit_trim.slope_offset(temps, vref, vbe2, 1e-3)


def test_offset_moves_the_nominal_reading():
    slope, mag = taps(0.036)
    values = fit_trim.design_values(0.6, 0.66, 0.68, 0.6015, -2e-3, slope, mag, offset=1.5)
    assert values["vref_nom"] == pytest.approx(0.6 + 1.5 * 0.0015, rel=1e-12)
