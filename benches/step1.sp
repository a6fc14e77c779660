step1: first integrator, 100 mV AVDD step during amplification
* ------------------------------------------------------------------
* step1.sp  int1 output change for a 1 ns AVDD step
* ------------------------------------------------------------------
* The front end runs clocked with every driver on the stepped AVDD and int1
* held at +0.15 V (gen/step1.inc). The step (1 ns edge) falls 0.5 us or
* 1.5 us into phase 2 of period 6 (mid-estimate, mid-level-shift) and stays.
* Each case is compared with a run without the step, 50 ns before phase 2 of
* periods 6 and 7 ends, so the reservoir recharge at the new level is seen too.
* The times are taken from the phase edges of the run without the step. The supply starts at min(vdd, 1.16)
* for a rising step and at max(vdd, 1.24) for a falling one, so both levels
* stay within 1.14 to 1.26 V.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include analog/wt_frontend.spice
.include benches/gen/step1.inc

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

.save v(xfe.v1p) v(xfe.v1n) v(jump) v(xfe.p2) v(avdd)
.tran 20n {tstop} uic

.control
set failed = 0

* ---------------------------------------------------------------- run without the step
* A failed .meas leaves a stale or meaningless value, so each run must reach
* the last read point and each phase edge must lie inside it.
run
let reached = time[length(time) - 1]
meas tran hop_size find v(jump) at=1u
let phase = v(xfe.p2)/v(avdd)
let amp_start = 0
let end_a = 0
let end_b = 0
meas tran amp_start when phase=0.5 rise=7
meas tran end_a when phase=0.5 fall=7
meas tran end_b when phase=0.5 fall=8
if abs(hop_size) < 0.09 | abs(hop_size) > 0.11
  set failed = 1
end
if amp_start < 1e-6 | end_a < amp_start | end_b < end_a | end_b > reached
  set failed = 1
end
let vout = v(xfe.v1p) - v(xfe.v1n)
let ta = end_a - 50e-9
let tb = end_b - 50e-9
meas tran ref_a find vout at=$&ta
meas tran ref_b find vout at=$&tb
set hop = "$&hop_size"
set tend_a = "$&ta"
set tend_b = "$&tb"
set ref_a = "$&ref_a"
set ref_b = "$&ref_b"
set amp = "$&amp_start"

* ---------------------------------------------------------------- step in the estimate half
if $failed = 0
  let tstep = $amp + 0.5e-6
  set when = "$&tstep"
  alter @vstep[pulse] = [ 0 $hop $when 1n 1n 1 2 ]
  run
  let reached = time[length(time) - 1]
  if reached < $tend_b
    set failed = 1
  end
  let vout = v(xfe.v1p) - v(xfe.v1n)
  meas tran out_a find vout at=$tend_a
  meas tran out_b find vout at=$tend_b
  let change = max(abs(out_a - $ref_a), abs(out_b - $ref_b))
  set change_estimate = "$&change"
end

* ---------------------------------------------------------------- step in the level-shift half
if $failed = 0
  let tstep = $amp + 1.5e-6
  set when = "$&tstep"
  alter @vstep[pulse] = [ 0 $hop $when 1n 1n 1 2 ]
  run
  let reached = time[length(time) - 1]
  if reached < $tend_b
    set failed = 1
  end
  let vout = v(xfe.v1p) - v(xfe.v1n)
  meas tran out_a find vout at=$tend_a
  meas tran out_b find vout at=$tend_b
  let change = max(abs(out_a - $ref_a), abs(out_b - $ref_b))
  set change_levelshift = "$&change"
end

if $failed = 0
  let dvout_mv = 1e3*max($change_estimate, $change_levelshift)
  print dvout_mv
end
.endc
.end
