import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sweep
from benches.measure import MeasureError

# an ascii rawfile of ngspice, two points and six variables, written here by hand
RAW_STATE = """Title: two points
Date: none
Plotname: DC transfer characteristic
Flags: real
No. Variables: 6
No. Points: 2
Variables:
	0	temp-sweep	temp-sweep
	1	v(vref)	voltage
	2	v(xdut.xcore.ve0)	voltage
	3	v(m.xdut.xa1.xm1.msky130_fd_pr__nfet_01v8#body)	voltage
	4	v(xdut.xcore.xr0[5].rb)	voltage
	5	i(vvdd)	current
Values:
 0	3.000000000000000e+01
	6.000000000000000e-01
	7.000000000000000e-01
	1.000000000000000e-02
	6.500000000000000e-01
	-2.000000000000000e-05

 1	3.500000000000000e+01
	6.010000000000000e-01
	6.900000000000000e-01
	2.000000000000000e-02
	6.400000000000000e-01
	-2.100000000000000e-05

"""
RAW_STATES = {
    "raw_state.raw": RAW_STATE,
    "raw_state_short.raw": RAW_STATE.replace("\t-2.100000000000000e-05\n\n", ""),
    "raw_state_garbled.raw": "Title: not a rawfile\nv(vref) = 0.6\n",
}


@pytest.fixture
def cases(tmp_path):
    for name, text in RAW_STATES.items():
        (tmp_path / name).write_text(text)
    return tmp_path


# segments

def test_segments_cover_the_sweep_once():
    points = [t for groups in sweep.segments() for group in groups for t in group]
    assert sorted(points) == sweep.temperatures()
    assert len(points) == len(set(points)) == 19


def test_segments_start_at_27_and_stay_within_reach():
    down, up = sweep.segments()
    assert down[0] == [27, 20, 10]
    assert up[0] == [30, 40, 50]
    assert down[1] == [0, -10, -20, -30, -40]
    assert up[1:] == [[60, 70, 80, 90, 100], [110, 120, 125]]
    for groups in (down, up):
        assert max(abs(t - sweep.START) for t in groups[0]) <= sweep.REACH
        for group in groups[1:]:
            assert max(abs(t - sweep.middle(group)) for t in group) <= sweep.SPAN / 2


def test_extrapolate_known_line():
    points = [(20, {"a": 0.70, "b": 1.0, "c": 5.0}), (10, {"a": 0.72, "b": 1.0})]
    state = sweep.extrapolate(points, -20)
    assert state == {"a": pytest.approx(0.78), "b": pytest.approx(1.0)}
    state = sweep.extrapolate(points[::-1], 30)
    assert state["a"] == pytest.approx(0.68)


@pytest.mark.parametrize("points", [[(10, {"a": 0.7})], [(10, {"a": 0.7}), (10, {"a": 0.8})]])
def test_extrapolate_rejects(points):
    with pytest.raises(MeasureError):
        sweep.extrapolate(points, 0)


def test_grid_ends_on_both_limits():
    assert sweep.temperatures()[:2] == [-40, -30]
    assert sweep.temperatures()[-3:] == [110, 120, 125]
    assert sweep.START in sweep.temperatures()


def test_commands_step_follows_the_group():
    assert sweep.commands([20, 10, 0], Path("a"), "v(vref)")[0][0] == "dc temp 20 0 -10"
    assert sweep.commands([30, 40], Path("a"), "v(vref)")[0][0] == "dc temp 30 40 10"
    assert sweep.commands([-40], Path("a"), "v(vref)")[0][0] == "dc temp -40 -40 10"


def test_commands_split_a_group_where_its_step_changes():
    lines, tables, states = sweep.commands([110, 120, 125], Path("sweep"), "v(vref)")
    assert lines == ["dc temp 110 120 10", "wrdata sweep_from110.txt v(vref)", "write sweep_from110.raw",
                     "dc temp 125 125 10", "wrdata sweep_from125.txt v(vref)", "write sweep_from125.raw"]
    assert tables == [Path("sweep_from110.txt"), Path("sweep_from125.txt")]
    assert states == [Path("sweep_from110.raw"), Path("sweep_from125.raw")]
    assert sweep.commands([27, 20, 10], Path("a"), "v(vref)")[0][::3] == ["dc temp 27 20 -7", "dc temp 10 10 10"]


# read_state

def test_state_is_the_last_point(cases):
    assert sweep.read_state(cases / "raw_state.raw", 2) == {"vref": 0.601, "xdut.xcore.ve0": 0.69}


def test_states_of_every_point_with_their_temperature(cases):
    points = sweep.read_states(cases / "raw_state.raw", 2)
    assert points == [(30.0, {"vref": 0.6, "xdut.xcore.ve0": 0.7}), (35.0, {"vref": 0.601, "xdut.xcore.ve0": 0.69})]


def test_state_leaves_out_deeper_nets(cases):
    assert sweep.read_state(cases / "raw_state.raw", 0) == {"vref": 0.601}
    assert "xdut.xcore.xr0[5].rb" in sweep.read_state(cases / "raw_state.raw", 3)


@pytest.mark.parametrize("name", ["raw_state_short.raw", "raw_state_garbled.raw", "raw_state_absent.raw"])
def test_state_rejects(cases, name):
    with pytest.raises(MeasureError, match=name):
        sweep.read_state(cases / name, 2)


def test_nodesets():
    assert sweep.nodesets({"xdut.vn": 0.612345678901234}) == [".nodeset v(xdut.vn)=0.612345678901"]


def test_nodesets_leave_out_linear_nets():
    state = {"xdut.xcore.nd": 0.7, "xdut.xcore.rp1a[3]": 1.7, "xdut.xtrim.tap5": 0.6, "xstring.mid": 0.3,
             "xdut.xa1.zero_12": 1.1, "xtrim": 0.5, "vref": 0.6, "xdut.xa1.stack_fa1": 1.2}
    assert sweep.nodesets(state) == [".nodeset v(xdut.xcore.nd)=0.7", ".nodeset v(xtrim)=0.5", ".nodeset v(vref)=0.6",
                                     ".nodeset v(xdut.xa1.stack_fa1)=1.2"]


def test_analog_leaves_out_logic_at_the_rails():
    state = {"xdut.vn": 0.6123, "slope5": 1.8, "xdut.xtrim.slope_b5": 1e-9, "xdut.enb": 0.0005}
    assert sweep.analog(state, 1.8) == {"xdut.vn": 0.6123}
    assert sweep.analog(state, 3.3) == {"xdut.vn": 0.6123, "slope5": 1.8}


# merge

def write_tables(folder, groups):
    tables = []
    for index, group in enumerate(groups):
        table = folder / f"part{index}.txt"
        table.write_text("".join(f" {t:.8e}  {0.6 + t * 1e-6:.8e} \n" for t in group))
        tables.append(table)
    return tables


def test_merge_orders_by_temperature(tmp_path):
    down, up = sweep.segments()
    tables = write_tables(tmp_path, up[::-1] + down)
    sweep.merge(tables, tmp_path / "sweep.txt")
    rows = [line.split() for line in (tmp_path / "sweep.txt").read_text().splitlines()]
    assert [float(row[0]) for row in rows] == sweep.temperatures()
    assert float(rows[0][1]) == pytest.approx(0.6 - 40e-6, abs=1e-12)


@pytest.mark.parametrize("change", ["drop", "repeat"])
def test_merge_rejects_a_gap_or_a_repeat(tmp_path, change):
    groups = [group for groups in sweep.segments() for group in groups]
    groups[1] = groups[1][1:] if change == "drop" else groups[1] + groups[1][:1]
    with pytest.raises(MeasureError, match="sweep.txt"):
        sweep.merge(write_tables(tmp_path, groups), tmp_path / "sweep.txt")


def test_merge_rejects_a_missing_table(tmp_path):
    tables = write_tables(tmp_path, [group for groups in sweep.segments() for group in groups])
    tables[2].unlink()
    with pytest.raises(MeasureError, match="part2.txt"):
        sweep.merge(tables, tmp_path / "sweep.txt")


# chains of several sweeps

def fake_simulate(decks):
    """Writes what each dc command asks for: the temperature and a value per point, and the states,
    whose VREF is 0.6 V plus a millivolt per degree."""
    def simulate(name, title, lines, state):
        decks.append((name, list(lines), dict(state)))
        group = None
        for line in lines:
            words = line.split()
            if words[:2] == ["dc", "temp"]:
                first, last, step = (int(float(word)) for word in words[2:5])
                group = list(range(first, last + (1 if step > 0 else -1), step))
                if group[-1] != last:
                    group.append(last)
            elif words[0] == "wrdata":
                Path(words[1]).write_text("".join(f" {t}  0.6 \n" for t in group))
            elif words[0] == "write":
                header = RAW_STATE[:RAW_STATE.index("Values:")].replace("No. Points: 2", f"No. Points: {len(group)}")
                rows = "".join(f" {index}\t{t:.15e}\n\t{t / 1000 + 0.6:.15e}\n\t0.7\n\t0.01\n\t0.65\n\t-2e-05\n\n"
                               for index, t in enumerate(group))
                Path(words[1]).write_text(header + "Values:\n" + rows)
    return simulate


def test_run_many_reads_the_circuit_once_per_segment(tmp_path):
    decks = []
    sweeps = [(tmp_path / "trimmed", ["alter vslope5 dc=1.8"]), (tmp_path / "untrimmed", ["alter vslope5 dc=0"])]
    sweep.run_many(sweeps, "test", {"vref": 0.6, "slope5": 1.8}, fake_simulate(decks), "v(vref)", 2, 1.8)
    groups = [group for groups in sweep.segments() for group in groups]
    assert len(decks) == len(groups) - 1
    for name, lines, _ in decks:
        assert lines.index("alter vslope5 dc=1.8") < lines.index("alter vslope5 dc=0")
    for path, _ in sweeps:
        rows = path.with_suffix(".txt").read_text().splitlines()
        assert [float(row.split()[0]) for row in rows] == sweep.temperatures()


def test_run_many_starts_each_deck_from_the_first_sweep_without_its_logic(tmp_path):
    decks = []
    sweeps = [(tmp_path / "trimmed", []), (tmp_path / "untrimmed", [])]
    sweep.run_many(sweeps, "test", {"vref": 0.6, "slope5": 1.8}, fake_simulate(decks), "v(vref)", 2, 1.8)
    starts = {name: state for name, _, state in decks}
    assert list(starts) == ["trimmed_from27", "trimmed_from0", "trimmed_from60", "trimmed_from110"]
    assert starts["trimmed_from27"] == {"vref": 0.6}
    # the deck of 0 to -40 C starts on the line through 20 and 10 C, taken to -20 C
    assert starts["trimmed_from0"]["vref"] == pytest.approx(0.58)
    assert starts["trimmed_from60"]["vref"] == pytest.approx(0.68)
    assert starts["trimmed_from110"]["vref"] == pytest.approx(0.7175)


def test_run_many_fails_on_a_missing_segment(tmp_path):
    def simulate(name, title, lines, state):
        pass
    with pytest.raises(MeasureError, match="no such file"):
        sweep.run_many([(tmp_path / "a", [])], "test", {"vref": 0.6}, simulate, "v(vref)", 2)
