import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loops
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
    with pytest.raises(MeasureError, match="operating_point.sp failed"):
        loops.simulate(tmp_path, "operating_point", ["t", ".end"])
