step2: second integrator, 100 mV AVDD step during amplification
* ------------------------------------------------------------------
* step2.sp  int2 output change for a 1 ns AVDD step
* ------------------------------------------------------------------
* Same method as step1 with int2 held at +0.15 V (gen/step2.inc). int2
* amplifies in phase 1, so the step falls 0.5 us or 1.5 us into phase 1 of
* period 8, and the output is compared 50 ns before phase 1 of periods 8 and 9
* ends. The supply starts at min(vdd, 1.16)
* for a rising step and at max(vdd, 1.24) for a falling one, so both levels
* stay within 1.14 to 1.26 V.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include analog/wt_frontend.spice
.include benches/gen/step2.inc

.param vstart = '(avdd_edge > 0) ? min(vdd, 1.16) : max(vdd, 1.24)'
.param vjump = '0.1*avdd_edge'

* ---------------------------------------------------------------- stepped supply
vavdd avddx 0 pwl(0 0 2u {vstart})
vstep avdd  avddx pulse(0 0 1 1n 1n 1 2)

* ---------------------------------------------------------------- references, clock, power-down, input, decision
vrefp refp  0 pwl(0 0 2u {vrefp})
vrefn refn  0 pwl(0 0 2u {vrefn})
vvcm  vcm   0 pwl(0 0 2u {vcm})
vclk  clkx  0 pulse(0 {vstart} 1u 1n 1n 999n 2u)
rclk  clkx  clk  50
cpin  clk   0    0.5p   $ the clock pin's pad and trace
vpd   pdx   0 pwl(0 0 2u {vstart} 6u {vstart} 6.001u 0)
rpd   pdx   pd   1k
rxp   xpx   vinp 1k
rxn   xnx   vinn 1k
rd    dx    d    1k
rdb   dbx   db   1k
vjmp  jump  0 {vjump}

xfe   vinp vinn clk pd refp refn vcm d db ready sump sumn stb avdd 0 wt_frontend
xcmp  sump sumn stb cp cn ready avdd 0 wt_comp

.save v(xfe.v2p) v(xfe.v2n) v(jump) v(xfe.p1) v(avdd)
.tran 20n {tstop} uic

.control
run
meas tran jump find v(jump) at=1u
let phase = v(xfe.p1)/v(avdd)
meas tran amp_start when phase=0.5 rise=9
meas tran end_a when phase=0.5 fall=9
meas tran end_b when phase=0.5 fall=10
let vout = v(xfe.v2p) - v(xfe.v2n)
let ta = end_a - 50e-9
let tb = end_b - 50e-9
meas tran ref_a find vout at=$&ta
meas tran ref_b find vout at=$&tb
set hop = "$&jump"
set tend_a = "$&ta"
set tend_b = "$&tb"
set ref_a = "$&ref_a"
set ref_b = "$&ref_b"
set amp = "$&amp_start"

* step in the estimate half
let tstep = $amp + 0.5e-6
set when = "$&tstep"
alter @vstep[pulse] = [ 0 $hop $when 1n 1n 1 2 ]
run
let vout = v(xfe.v2p) - v(xfe.v2n)
meas tran out_a find vout at=$tend_a
meas tran out_b find vout at=$tend_b
let change = max(abs(out_a - $ref_a), abs(out_b - $ref_b))
set change_estimate = "$&change"

* step in the level-shift half
let tstep = $amp + 1.5e-6
set when = "$&tstep"
alter @vstep[pulse] = [ 0 $hop $when 1n 1n 1 2 ]
run
let vout = v(xfe.v2p) - v(xfe.v2n)
meas tran out_a find vout at=$tend_a
meas tran out_b find vout at=$tend_b
let change = max(abs(out_a - $ref_a), abs(out_b - $ref_b))
set change_levelshift = "$&change"

let dvout_mv = 1e3*max($change_estimate, $change_levelshift)
print dvout_mv
.endc
.end
