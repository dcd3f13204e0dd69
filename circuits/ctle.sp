.subckt ctle in_p in_n out_p out_n short c0 c1 c2 c3 vbn vcc vdd gnd

* input short, on when short is high
* the off capacitance (about 95 fF a side) is what the return loss can spare, and it gives about 30 ohm on at tt
xshort in_p short_g in_n vcc sg13_hv_pmos w=280u l=0.4u ng=28 ad=53p as=53p pd=291p ps=291p
xshift_short short short_on short_g vcc vdd gnd ctle_shift

* code level shifters
xshift0 c0 k0 k0_b vcc vdd gnd ctle_shift
xshift1 c1 k1 k1_b vcc vdd gnd ctle_shift
xshift2 c2 k2 k2_b vcc vdd gnd ctle_shift
xshift3 c3 k3 k3_b vcc vdd gnd ctle_shift

* first stage
* low gain (about -6 dB at dc) keeps its swing small, and the shared drop puts its output common mode at vcc - 0.4 V.
* that bounds the second pair's forward vbc on long runs and the second tails' vce at ff_cold.
xstage1 in_p in_n mid_p mid_n k0 k1 k2 k3 vbn top1 gnd ctle_stage
+ nx=2 nt=6 rl=1.27u re=2.27u cap=5u sw=8u    ; 1.5 mA a side, 100 ohm loads, 330 ohm degeneration, 38 fF lsb plate
xdrop_mid vcc top1 gnd rppd w=10u l=2.92u b=0   ; 83 ohm carries both tails, 0.25 V
xwire_top top1 gnd cparasitic c=5f
xwire_mp mid_p gnd cparasitic c=5f
xwire_mn mid_n gnd cparasitic c=5f

* second stage
xstage2 mid_p mid_n out_p out_n k0 k1 k2 k3 vbn vcc gnd ctle_stage
+ nx=2 nt=8 rl=2.42u re=0.87u cap=6.5u sw=14u   ; 2 mA a side, 175 ohm loads for the 0.35 V output common mode, 147 ohm degeneration, 63 fF lsb plate

.ends ctle

.subckt ctle_stage in_p in_n out_p out_n k0 k1 k2 k3 vbn top gnd nx=2 nt=6 rl=2.8u re=2.9u cap=4.2u sw=6u

* loads
xload_p top out_p gnd rppd w=4u l={rl} b=0      ; 4u wide for matching
xload_n top out_n gnd rppd w=4u l={rl} b=0

* pair with split tails
xpair_p out_p in_p e_p gnd npn13G2 Nx={nx}      ; two emitters keep re and rb small against the degeneration, ft about 350 GHz
xpair_n out_n in_n e_n gnd npn13G2 Nx={nx}
xtail_p e_p vbn t_p gnd npn13G2 Nx={nt}         ; nt units of 0.25 mA from vbn
xtail_n e_n vbn t_n gnd npn13G2 Nx={nt}
xdeg_tp t_p gnd gnd rppd w=1u l=0.6u b=0 m={nt} ; 200/nt ohm copies the vbn reference
xdeg_tn t_n gnd gnd rppd w=1u l=0.6u b=0 m={nt}
xwire_ep e_p gnd cparasitic c=2f
xwire_en e_n gnd cparasitic c=2f

* degeneration and binary cap bank
xdeg e_p e_n gnd rppd w=2u l={re} b=0
xbank0 e_p e_n k0 gnd ctle_bank cap={cap} sw={sw}
xbank1 e_p e_n k1 gnd ctle_bank cap={cap*1.414} sw={2*sw}  ; area and switch width double a bit
xbank2 e_p e_n k2 gnd ctle_bank cap={cap*2} sw={4*sw}
xbank3 e_p e_n k3 gnd ctle_bank cap={cap*2.828} sw={8*sw}

.ends ctle_stage

.subckt ctle_bank e_p e_n k gnd cap=4.2u sw=6u

* plates in series with the switch between them
xcap_p e_p s_p cap_cmim w={cap} l={cap}
xcap_n e_n s_n cap_cmim w={cap} l={cap}
xswitch s_p k s_n gnd sg13_hv_nmos w={sw} l=0.45u ng=2 ad={sw*0.19u} as={sw*0.34u} pd={sw+0.76u} ps={2*sw+1.36u}  ; on resistance about a tenth of the plates' reactance at 5 GHz

* bias
* 10k to gnd holds each switched node so that no plate floats while its switch is off
xbias_p s_p gnd gnd rppd w=0.5u l=19u b=0
xbias_n s_n gnd gnd rppd w=0.5u l=19u b=0
xwire_p s_p gnd cparasitic c=2f
xwire_n s_n gnd cparasitic c=2f

.ends ctle_bank

.subckt ctle_shift in out out_b vcc vdd gnd

* complement on vdd
xinv_p in_b in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; static input, minimum size
xinv_n in_b in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* cross-coupled shift to vcc
xpull_b out_b in gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; wins over the hold pmos with only vdd on its gate at ss_cold
xpull out in_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhold_b out_b out vcc vcc sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u     ; narrow and long so the pull-down wins
xhold out out_b vcc vcc sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xwire_i in_b gnd cparasitic c=2f
xwire_o out gnd cparasitic c=2f
xwire_ob out_b gnd cparasitic c=2f

* keeper
* newton starts the latch with both outputs on channels that carry almost nothing, and a lone
* shifter with its input low then needs gmin stepping at ss_hot. the resistor gives out a dc path.
xkeep vcc out gnd rppd w=0.5u l=197u b=0    ; 100 kohm, 25 ua only while out is low, which holds it under 0.12 V

.ends ctle_shift
