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

The figures above come from hand runs of the seven slices alone on the schematic, with ideal 20 MHz phase sources behind 100 Ohm and VDRV from 3.0 V behind 20 Ohm (scratch decks, not kept). V_D comes out above the estimate, but VOUT falls short of the 12.5 V target by about 0.25 V because the stacking stage adds less than 1 V at this load. The weight-4 open-loop bench at ss_cold gives a stacking gain of only 0.77 V (VOUT 12.08 V with 5 uA on VOUT, V_D 11.31 V with 5 uA on VD), so the stacking stage, not the stage count, is the part to improve.
