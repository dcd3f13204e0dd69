.subckt quad sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd gnd

* summing node loads
xrsp vcc sum_p gnd rppd w=4u l=1.3u b=0 $ 100 ohm, carries the summer's open collectors
xrsn vcc sum_n gnd rppd w=4u l=1.3u b=0
xwsp sum_p gnd cparasitic c=20f
xwsn sum_n gnd cparasitic c=20f

* slicers at +h1 and -h1, even on the rising edge of ck_p and odd on its falling edge
xe1 sum_p sum_n ck_p ck_n e1_p e1_n se1_p se1_n vbn vcc gnd quad_slicer
xe0 sum_p sum_n ck_p ck_n e0_p e0_n se0_p se0_n vbn vcc gnd quad_slicer
xo1 sum_p sum_n ck_n ck_p o1_p o1_n so1_p so1_n vbn vcc gnd quad_slicer
xo0 sum_p sum_n ck_n ck_p o0_p o0_n so0_p so0_n vbn vcc gnd quad_slicer

* select muxes, each steered by the other phase's last decision
xme se1_p se1_n se0_p se0_n ods_p ods_n me_p me_n vbn vcc gnd quad_mux
xmo so1_p so1_n so0_p so0_n evs_p evs_n mo_p mo_n vbn vcc gnd quad_mux

* hold latches, the even one transparent while ck_p is high. Their clocks
* pass the same gate as the slicers' so that the loop keeps the gate delay.
xghe ck_p ck_n vbn hce_p hce_n vbn vcc gnd quad_gate
xgho ck_n ck_p vbn hco_p hco_n vbn vcc gnd quad_gate
xhe me_p me_n hce_p hce_n ev_p ev_n vbn vcc gnd quad_hold
xho mo_p mo_n hco_p hco_n od_p od_n vbn vcc gnd quad_hold

* select level shift to level b
xse ev_p ev_n evs_p evs_n vbn vcc gnd quad_shift
xso od_p od_n ods_p ods_n vbn vcc gnd quad_shift

* local bias decoupling
xcb vbn gnd cap_cmim w=26u l=26u $ about 1 pf against tail kickback

* wire loads between cells
xwcp ck_p gnd cparasitic c=20f
xwcn ck_n gnd cparasitic c=20f
xw01 se1_p gnd cparasitic c=5f
xw02 se1_n gnd cparasitic c=5f
xw03 se0_p gnd cparasitic c=5f
xw04 se0_n gnd cparasitic c=5f
xw05 so1_p gnd cparasitic c=5f
xw06 so1_n gnd cparasitic c=5f
xw07 so0_p gnd cparasitic c=5f
xw08 so0_n gnd cparasitic c=5f
xw09 me_p gnd cparasitic c=5f
xw10 me_n gnd cparasitic c=5f
xw11 mo_p gnd cparasitic c=5f
xw12 mo_n gnd cparasitic c=5f
xw13 evs_p gnd cparasitic c=5f
xw14 evs_n gnd cparasitic c=5f
xw15 ods_p gnd cparasitic c=5f
xw16 ods_n gnd cparasitic c=5f
xw17 ev_p gnd cparasitic c=5f
xw18 ev_n gnd cparasitic c=5f
xw19 od_p gnd cparasitic c=5f
xw20 od_n gnd cparasitic c=5f
xw21 hce_p gnd cparasitic c=5f
xw22 hce_n gnd cparasitic c=5f
xw23 hco_p gnd cparasitic c=5f
xw24 hco_n gnd cparasitic c=5f

* start state
* Newton from 0 V throws the latch loads far off and lands on metastable
* latches, so the quad starts parked as the clock buffer leaves it (ck_p high)
* with every latch and the select loop at one.
* The preamps get no start. Their outputs carry the threshold and trim
* currents, and a balanced start held them against those codes while the odd
* masters, transparent in the parked state, followed them.

* clock gates, even side passing ck_p high
.nodeset v(xe1.g_p)={vcc-0.74} v(xe1.g_n)={vcc-0.9} v(xe0.g_p)={vcc-0.74} v(xe0.g_n)={vcc-0.9}
.nodeset v(xo1.g_p)={vcc-0.9} v(xo1.g_n)={vcc-0.74} v(xo0.g_p)={vcc-0.9} v(xo0.g_n)={vcc-0.74}
.nodeset v(hce_p)={vcc-0.74} v(hce_n)={vcc-0.9} v(hco_p)={vcc-0.9} v(hco_n)={vcc-0.74}

* slicer latches at one
.nodeset v(xe1.m_p)={vcc} v(xe1.m_n)={vcc-0.2} v(xe0.m_p)={vcc} v(xe0.m_n)={vcc-0.2}
.nodeset v(xo1.m_p)={vcc} v(xo1.m_n)={vcc-0.2} v(xo0.m_p)={vcc} v(xo0.m_n)={vcc-0.2}
.nodeset v(se1_p)={vcc} v(se1_n)={vcc-0.2} v(se0_p)={vcc} v(se0_n)={vcc-0.2}
.nodeset v(so1_p)={vcc} v(so1_n)={vcc-0.2} v(so0_p)={vcc} v(so0_n)={vcc-0.2}

* select loop at one
.nodeset v(me_p)={vcc} v(me_n)={vcc-0.2} v(mo_p)={vcc} v(mo_n)={vcc-0.2}
.nodeset v(ev_p)={vcc-0.05} v(ev_n)={vcc-0.25} v(od_p)={vcc-0.05} v(od_n)={vcc-0.25}
.nodeset v(evs_p)={vcc-0.72} v(evs_n)={vcc-0.92} v(ods_p)={vcc-0.72} v(ods_n)={vcc-0.92}

.ends quad

* preamp, clock gate and master-slave latch; in_p above in_n gives q_p high
* after the rising edge of ck_p. Current sunk from out_p raises the threshold.
.subckt quad_slicer in_p in_n ck_p ck_n out_p out_n q_p q_n vbn vcc gnd
xpre in_p in_n out_p out_n vbn vcc gnd quad_preamp

* The disable input sits at vbn, far under the clock's low level, so the
* gate always passes the clock.
xgate ck_p ck_n vbn g_p g_n vbn vcc gnd quad_gate

xmaster out_p out_n g_n g_p m_p m_n vbn vcc gnd quad_latch ntrack=4 ntail=2 lload=1.3u
xslave m_p m_n g_p g_n q_p q_n vbn vcc gnd quad_latch ntrack=1 ntail=3 lload=0.78u

xwgp g_p gnd cparasitic c=5f
xwgn g_n gnd cparasitic c=5f
xwmp m_p gnd cparasitic c=5f
xwmn m_n gnd cparasitic c=5f
.ends quad_slicer

.subckt quad_preamp in_p in_n out_p out_n vbn vcc gnd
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
.ends quad_preamp

* and of clock and enable, level b in and out; dis above the clock high forces g low
.subckt quad_gate ck_p ck_n dis g_p g_n vbn vcc gnd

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
.ends quad_gate

* cml latch, transparent while ck_p is high. The master runs at 0.5 ma into
* 400 ohm with low-density track devices for the preamp's level, the slave
* at 0.75 ma into 267 ohm because it starts the select loop.
.subckt quad_latch d_p d_n ck_p ck_n q_p q_n vbn vcc gnd ntrack=1 ntail=2 lload=1.3u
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
.ends quad_latch

* hold latch, transparent while ck_p is high, drives the ev or od port
.subckt quad_hold d_p d_n ck_p ck_n q_p q_n vbn vcc gnd
xrp vcc q_p gnd rppd w=2u l=1.3u b=0 $ 200 ohm, 0.2 v swing at 1 ma into 40 ff
xrn vcc q_n gnd rppd w=2u l=1.3u b=0
xqdp q_n d_p track gnd npn13G2 Nx=4 $ low vbe keeps the clock pair's vbc down through data edges
xqdn q_p d_n track gnd npn13G2 Nx=4
xqhp q_n q_p hold gnd npn13G2 Nx=2
xqhn q_p q_n hold gnd npn13G2 Nx=2
xqcp track ck_p emit gnd npn13G2 Nx=4
xqcn hold ck_n emit gnd npn13G2 Nx=4
xqt emit vbn tailr gnd npn13G2 Nx=4 $ 1 ma
xrt tailr gnd gnd rppd w=4u l=0.6u b=0
xwtr track gnd cparasitic c=2f
xwho hold gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends quad_hold

* 2:1 mux, a passes while s_p is high
.subckt quad_mux a_p a_n b_p b_n s_p s_n y_p y_n vbn vcc gnd
xrp vcc y_p gnd rppd w=2u l=1.3u b=0 $ 200 ohm, 0.2 v swing at 1 ma, in the select loop
xrn vcc y_n gnd rppd w=2u l=1.3u b=0
xqap y_n a_p sa gnd npn13G2 Nx=4 $ low vbe keeps the select pair's vbc down through data edges
xqan y_p a_n sa gnd npn13G2 Nx=4
xqbp y_n b_p sb gnd npn13G2 Nx=4
xqbn y_p b_n sb gnd npn13G2 Nx=4
xqsp sa s_p emit gnd npn13G2 Nx=8 $ and the tail's at ss_cold
xqsn sb s_n emit gnd npn13G2 Nx=8
xqt emit vbn tailr gnd npn13G2 Nx=4 $ 1 ma
xrt tailr gnd gnd rppd w=4u l=0.6u b=0
xwsa sa gnd cparasitic c=2f
xwsb sb gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends quad_mux

* level a to level b: 0.25 ma through 2.68 kohm, bypassed for the edges. The
* sink current also lowers the driving latch's high level by 50 mv.
.subckt quad_shift in_p in_n out_p out_n vbn vcc gnd
xrsp in_p out_p gnd rppd w=1u l=10.17u b=0 $ 2.68 kohm, 0.67 v at 0.25 ma
xrsn in_n out_n gnd rppd w=1u l=10.17u b=0
xcsp in_p out_p cap_cmim w=8u l=8u $ about 100 ff, 0.87 of the step passes at once
xcsn in_n out_n cap_cmim w=8u l=8u
xrcp out_p sinkp gnd rppd w=1u l=7.5u b=0 $ 2 kohm keeps the sink under 1.6 v at ff_cold
xrcn out_n sinkn gnd rppd w=1u l=7.5u b=0
xqsp sinkp vbn tailp gnd npn13G2 Nx=1 $ 0.25 ma
xqsn sinkn vbn tailn gnd npn13G2 Nx=1
xrtp tailp gnd gnd rppd w=1u l=0.6u b=0
xrtn tailn gnd gnd rppd w=1u l=0.6u b=0
xwsp sinkp gnd cparasitic c=2f
xwsn sinkn gnd cparasitic c=2f
.ends quad_shift
