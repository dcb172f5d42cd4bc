Whole-modulator supply power in both modes, idle input
.include benches/sdm_fixture.spice
.include spice/int2.spice
.include spice/flash.spice
.include spice/sdm.spice

* Trapezoidal steps and reltol 3e-3 kept the codes and x1 within 0.2 mV and
* x2 within 1.6 mV of a reltol 1e-4 run over the first 15 clocks at tt.
.option bypass=1 method=trap reltol=3e-3

.param narrow=0 fclk=64e6 tramp=100n

* idle input at the common mode, 100 ohm each side
* The input stands at 0.6 V from t = 0. Ramped with the supply, it stopped the
* wide run with 'timestep too small' in the clock generator's delay chain at
* 149.9 ns at tt, and the operating point converges without it at tt.
vsrcp srcp 0 0.6
vsrcn srcn 0 0.6
rinp srcp inp 100
rinn srcn inn 100

.save i(vsup) i(vrefsrc) v(vsup) v(vrefsrc)

.control
* wide mode, 40 clocks, average over the last 16
tran 0.2n 0.725u
let p = -v(vsup)*i(vsup) - v(vrefsrc)*i(vrefsrc)
meas tran pwide avg p from=0.475u to=0.725u
let wide_mw = pwide*1e3
print wide_mw

* narrow mode, 28 clocks at 25.6 MHz, average over the last 14
alterparam narrow=1
alterparam fclk=25.6e6
reset
tran 0.5n 1.2u
let p = -v(vsup)*i(vsup) - v(vrefsrc)*i(vrefsrc)
meas tran pnarrow avg p from=0.646875u to=1.19375u
let narrow_mw = pnarrow*1e3
print narrow_mw
.endc
.end
