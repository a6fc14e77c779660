* ------------------------------------------------------------------
* wt_clkgen.spice  divider, non-overlapping phases, CLS sub-phases
* ------------------------------------------------------------------
* Junction areas and perimeters (as, ad, ps, pd) are left at 0, so the
* PDK model computes them from w and ng.

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------
.subckt wt_clkgen_inv a y avdd avss wn=0.3u nlength=0.13u wp=0.6u plength=0.13u
xp y a avdd avdd sg13_lv_pmos w={wp} l={plength} ng=1  $ set per instance
xn y a avss avss sg13_lv_nmos w={wn} l={nlength} ng=1  $ set per instance
.ends wt_clkgen_inv

.subckt wt_clkgen_nand2 a b y avdd avss wn=0.6u wp=0.6u nlength=0.13u
xpa y   a avdd avdd sg13_lv_pmos w={wp} l=0.13u     ng=1  $ set per instance
xpb y   b avdd avdd sg13_lv_pmos w={wp} l=0.13u     ng=1  $ same
xna y   a mid  avss sg13_lv_nmos w={wn} l={nlength} ng=1  $ series pair, set per instance
xnb mid b avss avss sg13_lv_nmos w={wn} l={nlength} ng=1  $ same
.ends wt_clkgen_nand2

.subckt wt_clkgen_nand3 a b c y avdd avss wn=0.9u wp=0.6u
xpa y    a avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ set per instance
xpb y    b avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xpc y    c avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y    a mid1 avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ series stack of three, set per instance
xnb mid1 b mid2 avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xnc mid2 c avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
.ends wt_clkgen_nand3

.subckt wt_clkgen_nor2 a b y avdd avss wn=0.3u wp=1.2u
xpa mid a avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pair, set per instance
xpb y   b mid  avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y   a avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ set per instance
xnb y   b avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
.ends wt_clkgen_nor2

.subckt wt_clkgen_nor3 a b c y avdd avss wn=0.3u wp=1.8u
xpa mid1 a avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ series stack of three, set per instance
xpb mid2 b mid1 avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xpc y    c mid2 avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y    a avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ set per instance
xnb y    b avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xnc y    c avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
.ends wt_clkgen_nor3

* y = not(a1 a2 + b)
.subckt wt_clkgen_aoi21 a1 a2 b y avdd avss
xpa1 mid a1 avdd avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ two in series, 40 fF pdib in a few ns
xpa2 mid a2 avdd avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same
xpb  y   b  mid  avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same
xna1 y   a1 low  avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ series pair, 40 fF pdib in a few ns
xna2 low a2 avss avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ same
xnb  y   b  avss avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ asserts reset into 40 fF pdib at once
.ends wt_clkgen_aoi21

.subckt wt_clkgen_tg a b en enb avdd avss
xn a en  b avss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ latch node of a few fF, speed does not matter
xp a enb b avdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ same
.ends wt_clkgen_tg

* ------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------
.subckt wt_clkgen clk pd p1 p1b p1d p1db p2 p2b p2d p2db e1 e1b n1 n1b l1 l1b
+ e2 e2b n2 n2b sj sjb stb vw vwb dac dacb pdi pdib avdd avss

* input clock
xclkb   clk clkb avdd avss wt_clkgen_inv wn=0.5u wp=1u         $ four transmission gates, synchronizer and l1

* power-down synchronizer
* pdi follows pd while clk is high and holds while clk is low, so the
* divider leaves reset in the clock-high half, well away from its edge.
* pd also sets pdi directly, which gives the divider a state on a supply
* ramp. The synchronized reset is the integrator power-down itself.
xsync   pdi clkb pd pdib avdd avss wt_clkgen_aoi21
xpdi    pdib pdi avdd avss wt_clkgen_inv wn=0.4u wp=0.8u       $ 40 fF pdi plus six reset gates

* divide by two, master transparent while clk is low
xmin    q        master   clkb clk  avdd avss wt_clkgen_tg
xmnor   master   pdi      m    avdd avss wt_clkgen_nor2 wn=0.3u wp=0.6u  $ m drives e2 and delay, a few fF
xminv   m        mb       avdd avss wt_clkgen_inv wn=0.3u wp=0.6u        $ mb drives e1
xmfb    mb       master   clk  clkb avdd avss wt_clkgen_tg

* slave, transparent while clk is high
* qb falls slowly, so that p2 ends at least 5 ns after l1, which ends on
* clk itself. q restores the edge before it reaches p2.
xsin    m        slave    clk  clkb avdd avss wt_clkgen_tg
xsnand  slave    pdib     qb   avdd avss wt_clkgen_nand2 wn=0.15u nlength=3u wp=0.6u  $ weak pull-down for the l1 to p2 gap
xqbcap  qb       avss     cap_cmim w=4.7u l=4.7u                                        $ 33 fF with xsnand
xsinv   qb       q        avdd avss wt_clkgen_inv wn=0.4u wp=0.8u        $ q drives p2 gate and master
xsfb    q        slave    clkb clk  avdd avss wt_clkgen_tg

* run flag
* p2, sj and n1 are held until the first phase 1 after reset has begun,
* because the divider leaves reset in its phase 2 state.
xrunset p1r  run  runb avdd avss wt_clkgen_nor2 wn=0.3u wp=0.6u   $ latch only
xrunrst pdi  runb run  avdd avss wt_clkgen_nor2 wn=0.3u wp=0.6u   $ latch only

* ------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------
* Each delay is a long-channel inverter on a mim capacitor followed by a
* small inverter, so that no slow ramp reaches a large gate.
xp1nor  qb     p2g    p1     avdd avss wt_clkgen_nor2 wn=1u wp=4u   $ 150 fF p1 in about 1 ns
xp1inv  p1     p1b    avdd avss wt_clkgen_inv wn=1u wp=2u           $ 150 fF p1b in under 1 ns

* p1d, late fall
xp1ds   p1     p1dslow avdd avss wt_clkgen_inv wn=0.3u wp=0.15u plength=2u  $ 20 ns fall delay at ss
xp1dc   p1dslow avss   cap_cmim w=6u l=6u                                     $ 54 fF with xp1ds
xp1dl   p1dslow p1late avdd avss wt_clkgen_inv wn=0.3u wp=0.6u              $ only gate on the slow node
xp1db   p1late p1db    avdd avss wt_clkgen_inv wn=0.6u wp=1.2u              $ 80 fF p1db
xp1d    p1db   p1d     avdd avss wt_clkgen_inv wn=0.6u wp=1.2u              $ 80 fF p1d

* guard for p2, late fall of p1d
xp1gs   p1d    p1gslow avdd avss wt_clkgen_inv wn=0.3u wp=0.15u plength=2u  $ p1d to p2 gap of 20 ns at ss
xp1gc   p1gslow avss   cap_cmim w=6u l=6u                                     $ 54 fF with xp1gs
xp1g    p1gslow p1g    avdd avss wt_clkgen_inv wn=0.3u wp=0.6u              $ only gate on the slow node

* p1 with a late rise, for e2 and the run flag
xp1rs   p1     p1rslow avdd avss wt_clkgen_inv wn=0.15u nlength=4u wp=0.3u  $ e2 guard of 11 ns at ss
xp1rc   p1rslow avss   cap_cmim w=6u l=6u                                     $ 54 fF with xp1rs
xp1r    p1rslow p1r    avdd avss wt_clkgen_inv wn=0.3u wp=0.6u              $ only gate on the slow node

* ------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------
xp2nor  q      p1g    runb   p2   avdd avss wt_clkgen_nor3 wn=1u wp=6u  $ 150 fF p2 in about 1 ns
xp2inv  p2     p2b    avdd avss wt_clkgen_inv wn=1u wp=2u               $ 150 fF p2b and the DAC ramp

xp2ds   p2     p2dslow avdd avss wt_clkgen_inv wn=0.3u wp=0.15u plength=2u  $ 20 ns fall delay at ss
xp2dc   p2dslow avss   cap_cmim w=6u l=6u                                     $ 54 fF with xp2ds
xp2dl   p2dslow p2late avdd avss wt_clkgen_inv wn=0.3u wp=0.6u              $ only gate on the slow node
xp2db   p2late p2db    avdd avss wt_clkgen_inv wn=0.6u wp=1.2u              $ 80 fF p2db
xp2d    p2db   p2d     avdd avss wt_clkgen_inv wn=0.6u wp=1.2u              $ 80 fF p2d

xp2gs   p2d    p2gslow avdd avss wt_clkgen_inv wn=0.3u wp=0.15u plength=2u  $ p2d to p1 gap of 20 ns at ss
xp2gc   p2gslow avss   cap_cmim w=6u l=6u                                     $ 54 fF with xp2gs
xp2g    p2gslow p2g    avdd avss wt_clkgen_inv wn=0.3u wp=0.6u              $ only gate on the slow node

xp2rs   p2     p2rslow avdd avss wt_clkgen_inv wn=0.15u nlength=4u wp=0.3u  $ e1 guard of 11 ns at ss
xp2rc   p2rslow avss   cap_cmim w=6u l=6u                                     $ 54 fF with xp2rs
xp2r    p2rslow p2r    avdd avss wt_clkgen_inv wn=0.3u wp=0.6u              $ only gate on the slow node

* ------------------------------------------------------------------
* Estimate and level-shift sub-phases
* ------------------------------------------------------------------
* divider master delayed on both edges, for the guards after e1 and e2
xmds    m      mslow  avdd avss wt_clkgen_inv wn=0.15u nlength=3u wp=0.3u plength=2u  $ 10 to 14 ns at ss
xmdc    mslow  avss   cap_cmim w=7u l=7u                                               $ 74 fF with xmds
xmd     mslow  md     avdd avss wt_clkgen_inv wn=0.3u wp=0.6u                        $ three gate loads

xe1nand p2r    mb     e1b   avdd avss wt_clkgen_nand2 wn=1u wp=0.8u      $ 60 fF e1b
xe1inv  e1b    e1     avdd avss wt_clkgen_inv wn=0.5u wp=1u              $ 60 fF e1
xe2nand p1r    m      e2b   avdd avss wt_clkgen_nand2 wn=1u wp=0.8u      $ 60 fF e2b
xe2inv  e2b    e2     avdd avss wt_clkgen_inv wn=0.5u wp=1u              $ 60 fF e2

xl1nand md     clkb   p2    l1b  avdd avss wt_clkgen_nand3 wn=1.5u wp=0.8u  $ 60 fF l1b
xl1inv  l1b    l1     avdd avss wt_clkgen_inv wn=0.5u wp=1u              $ 60 fF l1

xn1nor  p1     md     runb  n1b  avdd avss wt_clkgen_nor3 wn=0.5u wp=3u   $ 60 fF n1b through three pmos
xn1inv  n1b    n1     avdd avss wt_clkgen_inv wn=0.5u wp=1u              $ 60 fF n1
xn2nand p2b    md     n2    avdd avss wt_clkgen_nand2 wn=1u wp=0.8u      $ 60 fF n2
xn2inv  n2     n2b    avdd avss wt_clkgen_inv wn=0.5u wp=1u              $ 60 fF n2b

* ------------------------------------------------------------------
* DAC edge
* ------------------------------------------------------------------
* The ramp falls from avdd through rppd, and a detector with a weak pmos
* trips low on it. Its trip point rises at the slow corner, which cancels
* about half of the rppd and mim spread.
xdacr   p2b     dacramp avss rppd w=0.5u l=385u                     $ 200 kohm
xdacc   dacramp avss    cap_cmim w=30.5u l=30.5u                      $ 1.4 pF, 300 ns after p2 at tt
xdacdet dacramp dacx    avdd avss wt_clkgen_inv wn=0.15u nlength=1u wp=0.15u plength=1u  $ small crossbar current on the slow ramp
xdacsh  dacx    dacxb   avdd avss wt_clkgen_inv wn=0.3u wp=0.6u     $ sharpens the edge
xdacds  dacxb   dacslow avdd avss wt_clkgen_inv wn=0.3u wp=0.15u plength=2u  $ dac 12 ns after vw at ss
xdacdc  dacslow avss    cap_cmim w=5u l=5u                            $ 38 fF with xdacds
xdacdl  dacslow dacxdb  avdd avss wt_clkgen_inv wn=0.3u wp=0.6u     $ only gate on the slow node

xvwnand p2      dacxb   vwb  avdd avss wt_clkgen_nand2 wn=1u wp=0.8u  $ 60 fF vwb
xvwinv  vwb     vw      avdd avss wt_clkgen_inv wn=0.5u wp=1u         $ 60 fF vw
xdacnor p2b     dacxdb  dac  avdd avss wt_clkgen_nor2 wn=0.5u wp=2u   $ 60 fF dac through two pmos
xdacinv dac     dacb    avdd avss wt_clkgen_inv wn=0.5u wp=1u         $ 60 fF dacb

* ------------------------------------------------------------------
* Sum join and strobe
* ------------------------------------------------------------------
xsjnand p1db    dacxb   run  sjb  avdd avss wt_clkgen_nand3 wn=1.5u wp=0.8u  $ 60 fF sjb
xsjinv  sjb     sj      avdd avss wt_clkgen_inv wn=0.5u wp=1u                $ 60 fF sj

* same falling ramp and detector as the DAC edge, timed from p1
xstbr   p1      stbramp avss rppd w=0.5u l=385u                     $ 200 kohm
xstbc   stbramp avss    cap_cmim w=12.1u l=12.1u                      $ 0.22 pF, 50 ns after p1 at tt
xstbdet stbramp stbraw  avdd avss wt_clkgen_inv wn=0.15u nlength=1u wp=0.15u plength=1u  $ small crossbar current on the slow ramp
xstbnd  stbraw  sj      stbn avdd avss wt_clkgen_nand2 wn=0.4u wp=0.4u  $ strobe waits for sj
xstbinv stbn    stb     avdd avss wt_clkgen_inv wn=0.5u wp=1u           $ 30 fF comparator clock in about 1 ns

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
xwclkb  clkb    avss cparasitic c=3f
xwq     q       avss cparasitic c=3f
xwqb    qb      avss cparasitic c=3f
xwm     m       avss cparasitic c=3f
xwmb    mb      avss cparasitic c=3f
xwmd    md      avss cparasitic c=3f
xwrun   run     avss cparasitic c=3f
xwrunb  runb    avss cparasitic c=3f
xwdacx  dacxb   avss cparasitic c=3f
xwdetdac dacx    avss cparasitic c=3f
xwstbraw stbraw  avss cparasitic c=3f
xwstbn   stbn    avss cparasitic c=3f
xwdacxdb dacxdb  avss cparasitic c=3f
xwp1late p1late  avss cparasitic c=3f
xwp2late p2late  avss cparasitic c=3f
xwp1g    p1g     avss cparasitic c=3f
xwp2g    p2g     avss cparasitic c=3f
xwp1r    p1r     avss cparasitic c=3f
xwp2r    p2r     avss cparasitic c=3f
xwmaster master  avss cparasitic c=3f
xwslave  slave   avss cparasitic c=3f
xwp1    p1      avss cparasitic c=5f
xwp1b   p1b     avss cparasitic c=5f
xwp1d   p1d     avss cparasitic c=4f
xwp1db  p1db    avss cparasitic c=4f
xwp2    p2      avss cparasitic c=5f
xwp2b   p2b     avss cparasitic c=5f
xwp2d   p2d     avss cparasitic c=4f
xwp2db  p2db    avss cparasitic c=4f
xwe1    e1      avss cparasitic c=3f
xwe1b   e1b     avss cparasitic c=3f
xwn1    n1      avss cparasitic c=3f
xwn1b   n1b     avss cparasitic c=3f
xwl1    l1      avss cparasitic c=3f
xwl1b   l1b     avss cparasitic c=3f
xwe2    e2      avss cparasitic c=3f
xwe2b   e2b     avss cparasitic c=3f
xwn2    n2      avss cparasitic c=3f
xwn2b   n2b     avss cparasitic c=3f
xwsj    sj      avss cparasitic c=3f
xwsjb   sjb     avss cparasitic c=3f
xwstb   stb     avss cparasitic c=3f
xwvw    vw      avss cparasitic c=3f
xwvwb   vwb     avss cparasitic c=3f
xwdac   dac     avss cparasitic c=3f
xwdacb  dacb    avss cparasitic c=3f
xwpdi   pdi     avss cparasitic c=5f
xwpdib  pdib    avss cparasitic c=5f

.ends wt_clkgen
