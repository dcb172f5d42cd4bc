Transmission-gate on resistance over the rail
.include spice/dac.spice
.include spice/int1_network.spice
.include spice/int2_network.spice

* input path of the first integrator: the fourteen unit switches in parallel
xin0 a b vdd 0 vdd 0 dac_input_switch
xin1 a b vdd 0 vdd 0 dac_input_switch
xin2 a b vdd 0 vdd 0 dac_input_switch
xin3 a b vdd 0 vdd 0 dac_input_switch
xin4 a b vdd 0 vdd 0 dac_input_switch
xin5 a b vdd 0 vdd 0 dac_input_switch
xin6 a b vdd 0 vdd 0 dac_input_switch
xin7 a b vdd 0 vdd 0 dac_input_switch
xin8 a b vdd 0 vdd 0 dac_input_switch
xin9 a b vdd 0 vdd 0 dac_input_switch
xin10 a b vdd 0 vdd 0 dac_input_switch
xin11 a b vdd 0 vdd 0 dac_input_switch
xin12 a b vdd 0 vdd 0 dac_input_switch
xin13 a b vdd 0 vdd 0 dac_input_switch
vdd vdd 0 {vdd}
va a 0 0
vb b a 0.01

* second integrator's sampling switch
xi2 c d vdd 0 vdd 0 int2_switch
vc c 0 0
vd d c 0.01

* DAC unit 14 short
xda e f vdd 0 vdd 0 dac_short_switch
ve e 0 0
vf f e 0.01

* first integrator reset, output short
xrs g h vdd 0 vdd 0 int1_output_short
vg g 0 0
vh h g 0.01

* Against reltol 1e-4 every printed figure is the same to five digits at
* tt and ss_cold.
.option reltol=1e-3

.control
op
let top = v(vdd)
set top = $&top
dc va 0 $top 0.01
let r = 0.01/abs(i(vb))
meas dc ron_max_ohm max r
dc vc 0 $top 0.01
let r = 0.01/abs(i(vd))
meas dc ron_int2_ohm max r
dc ve 0 $top 0.01
let r = 0.01/abs(i(vf))
meas dc ron_dac_short_ohm max r
dc vg 0 $top 0.01
let r = 0.01/abs(i(vh))
meas dc ron_reset_ohm max r
.endc
.end
