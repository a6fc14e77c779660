gain1: first integrator DC gain over a 0.6 Vpp differential output swing
* ------------------------------------------------------------------
* gain1.sp  int1 clocked, input stepped across the swing
* ------------------------------------------------------------------
* int1 runs on the real clock generator and drives its real loads (int2,
* the feedforward sum). Its sampling plates are driven from gen/gain1.inc
* through 1 kohm: the level in phase 1, vcm in phase 2. The output is
* stepped from -0.3 V to +0.3 V in nine levels, each held for four periods
* with no charge, so the floating common mode settles before the level is
* read. 50 ns before phase 2 ends (p2 falls), vout = v1p - v1n and the
* amplifier input vg = gp - gn are read; the gain is the smallest ratio of
* their changes between adjacent levels. The output common mode is read at
* the same point of every period from the fourth on.
* reltol 1e-4: at 1e-3 ngspice once stepped the power-down latch into its
* other state (design notes 3.5).
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-15
.include benches/gen/gain1.inc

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

* ---------------------------------------------------------------- integrator and its loads
rip   ipx   platep 1k
rin   inx   platen 1k
xint1 platep platen vcm v1p v1n p1 p1b p2 p2b e1 e1b n1 n1b pdi pdib avdd 0 wt_int1
xint2 v1p v1n vcm v2p v2n p1 p1b p2 p2b p2d p2db e2 e2b n2 n2b pdi pdib avdd 0 wt_int2
xsum  vcm vcm v1p v1n v2p v2n sump sumn p1 p1b l1 l1b sj sjb avdd 0 wt_ffsum
xcmp  sump sumn stb cp cn ready avdd 0 wt_comp

.save v(v1p) v(v1n) v(xint1.gp) v(xint1.gn) v(p2) v(avdd) v(vcm)
.tran 100n {tstop} uic

.control
run
let vout = v(v1p) - v(v1n)
let vg = v(xint1.gp) - v(xint1.gn)
let common = (v(v1p) + v(v1n))/2 - v(vcm)
let phase = v(p2)/v(avdd)
let reached = time[length(time) - 1]
let failed = 0

* ---------------------------------------------------------------- gain over the swing
* A failed .meas leaves a stale or meaningless value, so every phase edge
* must lie inside the simulated time before anything is read at it.
let level = 0
let lowest = 1e12
while level < 9
  let edge = 8 + 5*level
  let phase_end = 0
  meas tran phase_end when phase=0.5 fall=$&edge
  if phase_end < 1e-6 | phase_end > reached
    let failed = 1
    break
  end
  let at = phase_end - 50e-9
  meas tran vout_now find vout at=$&at
  meas tran vg_now find vg at=$&at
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

* ---------------------------------------------------------------- output common mode
let period = 4
let widest = 0
while period <= 49
  let phase_end = 0
  meas tran phase_end when phase=0.5 fall=$&period
  if phase_end < 1e-6 | phase_end > reached
    let failed = 1
    break
  end
  let at = phase_end - 50e-9
  meas tran common_now find common at=$&at
  if abs(common_now) > widest
    let widest = abs(common_now)
  end
  let period = period + 1
end

if failed = 0
  let gain_db = 20*log10(lowest)
  let cm_dev_mv = 1e3*widest
  print gain_db cm_dev_mv
end
.endc
.end
