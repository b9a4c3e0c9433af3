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
