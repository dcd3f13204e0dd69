quad operating point: the quad between the transistor summer and its loads, clocked by clk_buf, with the lane's tt injection codes
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmq vcc vcc_quad 0
vcode code_high 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias
vrst rst_n 0 0

* clock source, ac-coupled and idle at its mean
vck_p cks_p 0 0
vck_n cks_n 0 0
rck_p cks_p cko_p 50
rck_n cks_n cko_n 50
cck_p cko_p cki_p 10n
cck_n cko_n cki_n 10n
xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd 0 clk_buf
xwckq_p ckq_p 0 cparasitic c=20f
xwckq_n ckq_n 0 cparasitic c=20f
xwckx_p ckx_p 0 cparasitic c=20f
xwckx_n ckx_n 0 cparasitic c=20f

* summer, main pair at the ctle's output level, both taps at code -1 on level-a data
vlin lin 0 {vcc-0.35}
rlin_p lin lin_p 175
rlin_n lin lin_n 175
vtap_high tap_high 0 {vcc}
vtap_low tap_low 0 {vcc-0.2}
rh2_p tap_high h2_p 206
rh2_n tap_low h2_n 206
rh3_p tap_high h3_p 206
rh3_n tap_low h3_n 206
xsummer lin_p lin_n h2_p h2_n h3_p h3_n
+ code_high code_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ code_high code_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbm sum_p sum_n vbn vcc vdd 0 summer
xwsum_p sum_p 0 cparasitic c=20f
xwsum_n sum_n 0 cparasitic c=20f

* quad
xquad sum_p sum_n ckq_p ckq_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn
+ vcc_quad vdd 0 quad
xwev_p ev_p 0 cparasitic c=20f
xwev_n ev_n 0 cparasitic c=20f
xwod_p od_p 0 cparasitic c=20f
xwod_n od_n 0 cparasitic c=20f

* threshold and trim idacs at the lane's tt codes
xthr_e1 e1_p e1_n code_high code_high code_high code_high code_high code_high 0 0 0 0 0 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=5
xthr_e0 e0_p e0_n 0 code_high code_high code_high code_high code_high 0 0 0 0 0 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=5
xthr_o1 o1_p o1_n code_high code_high code_high code_high code_high code_high 0 0 0 0 0 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=5
xthr_o0 o0_p o0_n 0 code_high code_high code_high code_high code_high 0 0 0 0 0 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=5
xtrim_e1 e1_p e1_n code_high 0 code_high code_high code_high code_high code_high code_high code_high code_high code_high 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=1.4
xtrim_e0 e0_p e0_n code_high 0 code_high code_high code_high code_high code_high code_high code_high code_high code_high 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=1.4
xtrim_o1 o1_p o1_n code_high 0 code_high code_high code_high code_high code_high code_high code_high code_high code_high 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=1.4
xtrim_o0 o0_p o0_n code_high 0 code_high code_high code_high code_high code_high code_high code_high code_high code_high 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=1.4

* error slicer on the summing node
xerr sum_p sum_n ckq_p ckq_n dv2_p dv2_n dv4_p dv4_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer

* tap select and cml demultiplexer on ev and od
xtaps ev_p ev_n od_p od_n ckx_p ckx_n ht2_p ht2_n ht3_p ht3_n vbn vcc vdd 0 tap_select
xdemux ev_p ev_n od_p od_n ckx_p ckx_n
+ d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n
+ ck125_p ck125_n dv2_p dv2_n dv4_p dv4_n rst_n vbn vcc vdd 0 demux_cml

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
let vbn_level = v(vbn)$last
let e1_p_level = v(e1_p)$last
let e1_n_level = v(e1_n)$last
let e0_p_level = v(e0_p)$last
let e0_n_level = v(e0_n)$last
let o1_p_level = v(o1_p)$last
let o1_n_level = v(o1_n)$last
let o0_p_level = v(o0_p)$last
let o0_n_level = v(o0_n)$last
let ev_p_level = v(ev_p)$last
let ev_n_level = v(ev_n)$last
let od_p_level = v(od_p)$last
let od_n_level = v(od_n)$last
let i_quad = i(vmq)$last
let i_vcc = -i(vcc)$last
let sum_cm = (v(sum_p)$last + v(sum_n)$last) / 2
let sum_diff = v(sum_p)$last - v(sum_n)$last
let ckq_cm = (v(ckq_p)$last + v(ckq_n)$last) / 2
let ckq_diff = v(ckq_p)$last - v(ckq_n)$last
echo "vbn = $&vbn_level"
echo "sum_common_mode = $&sum_cm"
echo "sum_offset = $&sum_diff"
echo "ckq_common_mode = $&ckq_cm"
echo "ckq_offset = $&ckq_diff"
echo "e1_p = $&e1_p_level"
echo "e1_n = $&e1_n_level"
echo "e0_p = $&e0_p_level"
echo "e0_n = $&e0_n_level"
echo "o1_p = $&o1_p_level"
echo "o1_n = $&o1_n_level"
echo "o0_p = $&o0_p_level"
echo "o0_n = $&o0_n_level"
echo "ev_p = $&ev_p_level"
echo "ev_n = $&ev_n_level"
echo "od_p = $&od_p_level"
echo "od_n = $&od_n_level"
echo "i_quad = $&i_quad"
echo "i_vcc = $&i_vcc"
.endc
.end
