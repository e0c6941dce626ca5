import glob
from pathlib import Path

import pytest

from benches.net_case import NetlistError, case_clashes

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def test_clash_is_found():
    clashes = case_clashes((CASES / "net_case_clash.spice").read_text())
    assert clashes == [("enable_buffer", ["EN", "en"])]


def test_clean_netlist_passes():
    assert case_clashes((CASES / "net_case_clean.spice").read_text()) == []


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        case_clashes((CASES / "net_case_garbled.spice").read_text())


def test_continuation_first_fails():
    with pytest.raises(NetlistError):
        case_clashes("+ a b\n")


def test_macro_netlists_have_no_case_clash():
    paths = sorted(glob.glob(str(ROOT / "build" / "xschem" / "*.spice")))
    paths += [str(ROOT / "spice" / "bandgap.spice")]
    assert len(paths) == 6, "the five leaf netlists are not built"
    for path in paths:
        assert case_clashes(Path(path).read_text()) == [], path
