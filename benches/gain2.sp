gain2: second integrator DC gain over a 0.6 Vpp differential output swing
* ------------------------------------------------------------------
* gain2.sp  int2 clocked, input stepped across the swing
* ------------------------------------------------------------------
* int2 runs on the real clock generator and drives its real load, the
* feedforward sum. Its input stands for v1, driven from gen/gain2.inc through
* 1 kohm and moving 1 us into phase 1. Every output level is held for four
* periods before it is read, 50 ns before phase 1 ends.
*
* After the last level, v1 gets a 50 mV common-mode shift, the most that int1
* may deliver, and the run goes on for shifted_periods more periods. The shift
* is negative because Cs2 then adds to FIA2's own downward push.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include benches/gen/gain2.inc

.param shifted_periods = 8
.param tshift = '(tstop - 0.5u) + 1u'
.param tend = '(tstop - 0.5u) + shifted_periods*4u + 0.5u'

* ---------------------------------------------------------------- supplies and references, ramped from 0 V
vavdd avdd  0 pwl(0 0 2u {vdd})
vvcm  vcm   0 pwl(0 0 2u {vcm})

* ---------------------------------------------------------------- clock and power-down
vclk  clkx  0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rclk  clkx  clk  50
cpin  clk   0    0.5p   $ the clock pin's pad and trace
vpd   pdx   0 pwl(0 0 2u {vdd} 6u {vdd} 6.001u 0)
rpd   pdx   pd   1k
xclk  clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db e1 e1b n1 n1b l1 l1b e2 e2b n2 n2b
+     sj sjb stb vw vwb dac dacb pdi pdib avdd 0 wt_clkgen

* ---------------------------------------------------------------- input with its common-mode shift
vshp  ipo   ipx  pwl(0 0 {tshift} 0 {tshift + 1n} -0.05)
vshn  ino   inx  pwl(0 0 {tshift} 0 {tshift + 1n} -0.05)
rip   ipo   v1p  1k
rin   ino   v1n  1k

* ---------------------------------------------------------------- integrator and its load
xint2 v1p v1n vcm v2p v2n p1 p1b p2 p2b p2d p2db e2 e2b n2 n2b pdi pdib avdd 0 wt_int2
xsum  vcm vcm v1p v1n v2p v2n sump sumn p1 p1b l1 l1b sj sjb avdd 0 wt_ffsum
xcmp  sump sumn stb cp cn ready avdd 0 wt_comp

.save v(v2p) v(v2n) v(xint2.gp) v(xint2.gn) v(p1) v(avdd) v(vcm)
.tran 100n {tend} uic

.control
run
let vout = v(v2p) - v(v2n)
let vg = v(xint2.gp) - v(xint2.gn)
let vcmout = (v(v2p) + v(v2n))/2 - v(vcm)
let phase = v(p1)/v(avdd)
let valid = 1

* ---------------------------------------------------------------- gain between adjacent levels
let level = 0
let lowest = 1e12
while level < 9
  let edge = 9 + 5*level
  let phase_end = -1
  meas tran phase_end when phase=0.5 fall=$&edge
  if phase_end < 0
    let valid = 0
    break
  end
  let at = phase_end - 50e-9
  let vout_now = 1e30
  let vg_now = 1e30
  meas tran vout_now find vout at=$&at
  meas tran vg_now find vg at=$&at
  if vout_now > 1e29 or vg_now > 1e29
    let valid = 0
    break
  end
  if level > 0
    let ratio = abs((vout_now - vout_last)/(vg_now - vg_last))
    if ratio < lowest
      let lowest = ratio
    end
  end
  let vout_last = vout_now
  let vg_last = vg_now
  let level = level + 1
end

* ---------------------------------------------------------------- output common mode, every period from the fourth
let tlast = time[length(time) - 1]
let periods = floor((tlast - 11.5e-6)/4e-6) + 1
let edge = 4
let cm_worst = 0
while edge <= periods
  let phase_end = -1
  meas tran phase_end when phase=0.5 fall=$&edge
  if phase_end < 0
    let valid = 0
    break
  end
  let at = phase_end - 50e-9
  let cm_now = 1e30
  meas tran cm_now find vcmout at=$&at
  if cm_now > 1e29
    let valid = 0
    break
  end
  if abs(cm_now) > cm_worst
    let cm_worst = abs(cm_now)
  end
  let edge = edge + 1
end

if valid > 0
  let gain_db = 20*log10(lowest)
  let cm_dev_mv = 1e3*cm_worst
  print gain_db
  print cm_dev_mv
else
  echo "gain2: a measure failed, no figure printed"
end
.endc
.end
