.subckt idac_cell drain code vbm gnd unit=1 count=1
xmsource source vbm gnd gnd sg13_lv_nmos w={0.63u*unit} l=2u ng=1 m={count} ad={0.63u*unit*0.34u} as={0.63u*unit*0.34u} pd={2*(0.63u*unit+0.34u)} ps={2*(0.63u*unit+0.34u)}  $ 2 ua times unit at vbm, l = 2 um for matching
xmswitch drain code source gnd sg13_hv_nmos w={4u*unit} l=0.5u ng=1 m={count} ad={4u*unit*0.34u} as={4u*unit*0.34u} pd={2*(4u*unit+0.34u)} ps={2*(4u*unit+0.34u)}  $ wide, so the source cell keeps 0.35 v of drain at ss_cold
xwsource source gnd cparasitic c=2f
.ends

.subckt idac out_p out_n s m0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbm vcc vdd gnd unit=1

* magnitude cells
* The hv switch also cascodes its cell, so every cell current is set by its own drain voltage and not by the code.
xc0 common m0 vbm gnd idac_cell unit={unit} count=1
xc1 common t1 vbm gnd idac_cell unit={unit} count=2
xc2 common t2 vbm gnd idac_cell unit={unit} count=2
xc3 common t3 vbm gnd idac_cell unit={unit} count=2
xc4 common t4 vbm gnd idac_cell unit={unit} count=2
xc5 common t5 vbm gnd idac_cell unit={unit} count=2
xc6 common t6 vbm gnd idac_cell unit={unit} count=2
xc7 common t7 vbm gnd idac_cell unit={unit} count=2
xc8 common t8 vbm gnd idac_cell unit={unit} count=2
xc9 common t9 vbm gnd idac_cell unit={unit} count=2
xc10 common t10 vbm gnd idac_cell unit={unit} count=2
xc11 common t11 vbm gnd idac_cell unit={unit} count=2
xc12 common t12 vbm gnd idac_cell unit={unit} count=2
xc13 common t13 vbm gnd idac_cell unit={unit} count=2
xc14 common t14 vbm gnd idac_cell unit={unit} count=2
xc15 common t15 vbm gnd idac_cell unit={unit} count=2
xwcommon common gnd cparasitic c=5f

* keep-alive
* At code zero every cell is off and common would have no dc path. An eighth of
* an lsb always flows through the selected sign transistor instead, so code 0
* sinks that much from out_p and every step across zero is 1/4 lsb larger.
xmkeep keep vbm gnd gnd sg13_lv_nmos w={0.63u*unit} l=24u ng=1 ad={0.63u*unit*0.34u} as={0.63u*unit*0.34u} pd={2*(0.63u*unit+0.34u)} ps={2*(0.63u*unit+0.34u)}  $ a cell source 12 times longer, 1/8 lsb at tt
xmkeepcas common vdd keep gnd sg13_hv_nmos w={0.5u*unit} l=0.5u ng=1 ad={0.5u*unit*0.34u} as={0.5u*unit*0.34u} pd={2*(0.5u*unit+0.34u)} ps={2*(0.5u*unit+0.34u)}  $ keeps the lv drain under 1.32 v
xwkeep keep gnd cparasitic c=1f

* sign pair
* The selected base sits at vcc - 0.4 v and the other at vcc - 0.8 v, which holds vce under 1.45 v with out at vcc and vbc under 0.1 v with out at vcc - 0.5 v.
xqp out_p base_p emit gnd npn13G2 Nx=1
xqn out_n base_n emit gnd npn13G2 Nx=1
xre emit common gnd rppd w={0.5u*unit} l=3.75u b=0  $ 2 kohm over unit, under 0.2 v at full scale
xwemit emit gnd cparasitic c=2f

* sign level shift
xminv sign_b s gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpinv sign_b s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrtop vcc top gnd rppd w=0.5u l=77u b=0  $ 40 kohm, 0.4 v common drop at 10 ua
xrp top base_p gnd rppd w=0.5u l=77u b=0  $ 0.4 v off level
xrn top base_n gnd rppd w=0.5u l=77u b=0
xmsp base_p s shift gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsn base_n sign_b shift gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmshift shift vbm gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ two 5 ua cells
xwb sign_b gnd cparasitic c=2f
xwt top gnd cparasitic c=2f
xwbp base_p gnd cparasitic c=2f
xwbn base_n gnd cparasitic c=2f
xwsh shift gnd cparasitic c=2f

* start of the sign pair
* Newton starts both sign transistors at vcrit with their emitters on mos cells,
* and its first step leaves them off at -40 c or overheated at 27 c. Common is
* then thrown tens of volts, the 40 kohm bases follow to tens of kilovolts, where
* rppd no longer conducts, and the matrix goes singular. Both bases start at the
* on level and common 0.95 v below them, between the tt and ss_cold on states.
* Without xre the starts of common that converge at every corner are scattered
* over a few tens of millivolts, with it any start from 1.0 v to 1.25 v does.
.nodeset v(top)=2.1 v(base_p)=2.1 v(base_n)=2.1 v(common)=1.15

.ends
