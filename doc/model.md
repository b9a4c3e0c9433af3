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

with eta = 2 / (R_STACK x C_E x f + 1), so that the steady stage gives VOUT = 2 VD - 2 Vd_s - Vref - R_STACK x I. VD pays q_out and VP's parasitic in phase 2. A group that parks leaves PH1 low and T1 on, and gives one more packet of LAST_PACKET times its last one (doc/control.md, "Packets measured in the closed loop"), limited only by the charge on Ce. While VD stands more than two stage drops above VOUT, D_S2 and D_S3 pass charge straight through in either phase, which is how VOUT leaves 0 V at power-up.

Driver rail. The phases swing to VDRV, and drvreg's output falls with the load of the drivers. The swing of a cycle is V_SWING - R_REGULATOR x I_SLICE x (n - 3), with n the slices that run in it and 3 the slices of the slice run that measured V_SWING. Under the drivers' pulses drvreg sits well below its DC load line (at tt 3.084 V with three slices running against 3.143 V for the same average current from the DC sweep), so R_REGULATOR is the chord from drvreg at no load to the slice run's point.

Output. VOUT holds C_OUT (20 pF) and, after the electrode's edge, 2 pF more, which first share its charge. Every phase it loses (iload + VOUT / R_DIVIDER) x 25 ns.

Divider and comparator. VFB is VOUT times the resistive share of the trim code's tap (the string of `xschem/divider.sch`, with the heads of spice/regulation_start.spice), plus two errors. The first follows de/dt = -e / TAU_DIVIDER + DIVIDER_KICK x tap x dVOUT/dt, the ladder's lag or lead behind a moving output. The second is what the supply ramp at power-up leaves on the ladder, DIVIDER_START (in volts of output) at 0.2 us, decaying with TAU_START. It matters more than one would expect: in the transistors' start-up at ff_hot VFB still reads 0.22 V of output high at 2.6 us, when the output crosses 10 V, so the loop stops pumping early. The comparator samples VFB at T_SAMPLE after the rising edge and sets LOW after T_DECISION.

## Parameters and their fit

The `model` bench (`python3 -m cicada_lift.model`) fits the parameters at each corner from three runs of the blocks, on the sign-off's netlists (our extraction of the pump, the other blocks as schematic):

| run | what it simulates | what it gives |
|---|---|---|
| divider from power-up | the divider and a comparator from a cold start with the output at 0 V, VDD ramped in 50 ns and the trim pins behind 10 kOhm, as in the closed-loop deck | DIVIDER_START and TAU_START, from VFB at 0.2 and 1.6 us |
| comparator | two comparators, each behind its own clock generator, deciding at 2 and 10 mV of overdrive as in benches/comparator.sp; the divider at 10 V; a second divider with a comparator as its load, ramped from 0 to 9.9 V in 1.5 us and held; drvreg alone at no load and 6 mA | T_SAMPLE (CMPCLK after CLK), T_DECISION (the slowest right decision at 10 mV, since a start-up steps VFB by about that much a cycle), R_DIVIDER, DIVIDER_KICK and TAU_DIVIDER, R_REGULATOR |
| slices | three extracted pumps whose weight-1 slices run from the weight-1 outputs of one clock generator in gear 1 (its other outputs unused), drivers on drvreg, started near their levels by `.ic`; VOUT open, held at 10 V and held at 6 V, averaged from 1.8 to 2.8 us; PUMP falls at 2.8 us | V_SWING (the phase's swing), I_SLICE (drvreg's current a slice), V_DIODE and C_NODE (from VD at the three points), V_DIODE_STACK and R_STACK (from VOUT), LAST_PACKET (what the slice held at 10 V gives after the stop, over a steady packet) |
| start-up | the closed-loop circuit of cicada_lift/closedloop.py from a cold start, enable at 0.2 us, 5 uA, held trim code, no electrode | the transistors' start-up time |

C_D (1.6 pF), C_E (1.35 pF), C_VP (21 fF, doc/stage_count.md), ALPHA (0.92) and C_OUT are fixed. The fit solves the steady state of the model's own equations, so the model reproduces the three slice points, and `tests/test_model.py` checks that it recovers parameters from points made by those equations.

## What was tried

The first cut fitted a lumped chain (open-circuit VD and one output resistance) and took the model's loop timing and divider as ideal. Each step below was checked against the transistors' start-up on the extraction, read from the runs under `/work/runs/s5/model`.

| change | why | effect on the start-up |
|---|---|---|
| six chain nodes and VD as states, the chain's node capacitance fitted | the chain's charge storage sets the early ramp; the fitted C_NODE (2.7 to 4.1 pF) is two to three times the drawn 1.3 pF, which we have not explained | ramp shape right, level within 0.5 V |
| the stage's bottom-plate charge back into N3 | Vref sits on N3's low level through T3 | the chain's fit needs it to close |
| clock generator in the slice runs | with ideal phases the last packet was 5% above a steady one, with the clock generator 140% at tt | overshoot at tt from 10.15 to 10.33 V against 10.29 V |
| last packet capped by the stage diode's overdrive, then only by Ce's charge | the cap held the bonus to about 0.6 of a packet where the transistors give about 3.7 at ss_cold | ss_cold from 14.8 to about 7% off line, ff_hot from 4 to 27% off line |
| divider lag from a ramp run, then the power-up error from a cold-start run | in the circuit VFB leads VOUT by 1.1 V of output at 0.2 us and still by 0.22 V at the crossing at ff_hot | ff_hot back to about 2% off line |
| drvreg droop with the running slices, from the DC load line and then from the chord to the slice run | VDRV under seven slices is 60 to 70 mV below the slice run's | DC line: ramp still ahead; chord: ramp behind at tt |
| decision time at 10 mV in place of 2 mV | at ff_cold the comparator takes up to 255 ns and decides wrongly at 2 mV, but a start-up steps VFB by about 10 mV a cycle | ff_cold decision 4 ns |

"Off line" means the model rerun on a bench run's recorded transistor start-up with changed parameters, not a bench figure.

## Results of the model bench

Each corner was run once with `signoff sim signoff/cicada_lift.toml model --corner CORNER -j 1 --out /work/runs/s5/model/g_CORNER` on commit 3fe7b29, our extraction of the pump with the other blocks as schematic, at most two corners side by side. Start-up times are from enable (0.2 us) into the 2% band around the average of the last 0.8 us of the run, for the model and for the transistors alike. CPU time is that of ngspice, iverilog and vvp as the bench prints it, on a machine shared with other runs.

| corner | model_startup_us | transistor_startup_us | startup_error_pct | row (at most 15%) | CPU-minutes | wall minutes |
|---|---|---|---|---|---|---|
| tt | 4.618 | 3.777 | 22.27 | missed | 9.35 | 9.6 |
| ss_cold | 5.252 | 5.859 | 10.36 | met | 9.03 | 9.4 |
| ff_hot | 3.363 | 2.900 | 15.97 | missed | 8.28 | 8.6 |
| ff_cold | 3.439 | 2.973 | 15.68 | missed | 7.76 | 8.0 |

Of the CPU time, the comparator run (with the divider and drvreg) takes about 1 minute, the divider from power-up a few seconds, the slice runs 4.5 to 5 minutes and the transistors' start-up 2.5 to 3.5 minutes. Every corner but ff_cold is above the budget of 8 CPU-minutes. The transistor start-up figures differ from the closed-loop bench's (2.63 us at tt and 5.80 us at ss_cold in the last CI run), because that bench takes its final output from 8 to 10 us and this one from the last 0.8 us of a run that ends 0.8 us after 1.2 times the model's time to regulate.

The fitted parameters of these runs are below and in `model/corners/`.

| parameter | unit | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| VDD | V | 3.3 | 3 | 3.6 | 3.6 |
| V_SWING | V | 3.113 | 2.997 | 3.12 | 3.137 |
| V_DIODE | V | 1.314 | 1.359 | 1.215 | 1.305 |
| C_NODE | pF | 3.206 | 3.065 | 3.935 | 4.488 |
| V_DIODE_STACK | V | 1.422 | 1.447 | 1.584 | 1.534 |
| R_STACK | kOhm | 122.3 | 287.4 | 51.88 | 89.6 |
| R_DIVIDER | MOhm | 3.217 | 2.62 | 3.916 | 3.742 |
| T_SAMPLE | ns | 12.82 | 11.66 | 15.02 | 13.41 |
| T_DECISION | ns | 4.995 | 7.27 | 4.525 | 3.96 |
| DIVIDER_KICK |  | 0.01945 | 0.01186 | 0.02191 | 0.02783 |
| TAU_DIVIDER | us | 0.6718 | 0.4331 | 0.9296 | 0.9108 |
| DIVIDER_START | V | 1.087 | 1.089 | 1.049 | 1.087 |
| TAU_START | us | 0.6986 | 0.5039 | 0.943 | 0.9122 |
| LAST_PACKET |  | 1.276 | 2.553 | 0.9702 | 2.038 |
| I_SLICE | mA | 0.2327 | 0.1739 | 0.2876 | 0.2508 |
| R_REGULATOR | Ohm | 121 | 45.63 | 125.3 | 93.16 |

The row is missed at tt. There the model's ramp runs 0.2 to 0.3 V behind the transistors' from 1 to 3.5 us (drvreg's chord overstates its droop under seven slices), its overshoot comes 0.25 us later, its gear is still 5 when the first burst after the overshoot comes, and that burst peaks at 10.235 V against a band top of 10.217 V. The transistors' first burst, on gear 3, stays inside. doc/failures.md ("Model start-up against the transistors") gives why the figure jumps and what would fix it.

## Planted fault

`tests/faults/clkgen_weight4_one_phase.patch` gates the weight-4 group's second phase from PH1 in `xschem/clkgen.sch`. The bench's block runs use only the clock generator's weight-1 outputs and CMPCLK, so the fit is almost unchanged (V_DIODE 1.317 against 1.314 V, LAST_PACKET 1.30 against 1.28, the model regulating from 4.45 against 4.40 us), while the transistors' start-up slows from 3.78 to 5.58 us. The bench run on a patched copy at tt (`/work/runs/s5/model/fault2_tt`, 15.4 CPU-minutes, because the transistors had not regulated by 6.1 us and the run was repeated to 12 us) printed 15.13%, so the row catches it there, but only just: without the fault the model is 22% slow at tt, and the fault turns that into 15% fast. At a corner where the row holds the margin should be wider. This was not run. The patch is kept in `tests/faults/`, but it has no `[[fault]]` entry in `signoff/cicada_lift.toml` yet: the row misses at three corners without it, so a failing row under the fault proves nothing, and the fault run would cost about 35 to 60 CPU-minutes at four corners. It goes in with the model row once that holds (`signoff/pending`, `faults`).

## Records

`make model-loadreg` runs the model at each corner for 40 us at loads from 0 to 20 uA in steps of 2 uA and averages VOUT from 20 to 40 us. `make model-ripple` runs it for 1 ms at 5 uA and takes the peak-to-peak ripple from 20 us to 1 ms. Both use `model/corners/` and write their plots to `build/model/`. They are model figures, not transistor figures.

Run on commit 3fe7b29's model with the parameters of the bench runs above (`make model-loadreg`, `make model-ripple`, outputs in `/work/runs/s5/model/loadreg.txt` and `ripple.txt`):

| corner | VOUT at no load | VOUT at 20 uA | slope | gear at 20 uA | ripple at 5 uA, 1 ms | gears seen at 5 uA |
|---|---|---|---|---|---|---|
| tt | 10.028 V | 10.041 V | 0.88 mV/uA | 6.0 | 242 mV | 1 to 4 |
| ss_cold | 10.006 V | 9.944 V | -2.43 mV/uA | 7.0 | 218 mV | 3 to 5 |
| ff_hot | 10.061 V | 9.976 V | -3.88 mV/uA | 2.0 | 493 mV | 1, 2, 4 |
| ff_cold | 10.061 V | 9.968 V | -4.47 mV/uA | 2.3 | 385 mV | 1, 2, 4 |

The slope is a straight-line fit over the eleven loads. The level moves by less than 80 mV over the range at every corner, within the 2% band. The ripple over a millisecond is set by a few outliers, the boosts and the refresh packets of parked groups (the upper plot). Between them the model's output swings by 150 to 250 mV (the lower plot, 500 to 510 us), well above the transistors' 101 to 150 mV in the closed-loop bench's 2 us window, so the model is not fit to judge ripple. Its gears at 5 uA (1 at tt and ff, 3 to 4 at ss_cold) agree with doc/control.md.

![model load regulation](plots/model_loadreg.png)

![model ripple](plots/model_ripple.png)
