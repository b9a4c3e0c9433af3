* cicada-lift comparator: decisions and decision time at 2 mV overdrive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/inv.spice
.include ../build/xschem/nand2.spice
.include ../build/xschem/nor2.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/comparator.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpump pump 0 {vdd}
vgear gear0 0 {vdd}
vref inp 0 1.2

* The clock generator makes CMPCLK as in the circuit. It comes from gates, so ngspice puts no
* breakpoint on its edge, which is what once let a 2 ns step flip the latch.
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clk 200
xclock vdd 0 clk pump gear0 0 0 p1_1 p2_1 p1_2 p2_2 p1_4 p2_4 cmpclk clkgen

* VFB alternates 2 mV below and above the reference, so the latch must flip on every decision
.param overdrive = 2m
vfb inn 0 pulse({1.2 - overdrive} {1.2 + overdrive} 25n 0.1n 0.1n 49.9n 100n)

xdut vdd 0 cmpclk en inp inn low comparator
cload low 0 20f

* same step control as the closed-loop benches
.tran 0.2n 1.25u 0 2n

.control
set num_threads=1
save vdd clk cmpclk inn low
run

* Eight decisions after the bias has settled. A decision is right when LOW is high 20 ns after
* the edge exactly when VFB was below the reference at the edge.
let half = v(vdd)[0] / 2
let wrong = 0
let slowest = 0
let edge = 16
while edge < 24
  let edge_time = -1
  meas tran edge_time when v(cmpclk)=$&half rise=$&edge
  if edge_time < 0
    echo "error: no comparator clock edge $&edge"
    quit 1
  end
  let sample_time = edge_time + 20n
  meas tran feedback find v(inn) at=$&edge_time
  meas tran output find v(low) at=$&sample_time
  let agreement = (1.2 - feedback) * (output - half)
  if agreement < 0
    let wrong = wrong + 1
  else
    let decision = -1
    meas tran decision trig v(cmpclk) val=$&half rise=$&edge targ v(low) val=$&half cross=1 td=$&edge_time
    if decision < 0
      echo "error: no decision time at edge $&edge"
      quit 1
    end
    if decision > slowest
      let slowest = decision
    end
  end
  let edge = edge + 1
end
let decision_ns = 1e9 * slowest
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_ns"
quit 0
.endc
.end
