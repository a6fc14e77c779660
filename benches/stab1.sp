stab1: loop gain of the first integrator's amplifier in its feedback network
* ------------------------------------------------------------------
* stab1.sp  first FIA loop gain, estimate and level shift
* ------------------------------------------------------------------
* A clocked copy (xclk) gives the reservoir voltages at mid-estimate and
* mid-level-shift. Static copies hold their reservoir plates there through
* 100 ohm, with 10 Gohm from the amplifier output to its input for the
* operating point, and are driven on the sampling capacitor plates. The loop
* gain comes from the general feedback theorem, T = (H - H0) / (Hinf - H):
* H is the closed-loop response, H0 the same network with both reservoir
* plates on vcm (amplifier transconductance nulled, feedthrough kept), and
* Hinf = -Cs1/Ci1 from the drawn capacitor sizes and this corner's MIM density.
.options num_threads=1 method=gear reltol=1e-5

.param cs1 = '1332.25*cap_carea*1e15 + 146*0.04'
.param ci1 = '5329*cap_carea*1e15 + 292*0.04'
.param hideal = 'cs1/ci1'

vdd   avdd 0 {vdd}
vhid  hid  0 {hideal}
vcm   vcmx 0 {vcm}
rcm   vcmx vcm 50

* ---------------------------------------------------------------- clocked copy
vp1   p1   0 pulse(0 {vdd} 20n 1n 1n 1979n 4000n)
vp1b  p1b  0 pulse({vdd} 0 20n 1n 1n 1979n 4000n)
vp2   p2   0 pulse(0 {vdd} 2040n 1n 1n 1959n 4000n)
vp2b  p2b  0 pulse({vdd} 0 2040n 1n 1n 1959n 4000n)
ve1   e1   0 pulse(0 {vdd} 2050n 1n 1n 949n 4000n)
ve1b  e1b  0 pulse({vdd} 0 2050n 1n 1n 949n 4000n)
vn1   n1   0 pulse({vdd} 0 2045n 1n 1n 959n 4000n)
vn1b  n1b  0 pulse(0 {vdd} 2045n 1n 1n 959n 4000n)
vpdl  pdlo 0 0
vpdh  pdhi 0 {vdd}
vdrp  drvp 0 pwl(0 {vcm} 30n {vcm} 31n {vcm+0.075} 2030n {vcm+0.075} 2031n {vcm})
vdrn  drvn 0 pwl(0 {vcm} 30n {vcm} 31n {vcm-0.075} 2030n {vcm-0.075} 2031n {vcm})
rdrp  drvp inpk 300
rdrn  drvn innk 300
xclk  inpk innk vcm okp okn p1 p1b p2 p2b e1 e1b n1 n1b pdlo pdhi avdd 0 wt_int1
xlkp  okp vcm cap_cmim w=12.8u l=12.8u
xlkn  okn vcm cap_cmim w=12.8u l=12.8u

* ---------------------------------------------------------------- static copies
vhi   hi   0 {vdd}
vlo   lo   0 0
vrte  rte  0 1.0
vrbe  rbe  0 0.3
vrtl  rtl  0 1.0
vrbl  rbl  0 0.3
vinp  inpa 0 dc {vcm} ac 0.5
vinn  inna 0 dc {vcm} ac -0.5
rap   inpa inpe 300
ran   inna inne 300
rbp   inpa inpl 300
rbn   inna innl 300

* estimate: vo drives out, Ccls plate on vcm; load is the second integrator's Cs2
xest  inpe inne vcm oep oen lo hi hi lo hi lo lo hi lo hi avdd 0 wt_int1
xlep  oep vcm cap_cmim w=12.8u l=12.8u
xlen  oen vcm cap_cmim w=12.8u l=12.8u
rtbe  rte xest.rt 100
rbbe  rbe xest.rb 100
rfep  oep xest.gp 10g
rfen  oen xest.gn 10g

* level shift: Ccls in series, Cv1 joins the load
xlvl  inpl innl vcm olp oln lo hi hi lo lo hi hi lo lo hi avdd 0 wt_int1
xllp  olp vcm cap_cmim w=16.9u l=16.9u
xlln  oln vcm cap_cmim w=16.9u l=16.9u
rtbl  rtl xlvl.rt 100
rbbl  rbl xlvl.rb 100
rflp  xlvl.vop xlvl.gp 10g
rfln  xlvl.von xlvl.gn 10g
rolp  olp vcm 10g
roln  oln vcm 10g

* amplifier nulled, for the feedthrough H0
xeof  inpe inne vcm ofep ofen lo hi hi lo hi lo lo hi lo hi avdd 0 wt_int1
xlfep ofep vcm cap_cmim w=12.8u l=12.8u
xlfen ofen vcm cap_cmim w=12.8u l=12.8u
rtfe  vcm xeof.rt 100
rbfe  vcm xeof.rb 100
rffep ofep xeof.gp 10g
rffen ofen xeof.gn 10g
xlof  inpl innl vcm oflp ofln lo hi hi lo lo hi hi lo lo hi avdd 0 wt_int1
xlflp oflp vcm cap_cmim w=16.9u l=16.9u
xlfln ofln vcm cap_cmim w=16.9u l=16.9u
rtfl  vcm xlof.rt 100
rbfl  vcm xlof.rb 100
rfflp xlof.vop xlof.gp 10g
rffln xlof.von xlof.gn 10g
roflp oflp vcm 10g
rofln ofln vcm 10g

.control
tran 2n 4.2u
meas tran hratio find v(hid) at=1u
meas tran rt_est find v(xclk.rt) at=2.5u
meas tran rb_est find v(xclk.rb) at=2.5u
meas tran rt_lvl find v(xclk.rt) at=3.5u
meas tran rb_lvl find v(xclk.rb) at=3.5u
alter vrte dc = $&rt_est
alter vrbe dc = $&rb_est
alter vrtl dc = $&rt_lvl
alter vrbl dc = $&rb_lvl
set hr = "$&hratio"
ac dec 40 10 1g
let hinf = -$hr
let hest = v(oep) - v(oen)
let hlvl = v(olp) - v(oln)
let h0est = v(ofep) - v(ofen)
let h0lvl = v(oflp) - v(ofln)
let test = (hest - h0est) / (hinf - hest)
let tlvl = (hlvl - h0lvl) / (hinf - hlvl)
let mag_est = db(test)
let mag_lvl = db(tlvl)
let ph_est = 180/pi*cph(test)
let ph_lvl = 180/pi*cph(tlvl)
meas ac fc_est when mag_est=0 fall=1
meas ac fc_lvl when mag_lvl=0 fall=1
meas ac phc_est find ph_est when mag_est=0 fall=1
meas ac phc_lvl find ph_lvl when mag_lvl=0 fall=1
meas ac t_lf_est find mag_est at=1k
let pm_est = 180 + phc_est
let pm_lvl = 180 + phc_lvl
let pm_deg = min(pm_est, pm_lvl)
print pm_est pm_lvl pm_deg
.endc
.end
