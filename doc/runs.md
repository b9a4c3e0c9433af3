# Run times

Every figure here is on the schematic (no extraction), from runs made on the 8-core machine while the other branches were also simulating, with two ngspice jobs at a time and one thread each. CPU time is ngspice's own "Total analysis time" from each run's log.

## Accuracy bench

`benches/accuracy.sp` starts each sample near regulation. Its `.ic` values come from the level equations of `doc/stage_count.md`, the output is held at 10.1 V through 1 kOhm until 1.8 us while the controller walks its gear down from 7, and the cycle average is taken by `.meas` over 40 clock periods, from 3 to 5 us. The runs below were `signoff sim signoff/cicada_lift.toml accuracy --corner tt -j 2` and the same at ss_cold, with the row's 8 mismatch samples. They were made with a version of the deck that also saved ten nodes and wrote a raw file for inspection, which the committed deck no longer does. The circuit and the measure are the same.

| sample | tt, V | tt ripple, mV | ss_cold, V | ss_cold ripple, mV |
|---|---|---|---|---|
| 1 | 9.993 | 188 | 10.002 | 280 |
| 2 | 10.030 | 190 | 10.043 | 239 |
| 3 | 9.993 | 195 | 10.017 | 289 |
| 4 | 10.109 | 281 | 10.113 | 252 |
| 5 | 10.024 | 181 | 10.035 | 241 |
| 6 | 10.007 | 205 | 10.032 | 252 |
| 7 | 10.083 | 289 | 10.074 | 234 |
| 8 | 10.018 | 188 | 10.026 | 241 |

Every sample meets the accuracy row (9.7 to 10.3 V). ff_hot was not run.

The old command bench (`cicada_lift/accuracy.py`, now deleted) starts from zero and averages from 8 to 10 us. It was run once more for comparison from a copy of the previous commit, `signoff sim signoff/cicada_lift.toml accuracy --corner tt --samples 2 -j 2`, so with the same seeds as samples 1 and 2 above:

| sample | old command, V | new deck, V | old CPU time | new CPU time |
|---|---|---|---|---|
| 1 | 9.998 | 9.993 | 187 s | 93 s |
| 2 | 10.025 | 10.030 | 191 s | 88 s |

The two agree within 5 mV. The old command was not run at ss_cold.

## CPU time of each bench

| bench | corner | runs in CI | CPU time a run | source |
|---|---|---|---|---|
| accuracy | tt | 8 samples | 88 to 96 s, 12.4 min in all | `acc_tt` above |
| accuracy | ss_cold | 8 samples | 91 to 101 s, 12.9 min in all | `acc_ss` above |
| accuracy | ff_hot | 8 samples | not run | |
| drvreg (planted fault, no output capacitor) | tt, ss_cold, ff_hot | only under the faults check | seconds | the faults run below |

The closed-loop, trim and open-loop benches were not run on this branch, so their times are not given here. The earlier table on main gave 8.8 to 10.3 min a closed-loop run, 7.3 min for trim and about 8 min for open loop at ss_cold. With those, and about 37 CPU-minutes for the 24 accuracy runs in place of about 150, the sign-off comes to roughly 90 CPU-minutes on the schematic. That estimate was not run. The accuracy deck is still the largest single item. Most of its 5 us goes to the gear walk-down (1.8 us, fixed by the controller's six-decision step) and a 2 us window that spans two to three of the loop's slow cycles.

## Planted fault

`signoff run signoff/cicada_lift.toml --only faults -j 2` applied `tests/faults/drvreg_no_compensation.patch` in a copy, rebuilt the netlists, and ran the drvreg_stability row alone. The row failed at all three corners, from -112.2 to -81.3 degrees of phase margin against at least 45, so the fault is caught. The check then started the whole specification on a clean copy as its baseline, all closed-loop benches included. That part was stopped after 40 minutes to free the cores, so the faults check has no verdict from this branch.

## Crossings

`make crossings` runs each block's shortest bench once at four corners outside CI, through `benches/crossings.toml`, which includes `signoff/cicada_lift.toml` and adds the corners. drvreg covers the regulator, `benches/comparator.sp` the comparator with the clock generator, openloop the clock generator, drivers, Dickson chains and stacking stages, and accuracy (two mismatch samples) the divider and the controller in the closed loop.

| corner | process | VDD | temp | R and C |
|---|---|---|---|---|
| ss_high_supply_cold | ss | 3.6 V | 0 C | typical |
| ff_low_supply_hot | ff | 3.0 V | 85 C | typical |
| ss_cold_rc_high | ss | 3.0 V | 0 C | high |
| ff_hot_rc_low | ff | 3.6 V | 85 C | low |

`make crossings` was run once as `signoff sim benches/crossings.toml drvreg comparator openloop accuracy -j 2 --samples 2` at these corners. The accuracy runs finished. The two open-loop runs at ss_high_supply_cold and ff_low_supply_hot had not finished after 17 minutes and were stopped to meet the deadline, with the other two open-loop corners never started, so the pump has no crossing figure. drvreg and the comparator were then run alone at the same corners.

| bench | figure | ss_high_supply_cold | ff_low_supply_hot | ss_cold_rc_high | ff_hot_rc_low |
|---|---|---|---|---|---|
| accuracy, sample 1 | vout_avg_v, V | 9.998 | 9.988 | 10.014 | 9.989 |
| accuracy, sample 2 | vout_avg_v, V | 10.017 | 10.023 | 10.048 | 10.045 |
| accuracy, samples 1 and 2 | ripple_mv | 221, 165 | 188, 200 | 225, 227 | 228, 221 |
| accuracy | CPU time a run | 95 s | 88 to 89 s | 84 to 87 s | 94 to 99 s |
| drvreg | phase_margin_deg | 53.0 | 63.3 | 58.2 | 62.7 |
| comparator | wrong decisions of 8 | 0 | 0 | 0 | 0 |
| comparator | decision_ns at 2 mV | 4.94 | 6.84 | 8.26 | 4.58 |
| openloop | stack_add_v | stopped | stopped | not run | not run |

Every block that finished works at every crossing corner and meets its rows (accuracy 9.7 to 10.3 V, phase margin at least 45 degrees). The ripple printed by the accuracy deck is above 150 mV here too, as at tt and ss_cold.

## Benches on the extracted pump

Since the pump is drawn, every bench of `signoff/cicada_lift.toml` simulates the extracted pump (980 MOS and 1165 capacitors, C only) with the other blocks as schematic, and `signoff/pump.toml` runs the open-loop deck on the pump alone. The runs below were made with `signoff sim` on a copy of this version before CI, while other simulations shared the machine, so they are upper bounds.

| bench | corner | CPU time a run | source |
|---|---|---|---|
| closedloop | tt, ss_cold, ff_hot | 24.5, 25.7, 29.5 min | `signoff sim signoff/cicada_lift.toml closedloop --corner tt,ss_cold,ff_hot -j 3` |
| closedloop, 10 uA load for the efficiency row | tt, ss_cold, ff_hot | 10.6, 11.1, 13.5 min | the same run |
| accuracy, cold start | tt, one sample | 10.3 min | `signoff sim ... accuracy --corner tt --samples 0` |
| trim | tt | 17.6 min | `signoff sim ... trim --corner tt` |
| openloop | ss_cold | over 50 min, stopped before it finished | `signoff sim ... openloop --corner ss_cold` |

The pump simulates about twice as slowly extracted as on the schematic. With 24 accuracy samples from a cold start, the sign-off needs about 500 CPU-minutes, far above the 150 that a 2-core machine could finish inside CI's 120 minutes. The accuracy deck that starts near regulation (about 1.5 minutes a sample on the schematic) cannot be used on the extraction yet, because its `.ic` lines name the pump's inner nets by their schematic paths and the extracted netlist keeps those names only for the one weight-1 slice. Both are listed in `signoff/pending` (`accuracy_deck`, `ci_time`).
