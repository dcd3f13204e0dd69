ctle operating point: rx_pad and ctle at the top code and at code 0, short open and on, loaded by summer, quad and error slicer
.option warn=1 maxwarns=100000

* supplies, the ctle on its own
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_ctle vcc_ctle 0 {vcc}
vdd_ctle vdd_ctle 0 {vdd}

* bias
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* 100 ohm differential source, ac-coupled, 200 ff of pad capacitance a side
vsrc_p src_p 0 0
vsrc_n src_n 0 0
rsrc_p src_p cpl_p 50
rsrc_n src_n cpl_n 50
ccpl_p cpl_p pad_p 10n
ccpl_n cpl_n pad_n 10n
xcpad_p pad_p 0 cparasitic c=200f
xcpad_n pad_n 0 cparasitic c=200f
xrx pad_p pad_n in_p in_n vcc vdd 0 rx_pad
xw_in_p in_p 0 cparasitic c=10f
xw_in_n in_n 0 cparasitic c=10f

* short and code from the register bank
vshort short_reg 0 0
vc0 c0_reg 0 {vdd}
vc1 c1_reg 0 {vdd}
vc2 c2_reg 0 {vdd}
vc3 c3_reg 0 {vdd}
rshort short_reg short 1k
rc0 c0_reg c0 1k
rc1 c1_reg c1 1k
rc2 c2_reg c2 1k
rc3 c3_reg c3 1k

* ctle
xctle in_p in_n lin_p lin_n short c0 c1 c2 c3 vbn vcc_ctle vdd_ctle 0 ctle
xw_lin_p lin_p 0 cparasitic c=20f
xw_lin_n lin_n 0 cparasitic c=20f

* next stages: summer with its taps off, the quad and the error slicer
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

* A hot corner takes its operating point from the last point of a
* temperature ramp from 27 c in steps of 7 c or less, because vbic starts
* every junction from its untempered is and needs gmin stepping from a
* cold start at 125 c.

* top code, short open
if $temp > 27
  let ramp_step = ($temp - 27) / ceil(($temp - 27) / 7)
  dc temp 27 $temp $&ramp_step
  let ramp_end = length(v(vdd)) - 1
  set last = "[$&ramp_end]"
else
  op
  set last = ""
end
rusage totiter
let high = v(vdd)$last
set high = $&high
let in_cm = (v(in_p)$last + v(in_n)$last) / 2
let mid_cm = (v(xctle.mid_p)$last + v(xctle.mid_n)$last) / 2
let out_cm = (v(lin_p)$last + v(lin_n)$last) / 2
let out_offset = v(lin_p)$last - v(lin_n)$last
let top1 = v(xctle.top1)$last
let k0 = v(xctle.k0)$last
let short_gate = v(xctle.short_g)$last
let vbn_level = v(vbn)$last
let vcc_ma = -1e3 * i(vcc_ctle)$last
let vdd_ua = -1e6 * i(vdd_ctle)$last
echo "top_open_in_cm = $&in_cm"
echo "top_open_mid_cm = $&mid_cm"
echo "top_open_out_cm = $&out_cm"
echo "top_open_out_offset = $&out_offset"
echo "top_open_top1 = $&top1"
echo "top_open_k0 = $&k0"
echo "top_open_short_gate = $&short_gate"
echo "top_open_vbn = $&vbn_level"
echo "top_open_vcc_ma = $&vcc_ma"
echo "top_open_vdd_ua = $&vdd_ua"

* top code, short on
alter vshort dc = $high
if $temp > 27
  let ramp_step = ($temp - 27) / ceil(($temp - 27) / 7)
  dc temp 27 $temp $&ramp_step
  let ramp_end = length(v(vdd)) - 1
  set last = "[$&ramp_end]"
else
  op
  set last = ""
end
rusage totiter
let in_cm = (v(in_p)$last + v(in_n)$last) / 2
let out_cm = (v(lin_p)$last + v(lin_n)$last) / 2
let out_offset = v(lin_p)$last - v(lin_n)$last
let short_gate = v(xctle.short_g)$last
let vcc_ma = -1e3 * i(vcc_ctle)$last
echo "top_short_in_cm = $&in_cm"
echo "top_short_out_cm = $&out_cm"
echo "top_short_out_offset = $&out_offset"
echo "top_short_short_gate = $&short_gate"
echo "top_short_vcc_ma = $&vcc_ma"

* code 0, short on
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
if $temp > 27
  let ramp_step = ($temp - 27) / ceil(($temp - 27) / 7)
  dc temp 27 $temp $&ramp_step
  let ramp_end = length(v(vdd)) - 1
  set last = "[$&ramp_end]"
else
  op
  set last = ""
end
rusage totiter
let in_cm = (v(in_p)$last + v(in_n)$last) / 2
let out_cm = (v(lin_p)$last + v(lin_n)$last) / 2
let out_offset = v(lin_p)$last - v(lin_n)$last
let k0 = v(xctle.k0)$last
let vcc_ma = -1e3 * i(vcc_ctle)$last
echo "zero_short_in_cm = $&in_cm"
echo "zero_short_out_cm = $&out_cm"
echo "zero_short_out_offset = $&out_offset"
echo "zero_short_k0 = $&k0"
echo "zero_short_vcc_ma = $&vcc_ma"

* code 0, short open
alter vshort dc = 0
if $temp > 27
  let ramp_step = ($temp - 27) / ceil(($temp - 27) / 7)
  dc temp 27 $temp $&ramp_step
  let ramp_end = length(v(vdd)) - 1
  set last = "[$&ramp_end]"
else
  op
  set last = ""
end
rusage totiter
let in_cm = (v(in_p)$last + v(in_n)$last) / 2
let out_cm = (v(lin_p)$last + v(lin_n)$last) / 2
let out_offset = v(lin_p)$last - v(lin_n)$last
let vcc_ma = -1e3 * i(vcc_ctle)$last
echo "zero_open_in_cm = $&in_cm"
echo "zero_open_out_cm = $&out_cm"
echo "zero_open_out_offset = $&out_offset"
echo "zero_open_vcc_ma = $&vcc_ma"
.endc
.end
