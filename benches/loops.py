import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sweep as chain
from benches.measure import (MeasureError, corner_frequency, gain_margin, phase_margin, read_table,
                             tian_loop_gain)
from benches.trim import FAILED, TOP

DECK = ROOT / "benches" / "loops.sp"
LOOPS = ("ptat", "ctat1", "ctat2")
# net names of the bench, the top level and the leaf cells: xbg.xcore.ve0
DEPTH = 2


def loop_gain(name):
    runs = []
    for kind in ("v", "i"):
        freq, vx_re, vx_im, _, _, i_re, i_im = read_table(f"loop_{name}_{kind}.txt", 7)
        runs.append((freq, vx_re + 1j * vx_im, i_re + 1j * i_im))
    (freq, v1, i1), (freq2, v2, i2) = runs
    if not np.allclose(freq, freq2):
        raise MeasureError(f"loop {name}: the two runs have different frequencies")
    return freq, tian_loop_gain(v1, i1, v2, i2)


# Every ac analysis solves its operating point again, and under hsa from the start, which
# took gmin stepping seven times a run. The first deck solves it once; the second starts
# each of its analyses from that solution through nodesets.
def decks(deck, header, netlist, state=None):
    """The bench's circuit with signoff's models and cells, and its control section, for two passes."""
    lines = deck.read_text().splitlines()
    try:
        control = lines.index(".control")
        end = lines.index(".endc")
    except ValueError:
        raise MeasureError(f"{deck}: no .control section") from None
    includes = [f".include {header}", f".include {netlist}", f".include {TOP}"]
    circuit = [lines[0]] + includes + [line for line in lines[1:control] if not line.startswith(".include")]
    first = circuit + [".control", "set num_threads=1", "set filetype=ascii", "op", "write operating_point.raw",
                       ".endc", ".end"]
    second = circuit + (chain.nodesets(state) if state else []) + lines[control:end + 1] + [".end"]
    return first, second


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    failure = FAILED.search(text)
    if result.returncode != 0 or failure:
        raise MeasureError(f"{deck.name} failed, see {log}")


def run(folder, header, netlist):
    first, _ = decks(DECK, header, netlist)
    simulate(folder, "operating_point", first)
    state = chain.read_state(folder / "operating_point.raw", DEPTH)
    _, second = decks(DECK, header, netlist, state)
    simulate(folder, "loops", second)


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
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = (Path(os.environ[key]).resolve() for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        os.chdir(folder)
        run(folder, header, netlist)
        main()
    except KeyError as error:
        sys.exit(f"loops: {error.args[0]} is not set")
    except MeasureError as error:
        sys.exit(f"loops: {error}")
