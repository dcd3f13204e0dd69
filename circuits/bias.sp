.subckt bias iref vbn vbm vcc vdd gnd

* reference stack
xmrefcas iref iref reference gnd sg13_hv_nmos w=40u l=0.5u ng=4 ad=6.8p as=6.8p pd=42.8u ps=42.8u  $ biases the sink cascode at the same current density
xmref reference reference gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 20 copies of the 5 ua cell take the 100 ua input
xwr reference gnd cparasitic c=2f

* vbm filter
xrbm reference vbm gnd rppd w=1u l=20u b=0  $ about 5 kohm, keeps host noise off vbm
xcbm vbm gnd cap_cmim w=40u l=40u  $ 2.4 pf, 13 mhz with the filter resistor
xwbm vbm gnd cparasitic c=5f

* 50 ua sink, cascoded up to the vcc mirror
* The cascode holds the sink drain at the reference gate voltage, because an l = 1 um cell gains about 30 %/V with drain voltage.
xmsink sink reference gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=10 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 10 cells, 50 ua
xmcas mirror iref sink gnd sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=21.4u ps=21.4u  $ half the reference cascode for half the current
xws sink gnd cparasitic c=2f
xwm mirror gnd cparasitic c=5f

* pmos mirror on vcc, 1:5
xmpin mirror mirror vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ drain stays within 1 v of vcc
xmpout sense mirror vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=10 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 250 ua into the replica tail
xwn sense gnd cparasitic c=5f
xcn sense gnd cap_cmim w=45u l=45u  $ 3 pf dominant pole, keeps the follower pole at vbn non-dominant

* replica tail unit, base current buffered
xrdrop sense collector gnd rppd w=1u l=7.5u b=0  $ 0.5 v drop holds the replica vce under 1.6 v
xqref collector vbn emitter gnd npn13G2 Nx=1
xrref emitter gnd gnd rppd w=1u l=0.6u b=0  $ the tail unit resistor
xwc collector gnd cparasitic c=2f
xwe emitter gnd cparasitic c=2f

* vbn follower
xrfc vcc follower gnd rppd w=2u l=4.6u b=0  $ 600 ohm drop keeps vce under 1.6 v at ff_cold and vbc under 0.3 v at ss_cold with 0.3 ma of load
xqf follower sense vbn gnd npn13G2 Nx=1
xrpd vbn gnd gnd rppd w=1u l=6.9u b=0  $ 0.5 ma pull-down sets the follower gm
xcbn vbn gnd cap_cmim w=80u l=80u  $ 9.6 pf
xwf follower gnd cparasitic c=2f
xwbn vbn gnd cparasitic c=5f

* start of the reference, mirror and vbn loop
* Newton starts every node at 0 V, where the reference stack conducts nothing
* and the pmos mirror is fully on, so its first step throws iref, mirror and
* sense far off and the follower overheats. The tt levels give it a start.
.nodeset v(iref)=1.28 v(reference)=0.424 v(vbm)=0.424 v(mirror)=1.76 v(sense)=1.72 v(vbn)=0.874

.ends
