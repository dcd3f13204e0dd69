demux_cml operating point: ev and od from hold-latch loads, ckx from the clock buffer, c2mos converters and the error slicer as load
.option warn=1 maxwarns=100000

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_demux vcc_demux 0 {vcc}
vdd_demux vdd_demux 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias
vrst rst_n 0 0

* clock buffer, clock ac-coupled and idle at its mean as in the lane
vck_p cks_p 0 0
vck_n cks_n 0 0
rck_p cks_p cko_p 50
rck_n cks_n cko_n 50
cck_p cko_p cki_p 10n
cck_n cko_n cki_n 10n
xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd 0 clk_buf

* hold-latch outputs at level a, 200 ohm loads, ev high and od low
* The select shift's 0.25 ma sink lowers the high level by 50 mv.
vhigh hold_high 0 {vcc-0.05}
vlow hold_low 0 {vcc-0.25}
rev_p hold_high ev_p 200
rev_n hold_low ev_n 200
rod_p hold_low od_p 200
rod_n hold_high od_n 200

xdemux ev_p ev_n od_p od_n ckx_p ckx_n
+ d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n
+ ck125_p ck125_n dv2_p dv2_n dv4_p dv4_n rst_n vbn vcc_demux vdd_demux 0 demux_cml

* converters
xc2mos_d0 d0_p d0_n cd0 vbn vcc vdd 0 c2mos
xc2mos_d1 d1_p d1_n cd1 vbn vcc vdd 0 c2mos
xc2mos_d2 d2_p d2_n cd2 vbn vcc vdd 0 c2mos
xc2mos_d3 d3_p d3_n cd3 vbn vcc vdd 0 c2mos
xc2mos_d4 d4_p d4_n cd4 vbn vcc vdd 0 c2mos
xc2mos_d5 d5_p d5_n cd5 vbn vcc vdd 0 c2mos
xc2mos_d6 d6_p d6_n cd6 vbn vcc vdd 0 c2mos
xc2mos_d7 d7_p d7_n cd7 vbn vcc vdd 0 c2mos
xc2mos_ck ck125_p ck125_n cck125 vbn vcc vdd 0 c2mos

* error slicer on dv2 and dv4, summing node one side up, codes and arm low
vsum_p sum_high 0 {vcc-0.25}
vsum_n sum_low 0 {vcc-0.35}
rsum_p sum_high sum_p 100
rsum_n sum_low sum_n 100
xerr sum_p sum_n ckq_p ckq_n dv2_p dv2_n dv4_p dv4_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer
xc2mos_er er_p er_n cer vbn vcc vdd 0 c2mos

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
let dv2 = v(dv2_p)$last - v(dv2_n)$last
let dv4 = v(dv4_p)$last - v(dv4_n)$last
let ck125 = v(ck125_p)$last - v(ck125_n)$last
let d0 = v(d0_p)$last - v(d0_n)$last
let d1 = v(d1_p)$last - v(d1_n)$last
let high = max(v(d0_p)$last, v(d0_n)$last)
let low = min(v(d0_p)$last, v(d0_n)$last)
let ckx = v(ckx_p)$last - v(ckx_n)$last
let ka = v(xdemux.ka_p)$last - v(xdemux.ka_n)$last
let ka_cm = (v(xdemux.ka_p)$last + v(xdemux.ka_n)$last) / 2
let vbn_v = v(vbn)$last
let i_vcc = -i(vcc_demux)$last
let i_vdd = -i(vdd_demux)$last
echo "dv2 = $&dv2"
echo "dv4 = $&dv4"
echo "ck125 = $&ck125"
echo "d0 = $&d0"
echo "d1 = $&d1"
echo "level_high = $&high"
echo "level_low = $&low"
echo "ckx = $&ckx"
echo "ka = $&ka"
echo "ka_cm = $&ka_cm"
echo "vbn = $&vbn_v"
echo "demux_vcc_ma = $&i_vcc"
echo "demux_vdd_ua = $&i_vdd"
.endc
.end
