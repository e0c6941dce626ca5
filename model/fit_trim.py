#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "xschem"))

import numpy as np

import trim_string
from benches.core import R1_UNITS
from benches.measure import read_table
from benches.trim import alter_lines, code_lines
from model.trim import HIGHEST_CODE, NOMINAL_CODE

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ["bandgap_bias", "bandgap_amp", "bandgap_core", "bandgap_trim", "bandgap_string"]


def simulate(folder):
    netlists = [ROOT / "build/xschem" / f"{cell}.spice" for cell in CELLS]
    pins = " ".join([f"slope{bit}" for bit in range(5, -1, -1)] + [f"mag{bit}" for bit in range(5, -1, -1)])
    deck = folder / "fit.sp"
    table = folder / "fit.txt"
    deck.write_text("\n".join([
        "design values of the trim procedure, typical",
        f".lib {KIT} tt",
        *[f".include {path}" for path in netlists],
        f".include {ROOT / 'spice/bandgap.spice'}",
        "vdd vdd 0 1.8",
        # EN and the codes through the tester's 10 kohm, as in the trim bench: driven straight from
        # sources, the macro's dc temperature sweep lands millivolts off at random points
        "ven en_drive 0 1.8",
        "ren en_drive en 10k",
        *code_lines(NOMINAL_CODE, NOMINAL_CODE, 1.8),
        "rvbe vbe 0 1g",
        f"xbg vdd 0 en {pins} vref vbe bandgap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "dc temp 26 28 1",
        f"wrdata {folder / 'nominal.txt'} v(vref) v(vbe) v(xbg.ve2)",
        "dc temp -40 125 5",
        f"wrdata {folder / 'sweep.txt'} v(vref) v(vbe) v(xbg.ve2)",
        *alter_lines(NOMINAL_CODE + 1, NOMINAL_CODE, 1.8),
        "dc temp 27 27 1",
        f"wrdata {table} v(vref) v(vbe) v(xbg.ve2)",
        ".endc",
        ".end",
    ]) + "\n")
    # the kit's compatibility mode, as signoff runs it
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    log = folder / "fit.log"
    with log.open("w") as handle:
        subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, check=True,
                       cwd=folder, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    temps, vref, vbe, vbe2 = read_table(folder / "nominal.txt", 4)
    _, vref_step, _, _ = read_table(table, 4)
    sweep_temps, sweep_vref, _, sweep_vbe2 = read_table(folder / "sweep.txt", 4)
    sweep = (list(sweep_temps) + [27.0], list(sweep_vref) + [vref[1]], list(sweep_vbe2) + [vbe2[1]])
    return temps, vref, vbe, vbe2, float(vref_step[0]), sweep


def tap_tables():
    slope_taps = [float(tap) for tap in trim_string.tap_resistances(
        trim_string.R2_BASE_UNITS, trim_string.SLOPE_FOOT, trim_string.SLOPE_SEGMENTS)]
    mag_taps = [float(tap) for tap in trim_string.tap_resistances(
        trim_string.STRING_UNITS, trim_string.MAGNITUDE_FOOT, trim_string.MAGNITUDE_SEGMENTS)]
    return slope_taps, mag_taps


def slope_offset(temps, vref, vbe2, step, reach=8.0):
    """the slope code, as an offset from mid-scale, that leaves the nominal sweep the least box drift;
    a step of the code moves VREF by step at 27 C and in proportion to Vbe2 elsewhere"""
    temps, vref, vbe2 = (np.asarray(array, float) for array in (temps, vref, vbe2))
    reference = np.flatnonzero(np.abs(temps - 27.0) < 1e-6)
    if len(reference) == 0 or len(temps) < 3 or not len(temps) == len(vref) == len(vbe2):
        raise ValueError("the nominal sweep needs equal columns and a point at 27 C")
    shape = step * vbe2 / vbe2[reference[0]]
    offsets = np.arange(-reach, reach + 1e-9, 0.01)
    spans = [np.ptp(vref + offset * shape) for offset in offsets]
    best = int(np.argmin(spans))
    if best in (0, len(offsets) - 1):
        raise ValueError(f"the nominal sweep needs more than {reach} slope codes")
    return float(offsets[best])


def design_values(vref, vbe, vbe2, vref_step, dvbe_dt, slope_taps, mag_taps, offset=0.0):
    """the procedure's design values from the nominal readings at 27 C: VREF, VBE and Vbe2 at codes 32,
    and VREF with the slope code one step up. With an offset, the nominal reading points the
    procedure at that many slope codes from mid-scale, where the nominal sweep is flattest."""

    # one slope step (code 33) moves I2 by a known ratio of taps; VREF moves by -a2 Vbe2 times it
    i2_step = slope_taps[NOMINAL_CODE] / slope_taps[NOMINAL_CODE + 1] - 1
    a2 = -(vref_step - vref) / (vbe2 * i2_step)
    gain_vbe = a2 * (slope_taps[NOMINAL_CODE] / R1_UNITS - 1)
    return {
        "vref_nom": vref + offset * (vref_step - vref),
        "vbe_nom": vbe,
        "gain_vbe": gain_vbe,
        "a2": a2,
        "vbe2_nom": vbe2,
        "vg0": 1.125,
        "slope_step": i2_step,
        "r_bottom": mag_taps[0],
        "r_step": (mag_taps[HIGHEST_CODE] - mag_taps[0]) / HIGHEST_CODE,
        "target": 0.6,
        "dvbe_dt": dvbe_dt,
        "slope_taps": slope_taps,
        "mag_taps": mag_taps,
    }


def main():
    slope_taps, mag_taps = tap_tables()
    with tempfile.TemporaryDirectory() as folder:
        temps, vref, vbe, vbe2, vref_step, sweep = simulate(Path(folder))
    middle = list(temps).index(27.0)
    offset = slope_offset(*sweep, vref_step - vref[middle])
    values = design_values(vref[middle], vbe[middle], vbe2[middle], vref_step,
                           (vbe[-1] - vbe[0]) / (temps[-1] - temps[0]), slope_taps, mag_taps, offset)

    lines = ["# generated by model/fit_trim.py from the schematic at typical (tt, 1.8 V, 27 C, no mismatch)",
             "# and the tap tables of xschem/trim_string.py; one set serves every corner and sample",
             f"# vref_nom points the nominal die at {offset:+.2f} slope codes from mid-scale, where its sweep is flattest"]
    lines += [f"{key} = {float(value):.9g}" for key, value in values.items() if not key.endswith("_taps")]
    lines.append("slope_taps = [" + ", ".join(f"{tap:.9g}" for tap in slope_taps) + "]")
    lines.append("mag_taps = [" + ", ".join(f"{tap:.9g}" for tap in mag_taps) + "]")
    (ROOT / "model/trim_values.toml").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
