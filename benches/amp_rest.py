#!/usr/bin/env python3
import argparse
import fnmatch
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sweep as chain
from benches.net_case import NetlistError, joined_lines
from benches.trim import BenchError, ngspice, signoff_environment

TOP = ROOT / "spice" / "bandgap.spice"
AMPLIFIER = "bandgap_amp"
# Large-signal aids of the amplifier that must be off at rest, by schematic name, each cut at
# the transistors that drive the signal path. Cutting the pfet pair's tail and steering as well
# leaves tail_p and steer floating, and the cut operating point then missed in 3 of 180 draws.
AIDS = [
    "M15", "M16",  # start-up pfet pair
    "MFP",  # folding-gate pull-down
]
# instance of the macro whose sizes each bench amplifier takes
INSTANCES = {"a1": "xa1", "a23": "xa2"}
# A3 shares A2's bench copy, so it may differ from A2 in the compensation capacitor only
SHARED = {"xa3": ("xa2", {"wcap"})}
# Newton's floor on the offset is about 0.3 nV here and 40 nV at the default tolerances
OPTIONS = ".options reltol=1e-6 vntol=1e-9"
# a renamed copy with nothing cut, started like the cut one, agrees to that floor
COPY_TOLERANCE = 5e-9
# net names of the bench and the cells: xa1.fold_gate
DEPTH = 1
# beyond this the servo has lost the amplifier, on a rail or in its zero-current state
SERVO_LIMIT = 20e-3
OP_FALLBACK = re.compile(r"transient op started", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def instance_parameters(text, instance, cell=AMPLIFIER):
    """parameters of the one instance of cell by that name in a netlist, in their order"""
    found = [line.split() for line in joined_lines(text) if line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances named {instance}, expected one")
    words = found[0]
    cells = [index for index, word in enumerate(words) if word.lower() == cell.lower()]
    if not cells:
        raise NetlistError(f"{instance} is not an instance of {cell}")
    parameters = {}
    for word in words[cells[-1] + 1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not re.fullmatch(NUMBER, value):
            raise NetlistError(f"{instance}: parameter {word!r} is not a name = number")
        parameters[name.lower()] = value
    if not parameters:
        raise NetlistError(f"{instance} gives {cell} no parameters")
    return parameters


def amplifier_sizes(text):
    sizes = {size: instance_parameters(text, instance) for size, instance in INSTANCES.items()}
    for instance, (reference, free) in SHARED.items():
        own, other = instance_parameters(text, instance), instance_parameters(text, reference)
        differ = sorted(name for name in (own.keys() | other.keys()) - free if own.get(name) != other.get(name))
        if differ:
            raise NetlistError(f"{instance} differs from {reference} in {' '.join(differ)}")
    return sizes


def subcircuit(text, name):
    """the joined lines of one subcircuit, .subckt to .ends"""
    lines, inside = [], False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if lines:
                raise NetlistError(f"subcircuit {name} is defined twice")
            inside = True
        if inside:
            lines.append(line)
            if keyword == ".ends":
                inside = False
    if not lines:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return lines


def transistors(lines):
    """(instance, model) of each kit transistor in a subcircuit's lines"""
    found = []
    for line in lines[1:-1]:
        words = list(itertools.takewhile(lambda word: "=" not in word, line.split()))
        if words[0][0].lower() == "x" and re.search(r"[np]fet", words[-1].lower()):
            if len(words) != 6:
                raise NetlistError(f"transistor with {len(words) - 2} nodes: {line}")
            found.append((words[0], words[-1]))
    return found


def schematic_name(instance):
    return instance[1:] if instance[:1].lower() == "x" else instance


def cut_copy(text, copy, aids, name=AMPLIFIER):
    """A copy of the subcircuit, renamed, with each aid's gate tied to the rail that holds it
    off: pfets to VDD, nfets to VSS. Nothing is removed, so the mismatch draws stay in order."""
    lines = subcircuit(text, name)
    header = lines[0].split()
    rails = {port.upper(): port for port in header[2:] if "=" not in port and port.upper() in ("VDD", "VSS")}
    if len(rails) != 2:
        raise NetlistError(f"subcircuit {name} has no VDD and VSS ports")
    devices = dict(transistors(lines))
    cut = {}
    for aid in aids:
        matched = [instance for instance in devices
                   if fnmatch.fnmatchcase(schematic_name(instance).upper(), aid.upper())]
        if not matched:
            raise NetlistError(f"aid {aid} matches no transistor of {name}")
        for instance in matched:
            model = devices[instance].lower()
            cut[instance] = rails["VDD"] if "pfet" in model else rails["VSS"]
    copied = [" ".join([header[0], copy] + header[2:])]
    for line in lines[1:]:
        instance, drain, gate, rest = (line.split(None, 3) + ["", "", ""])[:4]
        copied.append(f"{instance} {drain} {cut[instance]} {rest}" if instance in cut else line)
    return "\n".join(copied) + "\n", cut


def read_values(text, names):
    """each name printed once as name = number"""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{name}: printed {len(found)} times, expected once")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"{name}: {found[0]!r} is not a number")
        values[name] = float(found[0])
    return values


def rest_offsets(built, cut):
    """magnitude of the offset that the aids add, in mV, from offsets in volts"""
    if built.keys() != cut.keys():
        raise BenchError("the runs with and without the aids read different amplifiers")
    return {size: abs(built[size] - cut[size]) * 1e3 for size in built}


def same_draws(first, second):
    """names of the transistors whose threshold draws differ between two runs"""
    if first.keys() != second.keys():
        raise BenchError("the runs list different transistors")
    return sorted(name for name in first if first[name] != second[name])


def probe(size, instance, model):
    return f"@m.x{size}.{instance}.m{model}[delvto]".lower()


class Bench:
    def __init__(self, aids):
        self.header, self.netlist, self.folder, self.vdd, self.label = signoff_environment()
        cells = self.netlist.read_text()
        self.sizes = amplifier_sizes(TOP.read_text())
        self.devices = transistors(subcircuit(cells, AMPLIFIER))
        self.copies, self.cuts = {}, {}
        for variant, listed in (("cut", aids), ("copy", [])):
            text, self.cuts[variant] = cut_copy(cells, f"{AMPLIFIER}_{variant}", listed)
            self.copies[variant] = self.folder / f"{AMPLIFIER}_{variant}.spice"
            self.copies[variant].write_text(text)

    def circuit(self, cell):
        lines = [
            "* bias from the macro's own bias cell, enabled through its source resistance",
            f"vsupply vdd 0 {self.vdd}",
            "ren vdd en 20k",
            "xbias vdd 0 en vbn vbp vcn vcp enb vcp_core vcn_core gate gate gate ve1 bandgap_bias",
            f"vgate gate 0 {self.vdd - 1.2:.6g}",
            "rve1 ve1 0 1meg",
            "* input common mode follows Vbe1 of the core, output the core's gate nets",
            "vcm cm_shift 0 0",
            "bcm cm cm_shift v = 0.667 - 0.0015 * (temper - 27)",
            f"vtarget target 0 {self.vdd - 1.2:.6g}",
        ]
        for size, parameters in self.sizes.items():
            values = " ".join(f"{name}={value}" for name, value in parameters.items())
            lines += [
                f"x{size} vdd 0 inp_{size} inn_{size} out_{size} vbn vbp vcn vcp enb {cell} {values}",
                f"vinn_{size} inn_{size} cm 0",
                "* the servo holds out at the target at dc",
                f"rservo_{size} out_{size} lowpass_{size} 1e12",
                f"cservo_{size} lowpass_{size} 0 1e3",
                f"eservo_{size} inp_{size} cm target lowpass_{size} 1",
            ]
        return lines

    def run(self, variant, state=None):
        cell = f"{AMPLIFIER}_{variant}" if variant in self.copies else AMPLIFIER
        end = self.folder / f"rest_{variant}_end.raw"
        includes = [f".include {self.copies[variant]}"] if variant in self.copies else []
        prints = [f"let offset_{size} = v(inp_{size}) - v(inn_{size})" for size in self.sizes]
        prints += [f"print offset_{size}" for size in self.sizes]
        prints += [f"print {probe(size, instance, model)}" for size in self.sizes for instance, model in self.devices]
        deck = self.folder / f"rest_{variant}.sp"
        deck.write_text("\n".join([
            f"amplifier input offset at rest, {variant}, {self.label}",
            f".include {self.header}",
            f".include {self.netlist}",
            *includes,
            OPTIONS,
            *chain.nodesets(state or {}),
            *self.circuit(cell),
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            "op",
            f"write {end}",
            *prints,
            ".endc",
            ".end",
        ]) + "\n")
        text = ngspice(deck)
        if OP_FALLBACK.search(text):
            raise BenchError(f"{deck.name}: the operating point fell back to a transient, see {deck.with_suffix('.log')}")
        offsets = read_values(text, [f"offset_{size}" for size in self.sizes])
        offsets = {size: offsets[f"offset_{size}"] for size in self.sizes}
        for size, offset in offsets.items():
            if abs(offset) > SERVO_LIMIT:
                raise BenchError(f"{deck.name}: offset {offset} V of {size}, so the servo lost the amplifier")
        draws = read_values(text, [probe(size, instance, model) for size in self.sizes
                                   for instance, model in self.devices])
        return offsets, draws, chain.read_state(end, DEPTH)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--aid", action="append", default=[],
                        help="one more aid, by schematic name; * matches a stack")
    parser.add_argument("--check-copy", action="store_true",
                        help="also run a renamed copy with nothing cut, which must read the same offsets")
    options = parser.parse_args()

    # Without its start-up aid the amplifier also holds a state with no current, which a cold
    # operating point can find, so the copies start from the amplifier's own state at rest.
    bench = Bench(AIDS + options.aid)
    built, built_draws, state = bench.run("built")
    cut, cut_draws, _ = bench.run("cut", state)
    moved = same_draws(built_draws, cut_draws)
    if moved:
        raise BenchError(f"the mismatch draws differ between the runs at {' '.join(moved[:5])}")
    figures = {}
    if options.check_copy:
        copy, copy_draws, _ = bench.run("copy", state)
        if same_draws(built_draws, copy_draws):
            raise BenchError("the copy with nothing cut drew other mismatch")
        for size in bench.sizes:
            error = abs(copy[size] - built[size])
            if error > COPY_TOLERANCE:
                raise BenchError(f"the copy with nothing cut reads {error * 1e9:.3g} nV off for {size}")
            figures[f"copy_error_{size}_nv"] = error * 1e9

    for size, rest in rest_offsets(built, cut).items():
        figures[f"rest_offset_{size}_mv"] = rest
        figures[f"offset_{size}_mv"] = built[size] * 1e3
        figures[f"offset_{size}_cut_mv"] = cut[size] * 1e3
    print("aids cut: " + " ".join(f"{schematic_name(instance)} to {rail}" for instance, rail in bench.cuts["cut"].items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, BenchError) as error:
        sys.exit(f"amp_rest bench failed: {error}")
