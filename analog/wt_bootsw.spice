* ------------------------------------------------------------------
* wt_bootsw.spice  bootstrapped input sampling switch
* ------------------------------------------------------------------
* Junction areas and perimeters are left at 0 so that the IHP model
* computes them from w and ng.
*
* Gate-source and gate-drain voltages stay within AVDD in steady state.
* At the rising edge of clk the floating bottom plate and pgate dip up
* to 0.2 V below avss for under 1 ns, so xstart and xrelease see up to
* AVDD + 0.2 V for that time. Drain-source voltage on xcascode and
* xrelease reaches 1.45 V at the edges.

.subckt wt_bootsw vin out clk clkb avdd avss

* sampling switch
xswitch   out         gate        vin         avss      sg13_lv_nmos w=8u   l=0.13u ng=4 $ about 150 ohm at ss, 1.14 V, vin 0.9 V

* boot capacitor
xcboot    boot_top    boot_bottom                       cap_cmim     w=18.2u l=18.2u     $ 0.5 pF, about 10x the gate node
xcharge   boot_top    gate        avdd        boot_top  sg13_lv_pmos w=1u   l=0.13u ng=1 $ refills the top plate in a few ns
xbottom   boot_bottom clkb        avss        avss      sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak, so the gate falls before vin is pulled

* gate boost
xconnect  gate        pgate       boot_top    boot_top  sg13_lv_pmos w=0.5u l=0.13u ng=1 $ slow enough for xfollow to clamp the bottom plate
xfollow   boot_bottom gate        vin         avss      sg13_lv_nmos w=2u   l=0.13u ng=1 $ limits the bottom plate dip at turn-on
xhold     pgate       gate        boot_bottom avss      sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, holds a static node
xstart    pgate       clk         boot_bottom avss      sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, pgate is a few fF
xrelease  pgate       clk         avdd        avdd      sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum, pgate is a few fF

* gate discharge
* The cascode keeps the boosted gate off the clocked device. Both are
* wide because they must beat xconnect, which still feeds the gate from
* the boot capacitor until pgate rises.
xcascode  gate        avdd        discharge   avss      sg13_lv_nmos w=3u   l=0.13u ng=1 $ switch off within 0.5 ns of clkb
xoff      discharge   clkb        avss        avss      sg13_lv_nmos w=3u   l=0.13u ng=1 $ matched to the cascode

* wire loads
xwgate    gate        avss        cparasitic c=5f
xwtop     boot_top    avss        cparasitic c=5f
xwbottom  boot_bottom avss        cparasitic c=10f
xwpgate   pgate       avss        cparasitic c=2f
xwdis     discharge   avss        cparasitic c=1f

.ends wt_bootsw
