c2mos operating point: level-a inputs from the demultiplexer's 800 ohm loads
.option warn=1 maxwarns=100000

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* demux_cml outputs, one converter high and one low
vhigh cml_high 0 {vcc}
vlow cml_low 0 {vcc-0.2}
rhigh_p cml_high high_p 800
rhigh_n cml_low high_n 800
rlow_p cml_low low_p 800
rlow_n cml_high low_n 800
xc2mos_high high_p high_n out_high vbn vcc vdd 0 c2mos
xc2mos_low low_p low_n out_low vbn vcc vdd 0 c2mos

* next stage, the gate of a demux_cmos lane's input buffer (open at dc) and the wire
xwout_high out_high 0 cparasitic c=25f
xwout_low out_low 0 cparasitic c=25f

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
let high_level = v(out_high)$last
let low_level = v(out_low)$last
let supply = -i(vdd)$last * 1e6
echo "out_high = $&high_level"
echo "out_low = $&low_level"
echo "vdd_ua = $&supply"
.endc
.end
