#!/usr/bin/env python3
from pathlib import Path

MOS_ATTRIBUTES = """nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X"""

PORTS = [
    ("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
    ("ipin", "vbn"), ("ipin", "vbp"), ("ipin", "vcn"), ("ipin", "vcp"), ("ipin", "enb"),
]

# stack units: every long device is a series stack of L=20 units
UNIT_L = 20
# first-stage widths scale with the instance parameter scale, which sets the stage current
TAIL = ("\\{2*scale\\}", 2)
FOLD = ("\\{10*scale\\}", 16)
MIRROR = ("\\{1*scale\\}", 8)
ZERO_UNITS = 20


def stack(prefix, drain, gate, source, body, model, width, count, reason):
    nodes = [drain] + [f"{prefix.lower()}_{i}" for i in range(1, count)] + [source]
    return [(f"{prefix}{i}", model, width, UNIT_L, nodes[i], gate, nodes[i + 1], body,
             reason if i == 0 else "") for i in range(count)]


GROUPS = [
    ("lvt input pair", [
        ("M1", "nfet_01v8_lvt", "\\{wpair\\}", "\\{lpair\\}", "fold_a", "inn", "tail_n", "VSS",
         "A1 1000 x 8, 0.087 mV sigma, the bin's widest; A2, A3 400 x 4, 0.193 of 0.245 mV, "
         "most of the capacitance at sense, whose pole falls to 58 kHz at ss, -40 C"),
        ("M2", "nfet_01v8_lvt", "\\{wpair\\}", "\\{lpair\\}", "fold_b", "inp", "tail_n", "VSS", "matched to M1"),
    ] + stack("MT", "tail_n", "vbn", "VSS", "VSS", "nfet_01v8", TAIL[0], TAIL[1],
              "about 56 nA times scale; scale 1.5 for A2, A3 keeps gm over pair area")),
    ("folding sources", stack("MFA", "fold_a", "fold_gate", "VDD", "VDD", "pfet_01v8", FOLD[0], FOLD[1],
                              "W/L scale/32, strongly inverted; Vsd 0.54 V leaves M6 0.19 V at ss, "
                              "1.62 V, 125 C, low R; A2, A3 0.067 to 0.076 mV at scale 1.5")
     + stack("MFB", "fold_b", "fold_gate", "VDD", "VDD", "pfet_01v8", FOLD[0], FOLD[1], "matched to MFA")
     + stack("MFD", "fold_gate", "fold_gate", "VDD", "VDD", "pfet_01v8", FOLD[0], 2,
             "short diode at eight times the current, shared by both sides")
     + [("MFR", "nfet_01v8", "\\{2.4*scale\\}", 4, "fold_gate", "vbn", "VSS", "VSS",
         "0.6 uA times scale, folding sources near 75 nA times scale"),
        ("MFS", "pfet_01v8", 1, 20, "fold_sense", "fold_gate", "VDD", "VDD",
         "1.6 folding sources at scale 1, widened with them"),
        ("MFT", "nfet_01v8", 1.2, 8, "fold_sense", "vbn", "VSS", "VSS", "MFS's final current, about 150 nA"),
        ("MFP", "pfet_01v8", 1, 0.5, "VSS", "fold_sense", "fold_gate", "VDD",
         "pulls fold_gate down after the supply ramp until MFS conducts")]
     + [("M6", "pfet_01v8", "\\{32*scale\\}", 1, "node_a", "vcp", "fold_a", "VDD",
         "wide for low Vsg and mismatch, 0.006 to 0.007 mV in A2, A3"),
        ("M7", "pfet_01v8", "\\{32*scale\\}", 1, "node_b", "vcp", "fold_b", "VDD", "matched to M6")]),
    ("cascoded mirror load", [
        ("M8", "nfet_01v8", "\\{64*scale\\}", 1, "node_a", "vcn", "sink_a", "VSS",
         "wide so the mirror keeps its Vds, 0.003 to 0.010 mV in A2, A3"),
        ("M9", "nfet_01v8", "\\{64*scale\\}", 1, "node_b", "vcn", "sink_b", "VSS", "matched to M8"),
    ] + stack("MMA", "sink_a", "node_a", "VSS", "VSS", "nfet_01v8", MIRROR[0], MIRROR[1],
              "strongly inverted; W = scale holds node_a near 0.89 V at ss, 1.62 V, 125 C, low R, "
              "where W = scale/2 put M6 in triode; A2, A3 0.120 to 0.128 mV, a share that width leaves")
      + stack("MMB", "sink_b", "node_a", "VSS", "VSS", "nfet_01v8", MIRROR[0], MIRROR[1],
              "matched to MMA")),
    ("start-up pfet pair and steering",
     stack("MPT", "tail_p", "vbp", "VDD", "VDD", "pfet_01v8", 1, 2, "tail, off above 0.4 V")
     + [("M15", "pfet_01v8", 10, 1, "sink_a", "inn", "tail_p", "VDD",
         "start-up only, small, off at the working common mode: no offset share"),
        ("M16", "pfet_01v8", 10, 1, "sink_b", "inp", "tail_p", "VDD", "matched to M15"),
        ("M17", "pfet_01v8", 200, 1, "VSS", "steer", "tail_p", "VDD", "takes the tail above 0.4 V"),
        ("M18", "pfet_01v8", 1, 8, "steer", "vbp", "VDD", "VDD", "about 0.17 uA into the diode"),
        ("M19", "nfet_01v8_lvt", 200, 2, "steer", "steer", "VSS", "VSS", "wide lvt diode sets the handover")]),
    ("common-source output stage", [
        ("M20", "pfet_01v8", 20, 1, "out", "node_b", "VDD", "VDD", "2 uA, wide to keep node_b mid-rail"),
        ("M21", "nfet_01v8", 8, 4, "out", "vbn", "VSS", "VSS", "2 uA sink")]),
    ("disable", [
        ("M22", "pfet_01v8", 1, 0.5, "enable", "enb", "VDD", "VDD", "local inverter"),
        ("M23", "nfet_01v8", 0.42, 0.5, "enable", "enb", "VSS", "VSS", "no static current"),
        ("M24", "pfet_01v8", 2, 0.5, "out", "enable", "VDD", "VDD", "pulls out to VDD when disabled")]),
]


def mos(x, y, name, model, width, length, drain, gate, source, body, reason, counter):
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={width}\nL={length}\n"
             f"model={model}\n{MOS_ATTRIBUTES}}}"]
    top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
    for dx, dy, flip, net in ((20, -30, 0, top), (-20, 0, 2, gate), (20, 30, 0, bottom), (20, 0, 0, body)):
        counter[0] += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {flip} 0 "
                     f"{{name=l{counter[0]} sig_type=std_logic lab={net}}}")
    if reason:
        lines.append(f"T {{{reason}}} {x + 50} {y + 20} 0 0 0.2 0.2 {{}}")
    return lines


def two_pin(x, y, symbol, attributes, top, bottom, counter, body=None):
    lines = [f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}"]
    pins = [(0, -30, 0, top), (0, 30, 0, bottom)] + ([(-20, 0, 2, body)] if body else [])
    for dx, dy, flip, net in pins:
        counter[0] += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {flip} 0 "
                     f"{{name=l{counter[0]} sig_type=std_logic lab={net}}}")
    return lines


def main():
    counter = [0]
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {generated by xschem/amp_schematic.py} -400 -1200 0 0 0.3 0.3 {}"]
    for i, (kind, net) in enumerate(PORTS):
        out.append(f"C {{devices/{kind}.sym}} -400 {-1000 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}")

    out.append("T {wpair, lpair and scale (first-stage current and load widths) set per instance} -400 -1150 0 0 0.2 0.2 {}")

    for column, (title, devices) in enumerate(GROUPS):
        x = column * 700
        out.append(f"T {{{title}}} {x} -1100 0 0 0.2 0.2 {{}}")
        for row, device in enumerate(devices):
            out += mos(x, -1000 + 120 * row, *device, counter)

    x = len(GROUPS) * 700
    out.append(f"T {{miller compensation}} {x} -1100 0 0 0.2 0.2 {{}}")
    out += two_pin(x, -1000, "sky130_fd_pr/cap_mim_m3_1.sym",
                   "name=C1 model=cap_mim_m3_1 W=\\{wcap\\} L=\\{wcap\\} MF=1 spiceprefix=X",
                   "out", "comp", counter)
    out.append(f"T {{wcap x wcap, set per instance: A1 80, A2 120, A3 130}} {x + 50} -980 0 0 0.2 0.2 {{}}")
    nodes = ["comp"] + [f"zero_{i}" for i in range(1, ZERO_UNITS)] + ["node_b"]
    for i in range(ZERO_UNITS):
        out += two_pin(x, -880 + 100 * i, "sky130_fd_pr/res_high_po.sym",
                       f"name=R{i + 1}\nW=1.41\nL=42\nmodel=res_high_po\nspiceprefix=X\nmult=1",
                       nodes[i], nodes[i + 1], counter, body="VSS")
    out.append(f"T {{20 units, about 200 kOhm, lhp zero near the crossover}} {x + 50} -860 0 0 0.2 0.2 {{}}")

    x += 700
    out.append(f"T {{estimated wire load}} {x} -1100 0 0 0.2 0.2 {{}}")
    out += two_pin(x, -1000, "devices/capa.sym",
                   'name=C2\nm=1\nvalue=10f\nfootprint=1206\ndevice="ceramic capacitor"',
                   "node_b", "VSS", counter)
    out += two_pin(x, -800, "devices/capa.sym",
                   'name=C3\nm=1\nvalue=10f\nfootprint=1206\ndevice="ceramic capacitor"',
                   "node_a", "VSS", counter)

    Path(__file__).with_name("bandgap_amp.sch").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
