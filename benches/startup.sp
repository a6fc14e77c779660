startup: AVDD ramp from 0 V, then power-down released
* ------------------------------------------------------------------
* startup.sp  settling of reservoirs, bootstrap capacitors and phases
* ------------------------------------------------------------------
* No operating point: every node starts at 0 V (uic). AVDD and the
* references ramp up in 2 us, the clock runs from the start, and pd follows
* AVDD until it is released at 4 us. Times count from the start of the ramp:
* the first complete period (phase 2 ends) and the first recharge of each
* reservoir to within 10 mV of AVDD. Both bootstrap capacitors must be within
* 10 mV of AVDD when that first period ends; if not, 30 us is reported.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include analog/wt_modulator.spice

* ---------------------------------------------------------------- supplies and references
vavdd avdd  0 pwl(0 0 2u {vdd})
vrefp refp  0 pwl(0 0 2u {vrefp})
vrefn refn  0 pwl(0 0 2u {vrefn})
vvcm  vcm   0 pwl(0 0 2u {vcm})

* ---------------------------------------------------------------- clock, power-down, input at zero
vclk  clkx  0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk  clkx  clk  50
cpin  clk   0    0.5p   $ the clock pin's pad and trace
vpd   pdx   0 pwl(0 0 2u {vdd} 4u {vdd} 4.001u 0)
rpd   pdx   pd   1k
rinp  vcm   vinp 1k
rinn  vcm   vinn 1k

xmod  vinp vinn clk pd refp refn vcm d db avdd 0 wt_modulator
xld   d    0 cparasitic c=20f
xldb  db   0 cparasitic c=20f

.save v(avdd) v(xmod.xfe.p2) v(xmod.xfe.xint1.rt) v(xmod.xfe.xint1.rb) v(xmod.xfe.xint2.rt) v(xmod.xfe.xint2.rb)
+ v(xmod.xfe.xbsp.boot_top) v(xmod.xfe.xbsp.boot_bottom) v(xmod.xfe.xbsn.boot_top) v(xmod.xfe.xbsn.boot_bottom)
.tran 100n 30u uic

.control
run
let half = v(avdd)/2
let res1 = v(xmod.xfe.xint1.rt) - v(xmod.xfe.xint1.rb) - v(avdd) + 0.01
let res2 = v(xmod.xfe.xint2.rt) - v(xmod.xfe.xint2.rb) - v(avdd) + 0.01
let bootp = v(xmod.xfe.xbsp.boot_top) - v(xmod.xfe.xbsp.boot_bottom) - v(avdd) + 0.01
let bootn = v(xmod.xfe.xbsn.boot_top) - v(xmod.xfe.xbsn.boot_bottom) - v(avdd) + 0.01
let phase = v(xmod.xfe.p2) - half
meas tran t_phase when phase=0 fall=1 from=4u
meas tran t_res1 when res1=0 rise=1 from=4u
meas tran t_res2 when res2=0 rise=1 from=4u
meas tran boot_p find bootp at=$&t_phase
meas tran boot_n find bootn at=$&t_phase
let settle = max(t_phase, max(t_res1, t_res2))
if min(boot_p, boot_n) < 0
  let settle = 30e-6
end
let settle_us = 1e6*settle
print settle_us
.endc
.end
