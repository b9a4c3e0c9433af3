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
