# Pulse-skipping loop and gear law

The comparator decides about 10 ns into phase 1 of every cycle whether VOUT is below its threshold ("low"). The controller registers that decision at the next rising edge of CLK together with the gear, and the chosen slice groups then pump. Their packet reaches VOUT in phase 2 of the cycle after the one in which it was registered. The first decision that can see a packet is therefore three decisions after the one that asked for it, so every burst holds at least three "low" decisions, even when the first packet would be enough.

The gear picks the groups of weight 1, 2 and 4 that run (gear 5 runs groups 1 and 4). Ripple is set by the smallest packets that still carry the load, so the law must settle on the lowest gear that carries the load and stay there, with one gear per load.

## Packets measured in the closed loop

The table comes from the closed-loop bench (`signoff sim signoff/cicada_lift.toml closedloop`) on the schematic, with the new stacking stage. Packets were read cycle by cycle from `v(vout)` and the controller's outputs, which the bench now saves, with the droop of the skipped cycles added back (`python3 -m cicada_lift.packets RAW START STOP VDD` gives medians per gear). The runs are `base_*` (the old law, K_UP = 3 and K_DN = 6) and `law2_*` (the law below without its faster step down), window 7 to 10 us at 5 uA.

| corner | droop a cycle | gear | first packet of a burst | steady packet | last packet of a burst | burst length at that gear |
|---|---|---|---|---|---|---|
| tt | 17 to 18 mV | 1 | 13 to 15 mV | 20 to 25 mV | 49 mV | 13 to 15 lows |
| tt | | 2 | 25 mV | 34 to 43 mV | 69 to 84 mV | 6 |
| tt | | 3 | 41 mV | 45 to 54 mV | 113 mV | |
| ss_cold | 18 to 19 mV | 3 | 14 to 18 mV | 28 to 32 mV | 82 to 85 mV | 8 to 9 |
| ss_cold | | 4 | 24 mV | 34 to 41 mV | 104 mV | 6 |
| ss_cold | | 6 | 43 mV | 49 to 57 mV | 112 to 126 mV | |
| ff_hot | 17 mV | 1 | 21 to 24 mV | 31 to 37 mV | 65 to 67 mV | 6 to 7 |
| ff_hot | | 2 | 41 to 50 mV | 50 to 57 mV | 103 to 108 mV | 5 |

Two things in this table drive the law. The first packets of a burst are small because the slices warm up after a skip run, so a gear that only just carries the load (gear 1 at tt) needs 13 to 15 lows to lift VOUT back over the threshold. The last packet of every burst is about twice a steady one, because a slice that parks after phase 1 leaves T1 of its stacking stage fully on (its gate, N6, drops to its low level) and Ce's bottom plate then rises to VD, which it does not reach in a normal phase 2. That extra half packet lands after the decisions have gone high, so it adds straight to the ripple.

## Cycle-level loop

With the old law (up after 3 lows, down after 6 highs) every burst stepped the gear up, because a burst always holds three lows. At tt the gear climbed from 1 to 3 inside each burst, so the burst ended on gear-3 packets with a 113 mV last packet, the output rose about 150 mV above the threshold and the skip run after it stepped the gear down again. That is the limit cycle of 214 mV measured at tt, 215 mV at ss_cold and 200 mV at ff_hot on the merged tree.

At one fixed gear the swing is the dip during the three lows before the first packet lands (about 2.5 droops below the threshold) plus the packets still in flight after the first high decision, including the larger last packet. For gear 1 at ff_hot that is about -55 mV to +90 mV, and for gear 1 at tt about -60 mV to +20 mV. So the law must never step up on a burst that the gear can finish by itself, and it must step down after a long skip run, which only a gear that is too large produces.

The controller testbench (`make ctrl-test`) closes the loop around a cycle-level plant with the same timing: a packet per unit slice that lands two cycles after it is registered, half of it in the first cycle of a burst, and a bonus per slice in the cycle it parks. Its cases check that the RTL settles to one gear alone for packet sets fitted to the table (tt and ff_hot at 5 uA, ff_hot at no load, and a weak pump like ss_cold), and that after a 0.9 V drop at tt the gear is boosted from 1 to 3, the plant is back within 200 mV of the threshold within 16 cycles and the loop settles back to gear 1. The plant is too coarse to judge ripple, which the closed-loop bench does.

## Gear law

| rule | value | reason |
|---|---|---|
| step down | after K_DN = 8 highs in a row | a skip run after a burst at the right gear stays under 8 at tt |
| hold | after an unboosted burst of K_HOLD = 12 lows or more, the first step down of the skip run is skipped | such a burst shows that the gear only just carries the load, and gear 2 cannot carry 5 uA at ss_cold (section "Ripple at ss_cold on the redrawn chain") |
| further steps down | every K_DN_NEXT = 4 highs of the same run | the long skip run after start-up leaves gear 7 quickly; with K_DN alone ss_cold was still at gear 4 at 8 us |
| boost | the K_UP = 18th low of a run raises the gear by two, to 7 at most | longer than any burst of a gear that carries 5 uA (17 lows at tt on the extracted pump); two gears keep the overshoot at the end of the run inside the 2% band |
| further boosts | every K_UP_NEXT = 32 lows of the same run, two gears each | after the electrode at ss_cold the run ends on gear 5, which overshoots less than gear 7 |
| after a boost | the first high sets one gear above the gear the run started from | the gear that was short is not used next |
| refresh | every REFRESH = 128 cycles the next first low of a burst runs one parked group alone, groups 1, 2 and 4 in turn, and the two lows after it pump nothing | see below |

Stepping up by one on every low after K_UP (the first try) climbed to gear 7 on any mild deficit. At 10 uA at tt, where gear 1 is just short, it climbed to gear 7 and overshot by 300 mV, and at 5 uA the end of a long gear-1 burst climbed to gear 3 (ripple 172 mV at tt). A boost straight to gear 7 (the law before this one) kept the full gear for a discharged electrode and returned to a gear only one step larger, but its last packets overshot by about 370 mV at tt, well outside the 2% band. On the extracted pump gear 1 is short at tt, so a gear-1 run reached 16 lows during start-up and the overshoot of gear 7 moved settle_us to 6.50 us, and at ff_hot the electrode step sat 16 lows at gear 1 and then overshot, which gave 2.31 us of recovery.

The boost adds two gears, so gear 1 goes to 3 and a run that stays low goes on to 5 and then 7 (a boost every 16 lows in the law before, and since "Ripple at ss_cold on the redrawn chain" the first after 18 lows and the next every 32). Counted in packets at ff_hot (about 35 mV a unit slice and 17 mV of droop a cycle on the schematic), gear 3 lifts VOUT by about 90 mV a cycle against about 230 mV for gear 7. The end of a gear-3 run leaves one steady packet and one last packet in flight, about 100 and 150 to 200 mV, so the output ends near the top of the band, while gear 7 leaves about three times that. A discharged 2 pF electrode (0.9 V down) is mostly recovered before the second boost is due. At ss_cold, where the loop runs gear 2 or 3, the first boost already reaches gear 4 or 5.

## Refresh of parked groups

At a low gear the parked groups drift: a parked weight-4 slice's VS falls by 44 mV/us at ff_hot and about 25 mV/us at tt (read from `xs_4a` in the `base_ff_hot` and `law2_tt` records). Left alone for long, VS approaches VDD and D_S3 sees 6.4 to 7 V from gate to anode. Every 128 cycles (6.4 us) the controller arms a refresh, and the next burst starts with one parked group running alone. Each group is then refreshed at least every 19.2 us plus one skip run, in which VS falls by under 0.9 V at ff_hot. The two lows taken before that packet lands pump nothing, so a full refresh packet ends the burst by itself instead of adding to it. A refresh of group 2 at tt was seen in `law2_tt` at 17.05 us and moved VOUT by 19 mV.

### Lowest levels of a parked group

A parked slice has both phases low, so every chain node rests at its low level, VP sits on VD through T1, and VS sits one Ce voltage above VP (Dickson stage count, section "Stacking stage levels"). Nothing drives these nodes while the group is parked, and leakage and the subthreshold currents of the macro-diodes and switches move them. A group is refreshed at least once every three refresh intervals, 3 x 128 cycles = 19.2 us, and the refresh waits for the first low of the next burst, so we take 19.6 us (19.2 us plus a skip run of 8 cycles) as the longest time that a group stays parked.

The parked drift bench (`benches/parked_drift.sp`) measures these levels. It holds VOUT at 10.1 V through 1 kOhm for 17.8 us, so the comparator never asks for a packet and every slice stays parked from the start, which it takes at the accuracy deck's levels for 10.1 V. `make park-levels` runs it at each corner on the schematic pump and writes the levels of slice `xs_4a` at the end of the run, rounded to 10 mV, to `benches/parked_levels.toml`, which the parked configuration includes. The parked deck starts groups 2 and 4 at those levels, and its 1.8 us hold parks every slice, so at release the two groups have been parked for 19.6 us.

| node | tt | ss_cold | ff_hot | tt, extraction | ss_cold, extraction | ff_hot, extraction |
|---|---|---|---|---|---|---|
| VD | 7.89 V | 6.90 V | 7.53 V | 8.03 V | 7.10 V | 7.67 V |
| VS | 9.60 V | 8.66 V | 9.14 V | 9.73 V | 8.89 V | 9.27 V |
| VP | 7.89 V | 6.90 V | 7.53 V | 8.03 V | 7.10 V | 7.67 V |
| VREF | 3.40 V | 3.21 V | 3.58 V | 3.54 V | 3.55 V | 3.63 V |
| N1 | 2.72 V | 2.29 V | 3.20 V | 2.71 V | 2.29 V | 3.17 V |
| N2 | 2.80 V | 2.03 V | 2.82 V | 2.64 V | 2.05 V | 2.72 V |
| N3 | 3.58 V | 3.59 V | 3.44 V | 3.79 V | 3.98 V | 3.79 V |
| N4 | 4.44 V | 4.15 V | 4.17 V | 4.79 V | 4.60 V | 4.51 V |
| N5 | 5.38 V | 5.23 V | 5.29 V | 5.45 V | 5.29 V | 4.97 V |
| N6 | 7.39 V | 5.58 V | 5.64 V | 6.17 V | 6.05 V | 5.31 V |
| M6 | 4.73 V | 2.91 V | 2.90 V | 3.45 V | 3.37 V | 2.52 V |
| M6U | 1.96 V | 1.10 V | 1.04 V | 1.33 V | 1.28 V | 0.94 V |
| MD | 5.36 V | 4.24 V | 5.11 V | 5.46 V | 4.34 V | 5.19 V |

The first three columns are the committed levels, from the bench on the schematic pump (`signoff sim benches/parked_drift.toml drift`, tt in one run and ss_cold with ff_hot in another, combined by `python3 -m cicada_lift.park_levels`). The last three are the same bench on the extracted pump, given for comparison. The parked bench runs on the schematic pump (doc/failures.md, "Parked bench on the extraction"). VS starts at 10.1 V and on the schematic loses 0.50 V at tt, 1.44 V at ss_cold and 0.96 V at ff_hot, about 28, 81 and 54 mV/us on average, against the 25 and 44 mV/us read from the closed-loop records above, where the group had just run. VD, VP and VS fall together with Ce's voltage almost unchanged, and N1 rises towards VDD less a small diode drop. The slow corner drifts most, which junction leakage at 0 C does not explain, and we have not looked for the path. Its lowest VS, 8.66 V, leaves D_S3 1.4 V from gate to anode against a 10.1 V output.

Scratch runs of an earlier version on the schematic, which held VOUT for 19.6 us and were not kept, saw most nodes fall steadily for the whole time, so the bench takes the level at the end as the lowest. They also saw N6 at ff_hot rise once VD had fallen below it. The bench reads only the end of the run, so for N1, and for N6 where it rises, the level that the parked deck starts from is not the lowest one.

At the start of the deck the drivers, which begin at 0 V, lift every phase by about 2 V for a fraction of a nanosecond. That briefly turns on T2A and T2B of the parked stacking stages and pulls VP and VS down by 3 V with Ce's voltage unchanged, and T1 brings them back from VD within about 1 us. In a run of the earlier version on the schematic at tt, VS of `xs_4a` was 9.54 V at release against 9.51 V set, so the groups still start the loop at their lowest levels to within 0.1 V. That was not measured again with the levels above. The stress figures leave out the first 20 ns.

### Electrode from parked groups

`benches/parked.sp` runs the whole circuit on the schematic pump, with the slices of weight 2 and 4 parked at the levels above and the weight-1 slice at its running levels from the accuracy deck. The output is held at 10.1 V until 1.8 us, while the gear walks down to 1, and the loop then regulates on gear 1. At 3.4 us a discharged 2 pF electrode is switched onto VOUT through 50 Ohm, as in the closed-loop bench. The regulated level is the average over the 20 cycles before the electrode, and `recover_us` is the time from the electrode until VOUT is back within 2% of it for the rest of the run (to 6.4 us). The stress figures cover every MOS and MIM of the stacking stage and of the top two chain stages (D6, D7, C6A, C6B, C6C, CDA, CDB) of `xs_2a` and `xs_4a` over the whole run. The other slices of each group start from the same levels and run in step with these two.

Figures as the bench prints them, on the schematic. The tt and ff_hot columns come from `signoff run signoff/parked.toml -j 2`, and the ss_cold column from the scratch run described under the table.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| vout_avg_v | 9.971 | 9.910 | 10.004 | none |
| recover_us | 1.85 | 1.69 | 1.91 | at most 2.0 |
| mim_v | 4.04 | 4.57 | 4.22 | at most 5.0 |
| mos_gate_v | 4.18 | 4.26 | 4.57 | at most 5.5 |
| mos_drain_v | 4.19 | 4.44 | 4.57 | at most 10.5 |
| mos_junction_v | 4.61 | 4.41 | 4.55 | at most 10.5 |

At ss_cold the configuration gives no figure. Its run stopped at 1.94 us, just after release, with "Timestep too small" (trouble with node `vtrim2#branch`) after 657 s under the KLU solver, so every row errs there and the verdict of the configuration is SIGNOFF FAIL. The ss_cold column comes from the same deck and corner in a scratch copy of the configuration without `options = "klu"`, where the default solver finished in 177 s. The drift runs above used the default solver as well, because a KLU run of the same start stopped at ff_hot 28 ns in.

At tt the electrode pulls VOUT down to 9.09 V. The gear stays at 1 for 16 lows, and the boost to gear 7 at 3.8 us starts groups 2 and 4 from their parked levels. VS of `xs_4a` then climbs from 9.57 V to 11.25 V within 0.6 us, and the output overshoots to 10.41 V at 4.4 us. The recovery ends when the output falls back into the band, so at tt it is set by the boost's overshoot, as in the closed-loop bench, more than by the parked start. Against the closed-loop bench on the schematic (1.49 us at tt, 1.90 us at ff_hot) the parked start costs 0.36 us at tt and almost nothing at ff_hot, where 0.09 us of margin is left. Every stress figure stays inside its rating, the closest being the MIM at ss_cold (4.57 V against 5.0 V). An ngspice run of the deck takes 177 to 215 s of analysis time on one thread.

## Results

Closed-loop bench, 5 uA, figures as the bench prints them unless said otherwise. The runs before "Boost by two gears" are on the schematic, and that section's runs are on the extracted pump (C only) with the other blocks as schematic. Ripple is peak to peak from 8 to 10 us, `ripple_0ua_mv` from 13.5 to 15 us at no load and `ripple_10ua_mv` from 15.5 to 17 us at 10 uA (the project's own figures, not limits).

The law with the boost straight to gear 7 (runs `law3_tt`, `law3_ss_cold`, `law3_ff_hot`, schematic):

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| ripple_mv | 106.4 | 165.3 | 135.5 | at most 150 |
| ripple_0ua_mv | 70.4 | 218.7 | 116.7 | none |
| ripple_10ua_mv | 482.4 | 454.4 | 384.5 | none |
| vout_avg_v | 9.981 | 9.988 | 10.011 | 9.7 to 10.3 |
| settle_us | 3.75 | 4.95 | 2.62 | at most 6 |
| recover_us | 1.50 | 1.47 | 1.95 | at most 2 |
| power_mw | 0.867 | 1.004 | 0.865 | at most 1.3 at tt |
| mos_gate_v | 4.39 | 4.18 | 4.45 | at most 5.5 |
| mim_v | 4.40 | 4.24 | 4.63 | at most 5.0 |

Earlier runs on the same tree, for comparison:

| run | law | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| base | up after 3 lows, down after 6 highs | 214.2 mV, recovery 1.31 us | 214.8 mV, 0.78 us | 200.2 mV, 1.44 us |
| law1 | up on the 12th low and every low after it, down after 8 highs | 171.7 mV, 1.46 us | not run | not run |
| law2 | boost after 16 lows, down after 8 highs, refresh | 107.0 mV, 2.03 us | 167.7 mV, 1.58 us | 150.7 mV, 1.98 us |
| law4 | law3 with K_DN = 10 | not run | 183.8 mV, 1.41 us | not run |

At tt and ff_hot the loop now settles on gear 1 alone, with bursts of 13 to 15 and 6 to 7 packets. At ss_cold it settles on gear 3 alone from 7.3 us, but a skip run occasionally reaches 8 highs, the gear drops to 2, which cannot carry 5 uA there, and the output sags to 81 mV below 10 V before the next boost. That event fell inside the window at 9.8 us and sets the 165 mV. A longer K_DN (law4) kept ss_cold at gear 4, whose larger packets gave 184 mV, so the ss_cold row is still missed. A step-down rule that looks at the burst as well as the skip run, so that a gear is only left when the gear below it carried the load last time, was tried next (below).

### After the stacking stage change

Main's stacking stage (T3 in its own p-well, no capacitor on VM) and the netlist changes that came with the drawn pump (no wire-load estimates) changed the packets, so the law was run again on the merged tree, schematic, 5 uA (runs `base_a` for tt and ss_cold and `base_b` for ff_hot, in `/work/runs/ctrl2`):

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| ripple_mv | 122.5 | 140.7 | 159.1 | at most 150 |
| ripple_0ua_mv | 90.4 | 233.7 | 101.8 | none |
| ripple_10ua_mv | 512.0 | 464.8 | 150.6 | none |
| vout_avg_v | 9.992 | 9.998 | 10.018 | 9.7 to 10.3 |
| settle_us | 3.23 | 4.03 | 2.86 | at most 6 |
| recover_us | 1.49 | 1.44 | 1.90 | at most 2 |
| power_mw | 0.722 | 0.696 | 0.760 | at most 1.3 at tt |
| mos_gate_v | 4.36 | 4.21 | 4.64 | at most 5.5 |
| mim_v | 4.36 | 4.18 | 4.70 | at most 5.0 |

The gear now settles lower. Read cycle by cycle from 5 to 10 us, tt runs gear 1 alone with bursts of 7 to 9 lows and skip runs of 5 to 6, ss_cold reaches gear 2 at 6.2 us and stays there with bursts of 5 to 7 lows and skip runs of 5 to 6, and ff_hot runs gear 1 alone with bursts of 5 to 6 lows and skip runs of 7 to 8. Gear 2 now carries 5 uA at ss_cold, so the sag that set 165 mV there is gone and ss_cold meets its row. The corner that misses is ff_hot, at gear 1 alone, where the median packet is 39 mV and the last packet of a burst up to 68 mV against a droop of 17.5 mV a cycle (`python3 -m cicada_lift.packets`, 7 to 10 us). No gear law can go below gear 1, so that figure has to come from the packet itself (the last packet of a burst) or from the loop's delay.

### Hold after a long burst (tried, not kept)

To keep the gear from stepping below the gear that the last burst needed, a skip run that followed a burst of K_HOLD = 8 lows or more at the same gear (not a boosted run) was not allowed to step down. The threshold sat between the 6 lows of a gear-4 burst and the 8 to 9 lows of a gear-3 burst at ss_cold in the packet table at the top, which was measured before the merge. The testbench had a case for it with the reference model extended, and `make ctrl-test` passed all 74 checks. Closed loop with the rule (runs `hold_ss`, `hold_b`):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ripple_mv | 122.5 | 140.7 | 159.1 |
| settle_us | 3.23 | 4.03 | 2.86 |
| recover_us | 1.49 | 1.44 | 1.90 |
| vout_avg_v | 9.992 | 9.998 | 10.018 |

On the merged tree no burst in regulation reaches 8 lows at a gear that can step down, so the rule never acted and every figure matched the run without it. It did not improve ss_cold, so the RTL and its testbench case were taken back out (commit aaf040f and its revert).

Ripple at 10 uA is large at every corner. Gear 1 is just short at 10 uA, so the loop boosts to gear 7 and then works its way down, and one load step does not settle in the 1.5 us window.

### Boost by two gears, on the extracted pump

The committed law (every 16th low of a run adds two gears) was run on the extracted pump at the three corners. The sign-off command (`signoff sim signoff/cicada_lift.toml closedloop --corner tt,ss_cold,ff_hot -j 3`, run `up2_k16` in `/work/runs/h_ctrl`) gave no figure, because every deck ran past the bench's 30-minute limit with 11 to 13 other ngspice jobs on the machine. The same decks were then run by hand with the end cut to 13.05 us (run `up2_k16_13us`), and the figures were computed from the records with the closed-loop bench's own measurement functions. The record ends before the no-load and 10 uA windows, so `ripple_0ua_mv` and `ripple_10ua_mv` were not measured, and the stress figures cover 0 to 13.05 us only (the load steps, the disable and the re-enable are not in them).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| settle_us | 4.28 (6.50) | 5.25 (4.73) | 3.85 (2.79) | at most 6 |
| recover_us | 1.66 (1.23) | 1.76 (1.18) | 1.25 (2.31) | at most 2 |
| ripple_mv | 103.7 (154) | 156.1 (151) | 110.7 (112) | at most 150 |
| vout_avg_v | 9.979 | 9.985 | 10.000 | 9.7 to 10.3 |
| power_mw | 0.859 | 1.041 | 0.904 | at most 1.3 at tt |
| mos_gate_v, to 13 us | 4.32 | 4.15 | 4.44 | at most 5.5 |
| mim_v, to 13 us | 4.33 | 4.23 | 4.85 | at most 5.0 |

The figures in parentheses are the CI run of the previous law (boost to gear 7) on the extracted pump. Start-up at tt and recovery at ff_hot now meet their rows, and so does ripple at tt.

Read cycle by cycle, the extracted pump runs gear 1 alone from 8 to 10 us at tt and at ff_hot. At ff_hot the electrode drops VOUT to 9.13 V, gear 1 lifts it by about 20 mV a cycle for the 16 lows before the boost, gear 3 then lifts about 70 mV a cycle and the run ends at 10.22 V, just above the band, which it re-enters at 11.25 us. At tt gear 1 lifts only about 10 mV a cycle, so the 16 lows before the boost win little, gear 3 lifts about 47 mV a cycle, and the second boost (to gear 5 at the 32nd low) comes one cycle before the run ends and takes VOUT to 10.18 V. That is why tt recovers later than with gear 7 (1.66 against 1.23 us). K_UP = 14 still passes the testbench (K_UP = 12 and 13 fail the tt plant case, whose gear-1 bursts are 13 to 15 lows), so it was run the same way (run `up2_k14_13us`, decks to 13.05 us run by hand, extracted pump):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_us | 4.22 | 5.24 | 3.85 |
| recover_us | 1.53 | 1.89 | 1.35 |
| ripple_mv | 151.3 | 159.3 | 110.7 |
| mos_gate_v, to 13 us | 4.31 | 4.16 | 4.44 |
| mim_v, to 13 us | 4.33 | 4.19 | 4.87 |

It recovers a little sooner at tt, but the ripple at tt and ss_cold rises above 150 mV and ff_hot recovers later, so K_UP stays at 16.

At ss_cold the ripple row is still missed. From 8 to 10 us the loop hunts between gears 2, 3 and 4: a skip run after a gear-3 burst reaches 8 highs, gear 2 lifts VOUT by only 2 to 3 mV a cycle, the 16th low boosts to gear 4, and the first high returns to gear 3. The gear-7 law did the same with a larger boost. A step down that is held back after a boost, so that the short gear is not taken again at once, is the next thing to try.


## Ripple at ss_cold on the redrawn chain

With the redrawn Dickson chain (turned-over lower members, three members on node 6) the closed-loop bench on the extracted pump gives 166.7 mV of ripple at ss_cold against 150 mV. The reference run is `ref_ss` in `/work/runs/h_ripple` (`signoff sim signoff/cicada_lift.toml closedloop --corner ss_cold -j 1`, extraction), and it repeats the README's Sparse rerun to the digit (ripple 166.68 mV, settle 5.75 us, recovery 1.99 us, 10.000 V). The tt and ff_hot records below are from that Sparse rerun of the same version.

### What sets the peak and the trough

Read cycle by cycle from 6 to 10 us, and with `python3 -m cicada_lift.packets` from 7 to 10 us:

| corner | gear in regulation | median packet | droop a cycle | bursts | skip runs |
|---|---|---|---|---|---|
| tt | 1 | 22.0 mV | 17.4 mV | 15 to 17 lows | 5 to 11 highs |
| ss_cold | 3 | 23.5 mV | 17.6 mV | 13 to 16 lows | 7 to 11 highs |
| ff_hot | 1 | 32.0 mV | 17.2 mV | 7 lows | 7 highs |

At tt and ss_cold the gear that regulates has only 5 to 6 mV a cycle to spare over the droop, so its bursts come close to the 16 lows of the boost. At ss_cold the gear walks down from 7 after start-up, runs one gear-4 burst of 9 lows and reaches gear 3 at 7.40 us. The first gear-3 burst (7.50 to 8.25 us) starts group 2 from parked and takes 16 lows, so its last low boosts to gear 5. The next decision is high, so the one gear-5 packet is the burst's last: it runs group 4 for a single cycle from parked and parks group 2, and VOUT climbs from 9.99 V to the window's peak of 10.099 V at 8.42 us. The trough, 9.932 V at 8.98 us, is the start of the next burst, where three decisions of droop pass before the first small packet lands. An unboosted gear-3 burst (8.85 to 9.45 us, 13 lows) ends at 10.070 V, which with the same trough gives 137 mV. No refresh packet falls in the window at any of the three corners.

tt does the same. The 16th lows of the bursts at 6.25 and 7.70 us boost gear 1 to 3, VOUT peaks at 10.130 and 10.101 V, and gear 2 runs until a skip run steps it back to 1. The window from 8 to 10 us falls between two of these boosts (the next comes at 10.0 us, together with the electrode), so tt's 127.6 mV is met by timing. A boost inside the window would give about 190 mV. ff_hot runs gear 1 with 15 mV a cycle to spare and never boosts in regulation.

The redrawn extraction thus regulates at tt and ss_cold on a gear that only just carries 5 uA, its bursts reach the boost count, and a boost on the last low of a burst lands as the burst's last packet. The record of the CI run before the redraw (142 mV at ss_cold) was not at hand, so its bursts were not compared.

### Attempts

Three changes of the gear law were run at ss_cold on the extracted pump, each with `signoff sim signoff/cicada_lift.toml closedloop --corner ss_cold -j 1` from a worktree of its own, with run folders in `/work/runs/h_ripple`. Figures are as the bench prints them.

| attempt | law | run | ripple_mv | settle_us | recover_us | vout_avg_v |
|---|---|---|---|---|---|---|
| reference | boost every 16 lows | `ref_ss` | 166.7 | 5.75 | 1.99 | 10.000 |
| 1 | first boost after 18 lows, then every 12 | `a1_ss` | 175.2 | 5.86 | 2.21 | 9.964 |
| 2 | attempt 1 and the hold (K_HOLD = 12) | `a2_ss` | 148.9 | 5.78 | 2.17 | 9.993 |
| 3 | attempt 2 with the later boosts every 32 lows | `a3_ss` | 148.9 | 5.78 | 1.63 | 9.993 |

Attempt 1 took the boost out of the first gear-3 burst, which now ended at 10.076 V. The skip run after it reached 8 highs, though, and the gear stepped down to 2, which cannot carry 5 uA at ss_cold. VOUT sagged to 9.901 V over 18 lows at gear 2 before the boost to gear 4 (9.63 us), and that sag set 175 mV. The lower average (9.964 V) also moved the 2% band down by 36 mV, so the overshoot of gear 7 after the electrode stayed above it until 2.21 us.

The skip run after a burst is about as long at every gear, because it is set by the burst's last packet (about 70 mV over the threshold, four droops and the three decisions in flight). It therefore says little about spare pump, while a long burst says clearly that the gear is only just enough. Attempt 2 keeps the gear through the first step down of a skip run that follows an unboosted burst of 12 lows or more. Gear-3 bursts at ss_cold take 13 to 16 lows and gear-4 bursts 9, so gear 4 still steps down to 3 and gear 3 no longer steps down to 2. From 7.40 us the loop then runs gear 3 alone, with bursts of 16 and 14 lows and skip runs of 8 highs. The window's peak is the end of the first gear-3 burst (10.076 V at 8.42 us) and its trough the start of the burst at 9.80 us (9.927 V at 9.98 us), 148.9 mV in all. Its recovery was still 2.17 us: the electrode run reached gear 7 on its 30th low (11.30 us), and its last packets took VOUT to 10.228 V, above the band until 2.17 us after the electrode.

Attempt 3 differs from attempt 2 only in runs longer than 18 lows, so the two records are the same to 10 us. After the electrode the run goes from gear 3 to 5 on its 18th low (10.70 us), reaches 10.0 V on gear 5 at 12.05 us and overshoots only to 10.151 V, inside the band. VOUT is back within 2% from 11.63 us, 1.63 us after the electrode. The no-load and 10 uA ripple figures also fell, to 86.7 and 98.5 mV from 177.5 and 201.5 mV. A run now needs 50 lows to reach gear 7 from gear 3, which no bench asks for after start-up (start-up begins at gear 7). Scaled from the median gear-3 packet, gear 5 carries about 11 uA at ss_cold, more than twice the specified load.

Attempt 3 was then run at tt and at ff_hot on the extracted pump (`signoff sim signoff/cicada_lift.toml closedloop --corner tt` and `--corner ff_hot`, runs `a3_tt` and `a3_ff`, one corner each so that no more than two decks ran at once). Every row of the bench is met at the three corners:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| vout_avg_v | 9.973 (9.979) | 9.993 (10.000) | 10.001 (10.001) | 9.7 to 10.3 |
| ripple_mv | 104.0 (127.6) | 148.9 (166.7) | 127.4 (127.4) | at most 150 |
| settle_us | 3.77 (3.75) | 5.78 (5.75) | 2.59 (2.59) | at most 6 |
| recover_us | 0.63 (0.63) | 1.63 (1.99) | 1.60 (1.39) | at most 2 |
| power_mw | 0.962 (0.873) | 1.211 (1.200) | 0.938 (0.938) | at most 1.3 at tt |
| mos_gate_v | 4.31 (4.31) | 4.18 (4.17) | 4.44 (4.44) | at most 5.5 |
| mim_v | 4.55 (4.54) | 4.31 (4.29) | 4.36 (4.35) | at most 5.0 |

The figures in parentheses are the reference (`ref_ss` at ss_cold, and the README's Sparse rerun of the same version at tt and ff_hot). The 10 uA run at tt, which gives the efficiency row, printed the same figures as the reference (8.57 %), the one at ff_hot gave 8.09 %, and the 10 uA run at ss_cold of attempt 3 was stopped to free its core. At tt the loop now runs gear 1 alone from 7 to 10 us, with bursts of 15 to 17 packets and no boost, so its ripple no longer depends on where the window falls. ff_hot regulates as before, and its electrode run stays on gear 1 for two more lows before the boost to gear 3, so its recovery ends 0.21 us later. At ss_cold the ripple is met by only 1.1 mV. What is left there is gear 3 alone, about 75 mV either side of the threshold: the droop of the three decisions before the first packet lands and the last packet of the burst. A smaller figure has to come from the last packet (the stacking stage) or from the loop delay, not from the gear law. The bursts at tt reach 17 lows against a boost on the 18th, which is also a thin margin.

`make ctrl-test` passes all 71 checks with the new law. The reference model follows it, and a new case checks the hold: K_DN highs after a burst of K_HOLD lows keep the gear, K_DN_NEXT more step it down, and K_DN highs after a burst of K_HOLD - 1 lows step it down. Three existing cases were adapted to the new law. The boost case counts K_UP_NEXT lows for the second boost, the climb from the electrode case expects K_UP + K_UP_NEXT x (boosts - 1) lows, and the set-up of the burst case runs K_DN + K_DN_NEXT highs to reach gear 3, because the run of lows before it is long enough to be held.
