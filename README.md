# cicada-lift

cicada-lift is a regulated 10.0 V bias generator for the electrostatic MEMS micro-mirror of a display chip. It runs from a 3.0 to 3.6 V rail on SKY130 and uses only 5 V devices (`g5v0d10v5` MOS, `cap_mim_m3_1` capacitors and `res_high_po` resistors). The pump is a hybrid of a Dickson chain and one stacking stage, after "Design of a CMOS on-chip high voltage generator" (Zhang, Llaser, Esclafer de la Rode), sections 2 to 4. A clocked comparator skips whole pumping cycles to regulate, and a small controller chooses how much of the pump runs.

```
  CLK 20 MHz  EN                                      VREF 1.2 V
      |        |                                          |
      v        v                                          v
  +------+  PUMP, GEAR[2:0]  +--------+ P1,P2 x3   +-------------+   VDRV   +--------+
  | ctrl |------------------>| clkgen |----------->| pump        |<---------| drvreg |<-- VDD
  +------+                   +--------+            | drivers,    |          +--------+
   ^   |READY                     | CMPCLK         | slices 1,2,4|---+---------------------> VOUT
   |LOW                           v                +-------------+   |          20 pF, 5 uA
  +------------+    VFB    +------------------+                      |
  | comparator |<----------| divider          |<---------------------+
  +------------+<-- VREF   | taps by TRIM[2:0]|
                           +------------------+
```

The pump is seven identical unit slices grouped by weight 1, 2 and 4, each with its own pair of drivers. A slice is a Dickson chain of six clocked nodes and seven three-PMOS macro-diodes into an unclocked output capacitor C_D returned to VDD, and one stacking stage (Ce, Cr, D_S2, D_S3, the PMOS pair T1, the NMOS pair T2 and the switch T3 with its body switch) that adds about 2.8 V on top of the Dickson output at ss_cold on the schematic (less on the extraction, see Results). The drivers run from VDRV = min(VDD, 2.6 x VREF), made by `drvreg` (a single-stage OTA, a PMOS pass device, 300 pF of MIM and a series RC from the OTA output to VDRV that holds the loop's phase margin at every load), so no macro-diode gate sees more than about 4.6 V at 3.6 V. The controller runs the RTL in `rtl/cicada_ctrl.sv`: two flip-flops synchronise EN, four cycles stay parked while the bias settles, then every "low" decision of the comparator fires one pumping cycle. The gear (1 to 7) steps down after a run of 8 skipped cycles, except for the first step after a burst of 12 or more "low" decisions, and rises by two gears on the 18th "low" decision of a run and on every 32nd after it, and every 128 cycles a parked group runs one refresh packet (`doc/control.md`).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V rail and ground |
| CLK | in | 20 MHz clock, 50% duty |
| EN | in | enable, asynchronous; low parks the pump and turns the bias off. EN low is the controller's only reset, so EN must be low while VDD rises and until VDD is within 3.0 to 3.6 V with CLK running. With EN high during power-up the controller can stay parked with READY low, or raise READY on decisions taken before the comparator is biased |
| VREF | in | 1.2 V reference |
| TRIM0 to TRIM2 | in | trim code of the divider, reset code 4; the held code is in `spice/trim_code.spice` |
| VOUT | out | regulated 10.0 V, for 20 pF and a 5 uA DC load |
| VD | out | Dickson output of the weight-4 slices, for the open-loop bench |
| READY | out | after EN rises with VDD in range, high from the first decision that the output is above target until EN falls |

## Results

The figures below are the `spec/table.md` of `signoff run signoff/cicada_lift.toml` in the CI run of commit 162e616 (`.ci/run` on a clean clone, empty HOME, eight cores, doc/runs.md, "CI run of commit 162e616"). Every bench simulates our extraction of the drawn pump, with the comparator, divider, clock generator and regulator as schematic, so "met on the schematic" in the last column refers to those blocks. That commit puts the deep n-well and ring of T3's p-well on VD, which adds about 31 fF from VD to the substrate in each slice, so the figures of the benches that simulate the pump moved a little from those of the CI run of commit d4e8c89 (doc/failures.md, "Floating deep n-well under T3's p-well"), and it mends the real-number model's start-up (doc/model.md). The stacking stage's row is judged by the pump's open-loop deck alone. The accuracy figures at ss_cold come from a window that still holds the recovery from the hold, so they read below the settled output (`signoff/pending`, `accuracy_window`). The ripple row misses at tt and at ss_cold, because in regulation a boost of the gear law (two gears on the 18th low of a run) overshoots. The bench takes the ripple from one 2 us window, 8 to 10 us, that need not hold a boost or a refresh of a parked group, so the table's figures understate the ripple, and its figure at tt, 103.9 mV, does not show the row met there. The row is in `signoff/pending`, with every other miss and its best figure.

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

The same CI run gave SIGNOFF OPEN for `signoff/pump.toml` (DRC, LVS, pex and the planted fault passed, and the added voltage is the open row: 2.106 V with a drift of -20.06 mV/us, so no figure was printed) and SIGNOFF PASS for `signoff/parked.toml`. The whole of `.ci/run` took 28.7 minutes, and its benches 214 CPU-minutes, on that machine, an 8-core AMD EPYC at 2.6 GHz, against 150 CPU-minutes (`signoff/pending`, `ci_time`); on two cores the run of commit 798978c took 88.4 minutes and 174 CPU-minutes. On the schematic pump the stacking stage adds 3.85 V at ss_cold in the same open-loop deck (run `ol0_sch`, `doc/stage_count.md`). On the extraction the parasitic capacitance of the Dickson nodes above N3 and T1A's gate drive cost most of the difference (`doc/stage_count.md`). The real-number model (`doc/model.md`) is met against the transistors' start-up at every corner (0.9 to 4.9 % off), and the logic bench misses one restart check on the model (`doc/logic.md`). Every row that is not met is in `signoff/pending` with its best figure.

## Layout

The pump is drawn by one Magic script, `layout/pump.tcl`, which `make layout` runs. It draws the 14 drivers and one slice cell placed seven times, with guard rings around every high-voltage n-well and each NMOS whose body is not VSS in an isolated p-well over a deep n-well. The deep n-wells and rings of T2's and T3's p-wells are on VD. Ce's bottom plate is on VP, which T1 and T2 drive hard, so its parasitic costs drive charge and not stacked voltage. The pump is 601.75 x 932.5 um (561,132 um2), of which 174,750 um2 is MIM capacitor in 119 capacitors. The lower members of Dickson nodes 2 to 5 are turned over, so that their met3 bottom plates sit on the floating midpoints, and node 6 has three members in series (doc/stage_count.md). `signoff/pump.toml` checks its DRC and LVS and judges the added voltage on its extraction, and every bench of `signoff/cicada_lift.toml` simulates the extracted pump with the other blocks as schematic. Both configurations simulate our own extraction of the layout (`layout/extract.tcl` and `layout/extracted.py`, built by `make layout`): Magic's flat netlist with the parallel fingers of each device merged into one instance, which costs 2.3 times less CPU time than one device a finger and gives the same figures (doc/runs.md, "Where the time goes"). The six slices of weight 2 and 4 carry probe labels on their inner nets in the pump's top cell, named as the schematic names them, because the extraction can only give schematic names to nets that it matches uniquely and these slices are interchangeable. The labels let the accuracy deck start the extracted pump near regulation by `.ic`.

![pump layout](doc/plots/pump_layout.png)

## Set-up and use

The project needs the tools of this machine on PATH: ngspice, xschem, Magic, Icarus Verilog (`iverilog`, `vvp`), the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, and `signoff`, the sign-off command that judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that what fails is still on the pending list.

Two commands do all of the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make closedloop` | installs the Python packages, netlists the schematics, draws the pump, builds the controller for `d_cosim`, runs the closed-loop bench at the typical corner and writes `build/closedloop_tt.png` (start-up and ripple) |
| `make test` | installs the Python packages, builds, draws the pump, and runs the unit tests of the measurements, a test that every net of our extraction of the pump reaches a device terminal, and the controller testbench |

CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

`make flow` takes the controller through the stock OpenROAD flow (ORFS) into `build/flow`, which gives its 1.8 V core view on sky130hd (`doc/flow.md`).

Two longer targets run outside CI: `make crossings` (each block's shortest bench at the crossing corners, doc/runs.md) and `make park-levels` (the parked drift bench at each corner, which writes the start levels of the parked bench after a change to the pump). `make model-loadreg` and `make model-ripple` run the real-number model at each corner with the parameters in `model/corners/` (doc/model.md).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, the sources of every cell |
| `spice/` | hand-written levels above them: `cicada_lift.spice` (top), `pump.spice`, `slice.spice`, `ctrl_cosim.spice`, wire-load estimates, the start levels in regulation that the accuracy and parked decks, the 10 uA efficiency run and the trim search share (`regulation_start.spice`, `regulation_slices.spice`), and the held trim code and load of the decks (`regulation_held.spice`) |
| `rtl/` | controller RTL |
| `flow/` | the controller's ORFS set-up on sky130hd (`config.mk`, `constraint.sdc`), the script that runs it (`run.sh`) and the timing script of the `flow` bench (`timing.tcl`) |
| `model/` | the real-number SystemVerilog model of the circuit around the controller RTL, its testbench and its fitted parameters per corner (doc/model.md) |
| `layout/` | the Magic script that draws the pump (`pump.tcl`), our extraction of it (`extract.tcl`, `extracted.py`) and the plot of its layout |
| `benches/` | plain ngspice decks (`pump_openloop.sp`, `drvreg.sp`, `accuracy.sp`, `parked.sp`, `parked_drift.sp`, `comparator.sp`), the crossing corners (`crossings.toml`), the parked drift's corners (`parked_drift.toml`) and the start levels of the parked bench that `make park-levels` writes from it (`parked_levels.toml`, generated), and the controller testbench |
| `cicada_lift/` | Python measurements and the command benches (`closedloop`, `trim`, `flow`) |
| `tests/` | unit tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the whole circuit (`cicada_lift.toml`) and of the drawn pump (`pump.toml`), their locked limits and the pending list |
| `doc/` | datasheet, design review, stage count, failures, run times |
