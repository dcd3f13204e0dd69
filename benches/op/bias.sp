bias operating point: bias block from the host's 100 ua, vbn loaded as in the lane
.option warn=1 maxwarns=100000

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmc vcc vcc_bias 0

* bias
iref vcc iref 100u
xbias iref vbn vbm vcc_bias vdd 0 bias
xwbn vbn 0 cparasitic c=20f
xwbm vbm 0 cparasitic c=20f

* clock buffer, clocks ac-coupled and idle at their mean
vck_p cks_p 0 0
vck_n cks_n 0 0
rck_p cks_p cko_p 50
rck_n cks_n cko_n 50
cck_p cko_p cki_p 10n
cck_n cko_n cki_n 10n
xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd 0 clk_buf

* rest of the lane on vbn
* The lane hangs 99 tails with 228 emitters on vbn, 22 of them in the clock
* buffer above. The other 206 are lumped here with their unit emitter
* resistors, collectors at a typical pair emitter level, and the quad's and
* error slicer's vbn capacitors.
vtail tails 0 {vcc-1.4}
xtail8 tails vbn tail8 0 npn13G2 Nx=8 m=25
xrt8 tail8 0 0 rppd w=8u l=0.6u b=0 m=25
xtail6 tails vbn tail6 0 npn13G2 Nx=6
xrt6 tail6 0 0 rppd w=6u l=0.6u b=0
xcquad vbn 0 cap_cmim w=26u l=26u
xcerr vbn 0 cap_cmim w=18u l=18u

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
let vbn_v = v(vbn)$last
let vbm_v = v(vbm)$last
let iref_v = v(iref)$last
let sense_v = v(xbias.sense)$last
let mirror_v = v(xbias.mirror)$last
let bias_ma = 1e3*i(vmc)$last
let tails_ma = -1e3*i(vtail)$last
echo "vbn = $&vbn_v"
echo "vbm = $&vbm_v"
echo "iref_pin = $&iref_v"
echo "sense = $&sense_v"
echo "mirror = $&mirror_v"
echo "bias_vcc_ma = $&bias_ma"
echo "tail_bank_ma = $&tails_ma"
.endc
.end
