Transmission-gate on resistance over the rail
* input sampling switch of the first integrator
xin a b vdd 0 vdd 0 tgate wn=20u wp=40u l=0.3u ngn=4 ngp=8
vdd vdd 0 {vdd}
va a 0 0
vb b a 0.01

* second integrator's sampling switch
xi2 c d vdd 0 vdd 0 tgate wn=5u wp=10u l=0.3u
vc c 0 0
vd d c 0.01

* DAC short
xda e f vdd 0 vdd 0 tgate wn=1u wp=2u l=0.3u
ve e 0 0
vf f e 0.01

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
.endc
.end
