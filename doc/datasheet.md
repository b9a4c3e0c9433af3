# cicada-lift datasheet

cicada-lift makes a regulated 10.0 V bias for an electrostatic MEMS mirror from a 3.0 to 3.6 V rail, on SKY130 with 5 V devices only (`g5v0d10v5` MOS, `cap_mim_m3_1` capacitors, `res_high_po` resistors). It drives a 20 pF output capacitor and a 5 uA DC load and reaches regulation within 6 us of enable. The output comes from seven unit slices of a hybrid Dickson-plus-stacking charge pump, after "Design of a CMOS on-chip high voltage generator" (Zhang, Llaser, Esclafer de la Rode), regulated by a clocked comparator that skips whole pumping cycles and a small controller that chooses how many slices run.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 3.0 to 3.6 V |
| temperature | 0 to 85 C |
| clock CLK | 20 MHz, 50% duty, from the system |
| reference VREF | 1.2 V, from the system |
| output capacitor | 20 pF |
| DC load | 0 to 10 uA (5 uA nominal) |
| EN at power-up | low while VDD rises and until VDD is within 3.0 to 3.6 V with CLK running |

EN low is the controller's only reset: it has no power-on reset, and EN low clears the synchroniser, which clears the rest. With EN high during power-up every flip-flop keeps the state that it powers up in, and the controller can stay parked with READY low (with gear 0 and READY low, PUMP follows the comparator but no slice group runs, and the gear moves only once READY is up, so the output does not rise and READY never does), or raise READY on decisions taken before the comparator is biased. A pin tied to VDD is therefore not a valid enable. READY holds its row from a rising edge of EN with VDD in range.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | rail and ground |
| CLK | in | 20 MHz clock |
| EN | in | enable, asynchronous; low parks both phases and turns off the bias of the comparator and the driver regulator. EN low is the controller's only reset, so EN must be low while VDD rises and until VDD is within 3.0 to 3.6 V with CLK running; with EN high during power-up the controller can stay parked with READY low |
| VREF | in | 1.2 V reference for the comparator and the driver regulator |
| TRIM0, TRIM1, TRIM2 | in | divider tap, code 4 at reset; each code moves VOUT by about 1.2% |
| VOUT | out | regulated output |
| VD | out | Dickson output of the weight-4 slices, for the open-loop test |
| READY | out | after EN rises with VDD in range, high from the first decision that VOUT is above its target until EN falls |

## How it works

Each unit slice is a Dickson chain of six clocked nodes and seven three-PMOS macro-diodes from VDD into an unclocked output capacitor C_D returned to VDD, with one stacking stage on top. In phase 1 the stage charges Ce from C_D while T2 holds Ce's bottom plate at a reference tapped from the third Dickson node. In phase 2 T1 lifts that bottom plate to C_D and D_S3 passes the stacked voltage to VOUT. The drivers run from VDRV = min(VDD, 2.6 x VREF), made by a small regulator (`drvreg`), so the phase swing is about 3.1 V at every supply and no macro-diode gate sees more than about 4.6 V. The regulator's single-stage OTA drives a 500 um PMOS pass device into 300 pF, and a series 31 kOhm and 0.8 pF from the OTA output to VDRV hold its phase margin at 55 deg or more from no load to the drivers' full 1.7 mA (the `drvreg` bench, voltage and current injected at the error amplifier's input, on the schematic, CI run of commit d4e8c89).

The divider compares VOUT / 8.33 with VREF in a StrongARM comparator behind a PMOS preamplifier, clocked about 10 ns into phase 1. The controller registers each decision at the next rising edge of CLK and fires or skips the pumping cycle after it. A 3-bit gear picks the slice groups of weight 1, 2 and 4 that run: it steps down after long runs of skipped cycles, is boosted by two on long runs of "low" decisions, and every 128 cycles a parked group runs one refresh packet. The gear law is in `doc/control.md`, the stage count in `doc/stage_count.md`.

The controller is the RTL `rtl/cicada_ctrl.sv`. On the chip it is mapped by Yosys onto the project's own 5 V gates (`inv`, `nand2`, `nor2`, `dffr`); its 1.8 V core view on the kit's sky130hd cells, through the stock OpenROAD flow, is a routed 74.8 x 74.8 um block with 39 flip-flops (`doc/flow.md`).

## Performance

The table is the `spec/table.md` of `signoff run signoff/cicada_lift.toml` in the CI run of commit 162e616 (doc/runs.md, "CI run of commit 162e616"). Every transistor-level row simulates our extraction of the drawn pump with the comparator, divider, clock generator and regulator as schematic, so "met on the schematic" refers to those blocks. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, 0 C, low R and C), ff_hot (ff, 3.6 V, 85 C, high R and C) and ff_cold (ff, 3.6 V, 0 C, high R and C); the accuracy row adds 8 mismatch samples at each of the first three. The model row compares the real-number model's start-up with the transistors', the logic rows run the controller RTL around the model in Icarus, and the flow rows time the controller's 1.8 V core view.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cycle-averaged output in regulation, 20 pF and 5 uA load, held trim code | at least 9.7, at most 10.3 | 9.9755 | V | tt | 9.9755 | 9.9755 | met on the schematic |
| cycle-averaged output in regulation, 20 pF and 5 uA load, held trim code | at least 9.7, at most 10.3 | 9.9608 | V | ff_cold | 9.9608 | 10.001 | met on the schematic |
| cycle-averaged output with the held trim code, every mismatch sample | at least 9.7, at most 10.3 | 9.7521 | V | ss_cold sample 7 | 9.7521 | 10.044 | met on the schematic |
| output error at the reset trim code, printed and not bound | no limit | -0.2343 | % | tt | -0.2343 | -0.2343 | measured on the schematic (stretch) |
| peak-to-peak output ripple in regulation | at most 150 | 151.05 | mV | ss_cold | 97.418 | 151.05 | missed on the schematic |
| supply power while regulating | at most 1.3 | 0.91814 | mW | tt | 0.91814 | 0.91814 | met on the schematic |
| load power over supply power at a 10 uA load | at least 25 | 8.096 | % | tt iload=10u | 8.096 | 8.096 | missed on the schematic (stretch) |
| from enable to within 2% of the final output | at most 6 | 5.8866 | us | ss_cold | 2.6579 | 5.8866 | met on the schematic |
| from enable to within 2% of the final output | at most 4 | 5.8866 | us | ss_cold | 2.6579 | 5.8866 | missed on the schematic (stretch) |
| back within 2% after a discharged 2 pF electrode is switched onto the output | at most 2 | 2.123 | us | ff_cold | 0.77899 | 2.123 | missed on the schematic |
| stacking stage output above the Dickson output at the same load, open loop | at least 2.2 |  | V |  |  |  | not measured |
| largest \|Vgs\|, \|Vgd\| or \|Vgb\| of any MOS | at most 5.5 | 4.6426 | V | ff_cold | 4.1837 | 4.6426 | met on the schematic |
| largest \|Vds\| of any MOS | at most 10.5 | 4.6426 | V | ff_cold | 4.1837 | 4.6426 | met on the schematic |
| largest \|Vbs\| or \|Vbd\| of any MOS | at most 10.5 | 4.5474 | V | ff_cold | 4.1837 | 4.5474 | met on the schematic |
| largest voltage across any MIM capacitor | at most 5 | 4.5399 | V | tt | 4.0921 | 4.5399 | met on the schematic |
| phase margin of the driver-rail regulator loop, worst load | at least 45 | 55.101 | deg | ff_cold | 55.101 | 57.402 | met on the schematic |
| start-up time of the real-number model against the transistors | at most 15 | 4.8609 | % | tt | 0.89219 | 4.8609 | met on the schematic |
| failed checks of the controller bench | at most 0 | 1 |  | tt | 1 | 1 | missed |
| controller outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and design-rule violations of the hardened controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner | at least 0 | 10.017 | ns | tt | 10.017 | 10.017 | met |
| hold slack at the slow corner | at least 0 | 0.2991 | ns | tt | 0.2991 | 0.2991 | met |
| setup slack at the fast corner | at least 0 | 9.9739 | ns | tt | 9.9739 | 9.9739 | met |
| hold slack at the fast corner | at least 0 | 0.088 | ns | tt | 0.088 | 0.088 | met |
| trim code that the search at tt finds | no limit | 4 |  | tt | 4 | 4 | measured on the schematic (stretch) |
| trim code that every bench holds | no limit | 4 |  | tt | 4 | 4 | measured on the schematic (stretch) |
| cycles in which the controller on our 5 V gates differs from its RTL | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

Rows not met, with their best figures (all are in `signoff/pending` with the attempts made):

| row | best figure | limit |
|---|---|---|
| ripple | missed at tt and at ss_cold, because in regulation a boost of the gear law overshoots; the bench's figures (151.05 mV at ss_cold, 103.9 at tt, 131.5 at ff_hot, 97.4 at ff_cold) come from one 2 us window, 8 to 10 us, that need not hold a boost or a refresh, and they understate the ripple | at most 150 mV |
| electrode recovery | 2.12 us at ff_cold; 0.78 to 1.68 us elsewhere | at most 2 us |
| stacking stage added voltage, open loop at ss_cold | 2.05 V on the extraction (CI run of commit 24c1b3d; 3.85 V on the schematic, run `ol0_sch`) | at least 2.2 V |
| controller bench | 1 failed check of 23 (restart overshoot on the model, 10.363 V against 10.3 V) | none failed |

The stretch rows (start-up within 4 us, 25 % efficiency at 10 uA) are printed and not bound.

![start-up at each corner](plots/startup_corners.png)

Start-up at the four corners, from the closed-loop bench of the same CI run (extracted pump). The plot is made by `python3 -m cicada_lift.plot startup` from the bench's raw files.

![start-up and ripple at tt](plots/closedloop_tt.png)

Start-up, electrode, load steps and re-enable at tt, with the ripple in regulation (closed-loop bench, `make closedloop`).

![load regulation of the model](plots/model_loadreg.png)

Load regulation from 0 to 20 uA at each corner, from the real-number model with the fits of the CI run of commit 162e616 (`make model-loadreg`, doc/model.md). The output stays between 9.93 and 10.06 V.

![one millisecond of ripple from the model](plots/model_ripple.png)

One millisecond at 5 uA at each corner, from the model with the same fits (`make model-ripple`). The model's packets are coarser than the transistors', and its millisecond holds every boost and refresh, which the closed-loop bench's 2 us window can miss, so its ripple (242 to 442 mV) reads higher than the bench's. It does not judge the ripple row.

## Area

The pump is drawn (`layout/pump.tcl`): 601.75 x 932.5 um, 0.561 mm2, of which 174,750 um2 is MIM in 119 capacitors. The other blocks are not drawn yet. Their capacitors and resistors, summed from the schematics, are dominated by drvreg's 300 pF output capacitor (148,600 um2 of MIM); the divider holds 2,100 um2 of MIM and 1,100 um2 of resistor, and the comparator and clock generator under 400 um2 each. With wiring the whole IP is estimated at about 0.75 mm2.

![pump layout](plots/pump_layout.png)

## Power by block

Supply power at tt (3.3 V, 27 C) with 5 uA on VOUT, averaged from 5 to 8 us of a run started near regulation (a copy of the accuracy deck, `signoff sim signoff/cicada_lift.toml accuracy --corner tt --samples 0`, with a 0 V meter in each block's VDD, extracted pump, the other blocks as schematic; doc/runs.md, "Power by block"):

| block | power |
|---|---|
| drvreg, including the drivers and phases that it feeds | 639 uW |
| clock generator | 138 uW |
| comparator | 76 uW |
| pump, straight from VDD (first diodes and C_D returns) | 43 uW |
| divider, from VDD (trim inverters) | under 1 uW |
| controller | not simulated (RTL through `d_cosim`) |
| all, from VDD | 896 uW |

The output delivers 50 uW (10 V x 5 uA). The divider's ladder draws its current from VOUT and is counted in the load. The share through drvreg, which feeds the fourteen drivers, is most of it.

## Output noise

The loop holds VOUT where VFB crosses VREF, so the random part of the output is the noise at the comparator's decision referred back through the divider. `make noise` (`benches/noise.sp`, a `.noise` run of the divider and the comparator's preamplifier at tt, schematic) gives 0.87 mV rms at the preamplifier's differential output over its 9.1 MHz bandwidth, with a gain of 0.884 from VOUT, so about 1.0 mV rms referred to VOUT. This is an estimate: it leaves out the latch, the reference's own noise and the sampling, and the kit's fully-on 5 V NMOS can show negative thermal noise, which makes a `.noise` figure read low. The output's deterministic ripple, about 100 mV peak to peak or more at every corner and past 150 mV at tt and at ss_cold (the ripple row under "Rows not met", closed-loop bench of the CI run of commit 162e616, extracted pump), is two orders larger.

## Changes from the published design

The published generator runs from 5 V at 10 MHz in a 0.8 um process and reaches 41 V with seven Dickson stages under a poly capacitor's breakdown.

| change | reason |
|---|---|
| The voltage limit is the terminal ratings of the MOS devices (5.5 V gate, 10.5 V drain and junction) and of the MIM capacitors (5.0 V), not the breakdown of a poly capacitor. MIM capacitors that can see more than 4.5 V are series stacks. | The kit offers no high-voltage poly capacitor, and every device here is a 5 V device. |
| Six clocked Dickson nodes instead of seven. | From V_D = (N + 1)(S - Vth) at ss, 3.0 V and 0 C: the swing S is 0.92 x 2.95 V = 2.71 V and Vth 1.15 V, 1.56 V a stage, so N = 6 gives 10.9 V unloaded and 10.2 V with the load as a resistance, enough for the stacking stage to reach 12.5 V open loop. Seven nodes put a MIM over 5.0 V at ff_hot (`doc/stage_count.md`). |
| A 20 MHz clock instead of 10 MHz. | The output must be within 2% of 10 V within 6 us of enable into 20 pF, and twice the clock halves the chain's output resistance for the same capacitors. |
| A regulation loop: divider, clocked comparator, pulse skipping and a gear of 1 to 7 unit slices. | The mirror needs 10.0 V within 3% at every corner, not an open-loop level. |
| C_D is unclocked and returned to VDD, and the drivers run from a regulated 3.12 V. | Gate stress of a reverse-biased macro-diode, and the stacking switch window at the slow corner. |

## Later work

Bipolar mirror drive needs a negative bias as well. The same slice can make it with the diodes turned over (a negative Dickson chain into a capacitor returned to VSS), but below VSS the macro-diodes' n-wells would forward-bias to the substrate, so the chain needs NMOS diodes in isolated p-wells over deep n-wells, and the wells' ratings to the substrate set how far below VSS one chain can go. The comparator would compare a divider from VOUT_NEG to VREF against ground, and the controller needs a second gear. This is not designed yet.
