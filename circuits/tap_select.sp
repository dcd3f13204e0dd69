.subckt tap_select ev_p ev_n od_p od_n ck_p ck_n h2_p h2_n h3_p h3_n vbn vcc vdd gnd

* h2 takes od while ck_p is high and ev while it is low
xh2 od_p od_n ev_p ev_n ck_p ck_n h2_p h2_n vbn vcc gnd tap_select_mux

* hold latches, each opaque while its own phase's decision is updated
xel ev_p ev_n ck_n ck_p evl_p evl_n vbn vcc gnd tap_select_latch
xol od_p od_n ck_p ck_n odl_p odl_n vbn vcc gnd tap_select_latch

* h3 takes ev_late while ck_p is high and od_late while it is low
xh3 evl_p evl_n odl_p odl_n ck_p ck_n h3_p h3_n vbn vcc gnd tap_select_mux

* wire loads between cells
xwep ev_p gnd cparasitic c=5f
xwen ev_n gnd cparasitic c=5f
xwop od_p gnd cparasitic c=5f
xwon od_n gnd cparasitic c=5f
xwcp ck_p gnd cparasitic c=5f
xwcn ck_n gnd cparasitic c=5f
xwlp evl_p gnd cparasitic c=5f
xwln evl_n gnd cparasitic c=5f
xwmp odl_p gnd cparasitic c=5f
xwmn odl_n gnd cparasitic c=5f

* start state
* With the clock parked (ck_p high) the ev latch holds, and the summer's tap
* followers on h2 and h3 start far off without a level to start from, so the
* whole lane then finds no operating point in one pass. Every output starts
* at one, as the quad's select loop does.
.nodeset v(evl_p)={vcc} v(evl_n)={vcc-0.2} v(odl_p)={vcc} v(odl_n)={vcc-0.2}
.nodeset v(h2_p)={vcc} v(h2_n)={vcc-0.2} v(h3_p)={vcc} v(h3_n)={vcc-0.2}

.ends tap_select

* 2:1 mux, a passes while s_p is high
.subckt tap_select_mux a_p a_n b_p b_n s_p s_n out_p out_n vbn vcc gnd
xrl1 vcc out_p gnd rppd w=2u l=1.32u b=0 $ 206 ohm, 0.20 v swing at 0.97 ma
xrl2 vcc out_n gnd rppd w=2u l=1.32u b=0
xqa1 out_n a_p ea gnd npn13G2 Nx=1 $ 1 ma when on, near peak ft
xqa2 out_p a_n ea gnd npn13G2 Nx=1
xqb1 out_n b_p eb gnd npn13G2 Nx=1
xqb2 out_p b_n eb gnd npn13G2 Nx=1
xqs1 ea s_p tail gnd npn13G2 Nx=2 $ 0.25 ma an emitter at balance, as the tail
xqs2 eb s_n tail gnd npn13G2 Nx=2
xqt tail vbn tailr gnd npn13G2 Nx=4 $ 1 ma, 50 ff a side at 206 ohm
xre tailr gnd gnd rppd w=4u l=0.6u b=0
xwa ea gnd cparasitic c=2f
xwb eb gnd cparasitic c=2f
xwt tail gnd cparasitic c=2f
.ends tap_select_mux

* latch, transparent while t_p is high
.subckt tap_select_latch d_p d_n t_p t_n q_p q_n vbn vcc gnd
xrl1 vcc q_p gnd rppd w=2u l=1.84u b=0 $ 274 ohm, 0.20 v swing at 0.73 ma
xrl2 vcc q_n gnd rppd w=2u l=1.84u b=0
xqd1 q_n d_p ea gnd npn13G2 Nx=1
xqd2 q_p d_n ea gnd npn13G2 Nx=1
xqh1 q_n q_p eb gnd npn13G2 Nx=1 $ loop gain about 3.5 at 0.2 v swing
xqh2 q_p q_n eb gnd npn13G2 Nx=1
xqs1 ea t_p tail gnd npn13G2 Nx=2 $ same clock load as the muxes
xqs2 eb t_n tail gnd npn13G2 Nx=2
xqt tail vbn tailr gnd npn13G2 Nx=3 $ 0.75 ma, drives only the h3 mux
xre tailr gnd gnd rppd w=3u l=0.6u b=0
xwa ea gnd cparasitic c=2f
xwb eb gnd cparasitic c=2f
xwt tail gnd cparasitic c=2f
xwqp q_p gnd cparasitic c=2f
xwqn q_n gnd cparasitic c=2f
.ends tap_select_latch
