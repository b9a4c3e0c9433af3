* drvreg loop stability, broken at the OTA output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/drvreg.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
* At the low supply the loop sits in dropout, so the reference is lowered there to keep it regulating.
vref vref 0 {min(1.2, (vdd - 0.25) / 2.6)}

* no load and full load, one regulator each
xnl vdd vss vref en vdrv_nl drvreg
xfl vdd vss vref en vdrv_fl drvreg
iload vdrv_fl vss 1m

* Break: the gate stopper is opened in .control, a large inductor closes the loop at DC and a
* large capacitor injects the test signal into the pass gate.
lnl xnl.og xnl.pg 1g
cnl xnl.pg inj 1
lfl xfl.og xfl.pg 1g
cfl xfl.pg inj 1
vinj inj 0 dc 0 ac 1

* The OTA side keeps its load: a copy of the pass device with its drain held at the output's DC.
xdnl vdrv_nl_dc xnl.og vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 mult=50
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xdfl vdrv_fl_dc xfl.og vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 mult=50
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
rlpnl vdrv_nl lpnl 1g
clpnl lpnl 0 1
enl vdrv_nl_dc 0 lpnl 0 1
rlpfl vdrv_fl lpfl 1g
clpfl lpfl 0 1
efl vdrv_fl_dc 0 lpfl 0 1

.control
set num_threads=1
save xnl.og xnl.pg xfl.og xfl.pg vdrv_nl vdrv_fl
alter @r.xnl.xrg.rbody[resistance] = 1e15
alter @r.xfl.xrg.rbody[resistance] = 1e15
ac dec 40 1k 10g

let lg_nl = -v(xnl.og) / v(xnl.pg)
let lg_fl = -v(xfl.og) / v(xfl.pg)
let mag_nl = abs(lg_nl)
let mag_fl = abs(lg_fl)
let ph_nl = 180 / pi * cph(lg_nl)
let ph_fl = 180 / pi * cph(lg_fl)
let fc_nl = -1
let fc_fl = -1
let phc_nl = -1000
let phc_fl = -1000
meas ac dc_gain_nl find mag_nl at=1k
meas ac dc_gain_fl find mag_fl at=1k
meas ac fc_nl when mag_nl = 1 fall=1
meas ac fc_fl when mag_fl = 1 fall=1
meas ac phc_nl find ph_nl when mag_nl = 1 fall=1
meas ac phc_fl find ph_fl when mag_fl = 1 fall=1

* a failed measure leaves the sentinel in place
if (fc_nl < 0) | (fc_fl < 0) | (phc_nl < -999) | (phc_fl < -999)
  echo "error: no gain crossover found"
  quit 1
end
let pm_nl = 180 + phc_nl
let pm_fl = 180 + phc_fl
let phase_margin_deg = min(pm_nl, pm_fl)
let gain_crossover_hz = max(fc_nl, fc_fl)
echo "phase_margin_no_load_deg = $&pm_nl"
echo "phase_margin_full_load_deg = $&pm_fl"
echo "gain_crossover_no_load_hz = $&fc_nl"
echo "gain_crossover_full_load_hz = $&fc_fl"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_crossover_hz = $&gain_crossover_hz"
quit 0
.endc
.end
