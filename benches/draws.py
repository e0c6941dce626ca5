#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError, read_table

CONFIG = ROOT / "signoff" / "bandgap.toml"
OFFSET_ROWS = {"offset_a1": "rest_offset_a1", "offset_a23": "rest_offset_a23"}
# rows of benches/draws.toml: the bias at rest over draws, each against its row in CI
BIAS_ROWS = {"kick_rest_draws": "kick_rest", "startup_rest_draws": "startup_rest",
             "bias_margin_draws": "bias_margin"}
TRIM_ROWS = {"drift": "trimmed.txt", "drift_insert_low": "trimmed_insert_low.txt",
             "drift_insert_high": "trimmed_insert_high.txt"}
# one-sided 95% bound of a sigma estimated from n draws
CONFIDENCE_Z = 1.6449
WHERE = re.compile(r"(?P<corner>\w+)(?: temp=(?P<temp>-?[\d.]+))?(?:,? sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>sigma|sigma/mean|mean|3sigma) of (?P<count>\d+) samples)?")


def limits(config=CONFIG):
    """Each row's limit by name, from the configuration and the files it includes."""
    found, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{path}: {error}") from None
        if "include" in table:
            pending.append(ROOT / table["include"])
        for spec in table.get("spec", []):
            found[spec["name"]] = spec.get("max", spec.get("min"))
    return found


def read_values(path):
    """Rows of a signoff values.csv as (row, corner, temperature, sample or None, sample count, value)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a table of row, where and value")
        for number, record in enumerate(reader, 2):
            match = WHERE.fullmatch(record["where"] or "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not match or not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: cannot read {record['where']!r} = {record['value']!r}")
            temp = float(match["temp"]) if match["temp"] else None
            sample = int(match["sample"]) if match["sample"] else None
            # a sigma's sample count; the other statistics of a row are not read here
            count = int(match["count"]) if match["statistic"] == "sigma" else None
            rows.append((record["row"], match["corner"], temp, sample, count, value))
    if not rows:
        raise MeasureError(f"{path}: empty")
    return rows


def sigma_bound_factor(count, z=CONFIDENCE_Z):
    """Upper confidence factor of a sample sigma of count draws (Wilson and Hilferty's chi-square)."""
    if count < 3:
        raise MeasureError(f"{count} draws are too few for a bound on sigma")
    freedom = count - 1
    term = 2 / (9 * freedom)
    quantile = freedom * (1 - term - z * math.sqrt(term)) ** 3
    return math.sqrt(freedom / quantile)


def summary(values):
    """median, sigma and largest of a list of figures"""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{values.size} figures, at least two finite ones are needed")
    return float(np.median(values)), float(np.std(values, ddof=1)), float(values.max())


def curve_shape(temps, vref):
    """Where the trimmed curve peaks and dips, and how far it moves on each side of 27 C."""
    temps, vref = np.asarray(temps, float), np.asarray(vref, float) * 1e3
    if temps.size < 3 or np.any(np.diff(temps) <= 0) or not temps[0] < 27 < temps[-1]:
        raise MeasureError("a curve needs rising temperatures on both sides of 27 C")
    middle = float(np.interp(27, temps, vref))
    return (f"highest at {temps[vref.argmax()]:g} C and lowest at {temps[vref.argmin()]:g} C, "
            f"{vref[0] - middle:+.2f} mV at {temps[0]:g} C and {vref[-1] - middle:+.2f} mV at {temps[-1]:g} C "
            f"against 27 C")


def table(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def amplifier_section(folders, limit):
    offsets, rest = [], []
    for folder in folders:
        values = read_values(Path(folder) / "spec" / "values.csv")
        for row, rest_row in OFFSET_ROWS.items():
            line = limit[row]
            for name, corner, temp, _, count, value in values:
                if name == row and count:
                    bound = value * sigma_bound_factor(count)
                    offsets.append([row, corner, f"{temp:g}", count, f"{value:.4f}", f"{bound:.4f}",
                                    f"{line:g}", "met" if bound < line else "missed"])
            by_temperature = {}
            for name, corner, temp, sample, _, value in values:
                if name == rest_row and sample is not None:
                    by_temperature.setdefault((corner, temp), []).append(abs(value))
            for (corner, temp), figures in by_temperature.items():
                figures = np.asarray(figures)
                mean, spread = float(figures.mean()), float(figures.std(ddof=1))
                reach = mean + 6 * spread
                rest.append([rest_row, corner, f"{temp:g}", len(figures), f"{mean * 1e3:.3f}",
                             f"{spread * 1e3:.3f}", f"{reach * 1e3:.3f}", f"{figures.max() * 1e3:.3f}",
                             f"{line * 100:g}", "met" if reach < line / 10 else "missed"])
    if not offsets:
        raise MeasureError("no offset sigma in " + ", ".join(str(folder) for folder in folders))
    if not rest:
        raise MeasureError("no offset at rest in " + ", ".join(str(folder) for folder in folders))
    return offsets, rest


def bias_section(folders, limit):
    """The bias's start-up currents at rest and its least margin over draws, each corner and
    temperature: the largest current (least margin) and the mean plus (minus) 6 sigma."""
    rows = []
    for folder in folders:
        figures = {}
        for name, corner, temp, sample, _, value in read_values(Path(folder) / "spec" / "values.csv"):
            if name in BIAS_ROWS and sample is not None:
                figures.setdefault((name, corner, temp), []).append(value)
        for (name, corner, temp), values in figures.items():
            values = np.asarray(values)
            mean, spread = float(values.mean()), float(values.std(ddof=1))
            line = limit[BIAS_ROWS[name]]
            if name == "bias_margin_draws":
                worst, reach, held = float(values.min()), mean - 6 * spread, mean - 6 * spread > line
            else:
                worst, reach, held = float(values.max()), mean + 6 * spread, mean + 6 * spread < line
            rows.append([name, corner, f"{temp:g}", len(values), f"{mean:.4g}", f"{spread:.3g}", f"{reach:.4g}",
                         f"{worst:.4g}", f"{line:g}", "met" if held else "missed"])
    if not rows:
        raise MeasureError("no bias figures over draws in " + ", ".join(str(folder) for folder in folders))
    return rows


def trim_section(folders, limit):
    figures, parts = [], []
    for folder in folders:
        values = read_values(Path(folder) / "spec" / "values.csv")
        samples = {}
        for name, corner, _, sample, _, value in values:
            if sample is not None:
                samples.setdefault(corner, {}).setdefault(sample, {})[name] = value
        if not samples:
            raise MeasureError(f"{folder}: no trimmed samples")
        for corner, draws in samples.items():
            for row in [*TRIM_ROWS, "vref_trimmed"]:
                column = [draw[row] for draw in draws.values() if row in draw]
                if len(column) != len(draws):
                    raise MeasureError(f"{folder}: {row} is missing from some samples at {corner}")
                median, spread, largest = summary(column)
                smallest = min(column)
                figures.append([row, corner, len(column), f"{median:.4g}", f"{spread:.3g}",
                                f"{smallest:.4g} to {largest:.4g}"])
            for sample, draw in sorted(draws.items()):
                for row, sweep in TRIM_ROWS.items():
                    if draw[row] > limit[row]:
                        run = Path(folder) / "spec" / "trim" / f"{corner}_sample_{sample}"
                        temps, vref, *_ = read_table(run / sweep, 4)
                        parts.append(f"{corner} sample {sample}, row {row}: {draw[row]:.1f} ppm/C, "
                                     f"{curve_shape(temps, vref)}")
    return figures, parts


def render(amplifier, bias, trim, seed, commit, times):
    offsets, rest = amplifier
    figures, parts = trim
    lines = [
        "Draws beyond CI",
        "===============",
        "",
        f"This file is written by ``make draws`` (``benches/draws.py``) from the runs of commit {commit},",
        f"with mismatch seed {seed}, whose draws CI never runs. Every figure is a simulation of the",
        "extracted bandgap_core with the other cells as schematics.",
        "",
        "Amplifier offset",
        "----------------",
        "",
        "The bound is the sigma times its one-sided 95% confidence factor for the number of draws.",
        "",
    ]
    lines += table(["Row", "Corner", "Temperature (C)", "Draws", "Sigma (mV)", "Bound (mV)", "Line (mV)",
                    "State"], offsets)
    lines += [
        "Offset caused at rest",
        "---------------------",
        "",
        "The offset that the amplifier's start-up aids cause at rest, as magnitudes, against a tenth of",
        "the offset line.",
        "",
    ]
    lines += table(["Row", "Corner", "Temperature (C)", "Draws", "Mean (uV)", "Sigma (uV)",
                    "Mean + 6 sigma (uV)", "Largest (uV)", "Tenth of line (uV)", "State"], rest)
    lines += [
        "Bias at rest",
        "------------",
        "",
        "The start-up kick into ve1 and the multiplier's start-up current at rest (nA), and the least",
        "saturation margin of the bias devices (V), at the end of the start-up bench's record. The reach",
        "is the mean plus 6 sigma of a current, or the mean less 6 sigma of the margin.",
        "",
    ]
    lines += table(["Row", "Corner", "Temperature (C)", "Draws", "Mean", "Sigma", "Reach", "Worst", "Limit",
                    "State"], bias)
    lines += [
        "Trimmed parts",
        "-------------",
        "",
        "Each part is trimmed by the production procedure at 27 C and swept from -40 to 125 C.",
        "",
    ]
    lines += table(["Row", "Corner", "Parts", "Median", "Sigma", "Range"], figures)
    if parts:
        lines += ["Parts over the drift limit, whose causes are given in the failure notes:", ""]
        lines += [f"- {part}" for part in parts] + [""]
    else:
        lines += ["No part exceeds 35 ppm/C in any of the three drift rows.", ""]
    lines += ["Run time", "--------", "", *table(["Run", "Wall (s)", "CPU (s)"], times)]
    return "\n".join(lines)


def read_time(path):
    """wall, user and system seconds that /usr/bin/time -f '%e %U %S' wrote"""
    path = Path(path)
    try:
        fields = path.read_text().split()[-3:]
        wall, user, system = (float(field) for field in fields)
    except (OSError, ValueError):
        raise MeasureError(f"{path}: not a time record") from None
    if len(fields) != 3:
        raise MeasureError(f"{path}: not a time record")
    return wall, user + system


def main(argv=None):
    parser = argparse.ArgumentParser(description="the record of make draws")
    parser.add_argument("--amp", nargs="+", required=True, help="run folders of the amplifier benches")
    parser.add_argument("--bias", nargs="+", required=True, help="run folders of the start-up bench")
    parser.add_argument("--trim", nargs="+", required=True, help="run folders of the trim bench")
    parser.add_argument("--seed", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        limit = limits()
        times = []
        for folder in arguments.amp + arguments.bias + arguments.trim:
            wall, cpu = read_time(Path(folder).with_suffix(".time"))
            times.append([Path(folder).name, f"{wall:.0f}", f"{cpu:.0f}"])
        text = render(amplifier_section(arguments.amp, limit), bias_section(arguments.bias, limit),
                      trim_section(arguments.trim, limit), arguments.seed, arguments.commit, times)
    except (MeasureError, KeyError) as error:
        print(f"draws: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
