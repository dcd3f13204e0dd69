.subckt summer in_p in_n h2_p h2_n h3_p h3_n
+ h2s h2m0 h2t1 h2t2 h2t3 h2t4 h2t5 h2t6 h2t7 h2t8 h2t9 h2t10 h2t11 h2t12 h2t13 h2t14 h2t15
+ h3s h3m0 h3t1 h3t2 h3t3 h3t4 h3t5 h3t6 h3t7 h3t8 h3t9 h3t10 h3t11 h3t12 h3t13 h3t14 h3t15
+ vbm sum_p sum_n vbn vcc vdd gnd

* main pair
xqmp sum_n in_p emit_p gnd npn13G2 Nx=3 $ 2.25 ma quiescent, up to 4.4 ma at full input below the ft knee
xqmn sum_p in_n emit_n gnd npn13G2 Nx=3
xrdeg emit_p emit_n gnd rppd w=4u l=2.85u b=0 $ 200 ohm, gain 0.8 into 100 ohm loads
xqtp emit_p vbn tail_p gnd npn13G2 Nx=9 $ 2.25 ma a side
xrtp tail_p gnd gnd rppd w=9u l=0.6u b=0
xqtn emit_n vbn tail_n gnd npn13G2 Nx=9
xrtn tail_n gnd gnd rppd w=9u l=0.6u b=0
xwep emit_p gnd cparasitic c=2f
xwen emit_n gnd cparasitic c=2f
xwip in_p gnd cparasitic c=5f
xwin in_n gnd cparasitic c=5f
xwsp sum_p gnd cparasitic c=5f
xwsn sum_n gnd cparasitic c=5f

* taps
xh2 h2_p h2_n h2s h2m0 h2t1 h2t2 h2t3 h2t4 h2t5 h2t6 h2t7 h2t8 h2t9 h2t10 h2t11 h2t12 h2t13 h2t14 h2t15
+ vbm sum_p sum_n vbn vcc vdd gnd summer_tap
xh3 h3_p h3_n h3s h3m0 h3t1 h3t2 h3t3 h3t4 h3t5 h3t6 h3t7 h3t8 h3t9 h3t10 h3t11 h3t12 h3t13 h3t14 h3t15
+ vbm sum_p sum_n vbn vcc vdd gnd summer_tap

.ends summer

.subckt summer_tap h_p h_n s m0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vbm sum_p sum_n vbn vcc vdd gnd

* input followers
* The tail collector resistor keeps the tail vce under 1.6 v at ff_cold.
xqfp vcc fb_p follow_p gnd npn13G2 Nx=1
xqfn vcc fb_n follow_n gnd npn13G2 Nx=1
xrfbp h_p fb_p gnd rppd w=1u l=0.6u b=0 $ 200 ohm
xrfbn h_n fb_n gnd rppd w=1u l=0.6u b=0
xrfp follow_p drop_p gnd rppd w=1u l=2.85u b=0 $ 800 ohm, 0.2 v
xrfn follow_n drop_n gnd rppd w=1u l=2.85u b=0
xqfpt drop_p vbn fte_p gnd npn13G2 Nx=1 $ 0.25 ma
xrfpt fte_p gnd gnd rppd w=1u l=0.6u b=0
xqfnt drop_n vbn fte_n gnd npn13G2 Nx=1
xrfnt fte_n gnd gnd rppd w=1u l=0.6u b=0
xwfp follow_p gnd cparasitic c=5f
xwfn follow_n gnd cparasitic c=5f
xwdp drop_p gnd cparasitic c=2f
xwdn drop_n gnd cparasitic c=2f
xwhp h_p gnd cparasitic c=5f
xwhn h_n gnd cparasitic c=5f

* tap pair
* The pair sits one vbe under the followers with its collectors under the sign quad,
* so it needs neither a regenerated level nor a cascode over the cells.
xqdp cross_p base_p tail gnd npn13G2 Nx=1 $ 0.62 ma at full scale
xqdn cross_n base_n tail gnd npn13G2 Nx=1
xrbp follow_p base_p gnd rppd w=1u l=0.6u b=0 $ 200 ohm
xrbn follow_n base_n gnd rppd w=1u l=0.6u b=0
xrt tail common gnd rppd w=1u l=0.6u b=0 $ 200 ohm, 0.12 v at full scale
xwt tail gnd cparasitic c=5f
xwc common gnd cparasitic c=5f

* bleeds
* Equal bleeds on both collectors keep the idle side of the pair on a dc path. They
* reach the summing node as common mode at either sign.
xrxp cross_p gnd gnd rppd w=0.5u l=340u b=0 $ 175 kohm, 8 ua
xrxn cross_n gnd gnd rppd w=0.5u l=340u b=0
xwxp cross_p gnd cparasitic c=2f
xwxn cross_n gnd cparasitic c=2f

* sign quad
* The sign swaps the tap pair's collectors between the summing nodes.
xqsa sum_p sign_p cross_p gnd npn13G2 Nx=1
xqsb sum_n sign_p cross_n gnd npn13G2 Nx=1
xqsc sum_n sign_n cross_p gnd npn13G2 Nx=1
xqsd sum_p sign_n cross_n gnd npn13G2 Nx=1

* sign levels, on at vcc - 0.2 v and off at vcc - 0.58 v, both resistor ratios
xrst vcc stop gnd rppd w=0.5u l=38u b=0 $ 20 kohm
xrsp stop sign_p gnd rppd w=0.5u l=66u b=0 $ 35 kohm
xrsn stop sign_n gnd rppd w=0.5u l=66u b=0
xrdp sign_p pull_p gnd rppd w=0.5u l=340u b=0 $ 175 kohm
xrdn sign_n pull_n gnd rppd w=0.5u l=340u b=0
xmdp pull_p s gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdn pull_n sign_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip sign_b s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmin sign_b s gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xwst stop gnd cparasitic c=2f
xwsp sign_p gnd cparasitic c=2f
xwsn sign_n gnd cparasitic c=2f
xwsb sign_b gnd cparasitic c=2f

* keep-alive
* At code zero every cell is off. The keep-alive adds a few microamperes with the sign
* at every code, so that the pair and the quad always conduct.
xrkeep common gnd gnd rppd w=0.5u l=540u b=0 $ 275 kohm

* magnitude cells, 20 ua a unit of weight
xc0 common m0 vbm gnd summer_cell units=4
xc1 common t1 vbm gnd summer_cell units=8
xc2 common t2 vbm gnd summer_cell units=8
xc3 common t3 vbm gnd summer_cell units=8
xc4 common t4 vbm gnd summer_cell units=8
xc5 common t5 vbm gnd summer_cell units=8
xc6 common t6 vbm gnd summer_cell units=8
xc7 common t7 vbm gnd summer_cell units=8
xc8 common t8 vbm gnd summer_cell units=8
xc9 common t9 vbm gnd summer_cell units=8
xc10 common t10 vbm gnd summer_cell units=8
xc11 common t11 vbm gnd summer_cell units=8
xc12 common t12 vbm gnd summer_cell units=8
xc13 common t13 vbm gnd summer_cell units=8
xc14 common t14 vbm gnd summer_cell units=8
xc15 common t15 vbm gnd summer_cell units=8

* start
* Newton's first step starts every hbt at vcrit, and from 0 v it either runs the
* self-heating nodes to nan or needs gmin stepping. The tap starts near its levels,
* both sign bases between their on and off levels.
.nodeset v(tail)={vcc-1.75} v(common)={vcc-1.85} v(cross_p)={vcc-1.1} v(cross_n)={vcc-1.1}
.nodeset v(stop)={vcc-0.2} v(sign_p)={vcc-0.3} v(sign_n)={vcc-0.3}

.ends summer_tap

.subckt summer_cell common code vbm gnd units=1
* The code edge is slowed (0.5 ns time constant) so that a cell drain charging from gnd
* cannot kick the summing node by more than a fraction of an LSB.
xrslow code gate gnd rppd w=0.5u l=38u b=0 $ 20 kohm
xcslow gate gnd cap_cmim w=4u l=4u $ 27 ff, 0.5 ns with the resistor
xmsw common gate drain gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ under 50 mv at 40 ua
xmcell drain vbm gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m={units} ad=0.3p as=0.3p pd=2.6u ps=2.6u $ reference units in parallel, 5 ua each at vbm
xwg gate gnd cparasitic c=2f
xwd drain gnd cparasitic c=2f
.ends summer_cell
