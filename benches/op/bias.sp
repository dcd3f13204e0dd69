bias operating point: bias block from the host's 100 ua, vbn loaded by a clock buffer
.option warn=1 maxwarns=100000

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

* next stage
vck_p cks_p 0 {vcc-0.3}
vck_n cks_n 0 {vcc-0.3}
rck_p cks_p cki_p 50
rck_n cks_n cki_n 50
xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd 0 clk_buf

.control
set num_threads=1
op
rusage totiter
let vbn_v = v(vbn)
let vbm_v = v(vbm)
let iref_v = v(iref)
echo "vbn = $&vbn_v"
echo "vbm = $&vbm_v"
echo "iref_pin = $&iref_v"
.endc
.end
