import re
from pathlib import Path

from benches.measure import MeasureError

FIRST, LAST, STEP = -40, 125, 10
START = 27
# The first group on each side starts from a solution at START and reaches 25 C from it. Each
# later group spans at most 40 C and starts from the straight line through the last two
# solved points, taken to its middle, so no point starts more than 20 C from its nodesets.
# Further off, gmin stepping takes over and can land on a false solution (trim_high bench at
# ss_cold, 65 C and up, when a solution 40 C away was the start).
REACH = 25
SPAN = 40
# Newton stops up to 0.5 mV short of the loops' solution at the default 1e-3. KLU gives the
# same solutions as the sparse solver to within 10 nV in half the time, but a deck that it leaves
# on a false solution is run again with the sparse solver.
SPARSE_OPTIONS = ".options reltol=1e-7 vntol=1e-7"
OPTIONS = SPARSE_OPTIONS + " klu"
# nets this close to a rail are logic, which a code change flips
RAIL = 1e-3


# Every point of a sweep is a cold solution under hsa, so the grid is 10 C. Over the 120 sweeps of a
# CI run, a 5 C grid read at most 0.12 ppm/C more drift than this one.
def temperatures():
    return sorted(set(range(FIRST, LAST, STEP)) | {LAST, START})


def segments():
    """The sweep points from START down and up, in groups that each start from the solutions before them."""
    directions = []
    for sign in (-1, 1):
        points = sorted((t for t in temperatures() if (t - START) * sign > 0 or (sign < 0 and t == START)),
                        key=lambda t: abs(t - START))
        groups = [[t for t in points if abs(t - START) <= REACH]]
        for point in points[len(groups[0]):]:
            if len(groups) == 1 or abs(point - groups[-1][0]) > SPAN:
                groups.append([])
            groups[-1].append(point)
        directions.append(groups)
    return directions


def middle(group):
    return (group[0] + group[-1]) / 2


def extrapolate(points, temperature):
    """The state on the straight line through the last two (temperature, state) points."""
    if len(points) < 2:
        raise MeasureError(f"{len(points)} solved points, two are needed to extrapolate")
    (first, early), (last, late) = points[-2], points[-1]
    if first == last:
        raise MeasureError(f"both solved points are at {last} C")
    scale = (temperature - last) / (last - first)
    return {net: value + (value - early[net]) * scale for net, value in late.items() if net in early}


def runs(group):
    """The group as runs of one step each, since a dc sweep has a single step."""
    parts = [[group[0]]]
    for point in group[1:]:
        if len(parts[-1]) > 1 and point - parts[-1][-1] != parts[-1][1] - parts[-1][0]:
            parts.append([point])
        else:
            parts[-1].append(point)
    return parts


def commands(group, stem, probes):
    """Lines of one group, and for each run of it the table of its points and the rawfile of its states."""
    lines, tables, states = [], [], []
    for part in runs(group):
        step = part[1] - part[0] if len(part) > 1 else STEP
        table = stem.with_name(f"{stem.name}_from{part[0]}.txt")
        state = stem.with_name(f"{stem.name}_from{part[0]}.raw")
        lines += [f"dc temp {part[0]} {part[-1]} {step}", f"wrdata {table} {probes}", f"write {state}"]
        tables.append(table)
        states.append(state)
    return lines, tables, states


def run_many(sweeps, title, start, simulate, probes, depth, supply=None):
    """Several sweeps, each a path and the alter lines that set its codes, through one chain of decks.

    Every deck runs its group for each sweep in turn, so the circuit is read once per
    group. Each deck starts from the states of the first sweep, without the nets at a
    rail of supply when one is given, because the other sweeps' codes differ.
    """
    sweeps = [(Path(path), list(prefix)) for path, prefix in sweeps]
    if not sweeps:
        raise MeasureError("no sweep to run")
    tables = {path: [] for path, _ in sweeps}

    def deck(groups, state):
        lead = sweeps[0][0]
        lines, solved = [], []
        for path, prefix in sweeps:
            lines += prefix
            for group in groups:
                group_lines, group_tables, group_states = commands(group, path, probes)
                lines += group_lines
                tables[path] += group_tables
                if path == lead:
                    solved.append(group_states)
        span = ", ".join(f"{group[0]} to {group[-1]} C" for group in groups)
        if supply is not None:
            state = analog(state, supply)
        simulate(f"{lead.name}_from{groups[0][0]}", f"{title}, {span}", lines, state)
        return [[point for raw in raws for point in read_states(raw, depth)] for raws in solved]

    # the first group of each direction starts from the start, so they share a deck
    directions = segments()
    ends = deck([groups[0] for groups in directions], start)
    for groups, points in zip(directions, ends):
        for group in groups[1:]:
            points = deck([group], extrapolate(points, middle(group)))[0]
    for path, _ in sweeps:
        merge(tables[path], path.with_suffix(".txt"))


def read_states(path, depth):
    """Each point of an ascii rawfile as its sweep temperature, or None, and its net voltages,
    leaving out nodes inside kit devices."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii rawfile") from None
    if not values or len(values) % count:
        raise MeasureError(f"{path}: {len(values)} values for {count} variables")
    nets = {}
    for index, name in enumerate(names):
        net = re.fullmatch(r"v\(([^()#]+)\)", name)
        if net and net.group(1).count(".") <= depth:
            nets[net.group(1)] = index
    if not nets:
        raise MeasureError(f"{path}: no net voltages")
    sweep = names.index("temp-sweep") if "temp-sweep" in names else None
    points = []
    for first in range(0, len(values), count):
        row = values[first:first + count]
        points.append((None if sweep is None else row[sweep], {net: row[index] for net, index in nets.items()}))
    return points


def read_state(path, depth):
    """Net voltages at the last point of an ascii rawfile."""
    return read_states(path, depth)[-1][1]


# Under hsa every nodeset costs time in every Newton iteration until the point converges
# (about 0.25 ms each on the macro), so the inner nodes of unit chains (name[3], name_3) and the
# nets of the tap regions and the string are left out. They are linear and follow from the rest.
LINEAR_CELLS = ("xtrim", "xstring")
CHAIN_NODE = re.compile(r".*(\[\d+\]|_\d+)")


def guides(net):
    parts = net.split(".")
    return not CHAIN_NODE.fullmatch(parts[-1]) and not any(part in LINEAR_CELLS for part in parts[:-1])


def nodesets(state):
    return [f".nodeset v({net})={value:.12g}" for net, value in state.items() if guides(net)]


def analog(state, supply):
    """The state without the nets at a rail, for a deck whose codes may differ from the state's."""
    return {net: value for net, value in state.items() if min(abs(value), abs(value - supply)) > RAIL}


def merge(tables, path):
    """Join the segment tables in temperature order and check that they hold the whole sweep once."""
    rows = []
    for table in tables:
        table = Path(table)
        if not table.is_file():
            raise MeasureError(f"{table}: no such file")
        for line in table.read_text().splitlines():
            if not line.split():
                continue
            try:
                rows.append((float(line.split()[0]), line))
            except ValueError:
                raise MeasureError(f"{table}: not a number in {line.strip()!r}") from None
    rows.sort(key=lambda row: row[0])
    found = [row[0] for row in rows]
    if found != [float(t) for t in temperatures()]:
        raise MeasureError(f"{path}: segments hold {found}, not {FIRST} to {LAST} C in {STEP} C steps")
    Path(path).write_text("\n".join(line for _, line in rows) + "\n")
