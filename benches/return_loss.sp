return_loss bench: differential return loss at the pad with the ctle and its loads
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* 100 ohm differential port, ac-coupled, 200 fF of pad capacitance a side
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p cpl_p 50
rsrc_n src_n cpl_n 50
ccpl_p cpl_p pad_p 10n
ccpl_n cpl_n pad_n 10n
xpad_p pad_p 0 cparasitic c=200f
xpad_n pad_n 0 cparasitic c=200f

* front end at the top code, short open
vshort short 0 0
xrx pad_p pad_n in_p in_n vcc vdd 0 rx_pad
xctle in_p in_n lin_p lin_n short vdd vdd vdd vdd vbn vcc vdd 0 ctle
xwl_p lin_p 0 cparasitic c=20f
xwl_n lin_n 0 cparasitic c=20f

* next stages as load: summer with its taps off, the quad and the error slicer
vtap_p tap_high 0 {vcc}
vtap_n tap_low 0 {vcc-0.2}
rtap2_p tap_high h2_p 50
rtap2_n tap_low h2_n 50
rtap3_p tap_high h3_p 50
rtap3_n tap_low h3_n 50
xsummer lin_p lin_n h2_p h2_n h3_p h3_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbm sum_p sum_n vbn vcc vdd 0 summer
vck_p cks_p 0 {vcc-0.7}
vck_n cks_n 0 {vcc-0.9}
rck_p cks_p ck_p 50
rck_n cks_n ck_n 50
xquad sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad
xerr sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer

.control
set num_threads=1
op
ac dec 50 50e6 5e9
let zdiff = (v(pad_p) - v(pad_n)) / ((v(src_p) - v(cpl_p) - v(src_n) + v(cpl_n)) / 100)
let gamma = (zdiff - 100) / (zdiff + 100)
let rl_db = -db(gamma)
let worst = vecmin(rl_db)
echo "worst_db = $&worst"
.endc
.end
