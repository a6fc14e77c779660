dc: whole modulator on transistors, sinc2 DC code over 128 periods
* ------------------------------------------------------------------
* dc.sp  DC code at -0.5, 0 and +0.5 of full scale
* ------------------------------------------------------------------
* Supplies, references and inputs ramp from 0 V in 2 us with power-down
* held, so no operating point is needed. Power-down is released at 6 us and
* phase 1 starts on the first clock rising edge after it (7 us). 136
* periods follow; meas/dc_code.py takes the bit of each period from
* bits.txt and filters the last 128.
* AVDD, the references and vcm come straight from their sources: with 2 ohm
* on AVDD and 20 ohm on the references and vcm, the +0.5 FS run stopped in
* the supply ramp (design notes 3.2). The clock comes through 50 ohm onto a
* 0.5 pF pin and the inputs through 1 kohm.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include analog/wt_modulator.spice

.param vdiff = '0.6*vin_fs'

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
vinp  inpx  0 pwl(0 0 2u {vcm + vdiff/2})
vinn  innx  0 pwl(0 0 2u {vcm - vdiff/2})
rinp  inpx  vinp 1k
rinn  innx  vinn 1k

* ---------------------------------------------------------------- modulator and bitstream load
xmod  vinp vinn clk pd refp refn vcm d db avdd 0 wt_modulator
xld   d    0 cparasitic c=20f
xldb  db   0 cparasitic c=20f

.save v(d) v(xmod.xfe.p2)
.tran 100n 555u uic

.control
run
let dbit = v(d)
let phase2 = v(xmod.xfe.p2)
set wr_singlescale
set wr_vecnames
wrdata bits.txt dbit phase2
rusage totcputime
.endc
.end
