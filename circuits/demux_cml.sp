* cml 1:8 demultiplexer with /2 and /4 dividers

.subckt demux_cml_latch in_p in_n ck_p ck_n out_p out_n vbn vcc gnd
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
xrp vcc out_p gnd rppd w=1u l=2.8u b=0
xrn vcc out_n gnd rppd w=1u l=2.8u b=0
xw1 tail gnd cparasitic c=2f
xw2 track gnd cparasitic c=2f
xw3 hold gnd cparasitic c=2f
xw4 out_p gnd cparasitic c=5f
xw5 out_n gnd cparasitic c=5f
.ends

* latch with a clear
* The clear switch takes the whole tail while clear is at vcc, so the pairs
* carry nothing and out_n alone sits a swing under vcc. A dummy switch loads
* out_p alike.
.subckt demux_cml_clear_latch in_p in_n ck_p ck_n out_p out_n clear vbn vcc gnd
xqt tail vbn et gnd npn13G2 Nx=1
xre et gnd gnd rppd w=1u l=0.6u b=0
xqc1 track ck_p tail gnd npn13G2 Nx=1
xqc2 hold ck_n tail gnd npn13G2 Nx=1
xqd1 out_n in_p track gnd npn13G2 Nx=1
xqd2 out_p in_n track gnd npn13G2 Nx=1
xqh1 out_n out_p hold gnd npn13G2 Nx=1
xqh2 out_p out_n hold gnd npn13G2 Nx=1
xrp vcc out_p gnd rppd w=1u l=2.8u b=0
xrn vcc out_n gnd rppd w=1u l=2.8u b=0
xmclear out_n clear tail gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ lifts the tail past the clock's high level at ss_cold
xmdummy out_p gnd tail gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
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
+ d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n ck125_p ck125_n dv2_p dv2_n dv4_p dv4_n rst_n vbn vcc vdd gnd

* reset shift to vcc
* clear is at vcc while rst_n is low. The divider latches then hold the state
* that follows a rising edge of ck_p (dv2 and dv4 high, m and h low), and the
* parked clock (ck_p high) keeps it after release until its first falling edge.
xinv_p rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static input, minimum size
xinv_n rst rst_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpull_b clear_b rst gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ wins over the hold pmos with only vdd on its gate at ss_cold
xpull clear rst_n gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u  $ takes clear under the switches' threshold within 0.2 ns at ss_cold
xhold_b clear_b clear vcc vcc sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ narrow and long so the pull-down wins
xhold clear clear_b vcc vcc sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xwrst rst gnd cparasitic c=2f
xwclear clear gnd cparasitic c=10f
xwclear_b clear_b gnd cparasitic c=2f

* shift start
* Newton starts the cross-coupled pair with both sides on channels that carry
* almost nothing and stalls at ss_cold, so it starts in reset as every bench does.
.nodeset v(rst)={vdd} v(clear)={vcc} v(clear_b)=0

* divide by 2
* The master is drawn with its outputs and inputs swapped, so that its clear
* pulls m_p down.
xd2m dv2_p dv2_n ck_p ck_n m_n m_p clear vbn vcc gnd demux_cml_clear_latch
xd2s m_p m_n ck_n ck_p dv2_p dv2_n clear vbn vcc gnd demux_cml_clear_latch
xs2a m_p m_n ka_p ka_n vcc gnd demux_cml_shift
xs2b dv2_p dv2_n kb_p kb_n vcc gnd demux_cml_shift

* divide by 4
xd4m dv4_p dv4_n kb_p kb_n h_n h_p clear vbn vcc gnd demux_cml_clear_latch
xd4s h_p h_n kb_n kb_p dv4_p dv4_n clear vbn vcc gnd demux_cml_clear_latch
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

* divider start
* The clear sets the dividers' state, and a start at the other phase reaches
* the same point through gmin stepping. From 0 V Newton's first step gives
* VBIC's NaN line, so the dividers and ck125 start at their cleared levels.
.nodeset v(dv2_p)={vcc} v(dv2_n)={vcc-0.2} v(m_p)={vcc-0.2} v(m_n)={vcc}
.nodeset v(dv4_p)={vcc} v(dv4_n)={vcc-0.2} v(h_p)={vcc-0.2} v(h_n)={vcc}
.nodeset v(ck125_p)={vcc-0.2} v(ck125_n)={vcc}

.ends
