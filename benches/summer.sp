summer bench: 1 dB compression of the summer and the ctle's largest output, h0 from a lone bit (written by python3 benches/summer_deck.py, do not edit)
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* transmitter, 800 mVppd from 50 ohm a side, ac-coupled
vtx_p src_p 0 pwl(
+ 0.0000e+00 -0.0724 9.5000e-10 -0.0724 9.7500e-10 -0.0724 1.0250e-09 -0.4000 3.9750e-09 -0.4000 4.0250e-09 0.4000
+ 4.0750e-09 0.4000 4.1250e-09 -0.4000 7.6750e-09 -0.4000 7.7250e-09 0.4000 7.7750e-09 0.4000 7.8250e-09 -0.4000
+ 8.2750e-09 -0.4000 8.3250e-09 0.4000 8.4750e-09 0.4000 8.5250e-09 -0.4000 8.8750e-09 -0.4000 8.9250e-09 0.4000
+ 8.9750e-09 0.4000 9.0250e-09 -0.4000 9.0750e-09 -0.4000 9.1250e-09 0.4000 9.1750e-09 0.4000 9.2250e-09 -0.4000
+ 9.4750e-09 -0.4000 9.5250e-09 0.4000 9.8750e-09 0.4000 9.9250e-09 -0.4000 1.0075e-08 -0.4000 1.0125e-08 0.4000
+ 1.0175e-08 0.4000 1.0225e-08 -0.4000 1.0475e-08 -0.4000 1.0525e-08 0.4000 1.0575e-08 0.4000 1.0625e-08 -0.4000
+ 1.0675e-08 -0.4000 1.0725e-08 0.4000 1.0875e-08 0.4000 1.0925e-08 -0.4000 1.1075e-08 -0.4000 1.1125e-08 0.4000
+ 1.1375e-08 0.4000 1.1425e-08 -0.4000 1.1475e-08 -0.4000 1.1525e-08 0.4000 1.1575e-08 0.4000 1.1625e-08 -0.4000
+ 1.1675e-08 -0.4000 1.1725e-08 0.4000 1.1775e-08 0.4000 1.1825e-08 -0.4000 1.1975e-08 -0.4000 1.2025e-08 0.4000
+ 1.2475e-08 0.4000 1.2525e-08 -0.4000 1.2575e-08 -0.4000 1.2625e-08 0.4000 1.2675e-08 0.4000 1.2725e-08 -0.4000
+ 1.3075e-08 -0.4000 1.3125e-08 0.4000 1.3375e-08 0.4000 1.3425e-08 -0.4000 1.3675e-08 -0.4000 1.3725e-08 0.4000
+ 1.3775e-08 0.4000 1.3825e-08 -0.4000 1.3975e-08 -0.4000 1.4025e-08 0.4000 1.4075e-08 0.4000 1.4125e-08 -0.4000
+ 1.4275e-08 -0.4000 1.4325e-08 0.4000 1.4475e-08 0.4000 1.4525e-08 -0.4000 1.4575e-08 -0.4000 1.4625e-08 0.4000
+ 1.4775e-08 0.4000 1.4825e-08 -0.4000 1.4875e-08 -0.4000 1.4925e-08 0.4000 1.4975e-08 0.4000 1.5025e-08 -0.4000
+ 1.5075e-08 -0.4000 1.5125e-08 0.4000 1.5275e-08 0.4000 1.5325e-08 -0.4000 1.5375e-08 -0.4000 1.5425e-08 0.4000
+ 1.5775e-08 0.4000 1.5825e-08 -0.4000 1.5875e-08 -0.4000 1.5925e-08 0.4000 1.6075e-08 0.4000 1.6125e-08 -0.4000
+ 1.6375e-08 -0.4000 1.6425e-08 0.4000 1.6575e-08 0.4000 1.6625e-08 -0.4000 1.6675e-08 -0.4000 1.6725e-08 0.4000
+ 1.6775e-08 0.4000 1.6825e-08 -0.4000 1.6975e-08 -0.4000 1.7025e-08 0.4000 1.7075e-08 0.4000 1.7125e-08 -0.4000
+ 1.7175e-08 -0.4000 1.7225e-08 0.4000 1.7475e-08 0.4000 1.7525e-08 -0.4000 1.7575e-08 -0.4000 1.7625e-08 0.4000
+ 1.7875e-08 0.4000 1.7925e-08 -0.4000 1.8075e-08 -0.4000 1.8125e-08 0.4000 1.8275e-08 0.4000 1.8325e-08 -0.4000
+ 1.8475e-08 -0.4000 1.8525e-08 0.4000 1.8575e-08 0.4000 1.8625e-08 -0.4000 1.8675e-08 -0.4000 1.8725e-08 0.4000
+ 1.8775e-08 0.4000 1.8825e-08 -0.4000 1.8875e-08 -0.4000 1.8925e-08 0.4000 1.8975e-08 0.4000 1.9025e-08 -0.4000
+ 1.9075e-08 -0.4000 1.9125e-08 0.4000 1.9775e-08 0.4000 1.9825e-08 -0.4000 2.0375e-08 -0.4000 2.0425e-08 0.4000
+ 2.0475e-08 0.4000 2.0525e-08 -0.4000 2.0975e-08 -0.4000 2.1025e-08 0.4000 2.1175e-08 0.4000 2.1225e-08 -0.4000
+ 2.1575e-08 -0.4000 2.1625e-08 0.4000 2.1675e-08 0.4000 2.1725e-08 -0.4000 2.1775e-08 -0.4000 2.1825e-08 0.4000
+ 2.1875e-08 0.4000 2.1925e-08 -0.4000 2.2175e-08 -0.4000 2.2225e-08 0.4000 2.2575e-08 0.4000 2.2625e-08 -0.4000
+ 2.2775e-08 -0.4000 2.2825e-08 0.4000 2.2875e-08 0.4000 2.2925e-08 -0.4000 2.3175e-08 -0.4000 2.3225e-08 0.4000
+ 2.3275e-08 0.4000 2.3325e-08 -0.4000 2.3375e-08 -0.4000 2.3425e-08 0.4000 2.3575e-08 0.4000 2.3625e-08 -0.4000
+ 2.3775e-08 -0.4000 2.3825e-08 0.4000 2.4075e-08 0.4000 2.4125e-08 -0.4000 2.4175e-08 -0.4000 2.4225e-08 0.4000
+ 2.4275e-08 0.4000 2.4325e-08 -0.4000 2.4375e-08 -0.4000 2.4425e-08 0.4000 2.4475e-08 0.4000 2.4525e-08 -0.4000
+ 2.4675e-08 -0.4000 2.4725e-08 0.4000 2.5175e-08 0.4000 2.5225e-08 -0.4000 2.5275e-08 -0.4000 2.5325e-08 0.4000
+ 2.5375e-08 0.4000 2.5425e-08 -0.4000 2.5775e-08 -0.4000 2.5825e-08 0.4000 2.6075e-08 0.4000 2.6125e-08 -0.4000
+ 2.6375e-08 -0.4000 2.6425e-08 0.4000 2.6475e-08 0.4000 2.6525e-08 -0.4000 2.6675e-08 -0.4000 2.6725e-08 0.4000
+ 2.6775e-08 0.4000 2.6825e-08 -0.4000 2.6975e-08 -0.4000 2.7025e-08 0.4000 2.7175e-08 0.4000 2.7225e-08 -0.4000
+ 2.7275e-08 -0.4000 2.7325e-08 0.4000 2.7475e-08 0.4000 2.7525e-08 -0.4000 2.7575e-08 -0.4000 2.7625e-08 0.4000
+ 2.7675e-08 0.4000 2.7725e-08 -0.4000 2.7775e-08 -0.4000 2.7825e-08 0.4000 2.7975e-08 0.4000 2.8025e-08 -0.4000
+ 2.8075e-08 -0.4000 2.8125e-08 0.4000 2.8475e-08 0.4000 2.8525e-08 -0.4000 2.8575e-08 -0.4000 2.8625e-08 0.4000
+ 2.8775e-08 0.4000 2.8825e-08 -0.4000 2.9075e-08 -0.4000 2.9125e-08 0.4000 2.9275e-08 0.4000 2.9325e-08 -0.4000
+ 2.9375e-08 -0.4000 2.9425e-08 0.4000 2.9475e-08 0.4000 2.9525e-08 -0.4000 2.9675e-08 -0.4000 2.9725e-08 0.4000
+ 2.9775e-08 0.4000 2.9825e-08 -0.4000 2.9875e-08 -0.4000 2.9925e-08 0.4000 3.0175e-08 0.4000 3.0225e-08 -0.4000
+ 3.0275e-08 -0.4000 3.0325e-08 0.4000 3.0575e-08 0.4000 3.0625e-08 -0.4000 3.0775e-08 -0.4000 3.0825e-08 0.4000
+ 3.0975e-08 0.4000 3.1025e-08 -0.4000 3.1175e-08 -0.4000 3.1225e-08 0.4000 3.1275e-08 0.4000 3.1325e-08 -0.4000
+ 3.1375e-08 -0.4000 3.1425e-08 0.4000 3.1475e-08 0.4000 3.1525e-08 -0.4000 3.1575e-08 -0.4000 3.1625e-08 0.4000
+ 3.1675e-08 0.4000 3.1725e-08 -0.4000 3.1775e-08 -0.4000 3.1825e-08 0.4000
+ )
vtx_n src_n 0 pwl(
+ 0.0000e+00 0.0724 9.5000e-10 0.0724 9.7500e-10 0.0724 1.0250e-09 0.4000 3.9750e-09 0.4000 4.0250e-09 -0.4000
+ 4.0750e-09 -0.4000 4.1250e-09 0.4000 7.6750e-09 0.4000 7.7250e-09 -0.4000 7.7750e-09 -0.4000 7.8250e-09 0.4000
+ 8.2750e-09 0.4000 8.3250e-09 -0.4000 8.4750e-09 -0.4000 8.5250e-09 0.4000 8.8750e-09 0.4000 8.9250e-09 -0.4000
+ 8.9750e-09 -0.4000 9.0250e-09 0.4000 9.0750e-09 0.4000 9.1250e-09 -0.4000 9.1750e-09 -0.4000 9.2250e-09 0.4000
+ 9.4750e-09 0.4000 9.5250e-09 -0.4000 9.8750e-09 -0.4000 9.9250e-09 0.4000 1.0075e-08 0.4000 1.0125e-08 -0.4000
+ 1.0175e-08 -0.4000 1.0225e-08 0.4000 1.0475e-08 0.4000 1.0525e-08 -0.4000 1.0575e-08 -0.4000 1.0625e-08 0.4000
+ 1.0675e-08 0.4000 1.0725e-08 -0.4000 1.0875e-08 -0.4000 1.0925e-08 0.4000 1.1075e-08 0.4000 1.1125e-08 -0.4000
+ 1.1375e-08 -0.4000 1.1425e-08 0.4000 1.1475e-08 0.4000 1.1525e-08 -0.4000 1.1575e-08 -0.4000 1.1625e-08 0.4000
+ 1.1675e-08 0.4000 1.1725e-08 -0.4000 1.1775e-08 -0.4000 1.1825e-08 0.4000 1.1975e-08 0.4000 1.2025e-08 -0.4000
+ 1.2475e-08 -0.4000 1.2525e-08 0.4000 1.2575e-08 0.4000 1.2625e-08 -0.4000 1.2675e-08 -0.4000 1.2725e-08 0.4000
+ 1.3075e-08 0.4000 1.3125e-08 -0.4000 1.3375e-08 -0.4000 1.3425e-08 0.4000 1.3675e-08 0.4000 1.3725e-08 -0.4000
+ 1.3775e-08 -0.4000 1.3825e-08 0.4000 1.3975e-08 0.4000 1.4025e-08 -0.4000 1.4075e-08 -0.4000 1.4125e-08 0.4000
+ 1.4275e-08 0.4000 1.4325e-08 -0.4000 1.4475e-08 -0.4000 1.4525e-08 0.4000 1.4575e-08 0.4000 1.4625e-08 -0.4000
+ 1.4775e-08 -0.4000 1.4825e-08 0.4000 1.4875e-08 0.4000 1.4925e-08 -0.4000 1.4975e-08 -0.4000 1.5025e-08 0.4000
+ 1.5075e-08 0.4000 1.5125e-08 -0.4000 1.5275e-08 -0.4000 1.5325e-08 0.4000 1.5375e-08 0.4000 1.5425e-08 -0.4000
+ 1.5775e-08 -0.4000 1.5825e-08 0.4000 1.5875e-08 0.4000 1.5925e-08 -0.4000 1.6075e-08 -0.4000 1.6125e-08 0.4000
+ 1.6375e-08 0.4000 1.6425e-08 -0.4000 1.6575e-08 -0.4000 1.6625e-08 0.4000 1.6675e-08 0.4000 1.6725e-08 -0.4000
+ 1.6775e-08 -0.4000 1.6825e-08 0.4000 1.6975e-08 0.4000 1.7025e-08 -0.4000 1.7075e-08 -0.4000 1.7125e-08 0.4000
+ 1.7175e-08 0.4000 1.7225e-08 -0.4000 1.7475e-08 -0.4000 1.7525e-08 0.4000 1.7575e-08 0.4000 1.7625e-08 -0.4000
+ 1.7875e-08 -0.4000 1.7925e-08 0.4000 1.8075e-08 0.4000 1.8125e-08 -0.4000 1.8275e-08 -0.4000 1.8325e-08 0.4000
+ 1.8475e-08 0.4000 1.8525e-08 -0.4000 1.8575e-08 -0.4000 1.8625e-08 0.4000 1.8675e-08 0.4000 1.8725e-08 -0.4000
+ 1.8775e-08 -0.4000 1.8825e-08 0.4000 1.8875e-08 0.4000 1.8925e-08 -0.4000 1.8975e-08 -0.4000 1.9025e-08 0.4000
+ 1.9075e-08 0.4000 1.9125e-08 -0.4000 1.9775e-08 -0.4000 1.9825e-08 0.4000 2.0375e-08 0.4000 2.0425e-08 -0.4000
+ 2.0475e-08 -0.4000 2.0525e-08 0.4000 2.0975e-08 0.4000 2.1025e-08 -0.4000 2.1175e-08 -0.4000 2.1225e-08 0.4000
+ 2.1575e-08 0.4000 2.1625e-08 -0.4000 2.1675e-08 -0.4000 2.1725e-08 0.4000 2.1775e-08 0.4000 2.1825e-08 -0.4000
+ 2.1875e-08 -0.4000 2.1925e-08 0.4000 2.2175e-08 0.4000 2.2225e-08 -0.4000 2.2575e-08 -0.4000 2.2625e-08 0.4000
+ 2.2775e-08 0.4000 2.2825e-08 -0.4000 2.2875e-08 -0.4000 2.2925e-08 0.4000 2.3175e-08 0.4000 2.3225e-08 -0.4000
+ 2.3275e-08 -0.4000 2.3325e-08 0.4000 2.3375e-08 0.4000 2.3425e-08 -0.4000 2.3575e-08 -0.4000 2.3625e-08 0.4000
+ 2.3775e-08 0.4000 2.3825e-08 -0.4000 2.4075e-08 -0.4000 2.4125e-08 0.4000 2.4175e-08 0.4000 2.4225e-08 -0.4000
+ 2.4275e-08 -0.4000 2.4325e-08 0.4000 2.4375e-08 0.4000 2.4425e-08 -0.4000 2.4475e-08 -0.4000 2.4525e-08 0.4000
+ 2.4675e-08 0.4000 2.4725e-08 -0.4000 2.5175e-08 -0.4000 2.5225e-08 0.4000 2.5275e-08 0.4000 2.5325e-08 -0.4000
+ 2.5375e-08 -0.4000 2.5425e-08 0.4000 2.5775e-08 0.4000 2.5825e-08 -0.4000 2.6075e-08 -0.4000 2.6125e-08 0.4000
+ 2.6375e-08 0.4000 2.6425e-08 -0.4000 2.6475e-08 -0.4000 2.6525e-08 0.4000 2.6675e-08 0.4000 2.6725e-08 -0.4000
+ 2.6775e-08 -0.4000 2.6825e-08 0.4000 2.6975e-08 0.4000 2.7025e-08 -0.4000 2.7175e-08 -0.4000 2.7225e-08 0.4000
+ 2.7275e-08 0.4000 2.7325e-08 -0.4000 2.7475e-08 -0.4000 2.7525e-08 0.4000 2.7575e-08 0.4000 2.7625e-08 -0.4000
+ 2.7675e-08 -0.4000 2.7725e-08 0.4000 2.7775e-08 0.4000 2.7825e-08 -0.4000 2.7975e-08 -0.4000 2.8025e-08 0.4000
+ 2.8075e-08 0.4000 2.8125e-08 -0.4000 2.8475e-08 -0.4000 2.8525e-08 0.4000 2.8575e-08 0.4000 2.8625e-08 -0.4000
+ 2.8775e-08 -0.4000 2.8825e-08 0.4000 2.9075e-08 0.4000 2.9125e-08 -0.4000 2.9275e-08 -0.4000 2.9325e-08 0.4000
+ 2.9375e-08 0.4000 2.9425e-08 -0.4000 2.9475e-08 -0.4000 2.9525e-08 0.4000 2.9675e-08 0.4000 2.9725e-08 -0.4000
+ 2.9775e-08 -0.4000 2.9825e-08 0.4000 2.9875e-08 0.4000 2.9925e-08 -0.4000 3.0175e-08 -0.4000 3.0225e-08 0.4000
+ 3.0275e-08 0.4000 3.0325e-08 -0.4000 3.0575e-08 -0.4000 3.0625e-08 0.4000 3.0775e-08 0.4000 3.0825e-08 -0.4000
+ 3.0975e-08 -0.4000 3.1025e-08 0.4000 3.1175e-08 0.4000 3.1225e-08 -0.4000 3.1275e-08 -0.4000 3.1325e-08 0.4000
+ 3.1375e-08 0.4000 3.1425e-08 -0.4000 3.1475e-08 -0.4000 3.1525e-08 0.4000 3.1575e-08 0.4000 3.1625e-08 -0.4000
+ 3.1675e-08 -0.4000 3.1725e-08 0.4000 3.1775e-08 0.4000 3.1825e-08 -0.4000
+ )
rtx_p src_p txo_p 50
rtx_n src_n txo_n 50
ctx_p txo_p tx_p 10n
ctx_n txo_n tx_n 10n
xchannel tx_p tx_n pad_p pad_n channel_14db

* front end, short open, code lines set below
vshort short 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
xrx pad_p pad_n in_p in_n vcc vdd 0 rx_pad
xctle in_p in_n lin_p lin_n short c0 c1 c2 c3 vbn vcc vdd 0 ctle
xwl_p lin_p 0 cparasitic c=20f
xwl_n lin_n 0 cparasitic c=20f

* differential drive in series with the summer's inputs, zero but in the dc sweep
vdrive drive 0 pwl(0 0 1 0)
edrive_p sin_p lin_p drive 0 0.5
edrive_n sin_n lin_n drive 0 -0.5

* summer with its taps off, loaded by the quad and the error slicer
vtap_p tap_high 0 {vcc}
vtap_n tap_low 0 {vcc-0.2}
rtap2_p tap_high h2_p 206
rtap2_n tap_low h2_n 206
rtap3_p tap_high h3_p 206
rtap3_n tap_low h3_n 206
xsummer sin_p sin_n h2_p h2_n h3_p h3_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbm sum_p sum_n vbn vcc vdd 0 summer
vck_p cks_p 0 {vcc-0.7}
vck_n cks_n 0 {vcc-0.9}
rck_p cks_p ck_p 50
rck_n cks_n ck_n 50
xquad sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad
xerr sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer

* channel
* generated by benches/channel/stripline.py (python3 benches/channel/stripline.py benches/channel), do not edit
* 14 dB at 5 GHz, 100 ohm differential, length 149.7 mm, delay 0.998 ns
* lossless T line of 845.3 ps and an RLGC ladder of 20 sections, fitted to the line's loss within 0.022 dB up to 20 GHz
.subckt stripline_14db tx_p tx_n rx_p rx_n
t_p tx_p gnd p0 gnd z0=50 td=8.45283e-10 rel=10
rdc_p1 p0 p1s0 0.074857
rsk1_p1 p1s0 p1s1 0.622057
lsk1_p1 p1s0 p1s1 4.95017e-09
rsk2_p1 p1s1 p1s2 0.531198
lsk2_p1 p1s1 p1s2 8.04701e-10
rsk3_p1 p1s2 p1s3 1.60063
lsk3_p1 p1s2 p1s3 4.61591e-10
rsk4_p1 p1s3 p1s4 1.87583
lsk4_p1 p1s3 p1s4 1.02979e-10
rsk5_p1 p1s4 p1s5 5.04519
lsk5_p1 p1s4 p1s5 5.27253e-11
rsk6_p1 p1s5 p1s6 5.35296
lsk6_p1 p1s5 p1s6 1.06494e-11
l_p1 p1s6 p1 2.5e-10
rdc_p2 p1 p2s0 0.074857
rsk1_p2 p2s0 p2s1 0.622057
lsk1_p2 p2s0 p2s1 4.95017e-09
rsk2_p2 p2s1 p2s2 0.531198
lsk2_p2 p2s1 p2s2 8.04701e-10
rsk3_p2 p2s2 p2s3 1.60063
lsk3_p2 p2s2 p2s3 4.61591e-10
rsk4_p2 p2s3 p2s4 1.87583
lsk4_p2 p2s3 p2s4 1.02979e-10
rsk5_p2 p2s4 p2s5 5.04519
lsk5_p2 p2s4 p2s5 5.27253e-11
rsk6_p2 p2s5 p2s6 5.35296
lsk6_p2 p2s5 p2s6 1.06494e-11
l_p2 p2s6 p2 2.5e-10
rdc_p3 p2 p3s0 0.074857
rsk1_p3 p3s0 p3s1 0.622057
lsk1_p3 p3s0 p3s1 4.95017e-09
rsk2_p3 p3s1 p3s2 0.531198
lsk2_p3 p3s1 p3s2 8.04701e-10
rsk3_p3 p3s2 p3s3 1.60063
lsk3_p3 p3s2 p3s3 4.61591e-10
rsk4_p3 p3s3 p3s4 1.87583
lsk4_p3 p3s3 p3s4 1.02979e-10
rsk5_p3 p3s4 p3s5 5.04519
lsk5_p3 p3s4 p3s5 5.27253e-11
rsk6_p3 p3s5 p3s6 5.35296
lsk6_p3 p3s5 p3s6 1.06494e-11
l_p3 p3s6 p3 2.5e-10
rdc_p4 p3 p4s0 0.074857
rsk1_p4 p4s0 p4s1 0.622057
lsk1_p4 p4s0 p4s1 4.95017e-09
rsk2_p4 p4s1 p4s2 0.531198
lsk2_p4 p4s1 p4s2 8.04701e-10
rsk3_p4 p4s2 p4s3 1.60063
lsk3_p4 p4s2 p4s3 4.61591e-10
rsk4_p4 p4s3 p4s4 1.87583
lsk4_p4 p4s3 p4s4 1.02979e-10
rsk5_p4 p4s4 p4s5 5.04519
lsk5_p4 p4s4 p4s5 5.27253e-11
rsk6_p4 p4s5 p4s6 5.35296
lsk6_p4 p4s5 p4s6 1.06494e-11
l_p4 p4s6 p4 2.5e-10
rdc_p5 p4 p5s0 0.074857
rsk1_p5 p5s0 p5s1 0.622057
lsk1_p5 p5s0 p5s1 4.95017e-09
rsk2_p5 p5s1 p5s2 0.531198
lsk2_p5 p5s1 p5s2 8.04701e-10
rsk3_p5 p5s2 p5s3 1.60063
lsk3_p5 p5s2 p5s3 4.61591e-10
rsk4_p5 p5s3 p5s4 1.87583
lsk4_p5 p5s3 p5s4 1.02979e-10
rsk5_p5 p5s4 p5s5 5.04519
lsk5_p5 p5s4 p5s5 5.27253e-11
rsk6_p5 p5s5 p5s6 5.35296
lsk6_p5 p5s5 p5s6 1.06494e-11
l_p5 p5s6 p5 2.5e-10
rdc_p6 p5 p6s0 0.074857
rsk1_p6 p6s0 p6s1 0.622057
lsk1_p6 p6s0 p6s1 4.95017e-09
rsk2_p6 p6s1 p6s2 0.531198
lsk2_p6 p6s1 p6s2 8.04701e-10
rsk3_p6 p6s2 p6s3 1.60063
lsk3_p6 p6s2 p6s3 4.61591e-10
rsk4_p6 p6s3 p6s4 1.87583
lsk4_p6 p6s3 p6s4 1.02979e-10
rsk5_p6 p6s4 p6s5 5.04519
lsk5_p6 p6s4 p6s5 5.27253e-11
rsk6_p6 p6s5 p6s6 5.35296
lsk6_p6 p6s5 p6s6 1.06494e-11
l_p6 p6s6 p6 2.5e-10
rdc_p7 p6 p7s0 0.074857
rsk1_p7 p7s0 p7s1 0.622057
lsk1_p7 p7s0 p7s1 4.95017e-09
rsk2_p7 p7s1 p7s2 0.531198
lsk2_p7 p7s1 p7s2 8.04701e-10
rsk3_p7 p7s2 p7s3 1.60063
lsk3_p7 p7s2 p7s3 4.61591e-10
rsk4_p7 p7s3 p7s4 1.87583
lsk4_p7 p7s3 p7s4 1.02979e-10
rsk5_p7 p7s4 p7s5 5.04519
lsk5_p7 p7s4 p7s5 5.27253e-11
rsk6_p7 p7s5 p7s6 5.35296
lsk6_p7 p7s5 p7s6 1.06494e-11
l_p7 p7s6 p7 2.5e-10
rdc_p8 p7 p8s0 0.074857
rsk1_p8 p8s0 p8s1 0.622057
lsk1_p8 p8s0 p8s1 4.95017e-09
rsk2_p8 p8s1 p8s2 0.531198
lsk2_p8 p8s1 p8s2 8.04701e-10
rsk3_p8 p8s2 p8s3 1.60063
lsk3_p8 p8s2 p8s3 4.61591e-10
rsk4_p8 p8s3 p8s4 1.87583
lsk4_p8 p8s3 p8s4 1.02979e-10
rsk5_p8 p8s4 p8s5 5.04519
lsk5_p8 p8s4 p8s5 5.27253e-11
rsk6_p8 p8s5 p8s6 5.35296
lsk6_p8 p8s5 p8s6 1.06494e-11
l_p8 p8s6 p8 2.5e-10
rdc_p9 p8 p9s0 0.074857
rsk1_p9 p9s0 p9s1 0.622057
lsk1_p9 p9s0 p9s1 4.95017e-09
rsk2_p9 p9s1 p9s2 0.531198
lsk2_p9 p9s1 p9s2 8.04701e-10
rsk3_p9 p9s2 p9s3 1.60063
lsk3_p9 p9s2 p9s3 4.61591e-10
rsk4_p9 p9s3 p9s4 1.87583
lsk4_p9 p9s3 p9s4 1.02979e-10
rsk5_p9 p9s4 p9s5 5.04519
lsk5_p9 p9s4 p9s5 5.27253e-11
rsk6_p9 p9s5 p9s6 5.35296
lsk6_p9 p9s5 p9s6 1.06494e-11
l_p9 p9s6 p9 2.5e-10
rdc_p10 p9 p10s0 0.074857
rsk1_p10 p10s0 p10s1 0.622057
lsk1_p10 p10s0 p10s1 4.95017e-09
rsk2_p10 p10s1 p10s2 0.531198
lsk2_p10 p10s1 p10s2 8.04701e-10
rsk3_p10 p10s2 p10s3 1.60063
lsk3_p10 p10s2 p10s3 4.61591e-10
rsk4_p10 p10s3 p10s4 1.87583
lsk4_p10 p10s3 p10s4 1.02979e-10
rsk5_p10 p10s4 p10s5 5.04519
lsk5_p10 p10s4 p10s5 5.27253e-11
rsk6_p10 p10s5 p10s6 5.35296
lsk6_p10 p10s5 p10s6 1.06494e-11
l_p10 p10s6 p10 2.5e-10
rdc_p11 p10 p11s0 0.074857
rsk1_p11 p11s0 p11s1 0.622057
lsk1_p11 p11s0 p11s1 4.95017e-09
rsk2_p11 p11s1 p11s2 0.531198
lsk2_p11 p11s1 p11s2 8.04701e-10
rsk3_p11 p11s2 p11s3 1.60063
lsk3_p11 p11s2 p11s3 4.61591e-10
rsk4_p11 p11s3 p11s4 1.87583
lsk4_p11 p11s3 p11s4 1.02979e-10
rsk5_p11 p11s4 p11s5 5.04519
lsk5_p11 p11s4 p11s5 5.27253e-11
rsk6_p11 p11s5 p11s6 5.35296
lsk6_p11 p11s5 p11s6 1.06494e-11
l_p11 p11s6 p11 2.5e-10
rdc_p12 p11 p12s0 0.074857
rsk1_p12 p12s0 p12s1 0.622057
lsk1_p12 p12s0 p12s1 4.95017e-09
rsk2_p12 p12s1 p12s2 0.531198
lsk2_p12 p12s1 p12s2 8.04701e-10
rsk3_p12 p12s2 p12s3 1.60063
lsk3_p12 p12s2 p12s3 4.61591e-10
rsk4_p12 p12s3 p12s4 1.87583
lsk4_p12 p12s3 p12s4 1.02979e-10
rsk5_p12 p12s4 p12s5 5.04519
lsk5_p12 p12s4 p12s5 5.27253e-11
rsk6_p12 p12s5 p12s6 5.35296
lsk6_p12 p12s5 p12s6 1.06494e-11
l_p12 p12s6 p12 2.5e-10
rdc_p13 p12 p13s0 0.074857
rsk1_p13 p13s0 p13s1 0.622057
lsk1_p13 p13s0 p13s1 4.95017e-09
rsk2_p13 p13s1 p13s2 0.531198
lsk2_p13 p13s1 p13s2 8.04701e-10
rsk3_p13 p13s2 p13s3 1.60063
lsk3_p13 p13s2 p13s3 4.61591e-10
rsk4_p13 p13s3 p13s4 1.87583
lsk4_p13 p13s3 p13s4 1.02979e-10
rsk5_p13 p13s4 p13s5 5.04519
lsk5_p13 p13s4 p13s5 5.27253e-11
rsk6_p13 p13s5 p13s6 5.35296
lsk6_p13 p13s5 p13s6 1.06494e-11
l_p13 p13s6 p13 2.5e-10
rdc_p14 p13 p14s0 0.074857
rsk1_p14 p14s0 p14s1 0.622057
lsk1_p14 p14s0 p14s1 4.95017e-09
rsk2_p14 p14s1 p14s2 0.531198
lsk2_p14 p14s1 p14s2 8.04701e-10
rsk3_p14 p14s2 p14s3 1.60063
lsk3_p14 p14s2 p14s3 4.61591e-10
rsk4_p14 p14s3 p14s4 1.87583
lsk4_p14 p14s3 p14s4 1.02979e-10
rsk5_p14 p14s4 p14s5 5.04519
lsk5_p14 p14s4 p14s5 5.27253e-11
rsk6_p14 p14s5 p14s6 5.35296
lsk6_p14 p14s5 p14s6 1.06494e-11
l_p14 p14s6 p14 2.5e-10
rdc_p15 p14 p15s0 0.074857
rsk1_p15 p15s0 p15s1 0.622057
lsk1_p15 p15s0 p15s1 4.95017e-09
rsk2_p15 p15s1 p15s2 0.531198
lsk2_p15 p15s1 p15s2 8.04701e-10
rsk3_p15 p15s2 p15s3 1.60063
lsk3_p15 p15s2 p15s3 4.61591e-10
rsk4_p15 p15s3 p15s4 1.87583
lsk4_p15 p15s3 p15s4 1.02979e-10
rsk5_p15 p15s4 p15s5 5.04519
lsk5_p15 p15s4 p15s5 5.27253e-11
rsk6_p15 p15s5 p15s6 5.35296
lsk6_p15 p15s5 p15s6 1.06494e-11
l_p15 p15s6 p15 2.5e-10
rdc_p16 p15 p16s0 0.074857
rsk1_p16 p16s0 p16s1 0.622057
lsk1_p16 p16s0 p16s1 4.95017e-09
rsk2_p16 p16s1 p16s2 0.531198
lsk2_p16 p16s1 p16s2 8.04701e-10
rsk3_p16 p16s2 p16s3 1.60063
lsk3_p16 p16s2 p16s3 4.61591e-10
rsk4_p16 p16s3 p16s4 1.87583
lsk4_p16 p16s3 p16s4 1.02979e-10
rsk5_p16 p16s4 p16s5 5.04519
lsk5_p16 p16s4 p16s5 5.27253e-11
rsk6_p16 p16s5 p16s6 5.35296
lsk6_p16 p16s5 p16s6 1.06494e-11
l_p16 p16s6 p16 2.5e-10
rdc_p17 p16 p17s0 0.074857
rsk1_p17 p17s0 p17s1 0.622057
lsk1_p17 p17s0 p17s1 4.95017e-09
rsk2_p17 p17s1 p17s2 0.531198
lsk2_p17 p17s1 p17s2 8.04701e-10
rsk3_p17 p17s2 p17s3 1.60063
lsk3_p17 p17s2 p17s3 4.61591e-10
rsk4_p17 p17s3 p17s4 1.87583
lsk4_p17 p17s3 p17s4 1.02979e-10
rsk5_p17 p17s4 p17s5 5.04519
lsk5_p17 p17s4 p17s5 5.27253e-11
rsk6_p17 p17s5 p17s6 5.35296
lsk6_p17 p17s5 p17s6 1.06494e-11
l_p17 p17s6 p17 2.5e-10
rdc_p18 p17 p18s0 0.074857
rsk1_p18 p18s0 p18s1 0.622057
lsk1_p18 p18s0 p18s1 4.95017e-09
rsk2_p18 p18s1 p18s2 0.531198
lsk2_p18 p18s1 p18s2 8.04701e-10
rsk3_p18 p18s2 p18s3 1.60063
lsk3_p18 p18s2 p18s3 4.61591e-10
rsk4_p18 p18s3 p18s4 1.87583
lsk4_p18 p18s3 p18s4 1.02979e-10
rsk5_p18 p18s4 p18s5 5.04519
lsk5_p18 p18s4 p18s5 5.27253e-11
rsk6_p18 p18s5 p18s6 5.35296
lsk6_p18 p18s5 p18s6 1.06494e-11
l_p18 p18s6 p18 2.5e-10
rdc_p19 p18 p19s0 0.074857
rsk1_p19 p19s0 p19s1 0.622057
lsk1_p19 p19s0 p19s1 4.95017e-09
rsk2_p19 p19s1 p19s2 0.531198
lsk2_p19 p19s1 p19s2 8.04701e-10
rsk3_p19 p19s2 p19s3 1.60063
lsk3_p19 p19s2 p19s3 4.61591e-10
rsk4_p19 p19s3 p19s4 1.87583
lsk4_p19 p19s3 p19s4 1.02979e-10
rsk5_p19 p19s4 p19s5 5.04519
lsk5_p19 p19s4 p19s5 5.27253e-11
rsk6_p19 p19s5 p19s6 5.35296
lsk6_p19 p19s5 p19s6 1.06494e-11
l_p19 p19s6 p19 2.5e-10
rdc_p20 p19 p20s0 0.074857
rsk1_p20 p20s0 p20s1 0.622057
lsk1_p20 p20s0 p20s1 4.95017e-09
rsk2_p20 p20s1 p20s2 0.531198
lsk2_p20 p20s1 p20s2 8.04701e-10
rsk3_p20 p20s2 p20s3 1.60063
lsk3_p20 p20s2 p20s3 4.61591e-10
rsk4_p20 p20s3 p20s4 1.87583
lsk4_p20 p20s3 p20s4 1.02979e-10
rsk5_p20 p20s4 p20s5 5.04519
lsk5_p20 p20s4 p20s5 5.27253e-11
rsk6_p20 p20s5 p20s6 5.35296
lsk6_p20 p20s5 p20s6 1.06494e-11
l_p20 p20s6 rx_p 2.5e-10
c_p0 p0 gnd 5e-14
rdi1_p0 p0 p0d1 12362.8
cdi1_p0 p0d1 gnd 2.57474e-14
rdi2_p0 p0 p0d2 7666.42
cdi2_p0 p0d2 gnd 1.10408e-14
rdi3_p0 p0 p0d3 1000.08
cdi3_p0 p0d3 gnd 2.25062e-14
rdi4_p0 p0 p0d4 375.921
cdi4_p0 p0d4 gnd 1.59214e-14
rdi5_p0 p0 p0d5 767.789
cdi5_p0 p0d5 gnd 2.0729e-15
c_p1 p1 gnd 1e-13
rdi1_p1 p1 p1d1 6181.4
cdi1_p1 p1d1 gnd 5.14948e-14
rdi2_p1 p1 p1d2 3833.21
cdi2_p1 p1d2 gnd 2.20816e-14
rdi3_p1 p1 p1d3 500.039
cdi3_p1 p1d3 gnd 4.50123e-14
rdi4_p1 p1 p1d4 187.96
cdi4_p1 p1d4 gnd 3.18428e-14
rdi5_p1 p1 p1d5 383.895
cdi5_p1 p1d5 gnd 4.1458e-15
c_p2 p2 gnd 1e-13
rdi1_p2 p2 p2d1 6181.4
cdi1_p2 p2d1 gnd 5.14948e-14
rdi2_p2 p2 p2d2 3833.21
cdi2_p2 p2d2 gnd 2.20816e-14
rdi3_p2 p2 p2d3 500.039
cdi3_p2 p2d3 gnd 4.50123e-14
rdi4_p2 p2 p2d4 187.96
cdi4_p2 p2d4 gnd 3.18428e-14
rdi5_p2 p2 p2d5 383.895
cdi5_p2 p2d5 gnd 4.1458e-15
c_p3 p3 gnd 1e-13
rdi1_p3 p3 p3d1 6181.4
cdi1_p3 p3d1 gnd 5.14948e-14
rdi2_p3 p3 p3d2 3833.21
cdi2_p3 p3d2 gnd 2.20816e-14
rdi3_p3 p3 p3d3 500.039
cdi3_p3 p3d3 gnd 4.50123e-14
rdi4_p3 p3 p3d4 187.96
cdi4_p3 p3d4 gnd 3.18428e-14
rdi5_p3 p3 p3d5 383.895
cdi5_p3 p3d5 gnd 4.1458e-15
c_p4 p4 gnd 1e-13
rdi1_p4 p4 p4d1 6181.4
cdi1_p4 p4d1 gnd 5.14948e-14
rdi2_p4 p4 p4d2 3833.21
cdi2_p4 p4d2 gnd 2.20816e-14
rdi3_p4 p4 p4d3 500.039
cdi3_p4 p4d3 gnd 4.50123e-14
rdi4_p4 p4 p4d4 187.96
cdi4_p4 p4d4 gnd 3.18428e-14
rdi5_p4 p4 p4d5 383.895
cdi5_p4 p4d5 gnd 4.1458e-15
c_p5 p5 gnd 1e-13
rdi1_p5 p5 p5d1 6181.4
cdi1_p5 p5d1 gnd 5.14948e-14
rdi2_p5 p5 p5d2 3833.21
cdi2_p5 p5d2 gnd 2.20816e-14
rdi3_p5 p5 p5d3 500.039
cdi3_p5 p5d3 gnd 4.50123e-14
rdi4_p5 p5 p5d4 187.96
cdi4_p5 p5d4 gnd 3.18428e-14
rdi5_p5 p5 p5d5 383.895
cdi5_p5 p5d5 gnd 4.1458e-15
c_p6 p6 gnd 1e-13
rdi1_p6 p6 p6d1 6181.4
cdi1_p6 p6d1 gnd 5.14948e-14
rdi2_p6 p6 p6d2 3833.21
cdi2_p6 p6d2 gnd 2.20816e-14
rdi3_p6 p6 p6d3 500.039
cdi3_p6 p6d3 gnd 4.50123e-14
rdi4_p6 p6 p6d4 187.96
cdi4_p6 p6d4 gnd 3.18428e-14
rdi5_p6 p6 p6d5 383.895
cdi5_p6 p6d5 gnd 4.1458e-15
c_p7 p7 gnd 1e-13
rdi1_p7 p7 p7d1 6181.4
cdi1_p7 p7d1 gnd 5.14948e-14
rdi2_p7 p7 p7d2 3833.21
cdi2_p7 p7d2 gnd 2.20816e-14
rdi3_p7 p7 p7d3 500.039
cdi3_p7 p7d3 gnd 4.50123e-14
rdi4_p7 p7 p7d4 187.96
cdi4_p7 p7d4 gnd 3.18428e-14
rdi5_p7 p7 p7d5 383.895
cdi5_p7 p7d5 gnd 4.1458e-15
c_p8 p8 gnd 1e-13
rdi1_p8 p8 p8d1 6181.4
cdi1_p8 p8d1 gnd 5.14948e-14
rdi2_p8 p8 p8d2 3833.21
cdi2_p8 p8d2 gnd 2.20816e-14
rdi3_p8 p8 p8d3 500.039
cdi3_p8 p8d3 gnd 4.50123e-14
rdi4_p8 p8 p8d4 187.96
cdi4_p8 p8d4 gnd 3.18428e-14
rdi5_p8 p8 p8d5 383.895
cdi5_p8 p8d5 gnd 4.1458e-15
c_p9 p9 gnd 1e-13
rdi1_p9 p9 p9d1 6181.4
cdi1_p9 p9d1 gnd 5.14948e-14
rdi2_p9 p9 p9d2 3833.21
cdi2_p9 p9d2 gnd 2.20816e-14
rdi3_p9 p9 p9d3 500.039
cdi3_p9 p9d3 gnd 4.50123e-14
rdi4_p9 p9 p9d4 187.96
cdi4_p9 p9d4 gnd 3.18428e-14
rdi5_p9 p9 p9d5 383.895
cdi5_p9 p9d5 gnd 4.1458e-15
c_p10 p10 gnd 1e-13
rdi1_p10 p10 p10d1 6181.4
cdi1_p10 p10d1 gnd 5.14948e-14
rdi2_p10 p10 p10d2 3833.21
cdi2_p10 p10d2 gnd 2.20816e-14
rdi3_p10 p10 p10d3 500.039
cdi3_p10 p10d3 gnd 4.50123e-14
rdi4_p10 p10 p10d4 187.96
cdi4_p10 p10d4 gnd 3.18428e-14
rdi5_p10 p10 p10d5 383.895
cdi5_p10 p10d5 gnd 4.1458e-15
c_p11 p11 gnd 1e-13
rdi1_p11 p11 p11d1 6181.4
cdi1_p11 p11d1 gnd 5.14948e-14
rdi2_p11 p11 p11d2 3833.21
cdi2_p11 p11d2 gnd 2.20816e-14
rdi3_p11 p11 p11d3 500.039
cdi3_p11 p11d3 gnd 4.50123e-14
rdi4_p11 p11 p11d4 187.96
cdi4_p11 p11d4 gnd 3.18428e-14
rdi5_p11 p11 p11d5 383.895
cdi5_p11 p11d5 gnd 4.1458e-15
c_p12 p12 gnd 1e-13
rdi1_p12 p12 p12d1 6181.4
cdi1_p12 p12d1 gnd 5.14948e-14
rdi2_p12 p12 p12d2 3833.21
cdi2_p12 p12d2 gnd 2.20816e-14
rdi3_p12 p12 p12d3 500.039
cdi3_p12 p12d3 gnd 4.50123e-14
rdi4_p12 p12 p12d4 187.96
cdi4_p12 p12d4 gnd 3.18428e-14
rdi5_p12 p12 p12d5 383.895
cdi5_p12 p12d5 gnd 4.1458e-15
c_p13 p13 gnd 1e-13
rdi1_p13 p13 p13d1 6181.4
cdi1_p13 p13d1 gnd 5.14948e-14
rdi2_p13 p13 p13d2 3833.21
cdi2_p13 p13d2 gnd 2.20816e-14
rdi3_p13 p13 p13d3 500.039
cdi3_p13 p13d3 gnd 4.50123e-14
rdi4_p13 p13 p13d4 187.96
cdi4_p13 p13d4 gnd 3.18428e-14
rdi5_p13 p13 p13d5 383.895
cdi5_p13 p13d5 gnd 4.1458e-15
c_p14 p14 gnd 1e-13
rdi1_p14 p14 p14d1 6181.4
cdi1_p14 p14d1 gnd 5.14948e-14
rdi2_p14 p14 p14d2 3833.21
cdi2_p14 p14d2 gnd 2.20816e-14
rdi3_p14 p14 p14d3 500.039
cdi3_p14 p14d3 gnd 4.50123e-14
rdi4_p14 p14 p14d4 187.96
cdi4_p14 p14d4 gnd 3.18428e-14
rdi5_p14 p14 p14d5 383.895
cdi5_p14 p14d5 gnd 4.1458e-15
c_p15 p15 gnd 1e-13
rdi1_p15 p15 p15d1 6181.4
cdi1_p15 p15d1 gnd 5.14948e-14
rdi2_p15 p15 p15d2 3833.21
cdi2_p15 p15d2 gnd 2.20816e-14
rdi3_p15 p15 p15d3 500.039
cdi3_p15 p15d3 gnd 4.50123e-14
rdi4_p15 p15 p15d4 187.96
cdi4_p15 p15d4 gnd 3.18428e-14
rdi5_p15 p15 p15d5 383.895
cdi5_p15 p15d5 gnd 4.1458e-15
c_p16 p16 gnd 1e-13
rdi1_p16 p16 p16d1 6181.4
cdi1_p16 p16d1 gnd 5.14948e-14
rdi2_p16 p16 p16d2 3833.21
cdi2_p16 p16d2 gnd 2.20816e-14
rdi3_p16 p16 p16d3 500.039
cdi3_p16 p16d3 gnd 4.50123e-14
rdi4_p16 p16 p16d4 187.96
cdi4_p16 p16d4 gnd 3.18428e-14
rdi5_p16 p16 p16d5 383.895
cdi5_p16 p16d5 gnd 4.1458e-15
c_p17 p17 gnd 1e-13
rdi1_p17 p17 p17d1 6181.4
cdi1_p17 p17d1 gnd 5.14948e-14
rdi2_p17 p17 p17d2 3833.21
cdi2_p17 p17d2 gnd 2.20816e-14
rdi3_p17 p17 p17d3 500.039
cdi3_p17 p17d3 gnd 4.50123e-14
rdi4_p17 p17 p17d4 187.96
cdi4_p17 p17d4 gnd 3.18428e-14
rdi5_p17 p17 p17d5 383.895
cdi5_p17 p17d5 gnd 4.1458e-15
c_p18 p18 gnd 1e-13
rdi1_p18 p18 p18d1 6181.4
cdi1_p18 p18d1 gnd 5.14948e-14
rdi2_p18 p18 p18d2 3833.21
cdi2_p18 p18d2 gnd 2.20816e-14
rdi3_p18 p18 p18d3 500.039
cdi3_p18 p18d3 gnd 4.50123e-14
rdi4_p18 p18 p18d4 187.96
cdi4_p18 p18d4 gnd 3.18428e-14
rdi5_p18 p18 p18d5 383.895
cdi5_p18 p18d5 gnd 4.1458e-15
c_p19 p19 gnd 1e-13
rdi1_p19 p19 p19d1 6181.4
cdi1_p19 p19d1 gnd 5.14948e-14
rdi2_p19 p19 p19d2 3833.21
cdi2_p19 p19d2 gnd 2.20816e-14
rdi3_p19 p19 p19d3 500.039
cdi3_p19 p19d3 gnd 4.50123e-14
rdi4_p19 p19 p19d4 187.96
cdi4_p19 p19d4 gnd 3.18428e-14
rdi5_p19 p19 p19d5 383.895
cdi5_p19 p19d5 gnd 4.1458e-15
c_p20 rx_p gnd 5e-14
rdi1_p20 rx_p p20d1 12362.8
cdi1_p20 p20d1 gnd 2.57474e-14
rdi2_p20 rx_p p20d2 7666.42
cdi2_p20 p20d2 gnd 1.10408e-14
rdi3_p20 rx_p p20d3 1000.08
cdi3_p20 p20d3 gnd 2.25062e-14
rdi4_p20 rx_p p20d4 375.921
cdi4_p20 p20d4 gnd 1.59214e-14
rdi5_p20 rx_p p20d5 767.789
cdi5_p20 p20d5 gnd 2.0729e-15
t_n tx_n gnd n0 gnd z0=50 td=8.45283e-10 rel=10
rdc_n1 n0 n1s0 0.074857
rsk1_n1 n1s0 n1s1 0.622057
lsk1_n1 n1s0 n1s1 4.95017e-09
rsk2_n1 n1s1 n1s2 0.531198
lsk2_n1 n1s1 n1s2 8.04701e-10
rsk3_n1 n1s2 n1s3 1.60063
lsk3_n1 n1s2 n1s3 4.61591e-10
rsk4_n1 n1s3 n1s4 1.87583
lsk4_n1 n1s3 n1s4 1.02979e-10
rsk5_n1 n1s4 n1s5 5.04519
lsk5_n1 n1s4 n1s5 5.27253e-11
rsk6_n1 n1s5 n1s6 5.35296
lsk6_n1 n1s5 n1s6 1.06494e-11
l_n1 n1s6 n1 2.5e-10
rdc_n2 n1 n2s0 0.074857
rsk1_n2 n2s0 n2s1 0.622057
lsk1_n2 n2s0 n2s1 4.95017e-09
rsk2_n2 n2s1 n2s2 0.531198
lsk2_n2 n2s1 n2s2 8.04701e-10
rsk3_n2 n2s2 n2s3 1.60063
lsk3_n2 n2s2 n2s3 4.61591e-10
rsk4_n2 n2s3 n2s4 1.87583
lsk4_n2 n2s3 n2s4 1.02979e-10
rsk5_n2 n2s4 n2s5 5.04519
lsk5_n2 n2s4 n2s5 5.27253e-11
rsk6_n2 n2s5 n2s6 5.35296
lsk6_n2 n2s5 n2s6 1.06494e-11
l_n2 n2s6 n2 2.5e-10
rdc_n3 n2 n3s0 0.074857
rsk1_n3 n3s0 n3s1 0.622057
lsk1_n3 n3s0 n3s1 4.95017e-09
rsk2_n3 n3s1 n3s2 0.531198
lsk2_n3 n3s1 n3s2 8.04701e-10
rsk3_n3 n3s2 n3s3 1.60063
lsk3_n3 n3s2 n3s3 4.61591e-10
rsk4_n3 n3s3 n3s4 1.87583
lsk4_n3 n3s3 n3s4 1.02979e-10
rsk5_n3 n3s4 n3s5 5.04519
lsk5_n3 n3s4 n3s5 5.27253e-11
rsk6_n3 n3s5 n3s6 5.35296
lsk6_n3 n3s5 n3s6 1.06494e-11
l_n3 n3s6 n3 2.5e-10
rdc_n4 n3 n4s0 0.074857
rsk1_n4 n4s0 n4s1 0.622057
lsk1_n4 n4s0 n4s1 4.95017e-09
rsk2_n4 n4s1 n4s2 0.531198
lsk2_n4 n4s1 n4s2 8.04701e-10
rsk3_n4 n4s2 n4s3 1.60063
lsk3_n4 n4s2 n4s3 4.61591e-10
rsk4_n4 n4s3 n4s4 1.87583
lsk4_n4 n4s3 n4s4 1.02979e-10
rsk5_n4 n4s4 n4s5 5.04519
lsk5_n4 n4s4 n4s5 5.27253e-11
rsk6_n4 n4s5 n4s6 5.35296
lsk6_n4 n4s5 n4s6 1.06494e-11
l_n4 n4s6 n4 2.5e-10
rdc_n5 n4 n5s0 0.074857
rsk1_n5 n5s0 n5s1 0.622057
lsk1_n5 n5s0 n5s1 4.95017e-09
rsk2_n5 n5s1 n5s2 0.531198
lsk2_n5 n5s1 n5s2 8.04701e-10
rsk3_n5 n5s2 n5s3 1.60063
lsk3_n5 n5s2 n5s3 4.61591e-10
rsk4_n5 n5s3 n5s4 1.87583
lsk4_n5 n5s3 n5s4 1.02979e-10
rsk5_n5 n5s4 n5s5 5.04519
lsk5_n5 n5s4 n5s5 5.27253e-11
rsk6_n5 n5s5 n5s6 5.35296
lsk6_n5 n5s5 n5s6 1.06494e-11
l_n5 n5s6 n5 2.5e-10
rdc_n6 n5 n6s0 0.074857
rsk1_n6 n6s0 n6s1 0.622057
lsk1_n6 n6s0 n6s1 4.95017e-09
rsk2_n6 n6s1 n6s2 0.531198
lsk2_n6 n6s1 n6s2 8.04701e-10
rsk3_n6 n6s2 n6s3 1.60063
lsk3_n6 n6s2 n6s3 4.61591e-10
rsk4_n6 n6s3 n6s4 1.87583
lsk4_n6 n6s3 n6s4 1.02979e-10
rsk5_n6 n6s4 n6s5 5.04519
lsk5_n6 n6s4 n6s5 5.27253e-11
rsk6_n6 n6s5 n6s6 5.35296
lsk6_n6 n6s5 n6s6 1.06494e-11
l_n6 n6s6 n6 2.5e-10
rdc_n7 n6 n7s0 0.074857
rsk1_n7 n7s0 n7s1 0.622057
lsk1_n7 n7s0 n7s1 4.95017e-09
rsk2_n7 n7s1 n7s2 0.531198
lsk2_n7 n7s1 n7s2 8.04701e-10
rsk3_n7 n7s2 n7s3 1.60063
lsk3_n7 n7s2 n7s3 4.61591e-10
rsk4_n7 n7s3 n7s4 1.87583
lsk4_n7 n7s3 n7s4 1.02979e-10
rsk5_n7 n7s4 n7s5 5.04519
lsk5_n7 n7s4 n7s5 5.27253e-11
rsk6_n7 n7s5 n7s6 5.35296
lsk6_n7 n7s5 n7s6 1.06494e-11
l_n7 n7s6 n7 2.5e-10
rdc_n8 n7 n8s0 0.074857
rsk1_n8 n8s0 n8s1 0.622057
lsk1_n8 n8s0 n8s1 4.95017e-09
rsk2_n8 n8s1 n8s2 0.531198
lsk2_n8 n8s1 n8s2 8.04701e-10
rsk3_n8 n8s2 n8s3 1.60063
lsk3_n8 n8s2 n8s3 4.61591e-10
rsk4_n8 n8s3 n8s4 1.87583
lsk4_n8 n8s3 n8s4 1.02979e-10
rsk5_n8 n8s4 n8s5 5.04519
lsk5_n8 n8s4 n8s5 5.27253e-11
rsk6_n8 n8s5 n8s6 5.35296
lsk6_n8 n8s5 n8s6 1.06494e-11
l_n8 n8s6 n8 2.5e-10
rdc_n9 n8 n9s0 0.074857
rsk1_n9 n9s0 n9s1 0.622057
lsk1_n9 n9s0 n9s1 4.95017e-09
rsk2_n9 n9s1 n9s2 0.531198
lsk2_n9 n9s1 n9s2 8.04701e-10
rsk3_n9 n9s2 n9s3 1.60063
lsk3_n9 n9s2 n9s3 4.61591e-10
rsk4_n9 n9s3 n9s4 1.87583
lsk4_n9 n9s3 n9s4 1.02979e-10
rsk5_n9 n9s4 n9s5 5.04519
lsk5_n9 n9s4 n9s5 5.27253e-11
rsk6_n9 n9s5 n9s6 5.35296
lsk6_n9 n9s5 n9s6 1.06494e-11
l_n9 n9s6 n9 2.5e-10
rdc_n10 n9 n10s0 0.074857
rsk1_n10 n10s0 n10s1 0.622057
lsk1_n10 n10s0 n10s1 4.95017e-09
rsk2_n10 n10s1 n10s2 0.531198
lsk2_n10 n10s1 n10s2 8.04701e-10
rsk3_n10 n10s2 n10s3 1.60063
lsk3_n10 n10s2 n10s3 4.61591e-10
rsk4_n10 n10s3 n10s4 1.87583
lsk4_n10 n10s3 n10s4 1.02979e-10
rsk5_n10 n10s4 n10s5 5.04519
lsk5_n10 n10s4 n10s5 5.27253e-11
rsk6_n10 n10s5 n10s6 5.35296
lsk6_n10 n10s5 n10s6 1.06494e-11
l_n10 n10s6 n10 2.5e-10
rdc_n11 n10 n11s0 0.074857
rsk1_n11 n11s0 n11s1 0.622057
lsk1_n11 n11s0 n11s1 4.95017e-09
rsk2_n11 n11s1 n11s2 0.531198
lsk2_n11 n11s1 n11s2 8.04701e-10
rsk3_n11 n11s2 n11s3 1.60063
lsk3_n11 n11s2 n11s3 4.61591e-10
rsk4_n11 n11s3 n11s4 1.87583
lsk4_n11 n11s3 n11s4 1.02979e-10
rsk5_n11 n11s4 n11s5 5.04519
lsk5_n11 n11s4 n11s5 5.27253e-11
rsk6_n11 n11s5 n11s6 5.35296
lsk6_n11 n11s5 n11s6 1.06494e-11
l_n11 n11s6 n11 2.5e-10
rdc_n12 n11 n12s0 0.074857
rsk1_n12 n12s0 n12s1 0.622057
lsk1_n12 n12s0 n12s1 4.95017e-09
rsk2_n12 n12s1 n12s2 0.531198
lsk2_n12 n12s1 n12s2 8.04701e-10
rsk3_n12 n12s2 n12s3 1.60063
lsk3_n12 n12s2 n12s3 4.61591e-10
rsk4_n12 n12s3 n12s4 1.87583
lsk4_n12 n12s3 n12s4 1.02979e-10
rsk5_n12 n12s4 n12s5 5.04519
lsk5_n12 n12s4 n12s5 5.27253e-11
rsk6_n12 n12s5 n12s6 5.35296
lsk6_n12 n12s5 n12s6 1.06494e-11
l_n12 n12s6 n12 2.5e-10
rdc_n13 n12 n13s0 0.074857
rsk1_n13 n13s0 n13s1 0.622057
lsk1_n13 n13s0 n13s1 4.95017e-09
rsk2_n13 n13s1 n13s2 0.531198
lsk2_n13 n13s1 n13s2 8.04701e-10
rsk3_n13 n13s2 n13s3 1.60063
lsk3_n13 n13s2 n13s3 4.61591e-10
rsk4_n13 n13s3 n13s4 1.87583
lsk4_n13 n13s3 n13s4 1.02979e-10
rsk5_n13 n13s4 n13s5 5.04519
lsk5_n13 n13s4 n13s5 5.27253e-11
rsk6_n13 n13s5 n13s6 5.35296
lsk6_n13 n13s5 n13s6 1.06494e-11
l_n13 n13s6 n13 2.5e-10
rdc_n14 n13 n14s0 0.074857
rsk1_n14 n14s0 n14s1 0.622057
lsk1_n14 n14s0 n14s1 4.95017e-09
rsk2_n14 n14s1 n14s2 0.531198
lsk2_n14 n14s1 n14s2 8.04701e-10
rsk3_n14 n14s2 n14s3 1.60063
lsk3_n14 n14s2 n14s3 4.61591e-10
rsk4_n14 n14s3 n14s4 1.87583
lsk4_n14 n14s3 n14s4 1.02979e-10
rsk5_n14 n14s4 n14s5 5.04519
lsk5_n14 n14s4 n14s5 5.27253e-11
rsk6_n14 n14s5 n14s6 5.35296
lsk6_n14 n14s5 n14s6 1.06494e-11
l_n14 n14s6 n14 2.5e-10
rdc_n15 n14 n15s0 0.074857
rsk1_n15 n15s0 n15s1 0.622057
lsk1_n15 n15s0 n15s1 4.95017e-09
rsk2_n15 n15s1 n15s2 0.531198
lsk2_n15 n15s1 n15s2 8.04701e-10
rsk3_n15 n15s2 n15s3 1.60063
lsk3_n15 n15s2 n15s3 4.61591e-10
rsk4_n15 n15s3 n15s4 1.87583
lsk4_n15 n15s3 n15s4 1.02979e-10
rsk5_n15 n15s4 n15s5 5.04519
lsk5_n15 n15s4 n15s5 5.27253e-11
rsk6_n15 n15s5 n15s6 5.35296
lsk6_n15 n15s5 n15s6 1.06494e-11
l_n15 n15s6 n15 2.5e-10
rdc_n16 n15 n16s0 0.074857
rsk1_n16 n16s0 n16s1 0.622057
lsk1_n16 n16s0 n16s1 4.95017e-09
rsk2_n16 n16s1 n16s2 0.531198
lsk2_n16 n16s1 n16s2 8.04701e-10
rsk3_n16 n16s2 n16s3 1.60063
lsk3_n16 n16s2 n16s3 4.61591e-10
rsk4_n16 n16s3 n16s4 1.87583
lsk4_n16 n16s3 n16s4 1.02979e-10
rsk5_n16 n16s4 n16s5 5.04519
lsk5_n16 n16s4 n16s5 5.27253e-11
rsk6_n16 n16s5 n16s6 5.35296
lsk6_n16 n16s5 n16s6 1.06494e-11
l_n16 n16s6 n16 2.5e-10
rdc_n17 n16 n17s0 0.074857
rsk1_n17 n17s0 n17s1 0.622057
lsk1_n17 n17s0 n17s1 4.95017e-09
rsk2_n17 n17s1 n17s2 0.531198
lsk2_n17 n17s1 n17s2 8.04701e-10
rsk3_n17 n17s2 n17s3 1.60063
lsk3_n17 n17s2 n17s3 4.61591e-10
rsk4_n17 n17s3 n17s4 1.87583
lsk4_n17 n17s3 n17s4 1.02979e-10
rsk5_n17 n17s4 n17s5 5.04519
lsk5_n17 n17s4 n17s5 5.27253e-11
rsk6_n17 n17s5 n17s6 5.35296
lsk6_n17 n17s5 n17s6 1.06494e-11
l_n17 n17s6 n17 2.5e-10
rdc_n18 n17 n18s0 0.074857
rsk1_n18 n18s0 n18s1 0.622057
lsk1_n18 n18s0 n18s1 4.95017e-09
rsk2_n18 n18s1 n18s2 0.531198
lsk2_n18 n18s1 n18s2 8.04701e-10
rsk3_n18 n18s2 n18s3 1.60063
lsk3_n18 n18s2 n18s3 4.61591e-10
rsk4_n18 n18s3 n18s4 1.87583
lsk4_n18 n18s3 n18s4 1.02979e-10
rsk5_n18 n18s4 n18s5 5.04519
lsk5_n18 n18s4 n18s5 5.27253e-11
rsk6_n18 n18s5 n18s6 5.35296
lsk6_n18 n18s5 n18s6 1.06494e-11
l_n18 n18s6 n18 2.5e-10
rdc_n19 n18 n19s0 0.074857
rsk1_n19 n19s0 n19s1 0.622057
lsk1_n19 n19s0 n19s1 4.95017e-09
rsk2_n19 n19s1 n19s2 0.531198
lsk2_n19 n19s1 n19s2 8.04701e-10
rsk3_n19 n19s2 n19s3 1.60063
lsk3_n19 n19s2 n19s3 4.61591e-10
rsk4_n19 n19s3 n19s4 1.87583
lsk4_n19 n19s3 n19s4 1.02979e-10
rsk5_n19 n19s4 n19s5 5.04519
lsk5_n19 n19s4 n19s5 5.27253e-11
rsk6_n19 n19s5 n19s6 5.35296
lsk6_n19 n19s5 n19s6 1.06494e-11
l_n19 n19s6 n19 2.5e-10
rdc_n20 n19 n20s0 0.074857
rsk1_n20 n20s0 n20s1 0.622057
lsk1_n20 n20s0 n20s1 4.95017e-09
rsk2_n20 n20s1 n20s2 0.531198
lsk2_n20 n20s1 n20s2 8.04701e-10
rsk3_n20 n20s2 n20s3 1.60063
lsk3_n20 n20s2 n20s3 4.61591e-10
rsk4_n20 n20s3 n20s4 1.87583
lsk4_n20 n20s3 n20s4 1.02979e-10
rsk5_n20 n20s4 n20s5 5.04519
lsk5_n20 n20s4 n20s5 5.27253e-11
rsk6_n20 n20s5 n20s6 5.35296
lsk6_n20 n20s5 n20s6 1.06494e-11
l_n20 n20s6 rx_n 2.5e-10
c_n0 n0 gnd 5e-14
rdi1_n0 n0 n0d1 12362.8
cdi1_n0 n0d1 gnd 2.57474e-14
rdi2_n0 n0 n0d2 7666.42
cdi2_n0 n0d2 gnd 1.10408e-14
rdi3_n0 n0 n0d3 1000.08
cdi3_n0 n0d3 gnd 2.25062e-14
rdi4_n0 n0 n0d4 375.921
cdi4_n0 n0d4 gnd 1.59214e-14
rdi5_n0 n0 n0d5 767.789
cdi5_n0 n0d5 gnd 2.0729e-15
c_n1 n1 gnd 1e-13
rdi1_n1 n1 n1d1 6181.4
cdi1_n1 n1d1 gnd 5.14948e-14
rdi2_n1 n1 n1d2 3833.21
cdi2_n1 n1d2 gnd 2.20816e-14
rdi3_n1 n1 n1d3 500.039
cdi3_n1 n1d3 gnd 4.50123e-14
rdi4_n1 n1 n1d4 187.96
cdi4_n1 n1d4 gnd 3.18428e-14
rdi5_n1 n1 n1d5 383.895
cdi5_n1 n1d5 gnd 4.1458e-15
c_n2 n2 gnd 1e-13
rdi1_n2 n2 n2d1 6181.4
cdi1_n2 n2d1 gnd 5.14948e-14
rdi2_n2 n2 n2d2 3833.21
cdi2_n2 n2d2 gnd 2.20816e-14
rdi3_n2 n2 n2d3 500.039
cdi3_n2 n2d3 gnd 4.50123e-14
rdi4_n2 n2 n2d4 187.96
cdi4_n2 n2d4 gnd 3.18428e-14
rdi5_n2 n2 n2d5 383.895
cdi5_n2 n2d5 gnd 4.1458e-15
c_n3 n3 gnd 1e-13
rdi1_n3 n3 n3d1 6181.4
cdi1_n3 n3d1 gnd 5.14948e-14
rdi2_n3 n3 n3d2 3833.21
cdi2_n3 n3d2 gnd 2.20816e-14
rdi3_n3 n3 n3d3 500.039
cdi3_n3 n3d3 gnd 4.50123e-14
rdi4_n3 n3 n3d4 187.96
cdi4_n3 n3d4 gnd 3.18428e-14
rdi5_n3 n3 n3d5 383.895
cdi5_n3 n3d5 gnd 4.1458e-15
c_n4 n4 gnd 1e-13
rdi1_n4 n4 n4d1 6181.4
cdi1_n4 n4d1 gnd 5.14948e-14
rdi2_n4 n4 n4d2 3833.21
cdi2_n4 n4d2 gnd 2.20816e-14
rdi3_n4 n4 n4d3 500.039
cdi3_n4 n4d3 gnd 4.50123e-14
rdi4_n4 n4 n4d4 187.96
cdi4_n4 n4d4 gnd 3.18428e-14
rdi5_n4 n4 n4d5 383.895
cdi5_n4 n4d5 gnd 4.1458e-15
c_n5 n5 gnd 1e-13
rdi1_n5 n5 n5d1 6181.4
cdi1_n5 n5d1 gnd 5.14948e-14
rdi2_n5 n5 n5d2 3833.21
cdi2_n5 n5d2 gnd 2.20816e-14
rdi3_n5 n5 n5d3 500.039
cdi3_n5 n5d3 gnd 4.50123e-14
rdi4_n5 n5 n5d4 187.96
cdi4_n5 n5d4 gnd 3.18428e-14
rdi5_n5 n5 n5d5 383.895
cdi5_n5 n5d5 gnd 4.1458e-15
c_n6 n6 gnd 1e-13
rdi1_n6 n6 n6d1 6181.4
cdi1_n6 n6d1 gnd 5.14948e-14
rdi2_n6 n6 n6d2 3833.21
cdi2_n6 n6d2 gnd 2.20816e-14
rdi3_n6 n6 n6d3 500.039
cdi3_n6 n6d3 gnd 4.50123e-14
rdi4_n6 n6 n6d4 187.96
cdi4_n6 n6d4 gnd 3.18428e-14
rdi5_n6 n6 n6d5 383.895
cdi5_n6 n6d5 gnd 4.1458e-15
c_n7 n7 gnd 1e-13
rdi1_n7 n7 n7d1 6181.4
cdi1_n7 n7d1 gnd 5.14948e-14
rdi2_n7 n7 n7d2 3833.21
cdi2_n7 n7d2 gnd 2.20816e-14
rdi3_n7 n7 n7d3 500.039
cdi3_n7 n7d3 gnd 4.50123e-14
rdi4_n7 n7 n7d4 187.96
cdi4_n7 n7d4 gnd 3.18428e-14
rdi5_n7 n7 n7d5 383.895
cdi5_n7 n7d5 gnd 4.1458e-15
c_n8 n8 gnd 1e-13
rdi1_n8 n8 n8d1 6181.4
cdi1_n8 n8d1 gnd 5.14948e-14
rdi2_n8 n8 n8d2 3833.21
cdi2_n8 n8d2 gnd 2.20816e-14
rdi3_n8 n8 n8d3 500.039
cdi3_n8 n8d3 gnd 4.50123e-14
rdi4_n8 n8 n8d4 187.96
cdi4_n8 n8d4 gnd 3.18428e-14
rdi5_n8 n8 n8d5 383.895
cdi5_n8 n8d5 gnd 4.1458e-15
c_n9 n9 gnd 1e-13
rdi1_n9 n9 n9d1 6181.4
cdi1_n9 n9d1 gnd 5.14948e-14
rdi2_n9 n9 n9d2 3833.21
cdi2_n9 n9d2 gnd 2.20816e-14
rdi3_n9 n9 n9d3 500.039
cdi3_n9 n9d3 gnd 4.50123e-14
rdi4_n9 n9 n9d4 187.96
cdi4_n9 n9d4 gnd 3.18428e-14
rdi5_n9 n9 n9d5 383.895
cdi5_n9 n9d5 gnd 4.1458e-15
c_n10 n10 gnd 1e-13
rdi1_n10 n10 n10d1 6181.4
cdi1_n10 n10d1 gnd 5.14948e-14
rdi2_n10 n10 n10d2 3833.21
cdi2_n10 n10d2 gnd 2.20816e-14
rdi3_n10 n10 n10d3 500.039
cdi3_n10 n10d3 gnd 4.50123e-14
rdi4_n10 n10 n10d4 187.96
cdi4_n10 n10d4 gnd 3.18428e-14
rdi5_n10 n10 n10d5 383.895
cdi5_n10 n10d5 gnd 4.1458e-15
c_n11 n11 gnd 1e-13
rdi1_n11 n11 n11d1 6181.4
cdi1_n11 n11d1 gnd 5.14948e-14
rdi2_n11 n11 n11d2 3833.21
cdi2_n11 n11d2 gnd 2.20816e-14
rdi3_n11 n11 n11d3 500.039
cdi3_n11 n11d3 gnd 4.50123e-14
rdi4_n11 n11 n11d4 187.96
cdi4_n11 n11d4 gnd 3.18428e-14
rdi5_n11 n11 n11d5 383.895
cdi5_n11 n11d5 gnd 4.1458e-15
c_n12 n12 gnd 1e-13
rdi1_n12 n12 n12d1 6181.4
cdi1_n12 n12d1 gnd 5.14948e-14
rdi2_n12 n12 n12d2 3833.21
cdi2_n12 n12d2 gnd 2.20816e-14
rdi3_n12 n12 n12d3 500.039
cdi3_n12 n12d3 gnd 4.50123e-14
rdi4_n12 n12 n12d4 187.96
cdi4_n12 n12d4 gnd 3.18428e-14
rdi5_n12 n12 n12d5 383.895
cdi5_n12 n12d5 gnd 4.1458e-15
c_n13 n13 gnd 1e-13
rdi1_n13 n13 n13d1 6181.4
cdi1_n13 n13d1 gnd 5.14948e-14
rdi2_n13 n13 n13d2 3833.21
cdi2_n13 n13d2 gnd 2.20816e-14
rdi3_n13 n13 n13d3 500.039
cdi3_n13 n13d3 gnd 4.50123e-14
rdi4_n13 n13 n13d4 187.96
cdi4_n13 n13d4 gnd 3.18428e-14
rdi5_n13 n13 n13d5 383.895
cdi5_n13 n13d5 gnd 4.1458e-15
c_n14 n14 gnd 1e-13
rdi1_n14 n14 n14d1 6181.4
cdi1_n14 n14d1 gnd 5.14948e-14
rdi2_n14 n14 n14d2 3833.21
cdi2_n14 n14d2 gnd 2.20816e-14
rdi3_n14 n14 n14d3 500.039
cdi3_n14 n14d3 gnd 4.50123e-14
rdi4_n14 n14 n14d4 187.96
cdi4_n14 n14d4 gnd 3.18428e-14
rdi5_n14 n14 n14d5 383.895
cdi5_n14 n14d5 gnd 4.1458e-15
c_n15 n15 gnd 1e-13
rdi1_n15 n15 n15d1 6181.4
cdi1_n15 n15d1 gnd 5.14948e-14
rdi2_n15 n15 n15d2 3833.21
cdi2_n15 n15d2 gnd 2.20816e-14
rdi3_n15 n15 n15d3 500.039
cdi3_n15 n15d3 gnd 4.50123e-14
rdi4_n15 n15 n15d4 187.96
cdi4_n15 n15d4 gnd 3.18428e-14
rdi5_n15 n15 n15d5 383.895
cdi5_n15 n15d5 gnd 4.1458e-15
c_n16 n16 gnd 1e-13
rdi1_n16 n16 n16d1 6181.4
cdi1_n16 n16d1 gnd 5.14948e-14
rdi2_n16 n16 n16d2 3833.21
cdi2_n16 n16d2 gnd 2.20816e-14
rdi3_n16 n16 n16d3 500.039
cdi3_n16 n16d3 gnd 4.50123e-14
rdi4_n16 n16 n16d4 187.96
cdi4_n16 n16d4 gnd 3.18428e-14
rdi5_n16 n16 n16d5 383.895
cdi5_n16 n16d5 gnd 4.1458e-15
c_n17 n17 gnd 1e-13
rdi1_n17 n17 n17d1 6181.4
cdi1_n17 n17d1 gnd 5.14948e-14
rdi2_n17 n17 n17d2 3833.21
cdi2_n17 n17d2 gnd 2.20816e-14
rdi3_n17 n17 n17d3 500.039
cdi3_n17 n17d3 gnd 4.50123e-14
rdi4_n17 n17 n17d4 187.96
cdi4_n17 n17d4 gnd 3.18428e-14
rdi5_n17 n17 n17d5 383.895
cdi5_n17 n17d5 gnd 4.1458e-15
c_n18 n18 gnd 1e-13
rdi1_n18 n18 n18d1 6181.4
cdi1_n18 n18d1 gnd 5.14948e-14
rdi2_n18 n18 n18d2 3833.21
cdi2_n18 n18d2 gnd 2.20816e-14
rdi3_n18 n18 n18d3 500.039
cdi3_n18 n18d3 gnd 4.50123e-14
rdi4_n18 n18 n18d4 187.96
cdi4_n18 n18d4 gnd 3.18428e-14
rdi5_n18 n18 n18d5 383.895
cdi5_n18 n18d5 gnd 4.1458e-15
c_n19 n19 gnd 1e-13
rdi1_n19 n19 n19d1 6181.4
cdi1_n19 n19d1 gnd 5.14948e-14
rdi2_n19 n19 n19d2 3833.21
cdi2_n19 n19d2 gnd 2.20816e-14
rdi3_n19 n19 n19d3 500.039
cdi3_n19 n19d3 gnd 4.50123e-14
rdi4_n19 n19 n19d4 187.96
cdi4_n19 n19d4 gnd 3.18428e-14
rdi5_n19 n19 n19d5 383.895
cdi5_n19 n19d5 gnd 4.1458e-15
c_n20 rx_n gnd 5e-14
rdi1_n20 rx_n n20d1 12362.8
cdi1_n20 n20d1 gnd 2.57474e-14
rdi2_n20 rx_n n20d2 7666.42
cdi2_n20 n20d2 gnd 1.10408e-14
rdi3_n20 rx_n n20d3 1000.08
cdi3_n20 n20d3 gnd 2.25062e-14
rdi4_n20 rx_n n20d4 375.921
cdi4_n20 n20d4 gnd 1.59214e-14
rdi5_n20 rx_n n20d5 767.789
cdi5_n20 n20d5 gnd 2.0729e-15
.ends stripline_14db
* pads, because the kit's bondpad model is empty
.subckt channel_14db tx_p tx_n rx_p rx_n
xline tx_p tx_n rx_p rx_n stripline_14db
xpad_tx_p tx_p gnd cparasitic c=200f
xpad_tx_n tx_n gnd cparasitic c=200f
xpad_rx_p rx_p gnd cparasitic c=200f
xpad_rx_n rx_n gnd cparasitic c=200f
.ends channel_14db

.control
set num_threads=1


* lone bit at the mid code 8
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $&high
tran 2p 8.000e-09 0 5p
write summer_mid.raw v(sum_p) v(sum_n) v(lin_p) v(lin_n)

* lone bit and PRBS-7 at the top code 15
alter vc0 dc = $&high
alter vc1 dc = $&high
alter vc2 dc = $&high
alter vc3 dc = $&high
tran 2p 3.450e-08 0 5p
write summer_top.raw v(sum_p) v(sum_n) v(lin_p) v(lin_n)

* transfer at the top code, the transmitter held at its mean
* A slow fall of the drive stands in for a dc sweep, whose first point would
* start without the nodesets.
echo transfer begins
alter @vtx_p[pwl] = [ 0 -0.0724 1 -0.0724 ]
alter @vtx_n[pwl] = [ 0 0.0724 1 0.0724 ]
alter @vdrive[pwl] = [ 0.0000e+00 0.000 5.0000e-10 0.000 4.5000e-09 0.800 1.2500e-08 -0.800 ]
tran 10p 1.2500e-08 0 10p
write summer_transfer.raw v(drive) v(sum_p) v(sum_n)
echo transfer ends
rusage totiter
rusage time
.endc

.csparam high={vdd}
.end
