* Second-order delta-sigma modulator, 4-bit flash, DWA-driven DAC
.subckt sdm vdd vss vref ibias clk mode rst_n inp inn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14

* bias and clocks
xbias vdd vss ibias mode vbp vbpc vbnc vbn vcmi vcmo bias
xclk vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb p1r p1rb clkq clkd clkgen

* loop filter
xint1 vdd vss vref inp inn x1p x1n sum1p sum1n cmfb1 vcmi vcmo s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vbp vbpc vbnc vbn p1 p1b p1e p1eb p2 p2b p2e p2eb int1
xint2 vdd vss x1p x1n x2p x2n vcmi vcmo vbp vbpc vbnc vbn p1 p1b p1e p1eb p2 p2b p2e p2eb int2

* feed-forward adder and flash
xadd vdd vss inp inn x1p x1n x2p x2n sump sumn mid vcmo p2 p2b p1r p1rb adder
xflash vdd vss vref sump sumn clkq mid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 flash

* pointer logic
* The bridges and the d_cosim instance are the one digital boundary of the modulator.
.model dwa_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model dwa_out dac_bridge out_low=0 out_high={vdd} out_undef=0.6 t_rise=100p t_fall=100p
.model dwa_logic d_cosim simulation="$ROOT/build/dwa_cosim.so" delay=100p
abin [rst_n clkd d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [drst dclk dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] dwa_in
adwa [drst dclk dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] dwa_logic
about [dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] [ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0 sa14 sa13 sa12 sa11 sa10 sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0] dwa_out
xsdrv vdd vss sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 dacdrv
xtdrv vdd vss ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 dacdrv

* reference decoupling, 20 pF
xdec0 vref vss cap_cmim w=58u l=58u
xdec1 vref vss cap_cmim w=58u l=58u
xdec2 vref vss cap_cmim w=58u l=58u
xdec3 vref vss cap_cmim w=58u l=58u

* wire loads
xwx1p x1p vss cparasitic c=40f
xwx1n x1n vss cparasitic c=40f
xwx2p x2p vss cparasitic c=30f
xwx2n x2n vss cparasitic c=30f
xwsump sump vss cparasitic c=30f
xwsumn sumn vss cparasitic c=30f
.ends sdm
