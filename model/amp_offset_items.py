#!/usr/bin/env python3
import argparse
import os
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# threshold mismatch coefficients of the kit (mV um), models_global.spice
PELGROM = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856}

GROUPS = [
    ("pair", r"^xm[12]$"),
    ("tail", r"^xmt\d+$"),
    ("folding sources", r"^xmf[ab]\d+$"),
    ("folding diode and reference", r"^xmf(d\d+|r|s|t|p)$"),
    ("pfet cascodes", r"^xm[67]$"),
    ("nfet cascodes", r"^xm[89]$"),
    ("mirror", r"^xmm[ab]\d+$"),
    ("pfet start-up pair and steering", r"^xm(pt\d+|1[5-9])$"),
    ("output stage and disable", r"^xm2[0-4]$"),
]


def sigma_mv(model, w, l):
    """Threshold sigma of one device in mV, as the kit's delvto expressions give it."""
    sigma = PELGROM[model] / math.sqrt(w * l)
    if model == "nfet_01v8":
        # the plain nfet's draw sits inside its geometry factor
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def group_of(name):
    for group, pattern in GROUPS:
        if re.match(pattern, name):
            return group
    raise SystemExit(f"device {name} has no group")


def evaluate(expression, params):
    return float(eval(expression.strip("{}'"), {}, dict(params)))


def header(corner, temp, out):
    """The kit's include lines of signoff's run for this corner and temperature, mismatch off."""
    subprocess.run(["signoff", "sim", "signoff/bandgap.toml", "amp_offset", "--corner", corner,
                    "--samples", "2", "--at", f"temp={temp}", "--out", str(out)],
                   cwd=ROOT, capture_output=True)  # the rows of two samples may fail
    run = next((out / "spec" / "amp_offset").glob("*/run.sp"))
    text = run.read_text()
    head = text[:text.index(".include cells.spice")]
    head = head.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    return head, (run.parent / "cells.spice").read_text(), out / "spice"


def probed_amp(cells):
    """The cells with a zero-volt source in series with each amplifier gate, and the devices."""
    lines = cells.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt bandgap_amp "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    body = []
    i = start
    while i <= end:
        line = lines[i]
        j = i + 1
        while j <= end and lines[j].startswith("+"):
            line += " " + lines[j][1:]
            j += 1
        body.append(line)
        i = j
    devices, out = [], []
    subckt_params = dict(re.findall(r"(\w+)=(\S+)", body[0]))
    for line in body:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and "fet" in line:
            name = tokens[0].lower()
            model = tokens[5].split("__")[1]
            attrs = {key.lower(): value for key, value in re.findall(r"(\w+)=('[^']*'|\{[^}]*\}|\S+)", line)}
            devices.append((name, model, attrs["w"], attrs["l"], f"{attrs.get('mult', '1')}*{attrs.get('m', '1')}"))
            gate = tokens[2]
            tokens[2] = f"g_{name}"
            out.append(" ".join(tokens))
            out.append(f"vg_{name} g_{name} {gate} 0")
        else:
            out.append(line)
    return "\n".join(lines[:start] + out + lines[end + 1:]) + "\n", devices, subckt_params


def main():
    parser = argparse.ArgumentParser(description="input offset of the amplifier by device group, from each threshold's sensitivity times its Pelgrom sigma (run after make netlists)")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--temp", type=float, default=-40)
    bench = (ROOT / "benches" / "amp_offset.sp").read_text()
    size = dict(re.findall(r"(wpair|lpair|wcap|scale)=(\S+)", re.search(r"^xa23 .*$", bench, re.M)[0]))
    for name in ("wpair", "lpair", "scale", "wcap"):
        parser.add_argument(f"--{name}", type=float, default=float(size[name]))
    parser.add_argument("--delta", type=float, default=1e-3, help="threshold step in V")
    parser.add_argument("--devices", action="store_true", help="print every device")
    args = parser.parse_args()

    work = ROOT / "build" / "items" / f"{args.corner}_{args.temp:g}_{args.wpair:g}x{args.lpair:g}_s{args.scale:g}"
    head, cells, spiceinit = header(args.corner, f"{args.temp:g}", work / "header")
    cells, devices, defaults = probed_amp(cells)
    params = {**{k: float(v) for k, v in defaults.items() if k != "bandgap_amp"},
              "wpair": args.wpair, "lpair": args.lpair, "scale": args.scale, "wcap": args.wcap}
    (work / "cells.spice").write_text(cells)

    body = bench[bench.index("vsupply vdd"):bench.index(".control")]
    body = re.sub(r"(xa23 .* bandgap_amp) wpair=\S+ lpair=\S+ wcap=\S+ scale=\S+",
                  rf"\1 wpair={args.wpair:g} lpair={args.lpair:g} wcap={args.wcap:g} scale={args.scale:g}",
                  body)
    control = [".control", "set num_threads=1", "option reltol=1e-6 vntol=1e-9 abstol=1e-15", "op",
               "let base = (v(inp2) - v(inn2)) * 1e3", 'echo "base = $&base"']
    for name, *_ in devices:
        control += [f"alter @v.xa23.vg_{name}[dc] = {args.delta}", "op",
                    "let off = (v(inp2) - v(inn2)) * 1e3", f'echo "{name} = $&off"',
                    f"alter @v.xa23.vg_{name}[dc] = 0"]
    control += [".endc", ".end"]
    deck = work / "items.sp"
    deck.write_text("offset itemization\n" + head + ".include cells.spice\n" + body + "\n".join(control) + "\n")
    env = {**os.environ, "SPICE_USERINIT_DIR": str(spiceinit)}
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, env=env, capture_output=True, text=True).stdout
    (work / "items.log").write_text(log)
    values = dict(re.findall(r"^(\S+) = (\S+)$", log, re.M))
    if "base" not in values:
        sys.exit(f"no operating point, see {work / 'items.log'}")
    base = float(values["base"])
    shares = {}
    rows = []
    for name, model, w, l, mult in devices:
        sens = (float(values[name]) - base) / (args.delta * 1e3)
        sigma = sigma_mv(model, evaluate(w, params), evaluate(l, params)) / math.sqrt(evaluate(mult, params))
        share = sens * sigma
        group = group_of(name)
        shares[group] = shares.get(group, 0) + share ** 2
        rows.append((name, group, sens, sigma, share))
    total = math.sqrt(sum(shares.values()))
    print(f"{args.corner} {args.temp:g} C, wpair={args.wpair:g} lpair={args.lpair:g} scale={args.scale:g}: "
          f"nominal offset {base:.4f} mV, itemized sigma {total:.4f} mV")
    for group, _ in GROUPS:
        print(f"  {group:34s} {math.sqrt(shares.get(group, 0)):.4f} mV")
    if args.devices:
        for name, group, sens, sigma, share in rows:
            print(f"    {name:8s} {group:30s} sens {sens:+.4f} sigma {sigma:.3f} mV share {share:+.4f} mV")


if __name__ == "__main__":
    main()
