# Dickson stage count

The Dickson chain of each slice has N clocked nodes, N + 1 macro-diodes from VDD to the unclocked output capacitor C_D, and its open-circuit output is

V_D = (N + 1)(S - Vth)

where S is the swing that reaches a node and Vth the drop of a conducting macro-diode. We size it at the slow corner (ss, 3.0 V, 0 C, low capacitors), where the swing is smallest and the threshold highest.

## Inputs

| quantity | value | basis |
|---|---|---|
| VDRV | 2.95 V | 3.0 V less the 50 mV dropout of drvreg |
| parasitic ratio | 0.92 | a 1.3 pF node against about 120 fF of plate, n-well, diode and wire capacitance |
| S | 2.71 V | 0.92 x 2.95 V |
| Vth | 1.15 V | measured, see below |
| S - Vth | 1.56 V | gain of one stage |

The threshold comes from a short operating-point run of one pfet_g5v0d10v5 (W = 20 um, nf = 4, L = 0.5 um, the main device of the macro-diode) at ss and 0 C, connected as a diode and fed from a current source (`build/run/pump/vth.sp`, not kept).

| source-to-body bias | model Vth | diode drop at 20 uA | at 100 uA |
|---|---|---|---|
| 0 V | 1.02 V | 1.14 V | 1.31 V |
| 0.5 V | 1.15 V | 1.26 V | 1.43 V |
| 1.0 V | 1.26 V | 1.36 V | 1.53 V |

The well of a macro-diode follows the higher terminal, but the auxiliary device that ties it to the anode has only the diode drop as gate drive. The well therefore trails the source by a few hundred millivolts while the diode conducts, and we take the model threshold at 0.5 V of body bias, 1.15 V. It agrees with the 1.11 V of the plan.

## Load

We treat the load of the chain as a resistance R = V / I. Open loop at ss_cold with 9 uA on VOUT, the stacking stage draws about twice the output charge from C_D, plus the charge that refills the bottom-plate capacitance of Ce, so the seven slices take about 20 uA at V_D near 10 V. That is R = 500 kOhm. The chain's own output resistance is N / (f C) with C = 7 x 1.3 pF at 20 MHz, which is 5.5 kOhm a stage. The loaded output is then

V_D = (N + 1)(S - Vth) R / (R + N x 5.5 kOhm)

| N | unloaded | loaded |
|---|---|---|
| 5 | 9.4 V | 8.9 V |
| 6 | 10.9 V | 10.2 V |
| 7 | 12.5 V | 11.6 V |

VOUT must reach 12.5 V open loop at this load, and the stacking stage adds 2 to 2.5 V on top of V_D, so V_D must be at least 10 V. That gives N = 6.

## Why not 7

With seven nodes the slow corner gains about 1.4 V, but at ff_hot the chain has more gain than the stacking stage can absorb. With VOUT held at 10.3 V, V_D of a single slice rose until each half of the top node's capacitor pair held 5.12 V, which is above the 5.0 V rating of the MIM. With six nodes the same run gives 4.71 V.

## Result

| figure | N = 6, schematic | run |
|---|---|---|
| time from supply ramp to 9.8 V, all seven slices, 9 uA, 20 pF | 4.50 us | ss_cold |
| VOUT after 12 us (still rising, about 12.26 V by extrapolation) | 12.10 V | ss_cold |
| V_D at the same time | 11.26 V | ss_cold |

The figures above come from hand runs of the seven slices alone on the schematic, with ideal 20 MHz phase sources behind 100 Ohm and VDRV from 3.0 V behind 20 Ohm (scratch decks, not kept). V_D comes out above the estimate, but VOUT falls short of the 12.5 V target by about 0.25 V because the stacking stage adds less than 1 V at this load. The weight-4 open-loop bench at ss_cold then gave a stacking gain of only 0.77 V (VOUT 12.08 V with 5 uA on VOUT, V_D 11.31 V with 5 uA on VD), so the stacking stage, not the stage count, was the part to improve. The next section gives the stage as it is now.

## Stacking stage levels

The stage adds the voltage that Ce holds, less the drop of D_S3. In the charging phase (PH1 high) T2A, T2B and T3 are on, so Ce's bottom plate VP sits on Vref and Vref sits on N3's low level. D_S2 charges the top plate VS to V_D less one diode drop. In the stacking phase (PH1 low) T2B and T3 are off, T1A and T1B lift VP to V_D, and D_S3 passes VS to the output. With Vd the drop of a conducting macro-diode:

| quantity | charging phase | stacking phase |
|---|---|---|
| VP | N3_low | V_D |
| VS | V_D - Vd | 2 V_D - Vd - N3_low |
| Ce | V_D - Vd - N3_low | the same, less the packet |

So VOUT = 2 V_D - 2 Vd - N3_low, and the added voltage is V_D - N3_low - 2 Vd.

The Dickson levels follow from the chain. Node k has the low level VDD + (k - 1) S - k Vd and the high level S above it, so N3's low level is VDD + 2 S - 3 Vd and N2's high level is N3's low level plus one diode drop. At ss_cold with S = 2.71 V, Vd = 1.2 V and V_D = 10.3 V under load:

| level | by hand | scratch run |
|---|---|---|
| N3 low (Vref) | 4.8 V | 4.99 V (Vref 5.42 V) |
| Ce, largest | 4.3 V | 4.12 V |
| added voltage | 3.1 V | 2.93 V |

The gate drives set the switches. T3 and T2B take their gates from N2, whose high level is one diode drop (1.0 to 1.2 V) above N3's low level and whose low level is S - Vd (about 1.5 V) below it. They are therefore on in the charging phase and firmly off in the stacking phase. The closed loop on the schematic measures N2's high level 1.21 to 1.44 V above Vref while T2B conducts, at ss_cold, tt and ff_hot. T2A takes its gate from N4 and only shields T2B from the stacked voltage. The largest gate stresses of the stage are:

| device | worst case | level |
|---|---|---|
| T3 | drain N3 high against gate N2 low, stacking phase | 2 S - Vd, 4.2 V at ss_cold and 4.8 V at ff_hot |
| T2A | drain VP = V_D against gate N4 low, stacking phase | V_D - N4_low, 4.0 V at ss_cold open loop |
| Ce | charging phase | V_D - Vd - N3_low, 4.1 V at ss_cold open loop |

The first stage took T3 as a macro-diode into N4 and gated T2 from N4 alone. Vref then sat a diode drop above N4's low level, and in the stacking phase N4's low level left T2 about 1 V of gate drive, so T2 fought T1 and VP reached only 8.2 V for a moment before falling back to Vref. Splitting T2 and gating its lower half from N2 removed the fight (0.46 V added before, 2.93 V after, scratch runs below).

| scratch run, ss_cold, one slice pair, 25 to 40 us | added voltage | drift over the last us |
|---|---|---|
| first stage (T3 a macro-diode into N4) | 0.46 V at 12 us | 71 mV |
| T3 an NMOS switch into N3, T2 whole | 2.32 V | 1.4 mV |
| the same with Ce 26 x 26 um | 2.38 V | 3.4 mV |
| the same with D_S2 and D_S3 twice as wide | 2.30 V | 6.5 mV |
| T2 split, lower half gated from N2 (kept) | 2.93 V at 40 us | -4.8 mV |

The scratch runs simulate one weight-1 slice pair, driven through the project's driver cell from ideal phases behind 200 Ohm, with VDRV from 2.95 V behind 2 Ohm and 300 pF, and a quarter of the bench's load and capacitor. They are hand runs for design, not kept. The figure that counts is the openloop bench's.

## Wells of the NMOS switches

T2A and T2B sit in one isolated p-well on Vref, the low terminal of both in every phase. T3 cannot share it. N3 falls at the start of the non-overlap gap while N2 is still low, so for about 2 ns N3 sits up to 1 V below Vref and T3's junction on N3 would be forward-biased. Inside a p-well over a deep n-well on V_D that junction is the emitter of a vertical NPN (the kit's own npn_05v5 is this structure, with a beta near 40), which would pull charge from V_D into N3 every cycle. With T3's body on Vref the closed loop at ff_hot measures 0.93 V of forward bias on that junction. T3 therefore has a p-well of its own, held at the lower of N3 and Vref by two small cross-gated NMOS (MB1, MB2), the NMOS counterpart of the macro-diode's well switches. The worst forward bias is then 0.69 V at ss_cold, for about 0.25 ns a cycle, where MB1's threshold is highest, and it no longer shows at ff_hot. The node VM between T2A and T2B is still kicked 0.5 V (ff_hot) to 0.7 V (ss_cold) below Vref when both gates fall together, and then floats in the stacking phase. A 0.2 pF capacitor from VM to Vref held it, but VM swings about 2 V each cycle, so the capacitor took its charge from V_D and the added voltage fell from 2.79 to 2.24 V at ss_cold. It was taken out again.

## Split of the capacitor pairs on the extraction

Each node from N2 to N6 has two 36 x 36 um MIMs in series, with the midpoint Mk floating between them. The lower member (A) has its bottom plate on Nk, the upper one (B) on the phase, and both top plates meet on met4 at Mk. Two reverse-biased pd2nw diodes (Mk to Nk and the phase to Mk) only keep Mk inside the pair at start-up. With Ca and Cb the two sides as seen from Mk, Cg the rest to VSS and Q the charge left on Mk, the lower member of a PH1 node holds

V(Mk) - V(PH1) = [Ca (V(Nk) - V(PH1)) - Cg V(PH1) + Q] / (Ca + Cb + Cg)

The extraction of the drawn pump (`signoff extract signoff/pump.toml pump`, slice xs_1) gives for M6:

| part | capacitance |
|---|---|
| C6A (M6 to N6), 36 x 36 um at ff (2.23 fF/um2, 0.245 um growth) | 2.93 pF |
| C6B (M6 to PH1), the same | 2.93 pF |
| wiring and plate edge, M6 to N6 | 114 fF |
| wiring and plate edge, M6 to PH1 | 114 fF |
| M6 to VSS (met4 strap and the clamp diode's n-well) | 10.4 fF |
| M6 to PH2 and N5 | about 1 fF |

Both top plates are on M6, so the midpoint sees the two bottom plates equally, and the clamp n-well adds only 10 fF to ground. With Q = 0 the pair splits 49.9 : 50.1, and a 9.3 V pair gives 4.64 V on C6B. The other midpoints extract the same to within 1 fF. The capacitances therefore do not explain the 5.43 V of the CI run.

What does is Q. In a copy of the closed-loop deck at ff_hot run by hand to 10 us on the extraction (`/work/runs/h_pump/diag_cl10`), every midpoint of slice 1 gathers charge at a steady rate, in pumping bursts and in parked stretches alike. At M6 it is 817 fC from 4 to 10 us, an average of 136 nA, which moves M6 by 22 mV/us above the capacitive midpoint. M2 and M5 drift upwards, M3 and M4 downwards, at similar rates. Over the same time the pair voltage grows from 8.8 to 9.2 V as VD of the weight-1 slice rises from 8.5 to 9.8 V, so C6B reaches 4.74 V at 10 us against 4.48 V on C6A:

| time (us) | offset of M6 | offset of M3 | VD of slice 1 | largest N6 - PH1 |
|---|---|---|---|---|
| 4 | +0.009 V | -0.010 V | 8.73 V | 8.43 V |
| 6 | +0.057 V | -0.056 V | 9.14 V | 8.81 V |
| 8 | +0.101 V | -0.103 V | 9.45 V | 9.08 V |
| 9.5 | +0.131 V | -0.141 V | 9.76 V | 9.21 V |

Nothing on M6 can carry that current. The two clamp diodes are reverse-biased by 4.5 V and pass 8 pA each at ff_hot, most of it the simulator's gmin (operating point of the kit's pd2nw model, `/work/runs/h_pump/diag/leak.sp`). The same extracted pump driven open loop by ideal phases for 4 us (`/work/runs/h_pump/diag/ext.sp`) holds every offset within 35 mV, and the schematic within 42 mV. The drift comes only with the closed-loop deck. A copy of that deck with reltol 2e-4 in place of 1e-3, run to 5 us (`/work/runs/h_pump/diag_rt`), drifts at much the same rate (M4 -0.045 V against -0.049 V at 4 us), so a loose Newton tolerance is not the cause. Where the charge comes from is still open. A floating midpoint integrates any such error. The whole deck run by hand on this branch (`/work/runs/h_pump/diag_cl`, extraction, ff_hot, 21 us) ends with M6 0.30 V above the capacitive midpoint and M3 0.35 V below it, and its largest MIM voltage is 5.06 V on C6B at 18.7 us, where the pair holds 9.58 V and VD of slice 1 is 10.7 V. Half of that pair is 4.79 V, so the rise of VD in the gear-1 bursts takes most of the margin and the drift takes the rest. The CI run reported 5.43 V for the same device. The two runs differ in solver settings, and the drift need not be the same in both.

A design that holds each midpoint close to half the pair does not depend on this. Tying the midpoint by resistors is too costly (50 MOhm a side already takes 90 nA from each node and still leaves a 150 us time constant). A third capacitor on N6, or on N5 and N6, keeps each member near a third of the pair and leaves about 1 V for offsets. It makes the column about 50 um taller, and keeping node 6 at 1.3 pF would need three 44 x 44 um members. This was not drawn or run before the deadline.

## Three capacitors on node 6

Node 6 now has three MIMs in series, C6A from N6 to M6, C6B from M6 to M6U and C6C from M6U to PH1, so that no member holds much more than a third of the node's voltage. Every other node keeps its pair.

### Levels at ff_hot

In the closed loop the chain's levels are set from the top by VD, which the loop holds, and not by the open-circuit gain. With the chain's end fixed every stage drops the same, as in the start levels of the accuracy deck, so node k has the low level L_k = VD - (7 - k) g with the loaded stage gain g = (VD - VDD + S) / 7. A pair holds its node's level less its phase. That is largest while the phase is low, and 0.28 V (VDRV - S) less while it is high. The peak comes at the first edge of a gear-1 burst, after the slice has been parked: node k - 1 starts from its full low level and rises by the whole swing, so node k is charged to L(k-1) + S - Vd, above its steady low level by the stage's load loss. The C_D pair holds VD - VDD.

At ff_hot VDD is 3.6 V, VDRV 3.55 V and S = 0.92 x 3.55 = 3.27 V. We take VD at its highest in the gear-1 bursts, 10.8 V, and Vd = 1.3 V for the first, large packet (the 100 uA drop of the table above, less about 0.15 V for ff and 85 C). Then g = 1.50 V:

| pair | by hand | per member, two members | reference run, whole pair | reference run, higher member |
|---|---|---|---|---|
| N2 (PH1) | 3.8 V | 1.9 V | 4.75 V | 2.62 V |
| N3 (PH2) | 5.3 V | 2.6 V | 6.27 V | 3.45 V |
| N4 (PH1) | 6.8 V | 3.4 V | 7.31 V | 3.99 V |
| N5 (PH2) | 8.3 V | 4.1 V | 8.41 V | 4.61 V |
| N6 (PH1) | 9.8 V | 4.9 V | 9.65 V | 5.25 V |
| C_D (VD to VDD) | 7.2 V | 3.6 V | 7.18 V | 4.17 V |

The reference run is the closed-loop bench at ff_hot on the extracted pump as it was before this change, with the loosened tolerances (`signoff sim signoff/cicada_lift.toml closedloop --corner ff_hot`, run `/work/runs/h_mim/ref_ff`). Its pair voltages were read from the run's waveforms of slice 1 with a scratch script (`/work/runs/h_mim/levels.py`). The hand estimate is low at the bottom of the chain, where the stages are less loaded than the equal-drop model assumes, and within 0.15 V from N4 up.

The midpoints still drift in the closed loop. In the reference run M6 ends 0.48 V above the middle of its pair, M5 0.43 V above, and MD about 0.57 V. A member's share must therefore stay below about 4.5 V to keep within 5.0 V. Only N6 is over that with two members (4.9 V by hand, 5.25 V in the run with its drift), so only N6 takes three. N5 is next, at 4.1 V a member by hand and 4.61 V in the run. C_D and the pairs below N5 have at least 0.8 V of margin.

### Sizing

Three equal members of 3.9 pF (44 x 44 um) would keep node 6 at 1.3 pF, but the column would grow by 73 um. The rows of the pump are only 4.5 um apart, so every row would move and the pump would grow by about 0.3 mm2. We kept the pump's outline instead:

- C6A and C6B are 44 x 40 um (3.55 pF each at tt). 44 um is the widest that column 6 takes at its 45 um pitch, 3 um from C_D. The gap between them is cut from 13.4 to 7.05 um, the least that the midpoint's diodes and vias need, and the members take the height gained.
- C6C is 50 x 50 um (5.04 pF at tt), the largest MIM we draw, in the free space above C1. C1's strap to PH2 moved to C1's right side to make room. M6U runs to C6C on met4 between the upper row of capacitors and the phase buses, which keeps it off both phases.
- The three clamp diodes of node 6 are placed as on the other midpoints, one across each member and reverse-biased by it: M6 to N6, M6U to M6 and PH1 to M6U. The third sits between C6C and the buses.

The members then give node 6 1.313 pF in series at tt, against 1.310 pF before, so the chain's gain does not change. They are not equal, and C6A and C6B each take 37 % of the node's voltage and C6C 26 %. At 9.8 V that is 3.6 V on C6A and C6B, which leaves 1.4 V for the drift of the midpoints.

| quantity | before | now |
|---|---|---|
| node 6 members | 2 x 36 x 36 um | 2 x 44 x 40 um and 50 x 50 um |
| node 6 series capacitance at tt | 1.310 pF | 1.313 pF |
| largest share at 9.8 V, by hand | 4.9 V | 3.6 V |
| MIM area of a slice | 21,536 um2 | 24,964 um2 |
| MIM area of the pump | 150,754 um2 in 112 capacitors | 174,750 um2 in 119 capacitors |
| pump outline | 601.75 x 932.5 um (561,132 um2) | unchanged |

The extraction of slice 1 (`signoff run signoff/pump.toml --only drc,lvs,pex`) puts 154 fF of plate edge between M6 and M6U, 224 fF between M6U and PH1, 48 fF from M6U to VSS (mostly C6B's bottom plate and the met4 wire) and 10 fF from M6U to PH2 where the wire runs beside the bus. These move M6U's capacitive division by about 1 %. N6's own capacitance to VSS grew from 38 to 42 fF with the larger plate of C6A.

### Attempts and runs

| attempt | node 6 members | in series at tt |
|---|---|---|
| 1 | 44 x 36 um twice, 36 x 44 um above C1 | 1.07 pF |
| 2 | 44 x 40 um twice, 40 x 50 um above C1 | 1.23 pF |
| 3 (kept) | 44 x 40 um twice, 50 x 50 um above C1 | 1.31 pF |

Each attempt passed DRC, LVS and extraction (`signoff run signoff/pump.toml --only drc,lvs,pex -j 2`, SIGNOFF PARTIAL with the three checks passed). The closed loop was run on the extracted pump with the loosened tolerances (`signoff sim signoff/cicada_lift.toml closedloop --corner C -j 1`), and the reference runs are the same bench on the pump before this change. The run folders are under `/work/runs/h_mim/`. The devices named are those of slice 1 unless said otherwise.

| corner | run | vout_avg_v | settle_us | ripple_mv | recover_us | mos_gate_v | mos_drain_v | mos_junction_v | mim_v |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot | reference, `ref_ff` | 10.050 | 2.56 | 157.0 | 1.67 | 5.37 | 5.37 | 5.35 | 5.25, C6B |
| ff_hot | 1, `a1_ff` | 10.070 | 3.73 | 126.3 | 1.13 | 4.92 | 4.92 | 4.90 | 4.77, C5B |
| ff_hot | 2, `a2_ff` | 10.077 | 2.38 | 160.2 | 1.13 | 4.48 | 4.48 | 4.58 | 4.61, C5B |
| ff_hot | 3, `a3_ff` | 9.888 | 5.24 | 141.7 | failed | 4.45 | 4.45 | 4.44 | 4.66, C6A |
| tt | reference, `ref_tt` | 9.985 | 3.60 | 148.0 | 1.13 | 4.33 | 4.33 | 4.33 | 4.63, C6A |
| tt | 1, `a1_tt` | 10.012 | 3.53 | 253.9 | 1.63 | 4.38 | 4.38 | 4.36 | 4.12, C5A |
| tt | 2, `a2_tt` | 10.016 | 3.66 | 233.8 | 1.13 | 4.34 | 4.34 | 4.34 | 4.24, C6A |
| tt | 3, `a3_tt` | 9.997 | 3.55 | 239.0 | 0.93 | 4.32 | 4.32 | 4.32 | 4.42, C6A |
| ss_cold | reference, `ref_ss_cold` | 9.992 | 5.24 | 152.9 | 1.23 | 4.21 | 4.21 | 4.17 | 4.30, C6A of slice 2a |
| ss_cold | 1, `a1_ss_cold` | 10.003 | 6.21 | 247.2 | 1.73 | 4.28 | 4.28 | 4.26 | 3.87, divider's C3 |
| ss_cold | 2 | not run | | | | | | | |
| ss_cold | 3, `a3_ss_cold` | 9.961 | 5.77 | 237.3 | 2.19 | 4.21 | 4.21 | 4.18 | 3.88, divider's C3 |

The MIM row is met at every corner run, and its worst device is now C5B or C6A at about 4.6 V at ff_hot, close to the hand estimate for N5. The gate, drain and junction stresses did not rise. The regulation figures got worse, in ways that the capacitors alone do not explain:

- At tt the reference and all three attempts hunt between gear 1 and the two-gear boost with a period of about 1.7 us, because gear 1 on the extraction carries just about the 5 uA load. The reference's 8 to 10 us window caught a stretch where gear 1 held, and the attempts' windows caught a boost, so the ripple figure reads 148 mV against 234 to 254 mV. The smaller node of attempt 1 made gear 1 visibly short (VOUT at 9.92 V between boosts). Attempt 3 has the reference's capacitance, and still caught a boost.
- At ss_cold attempt 1 rose about 12 % more slowly during start-up and settled at 6.21 us, over the 6.0 us limit, which is the top stage's lost capacitance. That was the reason for attempts 2 and 3.
- At ss_cold attempt 3 settled in 5.77 us and recovered from the electrode in 2.19 us, over the 2.0 us limit, with 237 mV of ripple, against 5.24 us, 1.23 us and 153 mV in the reference. Node 6 has its old capacitance, so the stage's strength does not explain this, and the cause was not found.
- At ff_hot attempt 3 regulated at 9.89 V, and the electrode recovery found no end. From 6 us the divider's output averaged 15 mV below VREF while the pump ran in only 18 to 23 % of the time (23 to 30 % in the reference, which held 10.05 V), so the comparator's samples did not follow the average. The pump reaches neither the divider nor the comparator, and the latch is known to be sensitive to solver settings (the section "Latch capacitors against simulator settings" in "Design failures"), but the cause was not found, and the run was not repeated with the default tolerances before the deadline.

The drawn pump's open-loop deck on the schematic (`signoff sim signoff/pump.toml openloop --corner ss_cold --schematic -j 1`) gave with attempt 1 an added voltage of 3.81 V (VOUT 15.375 V, VD 11.567 V, run `ol_sch`), against 3.94 V before with the default tolerances. With attempt 3 it gave 3.82 V (VOUT 15.353 V, VD 11.529 V, run `ol_sch3`).
The same deck on the pump before the change, with the loosened tolerances, gave 3.85 V (VOUT 15.446 V, VD 11.598 V, run `ol_sch_ref`), so the kept drawing gives 25 mV less added voltage and 70 mV less VD on the schematic at ss_cold. The schematic has no plate parasitics and node 6's series capacitance is unchanged, so this is more than we expected, and it was not looked into further.
## Stacking stage on the extraction

On the extraction the stacking stage adds about 1.5 V at ss_cold open loop against 3.85 V on the schematic. We looked for the cause by bisection on scratch copies of the openloop deck, each run to 6 us with the bench's sign-off tolerances (abstol 1e-10, vntol 1e-5, trtol 15). Every copy keeps both pumps, and the figures are read from pump b (5 uA on VD, VOUT unloaded) and its slice 4a. Removing pump a to halve the run time made the extracted copy stop at 263 ns with "Timestep too small", so it was kept. The run folders are under `/work/runs/h_stack/bis`. Each one holds its netlist, and `filt.py`, `scale.py`, `dup.py`, `plate.py` and `boot.py` there made the variants from the extraction. The schematic reference of the whole deck with the new tolerances (`/work/runs/h_stack/ol0_sch`) gives VOUT 15.45 V, VD 11.60 V, 3.85 V added and a drift of 3.9 mV/us.

### Bisection

The table gives VD and VOUT of pump b averaged from 5.9 to 6.0 us, their difference, and three levels at the end of the last charging phase before 6 us. These are slice 4a's Ce voltage (VS - VP), VD - Vref and how far VP still sits above Vref.

| run (folder) | what was changed | VD | VOUT | added | Ce | VD - Vref | VP - Vref |
|---|---|---|---|---|---|---|---|
| `sch` | schematic | 11.43 | 15.97 | 4.54 | 5.31 | 6.04 | 0.00 |
| `ext` | extraction as drawn | 10.13 | 13.00 | 2.87 | 3.78 | 4.92 | 0.43 |
| `noC` | every parasitic capacitor removed | 11.18 | 15.62 | 4.44 | 5.20 | 5.92 | 0.00 |
| `noVSS` | only those to VSS removed (7.7 pF) | 10.85 | 14.80 | 3.95 | 4.87 | 5.53 | 0.00 |
| `noCoup` | only those between two signal nets removed | 10.27 | 13.31 | 3.04 | 4.01 | 5.02 | 0.02 |
| `vssA` | to VSS, on N1 to N6 and the midpoints | 10.66 | 13.60 | 2.94 | 3.85 | 5.27 | 0.87 |
| `vssB1` | to VSS, on VP, VS, VS1, VM, Vref and MR | 10.31 | 13.76 | 3.46 | 4.29 | 5.12 | 0.00 |
| `vssVP` | to VSS, on VP alone (21 fF a slice) | 10.27 | 13.55 | 3.27 | 4.16 | 5.05 | 0.01 |
| `vssVS` | to VSS, on VS and VS1 (10 fF a slice) | 10.16 | 13.22 | 3.06 | 3.94 | 4.94 | 0.33 |
| `vssB2` | to VSS, on every macro-diode well and PW3 | 10.11 | 13.22 | 3.11 | 4.16 | 4.97 | 0.00 |

The phases swing from -0.08 to 3.01 V and VDRV stays within 20 mV of 3.0 V in every run, on the schematic and on the extraction alike, so the drivers are not the cause. The devices are not either. In the extracted netlist of slice 4a and its drivers, read device by device, the fingers, the well switches of the macro-diodes, the pd2nw clamps and the size and plate order of every MIM agree with the schematic, and without its parasitic capacitors the extraction comes within 0.25 V (VD) and 0.1 V (added) of the schematic. The missing 1.5 V come from the parasitic capacitance, mostly that to the substrate, and from no single net. They are lost in two ways.

- The Dickson chain above N3 gains less. VD - Vref, which sets what Ce can hold, is 4.9 V on the extraction against 6.0 V on the schematic. About 40 to 60 fF to the substrate sit on each of N2 to N6 (22 fF of it the met3 bottom plate of the lower MIM, the rest the node lines to the stacking stage and the clamp n-wells). Every cycle the stacking stage also draws the charge of its own parasitics from VD. VP swings from Vref to VD through T1, so its 21 fF take about 2 uA a slice, and VS1 and the well of D_S2 add to that.
- VP does not get back to Vref. T2B has only N2's high level less Vref as gate drive, which is one residual diode drop, 0.86 V on the extraction against 0.99 V on the schematic. That is close to the NMOS threshold at ss_cold, so T2B ends the charging phase in weak inversion and VP stays 0.43 V above Vref. Removing the capacitance to VSS of VP, of all the stacking stage's nets or of the wells lets VP reach Vref again (`vssVP`, `vssB1`, `vssB2`), and so does removing the couplings (`noCoup`). Removing the node capacitances (`vssA`) raises VD - Vref by 0.35 V, but VP then has further to fall and ends 0.87 V above Vref, so the added voltage gains only 0.07 V.

The parasitic capacitance of each pumped node is only a few percent of its pump capacitor, but the stacking stage depends on the difference of two such levels and on a switch that is barely on, which is why a few percent matter.

### What-if runs on the extraction

To rank the changes that could be drawn, we edited the extracted netlist and ran the same copy.

| run (folder) | edit of the extracted netlist | VD | VOUT | added | VP - Vref |
|---|---|---|---|---|---|
| `t2x2` | T2A and T2B with twice their fingers | 9.87 | 12.81 | 2.94 | 0.20 |
| `t2x4` | four times | 9.58 | 12.24 | 2.66 | 0.24 |
| `t2bx2` | T2B alone twice as wide | 9.99 | 12.92 | 2.93 | 0.04 |
| `wiStack` | VP to VSS 40 % lower, VS1 to VSS halved | 10.17 | 13.26 | 3.09 | 0.24 |
| `wiLines` | N2, N3, N4, N6 to VSS 25 % lower, N2-N3 and N3-N4 halved | 10.26 | 13.20 | 2.94 | 0.39 |
| `wiPlate` | 22 fF of Nk to VSS moved onto Mk, nodes 2 to 5 | 10.15 | 13.05 | 2.91 | 0.32 |
| `bootB` | T2B gated from a node G coupled to N2 by a 13 x 13 um MIM and clamped to Vref by a pd2nw diode | 10.03 | 12.70 | 2.67 | 0.00 |

A wider T2B brings VP down to Vref, but its gate capacitance loads N2 and VD falls by as much as Ce gains. The bootstrapped gate also brings VP to Vref without loading N2, but D_S2 then ends the phase 1.0 V below VD, so Ce gains nothing. The layout changes that can be drawn in the stacking stage and the node lines are each worth 0.05 to 0.2 V. None of the what-if runs comes near the 0.7 V that the row needs.

### Attempt 1: lower Dickson members turned over

The lower member of each pair had its met3 bottom plate on Nk and its top plate on the floating midpoint Mk. For nodes 2 to 5 the member is now turned over (`midpoint` with `flip`, and the schematic's C2A to C5A with their pins swapped), so the bottom plate's 22 fF lands on Mk and the node reaches the top plate on met4 from below, as C1 already did. The C6 pair is being redrawn with a third member on another branch and was left alone. The extraction then gives 40.6, 28.0, 28.1 and 11.5 fF from N2 to N5 to VSS against 59.9, 47.3, 47.4 and 30.9 fF, and 30 fF on each midpoint against 10 fF. The pump area is unchanged (561,130 um2), and DRC, LVS and pex pass.

A midpoint charge moves the node only through the divider of the pair, so each femtofarad there costs about half of one on the node, and the what-if run had already predicted only 0.04 V. The bench on the extraction measured the figures below. The reference is the bench's own deck on the extraction as drawn before, run by hand with the new tolerances.

| extraction | run | VOUT | VD | added | drift |
|---|---|---|---|---|---|
| as drawn before | `/work/runs/h_stack/ref_ext` | 12.09 V | 10.56 V | 1.53 V | -47.5 mV/us |
| attempt 1 | `/work/runs/h_stack/a1_ext` | 12.18 V | 10.57 V | 1.61 V | -42.1 mV/us |

The stage gains 0.08 V, and the drift is still above the bench's 20 mV/us, so no figure is printed. The 6 us copy of attempt 1 (`bis/a1`) agrees with the what-if run (2.91 V added on pump b, VP 0.35 V above Vref). The change is kept because it costs nothing, but the row stays missed.
The kit's MIM model has no parasitic of its own, so on the schematic the turned-over members change nothing, and the bench there (`/work/runs/h_stack/a1_sch`) gives the reference figures again: VOUT 15.45 V, VD 11.60 V, 3.85 V added, 3.9 mV/us.

## Attempt 3: T1A gated from a bootstrapped node

### Levels on the extraction

The stage equation of the section "Stacking stage levels" splits the added voltage into the steps that a charge packet takes. We read each of them on the extraction as it is now (the lower members turned over, three members on node 6) from a 6 us copy of the openloop deck, both pumps kept, at the end of the last charging phase (5.973 us) and the last stacking phase (5.997 us) of slice 4a of pump a, the pump with 5 uA on VOUT. The added voltage is read as the bench reads it, VOUT of pump a less VD of pump b, averaged from 5 to 6 us. At 6 us the outputs still rise by 0.2 to 0.45 V/us, so these figures rank changes and do not predict the bench's 16 us figure. The schematic column comes from the same copy on the schematic pump (run `sch`). The scripts (`mkdeck.py`, `edit.py`, `summ.py`, `lev.py`) and one folder per run are in `/work/runs/h_stack2/wi`.

| step (slice 4a of pump a) | schematic | extraction |
|---|---|---|
| VD - Vref, charging phase | 5.79 V | 4.70 V |
| D_S2, VD - VS at the end of charging | 1.00 V | 1.03 V |
| VP - Vref at the end of charging | 0.01 V | 0.02 V |
| Ce at the end of charging | 4.78 V | 3.65 V |
| Ce at the end of stacking | 4.68 V | 3.47 V |
| T1, VD - VP at the end of stacking | 0.00 V | 0.26 V |
| D_S3, VS - VOUT at the end of stacking | 0.98 V | 0.91 V |
| VD of pump a less VD of pump b (average) | -0.38 V | -0.22 V |
| added voltage, 5 to 6 us | 3.11 V | 1.86 V |

Two things have changed since the bisection above. VP now gets back to Vref in the charging phase on the extraction too, so T2B's gate drive no longer costs anything, and a stronger T2B can gain nothing. The largest loss is still VD - Vref, 1.1 V, which is the Dickson chain above N3: every node from N3 to N6 swings about 0.25 V less than on the schematic (N3 from 4.54 to 7.62 V against 4.81 to 8.11 V), because of 60 to 90 fF of parasitic capacitance on each node, counting the couplings between the anti-phase node lines twice. The stacking stage cannot take that back. The one step that is lost on the extraction alone and belongs to the stage is T1's: T1A has only N6's low level as gate drive, 1.6 V below VD, and on the extraction it leaves VP 0.26 V short of VD at the end of the stacking phase.

### What-if runs

| run | edit of the extracted netlist | VD (b) | VOUT (a) | added | D_S2 drop | VD - VP, stacking |
|---|---|---|---|---|---|---|
| `ext` | none | 9.92 | 11.78 | 1.86 | 1.03 | 0.26 |
| `bootB_ds2` | T2B gated from a node coupled to N2 (13 x 13 um MIM, pd2nw clamp to Vref), D_S2 twice as wide | 9.81 | 11.55 | 1.74 | 0.99 | 0.33 |
| `ds23` | D_S2 and D_S3 twice as wide | 9.77 | 11.34 | 1.57 | 1.01 | 0.53 |
| `t1a2` | T1A twice as wide | 9.86 | 11.74 | 1.88 | 1.04 | 0.17 |
| `cts2` | an NMOS switch from VD to VS beside D_S2 (W = 20 um, gate on N6, body held at the lower terminal by two cross-gated NMOS) | 9.94 | 11.72 | 1.77 | 0.01 | 1.46 |
| `bt1d` | T1A gated from G1, coupled to N6 by a 15 x 15 um MIM and clamped to VD by a pd2nw diode | stopped, see below | | | | |

Wider diodes add their well and junction capacitance to VS and VD, and every change that lets more charge through the stage at 6 us leaves VP further below VD at the end of the stacking phase, because T1 has to carry that charge with its 1.6 V of drive. The NMOS switch is the clearest case. It takes VS to VD within 10 mV, so Ce holds 4.71 V against 3.65 V, but T1 then leaves VP 1.46 V short of VD and the output gains nothing. By hand, the switch would also put Ce near 5.6 V on the schematic at ss_cold open loop, above the MIM's 5.0 V, and N6's low level 5.6 V below VS in the stacking phase, so it would need Ce as a series pair and a second gate level. It was not drawn. A stronger T1A is therefore the change that the levels point to first. Doubling T1A gains only 0.015 V, because its gate capacitance loads N6 and VD falls by 0.06 V. A bootstrapped gate gives T1A more drive without loading N6 with a wider gate.

### The change

The drawn change puts T1A's gate on a node G1 of its own. CG1 (15 x 15 um, 0.46 pF at tt, bottom plate on G1) couples G1 to N6, and DG1 (pd2nw, anode G1, cathode VD) clamps G1's high level to VD. While N6 is high, in the charging phase, G1 sits at VD and T1A is off. In the stacking phase G1 falls with N6 by about 0.9 of N6's 3.1 V swing, to about VD - 2.8 V, against VD - 1.6 V on N6, so T1A's overdrive grows from about 0.5 V to about 1.7 V. CG1 holds only N6 - G1, about 1.3 V. T1A's gate sees at most 2.8 V against VS1 and VD. G1 follows N6 up and down, and the clamp passes only what G1 leaks.

In the layout CG1 and DG1 sit in the free space left of Ce and above T1A, and a met1 spine takes G1 from T1A's gate strap to the diode and to CG1's bottom plate. CG1's top plate reaches the N6 line on met4. G1 has a probe label like the other inner nets. The pump's outline is unchanged (561,130 um2), and the extraction gives G1 9.8 fF to VSS and 21 fF of plate edge to N6. DRC, LVS and extraction pass (`signoff run signoff/pump.toml --only drc,lvs,pex -j 2`, SIGNOFF PARTIAL with the three checks passed).

### Runs

The bench on the drawn change (`signoff sim signoff/pump.toml openloop --corner ss_cold -j 1 --out /work/runs/h_stack2/a2_ext`, extraction) had not finished after 84 minutes of CPU time, against 28.6 minutes for the same bench before the change, and it was stopped at the deadline without a figure. The 6 us copy of the same edit (`bt1d`) was stopped after 37 minutes, and a second copy with a PMOS clamp from G1 to VD gated from N5 in place of DG1 (`bt1n`, not drawn, since the stage has no N5 pin) reached only 1.36 us in 25 minutes and then stopped with "Timestep too small" at a phase net of pump a. The copy of the unchanged extraction took 8 minutes on the same loaded machine, so the bootstrapped gate slows every deck that holds it by at least four times, and `bt1n` by about twenty. The cause was not looked into.

The bench on the schematic (`signoff sim signoff/pump.toml openloop --corner ss_cold --schematic -j 1 --out /work/runs/h_stack2/a2_sch`) stopped at 54 ns under KLU with "Timestep too small" at the clamp diode DM2A of the Dickson midpoint M2 in slice 1 of pump a, which the change does not touch. A copy of that deck with `.option sparse` in place of KLU, run by hand in the sign-off's set-up (`/work/runs/h_stack2/a2_sch_sparse`), had not finished after 26 minutes and was stopped to free a core for `bt1n`.

So the attempt has no figure on the extraction or on the schematic. The drawing is not committed and the design is as it was. The patch of the schematic and the layout script is kept as `/work/runs/h_stack2/attempt3.patch`, and it passes DRC, LVS and extraction as it stands.
