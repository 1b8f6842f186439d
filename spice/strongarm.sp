* ==============================================================================
* strongarm.sp   PMOS-input StrongARM comparator with SR latch
* ==============================================================================

.subckt strongarm inp inn clk q qb vdd vss

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

xinv_clk   clkb   clk    vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

* Tail on while clk is high. It is a narrow, long device so that it limits
* the current and the pair runs near moderate inversion. With a 0.13 um tail
* the pair sat 0.5 V over threshold at a 0.3 V common mode, and its current
* factor mismatch gave a trip sigma of 3.5 mV (comp_offset, 20 samples, tt).
xtail      tail   clkb   vdd    vdd sg13_lv_pmos w=2u  l=1u    ng=1
+          as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 64 um2 a side: 2.2 mV um over 8 um, times sqrt(2), is 0.39 mV of pair offset
xin_p      nodep  inp    tail   vdd sg13_lv_pmos w=64u l=1u    ng=16
+          as=21.8p ad=21.8p ps=139u pd=139u
xin_n      noden  inn    tail   vdd sg13_lv_pmos w=64u l=1u    ng=16
+          as=21.8p ad=21.8p ps=139u pd=139u

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------

* The side whose input sits lower draws more current and pulls its output
* high, so inp > inn raises set. 4 and 8 um2 devices keep the latch's own
* threshold spread small against the pair's integration gain.
xlatch_pr  reset  set    nodep  vdd sg13_lv_pmos w=8u  l=0.5u  ng=2
+          as=2.72p ad=2.72p ps=17.4u pd=17.4u
xlatch_ps  set    reset  noden  vdd sg13_lv_pmos w=8u  l=0.5u  ng=2
+          as=2.72p ad=2.72p ps=17.4u pd=17.4u
xlatch_nr  reset  set    vss    vss sg13_lv_nmos w=8u  l=1u    ng=2
+          as=2.72p ad=2.72p ps=17.4u pd=17.4u
xlatch_ns  set    reset  vss    vss sg13_lv_nmos w=8u  l=1u    ng=2
+          as=2.72p ad=2.72p ps=17.4u pd=17.4u

* ------------------------------------------------------------------------------
* Reset to ground while clk is low
* ------------------------------------------------------------------------------

xrst_s     set    clkb   vss    vss sg13_lv_nmos w=1u  l=0.13u ng=1
+          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_r     reset  clkb   vss    vss sg13_lv_nmos w=1u  l=0.13u ng=1
+          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_p     nodep  clkb   vss    vss sg13_lv_nmos w=1u  l=0.13u ng=1
+          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_n     noden  clkb   vss    vss sg13_lv_nmos w=1u  l=0.13u ng=1
+          as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------------------------

* set and reset both rest low, so a NOR latch holds q through the reset phase
xnor_q     q      reset  qb     vdd vss sg13g2_nor2_1
xnor_qb    qb     set    q      vdd vss sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xwire_set   set   vss cparasitic c=2f
xwire_reset reset vss cparasitic c=2f
xwire_tail  tail  vss cparasitic c=3f

.ends strongarm
