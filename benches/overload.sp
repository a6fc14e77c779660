overload: whole modulator recovering from a 1.3x full-scale burst
* ------------------------------------------------------------------
* overload.sp  recovery after a 1.3x full-scale input burst
* ------------------------------------------------------------------
* The input sits at +1.3 FS (0.78 V differential) from the supply ramp
* through the first 16 periods and steps to 0 FS with 1 ns edges 2.5 us into
* period 15, after its last sample. 40 periods at 0 FS follow. meas/overload.py
* reads each integrator's state and common mode from waves.txt at the end of
* the phase in which it amplifies.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include analog/wt_modulator.spice

.param vburst = '0.6*1.3'
.param vafter = '0.6*0'
.param tstep  = '7u + 15*4u + 2.5u'

* ---------------------------------------------------------------- supplies and references
vavdd avdd  0 pwl(0 0 2u {vdd})
vrefp refp  0 pwl(0 0 2u {vrefp})
vrefn refn  0 pwl(0 0 2u {vrefn})
vvcm  vcm   0 pwl(0 0 2u {vcm})

* ---------------------------------------------------------------- clock, power-down, input
vclk  clkx  0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk  clkx  clk  50
cpin  clk   0    0.5p   $ the clock pin's pad and trace
vpd   pdx   0 pwl(0 0 2u {vdd} 6u {vdd} 6.001u 0)
rpd   pdx   pd   1k
vinp  inpx  0 pwl(0 0 2u {vcm + vburst/2} {tstep} {vcm + vburst/2} {tstep + 1e-9} {vcm + vafter/2})
vinn  innx  0 pwl(0 0 2u {vcm - vburst/2} {tstep} {vcm - vburst/2} {tstep + 1e-9} {vcm - vafter/2})
rinp  inpx  vinp 1k
rinn  innx  vinn 1k

* ---------------------------------------------------------------- modulator and bitstream load
xmod  vinp vinn clk pd refp refn vcm d db avdd 0 wt_modulator
xld   d    0 cparasitic c=20f
xldb  db   0 cparasitic c=20f

.save v(xmod.xfe.p1) v(xmod.xfe.p2) v(vcm)
+     v(xmod.xfe.v1p) v(xmod.xfe.v1n) v(xmod.xfe.v2p) v(xmod.xfe.v2n)
.tran 100n 231.5u uic

.control
run
let phase1 = v(xmod.xfe.p1)
let phase2 = v(xmod.xfe.p2)
let v1 = v(xmod.xfe.v1p) - v(xmod.xfe.v1n)
let v2 = v(xmod.xfe.v2p) - v(xmod.xfe.v2n)
let cm1 = (v(xmod.xfe.v1p) + v(xmod.xfe.v1n))/2 - v(vcm)
let cm2 = (v(xmod.xfe.v2p) + v(xmod.xfe.v2n))/2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata waves.txt phase1 phase2 v1 v2 cm1 cm2
.endc
.end
