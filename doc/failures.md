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
The OTA tail current into the pass gate capacitance sets the slew rate, and start-up overshot to 3.29 V at tt and 3.52 V at ff_hot. An RC soft start on VREF removed the overshoot (3.19 V worst) but lengthened the rise to 325 to 378 ns against the 200 ns of the four parked cycles. The pump then starts on a low VDRV for its first few cycles. The compensation added for the phase margin ("Regulator phase margin under load") slows the rise further: with an ideal 1.2 V reference VDRV reaches 98% of its level 0.52 us after enable at ss_cold, 0.60 us at tt and 0.78 to 0.85 us at ff_cold and ff_hot, against 0.34 to 0.42 us without it (`/work/runs/s16/exp`, transient deck of drvreg alone, schematic).

## No operating point for the pump
Seven slices give a chain of nodes held only by leakage, and gmin stepping, source stepping and rshunt all failed. ngspice then fell back to a transient start that had not finished 1 us after 10 minutes. Every pump deck now starts from zero with `uic` and ramped supplies, which also splits each MIM pair equally.

## Split T2 in the stacking stage
Tapping the stacking reference one node lower needed T2 as two NMOS in series, the lower one gated from N2. Its gate drive was only 0.8 V at ff_hot, so Ce's bottom plate never reached the reference and the stage stopped working. T2 went back to one NMOS gated from N4, with the reference tapped at N4. That was with T3 a macro-diode into N4, which held the reference 1.3 V above the tap. With T3 a switch into N3 (below), the reference sits near N3's low level and the same split gets 1.2 to 1.4 V of gate drive from N2 in the closed loop at every corner, so the stage now uses it.

## D_S1 against T3
With D_S1 fed from N3, it shorted N3 to N4 through the reference node and held the reference about 1.7 V above the tap. D_S1's anode moved to N2, and the stage that followed has no D_S1 at all: T3 now sets the reference in both directions.

## Seven Dickson stages
With seven clocked nodes and VOUT held at 10.3 V at ff_hot, each half of the top node's MIM pair reached 5.12 V, above the 5.0 V rating. The chain went back to six nodes (4.71 V).

## Weak stacking gain
The first stacking stage added 0.39 V at ss_cold against 2.2 V. T3 was a macro-diode into N4, so the reference sat a diode drop above N4's low level, and T2, gated from N4 alone, kept about 1 V of gate drive in the stacking phase and fought T1, so VP reached only 8.2 V for a moment. Ce held about 2 V, and D_S2 and D_S3 took most of it. The stage now has T3 as an NMOS switch from the reference into N3, gated from N2, and T2 as two NMOS in series, the upper gated from N4 and the lower from N2, so both are off in the stacking phase and VP follows VD. The open-loop bench at ss_cold measures 2.80 V, settled to 8 mV/us (`signoff sim signoff/cicada_lift.toml openloop --corner ss_cold`, schematic). The hand levels are in `doc/stage_count.md`.

## Forward-biased junctions in the stacking stage
A reading review of the new stage found that T3, in the shared p-well on Vref, had its junction on N3 forward-biased in each non-overlap gap, and the closed loop confirmed 0.93 V at ff_hot and 1.01 V at ss_cold. The node between T2A and T2B was kicked 0.5 V below Vref when both gates fell. In silicon both junctions are emitters of the vertical NPN that the deep n-well on V_D forms. T3 moved to its own p-well with a body switch, which brought T3's worst forward bias to 0.69 V at ss_cold for about 0.25 ns a cycle (closed loop, schematic, `--corner ff_hot,ss_cold`). A 0.2 pF capacitor from VM to Vref removed the kick too, but it cost 0.55 V of added voltage at ss_cold (2.24 against 2.79 V on the open-loop bench), because VM swings each cycle and the capacitor's charge came from V_D. It was taken out. A 20 kOhm resistor from VM to Vref in its place shortened the kick to about 1 ns but cost 0.34 V (2.45 V added), so it was not kept either, and the kick of 0.58 to 0.71 V stays open.

## xschem exit code 10
The symbol pin directions did not match the schematic pin types, and xschem exited with code 10. Making them match fixed it.

## Comparator decisions flipped by the simulator
In the whole circuit the StrongARM decided wrongly in about 40% of the cycles, even with 60 mV between its inputs. CMPCLK comes from gates, so ngspice puts no breakpoint on its edge, and with a 2 ns step limit one time step spanned both the edge and the latch's regeneration, which trapezoidal integration then ran in the wrong direction. A 5 x 5 um MIM (about 55 fF) on each latch output slows the regeneration to about 0.5 ns. A comparator bench with clkgen and the divider (VFB stepped through eight levels) then gave no wrong decision above 3 mV at tt and ff_hot, and one at 3.2 mV at ss_cold. The decision at 2 mV takes 6.2 ns at tt and 8.4 ns at ss_cold, inside the 10 ns budget.

## Floating node in the comparator's set-reset latch
The NAND3 of the output latch had an inner stack node between two NMOS that were both off for long stretches. In the closed loop it drifted numerically to 5.6 V at tt and 12.8 V at ff_hot, which the stress measurement reported as gate and drain overstress of a 3.3 V device. The latch is now two PMOS set and reset switches with a weak keeper pair (W = 0.42 um, L = 2 um), and a PMOS that holds QB high while EN is low, so no series stack is left.

## Gear hunting
With the gear stepping down after four skipped cycles, every overshoot at ff_hot walked the gear from 5 to 1, and the output sagged for 16 cycles before the gear climbed back, a limit cycle of 190 mV. The gear now steps down after six skipped cycles.

## Open-loop measures before the run
The first open-loop deck computed stack_add_v with `let` from the results of `.meas` cards, and under the sign-off tool those `let` lines failed (the log reports them ahead of the analysis), so a 15-minute run gave no figure. The measures now sit in the `.control` block after `run`.

## Regulator stability bench at the low supply
At 3.0 V the regulator is in dropout and its loop gain never reaches 1, so no phase margin could be read. The stability bench lowers VREF at low supply to measure the loop while it regulates.

## Whole-circuit operating point
The operating point of the whole circuit failed in gmin and source stepping (floating n-wells of the macro-diodes and series MIM midpoints), and ngspice's transient fallback took most of the run. The closed-loop benches now start from zero with `uic` and a 50 ns supply ramp.

## Simulator settings that made the comparator decide wrongly
ngspice's `interp` option wrote garbage (clock swings of 1500 V) with the controller's event-driven devices in the circuit, and reltol = 2e-3 let the comparator's latch ring numerically. In a comparator bench with clkgen, VFB 40 mV above VREF gave LOW = 1 in 6 of 17 cycles at reltol = 2e-3 and a 2 ns step limit, and none at the default reltol. The benches use the default reltol, a 2 ns step limit and no `interp`. `set xtrtol=7` keeps ngspice from cutting trtol to 1 for the controller's event-driven devices, which had tripled the time points.

## Drawn pump: open-loop run past its time-out
The open-loop deck of the drawn pump (`benches/pump_openloop.sp`, two whole pumps, 30 us from cold) had not finished after 60 minutes at ss_cold on the extraction, with the machine running about seven other ngspice jobs, so `signoff sim signoff/pump.toml openloop --corner ss_cold` gave no figure. The extraction splits every multi-finger MOS into one device a finger (980 devices) and adds 1165 capacitors, and the closed loop at tt ran 1.8 times slower on it than on the schematic. The stack_add row on the extraction is still unmeasured. Candidates are one pump a deck (the two runs split into two benches), or driving only the weight-4 slices' part of the pump.

## Ce with its plates swapped passes DRC
Routing VP to Ce's met4 and VS to the bottom plate's met4 strip is DRC clean, and would put the bottom plate's parasitic on the stacked node. LVS catches it, because the MIM's top plate is compared as its first terminal. The slip is kept as the planted layout fault (`tests/faults/ce_plates_swapped.patch`).

## Gear climbing inside every burst
With K_UP = 3 the gear stepped up in every burst, because the first packet is seen only by the third decision after the one that asked for it, so every burst holds three lows. At tt on the new stacking stage the gear climbed from 1 to 3 in each burst, the last gear-3 packet (113 mV) overshot, and the skip run stepped it down again: 214 mV of ripple at tt, 215 mV at ss_cold and 200 mV at ff_hot. The first fix (K_UP = 12, then a step on every further low) still climbed at the end of normal gear-1 bursts at tt, which take 13 to 15 lows because the first packets after a skip run are small, and any mild deficit ran the gear up to 7 (172 mV at tt, 467 mV at 10 uA). The law now boosts to gear 7 after 16 lows and returns to one gear above the start on the first high.

## Last packet of a burst twice the others
When a slice parks after phase 1, N6 falls to its low level and T1 of the stacking stage turns fully on, so Ce's bottom plate rises to VD, which it does not reach in a normal phase 2 (T1 has about 0.6 V of gate drive there at tt). The last packet of each burst is therefore about twice a steady one (65 against 35 mV at gear 1 at ff_hot), and it lands after the decisions have gone high. This is a stacking stage matter and is not fixed here. It sets the ripple floor at gear 1 at ff_hot.

## Electrode recovery after the boost
With K_UP = 16 the gear stays at 1 for the first 16 lows after the electrode at tt, then gear 7 lifts VOUT at about 110 mV a cycle and its last packets overshoot to 370 mV above the threshold. Recovery took 2.03 us at tt with one step down per 8 highs. With further steps every 4 highs the run at tt recovered in 1.50 us and ff_hot in 1.95 us, which is close to the 2 us limit. K_UP cannot be shorter because normal gear-1 bursts at tt take up to 15 lows.

## Slow step down after start-up
With one step down per 8 highs the gear was still at 4 at 8 us at ss_cold, and the ripple window caught the last gear-4 burst (168 mV). Further steps now come every 4 highs of the same skip run.

## Gear 2 at ss_cold
At ss_cold the loop settled on gear 3, but a skip run sometimes reached 8 highs and the gear dropped to 2, which could not carry 5 uA there. The output sagged 81 mV below 10 V inside the ripple window (165 mV). K_DN = 10 kept the gear at 4 instead, with 184 mV. After main's stacking stage change gear 2 carries 5 uA at ss_cold, the loop settles there, and the ripple is 140.7 mV (run `base_a`, schematic). A rule that kept the gear through a skip run after a burst of 8 lows or more was tried and never acted on the merged tree (all figures unchanged), so it was taken out.

## Gear-1 ripple at ff_hot (open)
On the merged tree ff_hot regulates at gear 1 alone and its ripple is 159.1 mV against 150 (run `base_b`, schematic). Bursts are 5 to 6 lows, the median packet 39 mV and the last packet of a burst up to 68 mV, with 17.5 mV of droop a cycle. The gear law has nothing below gear 1, so the fix lies in the last packet of a burst (see below) or in the delay from decision to packet.

## Controller plant too coarse for ripple
The testbench's cycle-level plant, fitted to the measured packets, gave 140 to 190 mV of ripple where the circuit gave 107 to 151 mV, because it has no warm-up of the packets inside a burst. Its cases check the gear that the loop settles to, and ripple is left to the closed-loop bench.

## Body-switch well: mcon on the edge of its met1
The first drawing of T3's own p-well failed DRC at seven places, one per slice (met1.4 and met1.5 in Magic, m1.4 and m1.5 in KLayout). The met1 strap from MB2's guard ring up to the PW3 bar started exactly at the bottom edge of its mcon. The strap now starts 0.075 um lower, and `signoff run signoff/pump.toml --only drawn,faults` passes.

## Accuracy bench started at the target
The first near-regulation start put every node at its level for 10.0 V and let the loop run. The controller leaves reset in gear 7 and steps down only after six "high" decisions, so the loop went into 0.9 us bursts of 450 mV peak to peak and the gear fell by one a burst (tt, two samples, 3 us). The deck now holds the output at 10.1 V through 1 kOhm until 1.8 us, which lets the gear walk down before the loop takes over. With VD computed from a 1.15 V diode drop it also started 0.4 V low, and at ss_cold the first packets recharged C_D, which pulled the output to 9.77 V and the gear back to 7 inside the window. The stage's diodes carry packets of about 100 uA with their wells trailing, so the deck now takes the 1.43 V drop at that current and 0.5 V of body bias (doc/stage_count.md), which gives VD within about 0.1 V of its regulating level at tt.

## Ripple across mismatch samples
The accuracy samples also print the ripple over their window. On the schematic it is 181 to 289 mV at tt and 234 to 289 mV at ss_cold, against the 150 mV ripple row, which is judged only on the nominal closed-loop runs. The slow cycle of the gear (about 0.9 us) is the cause: each climb of the gear overshoots. This is not mended here.

## Latch capacitors against simulator settings
We tried to drop the 55 fF latch capacitors and fix the simulator instead. `benches/comparator.sp` drives the comparator from clkgen's CMPCLK, alternates VFB 2 mV either side of VREF, and checks eight decisions (`signoff sim benches/crossings.toml comparator --corner tt,ss_cold,ff_hot`, schematic, scratch copies without the capacitors).

| variant | wrong of 8, tt / ss_cold / ff_hot | decision time at 2 mV, tt / ss_cold / ff_hot |
|---|---|---|
| capacitors, trapezoidal, 2 ns step limit (as committed) | 0 / 0 / 0 | 5.59 / 8.25 / 5.35 ns |
| no capacitors, trapezoidal, 2 ns | 3 / 8 / 7 | not valid |
| no capacitors, `.options method=gear`, 2 ns | 0 / 5 / 0 | 2.01 / wrong / 1.70 ns |
| no capacitors, trapezoidal, 0.1 ns | 0 / 0 / 0 | 2.31 / 3.21 / 2.09 ns |

Gear integration alone is not sound at ss_cold. A 0.1 ns step everywhere is sound but would multiply the closed-loop time points many times over, and a step limited only around the CMPCLK edge was not tried. The capacitors stay.

## Parked-group bench: start glitch of the drivers
The parked bench starts from `.ic` levels, and its drivers, which start at 0 V, lift every phase by about 2 V for a fraction of a nanosecond. In the parked stacking stages that briefly turns on T2A and T2B and pulls VP and VS down by 3 V, and T1 takes about 1 us to bring them back from VD. Setting the phase gates of the clock generator and the drivers' inner nodes to their parked levels removed the step in a 0.1 us scratch run, but the full run at tt had then not finished after 16 CPU minutes, against about 4 minutes without, and we stopped it without finding the cause. The deck keeps the step, leaves the first 20 ns out of the stress figures, and the groups are back within 0.1 V of their set levels at release.

## Parked-group bench: KLU stops at ss_cold
Under the KLU solver that the parked configuration sets, the run at ss_cold stopped at 1.94 us, just after the output is released, with "Timestep too small" on node `vtrim2#branch` after 657 s. The same deck and corner with the default solver finished in 177 s (recovery 1.69 us, MIM 4.57 V). The first scratch run of the parked start stopped the same way at ff_hot 28 ns in under KLU, and ran with the default solver. The parked configuration now runs on the default solver, which takes about three minutes a corner on the schematic.

## Boost to gear 7 on the extracted pump
On the extracted pump (C only) gear 1 is short at tt, so during start-up a gear-1 run reached 16 lows, the boost to gear 7 overshot out of the 2% band and settle_us was 6.50 us against 6.0. At ff_hot the gear sat at 1 for 16 lows after the electrode step and then overshot the same way, which gave 2.31 us of recovery against 2.0 (CI run, extracted pump). The boost now raises the gear by two on every 16th low of a run, so a short gear 1 goes to 3 and the end of the run stays near the band. On the extracted pump that gave 4.28 us of start-up at tt and 1.25 us of recovery at ff_hot (run `up2_k16_13us`, decks run by hand, see "Pulse-skipping loop and gear law", section "Boost by two gears, on the extracted pump").

## Closed-loop bench past its time-out on a loaded machine
The first run of the new law (`up2_k16`, `signoff sim ... closedloop --corner tt,ss_cold,ff_hot -j 3`) gave no figure at any corner. Each deck was stopped by the bench's own 30-minute limit, with 11 to 13 ngspice jobs of other work on the 8 cores, and the raw files are written only at the end. The decks were then run by hand, cut at 13.05 us so that settle_us, ripple_mv and recover_us are still covered. The bench runner's own limit has since been removed, so only the sign-off's minutes bound a run.

## Ripple at ss_cold with the two-gear boost (open)
With the two-gear boost the extracted pump's ripple at ss_cold is 156.1 mV against 150 (run `up2_k16_13us`, 151 mV with the boost to gear 7 in CI). The loop hunts between gears 2, 3 and 4: a skip run after a gear-3 burst reaches 8 highs, gear 2 lifts VOUT by only 2 to 3 mV a cycle, and the 16th low boosts to gear 4. The step down after a boost should be held back so that the short gear is not taken again at once. That was not tried.

## Shorter boost count
K_UP = 14 with the two-gear boost (run `up2_k14_13us`, extracted pump, decks run by hand) raised the ripple to 151.3 mV at tt and 159.3 mV at ss_cold and lengthened recovery at ff_hot to 1.35 us, because more of the normal runs reached the boost. K_UP went back to 16.

## Top Dickson MIM at ff_hot on the extraction (open)
The CI run on the extracted pump measured 5.43 V on C6B of slice 1 (M6 to PH1) at ff_hot, against 4.64 V on the schematic. The capacitances on the midpoint are balanced to 0.2 %, so the cause is not the drawn midpoint's parasitic. In a hand run of the closed-loop deck at ff_hot to 10 us (`/work/runs/h_pump/diag_cl10`, extraction) every midpoint of slice 1 gathers charge at about 20 mV/us, also while the slice is parked, although its clamp diodes pass only picoamperes. The same pump driven open loop holds the midpoints within 35 mV, and a tighter reltol (2e-4) does not stop the drift, so its source is still open. Doc/stage_count.md ("Split of the capacitor pairs on the extraction") gives the figures. No design change was made; the proposed fix is a third capacitor in series on the top node, which was not drawn or run before the deadline. The CI-equivalent run of the baseline at ff_hot (`/work/runs/h_pump/base_ff`) was stopped by the bench's 30-minute limit on a loaded machine and gave no figures.

## Schematic closed loop at ff_hot stops at a model check
With the schematic pump (`signoff sim signoff/cicada_lift.toml closedloop --corner ff_hot --schematic`) ngspice stops at its device model parameter check, with Pclm = -0.785 on `xs_4d.xstack.xmt2b`, so the new gear law has no schematic figure at ff_hot. The extracted pump, where T2B is split into its drawn fingers, runs at the same corner. The cause in the kit's binned model for that width was not looked into, and the crossings and other `--schematic` runs at ff corners may meet it too. A later review run of the same command on commit 14a9648 finished (569 s of analysis, ripple 157.9 mV), so the stop no longer holds for the current pump (doc/runs.md, "Schematic closed loop at ff_hot").

## Looser truncation tolerance and the comparator latch
To cut CI time we tried trtol = 15 (set through xtrtol in the decks with the controller's d_cosim) with abstol = 1e-10 and vntol = 1e-5. On the drawn pump's open-loop deck at ss_cold it moved the levels by 8 mV at most and saved a fifth of the time, and on the accuracy deck it needed a third to a quarter of the time. The comparator bench (`benches/comparator.sp`, 2 mV overdrive, run by hand from `signoff sim benches/crossings.toml comparator`) then got 8 of 8 decisions wrong at ss_cold and ff_hot, and 2 and 5 wrong at ff_hot with trtol = 9 and 11. With trtol at 7 and only the absolute tolerances loosened, every decision was right and the decision time moved by under 0.04 ns (8.25 against 8.22 ns at ss_cold). trtol stays at 7, and the absolute tolerances are kept.


## Open-loop deck printed a figure from an aborted run
In the crossing runs, whose `--samples 2` also ran the open-loop deck with mismatch, ngspice under KLU stopped within the first 0.6 us on every sample at all four corners ("timestep too small" at a pd2nw clamp diode of a Dickson midpoint, mostly in `xs_1`), while the nominal runs finished. The deck's measures were then zero, their drift was zero too, and it printed stack_add_v = 0. The row failed anyway, but on a figure that no circuit made. The deck now ends with an error unless the run reached 16 us, as the accuracy deck does, and both decks set the end time to zero first, because a run that stopped before its first time point leaves no time vector.
## Third node-6 capacitor: smaller node slowed the loop
The first drawing of node 6's three capacitors used three members of 1584 um2 (1.07 pF in series against 1.31 pF) so that the pump's outline stayed the same. It brought the closed loop's MIM figure at ff_hot from 5.25 to 4.77 V (extraction, loosened tolerances, run `/work/runs/h_mim/a1_ff`), but the weaker top stage cost the loop elsewhere. At ss_cold the start-up took 6.21 us against 5.24 us, over the 6.0 us limit, and at tt gear 1 sat visibly short of the load between boosts. The members were then made larger within the same outline, first to 1.23 pF and then to 44 x 40 um twice and 50 x 50 um above C1, which gives node 6 its old 1.31 pF. See "Three capacitors on node 6" in "Dickson stage count" for the runs.

## Closed loop at tt hunts between gear 1 and the boost (open)
With the loosened tolerances the closed loop on the extracted pump hunts at tt between gear 1 and the two-gear boost with a period of about 1.7 us, before and after the node-6 change. Whether the 8 to 10 us window catches a boost decides the ripple figure: 148 mV for the pump before the change (run `/work/runs/h_mim/ref_tt`), 234 to 254 mV for the three node-6 drawings. Gear 1 on the extraction carries just about the 5 uA load at tt, which is the stacking stage's shortfall on the extraction. Not mended here.

## Closed loop at ff_hot settles low after the node-6 change (open)
In the closed loop at ff_hot with node 6's final capacitors (run `/work/runs/h_mim/a3_ff`, extraction, loosened tolerances) VOUT drifted from 10.06 V at 5 us to 9.86 V at 8 us and stayed there, so the cycle average read 9.89 V and the electrode recovery found no end. The divider's output averaged 15 mV below VREF, yet the pump ran only 18 to 23 % of the time, fewer cycles than in the reference run at 10.05 V. The pump reaches neither the divider nor the comparator, whose latch is sensitive to solver settings, so we suspect the loosened tolerances, but the cause was not found. The run was not repeated with the default tolerances before the deadline. At ss_cold the same drawing recovered from the electrode in 2.19 us against the 2.0 us limit (run `/work/runs/h_mim/a3_ss_cold`, 1.23 us in the reference), also not explained.
## Stacking stage on the extraction: lower Dickson members turned over (open)
The openloop bench on the extracted pump at ss_cold adds only about 1.6 V against 3.85 V on the schematic, and the added voltage still drifts, so no figure is printed. Bisection on scratch decks showed that the parasitic capacitance to the substrate causes it, spread over the pumped nodes, VP, VS and the macro-diode wells. It lowers VD - Vref by about 1.1 V and leaves VP 0.4 V above Vref at the end of the charging phase, because T2B has only one residual diode drop of gate drive (see "Dickson stage count", section "Stacking stage on the extraction"). Turning over the lower MIM of nodes 2 to 5, so that its bottom plate sits on the floating midpoint, took 19 fF off each of those nodes but added 1.61 V at 16 us with a drift of -42 mV/us (run `/work/runs/h_stack/a1_ext`), against 1.53 V and -47 mV/us before (`/work/runs/h_stack/ref_ext`, same tolerances) and the 2.2 V that the row needs. A wider T2B or a bootstrapped T2B gate brought VP back to Vref in what-if runs but did not raise the added voltage. A fix needs a stacking stage with less charge on VP and a T2B gate drive that does not rest on a diode drop, which was not drawn before the deadline.

## Parked bench measured two members as one
With the third member on node 6 the parked bench still measured C6B as the voltage from M6 to PH1, which now spans C6B and C6C in series. The CI run of the merged version read 5.01 to 5.24 V there against 5.0. The bench now measures M6 to M6U and M6U to PH1, one member each.

## KLU stops on the redrawn pump
The CI run of the version with the redrawn Dickson chain (turned-over lower members, three members on node 6) stopped every closed-loop corner under KLU with "timestep too small", at the enable source (tt at 15.5 us, ss_cold at 19.5 us, the 10 uA run at 3.0 us) or at a pd2nw clamp diode (ff_hot at 1.5 us), and 7 of the 24 accuracy samples the same way. Two of those samples, run by hand with Sparse in the sign-off's ngspice set-up, ran to the end (10.043 and 10.039 V) in 465 s against 560 to 740 s for the KLU samples that finished. The configurations now leave the solver at its default, Sparse, and only the open-loop deck, which finished under KLU, sets `.option klu`.

## Parked bench on the extraction
We moved the parked bench to the extracted pump, with start levels from the parked drift bench run on the extraction as well (`signoff sim benches/parked_drift.toml drift` with the pump's layout in the configuration, then `signoff sim signoff/parked.toml parked --corner tt,ss_cold,ff_hot`). No corner gave a figure. At tt and ff_hot the lines that measure C6C name the phase nets of slices 2a and 4a (`xpump.ph1_2a`, `xpump.ph1_4a`), and the extraction has no such names, because the probe labels cover only the slices' inner nets. At ss_cold the output averaged 9.72 V over the microsecond before the electrode step, so the loop had not come back to regulation after the release with groups 2 and 4 at their parked levels, and VOUT was still outside the 2% band when the run ended 3 us after the step. The parked bench and the drift bench stay on the schematic pump, where the bench passes. Still to do: probe labels on the slices' phase nets, and the slow return of parked groups on the extraction at ss_cold.

## Wider fingers: well switches tied only through the well
The first drawing of the macro-diode with two 10 um fingers failed LVS on every macro-diode: both well switches reached NW only through the n-well. Their tap rings were tied to the main device's ring by short local-interconnect straps, which ended where the old four-finger device's ring was, and the narrower device's ring now sits 0.6 um further in. The straps now reach the new ring.

## Wider fingers: n-well of the taller macro-diode
The two-finger main device makes the macro-diode 5 um taller. With the whole enlarged outline drawn as n-well, each macro-diode's well had 18.5 fF to the substrate against 11.6 fF, and the well swings with a pumped node. On the open-loop bench at ss_cold (extracted pump) the output fell from 12.22 to 11.67 V while VD moved only from 10.17 to 10.12 V, and the added voltage (about 1.55 V) still drifted by -32 mV/us, so the deck printed no figure (run `/work/runs/h_finger/new_ol`). A copy of that run with only the wells' capacitances set back to their old values (`/work/runs/h_finger/e1_wellcap`, by hand) added 2.21 V, settled, which points at the wells and not at the devices. The n-well was first cut back to the main device's own well above the switches (14.2 fF, 1.94 V added, run `/work/runs/h_finger/new2_ol`) and then to the three devices' own wells joined across their gaps (11.2 fF, 2.10 V added, run `/work/runs/h_finger/new3_ol`), which is what is drawn now. VD of the bench's second pump read 10.12, 9.95, 9.94 and 9.93 V in these four runs against 10.17 V before, so it does not follow the well capacitance, and what moves it by 0.2 V between drawings that differ only in the wells was not found.

## Stacking stage on the extraction: bootstrapped T1A gate gave no figure (open)
The stage's levels, read from 6 us copies of the openloop deck on the current extraction, show that VP now gets back to Vref, so T2B's gate is no longer a loss. The stage's own loss on the extraction is T1A, whose gate drive from N6 is 1.6 V and which leaves VP 0.26 V below VD at the end of the stacking phase. Wider diodes, a wider T1A and an NMOS switch in place of D_S2 did not raise the added voltage at 6 us, because each put more charge through T1 (see "Dickson stage count", section "Attempt 3: T1A gated from a bootstrapped node"). We drew T1A's gate on a node G1 coupled to N6 by a 15 x 15 um MIM and clamped to VD by a pd2nw diode. DRC, LVS and extraction pass, but the open-loop bench on the extraction had not finished after 84 CPU-minutes when it was stopped at the deadline (28.6 minutes before the change), the bench on the schematic stopped at 54 ns under KLU at a Dickson midpoint diode, and the 6 us copies with the change ran at least four times slower than without it, and one of them stopped at 1.36 us with "Timestep too small". No figure exists, so the change is not committed. The next step is to find what slows the decks with the bootstrapped gate (the clamp's forward conduction every cycle as VD ripples is the first suspect), then to run the bench to 16 us.

## Wider fingers cost the closed loop its margins
Drawing the drivers' output stage and the macro-diodes' main device with 10 um fingers cut the extracted MOS count from 784 to 532 and a third to a half of the CPU time, and the open-loop and accuracy figures moved by 2 % at most. In the closed loop, though, ripple rose to 193 mV at tt and 188 to 204 mV at ss_cold and start-up at ss_cold to 6.14 us, with the earlier gear law and with the new one (doc/runs.md, "Closed loop with wider fingers"). The pump gives slightly less, and the gears that only just carry 5 uA then reach the boost. The fingers went back to 5 um. A pump with more margin at its lowest gears would let the cheaper drawing come back.

## Ripple at ss_cold on the redrawn chain
On the redrawn extraction gear 3 at ss_cold and gear 1 at tt carry 5 uA with only 5 to 6 mV a cycle to spare, and their bursts take 13 to 17 lows. A burst that reached the 16th low boosted on its last decision, so the boosted packet was its last packet. At ss_cold that ran group 4 for one cycle from parked and took VOUT to 10.099 V, for 166.7 mV of ripple (run `/work/runs/h_ripple/ref_ss`, extraction). tt had the same boosts but the 8 to 10 us window fell between them. The first boost now comes after 18 lows, the later ones every 32, and a long burst holds the first step down after it. That gives 148.9 mV at ss_cold, only 1.1 mV inside the row, and 104.0 and 127.4 mV at tt and ff_hot (runs `a3_ss`, `a3_tt`, `a3_ff`, extraction; "Pulse-skipping loop and gear law", section "Ripple at ss_cold on the redrawn chain").

## Later first boost alone: gear 2 at ss_cold again
With the first boost after 18 lows and the later ones every 12 (run `/work/runs/h_ripple/a1_ss`, extraction), the skip run after the first gear-3 burst at ss_cold reached 8 highs and stepped the gear down to 2, which cannot carry 5 uA. VOUT sagged to 9.901 V before the boost to 4, so the ripple rose to 175.2 mV and the lower average (9.964 V) left the gear-7 overshoot after the electrode above the band until 2.21 us. The boost on the 16th low had been hiding this, because the first high after a boost returns one gear above the start. The fix is the hold after a long burst (below).

## Hold after a long burst, with gear 7 after the electrode
The hold (no first step down after an unboosted burst of 12 lows or more) kept ss_cold on gear 3 and brought the ripple to 148.9 mV (run `/work/runs/h_ripple/a2_ss`). With the later boosts every 12 lows, the electrode run still reached gear 7 and overshot to 10.228 V, and recovery took 2.17 us against 2.0. The later boosts now come every 32 lows, so the run ends on gear 5 at 10.151 V and recovers in 1.63 us (run `a3_ss`).

## Solver levers on the whole circuit that did not hold
To cut the sign-off's CPU time we ran copies of the accuracy deck, shortened to 3 us at tt, on our own extraction with ngspice's `rusage all` (doc/runs.md, "Where the time goes"). The reference took 110.7 s. KLU took 100 s, a tenth less, but it has stopped the closed loop and accuracy samples on this pump before ("KLU stops on the redrawn pump"), so the decks keep Sparse. A 5 ns step limit in place of 2 ns took 105.6 s and barely changed the number of time points (8255 against 8450), because the edges set the step. Gear integration was stopped before it finished. None was kept.

## Device bypass (not kept)
`.option bypass=1` lets ngspice skip a device's evaluation when its terminal voltages have not moved. On the same 3 us deck it took 75.4 s against 110.7 s with the same Newton iterations, 1.47 times faster. The drawn pump's open-loop deck (KLU with bypass) then stopped at 0.118 us with "timestep too small" at a pd2nw diode of pump A's slice 1 (`xpump_a.x15`). The comparator bench with bypass made the same decisions as without it at tt, ss_cold and ff_hot, with decision times within 1 %, but at ff_cold 3 of 8 were wrong against 5 of 8 without it, so bypass changes what the latch does there. A lever that moves a bench's figure or stops a bench is not worth its time, so bypass stays off.

## Comparator at ff_cold (open)
The comparator bench at the new corner ff_cold (`signoff sim benches/crossings.toml comparator --corner ff_cold --schematic`, run `/work/runs/lead/cmp_ff_cold`, schematic) decides 5 of its 8 edges wrongly at 2 mV overdrive, and the slowest right decision takes 103 ns, so LOW did not change at that edge and only crossed at a later one. The same bench is right on every edge at tt, ss_cold and ff_hot (5.4 to 7.6 ns, runs of the previous session, not kept). The cause was not looked into. The closed loop still regulates at ff_cold (a review run on the extraction gave 160 mV of ripple), so the loop tolerates it, but a comparator that misses 2 mV is one cause of ripple there. This belongs to the loop's redesign over the whole operating range and is listed in `signoff/pending`.

## Extraction written in a different order each build
Four builds of one commit gave four orders of Magic's parasitic capacitors, and with them different closed-loop and open-loop figures: 7.55, 8.30 and 8.58 % for the 10 uA efficiency and -19.6 against -20.5 mV/us for the open-loop drift, which decides whether the added voltage is printed. The netlists held the same elements. `layout/extracted.py` now sorts the devices and capacitors and numbers them in that order, and every build since has written the same netlist. The spread itself is the loop's sensitivity to rounding and stays.

## Near-regulation windows inside the recovery
The first cut of the near-regulation efficiency run and trim search averaged from 3 to 5 us and from 3 to 4 us. Their records showed the recovery from the hold in both (at 10 uA the output falls to 9.70 V by 3 us), and the runs read 5.84 % with 450 mV of ripple and +0.225 % untrimmed error. The windows now start at 4 us, after the first boost's overshoot has passed (doc/runs.md, "Windows of the near-regulation runs").

## Accuracy window on settled gear cycles (not kept)
A deck that averages two whole settled gear cycles after the recovery, with a guard on their halves, gives the regulated output that the row names, but it runs up to 12.5 us at ss_cold and would take about 138 CPU-minutes for the 24 samples. The budget holds about 74 for this bench, so the 5 us deck stays and the window's fault stays listed in `signoff/pending`. A start that leaves the loop in its settled cycle at the release (the weight-1 slice's chain started at its level on the extraction, about 0.5 V above the schematic's equations) would shorten both the recovery and the deck, and has not been tried.

## Open-loop deck from start levels (not kept)
Started near its final state by `.ic`, the drawn pump's open-loop deck met its drift guard at 8 us, but it read 2.108 V against 2.05 V from the cold start, because both runs are still falling when they are read and the guard's 20 mV/us leaves tens of millivolts to come. A figure that moves by 54 mV with the start is not worth the 8 minutes it saves, so the 16 us cold start stays.

## Charge tolerance (not kept)
A 3 us copy of the accuracy deck at tt with `.option chgtol=1e-13` ran in 61.6 s against 98.2 s, with half the time points, but its output moved by 16 mV (26 mV at most) from the default's (doc/runs.md, "Solver settings"). The error of a looser charge tolerance falls on the smallest nodes, which here are the comparator's latch, and the comparator already decides 2 mV wrongly at ff_cold with the default ("Comparator at ff_cold (open)"). The tighter reference runs that would say which answer is right were lost with a restart of the machine before they were read. Even if it held, 37 % would leave the sign-off near 190 CPU-minutes against 120, so it was not pursued further. The next step would be the comparator bench at 2 mV overdrive at every corner with the looser tolerance, and the closed loop at one corner beside the default.

## Antenna count of a clean route
The first run of the `flow` bench stopped with "drt_antennas.log gives no antenna count". `check_antennas` writes only the violations to its report file, so after a clean route the file is empty and the counts are only in the routing log. The bench now reads the counts from `5_2_route.log` and requires the report to be empty exactly when no net violates (doc/flow.md).

## Model start-up against the transistors
The model's start-up time was 22.3, 10.4, 16.0 and 15.7% off the transistors' at tt, ss_cold, ff_hot and ff_cold (runs `/work/runs/s5/model/g_*`), and 9.8, 11.0, 16.0 and 13.8% in the CI run of commit d4e8c89. The bench compares the time from enable until VOUT last enters the 2% band around its final output, so the figure is decided by whether the start-up overshoot, or one gear burst after it, still pokes out of the band. Sweeps of the model alone on a fitted corner showed how little that takes: 0.1% more V_DIODE_STACK took ff_hot from 16.0 to 52.7%, and 0.05% more V_SWING took tt from 9.8 to 21.8% (`/work/runs/s26/sens`). Three faults of the model made its bursts land on the band's edge: its ramp lagged the transistors' by 0.1 to 0.2 us, because the chord from drvreg at no load through the slice run overstated the droop under seven slices and the model had no delay of VDRV after EN; its output drooped 0.41 V/us between bursts at tt against the transistors' 0.31 V/us, because parked groups gave nothing to the output; and its final output, the average of the last 0.8 us of a run that ends while the gear still walks down, moved by 30 to 50 mV with where its bursts fell. The model now takes drvreg's DC resistance beyond the slice run's slices, a ramp of VDRV after EN from a run of drvreg alone, the divider's power-up error with the comparator enabled, a parked group's Ce following the output down through D_S3, and its final output from its own run to 40 us (doc/model.md). The row holds at every corner: 4.86, 2.66, 0.89 and 3.04% at tt, ss_cold, ff_hot and ff_cold in the CI run of commit 162e616 (extracted pump, other blocks as schematic). It is still thin: single parameters moved by 1 to 3% on the fit at tt give 25 to 38%, and the same model on the layout without T3's strap gave 18.7% at ff_hot (doc/model.md, "Results of the model bench").

## Regulator phase margin under load
The first stability deck broke drvreg's loop between the OTA output and the pass gate and loaded the OTA with a replica of the pass device whose drain sat at AC ground. It left out the current that the real pass gate returns from VDRV through its gate-drain capacitance and printed 48 deg (CI of cd861cf, schematic). Measured at the error amplifier's input by voltage and current injection (`benches/drvreg.sp`), the loop had 16 to 33 deg at 1.7 mA and rang after load steps (signoff sim of commit 7900d0b, `/work/runs/s16/dr_old`, schematic). With current in the pass device the output pole moves up, and the crossover (6 to 7 MHz) fell beyond the pole of the OTA output, which is 200 kOhm against the gate of the 500 um pass device. A series 31 kOhm and 0.8 pF from the OTA output to VDRV now lowers the OTA's gain near crossover, and the deck gives 55.1 deg or more from 0 to 1.7 mA at every corner (CI of d4e8c89, schematic). Lowering the OTA's 200 kOhm instead cost the DC gain (VDRV at no load up to 3.30 V at ff_hot with 50 kOhm), and a plain RC from the OTA output to VDD slewed so slowly at enable that VDRV took 0.9 us to rise (runs in `/work/runs/s16/exp`, drvreg alone, schematic). The cost is a slower VDRV at enable, which delays the whole circuit's start-up by 0.05 to 0.26 us (5.88 us at ss_cold against 5.80, CI of d4e8c89 against signoff sim of 7900d0b, extracted pump with the other blocks as schematic, doc/runs.md, "Driver regulator compensation").

## Floating deep n-well under T3's p-well
The deep n-well and n-well ring of T3's isolated p-well (PW3) reached no device terminal in any of the seven slices, because the met3 strap from the ring's via stack down to T2's drop on VD ended at the stack's base, 0.9 um short of its met3 landing. LVS passed, because no device terminal touches the ring, and no simulation could show it, because the extraction holds no well junction; on silicon PW3 would forward-bias into the floating deep n-well each cycle, under a vertical PNP with a floating base. `tests/test_layout.py` fails on any net of our extraction that reaches only parasitic capacitors. The strap now reaches the landing, so the ring and deep n-well sit on VD as T2's do, which adds about 31 fF from VD to the substrate in each slice. Attempt 1, the strap alone (CI run of commit 73c1808), kept every transistor row and bettered the ripple at ss_cold (151.05 against 152.3 mV) and the electrode recovery at ff_cold (2.12 against 2.24 us), but the model's start-up error went from 16.0 to 43.7% at ff_hot and from 9.8 to 25.9% at tt, so it was left out. The transistors' start-up had moved by under 0.05 us: the model's figure jumped with a fit that moved by 0.05 to 3% (previous note). Attempt 2 added drvreg's DC resistance and start-up ramp and the divider's power-up error with the comparator enabled to the model, and gave 25.4, 11.0, 42.7 and 4.9% at tt, ss_cold, ff_hot and ff_cold (`signoff sim` run `/work/runs/s26/a2b_model`). Attempt 3 added the parked groups' Ce following the output and the model's final output from its own long run, and gave 4.86, 2.66, 0.89 and 3.04% (`/work/runs/s26/a3b_model`), and the same in the CI run of commit 162e616, where every transistor row that held still holds, the ripple at ss_cold is 151.05 mV and the electrode recovery at ff_cold 2.12 us. The strap is kept.
