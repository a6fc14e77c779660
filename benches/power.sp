power: average analog power of the whole modulator
* ------------------------------------------------------------------
* power.sp  AVDD, VREFP, VREFN and VCM power over 16 periods
* ------------------------------------------------------------------
* Supplies ramp from 0 V in 2 us, power-down is released at 6 us and
* phase 1 starts at 7 us. After the first periods settle, power is averaged
* over 16 whole periods (41 us to 105 us).
* AVDD comes through 2 ohm and the references and vcm through 20 ohm, as
* from a board, so the ripple of the DAC and the reservoir recharge reaches
* the pins. The clock comes through 50 ohm onto a 0.5 pF pin and the inputs
* through 1 kohm.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include analog/wt_modulator.spice

* ---------------------------------------------------------------- supplies and references
vavdd avddx 0 pwl(0 0 2u {vdd})
ravdd avddx avdd 2    $ board supply and bond wire
vrefp refpx 0 pwl(0 0 2u {vrefp})
rrefp refpx refp 20   $ reference buffer output and trace
vrefn refnx 0 pwl(0 0 2u {vrefn})
rrefn refnx refn 20   $ same
vvcm  vcmx  0 pwl(0 0 2u {vcm})
rvcm  vcmx  vcm  20   $ same

* ---------------------------------------------------------------- clock, power-down, input at 0.25 of full scale
vclk  clkx  0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk  clkx  clk  50
cpin  clk   0    0.5p   $ the clock pin's pad and trace
vpd   pdx   0 pwl(0 0 2u {vdd} 6u {vdd} 6.001u 0)
rpd   pdx   pd   1k
vinp  inpx  0 pwl(0 0 2u {vcm + 0.075})
vinn  innx  0 pwl(0 0 2u {vcm - 0.075})
rinp  inpx  vinp 1k
rinn  innx  vinn 1k

xmod  vinp vinn clk pd refp refn vcm d db avdd 0 wt_modulator
xld   d    0 cparasitic c=20f
xldb  db   0 cparasitic c=20f

.save i(vavdd) i(vrefp) i(vrefn) i(vvcm) v(avdd) v(refp) v(refn) v(vcm)
.tran 100n 105u uic

.control
run
let pavdd = -v(avdd)*i(vavdd)
let prefp = -v(refp)*i(vrefp)
let prefn = -v(refn)*i(vrefn)
let pvcm  = -v(vcm)*i(vvcm)
meas tran avdd_w avg pavdd from=41u to=105u
meas tran refp_w avg prefp from=41u to=105u
meas tran refn_w avg prefn from=41u to=105u
meas tran vcm_w  avg pvcm  from=41u to=105u
let power_uw = 1e6*(avdd_w + refp_w + refn_w + vcm_w)
let avdd_uw = 1e6*avdd_w
print power_uw avdd_uw
.endc
.end
