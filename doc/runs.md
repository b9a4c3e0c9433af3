# Run times

Each section names its runs and says whether they were on the schematic or on the extracted pump. CPU time is ngspice's own "Total analysis time" from each run's log, one thread a run.

## Simulator settings

The sign-off simulations use the looser absolute tolerances abstol = 1e-10 and vntol = 1e-5, set in the `[spice]` options of `signoff/cicada_lift.toml` and `signoff/pump.toml`, and ngspice's default Sparse solver. Only the open-loop deck sets `.option klu` itself, because KLU runs it 1.5 times faster and has finished it in every run at the sign-off corners. The truncation tolerance stays at 7 (`set xtrtol=7` in the decks with the controller's `d_cosim`, which would otherwise cut it to 1). The runs that chose these settings:

| run | settings | result |
|---|---|---|
| drawn pump's open-loop deck at ss_cold to 3 us, extracted, by hand without the sign-off's ngspice start-up file | default; abstol and vntol; both with trtol 15 | VOUT within 8 mV and VD within 3 mV of the default; 193, 176 and 151 s |
| comparator bench at ss_cold and ff_hot, 2 mV overdrive, by hand in the sign-off's ngspice set-up | default; abstol and vntol; trtol 9, 11 and 15 | no wrong decision with the first two (8.22 and 8.25 ns at ss_cold); 2, 5 and 8 of 8 wrong at ff_hot with trtol 9, 11 and 15 |
| closed loop at tt, extracted (`signoff sim signoff/cicada_lift.toml closedloop --corner tt`) | abstol and vntol | 9.980 V, 103 mV, start-up 3.60 us, MIM 4.40 V, in 1476 s against 1902 s for the default in the previous CI run, on a loaded machine |

The closed-loop figures agree with the previous CI run's (9.981 V, 106 mV, 3.71 us, 4.41 V) except the electrode recovery, 1.28 us against 0.98 us, which depends on the gear sequence that the boost happens to take.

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
| drvreg (planted fault) | tt, ss_cold, ff_hot | only under the faults check | seconds | the faults run below |

The closed-loop, trim and open-loop benches were not run on this branch, so their times are not given here. The earlier table on main gave 8.8 to 10.3 min a closed-loop run, 7.3 min for trim and about 8 min for open loop at ss_cold. With those, and about 37 CPU-minutes for the 24 accuracy runs in place of about 150, the sign-off comes to roughly 90 CPU-minutes on the schematic. That estimate was not run. The accuracy deck is still the largest single item. Most of its 5 us goes to the gear walk-down (1.8 us, fixed by the controller's six-decision step) and a 2 us window. On the extraction that window spans about one of the loop's gear cycles (1.5 to 2.7 us), not two or three (section "Windows of the near-regulation runs").

## Planted fault

`tests/faults/drvreg_no_compensation.patch` leaves out drvreg's compensation capacitor CC. `signoff sim signoff/cicada_lift.toml drvreg` on a patched copy gave 25.9, 33.2, 21.8 and 16.4 deg of phase margin at tt, ss_cold, ff_hot and ff_cold against at least 45 (run `/work/runs/s16/dr_fault2`, schematic), so the row fails at every corner. The patch first left out the 300 pF output capacitor, which the old deck caught (-112.2 to -81.3 deg); with CC in place the loop is stable without it (68 to 88 deg, run `/work/runs/s16/dr_fault`), so that slip is no longer a stability fault.

## Crossings

`make crossings` runs each block's shortest bench once at four corners outside CI, through `benches/crossings.toml`, which includes `signoff/cicada_lift.toml` and adds the corners. drvreg covers the regulator, `benches/comparator.sp` the comparator with the clock generator, openloop the clock generator, drivers, Dickson chains and stacking stages, and accuracy (two mismatch samples) the divider and the controller in the closed loop.

| corner | process | VDD | temp | R and C |
|---|---|---|---|---|
| ss_high_supply_cold | ss | 3.6 V | 0 C | typical |
| ff_low_supply_hot | ff | 3.0 V | 85 C | typical |
| ss_cold_rc_high | ss | 3.0 V | 0 C | high |
| ff_hot_rc_low | ff | 3.6 V | 85 C | low |

`make crossings` (`signoff sim benches/crossings.toml drvreg comparator openloop accuracy -j 2 --samples 2 --schematic` at the four corners) ran to the end on this version, on the schematic, while other work shared the machine. With `--samples 2` the sign-off runs every bench listed at the nominal corner and with two mismatch samples, so drvreg and the open-loop deck ran three times a corner.

| bench | figure | ss_high_supply_cold | ff_low_supply_hot | ss_cold_rc_high | ff_hot_rc_low |
|---|---|---|---|---|---|
| accuracy, samples 1 and 2 | vout_avg_v, V | 10.026, 9.953 | 10.041, 9.964 | 10.048, 9.988 | 10.045, 9.962 |
| accuracy, samples 1 and 2 | ripple_mv | 123, 119 | 119, 125 | 205, 214 | 128, 128 |
| drvreg, nominal and both samples | phase_margin_deg | 52.9 to 53.0 | 63.3 to 63.5 | 58.2 to 58.3 | 62.7 to 62.8 |
| comparator, samples 1 and 2 | wrong decisions of 8 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| comparator, samples 1 and 2 | decision_ns at 2 mV | 4.47, 4.82 | 6.59, 6.68 | 9.32, 8.58 | 4.59, 5.14 |
| openloop, nominal | stack_add_v, V | 4.40 (drift 18.7 mV/us) | none, 5.29 V and still rising 35.6 mV/us | none, 4.22 V and still rising 22.7 mV/us | 5.43 (drift 11.9 mV/us) |
| openloop, samples 1 and 2 | stack_add_v | stopped | stopped | stopped | stopped |

Every accuracy sample, phase margin and comparator decision meets its row at every crossing corner. On the schematic the stacking stage adds 4.2 to 5.4 V at the crossings, far above the 2.2 V row, but at ff_low_supply_hot and ss_cold_rc_high it was still rising when the 16 us deck ended, so the deck printed no figure there. Every mismatch sample of the open-loop deck stopped within its first 0.6 us under KLU with "timestep too small" at a pd2nw clamp diode of a Dickson midpoint (doc/failures.md), and the deck then printed zeros, which it no longer does. The open-loop row is judged only at ss_cold and without mismatch, so CI does not meet this, but the accuracy deck does (one sample at ff_hot stopped the same way in an earlier CI run). The ripple printed by the accuracy deck is above 150 mV at ss_cold_rc_high, as at ss_cold. The waveforms of these crossing runs were not saved, so the cause there was not read; at ss_cold on the extraction a copy of the deck that saved them showed the window still holding the output's recovery after the hold (section "Accuracy deck at ss_cold" below).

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

## CI run of this version

`.ci/run` on a clean clone of the merged version (commit b8e38ba), with an empty HOME, took 54.5 minutes for the three sign-offs on the 8-core machine, with other simulations sharing it. make test passed (the pytest suite and 67 controller checks).

| configuration | bench | result | CPU time |
|---|---|---|---|
| pump | DRC, LVS (518 devices), pex, faults | passed | DRC 247 s |
| pump | openloop at ss_cold, extracted | stack_add_v 2.05 V, settled (drift -19.6 mV/us), missed | 28.6 min |
| cicada_lift | openloop at ss_cold, extracted | the same, 2.05 V | about 28 min |
| cicada_lift | closedloop, tt, ss_cold, ff_hot and the 10 uA run | every run stopped under KLU with "timestep too small" (tt at 15.5 us, ss_cold at 19.5 us, ff_hot at 1.5 us, 10 uA at 3.0 us) | 28.5, 35.4, 9.1, 4.0 min |
| cicada_lift | accuracy, 24 samples | 17 figures from 9.84 to 10.05 V, 7 samples stopped under KLU at a pd2nw clamp | 211 min |
| cicada_lift | trim at tt | code 4, equal to the held code | 22.5 min |
| cicada_lift | drvreg, planted fault | 55.9 deg at worst; the fault is caught | seconds |
| parked | parked, schematic pump | MIM 5.01 to 5.24 V, read across two of node 6's members at once; the other rows met | 6.4 to 6.8 min a corner |

The accuracy, closed-loop and trim decks then got `.option sparse`, and the parked bench was mended. The reruns of this version are in the README's results table, with the commands that made them. `signoff run signoff/parked.toml -j 3` on the mended version gave SIGNOFF PASS (MIM 3.21 to 3.70 V, recovery 1.03 to 1.64 us).

### Probe labels and the accuracy deck

The accuracy deck now runs on the extraction. The six slices of weight 2 and 4 are interchangeable, so the extraction could only name the inner nets of the weight-1 slice. `layout/pump.tcl` now puts a label on each of 28 inner nets of every other slice, on a small patch inside the net's own metal in the pump's top cell, named as the schematic names it. We checked the labels against the extraction of slice 1: every device on a labelled net has the same kind, size and neighbours as its twin in slice 1, in all six slices (a scratch script, not kept), and DRC and LVS still pass. The deck writes out the top level so that the sign-off sees the pump instance and maps `xpump.xs_4a.n3` to the extracted name.

In this run 23 of the 24 samples met the row (9.863 to 10.038 V). Sample 6 at ff_hot stopped at 2.85 us under KLU with "timestep too small" at a pd2nw clamp diode. The same deck of that sample, run by hand with the default solver, gave 9.998 V. At ss_cold the deck's window still held about 400 mV of ripple in every sample, against 142 mV in the closed-loop bench, so the loop had not settled there by 3 us and those eight figures (9.863 to 9.933 V) read low.

### Accuracy deck at ss_cold

A copy of the CI run's deck for ss_cold sample 1, on the extracted pump with this version's tolerances, saved the output, the gear and each group's VD (run by hand in the sign-off's ngspice set-up, not kept). It prints 9.912 V and 406 mV, against 9.915 V and 410 mV in the CI run. The gear has walked down to 1 by 1.75 us, so at the release (1.8 us) only the weight-1 slice pumps, and its chain starts from the `.ic` levels, which hold through the hold (VD 8.35 V at the start and 8.37 V at the release). VOUT falls from 10.09 to 9.72 V by 3.0 us, the 16th low boosts the gear to 3 at 2.85 us and to 5 at 3.65 us, VOUT is back above 10 V at about 4.1 us and the gear is down to 1 again at 4.65 us. The window from 3 to 5 us therefore holds most of that recovery, and its average reads low. On the schematic at ss_cold the same deck read 10.002 to 10.113 V (section "Accuracy bench"), On the extraction the pumping slice's VD averages 8.8 to 9.0 V from 3 to 4.3 us, about 0.5 V above the `.ic` level. The `.ic` levels follow the schematic stage's equations, and the extracted stacking stage adds less (section "Open-loop decks"), so the extracted chain has to climb before the output recovers.

### Open-loop decks

Into 20 pF the added voltage settled with a time constant of about 9 us at ss_cold and the deck ran 30 us. The output capacitors of the open-loop decks are now 5 pF on the loaded output and 1 pF on the unloaded one, since they only filter the ripple of an open-loop level. On the schematic at ss_cold that gives 3.94 V added at 20 us against 3.96 V at 29.5 us into 20 pF (scratch runs of `benches/pump_openloop.sp`, not kept), and the deck now ends at 16 us.

On the extraction the same deck gives no figure. At 16 us VOUT is 12.07 V and VD 10.58 V, so 1.49 V is added, and the difference still falls by 47 mV/us (both configurations, this run). A 6 us run of both pumps, extracted and schematic, read slice 4a's nodes from 5 to 6 us:

| node | schematic | extraction |
|---|---|---|
| VD, 5 uA on VD (V) | 11.37 | 10.03 |
| N2, low to high (V) | 3.51 to 6.48 | 3.50 to 6.21 |
| N6, low to high (V) | 9.16 to 12.49 | 8.15 to 11.30 |
| VP, low to high (V) | 4.77 to 11.46 | 4.85 to 9.91 |
| VS, low to high (V) | 9.45 to 16.12 | 8.49 to 13.35 |
| VOUT with no load (V) | 15.91 | 12.95 |

The extracted chain gains about 1.23 V a stage against 1.46 V, and VP and VS swing about 1.6 V less. The parasitic capacitances on the slice's nodes are a few percent of the pump capacitors (about 50 fF to the substrate against 1.3 pF), which does not account for this, and the cause was not found in this version.

### Our own extraction

An earlier Magic extraction with parallel fingers merged was dropped for its 7 times more Newton iterations. Section "Where the time goes" gives the cause, Magic's diode areas, and the merged extraction that the sign-off now simulates.

Because its open-loop deck with the clock generator and the regulator was the longest run, `signoff/cicada_lift.toml` now uses the drawn pump's deck (`benches/pump_openloop.sp`) for the same row, and `benches/openloop.sp` is gone. The closed loop still runs the pump from its real clock generator and regulator.

## Parked benches

The parked configuration now takes the sign-off's absolute tolerances (abstol 1e-10, vntol 1e-5) as the others do, and its start levels from the parked drift bench (`make park-levels`, doc/control.md). The runs below were made with `signoff sim` while the helpers' simulations shared the machine.

| bench | pump | corner | result | CPU time a run |
|---|---|---|---|---|
| parked drift, 17.8 us | schematic | tt, ss_cold, ff_hot | the committed levels | 406, 410, 376 s |
| parked drift, 17.8 us | extraction | tt, ss_cold, ff_hot | for comparison only | 1308, 1384, 1562 s |
| parked, `signoff sim signoff/parked.toml parked --corner tt,ss_cold,ff_hot` | schematic | tt, ss_cold, ff_hot | every row met: recovery 1.34 to 1.74 us, MIM 3.22 to 3.75 V, gate 4.19 to 4.57 V | 157, 163, 168 s |
| parked, the same with the pump's layout | extraction | tt, ss_cold, ff_hot | no figure (doc/failures.md, "Parked bench on the extraction") | 455, 440, 495 s |

With the default tolerances the parked run took 6.4 to 6.8 minutes a corner in the CI run of commit b8e38ba.

## Wider fingers in the drivers and macro-diodes (not kept)

The extraction gives every finger its own device, and the cost of a time point follows the device count. This change drew the output stage of the drivers and the main device of the macro-diodes with 10 um fingers at the same W and L. It cut the CPU time of the open-loop deck by 46 % and of an accuracy sample by 32 %, but the closed loop then missed its ripple and start-up rows, so the drawing went back to the earlier fingers (section "Closed loop with wider fingers" below). The rest of this section describes the drawing as it was tried:

| device | before | now |
|---|---|---|
| driver MP2, W = 60 um, L = 0.5 um | 12 fingers of 5 um | 6 fingers of 10 um |
| driver MN2, W = 30 um, L = 0.5 um | 6 fingers of 5 um | 3 fingers of 10 um |
| macro-diode main device, W = 20 um, L = 0.5 um | 4 fingers of 5 um | 2 fingers of 10 um |

In the driver the two output devices now stand side by side, each as tall as the cell, and the cell is 1 um wider on its right, into free space between the drivers and the slices. In the macro-diode the main device stands between the well switches as before and is 5 um taller, so the cell grows 5 um upwards, into space where the Dickson chain and the stacking stage only have met2 and above. No cell moved, and the pump is still 601.75 x 932.5 um (561,130 um2 in the sign-off's figure). The n-well of the macro-diode is only the three devices' own wells joined across their gaps (see "Design failures"). `signoff run signoff/pump.toml --only drc,lvs,pex -j 2` passes DRC, LVS and pex on this drawing.

### Device count

From `signoff extract signoff/pump.toml pump`, before (`/work/runs/h_finger/ext0`) and after (`/work/runs/h_finger/ext3`):

| part | MOS a cell, before | now | in the pump, before | now |
|---|---|---|---|---|
| driver, 14 | 21 | 12 | 294 | 168 |
| macro-diode, 63 (7 a Dickson chain and D_S2, D_S3 in each stacking stage) | 6 | 4 | 378 | 252 |
| the rest of the stacking stages | 16 a slice | 16 | 112 | 112 |
| pump | | | 784 | 532 |

The 119 MIMs, 105 pd2nw diodes and 1395 parasitic capacitors stay.

### Cells

The edges were checked on the driver cell alone, extracted by Magic before and after, driven by an ideal input with 0.2 ns edges into 4 pF, which is a unit phase (three node pairs of 1.31 pF and 0.12 pF of wiring to the substrate). The decks are in `/work/runs/h_finger/scratch/edges`.

| corner, VDRV | rise 10-90 %, before | now | fall 90-10 %, before | now | delay IN to OUT, rising and falling, before | now |
|---|---|---|---|---|---|---|
| tt, 3.12 V | 1.71 ns | 1.72 ns | 1.35 ns | 1.35 ns | 1.15, 1.13 ns | 1.16, 1.13 ns |
| ss, 0 C, 2.95 V | 1.86 ns | 1.86 ns | 1.39 ns | 1.40 ns | 1.26, 1.20 ns | 1.26, 1.21 ns |

The drop of the macro-diode's main device was run the same way as in "Dickson stage count", with its fingers as the extraction gives them (`/work/runs/h_finger/scratch/drop`). A 10 um finger falls in another bin of the kit's model than a 5 um one, which moves the drop by 3 to 10 mV:

| source-to-body bias, ss, 0 C | 20 uA, before | now | 100 uA, before | now |
|---|---|---|---|---|
| 0 V | 1.137 V | 1.147 V | 1.315 V | 1.319 V |
| 0.5 V | 1.259 V | 1.269 V | 1.436 V | 1.440 V |
| 1.0 V | 1.362 V | 1.372 V | 1.538 V | 1.541 V |

Two things get worse with wider fingers, and neither matters at 20 MHz:

- Gate resistance. The gate of a finger contacted at one end has an effective resistance of the poly's 48.2 Ohm/sq times W / 3L, 160 Ohm for a 5 um finger and 320 Ohm for a 10 um one. MP2's six fingers in parallel give 54 Ohm against 13 Ohm, which with about 0.1 pF of gate is a time constant of 5 ps against 1.3 ps, next to 1.5 ns edges and a 25 ns half period. MN2 goes from 27 to 107 Ohm with half the gate, the same 5 ps. The macro-diode's gate only carries the charge of its own gate capacitance. The kit's model has no gate resistance (rgatemod = 0), so the benches do not see it either way.
- Drain area. With an odd finger count MN2 has a drain strip on the outside, and its drain on the phase grows from 4.35 to 5.80 um2 (perimeter 31.7 to 41.2 um), about 2 fF on a phase of 4 pF. PMOS drains on the phase stay at 8.7 um2. A Dickson node gets 1.45 um2 more P+ in the macro-diode's well (8.41 to 9.86 um2) and 0.5 fF more coupling to the well, against 1.3 pF. The phase's capacitance to the substrate went from 122.6 to 123.5 fF and N3's from 28.0 to 28.1 fF (slice 1).

### Benches

Both benches ran before and after with the commands below, one thread each, with other work sharing the machine. The open-loop deck prints no CPU time, so it was also run by hand from its run folder with `rusage all` added after `run`, in the sign-off's ngspice set-up. The CPU time is ngspice's "Total analysis time".

| bench, extracted pump | before | now |
|---|---|---|
| accuracy, tt, one sample (`signoff sim signoff/cicada_lift.toml accuracy --corner tt --samples 0 -j 1`) | vout_avg_v 10.018 V, ripple 236 mV, 373 s (`base_acc`) | vout_avg_v 10.005 V, ripple 257 mV, 253 s (`new3_acc`) |
| open loop, ss_cold (`signoff sim signoff/pump.toml openloop --corner ss_cold -j 1`) | stack_add_v 2.051 V (VOUT 12.218 V, VD 10.167 V, drift -19.6 mV/us), 1357 s (`base_ol`, `hand_ol_base`) | stack_add_v 2.098 V (VOUT 12.028 V, VD 9.930 V, drift 5.3 mV/us), 734 s (`new3_ol`, `hand_ol_new3`) |

The run folders are under `/work/runs/h_finger`. The runs before were made from a copy of commit 5332182, before the change (`/work/runs/h_finger/base_src`).

The open-loop deck, which is the pump alone, takes 46 % less CPU time for 4 % more time points (36,202 against 34,772). Its device evaluation fell from 914 to 471 s and its matrix factoring from 233 to 142 s. The accuracy deck also carries the schematic blocks and the controller, and saves 32 %. Its output agrees within 13 mV, and its ripple, read over the same 2 us window, is 21 mV higher. The added voltage is 2.3 % higher and VD 2.3 % lower. The hand runs printed the same figures as the sign-off's runs. The closed-loop and trim benches and the other corners were not run after the change. At the 32 to 46 % saved here a closed-loop run would take roughly 14 to 24 CPU-minutes in place of 25 to 35, which is an estimate and was not run.

### Closed loop with wider fingers

The closed-loop bench was run on the extracted pump with the wider fingers in both cells, with the wider fingers in the drivers alone, and with each under the earlier gear law and the gear law of "Ripple at ss_cold on the redrawn chain" (doc/control.md). The reference is the pump as drawn before, from the ripple runs of that section. Each run is `signoff sim signoff/cicada_lift.toml closedloop` from a worktree of that version, with its folder under `/work/runs/s10/`.

| pump, gear law | run | corner | ripple_mv | settle_us | recover_us | power_mw |
|---|---|---|---|---|---|---|
| earlier fingers, new law | `/work/runs/h_ripple/a3_*` | tt, ss_cold, ff_hot | 104.0, 148.9, 127.4 | 3.77, 5.78, 2.59 | 0.63, 1.63, 1.60 | 0.96 at tt |
| wider fingers in both cells, earlier law | `cl_f` | tt, ss_cold, ff_hot | 193.1, 203.7, 138.5 | 3.78, 6.14, 2.56 | 1.11, 1.90, 1.36 | 1.01 at tt |
| wider fingers in the drivers alone, earlier law | `drv_cl` | tt, ss_cold | 168.0, 214.2 | 3.66, 5.70 | 0.93, 2.28 | 1.00 at tt |
| wider fingers in both cells, new law | `cfull_cl` | tt, ss_cold, ff_hot | 194.5, 188.4, 138.5 | 3.77, 6.15, 2.56 | 0.78, 2.19, 1.27 | 1.00 at tt |
| wider fingers in the drivers alone, new law | `cdrv_cl` | tt, ss_cold | 118.3, 152.7 | 3.73, 5.67 | 1.55, 1.43 | 0.95 at tt |

With wider fingers the pump gives a little less (VD of the open-loop deck's second pump 0.24 V lower at ss_cold, for a cause not found), and gear 1 at tt and gear 3 at ss_cold, which only just carry 5 uA, then reach the boost in most bursts. The ripple row and start-up at ss_cold are worth more than the CPU time, so the wider fingers were taken out of both cells again. With the drivers alone and the new law only ss_cold missed, by 2.7 mV of ripple. Its ff_hot run was stopped before it finished, to free the machine for CI.

## CI run of commit 24c1b3d

`.ci/run` on a clean clone of commit 24c1b3d (the gear law of doc/control.md, "Ripple at ss_cold on the redrawn chain", and the parked levels from the drift bench), with an empty HOME on the 8-core machine and nothing else running, passed. make test passed (the pytest suite and 71 controller checks). The three sign-offs took 62.7 minutes side by side: SIGNOFF OPEN for `signoff/cicada_lift.toml` and `signoff/pump.toml`, with only the rows of `signoff/pending` open, and SIGNOFF PASS for `signoff/parked.toml`. The figures are in the README's results table.

| configuration | bench | runs | CPU time |
|---|---|---|---|
| cicada_lift | accuracy, extracted pump | 24 | 198.3 min, 6 to 11 min a sample |
| cicada_lift | closedloop, extracted pump, with the 10 uA run at tt | 4 | 127.8 min |
| cicada_lift | trim at tt | 1 | 28.6 min |
| cicada_lift | openloop at ss_cold, extracted pump | 1 | about 21 min (wall time of the run, which prints no CPU time) |
| pump | openloop at ss_cold, extracted pump | 1 | about 27 min (wall time of the run) |
| pump | DRC, LVS, pex, planted fault | | 229, 33, 29, 21 s |
| parked | parked, schematic pump | 3 | 18.6 min |

That is about 420 CPU-minutes, against the 150 that a 2-core machine could finish inside CI's 120 minutes. The whole circuit's open-loop run started only after 36 minutes, once the 24 accuracy samples had taken their cores, and it then set the end of the run. The accuracy samples at ss_cold read 9.736 to 9.823 V, 0.04 to 0.08 V lower than under the earlier gear law (9.814 to 9.927 V). The window at ss_cold still holds the recovery from the hold (section "Accuracy deck at ss_cold"), and the later first boost probably makes that recovery slower. The waveforms were not saved, so this was not checked.

## Where the time goes

A 3 us copy of the accuracy deck at tt, from its start levels, was run on the schematic pump, on the sign-off's extraction and on our own, with `rusage all` after `run`:

    signoff sim signoff/cicada_lift.toml accuracy --corner tt --samples 0 -j 1 --out OUT
    signoff sim signoff/cicada_lift.toml accuracy --corner tt --samples 0 -j 1 --schematic --out OUT

The first line ran once with the configuration of commit b8d59e1 (the sign-off's extraction) and once with our extraction named in it. The MOS counts come from a count of the netlists' hierarchy. The runs were scratch runs and were not kept.

| pump view | MOS instances, whole circuit (pump) | MOS fingers (pump) | circuit equations | time points, accepted and rejected | Newton iterations | analysis | device evaluation | matrix factoring | CPU a simulated us |
|---|---|---|---|---|---|---|---|---|---|
| schematic | 581 (294) | 1132 (784) | 3591 | 6300, 2043 | 37,298 | 92.2 s | 64.5 s | 15.8 s | 30.7 s |
| sign-off's extraction | 1071 (784) | 1132 (784) | 6048 | 6371, 2111 | 37,563 | 259.3 s | 175.3 s | 56.0 s | 86.4 s |
| our extraction, fingers merged | 581 (294) | 1132 (784) | 3598 | 6351, 2099 | 37,317 | 110.7 s | 76.1 s | 20.5 s | 36.9 s |

The pump has about 252 nets in either extraction. The extra 2450 equations of the sign-off's extraction are five internal nodes of the kit's BSIM4 model for each of its 490 extra instances, and the device evaluation grows with the instance count, not with the fingers. A merged instance of m fingers costs the same as one finger. All three runs take the same steps and iterations within 1 %, so the merged extraction costs 2.3 times less only because it has fewer instances.

The earlier merged extraction took 7 times more iterations because Magic writes a pd2nw diode's area in square picometres and its perimeter in picometres, and the kit's diode model reads them in square micrometres and micrometres. The 105 clamp diodes were a million times too large. `layout/extracted.py` converts them, and merges the MOS fingers that share model, size, gate, body and diffusions into one instance with `m` (and `mult`, so that the kit sizes the mismatch for the whole device), with the fingers' junction areas and perimeters summed and shared out. It also keeps the probe labels on the slices' inner nets, so the decks' `.ic` lines and probes find the same names. `make layout` builds it, and both configurations name it (`extracted`).

Magic writes the parasitic capacitors in an order that changes from one extraction of the same layout to the next, and four builds of one commit gave four different netlists. The order sets ngspice's matrix, and its rounding moves the closed loop's burst pattern: the 10 uA efficiency run gave 7.55, 8.30 and 8.58 % and the open-loop drift -19.6 and -20.5 mV/us (no figure) on such builds. `layout/extracted.py` now sorts the devices and capacitors and numbers them in that order, so every build writes the same netlist (checked on two builds and on a third worktree's Magic output, and by `tests/test_extracted.py`). The figures still carry that spread, because it is the loop's, and a figure within a few percent of its bound can pass on one netlist order and fail on another.

### Our extraction against the sign-off's

Both extractions of the same layout, on the same decks, before the netlist was sorted. The sign-off's figures are from the CI run of commit 24c1b3d. Ours are from `signoff sim signoff/pump.toml openloop --corner ss_cold -j 1` (previous session, run not kept) and `signoff sim signoff/cicada_lift.toml closedloop --corner tt -j 2` on commit 63c320c (`/work/runs/p2/closedloop_own`).

| figure | sign-off's extraction | our extraction |
|---|---|---|
| open loop at ss_cold: added voltage, VOUT, VD, drift | 2.0513 V, 12.218 V, 10.167 V, -19.6 mV/us | 2.0526 V, 12.218 V, 10.165 V, -19.6 mV/us |
| closed loop at tt: output | 9.9728 V | 9.9787 V |
| ripple | 103.96 mV | 103.85 mV |
| start-up | 3.77 us | 3.66 us |
| electrode recovery | 0.63 us | 1.48 us |
| largest MIM voltage | 4.545 V | 4.534 V |
| largest gate voltage | 4.18 to 4.44 V over the corners | 4.313 V |
| 10 uA run: output, ripple, efficiency | not in the README (efficiency 8.567 %) | 9.9716 V, 196.5 mV, 7.55 % |

The open-loop figures agree to 2 mV. In the closed loop the output, ripple, start-up and MIM stress agree within their last digit or two. The electrode recovery depends on where in a burst the electrode lands and which gears the boost then takes, and it has moved by as much between two runs of one netlist with different tolerances (section "Simulator settings"). The 10 uA efficiency is averaged over 2 us, which holds only a few of the loop's bursts at that load, so it moves with the phase of the burst pattern: a run of the same bench on our extraction in the previous session (not kept) gave 8.30 %.

### Solver settings

On the same 3 us deck with our extraction, KLU took 100 s, a 5 ns step limit 105.6 s with 8255 time points, and `.option bypass=1` 75.4 s with the same iterations. None is used (doc/failures.md, "Solver levers on the whole circuit that did not hold" and "Device bypass").

A later set of copies of the same 3 us deck at tt on the sorted extraction took 98.2 s for the reference (8437 time points, 37,176 Newton iterations). The runs and their folders were lost with a restart of the machine, so only the figures noted at the time remain.

| option added | analysis | time points | output, 2 to 3 us average |
|---|---|---|---|
| none (reference) | 98.2 s | 8437 | 9.9160 V |
| `.option rshunt=1e12` | 106.8 s | 8452 | not compared |
| `.option itl4=30` | 109 s | not noted | not compared |
| `.option abstol=1e-9` | 106.6 s | not noted | moved by 5 mV |
| `.option vntol=1e-4` | 104.3 s | not noted | not compared |
| `.option chgtol=1e-13` | 61.6 s | 4140 | 9.9001 V (16 mV lower, 26 mV at most), same gear sequence |

Only the charge tolerance cuts the time, by 37 %, because the default of 1e-14 C sets the step on the small nodes of the comparator's latch. Runs with 3e-14 and 1e-12 C and two tighter references (1e-15 C, and a truncation tolerance of 1) were started but not read before the restart, so whether the default or the looser run is nearer the settled answer is not known. It is not used (doc/failures.md, "Charge tolerance (not kept)").

## Windows of the near-regulation runs

The accuracy deck, the 10 uA efficiency run and the trim search all start near regulation, with the output held at 10.1 V until 1.8 us while the gear walks down to 1. The loop does not settle to a level. It regulates in a slow cycle of the gear: gear 1 while the output sags, a boost to gear 3 after 16 lows, then back down. The first cycle after the release is the recovery from the hold. The records below are scratch copies of the decks that ran longer and saved the output and the gear, on our extraction as the sign-off runs it.

| run | corner | what the record shows |
|---|---|---|
| accuracy, samples 1 and 2, to 8 us (and sample 1 to 15 us at ss_cold) | tt | cycle of 1.5 to 1.9 us, gear 3 entered at 3.00, 4.70 and 6.20 us (sample 1); the boost after the release holds 10.08 V from 3.25 to 3.75 us |
| | ss_cold | gear 1 until 2.95 us, then 3, 5, 2 and 1: the recovery cycle averages 9.864 V, the three cycles after it 9.915, 9.914 and 9.925 V (sample 1), with a period of 2.7 us |
| | ff_hot | gear 1 throughout, no boost; 1 us averages settled by about 3.5 us |
| efficiency, 10 uA, to 10 us | tt | the output falls to 9.70 V by 3 us, the boost at 2.9 us recovers it, and the normal cycle runs from 3.75 us |
| trim, code 4 held, to 8 us | tt | 9.986 V from 4 to 8 us; 1 us windows read 9.978 to 10.003 V |

The efficiency window is now 4 to 6 us and the trim search's first window 4 to 5 us. Each one-code step of the search settles within 0.5 us of the 0.7 us it gets, and the step from code 0 to 5 now gets 2.1 us. Codes 6 and 7 are read while the boost after their step still lifts the output, about 45 and 100 mV above their later level, as in the cold-start search. Both lie more than 2 % from the target, so the pick does not change.

| run, tt, our extraction | cold start | near regulation |
|---|---|---|
| efficiency at 10 uA (`signoff sim signoff/cicada_lift.toml closedloop --corner tt --at iload=10u`) | 8.58 % (8 to 10 us; 2 us windows after 5 us read 7.0 to 8.6 %, 5 to 10 us 7.77 %), 899 s | 7.30 % (4 to 6 us, 9.974 V, 1.367 mW; 2 us windows after 4 us read 6.5 to 8.7 %, 4 to 10 us 7.41 %), 531 s |
| trim (`signoff sim signoff/cicada_lift.toml trim --corner tt`) | code 4, untrimmed -0.177 % (CI 24c1b3d, sign-off's extraction), 1716 s | code 4, untrimmed -0.222 %, 1305 s |

At 10 uA the power over half a microsecond ranges from 0.7 to 1.9 mW, so a 2 us window moves the efficiency by about 0.8 points with either start. Over the long windows the two starts differ by 0.36 points, which we did not trace. The row is a stretch row (at least 25 %), missed threefold either way. The untrimmed error moved by 4.5 mV, inside the 25 mV spread of 1 us windows at code 4.

In the accuracy deck the 3 to 5 us window holds the recovery at ss_cold and the boost's overshoot at tt. Its figures on this build were 9.783 and 9.810 V at ss_cold, 10.000 and 10.029 V at tt and 10.003 and 10.030 V at ff_hot (samples 1 and 2). A deck that averages from the second to the fourth entry into gear 3 after the release, two whole settled cycles, and prints no figure when their halves differ by more than 25 mV, read 9.915 V at ss_cold (sample 1) and 10.010 and 10.042 V at ff_hot. The recovery cycle failed that guard by 45 to 51 mV, and settled cycles agreed within 14 mV. That deck runs about 6.5 us at ff_hot, 8.5 to 9 us at tt and 12.5 us at ss_cold, about 138 CPU-minutes for the 24 samples against 74 for the 5 us deck, so the budget cannot hold it and the 5 us deck stays (`signoff/pending`, `accuracy_window`). Its figures at ss_cold read about 0.1 V lower than the settled output, which is the safe side of the row's lower limit but not the regulated output that the row names. The guarded deck's final form was checked on recorded waveforms only, not run through the sign-off on every sample.

## Closed loop at the fourth corner

`signoff sim signoff/cicada_lift.toml closedloop --corner ff_cold -j 1` on commit 63c320c (our extraction before the netlist was sorted, `/work/runs/lead/cl_ff_cold`) gave 9.951 V, ripple 122.0 mV, start-up 5.23 us, electrode recovery 2.18 us (missed against 2.0), ripple 123.4 mV at no load and 355.2 mV at 10 uA, gate 4.57 V and MIM 4.13 V, in 1814 s of analysis on a loaded machine. A review run of the same bench on the sign-off's extraction gave 160 mV of ripple. The ripple and the recovery at this corner both depend on the burst pattern, and the loop's law over the whole range is the work of issue 14.

## Schematic closed loop at ff_hot

A review run of `signoff sim signoff/cicada_lift.toml closedloop --corner ff_hot --schematic` on commit 14a9648 finished in 569 s of analysis with 157.9 mV of ripple, so the model check that once stopped it ("Schematic closed loop at ff_hot stops at a model check" in doc/failures.md) no longer does. The ripple misses the row on the schematic there, as issue 14 records.

## Open-loop deck from start levels (not kept)

A copy of the open-loop deck started both pumps near their final state by `.ic` (Dickson levels from the stage gain, midpoints at half their pair, wells on their higher terminal, idle slices on VDD) and ran 8 us with the windows 4 to 6 and 6 to 8 us. It gave 2.108 V with a drift of -19.4 mV/us in 537 s, 54 mV above the cold start, and a 6 us copy 2.147 V. Both starts are still falling when they are read, since VD creeps up and VOUT down by 10 to 30 mV/us for many microseconds, and the start that put VD at its cold-start level dipped 0.14 V in the first microsecond and then failed the guard. The 16 us cold start stays.

## CI run on two cores

`.ci/run` on a clean clone of commit 121b039, with an empty HOME, ran under `taskset -c 0,1` on the 8-core machine with nothing else simulating. It started at 19:03 and ended at 21:39, 155.9 minutes in all (2:35:55 by `/usr/bin/time`). make test passed (70 unit tests and 71 controller checks). `signoff/parked.toml` gave SIGNOFF PASS and `signoff/pump.toml` SIGNOFF OPEN, with only the pending added voltage open. `signoff/cicada_lift.toml` gave SIGNOFF FAIL, and `.ci/run` exited 1, on one row that was not pending: ripple at ss_cold, 150.08 mV against 150. That row is now in `signoff/pending`, and `.ci/run` was not run again after that.

The CPU time of each simulation is the process's own CPU time, sampled every 15 s from `ps` (so each figure may be up to 15 s short). ngspice's "Total analysis time" in this build follows the elapsed time: the parked runs printed 710 to 766 s each while they shared a core with another run, and their check took 2210 s for all three. Earlier CPU figures in this file that come from that line on a loaded machine are therefore elapsed times.

| configuration | bench | runs | CPU-minutes |
|---|---|---|---|
| cicada_lift | closedloop at tt, ss_cold, ff_hot, ff_cold, 21 us each | 4 | 97.2 (22.8, 25.1, 24.4, 25.0) |
| cicada_lift | accuracy, 5 us, 8 samples at tt, ss_cold and ff_hot | 24 | 121.6 (37.9, 45.4, 38.3; 4.1 to 6.2 a sample) |
| cicada_lift | closedloop at 10 uA, tt, 6 us from near regulation | 1 | 6.9 |
| cicada_lift | trim at tt, 16.9 us from near regulation | 1 | 18.9 |
| cicada_lift | openloop at ss_cold, 16 us | 1 | 14.5 |
| pump | openloop at ss_cold, 16 us | 1 | about 18 (2166 s elapsed at half a core) |
| pump | DRC, LVS, pex, planted fault | | about 21 for DRC (2530 s elapsed, mostly at half a core), 42, 33 and 70 s elapsed for the others |
| parked | parked at tt, ss_cold, ff_hot, schematic pump | 3 | about 18 (2196 s elapsed at half a core) |
| all | `/usr/bin/time` over the whole of `.ci/run`, user and system | | 307 (18,332 s and 90 s) |

The whole sign-off takes about 307 CPU-minutes, more than twice the 120 that the budget allows, and the run took 155.9 minutes on two cores against 100. Our extraction made the closed loop 1.3 times and an accuracy sample 1.7 times cheaper than on the sign-off's extraction in CI 24c1b3d, less than the 2.3 times of the 3 us profile, because a run that pumps evaluates the pump's devices on more time points than the held deck of the profile did. The closed loop at four corners alone costs 97 CPU-minutes, about 70 CPU-seconds a simulated microsecond. `signoff run` started the closed loop first and then the accuracy samples, trim, the 10 uA run and the open loop, in the order of the rows in the limits file, whatever the order of the benches in the configuration, so the configuration cannot put the long open-loop run first.

Figures that moved from the CI run of commit 24c1b3d by more than their last digit:

| figure | 24c1b3d, sign-off's extraction | this run, our extraction | why |
|---|---|---|---|
| ripple at ss_cold | 148.87 mV | 150.08 mV, missed | the loop's burst pattern follows the netlist's rounding (doc/runs.md, "Where the time goes"); the row had 1.1 mV of margin |
| electrode recovery | 0.63 to 1.63 us | 1.43 us at tt, 1.63 at ff_hot, 2.17 at ff_cold | tt: which gears the boost takes after the electrode; ff_cold is the new corner |
| accuracy, worst sample | 9.7356 V at ss_cold | 9.7243 V at ss_cold sample 4 | the 3 to 5 us window holds the recovery from the hold at ss_cold (section "Windows of the near-regulation runs"), so these figures move with its phase |
| start-up, least | 2.59 us | 2.63 us at ff_hot | burst pattern |
| untrimmed error at tt | -0.177 % | -0.245 % | the search now starts near regulation and reads code 4 from 4 to 5 us |
| efficiency at 10 uA | 8.567 % | 7.27 % | the 10 uA run now starts near regulation and averages 4 to 6 us |
| largest MIM voltage | 4.545 V at tt | 4.515 V at tt | burst pattern |
| largest gate voltage | 4.4405 V at ff_hot | 4.447 V at ff_cold | the new corner |
| added voltage, open loop at ss_cold | 2.0513 V (drift -19.6 mV/us) | no figure: 2.048 V with a drift of -27.1 mV/us in both configurations | the drift sits near its bound and moves with the netlist's order |

## Power by block

A copy of the accuracy deck at tt (`signoff sim signoff/cicada_lift.toml accuracy --corner tt --samples 0 -j 1`, nominal, our extraction of the pump, the other blocks as schematic) with a 0 V source in the VDD of each block, run to 8 us and averaged from 5 to 8 us (scratch run `/work/runs/s5/power`, not kept). The output averaged 9.982 V with 107 mV of ripple in that window. The same copy averaged from 3 to 5 us, which still holds the recovery from the hold, gave 1163 uW in all.

| block | power from VDD |
|---|---|
| drvreg (the drivers' rail) | 639 uW |
| clock generator | 138 uW |
| comparator | 76 uW |
| pump, straight from VDD | 43 uW |
| divider | under 1 uW |
| all | 896 uW |

The closed-loop bench at tt reads 0.966 mW from 8 to 10 us (CI of commit 121b039), a different window with the electrode and load steps still ahead. The meter sources change ngspice's matrix, so the burst pattern and the nominal accuracy run's output (9.9985 V unmetered, same commit) differ a little.

## Output noise estimate

`make noise` (`benches/noise.sp`, tt, schematic, plain ngspice) gave a gain of 0.884 from VOUT to the comparator preamplifier's differential output, a bandwidth of 9.08 MHz, 865 uV rms of output noise and so 0.98 mV rms referred to VOUT. It took under 10 s.

## CI run of commit cd861cf

`.ci/run` on a clean clone of commit cd861cf, with an empty HOME, on the 8-core machine (AMD EPYC, one thread a core) with nothing else running, took 26.1 minutes (26:03 by `/usr/bin/time`) and 182 CPU-minutes (10,836 s user and 87 s system). make test passed (89 unit tests and 71 controller checks). `signoff/parked.toml` gave SIGNOFF PASS and `signoff/pump.toml` SIGNOFF OPEN with only the pending added voltage open. `signoff/cicada_lift.toml` gave SIGNOFF FAIL, and `.ci/run` exited 1, on one item that was not pending: the planted gear fault, which the sign-off will not judge while the logic row misses without it. That item is now in `signoff/pending`. Every figure of the rows that existed before is the same to its last digit as in the CI run of commit 121b039.

The CPU time of each simulation is the process's own, sampled every 15 s from `/proc` (so each figure may be up to 15 s short).

| configuration | bench | runs | CPU-minutes |
|---|---|---|---|
| cicada_lift | accuracy, 5 us, 8 samples at tt, ss_cold and ff_hot | 24 | 55.5 (17.4, 19.9, 18.1; 2.0 to 2.9 a sample) |
| cicada_lift | closedloop at tt, ss_cold, ff_hot, ff_cold, 21 us each | 4 | 43.9 (10.0, 11.4, 11.0, 11.5) |
| cicada_lift | model: block runs, fit, model and transistor start-up | 4 | 34.1 (8.0, 8.9, 9.3, 7.9) |
| cicada_lift | trim at tt | 1 | 7.5 |
| cicada_lift | openloop at ss_cold | 1 | 6.8 |
| cicada_lift | ctrl_gates at tt, 59 cycles | 1 | 3.4 |
| cicada_lift | closedloop at 10 uA | 1 | 2.6 |
| cicada_lift | flow (ORFS and the timing at two corners) | 1 | about 2.2 |
| cicada_lift | logic | 1 | under 0.1 |
| pump | openloop at ss_cold | 1 | 7.7 |
| pump | DRC, LVS, pex, planted fault | | about 2.1 |
| parked | parked at tt, ss_cold, ff_hot | 3 | 7.3 |
| all | `/usr/bin/time` over the whole of `.ci/run` | | 182 |

The same benches took about half the CPU time of the 2-core run of commit 121b039 (closed loop 10.0 against 22.8 CPU-minutes at tt, an accuracy sample 2.0 to 2.9 against 4.1 to 6.2, pump DRC 2.0 against about 21), although the netlists and decks are the same and every figure agrees. That run was made before a restart of the machine, and its processor was not recorded, so the difference is the machine's and not the design's. On this machine the sign-off of the rows that issue 12 counts is about 134 CPU-minutes against 120, and with the model, gate and flow benches about 173, so the whole of CI is 182 CPU-minutes against 150.

## CI run on two cores of commit 798978c

`.ci/run` on a clean clone of commit 798978c (the commit after cd861cf, which adds one pending row), with an empty HOME, under `taskset -c 0,1` on the same machine with nothing else simulating, took 88.4 minutes (1:28:24 by `/usr/bin/time`) and 174 CPU-minutes (10,358 s user and 74 s system), and exited 0. `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with only pending items open, and `signoff/parked.toml` SIGNOFF PASS. The results table is the same as in the run of cd861cf, figure for figure.

| configuration | bench | CPU-minutes |
|---|---|---|
| cicada_lift | accuracy, 24 samples | 49.9 |
| cicada_lift | closedloop at four corners and the 10 uA run | 46.5 |
| cicada_lift | model at four corners | 31.1 |
| cicada_lift | trim | 7.3 |
| cicada_lift | openloop | 5.4 |
| cicada_lift | ctrl_gates | 3.3 |
| cicada_lift | flow | about 2 |
| pump | openloop, DRC, LVS, pex, fault | 10.7 |
| parked | three corners | 9.3 |
| all | `/usr/bin/time` over `.ci/run` | 174 |

The figures are sampled from `/proc` every 15 s, as in the run of cd861cf. The wall time is within the 100 minutes that issue 12 asks for, and the sign-off of its rows, about 129 CPU-minutes, is still over its 120.


## Driver regulator compensation

The `drvreg` deck injects a voltage and a current at FB, between the divider leg RF15 and the error amplifier's input gate, and combines the two ratios into the loop gain. Every figure below is from `signoff sim signoff/cicada_lift.toml drvreg` at the four corners, on the schematic, in a few CPU-seconds (runs `/work/runs/s16/dr_old` and `dr_new`). Phase margin in degrees:

| load | tt before | tt | ss_cold before | ss_cold | ff_hot before | ff_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|---|---|
| 0 | 87.0 | 82.8 | 87.5 | 83.7 | 88.1 | 84.8 | 86.1 | 81.3 |
| 50 uA | 67.0 | 60.2 | 68.7 | 62.6 | 69.6 | 62.1 | 64.4 | 58.1 |
| 100 uA | 57.2 | 56.5 | 59.6 | 58.6 | 59.6 | 58.2 | 53.3 | 55.4 |
| 200 uA | 46.2 | 55.5 | 49.8 | 57.4 | 47.7 | 57.2 | 41.2 | 55.1 |
| 500 uA | 33.8 | 57.7 | 38.9 | 59.8 | 33.5 | 59.4 | 27.7 | 57.0 |
| 1 mA | 27.9 | 60.9 | 34.1 | 64.1 | 25.8 | 62.1 | 20.3 | 58.3 |
| 1.7 mA | 25.9 | 64.4 | 33.2 | 68.9 | 21.8 | 64.1 | 16.4 | 58.7 |

"Before" is the regulator without RC and CC. In the closed loop on the extracted pump the compensation moved the figures below. "Before" is `signoff sim signoff/cicada_lift.toml closedloop` one corner at a time on commit 7900d0b (runs `/work/runs/s16/cl_base_*`, which repeat the CI figures of commit cd861cf), "after" the CI run of commit d4e8c89.

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|---|
| start-up, us | 3.76 | 4.00 | 5.80 | 5.88 | 2.63 | 2.68 | 3.59 | 3.85 |
| ripple, mV | 104.0 | 103.3 | 150.1 | 152.3 | 109.5 | 122.3 | 101.2 | 133.6 |
| electrode, us | 1.43 | 1.38 | 1.58 | 1.68 | 1.63 | 1.60 | 2.17 | 2.24 |
| output, V | 9.974 | 9.981 | 9.991 | 9.992 | 10.002 | 10.004 | 9.953 | 9.963 |
| largest gate voltage, V | 4.32 | 4.33 | 4.18 | 4.18 | 4.44 | 4.44 | 4.45 | 4.58 |
| largest MIM voltage, V | 4.52 | 4.51 | 4.20 | 4.33 | 4.26 | 4.30 | 4.08 | 4.03 |

Every row holds where it held before, and the ripple at ss_cold and the electrode recovery at ff_cold still miss. The start-up is 0.05 to 0.26 us later, because VDRV rises more slowly at enable (doc/failures.md, "Regulator start-up"). The ripple in the 8 to 10 us window moves with the gear pattern that falls in it. A run of the compensated circuit at ss_cold whose netlist held RC and CC in another order (`/work/runs/s16/cl_cz_ss`) gave 148.8 mV and 5.90 us. Without the compensation the closed loop at ss_cold took 1575 CPU-seconds, and with it 1441, in two runs side by side on the same machine.

## CI run of commit d4e8c89

`.ci/run` on a clean clone of commit d4e8c89 beside `shared/`, with an empty HOME and a bare environment (`env -i` with PATH and PDK_ROOT), on an 8-core Intel Xeon at 2.0 GHz with nothing else running, took 54.5 minutes (54:29 by `/usr/bin/time`) and 390 CPU-minutes (23,267 s user and 122 s system). make test passed (89 unit tests and 71 controller checks). `signoff/parked.toml` gave SIGNOFF PASS and `signoff/pump.toml` SIGNOFF OPEN with only the pending added voltage open. `signoff/cicada_lift.toml` gave SIGNOFF FAIL on the ripple row at ss_cold (152.3 mV), whose pending row had been taken out in that commit, and `.ci/run` exited 1. The row is back in `signoff/pending`. The results table is in the README.

The CPU time of each simulation is the process's own, sampled every 15 s from `/proc`.

| configuration | bench | runs | CPU-minutes |
|---|---|---|---|
| cicada_lift | accuracy, 5 us, 8 samples at tt, ss_cold and ff_hot | 24 | 130.3 (43.8, 42.0, 44.5) |
| cicada_lift | closedloop at tt, ss_cold, ff_hot and ff_cold, 21 us each | 4 | 94.1 (22.3, 23.0, 48.8 for the two fast corners) |
| cicada_lift | model: block runs, fit, model and transistor start-up | 4 | 74.9 (17.8, 20.1, 37.0 for the two fast corners) |
| cicada_lift | trim at tt | 1 | 16.6 |
| cicada_lift | openloop at ss_cold | 1 | 13.7 |
| cicada_lift | ctrl_gates at tt | 1 | 6.2 |
| cicada_lift | closedloop at 10 uA | 1 | 5.8 |
| cicada_lift | drvreg at four corners | 4 | under 0.1 |
| pump | openloop at ss_cold | 1 | 14.3 |
| parked | parked at tt, ss_cold, ff_hot | 3 | 17.2 |
| all | `/usr/bin/time` over the whole of `.ci/run` | | 390 |

The open-loop deck and the gate comparison, which do not simulate the regulator, took 1.9 and 1.8 times their CPU time in the CI run of commit cd861cf, and the closed loop and accuracy 2.1 and 2.3 times, so the machine accounts for most of the difference. The closed loop itself is no slower with the compensation (previous section).

## CI run of commit 7fe6240

`.ci/run` on a clean clone of commit 7fe6240 (the ripple row back in `signoff/pending`, and the documents of the run above), set up as for d4e8c89 on the same machine, took 63.3 minutes (1:03:20 by `/usr/bin/time`) and 449 CPU-minutes (26,821 s user and 134 s system), and exited 0. `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with only pending items open, and `signoff/parked.toml` SIGNOFF PASS. Its `spec/table.md` and `spec/values.csv` equal those of the run of d4e8c89, figure for figure. The per-bench CPU time was not sampled in this run.

## CI run of commit 5467e43

`.ci/run` on a fresh clone of commit 5467e43 beside `shared/`, with an empty HOME and a bare environment (`env -i` with PATH and PDK_ROOT), on the same 8-core Intel Xeon at 2.0 GHz with nothing else simulating, took 59.5 minutes (59:32 by `/usr/bin/time`) and 423 CPU-minutes (25,272 s user and 125 s system), and exited 0. make test passed (89 unit tests and 71 controller checks). `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with only pending items open, `signoff/parked.toml` SIGNOFF PASS, and the results table equals that of the run of d4e8c89, figure for figure.

The CPU time of each bench is ngspice's own "Total analysis time", summed over the logs under `build/signoff`. The open-loop and drvreg decks end from `.control` without printing it, so theirs is the process's own, sampled every 15 s from `/proc`.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 165.4 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 135.8 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 16 | 78.8 | analysis time |
| cicada_lift | trim at tt | 1 | 17.0 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 14.4 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 6.1 | analysis time |
| cicada_lift | drvreg at four corners | 4 | under 0.1 | `/proc` |
| pump | openloop at ss_cold | 1 | 16.5 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 24.7 | analysis time |
| all benches | | | 459 | |

The benches take 459 CPU-minutes against the 150 that a 2-core machine needs to finish CI inside 120 minutes, so the sign-off budget is missed by three times on this machine. The same benches took 182 CPU-minutes for the whole of CI on the machine of the run of commit cd861cf, also over 150. The row `ci_time` stays in `signoff/pending`.

## CI run of commit 73c1808

`.ci/run` on a fresh clone of commit 73c1808 beside `shared/`, set up as for 5467e43 on the same machine, took 75.6 minutes and exited 0. That commit ran the met3 strap of T3's ring to its via stack, so the ring and deep n-well of T3's p-well were on VD (doc/failures.md, "Floating deep n-well under T3's p-well"). make test passed (91 unit tests, `tests/test_layout.py` among them, and 71 controller checks). `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN and `signoff/parked.toml` SIGNOFF PASS. Against the run of d4e8c89 (extracted pump, other blocks as schematic):

| row | corner | d4e8c89 | 73c1808 |
|---|---|---|---|
| ripple, mV | ss_cold | 152.3 | 151.05 |
| electrode, us | ff_cold | 2.237 | 2.123 |
| start-up, us | ss_cold | 5.879 | 5.887 |
| added voltage, open loop | ss_cold | 2.048 V, -27.1 mV/us, no figure | 2.106 V, -20.06 mV/us, no figure |
| model start-up error, % | tt | 9.83 | 25.86 |
| model start-up error, % | ff_hot | 16.00 | 43.71 |
| accuracy, lowest sample, V | ss_cold | 9.749 | 9.752 |

The model row worsened far beyond a tenth and missed at tt, where it had held, so the strap was put back (`signoff/pending`, `floating_wells`). Every other row held where it held before.

The benches took 597 CPU-minutes: accuracy 228.9, closedloop 185.6, model 86.8, parked 35.8, trim 19.5 and ctrl_gates 6.7 by ngspice's analysis time, and the open-loop decks 14.5 (cicada_lift) and 18.9 (pump) sampled from `/proc`. The same benches took 459 CPU-minutes in the run of 5467e43 on this machine, with the accuracy and parked decks 38 and 45 % faster. The cause of the difference was not looked into.

## CI run of commit 9a2f7c0

`.ci/run` on a fresh clone of commit 9a2f7c0 (T3's strap put back, the floating wells a listed miss) beside `shared/`, with an empty HOME and a bare environment, on the same machine, took 71.0 minutes and exited 0. make test passed 91 unit tests with the one expected failure of `tests/test_layout.py` listed (`floating_wells`), and 71 controller checks. `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with only pending items open, `signoff/parked.toml` SIGNOFF PASS, and the results table equals that of the run of d4e8c89, figure for figure.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 205.2 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 150.9 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 16 | 96.7 | analysis time |
| cicada_lift | trim at tt | 1 | 22.4 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 18.9 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 8.0 | analysis time |
| pump | openloop at ss_cold | 1 | 18.2 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 26.1 | analysis time |
| all benches | | | 547 | |

The same circuit took 459 CPU-minutes in the run of 5467e43 (accuracy 165.4 against 205.2), so on this machine the time of a bench varies by up to a quarter from run to run. The budget of 150 is missed (`signoff/pending`, `ci_time`).

## CI run of commit f14c1f9

`.ci/run` on a fresh clone of commit f14c1f9 (the seven listed nets of the layout test written out by name, nothing else changed since 9a2f7c0 but this file) beside `shared/`, with an empty HOME and a bare environment, on the same machine, took 58.7 minutes and exited 0. make test passed 91 unit tests with the expected failure of `tests/test_layout.py` listed, and 71 controller checks. `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with only pending items open, `signoff/parked.toml` SIGNOFF PASS, and the results table equals that of the run of d4e8c89, figure for figure.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 157.0 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 124.8 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 16 | 83.4 | analysis time |
| cicada_lift | trim at tt | 1 | 17.7 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 14.2 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 6.6 | analysis time |
| pump | openloop at ss_cold | 1 | 14.9 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 24.1 | analysis time |
| all benches | | | 443 | |

The benches take 443 CPU-minutes against 150, so the budget is missed (`signoff/pending`, `ci_time`).

## CI run of commit c0a7b75

`.ci/run` on a fresh clone of commit c0a7b75 (documents only since f14c1f9: EN at power-up and the ripple window) beside `shared/`, with an empty HOME and a bare environment, on the same 8-core Intel Xeon at 2.0 GHz with no other simulator running, took 79.1 minutes (1:19:04 by `/usr/bin/time`, 34,241 s user and 149 s system) and exited 0. make test passed 91 unit tests with the expected failure of `tests/test_layout.py` listed, and 71 controller checks. `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with only pending items open, `signoff/parked.toml` SIGNOFF PASS, and each of the 27 rows of the results table equals that of the run of d4e8c89.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 239.6 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 197.6 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 16 | 89.0 | analysis time |
| cicada_lift | trim at tt | 1 | 20.1 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 16.0 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 7.6 | analysis time |
| pump | openloop at ss_cold | 1 | 23.4 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 39.9 | analysis time |
| all benches | | | 633 | |

The benches take 633 CPU-minutes against 150, so the budget is missed (`signoff/pending`, `ci_time`). The circuit and decks are those of f14c1f9, whose run took 443, so every bench ran 7 to 66 % slower this time (model 7 %, parked 66 %); the `/proc` samples show no other simulator on the machine, and the cause was not looked into.

## CI run of commit 8e07130

`.ci/run` on a fresh clone of commit 8e07130 (documents only since c0a7b75) beside `shared/`, with an empty HOME and a bare environment, on an 8-core Intel Xeon at 2.6 GHz (a different machine from the earlier 2.0 GHz runs) with no other simulator running, took 37.8 minutes (37:45 by `/usr/bin/time`, 16,363 s user and 77 s system) and exited 0. make test passed 91 unit tests with the expected failure of `tests/test_layout.py` listed, and 71 controller checks. `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with only pending items open, `signoff/parked.toml` SIGNOFF PASS, and each of the 27 rows of the results table equals that of the run of d4e8c89.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 105.7 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 84.7 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 16 | 51.4 | analysis time |
| cicada_lift | trim at tt | 1 | 11.9 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 10.9 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 4.5 | analysis time |
| pump | openloop at ss_cold | 1 | 11.9 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 15.4 | analysis time |
| all benches | | | 296 | |

The benches take 296 CPU-minutes against 150, so the budget is still missed (`signoff/pending`, `ci_time`). The circuit and decks are those of c0a7b75, whose run took 633 on the 2.0 GHz machine; this machine took 39 to 68 % of that CPU time for each bench (parked 39 %, cicada_lift open loop 68 %).

## CI run of commit 7cb7658

`.ci/run` on a fresh clone of commit 7cb7658 (documents only since 8e07130) beside `shared/`, with an empty HOME and a bare environment, on the 8-core Intel Xeon at 2.6 GHz of the run of 8e07130 with no other simulator running, took 36.1 minutes (36:05 by `/usr/bin/time`, 15,465 s user and 71 s system) and exited 0. make test passed 91 unit tests with the expected failure of `tests/test_layout.py` listed, and 71 controller checks. `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with only pending items open (ripple, electrode, stack_add, model_startup, logic_bench and the fault ctrl_gear_below_one; stack_add), `signoff/parked.toml` SIGNOFF PASS, and each of the 27 rows of the results table equals that of the run of d4e8c89.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 98.3 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 80.4 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 16 | 49.6 | analysis time |
| cicada_lift | trim at tt | 1 | 11.3 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 10.9 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 3.8 | analysis time |
| pump | openloop at ss_cold | 1 | 10.6 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 13.8 | analysis time |
| all benches | | | 279 | |

The benches take 279 CPU-minutes against 150, so the budget is still missed (`signoff/pending`, `ci_time`): on two cores at this machine's speed the benches alone would need at least 140 minutes of wall time against CI's 120. The same circuit took 296 in the run of 8e07130 on this machine.

## T3's deep n-well on VD: model bench runs (issue 26)

Each row is `signoff sim signoff/cicada_lift.toml model --corner ...` with `-j 2` or `-j 4` on a clone of main in `/work/runs/s26`, our extraction of the pump with the other blocks as schematic, on an 8-core AMD EPYC at 2.6 GHz (a machine that the earlier runs did not use) with up to four simulators side by side. Figures are the start-up error in %; CPU-minutes are those the bench prints. With the strap the transistors' runs differ only in their length, which follows the model's time to regulate, so their start-up moved by about 0.05 us at most.

| run | layout | model | tt | ss_cold | ff_hot | ff_cold | CPU-minutes |
|---|---|---|---|---|---|---|---|
| m_base | as main | as main | 9.83 | | 16.00 | | 20.7 |
| m_strap, m_strap2 | strap to the landing (attempt 1) | as main | 25.87 | 10.46 | 43.71 | 8.70 | 40.5 |
| a2_model | strap | drvreg's DC resistance and start-up ramp | 25.45 | 11.02 | 16.96 | 20.25 | 39.1 |
| a2b_model | strap | and the divider's power-up error with the comparator enabled (attempt 2) | 25.45 | 11.02 | 42.66 | 4.86 | 34.3 |
| a3_model | strap | and parked groups following the output | 32.77 | 10.30 | 4.21 | 2.22 | 35.0 |
| a3b_model | strap | and the model's final output from its run to 40 us (attempt 3) | 4.86 | 2.66 | 0.89 | 3.04 | 48.7 |
| b3_model | as main | that of a3b_model | 6.44 | 1.78 | 18.70 | 8.35 | 48.3 |

m_base reproduces the CI run of d4e8c89 at tt and ff_hot figure for figure, and m_strap that of 73c1808. On the strap's layout `signoff run signoff/pump.toml` (`/work/runs/s26/strap`) passed DRC, LVS, pex and the planted Ce fault, and the open-loop deck gave 2.106 V with -20.06 mV/us of drift and no figure, as in the CI run of 73c1808.

## CI run of commit 162e616

`.ci/run` on a fresh clone of commit 162e616 (T3's deep n-well and ring on VD, and the model's mend of issue 26) beside `shared/`, with an empty HOME and a bare environment, on the 8-core AMD EPYC at 2.6 GHz of the section above, with no other simulator running after its first 5 seconds, took 28.7 minutes (28:44 by `/usr/bin/time`, 11,857 s user and 110 s system) and exited 0. make test passed 91 unit tests, `tests/test_layout.py` among them with no expected failure, and 71 controller checks. `signoff/cicada_lift.toml` gave SIGNOFF OPEN with only pending items open (ripple, electrode, stack_add, logic_bench and the fault ctrl_gear_below_one), `signoff/pump.toml` SIGNOFF OPEN (stack_add) and `signoff/parked.toml` SIGNOFF PASS. The model row is met at every corner (4.86, 2.66, 0.89 and 3.04 % at tt, ss_cold, ff_hot and ff_cold, as in the run `/work/runs/s26/a3b_model`). Against the run of d4e8c89 every row that held still holds; the ripple at ss_cold is 151.05 against 152.3 mV, the electrode recovery at ff_cold 2.123 against 2.237 us, the start-up at ss_cold 5.887 against 5.879 us, and the open-loop drift -20.06 against -27.1 mV/us, still past its bound.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 73.6 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 61.6 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 20 | 41.4 | analysis time |
| cicada_lift | trim at tt | 1 | 8.7 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 6.9 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 3.4 | analysis time |
| pump | openloop at ss_cold | 1 | 7.7 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 10.4 | analysis time |
| all benches | | | 214 | |

The benches take 214 CPU-minutes against 150, so the budget is still missed (`signoff/pending`, `ci_time`). The model bench has one run more a corner (drvreg from enable, under a second each). The same benches took 279 CPU-minutes in the run of 7cb7658 on an 8-core Intel Xeon at 2.6 GHz; how much of the difference is the machine's was not looked into.

## CI run of commit 9056f21

`.ci/run` on a fresh clone of commit 9056f21 (documents and the text of `signoff/pending` only since 162e616) beside `shared/`, with an empty HOME and a bare environment, on the same AMD EPYC with no other simulator running, took 27.8 minutes (27:47 by `/usr/bin/time`, 11,817 s user and 113 s system) and exited 0. make test passed 91 unit tests and 71 controller checks; `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with the same open items as the run of 162e616, `signoff/parked.toml` SIGNOFF PASS, and each of the 27 rows of the results table equals that run's.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 75.4 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 61.3 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 20 | 39.7 | analysis time |
| cicada_lift | trim at tt | 1 | 8.1 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 7.1 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 3.4 | analysis time |
| pump | openloop at ss_cold | 1 | 7.9 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 10.5 | analysis time |
| all benches | | | 213 | |

## CI run of commit 3a23bd6

`.ci/run` on a fresh clone of commit 3a23bd6 (a mend after review with behaviour unchanged: the model bench's decks compared byte for byte and the model's trace and logic log identical) in `/work/runs/s26/ci3` beside `shared/`, with an empty HOME and a bare environment, on the same AMD EPYC with no other simulator running, took 28.8 minutes (28:45 by `/usr/bin/time`, 11,822 s user and 111 s system) and exited 0. make test passed 91 unit tests and 71 controller checks; `signoff/cicada_lift.toml` and `signoff/pump.toml` gave SIGNOFF OPEN with the same open items as the run of 162e616 (ripple, electrode, stack_add, logic_bench and the fault ctrl_gear_below_one; stack_add), `signoff/parked.toml` SIGNOFF PASS, and each of the 27 rows of the results table equals that run's.

| configuration | bench | runs | CPU-minutes | source |
|---|---|---|---|---|
| cicada_lift | accuracy, 8 samples at tt, ss_cold and ff_hot | 24 | 73.0 | analysis time |
| cicada_lift | closedloop at four corners and the 10 uA run | 5 | 58.5 | analysis time |
| cicada_lift | model: block runs and transistor start-up at four corners | 20 | 44.9 | analysis time |
| cicada_lift | trim at tt | 1 | 9.0 | analysis time |
| cicada_lift | openloop at ss_cold | 1 | 7.7 | `/proc` |
| cicada_lift | ctrl_gates at tt | 1 | 3.4 | analysis time |
| pump | openloop at ss_cold | 1 | 7.8 | `/proc` |
| parked | parked at tt, ss_cold and ff_hot | 3 | 10.6 | analysis time |
| all benches | | | 215 | |

By ngspice's analysis time alone the benches took 199.4 CPU-minutes; the two open-loop decks print none, so theirs is the process CPU from `/proc` samples every 5 s, and the drvreg stability deck's AC runs print none and are not counted. 215 CPU-minutes against 150: the budget is missed, and `ci_time` stays in `signoff/pending`.
