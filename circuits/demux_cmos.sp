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

* The kit's flip-flops in a chain find no operating point from 0 V without
* gmin stepping, because each is bistable with a static clock. The registers
* start from their reset state.
.nodeset v(delayed0)=0 v(delayed1)=0 v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0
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

* reset state of the divider and the arm register
.nodeset v(phase_a)=0 v(phase_b)=0 v(phase_b_n)=1.2 v(arm)=0 v(arm_next)=0

.ends
