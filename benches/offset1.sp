offset1: first integrator input-referred offset at two AVDD levels
* ------------------------------------------------------------------
* offset1.sp  int1 clocked offset and its AVDD slope
* ------------------------------------------------------------------
* The front end runs clocked at zero input with the idle bit pattern
* (gen/offset1.inc), so int1 swings between +75 and -75 mV and the DAC
* charge cancels over every pair of periods. The state is read 50 ns before
* phase 2 ends. The input-referred offset is the state change over one
* pair divided by 2 a1 (a1 = Cs1/Ci1 = 0.25). Because the state is centred
* on zero, the integrator leak of the two periods cancels to first order.
* Any difference between the two DAC halves stays in the figure, since the
* loop sees it in the same way at zero input.
*
* The first pair after power-down is left out. AVDD then moves by 60 mV
* (up where the range allows, else down) 0.5 us into phase 1 of period 5,
* so the reservoir already recharges to the new level in that phase. The
* next pair is left to settle and the one after it is read.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include analog/wt_frontend.spice
.include benches/gen/offset1.inc

* The 0.5 mV guard keeps 1.20 V + 0.06 V inside the range after rounding.
.param vother  = '(vdd + 0.06 < 1.2605) ? vdd + 0.06 : vdd - 0.06'
.param tchange = 27.5u

* ---------------------------------------------------------------- supply at two levels
vavdd avdd  0 pwl(0 0 2u {vdd} {tchange} {vdd} {tchange+0.1u} {vother})

* ---------------------------------------------------------------- references, clock, power-down, input, decision
vrefp refp  0 pwl(0 0 2u {vrefp})
vrefn refn  0 pwl(0 0 2u {vrefn})
vvcm  vcm   0 pwl(0 0 2u {vcm})
vclk  clkx  0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk  clkx  clk  50
cpin  clk   0    0.5p   $ the clock pin's pad and trace
vpd   pdx   0 pwl(0 0 2u {vdd} 6u {vdd} 6.001u 0)
rpd   pdx   pd   1k
rxp   xpx   vinp 1k
rxn   xnx   vinn 1k
rd    dx    d    1k
rdb   dbx   db   1k

xfe   vinp vinn clk pd refp refn vcm d db ready sump sumn stb avdd 0 wt_frontend
xcmp  sump sumn stb cp cn ready avdd 0 wt_comp

.save v(xfe.v1p) v(xfe.v1n) v(xfe.p2) v(avdd)
.tran 20n {tstop} uic

.control
run
let reached = time[length(time) - 1]
let phase = v(xfe.p2)/v(avdd)
let vout = v(xfe.v1p) - v(xfe.v1n)
let a1 = 0.25
let failed = 0

* ---------------------------------------------------------------- states at the ends of periods 2, 4, 6 and 8
* A failed .meas leaves a stale value, so every edge must lie inside the run.
compose periods values 2 4 5 6 8
let state = vector(5)
let supply = vector(5)
let index = 0
while index < 5
  let edge = periods[index] + 1
  let phase_end = 0
  meas tran phase_end when phase=0.5 fall=$&edge
  if phase_end < 1e-6 | phase_end > reached
    let failed = 1
    break
  end
  let at = phase_end - 50e-9
  meas tran state_now find vout at=$&at
  meas tran supply_now find v(avdd) at=$&at
  let state[index] = state_now
  let supply[index] = supply_now
  let index = index + 1
end

* ---------------------------------------------------------------- offsets and slope
* Period 5 (d = 1) must have moved the state by about -a1 FS; anything
* else means that the DAC or the clock did not run.
if failed = 0
  let dac_step = state[2] - state[1]
  if dac_step > -0.8*a1*0.6 | dac_step < -1.2*a1*0.6
    let failed = 1
    echo the DAC step of period 5 is out of range
  end
end
if failed = 0
  let offset_vdd   = (state[1] - state[0])/(2*a1)
  let offset_other = (state[4] - state[3])/(2*a1)
  let offset_mv = 1e3*offset_vdd
  let slope_mv_per_v = 1e3*abs((offset_other - offset_vdd)/(supply[4] - supply[1]))
  print offset_mv slope_mv_per_v
end
.endc
.end
