summer operating point: summer at tap codes 0, +-1 and +-31, driven as by the ctle and tap_select, loaded by the quad and the error slicer
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_summer vcc_summer 0 {vcc}
vdd_summer vdd_summer 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* main input at the ctle's output common mode, 175 ohm a side
vlin lin_source 0 {vcc-0.35}
rlin_p lin_source lin_p 175
rlin_n lin_source lin_n 175
xw_lin_p lin_p 0 cparasitic c=20f
xw_lin_n lin_n 0 cparasitic c=20f

* tap data at level a from tap_select's 206 ohm loads, both high so that equal codes add
vtap_high tap_high 0 {vcc}
vtap_low tap_low 0 {vcc-0.2}
rh2_p tap_high h2_p 206
rh2_n tap_low h2_n 206
rh3_p tap_high h3_p 206
rh3_n tap_low h3_n 206
xw_h2_p h2_p 0 cparasitic c=20f
xw_h2_n h2_n 0 cparasitic c=20f
xw_h3_p h3_p 0 cparasitic c=20f
xw_h3_n h3_n 0 cparasitic c=20f

* tap codes, set by the passes below
vh2s h2s 0 0
vh2m0 h2m0 0 0
vh2t1 h2t1 0 0
vh2t2 h2t2 0 0
vh2t3 h2t3 0 0
vh2t4 h2t4 0 0
vh2t5 h2t5 0 0
vh2t6 h2t6 0 0
vh2t7 h2t7 0 0
vh2t8 h2t8 0 0
vh2t9 h2t9 0 0
vh2t10 h2t10 0 0
vh2t11 h2t11 0 0
vh2t12 h2t12 0 0
vh2t13 h2t13 0 0
vh2t14 h2t14 0 0
vh2t15 h2t15 0 0
vh3s h3s 0 0
vh3m0 h3m0 0 0
vh3t1 h3t1 0 0
vh3t2 h3t2 0 0
vh3t3 h3t3 0 0
vh3t4 h3t4 0 0
vh3t5 h3t5 0 0
vh3t6 h3t6 0 0
vh3t7 h3t7 0 0
vh3t8 h3t8 0 0
vh3t9 h3t9 0 0
vh3t10 h3t10 0 0
vh3t11 h3t11 0 0
vh3t12 h3t12 0 0
vh3t13 h3t13 0 0
vh3t14 h3t14 0 0
vh3t15 h3t15 0 0

* summer, each output through a zero-volt source that reads its current
xsummer lin_p lin_n h2_p h2_n h3_p h3_n
+ h2s h2m0 h2t1 h2t2 h2t3 h2t4 h2t5 h2t6 h2t7 h2t8 h2t9 h2t10 h2t11 h2t12 h2t13 h2t14 h2t15
+ h3s h3m0 h3t1 h3t2 h3t3 h3t4 h3t5 h3t6 h3t7 h3t8 h3t9 h3t10 h3t11 h3t12 h3t13 h3t14 h3t15
+ vbm out_p out_n vbn vcc_summer vdd_summer 0 summer
vout_p out_p sum_p 0
vout_n out_n sum_n 0
xw_sum_p sum_p 0 cparasitic c=20f
xw_sum_n sum_n 0 cparasitic c=20f

* next stages, clocks held in track and divider states held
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

.csparam high={vdd}

.control
set num_threads=1

* A hot corner takes its operating point from the last point of a
* temperature ramp from 10 c in steps of 5 c or less, because vbic starts
* every junction from its untempered is and needs gmin stepping from a
* cold start at 125 c. The ramp starts below 27 c because a cold start
* at 27 c with the ss models steps in this deck.

* both taps at each code, lines as in welsor/codes.py
foreach code 0 1 -1 31 -31
  let magnitude = abs($code)
  let upper = floor(magnitude / 2)
  if $code < 0
    set label = m$&magnitude
    alter vh2s dc = $&high
    alter vh3s dc = $&high
  else
    set label = p$&magnitude
    alter vh2s dc = 0
    alter vh3s dc = 0
  end
  if magnitude - 2 * upper > 0.5
    alter vh2m0 dc = $&high
    alter vh3m0 dc = $&high
  else
    alter vh2m0 dc = 0
    alter vh3m0 dc = 0
  end
  let line = 1
  while line <= 15
    if line <= upper
      alter vh2t$&line dc = $&high
      alter vh3t$&line dc = $&high
    else
      alter vh2t$&line dc = 0
      alter vh3t$&line dc = 0
    end
    let line = line + 1
  end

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

  let sum_mv = (v(sum_p)$last - v(sum_n)$last) * 1e3
  let sink_p_ua = -i(vout_p)$last * 1e6
  let sink_n_ua = -i(vout_n)$last * 1e6
  let vcc_ma = -i(vcc_summer)$last * 1e3
  let vdd_ua = -i(vdd_summer)$last * 1e6
  let sum_p_level = v(sum_p)$last
  let sum_n_level = v(sum_n)$last
  let h2_common_level = v(xsummer.xh2.common)$last
  let h2_tail_level = v(xsummer.xh2.tail)$last
  let h2_cross_p_level = v(xsummer.xh2.cross_p)$last
  let h2_cross_n_level = v(xsummer.xh2.cross_n)$last
  let h2_sign_p_level = v(xsummer.xh2.sign_p)$last
  let h2_sign_n_level = v(xsummer.xh2.sign_n)$last
  let h3_common_level = v(xsummer.xh3.common)$last
  let h3_tail_level = v(xsummer.xh3.tail)$last
  let vbn_level = v(vbn)$last
  let vbm_level = v(vbm)$last
  echo "sum_p_$label = $&sum_p_level"
  echo "sum_n_$label = $&sum_n_level"
  echo "sum_mv_$label = $&sum_mv"
  echo "sink_p_ua_$label = $&sink_p_ua"
  echo "sink_n_ua_$label = $&sink_n_ua"
  echo "summer_vcc_ma_$label = $&vcc_ma"
  echo "summer_vdd_ua_$label = $&vdd_ua"
  echo "h2_common_$label = $&h2_common_level"
  echo "h2_tail_$label = $&h2_tail_level"
  echo "h2_cross_p_$label = $&h2_cross_p_level"
  echo "h2_cross_n_$label = $&h2_cross_n_level"
  echo "h2_sign_p_$label = $&h2_sign_p_level"
  echo "h2_sign_n_$label = $&h2_sign_n_level"
  echo "h3_common_$label = $&h3_common_level"
  echo "h3_tail_$label = $&h3_tail_level"
  echo "vbn_$label = $&vbn_level"
  echo "vbm_$label = $&vbm_level"
end
.endc
.end
