.subckt summer in_p in_n h2_p h2_n h3_p h3_n
+ h2s h2m0 h2t1 h2t2 h2t3 h2t4 h2t5 h2t6 h2t7 h2t8 h2t9 h2t10 h2t11 h2t12 h2t13 h2t14 h2t15
+ h3s h3m0 h3t1 h3t2 h3t3 h3t4 h3t5 h3t6 h3t7 h3t8 h3t9 h3t10 h3t11 h3t12 h3t13 h3t14 h3t15
+ vbm sum_p sum_n vbn vcc vdd gnd

* main pair
xqmp sum_n in_p emit_p gnd npn13G2 Nx=3 $ 2.25 ma quiescent, up to 4.4 ma at full input below the ft knee
xqmn sum_p in_n emit_n gnd npn13G2 Nx=3
xrdeg emit_p emit_n gnd rppd w=4u l=1.07u b=0 $ 85 ohm, gain 1.49 into 100 ohm loads
xqtp emit_p vbn tail_p gnd npn13G2 Nx=9 $ 2.25 ma a side, 4.5 ma keeps 1 db compression beyond 0.3 v
xrtp tail_p gnd gnd rppd w=9u l=0.6u b=0
xqtn emit_n vbn tail_n gnd npn13G2 Nx=9
xrtn tail_n gnd gnd rppd w=9u l=0.6u b=0
xwep emit_p gnd cparasitic c=2f
xwen emit_n gnd cparasitic c=2f
xwip in_p gnd cparasitic c=5f
xwin in_n gnd cparasitic c=5f
xwsp sum_p gnd cparasitic c=5f
xwsn sum_n gnd cparasitic c=5f

* cascode bias for both taps
* A divider of vcc is used rather than a vbe-referenced level, because it stays inside
* the window set by the tap tail (vbc < 0.3 v) and the cell headroom at every corner.
xrct vcc vcas gnd rppd w=0.5u l=32.8u b=0 $ 17.2 kohm, vcas = 0.57 vcc
xrcb vcas gnd gnd rppd w=0.5u l=43.6u b=0 $ 22.8 kohm
xccas vcas gnd cap_cmim w=15u l=15u $ 0.34 pf, holds the cascode bases quiet
xwcas vcas gnd cparasitic c=5f

* taps
xh2 h2_p h2_n h2s h2m0 h2t1 h2t2 h2t3 h2t4 h2t5 h2t6 h2t7 h2t8 h2t9 h2t10 h2t11 h2t12 h2t13 h2t14 h2t15
+ vbm vcas sum_p sum_n vbn vcc vdd gnd summer_tap
xh3 h3_p h3_n h3s h3m0 h3t1 h3t2 h3t3 h3t4 h3t5 h3t6 h3t7 h3t8 h3t9 h3t10 h3t11 h3t12 h3t13 h3t14 h3t15
+ vbm vcas sum_p sum_n vbn vcc vdd gnd summer_tap

.ends summer

.subckt summer_tap h_p h_n s m0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vbm vcas sum_p sum_n vbn vcc vdd gnd

* input followers
* The tail collector resistor keeps the tail vce under 1.6 v at ff_cold.
xqfp vcc h_p follow_p gnd npn13G2 Nx=1
xqfn vcc h_n follow_n gnd npn13G2 Nx=1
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

* sign buffer
* Level A cannot drive the tap pair directly (vbc) nor through one follower (tap vce reaches
* 1.7 v at ff_cold), so the data is regenerated 0.3 v under vcc. The sign picks which of
* the straight and crossed pairs gets the tail. The tail is nmos from vbm because two vbe
* under vcc leave an hbt tail on vbn 0.38 v of forward vbc at ss_cold. It is steered at
* its drain, so that a sign change never loads vbm.
xrcm vcc mid gnd rppd w=2u l=4.4u b=0 $ 600 ohm, 0.3 v common drop
xrlp mid buf_p gnd rppd w=2u l=3.6u b=0 $ 500 ohm, 0.25 v swing
xrln mid buf_n gnd rppd w=2u l=3.6u b=0
xqap buf_n follow_p emit_a gnd npn13G2 Nx=1
xqan buf_p follow_n emit_a gnd npn13G2 Nx=1
xqbp buf_p follow_p emit_b gnd npn13G2 Nx=1
xqbn buf_n follow_n emit_b gnd npn13G2 Nx=1
xmt steer vbm gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=100 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ 0.5 ma, 15 ps at the tap bases
xmsa emit_a sign_b steer gnd sg13_lv_nmos w=20u l=0.13u ng=4 ad=5p as=5p pd=30u ps=30u $ drops 0.19 v at ss_cold and 0.27 v at ff_cold
xmsb emit_b s steer gnd sg13_lv_nmos w=20u l=0.13u ng=4 ad=5p as=5p pd=30u ps=30u
* The keepers are resistors, so that both emitters keep a dc path while every mos is off.
xrka emit_a gnd gnd rppd w=0.5u l=340u b=0 $ 175 kohm, 4 to 6 ua keeps the idle pair off 1.32 v
xrkb emit_b gnd gnd rppd w=0.5u l=340u b=0
xwm mid gnd cparasitic c=2f
xwbp buf_p gnd cparasitic c=5f
xwbn buf_n gnd cparasitic c=5f
xwea emit_a gnd cparasitic c=2f
xweb emit_b gnd cparasitic c=2f

* sign select
xmip sign_b s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmin sign_b s gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xwsb sign_b gnd cparasitic c=2f
xwst steer gnd cparasitic c=2f

* start of the sign-buffer tail
* Newton starts with every mos off and every hbt at vcrit, so its first step throws the
* tail drain volts away and the sign pairs run away. 0.57 v lies between the tt and
* ff_cold levels (0.52 v and 0.60 v). ss_cold sits at 0.40 v and converges from it too.
.nodeset v(steer)=0.57

* tap pair and cascode
xqtp sum_p buf_p tail gnd npn13G2 Nx=1 $ 0.62 ma at full scale
xqtn sum_n buf_n tail gnd npn13G2 Nx=1
xqc tail vcas common gnd npn13G2 Nx=1 $ keeps the lv cells under 1.1 v
xwt tail gnd cparasitic c=5f
xwc common gnd cparasitic c=5f

* keep-alive
* At code zero every cell is off, which left the cascode and the tap pair without a dc
* path. The keep-alive adds about an eighth of an lsb with the sign at every code, so
* steps stay one lsb apart except across zero (1.25 lsb).
xrkeep common gnd gnd rppd w=0.5u l=540u b=0 $ 275 kohm, 2 to 2.6 ua from common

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
