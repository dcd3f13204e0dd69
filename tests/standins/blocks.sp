* behavioural stand-ins of the lane's blocks, same ports as circuits/, for testing the lane bench

.model standin_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model standin_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15e-12 t_fall=15e-12)
.model standin_ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model standin_latch d_dlatch(data_delay=5e-12 enable_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model standin_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model standin_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model standin_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model standin_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)

.subckt standin_mux a b select y
aa [a select] ya standin_and
ai select nselect standin_inv
ab [b nselect] yb standin_and
ao [ya yb] y standin_or
.ends

* differential input to a digital net
.subckt standin_in in_p in_n d
bdiff diff 0 v=v(in_p)-v(in_n)
aadc [diff] [d] standin_adc
.ends

* digital net to a level-A pair
.subckt standin_out d out_p out_n vcc
adac [d] [level] standin_dac
bp out_p 0 v=v(vcc)-0.2+0.2*v(level)
bn out_n 0 v=v(vcc)-0.2*v(level)
.ends

.subckt bias iref vbn vbm vcc vdd gnd
rref iref gnd 10k
vbn vbn gnd 0.87
vbm vbm gnd 0.5
.ends

.subckt rx_pad pad_p pad_n in_p in_n vcc vdd gnd
rtp pad_p cm 50
rtn pad_n cm 50
vcm cm gnd 1.9
rp pad_p in_p 1
rn pad_n in_n 1
.ends

.subckt clk_buf cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd gnd
rtp cki_p cm 50
rtn cki_n cm 50
vcm cm gnd 1.9
bq_p ckq_p gnd v=v(vcc)-0.8+0.1+0.1*tanh(40*(v(cki_p)-v(cki_n)))
bq_n ckq_n gnd v=v(vcc)-0.8+0.1-0.1*tanh(40*(v(cki_p)-v(cki_n)))
bx_p ckx_p gnd v=v(vcc)-0.8+0.1+0.1*tanh(40*(v(cki_p)-v(cki_n)))
bx_n ckx_n gnd v=v(vcc)-0.8+0.1-0.1*tanh(40*(v(cki_p)-v(cki_n)))
.ends

* one zero near 1.3 GHz, boost about 12 dB, output pole near 12 GHz
.subckt ctle in_p in_n out_p out_n short c0 c1 c2 c3 vbn vcc vdd gnd
bdiff diff gnd v=v(in_p)-v(in_n)
rs diff zero 300
cs diff zero 0.4p
rl zero gnd 100
bgain boosted gnd v=4*v(zero)
rpole boosted filtered 100
cpole filtered gnd 0.13p
bp out_p gnd v=v(vcc)-0.35+0.5*v(filtered)
bn out_n gnd v=v(vcc)-0.35-0.5*v(filtered)
.ends

.subckt summer in_p in_n h2_p h2_n h3_p h3_n h2s h2m0 h2t1 h2t2 h2t3 h2t4 h2t5 h2t6 h2t7 h2t8
+ h2t9 h2t10 h2t11 h2t12 h2t13 h2t14 h2t15 h3s h3m0 h3t1 h3t2 h3t3 h3t4 h3t5 h3t6 h3t7 h3t8
+ h3t9 h3t10 h3t11 h3t12 h3t13 h3t14 h3t15 vbm sum_p sum_n vbn vcc vdd gnd
bc2 c2 gnd v=(1-2*v(h2s)/v(vdd))*(v(h2m0)+2*(v(h2t1)+v(h2t2)+v(h2t3)+v(h2t4)+v(h2t5)+v(h2t6)
+ +v(h2t7)+v(h2t8)+v(h2t9)+v(h2t10)+v(h2t11)+v(h2t12)+v(h2t13)+v(h2t14)+v(h2t15)))/v(vdd)
bc3 c3 gnd v=(1-2*v(h3s)/v(vdd))*(v(h3m0)+2*(v(h3t1)+v(h3t2)+v(h3t3)+v(h3t4)+v(h3t5)+v(h3t6)
+ +v(h3t7)+v(h3t8)+v(h3t9)+v(h3t10)+v(h3t11)+v(h3t12)+v(h3t13)+v(h3t14)+v(h3t15)))/v(vdd)
* 14.5 ms into 100 ohm gives 1.45; a tap step is 2 mv, or 20 ua differential
bd diff gnd v=0.0145*(v(in_p)-v(in_n))-20e-6*(v(c2)*tanh(20*(v(h2_p)-v(h2_n)))+v(c3)*tanh(20*(v(h3_p)-v(h3_n))))
bip sum_p gnd i=2.5m-v(diff)/2
bin sum_n gnd i=2.5m+v(diff)/2
.ends

* threshold of a slicer is 0.5 mv per ua sunk from its _p injection port
.subckt quad sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd gnd
rlp vcc sum_p 100
rln vcc sum_n 100
rie1p vcc e1_p 1k
rie1n vcc e1_n 1k
rie0p vcc e0_p 1k
rie0n vcc e0_n 1k
rio1p vcc o1_p 1k
rio1n vcc o1_n 1k
rio0p vcc o0_p 1k
rio0n vcc o0_n 1k
be1 se1 gnd v=v(sum_p)-v(sum_n)-0.5*(v(e1_n)-v(e1_p))
be0 se0 gnd v=v(sum_p)-v(sum_n)-0.5*(v(e0_n)-v(e0_p))
bo1 so1 gnd v=v(sum_p)-v(sum_n)-0.5*(v(o1_n)-v(o1_p))
bo0 so0 gnd v=v(sum_p)-v(sum_n)-0.5*(v(o0_n)-v(o0_p))
aae1 [se1] [de1] standin_adc
aae0 [se0] [de0] standin_adc
aao1 [so1] [do1] standin_adc
aao0 [so0] [do0] standin_adc
xck ck_p ck_n clock standin_in
aic clock nclock standin_inv
afe1 de1 clock null null qe1 nqe1 standin_ff
afe0 de0 clock null null qe0 nqe0 standin_ff
afo1 do1 nclock null null qo1 nqo1 standin_ff
afo0 do0 nclock null null qo0 nqo0 standin_ff
xmuxe qe1 qe0 odd evenmux standin_mux
xmuxo qo1 qo0 even oddmux standin_mux
ahe evenmux clock null null even neven standin_latch
aho oddmux nclock null null odd nodd standin_latch
xoe even ev_p ev_n vcc standin_out
xoo odd od_p od_n vcc standin_out
.ends

.subckt tap_select ev_p ev_n od_p od_n ck_p ck_n h2_p h2_n h3_p h3_n vbn vcc vdd gnd
xe ev_p ev_n even standin_in
xo od_p od_n odd standin_in
xck ck_p ck_n clock standin_in
aic clock nclock standin_inv
ale even nclock null null evenlate nevenlate standin_latch
alo odd clock null null oddlate noddlate standin_latch
xm2 odd even clock tap2 standin_mux
xm3 evenlate oddlate clock tap3 standin_mux
xo2 tap2 h2_p h2_n vcc standin_out
xo3 tap3 h3_p h3_n vcc standin_out
.ends

.subckt err_slicer sum_p sum_n ck_p ck_n dv2_p dv2_n dv4_p dv4_n arm pos0 pos1 inj_p inj_n er_p er_n vbn vcc vdd gnd
rip vcc inj_p 1k
rin vcc inj_n 1k
bp er_p gnd v=v(vcc)-0.2
bn er_n gnd v=v(vcc)
.ends

.subckt idac out_p out_n s m0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbm vcc vdd gnd unit=1
bmag magnitude gnd v=(v(m0)+2*(v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)
+ +v(t11)+v(t12)+v(t13)+v(t14)+v(t15)))/v(vdd)
bp out_p gnd i={unit}*2e-6*v(magnitude)*(1-v(s)/v(vdd))
bn out_n gnd i={unit}*2e-6*v(magnitude)*v(s)/v(vdd)
.ends

.subckt demux_cml ev_p ev_n od_p od_n ck_p ck_n d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n
+ d5_p d5_n d6_p d6_n d7_p d7_n ck125_p ck125_n dv2_p dv2_n dv4_p dv4_n rst_n vbn vcc vdd gnd
xe ev_p ev_n even standin_in
xo od_p od_n odd standin_in
xck ck_p ck_n clock standin_in
aic clock nclock standin_inv
* even bits on falling edges, odd bits on rising edges
ae0 even nclock null null e0 ne0 standin_ff
ae1 e0 nclock null null e1 ne1 standin_ff
ae2 e1 nclock null null e2 ne2 standin_ff
ae3 e2 nclock null null e3 ne3 standin_ff
ao0 odd clock null null o0 no0 standin_ff
ao1 o0 clock null null o1 no1 standin_ff
ao2 o1 clock null null o2 no2 standin_ff
ao3 o2 clock null null o3 no3 standin_ff
* two-bit counter on falling edges; the outputs load once it wraps
ac0 nc0 nclock null null c0 nc0 standin_ff
ax [c0 c1] carry standin_xor
ac1 carry nclock null null c1 nc1 standin_ff
aload [nc0 nc1] load standin_and
xm0 e3 b0 load next0 standin_mux
al0 next0 nclock null null b0 nb0 standin_ff
xm1 o3 b1 load next1 standin_mux
al1 next1 nclock null null b1 nb1 standin_ff
xm2 e2 b2 load next2 standin_mux
al2 next2 nclock null null b2 nb2 standin_ff
xm3 o2 b3 load next3 standin_mux
al3 next3 nclock null null b3 nb3 standin_ff
xm4 e1 b4 load next4 standin_mux
al4 next4 nclock null null b4 nb4 standin_ff
xm5 o1 b5 load next5 standin_mux
al5 next5 nclock null null b5 nb5 standin_ff
xm6 e0 b6 load next6 standin_mux
al6 next6 nclock null null b6 nb6 standin_ff
xm7 o0 b7 load next7 standin_mux
al7 next7 nclock null null b7 nb7 standin_ff
xd0 b0 d0_p d0_n vcc standin_out
xd1 b1 d1_p d1_n vcc standin_out
xd2 b2 d2_p d2_n vcc standin_out
xd3 b3 d3_p d3_n vcc standin_out
xd4 b4 d4_p d4_n vcc standin_out
xd5 b5 d5_p d5_n vcc standin_out
xd6 b6 d6_p d6_n vcc standin_out
xd7 b7 d7_p d7_n vcc standin_out
xk c1 ck125_p ck125_n vcc standin_out
x2 c0 dv2_p dv2_n vcc standin_out
x4 c1 dv4_p dv4_n vcc standin_out
.ends

.subckt c2mos in_p in_n out vbn vcc vdd gnd
bout drive gnd v=v(vdd)*(1+tanh(30*(v(in_p)-v(in_n))))/2
rout drive out 100
cout out gnd 20f
.ends

.subckt demux_cmos d0 d1 d2 d3 d4 d5 d6 d7 ck125 rst_n strobe q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 ck312 arm
+ vcc vdd gnd
.model standin_cmos adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
.model standin_cmos_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30e-12 t_fall=30e-12)
aadc [d0 d1 d2 d3 d4 d5 d6 d7 ck125] [i0 i1 i2 i3 i4 i5 i6 i7 clock] standin_cmos
* four cycles of eight bits shift in; the outputs load as ck312 rises
ar [rst_n] [reset_n] standin_cmos
ari reset_n reset standin_inv
ak0 nk0 clock null reset k0 nk0 standin_ff
ax [k0 k1] carry standin_xor
ak1 carry clock null reset k1 nk1 standin_ff
aload [k0 nk1] load standin_and
asa0 i0 clock null null a0 na0 standin_ff
asb0 a0 clock null null b0 nb0 standin_ff
asc0 b0 clock null null c0 nc0 standin_ff
ase0 c0 clock null null e0 ne0 standin_ff
asa1 i1 clock null null a1 na1 standin_ff
asb1 a1 clock null null b1 nb1 standin_ff
asc1 b1 clock null null c1 nc1 standin_ff
ase1 c1 clock null null e1 ne1 standin_ff
asa2 i2 clock null null a2 na2 standin_ff
asb2 a2 clock null null b2 nb2 standin_ff
asc2 b2 clock null null c2 nc2 standin_ff
ase2 c2 clock null null e2 ne2 standin_ff
asa3 i3 clock null null a3 na3 standin_ff
asb3 a3 clock null null b3 nb3 standin_ff
asc3 b3 clock null null c3 nc3 standin_ff
ase3 c3 clock null null e3 ne3 standin_ff
asa4 i4 clock null null a4 na4 standin_ff
asb4 a4 clock null null b4 nb4 standin_ff
asc4 b4 clock null null c4 nc4 standin_ff
ase4 c4 clock null null e4 ne4 standin_ff
asa5 i5 clock null null a5 na5 standin_ff
asb5 a5 clock null null b5 nb5 standin_ff
asc5 b5 clock null null c5 nc5 standin_ff
ase5 c5 clock null null e5 ne5 standin_ff
asa6 i6 clock null null a6 na6 standin_ff
asb6 a6 clock null null b6 nb6 standin_ff
asc6 b6 clock null null c6 nc6 standin_ff
ase6 c6 clock null null e6 ne6 standin_ff
asa7 i7 clock null null a7 na7 standin_ff
asb7 a7 clock null null b7 nb7 standin_ff
asc7 b7 clock null null c7 nc7 standin_ff
ase7 c7 clock null null e7 ne7 standin_ff
xm0 e0 r0 load next0 standin_mux
ar0 next0 clock null null r0 nr0 standin_ff
xm1 e1 r1 load next1 standin_mux
ar1 next1 clock null null r1 nr1 standin_ff
xm2 e2 r2 load next2 standin_mux
ar2 next2 clock null null r2 nr2 standin_ff
xm3 e3 r3 load next3 standin_mux
ar3 next3 clock null null r3 nr3 standin_ff
xm4 e4 r4 load next4 standin_mux
ar4 next4 clock null null r4 nr4 standin_ff
xm5 e5 r5 load next5 standin_mux
ar5 next5 clock null null r5 nr5 standin_ff
xm6 e6 r6 load next6 standin_mux
ar6 next6 clock null null r6 nr6 standin_ff
xm7 e7 r7 load next7 standin_mux
ar7 next7 clock null null r7 nr7 standin_ff
xm8 c0 r8 load next8 standin_mux
ar8 next8 clock null null r8 nr8 standin_ff
xm9 c1 r9 load next9 standin_mux
ar9 next9 clock null null r9 nr9 standin_ff
xm10 c2 r10 load next10 standin_mux
ar10 next10 clock null null r10 nr10 standin_ff
xm11 c3 r11 load next11 standin_mux
ar11 next11 clock null null r11 nr11 standin_ff
xm12 c4 r12 load next12 standin_mux
ar12 next12 clock null null r12 nr12 standin_ff
xm13 c5 r13 load next13 standin_mux
ar13 next13 clock null null r13 nr13 standin_ff
xm14 c6 r14 load next14 standin_mux
ar14 next14 clock null null r14 nr14 standin_ff
xm15 c7 r15 load next15 standin_mux
ar15 next15 clock null null r15 nr15 standin_ff
xm16 b0 r16 load next16 standin_mux
ar16 next16 clock null null r16 nr16 standin_ff
xm17 b1 r17 load next17 standin_mux
ar17 next17 clock null null r17 nr17 standin_ff
xm18 b2 r18 load next18 standin_mux
ar18 next18 clock null null r18 nr18 standin_ff
xm19 b3 r19 load next19 standin_mux
ar19 next19 clock null null r19 nr19 standin_ff
xm20 b4 r20 load next20 standin_mux
ar20 next20 clock null null r20 nr20 standin_ff
xm21 b5 r21 load next21 standin_mux
ar21 next21 clock null null r21 nr21 standin_ff
xm22 b6 r22 load next22 standin_mux
ar22 next22 clock null null r22 nr22 standin_ff
xm23 b7 r23 load next23 standin_mux
ar23 next23 clock null null r23 nr23 standin_ff
xm24 a0 r24 load next24 standin_mux
ar24 next24 clock null null r24 nr24 standin_ff
xm25 a1 r25 load next25 standin_mux
ar25 next25 clock null null r25 nr25 standin_ff
xm26 a2 r26 load next26 standin_mux
ar26 next26 clock null null r26 nr26 standin_ff
xm27 a3 r27 load next27 standin_mux
ar27 next27 clock null null r27 nr27 standin_ff
xm28 a4 r28 load next28 standin_mux
ar28 next28 clock null null r28 nr28 standin_ff
xm29 a5 r29 load next29 standin_mux
ar29 next29 clock null null r29 nr29 standin_ff
xm30 a6 r30 load next30 standin_mux
ar30 next30 clock null null r30 nr30 standin_ff
xm31 a7 r31 load next31 standin_mux
ar31 next31 clock null null r31 nr31 standin_ff
adac [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 k1]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 ck312] standin_cmos_out
rarm arm gnd 1k
.ends
