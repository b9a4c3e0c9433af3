"""Closed-loop bench of the whole circuit: start-up, regulation, electrode, load steps and re-enable."""

import re
import sys

from . import bench, measure, netlist, raw, stress

PERIOD = 50e-9
ENABLE = 0.2e-6
WINDOW = (8.0e-6, 10.0e-6)
ELECTRODE = 10.0e-6
STEPS = (13.0e-6, 15.0e-6, 17.0e-6)
# ripple at no load and at 10 uA, after half a microsecond for the gear to settle
LIGHT = (13.5e-6, 15.0e-6)
HEAVY = (15.5e-6, 17.0e-6)
DISABLE = 19.0e-6
REENABLE = 19.5e-6
END = 21.0e-6
BAND = 0.02
INSTANCE = "xdut vdd 0 clk en vref trim0 trim1 trim2 vout vd ready cicada_lift"
CONTROL = ["xdut.pump", "xdut.gear0", "xdut.gear1", "xdut.gear2", "xdut.low"]
TRIM_FILE = bench.ROOT / "spice" / "trim_code.spice"

# Start near regulation as the accuracy deck does: the output is held at 10.1 V until RELEASE while
# the gear walks down from 7, then the loop regulates. At 10 uA gear 1 cannot carry the load after
# the release, so the output dips to 9.7 V and the gear boosts back to 2 by 3.7 us. The efficiency
# window starts after that.
START = [bench.ROOT / "spice" / "regulation_start.spice", bench.ROOT / "spice" / "regulation_slices.spice"]
RELEASE = 1.8e-6
EFFICIENCY = (4.0e-6, 6.0e-6)


def held_code():
    match = re.search(r"(?im)^\.param\s+trim_code\s*=\s*(\d+)\s*$", TRIM_FILE.read_text())
    if not match or not 0 <= int(match[1]) <= 7:
        raise bench.BenchError(f"{TRIM_FILE} holds no .param trim_code from 0 to 7")
    return int(match[1])


def trim_levels(code, vdd):
    return [f"dc {vdd * ((code >> bit) & 1)}" for bit in range(3)]


def trim_sources(trim):
    lines = []
    for bit, wave in enumerate(trim):
        lines += [f"vtrim{bit} trim_source{bit} 0 {wave}", f"rtrim{bit} trim_source{bit} trim{bit} 10k"]
    return lines


def sources(vdd, enable, load, trim, electrode):
    """Supply, clock, reference, enable and trim behind real impedances, and the output's load."""
    lines = [
        "* supply, clock, reference, enable, trim",
        f"vsupply supply 0 pwl(0 0 50n {vdd})",
        "rsupply supply vdd 0.5",
        f"vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})",
        "rclock clock_source clk 200",
        "vreference reference_source 0 dc 1.2",
        "rreference reference_source vref 1k",
        f"venable enable_source 0 {enable}",
        "renable enable_source en 1k",
    ]
    lines += trim_sources(trim)
    lines += ["", "* output capacitor and load", "cout vout 0 20p", f"iload vout 0 {load}"]
    if electrode:
        lines += [
            "celectrode electrode 0 2p",
            f"vconnect connect 0 pwl(0 0 {electrode} 0 {electrode + 1e-9} 1)",
            "sconnect vout electrode connect 0 electrode_switch",
            f"vdischarge discharge 0 pwl(0 1 {electrode - 5e-9} 1 {electrode - 4e-9} 0)",
            "sdischarge electrode 0 discharge 0 electrode_switch",
            ".model electrode_switch sw(vt=0.5 vh=0.1 ron=50 roff=1e12)",
        ]
    return "\n".join(lines)


def cold_start(stimulus):
    """The circuit as one instance, starting from zero with the supply ramped."""
    return "\n".join([stimulus, "", INSTANCE])


def regulation_start(context, code, release, pins):
    """The circuit near regulation from the accuracy deck's start levels; pins holds the trim and load sources."""
    text = [f".param trim_code = {code}", f".param release = {release:g}"]
    for path in START:
        text.append(f"* {path.relative_to(bench.ROOT)}\n" + bench.inner_nets(path.read_text(), context.netlist))
    return "\n".join(text + ["* trim pins and load", pins])


def deck(context, title, circuit, end, saved):
    return "\n".join([
        f"* cicada-lift {title} at {context.corner}",
        f".include {context.header}",
        f".include {context.netlist}",
        bench.top_text(context.netlist),
        circuit,
        "",
        "* The operating point of the pump with its floating wells does not converge, so the run starts",
        "* from its initial conditions. A 2 ns step limit keeps the edges resolved. A looser reltol",
        "* (2e-3) let the comparator's latch ring numerically and decide wrongly, so the default stays.",
        f".tran 0.2n {end} 0 2n uic",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        "* d_cosim would cut trtol to 1 and triple the time points",
        "set xtrtol=7",
        "run",
        "rusage time",
        f"write {title}.raw",
        ".endc",
        ".end",
    ])


def attempt(figures, name, function, *arguments, scale=1.0):
    """Measure one figure. A circuit that never does what is measured gives 'failed', and the reason."""
    try:
        figures[name] = function(*arguments) * scale
    except measure.MeasurementError as error:
        print(f"{name}: {error}")
        figures[name] = None


def regulation(vectors, vdd, iload, window):
    time, vout = vectors["time"], raw.voltage(vectors, "vout")
    final = measure.cycle_average(time, vout, *window, PERIOD)
    power = vdd * measure.cycle_average(time, -vectors["i(vsupply)"], *window, PERIOD)
    return {
        "vout_avg_v": final,
        "ripple_mv": measure.peak_to_peak(time, vout, *window) * 1e3,
        "power_mw": power * 1e3,
        "efficiency_pct": 100 * final * iload / power,
    }


def saved(nodes):
    return ["time", "v(vout)", "v(en)", "v(ready)", "i(vsupply)"] + [f"v({node})" for node in CONTROL + nodes]


def devices(context):
    return netlist.devices([context.netlist.read_text(), bench.top_text(context.netlist), INSTANCE + "\n"], "xdut")


def main():
    context = bench.Context()
    code = held_code()
    bench.cosim_link(context.folder)
    trim = trim_levels(code, context.vdd)
    print(f"trim code held: {code}")

    # efficiency point: regulation alone at the row's load, from near regulation
    if "SIGNOFF_ILOAD" in context.environ:
        iload = bench.number(context.environ["SIGNOFF_ILOAD"])
        load = "\n".join(trim_sources(trim) + [f"iload vout 0 dc {iload:g}"])
        circuit = regulation_start(context, code, RELEASE, load)
        text = deck(context, "closedloop", circuit, EFFICIENCY[1], ["time", "v(vout)", "i(vsupply)"])
        bench.run(text, context.folder, "closedloop")
        bench.report(regulation(raw.read(context.folder / "closedloop.raw"), context.vdd, iload, EFFICIENCY))
        return

    iload = 5e-6
    enable = (f"pwl(0 0 {ENABLE} 0 {ENABLE + 1e-9} {context.vdd} {DISABLE} {context.vdd} {DISABLE + 1e-9} 0 "
              f"{REENABLE} 0 {REENABLE + 1e-9} {context.vdd})")
    load = (f"pwl(0 {iload} {STEPS[0]} {iload} {STEPS[0] + 10e-9} 0 {STEPS[1]} 0 {STEPS[1] + 10e-9} {2 * iload} "
            f"{STEPS[2]} {2 * iload} {STEPS[2] + 10e-9} {iload})")
    judged = devices(context)
    stimulus = sources(context.vdd, enable, load, trim, ELECTRODE)
    circuit = cold_start(stimulus)
    bench.run(deck(context, "closedloop", circuit, END, saved(stress.nodes(judged))), context.folder, "closedloop")
    vectors = raw.read(context.folder / "closedloop.raw")
    time, vout = vectors["time"], raw.voltage(vectors, "vout")
    figures = regulation(vectors, context.vdd, iload, WINDOW)
    final = figures["vout_avg_v"]
    attempt(figures, "settle_us", measure.settling_time, time, vout, ENABLE, WINDOW[1], final, BAND, scale=1e6)
    attempt(figures, "recover_us", measure.recovery_time, time, vout, ELECTRODE, STEPS[0], final, BAND, scale=1e6)
    figures["ripple_0ua_mv"] = measure.peak_to_peak(time, vout, *LIGHT) * 1e3
    figures["ripple_10ua_mv"] = measure.peak_to_peak(time, vout, *HEAVY) * 1e3
    figures["reenable_rise_mv"] = (measure.highest(time, vout, REENABLE, END) - final) * 1e3
    worst = stress.stress(vectors, judged)
    print(f"devices judged for stress: {len(judged)}")
    for name, (value, path) in worst.items():
        print(f"worst {name.removesuffix('_v')}: {value:.3f} V at {path}")
        figures[name] = value
    bench.report(figures)

    from . import plot

    plot.closedloop(vectors, context.folder / "closedloop.png", WINDOW, context.corner)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasurementError, raw.RawError, netlist.NetlistError) as error:
        print(f"closedloop failed: {error}", file=sys.stderr)
        sys.exit(1)
