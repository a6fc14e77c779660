* ------------------------------------------------------------------
* wt_modulator.spice  second-order one-bit modulator, top level
* ------------------------------------------------------------------
* Included by the benches, never listed as a cell.

.include wt_frontend.spice

.subckt wt_modulator vinp vinn clk pd refp refn vcm d db avdd avss
xfe   vinp vinn clk pd refp refn vcm d db ready sump sumn stb avdd avss wt_frontend
xcmp  sump sumn stb d db ready avdd avss wt_comp
xwsp  sump   avss cparasitic c=5f
xwsn  sumn   avss cparasitic c=5f
.ends wt_modulator
