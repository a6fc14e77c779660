* ------------------------------------------------------------------
* wt_clkgen.spice  edge-timed phase and DAC enable generator
* ------------------------------------------------------------------
* Junction areas and perimeters (as, ad, ps, pd) are left at 0, so the
* PDK model computes them from w and ng.

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------
.subckt wt_clkgen_inv a y avdd avss wn=0.3u nlength=0.13u wp=0.6u plength=0.13u
xp y a avdd avdd sg13_lv_pmos w={wp} l={plength} ng=1  $ set per instance
xn y a avss avss sg13_lv_nmos w={wn} l={nlength} ng=1  $ set per instance
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_inv

* Delay stage: about 3 ns and a 5 ns edge, almost the same at every
* corner, because a long channel is barely velocity-limited and the cold
* corner gains in mobility what it loses in threshold.
.subckt wt_clkgen_delay a y avdd avss length=2.5u
xp y a avdd avdd sg13_lv_pmos w=0.8u l={length} ng=1  $ rise and fall within 30 %
xn y a avss avss sg13_lv_nmos w=0.3u l={length} ng=1  $ one stage of the chain
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_delay

.subckt wt_clkgen_nand2 a b y avdd avss wn=0.6u wp=0.6u
xpa y   a avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ set per instance
xpb y   b avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y   a mid  avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ series pair, set per instance
xnb mid b avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_nand2

.subckt wt_clkgen_nand3 a b c y avdd avss wn=0.9u wp=0.6u
xpa y    a avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ set per instance
xpb y    b avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xpc y    c avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y    a mid1 avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ series stack of three, set per instance
xnb mid1 b mid2 avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xnc mid2 c avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_nand3

.subckt wt_clkgen_nor2 a b y avdd avss wn=0.3u wp=1.2u
xpa mid a avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pair, set per instance
xpb y   b mid  avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y   a avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ set per instance
xnb y   b avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_nor2

.subckt wt_clkgen_nor3 a b c y avdd avss wn=0.3u wp=1.8u
xpa mid1 a avdd avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ series stack of three, set per instance
xpb mid2 b mid1 avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xpc y    c mid2 avdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ same
xna y    a avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ set per instance
xnb y    b avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xnc y    c avss avss sg13_lv_nmos w={wn} l=0.13u ng=1  $ same
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_nor3

* y = not(a1 a2 + b)
.subckt wt_clkgen_aoi21 a1 a2 b y avdd avss
xpa1 mid a1 avdd avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ two in series, 40 fF load in a few ns
xpa2 mid a2 avdd avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same
xpb  y   b  mid  avdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same
xna1 y   a1 low  avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ series pair
xna2 low a2 avss avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ same
xnb  y   b  avss avss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ asserts power-down at once
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_aoi21

* y = not((a1 + a2) b)
.subckt wt_clkgen_oai21 a1 a2 b y avdd avss
xpa1 y   a1 mid  avdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ series pair
xpa2 mid a2 avdd avdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ same
xpb  y   b  avdd avdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ single pull-up
xna1 y   a1 low  avss sg13_lv_nmos w=1u    l=0.13u ng=1  $ series with xnb
xna2 y   a2 low  avss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same
xnb  low b  avss avss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_oai21

.subckt wt_clkgen_tg a b en enb avdd avss
xn a en  b avss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ overdrives the latch keeper
xp a enb b avdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ same
xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen_tg

* ------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------
.subckt wt_clkgen clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db e1 e1b n1 n1b
+ l1 l1b e2 e2b n2 n2b sj sjb stb vw vwb dac dacb pdi pdib avdd avss

xclkb   clk   clkb  avdd avss wt_clkgen_inv wn=0.5u wp=1u   $ four transmission gates

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------
* pds follows pd while clk is low and holds while clk is high, so the
* divider always leaves reset with its master transparent and never races
* a latch that is closing. pdi is the run latch: it is set with pds and
* cleared by the first rising divider output, so it ends exactly at the
* start of the first phase 1.
xsync   pds   clk   pd    pdsb avdd avss wt_clkgen_aoi21
xpds    pdsb  pds   avdd avss wt_clkgen_inv wn=0.3u wp=0.6u        $ two gate loads
xrun    pdi   qb    pds   pdib avdd avss wt_clkgen_aoi21
xpdi    pdib  pdi   avdd avss wt_clkgen_inv wn=0.5u wp=1u          $ 40 fF pdi

* ------------------------------------------------------------------
* Divide by two
* ------------------------------------------------------------------
* master, transparent while clk is low
xmin    q     mn    clkb  clk  avdd avss wt_clkgen_tg
xmout   mn    pds   m     avdd avss wt_clkgen_nor2 wn=0.3u wp=0.6u   $ slave input
xmkeep  m     mn    avdd avss wt_clkgen_inv wn=0.15u nlength=1u wp=0.15u plength=1u  $ weak keeper

* slave, transparent while clk is high
xsin    m     sn    clk   clkb avdd avss wt_clkgen_tg
xsout   sn    qb    avdd avss wt_clkgen_inv wn=0.3u wp=0.6u
xskeep  qb    sn    avdd avss wt_clkgen_inv wn=0.15u nlength=1u wp=0.15u plength=1u  $ weak keeper
xq      qb    q     avdd avss wt_clkgen_inv wn=0.3u wp=0.6u

* ------------------------------------------------------------------
* Phase delay line
* ------------------------------------------------------------------
* y0 is high in phase 1 and while power-down holds. Odd taps are
* inverted. One line times both phase boundaries.
xy0     qb    pdib  y0    avdd avss wt_clkgen_nand2 wn=0.6u wp=0.6u
xy1     y0    y1    avdd avss wt_clkgen_delay
xy2     y1    y2    avdd avss wt_clkgen_delay
xy3     y2    y3    avdd avss wt_clkgen_delay
xy4     y3    y4    avdd avss wt_clkgen_delay
xy5     y4    y5    avdd avss wt_clkgen_delay length=3u  $ p2 to p2d guard
xy6     y5    y6    avdd avss wt_clkgen_delay
xy7     y6    y7    avdd avss wt_clkgen_delay
xy8     y7    y8    avdd avss wt_clkgen_delay
xy9     y8    y9    avdd avss wt_clkgen_delay
xy10    y9    y10   avdd avss wt_clkgen_delay
xy11    y10   y11   avdd avss wt_clkgen_delay
xy12    y11   y12   avdd avss wt_clkgen_delay
xy13    y12   y13   avdd avss wt_clkgen_delay
xy14    y13   y14   avdd avss wt_clkgen_delay

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------
xp1nand y0    y10   pdib  p1b  avdd avss wt_clkgen_nand3 wn=1.5u wp=1u   $ 150 fF p1b
xp1inv  p1b   p1    avdd avss wt_clkgen_inv wn=1u wp=2u                   $ 150 fF p1
xp1dnand y4   y10   pdib  p1db avdd avss wt_clkgen_nand3 wn=1.2u wp=0.8u $ 80 fF p1db
xp1dinv p1db  p1d   avdd avss wt_clkgen_inv wn=0.6u wp=1.2u               $ 80 fF p1d

xp2nand y3    y9    p2b   avdd avss wt_clkgen_nand2 wn=1u wp=1u           $ 150 fF p2b
xp2inv  p2b   p2    avdd avss wt_clkgen_inv wn=1u wp=2u                   $ 150 fF p2
xp2dnand y5   y9    p2db  avdd avss wt_clkgen_nand2 wn=0.8u wp=0.8u       $ 80 fF p2db
xp2dinv p2db  p2d   avdd avss wt_clkgen_inv wn=0.6u wp=1.2u               $ 80 fF p2d

* ------------------------------------------------------------------
* Estimate and level shift
* ------------------------------------------------------------------
* ms is the master state gated by the run latch, high in the first half of
* phase 1 and the second half of phase 2, so no estimate opens before the
* first phase 1. e2 also waits for the delayed copy msd, which keeps the
* n2 to e2 guard in that first phase.
xms     mn    pdi   ms    avdd avss wt_clkgen_nor2 wn=0.3u wp=0.6u
xmsd1   ms    ms1   avdd avss wt_clkgen_delay
xmsd2   ms1   ms2   avdd avss wt_clkgen_delay
xmsd3   ms2   ms3   avdd avss wt_clkgen_delay
xmsd4   ms3   msd   avdd avss wt_clkgen_delay

xe2nand y14   ms    msd   e2b  avdd avss wt_clkgen_nand3 wn=1.2u wp=0.6u  $ 60 fF e2b
xe2inv  e2b   e2    avdd avss wt_clkgen_inv wn=0.5u wp=1u                  $ 60 fF e2
xn2oai  ms    msd   y4    n2   avdd avss wt_clkgen_oai21                   $ 60 fF n2
xn2inv  n2    n2b   avdd avss wt_clkgen_inv wn=0.5u wp=1u                  $ 60 fF n2b

xe1nor  y14   ms    e1    avdd avss wt_clkgen_nor2 wn=0.5u wp=2u          $ 60 fF e1
xe1inv  e1    e1b   avdd avss wt_clkgen_inv wn=0.5u wp=1u                  $ 60 fF e1b
xn1nor  y4    msd   n1b   avdd avss wt_clkgen_nor2 wn=0.5u wp=2u          $ 60 fF n1b
xn1inv  n1b   n1    avdd avss wt_clkgen_inv wn=0.5u wp=1u                  $ 60 fF n1

* ------------------------------------------------------------------
* Sum join, strobe and DAC enable
* ------------------------------------------------------------------
* Plates on VCM and the sum joined from phase 2 until the enable.
xvwnor  y0    y10   en    vw   avdd avss wt_clkgen_nor3 wn=0.5u wp=3u  $ 60 fF vw through three pmos
xvwinv  vw    vwb   avdd avss wt_clkgen_inv wn=0.5u wp=1u              $ 60 fF vwb
xsjbinv vw    sjb   avdd avss wt_clkgen_inv wn=0.5u wp=1u              $ 60 fF sjb
xsjinv  sjb   sj    avdd avss wt_clkgen_inv wn=0.5u wp=1u              $ 60 fF sj

* strobe chain, settling of the sum
xs1     sj    s1    avdd avss wt_clkgen_delay
xs2     s1    s2    avdd avss wt_clkgen_delay
xs3     s2    s3    avdd avss wt_clkgen_delay
xstb    sjb   s3    stb   avdd avss wt_clkgen_nor2 wn=0.4u wp=1.6u     $ 30 fF comparator clock

* backstop, sets the enable if ready has not come
xs4     s3    s4    avdd avss wt_clkgen_delay
xs5     s4    s5    avdd avss wt_clkgen_delay
xs6     s5    s6    avdd avss wt_clkgen_delay
xs7     s6    s7    avdd avss wt_clkgen_delay
xs8     s7    s8    avdd avss wt_clkgen_delay
xs9     s8    s9    avdd avss wt_clkgen_delay
xs10    s9    s10   avdd avss wt_clkgen_delay

* enable latch, cleared by phase 1
xenset  ready s10   en    enb  avdd avss wt_clkgen_nor3 wn=0.3u wp=1.2u
xenrst  y0    enb   en    avdd avss wt_clkgen_nor2 wn=0.3u wp=1.2u

* dac and l1 rise once the join has been open for three stages
xdacnand en   s3    dacb  avdd avss wt_clkgen_nand2 wn=1u wp=1u        $ 60 fF dacb and two gates
xdacinv dacb  dac   avdd avss wt_clkgen_inv wn=0.5u wp=1u               $ 60 fF dac
xl1inv  dacb  l1    avdd avss wt_clkgen_inv wn=0.5u wp=1u               $ 60 fF l1
xl1binv l1    l1b   avdd avss wt_clkgen_inv wn=0.5u wp=1u               $ 60 fF l1b

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
xwclkb  clkb  avss cparasitic c=3f
xwpds   pds   avss cparasitic c=3f
xwpdsb  pdsb  avss cparasitic c=3f
xwmn    mn    avss cparasitic c=3f
xwm     m     avss cparasitic c=3f
xwsn    sn    avss cparasitic c=3f
xwq     q     avss cparasitic c=3f
xwqb    qb    avss cparasitic c=3f
xwy0    y0    avss cparasitic c=3f
xwms    ms    avss cparasitic c=3f
xwmsd   msd   avss cparasitic c=3f
xwen    en    avss cparasitic c=3f
xwenb   enb   avss cparasitic c=3f
xws3    s3    avss cparasitic c=3f
xws10   s10   avss cparasitic c=3f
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

xwclk    clk   avss cparasitic c=2f
xwms1    ms1   avss cparasitic c=2f
xwms2    ms2   avss cparasitic c=2f
xwms3    ms3   avss cparasitic c=2f
xwpd     pd    avss cparasitic c=2f
xwready  ready avss cparasitic c=2f
xws1     s1    avss cparasitic c=2f
xws2     s2    avss cparasitic c=2f
xws4     s4    avss cparasitic c=2f
xws5     s5    avss cparasitic c=2f
xws6     s6    avss cparasitic c=2f
xws7     s7    avss cparasitic c=2f
xws8     s8    avss cparasitic c=2f
xws9     s9    avss cparasitic c=2f
xwy1     y1    avss cparasitic c=2f
xwy10    y10   avss cparasitic c=2f
xwy11    y11   avss cparasitic c=2f
xwy12    y12   avss cparasitic c=2f
xwy13    y13   avss cparasitic c=2f
xwy14    y14   avss cparasitic c=2f
xwy2     y2    avss cparasitic c=2f
xwy3     y3    avss cparasitic c=2f
xwy4     y4    avss cparasitic c=2f
xwy5     y5    avss cparasitic c=2f
xwy6     y6    avss cparasitic c=2f
xwy7     y7    avss cparasitic c=2f
xwy8     y8    avss cparasitic c=2f
xwy9     y9    avss cparasitic c=2f
.ends wt_clkgen
