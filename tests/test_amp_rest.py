import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import amp_rest as bench
from benches.net_case import NetlistError
from benches.trim import BenchError

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "amp_rest_cells.spice").read_text()
TOP = (CASES / "amp_rest_top.spice").read_text()


# cut copy

def test_cut_copy_moves_the_aid_gates_only():
    copy, cut = bench.cut_copy(CELLS, "bandgap_amp_cut", ["M15", "M16", "MPT*", "M17", "M18", "M19", "MFP"])
    assert cut == {"XM15": "VDD", "XM16": "VDD", "XMPT0": "VDD", "XMPT1": "VDD", "XM17": "VDD",
                   "XM18": "VDD", "XM19": "VSS", "XMFP": "VDD"}
    original = bench.subcircuit(CELLS, "bandgap_amp")
    copied = copy.splitlines()
    assert len(copied) == len(original)
    assert copied[0] == original[0].replace("bandgap_amp", "bandgap_amp_cut")
    for before, after in zip(original[1:], copied[1:]):
        old, new = before.split(), after.split()
        if old[0] in cut:
            assert new[2] == cut[old[0]] != old[2]
            assert new[:2] + new[3:] == old[:2] + old[3:]
        else:
            assert after == before


def test_cut_copy_keeps_the_drive_of_matched_devices():
    copy, _ = bench.cut_copy(CELLS, "bandgap_amp_cut", ["M15"])
    lines = {line.split()[0]: line.split() for line in copy.splitlines()}
    assert lines["XM15"][2] == "VDD"
    assert lines["XM16"][2] == "inp"
    assert lines["XM150"][2] == "fold_b"


def test_cut_copy_with_nothing_cut_is_the_same_subcircuit():
    copy, cut = bench.cut_copy(CELLS, "bandgap_amp_copy", [])
    assert cut == {}
    assert copy.splitlines()[1:] == bench.subcircuit(CELLS, "bandgap_amp")[1:]


def test_cut_copy_takes_an_nfet_to_vss():
    _, cut = bench.cut_copy(CELLS, "bandgap_amp_cut", ["M21", "MFA*"])
    assert cut == {"XM21": "VSS", "XMFA0": "VDD"}


@pytest.mark.parametrize("aids, message", [
    (["M99"], "M99 matches no transistor"),
    (["R1"], "R1 matches no transistor"),
    (["C2"], "C2 matches no transistor"),
])
def test_cut_copy_rejects_an_unknown_aid(aids, message):
    with pytest.raises(NetlistError, match=message):
        bench.cut_copy(CELLS, "bandgap_amp_cut", aids)


@pytest.mark.parametrize("text, message", [
    (CELLS.replace(".subckt bandgap_amp ", ".subckt other_amp "), "no subcircuit"),
    (CELLS.rsplit(".ends", 1)[0], "no .ends"),
    (CELLS.replace("bandgap_amp VDD VSS", "bandgap_amp VPWR VGND"), "no VDD and VSS"),
    (CELLS + CELLS.split("* a bias", 1)[1].split(".ends", 1)[1], "defined twice"),
    (CELLS.replace("XM18 steer vbp VDD VDD", "XM18 steer vbp VDD"), "3 nodes"),
])
def test_cut_copy_rejects_a_garbled_netlist(text, message):
    with pytest.raises(NetlistError, match=message):
        bench.cut_copy(text, "bandgap_amp_cut", bench.AIDS)


def test_transistors_leave_out_passives():
    names = [name for name, _ in bench.transistors(bench.subcircuit(CELLS, "bandgap_amp"))]
    assert names[:3] == ["XM1", "XM2", "XMT0"]
    assert "XC1" not in names and "XR1" not in names and "C2" not in names
    assert len(names) == 16


# instance sizes

def test_sizes_of_a1_and_a2():
    sizes = bench.amplifier_sizes(TOP)
    assert sizes == {"a1": {"wpair": "1000", "lpair": "8", "wcap": "80", "scale": "4"},
                     "a23": {"wpair": "200", "lpair": "4", "wcap": "90", "scale": "1"}}


@pytest.mark.parametrize("old, new, message", [
    ("xa3 VDD VSS sense ve2 g2 vbn vbp bandgap_amp wpair=200", "xa3 VDD VSS sense ve2 g2 vbn vbp bandgap_amp wpair=300",
     "xa3 differs from xa2 in wpair"),
    ("wcap=85 scale=1", "wcap=85 scale=2", "xa3 differs from xa2 in scale"),
    ("xa2 VDD", "xa9 VDD", "0 instances named xa2"),
    ("wpair=1000", "wpair=1k0", "xa1: parameter 'wpair=1k0'"),
    ("gp vbn vbp bandgap_amp", "gp vbn vbp bandgap_bias", "xa1 is not an instance of bandgap_amp"),
    ("bandgap_amp wpair=1000 lpair=8 wcap=80 scale=4", "bandgap_amp", "xa1 gives bandgap_amp no parameters"),
])
def test_sizes_reject(old, new, message):
    assert old in TOP
    with pytest.raises(NetlistError, match=message):
        bench.amplifier_sizes(TOP.replace(old, new))


def test_sizes_of_the_macro_are_read():
    sizes = bench.amplifier_sizes((ROOT / "spice" / "bandgap.spice").read_text())
    assert set(sizes) == {"a1", "a23"}
    assert set(sizes["a1"]) == set(sizes["a23"]) == {"wpair", "lpair", "wcap", "scale"}


def test_aids_of_the_amplifier_are_found():
    text = (ROOT / "build" / "xschem" / "bandgap_amp.spice").read_text()
    _, cut = bench.cut_copy(text, "bandgap_amp_cut", bench.AIDS)
    assert {bench.schematic_name(name) for name in cut} == {"M15", "M16", "MFP"}
    assert cut["XMFP"] == "VDD"


# printed values

def test_read_values():
    text = (CASES / "amp_rest_print.txt").read_text()
    values = bench.read_values(text, ["offset_a1", "offset_a23", "@m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]"])
    assert values == {"offset_a1": -1.108387735e-04, "offset_a23": 2.291087142e-04,
                      "@m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]": -2.591220270e-05}


@pytest.mark.parametrize("name, wanted, message", [
    ("amp_rest_print_garbled.txt", "offset_a23", "is not a number"),
    ("amp_rest_print.txt", "offset_a2", "printed 0 times"),
    ("amp_rest_print.txt", "@m.xa23.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]", "printed 0 times"),
])
def test_read_values_rejects(name, wanted, message):
    with pytest.raises(BenchError, match=message):
        bench.read_values((CASES / name).read_text(), [wanted])


def test_read_values_rejects_a_repeat():
    text = (CASES / "amp_rest_print.txt").read_text()
    with pytest.raises(BenchError, match="printed 2 times"):
        bench.read_values(text + "offset_a1 = 1e-4\n", ["offset_a1"])


# rest offset and draws

def test_rest_offset_known_answer():
    rest = bench.rest_offsets({"a1": 2e-5, "a23": 3e-6}, {"a1": 1e-5, "a23": -1e-6})
    assert rest["a1"] == pytest.approx(0.01, rel=1e-12)
    assert rest["a23"] == pytest.approx(0.004, rel=1e-12)


def test_rest_offset_is_a_magnitude_in_both_orders():
    forward = bench.rest_offsets({"a1": 2e-5}, {"a1": 1e-5})
    backward = bench.rest_offsets({"a1": 1e-5}, {"a1": 2e-5})
    assert forward["a1"] == pytest.approx(backward["a1"], rel=1e-12)
    assert backward["a1"] > 0


def test_rest_offset_rejects_other_amplifiers():
    with pytest.raises(BenchError):
        bench.rest_offsets({"a1": 1e-5}, {"a23": 1e-5})


def test_same_draws():
    assert bench.same_draws({"a": 1e-3, "b": -2e-3}, {"a": 1e-3, "b": -2e-3}) == []
    assert bench.same_draws({"a": 1e-3, "b": -2e-3}, {"a": 1e-3, "b": -2.1e-3}) == ["b"]
    with pytest.raises(BenchError):
        bench.same_draws({"a": 1e-3}, {"a": 1e-3, "b": 0.0})


# the bench end to end on a stand-in simulator

RAW = """Title: rest
Date: none
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
	0	v(xa1.fold_gate)	voltage
	1	v(xa1.xm1.internal)	voltage
Values:
 0	3.458010014340000e-01
	1.000000000000000e-01

"""


def printed(offsets, draw):
    lines = [f"offset_{size} = {value:.10e}" for size, value in offsets.items()]
    for size in offsets:
        for instance, model in bench.transistors(bench.subcircuit(CELLS, "bandgap_amp")):
            lines.append(f"{bench.probe(size, instance, model)} = {draw(instance):.10e}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "top.spice").write_text(TOP)
    (tmp_path / "state.raw").write_text(RAW)
    monkeypatch.setattr(bench, "TOP", tmp_path / "top.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    monkeypatch.setattr(sys, "argv", ["amp_rest.py"])
    return tmp_path


def simulator(folder, logs):
    """an ngspice stand-in that prints the log named after the deck and writes the state"""
    for variant, text in logs.items():
        (folder / f"{variant}.log.case").write_text(text)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "cp state.raw \"$(sed -n 's/^write //p' \"$2\")\"\n"
                      "variant=$(basename \"$2\" .sp | sed 's/^rest_//')\n"
                      "cat \"$variant.log.case\"\n")
    script.chmod(0o755)


def draws(instance):
    return 1e-3 * len(instance)


def test_bench_known_answer(signoff, capsys):
    simulator(signoff, {"built": printed({"a1": 2.5e-5, "a23": -1e-5}, draws),
                        "cut": printed({"a1": 2.0e-5, "a23": -1.2e-5}, draws)})
    bench.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["rest_offset_a1_mv"]) == pytest.approx(0.005, rel=1e-6)
    assert float(figures["rest_offset_a23_mv"]) == pytest.approx(0.002, rel=1e-6)
    assert float(figures["offset_a23_mv"]) == pytest.approx(-0.01, rel=1e-6)
    assert float(figures["offset_a23_cut_mv"]) == pytest.approx(-0.012, rel=1e-6)
    cut = (signoff / "rest_cut.sp").read_text()
    assert "bandgap_amp_cut wpair=1000 lpair=8 wcap=80 scale=4" in cut
    assert "bandgap_amp_cut wpair=200 lpair=4 wcap=90 scale=1" in cut
    assert ".nodeset v(xa1.fold_gate)=0.345801001434" in cut
    assert ".nodeset" not in (signoff / "rest_built.sp").read_text()


def test_bench_fails_when_the_draws_move(signoff):
    simulator(signoff, {"built": printed({"a1": 2.5e-5, "a23": -1e-5}, draws),
                        "cut": printed({"a1": 2.0e-5, "a23": -1.2e-5}, lambda instance: 2 * draws(instance))})
    with pytest.raises(BenchError, match="mismatch draws differ"):
        bench.main()


def test_bench_copy_check(signoff, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["amp_rest.py", "--check-copy"])
    simulator(signoff, {"built": printed({"a1": 2.5e-5, "a23": -1e-5}, draws),
                        "cut": printed({"a1": 2.0e-5, "a23": -1.2e-5}, draws),
                        "copy": printed({"a1": 2.5e-5, "a23": -1e-5 + 2e-8}, draws)})
    with pytest.raises(BenchError, match="20 nV off for a23"):
        bench.main()


@pytest.mark.parametrize("log, message", [
    ("Error: unknown subckt bandgap_amp_cut\n", "rest_cut.sp: ngspice reported"),
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "fell back to a transient"),
    ("offset_a1 = 5.99e-01\noffset_a23 = 1e-5\n", "servo lost the amplifier"),
    ("offset_a1 = 1e-5\n", "offset_a23: printed 0 times"),
    ("", "printed 0 times"),
])
def test_bench_fails_on_a_bad_run(signoff, log, message):
    simulator(signoff, {"built": printed({"a1": 2.5e-5, "a23": -1e-5}, draws), "cut": log})
    with pytest.raises(BenchError, match=message):
        bench.main()


def test_bench_needs_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        bench.Bench(bench.AIDS)


def test_bench_exits_non_zero(signoff):
    simulator(signoff, {"built": "", "cut": ""})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "amp_rest.py")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "amp_rest bench failed" in result.stderr
