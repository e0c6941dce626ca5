#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sweep as chain
from benches.measure import MeasureError, box_drift_ppm, read_table
from model import trim as procedure

TOP = ROOT / "spice" / "bandgap.spice"

# port order of the bandgap subcircuit
BITS = range(5, -1, -1)
PORTS = (["VDD", "VSS", "EN"] + [f"SLOPE[{bit}]" for bit in BITS]
         + [f"MAG[{bit}]" for bit in BITS] + ["VREF", "VBE"])
SWEEP_POINTS = len(chain.temperatures())
# net names of the bench, the top level and the leaf cells: xdut.xcore.ve0
DEPTH = 2
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small",
                    re.IGNORECASE | re.MULTILINE)

# A dc solution can land on the zero-current state of the core, so readings
# outside these windows fail the run instead of being trimmed.
VREF_RANGE = (0.3, 0.9)
VBE_RANGE = (0.3, 1.0)
# step, stop and first saved time of the power-up transient, in seconds
POWERUP = (0.5e-6, 300e-6, 298e-6)


# the first deck's start, from a solved macro at 27 C: the core's nets near Vbe, the
# pfet gates and cascode biases a fixed drop below the supply
def guess(vdd):
    core = {"vref": 0.61, "vbe": 0.668, "xdut.vn": 0.668, "xdut.r1": 0.668, "xdut.ve2": 0.681,
            "xdut.sense": 0.681, "xdut.r2_drive": 0.698, "xdut.r2_base": 0.655, "xdut.iout": 0.647,
            "xdut.vbn": 0.62, "xdut.vcn": 0.72, "xdut.vcn_core": 0.955}
    below = {"xdut.gp": 1.21, "xdut.g1": 1.17, "xdut.g2": 1.135, "xdut.vbp": 1.14, "xdut.vcp": 1.26,
             "xdut.vcp_core": 1.31}
    return core | {net: vdd - drop for net, drop in below.items()}


class BenchError(RuntimeError):
    pass


def net(port):
    if port == "VSS":
        return "0"
    return re.sub(r"[\[\]]", "", port).lower()


def code_levels(name, code, vdd):
    return {f"{name}[{bit}]": vdd if (code >> bit) & 1 else 0.0 for bit in BITS}


# the tester drives each pin through its own 10 kohm
def code_lines(slope, mag, vdd):
    levels = code_levels("SLOPE", slope, vdd) | code_levels("MAG", mag, vdd)
    lines = []
    for port, level in levels.items():
        pin = net(port)
        lines += [f"v{pin} {pin}_drive 0 {level}", f"r{pin} {pin}_drive {pin} 10k"]
    return lines


def alter_lines(slope, mag, vdd):
    levels = code_levels("SLOPE", slope, vdd) | code_levels("MAG", mag, vdd)
    return [f"alter v{net(port)} dc={level}" for port, level in levels.items()]


def ngspice(deck):
    """Runs a written deck in its folder and returns its log, which must report no error."""
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=deck.parent)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    failure = FAILED.search(text)
    if failure:
        raise BenchError(f"{deck.name}: ngspice reported {failure.group(0).strip()!r}, see {log}")
    return text


def signoff_environment():
    """header, netlist, run folder, supply and label that signoff gives a command bench"""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(key)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return header, netlist, folder, vdd, f"{corner} sample {seed}" if seed else corner


class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder, self.vdd, self.label = signoff_environment()
        self.state = {}

    def write_deck(self, name, title, commands, state, options=chain.OPTIONS):
        lines = [
            f"trim bench {title}, {self.label}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {TOP}",
            options,
            *chain.nodesets(state),
            f"vvdd vdd 0 {self.vdd}",
            f"ven en_drive 0 {self.vdd}",
            "ren en_drive en 10k",
            *code_lines(procedure.NOMINAL_CODE, procedure.NOMINAL_CODE, self.vdd),
            "* test-pin load of the trim equipment",
            "rvbe vbe 0 1g",
            "xdut " + " ".join(net(port) for port in PORTS) + " bandgap",
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            *commands,
            ".endc",
            ".end",
        ]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        return deck

    def point(self, name, temp=27.0):
        path = self.folder / f"{name}.txt"
        return [f"dc temp {temp} {temp} 1", f"wrdata {path} v(vref) v(vbe)"]

    # Every operating point under hsa starts cold from the nodesets, and from the guess alone
    # it can land on a state with the loops railed (VREF near 0 at ss_cold). The first state
    # then comes from a power-up transient at mid-scale codes, as the macro starts on a chip.
    # The guess costs gmin stepping, so it is solved once, in a deck of its own, and at 27 C
    # whatever the corner's temperature: from a solution at 125 C each reading at 27 C took
    # gmin stepping again.
    def start(self):
        self.simulate("start", "start from the guess", ["dc temp 27 27 1", "write start_end.raw"],
                      guess(self.vdd))
        state = chain.read_state(self.folder / "start_end.raw", DEPTH)
        if not VREF_RANGE[0] <= state.get("vref", 0.0) <= VREF_RANGE[1]:
            self.simulate("powerup", "power-up transient", [f"tran {POWERUP[0]} {POWERUP[1]} {POWERUP[2]} uic",
                                                           "write powerup_end.raw"], {})
            state = chain.read_state(self.folder / "powerup_end.raw", DEPTH)
            if not VREF_RANGE[0] <= state.get("vref", 0.0) <= VREF_RANGE[1]:
                raise BenchError(f"powerup: VREF {state.get('vref')} V after the transient, so the core is off")
        self.state = state

    def run(self, name, title, commands):
        if not self.state:
            self.start()
        self.simulate(name, title, commands + [f"write {name}_end.raw"], chain.analog(self.state, self.vdd))
        self.state = chain.read_state(self.folder / f"{name}_end.raw", DEPTH)

    # under ngbehavior=hsa each point of a dc sweep starts from nothing, not
    # from the point before, so the sweeps run as a chain of short decks (benches/sweep.py)
    def sweeps(self, title, sweeps):
        chain.run_many([(self.folder / name, codes) for name, codes in sweeps], title, self.state,
                       self.simulate, "v(vref) v(vbe)", DEPTH, self.vdd)

    def simulate(self, name, title, commands, state):
        self.run_deck(name, title, commands, state, chain.OPTIONS)
        if any(self.off(table) for table in readings(commands)):
            self.run_deck(name, title, commands, state, chain.SPARSE_OPTIONS)

    # a reading outside the windows after KLU: the deck is run again on the sparse solver
    def off(self, path):
        if not path.is_file():
            return False
        _, vref, _, vbe = read_table(path, 4)
        return outside(vref, vbe) is not None

    def run_deck(self, name, title, commands, state, options):
        ngspice(self.write_deck(name, title, commands, state, options))

    def read(self, name, points):
        temps, vref, _, vbe = read_table(self.folder / f"{name}.txt", 4)
        if len(temps) != points:
            raise BenchError(f"{name}.txt: {len(temps)} points, expected {points}")
        window = outside(vref, vbe)
        if window:
            raise BenchError(f"{name}.txt: {window}, so the core is off")
        return temps, vref, vbe

    def reading(self, name):
        _, vref, vbe = self.read(name, 1)
        return float(vref[0]), float(vbe[0])

    def drift(self, sweep):
        """box drift of a sweep, and its VREF at 27 C"""
        temps, vref, _ = self.read(sweep, SWEEP_POINTS)
        return box_drift_ppm(temps, vref), float(vref[list(temps).index(chain.START)])


def outside(vref, vbe):
    """The first window that the readings leave, or None."""
    for label, values, (low, high) in (("VREF", vref, VREF_RANGE), ("VBE", vbe, VBE_RANGE)):
        if min(values) < low or max(values) > high:
            return f"{label} leaves {low} to {high} V"
    return None


def readings(commands):
    """The tables of VREF and VBE that a deck's commands write."""
    return [Path(line.split()[1]) for line in commands
            if line.startswith("wrdata ") and line.split()[2:] == ["v(vref)", "v(vbe)"]]


# die temperature at insertion, known to +-0.5 C, while the procedure is told 27 C
INSERTIONS = {"": 27.0, "_insert_low": 26.5, "_insert_high": 27.5}
TOLD_TEMP = 27.0


def trim(bench, values):
    nominal = procedure.NOMINAL_CODE

    # run 1, codes at mid-scale
    commands = []
    for suffix, temp in INSERTIONS.items():
        commands += bench.point(f"run1{suffix}_27c", temp)
    bench.run("run1", "run 1, insertion, mid-scale codes", commands)
    slopes = {}
    for suffix in INSERTIONS:
        vref, vbe = bench.reading(f"run1{suffix}_27c")
        vbe_27c = procedure.vbe_at_27(vbe, TOLD_TEMP, values)
        slopes[suffix] = procedure.slope_code(vref, vbe_27c, values)
    vref_untrimmed, vbe = bench.reading("run1_27c")
    vbe_27c = procedure.vbe_at_27(vbe, TOLD_TEMP, values)

    # run 2, repeat, then slope applied
    commands = []
    for suffix, temp in INSERTIONS.items():
        commands += (alter_lines(nominal, nominal, bench.vdd) + bench.point(f"run2{suffix}_repeat_27c", temp)
                     + alter_lines(slopes[suffix], nominal, bench.vdd)
                     + bench.point(f"run2{suffix}_slope_27c", temp))
    bench.run("run2", "run 2, repeat and slope code", commands)
    vref_repeat, _ = bench.reading("run2_repeat_27c")
    vref_slope, _ = bench.reading("run2_slope_27c")
    codes = {}
    for suffix in INSERTIONS:
        reading, _ = bench.reading(f"run2{suffix}_slope_27c")
        codes[suffix] = (slopes[suffix], procedure.mag_code(reading, values))

    # temperature sweeps, one for each distinct pair of codes
    sweeps, owners = [("untrimmed", alter_lines(nominal, nominal, bench.vdd))], {}
    for suffix, pair in codes.items():
        if pair not in owners.values():
            sweeps.append((f"trimmed{suffix}", alter_lines(*pair, bench.vdd)))
            owners[suffix] = pair
    bench.sweeps("sweeps untrimmed and trimmed", sweeps)
    drift_untrimmed, _ = bench.drift("untrimmed")
    drifts = {}
    for suffix, pair in codes.items():
        owner = next(name for name, swept in owners.items() if swept == pair)
        drifts[suffix] = bench.drift(f"trimmed{owner}")
        if owner != suffix:
            shutil.copyfile(bench.folder / f"trimmed{owner}.txt", bench.folder / f"trimmed{suffix}.txt")
    drift, vref_27c = drifts[""]
    slope, mag = codes[""]

    return {
        "drift_ppm": drift,
        "vref_27c": vref_27c,
        "vref_untrimmed": vref_untrimmed,
        "drift_untrimmed_ppm": drift_untrimmed,
        "slope_code": slope,
        "mag_code": mag,
        "repeat_uv": abs(vref_repeat - vref_untrimmed) * 1e6,
        "vbe_27c": vbe_27c,
        "vref_slope_27c": vref_slope,
        "drift_insert_low_ppm": drifts["_insert_low"][0],
        "drift_insert_high_ppm": drifts["_insert_high"][0],
        "vref_insert_low_27c": drifts["_insert_low"][1],
        "vref_insert_high_27c": drifts["_insert_high"][1],
        "slope_code_insert_low": codes["_insert_low"][0],
        "slope_code_insert_high": codes["_insert_high"][0],
    }


def forced(bench, slope, mag):
    codes = alter_lines(slope, mag, bench.vdd)
    bench.run("forced", f"codes {slope} and {mag}, headroom", codes + headroom_lines(bench))
    bench.sweeps(f"codes {slope} and {mag}, sweep", [("forced", codes)])
    drift, vref_27c = bench.drift("forced")
    return {"vref_27c": vref_27c, "drift_ppm": drift} | headroom(bench)


# the nets that set the headroom of the core's pfet legs, at 27 C and, at a cold corner, at -40 C
HEADROOM_NETS = ["r2_drive", "gp", "g1", "g2"]


def headroom_temperatures():
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return [27] + ([-40] if temperature < 27 else [])


def headroom_name(net, temperature):
    return f"{net}_{temperature}c" if temperature >= 0 else f"{net}_minus{-temperature}c"


def headroom_lines(bench):
    lines = []
    for temperature in headroom_temperatures():
        path = bench.folder / f"headroom_{headroom_name('nets', temperature)}.txt"
        lines += [f"dc temp {temperature} {temperature} 1",
                  f"wrdata {path} " + " ".join(f"v(xdut.{net})" for net in HEADROOM_NETS)]
    return lines


def headroom(bench):
    figures = {}
    for temperature in headroom_temperatures():
        path = bench.folder / f"headroom_{headroom_name('nets', temperature)}.txt"
        columns = read_table(path, 2 * len(HEADROOM_NETS))
        if len(columns[0]) != 1 or columns[0][0] != temperature:
            raise BenchError(f"{path.name}: expected one point at {temperature} C")
        for index, net in enumerate(HEADROOM_NETS):
            figures[headroom_name(net, temperature)] = float(columns[2 * index + 1][0])
    return figures


def code(text):
    value = int(text)
    if not 0 <= value <= procedure.HIGHEST_CODE:
        raise argparse.ArgumentTypeError(f"code {value} is outside 0 to {procedure.HIGHEST_CODE}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of one sample, then a temperature sweep")
    parser.add_argument("--slope", type=code, help="force the slope code")
    parser.add_argument("--mag", type=code, help="force the magnitude code")
    arguments = parser.parse_args(argv)
    if (arguments.slope is None) != (arguments.mag is None):
        parser.error("--slope and --mag go together")

    try:
        bench = Bench()
        if arguments.slope is None:
            figures = trim(bench, procedure.load_values())
        else:
            figures = forced(bench, arguments.slope, arguments.mag)
    except (BenchError, MeasureError, procedure.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.9g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
