err_slicer operating point: error slicer with bias, clock buffer, its two idacs and c2mos, at every arm and pos
.option warn=1 maxwarns=100000

.param arm_on=0 pos0_on=0 pos1_on=0

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmc vcc vcc_err 0
vmd vdd vdd_err 0

* bias
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* summing node
* The quad's 100 ohm loads carry the summer's 2.25 ma a side. Both taps sit at
* code -1 with their 20 ua on sum_n, so the slicer sees a decided input of 4 mv.
rsum_p vcc sum_p 100
rsum_n vcc sum_n 100
isum_p sum_p 0 2.25m
isum_n sum_n 0 2.29m

* clock buffer, clocks ac-coupled and idle at their mean as in the lane
vck_p cks_p 0 0
vck_n cks_n 0 0
rck_p cks_p cko_p 50
rck_n cks_n cko_n 50
cck_p cko_p cki_p 10n
cck_n cko_n cki_n 10n
xclk cki_p cki_n ck_p ck_n ckx_p ckx_n vbn vcc vdd 0 clk_buf

* dv2 and dv4 high behind the demux latches' 800 ohm loads
vdv_high dv_high 0 {vcc}
vdv_low dv_low 0 {vcc-0.2}
rdv2_p dv_high dv2_p 800
rdv2_n dv_low dv2_n 800
rdv4_p dv_high dv4_p 800
rdv4_n dv_low dv4_n 800

* strobe and position code
varm arm 0 {vdd*arm_on}
vpos0 pos0 0 {vdd*pos0_on}
vpos1 pos1 0 {vdd*pos1_on}

xerr sum_p sum_n ck_p ck_n dv2_p dv2_n dv4_p dv4_n arm pos0 pos1 ei_p ei_n er_p er_n vbn
+ vcc_err vdd_err 0 err_slicer

* error threshold and trim at the lane's code 0
xthr ei_p ei_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=10
xtrim ei_p ei_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbm vcc vdd 0 idac unit=1.4

* next stage
xc2mos er_p er_n er vbn vcc vdd 0 c2mos

* wire loads as in the lane
xw_sum_p sum_p 0 cparasitic c=20f
xw_sum_n sum_n 0 cparasitic c=20f
xw_ck_p ck_p 0 cparasitic c=20f
xw_ck_n ck_n 0 cparasitic c=20f
xw_ckx_p ckx_p 0 cparasitic c=20f
xw_ckx_n ckx_n 0 cparasitic c=20f
xw_dv2_p dv2_p 0 cparasitic c=20f
xw_dv2_n dv2_n 0 cparasitic c=20f
xw_dv4_p dv4_p 0 cparasitic c=20f
xw_dv4_n dv4_n 0 cparasitic c=20f
xw_arm arm 0 cparasitic c=20f
xw_er_p er_p 0 cparasitic c=10f
xw_er_n er_n 0 cparasitic c=10f

.control
set num_threads=1

* A hot corner takes its operating point from the last point of a
* temperature ramp from 27 c in steps of 7 c or less, because vbic starts
* every junction from its untempered is and needs gmin stepping from a
* cold start at 125 c.
foreach arm 0 1
  foreach pos 0 1 2 3
    let bit1 = floor($pos / 2)
    let bit0 = $pos - 2 * bit1
    alterparam arm_on = $arm
    alterparam pos0_on = $&bit0
    alterparam pos1_on = $&bit1
    reset
    echo "pass arm $arm pos $pos"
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
    let arm_level = v(xerr.arm_p)$last - v(xerr.arm_n)$last
    let held_level = v(xerr.held_p)$last - v(xerr.held_n)$last
    let pass_level = v(xerr.pass_p)$last - v(xerr.pass_n)$last
    let early_level = v(xerr.early_p)$last - v(xerr.early_n)$last
    let enable_level = v(xerr.en_p)$last - v(xerr.en_n)$last
    let hold_clock_level = v(xerr.hck_p)$last - v(xerr.hck_n)$last
    let decision_level = v(xerr.s_p)$last - v(xerr.s_n)$last
    let er_level = v(er_p)$last - v(er_n)$last
    let er_cmos = v(er)$last
    let vcc_ma = 1e3 * i(vmc)$last
    let vdd_ua = 1e6 * i(vmd)$last
    echo "arm{$arm}_pos{$pos}_vbn = $&vbn_level"
    echo "arm{$arm}_pos{$pos}_arm = $&arm_level"
    echo "arm{$arm}_pos{$pos}_held = $&held_level"
    echo "arm{$arm}_pos{$pos}_pass = $&pass_level"
    echo "arm{$arm}_pos{$pos}_early = $&early_level"
    echo "arm{$arm}_pos{$pos}_enable = $&enable_level"
    echo "arm{$arm}_pos{$pos}_hold_clock = $&hold_clock_level"
    echo "arm{$arm}_pos{$pos}_decision = $&decision_level"
    echo "arm{$arm}_pos{$pos}_er = $&er_level"
    echo "arm{$arm}_pos{$pos}_er_cmos = $&er_cmos"
    echo "arm{$arm}_pos{$pos}_vcc_ma = $&vcc_ma"
    echo "arm{$arm}_pos{$pos}_vdd_ua = $&vdd_ua"
  end
end
.endc
.end
