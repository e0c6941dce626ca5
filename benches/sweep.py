import re
from pathlib import Path

from benches.measure import MeasureError

FIRST, LAST, STEP = -40, 125, 5
START = 27
# a solution is a close enough start for points up to this far from it
REACH = 25
# Newton stops up to 0.5 mV short of the loops' solution at the default 1e-3
OPTIONS = ".options reltol=1e-7 vntol=1e-7"
# nets this close to a rail are logic, which a code change flips
RAIL = 1e-3


def temperatures():
    return list(range(FIRST, LAST + 1, STEP))


def segments():
    """The sweep points below and above START, in groups that each start from the last point of the one before."""
    directions = []
    for sign in (-1, 1):
        points = sorted((t for t in temperatures() if (t - START) * sign > 0), key=lambda t: abs(t - START))
        groups, seed = [[]], START
        for point in points:
            if abs(point - seed) > REACH:
                seed = groups[-1][-1]
                groups.append([])
            groups[-1].append(point)
        directions.append(groups)
    return directions


def commands(group, table, probes, state):
    step = STEP if group[-1] >= group[0] else -STEP
    return [f"dc temp {group[0]} {group[-1]} {step}", f"wrdata {table} {probes}", f"write {state}"]


def run(path, title, start, simulate, probes, depth, prefix=()):
    """The sweep into path.txt as a chain of decks, the first started from the 27 C state start.

    simulate(name, title, commands, state) runs one deck in the folder of path.
    """
    path = Path(path)
    tables = []

    def deck(groups, state):
        parts = [path.with_name(f"{path.name}_from{group[0]}") for group in groups]
        lines = list(prefix)
        for group, part in zip(groups, parts):
            lines += commands(group, part.with_suffix(".txt"), probes, part.with_suffix(".raw"))
            tables.append(part.with_suffix(".txt"))
        span = ", ".join(f"{group[0]} to {group[-1]} C" for group in groups)
        simulate(parts[0].name, f"{title}, {span}", lines, state)
        return [read_state(part.with_suffix(".raw"), depth) for part in parts]

    # the first group of each direction starts from START, so they share a deck
    directions = segments()
    ends = deck([groups[0] for groups in directions], start)
    for groups, state in zip(directions, ends):
        for group in groups[1:]:
            state = deck([group], state)[0]
    merge(tables, path.with_suffix(".txt"))


def read_state(path, depth):
    """Net voltages at the last point of an ascii rawfile, leaving out nodes inside kit devices."""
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
    state = {}
    for name, value in zip(names, values[-count:]):
        net = re.fullmatch(r"v\(([^()#]+)\)", name)
        if net and net.group(1).count(".") <= depth:
            state[net.group(1)] = value
    if not state:
        raise MeasureError(f"{path}: no net voltages")
    return state


def nodesets(state):
    return [f".nodeset v({net})={value:.12g}" for net, value in state.items()]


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
