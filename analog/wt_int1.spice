* ------------------------------------------------------------------
* wt_int1.spice  first integrator, floating inverter amplifier with CLS
* ------------------------------------------------------------------
* Junction areas are left at zero so the kit model derives them from w and ng.
* Wire loads are estimates (cparasitic) until the block is drawn.

.subckt wt_int1 inp inn vcm outp outn p1 p1b p2 p2b e1 e1b n1 n1b pdi pdib avdd avss

* ---------------------------------------------------------------- sampling and integrating capacitors
* Top plate (PLUS) faces the amplifier input, the bottom plate the driven side.
xcsp  gp   inp  cap_cmim w=36.5u l=36.5u   $ Cs1 2 pF, sets kT/C near 9 uV in band
xcsn  gn   inn  cap_cmim w=36.5u l=36.5u   $ Cs1 2 pF
xcip  gp   outp cap_cmim w=73u   l=73u     $ Ci1 8 pF, a1 = Cs1/Ci1 = 0.25
xcin  gn   outn cap_cmim w=73u   l=73u     $ Ci1 8 pF

* ---------------------------------------------------------------- input reset (bottom-plate sampling)
xrgpn gp   p1   vcm  avss sg13_lv_nmos w=0.6u l=0.13u  $ small, charge injection under 0.3 fC
xrgpp gp   p1b  vcm  avdd sg13_lv_pmos w=0.6u l=0.13u  $ PMOS half keeps the TG on at 1.14 V
xrgnn gn   p1   vcm  avss sg13_lv_nmos w=0.6u l=0.13u  $ mirror of the p side
xrgnp gn   p1b  vcm  avdd sg13_lv_pmos w=0.6u l=0.13u  $ mirror of the p side

* ---------------------------------------------------------------- reservoir
xcres rt   rb   cap_cmim w=115u l=115u     $ Cres1 20 pF, shared by both inverters
xchp  rt   p1b  avdd avdd sg13_lv_pmos w=1u l=0.13u    $ 20 pF in about 50 ns, small enough to limit the AVDD inrush
xchn  rb   p1   avss avss sg13_lv_nmos w=0.5u l=0.13u  $ matches the top-plate recharge
xcop  st   p2b  rt   avdd sg13_lv_pmos w=16u l=0.13u   $ low series resistance at the start of amplification
xcon  sb   p2   rb   avss sg13_lv_nmos w=8u l=0.13u    $ same for the NMOS sources

* ---------------------------------------------------------------- inverters
* PMOS wells sit on the floating source node, never on AVDD.
* The PMOS is made stronger than the NMOS so that the trip point sits near
* vcm. With equal devices the reservoir floats about 0.1 V above mid-supply
* while it amplifies, and the charge that lifts the parasitics of st and sb
* is drawn from the outputs.
xmpp  vop  gp   st   st   sg13_lv_pmos w=24u l=3u ng=2  $ 72 um2 for offset, trip point near vcm
xmnp  vop  gp   sb   avss sg13_lv_nmos w=8u l=6u ng=2   $ 48 um2 for offset, long L for intrinsic gain
xmpn  von  gn   st   st   sg13_lv_pmos w=24u l=3u ng=2  $ matched to xmpp
xmnn  von  gn   sb   avss sg13_lv_nmos w=8u l=6u ng=2   $ matched to xmnp

* ---------------------------------------------------------------- correlated level shifting
* Estimate: vo drives out directly and Ccls stores out - vcm.
* Level shift: Ccls sits between vo and out, so vo settles back near vcm.
* Phase 1: Ccls floats on ap, so out carries only Ci1 and the input reset
* cannot move Ci1's charge through the floating inverters.
* In the estimate Ccls charges through the estimate switch and its plate
* switch in series. Near vcm their gates have only 0.54 V of drive at ss, where
* a 1u TG is about 50 kohm. Both are 8u (about 6.5 kohm each at ss), so Ccls
* settles in about 160 ns of the 950 ns estimate. Narrower switches leave
* Ccls unsettled at ss and cost more than 15 dB of gain there.
xccp  outp ap   cap_cmim w=89.4u l=89.4u   $ Ccls1 12 pF, lambda near 0.8 in level shift
xccn  outn an   cap_cmim w=89.4u l=89.4u   $ Ccls1 12 pF
xsepn vop  e1   outp avss sg13_lv_nmos w=8u l=0.13u    $ estimate path, Ccls charge
xsepp vop  e1b  outp avdd sg13_lv_pmos w=8u l=0.13u
xsenn von  e1   outn avss sg13_lv_nmos w=8u l=0.13u
xsenp von  e1b  outn avdd sg13_lv_pmos w=8u l=0.13u
xsapn ap   e1   vcm  avss sg13_lv_nmos w=8u l=0.13u    $ Ccls plate to vcm in estimate
xsapp ap   e1b  vcm  avdd sg13_lv_pmos w=8u l=0.13u
xsann an   e1   vcm  avss sg13_lv_nmos w=8u l=0.13u
xsanp an   e1b  vcm  avdd sg13_lv_pmos w=8u l=0.13u
xslpn ap   n1   vop  avss sg13_lv_nmos w=2u l=0.13u    $ Ccls plate to vo, 26 kohm at ss
xslpp ap   n1b  vop  avdd sg13_lv_pmos w=2u l=0.13u
xslnn an   n1   von  avss sg13_lv_nmos w=2u l=0.13u
xslnp an   n1b  von  avdd sg13_lv_pmos w=2u l=0.13u

* ---------------------------------------------------------------- common-mode charge
* Ccm joins the output in the estimate only and is emptied to vcm the rest
* of the period, so it takes the pushed charge without loading the level
* shift. The residual common mode is Q / (Ccm + Cs2).
xcmp  mp   vcm  cap_cmim w=31.6u l=31.6u   $ Ccm 1.5 pF, 50 fC push held to about 30 mV
xcmn  mn   vcm  cap_cmim w=31.6u l=31.6u   $ Ccm 1.5 pF
xkpn  mp   e1   outp avss sg13_lv_nmos w=1u l=0.13u    $ 1.5 pF in under 100 ns at ss
xkpp  mp   e1b  outp avdd sg13_lv_pmos w=1u l=0.13u
xknn  mn   e1   outn avss sg13_lv_nmos w=1u l=0.13u
xknp  mn   e1b  outn avdd sg13_lv_pmos w=1u l=0.13u
xzpn  mp   n1   vcm  avss sg13_lv_nmos w=0.5u l=0.13u  $ empties Ccm in the level shift
xzpp  mp   n1b  vcm  avdd sg13_lv_pmos w=0.5u l=0.13u
xznn  mn   n1   vcm  avss sg13_lv_nmos w=0.5u l=0.13u
xznp  mn   n1b  vcm  avdd sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------- power-down
xpdpn gp   pdi  outp avss sg13_lv_nmos w=0.3u l=0.13u  $ shorts Ci1, speed is irrelevant
xpdpp gp   pdib outp avdd sg13_lv_pmos w=0.3u l=0.13u
xpdnn gn   pdi  outn avss sg13_lv_nmos w=0.3u l=0.13u
xpdnp gn   pdib outn avdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------------------------------------------------------- wire loads
xwgp  gp   avss cparasitic c=10f
xwgn  gn   avss cparasitic c=10f
xwop  vop  avss cparasitic c=8f
xwon  von  avss cparasitic c=8f
xwap  ap   avss cparasitic c=5f
xwan  an   avss cparasitic c=5f
xwst  st   avss cparasitic c=15f
xwsb  sb   avss cparasitic c=15f
xwotp outp avss cparasitic c=15f
xwotn outn avss cparasitic c=15f
xwmp  mp   avss cparasitic c=5f
xwmn  mn   avss cparasitic c=5f
.ends wt_int1
