#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sweep as chain
from benches.measure import MeasureError, bow_drift_ppm, log_slope_ppm, read_table, vbe_exponent
from benches.trim import FAILED, BenchError

UNIT = "sky130_fd_pr__res_high_po w=1.41 l=42"
R0_UNITS = 6
R1_UNITS = 30
PNP_SWITCH = "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"
RESISTOR_SWITCH = "sw_mm_sky130_fd_pr__res_high_po"
PROBES = "v(vref) v(ve1) v(ve2) v(vn) v(xcore.ve0) v(r1) v(runit)"
# net names of the bench and the leaf cells: xcore.ve0
DEPTH = 1

# the core, both tap regions and the string with ideal amplifiers and ideal bias:
# no amplifier offset enters, so the sweep shows the core's own error.
# the amplifiers are smooth (tanh), because clipped ones stall the dc sweep
CIRCUIT = """
vvdd vdd 0 {vdd}
xvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8
ivcp vcp 0 0.5u
xvcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
ivcn vdd vcn 0.5u
xcore vdd 0 gp g1 g2 vcp vcn ve1 vn r1 ve2 r2_drive r2_base iout bandgap_core
xtrim vdd 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 r2_drive r2_base sense iout string_top vref bandgap_trim
xstring string_top 0 bandgap_string
bgp gp 0 v = {mid} + {swing} * tanh(1e4 * (v(vn) - v(ve1)))
bg1 g1 0 v = {mid} + {swing} * tanh(1e4 * (v(r1) - v(ve1)))
bg2 g2 0 v = {mid} + {swing} * tanh(1e4 * (v(sense) - v(ve2)))

* one unit string at 1 uA gives the unit resistance against temperature
irunit 0 runit 1u
xrunit runit 0 0 {unit}
"""
# the first guess, before any solution is known
GUESS = ".nodeset v(ve1)=0.67 v(vn)=0.67 v(ve2)=0.69 v(r1)=0.67 v(sense)=0.69 v(gp)=0.6 v(g1)=0.6 v(g2)=0.6"

VARIANTS = {
    "all": "",
    "no_pnp": f".param {PNP_SWITCH}=0",
    "no_res": f".param {RESISTOR_SWITCH}=0",
}


def simulate(folder, name, title, header, netlist, vdd, extra, commands, state):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"core alone, ideal amplifiers, {title}",
        f".include {header}",
        f".include {netlist}",
        chain.OPTIONS,
        extra,
        CIRCUIT.format(vdd=vdd, unit=UNIT, mid=vdd / 2, swing=vdd / 2 - 0.05),
        *(chain.nodesets(state) or [GUESS]),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set filetype=ascii",
        *commands,
        ".endc",
        ".end",
    ]) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or FAILED.search(text):
        raise BenchError(f"{deck.name} failed, see {log}")


# the 27 C point, then the sweep as a chain of decks started from it
def run(folder, name, header, netlist, vdd, extra, state):
    table = folder / f"{name}.txt"
    point = folder / f"{name}_27c.txt"

    def deck(part, title, commands, start):
        simulate(folder, part, title, header, netlist, vdd, extra, commands, start)

    deck(name, name, ["dc temp 27 27 1", f"wrdata {point} {PROBES}", f"write {folder / name}_27c.raw"], state)
    start = chain.read_state(folder / f"{name}_27c.raw", DEPTH)
    chain.run(folder / name, name, start, deck, PROBES, DEPTH)

    # the 5 C sweep with the 27 C point merged in
    sweep, extra = read_table(table, 8), read_table(point, 8)
    order = np.argsort(np.concatenate([sweep[0], extra[0]]))
    columns = [np.concatenate([a, b])[order] for a, b in zip(sweep, extra)]
    if columns[2].min() < 0.3:
        raise BenchError(f"{name}: Vbe1 falls below 0.3 V, so the core is off")
    return columns, start


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    figures = {}
    state = {}
    for variant, extra in VARIANTS.items():
        (temps, vref, ve1, ve2, vn, ve0, r1, runit), state = run(folder, variant, header, netlist, vdd, extra, state)
        suffix = "" if variant == "all" else f"_{variant}"
        figures[f"bow{suffix}_ppm"] = bow_drift_ppm(temps, vref)
        if variant == "all":
            unit = runit / 1e-6
            ip = 2 * (vn - ve0) / (R0_UNITS * unit)
            i1 = r1 / (R1_UNITS * unit)
            figures["vref_27c"] = float(vref[list(temps).index(27.0)])
            figures["dln_q2_ppm"] = log_slope_ppm(temps, ip + i1)
            figures["dln_ip_ppm"] = log_slope_ppm(temps, ip)
            figures["dln_i1_ppm"] = log_slope_ppm(temps, i1)
            figures["x1"] = vbe_exponent(temps, ve1)
            figures["x2"] = vbe_exponent(temps, ve2)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, BenchError, MeasureError) as error:
        sys.exit(f"core bench failed: {error}")
