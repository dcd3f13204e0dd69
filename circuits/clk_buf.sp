.subckt clk_buf cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd gnd

* termination
xrtp cki_p cm gnd rppd w=4u l=0.5u b=0 $ 50 ohm a side
xrtn cki_n cm gnd rppd w=4u l=0.5u b=0 $ 50 ohm a side
xrcu vcc cm gnd rppd w=1u l=30.1u b=0 $ 7.85k, divider at 0.686 vcc and 100 ua
xrcd cm gnd gnd rppd w=1u l=66.1u b=0 $ 17.15k
xccm cm gnd cap_cmim w=25u l=25u $ about 0.9 pf, common mode pole near 30 mhz
xwcm cm gnd cparasitic c=5f

* The common mode is set at 0.686 vcc because at ss_cold the input tail needs
* it above about 1.53 V (Vbc under 0.3 V), while a 100 mV input peak must stay
* within 0.3 V of the input stage's low collector (below about 1.70 V).

* input stage
xrit vcc itop gnd rppd w=3u l=4.74u b=0 $ 433 ohm, drops 0.65 v at 1.5 ma
xcit itop vcc cap_cmim w=10u l=10u $ holds the drop through the edges
xril1 itop mid_p gnd rppd w=3u l=0.97u b=0 $ 107 ohm, 0.16 v swing
xril2 itop mid_n gnd rppd w=3u l=0.97u b=0
xqip mid_n cki_p iemit gnd npn13G2 Nx=4 $ one emitter more than xqin, see below
xqin mid_p cki_n iemit gnd npn13G2 Nx=3
xqit iemit vbn itailr gnd npn13G2 Nx=6 $ 1.5 ma
xrie itailr gnd gnd rppd w=6u l=0.6u b=0 $ unit tail scaling
xwit itop gnd cparasitic c=2f
xwmp mid_p gnd cparasitic c=5f
xwmn mid_n gnd cparasitic c=5f
xwie iemit gnd cparasitic c=2f

* The extra emitter on the cki_p side is a built-in offset of vt ln(4/3),
* about 7.5 mV at the input. With no clock, or with the ac-coupled clock at
* its mean, the whole clock tree parks with ck_p high, so every latch has one
* defined state at power-up and at the operating point. The 0.4 Vppd input
* clock has a slope of about 10 mV/ps, so each edge moves by about 0.8 ps.

* The stage sits 0.65 V down (not 0.70 V) so that an output pair's base is
* at most 0.25 V above its low collector, and its swing is 0.16 V so that the
* output tails stay under 0.3 V of forward Vbc at ss_cold.

* output branches
xq mid_p mid_n ckq_p ckq_n vbn vcc gnd clk_buf_branch
xx mid_p mid_n ckx_p ckx_n vbn vcc gnd clk_buf_branch

.ends clk_buf

.subckt clk_buf_branch in_p in_n out_p out_n vbn vcc gnd
xrt vcc top gnd rppd w=4u l=5.27u b=0 $ 360 ohm, level b high at vcc - 0.70 v
xct top vcc cap_cmim w=10u l=10u $ about 150 ff across the drop
xrl1 top out_p gnd rppd w=4u l=1.31u b=0 $ 103 ohm, 0.20 v swing at 1.95 ma
xrl2 top out_n gnd rppd w=4u l=1.31u b=0
xqp out_n in_p emit gnd npn13G2 Nx=4 $ 0.25 ma an emitter at balance keeps vbe and the tail vbc low
xqn out_p in_n emit gnd npn13G2 Nx=4
xqt emit vbn tailr gnd npn13G2 Nx=8 $ 2 ma, 150 ff a side at 100 ohm
xre tailr gnd gnd rppd w=8u l=0.6u b=0
xwtp top gnd cparasitic c=2f
xwem emit gnd cparasitic c=2f
.ends clk_buf_branch
