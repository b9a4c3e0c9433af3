# Real-number model

`model/cicada_lift_model.sv` is a SystemVerilog model of cicada-lift with `real` nodes that steps once per clock phase (25 ns) and moves charge, not current. The controller inside it is the RTL of `rtl/cicada_ctrl.sv`, instantiated as it is, so the model runs the same gear law and pulse skipping as the silicon. It serves the controller's logic bench and quick studies of the loop (load regulation, ripple over a millisecond), and the `model` bench of `signoff/cicada_lift.toml` checks its start-up time against the transistors at every corner.

## Ports

| port | direction | type | function |
|---|---|---|---|
| clk | in | logic | 20 MHz clock, 50% duty |
| en | in | logic | enable; low resets the controller and parks the pump |
| trim | in | logic [2:0] | trim code of the divider |
| electrode | in | logic | a rising edge switches a discharged 2 pF electrode onto VOUT, where it stays |
| iload | in | real | DC load current on VOUT in A |
| vout | out | real | output voltage |
| low | out | logic | comparator decision (1 asks for a packet) |
| pump, gear, ready | out | logic | the controller's outputs |

The testbench `model/tb_model.sv` wraps it with plusargs for the run length, enable time, load, trim code and electrode time, and writes VOUT and the controller's outputs once a phase to a trace file. Its parameter overrides come from `model_parameters.svh` on the include path, so a run at a corner needs only that file. The ones fitted by the bench are kept per corner in `model/corners/`.

## Equations

Each of the three slice groups (weight 1, 2 and 4) is one slice whose charges are multiplied by the weight where they reach VOUT. A slice keeps seven states: the low levels of its six Dickson nodes, its output VD and the voltage on Ce. The groups that run in a cycle are those that the controller's PUMP and GEAR registered one clock edge earlier, because the clock generator registers them once more. That gives the timing of doc/control.md ("Pulse-skipping loop and gear law"): a decision about 18 ns into phase 1 (CMPCLK plus the comparator's decision time, both from the comparator run), registered at the next rising edge, and a packet in phase 2 of the cycle after.

Chain. A phase edge lifts a node by S = ALPHA x V_SWING (Dickson stage count, "Inputs"). In phase 1 the odd diodes conduct (VDD into N1, N2 into N3, N4 into N5, N6 into VD), in phase 2 the even ones, and each transfer runs to completion between the two capacitances:

    q = Cs x max(0, V_high(k-1) - Vd - V_low(k))

with Cs the series capacitance of the two nodes (C_NODE / 2 inside the chain, C_NODE from VDD, C_NODE and C_D in series into VD). In steady state this gives the Dickson output VD = VDD - Vd + N (S - Vd) less the charges of diodes 1 to 6 over C_NODE and that of diode 7 over C_D.

Stacking stage (Dickson stage count, "Stacking stage levels"). In phase 1 D_S2 charges Ce from VD towards VD - Vd_s - Vref, with Vref on N3's low level, and the bottom plate's charge (the packet plus VP's parasitic C_VP x (VD - Vref)) goes back into N3. In phase 2 T1 lifts VP to VD and D_S3 passes VS = VD + Vce to the output:

    q_charge = eta x C_E x max(0, VD - Vd_s - Vref - Vce)
    q_out    = eta x C_E x max(0, VD + Vce - Vd_s - VOUT)

with eta = 2 / (R_STACK x C_E x f + 1), so that the steady stage gives VOUT = 2 VD - 2 Vd_s - Vref - R_STACK x I. VD pays q_out and VP's parasitic in phase 2. A group that parks leaves PH1 low and T1 on, and gives one more packet of LAST_PACKET times its last one (doc/control.md, "Packets measured in the closed loop"), limited only by the charge on Ce. While a group stays parked, T1 keeps Ce on VD, and D_S3, which the last packet left just conducting, keeps VS as far above VOUT as that packet left it while VOUT droops, so the group's Ce and C_D in series add to the output's capacitance. Without this the model's output drooped 0.41 V/us between bursts at tt against the transistors' 0.31 V/us. While VD stands more than two stage drops above VOUT, D_S2 and D_S3 pass charge straight through in either phase, which is how VOUT leaves 0 V at power-up.

Driver rail. The phases swing to VDRV, and drvreg's output falls with the load of the drivers. The swing of a cycle is r(t) x (V_SWING - R_REGULATOR x I_SLICE x (n - 3)), with n the slices that run in it and 3 the slices of the slice run that measured V_SWING. Under the drivers' pulses drvreg sits well below its DC load line (at tt 3.084 V with three slices running against 3.143 V for the same average current from the DC sweep); V_SWING holds that offset, and each slice beyond the slice run's pulls the rail down by drvreg's DC resistance R_REGULATOR. Under the seven slices of a start-up the transistors' VDRV sits about 40 mV below the slice run's at tt and ff_hot, which this gives, where the chord from no load through the slice run gave 110 to 145 mV. r(t) is drvreg's rise after EN: 0 for DRV_DELAY, then a straight ramp to 1 in DRV_RISE. In the transistors' cold start VDRV stays near 0.1 V for about 0.27 us after EN and reaches 3.0 V 0.65 to 0.8 us after it (tt and ff_hot). The ramp restarts at every rising edge of EN, as if VDRV had fallen to 0 V while EN was low (drvreg turns its bias and pass device off then); the transistors' VDRV after a short low pulse of EN was not measured.

Output. VOUT holds C_OUT (20 pF) and, after the electrode's edge, 2 pF more, which first share its charge. Every phase it loses (iload + VOUT / R_DIVIDER) x 25 ns.

Divider and comparator. VFB is VOUT times the resistive share of the trim code's tap (the string of `xschem/divider.sch`, with the heads of spice/regulation_start.spice), plus two errors. The first follows de/dt = -e / TAU_DIVIDER + DIVIDER_KICK x tap x dVOUT/dt, the ladder's lag or lead behind a moving output. The second is what the supply ramp at power-up and the comparator's first decisions leave on the ladder, DIVIDER_START (in volts of output) at 0.2 us, decaying with TAU_START. It matters more than one would expect: in the transistors' start-up at ff_hot VFB still reads 0.22 V of output high at 2.6 us, when the output crosses 10 V, so the loop stops pumping early. The comparator samples VFB at T_SAMPLE after the rising edge and sets LOW after T_DECISION.

## Parameters and their fit

The `model` bench (`python3 -m cicada_lift.model`) fits the parameters at each corner from four runs of the blocks, on the sign-off's netlists (our extraction of the pump, the other blocks as schematic):

| run | what it simulates | what it gives |
|---|---|---|
| divider from power-up | the divider and a comparator from a cold start with the output at 0 V, VDD ramped in 50 ns, EN rising at 0.2 us behind 1 kOhm and the trim pins behind 10 kOhm, as in the closed-loop deck | DIVIDER_START and TAU_START, from VFB at 0.3 and 1.6 us, taken back to 0.2 us along the decay; with EN held low, as before, the error at 1.0 us read 0.35 V of output at tt against 0.46 V |
| comparator | two comparators, each behind its own clock generator, deciding at 2 and 10 mV of overdrive as in benches/comparator.sp; the divider at 10 V; a second divider with a comparator as its load, ramped from 0 to 9.9 V in 1.5 us and held; drvreg alone at no load and 6 mA | T_SAMPLE (CMPCLK after CLK), T_DECISION (the slowest right decision at 10 mV, since a start-up steps VFB by about that much a cycle), R_DIVIDER, DIVIDER_KICK and TAU_DIVIDER, R_REGULATOR (drvreg's DC resistance) |
| regulator from enable | drvreg alone from a cold start, EN rising at 0.2 us behind 1 kOhm, loaded by a resistor that draws seven slices' current at the slice run's VDRV | DRV_DELAY and DRV_RISE, from the times at which VDRV passes 10 and 90 % of its level |
| slices | three extracted pumps whose weight-1 slices run from the weight-1 outputs of one clock generator in gear 1 (its other outputs unused), drivers on drvreg, started near their levels by `.ic`; VOUT open, held at 10 V and held at 6 V, averaged from 1.8 to 2.8 us; PUMP falls at 2.8 us | V_SWING (the phase's swing), I_SLICE (drvreg's current a slice), V_DIODE and C_NODE (from VD at the three points), V_DIODE_STACK and R_STACK (from VOUT), LAST_PACKET (what the slice held at 10 V gives after the stop, over a steady packet) |
| start-up | the closed-loop circuit of cicada_lift/closedloop.py from a cold start, enable at 0.2 us, 5 uA, held trim code, no electrode | the transistors' start-up time |
| model | the model with these parameters, to 40 us | its start-up time, and its final output as its average from 10 to 40 us |

C_D (1.6 pF), C_E (1.35 pF), C_VP (21 fF, doc/stage_count.md), ALPHA (0.92) and C_OUT are fixed. The fit solves the steady state of the model's own equations, so the model reproduces the three slice points, and `tests/test_model.py` checks that it recovers parameters from points made by those equations.

## What was tried

The first cut fitted a lumped chain (open-circuit VD and one output resistance) and took the model's loop timing and divider as ideal. Each step below was checked against the transistors' start-up on the extraction, read from the runs under `/work/runs/s5/model`, the last four from those under `/work/runs/s26` (issue 26, doc/failures.md, "Model start-up against the transistors").

| change | why | effect on the start-up |
|---|---|---|
| six chain nodes and VD as states, the chain's node capacitance fitted | the chain's charge storage sets the early ramp; the fitted C_NODE (2.7 to 4.1 pF) is two to three times the drawn 1.3 pF, which we have not explained | ramp shape right, level within 0.5 V |
| the stage's bottom-plate charge back into N3 | Vref sits on N3's low level through T3 | the chain's fit needs it to close |
| clock generator in the slice runs | with ideal phases the last packet was 5% above a steady one, with the clock generator 140% at tt | overshoot at tt from 10.15 to 10.33 V against 10.29 V |
| last packet capped by the stage diode's overdrive, then only by Ce's charge | the cap held the bonus to about 0.6 of a packet where the transistors give about 3.7 at ss_cold | ss_cold from 14.8 to about 7% off line, ff_hot from 4 to 27% off line |
| divider lag from a ramp run, then the power-up error from a cold-start run | in the circuit VFB leads VOUT by 1.1 V of output at 0.2 us and still by 0.22 V at the crossing at ff_hot | ff_hot back to about 2% off line |
| drvreg droop with the running slices, from the DC load line and then from the chord to the slice run | VDRV under seven slices is 60 to 70 mV below the slice run's | DC line: ramp still ahead; chord: ramp behind at tt |
| decision time at 10 mV in place of 2 mV | at ff_cold the comparator takes up to 255 ns and decides wrongly at 2 mV, but a start-up steps VFB by about 10 mV a cycle | ff_cold decision 4 ns |
| drvreg's DC resistance beyond the slice run's slices, and its rise after EN from a run of drvreg alone | the chord overstated the droop under seven slices by 70 to 110 mV, and VDRV rises only 0.3 us after EN | ramp on the transistors' from 1 us on at tt, ss_cold and ff_hot |
| the divider's power-up error read with the comparator enabled | EN held low in that run left out the comparator's kick on VFB | error at 1 us 0.46 V of output at tt, as in the transistors' 0.48 V |
| a parked group's Ce following the output down through D_S3 | the output drooped 0.41 V/us between bursts at tt against the transistors' 0.31 V/us | droop 0.33 V/us, gears walk down as the transistors' |
| the model's final output from its own run to 40 us | the last 0.8 us of its run moved by 30 to 50 mV with where its bursts fell | tt from 32.8 to 4.9% on the same run |

"Off line" means the model rerun on a bench run's recorded transistor start-up with changed parameters, not a bench figure.

## Results of the model bench

Each corner was run by the CI run of commit 162e616 (`signoff run signoff/cicada_lift.toml`, eight cores, doc/runs.md), our extraction of the pump with the other blocks as schematic, and gave the same figures as `signoff sim` run `/work/runs/s26/a3b_model`. Start-up times are from enable (0.2 us) into the 2% band around the final output: for the transistors the average of the last 0.8 us of their run, for the model its average from 10 to 40 us. CPU time is that of ngspice, iverilog and vvp as the bench prints it, with eight simulators side by side.

| corner | model_startup_us | transistor_startup_us | startup_error_pct | row (at most 15%) | CPU-minutes |
|---|---|---|---|---|---|
| tt | 3.853 | 3.674 | 4.86 | met | 10.05 |
| ss_cold | 5.755 | 5.912 | 2.66 | met | 10.88 |
| ff_hot | 2.784 | 2.760 | 0.89 | met | 10.88 |
| ff_cold | 3.595 | 3.708 | 3.04 | met | 9.85 |

The bench also prints, not judged, the model's start-up with the last 0.8 us of its run as its final output, the measure before issue 26: 4.878, 5.304, 2.876 and 3.626 us, which would give 32.8 % at tt. Of the CPU time, the comparator run (with the divider and drvreg) takes 1.4 to 2.0 minutes, the divider from power-up 6 to 12 seconds and drvreg from enable under a second, the slice runs 5.0 to 5.4 minutes and the transistors' start-up 3.0 to 4.1 minutes; every corner is above the budget of 8 CPU-minutes. The transistor start-up figures differ from the closed-loop bench's (2.66 us at ff_hot and 5.89 us at ss_cold in the same CI run), because that bench takes its final output from 8 to 10 us and this one from the last 0.8 us of a run that ends 0.8 us after 1.2 times the model's time to regulate.

The fitted parameters of these runs are below and in `model/corners/`; the model's defaults are those at tt.

| parameter | unit | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| VDD | V | 3.3 | 3 | 3.6 | 3.6 |
| V_SWING | V | 3.114 | 2.997 | 3.12 | 3.142 |
| V_DIODE | V | 1.321 | 1.36 | 1.23 | 1.316 |
| C_NODE | pF | 3.23 | 2.983 | 4.053 | 4.582 |
| V_DIODE_STACK | V | 1.413 | 1.44 | 1.509 | 1.528 |
| R_STACK | kOhm | 123 | 289.4 | 57.26 | 90.55 |
| R_DIVIDER | MOhm | 3.217 | 2.62 | 3.916 | 3.742 |
| T_SAMPLE | ns | 12.82 | 11.66 | 15.11 | 13.41 |
| T_DECISION | ns | 4.995 | 7.27 | 3.982 | 3.96 |
| DIVIDER_KICK |  | 0.01945 | 0.01186 | 0.02191 | 0.02783 |
| TAU_DIVIDER | us | 0.6718 | 0.4331 | 0.9296 | 0.9108 |
| DIVIDER_START | V | 1.321 | 1.328 | 1.317 | 1.281 |
| TAU_START | us | 0.7617 | 0.5545 | 1.062 | 0.9446 |
| LAST_PACKET |  | 1.263 | 2.618 | 1.028 | 2.103 |
| I_SLICE | mA | 0.2333 | 0.1733 | 0.2895 | 0.2512 |
| R_REGULATOR | Ohm | 35.74 | 31.04 | 36.76 | 25.91 |
| DRV_DELAY | us | 0.3136 | 0.2842 | 0.3235 | 0.372 |
| DRV_RISE | us | 0.2467 | 0.2285 | 0.2769 | 0.259 |

The figure is still decided by whether the start-up overshoot, or one burst after it, pokes a few tens of mV out of the 2% band. On the fit at tt a sweep of one parameter at a time, the model alone against the same transistor run (`/work/runs/s26/proto`, 13 points over +-3 %), moved it by under 1 point for I_SLICE and LAST_PACKET but to 25 to 38 % for a few points of V_DIODE_STACK (-3, -1, +2.5 and +3 %) and V_SWING (-3, -2.5 and -1.5 %); at ff_hot the same sweep reached 16.8 %. On the layout without T3's strap the same model gave 6.4, 1.8, 18.7 and 8.3 % at tt, ss_cold, ff_hot and ff_cold (`signoff sim` run `/work/runs/s26/b3_model`). The row holds on this layout with a margin of about 10 points at every corner, but a change that moves the fit by a percent can still move it past 15 %.

## Planted fault

`tests/faults/clkgen_weight4_one_phase.patch` gates the weight-4 group's second phase from PH1 in `xschem/clkgen.sch`. The bench's block runs use only the clock generator's weight-1 outputs and CMPCLK, so the fit is almost unchanged (V_DIODE 1.317 against 1.314 V, LAST_PACKET 1.30 against 1.28, the model regulating from 4.45 against 4.40 us), while the transistors' start-up slows from 3.78 to 5.58 us. The bench run on a patched copy at tt (`/work/runs/s5/model/fault2_tt`, 15.4 CPU-minutes, because the transistors had not regulated by 6.1 us and the run was repeated to 12 us) printed 15.13% with the model of that commit, which was 22% slow at tt without the fault, so the fault turned that into 15% fast. The patch is kept in `tests/faults/`, but it has no `[[fault]]` entry in `signoff/cicada_lift.toml` yet. The row now holds at every corner, but the fault was not run on the present model, and its entry, a model bench run at each corner (about 35 to 60 CPU-minutes), was left out of issue 26, which asked for no other work (`signoff/pending`, `faults`).

## Records

`make model-loadreg` runs the model at each corner for 40 us at loads from 0 to 20 uA in steps of 2 uA and averages VOUT from 20 to 40 us. `make model-ripple` runs it for 1 ms at 5 uA and takes the peak-to-peak ripple from 20 us to 1 ms. Both use `model/corners/` and write their plots to `build/model/`. They are model figures, not transistor figures.

Run on the model of issue 26 with the parameters of the bench runs above (`make model-loadreg`, `make model-ripple`, outputs in `/work/runs/s26/loadreg.txt` and `ripple.txt`):

| corner | VOUT at no load | VOUT at 20 uA | slope | gear at 20 uA | ripple at 5 uA, 1 ms | gears seen at 5 uA |
|---|---|---|---|---|---|---|
| tt | 10.021 V | 9.988 V | -1.18 mV/uA | 4.0 | 313 mV | 1 to 4 |
| ss_cold | 10.002 V | 9.935 V | -2.60 mV/uA | 7.0 | 242 mV | 1 to 5 |
| ff_hot | 10.052 V | 9.975 V | -3.03 mV/uA | 2.0 | 442 mV | 1, 2, 4 |
| ff_cold | 10.053 V | 9.991 V | -3.64 mV/uA | 2.5 | 347 mV | 1, 2, 4 |

The slope is a straight-line fit over the eleven loads. The level moves by 47 to 114 mV over the range, within the 2% band. The ripple over a millisecond is set by a few outliers, the boosts and the refresh packets of parked groups (the upper plot). Between them the model's output swings by 199 to 237 mV (the lower plot, 500 to 510 us), well above the transistors' 97 to 151 mV in the closed-loop bench's 2 us window (CI run of commit 162e616), so the model is not fit to judge ripple. At 5 uA it runs gear 1 at ff_hot and ff_cold, gear 1 and for a quarter of the time gear 2 at tt, and gear 3 or 4 at ss_cold, where the transistors' closed loop runs gear 1 at tt and ff_hot and gear 3 at ss_cold (doc/control.md).

![model load regulation](plots/model_loadreg.png)

![model ripple](plots/model_ripple.png)
