rx_pad operating point: pads fed through the transmitter's coupling, the ctle behind
.option warn=1 maxwarns=100000

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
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

* next stage, the ctle at the top code with its short open
vshort short 0 0
xctle in_p in_n lin_p lin_n short vdd vdd vdd vdd vbn vcc vdd 0 ctle
xwl_p lin_p 0 cparasitic c=20f
xwl_n lin_n 0 cparasitic c=20f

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
let cm = (v(pad_p)$last + v(pad_n)$last) / 2
let offset = v(pad_p)$last - v(pad_n)$last
let ctle_in = (v(in_p)$last + v(in_n)$last) / 2
echo "pad_common_mode = $&cm"
echo "pad_offset = $&offset"
echo "ctle_input_common_mode = $&ctle_in"
.endc
.end
