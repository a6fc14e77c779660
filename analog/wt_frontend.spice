* ------------------------------------------------------------------
* wt_frontend.spice  modulator without its comparator
* ------------------------------------------------------------------
* Clocks, input switches, DAC, loop filter and sum, with the decision (d, db)
* as ports, so block benches can run the integrators open-loop in their real
* surroundings. Included by wt_modulator and by benches, never listed as a cell.
* Wire loads between the blocks are estimates (cparasitic) until drawn.

.subckt wt_frontend vinp vinn clk pd refp refn vcm d db ready sump sumn stb avdd avss

* ---------------------------------------------------------------- clocks
xclk  clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db e1 e1b n1 n1b l1 l1b e2 e2b n2 n2b
+     sj sjb stb vw vwb dac dacb pdi pdib avdd avss wt_clkgen

* ---------------------------------------------------------------- input sampling and DAC
xbsp  vinp platep p1d p1db avdd avss wt_bootsw
xbsn  vinn platen p1d p1db avdd avss wt_bootsw
xdac  d db vw vwb dac dacb refp refn vcm platep platen avdd avss wt_refsw

* ---------------------------------------------------------------- loop filter
xint1 platep platen vcm v1p v1n p1 p1b p2 p2b e1 e1b n1 n1b pdi pdib avdd avss wt_int1
xint2 v1p v1n vcm v2p v2n p1 p1b p2 p2b p2d p2db e2 e2b n2 n2b pdi pdib avdd avss wt_int2
xsum  vinp vinn v1p v1n v2p v2n sump sumn p1 p1b l1 l1b sj sjb avdd avss wt_ffsum

* ---------------------------------------------------------------- wire loads
xwpp  platep avss cparasitic c=20f
xwpn  platen avss cparasitic c=20f
xwv1p v1p    avss cparasitic c=20f
xwv1n v1n    avss cparasitic c=20f
xwv2p v2p    avss cparasitic c=15f
xwv2n v2n    avss cparasitic c=15f
xwd   d      avss cparasitic c=10f
xwdb  db     avss cparasitic c=10f
xwrdy ready  avss cparasitic c=5f
xwk01 p1     avss cparasitic c=30f
xwk02 p1b    avss cparasitic c=30f
xwk03 p2     avss cparasitic c=30f
xwk04 p2b    avss cparasitic c=30f
xwk05 p1d    avss cparasitic c=15f
xwk06 p1db   avss cparasitic c=15f
xwk07 p2d    avss cparasitic c=10f
xwk08 p2db   avss cparasitic c=10f
xwk09 e1     avss cparasitic c=15f
xwk10 e1b    avss cparasitic c=15f
xwk11 n1     avss cparasitic c=15f
xwk12 n1b    avss cparasitic c=15f
xwk13 e2     avss cparasitic c=10f
xwk14 e2b    avss cparasitic c=10f
xwk15 n2     avss cparasitic c=10f
xwk16 n2b    avss cparasitic c=10f
xwk17 l1     avss cparasitic c=10f
xwk18 l1b    avss cparasitic c=10f
xwk19 sj     avss cparasitic c=10f
xwk20 sjb    avss cparasitic c=10f
xwk21 stb    avss cparasitic c=10f
xwk22 vw     avss cparasitic c=10f
xwk23 vwb    avss cparasitic c=10f
xwk24 dac    avss cparasitic c=10f
xwk25 dacb   avss cparasitic c=10f
xwk26 pdi    avss cparasitic c=20f
xwk27 pdib   avss cparasitic c=20f
.ends wt_frontend
