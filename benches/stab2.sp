stab2: loop gain of the second integrator's amplifier in its feedback network
* ------------------------------------------------------------------
* stab2.sp  second FIA loop gain, estimate and level shift
* ------------------------------------------------------------------
* Same method as stab1. A clocked copy gives the reservoir voltages at
* mid-estimate and mid-level-shift of its second amplification. Static copies
* hold their reservoir plates there through 100 ohm, with 10 Gohm from the
* amplifier output to its input for the operating point, and are driven on
* the sampling capacitor plate through 10 ohm, which overrides the plate's
* vcm switch. T = (H - H0) / (Hinf - H) with H0 from copies whose reservoir
* plates sit on vcm and Hinf = -Cs2/Ci2 from the drawn sizes.
.options num_threads=1 method=gear reltol=1e-5

.param cs2 = '163.84*cap_carea*1e15 + 51.2*0.04'
.param ci2 = '331.24*cap_carea*1e15 + 72.8*0.04'
.param hideal = 'cs2/ci2'

vdd   avdd 0 {vdd}
vhid  hid  0 {hideal}
vcm   vcmx 0 {vcm}
rcm   vcmx vcm 50

* ---------------------------------------------------------------- clocked copy
vp1   p1   0 pulse(0 {vdd} 20n 1n 1n 1979n 4000n)
vp1b  p1b  0 pulse({vdd} 0 20n 1n 1n 1979n 4000n)
vp2   p2   0 pulse(0 {vdd} 2040n 1n 1n 1959n 4000n)
vp2b  p2b  0 pulse({vdd} 0 2040n 1n 1n 1959n 4000n)
vp2d  p2d  0 pulse(0 {vdd} 2042n 1n 1n 1977n 4000n)
vp2db p2db 0 pulse({vdd} 0 2042n 1n 1n 1977n 4000n)
ve2   e2   0 pulse(0 {vdd} 30n 1n 1n 969n 4000n)
ve2b  e2b  0 pulse({vdd} 0 30n 1n 1n 969n 4000n)
vn2   n2   0 pulse({vdd} 0 25n 1n 1n 979n 4000n)
vn2b  n2b  0 pulse(0 {vdd} 25n 1n 1n 979n 4000n)
vpdl  pdlo 0 0
vpdh  pdhi 0 {vdd}
vdrp  drvp 0 {vcm+0.0375}
vdrn  drvn 0 {vcm-0.0375}
rdrp  drvp inpk 300
rdrn  drvn innk 300
xclk  inpk innk vcm okp okn p1 p1b p2 p2b p2d p2db e2 e2b n2 n2b pdlo pdhi avdd 0 wt_int2
xlkp  okp vcm cap_cmim w=16.3u l=16.3u
xlkn  okn vcm cap_cmim w=16.3u l=16.3u

* ---------------------------------------------------------------- static copies
vhi   hi   0 {vdd}
vlo   lo   0 0
vrte  rte  0 1.0
vrbe  rbe  0 0.3
vrtl  rtl  0 1.0
vrbl  rbl  0 0.3
vinp  inpa 0 dc {vcm} ac 0.5
vinn  inna 0 dc {vcm} ac -0.5

* estimate: vo drives out, Ccls plate on vcm; load is Cv2 of the sum
xest  vcm vcm vcm oep oen hi lo lo hi lo hi hi lo lo hi lo hi avdd 0 wt_int2
xlep  oep vcm cap_cmim w=16.3u l=16.3u
xlen  oen vcm cap_cmim w=16.3u l=16.3u
rdep  inpa xest.tp 10
rden  inna xest.tn 10
rtbe  rte xest.rt 100
rbbe  rbe xest.rb 100
rfep  oep xest.gp 10g
rfen  oen xest.gn 10g

* level shift: Ccls in series
xlvl  vcm vcm vcm olp oln hi lo lo hi lo hi lo hi hi lo lo hi avdd 0 wt_int2
xllp  olp vcm cap_cmim w=16.3u l=16.3u
xlln  oln vcm cap_cmim w=16.3u l=16.3u
rdlp  inpa xlvl.tp 10
rdln  inna xlvl.tn 10
rtbl  rtl xlvl.rt 100
rbbl  rbl xlvl.rb 100
rflp  xlvl.vop xlvl.gp 10g
rfln  xlvl.von xlvl.gn 10g
rolp  olp vcm 10g
roln  oln vcm 10g

* amplifier nulled, for the feedthrough H0
xeof  vcm vcm vcm ofep ofen hi lo lo hi lo hi hi lo lo hi lo hi avdd 0 wt_int2
xlfep ofep vcm cap_cmim w=16.3u l=16.3u
xlfen ofen vcm cap_cmim w=16.3u l=16.3u
rdfep inpa xeof.tp 10
rdfen inna xeof.tn 10
rtfe  vcm xeof.rt 100
rbfe  vcm xeof.rb 100
rffep ofep xeof.gp 10g
rffen ofen xeof.gn 10g
xlof  vcm vcm vcm oflp ofln hi lo lo hi lo hi lo hi hi lo lo hi avdd 0 wt_int2
xlflp oflp vcm cap_cmim w=16.3u l=16.3u
xlfln ofln vcm cap_cmim w=16.3u l=16.3u
rdflp inpa xlof.tp 10
rdfln inna xlof.tn 10
rtfl  vcm xlof.rt 100
rbfl  vcm xlof.rb 100
rfflp xlof.vop xlof.gp 10g
rffln xlof.von xlof.gn 10g
roflp oflp vcm 10g
rofln ofln vcm 10g

.control
tran 2n 6u
meas tran hratio find v(hid) at=1u
meas tran rt_est find v(xclk.rt) at=4.5u
meas tran rb_est find v(xclk.rb) at=4.5u
meas tran rt_lvl find v(xclk.rt) at=5.5u
meas tran rb_lvl find v(xclk.rb) at=5.5u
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
let pm_est = 180 + phc_est
let pm_lvl = 180 + phc_lvl
let pm_deg = min(pm_est, pm_lvl)
print pm_est pm_lvl pm_deg
.endc
.end
