#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sweep as chain
from benches.measure import (MeasureError, bow_drift_ppm, box_drift_ppm, log_slope_ppm, read_table,
                             vbe_exponent)
from benches.trim import SWEEP_POINTS, BenchError, alter_lines, code_lines, ngspice, signoff_environment
from model import trim as procedure

UNIT = "sky130_fd_pr__res_high_po w=1.41 l=42"
R0_UNITS = 5.75
R1_UNITS = 30
NOT_MOS = ["sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is", "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf",
           "sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head"]
PROBES = "v(vref) v(ve1) v(ve2) v(vn) v(xcore.ve0) v(r1) v(runit)"
# net names of the bench and the leaf cells: xcore.ve0
DEPTH = 1

# the core, both tap regions, the string and the bias with ideal amplifiers: no amplifier
# offset enters, so the runs show the core's own error. The amplifiers are smooth (tanh),
# because clipped ones stall the dc sweep.
CIRCUIT = """
vvdd vdd 0 {vdd}
ven vdd en_drive 0
ren en_drive en 10k
xbias vdd 0 en vbn vbp vcn vcp enb vcp_core vcn_core gp g1 g2 ve1 bandgap_bias
xcore vdd 0 gp g1 g2 vcp_core vcn_core ve1 vn r1 ve2 r2_drive r2_base iout bandgap_core
xtrim vdd 0 slope5 slope4 slope3 slope2 slope1 slope0 mag5 mag4 mag3 mag2 mag1 mag0
+ r2_drive r2_base sense iout string_top vref bandgap_trim
xstring string_top 0 bandgap_string
bgp gp 0 v = {mid} + {swing} * tanh(1e4 * (v(vn) - v(ve1)))
bg1 g1 0 v = {mid} + {swing} * tanh(1e4 * (v(r1) - v(ve1)))
bg2 g2 0 v = {mid} + {swing} * tanh(1e4 * (v(sense) - v(ve2)))

* one unit string at 1 uA gives the unit resistance against temperature
irunit 0 runit 1u
xrunit runit 0 0 {unit}
"""
# the first guess, before any solution is known
GUESS = (".nodeset v(ve1)=0.67 v(vn)=0.67 v(ve2)=0.69 v(r1)=0.67 v(sense)=0.69 v(iout)=0.64"
         " v(gp)=0.59 v(g1)=0.63 v(g2)=0.67 v(xcore.nd)=0.76")

# mismatch switched off: the MOS-only runs keep the transistors' draws alone
VARIANTS = {
    "nominal": ".param MC_MM_SWITCH=0",
    "all": "",
    "mos": ".param " + " ".join(f"{switch}=0" for switch in NOT_MOS),
}


class Core:
    def __init__(self):
        self.header, self.netlist, self.folder, self.vdd, _ = signoff_environment()
        self.state = {}

    def simulate(self, name, title, commands, state, variant):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"core alone, ideal amplifiers, {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            chain.OPTIONS,
            VARIANTS[variant],
            CIRCUIT.format(vdd=self.vdd, unit=UNIT, mid=self.vdd / 2, swing=self.vdd / 2 - 0.05),
            *code_lines(procedure.NOMINAL_CODE, procedure.NOMINAL_CODE, self.vdd),
            *(chain.nodesets(state) or [GUESS]),
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set filetype=ascii",
            *commands,
            ".endc",
            ".end",
        ]) + "\n")
        ngspice(deck)

    def run(self, name, variant, commands):
        self.simulate(name, name, commands + [f"write {name}_end.raw"], chain.analog(self.state, self.vdd),
                      variant)
        self.state = chain.read_state(self.folder / f"{name}_end.raw", DEPTH)

    # under ngbehavior=hsa each point of a dc sweep starts cold, so a sweep runs
    # as a chain of short decks, each started from the solutions before it (benches/sweep.py)
    def sweep(self, name, variant, codes):
        def simulate(part, title, lines, state):
            self.simulate(part, title, lines, state, variant)

        chain.run_many([(self.folder / name, codes)], name, self.state, simulate, PROBES, DEPTH, self.vdd)
        return self.read(name, SWEEP_POINTS)

    def point(self, name):
        return ["dc temp 27 27 1", f"wrdata {self.folder / name}.txt {PROBES}"]

    def read(self, name, points):
        columns = read_table(self.folder / f"{name}.txt", 8)
        if len(columns[0]) != points:
            raise BenchError(f"{name}.txt: {len(columns[0])} points, expected {points}")
        if columns[2].min() < 0.3 or columns[1].min() < 0.3:
            raise BenchError(f"{name}: Vbe1 or VREF below 0.3 V, so the core is off")
        return columns

    def reading(self, name):
        columns = self.read(name, 1)
        return [float(column[0]) for column in columns]


def design_values(core):
    """the procedure's design values, fitted by model/fit_trim.py's rule to this core at
    mid-scale codes with mismatch off, so that no amplifier offset of the macro enters"""
    from model import fit_trim

    nominal = procedure.NOMINAL_CODE
    core.run("nominal", "nominal", alter_lines(nominal + 1, nominal, core.vdd) + core.point("nominal_step_27c"))
    temps, vref, ve1, ve2, *_ = core.sweep("nominal", "nominal", alter_lines(nominal, nominal, core.vdd))
    step = core.reading("nominal_step_27c")[1]
    middle = list(temps).index(27.0)
    dvbe_dt = (ve1[middle + 1] - ve1[middle - 1]) / (temps[middle + 1] - temps[middle - 1])
    offset = fit_trim.slope_offset(temps, vref, ve2, step - vref[middle])
    values = fit_trim.design_values(vref[middle], ve1[middle], ve2[middle], step, dvbe_dt,
                                    *fit_trim.tap_tables(), offset)
    return values, bow_drift_ppm(temps, vref), offset


def trimmed(core, variant, values):
    """one insertion at 27 C: read VREF and VBE, choose SLOPE, read again, choose MAG, then sweep"""
    nominal = procedure.NOMINAL_CODE
    core.run(f"{variant}_run1", variant, core.point(f"{variant}_run1_27c"))
    _, vref, vbe, *_ = core.reading(f"{variant}_run1_27c")
    slope = procedure.slope_code(vref, procedure.vbe_at_27(vbe, 27.0, values), values)

    core.run(f"{variant}_run2", variant, alter_lines(slope, nominal, core.vdd) + core.point(f"{variant}_run2_27c"))
    mag = procedure.mag_code(core.reading(f"{variant}_run2_27c")[1], values)

    columns = core.sweep(f"{variant}_run3", variant, alter_lines(slope, mag, core.vdd))
    return columns, slope, mag, vref


def main():
    core = Core()
    values, bow_nominal, offset = design_values(core)
    figures = {"bow_nominal_ppm": bow_nominal, "slope_offset_nominal": offset}

    columns, figures["slope_code"], figures["mag_code"], figures["vref_untrimmed"] = trimmed(core, "all", values)
    temps, vref, ve1, ve2, vn, ve0, r1, runit = columns
    figures["drift_ppm"] = box_drift_ppm(temps, vref)
    figures["bow_ppm"] = bow_drift_ppm(temps, vref)
    figures["vref_27c"] = float(vref[list(temps).index(27.0)])
    unit = runit / 1e-6
    ip = 2 * (vn - ve0) / (R0_UNITS * unit)
    i1 = r1 / (R1_UNITS * unit)
    figures["dln_q2_ppm"] = log_slope_ppm(temps, ip + i1)
    figures["dln_ip_ppm"] = log_slope_ppm(temps, ip)
    figures["dln_i1_ppm"] = log_slope_ppm(temps, i1)
    figures["x1"] = vbe_exponent(temps, ve1)
    figures["x2"] = vbe_exponent(temps, ve2)

    columns, figures["slope_code_mos"], _, _ = trimmed(core, "mos", values)
    figures["drift_mos_ppm"] = box_drift_ppm(columns[0], columns[1])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, BenchError, MeasureError, procedure.TrimError) as error:
        sys.exit(f"core bench failed: {error}")
