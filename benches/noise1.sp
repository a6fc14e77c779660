noise1: first integrator in-band input-referred noise, estimate from .noise
* ------------------------------------------------------------------
* noise1.sp  int1 sampled noise in the level shift, from .noise
* ------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate from .noise of one static phase.
* int1 is held in the level shift by DC gate levels, with int2 and the
* feedforward sum in their phase-2 states as its load.
*
* The integrator state is the voltage on Ci1 (out - gp). When phase 2 ends
* the noise on Ci1 is frozen into the state, once a period, so the state
* noise over the whole bandwidth folds into 0 to fs/2 and 1/OSR of it falls
* in band. It is referred to the input through the 1 kHz gain from the
* sampling plates to Ci1.
*
* The integration runs from 10 kHz to 1 GHz. The amplifier input is reset
* in every phase 1, but in .noise it floats for ever, so the gate and
* junction shot noise integrate on it without bound below a few kHz.
* Above 10 kHz that part is small and the white floor is already reached.
* The phase-2 switches open with 1 ns edges, so the 1 GHz limit errs high.
* Flicker noise within the band is not counted.
*
* The output noise (out alone) is printed too, referred in the same way.
* It also holds the virtual-ground noise, which the phase-1 reset removes,
* so it overstates the figure by about (Cs1 + Ci1 + Cp) / (Cs1 + Cp).
.options num_threads=1 reltol=1e-5

* ---------------------------------------------------------------- clocked copy for the reservoir level
* One period of a copy on ideal phase drives gives the reservoir plate
* voltages 50 ns before the level shift ends, where the state is sampled.
vdd   avdd 0 {vdd}
vcmc  vcm  0 {vcm}
vp1   p1   0 pulse(0 {vdd} 20n 1n 1n 1959n 4000n)
vp1b  p1b  0 pulse({vdd} 0 20n 1n 1n 1959n 4000n)
vp2   p2   0 pulse(0 {vdd} 2040n 1n 1n 1939n 4000n)
vp2b  p2b  0 pulse({vdd} 0 2040n 1n 1n 1939n 4000n)
ve1   e1   0 pulse(0 {vdd} 2050n 1n 1n 949n 4000n)
ve1b  e1b  0 pulse({vdd} 0 2050n 1n 1n 949n 4000n)
vn1   n1   0 pulse(0 {vdd} 3005n 1n 1n 969n 4000n)
vn1b  n1b  0 pulse({vdd} 0 3005n 1n 1n 969n 4000n)
vlo   lo   0 0
vhi   hi   0 {vdd}
xclk  vcm vcm vcm ckp ckn p1 p1b p2 p2b e1 e1b n1 n1b lo hi avdd 0 wt_int1
xlkp  ckp vcm cap_cmim w=16.9u l=16.9u   $ Cs2 and Cv1
xlkn  ckn vcm cap_cmim w=16.9u l=16.9u

* ---------------------------------------------------------------- int1 in the level shift
* Plates on ideal sources: the reference switch noise is part of kT/C.
vplp  platep 0 dc {vcm} ac 0.5
vpln  platen 0 dc {vcm} ac -0.5
xint1 platep platen vcm v1p v1n lo hi hi lo lo hi hi lo lo hi avdd 0 wt_int1

* Reservoir plates from the clocked copy, through noiseless resistors.
vrt   rtx  0 1.0
vrb   rbx  0 0.2
rrt   rtx  xint1.rt 100 noisy=0
rrb   rbx  xint1.rb 100 noisy=0

* The amplifier input and output float in this phase. Noiseless 10 Gohm
* paths set their operating point and act only below a few hertz.
rbgp  xint1.vop xint1.gp 10g noisy=0
rbgn  xint1.von xint1.gn 10g noisy=0
rbop  v1p vcm 10g noisy=0
rbon  v1n vcm 10g noisy=0

* ---------------------------------------------------------------- loads in phase 2
xint2 v1p v1n vcm v2p v2n lo hi hi lo hi lo lo hi hi lo lo hi avdd 0 wt_int2
rb2p  v2p vcm 10g noisy=0
rb2n  v2n vcm 10g noisy=0
xsum  vcm vcm v1p v1n v2p v2n sump sumn lo hi hi lo lo hi avdd 0 wt_ffsum
rbsp  sump vcm 10g noisy=0
rbsn  sumn vcm 10g noisy=0

* ---------------------------------------------------------------- state probe
* Reads the differential voltage on Ci1 and loads nothing.
bstate state 0 v = v(v1p) - v(xint1.gp) - v(v1n) + v(xint1.gn)

.control
tran 2n 4.2u
let reached = time[length(time) - 1]
if reached < 4.1u
  echo the clocked copy stopped
else
  meas tran rt_end find v(xclk.rt) at=3.93u
  meas tran rb_end find v(xclk.rb) at=3.93u
  alter vrt dc = $&rt_end
  alter vrb dc = $&rb_end

* gain from the plates to Ci1 and to the output
  ac dec 10 100 10k
  let gain_state = abs(v(state))
  let gain_output = abs(v(v1p) - v(v1n))
  meas ac gain_state_1k find gain_state at=1k
  meas ac gain_output_1k find gain_output at=1k
  set gs = "$&gain_state_1k"
  set go = "$&gain_output_1k"

* state and output noise from 10 kHz to 1 GHz
* Each analysis opens a new plot, so the totals are kept in shell variables.
  noise v(state) vplp dec 20 10k 1g
  set state_total = "$&onoise_total"
  noise v(v1p,v1n) vplp dec 20 10k 1g
  set output_total = "$&onoise_total"

* in-band input-referred estimate
  let osr = 125
  let noise_uv = 1e6*$state_total/($gs*sqrt(osr))
  let noise_output_uv = 1e6*$output_total/($go*sqrt(osr))
  print noise_uv noise_output_uv
end
.endc
.end
