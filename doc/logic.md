# Controller logic: bench in the loop, reset test and gate mapping

The controller (`rtl/cicada_ctrl.sv`) is checked three ways. `make ctrl-test` runs its own testbench against a cycle-level plant and a reference model of the gear law (doc/control.md). The logic bench below closes the loop around the real-number model of the pump (`model/cicada_lift_model.sv`), so its checks are the ones a designer using the IP would make on VOUT, READY and the gear. The ctrl_gates bench maps the RTL onto our own 5 V gates with Yosys and compares the transistor-level netlist with the RTL cycle by cycle.

## Logic bench

`benches/logic/tb_logic.sv` instantiates the model, which holds the RTL itself, at its default parameters (the typical corner) and with the held trim code from `spice/trim_code.spice` (4). CLK runs at 20 MHz. The bench is run by `python3 -m cicada_lift.logic` (`[[bench]] name = "logic"` in `signoff/cicada_lift.toml`, or `make logic-test`), which builds it with `iverilog -g2012`, runs it in `$SIGNOFF_DIR` and prints `failures` and `unknown_outputs`. A bench that does not build or does not reach its end exits non-zero, so it never reads as zero failures.

| time | event |
|---|---|
| 0 | EN low, 5 uA load, output discharged |
| 0.2 us | EN rises |
| 8 us | load 0 uA |
| 11 us | load 10 uA |
| 14 us | load 5 uA |
| 16 us | a discharged 2 pF electrode is switched onto VOUT |
| 20.5 us | CLK held low for four cycles |
| 22.01 us | EN falls between two clock edges |
| 23.01 us | EN rises with the output still charged |
| 28 us | end |

Regulation is judged on the average of VOUT read just before every clock edge, and settling on the average of each cycle's two reads. The 2% band is 9.8 to 10.2 V, and the regulation band is 9.7 to 10.3 V.

| check | result |
|---|---|
| EN low from power-up gives PUMP 0, GEAR 7, READY 0, none unknown | pass |
| READY rises after enable | pass, 3.27 us |
| VOUT stays within 2% of 10 V from at most 6 us after enable | pass, 4.27 us |
| VOUT has reached 9.8 V when READY rises | pass, 10.210 V |
| 5 uA, average over 6 to 8 us | pass, 10.013 V |
| 0 uA, average over 9 to 11 us | pass, 10.013 V |
| 10 uA, average over 12 to 14 us | pass, 10.004 V |
| electrode: back within 2% in at most 2 us | pass, 1.32 us (VOUT 9.104 V after the charge is shared) |
| electrode: average over 18.5 to 20.5 us | pass, 9.992 V |
| CLK held: PUMP and GEAR do not move | pass |
| CLK held: no packet lands (VOUT does not rise) | pass, 10.022 V before and after |
| after the held clock, average over 21 to 22 us | pass, 9.995 V |
| EN low parks the outputs at once, without a clock edge | pass |
| EN low for 1 us: no packet, outputs parked on every read | pass, 20 clock edges |
| restart: no packet in the six edges of synchroniser and park window | pass |
| restart: READY rises again | pass, 0.57 us after EN |
| restart: VOUT within 2% in at most 2 us | pass, 1.76 us (from 9.619 V) |
| restart: no cycle average above 10.3 V | pass, highest 10.260 V |
| restart: average over the last 2 us | pass, 10.008 V |
| the gear stays within 1..7 at every rising edge once READY is up | pass |
| outputs parked on every read while EN is low | pass |

The run printed `failures = 0` and `unknown_outputs = 0` (23 checks, `signoff sim signoff/cicada_lift.toml logic` on commit a0f86b4 with the model of branch i7-model at fa364fc, run `/work/runs/s5/logic/logic3`, 1.5 CPU-seconds). The peak-to-peak ripple of the model is printed and not judged (173, 74 and 276 mV at 5, 0 and 10 uA), because the model's packets are coarser than the transistors' and the ripple row belongs to the closed-loop bench.

Note that the restart overshoot leaves only 40 mV to the 10.3 V limit in the model (7 mV with the model at bd4f374, run `/work/runs/s5/logic/logic2`). The output has fallen to 9.62 V in the microsecond with EN low, and the first packets after the park window come at gear 7.

### Reset test

The same bench counts, after every clock edge and every change of EN from the first rising edge on, each read in which PUMP, GEAR or READY is X or Z. The count is printed as `unknown_outputs` (0 in the run above). EN resets the synchroniser directly and the rest through `en_sync`, so every output is known after the first rising edge with EN low, and stays known through EN dropped and raised.

### Planted fault

`tests/faults/ctrl_gear_below_one.patch` drops the `gear_held != 3'd1` term of the step-down rule, so a long skip run steps gear 1 down to 0 and no slice group pumps. Applied to a copy of the tree, the bench printed `failures = 1`: at 0 uA the gear reached 0 in 23 cycles (first at 8.476 us), and the gear-range check failed (run `/work/runs/s5/logic/fdir2`, model at fa364fc). The fault is entered in `signoff/cicada_lift.toml` with `fails = "spec:logic_bench"` and `build = "make rtl"`.

## Gate mapping

`make rtl` runs `rtl/ctrl_gates.ys` in Yosys and writes `build/ctrl_gates.spice`, a subcircuit `cicada_ctrl_gates` (pins VDD VSS CLK EN LOW PUMP GEAR0 GEAR1 GEAR2 READY) of instances of `inv`, `nand2`, `nor2` and `dffr`. `rtl/gates.lib` gives Yosys the gates' functions and rough areas only, with no timing. `dffr` is the only flop, so `dfflegalize` puts an inverter on each side of the flops that reset to 1, and the enables become feedback through the gates. Yosys's default ABC script stops on a library without a buffer, so the script runs the older `map` mapper. `python3 -m cicada_lift.gates` then writes the subcircuit from Yosys's JSON with each gate's pins in the order of its schematic netlist.

| cell | count | rough area (um2) |
|---|---|---|
| inv | 55 | 660 |
| nand2 | 144 | 2592 |
| nor2 | 76 | 1520 |
| dffr | 39 | 4290 |
| total | 314 | 9062 |

Of the 39 flops, 10 reset to 1 (GEAR, the held gear, the boost's start gear and the first refresh group) and 37 have an enable. The netlist holds 2004 transistors.

## Gates against the RTL

`python3 -m cicada_lift.ctrl_gates` (`[[bench]] name = "ctrl_gates"`, row `ctrl_gates` at tt) draws a fixed-seed stimulus of EN and LOW, runs the RTL on it in Icarus (`benches/ctrl_gates/tb_ctrl_gates.sv`) and the gate netlist in ngspice on the kit's models at the corner's supply. EN changes 10 ns after a rising edge and LOW at the falling edge. Every output is read 2 ns before the next rising edge, and a level between 20% and 80% of VDD counts as a mismatch. The bench prints `mismatches` and `cycles`.

The stimulus has 59 cycles: EN low for two, a start-up, a run of highs that steps the gear from 7 to 6 and 5, a run of 19 lows that boosts it to 7, the return to 6, EN dropped for two cycles while running, and a second start-up. The run printed `mismatches = 0` and `cycles = 59` (`signoff sim signoff/cicada_lift.toml ctrl_gates --corner tt`, run `/work/runs/s5/logic/gates3`, on the files of commit a0f86b4), and took 2.6 CPU-minutes.

To show that the comparison can fail, a copy of the RTL with K_DN = 7 was mapped and its gates were run against the unchanged RTL on the same stimulus. The gear stepped down one cycle early at both steps, and the bench printed `mismatches = 2` (cycles 19 and 23, run `/work/runs/s5/logic/neg/run`).

### Why only 59 cycles

A cycle of the gate netlist costs about 2 CPU-seconds, and ngspice takes about 50 s to expand the netlist before the first time point. The expansion grows with the square of the number of devices (a chain of 250 inverters took 4 s, one of 1000 took 72 s, with most of the time in string compares), so it cannot be split away by hierarchy. A few hundred cycles would take about 10 CPU-minutes, so the stimulus is cut to the gear law's main moves and leaves out the refresh of parked groups, which first comes 128 cycles after READY. The refresh is checked on the RTL by `make ctrl-test`, and the logic bench runs through several refreshes without checking them one by one.

## Result with the present model

With the model of issue 26 at its defaults, the model bench's fit at tt (doc/model.md), the logic bench printed `failures = 1` and `unknown_outputs = 0` (CI run of commit 162e616, and Icarus run by hand in `/work/runs/s26/lb/ok`). The miss is the restart check: after EN has been low for 1 us the output has fallen to about 9.6 V, the controller restarts at gear 7, and the model's cycle average reaches 10.363 V against the 10.3 V bound (10.340 V with the model of commit 3fe7b29). Every other check passed (start-up 3.82 us, 9.935 to 10.017 V at 10, 5 and 0 uA, electrode recovery 0.97 us). The model's packets are coarser than the transistors' (its ripple is 199 to 237 mV between boosts, against 97 to 151 mV in the closed-loop bench's 2 us window, which need not hold a boost), so the check may be stricter on the model than silicon is, but it is kept as it is and listed in `signoff/pending` until the restart gear is designed (a restart gear chosen from the output's level, with the loop's law over the whole range).
