# cicada-lift datasheet

cicada-lift makes a regulated 10.0 V bias for an electrostatic MEMS mirror from a 3.0 to 3.6 V rail, on SKY130 with 5 V devices only. It drives a 20 pF output capacitor and a 5 uA DC load, and it reaches regulation a few microseconds after enable. The output comes from seven unit slices of a hybrid Dickson-plus-stacking charge pump, switched by a pulse-skipping loop.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 3.0 to 3.6 V |
| temperature | 0 to 85 C |
| clock CLK | 20 MHz, 50% duty, from the system |
| reference VREF | 1.2 V, from the system |
| output capacitor | 20 pF |
| DC load | 5 uA (10 uA for the efficiency figure) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | rail and ground |
| CLK | in | 20 MHz clock |
| EN | in | enable; low parks both phases and turns the bias of the comparator and the driver regulator off |
| VREF | in | 1.2 V reference for the comparator and the driver regulator |
| TRIM0, TRIM1, TRIM2 | in | divider tap, code 4 at reset; each code moves VOUT by about 1.2% |
| VOUT | out | regulated output |
| VD | out | Dickson output of the weight-4 slices, for the open-loop test |
| READY | out | high from the first decision that VOUT is above its target until EN falls |

## How it works

Each unit slice is a Dickson chain of six clocked nodes and seven three-PMOS macro-diodes from VDD into an unclocked output capacitor C_D that returns to VDD. A stacking stage sits on top. In phase 1 it charges Ce from C_D while T2 holds Ce's bottom plate at a reference tapped from the fourth Dickson node. In phase 2 T1 moves that bottom plate up to C_D, and D_S3 passes the stacked voltage to VOUT. The stage count is worked in `doc/stage_count.md`.

Every driver runs from VDRV = min(VDD, 2.6 x VREF), which a small regulator (`drvreg`) makes. The phase swing is then about 3.1 V at every supply, so no macro-diode gate sees more than about 4.6 V.

The divider compares VOUT / 8.33 with VREF in a StrongARM comparator behind a PMOS preamplifier, clocked about 10 ns into phase 1. The controller samples the decision at the next rising edge of CLK and fires or skips the pumping cycle after that (a loop delay of two cycles). After enable it waits four parked cycles and starts at gear 7 on the first "low" decision. It then steps the gear down after 8 skipped cycles in a row and again every 4 more, except that the first of these steps is skipped after a burst of 12 or more "low" decisions. The 18th "low" decision of a run raises the gear by two, and every 32nd after it by two again, up to 7. The first skipped cycle after such a boost leaves the gear one above where the run started. Every 128 cycles a parked slice group gets one refresh packet. The gear law is worked out in `doc/control.md`.

## Performance

The figures of this version, with the pump extracted from its layout and the other blocks as schematic, are in the README's results table, from its CI run. The table below is an earlier version's `signoff run signoff/cicada_lift.toml` (its `spec/table.md`) on the schematic, with the first stacking stage and the estimated wire loads of `spice/wireload.spice`, kept for comparison. The controller runs as RTL through `d_cosim`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cycle-averaged output in regulation, 20 pF and 5 uA load, held trim code | at least 9.7, at most 10.3 | 10.024 | V | tt | 10.024 | 10.024 | met on the schematic |
| cycle-averaged output in regulation, 20 pF and 5 uA load, held trim code | at least 9.7, at most 10.3 | 10.047 | V | ff_hot | 10.019 | 10.047 | met on the schematic |
| cycle-averaged output with the held trim code, every mismatch sample | at least 9.7, at most 10.3 | 10.109 | V | ff_hot sample 6 | 9.9817 | 10.109 | met on the schematic |
| output error at the reset trim code, printed and not bound | no limit | 0.67363 | % | tt | 0.67363 | 0.67363 | measured on the schematic (stretch) |
| peak-to-peak output ripple in regulation | at most 150 | 185.62 | mV | ff_hot | 164.24 | 185.62 | missed on the schematic |
| supply power while regulating | at most 1.3 | 0.8794 | mW | tt | 0.8794 | 0.8794 | met on the schematic |
| load power over supply power at a 10 uA load | at least 25 | 7.3912 | % | tt iload=10u | 7.3912 | 7.3912 | missed on the schematic (stretch) |
| from enable to within 2% of the final output | at most 6 | 5.0293 | us | ss_cold | 2.3801 | 5.0293 | met on the schematic |
| from enable to within 2% of the final output | at most 4 | 5.0293 | us | ss_cold | 2.3801 | 5.0293 | missed on the schematic (stretch) |
| back within 2% after a discharged 2 pF electrode is switched onto the output | at most 2 | 1.3278 | us | ff_hot | 0.67958 | 1.3278 | met on the schematic |
| stacking stage output above the Dickson output at the same load, open loop | at least 2.2 | 0.3922 | V | ss_cold | 0.3922 | 0.3922 | missed on the schematic |
| largest \|Vgs\|, \|Vgd\| or \|Vgb\| of any MOS | at most 5.5 | 4.5415 | V | ff_hot | 4.3231 | 4.5415 | met on the schematic |
| largest \|Vds\| of any MOS | at most 10.5 | 4.5415 | V | ff_hot | 4.3231 | 4.5415 | met on the schematic |
| largest \|Vbs\| or \|Vbd\| of any MOS | at most 10.5 | 4.5413 | V | ff_hot | 4.323 | 4.5413 | met on the schematic |
| largest voltage across any MIM capacitor | at most 5 | 5.0367 | V | ff_hot | 4.7875 | 5.0367 | missed on the schematic |
| phase margin of the driver-rail regulator loop, worst load | at least 45 | 55.891 | deg | ff_hot | 55.891 | 65.587 | met on the schematic |
| start-up time of the real-number model against the transistors | at most 15 |  | % |  |  |  | not measured |
| failed checks of the controller bench | at most 0 |  |  |  |  |  | not measured |
| controller outputs still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing and design-rule violations of the hardened controller | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| trim code that the search at tt finds | no limit | 4 |  | tt | 4 | 4 | measured on the schematic (stretch) |
| trim code that every bench holds | no limit | 4 |  | tt | 4 | 4 | measured on the schematic (stretch) |

![start-up and ripple at tt](plots/closedloop_tt.png)

## Changes from the published design

| change | reason |
|---|---|
| The voltage limit is now the terminal ratings of the MOS devices (5.5 V gate, 10.5 V drain and junction) and of the MIM capacitors (5.0 V), not the breakdown of a poly capacitor. MIM capacitors that can see more than 4.5 V are series pairs. | The kit offers no high-voltage poly capacitor, and every device here is a 5 V device. |
| A lower supply (3.0 V at the slow corner instead of 5 V) sets a new stage count of six clocked nodes. | V_D = (N + 1)(S - Vth) at ss, 3.0 V and 0 C with the load as a resistance, see `doc/stage_count.md`. |
| A faster clock (20 MHz) gives the wake-up time. | The output must be within 2% in 6 us from enable with 20 pF. |
| A regulation loop is added: divider, clocked comparator, pulse skipping and a gear of 1, 2 or 4 slices. | The mirror needs 10.0 V within 3% at every corner, not an open-loop level. |
| C_D is unclocked and returned to VDD, and the drivers run from a regulated 3.12 V. | Gate stress of a reverse-biased macro-diode, and the stacking switch window at the slow corner. |
