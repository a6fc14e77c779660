* ------------------------------------------------------------------
* wt_ffsum.spice  passive feedforward sum on the comparator input
* ------------------------------------------------------------------
* Junction areas are left at zero so the kit model derives them from w and ng.
* Wire loads are estimates (cparasitic) until the block is drawn.
* Each capacitor has a private top plate, joined to the others only at the sum,
* so the comparator sees (Cx x + Cv1 v1 + Cv2 v2) / (Cx + Cv1 + Cv2).

.subckt wt_ffsum xp xn v1p v1n v2p v2n sump sumn p1 p1b l1 l1b sj sjb avdd avss

* ---------------------------------------------------------------- capacitors 1 : 4 : 8
xcxp  txp  avss cap_cmim w=5.7u  l=5.7u    $ Cx 50 fF, the input feedforward
xcxn  txn  avss cap_cmim w=5.7u  l=5.7u
xc1p  t1p  avss cap_cmim w=11.5u l=11.5u   $ Cv1 200 fF, c1 = 4
xc1n  t1n  avss cap_cmim w=11.5u l=11.5u
xc2p  t2p  avss cap_cmim w=16.3u l=16.3u   $ Cv2 400 fF, c2 = 8
xc2n  t2n  avss cap_cmim w=16.3u l=16.3u

* ---------------------------------------------------------------- tracking
xtxpn txp  p1   xp   avss sg13_lv_nmos w=0.3u l=0.13u  $ minimum switches, only the sign matters
xtxpp txp  p1b  xp   avdd sg13_lv_pmos w=0.3u l=0.13u
xtxnn txn  p1   xn   avss sg13_lv_nmos w=0.3u l=0.13u
xtxnp txn  p1b  xn   avdd sg13_lv_pmos w=0.3u l=0.13u
xt1pn t1p  l1   v1p  avss sg13_lv_nmos w=0.3u l=0.13u  $ v1 is tracked from the DAC enable to the end of phase 2
xt1pp t1p  l1b  v1p  avdd sg13_lv_pmos w=0.3u l=0.13u
xt1nn t1n  l1   v1n  avss sg13_lv_nmos w=0.3u l=0.13u
xt1np t1n  l1b  v1n  avdd sg13_lv_pmos w=0.3u l=0.13u
xt2pn t2p  p1   v2p  avss sg13_lv_nmos w=0.3u l=0.13u
xt2pp t2p  p1b  v2p  avdd sg13_lv_pmos w=0.3u l=0.13u
xt2nn t2n  p1   v2n  avss sg13_lv_nmos w=0.3u l=0.13u
xt2np t2n  p1b  v2n  avdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------------------------------------------------------- join
* Widths follow the capacitors (1 : 4 : 8), so every branch settles with the
* same time constant and the weights hold at the strobe.
xjxpn txp  sj   sump avss sg13_lv_nmos w=0.3u l=0.13u  $ Cx branch
xjxpp txp  sjb  sump avdd sg13_lv_pmos w=0.3u l=0.13u
xjxnn txn  sj   sumn avss sg13_lv_nmos w=0.3u l=0.13u
xjxnp txn  sjb  sumn avdd sg13_lv_pmos w=0.3u l=0.13u
xj1pn t1p  sj   sump avss sg13_lv_nmos w=1.2u l=0.13u  $ Cv1 branch, four times Cx
xj1pp t1p  sjb  sump avdd sg13_lv_pmos w=1.2u l=0.13u
xj1nn t1n  sj   sumn avss sg13_lv_nmos w=1.2u l=0.13u
xj1np t1n  sjb  sumn avdd sg13_lv_pmos w=1.2u l=0.13u
xj2pn t2p  sj   sump avss sg13_lv_nmos w=2.4u l=0.13u  $ Cv2 branch, eight times Cx
xj2pp t2p  sjb  sump avdd sg13_lv_pmos w=2.4u l=0.13u
xj2nn t2n  sj   sumn avss sg13_lv_nmos w=2.4u l=0.13u
xj2np t2n  sjb  sumn avdd sg13_lv_pmos w=2.4u l=0.13u

* ---------------------------------------------------------------- wire loads
xwxp  txp  avss cparasitic c=3f
xwxn  txn  avss cparasitic c=3f
xw1p  t1p  avss cparasitic c=3f
xw1n  t1n  avss cparasitic c=3f
xw2p  t2p  avss cparasitic c=3f
xw2n  t2n  avss cparasitic c=3f
xwsp  sump avss cparasitic c=5f
xwsn  sumn avss cparasitic c=5f
.ends wt_ffsum
