* ------------------------------------------------------------------
* wt_comp.spice  StrongARM comparator with SR latch
* ------------------------------------------------------------------
* Junction areas and perimeters (as, ad, ps, pd) are left at 0, so the
* PDK model computes them from w and ng.

* ------------------------------------------------------------------
* NOR gate of the SR latch
* ------------------------------------------------------------------
* Input a takes set or reset, input b the feedback. Only the feedback
* devices are sized per instance.
.subckt wt_comp_nor a b y avdd avss wpb=0.6u wnb=0.3u
xpa  mid  a  avdd  avdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pull-up, twice the nmos
xpb  y    b  mid   avdd  sg13_lv_pmos w={wpb} l=0.13u ng=1  $ set by the power-up skew
xna  y    a  avss  avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ drives 2 fF wire and one gate
xnb  y    b  avss  avss  sg13_lv_nmos w={wnb} l=0.13u ng=1  $ set by the power-up skew
.ends wt_comp_nor

* ------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------
* The input pair is NMOS. At ss and -20 C its threshold is about 0.28 V
* against 0.43 V for a PMOS, so an NMOS pair keeps gate drive across the
* whole 0.45 to 0.75 V common mode at 1.14 V. A PMOS pair would have
* 0.39 V of gate drive at the top of that range, below its threshold.
.subckt wt_comp inp inn clk outp outn ready avdd avss

* tail and input pair
xtail   tail    clk     avss  avss  sg13_lv_nmos w=1u    l=0.13u ng=1  $ strong switch, so the latch regenerates
xinp    dp      inp     tail  avss  sg13_lv_nmos w=4u    l=1u    ng=2  $ 4 um2, 2.8 mV pair sigma
xinn    dn      inn     tail  avss  sg13_lv_nmos w=4u    l=1u    ng=2  $ same

* regenerative latch
xlatnp  setb    resetb  dp    avss  sg13_lv_nmos w=1u    l=0.25u ng=1  $ fast regeneration, offset reaches the input reduced
xlatnn  resetb  setb    dn    avss  sg13_lv_nmos w=1u    l=0.25u ng=1  $ same
xlatpp  setb    resetb  avdd  avdd  sg13_lv_pmos w=1u    l=0.25u ng=1  $ loop gain well above one at balance
xlatpn  resetb  setb    avdd  avdd  sg13_lv_pmos w=1u    l=0.25u ng=1  $ same

* regeneration capacitors
* About 40 fF per latch node sets the regeneration time constant near a few ns.
* The decision window is 250 ns, and a latch faster than the simulator's step
* after the strobe edge is held on its balanced point by the implicit
* integration, so no decision is made in simulation.
xcrs    setb    avss  cap_cmim w=5.2u l=5.2u  $ 41 fF
xcrr    resetb  avss  cap_cmim w=5.2u l=5.2u  $ 41 fF

* precharge
xpresp  setb    clk     avdd  avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ restores setb in under 1 ns
xpresn  resetb  clk     avdd  avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ same
xpredp  dp      clk     avdd  avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ clears the pair drains, no memory
xpredn  dn      clk     avdd  avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ same

* isolation inverters
* Near balance setb and resetb fall together before they split. The
* inverters trip well below mid-rail, so the SR latch never sees set and
* reset together, and the StrongARM load does not depend on the last decision.
xisop   set     setb    avdd  avdd  sg13_lv_pmos w=0.22u l=0.5u  ng=1  $ weak pull-up for a low trip point
xison   set     setb    avss  avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ strong pull-down for a low trip point
xirsp   reset   resetb  avdd  avdd  sg13_lv_pmos w=0.22u l=0.5u  ng=1  $ same as set side
xirsn   reset   resetb  avss  avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ same as set side

* SR latch
* The feedback devices are skewed so that the latch powers up with q
* low (outp low). While AVDD rises the strobe is low, set and reset are
* low, and the strong pull-up on qbar wins.
xnorq     reset  qbar  q     avdd  avss  wt_comp_nor wpb=0.3u wnb=0.6u  $ weak up, strong down
xnorqbar  set    q     qbar  avdd  avss  wt_comp_nor wpb=1.2u wnb=0.2u  $ strong up, weak down

* output drivers
xdrvpp  outp    qbar    avdd  avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ 70 fF DAC and pin load, 0.5 ns edge
xdrvpn  outp    qbar    avss  avss  sg13_lv_nmos w=0.7u  l=0.13u ng=1  $ same
xdrvnp  outn    q       avdd  avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ equal to outp for matched edges
xdrvnn  outn    q       avss  avss  sg13_lv_nmos w=0.7u  l=0.13u ng=1  $ same

* ready
* Asserted only when an output driver agrees with the isolation inverter
* that set it, so the DAC never takes the bit before the SR latch has
* settled. Falls as soon as the StrongARM resets.
xrdpa   rdmid   set     avdd  avdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ AOI22, drives one inverter
xrdpb   rdmid   outp    avdd  avdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ same
xrdpc   readyb  reset   rdmid avdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ same
xrdpd   readyb  outn    rdmid avdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ same
xrdna   readyb  set     rdlow1 avss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ same
xrdnb   rdlow1  outp    avss  avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ same
xrdnc   readyb  reset   rdlow2 avss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ same
xrdnd   rdlow2  outn    avss  avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ same
xrdyp   ready   readyb  avdd  avdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ 10 fF enable input
xrdyn   ready   readyb  avss  avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ same

* wire loads
xwtail    tail    avss  cparasitic c=2f
xwdp      dp      avss  cparasitic c=2f
xwdn      dn      avss  cparasitic c=2f
xwsetb    setb    avss  cparasitic c=3f
xwresetb  resetb  avss  cparasitic c=3f
xwset     set     avss  cparasitic c=2f
xwreset   reset   avss  cparasitic c=2f
xwq       q       avss  cparasitic c=2f
xwqbar    qbar    avss  cparasitic c=2f
xwready   ready   avss  cparasitic c=2f
xwreadyb  readyb  avss  cparasitic c=2f

.ends wt_comp
