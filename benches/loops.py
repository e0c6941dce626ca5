import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import (MeasureError, corner_frequency, gain_margin, phase_margin, read_table,
                             tian_loop_gain)
from benches.twopass import environment, run

DECK = ROOT / "benches" / "loops.sp"
LOOPS = ("ptat", "ctat1", "ctat2")


def loop_gain(name):
    runs = []
    for kind in ("v", "i"):
        freq, vx_re, vx_im, _, _, i_re, i_im = read_table(f"loop_{name}_{kind}.txt", 7)
        runs.append((freq, vx_re + 1j * vx_im, i_re + 1j * i_im))
    (freq, v1, i1), (freq2, v2, i2) = runs
    if not np.allclose(freq, freq2):
        raise MeasureError(f"loop {name}: the two runs have different frequencies")
    return freq, tian_loop_gain(v1, i1, v2, i2)


def main():
    for name in LOOPS:
        freq, gain = loop_gain(name)
        crossover, margin = phase_margin(freq, gain)
        phase_crossing, gain_margin_db = gain_margin(freq, gain)
        print(f"dc_gain_{name}_db = {20 * np.log10(abs(gain[0])):.4g}")
        print(f"crossover_{name}_khz = {crossover / 1e3:.4g}")
        print(f"pm_{name}_deg = {margin:.4g}")
        print(f"gm_{name}_db = {gain_margin_db:.4g}")
        print(f"phase_crossing_{name}_khz = {phase_crossing / 1e3:.4g}")
        if name != "ptat":
            # gate to R-node transfer in the voltage run: the pfet's gm is flat, so its
            # corner is the R-node pole
            freq, gate_re, gate_im, node_re, node_im = read_table(f"node_{name}.txt", 5)
            pole = corner_frequency(freq, (node_re + 1j * node_im) / (gate_re + 1j * gate_im))
            print(f"rnode_{name}_khz = {pole / 1e3:.4g}")


if __name__ == "__main__":
    try:
        folder, header, netlist = environment()
        os.chdir(folder)
        run(DECK, folder, header, netlist, "loops")
        main()
    except MeasureError as error:
        sys.exit(f"loops: {error}")
