comp_offset: wt_comp input offset, coarse and fine ramp search
* ------------------------------------------------------------------
* comp_offset.sp  wt_comp signed input offset for mismatch samples
* ------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
* Strobes every 100 ns from 2 us meet a rising ramp of 48 steps centred
* on param center. The first run steps 1 mV over +-24 mV, the second
* 0.05 mV over +-1.2 mV around the first result. The offset is the
* middle of the last low and first high decision of the second run, as
* in the comp bench, which runs the same two ramps before its third.

.param center = 0
.param step   = 1m

* ------------------------------------------------------------------
* Supply and strobe
* ------------------------------------------------------------------
* AVDD ramps up with the strobe low, so the latch starts from its own
* power-up state rather than from an operating point.
vdd     avdd    0       pwl(0 0 1u {vdd})
vstrobe strobe  0       pulse(0 {vdd} 2u 1n 1n 49n 100n 48)
rstrobe strobe  clk     50

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------
vdiff    diff    0       pwl(0 0 1.95u {center-24*step} 6.75u {center+24*step})
vcommon  common  0       {vcm}
epos     sourcep common  diff 0  0.5
eneg     sourcen common  diff 0 -0.5
rsrcp    sourcep inp     10k
rsrcn    sourcen inn     10k
xcinp    inp     0       cap_cmim w=20.8u l=20.8u
xcinn    inn     0       cap_cmim w=20.8u l=20.8u

* ------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------
xdut   inp inn clk outp outn ready avdd 0  wt_comp
xrdy   ready 0  cparasitic c=10f

* DAC switch gates on both outputs, bitstream pin on outp
xdacp  outp  0  cparasitic c=20f
xdacn  outn  0  cparasitic c=20f
xpin   outp  0  cparasitic c=50f

.save v(inp) v(inn) v(outp) v(avdd)

.control
let t0 = 2u
let tb = 100n

* ------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------
* Results are carried in shell variables because every run opens a new
* plot.
set center = 0
set found  = 1
set pass   = 1
foreach rampstep 1m 0.05m
  alterparam step = $rampstep
  alterparam center = $center
  reset
  tran 0.5n 6.8u
  meas tran supply find v(avdd) at=1.9u
  let half  = supply/2
  let vdiff = v(inp) - v(inn)
  let tflip = -1
  meas tran tflip when v(outp)=$&half rise=1 from=2u
  let strobe = floor((tflip - const.t0)/const.tb)
  if tflip < 0 | tflip > 6.8u | strobe < 1
    echo offset search failed in run $pass
    set found = 0
    break
  end
  let tsettled = tflip + 10n
  meas tran ramplow min v(outp) from=$&tsettled to=6.79u
  if ramplow < half
    echo outp fell again after the threshold in run $pass
    set found = 0
    break
  end
  let tafter  = const.t0 + strobe*const.tb
  let tbefore = tafter - const.tb
  meas tran vafter  find vdiff at=$&tafter
  meas tran vbefore find vdiff at=$&tbefore
  let middle = (vafter + vbefore)/2
  set center = "$&middle"
  let next = $pass + 1
  set pass = "$&next"
end

if $found = 1
  let offset = $center
  let offset_signed_mv = offset*1e3
  print offset_signed_mv
end
.endc

.end
