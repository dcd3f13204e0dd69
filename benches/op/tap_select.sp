tap_select operating point: tap select on the hold-latch outputs and ckx from the clock buffer, h2 and h3 loaded by the summer's tap followers
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmt vcc vcc_taps 0
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* clock buffer, clocks ac-coupled and idle at their mean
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

* hold-latch outputs at level a, 200 ohm loads, ev high and od low
* The select shift's 0.25 ma sink lowers the high level by 50 mv.
vhold_high hold_high 0 {vcc-0.05}
vhold_low hold_low 0 {vcc-0.25}
rev_p hold_high ev_p 200
rev_n hold_low ev_n 200
rod_p hold_low od_p 200
rod_n hold_high od_n 200
xwev_p ev_p 0 cparasitic c=20f
xwev_n ev_n 0 cparasitic c=20f
xwod_p od_p 0 cparasitic c=20f
xwod_n od_n 0 cparasitic c=20f

xtaps ev_p ev_n od_p od_n ckx_p ckx_n h2_p h2_n h3_p h3_n vbn vcc_taps vdd 0 tap_select
xwh2_p h2_p 0 cparasitic c=20f
xwh2_n h2_n 0 cparasitic c=20f
xwh3_p h3_p 0 cparasitic c=20f
xwh3_n h3_n 0 cparasitic c=20f

* summer tap input followers, copied from summer.sp (summer_tap)
xfollow_h2 h2_p h2_n vbn vcc 0 load_follower
xfollow_h3 h3_p h3_n vbn vcc 0 load_follower

.subckt load_follower h_p h_n vbn vcc gnd
xqfp vcc fb_p follow_p gnd npn13G2 Nx=1
xqfn vcc fb_n follow_n gnd npn13G2 Nx=1
xrfbp h_p fb_p gnd rppd w=1u l=0.6u b=0
xrfbn h_n fb_n gnd rppd w=1u l=0.6u b=0
xrfp follow_p drop_p gnd rppd w=1u l=2.85u b=0
xrfn follow_n drop_n gnd rppd w=1u l=2.85u b=0
xqfpt drop_p vbn fte_p gnd npn13G2 Nx=1
xrfpt fte_p gnd gnd rppd w=1u l=0.6u b=0
xqfnt drop_n vbn fte_n gnd npn13G2 Nx=1
xrfnt fte_n gnd gnd rppd w=1u l=0.6u b=0
xwfp follow_p gnd cparasitic c=5f
xwfn follow_n gnd cparasitic c=5f
xwdp drop_p gnd cparasitic c=2f
xwdn drop_n gnd cparasitic c=2f
xwhp h_p gnd cparasitic c=5f
xwhn h_n gnd cparasitic c=5f
.ends load_follower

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
let ckx_level = (v(ckx_p)$last + v(ckx_n)$last) / 2
let ckx_offset = v(ckx_p)$last - v(ckx_n)$last
let h2_level = (v(h2_p)$last + v(h2_n)$last) / 2
let h2_offset = v(h2_p)$last - v(h2_n)$last
let h3_level = (v(h3_p)$last + v(h3_n)$last) / 2
let h3_offset = v(h3_p)$last - v(h3_n)$last
let evl_offset = v(xtaps.evl_p)$last - v(xtaps.evl_n)$last
let odl_offset = v(xtaps.odl_p)$last - v(xtaps.odl_n)$last
let h2_tail_level = v(xtaps.xh2.tail)$last
let h3_tail_level = v(xtaps.xh3.tail)$last
let vbn_level = v(vbn)$last
let taps_vcc_ma = 1e3 * i(vmt)$last
echo "ckx = $&ckx_level"
echo "ckx_offset = $&ckx_offset"
echo "h2 = $&h2_level"
echo "h2_offset = $&h2_offset"
echo "h3 = $&h3_level"
echo "h3_offset = $&h3_offset"
echo "evl_offset = $&evl_offset"
echo "odl_offset = $&odl_offset"
echo "h2_tail = $&h2_tail_level"
echo "h3_tail = $&h3_tail_level"
echo "vbn = $&vbn_level"
echo "taps_vcc_ma = $&taps_vcc_ma"
.endc
.end
