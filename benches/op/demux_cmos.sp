demux_cmos operating point: c2mos converters in front, the logic's input cells behind
.option warn=1 maxwarns=100000

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* demux_cml outputs at level a, 800 ohm loads, as the parked clock leaves
* them (every data output high, ck125 low)
vhigh cml_high 0 {vcc}
vlow cml_low 0 {vcc-0.2}
rd0_p cml_high d0_p 800
rd0_n cml_low d0_n 800
xc2mos_d0 d0_p d0_n cd0 vbn vcc vdd 0 c2mos
rd1_p cml_high d1_p 800
rd1_n cml_low d1_n 800
xc2mos_d1 d1_p d1_n cd1 vbn vcc vdd 0 c2mos
rd2_p cml_high d2_p 800
rd2_n cml_low d2_n 800
xc2mos_d2 d2_p d2_n cd2 vbn vcc vdd 0 c2mos
rd3_p cml_high d3_p 800
rd3_n cml_low d3_n 800
xc2mos_d3 d3_p d3_n cd3 vbn vcc vdd 0 c2mos
rd4_p cml_high d4_p 800
rd4_n cml_low d4_n 800
xc2mos_d4 d4_p d4_n cd4 vbn vcc vdd 0 c2mos
rd5_p cml_high d5_p 800
rd5_n cml_low d5_n 800
xc2mos_d5 d5_p d5_n cd5 vbn vcc vdd 0 c2mos
rd6_p cml_high d6_p 800
rd6_n cml_low d6_n 800
xc2mos_d6 d6_p d6_n cd6 vbn vcc vdd 0 c2mos
rd7_p cml_high d7_p 800
rd7_n cml_low d7_n 800
xc2mos_d7 d7_p d7_n cd7 vbn vcc vdd 0 c2mos
rck125_p cml_low ck125_p 800
rck125_n cml_high ck125_n 800
xc2mos_ck125 ck125_p ck125_n cck125 vbn vcc vdd 0 c2mos

* reset and strobe
vrst rst_n 0 0
vstrobe strobe 0 0

xcmos cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cck125 rst_n strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 ck312 arm vcc vdd 0 demux_cmos

* the logic's input cells
xload0 qb0 q0 vdd 0 sg13g2_inv_1
xload1 qb1 q1 vdd 0 sg13g2_inv_1
xload2 qb2 q2 vdd 0 sg13g2_inv_1
xload3 qb3 q3 vdd 0 sg13g2_inv_1
xload4 qb4 q4 vdd 0 sg13g2_inv_1
xload5 qb5 q5 vdd 0 sg13g2_inv_1
xload6 qb6 q6 vdd 0 sg13g2_inv_1
xload7 qb7 q7 vdd 0 sg13g2_inv_1
xload8 qb8 q8 vdd 0 sg13g2_inv_1
xload9 qb9 q9 vdd 0 sg13g2_inv_1
xload10 qb10 q10 vdd 0 sg13g2_inv_1
xload11 qb11 q11 vdd 0 sg13g2_inv_1
xload12 qb12 q12 vdd 0 sg13g2_inv_1
xload13 qb13 q13 vdd 0 sg13g2_inv_1
xload14 qb14 q14 vdd 0 sg13g2_inv_1
xload15 qb15 q15 vdd 0 sg13g2_inv_1
xload16 qb16 q16 vdd 0 sg13g2_inv_1
xload17 qb17 q17 vdd 0 sg13g2_inv_1
xload18 qb18 q18 vdd 0 sg13g2_inv_1
xload19 qb19 q19 vdd 0 sg13g2_inv_1
xload20 qb20 q20 vdd 0 sg13g2_inv_1
xload21 qb21 q21 vdd 0 sg13g2_inv_1
xload22 qb22 q22 vdd 0 sg13g2_inv_1
xload23 qb23 q23 vdd 0 sg13g2_inv_1
xload24 qb24 q24 vdd 0 sg13g2_inv_1
xload25 qb25 q25 vdd 0 sg13g2_inv_1
xload26 qb26 q26 vdd 0 sg13g2_inv_1
xload27 qb27 q27 vdd 0 sg13g2_inv_1
xload28 qb28 q28 vdd 0 sg13g2_inv_1
xload29 qb29 q29 vdd 0 sg13g2_inv_1
xload30 qb30 q30 vdd 0 sg13g2_inv_1
xload31 qb31 q31 vdd 0 sg13g2_inv_1
xload_ck qb_ck ck312 vdd 0 sg13g2_inv_1
xload_arm qb_arm arm vdd 0 sg13g2_inv_1

.control
set num_threads=1

* A hot corner takes its operating point from the last point of a
* temperature ramp from 27 c in steps of 7 c or less, because vbic starts
* every junction from its untempered is and needs gmin stepping from a
* cold start at 125 c.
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
let q0_reset = v(q0)$last
let c2mos_high = v(cd0)$last
let c2mos_low = v(cck125)$last
echo "q0_in_reset = $&q0_reset"
echo "c2mos_high = $&c2mos_high"
echo "c2mos_low = $&c2mos_low"
let level = v(vdd)$last
alter vrst dc = $&level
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
let q0_run = v(q0)$last
let current = -i(vdd)$last
echo "q0_out_of_reset = $&q0_run"
echo "vdd_current = $&current"
.endc
.end
