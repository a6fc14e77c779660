wt_comp testbench: offset, decision time, errors and power
* ------------------------------------------------------------------
* comp.sp  wt_comp offset, delay, errors and power
* ------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
* Fast strobes every 100 ns from 2 us: 48 for the offset ramp, 4 for
* the decision time and 24 for the error set. Four strobes at the
* operating rate of 250 kHz follow from 10 us and give the power, and a
* fifth at 26 us sees 10 uV above the offset for the near-zero decision
* time, measured to ready.
* The ramp is centred on param center, which the control block moves
* from the coarse to the fine search.

.param center = 0
.param step   = 1m

* ------------------------------------------------------------------
* Supply and strobe
* ------------------------------------------------------------------
* AVDD ramps up with the strobe low, so the latch starts from its own
* power-up state rather than from an operating point.
vdd    avdd    0      pwl(0 0 1u {vdd})

vstrobefast  strobefast  0           pulse(0 {vdd} 2u  1n 1n 49n  100n 76)
vstrobeslow  strobe      strobefast  pulse(0 {vdd} 10u 1n 1n 249n 4u   5)
rstrobe      strobe      clk         50

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------
vdiff  diff  0  pwl(0 0
+   1.95u  {center-24*step}  6.75u  {center+24*step}
+   6.751u {center-10m}      6.85u  {center-10m}
+   6.851u {center+1m}       6.95u  {center+1m}
+   6.951u {center+10m}      7.05u  {center+10m}
+   7.051u {center-1m}       7.15u  {center-1m}
+   7.151u  10m   7.25u  10m   7.251u -10m   7.35u -10m   7.351u  10m
+   7.55u   10m   7.551u -10m  7.75u -10m    7.751u  10m  7.85u  10m
+   7.851u -10m   7.95u -10m   7.951u  10m   8.05u  10m   8.051u -10m
+   8.15u  -10m   8.151u  10m  8.35u  10m    8.351u -10m  8.55u -10m
+   8.551u  10m   8.65u  10m   8.651u -10m   8.75u -10m   8.751u  10m
+   8.85u   10m   8.851u -10m  8.95u -10m    8.951u  10m  9.15u  10m
+   9.151u -10m   9.35u -10m   9.351u  10m   9.45u  10m   9.451u -10m
+   9.7u   -10m   9.701u  10m  12u    10m    12.001u -10m
+   16u    -10m   16.001u 10m  20u    10m    20.001u -10m
+   24u    -10m   24.001u {center+10u}  30u {center+10u})

vcommon  common  0  pwl(0 {vcm}
+   7.15u {vcm}   7.151u 0.45   7.95u 0.45   7.951u {vcm}
+   8.75u {vcm}   8.751u 0.75   9.7u  0.75   9.701u {vcm})

epos   sourcep  common  diff 0  0.5
eneg   sourcen  common  diff 0 -0.5
rsrcp  sourcep  inp  10k
rsrcn  sourcen  inn  10k
xcinp  inp  0  cap_cmim w=20.8u l=20.8u
xcinn  inn  0  cap_cmim w=20.8u l=20.8u

* ------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------
xdut   inp inn clk outp outn ready avdd 0  wt_comp
xrdy   ready 0  cparasitic c=10f

* DAC switch gates on both outputs, bitstream pin on outp
xdacp  outp  0  cparasitic c=20f
xdacn  outn  0  cparasitic c=20f
xpin   outp  0  cparasitic c=50f

.save v(inp) v(inn) v(clk) v(outp) v(outn) v(avdd) v(ready) i(vdd)

.control
let t0    = 2u
let tb    = 100n
let tslow = 10u

* ------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------
* The first run ramps over +-24 mV in 1 mV steps, the second over
* +-1.2 mV in 0.05 mV steps around the first result. The third repeats
* the fine ramp around the second result, which places the +-1 mV
* strobes for the decision time, and runs on through the error set and
* the power. Results are carried in shell variables because every run
* opens a new plot.
set center = 0
set found  = 1
set pass   = 1
foreach rampstep 1m 0.05m 0.05m
  alterparam step = $rampstep
  alterparam center = $center
  reset
  if $pass < 3
    tran 0.5n 6.8u
  else
    tran 0.5n 30u
  end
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

* power-up state
  meas tran uppos find v(outp) at=1.9u
  meas tran upneg find v(outn) at=1.9u
  let powerup_errors = 0
  if uppos > half | upneg < half
    let powerup_errors = 1
  end

* decision time
  let trise = const.t0 + 49*const.tb - 10n
  let tfall = const.t0 + 51*const.tb - 10n
  let delayrise = -1
  let delayfall = -1
  meas tran delayrise trig v(clk) val=$&half rise=1 td=$&trise targ v(outp) val=$&half rise=1 td=$&trise
  meas tran delayfall trig v(clk) val=$&half rise=1 td=$&tfall targ v(outp) val=$&half fall=1 td=$&tfall

* error set
* Three common modes at 100 ns, then the 250 kHz strobes. Each output
* must hold its rail from 20 ns after the strobe (150 ns at 250 kHz)
* until the next one, across the reset edge. Where the decision repeats
* the previous one the window opens at the strobe itself, to catch a
* glitch during evaluation.
  let expect = vector(28)
  compose pattern values 1 0 1 1 0 0 1 0
  compose slowpattern values 1 0 1 0
  let index = 0
  while index < 24
    let expect[index] = pattern[index - 8*floor(index/8)]
    let index = index + 1
  end
  let index = 0
  while index < 4
    let expect[24 + index] = slowpattern[index]
    let index = index + 1
  end
  let errors   = 0
  let previous = 0
  let index    = 0
  while index < 28
    if index < 24
      let tstart = const.t0 + (52 + index)*const.tb
      let tstop  = tstart + 99n
      let tsettle = 20n
    else
      let tstart = const.tslow + (index - 24)*4u
      let tstop  = tstart + 3.95u
      let tsettle = 150n
    end
    if expect[index] ne previous
      let tstart = tstart + tsettle
    end
    meas tran lowpos  min v(outp) from=$&tstart to=$&tstop
    meas tran highpos max v(outp) from=$&tstart to=$&tstop
    meas tran lowneg  min v(outn) from=$&tstart to=$&tstop
    meas tran highneg max v(outn) from=$&tstart to=$&tstop
    if expect[index] = 1
      if lowpos < 0.9*supply | highneg > 0.1*supply
        let errors = errors + 1
      end
    else
      if highpos > 0.1*supply | lowneg < 0.9*supply
        let errors = errors + 1
      end
    end
    let previous = expect[index]
    let index = index + 1
  end

* power over four 250 kHz periods
  meas tran charge integ i(vdd) from=9.8u to=25.8u
  let power = -charge*supply/16u

  let offset_mv        = abs(offset)*1e3
  let offset_signed_mv = offset*1e3
  let power_uw         = power*1e6
  print offset_mv offset_signed_mv
  if delayrise > 0 & delayrise < 45n & delayfall > 0 & delayfall < 45n
    let delay_ns = delayrise*1e9
    if delayfall > delayrise
      let delay_ns = delayfall*1e9
    end
    print delay_ns
  else
    echo decision time not measured
  end
  print power_uw errors powerup_errors

* near-zero input, 10 uV above the offset, strobed at 26 us
  let near_ready = -1
  meas tran near_ready trig v(clk) val=$&half rise=1 td=25.9u targ v(ready) val=$&half rise=1 td=25.9u
  if near_ready > 0 & near_ready < 250n
    let near_decision_ns = near_ready*1e9
    print near_decision_ns
  else
    echo near-zero input: no ready within the strobe
  end

end
.endc

.end
