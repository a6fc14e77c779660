* ------------------------------------------------------------------
* wt_int2.spice  second integrator, floating inverter amplifier with CLS
* ------------------------------------------------------------------
* Junction areas are left at zero so the kit model derives them from w and ng.
* Wire loads are estimates (cparasitic) until the block is drawn.

.subckt wt_int2 inp inn vcm outp outn p1 p1b p2 p2b p2d p2db e2 e2b n2 n2b pdi pdib avdd avss

* ---------------------------------------------------------------- top-plate switches
* The input plate follows v1 in phase 2 and returns to vcm in phase 1.
* It must not move before the input reset has closed, so it uses p2d.
xtipn tp   p2d  inp  avss sg13_lv_nmos w=0.5u l=0.13u  $ 0.25 pF settles in ns
xtipp tp   p2db inp  avdd sg13_lv_pmos w=0.5u l=0.13u
xtinn tn   p2d  inn  avss sg13_lv_nmos w=0.5u l=0.13u
xtinp tn   p2db inn  avdd sg13_lv_pmos w=0.5u l=0.13u
xtcpn tp   p1   vcm  avss sg13_lv_nmos w=0.5u l=0.13u
xtcpp tp   p1b  vcm  avdd sg13_lv_pmos w=0.5u l=0.13u
xtcnn tn   p1   vcm  avss sg13_lv_nmos w=0.5u l=0.13u
xtcnp tn   p1b  vcm  avdd sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------- sampling and integrating capacitors
xcsp  gp   tp   cap_cmim w=12.8u l=12.8u   $ Cs2 0.25 pF
xcsn  gn   tn   cap_cmim w=12.8u l=12.8u   $ Cs2 0.25 pF
xcip  gp   outp cap_cmim w=18.2u l=18.2u   $ Ci2 0.5 pF, a2 = 0.5
xcin  gn   outn cap_cmim w=18.2u l=18.2u   $ Ci2 0.5 pF

* ---------------------------------------------------------------- input reset (bottom-plate sampling)
xrgpn gp   p2   vcm  avss sg13_lv_nmos w=0.3u l=0.13u  $ minimum width, 0.25 pF sampling capacitor
xrgpp gp   p2b  vcm  avdd sg13_lv_pmos w=0.3u l=0.13u
xrgnn gn   p2   vcm  avss sg13_lv_nmos w=0.3u l=0.13u
xrgnp gn   p2b  vcm  avdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------------------------------------------------------- reservoir
xcres rt   rb   cap_cmim w=115u l=115u     $ Cres2 20 pF, keeps about 0.8 V across the inverters at ff
xchp  rt   p2b  avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ 20 pF in about 100 ns, limits the AVDD inrush
xchn  rb   p2   avss avss sg13_lv_nmos w=0.3u l=0.13u  $ matches the top-plate recharge
xcop  st   p1b  rt   avdd sg13_lv_pmos w=8u l=0.13u    $ low series resistance at the start of amplification
xcon  sb   p1   rb   avss sg13_lv_nmos w=4u l=0.13u

* ---------------------------------------------------------------- inverters
* PMOS wells sit on the floating source node, never on AVDD.
xmpp  vop  gp   st   st   sg13_lv_pmos w=2u l=4u  $ long L for intrinsic gain, small gate load on Ci2
xmnp  vop  gp   sb   avss sg13_lv_nmos w=2u l=4u  $ offset is shaped by the first integrator
xmpn  von  gn   st   st   sg13_lv_pmos w=2u l=4u  $ matched to xmpp
xmnn  von  gn   sb   avss sg13_lv_nmos w=2u l=4u  $ matched to xmnp

* ---------------------------------------------------------------- correlated level shifting
xccp  outp ap   cap_cmim w=29.4u l=29.4u   $ Ccls2 1.3 pF, twice the level-shift load for gain
xccn  outn an   cap_cmim w=29.4u l=29.4u   $ Ccls2 1.3 pF
xsepn vop  e2   outp avss sg13_lv_nmos w=0.5u l=0.13u  $ estimate path
xsepp vop  e2b  outp avdd sg13_lv_pmos w=0.5u l=0.13u
xsenn von  e2   outn avss sg13_lv_nmos w=0.5u l=0.13u
xsenp von  e2b  outn avdd sg13_lv_pmos w=0.5u l=0.13u
xsapn ap   e2   vcm  avss sg13_lv_nmos w=0.3u l=0.13u  $ Ccls plate to vcm in estimate
xsapp ap   e2b  vcm  avdd sg13_lv_pmos w=0.3u l=0.13u
xsann an   e2   vcm  avss sg13_lv_nmos w=0.3u l=0.13u
xsanp an   e2b  vcm  avdd sg13_lv_pmos w=0.3u l=0.13u
xslpn ap   n2   vop  avss sg13_lv_nmos w=0.3u l=0.13u  $ Ccls plate to vo outside estimate
xslpp ap   n2b  vop  avdd sg13_lv_pmos w=0.3u l=0.13u
xslnn an   n2   von  avss sg13_lv_nmos w=0.3u l=0.13u
xslnp an   n2b  von  avdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------------------------------------------------------- common-mode element
* Ccm joins the output in the estimate half only and is emptied to vcm in the
* level shift and phase 2, so the level shift still sees only its real load.
* The residual common mode is the push per period over Ccm plus the load.
xcmp  cp   vcm  cap_cmim w=25.7u l=25.7u   $ Ccm 1 pF, 15 fC own push plus 12.5 fC from int1
xcmn  cn   vcm  cap_cmim w=25.7u l=25.7u   $ Ccm 1 pF
xkcpn cp   e2   outp avss sg13_lv_nmos w=0.5u l=0.13u  $ 1 pF in about 10 ns
xkcpp cp   e2b  outp avdd sg13_lv_pmos w=0.5u l=0.13u
xkcnn cn   e2   outn avss sg13_lv_nmos w=0.5u l=0.13u
xkcnp cn   e2b  outn avdd sg13_lv_pmos w=0.5u l=0.13u
xzcpn cp   n2   vcm  avss sg13_lv_nmos w=0.3u l=0.13u  $ 3 us to empty, minimum size
xzcpp cp   n2b  vcm  avdd sg13_lv_pmos w=0.3u l=0.13u
xzcnn cn   n2   vcm  avss sg13_lv_nmos w=0.3u l=0.13u
xzcnp cn   n2b  vcm  avdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------------------------------------------------------- power-down
xpdpn gp   pdi  outp avss sg13_lv_nmos w=0.3u l=0.13u  $ shorts Ci2
xpdpp gp   pdib outp avdd sg13_lv_pmos w=0.3u l=0.13u
xpdnn gn   pdi  outn avss sg13_lv_nmos w=0.3u l=0.13u
xpdnp gn   pdib outn avdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------------------------------------------------------- wire loads
xwtp  tp   avss cparasitic c=5f
xwtn  tn   avss cparasitic c=5f
xwgp  gp   avss cparasitic c=5f
xwgn  gn   avss cparasitic c=5f
xwop  vop  avss cparasitic c=5f
xwon  von  avss cparasitic c=5f
xwap  ap   avss cparasitic c=3f
xwan  an   avss cparasitic c=3f
xwst  st   avss cparasitic c=8f
xwsb  sb   avss cparasitic c=8f
xwotp outp avss cparasitic c=10f
xwotn outn avss cparasitic c=10f
xwcp  cp   avss cparasitic c=3f
xwcn  cn   avss cparasitic c=3f
.ends wt_int2
