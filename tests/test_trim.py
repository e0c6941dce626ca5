import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import trim as bench
from model import trim as procedure

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def values():
    return procedure.load_values(CASES / "trim_values.toml")


def reading(values, delta=0.0, i2_error=0.0):
    return (values["vref_nom"] + values["gain_vbe"] * delta
            - values["a2"] * values["vbe2_nom"] * i2_error,
            values["vbe_nom"] + delta)


# slope code

def test_slope_from_i2_error(values):
    vref, vbe = reading(values, i2_error=0.004)
    assert procedure.slope_correction(vref, vbe, values) == pytest.approx(-0.004, rel=1e-9)
    assert procedure.slope_code(vref, vbe, values) == 27
    vref, vbe = reading(values, i2_error=-0.004)
    assert procedure.slope_code(vref, vbe, values) == 37


def test_slope_from_vbe_spread(values):
    vref, vbe = reading(values, delta=0.010)
    kappa = -0.5 * 0.010 / (2.0 * (1.125 - 0.67))
    assert procedure.slope_correction(vref, vbe, values) == pytest.approx(kappa, rel=1e-9)
    assert procedure.slope_code(vref, vbe, values) == 25
    vref, vbe = reading(values, delta=-0.010)
    assert procedure.slope_code(vref, vbe, values) == 39


def test_slope_step_sign(values):
    values["slope_step"] = -values["slope_step"]
    vref, vbe = reading(values, i2_error=0.004)
    assert procedure.slope_code(vref, vbe, values) == 37


def test_slope_clamps(values):
    vref, vbe = reading(values, i2_error=0.1)
    assert procedure.slope_code(vref, vbe, values) == 0
    vref, vbe = reading(values, i2_error=-0.1)
    assert procedure.slope_code(vref, vbe, values) == 63


# magnitude code

def test_mag_known_answer(values):
    assert procedure.mag_code(0.612, values) == 22
    assert procedure.mag_code(0.588, values) == 43
    assert procedure.mag_code(0.6, values) == 32


def test_mag_clamps(values):
    assert procedure.mag_code(0.7, values) == 0
    assert procedure.mag_code(0.5, values) == 63
    with pytest.raises(procedure.TrimError):
        procedure.mag_code(0.0, values)


def test_vbe_correction_to_27c(values):
    assert procedure.vbe_at_27(0.644, 30.0, values) == pytest.approx(0.650, abs=1e-12)
    assert procedure.vbe_at_27(0.656, 24.0, values) == pytest.approx(0.650, abs=1e-12)


# values file

@pytest.mark.parametrize("name, message", [
    ("trim_values_missing.toml", "r_step is missing"),
    ("trim_values_garbled.toml", "a2 is not a number"),
    ("trim_values_absent.toml", "trim_values_absent.toml"),
])
def test_values_file_rejects(name, message):
    with pytest.raises(procedure.TrimError, match=message):
        procedure.load_values(CASES / name)


# bench

def test_code_bits():
    levels = bench.code_levels("SLOPE", 32, 1.8)
    assert levels["SLOPE[5]"] == 1.8
    assert sum(levels.values()) == 1.8
    levels = bench.code_levels("MAG", 1, 1.8)
    assert levels["MAG[0]"] == 1.8
    assert sum(levels.values()) == 1.8
    assert list(bench.code_levels("MAG", 63, 1.8).values()) == [1.8] * 6


def test_port_order():
    assert bench.PORTS[:4] == ["VDD", "VSS", "EN", "SLOPE[5]"]
    assert bench.PORTS[8:10] == ["SLOPE[0]", "MAG[5]"]
    assert bench.PORTS[-2:] == ["VREF", "VBE"]
    assert len(bench.PORTS) == 17


def test_bench_fails_without_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_codes_go_together():
    with pytest.raises(SystemExit):
        bench.main(["--slope", "0"])
    with pytest.raises(SystemExit):
        bench.main(["--slope", "64", "--mag", "0"])


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice", "bandgap.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(bench, "TOP", tmp_path / "bandgap.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    return tmp_path


def fake_ngspice(folder, text, status=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {status}\n")
    script.chmod(0o755)


@pytest.mark.parametrize("text, status, message", [
    ("Error: unknown subckt bandgap", 0, "reported"),
    ("run simulation(s) aborted", 0, "reported"),
    ("no error printed", 1, "exited with 1"),
    ("no readings written", 0, "start_end.raw: no such file"),
])
def test_bench_fails_on_simulator(fake_signoff, capsys, text, status, message):
    fake_ngspice(fake_signoff, text, status)
    assert bench.main(["--slope", "0", "--mag", "63"]) == 1
    assert message in capsys.readouterr().err


# first state: the guess, else a power-up transient

FAKE_STATE = """#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
vref = {tran} if "tran " in deck else {op}
for path in re.findall(r"^write (\\S+)", deck, re.M):
    open(path, "w").write("Title: x\\nNo. Variables: 2\\nNo. Points: 1\\nVariables:\\n"
                          "\\t0\\ttemp-sweep\\ttemp-sweep\\n\\t1\\tv(vref)\\tvoltage\\n"
                          f"Values:\\n 0\\t27\\n\\t{{vref}}\\n")
"""


def fake_state(folder, op, tran):
    script = folder / "ngspice"
    script.write_text(FAKE_STATE.format(op=op, tran=tran))
    script.chmod(0o755)


def test_bench_starts_from_the_guess_when_it_holds(fake_signoff, capsys):
    fake_state(fake_signoff, 0.6, 0.0)
    assert bench.main(["--slope", "0", "--mag", "63"]) == 1
    assert not (fake_signoff / "powerup.sp").exists()
    assert ".nodeset v(vref)=0.6\n" in (fake_signoff / "forced.sp").read_text()


def test_bench_powers_up_when_the_guess_lands_off(fake_signoff, capsys):
    fake_state(fake_signoff, 0.002, 0.55)
    assert bench.main(["--slope", "0", "--mag", "63"]) == 1
    assert "tran " in (fake_signoff / "powerup.sp").read_text()
    assert ".nodeset v(vref)=0.55\n" in (fake_signoff / "forced.sp").read_text()


def test_bench_fails_when_the_core_stays_off(fake_signoff, capsys):
    fake_state(fake_signoff, 0.002, 0.001)
    assert bench.main(["--slope", "0", "--mag", "63"]) == 1
    assert "after the transient, so the core is off" in capsys.readouterr().err
    assert not (fake_signoff / "forced.sp").exists()


# tap tables of non-uniform regions

def test_mag_code_from_tap_table(values):
    taps = [100.0 + code if code <= 32 else 132.0 + 2.0 * (code - 32) for code in range(64)]
    values = dict(values, mag_taps=taps)
    assert procedure.mag_code(0.6 * 132.0 / 142.0, values) == 37
    assert procedure.mag_code(0.6 * 132.0 / 122.0, values) == 22
    assert procedure.mag_code(0.6, values) == 32


def test_slope_code_from_tap_table(values):
    taps = [36.0 + 0.03 * code for code in range(64)]
    values = dict(values, slope_taps=taps)
    vref, vbe = reading(values, i2_error=0.03 * 3 / (36.0 + 0.03 * 35))
    assert procedure.slope_code(vref, vbe, values) == 35
    vref, vbe = reading(values, i2_error=-0.03 * 4 / (36.0 + 0.03 * 28))
    assert procedure.slope_code(vref, vbe, values) == 28


@pytest.mark.parametrize("taps", ["[1.0, 2.0]", "[" + ", ".join(["1.0"] * 64) + "]",
                                  "[" + ", ".join(str(64 - code) for code in range(64)) + "]"])
def test_bad_tap_table_fails(tmp_path, taps):
    text = (CASES / "trim_values.toml").read_text() + f"\nmag_taps = {taps}\n"
    path = tmp_path / "values.toml"
    path.write_text(text)
    with pytest.raises(procedure.TrimError):
        procedure.load_values(path)


# a false solution under KLU: the deck runs again on the sparse solver

FAKE_SOLVER = """#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
vref = 0.0 if " klu" in deck else 0.6
for path in re.findall(r"^wrdata (\\S+)", deck, re.M):
    open(path, "w").write(f" 27 {vref} 27 0.67\\n")
"""


def test_false_solution_runs_again_on_sparse(fake_signoff):
    script = fake_signoff / "ngspice"
    script.write_text(FAKE_SOLVER)
    script.chmod(0o755)
    chain = bench.Bench()
    chain.simulate("point", "test", chain.point("point"), {"vref": 0.6})
    assert chain.reading("point") == (0.6, 0.67)
    assert " klu" not in (fake_signoff / "point.sp").read_text()


def test_readings_only_of_vref_and_vbe():
    lines = ["dc temp 27 27 1", "wrdata a.txt v(vref) v(vbe)", "wrdata b.txt v(xdut.gp)"]
    assert bench.readings(lines) == [Path("a.txt")]


def test_good_solution_stays_on_klu(fake_signoff):
    script = fake_signoff / "ngspice"
    script.write_text(FAKE_SOLVER.replace("0.0 if", "0.6 if"))
    script.chmod(0o755)
    chain = bench.Bench()
    chain.simulate("point", "test", chain.point("point"), {"vref": 0.6})
    assert " klu" in (fake_signoff / "point.sp").read_text()


def test_outside_names_the_window_left():
    assert bench.outside([0.6, 0.601], [0.67, 0.68]) is None
    assert bench.outside([0.6, 0.0], [0.67, 0.68]) == "VREF leaves 0.3 to 0.9 V"
    assert bench.outside([0.6, 1.085], [0.67, 0.68]) == "VREF leaves 0.3 to 0.9 V"
    assert bench.outside([0.6, 0.601], [0.2, 0.68]) == "VBE leaves 0.3 to 1.0 V"
