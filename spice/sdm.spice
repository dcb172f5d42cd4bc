* Second-order delta-sigma modulator, 4-bit flash, DWA-driven DAC
.subckt sdm vdd vss vref ibias clk mode rst_n inp inn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14

* bias and clocks
xbias vdd vss ibias mode vbp vbpc vbnc vbn vcmi1 vcmi2 vcmo bias
xclk vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb p1r p1rb clkq clkd clkgen

* loop filter
xint1 vdd vss vref inp inn x1p x1n sum1p sum1n top1p top1n cmfb1 vcmi1 vcmi2 vcmo rst rstb sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e int1
xint2 vdd vss x1p x1n x2p x2n vcmi2 vcmo rst rstb vbp vbpc vbnc vbn p1 p1b p1e p1eb p2 p2b p2e p2eb int2

* feed-forward adder and flash
xadd vdd vss inp inn x1p x1n x2p x2n sump sumn mid vcmo p2 p2b p1r p1rb adder
xflash vdd vss vref sump sumn clkq mid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 flash

* pointer logic
* The bridges and the d_cosim instance are the one digital boundary of the modulator.
.model dwa_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model dwa_out dac_bridge out_low=0 out_high={vdd} out_undef=0.6 t_rise=100p t_fall=100p
.model dwa_logic d_cosim simulation="$ROOT/build/dwa_cosim.so" delay=100p
abin [rst_n clkd d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [drst dclk dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] dwa_in
adwa [drst dclk dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [drsti dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] dwa_logic
about [drsti dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] [rst_int t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] dwa_out
xdrv vdd vss s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 rst_int sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 rst rstb dacdrv

* reference decoupling, 20 pF
xdec0 vref vss cap_cmim w=58u l=58u
xdec1 vref vss cap_cmim w=58u l=58u
xdec2 vref vss cap_cmim w=58u l=58u
xdec3 vref vss cap_cmim w=58u l=58u

* wire loads
xwsd0 sd0 vss cparasitic c=20f
xwsd1 sd1 vss cparasitic c=20f
xwsd2 sd2 vss cparasitic c=20f
xwsd3 sd3 vss cparasitic c=20f
xwsd4 sd4 vss cparasitic c=20f
xwsd5 sd5 vss cparasitic c=20f
xwsd6 sd6 vss cparasitic c=20f
xwsd7 sd7 vss cparasitic c=20f
xwsd8 sd8 vss cparasitic c=20f
xwsd9 sd9 vss cparasitic c=20f
xwsd10 sd10 vss cparasitic c=20f
xwsd11 sd11 vss cparasitic c=20f
xwsd12 sd12 vss cparasitic c=20f
xwsd13 sd13 vss cparasitic c=20f
xwsd14 sd14 vss cparasitic c=20f
xwx1p x1p vss cparasitic c=40f
xwx1n x1n vss cparasitic c=40f
xwx2p x2p vss cparasitic c=30f
xwx2n x2n vss cparasitic c=30f
xwsump sump vss cparasitic c=30f
xwsumn sumn vss cparasitic c=30f
.ends sdm
