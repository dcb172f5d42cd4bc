Transmission-gate on resistance over the rail
* input path of the first integrator: the fourteen unit switches in parallel
xin0 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin1 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin2 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin3 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin4 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin5 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin6 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin7 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin8 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin9 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin10 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin11 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin12 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
xin13 a b vdd 0 vdd 0 tgate wn=2u wp=4u l=0.3u
vdd vdd 0 {vdd}
va a 0 0
vb b a 0.01

* second integrator's sampling switch
xi2 c d vdd 0 vdd 0 tgate wn=5u wp=10u l=0.3u ngp=2
vc c 0 0
vd d c 0.01

* DAC unit 14 short
xda e f vdd 0 vdd 0 tgate wn=1u wp=2u l=0.3u
ve e 0 0
vf f e 0.01

* first integrator reset, output short
xrs g h vdd 0 vdd 0 tgate wn=4u wp=8u l=0.3u ngp=2
vg g 0 0
vh h g 0.01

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
