* cml 1:8 demultiplexer with /2 and /4 dividers

.subckt demux_cml_latch in_p in_n ck_p ck_n out_p out_n vbn vcc gnd lenp=2.8u lenn=2.8u
* one unit tail, 0.25 ma
xqt tail vbn et gnd npn13G2 Nx=1
xre et gnd gnd rppd w=1u l=0.6u b=0
* clock pair, transparent while ck_p is high
xqc1 track ck_p tail gnd npn13G2 Nx=1
xqc2 hold ck_n tail gnd npn13G2 Nx=1
xqd1 out_n in_p track gnd npn13G2 Nx=1
xqd2 out_p in_n track gnd npn13G2 Nx=1
xqh1 out_n out_p hold gnd npn13G2 Nx=1
xqh2 out_p out_n hold gnd npn13G2 Nx=1
* 800 ohm loads give the 0.2 v level-a swing
xrp vcc out_p gnd rppd w=1u l={lenp} b=0
xrn vcc out_n gnd rppd w=1u l={lenn} b=0
xw1 tail gnd cparasitic c=2f
xw2 track gnd cparasitic c=2f
xw3 hold gnd cparasitic c=2f
xw4 out_p gnd cparasitic c=5f
xw5 out_n gnd cparasitic c=5f
.ends

* Level-A to clock-level shift. The follower output is lifted back towards vcc
* by a 1:4 divider, so the clock pairs sit 0.8 vbe under vcc (level b at
* ss_cold) and track vbe at every corner. A full vbe drop would leave the tails
* at ss_cold with over 0.3 v of forward vbc.
.subckt demux_cml_shift in_p in_n out_p out_n vcc gnd
xqp vcc in_p ep gnd npn13G2 Nx=1
xqn vcc in_n en gnd npn13G2 Nx=1
* 600 and 2.4k, 0.28 ma, 480 ohm source for up to ten clock pairs
xr1p out_p ep gnd rppd w=1u l=2.05u b=0
xr1n out_n en gnd rppd w=1u l=2.05u b=0
xr2p vcc out_p gnd rppd w=0.5u l=4.4u b=0
xr2n vcc out_n gnd rppd w=0.5u l=4.4u b=0
* follower pull-down, 0.4 ma with the divider current
xr3p ep gnd gnd rppd w=0.5u l=7.7u b=0
xr3n en gnd gnd rppd w=0.5u l=7.7u b=0
xw1 ep gnd cparasitic c=2f
xw2 en gnd cparasitic c=2f
xw3 out_p gnd cparasitic c=5f
xw4 out_n gnd cparasitic c=5f
.ends

* 1:2 with both outputs updated on the falling clock edge
.subckt demux_cml_split in_p in_n ck_p ck_n early_p early_n late_p late_n vbn vcc gnd
xl1 in_p in_n ck_p ck_n x1_p x1_n vbn vcc gnd demux_cml_latch
xl2 x1_p x1_n ck_n ck_p late_p late_n vbn vcc gnd demux_cml_latch
xl3 in_p in_n ck_n ck_p x3_p x3_n vbn vcc gnd demux_cml_latch
xl4 x3_p x3_n ck_p ck_n x4_p x4_n vbn vcc gnd demux_cml_latch
xl5 x4_p x4_n ck_n ck_p early_p early_n vbn vcc gnd demux_cml_latch

* start state
* A latch that holds has no defined DC state, and Newton's first step throws
* its 800 ohm loads far off. Every latch starts high at the level-a values.
.nodeset v(x1_p)={vcc} v(x1_n)={vcc-0.2} v(x3_p)={vcc} v(x3_n)={vcc-0.2} v(x4_p)={vcc} v(x4_n)={vcc-0.2}
.nodeset v(early_p)={vcc} v(early_n)={vcc-0.2} v(late_p)={vcc} v(late_n)={vcc-0.2}
.ends

.subckt demux_cml ev_p ev_n od_p od_n ck_p ck_n d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n
+ d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n ck125_p ck125_n dv2_p dv2_n dv4_p dv4_n vbn vcc vdd gnd

* divide by 2
* The longer load on one side unbalances the operating point, so the divider
* starts from power-up without a reset.
xd2m dv2_n dv2_p ck_p ck_n m_p m_n vbn vcc gnd demux_cml_latch lenp=2.9u
xd2s m_p m_n ck_n ck_p dv2_p dv2_n vbn vcc gnd demux_cml_latch
xs2a m_p m_n ka_p ka_n vcc gnd demux_cml_shift
xs2b dv2_p dv2_n kb_p kb_n vcc gnd demux_cml_shift

* divide by 4
xd4m dv4_n dv4_p kb_p kb_n h_p h_n vbn vcc gnd demux_cml_latch lenp=2.9u
xd4s h_p h_n kb_n kb_p dv4_p dv4_n vbn vcc gnd demux_cml_latch
xs4e h_p h_n kc_p kc_n vcc gnd demux_cml_shift
xs4o h_p h_n kd_p kd_n vcc gnd demux_cml_shift

* ck125 retimed on ka
* The retiming latch delays ck125 by about 75 ps, so its rising edge lands in
* the middle of the outputs' valid window.
xck h_p h_n ka_n ka_p ck125_p ck125_n vbn vcc gnd demux_cml_latch

* even and odd 1:4
* The odd first stage runs on ka inverted, so every odd bit lands in the word
* of the even bit before it and d0 stays the earliest bit of the word.
xe1 ev_p ev_n kb_p kb_n ea_p ea_n eb_p eb_n vbn vcc gnd demux_cml_split
xe2 ea_p ea_n kc_p kc_n d0_p d0_n d4_p d4_n vbn vcc gnd demux_cml_split
xe3 eb_p eb_n kc_p kc_n d2_p d2_n d6_p d6_n vbn vcc gnd demux_cml_split
xo1 od_p od_n ka_n ka_p oa_p oa_n ob_p ob_n vbn vcc gnd demux_cml_split
xo2 oa_p oa_n kd_p kd_n d1_p d1_n d5_p d5_n vbn vcc gnd demux_cml_split
xo3 ob_p ob_n kd_p kd_n d3_p d3_n d7_p d7_n vbn vcc gnd demux_cml_split

* divider start state
* The dividers start in the state that follows a rising edge of ck_p (dv2 and
* dv4 high, m, h and ck125 low), which suits the clock buffer's park with ck_p
* high. From 0 V Newton lands on the metastable divider or diverges.
.nodeset v(dv2_p)={vcc} v(dv2_n)={vcc-0.2} v(m_p)={vcc-0.2} v(m_n)={vcc}
.nodeset v(dv4_p)={vcc} v(dv4_n)={vcc-0.2} v(h_p)={vcc-0.2} v(h_n)={vcc}
.nodeset v(ck125_p)={vcc-0.2} v(ck125_n)={vcc}

.ends
