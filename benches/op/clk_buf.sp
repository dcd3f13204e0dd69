clk_buf operating point: clock buffer on the transistor bias, clocks ac-coupled and idle, ckq and ckx loaded by the quad, error slicer, tap select and cml demultiplexer
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmc vcc vcc_clk 0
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

xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc_clk vdd 0 clk_buf
xwckq_p ckq_p 0 cparasitic c=20f
xwckq_n ckq_n 0 cparasitic c=20f
xwckx_p ckx_p 0 cparasitic c=20f
xwckx_n ckx_n 0 cparasitic c=20f

* quad and error slicer on ckq
* The summer's currents into the summing node come from two sinks, with
* sum_p 4 mV up, so the slicers have a decided input.
isum_p sum_p 0 2.31m
isum_n sum_n 0 2.35m
xwsum_p sum_p 0 cparasitic c=20f
xwsum_n sum_n 0 cparasitic c=20f
xquad sum_p sum_n ckq_p ckq_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn
+ vcc vdd 0 quad
xwev_p ev_p 0 cparasitic c=20f
xwev_n ev_n 0 cparasitic c=20f
xwod_p od_p 0 cparasitic c=20f
xwod_n od_n 0 cparasitic c=20f
xerr sum_p sum_n ckq_p ckq_n dv2_p dv2_n dv4_p dv4_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer

* tap select and cml demultiplexer on ckx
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
let cm_level = v(xclk.cm)$last
let cki_level = (v(cki_p)$last + v(cki_n)$last) / 2
let cki_offset = v(cki_p)$last - v(cki_n)$last
let itop_level = v(xclk.itop)$last
let mid_level = (v(xclk.mid_p)$last + v(xclk.mid_n)$last) / 2
let mid_offset = v(xclk.mid_p)$last - v(xclk.mid_n)$last
let iemit_level = v(xclk.iemit)$last
let ckq_level = (v(ckq_p)$last + v(ckq_n)$last) / 2
let ckq_offset = v(ckq_p)$last - v(ckq_n)$last
let ckx_level = (v(ckx_p)$last + v(ckx_n)$last) / 2
let ckx_offset = v(ckx_p)$last - v(ckx_n)$last
let q_top_level = v(xclk.xq.top)$last
let q_emit_level = v(xclk.xq.emit)$last
let x_emit_level = v(xclk.xx.emit)$last
let dv2_offset = v(dv2_p)$last - v(dv2_n)$last
let vbn_level = v(vbn)$last
let clk_vcc_ma = 1e3 * i(vmc)$last
let vcc_ma = -1e3 * i(vcc)$last
echo "cm = $&cm_level"
echo "cki = $&cki_level"
echo "cki_offset = $&cki_offset"
echo "itop = $&itop_level"
echo "mid = $&mid_level"
echo "mid_offset = $&mid_offset"
echo "iemit = $&iemit_level"
echo "ckq = $&ckq_level"
echo "ckq_offset = $&ckq_offset"
echo "ckx = $&ckx_level"
echo "ckx_offset = $&ckx_offset"
echo "branch_top = $&q_top_level"
echo "ckq_emit = $&q_emit_level"
echo "ckx_emit = $&x_emit_level"
echo "dv2_offset = $&dv2_offset"
echo "vbn = $&vbn_level"
echo "clk_vcc_ma = $&clk_vcc_ma"
echo "vcc_ma = $&vcc_ma"
.endc
.end
