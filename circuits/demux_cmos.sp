.subckt demux_cmos_latch d open open_n q vdd gnd

* pass gate, on while open is high
xpass_n d open x gnd sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ charges only x, a few ff
xpass_p d open_n x vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u  $ wider for the lower hole mobility

* loop
xfwd_n xb x gnd gnd sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ drives only the output inverter
xfwd_p xb x vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as xfwd_n
xout_n q xb gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u  $ the kit latch's output drive, for the logic's input and its wire
xout_p q xb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  $ as xout_n

* hold pass gate, on while open is low
* It is kept weak because open_n leads open by one gate, and in that overlap
* the input must win over the loop.
xhold_n q open_n x gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak, see above
xhold_p q open x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak, see above
.ends

.subckt demux_cmos_window a b c open open_n vdd gnd

* nand3
xna open_n a stack1 gnd sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ three in series, and opening the window is not critical
xnb stack1 b stack2 gnd sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ as xna
xnc stack2 c gnd gnd sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ as xna
xpa open_n a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ the kit's and3 input size
xpb open_n b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ as xpa
xpc open_n c vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ as xpa

* output
* open and open_n each drive the gates of eight latches and a wire.
xon open open_n gnd gnd sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u  $ the kit's and3_2 output stage
xop open open_n vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u  $ the kit's and3_2 output stage
.ends

.subckt demux_cmos_lane d open0 open1 open2 open3 open0_n open1_n open2_n open3_n q0 q1 q2 q3 vdd gnd

* data delay
* Two long-channel inverters delay the data by about as much as the root buffer
* and the window gates delay the capture edge, which puts that edge back in the
* middle of the bit.
xdelay0_n delayed0 d gnd gnd sg13_lv_nmos w=0.42u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ long channel, for delay and not drive
xdelay0_p delayed0 d vdd vdd sg13_lv_pmos w=0.84u l=0.4u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ twice the nmos for equal edges
xdelay1_n delayed1 delayed0 gnd gnd sg13_lv_nmos w=0.42u l=0.4u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u  $ long channel, for delay and not drive
xdelay1_p delayed1 delayed0 vdd vdd sg13_lv_pmos w=0.84u l=0.4u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  $ twice the nmos for equal edges
xwdelay0 delayed0 gnd cparasitic c=2f
xwdelay1 delayed1 gnd cparasitic c=5f

* capture latches, one a ck125 cycle, q0 the earliest
xq0 delayed1 open0 open0_n q0 vdd gnd demux_cmos_latch
xq1 delayed1 open1 open1_n q1 vdd gnd demux_cmos_latch
xq2 delayed1 open2 open2_n q2 vdd gnd demux_cmos_latch
xq3 delayed1 open3 open3_n q3 vdd gnd demux_cmos_latch

* start state
* With the clock parked (ck125 low) and the divider in reset, the window of q3
* is open and the other three latches hold. A latch that holds has no defined
* DC state, so each starts at zero, and q3 starts at the high level that the
* parked demux_cml gives every data input.
.nodeset v(delayed0)=0 v(delayed1)={vdd}
.nodeset v(q0)=0 v(xq0.x)=0 v(xq0.xb)={vdd}
.nodeset v(q1)=0 v(xq1.x)=0 v(xq1.xb)={vdd}
.nodeset v(q2)=0 v(xq2.x)=0 v(xq2.xb)={vdd}
.nodeset v(q3)={vdd} v(xq3.x)={vdd} v(xq3.xb)=0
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
xopen0 clock_fall select_a select_b_n open0 open0_n vdd gnd demux_cmos_window
xopen1 clock_fall select_a select_b open1 open1_n vdd gnd demux_cmos_window
xopen2 clock_fall select_a_n select_b open2 open2_n vdd gnd demux_cmos_window
xopen3 clock_fall select_a_n select_b_n open3 open3_n vdd gnd demux_cmos_window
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
xlane0 d0 open0 open1 open2 open3 open0_n open1_n open2_n open3_n q0 q8 q16 q24 vdd gnd demux_cmos_lane
xlane1 d1 open0 open1 open2 open3 open0_n open1_n open2_n open3_n q1 q9 q17 q25 vdd gnd demux_cmos_lane
xlane2 d2 open0 open1 open2 open3 open0_n open1_n open2_n open3_n q2 q10 q18 q26 vdd gnd demux_cmos_lane
xlane3 d3 open0 open1 open2 open3 open0_n open1_n open2_n open3_n q3 q11 q19 q27 vdd gnd demux_cmos_lane
xlane4 d4 open0 open1 open2 open3 open0_n open1_n open2_n open3_n q4 q12 q20 q28 vdd gnd demux_cmos_lane
xlane5 d5 open0 open1 open2 open3 open0_n open1_n open2_n open3_n q5 q13 q21 q29 vdd gnd demux_cmos_lane
xlane6 d6 open0 open1 open2 open3 open0_n open1_n open2_n open3_n q6 q14 q22 q30 vdd gnd demux_cmos_lane
xlane7 d7 open0 open1 open2 open3 open0_n open1_n open2_n open3_n q7 q15 q23 q31 vdd gnd demux_cmos_lane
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
.nodeset v(open0_n)={vdd} v(open1_n)={vdd} v(open2_n)={vdd} v(open3_n)=0
.nodeset v(xsela.qint)=0 v(xsela.qint_b)={vdd} v(xsela.gate_b)={vdd} v(xsela.gate_bb)=0 v(xsela.db)={vdd} v(xsela.net8)=0 v(xsela.net9)=0
.nodeset v(xselb.qint)=0 v(xselb.qint_b)={vdd} v(xselb.gate_b)={vdd} v(xselb.gate_bb)=0 v(xselb.db)={vdd} v(xselb.net8)=0 v(xselb.net9)=0
.nodeset v(xsela_n.qint)={vdd} v(xsela_n.qint_b)=0 v(xsela_n.gate_b)={vdd} v(xsela_n.gate_bb)=0 v(xsela_n.db)=0 v(xsela_n.net8)={vdd}
.nodeset v(xselb_n.qint)={vdd} v(xselb_n.qint_b)=0 v(xselb_n.gate_b)={vdd} v(xselb_n.gate_bb)=0 v(xselb_n.db)=0 v(xselb_n.net8)={vdd}
.nodeset v(arm)=0 v(arm_next)=0 v(strobe_n)={vdd}
.nodeset v(xdiva.clkneg)=0 v(xdiva.clkpos)={vdd} v(xdiva.db)={vdd} v(xdiva.net6)={vdd} v(xdiva.net4)=0 v(xdiva.net5)=0 v(xdiva.net2)={vdd} v(xdiva.net1)={vdd}
.nodeset v(xdivb.clkneg)=0 v(xdivb.clkpos)={vdd} v(xdivb.db)={vdd} v(xdivb.net6)={vdd} v(xdivb.net4)=0 v(xdivb.net5)=0 v(xdivb.net2)={vdd} v(xdivb.net1)={vdd}
.nodeset v(xarm.clkneg)=0 v(xarm.clkpos)={vdd} v(xarm.db)={vdd} v(xarm.net6)={vdd} v(xarm.net4)=0 v(xarm.net5)=0 v(xarm.net2)={vdd} v(xarm.net1)={vdd}

.ends
