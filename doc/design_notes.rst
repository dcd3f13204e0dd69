Design notes
============

Each note records a failure met while the slice was designed, with its cause
and the fix that the design now carries.

Channel
-------

Ladder too coarse
   A first ladder of 12 sections of 10 ps, with branch values taken straight
   from the per-metre laws, was 1.3 dB off at 5 GHz and 43 dB off at
   20 GHz, because the section cutoff was too low for a ladder that carries
   so little delay. The generator now uses 5 ps sections and fits every
   branch weight to the exact line's loss.

Negative dielectric weights
   A linear fit of the dielectric branches that also forced the imaginary
   part to zero gave negative conductances. The fit now takes the real part
   only and works on the logarithm of each weight.

Bench sources
-------------

Transmitter mean
   The transmitter first started at the mean of all the bits it sends, which
   is not the mean of a whole PRBS-7 period. The coupling capacitors then
   held 3 to 4 mV of offset at the pad. It now starts at the mean over whole
   periods, and the pad's mean is taken over whole periods too.

Stand-in bias
   The behavioural bias stand-in first set vbn to 1.0 V, which ran the
   transistor clock buffer's tails far above their current and drove its
   output pairs past vce_max. The stand-in now sets 0.87 V, the transistor
   bias block's value at tt.

rx_pad and CTLE
---------------

DC gain
   The first cut gave −3.6 dB of DC gain, because the estimate left out
   about 23 Ω a side of emitter and base resistance. The degeneration was
   reduced.

Stage-2 tail past vce_max
   In a 31-bit run at 800 mVppd the second stage's tail reached 1.644 V at
   ff_cold (71 reports), because its emitters follow the first stage's
   output towards vcc − Vbe. A shared drop resistor now lowers the first
   stage's output common mode.

Forward Vbc on long runs
   Settled long runs gave 0.31 to 0.35 V of forward Vbc, because the first
   stage swung too far from too high a common mode. Gain moved to the second
   stage, and the first has 100 Ω loads behind the shared drop.

SOA count cut short
   ngspice stops printing vce_max reports after five by default, so a count
   read 5 where there were 71. Every deck sets ``maxwarns``.

Summer
------

Tap pair Vce
   A tap pair behind one emitter follower sits two Vbe under vcc and reached
   about 1.7 V of Vce at ff_cold. A sign buffer now regenerates the tap data
   0.3 V under vcc.

Cell scaling
   Cells drawn as one w = 8 µm device gave 32 % more current than eight
   reference units. Every cell is now made of w = 1 µm, l = 1 µm units in
   parallel.

Sign-buffer tail
   An HBT tail under the sign buffer had 0.38 V of forward Vbc at ss_cold.
   It is an NMOS tail on vbm.

vbm disturbed by sign changes
   Switching the gate of the sign buffer's tail dumped about 0.9 pF onto vbm
   at every sign change. The gate now stays on vbm and the current is
   steered at the drain.

Carry glitch
   At the 15 to 16 carry the glitch was 6.8 LSB, from cell drains charging
   through fast switches. An RC of 0.5 ns on each code line brings it to
   0.87 LSB.

Quad
----

Level-B window
   A clock level made only of a resistor times a current moved with the
   resistor corner and closed the window, with master clock devices at
   0.34 V of forward Vbc at ff_cold and tails saturating at ss_cold. A bleed
   now makes a third of the drop a resistor ratio.

Select-shift sink
   The sink of the select level shift reached 1.675 V of Vce at ff_cold. A
   2 kΩ resistor in its collector holds it under 1.6 V.

Hold-latch clocks
   Hold latches clocked straight from ck saw 0.305 V of forward Vbc on data
   edges, and the gate delay fell off the loop budget. Each hold latch now
   has its own copy of the slicer's gate.

Loop at ss_hot
   Clock-to-Q of 40 ps and a mux delay of 29 ps failed at a 70 ps UI at
   ss_hot. The mux now runs at 1 mA and the slave latch at 0.75 mA.

Clock buffer and tap select
---------------------------

Tail collectors
   The first clock buffer netlist joined each tail collector to a net of its
   own rather than the pair's emitters, so the tails saturated and the
   outputs sat at vcc.

Level B between corners
   With the input stage at the full level-B drop, the output pair's
   on-state Vbc passed 0.3 V at ss_cold, and a smaller drop pushed the output
   tails past it. The input stage uses a 0.65 V drop and a 0.16 V swing.

Error slicer and demultiplexers
-------------------------------

Slicer copy across files
   The error slicer first instantiated the quad's own slicer cell from
   quad.sp. The sign-off tool reads each block's file on its own and
   refused the reference, so err_slicer.sp holds a renamed copy, and
   ``tests/test_circuits.py`` checks that the copy equals the quad's cell
   line for line.

Error slicer operating point
   A cascode base tied straight to vcc drove Newton to huge base currents and
   NaN. A 2 kΩ base resistor fixed it.

Odd word one bit early
   The odd bits of the CML demultiplexer first grouped one bit early. The odd
   first stage now runs on the inverted ÷2 clock and the ÷4 divider on the
   even one.

ck125 off centre
   ck125 first rose 88 ps early in the outputs' valid window. A retiming
   latch on the ÷2 clock brings it within ±30 ps.

Bias, idac and CMOS demultiplexer
---------------------------------

Bias replica Vce
   The replica's collector tied straight to the follower's base gave about
   1.8 V of Vce. A 2 kΩ drop fixed it, and the follower's collector carries
   600 Ω for ff_cold.

Bias mirror accuracy
   With the sink cascode's gate at vdd, the sink drain sat at 0.25 V against
   0.49 V on the reference, and the tail came out 12 % low at ss_cold. An HV
   diode stacked in the reference matches the two drains, which is why the
   iref pin sits at 1.2 to 1.45 V.

idac switch width
   A 1 µm HV switch could not pass 2 µA at ss_cold with its gate at vdd,
   because the HV threshold is about 0.8 V there. It is 4 µm a unit.

arm at ss_cold
   A rising-edge arm register saw the falling-edge divider's decode only half
   a cycle after it moved. The register moved to the falling edge, so arm now
   starts on a falling edge of ck125.

Hold margin of the CMOS demultiplexer
   The ck125 tree's delay (213 ps at tt) left about 175 ps of hold at
   ss_cold. Two buffers on each data input centre the sampling window again.

Operating points
----------------

Every deck must reach its operating point in one plain Newton pass. Each
block has an operating-point deck of its own (``benches/op``) with its
drivers and its next stage, and each deck's log is counted for NaN,
gmin-stepping, source-stepping and singular-matrix lines.

Newton's start
   Newton starts with every node at 0 V and every VBIC junction at Vcrit,
   about 0.9 V at 27 °C, so every npn13G2 starts at several milliamperes. A
   node whose only DC paths at that start are MOS channels or current
   sources (an emitter on a MOS tail, a current into a MOS diode, a DAC's
   common node at code zero) is thrown volts away by the first step. The
   HBT's self-heating node then runs away and the NaN line appears, or a
   40 kΩ rppd is driven to kilovolts, where it no longer conducts, and the
   matrix goes singular.

Start at 125 °C
   ngspice computes each VBIC junction's Vcrit from the 27 °C saturation
   current and the thermal voltage at the device temperature. At 125 °C that
   gives about 1.2 V, where the temperature-scaled saturation current
   carries hundreds of amperes. A single npn13G2 with every terminal on an
   ideal source then needs gmin stepping at 75 °C and above, with or
   without self-heating and with nodesets on its terminals. No change to a
   block reaches this, so every deck with an HBT is rescued by stepping at
   ss_hot, and those rows stay open with a reason that names the simulator.

Bias start
   At 0 V the reference stack takes none of the 100 µA and the PMOS mirror
   is fully on, so the first step drove sense far off and the follower's
   thermal node to NaN. Nodesets on iref, reference, vbm, mirror, sense and
   vbn at their tt levels give a plain pass in 11 to 17 iterations at tt,
   ss_cold and ff_cold. Every DC level stays within 3 µV of the rescued
   solution. The vbn loop, loaded like the lane (228 tail emitters), has 59
   to 65 degrees of phase margin at the four corners, so it was left as it
   is.

CTLE level shifters
   The code and short level shifters are cross-coupled HV latches whose
   outputs reach a supply only through MOS channels, and a lone shifter
   with its input low needed gmin stepping. A 100 kΩ rppd from vcc to each
   shifter's output gives the latch a DC path for 25 µA while the output is
   low. No bench figure moved.

idac sign pair
   At code zero every cell was off and the sign pair's emitters had no DC
   path. A keep-alive of an eighth of an LSB now flows through the selected
   sign transistor at every code, which makes each step across zero a
   quarter LSB larger and keeps the DAC monotonic. Nodesets start both bases
   at the on level and common 0.95 V below, and a 2 kΩ/unit emitter
   resistor lets any start of common from 1.0 to 1.25 V converge.

Summer tap
   At code zero the cascode and the tap pair had no DC path, and the sign
   buffer's emitters and tail drain sat only on MOS channels. A 275 kΩ
   keep-alive (an eighth of an LSB) biases the tap at every code, the
   emitter keepers are resistors, and a nodeset starts the tail drain at
   0.57 V. The nodeset works only from 0.56 to 0.58 V, so this start is
   narrow.

   At ff_cold the summer's deck still needs gmin stepping at codes -1 and
   -31, and the quad's deck with it. The sign-buffer emitters and the
   cascode emitter sit above MOS switches that are off at Newton's first
   step, with only the 175 kΩ and 275 kΩ keepers as DC paths. A nodeset on
   the sign inverter's output, resistors from sign_b or steer to a rail,
   200 Ω in each switch source and a second inverter each moved the
   failure to other codes or corners, and were not kept. The mend needs a
   DC level for those emitters that does not rest on MOS conduction, or
   sign steering that is not an HBT pair on MOS switches. This is open.

Clock park
   With the clock AC-coupled, the clock buffer's inputs sit at the same
   level at the operating point, every latch is half transparent, and each
   has two stable states and a metastable one. Nodesets then had no defined
   state to start from. The buffer's input pair now has four emitters on the
   cki_p side against three, an offset of about 7.5 mV, so an idle clock
   parks the clock tree with ck_p high (ckq and ckx at +65 mV at tt). Every
   latch is then either transparent or holding, and the nodesets below start
   the holding ones at their levels. With the 0.4 Vppd input clock this
   moves each edge by about 0.8 ps (computed from the offset and the input
   slope, not simulated).

CML demultiplexer
   From 0 V Newton landed on the dividers' metastable state or diverged.
   With the clock parked, the dividers start in the state that follows a
   rising edge of ck_p (dv2 and dv4 high, ck125 low), and every split latch
   starts high. The eight data outputs are then high whatever ev and od are.

CMOS demultiplexer registers
   The kit's flip-flops are bistable with a static clock, and a single one
   in reset, or two in a chain, need gmin stepping from 0 V. A start on the
   registers' outputs alone was not enough. The ck125 tree's buffers, the
   divider and arm registers in reset and every lane register now start at
   their parked levels (ck125 low, every register holding zero, the data
   inputs high as the parked CML demultiplexer leaves them), internal nodes
   of the kit cells included. At tt the same start at the other data level
   also converged, at ss_cold it did not. The deck converges in 23 to 28
   iterations at tt, ss_cold and ff_cold.

Error slicer
   With the clock parked, the slicer's master, the enable master, the
   arm-held latch and the hold latch all hold. From 0 V Newton either
   settled them at their metastable points or needed gmin stepping, and it
   also needed a start on the slicer's clock-gate output, the arm level
   shift and the position decode. The error slicer now starts at the levels
   of its parked state (decision high, unarmed, enable and hold clock low,
   hold latch low), and its own deck and the CML demultiplexer's deck
   converge in one pass at tt, ss_cold and ff_cold.

Quad
   Newton from 0 V threw the quad's latch loads far off, and gmin stepping
   then left the bistable latches and the select loop balanced, with ev and
   od landing differently from corner to corner. The quad now starts as the
   clock park leaves it: the clock gates parked with ck_p high, the preamps
   balanced at vcc - 75 mV, and every slicer latch and the select loop at
   one. That state holds whatever the thresholds are, so the same start
   serves every deck that holds the quad. The quad's deck converges in one
   pass at tt and ss_cold. Nodesets on the clock-gate outputs alone, tried
   before the park, had broken the idac deck at ss_cold and ff_cold.

Clock buffer deck
   The clock buffer's deck first carried copies of the quad's gate and the
   error slicer's latches as its load, and the gates' disable transistor,
   off at DC, brought the NaN into it at tt. With the quad and the error
   slicer starting from their parked state the deck now holds the real
   blocks (with the summer's currents as two sinks) and converges in one
   pass at tt, ss_cold and ff_cold.

Lane
----

Simulation cost
   The partly transistor lane first took about 57 minutes at tt with a 2 ps
   step limit and reltol of 1e-3. With a 10 ps limit and reltol of 2e-3 it
   took 14 minutes and gave the same bits and an eye within 0.5 mV and
   0.005 UI.

   The whole transistor lane is far slower. In `signoff sim` runs of the
   lane bench it advanced about 1.2 ns of lane time a minute at tt and
   0.25 ns a minute at ss_cold. Run to the end at tt outside signoff's cap
   (the bench's own command on the header and netlist that `signoff sim`
   wrote, same circuits as this commit), it took 5,559 CPU seconds, 4.6 CPU
   seconds a bit against the plan's one, for 24,377 time points over
   130 ns; about half the lane time was covered at the 10 ps step limit.
   It gave 0 bit errors over 1,100 compared bits (1,200 simulated), a
   conditioned eye of 648 mV and 0.575 UI at the summing node, 15.78 pJ/bit
   (quad 5.40, demux_cml 3.00, ctle 1.77, clk_buf 1.40, err_slicer 1.14,
   c2mos 1.11, taps 0.87, summer 0.53, cmos 0.27, bias 0.21, pad 0.06, idac
   0.02), a mean differential of 0.73 mV at the pad and 0.056 mV at the
   clock input over the compared bits, no SOA report and no stepping line.

   Where the time goes, from ngspice's accounting on 4 ns of the tt lane:
   21,003 circuit equations, 2,627 iterations for 671 time points, and of
   the 206 transient seconds 148 in loading the devices, 32 in factoring
   and 17 in solving. A PSP transistor (loaded through OSDI) cost about
   13 us an iteration on a deck of one kit inverter, so the CMOS
   demultiplexer's 2,244 transistors take about 29 ms of the lane's 56 ms
   of loading an iteration and add about 7,900 of the equations (about 3.5
   internal nodes a transistor). Without them the lane would still cost an
   estimated 2.5 CPU seconds a bit, so no change to that block alone brings the
   lane to the plan's budget.

   The lane bench now simulates the specification's least, 1,100 bits
   (120 ns of lane time with its start and tail). A whole sign-off run
   with the bench's cap raised to 110 minutes was stopped after 22
   minutes: with other jobs on the machine and about 40% of its CPU time
   taken by the host (steal, from vmstat), the tt lane had used 615 CPU
   seconds, 46% of a core, and reached 6.9 ns. At that share its 120 ns
   would take about three hours. The lane at 4.6 CPU seconds a bit cannot
   be held within CI's 120 minutes on a shared or smaller machine, so the
   cap is back at 45 minutes and the lane rows stay pending until the lane
   is made several times cheaper. The slow corners are further off still:
   ss_cold runs five times slower than tt (not traced yet), and ff_cold and
   ss_hot stop or stall at the operating point and the clocks' start
   (Operating point of the whole lane). The design review records this as
   L10.

   Two ways to a faster lane were tried on 4 ns of the tt lane and dropped.
   KLU found the operating point in about 10 s rather than 180 s and cut
   factoring and solving from about 19 ms to 6 ms an iteration, but the
   transient stopped at 4 ps with timestep too small in the HBT xqn of the
   error bit's c2mos (xc2mos_er). A 20 ps step limit (with Sparse) stopped
   at 1.25 ns, as the clocks start, in the same HBT. Neither was traced
   further; the clocks' start is the same weak point as at ff_cold.

Operating point of the whole lane
   With every block at transistor level, ngspice finds no operating point:
   gmin stepping, source stepping and the transient operating point all
   fail, with singular-matrix reports on the idacs' sign level shift and the
   summer's tap nodes. Every block converges alone, and so do the quad with
   the idacs and the quad with the summer, but the summer, quad and idacs
   together do not. Disabling the HBTs' self-heating (``selft=0``) lets the
   smaller combination converge but not the whole lane, and KLU does not
   help. A transient operating point with a 10 ns supply ramp (``optran``)
   did not finish in 25 CPU minutes, and at ss_cold the lane stayed in gmin
   stepping for over 20 minutes. This is open, and the lane rows stand in
   the pending list until it is solved.

   With the mends under Operating points the tt lane still finds none:
   gmin stepping, source stepping and the transient operating point fail.
   With the error slicer and the CMOS demultiplexer as behavioural
   stand-ins and every other block at transistor level it is found by true
   gmin stepping in 2,585 iterations. With the error slicer alone as a
   stand-in it is not, so the CMOS demultiplexer is one of the blocks that
   keep the lane from it. The lane with the CMOS demultiplexer alone as a
   stand-in was not run.

   With the clock park and the starts above in the quad, the error slicer
   and both demultiplexers, every block's deck converged at tt, yet the tt
   lane still needed gmin stepping. In op-only copies of the lane deck,
   one block at a time as a stand-in (the CMOS demultiplexer, the error
   slicer, the summer, the idacs, the front end or the bias) did not help,
   and neither did a plain connection in place of the channel. With the
   summer's tap inputs on fixed level-A sources instead of tap select's
   outputs the lane converged in 50 iterations. Tap select's ev latch holds
   while the clock is parked and its outputs had no start, so the summer's
   tap followers started far off. Its outputs and latches now start at one,
   and the whole transistor lane at tt reaches its operating point in one
   Newton pass (50 iterations in the op-only copy, no NaN or stepping line
   in the lane bench's log).

Training logic
--------------

h1 from two data levels
   With the first tap unrolled, the h1 thresholds act inside the four data
   slicers and never reach the summing node that the error slicer watches.
   Correlating the error with the previous bit then gives the same answer
   whatever the h1 code is, and h1 runs to its rail. The logic instead
   adapts two data levels, one after a one (h0 + h1) and one after a zero
   (h0 - h1), with the error threshold alternating between them, and steps
   h1 toward half their difference. The rule assumes the error DAC's step
   is twice the threshold DAC's (300 and 150 mV full scale), and a
   parameter covers another ratio.

Icarus and package constants
   Icarus 13 evaluated a port expression that compares with a package
   constant (``.run(state == STATE_ADAPT)``) as zero, so the LMS never ran
   in simulation. Those expressions are now named wires.

Start of adaptation
   The CTLE code dropped by one LSB for a cycle as adaptation began,
   because the code bank switched to the LMS codes a cycle before the LMS
   had loaded its start values. The switch now waits one cycle.

Freeze in track
   A host freeze in the track state ran into that state's time-out and
   failed the link. Freeze now holds the time-out off. A freeze during
   adaptation still ends in failure code 6.

Link model
----------

BER estimate
   For a sent zero the error probability was first computed as 1 - Phi,
   which loses every digit below 1e-16, so half the cases read zero and the
   estimate came out a factor of two low. Each tail is now computed
   directly with erfc. On the synthetic characterisation with the lane's
   tt codes the estimate (-1.85) agrees with the counted rate (1,384 errors
   in 100,000 bits, -1.86), and this is one of the model's tests.

Run time
   On the synthetic characterisation (five cursors) 2,000,000 UI of
   training and 10,000,000 checked bits took 3.5 CPU seconds (about
   3.4 million UI a CPU second, `make -C model test`). A scratch copy with
   98 cursors at 1 ps steps ran at 1.4 million UI a CPU second.

Closed loop
-----------

Silent far end
   With the far end silent, alignment still matched on noise, because the
   error slicer and the data slicers see the same noise. h2 and h3 then
   drifted negative (-7 and -8 at one seed), fed decisions back and built a
   data level of their own, and the logic ended in track with no failure.
   A floor of 8 LSB on the upper data level was tried and dropped: at one
   of six seed sets the taps built a level of 8 by feedback. Adaptation now
   ends only with the PRBS checker locked, which held at all six seed sets,
   so PRBS-31 must stay selected while the logic trains.

Error sample word
   The model first fired the error slicer in the strobe's own word, which
   put the sampled bit at lags 128 to 159, outside alignment's 128-bit
   window, and training failed in align. The slice fires it one word after
   the strobe, because demux_cmos's arm register takes the strobe at the end
   of its cycle, and the model now does the same.

Start after reset
   A start command written in the cycle after reset was released was lost
   in the two-register reset synchroniser. The host waits two cycles.

Settling in track
   In the closed loop on the synthetic characterisation training reaches
   track 307,808 UI after reset, but in track h2 wanders between 2 and 8 and
   h3 between 1 and 6 over 10,000,000 bits, so the bench's 2 LSB settling
   band is missed (settle_ui 10,264,064 UI). A 64-sample vote gave h2 from 3
   to 7 and the same miss. This is open.

Lane start and cost
-------------------

CMOS demultiplexer
   The demultiplexer first held eight kit flip-flops a lane (four shifting
   on ck125, four loading on ck312), 2,244 transistors in all and about half
   of the lane's device load. Each lane now has four capture latches
   (``sg13g2_dlhq_1``), one a ck125 cycle, and the block holds 862
   transistors. A latch's window is the low half of ck125 in its cycle of
   four and closes on the rising edge, in the middle of the bit. The windows
   are decoded from the ÷4 divider's state, which four latches (both
   polarities of both bits) move to the rising edge and feed straight into
   the window gates. At ss_cold the divider's state reaches these latches
   late in the high half, and a first version that decoded their outputs
   through an inverter and a nor2 settled only 16 ps before a window
   opened. ck312 follows the first select latch and rises just after the
   last bit of a word is captured, when every latch holds. The words are read at the
   rising edge of ck312, where the logic reads them. The arm register and
   its decode are unchanged, so arm keeps its place against dv4.

   The ``cmos_timing`` bench drives c2mos and demux_cmos from level-a
   sources at 1.25 GHz and measures the margins around the closing windows
   and around ck312. At tt the old register set gave a read setup of
   3,011 ps and a hold of 183 ps, and a capture setup of 453 ps and hold of
   326 ps.

   .. list-table::
      :header-rows: 1

      * - figure (ps)
        - tt
        - ss_cold
        - ff_cold
      * - capture setup
        - 507
        - 565
        - 470
      * - capture hold
        - 276
        - 234
        - 308
      * - window state, before a window opens
        - 256
        - 170
        - 303
      * - window state, after a window closes
        - 131
        - 183
        - 92
      * - read setup
        - 261
        - 238
        - 285
      * - read hold
        - 534
        - 557
        - 509

   Because ck312 now rises about 0.3 ns later against the divider, the arm
   register samples the strobe 2.56 ns after ck312 rises at tt, 2.44 ns at
   ss_cold and 2.64 ns at ff_cold (2.89 ns at tt before). With 0.2 ns to
   spare on either side, the strobe is taken inside its window for logic
   delays from 0 to 2.2 ns at ss_cold, where the old register set was meant
   for 0 to 2.4 ns. The word boundary moved one ck125 cycle against the CML
   demultiplexer: the lane's latency fell from 44 to 36 bits at tt, so the
   error sample sits 8 bits earlier in its word.

Pace at ss_cold
   On the c2mos and demux_cmos deck the old register set cost about 120 ms
   a Newton iteration at ss_cold against 24 ms at tt, while the new one
   costs 8.9 ms at ss_cold and 9.3 ms at tt. The 64 kit flip-flops alone
   added about 100 ms an iteration at ss_cold to a lane iteration of about
   27 ms, which accounts for the lane's fivefold slowdown there. Why the
   flip-flops are so much dearer to evaluate at -40 °C was not traced. With
   the latches, 4 ns of the ss_cold lane took 94 CPU seconds against 75 at
   tt, with the same 667 time points and 23 % more iterations.

Cost of the lane
   The lane figures below were taken with the first version of the latches
   (836 transistors, commit 77d0dfe), which differs from the present one
   only in the select path. Short lanes at tt (15 ns, 150 bits sent, the
   bench's 10 ps step limit, the same machine) took 413 CPU seconds with the
   old register set and 289 with the latches: 16,053 circuit equations
   against 21,003, about 2,790 time points and 4.4 iterations a point in
   both. Run side by side with the present latches, the same two lanes took
   646 and 388 CPU seconds (11,594 and 11,593 iterations, 2,767 time points
   each), so the latches cut the lane's CPU time by 40 %. CPU seconds on
   this shared machine moved by half between runs of the same deck, so
   only figures from one run time are compared. The whole tt
   lane with the latches, run to the end by the bench's own command on the
   header and netlist that ``signoff sim`` wrote (commit 77d0dfe, outside
   signoff's cap), took 2,450 CPU seconds, 2.2 a bit for the 1,100 bits
   simulated, and 44.5 minutes of wall time on a shared machine. It gave 0
   bit errors over 1,000 compared bits, a conditioned eye of 650 mV and
   0.56 UI at the summing node, 15.60 pJ/bit (cmos 0.09 against 0.27), a
   mean differential of 0.20 mV at the pad and 0.47 mV at the clock input
   over the compared bits, no SOA report and no stepping line. The same run
   at ss_cold (tt codes) took 3,455 CPU seconds (3.1 a bit) and 61 minutes,
   and gave 0 bit errors over 1,000 compared bits, a conditioned eye of
   765 mV and 0.535 UI, 14.11 pJ/bit, 0.20 mV at the pad and 0.48 mV at the
   clock input, no SOA report and no stepping line. The plan's figure of
   1.5 CPU seconds a bit is not reached. What remains is spread
   over the idacs (390 transistors), the CMOS demultiplexer (862), the ten
   c2mos converters (260), 576 HBTs and 531 rppd, and a larger step limit
   waits on the clock start.

   KLU stops the transient at its first step (40 fs) with either register
   set. Without the CMOS demultiplexer it ran, but crept at about 160 ps of
   lane time in four CPU minutes, so it was dropped. The step limit stays at
   10 ps (Clock start).

Clock start
   At ff_cold the lane stopped 1.25 ns into the run with VBIC's NaN line
   and timestep too small, and at tt it did the same with a 20 ps step
   limit. The HBT that ngspice names (the bias replica at ff_cold, the error
   bit's c2mos follower at tt) is only the first device it checks once the
   solution holds NaN. vbn, sense and the replica stayed within 1 mV up to
   the failure, so the vbn loop is not the cause, and its phase margin (59
   to 65 degrees with the lane's load, Bias start) was not measured again.

   On 1.6 ns of the tt lane with a 20 ps limit the failure stayed at
   1.25 ns with self-heating off (a copy of the kit's HBT library with
   selft=0), with ideal resistors for rppd, with 1 GΩ from every node to
   ground, with the clock's amplitude ramped over eight edges, without the
   CMOS demultiplexer, and with the CML demultiplexer's or the error
   slicer's clock held at its parked levels. It went away with no clock and
   with the quad's clock held. A deck of bias, clock buffer and quad alone,
   with ideal sinks on the summing node and the injection nodes, fails the
   same way in four seconds. It passes with ideal level-b clocks of 40 to
   120 ps edges in place of the clock buffer, and with two of the four
   slicers removed. No HBT is out of range at the last accepted point
   (largest forward Vbc 0.28 V), so the NaN comes from a Newton iterate
   rather than from the circuit's state. On that deck a trapezoidal
   damping of xmu=0.3 passes while Gear, a tighter reltol, abstol, vntol or
   more iterations a point do not. xmu is a solver option that moves every
   figure, so it was not taken. Removing the bypass capacitors of the quad's
   clock gates or of the clock buffer's branches, the quad's vbn capacitor
   or the MIM capacitors' series resistance did not help either. No circuit
   change was found, so this is open: the lane keeps its 10 ps limit, which
   passes at tt, and ff_cold stays pending.
