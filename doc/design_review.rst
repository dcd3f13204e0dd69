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
       every corner. The 31-ones, 31-zeros wander bench is not built yet.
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
       lines. The DAC step bench with 200 ps of skew is not built yet.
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
       (16 words), and at ss_cold for two codes (8 words). The strobe-delay
       sweep bench with the real demultiplexers is not built yet.
   * - R5
     - The error slicer's clock passes a gate that the data slicers' clocks
       do not, 6 to 18 ps of skew, so LMS sets h1 5 to 10 mV off.
     - degrades margin
     - All five slicers are clocked from ckq through identical gates (the
       quad's always enabled).
     - The timing-sweep bench of the five capture instants is not built yet.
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
     - The offset bench is not built yet.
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
       1.0 LSB. The same step on the idac is not run yet.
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
       change reaches.
     - Rows ``op_*_stepping``, ``ctle_stepping``, ``return_loss_stepping``
       and ``lane_stepping`` count the stepping lines in each log. The
       summer's deck (and the quad's, which holds it) still steps at
       ff_cold, and ss_hot stays open for the simulator (design notes,
       Operating points).
   * - L10
     - The plan's CPU budget took the lane at about one CPU second a bit.
       The whole transistor lane at tt took 4.6 (5,559 CPU seconds for
       1,200 bits), so even the specification's least of 1,100 bits needs
       about 90 CPU minutes a corner, and ss_cold runs five times slower
       still. In a whole sign-off run on a shared machine the tt lane got
       under half a core, so the lane at four corners does not fit the
       plan's 200 CPU minutes or CI's 120 minutes.
     - blocks every lane row in CI
     - Open. The CMOS demultiplexer is about half of the device load
       (design notes, Simulation cost), so a leaner register set there
       gains at most a factor of two, and the rest must come from fewer
       Newton iterations a time point (three to four now) or fewer devices
       in the lane. The bench already simulates the least number of bits
       that the specification allows.
     - The lane bench prints its CPU seconds at every corner. Every lane
       row stands in ``signoff/pending`` with the figures of the tt run
       made outside signoff's cap.
