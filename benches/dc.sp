dc: whole modulator on transistors, sinc2 DC code over 128 periods
* ------------------------------------------------------------------
* dc.sp  DC code at -0.5, 0 and +0.5 of full scale
* ------------------------------------------------------------------
* Supplies, references and inputs ramp from 0 V in 2 us with power-down
* held, so no operating point is needed. Power-down is released at 6 us and
* phase 1 starts on the first clock rising edge after it (7 us). 136
* periods follow; meas/dc_code.py takes the bit of each period from
* bits.txt and filters the last 128.
* AVDD comes through 2 ohm and the references and vcm through 20 ohm, as
* from a board. The clock comes through 50 ohm onto a 0.5 pF pin and the
* inputs through 1 kohm.
* The time step is held to 20 ns, because longer steps let latches flip
* between time points and ngspice then fails Newton (design notes 3.2).
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include analog/wt_modulator.spice

.param vdiff = '0.6*vin_fs'

* ---------------------------------------------------------------- supplies and references
vavdd avddx 0 pwl(0 0 2u {vdd})
ravdd avddx avdd 2    $ board supply and bond wire
vrefp refpx 0 pwl(0 0 2u {vrefp})
rrefp refpx refp 20   $ reference buffer output and trace
vrefn refnx 0 pwl(0 0 2u {vrefn})
rrefn refnx refn 20   $ same
vvcm  vcmx  0 pwl(0 0 2u {vcm})
rvcm  vcmx  vcm  20   $ same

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
.tran 100n 555u 0 20n uic

.control
run
let dbit = v(d)
let phase2 = v(xmod.xfe.p2)
set wr_singlescale
set wr_vecnames
wrdata bits.txt dbit phase2
.endc
.end
