wt_bootsw testbench
* ------------------------------------------------------------------
* bootsw.sp  bootstrapped switch on-resistance, settling and off state
* ------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and clocks
vdd     avdd      0         {vdd}
vclk    clk_src   0         pulse(0 {vdd} 2u 1n 1n 1.978u 4u)
vclkb   clkb_src  0         pulse({vdd} 0 2u 1n 1n 1.978u 4u)
rclk    clk_src   clk       50
rclkb   clkb_src  clkb      50

* ---------------------------------------------------------------- input
* Period k holds one level from 4k+0.1 us through its off half and the
* on half that follows. Period 0 is the warm-up. Against the reference
* levels the off halves pair vin/out as 0.3/0.9, 0.9/0.3, 0.6/0.3 and
* 0.6/0.9.
vsig    sig       0         pwl(0 0.6  4.1u 0.6  4.101u 0.3  8.1u 0.3  8.101u 0.9
+                               12.1u 0.9  12.101u 0.6)
rsig    sig       vin       1k

* ---------------------------------------------------------------- reference drive in the off half
* The DAC node is joined to out 20 ns after clk falls and released
* 20 ns before clk rises, as the reference switches do.
vdac    dac       0         pwl(0 0.9  8u 0.9  8.001u 0.3  16u 0.3  16.001u 0.9)
rdac    dac       dac_sw    1k
vdacon  dac_on    0         pulse(1 0 1.979u 1n 1n 2.039u 4u)
sdac    dac_sw    out       dac_on    0    dacswitch
.model  dacswitch sw(vt=0.5 vh=0 ron=1 roff=1e12)

* ---------------------------------------------------------------- on-resistance probe
* A 50 uA loop current from out back to vin flows only through the
* switch, so the sampled charge is restored long before the phase ends.
itest   out       vin       pwl(0 0  6.9u 0  6.901u 50u  7.7u 50u  7.701u 0
+                               10.9u 0  10.901u 50u  11.7u 50u  11.701u 0
+                               14.9u 0  14.901u 50u  15.7u 50u  15.701u 0)

* ---------------------------------------------------------------- sampling capacitor
xcs     out       cs_bottom cap_cmim w=36.5u l=36.5u
rcm     cs_bottom cm        50
vcm     cm        0         {vcm}

* ---------------------------------------------------------------- device under test
xdut    vin out clk clkb avdd 0 wt_bootsw

.save v(vin) v(out) v(sig) v(dac_sw) v(clk) v(clkb) v(avdd) v(clk_src) v(clkb_src)
+     i(vdd) i(vclk) i(vclkb)
+     v(xdut.gate) v(xdut.boot_top) v(xdut.boot_bottom) v(xdut.pgate) v(xdut.discharge)

.tran 5n 18u

.control
define max2(a, b) ((a) + (b) + abs((a) - (b))) / 2
define min2(a, b) ((a) + (b) - abs((a) - (b))) / 2
run

* ---------------------------------------------------------------- waveforms
let vgate    = v(xdut.gate)
let vtop     = v(xdut.boot_top)
let vbottom  = v(xdut.boot_bottom)
let vpgate   = v(xdut.pgate)
let vdis     = v(xdut.discharge)
let vds      = v(vin) - v(out)
let vgs      = vgate - max2(v(vin), v(out))
let tracking = v(out) - v(sig)
let inleak   = abs(v(vin) - v(sig))
let outleak  = abs(v(out) - v(dac_sw))
let pavdd    = -v(avdd) * i(vdd)
let pclock   = -v(clk_src) * i(vclk) - v(clkb_src) * i(vclkb)

* ---------------------------------------------------------------- on-resistance
* Ron is the rise of the switch voltage 0.79 us into the probe current,
* against the same voltage just before the probe.
meas tran vds1_on  find vds at=7.69u
meas tran vds1_off find vds at=6.89u
meas tran vds2_on  find vds at=11.69u
meas tran vds2_off find vds at=10.89u
meas tran vds3_on  find vds at=15.69u
meas tran vds3_off find vds at=14.89u
let ron_0v3 = (vds1_on - vds1_off) / 50u
let ron_0v9 = (vds2_on - vds2_off) / 50u
let ron_0v6 = (vds3_on - vds3_off) / 50u

* ---------------------------------------------------------------- sampled value
* Tracking error 5 ns before clk falls, and the step on out 40 ns later
* while the far plate is still held. In the modulator the bottom plate
* opens first, so that step does not reach the sampled charge.
meas tran error1 find tracking at=7.975u
meas tran error2 find tracking at=11.975u
meas tran error3 find tracking at=15.975u
meas tran track1 find v(out) at=7.975u
meas tran track2 find v(out) at=11.975u
meas tran track3 find v(out) at=15.975u
meas tran hold1  find v(out) at=8.015u
meas tran hold2  find v(out) at=12.015u
meas tran hold3  find v(out) at=16.015u

* ---------------------------------------------------------------- boosted gate
meas tran vgs1 min vgs from=6.05u  to=7.975u
meas tran vgs2 min vgs from=10.05u to=11.975u
meas tran vgs3 min vgs from=14.05u to=15.975u

* ---------------------------------------------------------------- off state
* Windows open 100 ns after vin settles and close before the
* reference is released.
meas tran inleak1  max inleak  from=4.2u  to=5.97u
meas tran inleak2  max inleak  from=8.2u  to=9.97u
meas tran inleak3  max inleak  from=12.2u to=13.97u
meas tran inleak4  max inleak  from=16.2u to=17.97u
meas tran outleak1 max outleak from=4.2u  to=5.97u
meas tran outleak2 max outleak from=8.2u  to=9.97u
meas tran outleak3 max outleak from=12.2u to=13.97u
meas tran outleak4 max outleak from=16.2u to=17.97u

* ---------------------------------------------------------------- power
meas tran pavdd_avg  avg pavdd  from=4u to=16u
meas tran pclock_avg avg pclock from=4u to=16u

* ---------------------------------------------------------------- device stress
* Largest gate-source or gate-drain voltage of any device, and largest
* forward bias of any junction (NMOS to avss, PMOS wells on boot_top
* and avdd), over the whole run and over the off windows.
let stress = abs(vgate - v(out))
let stress = max2(stress, abs(vgate - v(vin)))
let stress = max2(stress, abs(vgate - vtop))
let stress = max2(stress, abs(vgate - v(avdd)))
let stress = max2(stress, abs(vgate - vbottom))
let stress = max2(stress, abs(vgate - vpgate))
let stress = max2(stress, abs(vpgate - vtop))
let stress = max2(stress, abs(v(clk) - vpgate))
let stress = max2(stress, abs(v(clk) - vbottom))
let stress = max2(stress, abs(v(clk) - v(avdd)))
let stress = max2(stress, abs(v(clkb) - vbottom))
let stress = max2(stress, abs(v(clkb) - vdis))
let stress = max2(stress, abs(v(clkb)))
let stress = max2(stress, abs(v(avdd) - vdis))
let forward = v(avdd) - vtop
let forward = max2(forward, vgate - vtop)
let forward = max2(forward, vpgate - v(avdd))
let forward = max2(forward, -v(out))
let forward = max2(forward, -v(vin))
let forward = max2(forward, -vgate)
let forward = max2(forward, -vbottom)
let forward = max2(forward, -vpgate)
let forward = max2(forward, -vdis)
meas tran stress_max  max stress  from=0.1u to=18u
meas tran forward_max max forward from=0.1u to=18u
meas tran forward1    max forward from=4.2u  to=5.97u
meas tran forward2    max forward from=8.2u  to=9.97u
meas tran forward3    max forward from=12.2u to=13.97u
meas tran forward4    max forward from=16.2u to=17.97u

* ---------------------------------------------------------------- figures
let ron_0v3_ohm        = ron_0v3
let ron_0v6_ohm        = ron_0v6
let ron_0v9_ohm        = ron_0v9
let ron_max_ohm        = max2(max2(ron_0v3, ron_0v6), ron_0v9)
let sample_error_mv    = max2(max2(abs(error1), abs(error2)), abs(error3)) * 1e3
let injection_mv       = max2(max2(abs(hold1 - track1), abs(hold2 - track2)), abs(hold3 - track3)) * 1e3
let vgs_min_v          = min2(min2(vgs1, vgs2), vgs3)
let off_in_mv          = max2(max2(inleak1, inleak2), max2(inleak3, inleak4)) * 1e3
let off_out_mv         = max2(max2(outleak1, outleak2), max2(outleak3, outleak4)) * 1e3
let off_leak_mv        = max2(off_in_mv, off_out_mv)
let power_uw           = (pavdd_avg + pclock_avg) * 1e6
let avdd_power_uw      = pavdd_avg * 1e6
let stress_max_v       = stress_max
let stress_over_avdd_v = stress_max - v(avdd)[0]
let forward_max_v      = forward_max
let forward_off_v      = max2(max2(forward1, forward2), max2(forward3, forward4))
print ron_0v3_ohm ron_0v6_ohm ron_0v9_ohm ron_max_ohm
print sample_error_mv injection_mv vgs_min_v off_leak_mv
print power_uw avdd_power_uw
print stress_max_v stress_over_avdd_v forward_max_v forward_off_v
.endc

.end
