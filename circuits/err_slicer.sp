.subckt err_slicer sum_p sum_n ck_p ck_n dv2_p dv2_n dv4_p dv4_n arm pos0 pos1 inj_p inj_n er_p er_n vbn vcc vdd gnd

* slicer, a copy of the quad's own, so that it samples at the data slicers' instant
xslice sum_p sum_n ck_p ck_n inj_p inj_n s_p s_n vbn vcc gnd err_slicer_slicer

* decision delay
* The hold latch closes on the rising edge of ck_p, just as the slave starts to
* change. A 40 ps rc on the decision keeps that closing edge well ahead of it.
xrdp s_p sd_p gnd rppd w=1u l=7.4u b=0 $ 2 kohm
xrdn s_n sd_n gnd rppd w=1u l=7.4u b=0
xcdp sd_p gnd cap_cmim w=3.2u l=3.2u $ 15 ff
xcdn sd_n gnd cap_cmim w=3.2u l=3.2u

* hold latch
xhold sd_p sd_n hckb_p hckb_n er_p er_n vbn vcc gnd err_slicer_hold

* hold clock, ck_p low and enabled
xgate en_p en_n ck_n ck_p hck_p hck_n gnd vbn vcc gnd err_slicer_and
xrgp vcc hck_p gnd rppd w=1u l=2.8u b=0 $ 800 ohm, 0.2 v at 0.25 ma
xrgn vcc hck_n gnd rppd w=1u l=2.8u b=0
xshck hck_p hck_n hckb_p hckb_n gnd err_slicer_divide c1=6.8u

* enable register
* The decode below settles within a clock period, so the enable is sampled on
* the rising edge of ck_p and moves only while ck_p is high.
xenm early_p early_n ck_n ck_p em_p em_n vbn vcc gnd err_slicer_latch
xens em_p em_n ck_p ck_n en_p en_n vbn vcc gnd err_slicer_latch

* position decode
* The register adds a period, so er takes the decision from the ck_p edge that
* ends the period in which (dv4, dv2) equals (pos1, pos0). The dv dividers are
* left under-compensated to keep the load on the demux light, because their
* edges only have to settle within that period.
xsdv2 dv2_p dv2_n dv2b_p dv2b_n gnd err_slicer_divide c1=5.8u
xsdv4 dv4_p dv4_n dv4b_p dv4b_n gnd err_slicer_divide c1=5.8u
xpick4 held_p held_n dv4b_p dv4b_n pass_p pass_n dv4b_n dv4b_p win_p win_n pos1 vbn vcc vdd gnd err_slicer_pick
xpick2 win_p win_n dv2b_p dv2b_n win_p win_n dv2b_n dv2b_p early_p early_n pos0 vbn vcc vdd gnd err_slicer_pick

* arm retiming
* The arm is sampled on the dv4 rising edge that follows its launch by one
* period, 200 ps or more from either arm edge. held keeps that sample through
* dv4 high and pass through the dv4 low half after it, and the decode reads
* each only in its own half, so no arm edge reaches the enable.
xarm arm arm_p arm_n vcc vdd gnd err_slicer_level
xheld arm_p arm_n dv4b_n dv4b_p held_p held_n vbn vcc gnd err_slicer_latch
xpass held_p held_n dv4b_p dv4b_n pass_p pass_n vbn vcc gnd err_slicer_latch

* local bias decoupling
xcb vbn gnd cap_cmim w=18u l=18u $ about 0.5 pf

* wire loads between cells
xw01 s_p gnd cparasitic c=5f
xw02 s_n gnd cparasitic c=5f
xw03 hck_p gnd cparasitic c=5f
xw04 hck_n gnd cparasitic c=5f
xw05 hckb_p gnd cparasitic c=5f
xw06 hckb_n gnd cparasitic c=5f
xw07 en_p gnd cparasitic c=5f
xw08 en_n gnd cparasitic c=5f
xw09 em_p gnd cparasitic c=5f
xw10 em_n gnd cparasitic c=5f
xw11 early_p gnd cparasitic c=5f
xw12 early_n gnd cparasitic c=5f
xw13 win_p gnd cparasitic c=5f
xw14 win_n gnd cparasitic c=5f
xw15 dv2b_p gnd cparasitic c=5f
xw16 dv2b_n gnd cparasitic c=5f
xw17 dv4b_p gnd cparasitic c=5f
xw18 dv4b_n gnd cparasitic c=5f
xw19 held_p gnd cparasitic c=5f
xw20 held_n gnd cparasitic c=5f
xw21 pass_p gnd cparasitic c=5f
xw22 pass_n gnd cparasitic c=5f
xw23 arm_p gnd cparasitic c=5f
xw24 arm_n gnd cparasitic c=5f
xw25 er_p gnd cparasitic c=5f
xw26 er_n gnd cparasitic c=5f

* parked start
* With the clock parked (ck_p high) and dv4 high, the slicer's master, the
* enable master, held and the hold latch hold. From 0 V Newton leaves them at
* their balanced points, and without a start on the slicer's clock gate, the
* arm shift and the decode it needs gmin stepping. Every latch starts in the
* parked state: decision high, unarmed, enable low and the hold latch low.
.nodeset v(xslice.g_p)={vcc-0.74} v(xslice.g_n)={vcc-0.9}
.nodeset v(xslice.m_p)={vcc} v(xslice.m_n)={vcc-0.2} v(s_p)={vcc} v(s_n)={vcc-0.2}
.nodeset v(arm_p)={vcc-0.2} v(arm_n)={vcc} v(held_p)={vcc-0.2} v(held_n)={vcc}
.nodeset v(pass_p)={vcc-0.2} v(pass_n)={vcc} v(win_p)={vcc-0.2} v(win_n)={vcc}
.nodeset v(early_p)={vcc-0.2} v(early_n)={vcc} v(em_p)={vcc-0.2} v(em_n)={vcc}
.nodeset v(en_p)={vcc-0.2} v(en_n)={vcc} v(hck_p)={vcc-0.2} v(hck_n)={vcc}
.nodeset v(er_p)={vcc-0.2} v(er_n)={vcc}

.ends err_slicer

* hold latch, transparent while ck_p high; quad_hold at a quarter of its current
.subckt err_slicer_hold d_p d_n ck_p ck_n q_p q_n vbn vcc gnd
xrp vcc q_p gnd rppd w=1u l=2.8u b=0 $ 800 ohm, 0.2 v swing at 0.25 ma into 25 ff
xrn vcc q_n gnd rppd w=1u l=2.8u b=0
xqdp q_n d_p track gnd npn13G2 Nx=1
xqdn q_p d_n track gnd npn13G2 Nx=1
xqhp q_n q_p hold gnd npn13G2 Nx=1
xqhn q_p q_n hold gnd npn13G2 Nx=1
xqcp track ck_p emit gnd npn13G2 Nx=1
xqcn hold ck_n emit gnd npn13G2 Nx=1
xqt emit vbn tailr gnd npn13G2 Nx=1 $ 0.25 ma
xrt tailr gnd gnd rppd w=1u l=0.6u b=0
xwtr track gnd cparasitic c=2f
xwho hold gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends err_slicer_hold

* unit latch, transparent while ck_p high, d at level a and ck at level b
.subckt err_slicer_latch d_p d_n ck_p ck_n q_p q_n vbn vcc gnd
xrp vcc q_p gnd rppd w=1u l=2.8u b=0 $ 800 ohm, 0.2 v swing at 0.25 ma
xrn vcc q_n gnd rppd w=1u l=2.8u b=0
xqdp q_n d_p track gnd npn13G2 Nx=1
xqdn q_p d_n track gnd npn13G2 Nx=1
xqhp q_n q_p hold gnd npn13G2 Nx=1
xqhn q_p q_n hold gnd npn13G2 Nx=1
xqcp track ck_p emit gnd npn13G2 Nx=1
xqcn hold ck_n emit gnd npn13G2 Nx=1
xqt emit vbn tailr gnd npn13G2 Nx=1 $ 0.25 ma
xrt tailr gnd gnd rppd w=1u l=0.6u b=0
xwqp q_p gnd cparasitic c=2f
xwqn q_n gnd cparasitic c=2f
xwtr track gnd cparasitic c=2f
xwho hold gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends err_slicer_latch

* and of a (level a, upper pair) and b (level b, lower pair) into open
* collectors; out_p falls unless both are high. The tail returns through sw.
.subckt err_slicer_and a_p a_n b_p b_n out_p out_n sw vbn vcc gnd rw=1u
xqbp both b_p emit gnd npn13G2 Nx=1
xqbn off b_n emit gnd npn13G2 Nx=1
xqap out_n a_p both gnd npn13G2 Nx=1
xqan out_p a_n both gnd npn13G2 Nx=1
xqc out_p top off gnd npn13G2 Nx=1 $ cascode holds the lower device under 1.6 v at ff_cold
xrc vcc top gnd rppd w=1u l=7.4u b=0 $ 2 kohm, keeps newton from driving the base straight from vcc
xqt emit vbn tailr gnd npn13G2 Nx=1 $ 0.25 ma
xrt tailr sw gnd rppd w={rw} l=0.6u b=0
xwb both gnd cparasitic c=2f
xwo off gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends err_slicer_and

* out = sel ? (a and b) : (c and d). The code only chooses which of two gates
* gets its tail, so the static select needs no level shifter.
.subckt err_slicer_pick a_p a_n b_p b_n c_p c_n d_p d_n out_p out_n sel vbn vcc vdd gnd
xrp vcc out_p gnd rppd w=1u l=2.8u b=0 $ 800 ohm, 0.2 v at 0.25 ma
xrn vcc out_n gnd rppd w=1u l=2.8u b=0
xgt a_p a_n b_p b_n out_p out_n swt vbn vcc gnd err_slicer_and rw=1.3u $ wider tail resistor makes up for the switch
xgf c_p c_n d_p d_n out_p out_n swf vbn vcc gnd err_slicer_and rw=1.3u
xmt swt sel gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=12u ps=12u $ about 65 ohm in the tail
xmf swf sel_n gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=12u ps=12u
xmip sel_n sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin sel_n sel gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmkt swt vdd gnd gnd sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u $ a few ua keep the idle gate biased
xmkf swf vdd gnd gnd sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xwsel sel_n gnd cparasitic c=2f
xwst swt gnd cparasitic c=2f
xwsf swf gnd cparasitic c=2f
.ends err_slicer_pick

* level a to level b, a divider of 0.71 (29k over 71k, 25 ua a side) with a
* matched capacitive divider for the edges; c1 is sized for the load
.subckt err_slicer_divide in_p in_n out_p out_n gnd c1=5.8u
xr1p in_p out_p gnd rppd w=0.5u l=55.8u b=0
xr1n in_n out_n gnd rppd w=0.5u l=55.8u b=0
xr2p out_p gnd gnd rppd w=0.5u l=136.5u b=0
xr2n out_n gnd gnd rppd w=0.5u l=136.5u b=0
xc1p in_p out_p cap_cmim w={c1} l={c1}
xc1n in_n out_n cap_cmim w={c1} l={c1}
.ends err_slicer_divide

* cmos to level a, an hv pair steering about 50 ua into 4k loads
.subckt err_slicer_level in out_p out_n vcc vdd gnd
xmip in_n in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin in_n in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp out_n in common gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drain at vcc needs the hv device
xmn out_p in_n common gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrs common gnd gnd rppd w=0.5u l=9.6u b=0 $ 5 kohm sets the current from vdd less vgs
xrlp vcc out_p gnd rppd w=1u l=15.1u b=0 $ 4 kohm
xrln vcc out_n gnd rppd w=1u l=15.1u b=0
xwin in_n gnd cparasitic c=2f
xwcom common gnd cparasitic c=2f
.ends err_slicer_level

* copy of the quad's slicer, so that all five slicers are the same circuit

* preamp, clock gate and master-slave latch; in_p above in_n gives q_p high
* after the rising edge of ck_p. Current sunk from out_p raises the threshold.
.subckt err_slicer_slicer in_p in_n ck_p ck_n out_p out_n q_p q_n vbn vcc gnd
xpre in_p in_n out_p out_n vbn vcc gnd err_slicer_preamp

* The disable input sits at vbn, far under the clock's low level, so the
* gate always passes the clock.
xgate ck_p ck_n vbn g_p g_n vbn vcc gnd err_slicer_gate

xmaster out_p out_n g_n g_p m_p m_n vbn vcc gnd err_slicer_mslatch ntrack=4 ntail=2 lload=1.3u
xslave m_p m_n g_p g_n q_p q_n vbn vcc gnd err_slicer_mslatch ntrack=1 ntail=3 lload=0.78u

xwgp g_p gnd cparasitic c=5f
xwgn g_n gnd cparasitic c=5f
xwmp m_p gnd cparasitic c=5f
xwmn m_n gnd cparasitic c=5f
.ends err_slicer_slicer

.subckt err_slicer_preamp in_p in_n out_p out_n vbn vcc gnd
xrp vcc out_p gnd rppd w=2u l=2.07u b=0 $ 300 ohm, balanced level within 0.13 v of vcc at full injection
xrn vcc out_n gnd rppd w=2u l=2.07u b=0
xqp out_n in_p emit_p gnd npn13G2 Nx=1
xqn out_p in_n emit_n gnd npn13G2 Nx=1
xrep emit_p tail gnd rppd w=2u l=2.85u b=0 $ 400 ohm a side, linear to a 0.19 v threshold
xren emit_n tail gnd rppd w=2u l=2.85u b=0
xqt tail vbn tailr gnd npn13G2 Nx=2 $ 0.5 ma
xrt tailr gnd gnd rppd w=2u l=0.6u b=0
xwop out_p gnd cparasitic c=5f
xwon out_n gnd cparasitic c=5f
xwep emit_p gnd cparasitic c=2f
xwen emit_n gnd cparasitic c=2f
xwt tail gnd cparasitic c=2f
.ends err_slicer_preamp

* and of clock and enable, level b in and out; dis above the clock high forces g low
.subckt err_slicer_gate ck_p ck_n dis g_p g_n vbn vcc gnd

* The bleed makes a third of the 0.74 v drop a resistor ratio, so the level
* moves 30 mv rather than 74 mv over the resistor corners. The master's
* track side at ff_cold and the tails at ss_cold bound it within 0.1 v.
xrc vcc top gnd rppd w=1u l=3.55u b=0 $ 980 ohm carries the gate and the bleed
xrb top gnd gnd rppd w=1u l=27.2u b=0 $ 7.06 kohm, 0.25 ma bleed
xct top vcc cap_cmim w=6u l=6u
xrlp top g_p gnd rppd w=1u l=1u b=0 $ 320 ohm, 0.16 v swing keeps the input vbc under 0.3 v
xrln top g_n gnd rppd w=1u l=1u b=0
xqp g_n ck_p emit gnd npn13G2 Nx=4 $ low density keeps the tail out of saturation at ss_cold
xqn g_p ck_n emit gnd npn13G2 Nx=4
xqd g_p dis emit gnd npn13G2 Nx=4
xqt emit vbn tailr gnd npn13G2 Nx=2 $ 0.5 ma drives two clock pairs
xrt tailr gnd gnd rppd w=2u l=0.6u b=0
xwt top gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends err_slicer_gate

* cml latch, transparent while ck_p is high. The master runs at 0.5 ma into
* 400 ohm with low-density track devices for the preamp's level, the slave
* at 0.75 ma into 267 ohm because it starts the select loop.
.subckt err_slicer_mslatch d_p d_n ck_p ck_n q_p q_n vbn vcc gnd ntrack=1 ntail=2 lload=1.3u
xrp vcc q_p gnd rppd w=1u l={lload} b=0 $ 0.2 v swing
xrn vcc q_n gnd rppd w=1u l={lload} b=0
xqdp q_n d_p track gnd npn13G2 Nx={ntrack}
xqdn q_p d_n track gnd npn13G2 Nx={ntrack}
xqhp q_n q_p hold gnd npn13G2 Nx=1
xqhn q_p q_n hold gnd npn13G2 Nx=1
xqcp track ck_p emit gnd npn13G2 Nx=2 $ low density keeps the tail out of saturation at ss_cold
xqcn hold ck_n emit gnd npn13G2 Nx=2
xqt emit vbn tailr gnd npn13G2 Nx={ntail}
xrt tailr gnd gnd rppd w={ntail*1u} l=0.6u b=0
xwqp q_p gnd cparasitic c=2f
xwqn q_n gnd cparasitic c=2f
xwtr track gnd cparasitic c=2f
xwho hold gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends err_slicer_mslatch
