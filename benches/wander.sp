wander bench: baseline wander at the summing node for 31 ones and 31 zeros through the 14 dB stripline and 10 nF coupling
.include $ROOT/benches/channel/stripline_14db.sp
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* transmitter at its mean until 0.3 ns, then 31 ones and 31 zeros, 800 mVppd into 100 ohm
vtx_p src_p 0 pwl(0 0 0.275n 0 0.325n 0.4 3.375n 0.4 3.425n -0.4)
vtx_n src_n 0 pwl(0 0 0.275n 0 0.325n -0.4 3.375n -0.4 3.425n 0.4)
rtx_p src_p txo_p 50
rtx_n src_n txo_n 50
ccpl_p txo_p tx_p 10n
ccpl_n txo_n tx_n 10n
xchannel tx_p tx_n pad_p pad_n channel_14db

* pads and ctle at code 0, short open
xrx pad_p pad_n in_p in_n vcc vdd 0 rx_pad
xctle in_p in_n lin_p lin_n 0 0 0 0 0 vbn vcc vdd 0 ctle
xwl_p lin_p 0 cparasitic c=20f
xwl_n lin_n 0 cparasitic c=20f

* summer with its taps off, loaded by the quad and the error slicer with clocks held in track
vtap_p tap_high 0 {vcc}
vtap_n tap_low 0 {vcc-0.2}
rtap2_p tap_high h2_p 206
rtap2_n tap_low h2_n 206
rtap3_p tap_high h3_p 206
rtap3_n tap_low h3_n 206
xsummer lin_p lin_n h2_p h2_n h3_p h3_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbm sum_p sum_n vbn vcc vdd 0 summer
xwsum_p sum_p 0 cparasitic c=20f
xwsum_n sum_n 0 cparasitic c=20f
vck_p cks_p 0 {vcc-0.7}
vck_n cks_n 0 {vcc-0.9}
rck_p cks_p ck_p 50
rck_n cks_n ck_n 50
xquad sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad
vdv_p dv_high 0 {vcc}
vdv_n dv_low 0 {vcc-0.2}
rdv2_p dv_high dv2_p 50
rdv2_n dv_low dv2_n 50
rdv4_p dv_high dv4_p 50
rdv4_n dv_low dv4_n 50
xerr sum_p sum_n ck_p ck_n dv2_p dv2_n dv4_p dv4_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer

.control
set num_threads=1
tran 2p 8n 0 5p
write wander_coupled.raw v(sum_p) v(sum_n) v(pad_p) v(pad_n)

* The same run with a thousand times the coupling, whose wander is a thousandth,
* is the reference.
alter ccpl_p = 10u
alter ccpl_n = 10u
tran 2p 8n 0 5p
write wander_reference.raw v(sum_p) v(sum_n) v(pad_p) v(pad_n)
rusage time
.endc
.end
