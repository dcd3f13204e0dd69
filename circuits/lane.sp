.subckt lane pad_p pad_n cki_p cki_n iref rst_n short c0 c1 c2 c3 strobe pos0 pos1
+ h2_s h2_m0 h2_t1 h2_t2 h2_t3 h2_t4 h2_t5 h2_t6 h2_t7 h2_t8 h2_t9 h2_t10 h2_t11 h2_t12 h2_t13 h2_t14 h2_t15
+ h3_s h3_m0 h3_t1 h3_t2 h3_t3 h3_t4 h3_t5 h3_t6 h3_t7 h3_t8 h3_t9 h3_t10 h3_t11 h3_t12 h3_t13 h3_t14 h3_t15
+ thr_e1_s thr_e1_m0 thr_e1_t1 thr_e1_t2 thr_e1_t3 thr_e1_t4 thr_e1_t5 thr_e1_t6 thr_e1_t7 thr_e1_t8 thr_e1_t9 thr_e1_t10 thr_e1_t11 thr_e1_t12 thr_e1_t13 thr_e1_t14 thr_e1_t15
+ thr_e0_s thr_e0_m0 thr_e0_t1 thr_e0_t2 thr_e0_t3 thr_e0_t4 thr_e0_t5 thr_e0_t6 thr_e0_t7 thr_e0_t8 thr_e0_t9 thr_e0_t10 thr_e0_t11 thr_e0_t12 thr_e0_t13 thr_e0_t14 thr_e0_t15
+ thr_o1_s thr_o1_m0 thr_o1_t1 thr_o1_t2 thr_o1_t3 thr_o1_t4 thr_o1_t5 thr_o1_t6 thr_o1_t7 thr_o1_t8 thr_o1_t9 thr_o1_t10 thr_o1_t11 thr_o1_t12 thr_o1_t13 thr_o1_t14 thr_o1_t15
+ thr_o0_s thr_o0_m0 thr_o0_t1 thr_o0_t2 thr_o0_t3 thr_o0_t4 thr_o0_t5 thr_o0_t6 thr_o0_t7 thr_o0_t8 thr_o0_t9 thr_o0_t10 thr_o0_t11 thr_o0_t12 thr_o0_t13 thr_o0_t14 thr_o0_t15
+ thr_er_s thr_er_m0 thr_er_t1 thr_er_t2 thr_er_t3 thr_er_t4 thr_er_t5 thr_er_t6 thr_er_t7 thr_er_t8 thr_er_t9 thr_er_t10 thr_er_t11 thr_er_t12 thr_er_t13 thr_er_t14 thr_er_t15
+ trim_e1_s trim_e1_m0 trim_e1_t1 trim_e1_t2 trim_e1_t3 trim_e1_t4 trim_e1_t5 trim_e1_t6 trim_e1_t7 trim_e1_t8 trim_e1_t9 trim_e1_t10 trim_e1_t11 trim_e1_t12 trim_e1_t13 trim_e1_t14 trim_e1_t15
+ trim_e0_s trim_e0_m0 trim_e0_t1 trim_e0_t2 trim_e0_t3 trim_e0_t4 trim_e0_t5 trim_e0_t6 trim_e0_t7 trim_e0_t8 trim_e0_t9 trim_e0_t10 trim_e0_t11 trim_e0_t12 trim_e0_t13 trim_e0_t14 trim_e0_t15
+ trim_o1_s trim_o1_m0 trim_o1_t1 trim_o1_t2 trim_o1_t3 trim_o1_t4 trim_o1_t5 trim_o1_t6 trim_o1_t7 trim_o1_t8 trim_o1_t9 trim_o1_t10 trim_o1_t11 trim_o1_t12 trim_o1_t13 trim_o1_t14 trim_o1_t15
+ trim_o0_s trim_o0_m0 trim_o0_t1 trim_o0_t2 trim_o0_t3 trim_o0_t4 trim_o0_t5 trim_o0_t6 trim_o0_t7 trim_o0_t8 trim_o0_t9 trim_o0_t10 trim_o0_t11 trim_o0_t12 trim_o0_t13 trim_o0_t14 trim_o0_t15
+ trim_er_s trim_er_m0 trim_er_t1 trim_er_t2 trim_er_t3 trim_er_t4 trim_er_t5 trim_er_t6 trim_er_t7 trim_er_t8 trim_er_t9 trim_er_t10 trim_er_t11 trim_er_t12 trim_er_t13 trim_er_t14 trim_er_t15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 ck312 er
+ vcc_pad vcc_ctle vcc_summer vcc_quad vcc_taps vcc_err vcc_idac vcc_clk vcc_demux vcc_c2mos vcc_cmos vcc_bias
+ vdd_pad vdd_ctle vdd_summer vdd_quad vdd_taps vdd_err vdd_idac vdd_clk vdd_demux vdd_c2mos vdd_cmos vdd_bias gnd
+ unit_h1=5 unit_trim=1.4 unit_er=10

* idac LSB scales (2 ua at 1): h1 threshold 10 ua for about 5.5 mv a step at the
* summing node at tt, trim 2.8 ua for about 1.5 mv, error threshold 20 ua for
* about 11 mv, so 31 codes span h1, the slicers' offsets and the data level

* bias and clocks
xbias iref vbn vbm vcc_bias vdd_bias gnd bias
xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc_clk vdd_clk gnd clk_buf

* front end
xpad pad_p pad_n in_p in_n vcc_pad vdd_pad gnd rx_pad
xctle in_p in_n lin_p lin_n short c0 c1 c2 c3 vbn vcc_ctle vdd_ctle gnd ctle
xsummer lin_p lin_n h2_p h2_n h3_p h3_n
+ h2_s h2_m0 h2_t1 h2_t2 h2_t3 h2_t4 h2_t5 h2_t6 h2_t7 h2_t8 h2_t9 h2_t10 h2_t11 h2_t12 h2_t13 h2_t14 h2_t15
+ h3_s h3_m0 h3_t1 h3_t2 h3_t3 h3_t4 h3_t5 h3_t6 h3_t7 h3_t8 h3_t9 h3_t10 h3_t11 h3_t12 h3_t13 h3_t14 h3_t15
+ vbm sum_p sum_n vbn vcc_summer vdd_summer gnd summer

* unrolled slicers and taps
xquad sum_p sum_n ckq_p ckq_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn
+ vcc_quad vdd_quad gnd quad
xtaps ev_p ev_n od_p od_n ckx_p ckx_n h2_p h2_n h3_p h3_n vbn vcc_taps vdd_taps gnd tap_select
xerr sum_p sum_n ckq_p ckq_n dv2_p dv2_n dv4_p dv4_n arm pos0 pos1 ei_p ei_n er_p er_n vbn
+ vcc_err vdd_err gnd err_slicer

* threshold and trim dacs
xthr_e1 e1_p e1_n thr_e1_s thr_e1_m0 thr_e1_t1 thr_e1_t2 thr_e1_t3 thr_e1_t4 thr_e1_t5 thr_e1_t6 thr_e1_t7 thr_e1_t8 thr_e1_t9 thr_e1_t10 thr_e1_t11 thr_e1_t12 thr_e1_t13 thr_e1_t14 thr_e1_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_h1}
xthr_e0 e0_p e0_n thr_e0_s thr_e0_m0 thr_e0_t1 thr_e0_t2 thr_e0_t3 thr_e0_t4 thr_e0_t5 thr_e0_t6 thr_e0_t7 thr_e0_t8 thr_e0_t9 thr_e0_t10 thr_e0_t11 thr_e0_t12 thr_e0_t13 thr_e0_t14 thr_e0_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_h1}
xthr_o1 o1_p o1_n thr_o1_s thr_o1_m0 thr_o1_t1 thr_o1_t2 thr_o1_t3 thr_o1_t4 thr_o1_t5 thr_o1_t6 thr_o1_t7 thr_o1_t8 thr_o1_t9 thr_o1_t10 thr_o1_t11 thr_o1_t12 thr_o1_t13 thr_o1_t14 thr_o1_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_h1}
xthr_o0 o0_p o0_n thr_o0_s thr_o0_m0 thr_o0_t1 thr_o0_t2 thr_o0_t3 thr_o0_t4 thr_o0_t5 thr_o0_t6 thr_o0_t7 thr_o0_t8 thr_o0_t9 thr_o0_t10 thr_o0_t11 thr_o0_t12 thr_o0_t13 thr_o0_t14 thr_o0_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_h1}
xthr_er ei_p ei_n thr_er_s thr_er_m0 thr_er_t1 thr_er_t2 thr_er_t3 thr_er_t4 thr_er_t5 thr_er_t6 thr_er_t7 thr_er_t8 thr_er_t9 thr_er_t10 thr_er_t11 thr_er_t12 thr_er_t13 thr_er_t14 thr_er_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_er}
xtrim_e1 e1_p e1_n trim_e1_s trim_e1_m0 trim_e1_t1 trim_e1_t2 trim_e1_t3 trim_e1_t4 trim_e1_t5 trim_e1_t6 trim_e1_t7 trim_e1_t8 trim_e1_t9 trim_e1_t10 trim_e1_t11 trim_e1_t12 trim_e1_t13 trim_e1_t14 trim_e1_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_trim}
xtrim_e0 e0_p e0_n trim_e0_s trim_e0_m0 trim_e0_t1 trim_e0_t2 trim_e0_t3 trim_e0_t4 trim_e0_t5 trim_e0_t6 trim_e0_t7 trim_e0_t8 trim_e0_t9 trim_e0_t10 trim_e0_t11 trim_e0_t12 trim_e0_t13 trim_e0_t14 trim_e0_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_trim}
xtrim_o1 o1_p o1_n trim_o1_s trim_o1_m0 trim_o1_t1 trim_o1_t2 trim_o1_t3 trim_o1_t4 trim_o1_t5 trim_o1_t6 trim_o1_t7 trim_o1_t8 trim_o1_t9 trim_o1_t10 trim_o1_t11 trim_o1_t12 trim_o1_t13 trim_o1_t14 trim_o1_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_trim}
xtrim_o0 o0_p o0_n trim_o0_s trim_o0_m0 trim_o0_t1 trim_o0_t2 trim_o0_t3 trim_o0_t4 trim_o0_t5 trim_o0_t6 trim_o0_t7 trim_o0_t8 trim_o0_t9 trim_o0_t10 trim_o0_t11 trim_o0_t12 trim_o0_t13 trim_o0_t14 trim_o0_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_trim}
xtrim_er ei_p ei_n trim_er_s trim_er_m0 trim_er_t1 trim_er_t2 trim_er_t3 trim_er_t4 trim_er_t5 trim_er_t6 trim_er_t7 trim_er_t8 trim_er_t9 trim_er_t10 trim_er_t11 trim_er_t12 trim_er_t13 trim_er_t14 trim_er_t15
+ vbm vcc_idac vdd_idac gnd idac unit={unit_trim}

* demultiplexers
xdemux ev_p ev_n od_p od_n ckx_p ckx_n
+ d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n
+ ck125_p ck125_n dv2_p dv2_n dv4_p dv4_n rst_n vbn vcc_demux vdd_demux gnd demux_cml
xc2mos_d0 d0_p d0_n cd0 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_d1 d1_p d1_n cd1 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_d2 d2_p d2_n cd2 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_d3 d3_p d3_n cd3 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_d4 d4_p d4_n cd4 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_d5 d5_p d5_n cd5 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_d6 d6_p d6_n cd6 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_d7 d7_p d7_n cd7 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_ck ck125_p ck125_n cck125 vbn vcc_c2mos vdd_c2mos gnd c2mos
xc2mos_er er_p er_n er vbn vcc_c2mos vdd_c2mos gnd c2mos
xcmos cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cck125 rst_n strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 ck312 arm vcc_cmos vdd_cmos gnd demux_cmos

* wires between blocks
xw_in_p in_p gnd cparasitic c=10f
xw_in_n in_n gnd cparasitic c=10f
xw_lin_p lin_p gnd cparasitic c=20f
xw_lin_n lin_n gnd cparasitic c=20f
xw_sum_p sum_p gnd cparasitic c=20f
xw_sum_n sum_n gnd cparasitic c=20f
xw_h2_p h2_p gnd cparasitic c=20f
xw_h2_n h2_n gnd cparasitic c=20f
xw_h3_p h3_p gnd cparasitic c=20f
xw_h3_n h3_n gnd cparasitic c=20f
xw_ev_p ev_p gnd cparasitic c=20f
xw_ev_n ev_n gnd cparasitic c=20f
xw_od_p od_p gnd cparasitic c=20f
xw_od_n od_n gnd cparasitic c=20f
xw_ckq_p ckq_p gnd cparasitic c=20f
xw_ckq_n ckq_n gnd cparasitic c=20f
xw_ckx_p ckx_p gnd cparasitic c=20f
xw_ckx_n ckx_n gnd cparasitic c=20f
xw_dv2_p dv2_p gnd cparasitic c=20f
xw_dv2_n dv2_n gnd cparasitic c=20f
xw_dv4_p dv4_p gnd cparasitic c=20f
xw_dv4_n dv4_n gnd cparasitic c=20f
xw_er_p er_p gnd cparasitic c=10f
xw_er_n er_n gnd cparasitic c=10f
xw_ck125_p ck125_p gnd cparasitic c=20f
xw_ck125_n ck125_n gnd cparasitic c=20f
xw_d0_p d0_p gnd cparasitic c=20f
xw_d0_n d0_n gnd cparasitic c=20f
xw_d1_p d1_p gnd cparasitic c=20f
xw_d1_n d1_n gnd cparasitic c=20f
xw_d2_p d2_p gnd cparasitic c=20f
xw_d2_n d2_n gnd cparasitic c=20f
xw_d3_p d3_p gnd cparasitic c=20f
xw_d3_n d3_n gnd cparasitic c=20f
xw_d4_p d4_p gnd cparasitic c=20f
xw_d4_n d4_n gnd cparasitic c=20f
xw_d5_p d5_p gnd cparasitic c=20f
xw_d5_n d5_n gnd cparasitic c=20f
xw_d6_p d6_p gnd cparasitic c=20f
xw_d6_n d6_n gnd cparasitic c=20f
xw_d7_p d7_p gnd cparasitic c=20f
xw_d7_n d7_n gnd cparasitic c=20f
xw_vbn vbn gnd cparasitic c=20f
xw_vbm vbm gnd cparasitic c=20f
xw_arm arm gnd cparasitic c=20f
xw_cd0 cd0 gnd cparasitic c=20f
xw_cd1 cd1 gnd cparasitic c=20f
xw_cd2 cd2 gnd cparasitic c=20f
xw_cd3 cd3 gnd cparasitic c=20f
xw_cd4 cd4 gnd cparasitic c=20f
xw_cd5 cd5 gnd cparasitic c=20f
xw_cd6 cd6 gnd cparasitic c=20f
xw_cd7 cd7 gnd cparasitic c=20f
xw_cck125 cck125 gnd cparasitic c=20f
.ends lane
