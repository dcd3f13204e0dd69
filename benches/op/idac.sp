idac operating point: ten idacs from -31 to +31 into the quad and the error slicer
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_idac vcc_idac 0 {vcc}
vdd_idac vdd_idac 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* summer main pair at its 2.25 ma quiescent, zero input
rsum_p sum_p 0 1k
rsum_n sum_n 0 1k

* clocks held in track
vck_p cks_p 0 {vcc-0.7}
vck_n cks_n 0 {vcc-0.9}
rck_p cks_p ck_p 50
rck_n cks_n ck_n 50

* quad and error slicer, divider states held
xquad sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad
vdv_p dv_high 0 {vcc}
vdv_n dv_low 0 {vcc-0.2}
rdv2_p dv_high dv2_p 50
rdv2_n dv_low dv2_n 50
rdv4_p dv_high dv4_p 50
rdv4_n dv_low dv4_n 50
xerr sum_p sum_n ck_p ck_n dv2_p dv2_n dv4_p dv4_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer

* thresholds at 0, +1, -1 and +31, unit_h1
* Each output passes a zero-volt source that reads its current.
vm_thr_e1_p e1_p thr_e1_p 0
vm_thr_e1_n e1_n thr_e1_n 0
xthr_e1 thr_e1_p thr_e1_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbm vcc_idac vdd_idac 0 idac unit=5
vm_thr_e0_p e0_p thr_e0_p 0
vm_thr_e0_n e0_n thr_e0_n 0
xthr_e0 thr_e0_p thr_e0_n 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbm vcc_idac vdd_idac 0 idac unit=5
vm_thr_o1_p o1_p thr_o1_p 0
vm_thr_o1_n o1_n thr_o1_n 0
xthr_o1 thr_o1_p thr_o1_n vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbm vcc_idac vdd_idac 0 idac unit=5
vm_thr_o0_p o0_p thr_o0_p 0
vm_thr_o0_n o0_n thr_o0_n 0
xthr_o0 thr_o0_p thr_o0_n 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbm vcc_idac vdd_idac 0 idac unit=5

* trims at -31, +16, -16 and 0, unit_trim
vm_trim_e1_p e1_p trim_e1_p 0
vm_trim_e1_n e1_n trim_e1_n 0
xtrim_e1 trim_e1_p trim_e1_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbm vcc_idac vdd_idac 0 idac unit=1.4
vm_trim_e0_p e0_p trim_e0_p 0
vm_trim_e0_n e0_n trim_e0_n 0
xtrim_e0 trim_e0_p trim_e0_n 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vbm vcc_idac vdd_idac 0 idac unit=1.4
vm_trim_o1_p o1_p trim_o1_p 0
vm_trim_o1_n o1_n trim_o1_n 0
xtrim_o1 trim_o1_p trim_o1_n vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vbm vcc_idac vdd_idac 0 idac unit=1.4
vm_trim_o0_p o0_p trim_o0_p 0
vm_trim_o0_n o0_n trim_o0_n 0
xtrim_o0 trim_o0_p trim_o0_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbm vcc_idac vdd_idac 0 idac unit=1.4

* error threshold at +16, unit_er, and its trim at -1
vm_thr_er_p ei_p thr_er_p 0
vm_thr_er_n ei_n thr_er_n 0
xthr_er thr_er_p thr_er_n 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vbm vcc_idac vdd_idac 0 idac unit=10
vm_trim_er_p ei_p trim_er_p 0
vm_trim_er_n ei_n trim_er_n 0
xtrim_er trim_er_p trim_er_n vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbm vcc_idac vdd_idac 0 idac unit=1.4

.control
set num_threads=1

* A hot corner takes its operating point from the last point of a
* temperature ramp from 10 c in steps of 5 c or less, because vbic starts
* every junction from its untempered is and needs gmin stepping from a
* cold start at 125 c. The ramp starts below 27 c because a cold start
* at 27 c with the ss models steps in this deck.
if $temp > 27
  let ramp_step = ($temp - 10) / ceil(($temp - 10) / 5)
  dc temp 10 $temp $&ramp_step
  let ramp_end = length(v(vdd)) - 1
  set last = "[$&ramp_end]"
else
  op
  set last = ""
end
rusage totiter

* output currents, positive when sunk from out_p
let thr_e1_ua = 1e6*(i(vm_thr_e1_p)$last - i(vm_thr_e1_n)$last)
let thr_e0_ua = 1e6*(i(vm_thr_e0_p)$last - i(vm_thr_e0_n)$last)
let thr_o1_ua = 1e6*(i(vm_thr_o1_p)$last - i(vm_thr_o1_n)$last)
let thr_o0_ua = 1e6*(i(vm_thr_o0_p)$last - i(vm_thr_o0_n)$last)
let trim_e1_ua = 1e6*(i(vm_trim_e1_p)$last - i(vm_trim_e1_n)$last)
let trim_e0_ua = 1e6*(i(vm_trim_e0_p)$last - i(vm_trim_e0_n)$last)
let trim_o1_ua = 1e6*(i(vm_trim_o1_p)$last - i(vm_trim_o1_n)$last)
let trim_o0_ua = 1e6*(i(vm_trim_o0_p)$last - i(vm_trim_o0_n)$last)
let thr_er_ua = 1e6*(i(vm_thr_er_p)$last - i(vm_thr_er_n)$last)
let trim_er_ua = 1e6*(i(vm_trim_er_p)$last - i(vm_trim_er_n)$last)
echo "thr_e1_ua = $&thr_e1_ua"
echo "thr_e0_ua = $&thr_e0_ua"
echo "thr_o1_ua = $&thr_o1_ua"
echo "thr_o0_ua = $&thr_o0_ua"
echo "trim_e1_ua = $&trim_e1_ua"
echo "trim_e0_ua = $&trim_e0_ua"
echo "trim_o1_ua = $&trim_o1_ua"
echo "trim_o0_ua = $&trim_o0_ua"
echo "thr_er_ua = $&thr_er_ua"
echo "trim_er_ua = $&trim_er_ua"

* steps around zero, in lsb of the unit_h1 dacs
let h1_lsb_ua = (thr_o0_ua - thr_e0_ua)/30
let zero_lsb = thr_e1_ua/h1_lsb_ua
let step_0_to_1_lsb = (thr_e0_ua - thr_e1_ua)/h1_lsb_ua
let step_1_to_m1_lsb = (thr_e0_ua - thr_o1_ua)/h1_lsb_ua
echo "h1_lsb_ua = $&h1_lsb_ua"
echo "zero_lsb = $&zero_lsb"
echo "step_0_to_1_lsb = $&step_0_to_1_lsb"
echo "step_1_to_m1_lsb = $&step_1_to_m1_lsb"

* injection pairs
let e1_mv = 1e3*(v(e1_p)$last - v(e1_n)$last)
let e0_mv = 1e3*(v(e0_p)$last - v(e0_n)$last)
let o1_mv = 1e3*(v(o1_p)$last - v(o1_n)$last)
let o0_mv = 1e3*(v(o0_p)$last - v(o0_n)$last)
let ei_mv = 1e3*(v(ei_p)$last - v(ei_n)$last)
let o0_p_v = v(o0_p)$last
echo "e1_mv = $&e1_mv"
echo "e0_mv = $&e0_mv"
echo "o1_mv = $&o1_mv"
echo "o0_mv = $&o0_mv"
echo "ei_mv = $&ei_mv"
echo "o0_p = $&o0_p_v"

* bias and supplies
let vbn_v = v(vbn)$last
let vbm_v = v(vbm)$last
let sum_v = v(sum_p)$last
let idac_vcc_ua = -1e6*i(vcc_idac)$last
let idac_vdd_ua = -1e6*i(vdd_idac)$last
let vcc_ma = -1e3*i(vcc)$last
let vdd_ua = -1e6*i(vdd)$last
echo "vbn = $&vbn_v"
echo "vbm = $&vbm_v"
echo "sum_p = $&sum_v"
echo "idac_vcc_ua = $&idac_vcc_ua"
echo "idac_vdd_ua = $&idac_vdd_ua"
echo "vcc_ma = $&vcc_ma"
echo "vdd_ua = $&vdd_ua"
.endc
.end
