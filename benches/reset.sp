Whole modulator, reset released late in p1 and in the middle of p2
.include benches/sdm_fixture.spice
.include spice/int2.spice
.include spice/flash.spice
.include spice/sdm.spice

* Against reltol 1e-4 runs over the first 16 clocks, trapezoidal steps at
* reltol 3e-3 kept x1 within 0.3 mV and x2 within 1.6 to 4.0 mV, with at most
* one decision apart.
.option bypass=1 method=trap reltol=3e-3

* Half-scale DC, so the DAC's -1 while the logic is in reset would step x1 by
* about 1.5 V if the integrators were let go before the first code.
.param narrow=0 fclk=64e6 tramp=100n
.param u=0.5

* rst_n is held for the 12 clocks of start-up after the supply ramp. The bias
* lines settle about 6 clocks after the ramp, and the integrators' outputs leave
* the rail with them. vcmo and the output common modes are still 19 to 72 mV
* high at the release and settle with the slowest pole of the bias divider
* (about 100 ns), within 10 mV 18 (tt) to 24 (ss_hot) clocks after the ramp.
.param trst=293.75n

vsrcp srcp 0 pwl(0 0 {tramp} {0.6+u/2})
vsrcn srcn 0 pwl(0 0 {tramp} {0.6-u/2})
rinp srcp inp 100
rinn srcn inn 100

* settled vcmo
* A second bias cell on a DC supply gives the divider's DC level, which is
* scaled to the supply at the release. The loop's own vcmo settles 1 mV (tt) to
* 10 mV (ss_hot) above that level.
vsupdc vsupdc 0 {vdd}
rsupdc vsupdc vdddc 0.5
irefdc vdddc ibiasdc 20u
rbiasdc vdddc ibiasdc 10meg
xbiasdc vdddc 0 ibiasdc 0 vbpdc vbpcdc vbncdc vbndc vcmi1dc vcmi2dc vcmodc bias

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(rst_n) v(vdd) v(xdut.vcmo) v(vdddc) v(vcmodc)

.control

* releases late in p1 and in the middle of p2, 0.4 and 0.75 of a period after
* the rising edge at 287.5 ns
* Each case runs in a plot of its own, so a measure that fails leaves its
* name undefined and the print after it fails too.
foreach release 293.75n 299.22n
  alterparam trst=$release
  reset
  tran 0.5n 430n
  let x1 = abs(v(xdut.x1p) - v(xdut.x1n))
  let x2 = abs(v(xdut.x2p) - v(xdut.x2n))
  meas tran x1_max max x1 from=$release to=430n
  meas tran x2_max max x2 from=$release to=430n
  let vcmo_error = abs(v(xdut.vcmo) - v(vcmodc)*v(vdd)/v(vdddc))
  meas tran vcmo_release find vcmo_error at=$release
  let vcmo_error_mv = vcmo_release*1e3
  print vcmo_error_mv
  let swing_v = x1_max
  if x2_max > swing_v
    let swing_v = x2_max
  end
  print swing_v

  * settled states at the rising clock edges, where each p2 has settled
  let x1_settled = 0
  let x2_settled = 0
  let edge = 287.5n
  while edge < 430n
    meas tran x1_edge find x1 at=$&edge
    meas tran x2_edge find x2 at=$&edge
    if x1_edge > x1_settled
      let x1_settled = x1_edge
    end
    if x2_edge > x2_settled
      let x2_settled = x2_edge
    end
    let edge = edge + 15.625n
  end
  let settled_v = x1_settled
  if x2_settled > settled_v
    let settled_v = x2_settled
  end
  print x1_settled x2_settled settled_v
end
.endc
.end
