wt_clkgen phase order testbench
* ------------------------------------------------------------------
* clkgen.sp  wt_clkgen phase order, delays and power
* ------------------------------------------------------------------
.options num_threads=1 method=gear reltol=1e-4
.csparam vsupply = {vdd}
.csparam vhalf   = {vdd/2}

* ------------------------------------------------------------------
* Supply, clock and power-down
* ------------------------------------------------------------------
* AVDD ramps from 0 V with pd held high. pd is released on a clk rising
* edge (10 us), where a latch that is closing would race it.
vdd    avdd   0 pwl(0 0 1u {vdd})
vss    avss   0 0
vclk   clksrc 0 pulse(0 {vdd} 0 1n 1n 999n 2u)
rclk   clksrc clk 50
cpin  clk   0    0.5p   $ the clock pin's pad and trace
vpd    pdsrc  0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0)
rpd    pdsrc  pd  1k

xdut clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db e1 e1b n1 n1b l1 l1b
+ e2 e2b n2 n2b sj sjb stb vw vwb dac dacb pdi pdib avdd avss wt_clkgen

* ------------------------------------------------------------------
* Ready source
* ------------------------------------------------------------------
* The sum of a real wt_ffsum feeds wt_comp. The input feedforward flips
* sign every period, so the decision alternates. Both blocks run on their
* own supply, so power_uw is the clock generator's with its loads.
vddr   avddr  0 pwl(0 0 1u {vdd})
vxd    xd     0 pulse({-0.01} {0.01} 0 1n 1n 3.999u 8u)
vcm    vcmx   0 pwl(0 0 1u 0.6)
exp    xps    vcmx xd 0  0.5
exn    xns    vcmx xd 0 -0.5
rxp    xps    xp   1k
rxn    xns    xn   1k
rv1p   vcmx   v1p  1k
rv1n   vcmx   v1n  1k
rv2p   vcmx   v2p  1k
rv2n   vcmx   v2n  1k
xsum   xp xn v1p v1n v2p v2n sump sumn p1 p1b l1 l1b sj sjb avddr avss wt_ffsum
xcmp   sump sumn stb d db ready avddr avss wt_comp
xld    d    avss cparasitic c=20f
xldb   db   avss cparasitic c=20f

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------
xlp1   p1   avss cparasitic c=150f
xlp1b  p1b  avss cparasitic c=150f
xlp2   p2   avss cparasitic c=150f
xlp2b  p2b  avss cparasitic c=150f
xlp1d  p1d  avss cparasitic c=80f
xlp1db p1db avss cparasitic c=80f
xlp2d  p2d  avss cparasitic c=80f
xlp2db p2db avss cparasitic c=80f
xle1   e1   avss cparasitic c=60f
xle1b  e1b  avss cparasitic c=60f
xle2   e2   avss cparasitic c=60f
xle2b  e2b  avss cparasitic c=60f
xln1   n1   avss cparasitic c=60f
xln1b  n1b  avss cparasitic c=60f
xln2   n2   avss cparasitic c=60f
xln2b  n2b  avss cparasitic c=60f
xll1   l1   avss cparasitic c=50f
xll1b  l1b  avss cparasitic c=50f
xlsj   sj   avss cparasitic c=40f
xlsjb  sjb  avss cparasitic c=40f
xlvw   vw   avss cparasitic c=60f
xlvwb  vwb  avss cparasitic c=60f
xldac  dac  avss cparasitic c=60f
xldacb dacb avss cparasitic c=60f
xlstb  stb  avss cparasitic c=10f
xlpdi  pdi  avss cparasitic c=40f
xlpdib pdib avss cparasitic c=40f

.save v(clk) v(pd) i(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
+ v(e1) v(e1b) v(n1) v(n1b) v(l1) v(l1b) v(e2) v(e2b) v(n2) v(n2b) v(sj) v(sjb)
+ v(stb) v(vw) v(vwb) v(dac) v(dacb) v(pdi) v(pdib) v(ready) v(d)
+ v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7)
+ v(xdut.md1) v(xdut.msd) v(xdut.de1) v(xdut.de2) v(xdut.de3) v(xdut.y1) v(xdut.y2b) v(xdut.q) v(xdut.m)

* release at 10 us, first phase 1 at 12 us, four periods after it
.tran 10n 28.5u 0 100n

.control
run
rusage time

* ------------------------------------------------------------------
* Edge times
* ------------------------------------------------------------------
* Prefixes a to d name the four clk edges of the steady period that
* starts at tclk, f the first phase 1 after release. Every edge time
* starts at -1, which a failed measure leaves in place.
let tclk = 16.0005u
foreach edge a_l1f a_dacf a_p2f a_n1f a_n2f a_p2df a_p1r a_p1dr a_e2r b_e2f b_n2r c_p1f c_p1df c_p2r c_p2dr c_vwr c_sjr c_e1r c_stbr c_vwf c_sjf c_stbf c_dacr c_l1r d_e1f d_n1r f_p1r f_n2f f_e2r
  let $edge = -1
end

* phase 1 begins
meas tran a_l1f  when v(l1)=$&vhalf  fall=1 from=15.9u
meas tran a_dacf when v(dac)=$&vhalf fall=1 from=15.9u
meas tran a_p2f  when v(p2)=$&vhalf  fall=1 from=15.9u
meas tran a_n1f  when v(n1)=$&vhalf  fall=1 from=15.9u
meas tran a_n2f  when v(n2)=$&vhalf  fall=1 from=15.9u
meas tran a_p2df when v(p2d)=$&vhalf fall=1 from=15.9u
meas tran a_p1r  when v(p1)=$&vhalf  rise=1 from=15.9u
meas tran a_p1dr when v(p1d)=$&vhalf rise=1 from=15.9u
meas tran a_e2r  when v(e2)=$&vhalf  rise=1 from=15.9u

* mid phase 1
meas tran b_e2f  when v(e2)=$&vhalf  fall=1 from=16.9u
meas tran b_n2r  when v(n2)=$&vhalf  rise=1 from=16.9u

* phase 2 begins: join, strobe and enable
meas tran c_p1f  when v(p1)=$&vhalf  fall=1 from=17.9u
meas tran c_p1df when v(p1d)=$&vhalf fall=1 from=17.9u
meas tran c_p2r  when v(p2)=$&vhalf  rise=1 from=17.9u
meas tran c_p2dr when v(p2d)=$&vhalf rise=1 from=17.9u
meas tran c_vwr  when v(vw)=$&vhalf  rise=1 from=17.9u
meas tran c_sjr  when v(sj)=$&vhalf  rise=1 from=17.9u
meas tran c_e1r  when v(e1)=$&vhalf  rise=1 from=17.9u
meas tran c_stbr when v(stb)=$&vhalf rise=1 from=17.9u
meas tran c_vwf  when v(vw)=$&vhalf  fall=1 from=17.9u
meas tran c_sjf  when v(sj)=$&vhalf  fall=1 from=17.9u
meas tran c_stbf when v(stb)=$&vhalf fall=1 from=17.9u
meas tran c_dacr when v(dac)=$&vhalf rise=1 from=17.9u
meas tran c_l1r  when v(l1)=$&vhalf  rise=1 from=17.9u

* mid phase 2
meas tran d_e1f  when v(e1)=$&vhalf  fall=1 from=18.9u
meas tran d_n1r  when v(n1)=$&vhalf  rise=1 from=18.9u

* first phase 1 after release
meas tran f_p1r  when v(p1)=$&vhalf  rise=1 from=10u
meas tran f_n2f  when v(n2)=$&vhalf  fall=1 from=10u
meas tran f_e2r  when v(e2)=$&vhalf  rise=1 from=10u

let missing = 0
foreach edge a_l1f a_dacf a_p2f a_n1f a_n2f a_p2df a_p1r a_p1dr a_e2r b_e2f b_n2r c_p1f c_p1df c_p2r c_p2dr c_vwr c_sjr c_e1r c_stbr c_vwf c_sjf c_stbf c_dacr c_l1r d_e1f d_n1r f_p1r f_n2f f_e2r
  let missing = missing + ($edge lt 0)
end

* ------------------------------------------------------------------
* Guards, each at least 5 ns or as noted
* ------------------------------------------------------------------
let g_l1_p2    = (a_p2f  - a_l1f)*1e9
let g_dac_p2d  = (a_p2df - a_dacf)*1e9
let g_p2_p2d   = (a_p2df - a_p2f)*1e9
let g_p2d_p1   = (a_p1r  - a_p2df)*1e9
let g_p1_e2    = (a_e2r  - a_p1r)*1e9
let g_n2_e2    = (a_e2r  - a_n2f)*1e9
let g_e2_n2    = (b_n2r  - b_e2f)*1e9
let g_p1_p1d   = (c_p1df - c_p1f)*1e9
let g_p1d_p2   = (c_p2r  - c_p1df)*1e9
let g_p1d_vw   = (c_vwr  - c_p1df)*1e9
let g_p2_e1    = (c_e1r  - c_p2r)*1e9
let g_n1_p1    = (a_p1r  - a_n1f)*1e9
let g_p1_sj    = (c_sjr  - c_p1f)*1e9
let g_vw_dac   = (c_dacr - c_vwf)*1e9
let g_sj_l1    = (c_l1r  - c_sjf)*1e9
let g_e1_n1    = (d_n1r  - d_e1f)*1e9
let g_first_n2 = (f_e2r  - f_n2f)*1e9
let g_first_p1 = (f_e2r  - f_p1r)*1e9
* Filled one entry at a time, because a list given to compose reads a
* negative gap as a subtraction from the one before it.
let gaps = vector(18)
let index = 0
foreach gap g_l1_p2 g_dac_p2d g_p2_p2d g_p2d_p1 g_p1_e2 g_n2_e2 g_e2_n2 g_p1_p1d g_p1d_p2 g_p1d_vw g_p2_e1 g_n1_p1 g_p1_sj g_vw_dac g_sj_l1 g_e1_n1 g_first_n2 g_first_p1
  let gaps[index] = {$gap}
  let index = index + 1
end
let gap_min_ns = vecmin(gaps)

let errors = missing + length(gaps)*mean(gaps lt 5)
let errors = errors + (g_p2d_p1 lt 10) + (g_p1d_p2 lt 10) + (g_p1d_vw lt 10)

* ------------------------------------------------------------------
* Join, strobe and enable
* ------------------------------------------------------------------
* The strobe must leave the sum at least 5 ns to settle, and the enable
* must follow the strobe.
let strobe_delay_ns = (c_stbr - c_sjr)*1e9
let enable_delay_ns = (c_vwf - c_stbr)*1e9
let errors = errors + (strobe_delay_ns lt 5) + (enable_delay_ns lt 0)
let errors = errors + (c_sjr lt c_p1df)

* edges that go together, within 5 ns
let errors = errors + (abs(a_p1dr - a_p1r) gt 5n) + (abs(c_p2dr - c_p2r) gt 5n)
* the level shift of int1 ends with phase 2, so Ccls1 floats in phase 1
let errors = errors + (abs(a_n1f - a_p2f) gt 5n)
let errors = errors + (abs(c_vwr - c_p2r) gt 5n)
let errors = errors + (abs(c_sjf - c_vwf) gt 5n) + (abs(c_stbf - c_vwf) gt 5n)

* phase and sub-phase edges close to their clk edges
let errors = errors + ((a_p2f - tclk) gt 30n) + ((c_p1f - tclk - 2u) gt 30n)
let errors = errors + ((b_e2f - tclk - 1u) gt 30n) + ((d_e1f - tclk - 3u) gt 30n)

* no track or reset edge between the join and the strobe
let samples = length(time)
let last = samples - 1
let prev = samples - 2
let decide_window = (time[1,$&last] ge c_sjr) * (time[1,$&last] le c_stbr)
foreach track p1 p1d l1 dac e2 n2
  let high = v({$track}) gt vhalf
  let errors = errors + vecmax((high[0,$&prev] ne high[1,$&last]) * decide_window)
end
foreach track e1 n1 vw
  let high = v({$track}) gt vhalf
  let errors = errors + vecmax(high[0,$&prev] * (1 - high[1,$&last]) * decide_window)
end

* ------------------------------------------------------------------
* Overlap, over the whole run after release
* ------------------------------------------------------------------
let run_window = time gt 10u
let p1h  = v(p1)  gt vhalf
let p1dh = v(p1d) gt vhalf
let p2h  = v(p2)  gt vhalf
let p2dh = v(p2d) gt vhalf
let sjh  = v(sj)  gt vhalf
let l1h  = v(l1)  gt vhalf
let e1h  = v(e1)  gt vhalf
let e2h  = v(e2)  gt vhalf
let errors = errors + vecmax(run_window * p1dh * p2h)
let errors = errors + vecmax(run_window * p2dh * p1h)
let errors = errors + vecmax(run_window * sjh * p1h)
let errors = errors + vecmax(run_window * sjh * l1h)
let errors = errors + vecmax(run_window * e1h * (v(n1) gt vhalf))
let errors = errors + vecmax(run_window * e2h * (v(n2) gt vhalf))
let errors = errors + vecmax(run_window * (v(vw) gt vhalf) * (v(dac) gt vhalf))

* no estimate in the level-shift half, the second half of every phase
let phase_time = time - 2u*floor(time/2u)
let shift_half = (phase_time gt 1.03u) * (phase_time lt 1.999u)
let errors = errors + vecmax(run_window * shift_half * (e1h + e2h))

* one rising edge per output in the steady period, so no glitch
let period_window = (time[1,$&last] ge 16u) * (time[1,$&last] lt 20u)
foreach out p1 p1b p1d p1db p2 p2b p2d p2db e1 e1b n1 n1b l1 l1b e2 e2b n2 n2b sj sjb stb vw vwb dac dacb
  let high = v({$out}) gt vhalf
  let rising = high[1,$&last] * (1 - high[0,$&prev]) * period_window
  let count = length(rising)*mean(rising)
  let errors = errors + (count lt 0.5) + (count gt 1.5)
end

* ------------------------------------------------------------------
* Complement skew
* ------------------------------------------------------------------
let skew_max_ns = 0
foreach out p1 p1d p2 p2d e1 n1 l1 e2 n2 sj vw dac
  let rise = -1
  let fallb = -1
  meas tran rise  when v({$out})=$&vhalf  rise=1 from=11.9u
  meas tran fallb when v({$out}b)=$&vhalf fall=1 from=11.9u
  let errors = errors + (rise lt 0) + (fallb lt 0)
  let skew_max_ns = max(skew_max_ns, abs(rise - fallb)*1e9)
end
foreach out p1 p1d p2 p2d e1 n1 l1 e2 n2 sj vw dac pdi
  let fall = -1
  let riseb = -1
  meas tran fall  when v({$out})=$&vhalf  fall=1 from=9.9u
  meas tran riseb when v({$out}b)=$&vhalf rise=1 from=9.9u
  let errors = errors + (fall lt 0) + (riseb lt 0)
  let skew_max_ns = max(skew_max_ns, abs(fall - riseb)*1e9)
end
let errors = errors + (skew_max_ns gt 2)

* ------------------------------------------------------------------
* Edges of the delay lines
* ------------------------------------------------------------------
* 10 to 90 % of the supply, rising and falling, in the steady period,
* taken around the mid-supply crossing so that a small bump on a held
* node is not read as the start of an edge.
* A delay node, a stacked gate on its MIM load, may take up to 30 ns, and
* a node that squares it up to 3 ns.
let vlow  = 0.1*vsupply
let vhigh = 0.9*vsupply
foreach node s0 s1 s2 s3 s4 s5 s6 s7 md1 msd de2 de3 y1 y2b q m
  let {$node}_edge_ns = 0
  foreach dir rise fall
    let t10 = -1
    let t50 = -1
    let t90 = -1
    if $dir eq 'rise'
      meas tran t50 when v(xdut.{$node})=$&vhalf rise=1 from=16u
      let tstart = t50 - 25n
      meas tran t10 when v(xdut.{$node})=$&vlow  rise=1 from=$&tstart
      meas tran t90 when v(xdut.{$node})=$&vhigh rise=1 from=$&t10
    else
      meas tran t50 when v(xdut.{$node})=$&vhalf fall=1 from=16u
      let tstart = t50 - 25n
      meas tran t90 when v(xdut.{$node})=$&vhigh fall=1 from=$&tstart
      meas tran t10 when v(xdut.{$node})=$&vlow  fall=1 from=$&t90
    end
    let errors = errors + (t10 lt 0) + (t50 lt 0) + (t90 lt 0)
    let {$node}_edge_ns = max({$node}_edge_ns, abs(t90 - t10)*1e9)
  end
end
compose slow_edges   values $&s0_edge_ns $&s1_edge_ns $&s2_edge_ns $&s3_edge_ns $&s4_edge_ns $&s5_edge_ns $&s6_edge_ns $&s7_edge_ns $&md1_edge_ns $&msd_edge_ns $&de2_edge_ns $&de3_edge_ns
compose square_edges values $&y1_edge_ns $&y2b_edge_ns $&q_edge_ns $&m_edge_ns
let edge_max_ns   = vecmax(slow_edges)
let square_max_ns = vecmax(square_edges)
let errors = errors + (edge_max_ns gt 30) + (square_max_ns gt 3)

* overshoot of the delay nodes beyond either rail, after release
let overshoot_mv = 0
foreach node s0 s1 s2 s3 s4 s5 s6 s7 md1 msd de2 de3
  let above = vecmax(run_window * (v(xdut.{$node}) - vsupply))
  let below = vecmax(run_window * (0 - v(xdut.{$node})))
  let overshoot_mv = max(overshoot_mv, 1000*max(above, below))
end

* ------------------------------------------------------------------
* Power-down, after the supply ramp
* ------------------------------------------------------------------
let pd_window = (time gt 1.5u) * (time lt 10u)
let held_low_max = 0
foreach out p1 p1d p2 p2d e1 e2 l1 sj stb vw dac
  let held_low_max = max(held_low_max, vecmax(pd_window * v({$out})))
end
let held_high_min = vsupply
foreach out n1 n2 pdi
  let held_high_min = min(held_high_min, vecmin(pd_window * v({$out}) + (1 - pd_window) * vsupply))
end
let errors = errors + (held_low_max gt 0.1*vsupply) + (held_high_min lt 0.9*vsupply)

* ------------------------------------------------------------------
* First phase after release
* ------------------------------------------------------------------
* It must be a whole phase 1 that starts on a clk rising edge, with no
* phase 2 output ahead of it.
let first_p1f = -1
let first_p2r = -1
meas tran first_p1f when v(p1)=$&vhalf fall=1 from=10u
meas tran first_p2r when v(p2)=$&vhalf rise=1 from=10u
let first_width_ns = (first_p1f - f_p1r)*1e9
let first_offset_ns = ((f_p1r - 0.5n) - 2u*floor((f_p1r - 0.5n)/2u))*1e9
let early_level = 0
foreach out p1 p2 e1 e2 l1 sj stb vw dac
  let early_level = max(early_level, vecmax((time gt 10u) * (time lt (f_p1r - 5n)) * v({$out})))
end
let first_phase_ok = (f_p1r gt 0) * (first_p1f gt 0) * (first_p2r gt first_p1f)
let first_phase_ok = first_phase_ok * (first_offset_ns lt 30) * (abs(first_width_ns - 2000) lt 30)
let first_phase_ok = first_phase_ok * (early_level lt 0.3*vsupply)
let errors = errors + (1 - first_phase_ok)

* ------------------------------------------------------------------
* Power over three whole periods
* ------------------------------------------------------------------
let iavg = 0
meas tran iavg avg i(vdd) from=16u to=28u
let power_uw = abs(iavg)*vsupply*1e6

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let order_errors = errors
if missing eq 0
  print gap_min_ns
  print strobe_delay_ns
  print enable_delay_ns
  print skew_max_ns
  print edge_max_ns
  print square_max_ns
end
print order_errors
print first_phase_ok
print power_uw
print overshoot_mv
print g_l1_p2 g_dac_p2d g_p2_p2d g_p2d_p1 g_p1_e2 g_n2_e2 g_e2_n2 g_p1_p1d g_p1d_p2
print g_p1d_vw g_p2_e1 g_n1_p1 g_p1_sj g_vw_dac g_sj_l1 g_e1_n1 g_first_n2 g_first_p1
print held_low_max held_high_min first_width_ns first_offset_ns early_level missing
.endc
.end
