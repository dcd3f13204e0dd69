.subckt demux_cmos_lane d open0 open1 open2 open3 q0 q1 q2 q3 vdd gnd

* data delay
* Two buffers delay the data by about as much as the root buffer and the window gates delay the capture edge, which puts that edge back in the middle of the bit.
xdelay0 delayed0 d vdd gnd sg13g2_buf_1
xdelay1 delayed1 delayed0 vdd gnd sg13g2_buf_1
xwdelay0 delayed0 gnd cparasitic c=2f
xwdelay1 delayed1 gnd cparasitic c=5f

* capture latches, one a ck125 cycle, q0 the earliest
xq0 q0 delayed1 open0 vdd gnd sg13g2_dlhq_1
xq1 q1 delayed1 open1 vdd gnd sg13g2_dlhq_1
xq2 q2 delayed1 open2 vdd gnd sg13g2_dlhq_1
xq3 q3 delayed1 open3 vdd gnd sg13g2_dlhq_1

* start state
* With the clock parked (ck125 low) and the divider in reset, the window of q3
* is open and the other three latches hold. A latch that holds has no defined
* DC state, so each starts at zero, and q3 starts at the high level that the
* parked demux_cml gives every data input.
.nodeset v(delayed0)={vdd} v(delayed1)={vdd} v(xdelay0.net1)=0 v(xdelay1.net1)=0
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)={vdd}
.nodeset v(xq0.qint)=0 v(xq0.qint_b)={vdd} v(xq0.gate_b)={vdd} v(xq0.gate_bb)=0 v(xq0.db)=0 v(xq0.net8)=0 v(xq0.net9)=0 v(xq0.net4)={vdd}
.nodeset v(xq1.qint)=0 v(xq1.qint_b)={vdd} v(xq1.gate_b)={vdd} v(xq1.gate_bb)=0 v(xq1.db)=0 v(xq1.net8)=0 v(xq1.net9)=0 v(xq1.net4)={vdd}
.nodeset v(xq2.qint)=0 v(xq2.qint_b)={vdd} v(xq2.gate_b)={vdd} v(xq2.gate_bb)=0 v(xq2.db)=0 v(xq2.net8)=0 v(xq2.net9)=0 v(xq2.net4)={vdd}
.nodeset v(xq3.qint)={vdd} v(xq3.qint_b)=0 v(xq3.gate_b)=0 v(xq3.gate_bb)={vdd} v(xq3.db)=0 v(xq3.net8)={vdd} v(xq3.net4)={vdd}
.ends

.subckt demux_cmos d0 d1 d2 d3 d4 d5 d6 d7 ck125 rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 ck312 arm vcc vdd gnd

* ck125 root
xroot clock_root ck125 vdd gnd sg13g2_buf_4
xwroot clock_root gnd cparasitic c=20f

* divide by four on the falling edge
xinvert clock_fall clock_root vdd gnd sg13g2_inv_2
xdiva phase_a clock_fall phase_b_n rst_n vdd gnd sg13g2_dfrbpq_1
xdivb phase_b clock_fall phase_a rst_n vdd gnd sg13g2_dfrbpq_1
xdivn phase_b_n phase_b vdd gnd sg13g2_inv_1
xwclock_fall clock_fall gnd cparasitic c=5f
xwphase_a phase_a gnd cparasitic c=5f
xwphase_b phase_b gnd cparasitic c=5f
xwphase_b_n phase_b_n gnd cparasitic c=5f

* divider state moved to the rising edge
* The latches pass the state while ck125 is high, so the state that selects a
* window holds through every low half. Each polarity has a latch of its own
* and feeds the window gates directly, because at ss_cold the state arrives
* late in the high half.
xphase_a_n phase_a_n phase_a vdd gnd sg13g2_inv_1
xsela select_a phase_a clock_root vdd gnd sg13g2_dlhq_1
xsela_n select_a_n phase_a_n clock_root vdd gnd sg13g2_dlhq_1
xselb select_b phase_b clock_root vdd gnd sg13g2_dlhq_1
xselb_n select_b_n phase_b_n clock_root vdd gnd sg13g2_dlhq_1
xwphase_a_n phase_a_n gnd cparasitic c=2f
xwselect_a select_a gnd cparasitic c=5f
xwselect_a_n select_a_n gnd cparasitic c=5f
xwselect_b select_b gnd cparasitic c=5f
xwselect_b_n select_b_n gnd cparasitic c=5f

* capture windows
* Each window is the low half of ck125 in one cycle of four and closes on the
* rising edge, in the middle of the bit. The state moves only while ck125 is
* high, so no window opens twice.
xopen0 open0 clock_fall select_a select_b_n vdd gnd sg13g2_and3_2
xopen1 open1 clock_fall select_a select_b vdd gnd sg13g2_and3_2
xopen2 open2 clock_fall select_a_n select_b vdd gnd sg13g2_and3_2
xopen3 open3 clock_fall select_a_n select_b_n vdd gnd sg13g2_and3_2
xwopen0 open0 gnd cparasitic c=10f
xwopen1 open1 gnd cparasitic c=10f
xwopen2 open2 gnd cparasitic c=10f
xwopen3 open3 gnd cparasitic c=10f

* word clock
* ck312 rises with select_a, just after q3 has captured the last bit of the
* word, so every latch holds from its rising edge to the next falling edge of
* ck125.
xck312 ck312 select_a vdd gnd sg13g2_buf_8
xwck312 ck312 gnd cparasitic c=20f

* lanes, q(8j+i) is d_i of cycle j
xlane0 d0 open0 open1 open2 open3 q0 q8 q16 q24 vdd gnd demux_cmos_lane
xlane1 d1 open0 open1 open2 open3 q1 q9 q17 q25 vdd gnd demux_cmos_lane
xlane2 d2 open0 open1 open2 open3 q2 q10 q18 q26 vdd gnd demux_cmos_lane
xlane3 d3 open0 open1 open2 open3 q3 q11 q19 q27 vdd gnd demux_cmos_lane
xlane4 d4 open0 open1 open2 open3 q4 q12 q20 q28 vdd gnd demux_cmos_lane
xlane5 d5 open0 open1 open2 open3 q5 q13 q21 q29 vdd gnd demux_cmos_lane
xlane6 d6 open0 open1 open2 open3 q6 q14 q22 q30 vdd gnd demux_cmos_lane
xlane7 d7 open0 open1 open2 open3 q7 q15 q23 q31 vdd gnd demux_cmos_lane
xwd0 d0 gnd cparasitic c=5f
xwd1 d1 gnd cparasitic c=5f
xwd2 d2 gnd cparasitic c=5f
xwd3 d3 gnd cparasitic c=5f
xwd4 d4 gnd cparasitic c=5f
xwd5 d5 gnd cparasitic c=5f
xwd6 d6 gnd cparasitic c=5f
xwd7 d7 gnd cparasitic c=5f

* arm
* The arm register runs on the falling edge with the divider, because a rising-edge register would see the decode only half a cycle after it moves, which fails at ss_cold.
* It samples the strobe on the falling edge where the divider shows (0, 0).
xstrobe_n strobe_n strobe vdd gnd sg13g2_inv_1
xdecode arm_next phase_a phase_b strobe_n vdd gnd sg13g2_nor3_1
xarm arm clock_fall arm_next rst_n vdd gnd sg13g2_dfrbpq_1
xwstrobe_n strobe_n gnd cparasitic c=5f
xwarm_next arm_next gnd cparasitic c=5f

* start state
* The clock tree starts parked with ck125 low, the divider and the arm
* register in reset, and the select latches holding the reset state. Newton
* from 0 V throws the buffers' inner nodes and the flip-flops far off and
* needs gmin stepping without this start.
.nodeset v(clock_root)=0 v(xroot.net1)={vdd} v(clock_fall)={vdd}
.nodeset v(phase_a)=0 v(phase_b)=0 v(phase_b_n)={vdd} v(ck312)=0 v(xck312.net1)={vdd}
.nodeset v(phase_a_n)={vdd} v(select_a)=0 v(select_b)=0 v(select_a_n)={vdd} v(select_b_n)={vdd}
.nodeset v(open0)=0 v(open1)=0 v(open2)=0 v(open3)={vdd}
.nodeset v(xsela.qint)=0 v(xsela.qint_b)={vdd} v(xsela.gate_b)={vdd} v(xsela.gate_bb)=0 v(xsela.db)={vdd} v(xsela.net8)=0 v(xsela.net9)=0
.nodeset v(xselb.qint)=0 v(xselb.qint_b)={vdd} v(xselb.gate_b)={vdd} v(xselb.gate_bb)=0 v(xselb.db)={vdd} v(xselb.net8)=0 v(xselb.net9)=0
.nodeset v(xsela_n.qint)={vdd} v(xsela_n.qint_b)=0 v(xsela_n.gate_b)={vdd} v(xsela_n.gate_bb)=0 v(xsela_n.db)=0 v(xsela_n.net8)={vdd}
.nodeset v(xselb_n.qint)={vdd} v(xselb_n.qint_b)=0 v(xselb_n.gate_b)={vdd} v(xselb_n.gate_bb)=0 v(xselb_n.db)=0 v(xselb_n.net8)={vdd}
.nodeset v(arm)=0 v(arm_next)=0 v(strobe_n)={vdd}
.nodeset v(xdiva.clkneg)=0 v(xdiva.clkpos)={vdd} v(xdiva.db)={vdd} v(xdiva.net6)={vdd} v(xdiva.net4)=0 v(xdiva.net5)=0 v(xdiva.net2)={vdd} v(xdiva.net1)={vdd}
.nodeset v(xdivb.clkneg)=0 v(xdivb.clkpos)={vdd} v(xdivb.db)={vdd} v(xdivb.net6)={vdd} v(xdivb.net4)=0 v(xdivb.net5)=0 v(xdivb.net2)={vdd} v(xdivb.net1)={vdd}
.nodeset v(xarm.clkneg)=0 v(xarm.clkpos)={vdd} v(xarm.db)={vdd} v(xarm.net6)={vdd} v(xarm.net4)=0 v(xarm.net5)=0 v(xarm.net2)={vdd} v(xarm.net1)={vdd}

.ends
