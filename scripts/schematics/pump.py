#!/usr/bin/env python3
"""Writes the xschem cells of the charge pump: macro-diode, Dickson chain, stacking stage and driver."""
from pathlib import Path

from schgen import XSCHEM, generated_by

SCRIPT = Path(__file__).name
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
SUBCKT_K = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n'

# sizes (one unit slice)
N = 6                 # clocked Dickson nodes
PAIRS = {2, 3, 4, 5, 6}   # nodes whose pump capacitor is a series MIM pair
STAGE_SIDE = 25.5     # single MIM side (um) -> 1.3 pF
PAIR_SIDE = 36        # pair member side (um) -> 2.6 pF each, 1.3 pF in series
CD_SIDE = 40          # C_D pair members -> 3.2 pF each, 1.6 pF in series
CR_SIDE = 45          # Cr pair members -> 4.05 pF each, 2.0 pF in series
CE_SIDE = 22          # Ce single MIM -> 0.97 pF
T1A_W = 20

MOS_AREAS = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''

PINS = {
    "pfet": {"S": (20, -30), "G": (-20, 0), "B": (20, 0), "D": (20, 30)},
    "nfet": {"D": (20, -30), "G": (-20, 0), "B": (20, 0), "S": (20, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "diode": {"a": (0, 30), "c": (0, -30)},
}


class Sheet:
    def __init__(self):
        self.lines = []
        self.label = 0

    def lab(self, x, y, net, right):
        self.label += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}")

    def mos(self, kind, name, x, y, w, l, nf, d, g, s, b, note):
        sym = "pfet_g5v0d10v5" if kind == "pfet" else "nfet_g5v0d10v5"
        self.lines.append(
            f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nnf={nf}\nmult=1\n"
            f"{MOS_AREAS}\nmodel={sym}\nspiceprefix=X\n}}")
        nets = {"D": d, "G": g, "S": s, "B": b}
        for pin, (dx, dy) in PINS[kind].items():
            self.lab(x + dx, y + dy, nets[pin], pin != "G")
        self.text(x + 60, y + 20, note)

    def cap(self, name, x, y, side, top, bottom, note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={side} L={side} MF=1 spiceprefix=X}}")
        self.lab(x, y - 30, top, True)
        self.lab(x, y + 30, bottom, True)
        if note:
            self.text(x + 40, y + 20, note)

    def diode(self, name, x, y, anode, cathode, note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/diode.sym}} {x} {y} 0 0 {{name={name}\nmodel=diode_pd2nw_05v5\narea=1\nperim=4\n"
            f"spiceprefix=X\n}}")
        self.lab(x, y + 30, anode, True)
        self.lab(x, y - 30, cathode, True)
        if note:
            self.text(x + 40, y - 10, note)

    def sub(self, sym, name, x, y, nets):
        # own symbols: pins on a 20-unit pitch at x-60 (left) as drawn by make_sym
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name}}}")
        for i, net in enumerate(nets[0]):
            self.lab(x - 60, y + 20 * i, net, False)
        for i, net in enumerate(nets[1]):
            self.lab(x + 60, y + 20 * i, net, True)

    def text(self, x, y, s):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def ports(self, ports):
        for i, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{devices/{kind}.sym}} 40 {-900 + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")

    def write(self, name):
        note = generated_by(SCRIPT, 40, -1000)
        (XSCHEM / f"{name}.sch").write_text(HEAD + SUBCKT_K + "\n".join([note] + self.lines) + "\n")


def make_sym(name, left, right):
    rows = max(len(left), len(right))
    h = 20 * rows
    out = [HEAD.rstrip(), SUBCKT_K.rstrip()]
    out += [f"L 4 -40 -20 40 -20 {{}}", f"L 4 -40 {h} 40 {h} {{}}",
            f"L 4 -40 -20 -40 {h} {{}}", f"L 4 40 -20 40 {h} {{}}"]
    for i, (net, d) in enumerate(left):
        out.append(f"L 4 -60 {20 * i} -40 {20 * i} {{}}")
    for i, (net, d) in enumerate(right):
        out.append(f"L 4 60 {20 * i} 40 {20 * i} {{}}")
    for i, (net, d) in enumerate(left):
        out.append(f"B 5 -62.5 {20 * i - 2.5} -57.5 {20 * i + 2.5} {{name={net} dir={d}}}")
    for i, (net, d) in enumerate(right):
        out.append(f"B 5 57.5 {20 * i - 2.5} 62.5 {20 * i + 2.5} {{name={net} dir={d}}}")
    for i, (net, d) in enumerate(left):
        out.append(f"T {{{net}}} -35 {20 * i - 6} 0 0 0.15 0.15 {{}}")
    for i, (net, d) in enumerate(right):
        out.append(f"T {{{net}}} 35 {20 * i - 6} 0 1 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} -35 -40 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -35 {h + 5} 0 0 0.2 0.2 {{}}")
    out.append(generated_by(SCRIPT, -35, h + 25, symbol=True))
    (XSCHEM / f"{name}.sym").write_text("\n".join(out) + "\n")


def phase(k):
    """Top node N sits on PH1, the others alternate below it."""
    return "PH1" if (N - k) % 2 == 0 else "PH2"


# macro-diode
s = Sheet()
s.ports([("iopin", "A"), ("iopin", "K")])
s.mos("pfet", "MMAIN", 300, -700, 20, 0.5, 4, "K", "K", "A", "NW",
      "W = 20, nf = 4: 1.3 V at 100 uA (ss, 0 C), the start-up peak of a unit stage")
s.mos("pfet", "MWA", 300, -500, 2, 0.5, 1, "NW", "K", "A", "NW",
      "W = 2: only charges the n-well, ties it to A while A is higher")
s.mos("pfet", "MWK", 300, -300, 2, 0.5, 1, "NW", "A", "K", "NW",
      "W = 2: as MWA, ties the n-well to K while K is higher")
s.write("macrodiode")
make_sym("macrodiode", [("A", "inout")], [("K", "inout")])

# Dickson chain
nodes = [f"N{k}" for k in range(1, N + 1)]
s = Sheet()
s.ports([("iopin", "VDD"), ("ipin", "PH1"), ("ipin", "PH2")] + [("iopin", n) for n in nodes] + [("iopin", "VD")])
chain = ["VDD"] + nodes + ["VD"]
for i in range(N + 1):
    s.sub("macrodiode", f"XD{i + 1}", 300 + 300 * i, -700, ([chain[i]], [chain[i + 1]]))
s.text(300, -760, "Every diode is the same macro-diode cell, sized for the unit slice")
for k in range(1, N + 1):
    x = 300 + 300 * k
    node, ph = f"N{k}", phase(k)
    if k in PAIRS:
        # both bottom plates face outwards (node and phase line), so the midpoint carries no plate parasitic
        mid = f"M{k}"
        s.cap(f"C{k}A", x, -450, PAIR_SIDE, mid, node,
              f"{PAIR_SIDE} x {PAIR_SIDE}: 2.6 pF each, 1.3 pF in series, a pair above 4.5 V")
        s.cap(f"C{k}B", x, -350, PAIR_SIDE, mid, ph)
        s.diode(f"DM{k}A", x + 150, -450, mid, node)
        s.diode(f"DM{k}B", x + 150, -350, ph, mid,
                "reverse diodes: DC path that starts the midpoint halfway")
    else:
        s.cap(f"C{k}", x, -400, STAGE_SIDE, node, ph,
              f"{STAGE_SIDE} x {STAGE_SIDE}: 1.3 pF, node stays under 4.5 V")
# unclocked output capacitor, returned to VDD
x = 300 + 300 * (N + 1)
s.cap("CDA", x, -450, CD_SIDE, "MD", "VD", f"C_D: {CD_SIDE} x {CD_SIDE}, 3.2 pF each, 1.6 pF in series")
s.cap("CDB", x, -350, CD_SIDE, "MD", "VDD")
s.diode("DMDA", x + 150, -450, "MD", "VD")
s.diode("DMDB", x + 150, -350, "VDD", "MD")
s.write("dickson")
make_sym("dickson", [("VDD", "inout"), ("PH1", "in"), ("PH2", "in")],
         [(n, "inout") for n in nodes] + [("VD", "inout")])

# stacking stage
s = Sheet()
s.ports([("iopin", "VDD"), ("iopin", "VD"), ("ipin", "NTOP"), ("iopin", "NTAP"), ("ipin", "NLOW"),
         ("iopin", "VOUT"), ("iopin", "VS"), ("iopin", "VP"), ("iopin", "VREF")])
s.sub("macrodiode", "XDS1", 300, -700, (["NLOW"], ["VREF"]))
s.text(300, -660, "D_S1: holds Vref up with the chain during start-up")
s.sub("macrodiode", "XDS2", 600, -700, (["VD"], ["VS"]))
s.sub("macrodiode", "XDS3", 900, -700, (["VS"], ["VOUT"]))
s.sub("macrodiode", "XT3", 1200, -700, (["VREF"], ["NTAP"]))
s.text(1200, -660, "T3: passes the charge that Ce leaves on Cr into the tap node while it is low")
s.mos("pfet", "MT1A", 300, -450, T1A_W, 0.5, 4, "VS1", "NTOP", "VD", "VD",
      f"T1A: W = {T1A_W}, only 1.6 V of gate drive in phase 2 at ss")
s.mos("pfet", "MT1B", 300, -250, 10, 0.5, 2, "VP", "NTAP", "VS1", "VS1",
      "T1B: W = 10, splits T1 so that no gate sees more than 5 V to Vp")
s.mos("nfet", "MT2", 700, -450, 10, 0.5, 2, "VP", "NTAP", "VREF", "VREF",
      "T2: W = 10, isolated p-well (deep n-well) tied to Vref")
s.cap("CE", 1000, -450, CE_SIDE, "VS", "VP", f"Ce: {CE_SIDE} x {CE_SIDE}, 0.97 pF, smaller than the 1.6 pF of C_D, holds under 4.5 V")
s.cap("CRA", 1300, -450, CR_SIDE, "MR", "VREF", f"Cr: {CR_SIDE} x {CR_SIDE}, 4 pF each, 2 pF in series, keeps the Vref ripple near 1 V at ff_hot")
s.cap("CRB", 1300, -350, CR_SIDE, "MR", "VDD")
s.diode("DMRA", 1450, -450, "MR", "VREF")
s.diode("DMRB", 1450, -350, "VDD", "MR")
s.write("stack")
make_sym("stack", [("VDD", "inout"), ("VD", "inout"), ("NTOP", "in"), ("NTAP", "inout"), ("NLOW", "in")],
         [("VOUT", "inout"), ("VS", "inout"), ("VP", "inout"), ("VREF", "inout")])

# driver
s = Sheet()
s.ports([("iopin", "VDRV"), ("iopin", "VSS"), ("ipin", "IN"), ("opin", "OUT")])
s.mos("pfet", "MP1", 300, -700, 8, 0.5, 2, "INB", "IN", "VDRV", "VDRV", "W = 8: first stage, 0.03 pF on clkgen")
s.mos("nfet", "MN1", 300, -550, 4, 0.5, 1, "INB", "IN", "VSS", "VSS", "W = 4")
s.mos("pfet", "MP2", 600, -700, 60, 0.5, 12, "OUT", "INB", "VDRV", "VDRV",
      "W = 60: taper 8 from the first stage, edges near 1.5 ns into a unit phase")
s.mos("nfet", "MN2", 600, -550, 30, 0.5, 6, "OUT", "INB", "VSS", "VSS", "W = 30")
s.write("driver")
make_sym("driver", [("VDRV", "inout"), ("VSS", "inout"), ("IN", "in")], [("OUT", "out")])
