Whole modulator, -3 dBFS coherent sine over 512 clocks, wide mode
.include benches/sdm_fixture.spice
.include spice/int2.spice
.include spice/flash.spice
.include spice/sdm.spice

* Against reltol 1e-4 runs over the first 16 clocks, trapezoidal steps at
* reltol 3e-3 kept x1 within 0.3 mV and x2 within 1.6 to 4.0 mV, with at most
* one decision apart.
.option bypass=1 method=trap reltol=3e-3

* 544 clocks at 64 MHz, tone in bin 5 of the last 512
.param narrow=0 fclk=64e6 tramp=100n
.param fin={5*fclk/512} amp={0.5*10**(-3/20)}

* input, 100 ohm each side
vincm incm 0 pwl(0 0 {tramp} 0.6)
vsinp srcp incm sin(0 {amp} {fin} {tramp})
vsinn srcn incm sin(0 {-amp} {fin} {tramp})
rinp srcp inp 100
rinn srcn inn 100

.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmo)

.control
tran 0.5n 8.6u
linearize v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.vcmo
set wr_singlescale
set wr_vecnames
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let vcmo = v(xdut.vcmo)
wrdata codes.txt t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 x1p x1n x2p x2n vcmo
.endc
.end
