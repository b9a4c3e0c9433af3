* cicada-lift output noise estimate: divider and comparator preamplifier by .noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/comparator.spice
.include ../build/xschem/divider.spice
.include ../spice/wireload.spice
.include ../spice/trim_code.spice

* The loop holds VOUT where VFB crosses VREF, so the output noise is the noise at the
* comparator's decision referred back through the divider. The preamplifier is linear while
* CMPCLK is low, which is when the input is sampled; the latch's own noise is not included.
.param vdd = 3.3
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk cmpclk 0 0
vref vref 0 1.2
vout vout 0 dc 10 ac 1
vtrim0 trim0 0 {vdd * (trim_code % 2)}
vtrim1 trim1 0 {vdd * floor(trim_code / 2) % 2}
vtrim2 trim2 0 {vdd * floor(trim_code / 4)}

xdivider vdd 0 vout trim0 trim1 trim2 vfb divider
xwire vfb 0 wire_sense
xcomparator vdd 0 cmpclk en vref vfb low comparator

.control
set num_threads=1
op
print v(vfb) v(xcomparator.xp) v(xcomparator.xn)

* gain from VOUT to the preamplifier's differential output
ac dec 20 100 10g
let gain = abs(v(xcomparator.xp) - v(xcomparator.xn))
meas ac gain_dc find gain at=1e3
let corner_gain = gain_dc * 0.7071
meas ac bandwidth when gain=corner_gain fall=1
let bandwidth_mhz = bandwidth / 1e6
set gain_dc = $&gain_dc
set bandwidth_mhz = $&bandwidth_mhz

* output noise of the preamplifier over its whole band, referred to VOUT at the low-frequency gain
noise v(xcomparator.xp, xcomparator.xn) vout dec 20 100 10g
setplot noise2
let vout_noise_uv_rms = 1e6 * onoise_total / $gain_dc
let preamp_noise_uv_rms = 1e6 * onoise_total
echo "divider_preamp_gain = $gain_dc"
echo "preamp_bandwidth_mhz = $bandwidth_mhz"
echo "preamp_output_noise_uv_rms = $&preamp_noise_uv_rms"
echo "vout_noise_uv_rms = $&vout_noise_uv_rms"
quit 0
.endc
.end
