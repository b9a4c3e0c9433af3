"""Model bench: block runs at one corner, the real-number model's parameters fitted to them, and its start-up against the transistors'."""

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import bench, closedloop, measure, netlist, raw

PERIOD = closedloop.PERIOD
ENABLE = closedloop.ENABLE
BAND = closedloop.BAND
ILOAD = 5e-6
MODEL = bench.ROOT / "model"
SOURCES = [MODEL / "tb_model.sv", MODEL / "cicada_lift_model.sv", bench.ROOT / "rtl" / "cicada_ctrl.sv"]

# Slice runs: the weight-1 slice of three pumps, VOUT open, held at 10 V and held at 6 V. The
# pump stops at PARK, and the slice held at 10 V gives its last packet.
SLICE_END = 3.0e-6
PARK = 2.8e-6
SLICE_WINDOW = (1.8e-6, 2.8e-6)
HELD = {"b": 10.0, "c": 6.0}
HELD_AND_OPEN = ("a", "b", "c")

# fixed design values (xschem/dickson.sch, xschem/stack.sch, Dickson stage count, "Inputs")
STAGES = 6
C_D = 1.60e-12
C_E = 1.35e-12
C_VP = 21e-15
ALPHA = 0.92

# The transistors' final output is the average of the last TAIL of their run, which ends TAIL after
# MARGIN times the model's time from enable to its first "low" decision after the start-up
# overshoot, when the loop starts to regulate.
TAIL = 0.8e-6
MARGIN = 1.2
# The model's final output is its average over LONG_FINAL, whole gear cycles and refreshes: the
# last TAIL of its run moves with where its bursts fall, and the 2% band with it, while the
# transistors' tail falls in gear-1 regulation at every corner (doc/model.md).
LONG_FINAL = (10e-6, 40e-6)
EXTENSIONS = 2


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# decks

def header(context, title):
    return "\n".join([f"* cicada-lift model bench: {title} at {context.corner}",
                      f".include {context.header}", f".include {context.netlist}", ""])


def driver_output(text, instance):
    """The flat extraction's net for PH1 of the weight-1 slice: the output of the driver whose input is P1_1."""
    cards = [card.split() for card in netlist._cards(text) if card[:1].lower() == "x"]
    mos = [words for words in cards if any("fet" in word for word in words)]

    def driven(gate):
        outputs = set()
        for words in mos:
            drain, gate_net, source = words[1:4]
            if gate_net.lower() == gate.lower():
                outputs |= {net for net in (drain, source) if net.lower() not in ("vdd", "vss", "vdrv")}
        return outputs

    inner = driven("P1_1")
    outer = set().union(*(driven(net) for net in inner)) if inner else set()
    if len(inner) != 1 or len(outer) != 1:
        raise bench.BenchError(f"no single driver output behind P1_1 in the pump netlist ({inner}, {outer})")
    return f"{instance}.{outer.pop()}"


def slice_levels(instance, vout_start, vdd, context):
    """Start levels of the weight-1 slice as spice/regulation_start.spice sets them, for one output level."""
    lines = [
        f".param vout_{instance} = {vout_start}",
        f".param swing_{instance} = {{0.92 * min(vdd - 0.05, 2.6 * 1.2)}}",
        f".param vd_{instance} = {{(7 * (vout_{instance} + 2 * 1.43) + 4 * (vdd - swing_{instance})) / 11}}",
        f".param gain_{instance} = {{(vd_{instance} - vdd + swing_{instance}) / 7}}",
    ]
    level = lambda k: f"{{vdd - swing_{instance} + {k} * gain_{instance}}}"
    prefix = f"x{instance}"
    ic = [f".ic v({prefix}.vd_1)={{vd_{instance}}} v(vout_{instance})={{vout_{instance}}}"]
    for k in range(1, STAGES + 1):
        ic.append(f".ic v({prefix}.xs_1.n{k})={level(k)} v({prefix}.xs_1.xchain.xd{k}.nw)={level(k)}")
    for k in range(2, 6):
        ic.append(f".ic v({prefix}.xs_1.xchain.m{k})={{({level(k)[1:-1]}) / 2}}")
    ic += [
        f".ic v({prefix}.xs_1.xchain.m6)={{0.63 * ({level(6)[1:-1]})}} v({prefix}.xs_1.xchain.m6u)={{0.26 * ({level(6)[1:-1]})}}",
        f".ic v({prefix}.xs_1.xchain.md)={{(vd_{instance} + vdd) / 2}} v({prefix}.xs_1.xchain.xd7.nw)={{vd_{instance}}}",
        f".ic v({prefix}.xs_1.vs)={{vout_{instance}}} v({prefix}.xs_1.vp)={{vd_{instance}}} v({prefix}.xs_1.vref)={level(3)}",
        f".ic v({prefix}.xs_1.xstack.mr)={{({level(3)[1:-1]} + vdd) / 2}} v({prefix}.xs_1.xstack.vs1)={{vd_{instance}}}",
        f".ic v({prefix}.xs_1.xstack.xds2.nw)={{vout_{instance}}} v({prefix}.xs_1.xstack.xds3.nw)={{vout_{instance}}}",
        f".ic v({prefix}.xs_1.xstack.vm)={level(3)} v({prefix}.xs_1.xstack.pw3)={level(3)}",
    ]
    return "\n".join(lines + [bench.inner_nets("\n".join(ic), context.netlist, prefix)])


def open_guess(vdd):
    """A start a little below the open slice's output, from the stage equations with 1.35 V and 1.5 V drops.

    The open output has no load to come down by, so it must start below its level.
    """
    swing = ALPHA * min(vdd - 0.05, 3.12)
    vd = vdd - 1.35 + STAGES * (swing - 1.35)
    vref = vdd - 1.35 + 2 * (swing - 1.35)
    return 2 * vd - 2 * 1.5 - vref - 0.3


def slice_deck(context):
    """The weight-1 slice of the extracted pump with ideal phases, its drivers on the regulator."""
    vdd = context.vdd
    text = Path(context.netlist).read_text()
    phase_nets = {instance: driver_output(text, f"x{instance}") for instance in ("a", "b")}
    lines = [
        header(context, "slices"),
        f".param vdd = {vdd}",
        "vsupply vdd 0 dc {vdd}",
        "vreference vref 0 dc 1.2",
        "venable en 0 dc {vdd}",
        "xregulator vdd 0 vref en vdrv_regulator drvreg",
        "vsense vdrv_regulator vdrv dc 0",
        "vparked parked 0 dc 0",
        "",
        "* One clock generator in gear 1 drives the weight-1 drivers of the three pumps from its weight-1",
        "* outputs, so the slices see the phases of the circuit. Its other outputs are left unused, so",
        "* a fault in them shows in the start-up alone. PUMP falls just after a rising edge at PARK, as",
        "* the controller's output does.",
        "vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)",
        "rclock clock_source clk 200",
        f"vpump pump 0 pwl(0 {{vdd}} {PARK + 2e-9:g} {{vdd}} {PARK + 3e-9:g} 0)",
        "vgear gear 0 dc {vdd}",
        "xclock vdd 0 clk pump gear parked parked p1 p2 p1_2 p2_2 p1_4 p2_4 cmpclk clkgen",
        "",
    ]
    for instance in ("a", "b", "c"):
        lines.append(f"x{instance} vdd 0 vdrv p1 p2 parked parked parked parked vd_{instance} vout_{instance} pump")
    lines += [
        "",
        "* a: open, b and c held by sources",
        "cout_a vout_a 0 1p",
        f"vhold_b vout_b 0 dc {HELD['b']}",
        f"vhold_c vout_c 0 dc {HELD['c']}",
        "",
        ".ic v(vdd)={vdd} v(vref)=1.2 v(en)={vdd} v(vdrv)={min(vdd - 0.05, 3.12)}",
    ]
    for instance, start in (("a", round(open_guess(vdd), 2)), ("b", HELD["b"]), ("c", HELD["c"])):
        lines.append(slice_levels(instance, start, vdd, context))
    saved = ["v(vout_a)", "v(xa.vd_1)", "v(xb.vd_1)", "v(xc.vd_1)", "i(vhold_b)", "i(vhold_c)", "v(vdrv)", "i(vsense)",
             f"v({phase_nets['a']})", f"v({phase_nets['b']})"]
    lines += [
        "",
        "* same step control as the closed-loop benches",
        f".tran 0.2n {SLICE_END:g} 0 2n uic",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        "run",
        "rusage time",
        "write slices.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines), phase_nets


# the divider's ramp: 0 to 9.9 V from 0.2 to 1.7 us, about the early slope of a start-up, then held
RAMP = (0.2e-6, 1.7e-6)
RAMP_TOP = 9.9
RAMP_END = 2.5e-6
# the regulator's load line, from no load to about what seven running slices draw
REGULATOR_LOAD = 6e-3


OVERDRIVES = {"fine": 2e-3, "coarse": 10e-3}


def decisions(name):
    """Control lines that count wrong decisions and find the slowest one of a comparator, as benches/comparator.sp."""
    clock, feedback, output = f"cmpclk_{name}", f"inn_{name}", f"low_{name}"
    return [
        f"let wrong_{name} = 0",
        f"let slowest_{name} = 0",
        "let edge = 16",
        "while edge < 24",
        "  let edge_time = -1",
        f"  meas tran edge_time when v({clock})=$&half rise=$&edge",
        "  if edge_time < 0",
        "    echo \"error: no comparator clock edge $&edge\"",
        "    quit 1",
        "  end",
        "  let sample_time = edge_time + 20n",
        f"  meas tran feedback find v({feedback}) at=$&edge_time",
        f"  meas tran output find v({output}) at=$&sample_time",
        "  if (1.2 - feedback) * (output - half) < 0",
        f"    let wrong_{name} = wrong_{name} + 1",
        "  else",
        "    let decision = -1",
        f"    meas tran decision trig v({clock}) val=$&half rise=$&edge targ v({output}) val=$&half cross=1 td=$&edge_time",
        "    if decision < 0",
        "      echo \"error: no decision time at edge $&edge\"",
        "      quit 1",
        "    end",
        f"    if decision > slowest_{name}",
        f"      let slowest_{name} = decision",
        "    end",
        "  end",
        "  let edge = edge + 1",
        "end",
        f"echo \"wrong_{name} = $&wrong_{name}\"",
        f"echo \"decision_{name} = $&slowest_{name}\"",
    ]


def comparator_deck(context):
    """Decision times at 2 and 10 mV overdrive, the divider's current, tap and lag, and the regulator's load line."""
    vdd = context.vdd
    code = closedloop.held_code()
    lines = [
        header(context, "comparator"),
        f".param vdd = {vdd}",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vpump pump 0 {vdd}",
        "vgear gear0 0 {vdd}",
        "vref inp 0 1.2",
        "vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)",
        "rclock clock_source clk 200",
        "",
        "* Each comparator has its own clock generator. Its VFB alternates below and above the",
        "* reference, so the latch must flip on every decision.",
    ]
    for name, overdrive in OVERDRIVES.items():
        lines += [
            f"xclock_{name} vdd 0 clk pump gear0 0 0 p1_{name} p2_{name} p3_{name} p4_{name} p5_{name} p6_{name} "
            f"cmpclk_{name} clkgen",
            f"vfb_{name} inn_{name} 0 pulse({1.2 - overdrive:g} {1.2 + overdrive:g} 25n 0.1n 0.1n 49.9n 100n)",
            f"x{name} vdd 0 cmpclk_{name} en inp inn_{name} low_{name} comparator",
            f"cload_{name} low_{name} 0 20f",
        ]
    lines += [
        "",
        "* Divider with the held trim code: one at 10 V for its current and tap, and one loaded as in",
        "* the circuit by the wire and a comparator, ramped as in a start-up and then held",
        "vtop top 0 dc 10",
        *[f"vtrim{bit} trim{bit} 0 dc {vdd * ((code >> bit) & 1)}" for bit in range(3)],
        "xdivider vdd 0 top trim0 trim1 trim2 tap divider",
        f"vramp ramp 0 pwl(0 0 {RAMP[0]:g} 0 {RAMP[1]:g} {RAMP_TOP} {RAMP_END:g} {RAMP_TOP})",
        "xramped vdd 0 ramp trim0 trim1 trim2 ramp_tap divider",
        "cwire ramp_tap 0 15f",
        "xsense_clock vdd 0 clk pump gear0 0 0 sp1_1 sp2_1 sp1_2 sp2_2 sp1_4 sp2_4 sense_clock clkgen",
        "xsense vdd 0 sense_clock en inp ramp_tap sense_low comparator",
        "csense sense_low 0 20f",
        "",
        "* the regulator alone under a DC load, for its output resistance",
        "xregulator vdd 0 inp en vdrv_dc drvreg",
        f"iregulator vdrv_dc 0 dc {REGULATOR_LOAD:g}",
        "",
        f".tran 0.2n {RAMP_END:g} 0 2n",
        ".control",
        "set num_threads=1",
        "op",
        "let divider_current = -i(vtop)",
        "let divider_tap = v(tap)",
        "echo \"divider_current = $&divider_current\"",
        "echo \"divider_tap = $&divider_tap\"",
        "save vdd clk " + " ".join(f"cmpclk_{name} inn_{name} low_{name}" for name in OVERDRIVES) + " ramp ramp_tap vdrv_dc",
        "run",
        f"meas tran ramp_end find v(ramp_tap) at={RAMP[1] + 10e-9:g}",
        f"meas tran ramp_late find v(ramp_tap) at={RAMP_END - 40e-9:g}",
        "echo \"ramp_end = $&ramp_end\"",
        "echo \"ramp_late = $&ramp_late\"",
        "let half = v(vdd)[0] / 2",
    ]
    for name in OVERDRIVES:
        lines += decisions(name)
    lines += [
        "meas tran clock_edge when v(clk)=$&half rise=16",
        "meas tran compare_edge when v(cmpclk_coarse)=$&half rise=16",
        "let sample_delay = compare_edge - clock_edge",
        "echo \"sample_delay = $&sample_delay\"",
        "rusage time",
        f"dc iregulator 0 {REGULATOR_LOAD:g} {REGULATOR_LOAD / 2:g}",
        "let regulator_light = v(vdrv_dc)[0]",
        "let regulator_heavy = v(vdrv_dc)[2]",
        "echo \"regulator_light = $&regulator_light\"",
        "echo \"regulator_heavy = $&regulator_heavy\"",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# the divider from power-up: VDD ramps in 50 ns with the output at 0 V and EN rises at ENABLE, as
# in the cold start; VFB is read once the enabled comparator has kicked it, and at 1.6 us
POWER_UP = (0.3e-6, 1.6e-6)


def enable_source():
    """EN rising at ENABLE behind 1 kOhm, as in the closed-loop deck."""
    return [f"venable enable_source 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + 1e-9:g} {{vdd}})",
            "renable enable_source en 1k"]


def divider_start_deck(context):
    """The divider and its comparator from a cold start, for the error that the supply ramp leaves on VFB."""
    vdd = context.vdd
    code = closedloop.held_code()
    lines = [
        header(context, "divider from power-up"),
        f".param vdd = {vdd}",
        "vsupply supply 0 pwl(0 0 50n {vdd})",
        "rsupply supply vdd 0.5",
        "vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)",
        "rclock clock_source clk 200",
        "vreference reference_source 0 dc 1.2",
        "rreference reference_source vref 1k",
        *enable_source(),
        "vpump pump 0 dc 0",
        *closedloop.trim_sources(closedloop.trim_levels(code, vdd)),
        "xdivider vdd 0 0 trim0 trim1 trim2 vfb divider",
        "cwire vfb 0 15f",
        "xclock vdd 0 clk pump 0 0 0 p1_1 p2_1 p1_2 p2_2 p1_4 p2_4 cmpclk clkgen",
        "xcomparator vdd 0 cmpclk en vref vfb low comparator",
        "",
        f".tran 0.2n {POWER_UP[1] + 50e-9:g} 0 2n uic",
        ".control",
        "set num_threads=1",
        "save vfb",
        "run",
        f"meas tran start_early find v(vfb) at={POWER_UP[0]:g}",
        f"meas tran start_late find v(vfb) at={POWER_UP[1]:g}",
        "echo \"start_early = $&start_early\"",
        "echo \"start_late = $&start_late\"",
        "rusage time",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# drvreg from its enable edge under the load of the seven slices of a start-up, a resistor that
# draws their current at the slice run's VDRV (a current sink would pull VDRV below ground
# before it rises), with the supply ramped as in the cold start
REGULATOR_START_END = 1.6e-6
RAMP_POINTS = (0.1, 0.9)


def regulator_start_deck(context, load):
    """drvreg alone from a cold start, enabled at ENABLE behind 1 kOhm, with a load resistor."""
    vdd = context.vdd
    lines = [
        header(context, "regulator from enable"),
        f".param vdd = {vdd}",
        "vsupply supply 0 pwl(0 0 50n {vdd})",
        "rsupply supply vdd 0.5",
        "vreference reference_source 0 dc 1.2",
        "rreference reference_source vref 1k",
        *enable_source(),
        "xregulator vdd 0 vref en vdrv drvreg",
        f"rload vdrv 0 {load:g}",
        "",
        f".tran 0.2n {REGULATOR_START_END:g} 0 2n uic",
        ".control",
        "set num_threads=1",
        "save vdrv",
        "run",
        f"meas tran vdrv_final avg v(vdrv) from={REGULATOR_START_END - 0.2e-6:g} to={REGULATOR_START_END:g}",
        "let low_level = vdrv_final * " + f"{RAMP_POINTS[0]}",
        "let high_level = vdrv_final * " + f"{RAMP_POINTS[1]}",
        "meas tran ramp_low when v(vdrv)=$&low_level rise=1",
        "meas tran ramp_high when v(vdrv)=$&high_level rise=1",
        "echo \"vdrv_final = $&vdrv_final\"",
        "echo \"ramp_low = $&ramp_low\"",
        "echo \"ramp_high = $&ramp_high\"",
        "rusage time",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def regulator_ramp(log):
    """drvreg's delay after enable and its rise time, as a straight ramp through its 10 and 90% points."""
    low, high = echoed(log, "ramp_low"), echoed(log, "ramp_high")
    if not ENABLE < low < high:
        raise ModelError(f"drvreg's output does not rise after enable ({low:g} s, {high:g} s)")
    rise = (high - low) / (RAMP_POINTS[1] - RAMP_POINTS[0])
    delay = low - RAMP_POINTS[0] * rise - ENABLE
    print(f"regulator: {echoed(log, 'vdrv_final'):.4f} V loaded, 10% at {low * 1e6:.3f} us and 90% at {high * 1e6:.3f} us "
          f"after a cold start with enable at {ENABLE * 1e6:g} us")
    return max(delay, 0.0), rise


def divider_start(log):
    """VFB's error at ENABLE after a cold start, in volts of output, and its time constant.

    The error is read after the comparator is enabled, which adds to it, and is taken back to
    ENABLE along its decay.
    """
    ratio = echoed(log, "divider_tap") / 10.0
    early, late = echoed(log, "start_early"), echoed(log, "start_late")
    print(f"divider: VFB {early * 1e3:.1f} mV at {POWER_UP[0] * 1e6:g} us and {late * 1e3:.1f} mV at "
          f"{POWER_UP[1] * 1e6:g} us after a cold start with the output at 0 V")
    if abs(early) < 1e-3 or early * late <= 0 or abs(late) >= abs(early):
        return 0.0, 0.0
    tau = (POWER_UP[1] - POWER_UP[0]) / np.log(early / late)
    return early / ratio * np.exp((POWER_UP[0] - ENABLE) / tau), tau


def startup_deck(context, end):
    """The closed-loop circuit from a cold start, enabled at ENABLE, 5 uA, held trim code, no electrode."""
    code = closedloop.held_code()
    enable = f"pwl(0 0 {ENABLE} 0 {ENABLE + 1e-9} {context.vdd})"
    stimulus = closedloop.sources(context.vdd, enable, f"dc {ILOAD}", closedloop.trim_levels(code, context.vdd), None)
    saved = ["time", "v(vout)", "v(ready)", "i(vsupply)", "v(xdut.vfb)", "v(xdut.vdrv)"] + \
        [f"v({node})" for node in closedloop.CONTROL]
    return closedloop.deck(context, "startup", closedloop.cold_start(stimulus), end, saved)


# ---------------------------------------------------------------------------------------------
# figures of the block runs

def echoed(text, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        raise bench.BenchError(f"no '{name} =' line in the log")
    return float(match[1])


def slice_points(vectors, phase_net, window):
    """Operating points of the weight-1 slice, (load current, VOUT, VD), and the driver's levels."""
    time = vectors["time"]

    def average(name):
        return measure.cycle_average(time, vectors[name], *window, PERIOD)

    points = [(0.0, average("v(vout_a)"), average("v(xa.vd_1)"))]
    for instance in ("b", "c"):
        # the holding source takes in what the slice delivers
        current = average(f"i(vhold_{instance})")
        points.append((current, HELD[instance], average(f"v(x{instance}.vd_1)")))
    phase = vectors[f"v({phase_net})"]
    inside = (time >= window[0]) & (time <= window[1])
    swing = float(np.percentile(phase[inside], 98) - np.percentile(phase[inside], 2))
    return points, average("v(vdrv)"), swing, average("i(vsense)") / len(HELD_AND_OPEN)


def last_packet(vectors, phase_net, window, park, end):
    """Extra charge of the last packet of the slice held at 10 V, over a steady packet.

    From four periods before PARK to the end of the run, the charge into the holding source less
    one steady packet for each charging phase that the slice's PH1 ran.
    """
    time, current = vectors["time"], vectors["i(vhold_b)"]
    steady = measure.cycle_average(time, current, *window, PERIOD) * PERIOD
    if steady <= 0:
        raise ModelError("the slice held at 10 V delivers no charge")
    start = park - 4 * PERIOD
    inside = (time >= start) & (time <= end)
    total = float(np.trapezoid(current[inside], time[inside]))
    phase = vectors[f"v({phase_net})"][inside]
    high = phase > 0.5 * (phase.max() + phase.min())
    pulses = int(np.count_nonzero(high[1:] & ~high[:-1])) + int(high[0])
    return (total - pulses * steady) / steady


def divider_dynamics(log):
    """Lag of the loaded divider after a ramp, as a kick per volt of output and its time constant.

    The model's error e of VFB from its resistive share follows de/dt = -e / tau + kick x tap x
    dVOUT/dt, so after a long ramp of slope s it is kick x tap x s x tau, and once the output
    holds still it decays with tau.
    """
    ratio = echoed(log, "divider_tap") / 10.0
    target = ratio * RAMP_TOP
    end = echoed(log, "ramp_end") - target
    late = echoed(log, "ramp_late") - target
    hold = RAMP_END - 40e-9 - RAMP[1] - 10e-9
    print(f"divider: {end * 1e3:.2f} mV off its share at the end of the ramp, {late * 1e3:.2f} mV at the end of the hold")
    # an error within a millivolt, or one that does not decay, is left out of the model
    if abs(end) < 1e-3 or end * late <= 0 or abs(late) >= abs(end):
        return 0.0, 0.0
    tau = hold / np.log(end / late)
    slope = RAMP_TOP / (RAMP[1] - RAMP[0])
    return end / (ratio * slope * tau), tau


def drift(vectors, name, window):
    """Change per microsecond between the two halves of the window."""
    time, values = vectors["time"], vectors[name]
    middle = (window[0] + window[1]) / 2
    first = measure.cycle_average(time, values, window[0], middle, PERIOD)
    second = measure.cycle_average(time, values, middle, window[1], PERIOD)
    return (second - first) / ((window[1] - window[0]) / 2) * 1e-6


# ---------------------------------------------------------------------------------------------
# fit

def chain_charges(output, vd, vref):
    """Charge per cycle through diodes 1 to 3 and 4 to 7 of the chain for an output packet.

    The stage takes twice the packet and VP's parasitic charge from VD, and the half that VP
    gives back into N3 in the charging phase goes up the upper diodes again.
    """
    parasitic = C_VP * np.maximum(vd - vref, 0.0)
    return output, 2 * output + parasitic


def fit(points, vdd, v_swing):
    """Model parameters from the slice's operating points.

    With complete transfers, node k's low level is VDD - Vd + (k - 1)(S - Vd) less the charges of
    diodes 1 to k over Cn, and VD = VDD - Vd + N (S - Vd) - (sum of diodes 1 to 6) / Cn -
    (diode 7) / C_D. The stage gives VOUT = 2 VD - 2 Vd_s - Vref - R_STACK I with Vref on N3's
    low level (Dickson stage count, "Stacking stage levels").
    """
    currents = np.array([p[0] for p in points])
    vout = np.array([p[1] for p in points])
    vd = np.array([p[2] for p in points])
    packet = currents * PERIOD
    swing = ALPHA * v_swing
    vref = np.full(len(points), vdd + 2 * swing - 3.0)
    for _ in range(8):
        lower, upper = chain_charges(packet, vd, vref)
        slope, vd_open = np.polyfit(3 * lower + 3 * upper, vd + upper / C_D, 1)
        if slope >= 0:
            raise ModelError(f"the chain's fitted node capacitance is not positive (slope {slope:g} V/C)")
        c_node = -1 / slope
        v_diode = (vdd + STAGES * swing - vd_open) / (STAGES + 1)
        vref = vdd - v_diode + 2 * (swing - v_diode) - 3 * lower / c_node
    loss = 2 * vd - vref - vout
    slope, offset = np.polyfit(currents, loss, 1)
    if slope <= 0:
        raise ModelError(f"the stage's fitted output resistance is not positive ({slope:g})")
    return {
        "V_SWING": v_swing,
        "V_DIODE": v_diode,
        "C_NODE": c_node,
        "V_DIODE_STACK": offset / 2,
        "R_STACK": slope,
    }


# ---------------------------------------------------------------------------------------------
# model runs

def parameter_text(parameters):
    return ",\n".join(f"    .{name}({value:.6g})" for name, value in parameters.items()) + "\n"


def compile_model(folder, parameters):
    (folder / "model_parameters.svh").write_text(parameter_text(parameters))
    return compile_image(folder)


def compile_image(folder):
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image)] + [str(s) for s in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image


def run_model(image, folder, name, end, iload=ILOAD, electrode=None, trim=None):
    trace = folder / f"{name}.trace"
    arguments = ["vvp", "-n", str(image), f"+end_ns={end * 1e9:.1f}", f"+enable_ns={ENABLE * 1e9:.1f}",
                 f"+iload={iload:g}", f"+trace={trace}", f"+trim={closedloop.held_code() if trim is None else trim}"]
    if electrode is not None:
        arguments.append(f"+electrode_ns={electrode * 1e9:.1f}")
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or not trace.is_file():
        raise ModelError(f"vvp failed: {(done.stdout + done.stderr).strip()[:400]}")
    return read_trace(trace)


def read_trace(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if values.ndim != 2 or len(values) < 2:
        raise ModelError(f"{path} holds no trace")
    return {name: values[:, column] for column, name in enumerate(names)}


def regulating(time, low, ready):
    """Time of the first "low" decision after READY, when the output is back down from the overshoot."""
    after = np.nonzero((np.asarray(ready) > 0.5) & (np.asarray(low) > 0.5))[0]
    if len(after) == 0:
        raise ModelError("the loop never comes back down to regulate")
    return float(time[after[0]])


def startup(time, vout, end, final=None):
    """Settling time from enable into the 2% band around the final output, by default the average of the last TAIL of the run."""
    end = min(end, float(time[-1]))
    if final is None:
        final = measure.cycle_average(time, vout, end - TAIL, end, PERIOD)
    return measure.settling_time(time, vout, ENABLE, end, final, BAND), final


# ---------------------------------------------------------------------------------------------

def cpu_seconds():
    children = __import__("resource").getrusage(__import__("resource").RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def main():
    context = bench.Context()
    folder = context.folder
    started = time.time()
    figures = {}

    # comparator and divider
    log = bench.run(comparator_deck(context), folder, "comparator")
    for name, overdrive in OVERDRIVES.items():
        print(f"comparator: {echoed(log, f'wrong_{name}'):g} wrong decisions of 8 at {overdrive * 1e3:g} mV, "
              f"slowest right one {echoed(log, f'decision_{name}') * 1e9:.2f} ns")
    # A start-up steps VFB by about 10 mV a cycle, so the model takes the decision time at 10 mV.
    decision = echoed(log, "decision_coarse")
    sample = echoed(log, "sample_delay")
    divider_current = echoed(log, "divider_current")
    print(f"comparator: CMPCLK {sample * 1e9:.2f} ns after CLK")
    print(f"divider: {divider_current * 1e6:.3f} uA at 10 V, tap {echoed(log, 'divider_tap'):.5f} V")
    kick, tau = divider_dynamics(log)
    log += bench.run(divider_start_deck(context), folder, "divider_start")
    start_error, start_tau = divider_start(log)
    light, heavy = echoed(log, "regulator_light"), echoed(log, "regulator_heavy")
    print(f"regulator: {light:.4f} V at no load, {heavy:.4f} V at {REGULATOR_LOAD * 1e3:g} mA DC "
          f"({(light - heavy) / REGULATOR_LOAD:.1f} Ohm)")

    # slice and driver
    text, phase_nets = slice_deck(context)
    bench.run(text, folder, "slices")
    vectors = raw.read(folder / "slices.raw")
    points, vdrv, v_swing, slice_current = slice_points(vectors, phase_nets["a"], SLICE_WINDOW)
    for current, vout, vd in points:
        print(f"slice point: load {current * 1e6:.3f} uA, VOUT {vout:.4f} V, VD {vd:.4f} V")
    print(f"driver: VDRV {vdrv:.4f} V, phase swing {v_swing:.4f} V, {slice_current * 1e3:.3f} mA a running slice")
    for name in ("v(vout_a)", "v(xa.vd_1)", "v(xb.vd_1)", "v(xc.vd_1)"):
        print(f"slice drift {name}: {drift(vectors, name, SLICE_WINDOW):.2f} V/us")

    # The drivers draw their current in pulses, under which drvreg sits well below its DC load
    # line (the slice run's level holds that offset), but each slice more pulls it down by its
    # DC resistance, not by the chord from no load through the slice run (doc/model.md).
    regulator = (light - heavy) / REGULATOR_LOAD
    print(f"regulator: {regulator:.1f} Ohm DC, {(light - vdrv) / (len(HELD_AND_OPEN) * slice_current):.1f} Ohm "
          f"from no load to the slice run's {len(HELD_AND_OPEN)} slices")
    log += bench.run(regulator_start_deck(context, vdrv / (7 * slice_current)), folder, "regulator_start")
    drv_delay, drv_rise = regulator_ramp(log)

    parameters = {"VDD": context.vdd}
    parameters.update(fit(points, context.vdd, v_swing))
    parameters.update({
        "R_DIVIDER": 10.0 / divider_current,
        "T_SAMPLE": sample,
        "T_DECISION": decision,
        "DIVIDER_KICK": kick,
        "TAU_DIVIDER": tau,
        "DIVIDER_START": start_error,
        "TAU_START": start_tau,
        "LAST_PACKET": last_packet(vectors, phase_nets["b"], SLICE_WINDOW, PARK, SLICE_END),
        "I_SLICE": slice_current,
        "R_REGULATOR": regulator,
        "DRV_DELAY": drv_delay,
        "DRV_RISE": drv_rise,
    })
    for name, value in parameters.items():
        print(f"fitted {name} = {value:.6g}")

    # model start-up, with a long run for the end of the transistor run
    image = compile_model(folder, parameters)
    long = run_model(image, folder, "model_long", LONG_FINAL[1])
    model_final = measure.cycle_average(long["time"], long["vout"], *LONG_FINAL, PERIOD)
    regulates = regulating(long["time"], long["low"], long["ready"])
    end = ENABLE + MARGIN * (regulates - ENABLE) + TAIL
    print(f"model: regulates from {regulates * 1e6:.3f} us")

    # Transistors from a cold start. A run that ends before they regulate is run again twice as
    # long, at most EXTENSIONS times, and after that the row has no figure.
    bench.cosim_link(folder)
    transistor_time = None
    for extension in range(EXTENSIONS + 1):
        bench.run(startup_deck(context, end), folder, "startup")
        vectors = raw.read(folder / "startup.raw")
        time_points, vout = vectors["time"], raw.voltage(vectors, "vout")
        try:
            transistor_regulates = regulating(time_points, raw.voltage(vectors, "xdut.low") > context.vdd / 2,
                                              raw.voltage(vectors, "ready") > context.vdd / 2)
        except ModelError:
            transistor_regulates = end
        if transistor_regulates <= end - TAIL:
            transistor_time, transistor_final = startup(time_points, vout, end)
            print(f"transistors: regulate from {transistor_regulates * 1e6:.3f} us, settled at "
                  f"{transistor_time * 1e6:.3f} us to {transistor_final:.4f} V in a run to {end * 1e6:.2f} us")
            break
        print(f"transistors: not regulating before the final window of a run to {end * 1e6:.2f} us")
        end = ENABLE + 2 * (end - ENABLE)

    trace = run_model(image, folder, "model", end)
    model_time, model_final = startup(trace["time"], trace["vout"], end, model_final)
    tail_time, tail_final = startup(trace["time"], trace["vout"], end)
    print(f"model: settled at {model_time * 1e6:.3f} us to {model_final:.4f} V, its average from "
          f"{LONG_FINAL[0] * 1e6:g} to {LONG_FINAL[1] * 1e6:g} us, in a run to {end * 1e6:.2f} us "
          f"(printed, not judged: {tail_time * 1e6:.3f} us to {tail_final:.4f} V, the run's last {TAIL * 1e6:g} us)")
    print(f"bench: {cpu_seconds() / 60:.2f} CPU-minutes in simulators, {(time.time() - started) / 60:.2f} minutes")

    figures["model_startup_us"] = model_time * 1e6
    if transistor_time is None:
        figures["transistor_startup_us"] = None
        figures["startup_error_pct"] = None
    else:
        figures["transistor_startup_us"] = transistor_time * 1e6
        figures["startup_error_pct"] = 100 * abs(model_time - transistor_time) / transistor_time
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ModelError, measure.MeasurementError, raw.RawError, netlist.NetlistError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
