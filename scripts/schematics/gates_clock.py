#!/usr/bin/env python3
"""Writes the xschem cells of the logic gates, the reset flip-flop and the clock generator."""
from pathlib import Path

from schgen import XSCHEM, generated_by

SCRIPT = Path(__file__).name

WEAK_LENGTH = 3
DELAY_RES_LENGTH = 145
DELAY_CAP_SIDE = 5

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
SCH_K = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"}\nV {}\nS {}\nE {}\n'

MOS_ATTR = """W={w}
L={l}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""

KIT = {
    "pfet": ("sky130_fd_pr/pfet_g5v0d10v5.sym",
             {"S": (20, -30), "G": (-20, 0), "B": (20, 0), "D": (20, 30)}),
    "nfet": ("sky130_fd_pr/nfet_g5v0d10v5.sym",
             {"D": (20, -30), "G": (-20, 0), "B": (20, 0), "S": (20, 30)}),
    "cap": ("sky130_fd_pr/cap_mim_m3_1.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "res": ("sky130_fd_pr/res_high_po.sym", {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
}

# own symbols: (left pins, right pins), port order is left then right
SYMS = {
    "inv": (["VDD", "VSS", "A"], ["Y"]),
    "nand2": (["VDD", "VSS", "A", "B"], ["Y"]),
    "nor2": (["VDD", "VSS", "A", "B"], ["Y"]),
    "dffr": (["VDD", "VSS", "D", "CLK", "RN"], ["Q"]),
    "clkgen": (["VDD", "VSS", "CLK", "PUMP", "GEAR0", "GEAR1", "GEAR2"],
               ["P1_1", "P2_1", "P1_2", "P2_2", "P1_4", "P2_4", "CMPCLK"]),
}
DIRS = {"VDD": "inout", "VSS": "inout"}
OUTPUTS = {"Y", "Q", "P1_1", "P2_1", "P1_2", "P2_2", "P1_4", "P2_4", "CMPCLK"}


def sym_pins(name):
    left, right = SYMS[name]
    pins = {}
    for i, p in enumerate(left):
        pins[p] = (-60, 20 * i)
    for i, p in enumerate(right):
        pins[p] = (60, 20 * i)
    return pins


def write_sym(name):
    left, right = SYMS[name]
    rows = max(len(left), len(right))
    top, bottom = -20, 20 * (rows - 1) + 20
    lines = [HEAD + 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}']
    lines.append(f"L 4 -40 {top} 40 {top} {{}}")
    lines.append(f"L 4 -40 {bottom} 40 {bottom} {{}}")
    lines.append(f"L 4 -40 {top} -40 {bottom} {{}}")
    lines.append(f"L 4 40 {top} 40 {bottom} {{}}")
    pins = sym_pins(name)
    for p in left + right:
        x, y = pins[p]
        inner = -40 if x < 0 else 40
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
    for p in left + right:
        x, y = pins[p]
        d = DIRS.get(p, "out" if p in OUTPUTS else "in")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
    for p in left + right:
        x, y = pins[p]
        if x < 0:
            lines.append(f"T {{{p}}} -35 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"T {{{p}}} 35 {y - 6} 0 1 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -35 {top - 20} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -35 {bottom + 5} 0 0 0.2 0.2 {{}}")
    lines.append(generated_by(SCRIPT, -35, bottom + 25, symbol=True))
    (XSCHEM / f"{name}.sym").write_text("\n".join(lines) + "\n")


class Sch:
    def __init__(self, name):
        self.name = name
        self.body = []
        self.nlab = 0
        self.col = 0
        self.row = 0

    def spot(self):
        x = 300 + 260 * self.col
        y = -600 + 180 * self.row
        self.row += 1
        if self.row == 6:
            self.row = 0
            self.col += 1
        return x, y

    def label(self, x, y, net, right):
        self.nlab += 1
        flip = 1 if right else 0
        self.body.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} lab={net}}}")

    def note(self, x, y, text):
        self.body.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, w, nets, why=None):
        self.mos_l(kind, name, w, 0.5, nets, why)

    def mos_l(self, kind, name, w, l, nets, why=None):
        x, y = self.spot()
        model = "pfet_g5v0d10v5" if kind == "pfet" else "nfet_g5v0d10v5"
        sym, pins = KIT[kind]
        self.body.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}\n{MOS_ATTR.format(w=w, l=l, model=model)}\n}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, dx > 0)
        if why:
            self.note(x + 50, y + 35, why)

    def res(self, name, w, l, nets, why=None):
        x, y = self.spot()
        sym, pins = KIT["res"]
        self.body.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, dx >= 0)
        if why:
            self.note(x + 50, y + 35, why)

    def cap(self, name, w, l, nets, why=None):
        x, y = self.spot()
        sym, pins = KIT["cap"]
        self.body.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, True)
        if why:
            self.note(x + 50, y + 35, why)

    def gate(self, cell, name, nets, why=None):
        x, y = self.spot()
        self.body.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        pins = sym_pins(cell)
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, dx > 0)
        if why:
            self.note(x - 40, y + 90, why)

    def write(self, ports):
        lines = [HEAD + SCH_K.rstrip("\n"), generated_by(SCRIPT, 40, -800)]
        y = -700
        for i, p in enumerate(ports):
            if p in ("VDD", "VSS"):
                sym = "iopin"
            elif p in OUTPUTS:
                sym = "opin"
            else:
                sym = "ipin"
            lines.append(f"C {{devices/{sym}.sym}} 40 {y + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
        lines += self.body
        (XSCHEM / f"{self.name}.sch").write_text("\n".join(lines) + "\n")


def ports(name):
    left, right = SYMS[name]
    return left + right


def inv():
    s = Sch("inv")
    s.mos("pfet", "MP", 2, {"S": "VDD", "G": "A", "B": "VDD", "D": "Y"},
          "W = 2: rise under 1 ns into 60 fF at ss_cold, about 1.3x the fall")
    s.mos("nfet", "MN", 1, {"D": "Y", "G": "A", "B": "VSS", "S": "VSS"},
          "W = 1: fall 0.7 ns into 60 fF at ss_cold")
    s.write(ports("inv"))


def nand2():
    s = Sch("nand2")
    s.mos("pfet", "MPA", 2, {"S": "VDD", "G": "A", "B": "VDD", "D": "Y"}, "W = 2: one pull-up on, as the inverter")
    s.mos("pfet", "MPB", 2, {"S": "VDD", "G": "B", "B": "VDD", "D": "Y"}, "W = 2: as MPA")
    s.mos("nfet", "MNA", 2, {"D": "Y", "G": "A", "B": "VSS", "S": "MID"}, "W = 2: two in series match the inverter pull-down")
    s.mos("nfet", "MNB", 2, {"D": "MID", "G": "B", "B": "VSS", "S": "VSS"}, "W = 2: as MNA")
    s.write(ports("nand2"))


def nor2():
    s = Sch("nor2")
    s.mos("pfet", "MPA", 4, {"S": "VDD", "G": "A", "B": "VDD", "D": "MID"}, "W = 4: two in series match the inverter pull-up")
    s.mos("pfet", "MPB", 4, {"S": "MID", "G": "B", "B": "VDD", "D": "Y"}, "W = 4: as MPA, also drives CMPCLK (50 fF)")
    s.mos("nfet", "MNA", 1, {"D": "Y", "G": "A", "B": "VSS", "S": "VSS"}, "W = 1: one pull-down on, as the inverter")
    s.mos("nfet", "MNB", 1, {"D": "Y", "G": "B", "B": "VSS", "S": "VSS"}, "W = 1: as MNA")
    s.write(ports("nor2"))


def dffr():
    s = Sch("dffr")
    small_p, small_n = 1, 0.5
    why_clk = "W = 1 / 0.5: local clock, loads only the four gates"

    # local clocks and reset
    s.mos("pfet", "MPC1", small_p, {"S": "VDD", "G": "CLK", "B": "VDD", "D": "CKB"}, why_clk)
    s.mos("nfet", "MNC1", small_n, {"D": "CKB", "G": "CLK", "B": "VSS", "S": "VSS"}, why_clk)
    s.mos("pfet", "MPC2", small_p, {"S": "VDD", "G": "CKB", "B": "VDD", "D": "CK"}, why_clk)
    s.mos("nfet", "MNC2", small_n, {"D": "CK", "G": "CKB", "B": "VSS", "S": "VSS"}, why_clk)
    s.mos("pfet", "MPR", small_p, {"S": "VDD", "G": "RN", "B": "VDD", "D": "RST"}, "W = 1 / 0.5: reset is not timed")
    s.mos("nfet", "MNR", small_n, {"D": "RST", "G": "RN", "B": "VSS", "S": "VSS"}, "W = 1 / 0.5: reset is not timed")

    # master, transparent while CLK is low
    why_tg = "W = 1: pass gate into one gate input"
    s.mos("nfet", "MNT1", 1, {"D": "D", "G": "CKB", "B": "VSS", "S": "M1"}, why_tg)
    s.mos("pfet", "MPT1", 1, {"S": "D", "G": "CK", "B": "VDD", "D": "M1"}, why_tg)
    s.mos("pfet", "MPM1", 1, {"S": "VDD", "G": "M1", "B": "VDD", "D": "MB"}, "W = 1: internal node")
    s.mos("pfet", "MPM2", 1, {"S": "VDD", "G": "RN", "B": "VDD", "D": "MB"}, "W = 1: internal node")
    s.mos("nfet", "MNM1", 1, {"D": "MB", "G": "M1", "B": "VSS", "S": "MM"}, "W = 1: two in series")
    s.mos("nfet", "MNM2", 1, {"D": "MM", "G": "RN", "B": "VSS", "S": "VSS"}, "W = 1: two in series")
    s.mos("pfet", "MPMF", small_p, {"S": "VDD", "G": "MB", "B": "VDD", "D": "MF"}, "W = 1 / 0.5: keeper")
    s.mos("nfet", "MNMF", small_n, {"D": "MF", "G": "MB", "B": "VSS", "S": "VSS"}, "W = 1 / 0.5: keeper")
    s.mos("nfet", "MNT2", 1, {"D": "MF", "G": "CK", "B": "VSS", "S": "M1"}, "W = 1: keeper pass gate")
    s.mos("pfet", "MPT2", 1, {"S": "MF", "G": "CKB", "B": "VDD", "D": "M1"}, "W = 1: keeper pass gate")

    # slave, transparent while CLK is high
    s.mos("nfet", "MNT3", 1, {"D": "MB", "G": "CK", "B": "VSS", "S": "S1"}, why_tg)
    s.mos("pfet", "MPT3", 1, {"S": "MB", "G": "CKB", "B": "VDD", "D": "S1"}, why_tg)
    s.mos("pfet", "MPS1", 4, {"S": "VDD", "G": "RST", "B": "VDD", "D": "SM"}, "W = 4: series pull-up drives Q as the nor2")
    s.mos("pfet", "MPS2", 4, {"S": "SM", "G": "S1", "B": "VDD", "D": "Q"}, "W = 4: series pull-up drives Q as the nor2")
    s.mos("nfet", "MNS1", 1, {"D": "Q", "G": "S1", "B": "VSS", "S": "VSS"}, "W = 1: as the nor2")
    s.mos("nfet", "MNS2", 1, {"D": "Q", "G": "RST", "B": "VSS", "S": "VSS"}, "W = 1: as the nor2")
    s.mos("pfet", "MPSF", small_p, {"S": "VDD", "G": "Q", "B": "VDD", "D": "SF"}, "W = 1 / 0.5: keeper")
    s.mos("nfet", "MNSF", small_n, {"D": "SF", "G": "Q", "B": "VSS", "S": "VSS"}, "W = 1 / 0.5: keeper")
    s.mos("nfet", "MNT4", 1, {"D": "SF", "G": "CKB", "B": "VSS", "S": "S1"}, "W = 1: keeper pass gate")
    s.mos("pfet", "MPT4", 1, {"S": "SF", "G": "CK", "B": "VDD", "D": "S1"}, "W = 1: keeper pass gate")
    s.write(ports("dffr"))


def weak(s, tag, a, y, length=WEAK_LENGTH):
    why = f"W = 0.84 / 0.42, L = {length}: slow stage, about 1 ns at ff_hot with little crowbar current"
    s.mos_l("pfet", f"MPW{tag}", 0.84, length, {"S": "VDD", "G": a, "B": "VDD", "D": y}, why)
    s.mos_l("nfet", f"MNW{tag}", 0.42, length, {"D": y, "G": a, "B": "VSS", "S": "VSS"}, why)


def clkgen(rdelay=DELAY_RES_LENGTH, cdelay=DELAY_CAP_SIDE):
    s = Sch("clkgen")
    pw = {"VDD": "VDD", "VSS": "VSS"}

    # input buffer
    s.gate("inv", "XIN1", {**pw, "A": "CLK", "Y": "CKB"})
    s.gate("inv", "XIN2", {**pw, "A": "CKB", "Y": "CKI"})

    # non-overlap latch
    s.gate("nor2", "XNOR1", {**pw, "A": "CKB", "B": "D2", "Y": "PH1"})
    s.gate("nor2", "XNOR2", {**pw, "A": "CKI", "B": "D1", "Y": "PH2"})
    for phase in ("1", "2"):
        s.gate("inv", f"XDL{phase}_1", {**pw, "A": f"PH{phase}", "Y": f"W{phase}_1"})
        weak(s, f"{phase}A", f"W{phase}_1", f"W{phase}_2")
        weak(s, f"{phase}B", f"W{phase}_2", f"W{phase}_3")
        s.gate("inv", f"XDL{phase}_4", {**pw, "A": f"W{phase}_3", "Y": f"D{phase}"})

    # slice enables, taken while both phases are low
    for bit in range(3):
        s.gate("nand2", f"XEN{bit}", {**pw, "A": "PUMP", "B": f"GEAR{bit}", "Y": f"ENB{bit}"})
        s.gate("inv", f"XENI{bit}", {**pw, "A": f"ENB{bit}", "Y": f"EN{bit}"})
        s.gate("dffr", f"XREG{bit}", {**pw, "D": f"EN{bit}", "CLK": "W1_1", "RN": "VDD", "Q": f"ON{bit}"},
               "clocked as phase 1 falls, settled before phase 2 rises" if bit == 0 else None)

    # gated phases
    for bit, weight in enumerate((1, 2, 4)):
        for phase in ("1", "2"):
            net = f"P{phase}B_{weight}"
            s.gate("nand2", f"XG{phase}_{weight}", {**pw, "A": f"PH{phase}", "B": f"ON{bit}", "Y": net})
            for copy in range(2 if weight == 4 else 1):
                s.gate("inv", f"XB{phase}_{weight}_{copy}", {**pw, "A": net, "Y": f"P{phase}_{weight}"},
                       "two in parallel for four driver inputs" if weight == 4 and copy == 0 else None)

    # comparator clock
    s.mos("pfet", "MPD", 2, {"S": "VDD", "G": "W1_1", "B": "VDD", "D": "RTOP"},
          "W = 2: small against the delay resistor")
    s.res("RD", 0.35, rdelay, {"P": "RTOP", "M": "DLY", "B": "VSS"},
          f"L = {rdelay}: {(378.3 + 317.17 * rdelay) / 0.35 / 1e3:.0f} kOhm, CMPCLK about 10 ns into phase 1")
    s.cap("CD", cdelay, cdelay, {"c0": "DLY", "c1": "VSS"},
          f"{cdelay} x {cdelay} um: {cdelay * cdelay * 2 + 2 * cdelay * 0.38:.0f} fF, small because it is charged every cycle")
    s.mos("nfet", "MND", 2, {"D": "DLY", "G": "W1_1", "B": "VSS", "S": "VSS"},
          "W = 2: clears CD within phase 2")
    weak(s, "C", "DLY", "DLYW")
    s.gate("inv", "XDLY1", {**pw, "A": "DLYW", "Y": "DLYI"})
    s.gate("inv", "XDLY2", {**pw, "A": "DLYI", "Y": "DLYB"})
    s.gate("nor2", "XCMP", {**pw, "A": "DLYB", "B": "CKB", "Y": "CMPCLK"})
    s.write(ports("clkgen"))


for cell in SYMS:
    write_sym(cell)
inv()
nand2()
nor2()
dffr()
clkgen()
