clk_buf operating point: clock buffer on the transistor bias, clocks ac-coupled and idle, ckq and ckx loaded as in the lane
.option warn=1 maxwarns=100000

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmc vcc vcc_clk 0
iref vcc iref 100u
xbias iref vbn vbm vcc vdd 0 bias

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

* The quad and the error slicer are represented by the cells that take ckq,
* copied from quad.sp (quad_gate) and err_slicer.sp (err_slicer_latch and
* err_slicer_and), because the whole blocks would bring in their summing-node
* and code paths. The copies must follow any change to those cells.

* quad: four slicer gates and two hold-latch gates
xwquad_p ckq_p 0 cparasitic c=20f
xwquad_n ckq_n 0 cparasitic c=20f
xgate_e1 ckq_p ckq_n vbn ge1_p ge1_n vbn vcc 0 load_gate
xgate_e0 ckq_p ckq_n vbn ge0_p ge0_n vbn vcc 0 load_gate
xgate_he ckq_p ckq_n vbn ghe_p ghe_n vbn vcc 0 load_gate
xgate_o1 ckq_n ckq_p vbn go1_p go1_n vbn vcc 0 load_gate
xgate_o0 ckq_n ckq_p vbn go0_p go0_n vbn vcc 0 load_gate
xgate_ho ckq_n ckq_p vbn gho_p gho_n vbn vcc 0 load_gate

* error slicer gate
xgate_er ckq_p ckq_n vbn ger_p ger_n vbn vcc 0 load_gate

* enable register, the decode's early output held high at level a
vearly_p early_high 0 {vcc}
vearly_n early_low 0 {vcc-0.2}
rearly_p early_high early_p 800
rearly_n early_low early_n 800
xenm early_p early_n ckq_n ckq_p em_p em_n vbn vcc 0 load_latch
xens em_p em_n ckq_p ckq_n en_p en_n vbn vcc 0 load_latch

* hold-clock gate with its loads and level divider
xhold_gate en_p en_n ckq_n ckq_p hck_p hck_n 0 vbn vcc 0 load_and
xrgp vcc hck_p 0 rppd w=1u l=2.8u b=0
xrgn vcc hck_n 0 rppd w=1u l=2.8u b=0
xrdp hck_p hckb_p 0 rppd w=0.5u l=55.8u b=0
xrdn hck_n hckb_n 0 rppd w=0.5u l=55.8u b=0
xrbp hckb_p 0 0 rppd w=0.5u l=136.5u b=0
xrbn hckb_n 0 0 rppd w=0.5u l=136.5u b=0
xcdp hck_p hckb_p cap_cmim w=6.8u l=6.8u
xcdn hck_n hckb_n cap_cmim w=6.8u l=6.8u

* tap select on the hold-latch outputs, ev high and od low
* The select shift's 0.25 ma sink lowers the high level by 50 mv.
vhold_high hold_high 0 {vcc-0.05}
vhold_low hold_low 0 {vcc-0.25}
rev_p hold_high ev_p 200
rev_n hold_low ev_n 200
rod_p hold_low od_p 200
rod_n hold_high od_n 200
xtaps ev_p ev_n od_p od_n ckx_p ckx_n h2_p h2_n h3_p h3_n vbn vcc vdd 0 tap_select

* cml demultiplexer: the divide-by-2 and its level shifts, copied from demux_cml.sp
* (demux_cml_latch and demux_cml_shift)
xd2m dv2_n dv2_p ckx_p ckx_n m_p m_n vbn vcc 0 load_divider_latch lenp=2.9u
xd2s m_p m_n ckx_n ckx_p dv2_p dv2_n vbn vcc 0 load_divider_latch
xs2a m_p m_n ka_p ka_n vcc 0 load_shift
xs2b dv2_p dv2_n kb_p kb_n vcc 0 load_shift
xwdv2_p dv2_p 0 cparasitic c=20f
xwdv2_n dv2_n 0 cparasitic c=20f

.subckt load_gate ck_p ck_n dis g_p g_n vbn vcc gnd
xrc vcc top gnd rppd w=1u l=3.55u b=0
xrb top gnd gnd rppd w=1u l=27.2u b=0
xct top vcc cap_cmim w=6u l=6u
xrlp top g_p gnd rppd w=1u l=1u b=0
xrln top g_n gnd rppd w=1u l=1u b=0
xqp g_n ck_p emit gnd npn13G2 Nx=4
xqn g_p ck_n emit gnd npn13G2 Nx=4
xqd g_p dis emit gnd npn13G2 Nx=4
xqt emit vbn tailr gnd npn13G2 Nx=2
xrt tailr gnd gnd rppd w=2u l=0.6u b=0
xwt top gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
xwgp g_p gnd cparasitic c=5f
xwgn g_n gnd cparasitic c=5f
.ends load_gate

.subckt load_latch d_p d_n ck_p ck_n q_p q_n vbn vcc gnd
xrp vcc q_p gnd rppd w=1u l=2.8u b=0
xrn vcc q_n gnd rppd w=1u l=2.8u b=0
xqdp q_n d_p track gnd npn13G2 Nx=1
xqdn q_p d_n track gnd npn13G2 Nx=1
xqhp q_n q_p hold gnd npn13G2 Nx=1
xqhn q_p q_n hold gnd npn13G2 Nx=1
xqcp track ck_p emit gnd npn13G2 Nx=1
xqcn hold ck_n emit gnd npn13G2 Nx=1
xqt emit vbn tailr gnd npn13G2 Nx=1
xrt tailr gnd gnd rppd w=1u l=0.6u b=0
xwqp q_p gnd cparasitic c=2f
xwqn q_n gnd cparasitic c=2f
xwtr track gnd cparasitic c=2f
xwho hold gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends load_latch

.subckt load_and a_p a_n b_p b_n out_p out_n sw vbn vcc gnd
xqbp both b_p emit gnd npn13G2 Nx=1
xqbn off b_n emit gnd npn13G2 Nx=1
xqap out_n a_p both gnd npn13G2 Nx=1
xqan out_p a_n both gnd npn13G2 Nx=1
xqc out_p top off gnd npn13G2 Nx=1
xrc vcc top gnd rppd w=1u l=7.4u b=0
xqt emit vbn tailr gnd npn13G2 Nx=1
xrt tailr sw gnd rppd w=1u l=0.6u b=0
xwb both gnd cparasitic c=2f
xwo off gnd cparasitic c=2f
xwe emit gnd cparasitic c=2f
.ends load_and

.subckt load_divider_latch in_p in_n ck_p ck_n out_p out_n vbn vcc gnd lenp=2.8u lenn=2.8u
xqt tail vbn et gnd npn13G2 Nx=1
xre et gnd gnd rppd w=1u l=0.6u
xqc1 track ck_p tail gnd npn13G2 Nx=1
xqc2 hold ck_n tail gnd npn13G2 Nx=1
xqd1 out_n in_p track gnd npn13G2 Nx=1
xqd2 out_p in_n track gnd npn13G2 Nx=1
xqh1 out_n out_p hold gnd npn13G2 Nx=1
xqh2 out_p out_n hold gnd npn13G2 Nx=1
xrp vcc out_p gnd rppd w=1u l={lenp} b=0
xrn vcc out_n gnd rppd w=1u l={lenn} b=0
xw1 tail gnd cparasitic c=2f
xw2 track gnd cparasitic c=2f
xw3 hold gnd cparasitic c=2f
xw4 out_p gnd cparasitic c=5f
xw5 out_n gnd cparasitic c=5f
.ends load_divider_latch

.subckt load_shift in_p in_n out_p out_n vcc gnd
xqp vcc in_p ep gnd npn13G2 Nx=1
xqn vcc in_n en gnd npn13G2 Nx=1
xr1p out_p ep gnd rppd w=1u l=2.05u b=0
xr1n out_n en gnd rppd w=1u l=2.05u b=0
xr2p vcc out_p gnd rppd w=0.5u l=4.4u b=0
xr2n vcc out_n gnd rppd w=0.5u l=4.4u b=0
xr3p ep gnd gnd rppd w=0.5u l=7.7u b=0
xr3n en gnd gnd rppd w=0.5u l=7.7u b=0
xw1 ep gnd cparasitic c=2f
xw2 en gnd cparasitic c=2f
xw3 out_p gnd cparasitic c=5f
xw4 out_n gnd cparasitic c=5f
.ends load_shift

.control
set num_threads=1
op
rusage totiter
let cm_level = v(xclk.cm)
let cki_level = (v(cki_p) + v(cki_n)) / 2
let cki_offset = v(cki_p) - v(cki_n)
let itop_level = v(xclk.itop)
let mid_level = (v(xclk.mid_p) + v(xclk.mid_n)) / 2
let mid_offset = v(xclk.mid_p) - v(xclk.mid_n)
let iemit_level = v(xclk.iemit)
let ckq_level = (v(ckq_p) + v(ckq_n)) / 2
let ckq_offset = v(ckq_p) - v(ckq_n)
let ckx_level = (v(ckx_p) + v(ckx_n)) / 2
let ckx_offset = v(ckx_p) - v(ckx_n)
let q_top_level = v(xclk.xq.top)
let q_emit_level = v(xclk.xq.emit)
let x_emit_level = v(xclk.xx.emit)
let dv2_offset = v(dv2_p) - v(dv2_n)
let vbn_level = v(vbn)
let clk_vcc_ma = 1e3 * i(vmc)
let vcc_ma = -1e3 * i(vcc)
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
