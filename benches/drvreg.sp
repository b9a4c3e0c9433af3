* drvreg loop gain at the error amplifier's input, by voltage and current injection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/drvreg.spice
.include ../spice/wireload.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
* At the low supply the loop sits in dropout, so the reference is lowered there to keep it regulating.
vref vref 0 {min(1.2, (vdd - 0.25) / 2.6)}

xdut vdd vss vref en vdrv drvreg
xwire vdrv vss wire_supply
iload vdrv vss 0

* Injection at FB, between the divider leg RF15 and the error amplifier's input gate. RF15 is
* opened below and a copy of it runs from RF15 to Y, VZ from Y to FB, and IZ feeds FB, so both
* sides keep their real impedances and no high-impedance point is needed.
xrcopy y xdut.rf15 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1
vz xdut.fb y dc 0 ac 1
iz 0 xdut.fb dc 0 ac 0

.control
set num_threads=1
save y xdut.fb vz#branch vdrv

* VDRV with the copy open, then with the original open, to check the swap
let head = @r.xdut.xrf15.rhead[resistance]
let body = @r.xdut.xrf15.rbody[resistance]
set head = "$&head"
set body = "$&body"
alter @r.xrcopy.rhead[resistance] = 1e15
alter @r.xrcopy.rbody[resistance] = 1e15
op
let vdrv_closed = v(vdrv)
set vdrv_closed = "$&vdrv_closed"
alter @r.xrcopy.rhead[resistance] = $head
alter @r.xrcopy.rbody[resistance] = $body
alter @r.xdut.xrf15.rhead[resistance] = 1e15
alter @r.xdut.xrf15.rbody[resistance] = 1e15
alter @c.xrcopy.xc0.c0[capacitance] = 0
alter @c.xrcopy.xc1.c0[capacitance] = 0
op
let vdrv_broken = v(vdrv)
if abs(vdrv_broken - $vdrv_closed) > 1e-5
  echo "error: the injection point moves VDRV by more than 10 uV"
  quit 1
end

* From no load to the drivers' full draw at gear 7. Figures are kept in variables, because every
* analysis opens a new plot.
set worst = 1000
set worst_crossing = 0
foreach load 0 50u 100u 200u 500u 1m 1.7m
  alter iload dc = $load

  * voltage injection: Tv = -v(Y)/v(FB)
  alter vz acmag = 1
  alter iz acmag = 0
  ac dec 40 1k 1g
  let tv = -v(y) / v(xdut.fb)
  set voltage_plot = $curplot

  * current injection: Ti = current into the RF15 side over current into the FB side
  alter vz acmag = 0
  alter iz acmag = 1
  ac dec 40 1k 1g
  let ti = i(vz) / (1 - i(vz))
  let tv = {$voltage_plot}.tv

  * the two ratios combine into the loop gain as in Middlebrook's double injection
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let magnitude = abs(loop_gain)
  let phase = 180 / pi * cph(loop_gain)

  * a failed measure leaves the sentinel in place
  let crossing = -1
  let phase_at_crossing = -1000
  meas ac crossing when magnitude = 1 fall = last
  meas ac phase_at_crossing find phase when magnitude = 1 fall = last
  if (crossing < 0) | (phase_at_crossing < -999)
    echo "error: no gain crossover at $load A"
    quit 1
  end
  let margin = 180 + phase_at_crossing
  let microamps = floor($load * 1e6 + 0.5)
  echo "phase_margin_{$&microamps}ua_deg = $&margin"
  echo "gain_crossover_{$&microamps}ua_hz = $&crossing"
  if margin < $worst
    set worst = "$&margin"
    set worst_crossing = "$&crossing"
  end
end

echo "vdrv_v = $vdrv_closed"
echo "phase_margin_deg = $worst"
echo "gain_crossover_hz = $worst_crossing"
quit 0
.endc
.end
