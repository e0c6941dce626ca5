import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import draws
from benches.measure import MeasureError

LIMITS = {"offset_a1": 0.2, "offset_a23": 0.35, "drift": 35.0, "drift_insert_low": 35.0,
          "drift_insert_high": 35.0, "vref_trimmed": 0.6015}


def write_values(folder, rows):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},mV,schematic' for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


# confidence factor

def test_bound_factor_known_answers():
    # chi-square 5% points: 167.36 for 199 degrees of freedom, 10.117 for 19
    assert draws.sigma_bound_factor(200) == pytest.approx((199 / 167.36) ** 0.5, rel=1e-3)
    assert draws.sigma_bound_factor(20) == pytest.approx((19 / 10.117) ** 0.5, rel=3e-3)
    assert draws.sigma_bound_factor(1000) < draws.sigma_bound_factor(200) < draws.sigma_bound_factor(20)


def test_bound_factor_rejects_too_few():
    with pytest.raises(MeasureError):
        draws.sigma_bound_factor(2)


# summary

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0]])
def test_summary_in_both_orders(values):
    assert draws.summary(values) == (2.0, pytest.approx(1.0), 3.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_summary_rejects(values):
    with pytest.raises(MeasureError):
        draws.summary(values)


# curve shape

def test_shape_of_a_cold_droop():
    temps = [-40, -20, 0, 27, 50, 80, 125]
    vref = [0.6095, 0.6068, 0.6041, 0.6005, 0.6000, 0.6000, 0.6001]
    text = draws.curve_shape(temps, vref)
    assert text.startswith("highest at -40 C and lowest at 50 C")
    assert "+9.00 mV at -40 C" in text and "-0.40 mV at 125 C" in text


def test_shape_rejects_a_falling_axis():
    with pytest.raises(MeasureError):
        draws.curve_shape([125, 27, -40], [0.6, 0.6, 0.6])


# values.csv

def test_values_read(tmp_path):
    write_values(tmp_path, [("offset_a23", "tt temp=-40, sigma of 200 samples", 0.3),
                            ("rest_offset_a23", "ss_cold temp=125 sample 7", -0.001),
                            ("drift", "ff_hot sample 3", 12.5),
                            ("spread_untrimmed", "tt, sigma/mean of 30 samples", 0.0048)])
    rows = draws.read_values(tmp_path / "spec" / "values.csv")
    assert rows == [("offset_a23", "tt", -40.0, None, 200, 0.3), ("rest_offset_a23", "ss_cold", 125.0, 7, None, -0.001),
                    ("drift", "ff_hot", None, 3, None, 12.5), ("spread_untrimmed", "tt", None, None, None, 0.0048)]


@pytest.mark.parametrize("text", ["", "row,where,value\n", "row,where,value\ndrift,tt sample 1,abc\n",
                                  "row,where,value\ndrift,??,1.0\n", "a,b\n1,2\n"])
def test_values_rejects(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(MeasureError):
        draws.read_values(tmp_path / "values.csv")


def test_values_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        draws.read_values(tmp_path / "values.csv")


# amplifier section

def test_offset_bound_and_rest(tmp_path):
    rest = [0.002, 0.004, -0.003, 0.001]
    write_values(tmp_path, [("offset_a23", "tt temp=27, sigma of 200 samples", 0.33),
                            ("offset_a23", "tt temp=125, sigma of 200 samples", 0.30)]
                 + [("rest_offset_a23", f"tt temp=27 sample {k + 1}", value) for k, value in enumerate(rest)])
    offsets, rests = draws.amplifier_section([tmp_path], LIMITS)
    assert offsets[0][:4] == ["offset_a23", "tt", "27", 200]
    assert float(offsets[0][5]) == pytest.approx(0.33 * draws.sigma_bound_factor(200), abs=1e-4)
    assert offsets[0][-1] == "missed" and offsets[1][-1] == "met"
    mean = 2.5e-3
    spread = (sum((abs(v) - mean) ** 2 for v in rest) / 3) ** 0.5
    assert float(rests[0][4]) == pytest.approx(2.5, abs=1e-3)
    assert float(rests[0][6]) == pytest.approx((mean + 6 * spread) * 1e3, abs=1e-3)
    assert float(rests[0][7]) == pytest.approx(4.0)
    assert rests[0][8] == "35" and rests[0][-1] == "met"


def test_offset_section_needs_both_kinds(tmp_path):
    write_values(tmp_path, [("offset_a23", "tt temp=27, sigma of 200 samples", 0.3)])
    with pytest.raises(MeasureError, match="at rest"):
        draws.amplifier_section([tmp_path], LIMITS)


# trim section

def trim_run(folder, drifts):
    rows = []
    for sample, drift in enumerate(drifts, 1):
        rows += [("drift", f"tt sample {sample}", drift), ("drift_insert_low", f"tt sample {sample}", drift + 1),
                 ("drift_insert_high", f"tt sample {sample}", drift - 1), ("vref_trimmed", f"tt sample {sample}", 0.6)]
        run = folder / "spec" / "trim" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        for name in draws.TRIM_ROWS.values():
            (run / name).write_text("".join(f" {t} {0.6 - t * 1e-5} {t} 0.6\n" for t in (-40, 27, 125)))
    write_values(folder, rows)


@pytest.mark.parametrize("drifts", [[10.0, 36.0, 20.0], [36.0, 20.0, 10.0]])
def test_trim_names_each_part_over_the_limit(tmp_path, drifts):
    trim_run(tmp_path, drifts)
    figures, parts = draws.trim_section([tmp_path], LIMITS)
    drift = figures[0]
    assert drift[:3] == ["drift", "tt", 3] and drift[3] == "20" and drift[5] == "10 to 36"
    assert len(parts) == 2
    sample = drifts.index(36.0) + 1
    assert parts[0].startswith(f"tt sample {sample}, row drift: 36.0 ppm/C, highest at -40 C")
    assert parts[1].startswith(f"tt sample {sample}, row drift_insert_low: 37.0 ppm/C")


def test_trim_fails_without_the_curve(tmp_path):
    trim_run(tmp_path, [10.0, 36.0])
    (tmp_path / "spec" / "trim" / "tt_sample_2" / "trimmed.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        draws.trim_section([tmp_path], LIMITS)


# time records and the whole report

def test_time_record(tmp_path):
    (tmp_path / "a.time").write_text("1200.5 8000.0 100.0\n")
    assert draws.read_time(tmp_path / "a.time") == (1200.5, 8100.0)
    (tmp_path / "b.time").write_text("Command exited with non-zero status 1\n")
    with pytest.raises(MeasureError):
        draws.read_time(tmp_path / "b.time")


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert draws.main(["--amp", str(tmp_path / "amp_tt"), "--bias", str(tmp_path / "bias_tt"),
                       "--trim", str(tmp_path / "trim_tt"), "--seed", "3",
                       "--commit", "abc", "--out", str(tmp_path / "draws.rst")]) == 1
    assert "amp_tt.time" in capsys.readouterr().err
    assert not (tmp_path / "draws.rst").exists()


def test_limits_from_the_configuration():
    limit = draws.limits()
    assert limit["offset_a23"] == 0.35 and limit["drift"] == 35


# bias section

@pytest.mark.parametrize("kicks", [[0.001, 0.003, 0.002], [0.003, 0.002, 0.001]])
def test_bias_reach_and_worst_in_both_orders(tmp_path, kicks):
    margins = [0.06, 0.05, 0.07]
    write_values(tmp_path, [("kick_rest_draws", f"tt temp=-40 sample {k + 1}", v) for k, v in enumerate(kicks)]
                 + [("bias_margin_draws", f"tt temp=-40 sample {k + 1}", v) for k, v in enumerate(margins)])
    rows = draws.bias_section([tmp_path], {"kick_rest": 2.0, "bias_margin": 0.0})
    kick = next(row for row in rows if row[0] == "kick_rest_draws")
    margin = next(row for row in rows if row[0] == "bias_margin_draws")
    assert kick[3] == 3 and float(kick[4]) == pytest.approx(0.002)
    assert float(kick[6]) == pytest.approx(0.002 + 6 * 0.001, rel=1e-3)
    assert float(kick[7]) == pytest.approx(0.003) and kick[-1] == "met"
    assert float(margin[6]) == pytest.approx(0.06 - 6 * 0.01, abs=1e-6)
    assert float(margin[7]) == pytest.approx(0.05) and margin[-1] == "missed"


def test_bias_section_needs_figures(tmp_path):
    write_values(tmp_path, [("drift", "tt sample 1", 10.0)])
    with pytest.raises(MeasureError, match="no bias figures"):
        draws.bias_section([tmp_path], {"kick_rest": 2.0})
