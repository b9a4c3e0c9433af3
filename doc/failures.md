# Design failures

Each entry gives what failed, why, and what was changed. Runs are on the schematic unless said otherwise.

## Clock generator gap too small
A plain chain of six inverters in each feedback path of the non-overlap generator gave only 0.11 ns of gap at ff_hot, because a lightly loaded 5 V gate at L = 0.5 um switches in about 0.1 ns. Two weak inverters (L = 3 um) in each chain now give 1.89 ns at ff_hot and 2.30 ns at ss_cold.

## Comparator clock delay too costly
The first RC delay for CMPCLK used a 200 fF capacitor, which cost about 45 uW at tt, plus crowbar current in an ordinary inverter on the slow ramp. It is now 54 fF with 132 kOhm of res_high_po and a weak first receiver (L = 3 um), which saves about 7 uA at tt.

## Controller testbench false failures
Icarus 13's `$isunknown` on a concatenation flagged outputs that were all known. The testbench uses a reduction XOR compared against x instead. A second false failure came from EN changing on the falling clock edge, which put the edge counts one off; EN now changes 10 ns after a rising edge.

## d_cosim bit order and path case
In this ngspice build `d_cosim` maps a vector port most significant bit first, the opposite of what we had noted. A three-bit counter showed it, so `spice/ctrl_cosim.spice` lists GEAR2 before GEAR0. ngspice also lowers the case of the `sim_args` path, so the benches link the compiled controller into the run folder under a lower-case name.

## Divider lag
The speed-up capacitors were first sized without the comparator input and the ladder's own capacitance to the substrate, so VFB reached only 92% of a step after 10 ns. The lowest capacitor was trimmed from 2.07 to 1.70 pF with the real comparator as the load.

## Comparator kickback and wrong decisions
The StrongARM tail step coupled through the input pair's wells, which were tied to the common source, and put a 0.3 V common-mode kick on both inputs. The SR latch also loaded the two latch outputs unequally, and the comparator decided wrongly at 2 mV. The input wells now go to VDD, the latch inputs are smaller, and matched inverters drive a NAND latch.

## Comparator offset
Offset sigma was 2.75 mV over 8 seeds with a W = 40 um, L = 2 um input pair, because the kit's 5 V PMOS mismatch coefficient is about 12 mV um. L = 4 um and longer cross-coupled loads brought it to 1.9 mV over 12 seeds.

## Regulator swing
The first replica OTA of drvreg (60 kOhm, 1/40 replica) had too little swing. It saturated at no load (VDRV 3.42 V at ff_hot) and gave 86 mV of dropout. A 1/16 replica with 200 kOhm, a 500 um pass device and a 24 uA tail fixed it.

## Regulator start-up (open)
The OTA tail current into the pass gate capacitance sets the slew rate, and start-up overshot to 3.29 V at tt and 3.52 V at ff_hot. An RC soft start on VREF removed the overshoot (3.19 V worst) but lengthened the rise to 325 to 378 ns against the 200 ns of the four parked cycles. The pump then starts on a low VDRV for its first few cycles.

## Regulator stability bench at the low supply
At 3.0 V the regulator is in dropout and its loop gain never reaches 1, so no phase margin could be read. The stability bench lowers VREF at low supply to measure the loop while it regulates.

## Whole-circuit operating point
The operating point of the whole circuit failed in gmin and source stepping (floating n-wells of the macro-diodes and series MIM midpoints), and ngspice's transient fallback took most of the run. The closed-loop benches now start from zero with `uic` and a 50 ns supply ramp.

## Simulator settings that made the comparator decide wrongly
ngspice's `interp` option wrote garbage (clock swings of 1500 V) with the controller's event-driven devices in the circuit, and reltol = 2e-3 let the comparator's latch ring numerically. In a comparator bench with clkgen, VFB 40 mV above VREF gave LOW = 1 in 6 of 17 cycles at reltol = 2e-3 and a 2 ns step limit, and none at the default reltol. The benches use the default reltol, a 2 ns step limit and no `interp`. `set xtrtol=7` keeps ngspice from cutting trtol to 1 for the controller's event-driven devices, which had tripled the time points.
