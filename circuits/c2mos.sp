* cml level-a to cmos converter

.subckt c2mos in_p in_n out vbn vcc vdd gnd

* followers and dividers
* The 1:1 divider puts the preamplifier gates at 0.7 to 0.87 v, about 0.1 ma a
* side. It halves the input swing, so the preamplifier gain is needed.
xqp vcc in_p ep gnd npn13G2 Nx=1
xqn vcc in_n en gnd npn13G2 Nx=1
xr1p ep gp gnd rppd w=0.5u l=15.3u b=0
xr1n en gn gnd rppd w=0.5u l=15.3u b=0
xr2p gp gnd gnd rppd w=0.5u l=15.3u b=0
xr2n gn gnd gnd rppd w=0.5u l=15.3u b=0
xw1 ep gnd cparasitic c=2f
xw2 en gnd cparasitic c=2f
xw3 gp gnd cparasitic c=2f
xw4 gn gnd cparasitic c=2f

* tail bias, 30 ua from vdd through 20k
xrb vdd nb gnd rppd w=0.5u l=40u b=0
xm0 nb nb gnd gnd sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xw5 nb gnd cparasitic c=2f

* preamplifier, 90 ua tail, 5k loads, gain about 3
xm1 a1n gp ns1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xm2 a1p gn ns1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xm3 ns1 nb gnd gnd sg13_lv_nmos w=3u l=0.26u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xr3p vdd a1n gnd rppd w=0.5u l=9.45u b=0
xr3n vdd a1p gnd rppd w=0.5u l=9.45u b=0
xw6 a1p gnd cparasitic c=2f
xw7 a1n gnd cparasitic c=2f
xw8 ns1 gnd cparasitic c=2f

* two mirror-loaded pairs with swapped inputs, 180 ua tail each
xm4 mir a1p ns gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm5 amp a1n ns gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm6 mir mir vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm7 amp mir vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm8 ns nb gnd gnd sg13_lv_nmos w=6u l=0.26u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
xm9 mirb a1n nsb gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm10 ampb a1p nsb gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm11 mirb mirb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm12 ampb mirb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm13 nsb nb gnd gnd sg13_lv_nmos w=6u l=0.26u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
xw9 mir gnd cparasitic c=2f
xw10 amp gnd cparasitic c=2f
xw11 ns gnd cparasitic c=2f
xw12 mirb gnd cparasitic c=2f
xw13 ampb gnd cparasitic c=2f
xw14 nsb gnd cparasitic c=2f

* 2u inverters with 0.5u cross-coupled keepers
* A mirror-loaded pair rises slower than it falls, and the two pairs do so on
* opposite edges. The keepers make both halves switch together, so the slow
* and fast edges average out and the duty cycle holds at every corner.
xm14 mid amp gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm15 mid amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm16 midb ampb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm17 midb ampb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm18 mid midb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm19 mid midb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm20 midb mid gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm21 midb mid vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xw15 mid gnd cparasitic c=2f
xw16 midb gnd cparasitic c=2f

* 3u/6u driver for the 25 ff load, and a twin that loads midb alike
xm22 out mid gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u
xm23 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
xm24 twin midb gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u
xm25 twin midb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u

.ends
