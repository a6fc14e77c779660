* ------------------------------------------------------------------
* wt_clkgen.spice  edge-timed phase and DAC enable generator
* ------------------------------------------------------------------
* Junction areas and perimeters (as, ad, ps, pd) are left at 0, so the
* PDK model computes them from w and ng.

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------
.subckt wt_clkgen_inv a y avdd avss wn=0.3u nlength=0.13u wp=0.6u plength=0.13u
xp  y    a    avdd avdd sg13_lv_pmos w={wp} l={plength} ng=1  $ set per instance
xn  y    a    avss avss sg13_lv_nmos w={wn} l={nlength} ng=1  $ set per instance
.ends wt_clkgen_inv

.subckt wt_clkgen_nand2 a b y avdd avss wn=0.6u wp=0.6u
xpa y    a    avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ set per instance
xpb y    b    avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y    a    mid  avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ series pair, set per instance
xnb mid  b    avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
.ends wt_clkgen_nand2

.subckt wt_clkgen_nor2 a b y avdd avss wn=0.3u wp=1.2u
xpa mid  a    avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pair, set per instance
xpb y    b    mid  avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y    a    avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ set per instance
xnb y    b    avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
.ends wt_clkgen_nor2

.subckt wt_clkgen_nor3 a b c y avdd avss wn=0.3u wp=1.8u
xpa mid1 a    avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ series stack of three, set per instance
xpb mid2 b    mid1 avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xpc y    c    mid2 avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y    a    avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ set per instance
xnb y    b    avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xnc y    c    avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
.ends wt_clkgen_nor3

* y = not(a1 a2 + b)
.subckt wt_clkgen_aoi21 a1 a2 b y avdd avss
xpa1 mid a1   avdd avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ two in series, 40 fF pdib in a few ns
xpa2 mid a2   avdd avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same
xpb  y   b    mid  avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same
xna1 y   a1   low  avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ series pair
xna2 low a2   avss avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ same
xnb  y   b    avss avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ power-down sets at once
.ends wt_clkgen_aoi21

.subckt wt_clkgen_tg a b en enb avdd avss
xn  a    en   b    avss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ overdrives the latch keeper
xp  a    enb  b    avdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ same
.ends wt_clkgen_tg

* ------------------------------------------------------------------
* Delay stages
* ------------------------------------------------------------------
* Each stage is a current-starved inverter on a MIM load. One stage and
* the gate after it take 7.8 ns at tt, 5.7 ns at ff and 11.3 ns at ss (the
* p2 to p2d guard of the clkgen bench). A short switch, gated by the input, sits
* on the output; the current comes from a weak device whose gate is tied
* to the other rail, so it is always on and never switches. Every inner
* node therefore has a path to its rail. Two earlier forms stopped
* whole-modulator runs in ngspice: long-channel switches dumped channel
* charge on a sharp edge and kicked the output beyond the rail, and stacks
* of three short switches left their inner nodes floating, where the gate
* edges pushed them up to 140 mV beyond the rails (design notes 5.10, 5.12).
.subckt wt_clkgen_slow a y avdd avss side=11.5u
xp  y    a    pm   avdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ short switch, little channel charge
xpb pm   avss avdd avdd sg13_lv_pmos w=0.3u  l=0.3u  ng=1  $ always on, sets the current with the switch
xn  y    a    nm   avss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ short switch, minimum width
xnb nm   avdd avss avss sg13_lv_nmos w=0.15u l=0.3u  ng=1  $ always on, sets the current with the switch
xc  y    avss cap_cmim w={side} l={side}                    $ 200 fF at 11.5 um sets the delay
.ends wt_clkgen_slow

* delay stage forced low by f
.subckt wt_clkgen_slownor a f y avdd avss
xpb pm   avss avdd avdd sg13_lv_pmos w=0.3u  l=0.3u  ng=1  $ as wt_clkgen_slow
xpf mid  f    pm   avdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ on in normal running, so mid is never left floating
xp  y    a    mid  avdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as wt_clkgen_slow
xn  y    a    nm   avss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as wt_clkgen_slow
xnb nm   avdd avss avss sg13_lv_nmos w=0.15u l=0.3u  ng=1  $ as wt_clkgen_slow
xnf y    f    avss avss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ forces at once
xc  y    avss cap_cmim w=11.5u l=11.5u                      $ as wt_clkgen_slow
.ends wt_clkgen_slownor

* delay stage forced high by fb low
.subckt wt_clkgen_slownand a fb y avdd avss
xp  y    a    pm   avdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as wt_clkgen_slow
xpb pm   avss avdd avdd sg13_lv_pmos w=0.3u  l=0.3u  ng=1  $ as wt_clkgen_slow
xpf y    fb   avdd avdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ forces at once
xn  y    a    nm   avss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as wt_clkgen_slow
xnf nm   fb   mid  avss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ on in normal running, so nm is never left floating
xnb mid  avdd avss avss sg13_lv_nmos w=0.15u l=0.3u  ng=1  $ as wt_clkgen_slow
xc  y    avss cap_cmim w=11.5u l=11.5u                      $ as wt_clkgen_slow
.ends wt_clkgen_slownand

* slow rise, fast fall
.subckt wt_clkgen_slowrise a y avdd avss
xp  y    a    pm   avdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ short switch
xpb pm   avss avdd avdd sg13_lv_pmos w=0.3u  l=0.3u  ng=1  $ always on, sets the rise
xn  y    a    avss avss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ fast fall
xc  y    avss cap_cmim w=10u l=10u                          $ 150 fF
.ends wt_clkgen_slowrise

* slow fall, fast rise
.subckt wt_clkgen_slowfall a y avdd avss
xp  y    a    avdd avdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ fast rise
xn  y    a    nm   avss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ short switch
xnb nm   avdd avss avss sg13_lv_nmos w=0.15u l=0.3u  ng=1  $ always on, sets the fall
xc  y    avss cap_cmim w=10u l=10u                          $ 150 fF
.ends wt_clkgen_slowfall

* ------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------
.subckt wt_clkgen clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db e1 e1b n1 n1b
+ l1 l1b e2 e2b n2 n2b sj sjb stb vw vwb dac dacb pdi pdib avdd avss

xclkb   clk   clkb  avdd avss wt_clkgen_inv wn=0.5u wp=1u   $ two transmission gates

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------
* pds follows pd while clk is low and holds while clk is high, so the
* divider leaves reset while its slave is closed. pd drives the gate
* itself rather than through a pass gate, so the latch is held from the
* start of the supply ramp. pdi is set by pd at once and cleared by the
* first level-shift edge of phase 1 (n2 falling), which is later than
* the stage that holds phase 2 off during power-down.
xsync   pds   clk   pd    pdsb  avdd avss wt_clkgen_aoi21
xpds    pdsb  pds   avdd avss wt_clkgen_inv wn=0.3u wp=0.6u

xrun    pdi   n2    pd    pdib  avdd avss wt_clkgen_aoi21
xpdi    pdib  pdi   avdd avss wt_clkgen_inv wn=0.5u wp=1u       $ 40 fF pdi

* ------------------------------------------------------------------
* Divide by two
* ------------------------------------------------------------------
* The master holds the next phase. m is high in the first half of
* phase 1 and the second half of phase 2, and mn is its complement.
xmin    q     mn    clkb  clk   avdd avss wt_clkgen_tg
xmout   mn    m     avdd avss wt_clkgen_inv wn=0.5u wp=1u       $ slave and two gates
xmkeep  m     mn    avdd avss wt_clkgen_inv wn=0.15u nlength=1u wp=0.15u plength=1u  $ weak keeper

* slave, transparent while clk is high, held in phase 2 by power-down
xsin    m     sn    clk   clkb  avdd avss wt_clkgen_tg
xsout   sn    pdsb  qb    avdd avss wt_clkgen_nand2 wn=0.6u wp=0.6u
xskeep  qb    sn    avdd avss wt_clkgen_inv wn=0.15u nlength=1u wp=0.15u plength=1u  $ weak keeper
xq      qb    q     avdd avss wt_clkgen_inv wn=0.5u wp=1u       $ master and three gates

* ------------------------------------------------------------------
* Phase delay line
* ------------------------------------------------------------------
* q is high in phase 1. Every stage inverts. In power-down s3 is held low
* and s5 high, so both phases, the strobe and the estimates stay off.
xs0     qb    s0    avdd avss wt_clkgen_slow side=10u       $ two short stages, l1 to p2 and p1 to p1d guards
xs1     s0    s1    avdd avss wt_clkgen_slow side=10u       $ with p2 still within 30 ns of clk at ss
xs2     s1    s2    avdd avss wt_clkgen_slow
xs3     s2    pdi   s3    avdd avss wt_clkgen_slownor
xs4     s3    s4    avdd avss wt_clkgen_slow
xs5     s4    pdib  s5    avdd avss wt_clkgen_slownand
xs6     s5    s6    avdd avss wt_clkgen_slow
xs7     s6    s7    avdd avss wt_clkgen_slow

xy1     s1    y1    avdd avss wt_clkgen_inv wn=0.3u wp=0.6u
xy2b    s2    y2b   avdd avss wt_clkgen_inv wn=0.3u wp=0.6u

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------
xp1nand q     s4    p1b   avdd avss wt_clkgen_nand2 wn=1.5u wp=1u    $ 150 fF p1b
xp1inv  p1b   p1    avdd avss wt_clkgen_inv wn=1u wp=2u              $ 150 fF p1
xp1dnand y1   s4    p1db  avdd avss wt_clkgen_nand2 wn=1.2u wp=0.8u  $ 80 fF p1db
xp1dinv p1db  p1d   avdd avss wt_clkgen_inv wn=0.6u wp=1.2u          $ 80 fF p1d

xp2nand s1    s3    p2b   avdd avss wt_clkgen_nand2 wn=1.5u wp=1u    $ 150 fF p2b
xp2inv  p2b   p2    avdd avss wt_clkgen_inv wn=1u wp=2u              $ 150 fF p2
xp2dnand y2b  s3    p2db  avdd avss wt_clkgen_nand2 wn=1.2u wp=0.8u  $ 80 fF p2db
xp2dinv p2db  p2d   avdd avss wt_clkgen_inv wn=0.6u wp=1.2u          $ 80 fF p2d

* ------------------------------------------------------------------
* Estimate and level shift
* ------------------------------------------------------------------
xms     mn    ms    avdd avss wt_clkgen_inv wn=0.3u wp=0.6u
xmd1    ms    md1   avdd avss wt_clkgen_slow
xmd2    md1   msd   avdd avss wt_clkgen_slow

xe2nand s6    m     e2b   avdd avss wt_clkgen_nand2 wn=1u wp=0.6u    $ 60 fF e2b
xe2inv  e2b   e2    avdd avss wt_clkgen_inv wn=0.5u wp=1u            $ 60 fF e2
xn2nand s2    msd   n2    avdd avss wt_clkgen_nand2 wn=1u wp=0.6u    $ 60 fF n2
xn2inv  n2    n2b   avdd avss wt_clkgen_inv wn=0.5u wp=1u            $ 60 fF n2b

xe1nor  s6    m     e1    avdd avss wt_clkgen_nor2 wn=0.5u wp=2u     $ 60 fF e1
xe1inv  e1    e1b   avdd avss wt_clkgen_inv wn=0.5u wp=1u            $ 60 fF e1b
* n1 is the level shift of phase 2 only and falls with p2, so the Ccls1
* plates float in phase 1 and the plate step at its start cannot move
* Ci1's charge through the floating inverters (design notes 1.13).
xn1nand s1    msd   n1b   avdd avss wt_clkgen_nand2 wn=1u wp=0.6u    $ 60 fF n1b, as p2b from s1
xn1inv  n1b   n1    avdd avss wt_clkgen_inv wn=0.5u wp=1u            $ 60 fF n1

* ------------------------------------------------------------------
* Sum join, strobe and DAC enable
* ------------------------------------------------------------------
* Plates on VCM and the sum joined from phase 2 until the enable. q keeps
* vw low between the enable reset and the fall of p2.
xvwnor  p2b   en    q     vw    avdd avss wt_clkgen_nor3 wn=0.5u wp=3u  $ 60 fF vw through three pmos
xvwinv  vw    vwb   avdd avss wt_clkgen_inv wn=0.5u wp=1u                $ 60 fF vwb
xsjbinv vw    sjb   avdd avss wt_clkgen_inv wn=0.5u wp=1u                $ 60 fF sjb
xsjinv  sjb   sj    avdd avss wt_clkgen_inv wn=0.5u wp=1u                $ 60 fF sj
xstbb   sj    s5    stbb  avdd avss wt_clkgen_nand2 wn=0.6u wp=0.6u
xstb    stbb  stb   avdd avss wt_clkgen_inv wn=0.4u wp=0.8u                $ 30 fF comparator clock

* enable latch, set by ready or by the backstop s7, cleared by phase 1
xenset  ready s7    en    enb   avdd avss wt_clkgen_nor3 wn=0.3u wp=1.2u
xenrst  q     enb   pdi   en    avdd avss wt_clkgen_nor3 wn=0.3u wp=1.2u

* dac and l1 rise two stages after the enable and fall with it
xde1    en    de1   avdd avss wt_clkgen_inv wn=0.3u wp=0.6u
xde2    de1   de2   avdd avss wt_clkgen_slowrise
xde3    de2   de3   avdd avss wt_clkgen_slowfall
xdac    de3   dac   avdd avss wt_clkgen_inv wn=0.5u wp=1u                  $ 60 fF dac
xdacb   dac   dacb  avdd avss wt_clkgen_inv wn=0.5u wp=1u                  $ 60 fF dacb
xl1     de3   l1    avdd avss wt_clkgen_inv wn=0.5u wp=1u                  $ 50 fF l1
xl1b    l1    l1b   avdd avss wt_clkgen_inv wn=0.5u wp=1u                  $ 50 fF l1b

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
xwclk   clk   avss cparasitic c=2f
xwpd    pd    avss cparasitic c=2f
xwready ready avss cparasitic c=2f
xwclkb  clkb  avss cparasitic c=3f
xwpds   pds   avss cparasitic c=2f
xwpdsb  pdsb  avss cparasitic c=2f
xwmn    mn    avss cparasitic c=3f
xwm     m     avss cparasitic c=3f
xwsn    sn    avss cparasitic c=2f
xwqb    qb    avss cparasitic c=2f
xwq     q     avss cparasitic c=3f
xws0    s0    avss cparasitic c=2f
xwms    ms    avss cparasitic c=2f
xws1    s1    avss cparasitic c=2f
xws2    s2    avss cparasitic c=2f
xws3    s3    avss cparasitic c=2f
xws4    s4    avss cparasitic c=3f
xws5    s5    avss cparasitic c=2f
xws6    s6    avss cparasitic c=2f
xws7    s7    avss cparasitic c=2f
xwy1    y1    avss cparasitic c=2f
xwy2b   y2b   avss cparasitic c=2f
xwmd1   md1   avss cparasitic c=2f
xwmsd   msd   avss cparasitic c=2f
xwen    en    avss cparasitic c=2f
xwenb   enb   avss cparasitic c=2f
xwde1   de1   avss cparasitic c=2f
xwde2   de2   avss cparasitic c=2f
xwde3   de3   avss cparasitic c=2f
xwstbb  stbb  avss cparasitic c=2f
xwp1    p1    avss cparasitic c=5f
xwp1b   p1b   avss cparasitic c=5f
xwp1d   p1d   avss cparasitic c=4f
xwp1db  p1db  avss cparasitic c=4f
xwp2    p2    avss cparasitic c=5f
xwp2b   p2b   avss cparasitic c=5f
xwp2d   p2d   avss cparasitic c=4f
xwp2db  p2db  avss cparasitic c=4f
xwe1    e1    avss cparasitic c=3f
xwe1b   e1b   avss cparasitic c=3f
xwn1    n1    avss cparasitic c=3f
xwn1b   n1b   avss cparasitic c=3f
xwl1    l1    avss cparasitic c=3f
xwl1b   l1b   avss cparasitic c=3f
xwe2    e2    avss cparasitic c=3f
xwe2b   e2b   avss cparasitic c=3f
xwn2    n2    avss cparasitic c=3f
xwn2b   n2b   avss cparasitic c=3f
xwsj    sj    avss cparasitic c=3f
xwsjb   sjb   avss cparasitic c=3f
xwstb   stb   avss cparasitic c=3f
xwvw    vw    avss cparasitic c=3f
xwvwb   vwb   avss cparasitic c=3f
xwdac   dac   avss cparasitic c=3f
xwdacb  dacb  avss cparasitic c=3f
xwpdi   pdi   avss cparasitic c=5f
xwpdib  pdib  avss cparasitic c=5f
.ends wt_clkgen
