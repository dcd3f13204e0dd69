.subckt demux_cmos_lane d clock load q0 q1 q2 q3 vdd gnd

* data delay
* Two buffers delay the data by about as much as the ck125 tree delays the clock (145 ps at tt, 200 ps at ss_cold), which puts the sampling edge back in the middle of the bit.
xdelay0 delayed0 d vdd gnd sg13g2_buf_1
xdelay1 delayed1 delayed0 vdd gnd sg13g2_buf_1
xwdelay0 delayed0 gnd cparasitic c=2f
xwdelay1 delayed1 gnd cparasitic c=5f

* shift on ck125
xs0 s0 clock delayed1 vdd vdd gnd sg13g2_dfrbpq_1
xs1 s1 clock s0 vdd vdd gnd sg13g2_dfrbpq_1
xs2 s2 clock s1 vdd vdd gnd sg13g2_dfrbpq_1
xs3 s3 clock s2 vdd vdd gnd sg13g2_dfrbpq_1
xws0 s0 gnd cparasitic c=5f
xws1 s1 gnd cparasitic c=5f
xws2 s2 gnd cparasitic c=5f
xws3 s3 gnd cparasitic c=5f

* load on ck312, s3 holds the earliest bit
xq0 q0 load s3 vdd vdd gnd sg13g2_dfrbpq_1
xq1 q1 load s2 vdd vdd gnd sg13g2_dfrbpq_1
xq2 q2 load s1 vdd vdd gnd sg13g2_dfrbpq_1
xq3 q3 load s0 vdd vdd gnd sg13g2_dfrbpq_1

* start state
* With the clock parked (ck125 and ck312 low) every register holds a zero in
* its slave, and the masters of s1 to s3 and q0 to q3 pass that zero on. A
* register that holds has no defined DC state, and Newton from 0 V does not
* find one in the kit's flip-flops, so each starts there. The parked
* demux_cml leaves every data input high, and the data delay and s0's master
* start there. At ss_cold Newton does not reach that state from a start at
* the other data level.
.nodeset v(delayed0)={vdd} v(delayed1)={vdd} v(xdelay0.net1)=0 v(xdelay1.net1)=0
.nodeset v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0
.nodeset v(xs0.clkneg)={vdd} v(xs0.clkpos)=0 v(xs0.net5)=0 v(xs0.net2)={vdd} v(xs0.net1)={vdd} v(xs0.db)=0 v(xs0.net6)=0 v(xs0.net4)={vdd}
.nodeset v(xs1.clkneg)={vdd} v(xs1.clkpos)=0 v(xs1.net5)=0 v(xs1.net2)={vdd} v(xs1.net1)={vdd} v(xs1.db)={vdd} v(xs1.net6)={vdd} v(xs1.net4)=0
.nodeset v(xs2.clkneg)={vdd} v(xs2.clkpos)=0 v(xs2.net5)=0 v(xs2.net2)={vdd} v(xs2.net1)={vdd} v(xs2.db)={vdd} v(xs2.net6)={vdd} v(xs2.net4)=0
.nodeset v(xs3.clkneg)={vdd} v(xs3.clkpos)=0 v(xs3.net5)=0 v(xs3.net2)={vdd} v(xs3.net1)={vdd} v(xs3.db)={vdd} v(xs3.net6)={vdd} v(xs3.net4)=0
.nodeset v(xq0.clkneg)={vdd} v(xq0.clkpos)=0 v(xq0.net5)=0 v(xq0.net2)={vdd} v(xq0.net1)={vdd} v(xq0.db)={vdd} v(xq0.net6)={vdd} v(xq0.net4)=0
.nodeset v(xq1.clkneg)={vdd} v(xq1.clkpos)=0 v(xq1.net5)=0 v(xq1.net2)={vdd} v(xq1.net1)={vdd} v(xq1.db)={vdd} v(xq1.net6)={vdd} v(xq1.net4)=0
.nodeset v(xq2.clkneg)={vdd} v(xq2.clkpos)=0 v(xq2.net5)=0 v(xq2.net2)={vdd} v(xq2.net1)={vdd} v(xq2.db)={vdd} v(xq2.net6)={vdd} v(xq2.net4)=0
.nodeset v(xq3.clkneg)={vdd} v(xq3.clkpos)=0 v(xq3.net5)=0 v(xq3.net2)={vdd} v(xq3.net1)={vdd} v(xq3.db)={vdd} v(xq3.net6)={vdd} v(xq3.net4)=0
.ends

.subckt demux_cmos d0 d1 d2 d3 d4 d5 d6 d7 ck125 rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 ck312 arm vcc vdd gnd

* ck125 tree
xroot clock_root ck125 vdd gnd sg13g2_buf_4
xbranch0 clock0 clock_root vdd gnd sg13g2_buf_4  $ lanes 0 and 1
xbranch1 clock1 clock_root vdd gnd sg13g2_buf_4  $ lanes 2 and 3
xbranch2 clock2 clock_root vdd gnd sg13g2_buf_4  $ lanes 4 and 5
xbranch3 clock3 clock_root vdd gnd sg13g2_buf_4  $ lanes 6 and 7
xwroot clock_root gnd cparasitic c=20f
xwclock0 clock0 gnd cparasitic c=10f
xwclock1 clock1 gnd cparasitic c=10f
xwclock2 clock2 gnd cparasitic c=10f
xwclock3 clock3 gnd cparasitic c=10f

* divide by four
* The divider runs on the falling edge of ck125, so ck312 loads the output registers half a cycle away from the shift edge.
xinvert clock_fall clock_root vdd gnd sg13g2_inv_2
xdiva phase_a clock_fall phase_b_n rst_n vdd gnd sg13g2_dfrbpq_2
xdivb phase_b clock_fall phase_a rst_n vdd gnd sg13g2_dfrbpq_1
xdivn phase_b_n phase_b vdd gnd sg13g2_inv_1
xck312 ck312 phase_a vdd gnd sg13g2_buf_8  $ 32 clock pins and the logic's tree
xwclock_fall clock_fall gnd cparasitic c=5f
xwphase_a phase_a gnd cparasitic c=5f
xwphase_b phase_b gnd cparasitic c=5f
xwphase_b_n phase_b_n gnd cparasitic c=5f
xwck312 ck312 gnd cparasitic c=20f

* lanes, q(8j+i) is d_i of cycle j
xlane0 d0 clock0 ck312 q0 q8 q16 q24 vdd gnd demux_cmos_lane
xlane1 d1 clock0 ck312 q1 q9 q17 q25 vdd gnd demux_cmos_lane
xlane2 d2 clock1 ck312 q2 q10 q18 q26 vdd gnd demux_cmos_lane
xlane3 d3 clock1 ck312 q3 q11 q19 q27 vdd gnd demux_cmos_lane
xlane4 d4 clock2 ck312 q4 q12 q20 q28 vdd gnd demux_cmos_lane
xlane5 d5 clock2 ck312 q5 q13 q21 q29 vdd gnd demux_cmos_lane
xlane6 d6 clock3 ck312 q6 q14 q22 q30 vdd gnd demux_cmos_lane
xlane7 d7 clock3 ck312 q7 q15 q23 q31 vdd gnd demux_cmos_lane
xwd0 d0 gnd cparasitic c=5f
xwd1 d1 gnd cparasitic c=5f
xwd2 d2 gnd cparasitic c=5f
xwd3 d3 gnd cparasitic c=5f
xwd4 d4 gnd cparasitic c=5f
xwd5 d5 gnd cparasitic c=5f
xwd6 d6 gnd cparasitic c=5f
xwd7 d7 gnd cparasitic c=5f

* arm
* The arm register runs on the falling edge with the divider, because a rising-edge register would see the decode only half a cycle after the divider moves, which fails at ss_cold.
* It samples the strobe on the falling edge where the divider shows (0, 0), the edge just before ck312 next rises and about 2.6 ns after it last rose.
* That edge is mid-strobe for any logic delay from 0 to 2.4 ns.
xstrobe_n strobe_n strobe vdd gnd sg13g2_inv_1
xdecode arm_next phase_a phase_b strobe_n vdd gnd sg13g2_nor3_1
xarm arm clock_fall arm_next rst_n vdd gnd sg13g2_dfrbpq_1
xwstrobe_n strobe_n gnd cparasitic c=5f
xwarm_next arm_next gnd cparasitic c=5f

* start state
* The clock tree starts parked with ck125 low, and the divider and the arm
* register in reset. Newton from 0 V throws the buffers' inner nodes and the
* flip-flops far off and needs gmin stepping without this start.
.nodeset v(clock_root)=0 v(xroot.net1)={vdd} v(clock_fall)={vdd}
.nodeset v(clock0)=0 v(clock1)=0 v(clock2)=0 v(clock3)=0
.nodeset v(xbranch0.net1)={vdd} v(xbranch1.net1)={vdd} v(xbranch2.net1)={vdd} v(xbranch3.net1)={vdd}
.nodeset v(phase_a)=0 v(phase_b)=0 v(phase_b_n)={vdd} v(ck312)=0 v(xck312.net1)={vdd}
.nodeset v(arm)=0 v(arm_next)=0 v(strobe_n)={vdd}
.nodeset v(xdiva.clkneg)=0 v(xdiva.clkpos)={vdd} v(xdiva.db)={vdd} v(xdiva.net6)={vdd} v(xdiva.net4)=0 v(xdiva.net5)=0 v(xdiva.net2)={vdd} v(xdiva.net1)={vdd}
.nodeset v(xdivb.clkneg)=0 v(xdivb.clkpos)={vdd} v(xdivb.db)={vdd} v(xdivb.net6)={vdd} v(xdivb.net4)=0 v(xdivb.net5)=0 v(xdivb.net2)={vdd} v(xdivb.net1)={vdd}
.nodeset v(xarm.clkneg)=0 v(xarm.clkpos)={vdd} v(xarm.db)={vdd} v(xarm.net6)={vdd} v(xarm.net4)=0 v(xarm.net5)=0 v(xarm.net2)={vdd} v(xarm.net1)={vdd}

.ends
