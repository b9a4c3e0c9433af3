#!/usr/bin/env python3
"""Writes the xschem cells of the sense path: divider, comparator and driver regulator."""
from pathlib import Path

from schgen import XSCHEM, Sheet, symbol

SCRIPT = Path(__file__).name

UNIT_LENGTH = 100      # long ladder unit
TAP_LENGTH = 3.69      # one trim step
BOTTOM_LENGTH = 92.55


def add_ports(sheet, ports):
    for i, (net, direction) in enumerate(ports):
        sheet.port({"in": "ipin", "out": "opin"}.get(direction, "iopin"), net, 40, -600 + 30 * i)


def divider():
    s = Sheet()
    ports = [("VDD", "io"), ("VSS", "io"), ("VOUT", "in"), ("TRIM0", "in"), ("TRIM1", "in"),
             ("TRIM2", "in"), ("VFB", "out")]
    add_ports(s, ports)

    # ladder: 8 units to N75, 8 to MID, 12 to T0, tap chain, 4 bottom
    x0, y0 = 300, -600
    nodes = (["VOUT"] + [f"LA{i}" for i in range(1, 8)] + ["N75"] + [f"LB{i}" for i in range(1, 8)] + ["MID"]
             + [f"LC{i}" for i in range(1, 12)] + ["T0"])
    for i in range(len(nodes) - 1):
        s.res(f"RU{i}", x0 + 120 * (i % 10), y0 + 120 * (i // 10), 0.35, UNIT_LENGTH, nodes[i], nodes[i + 1],
              note="W=0.35 L=100 ladder unit, 3 uA at 10 V" if i == 0 else None)
    for k in range(7):
        s.res(f"RT{k}", x0 + 120 * k, y0 + 360, 0.35, TAP_LENGTH, f"T{k}", f"T{k + 1}",
              note="one trim step, 1.2% of VOUT" if k == 0 else None)
    bottom = ["T7", "LD1", "LD2", "LD3", "VSS"]
    for k in range(4):
        s.res(f"RB{k}", x0 + 120 * k, y0 + 480, 0.35, BOTTOM_LENGTH, bottom[k], bottom[k + 1],
              note="VFB = 1.2 V at code 4" if k == 0 else None)

    # speed-up capacitors, RC matched to each ladder section
    s.cap("C1", 1600, -600, 22, 22, "VOUT", "N75", note="1 pF, 2.65 V at 10.6 V")
    s.cap("C2", 1600, -480, 22, 22, "N75", "MID", note="pair across the top half, mid on N75")
    s.cap("C3", 1600, -360, 18, 18, "MID", "T4", note="0.66 pF, 4.0 V at 10.6 V")
    s.cap("C4", 1600, -240, 29, 29, "T4", "VSS", note="1.7 pF, trimmed for the comparator input")

    # code inverters
    for i in range(3):
        x = 300 + 200 * i
        s.mos("pfet", f"MPI{i}", x, 100, 2, 0.5, f"TRIMB{i}", f"TRIM{i}", "VDD", "VDD")
        s.mos("nfet", f"MNI{i}", x, 200, 1, 0.5, f"TRIMB{i}", f"TRIM{i}", "VSS", "VSS",
              note="static logic, minimum size" if i == 0 else None)

    # 3-to-8 decoder, one NOR3 per code, and tap switches
    for k in range(8):
        literals = [f"TRIMB{i}" if (k >> i) & 1 else f"TRIM{i}" for i in range(3)]
        x = 300 + 220 * k
        y = 400
        select = f"SEL{k}"
        chain = ["VDD", f"DP{k}A", f"DP{k}B", select]
        for j in range(3):
            s.mos("pfet", f"MPD{k}{j}", x, y + 100 * j, 2, 0.5, chain[j + 1], literals[j], chain[j], "VDD",
                  note="three in series" if (k == 0 and j == 0) else None)
        for j in range(3):
            s.mos("nfet", f"MND{k}{j}", x, y + 330 + 80 * j, 1, 0.5, select, literals[j], "VSS", "VSS")
        s.mos("nfet", f"MSW{k}", x, y + 600, 1, 0.5, f"T{k}", select, "VFB", "VSS",
              note="tap switch, 1.2 V source" if k == 0 else None)

    s.write(XSCHEM / "divider.sch", SCRIPT)
    symbol(XSCHEM / "divider.sym", ports, SCRIPT)


def comparator():
    s = Sheet()
    ports = [("VDD", "io"), ("VSS", "io"), ("CLK", "in"), ("EN", "in"), ("INP", "in"), ("INN", "in"),
             ("LOW", "out")]
    add_ports(s, ports)

    # resistor-set bias, off while EN is low
    bias_units = 9
    s.mos("pfet", "MPB", 300, -500, 4, 2, "PBIAS", "PBIAS", "VDD", "VDD", note="W=4 L=2 bias diode, 2.5 uA")
    s.mos("pfet", "MPU", 450, -500, 1, 0.5, "PBIAS", "EN", "VDD", "VDD", note="bias off when EN low")
    nodes = ["PBIAS"] + [f"RB{i}" for i in range(1, bias_units)] + ["BIASOFF"]
    for i in range(bias_units):
        s.res(f"RB{i}", 600 + 100 * i, -500, 0.35, 100, nodes[i], nodes[i + 1],
              note="9 x 100 um, 0.9 MOhm for 2.5 uA" if i == 0 else None)
    s.mos("nfet", "MNEN", 1600, -500, 2, 0.5, "BIASOFF", "EN", "VSS", "VSS", note="EN switch, 2 um")

    # preamplifier, PMOS input at 1.2 V common mode
    s.mos("pfet", "MPT", 300, -250, 4, 2, "PTAIL", "PBIAS", "VDD", "VDD", mult=4, note="4 x MPB, 10 uA tail")
    s.mos("pfet", "MPIP", 500, -250, 40, 4, "XP", "INP", "PTAIL", "VDD",
          note="W=40 L=4, 160 um2 for 1.3 mV pair offset sigma. Well on VDD keeps latch kick off PTAIL")
    s.mos("pfet", "MPIN", 700, -250, 40, 4, "XN", "INN", "PTAIL", "VDD")
    s.mos("nfet", "MNLP", 500, -100, 3, 9, "XP", "XP", "VSS", "VSS", note="diode load W=3 L=9, long for matching")
    s.mos("nfet", "MNXP", 900, -100, 1.5, 9, "XP", "XN", "VSS", "VSS",
          note="cross pair at half the diode width raises the gain")
    s.mos("nfet", "MNLN", 700, -100, 3, 9, "XN", "XN", "VSS", "VSS")
    s.mos("nfet", "MNXN", 1100, -100, 1.5, 9, "XN", "XP", "VSS", "VSS")

    # StrongARM latch, PMOS input, resets low while CLK is low
    s.mos("pfet", "MCI", 300, 100, 2, 0.5, "CLKB", "CLK", "VDD", "VDD", note="clock inverter")
    s.mos("nfet", "MCIN", 300, 200, 1, 0.5, "CLKB", "CLK", "VSS", "VSS")
    s.mos("pfet", "MST", 500, 100, 4, 0.5, "STAIL", "CLKB", "VDD", "VDD", note="latch tail, on while CLK high")
    s.mos("pfet", "MSA", 700, 100, 2, 1, "DA", "XP", "STAIL", "STAIL", note="W=2 L=1, small to limit kickback")
    s.mos("pfet", "MSB", 900, 100, 2, 1, "DB", "XN", "STAIL", "STAIL")
    s.mos("pfet", "MSC", 700, 250, 2, 0.5, "OA", "OB", "DA", "VDD", note="cross pairs, minimum L for speed")
    s.mos("pfet", "MSD", 900, 250, 2, 0.5, "OB", "OA", "DB", "VDD")
    s.mos("nfet", "MSE", 700, 400, 1, 0.5, "OA", "OB", "VSS", "VSS")
    s.mos("nfet", "MSF", 900, 400, 1, 0.5, "OB", "OA", "VSS", "VSS")
    for i, net in enumerate(["OA", "OB", "DA", "DB"]):
        s.mos("nfet", f"MSR{i}", 1100 + 150 * i, 250, 1, 0.5, net, "CLKB", "VSS", "VSS",
              note="reset" if i == 0 else None)

    # equal loads on both latch outputs
    s.mos("pfet", "MAP", 300, 600, 2, 0.5, "SN", "OA", "VDD", "VDD", note="matched output inverters")
    s.mos("nfet", "MAN", 300, 700, 1, 0.5, "SN", "OA", "VSS", "VSS")
    s.mos("pfet", "MBP", 450, 600, 2, 0.5, "RN", "OB", "VDD", "VDD")
    s.mos("nfet", "MBN", 450, 700, 1, 0.5, "RN", "OB", "VSS", "VSS")

    # set-reset latch without series stacks, so no inner node can float
    s.mos("pfet", "MSET", 650, 600, 2, 0.5, "Q", "SN", "VDD", "VDD",
          note="set: pulls Q up while SN is low, 10x the keeper")
    s.mos("pfet", "MRST", 800, 600, 2, 0.5, "QB", "RN", "VDD", "VDD", note="reset: pulls QB up while RN is low")
    s.mos("pfet", "MENQ", 950, 600, 2, 0.5, "QB", "EN", "VDD", "VDD", note="holds QB high, so LOW = 0, while EN is low")
    s.mos("pfet", "MKP0", 1100, 600, 0.42, 2, "QB", "Q", "VDD", "VDD", note="weak keeper pair, L = 2")
    s.mos("nfet", "MKN0", 1100, 700, 0.42, 2, "QB", "Q", "VSS", "VSS")
    s.mos("pfet", "MKP1", 1250, 600, 0.42, 2, "Q", "QB", "VDD", "VDD")
    s.mos("nfet", "MKN1", 1250, 700, 0.42, 2, "Q", "QB", "VSS", "VSS")

    # output buffer
    s.mos("pfet", "MOP", 1600, 600, 4, 0.5, "LOW", "QB", "VDD", "VDD", note="drives the controller input")
    s.mos("nfet", "MON", 1600, 700, 2, 0.5, "LOW", "QB", "VSS", "VSS")

    # latch load
    s.cap("CLA", 1000, 900, 5, 5, "OA", "VSS", left_labels=True)
    s.cap("CLB", 1100, 900, 5, 5, "OB", "VSS", left_labels=True)
    s.text(960, 960, "CLA, CLB 5 x 5 um (about 55 fF): slow the latch's regeneration to about 0.5 ns,\n"
                     "so it cannot flip within one 2 ns simulator step and still decides within 3 ns")

    s.write(XSCHEM / "comparator.sch", SCRIPT)
    symbol(XSCHEM / "comparator.sym", ports, SCRIPT)


def drvreg():
    s = Sheet()
    ports = [("VDD", "io"), ("VSS", "io"), ("VREF", "in"), ("EN", "in"), ("VDRV", "io")]
    add_ports(s, ports)

    # enable
    s.mos("pfet", "MEP", 300, -500, 2, 0.5, "ENB", "EN", "VDD", "VDD", note="static, minimum size")
    s.mos("nfet", "MEN", 300, -400, 1, 0.5, "ENB", "EN", "VSS", "VSS")

    # resistor-set bias
    s.mos("pfet", "MBS", 500, -500, 2, 0.5, "BTOP", "ENB", "VDD", "VDD", note="bias switch, 2 um for a small drop")
    nodes = ["BTOP"] + [f"RBI{i}" for i in range(1, 10)] + ["NBIAS"]
    for i in range(10):
        s.res(f"RBI{i}", 650 + 100 * i, -500, 0.35, 100, nodes[i], nodes[i + 1],
              note="10 x 100 um, 1 MOhm for 2.4 uA" if i == 0 else None)
    s.mos("nfet", "MNB", 1700, -500, 2, 2, "NBIAS", "NBIAS", "VSS", "VSS", note="bias diode, L=2 for matching")
    s.mos("nfet", "MBD", 1850, -500, 1, 0.5, "NBIAS", "ENB", "VSS", "VSS", note="holds the bias off")

    # OTA
    s.mos("nfet", "MNT", 300, -200, 2, 2, "TAIL", "NBIAS", "VSS", "VSS", mult=10,
          note="10 x bias, 24 uA tail for gate slew")
    s.mos("nfet", "MN1", 500, -300, 10, 1, "A", "FB", "TAIL", "VSS", note="W=10 L=1, 10 mV output offset sigma")
    s.mos("nfet", "MN2", 700, -300, 10, 1, "OG", "VREFF", "TAIL", "VSS")
    s.mos("pfet", "MP3", 500, -700, 31, 0.5, "A", "A", "VDD", "VDD",
          note="1/16 of the pass device, balance near 150 uA")
    s.mos("pfet", "MP4", 700, -700, 31, 0.5, "OG", "A", "VDD", "VDD")
    s.res("RBA", 900, -700, 0.35, 200, "A", "OG", note="200 kOhm sets OTA gain and swing")

    # soft start
    reference = ["VREF"] + [f"RS{i}" for i in range(1, 5)] + ["VREFF"]
    for i in range(5):
        s.res(f"RS{i}", 300 + 100 * i, 800, 0.35, 100, reference[i], reference[i + 1],
              note="500 kOhm with CSS, 60 ns" if i == 0 else None)
    s.cap("CSS", 900, 800, 11, 11, "VREFF", "VSS", note="0.26 pF, slow enough to avoid overshoot at start")
    s.mos("nfet", "MSS", 1100, 800, 1, 0.5, "VREFF", "ENB", "VSS", "VSS", note="discharge while EN low")

    # pass device
    s.res("RG", 1100, -300, 5.73, 1, "OG", "PG",
          note="130 Ohm gate stopper, also the loop break for the stability bench")
    s.mos("pfet", "MPP", 1300, -300, 10, 0.5, "VDRV", "PG", "VDD", "VDD", mult=50,
          note="500 um, 1 mA within 50 mV at 3.0 V")
    s.mos("pfet", "MPU", 1500, -300, 2, 0.5, "PG", "EN", "VDD", "VDD", note="pass off while EN low")

    # feedback divider, 16 over 10 units for 2.6 x VREF
    chain = ["VDRV"] + [f"RF{i}" for i in range(1, 16)] + ["FB"] + [f"RF{i}" for i in range(16, 25)] + ["VSS"]
    for i in range(26):
        s.res(f"RF{i}", 300 + 100 * (i % 13), 100 + 120 * (i // 13), 0.35, 20, chain[i], chain[i + 1],
              note="identical 21 kOhm units, 5.7 uA" if i == 0 else None)

    # decoupling
    s.cap("CD", 300, 500, 30, 30, "VDRV", "VSS", mf=165, note="300 pF, 30 pC driver packets droop under 100 mV")

    s.write(XSCHEM / "drvreg.sch", SCRIPT)
    symbol(XSCHEM / "drvreg.sym", ports, SCRIPT)


divider()
comparator()
drvreg()
