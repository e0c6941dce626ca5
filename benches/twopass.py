#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sweep as chain
from benches.measure import MeasureError
from benches.trim import TOP, BenchError, ngspice

# net names of the bench, the top level and the leaf cells: xbg.xcore.ve0
DEPTH = 2


# Under hsa every analysis solves its operating point again from the start, which took gmin
# stepping once per ac, noise or dc analysis of a bench. The first deck solves it once; the
# second starts each of its analyses from that solution through nodesets.
def decks(deck, header, netlist, state=None):
    """The bench's circuit with signoff's models and cells, and its control section, for two passes."""
    lines = deck.read_text().splitlines()
    try:
        control = lines.index(".control")
        end = lines.index(".endc")
    except ValueError:
        raise MeasureError(f"{deck}: no .control section") from None
    top = [f".include {TOP}"] if any(line.startswith(".include") for line in lines[1:control]) else []
    circuit = ([lines[0], f".include {header}", f".include {netlist}"] + top
               + [line for line in lines[1:control] if not line.startswith(".include")])
    first = circuit + [".control", "set num_threads=1", "set filetype=ascii", "op", "write operating_point.raw",
                       ".endc", ".end"]
    second = circuit + (chain.nodesets(state) if state else []) + lines[control:end + 1] + [".end"]
    return first, second


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        ngspice(deck)
    except BenchError as error:
        raise MeasureError(str(error)) from None


def run(deck, folder, header, netlist, name="bench"):
    """The deck in two passes; the log of the second, which holds its figures."""
    first, _ = decks(deck, header, netlist)
    simulate(folder, "operating_point", first)
    state = chain.read_state(folder / "operating_point.raw", DEPTH)
    _, second = decks(deck, header, netlist, state)
    simulate(folder, name, second)
    return (folder / f"{name}.log").read_text(errors="replace")


def environment():
    """run folder, header and netlist that signoff gives a command bench"""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = (Path(os.environ[key]).resolve() for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    return folder, header, netlist


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: twopass.py DECK")
    deck = ROOT / argv[1]
    folder, header, netlist = environment()
    os.chdir(folder)
    print(run(deck, folder, header, netlist, deck.stem))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"twopass: {error}")
