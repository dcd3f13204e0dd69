Design review
=============

The plan of the slice was read before design work by reviewers who had only
the specification and the plan, and a second reading raised three more cases
(C1 to C3). Each finding below names the failing case, its severity, the fix
that the design carries, and the run or test that covers it now. Where the
covering part is not built yet, the part is named and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Bench sources that start at their first bit charge the AC-coupling
       capacitors at the operating point, about 385 mV of offset at the pad
       against a cursor of ±125 mV.
     - blocks the PRBS and eye rows
     - Every AC-coupled bench source (data and clock) starts at the mean of
       its pattern over whole periods and steps into it. Data coupling is
       10 nF a side.
     - The lane prints the mean differential at the pad and at the clock
       input over the settling and the compared bits, and rows
       ``lane_pad_offset`` and ``lane_clock_offset`` hold it to 2 mV at
       every corner. Bench ``wander`` (31 ones and 31 zeros through the
       14 dB stripline and the 10 nF coupling, against a 10 µF reference
       run) holds the wander at the summing node to 2 mV (row ``wander``):
       0.65 mV at tt on the repaired summer, 1.30 mV at ss_cold and
       ff_cold and 1.09 mV at ss_hot on the summer before its repair.
   * - R2
     - The input short leaves 15 to 35 % of a live signal at the summer, so a
       trim search with the far end sending finds the data's 50 % point.
     - blocks offset and settling in use
     - Calibration needs a quiet far end (electrical idle), stated in the
       datasheet. The short is an sg13_hv_pmos sized against the return
       loss row. The offset bench holds rx_pad and the CTLE with its short.
     - The short's attenuation was measured on the CTLE's own AC deck (34 %
       passed at tt, 42 % at ss_hot). The ``ctle`` bench that prints
       ``short_attenuation_db`` at every corner, the offset bench and the
       model case with a live far end are not built yet.
   * - R3
     - LMS dither across a major carry of a binary DAC swings the threshold
       through zero or full scale for the bit skew.
     - blocks BER and PRBS in tracking
     - DAC magnitudes are segmented at the ports (binary LSB and fifteen
       thermometer lines), so the decode sits before the register bank
       (C1). CTLE bank nodes carry bias resistors. The CTLE code is frozen
       after adaptation.
     - ``tests/test_codes.py`` shows that a step of one switches at most two
       lines. Bench ``dac_step`` steps 15 to 16, -1 to 0 and 0 to 1 with 0
       and 200 ps of skew in both orders. On a summer tap the glitch is
       0.93 LSB at tt, 0.91 at ss_hot, 1.07 at ss_cold and 0.98 at ff_cold;
       on the h1 idac it is 3.7 to 8.8 LSB, because its code lines lack the
       summer's RC. Both misses stand in ``signoff/pending``.
   * - R4
     - The error slicer's strobe crosses about 1 to 2 ns of CMOS delay, so
       temperature moves the sampled bit after align.
     - blocks tracking over temperature
     - The gate is enabled by a decode of the CML dividers at the position
       code and armed by ``arm``, a pulse of one ck125 period that
       demux_cmos starts at the middle ck125 edge of the strobe and the
       error slicer retimes on dv4 (C2).
     - The error slicer's own deck at tt gave the same sampled position for
       arm delays of 200, 300, 400 and 600 ps, for all four position codes
       (16 words), and at ss_cold for two codes (8 words). Bench
       ``strobe_sweep`` (err_slicer, demux_cml, c2mos and demux_cmos, the
       strobe 0.5, 1.2 and 1.9 ns after ck312) gives no change of the
       sampled index and no runt pulse at ss_cold and ff_cold. The logic
       case that moves the error sample by 2 UI is in the logic bench.
   * - R5
     - The error slicer's clock passes a gate that the data slicers' clocks
       do not, 6 to 18 ps of skew, so LMS sets h1 5 to 10 mV off.
     - degrades margin
     - All five slicers are clocked from ckq through identical gates (the
       quad's always enabled).
     - Bench ``timing_sweep`` finds each slicer's 50 % capture instant at
       the summing node. The spread is 3.10 to 4.74 ps at the four corners
       against 2 ps, and row ``capture_spread`` stands in
       ``signoff/pending``. The odd slicers capture 2 to 3 ps late, and the
       ±h1 slicers of a phase differ by up to 2.2 ps; the cause is not
       traced.
   * - R6
     - A CTLE bench loaded by the summer alone saturates the summer, so the
       boost it reports is meaningless.
     - blocks ctle_boost as planned
     - Every block in a bench is loaded by its next stage. The lane holds
       every block, and the summer's loads sit in the quad.
     - The lane bench. The ``ctle`` bench with summer, quad and error slicer
       as load is not built yet.
   * - R7
     - A conditioned-eye target of 100 mV implies 125 mV of residual ISI,
       against 18.5 mV rms for all impairments at 19.5 dB of SNR.
     - blocks the SNR row
     - Residual ISI is budgeted at 13 mV rms (tt) and 15 mV (worst corner),
       with conditioned-eye targets of 200 mV and 165 mV.
     - The link model and its SNR known-answer test are not built yet.
   * - R8
     - At ff_cold the CTLE zero moves up by a quarter, so 12 dB at tt gives
       about 10.1 dB.
     - blocks ctle_boost at ff_cold
     - The top code is sized for 14 dB at tt and 11 dB or more at ff_cold.
     - The CTLE's AC deck gave 14.3 dB at tt and 13.5 dB at ff_cold. The
       ``ctle`` bench at four corners is not built yet.
   * - R9
     - A CML tail or the CTLE input pair can exceed the kit's vce_max of
       1.6 V at ff_cold.
     - degrades reliability
     - Tail and load drops are sized against 1.6 V at ff_cold. Every deck
       sets ``.option warn=1`` with enough ``maxwarns`` that no report is
       dropped.
     - Row ``lane_soa`` holds the count of reports to zero at all four
       corners. The CTLE's 31-bit run at 800 mVppd was run at ff_cold on its
       own deck (no report); the same run as part of the ``ctle`` bench is
       not built yet.
   * - R10
     - The logic's 16-word majority search in transient costs hours a
       sample.
     - blocks the offset rows and CI
     - The offset bench bisects each trip point at its own latch output and
       applies the search rule with one decision a step.
     - Bench ``offset`` finds static trip points with the clock held in
       track, applies the search rule to decisions at a few codes and reads
       one clocked staircase. It costs about 175 CPU seconds a sample
       against the plan's 60 (design notes, Offset bench).
   * - R11
     - The energy budget left out about 28 mW.
     - degrades margin on the energy row
     - Budget corrected to 150 mW (15 pJ/bit).
     - The lane prints energy by block at every corner, and row ``energy``
       holds the total at tt.
   * - C1
     - With binary code ports the thermometer decoder sits after the
       register bank, so 200 ps of skew on a carry (15 to 16) drops the h1
       threshold to zero or lifts it to full scale for up to two UI.
     - blocks errors in tracking
     - The idac and the summer's tap DACs take the segmented lines
       themselves (``s``, ``m0``, ``t1`` to ``t15``). The logic will decode
       before its register bank.
     - ``tests/test_codes.py``. On the summer's own deck, 200 ps of skew
       across the 15 to 16 carry of a tap moved the summing node at most
       0.87 LSB beyond the end values, and a sign flip at zero magnitude
       1.0 LSB. Bench ``dac_step`` now runs both DACs (R3).
   * - C2
     - With only ck312 in the logic, which of the eight groups of a word the
       error slicer samples depends on CMOS delay.
     - blocks tracking over temperature
     - demux_cmos takes the strobe and makes ``arm`` from its own /4 state,
       and err_slicer retimes ``arm`` on dv4 (R4).
     - The strobe-delay sweep bench is not built yet.
   * - C3
     - Training starts on an idle line, because nothing tells the sequencer
       that the far end has started to send.
     - blocks training in use
     - The sequencer waits after calibration for a host command that data
       is present. The logic bench starts the transmitter well after
       calibration and gives the command later.
     - The logic bench's cases normal_training and late_data_present (data
       present 1,000,000 UI after the far end starts) pass (bench logic at
       tt, commit 734e3ec).
   * - L1
     - Every deck's operating point opened with VBIC's NaN line at the first
       Newton step and was rescued by gmin or source stepping, and the whole
       lane found none at any corner.
     - blocks every lane row
     - Each block has an operating-point deck with its drivers and loads.
       Nodes that Newton's start leaves on MOS channels alone get a DC path
       or a start at their designed level (bias loop, CTLE shifters, idac
       and summer-tap sign pairs with keep-alives at code zero, CMOS
       registers at their reset state). The clock buffer carries a built-in
       offset, so an idle clock parks every latch in a defined state, and
       the latches, dividers and registers start at their parked levels. At
       125 °C ngspice starts every npn13G2 far forward, which no block
       change reaches. The summer's taps apply the sign with an HBT quad
       on the tap pair's collectors, so no emitter rests on a MOS switch,
       and equal bleeds keep the idle side on a DC path.
     - Rows ``op_*_stepping``, ``ctle_stepping``, ``return_loss_stepping``,
       ``summer_stepping`` and ``lane_stepping`` count the stepping lines in
       each log. Every deck that holds the summer gives none at tt, ss_cold
       and ff_cold, and an op-only copy of the lane deck converged in one
       pass there. The tap's start rests on nodesets with a narrow window
       (design notes, Summer repairs), and ss_hot stays open for the
       simulator. The characterisation decks of bench ``model`` still step
       at ss_cold and ff_cold (row ``model_stepping``).
   * - L3
     - A DAC at code zero leaves its sign pair's emitters without a DC
       path: a drifted node in silicon, a near-singular row in ngspice.
     - degrades tracking, blocks convergence
     - The idac carries a keep-alive of an eighth of an LSB through the
       selected sign transistor. The summer's taps carry a 275 kΩ
       keep-alive and equal collector bleeds.
     - ``op_idac`` prints ``zero_lsb`` of 0.12 to 0.15 LSB at tt, ss_cold
       and ff_cold, and ``op_summer`` runs code 0. Bench ``dac_step`` steps
       0 to 1 on both DACs (R3).
   * - L4
     - The summing node carried a 641 mV conditioned eye. The summer's
       1 dB point was 305 mV at its input, against 449 mV of CTLE output
       at the top code.
     - blocks model agreement
     - The summer's main pair is degenerated by 200 Ω in place of 85 Ω at
       the same 4.5 mA, and the model passes the summer's measured
       large-signal transfer.
     - Bench ``summer``, row ``summer_compression``: 610, 685, 651 and
       545 mV of 1 dB point against 451, 450, 550 and 420 mV of CTLE
       output (tt, ss_hot, ss_cold, ff_cold).
   * - L5
     - h0 of 320 mV or more put the data level beyond the error threshold's
       0 to 300 mV.
     - blocks settling and every adapted row
     - The summer's gain is 0.8 in place of 1.49.
     - Bench ``summer`` prints h-1 to h3 from a lone bit at CTLE codes 8
       and 15: h0 at code 8 is 164, 161, 195 and 159 mV (tt, ss_hot,
       ss_cold, ff_cold), but at code 15 h0 - h1 reaches 370 mV at ss_cold.
       Bench ``model`` prints each level against its DAC's full scale, and
       row ``model_levels`` holds the worst under 80 %.
   * - L7
     - A static trip point found with the clock held misses kickback,
       clock-gate feedthrough and latch memory.
     - blocks the meaning of ``offset_trimmed``
     - Static trip points with the clock held in track give the search
       rule's codes, and one clocked 1 mV staircase at those codes is read
       at each slicer's latch output.
     - Bench ``offset`` at tt: 8.5 mV nominal. With the short on, the CTLE
       and the summer give the summing node about 40 mV rms of offset in
       mismatch, beyond the trim range in four of nine samples, and ngspice
       stops most samples' staircases in the error slicer's trim DAC.
       ``offset_trimmed`` stands in ``signoff/pending``.
   * - L2
     - At ff_cold, and at tt with a 20 ps step limit or KLU, the lane's
       transient stops soon after the clocks start, with NaN in the
       solution and timestep too small in an HBT (the bias replica, the
       error path's CML-to-CMOS converter).
     - blocks the lane rows at ff_cold, and a larger step limit
     - Open. The vbn loop is ruled out (the bias nodes move less than 1 mV
       up to the failure). The failure needs the clock buffer driving the
       quad's four slicer gates and is reproduced on a deck of bias, clock
       buffer and quad; no circuit change has cleared it yet.
     - The lane rows at ff_cold in ``signoff/pending``. With the summer
       repaired the whole tt lane stops the same way at 14.85 ns (design
       notes, Lane stop at tt after the summer's repair).
   * - L6
     - The summer, demux_cml and the error slicer came in over their
       budgets, and the slice at about 15.5 pJ/bit kept little margin.
     - degrades margin on the energy row
     - The summer's repair lowered it from 7.8 to 6.84 mA at full taps, and
       the latch demultiplexer took demux_cmos from 0.27 to 0.09 pJ/bit.
     - The lane prints energy by block: 15.60 pJ/bit at tt and 14.11 at
       ss_cold on commit 77d0dfe (outside signoff's cap). The item
       ``budgets`` in ``signoff/pending`` lists the blocks still over.
   * - L8
     - CI has 120 minutes and a later machine may have two cores, so a
       whole sign-off run should stay under 200 CPU minutes.
     - blocks CI on a smaller machine
     - Open. The lane alone takes up to 45 minutes a corner at its cap,
       the offset bench about 3 CPU minutes a sample for 30 samples, and
       the model benches up to their 30-minute cap at ss_hot, so the whole
       run is well over 200 CPU minutes. ``signoff run -j 2`` has not been
       timed.
     - Every command bench prints its CPU seconds.
   * - L9
     - A bench without an operating point spent over 20 minutes in
       stepping (the lane at ss_cold, the ctle bench at ss_hot).
     - blocks CI's time
     - The lane at ss_cold now starts in one Newton pass. At ss_hot the
       lane and the model benches still step until their caps, which bound
       CI's time.
     - The caps of the lane (45 minutes) and the other benches (30).
   * - L10
     - The plan's CPU budget took the lane at about one CPU second a bit.
       The whole transistor lane at tt took 4.6 (5,559 CPU seconds for
       1,200 bits), so even the specification's least of 1,100 bits needs
       about 90 CPU minutes a corner, and ss_cold runs five times slower
       still. In a whole sign-off run on a shared machine the tt lane got
       under half a core, so the lane at four corners does not fit the
       plan's 200 CPU minutes or CI's 120 minutes.
     - blocks every lane row in CI
     - demux_cmos captures its bits in phase latches (862 transistors
       against 2,244), 40 % less lane CPU side by side. The ss_cold
       slowdown came from the kit's flip-flops at -40 °C and is gone. The
       lane costs 2.2 CPU seconds a bit at tt and 3.1 at ss_cold, against
       the plan's one. KLU fails at the first step, and a 20 ps step limit
       meets L2. The bench already simulates the least number of bits that
       the specification allows.
     - The lane bench prints its CPU seconds. Bench ``cmos_timing`` holds
       the demultiplexer's margins at every corner. The whole tt and
       ss_cold lanes ran to the end outside signoff's cap in 41 and 58 CPU
       minutes (commit 77d0dfe); every lane row stands in
       ``signoff/pending``.


Second round
------------

The review of the second round (the logic, the model, the repaired summer
and the review benches) read the CI run of commit fdc49c7 and traced the
lane's stops and the hot corner's start in instrumented ngspice runs. Its
findings M1 to M13 follow. M5 to M8 and M10 to M12 come with the offset, thermal
memory and clock repairs and stand open here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - CI regenerated the stripline and compared its printed digits with
       the committed netlists. On a machine with another CPU and OpenBLAS
       kernel six values differ in the sixth digit.
     - blocks landing on another machine
     - ``benches/channel/compare.py`` compares the regenerated netlists
       with the committed ones, element values within 1e-4 and a comment's
       figures within one unit of their last digit. The channel bench's
       figures remain the check of the line itself.
     - ``tests/test_channel_compare.py``: a changed last digit passes, a
       1 % change of an element or of the T line's delay fails, a renamed
       node, a missing line or a missing netlist fails.
   * - M2
     - At a 10 ps step limit Newton diverged on steps spanning a latch's
       regeneration and the lane stopped (tt at 14.85 ns, ff_cold at
       1.25 ns), and 10 ps was 3 to 4 ps off the converged ev/od delay.
     - blocked every lane row at tt and ff_cold
     - The lane and every other transient deck with a regenerating latch
       run at 5 ps. The timing sweep and the characterisation's timing
       deck, which give capture instants and the model's sampling
       instants, run at 2 ps.
     - ``tests/test_steps.py`` holds each deck's limit. Each deck was run
       once at half its step (design notes, Lane step and cost; Step
       limits of the latch decks): the lane's CMOS output edges moved
       0.49 ps at most and its summing node 2.9 mV over 290 bits at tt,
       every other deck 0.6 ps or less with the same decisions.
   * - M3
     - At 125 °C ngspice's VBIC starts every junction at a limit from the
       untempered IS, so every HBT deck stepped, op_err_slicer found no
       operating point and bench model overran its cap.
     - blocked every model row at ss_hot
     - Above 27 °C every op deck and every single DC point of the
       characterisation ends a temperature ramp. Every other deck of the
       characterisation (ac, noise, transient, each dc sweep at its own
       codes and first input) starts from a ramp of its own netlist: a
       nodeset on every node at the ramp's last point and every HBT
       started off (``welsor/warm.py``).
     - The twelve op decks gave no stepping line at ss_hot and
       op_err_slicer finds its operating point (design notes, Hot corner
       start and characterisation operating points). op_quad steps at the
       ramp's 27 °C start since the quad's start changed (design notes,
       Quad start against the codes). Bench model at ss_hot finished in
       24.5 minutes on commit c68f69b with 1,416 CPU seconds of
       characterisation and 19 stepping lines, all at ramps' 10 °C starts,
       and met its settling, error, SNR, BER and levels rows there (design
       notes, Warm start at the hot corner). The whole lane keeps its own
       operating point at 125 °C, because a ramp of the lane deck steps
       longer than that. Open for the lane, whose cost blocks it (M4).
   * - M4
     - The lane cost 9.5 ms an iteration and 76 iterations a bit at
       10 ps, more at 5 ps. The CMOS demultiplexer's 862 MOS cost as much
       as the rest of the lane, and the PWL clock's corners added a third
       of the time points.
     - blocks CI's time
     - demux_cmos captures in hand-drawn transmission-gate latches behind
       hand-drawn window gates (510 MOS). The bench clock is a tanh of a
       sine with 25 ps edges, without corners, and the transmitter a B
       source over the same PWL points, which sets no breakpoints. The lane
       bench characterises two decks at a time and builds the model
       meanwhile. The lane prints ``newton_iterations``.
     - 150 tt bits: 17,060 iterations with the PWL clock, 14,676 with the
       new one. 23.3 against 18.5 ms an iteration side by side with the
       old demultiplexer. In the CI run of commit 5bf98ad the lane's
       transient took 112,573, 143,306 and 148,654 iterations and 3,001,
       3,091 and 3,145 CPU s at tt, ss_cold and ff_cold on a machine
       loaded eight deep, over the 25 CPU minutes sought at tt, which need
       13 ms an iteration or less. On commit 898f10b, at the present codes,
       the transients at tt, ss_cold and ff_cold had run about 57 to 61 CPU
       minutes at a load of six to seven when the bench reached its
       70-minute cap (design notes, Warm start at the hot corner). On
       commit e22aff7 (signoff sim with the cap raised) the transmitter
       without breakpoints cut 8.5 % of the iterations, and the whole lanes
       took 104,494, 133,220 and 136,780 iterations and 3,723, 4,474 and
       4,559 CPU s at tt, ss_cold and ff_cold, 33 to 36 ms an iteration.
       An iteration costs 43.6 ms on this machine with nothing else
       running. In the CI run of commit 1eadf1d the lane's transient took
       103,587, 132,587 and 136,155 iterations and 3,365, 4,144 and 4,246
       CPU s at tt, ss_cold and ff_cold (31 to 33 ms an iteration), so the
       25 CPU minutes at tt are out of reach on this machine by a factor of
       about two. With the lane's cap at 85 minutes those three lanes ended
       within the sign-off, which took 101.4 minutes, and the ss_hot lane,
       whose own operating point needs true gmin stepping, reached the cap
       (design notes, Lane cost on the sign-off machine). Open.
   * - M5
     - The CTLE and summer give the summing node about 40 mV rms of path
       offset with the short on, against ±47 mV of slicer trim.
     - blocks offset_trimmed
     - Open, with the offset, thermal memory and clock repairs.
     - ``offset_trimmed`` in ``signoff/pending``.
   * - M6
     - A slicer's hold pair heats with its decisions and moves the
       clocked trip point by up to 8 mV.
     - blocks offset_trimmed
     - Open, with the offset, thermal memory and clock repairs.
     - ``offset_trimmed`` in ``signoff/pending``.
   * - M7
     - The five slicers capture up to 6.6 ps apart, partly from the clock
       buffer's 4:3 emitter ratio.
     - degrades LMS and the eye
     - Open, with the offset, thermal memory and clock repairs. The quad's start still relies on that ratio parking
       ck_p high (design notes, Quad start at any codes).
     - ``capture_spread`` in ``signoff/pending``: 4.60, 5.17, 2.95 and
       6.60 ps at tt, ss_cold, ff_cold and ss_hot at 2 ps.
   * - M8
     - A one-LSB step of an h1 threshold idac glitches 3.7 to 9 LSB.
     - degrades tracking
     - Open, with the offset, thermal memory and clock repairs.
     - ``dac_step_idac`` in ``signoff/pending``.
   * - M9
     - The pending list repeated one paragraph in ten rows and held
       statements that were no longer true.
     - degrades honesty
     - One line a row: the corner, the figure, the run and the design
       notes' section.
     - ``signoff/pending``, checked against the CI run of commit 1eadf1d,
       in which every failing item is pending and every pending row has a
       failing item.
   * - M10
     - Trims sized at four sigma at tt are too narrow hot and for the
       bound of 30 samples.
     - blocks offset_trimmed in use
     - Open, with the offset, thermal memory and clock repairs.
     - ``offset_trimmed`` in ``signoff/pending``.
   * - M11
     - A path trim calibrated by one slicer leaves the others to cancel
       the difference.
     - blocks calibration
     - Open, with the offset, thermal memory and clock repairs.
     - ``offset_trimmed`` in ``signoff/pending``.
   * - M12
     - Without its built-in offset the clock buffer's random offset skews
       the two phases by up to 1.5 ps.
     - degrades LMS and the eye
     - Open, with the offset, thermal memory and clock repairs.
     - ``capture_spread`` in ``signoff/pending``.
   * - M13
     - With the clock at its mean at the operating point the CML
       dividers' phase was left to the solver.
     - degrades the lane's first bits
     - The ÷2 and ÷4 latches of demux_cml take the lane's rst_n through
       an inverter and a level shifter to vcc, and a clear switch on each
       latch takes its whole tail current while the reset is asserted.
       The thermal settling before clocked measurements comes with the thermal
       memory repair (M6).
     - op_demux_cml, op_clk_buf and op_quad converge in one pass at tt,
       ss_cold and ff_cold with the dividers cleared. After release the
       first ck125 and ck312 edges follow the same clock edges at all
       three corners, and bench strobe_sweep meets its rows there (design
       notes, CML divider reset).
