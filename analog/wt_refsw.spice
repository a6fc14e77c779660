* ------------------------------------------------------------------
* wt_refsw.spice  one-bit reference switches for the first integrator
* ------------------------------------------------------------------
* Junction areas are left at zero so the kit model derives them from w and ng.
* Wire loads are estimates (cparasitic) until the block is drawn.

.subckt wt_refsw d db vw vwb dac dacb refp refn vcm platep platen avdd avss

* ---------------------------------------------------------------- gating
* d = 1 puts refp on platep and refn on platen, so the integrator takes x - FS.
xgap  pgp  dac  d    avdd avss wt_refsw_nand2
xgan  ngp  dacb d    avdd avss wt_refsw_nor2
xgbp  pgn  dac  db   avdd avss wt_refsw_nand2
xgbn  ngn  dacb db   avdd avss wt_refsw_nor2

* ---------------------------------------------------------------- plate p
xrpp  platep pgp refp avdd sg13_lv_pmos w=1u   l=0.13u  $ 0.9 V through PMOS, 2 pF settles in a few ns
xrpn  platep ngp refn avss sg13_lv_nmos w=0.5u l=0.13u  $ 0.3 V through NMOS
xvpn  platep vw  vcm  avss sg13_lv_nmos w=0.5u l=0.13u  $ vcm before the decision is known
xvpp  platep vwb vcm  avdd sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------- plate n
xrnp  platen pgn refp avdd sg13_lv_pmos w=1u   l=0.13u  $ mirror of plate p
xrnn  platen ngn refn avss sg13_lv_nmos w=0.5u l=0.13u
xvnn  platen vw  vcm  avss sg13_lv_nmos w=0.5u l=0.13u
xvnp  platen vwb vcm  avdd sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------- wire loads
xwpp  platep avss cparasitic c=10f
xwpn  platen avss cparasitic c=10f
xwgap pgp    avss cparasitic c=2f
xwgan ngp    avss cparasitic c=2f
xwgbp pgn    avss cparasitic c=2f
xwgbn ngn    avss cparasitic c=2f
.ends wt_refsw

.subckt wt_refsw_nand2 y a b avdd avss
xpa   y    a    avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ drives one switch gate
xpb   y    b    avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xna   y    a    mid  avss sg13_lv_nmos w=0.5u l=0.13u
xnb   mid  b    avss avss sg13_lv_nmos w=0.5u l=0.13u
.ends wt_refsw_nand2

.subckt wt_refsw_nor2 y a b avdd avss
xpa   mid  a    avdd avdd sg13_lv_pmos w=0.8u l=0.13u  $ series PMOS, wider
xpb   y    b    mid  avdd sg13_lv_pmos w=0.8u l=0.13u
xna   y    a    avss avss sg13_lv_nmos w=0.3u l=0.13u
xnb   y    b    avss avss sg13_lv_nmos w=0.3u l=0.13u
.ends wt_refsw_nor2
