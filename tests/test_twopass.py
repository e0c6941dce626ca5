import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import twopass as loops
from benches.measure import MeasureError

DECK = """loop gain
.include ../spice/bandgap.spice
vdd vdd 0 {vdd}
.options klu
.control
op
ac dec 20 10 100meg
.endc
.end
"""


def test_two_passes_share_the_circuit(tmp_path):
    deck = tmp_path / "loops.sp"
    deck.write_text(DECK)
    first, second = loops.decks(deck, Path("h.spice"), Path("c.spice"), {"xbg.vn": 0.6, "xbg.xcore.q1[3]": 0.7})
    assert first[:4] == ["loop gain", ".include h.spice", ".include c.spice", f".include {loops.TOP}"]
    assert "vdd vdd 0 {vdd}" in first and ".include ../spice/bandgap.spice" not in first
    assert first[-4:] == ["op", "write operating_point.raw", ".endc", ".end"]
    assert "ac dec 20 10 100meg" not in first
    assert ".nodeset v(xbg.vn)=0.6" in second and ".nodeset v(xbg.xcore.q1[3])=0.7" not in second
    assert second.index(".nodeset v(xbg.vn)=0.6") < second.index(".control")
    assert second[-4:] == ["op", "ac dec 20 10 100meg", ".endc", ".end"]


def test_first_pass_has_no_nodesets(tmp_path):
    deck = tmp_path / "loops.sp"
    deck.write_text(DECK)
    first, second = loops.decks(deck, Path("h.spice"), Path("c.spice"))
    assert not any(line.startswith(".nodeset") for line in first + second)


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "loops.sp"
    deck.write_text("loop gain\nvdd vdd 0 1.8\n.end\n")
    with pytest.raises(MeasureError, match="no .control"):
        loops.decks(deck, Path("h.spice"), Path("c.spice"))


def test_failed_simulation_fails(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: unknown subckt bandgap'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(MeasureError, match="operating_point.sp: ngspice reported"):
        loops.simulate(tmp_path, "operating_point", ["t", ".end"])


def test_amplifier_bench_takes_no_top_level(tmp_path):
    deck = tmp_path / "amp.sp"
    deck.write_text(DECK.replace(".include ../spice/bandgap.spice\n", ""))
    first, _ = loops.decks(deck, Path("h.spice"), Path("c.spice"))
    assert first[:3] == ["loop gain", ".include h.spice", ".include c.spice"]
    assert f".include {loops.TOP}" not in first


FAKE = """#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
for path in re.findall(r"^write (\\S+)", deck, re.M):
    open(path, "w").write("Title: x\\nNo. Variables: 2\\nNo. Points: 1\\nVariables:\\n"
                          "\\t0\\tv(vref)\\tvoltage\\n\\t1\\tv(xbg.vn)\\tvoltage\\nValues:\\n 0\\t0.6\\n\\t0.67\\n")
if ".nodeset v(xbg.vn)=0.67" in deck:
    print("psrr_1k_db = 60.5")
"""


def test_main_prints_the_second_pass(tmp_path, monkeypatch, capsys):
    script = tmp_path / "ngspice"
    script.write_text(FAKE)
    script.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    loops.main(["twopass.py", "benches/psrr.sp"])
    assert "psrr_1k_db = 60.5" in capsys.readouterr().out


def test_main_fails_without_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        loops.main(["twopass.py", "benches/psrr.sp"])
