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
   sign steering that is not an HBT pair on MOS switches. The taps now
   steer the sign with an HBT quad on the tap pair's collectors (Summer
   repairs).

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

Step in track
   With one LSB a vote in track, h2 wandered over 2 to 8 and h3 over 1 to 6
   in the closed loop (Closed loop, Settling in track). The cause is the
   loop gain, not the error sample. Near the optimum the vote is mostly
   noise: with a tap one LSB (4 mV) off against 20 mV rms, a sample agrees
   with the residual with a probability of 0.58, so a vote of 32 samples
   moves the code away from the optimum 14% of the time and toward it 77%.
   Over about 1,000 updates in 10,000,000 bits the code then reaches 3 LSB
   from the optimum. A longer vote alone only slows the walk. In track every
   code now keeps four bits below its LSB, a vote moves it by 1/16 LSB and
   the DAC gets the rounded sum, which averages the votes over about 16
   updates. Adaptation keeps whole-LSB steps, so its time is unchanged.
   The logic bench at tt (commit 3ee6da6) then gave settle_ui 307,968 UI,
   with h2 within 4 to 6 and h3 within 2 to 4 from track on. The
   normal_training case, rerun in a scratch copy of the testbench at ten
   other link seeds, settled within 212,000 to 334,000 UI at every seed
   with four bits. With three bits all ten settled as well, and with two
   bits three of the ten missed the band.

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
   to 7 and the same miss. The mend is the smaller step in track (Training
   logic, Step in track).

Summer repairs
--------------

The summer's taps now apply the sign at the tap pair's collectors. The tap
pair takes its data from the input followers through 200 Ω and sinks the
DAC cells' current through 200 Ω. An HBT quad above its collectors, with
bases at resistor-ratio levels (on at about vcc − 0.21 V, off at about
vcc − 0.58 V), passes each collector to one summing node or the other. The
main pair's degeneration is 200 Ω, for a gain of about 0.8 into the quad's
100 Ω loads. The figures below come from ``signoff sim`` runs on commit
e8524b8 (benches op_summer and the others named) and on the summer bench
as it is committed, unless another run is named.

Sign steering at ff_cold
   The sign buffer's emitters and the cascode's emitter sat on MOS switches
   that are off at Newton's first step, with only the 175 kΩ and 275 kΩ
   keepers as DC paths, and at ff_cold codes −1 and −31 needed gmin
   stepping. The sign buffer, its NMOS tail and steering switches and the
   cascode are gone. Every node of a tap now has a conducting HBT or a
   resistor as its DC path at any code and sign. Equal 175 kΩ bleeds on
   both collectors carry the idle side of the pair, and their 8 µA reach
   the summing nodes as common mode at either sign.

   The start is still narrow. From 0 V Newton ran the HBTs' self-heating
   nodes to NaN at some codes, and the tap now starts near its levels. The
   sign bases' start decides it: started at their on level (vcc − 0.21 V)
   every code needed stepping at tt, at vcc − 0.4 V codes ±16 did at
   ss_cold. At vcc − 0.3 V the summer's deck, run with one code at a time
   so that each op starts from Newton's start, converged in one pass at tt,
   ss_cold and ff_cold for codes 0, ±1 to ±5, ±7, ±9, ±12, ±15, ±16, ±20,
   ±25 and ±29 to ±31 (on commit 392b9da's summer).
   A DC sweep starts its first point without the nodesets and needed gmin
   stepping at ss_cold and ff_cold, and one op a point took over an hour at
   ss_hot, where every op steps. The summer bench takes the transfer from a
   slow transient fall of the drive instead (0.2 V/ns).
   Decks op_summer, op_quad, op_ctle, op_idac, op_err_slicer,
   op_tap_select, op_clk_buf, ctle, return_loss and summer give no stepping
   line at tt, ss_cold and ff_cold, and at ss_hot each gives as many lines
   as before. The whole lane's operating point, in a copy of the lane
   bench's deck with its transient replaced by an op and run outside
   signoff, took one Newton pass at tt, ss_cold and ff_cold (50, 33 and 35
   iterations). The lane's transient was not run.

Tap pair Vbc
   Without the sign buffer the tap pair's base sits one Vbe under level A
   and its collector one Vbe under the sign quad's on level. At full scale
   at ss_cold the pair has 0.30 V of forward Vbc (follower 1.52 V, collector
   1.22 V in op_summer), the edge of the 0.3 V that the design allows, and
   the sign quad 0.13 V at rest.

Tap speed
   On the summer's deck at tt with h2 at code 31 and its data stepped with
   20 ps edges through 206 Ω, the summing node stepped 126 mV with 23 ps of
   delay and a 27 ps 10 to 90 % rise, against 125 mV, 22 ps and 23 ps with
   the sign buffer (a scratch transient, not a bench). The sign levels'
   time constant, 35 kΩ into about 25 fF, is about 1 ns (estimated, not
   simulated), which matters only at a sign change. The DAC step bench is
   not built.

Code zero
   Both DAC kinds keep a defined state at code zero. In the summer's taps
   the 275 kΩ keep-alive (2 to 3 µA) and the bleeds keep the pair and the
   quad conducting. The idac's keep-alive of an eighth of an LSB flows
   through the selected sign transistor (op_idac zero_lsb 0.12 at tt, 0.15
   at ss_cold, 0.12 at ff_cold).

Summer compression
   With 85 Ω of degeneration the summer's 1 dB compression point was 305 mV
   (differential input) at tt, against 449 mV of the CTLE's largest output
   at its top code with 800 mVppd through the 14 dB stripline (summer bench
   in an earlier form, on commit 92d98af's summer). With 200 Ω and the same 4.5 mA the points
   are 610, 685, 651 and 545 mV at tt, ss_hot, ss_cold and ff_cold, against
   451, 450, 550 and 420 mV. The bench drives the summer's input out to
   ±0.8 V, past its range, so the reports of tail Vce beyond 1.6 V there
   (168 at ff_cold) are printed apart as ``transfer_soa_reports`` and not
   counted in ``soa_reports``.

h0 at the summing node
   From a lone bit through the stripline, pad, CTLE at code 8 and summer,
   h0 is 164 mV at tt, 161 mV at ss_hot, 195 mV at ss_cold and 159 mV at
   ff_cold, against the signal budget's 175 mV, where the first lane's gain
   put it at 320 mV or more. At code 8 h0 + h1 is 156 to 180 mV (the error
   threshold's full scale is 300 mV), the magnitude of h1 at most 15 mV, h2 at most 13 mV
   and h3 7 mV, while a tap's full scale at the summing node is 62 mV
   (op_summer, code 31 on both taps, 125 mV). At code 15 the magnitude of h1 reaches 88 mV at ss_cold against the
   threshold DAC's 150 mV, and h0 − h1 reaches 370 mV there, beyond the
   error threshold's range, so the adapted CTLE code must stay under the
   top. The offsets are not estimated here.

Summer current
   The summer draws 6.84 mA at full taps at tt (op_summer, code 31: 1.03 mA
   from its vcc pin and 3.52 and 2.29 mA sunk from the summing nodes),
   against 7.8 mA before. The two sign buffers' 0.5 mA tails and the cascode
   divider are gone. The main pair keeps its 4.5 mA, because its 1 dB point
   at the output is bounded by the tail current into the quad's 100 Ω loads.

Offset bench
------------

The offset bench (``benches/offset.py``) holds rx_pad, the CTLE with its
short on at the calibration start code 8, the summer with both taps at
zero, the quad, the error slicer with its c2mos, the ten idacs, the tap
select and the CML demultiplexer, with every threshold at zero. Each
mismatch sample is a set of ngspice runs of one netlist, so every run draws
the same mismatch, and each run starts from the parked operating point
(input at zero, ck_p high). A slicer's trip point is the summing-node level
at which its master latch, held in track, changes sign, less the level at
zero input, so it holds the offset of the CTLE and the summer as well as
the slicer's own.

.. list-table::
   :header-rows: 1

   * - run
     - what it gives
   * - level
     - summing node at zero input and the gain from the pad, which centre
       the ramps
   * - static
     - for each phase, the clock held in track, a ramp of the input up and
       down over plus and minus 0.15 V at the pad (about 32 mV at the
       summing node) in 1 ns each way; the trip point is the mean of the
       two crossings, which cancels the path's lag (``untrimmed_mv``)
   * - search0 to search5
     - every slicer's master output at zero input at one trim code, the
       clock held in each track state in turn; the codes of the logic's
       search rule are resolved from these decisions
   * - staircase
     - every slicer at its code, clocked at 5 GHz, the input stepped by
       1 mV at the summing node every clock period from -9 mV to +9 mV and
       back, each slicer read at its own latch output 150 ps after its
       edge (``trimmed_mv``: the largest level decided on the wrong side,
       plus half a step)

Figures at tt from ``signoff sim signoff/welsor.toml offset --corner tt``
follow. The 30-sample run was stopped after nine samples had finished or
failed, because eight of them stopped in the staircase (below).

.. list-table::
   :header-rows: 1

   * - sample
     - untrimmed_mv
     - trimmed_mv
     - run
   * - nominal
     - 2.41 (er)
     - 8.5 (er)
     - commit ba07d65, clock through clk_buf, codes -1 and -2 (er)
   * - 2
     - 26.2 (e0)
     - 9.5 (er did not trip within the staircase)
     - commit 3fec328, 174.6 CPU seconds
   * - 1, 3 to 9
     - 48.7, 94.6, 58.8, 37.0, 11.0, 48.2, 12.5, 13.3
     - none, the staircase stopped
     - commit 3fec328, read from the stored level, static and search runs
   * - nominal
     - 2.41 (er)
     - 8.5 (er), e1 7.5, e0 5.5, o1 and o0 4.5
     - clock through 100 ohm (this commit's bench), codes as above

Held clock at the operating point
   The plan's DC sweeps were dropped. An operating point with the clock
   held away from the parked state (40 mV or more of differential at
   clk_buf's input), or with the input away from zero, opened with VBIC's
   NaN line and took minutes of gmin stepping, and a DC sweep from the
   parked point into the track state did too. Every run now starts at zero
   input with ck_p high and moves the clock and the input in a transient.

Clock buffer under mismatch
   With clk_buf in the deck every mismatch sample's operating point (seeds
   1 and 2) needed gmin stepping, although the nominal one did not, and
   one transient then stopped at 165 ps in the bias block's replica HBT.
   The bench now drives ckq and ckx at the buffer's output levels (level b,
   0.2 V swing) through the buffer's 100 ohm output resistance, and the
   operating points of the same samples converge in one pass. The cause
   inside clk_buf is not traced.

idac step from code zero
   A trim DAC stepped from code 0 to 8 took about 2.5 ns to settle,
   because its common node slews by 150 mV on the cells' own current. A
   search that steps codes in a transient would need several nanoseconds a
   code, so no run changes a code. Each search run sets its codes at the
   operating point, and the search rule's code is resolved from decisions
   at a few codes, relying on the monotonic segmented DAC (a decision out
   of order fails the bench).

Start check between runs
   Runs at code 0 start within 0.02 uV of each other. In one sample a run
   with large trims started 1.07 mV away on the summing node (not traced),
   so runs at other codes are held to 3 mV, still far below the path
   offset that another draw gives.

Path offset beyond the trim range
   With the short on, the CTLE and the summer give the summing node an
   offset of their own (``path_offset_mv``) of -0.5 mV nominal but 39.8,
   -13.7, -77.9, -45.5, 33.2, -7.5, 43.9, 1.4 and -6.4 mV in mismatch
   samples 1 to 9 at tt, about 40 mV rms, against a trim range of about
   plus and minus 50 mV. Before trim the worst slicer's trip point was
   48.7, 26.2, 94.6, 58.8, 37.0, 11.0, 48.2, 12.5 and 13.3 mV, and the
   search ended at the range in samples 1 (o1), 3 (all five slicers), 4
   (e0, o0) and 7 (e1). In sample 3 the first CTLE stage gave 12.6 mV, the
   CTLE's output -29.2 mV and the summing node -78.0 mV: both CTLE stages
   and the summer have split tails, so each tail's mismatch (the kit draws
   npn13G2 area with 10% sigma) reaches the output as a differential
   current. A common tail or a wider trim range is needed; neither is
   made here.

Clocked trip points
   At every code found, the static trip point lies within one trim step of
   zero, but the clocked staircase does not trip there. In the nominal tt
   run (clock through clk_buf) e1 and e0 tripped at +0.5 mV going up and
   -7.5 mV coming down, o1 and o0 at +3.5 and -4.5 mV and er at +0.5 and
   -8.5 mV, so ``trimmed_mv`` was 8.5 mV against the specification's 8 mV.
   In sample 2 e1 tripped at +7.5 and +0.5 mV, e0 at -0.5 and -8.5 mV, and
   er did not trip within plus and minus 9 mV (9.5 mV reported). The
   summing node at the sampling instants followed the staircase to within
   0.3 mV in both directions, apart from kicks of about 1 mV in the period
   after a slicer changed its decision, so the offset arises inside the
   slicers.

   The likely cause is self-heating that the bench's start leaves in the
   latches. At the parked operating point every even master holds one with
   its hold pair's left transistor carrying the full tail, and the VBIC
   thermal nodes of e1's master hold pair read 3.55 K and 0.02 K there.
   Once clocked, the difference fell only to 2.2 K after 8 ns (the nominal
   staircase deck of commit ba07d65 with those nodes saved), a thermal
   time constant of tens of nanoseconds, far longer than the 7.4 ns
   staircase. A difference of a few kelvin on the hold pair is a few
   millivolts of Vbe where the latch regenerates, which drifts during the
   staircase and separates the rising and falling trip points. A long run
   of equal decisions, as in calibration with the input shorted, heats one
   side in the same way at half the duty, so the trip point in use depends
   on the recent decisions. To measure it the bench must clock the slicers
   for several thermal time constants before the staircase, which costs
   about 6 CPU seconds a nanosecond and is not done yet.

Transient stops in the error slicer's trim DAC
   In eight of the nine samples whose staircase was run, ngspice stopped
   with timestep too small, seven times in the trim DAC of the error slicer
   (``xtrim_er.xqn``, the sign transistor, after VBIC's NaN line) between
   0.3 and 8.0 ns, and once in the bias block's follower (``xbias.xqf``) at
   the first clock edge. With the clock through 100 ohm rather than 50 ohm
   the nominal staircase finished, where it had stopped in the same
   transistor at 0.5 ns, but all four samples of a second run stopped,
   three times in the same transistor and once in a summer tap's
   transistor (``xsummer.xh2.xqfp``); sample 2 had finished through 50 ohm. With nominal models and the codes of sample 4
   (error slicer at -29) it stopped in the same transistor both with the
   clock through clk_buf and with the bench's own clock, at a bias point
   (Vce 1.07 V, Vbe 0.78 V) with no fast excursion on its nodes. It is not
   traced, and the error slicer and the idac are not changed here.

Simulation cost
   A sample costs about 175 CPU seconds (sample 2: level 9.6, static 28.0,
   three search runs 29.5, staircase 107.4), against the plan's one CPU
   minute, so 30 samples take about 90 CPU minutes. The staircase alone is
   7.9 ns of clocked transient for the specification's plus and minus
   9 mV and back, and the tap select and the CML demultiplexer, the quad's
   loads, switch in every period.

Operating points at large trims
   Every level and static run and most search runs reached their
   operating points in one Newton pass. With every trim at -31 (sample 3)
   and at 13 to 24 (sample 5) the first search run's operating point
   opened with VBIC's NaN line and needed gmin stepping, and so did sample
   3's staircase at the same codes. The row ``offset_stepping`` holds the
   count to zero and stays open.

Review benches
--------------

Four benches cover rows R1, R3, R4 and R5 of the design review. Each uses
only the blocks' ports, and each reports its CPU seconds with its figures.

.. list-table::
   :header-rows: 1

   * - bench
     - blocks
     - stimulus
     - figures
   * - ``wander``
     - rx_pad, ctle (code 0), summer, quad, err_slicer, bias
     - transmitter at its mean, then 31 ones and 31 zeros through the
       14 dB stripline and 10 nF coupling
     - ``wander_mv``, the largest difference at the summing node's bit
       centres from the same run with 10 µF coupling
   * - ``dac_step``
     - summer (h2 stepped, h3 at zero) loaded as in its operating-point
       deck, and an h1 threshold idac among the lane's other idacs on the
       quad
     - code steps 15 to 16 and back, 0 to -1 and back, 0 to 1 and back,
       with the two switching lines at 0 and 200 ps of skew in both orders
     - ``summer_glitch_lsb`` and ``idac_glitch_lsb``, the worst excursion
       beyond the end values in LSB of codes 0 to 16
   * - ``timing_sweep``
     - clk_buf, summer, quad, err_slicer, idacs, bias
     - data edges moved across the clock edges in three narrowing rounds of
       six delays, with the other phase's bits fixed so that the select
       shows each slicer in turn
     - ``capture_*_ps`` and ``spread_ps``
   * - ``strobe_sweep``
     - clk_buf, demux_cml, c2mos, demux_cmos, err_slicer, idacs, bias
     - one strobe a word at 0.5, 1.2 and 1.9 ns after its ck312 edge
     - ``index_changes``, ``runt_pulses``

The figures below came from ``signoff sim`` of each bench at one corner,
on the commit named in the table.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_cold
     - ss_hot
     - limit
   * - ``wander_mv`` (a640832)
     - 1.21
     - 1.30
     - 1.30
     - 1.09
     - 2
   * - ``summer_glitch_lsb`` (a640832)
     - 0.93
     - 1.06
     - 1.10
     - 0.82
     - 1
   * - ``idac_glitch_lsb`` (a640832)
     - 5.5
     - 4.9
     - 8.8
     - 3.7
     - 1
   * - ``spread_ps`` (4db3fda)
     - 3.75
     - 4.29
     - 3.10
     - 4.74
     - 2
   * - ``index_changes``, ``runt_pulses`` (b6d8242)
     -
     - 0, 0
     - 0, 0
     -
     - 0, 0

CPU seconds a corner: wander 28 to 112, dac_step 46 to 177, timing_sweep
287 (tt) to 635 (ss_hot), strobe_sweep 2,742 at ss_cold and 770 at
ff_cold. The strobe sweep needs a word of 6.4 ns for each strobe position
and a first run of 4.5 ns that finds ck312's phase, and its blocks run at
about 90 CPU seconds a nanosecond at ss_cold, so it has three positions
(0.5, 1.2 and 1.9 ns) and a cap of 75 minutes. At ss_hot every deck counts
gmin-stepping lines (Operating points, Start at 125 °C).

Wander reference
   A reference run with 1 F of coupling made no progress in over two CPU
   minutes. With 10 µF the reference wanders a thousandth as much and runs
   as fast as the coupled run.

Wander deck at the top code
   With the CTLE at code 15 the wander deck's operating point opened with
   the NaN line and needed gmin stepping at tt. The same deck with 50 Ω
   tap sources, or with the pads on the source without the channel,
   converged in one pass. The bench runs at code 0, because wander lies at
   microseconds, where the switched degeneration caps do not act.

Floating injection pairs
   The idac step deck first held only the stepped idac and its trim on the
   quad. The other injection pairs floated, and the operating point opened
   with the NaN line and gmin stepping at tt. Every idac of the lane is now
   in the deck, at code 0 where it is not stepped.

idac glitch
   The h1 threshold idac misses the one-LSB glitch row at every corner run
   (5.5 LSB at tt, 4.9 at ss_cold, 8.8 at ff_cold, 3.7 at ss_hot). Every
   step overshoots, even 0 to -1 with both lines switching together, and
   the setup step from 15 to 0 drove the injection pair 130 mV past its end
   value at tt. The idac's code lines switch its cells without the 0.5 ns
   RC that the summer's tap lines carry (Summer, Carry glitch), which is
   the likely mend.

Summer tap at the sign change
   Every step from -1 to 0 drives the h2 tap pair's HBTs past vce_max for
   tens of picoseconds: 1.607 V at tt, up to 1.74 V at ss_cold (51 reports
   in one run). The operating points at both codes are within the limit.

Clock gate without divider edges
   The error slicer's arm is retimed on dv4, so with dv2 and dv4 held the
   gate never opens. The timing bench drives both as square waves 80 ps
   after each rising clock edge, and holds arm high, so that the slicer
   fires once every 800 ps.

idacs at code 0 in the timing deck
   With the eight idacs of the quad at code 0 (or all at code 1) the timing
   deck's operating point opened with the NaN line and gmin stepping at tt.
   Without them, or at the lane's codes, it converged in one pass. The
   thresholds now sit at +5 (50 µA at unit 5) against trims at -18
   (50.4 µA at unit 1.4), which leaves every quad slicer within a fraction
   of a millivolt of zero and converges in one pass.

Edge asymmetry of the summer
   Falling data edges leave the summer about 1.2 ps later than rising ones
   at tt. The quad's +h1 slicers see only falling probes and the -h1
   slicers only rising ones, so every probe's delay is taken at the
   summing node's zero crossing rather than at the source.

Error threshold idac at ss_cold
   With a 20 ps step limit the strobe deck stopped at 3.85 ns at ss_cold
   with timestep too small in the error threshold's trim idac (code 0).
   With the lane's 10 ps limit it runs through.

Bias replica in the timing deck
   With a 10 ps step limit the timing deck stopped at 3.76 ns at tt with
   timestep too small in the bias block's replica HBT, the symptom that the
   lane shows at ff_cold (design review, L2). Nothing at vbn or in the bias
   block moved before the stop. With a 5 ps limit the deck runs through,
   and the capture instants need the finer step anyway.

Characterisation
----------------

The figures below come from bench model (14 dB stripline) and model_18db
through `signoff sim` at the corner named, on the commit that adds this
section, unless a note names another run.

Error threshold out of reach
   At 31 codes the error slicer's threshold DAC (unit_er 10, about 14.4 mV
   an LSB at the summing node at tt) injects more current than its preamp's
   0.5 mA tail can answer, so no input reaches that trip point: with ±1 V at
   the pad its preamp output stayed between 0.08 and 0.39 V at code −31.
   Code 15 is reached at 0.21 V. The error slicer's LSB is therefore measured
   between codes 8 and 15, and the model still takes its threshold as linear
   up to 31 codes, which is optimistic above about code 20. h0 + h1 through
   the summer is 322 mV at tt (code 22). The error DAC's full scale must
   stay inside the preamp's current, or its unit must drop with the gain
   ahead of the summing node; neither is done here.

Even slicers' sensitivity
   In the clocked timing deck at tt the even slicers (e1, e0, er) decided
   +1 for summing-node inputs down to −12 mV once they had decided +1, and
   resolved only from 26 mV, while the odd slicers resolved down to 1.8 mV.
   The even and odd latch clocks differ by 4 ps in duty cycle (102.5 and
   98.2 ps high), too little to explain it, and the cause is not traced.
   The model then leaves e1, e0 and er up to 18 mV off after calibration
   at 90 % of the trim range (trims −16, 14 and −13 where −28 and 28 are
   needed), because their decisions are random inside the band, and still
   counts no PRBS-31 error at tt.

Summer compression
   The summer's 1 dB compression point is 304 mV at its input (419 mV at
   the summing node) at tt, and the CTLE's output reaches 495 mV in the DC
   sweep and 468 mV of linear peak over a PRBS at its best code, so the
   CTLE can drive the summer about 4 dB past its 1 dB point (design review
   L4). The model passes the measured transfer.

Summer sweep common mode
   The first summer deck swept one side of its input, so the input common
   mode moved by 0.2 V at the ends, and at ff_cold the main pair's tail
   passed vce_max (23 reports). The negative side now mirrors the positive
   one. Driven so to 0.57 V a side, the tails passed vce_max again at
   ff_cold (44 reports), beyond the CTLE's largest output of 476 mV there,
   so the sweep now ends at 0.5 V differential.

Separate DC sweeps
   Each DC sweep in ngspice begins with a new operating point. With a code
   set, or with the first point at a large input, those points needed gmin
   stepping at ss_cold (108 lines in the first model run there), and the
   stepping took most of its 620 CPU seconds. Two replacements were tried
   and dropped. A transient that swept the input slowly read the tap and
   threshold steps 18 % and 57 % high, because a code change kicks vbm,
   which settles with a time constant of about 12 ns. One DC sweep of a
   schedule variable, in which the input moved and each code walked one
   LSB a step from a single operating point, still needed gmin stepping as
   the trim DACs left code zero (6 lines at tt, 13 at ss_cold before it was
   stopped) and took more than three times the CPU time. The separate
   sweeps stay, and the count is open: 0 lines at tt, 118 at ss_cold and
   158 at ff_cold, where the characterisation took 115, 798 and 1,126 CPU
   seconds against the plan's 120. At ss_hot every operating point needs
   gmin stepping (see Operating points), and the bench stopped at its
   30-minute cap in the dc deck.

Error threshold and settling
   Bench model at tt (commit 62a03d4) gave settle_ui 10,394,880 UI against
   the specification's 2,000,000 UI. Every code stayed inside its 2 LSB band
   from early in track except the error threshold, which moved between 11
   and 18. It does not wander. The logic places it at level_one in one
   phase and at level_zero in the next (Training logic, h1 from two data
   levels), and here the two levels lie 6 LSB apart, because h1 is −47 mV
   at CTLE code 14 (about −39 mV at the summing node). In a scratch trace
   at seed 1, level_one stayed within 11 to 12 and level_zero within 17 to
   18 from 640,000 UI on. The logic's closed-loop bench already held the two
   levels, read from their registers, to the band in place of the error
   threshold's code, and bench model now does the same. That alone gave
   372,480 UI at seed 1 (commit 4c79fc6, bench run directly).

   The model bench run directly at seeds 1 to 10 then put two seeds past
   the band (7,166,464 and 2,022,144 UI), both on the h1 thresholds, which
   spanned −9 to −6 in track. h1 stepped a whole LSB toward the difference
   of the two level codes, so it took the dither of both levels. Each level
   dithers by about an LSB, because the error slicer's 14 mV sensitivity is
   close to one LSB of its threshold and its decisions are random inside
   that band. In track h1 now moves 1/16 LSB toward its target, as the
   other loops do (Training logic, Step in track). All ten seeds then
   settled within 363,008 to 775,680 UI with no PRBS-31 error, and h1 kept
   within 2 LSB in track at every seed. Bench model at tt on commit b44eef7
   gave settle_ui 363,008 UI. The other corners were not rerun.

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

Even slicers at ss_cold
   With the summer repaired (commit 62a03d4), the characterisation at
   ss_cold gives the even slicers (e1, e0 and er) a sensitivity of 118 mV,
   against 15 mV at tt and 16 mV at ff_cold; the odd slicers reach 2.6 mV.
   The model then decides those slicers almost at random, h1 adapts to the
   wrong sign, and the PRBS-31 checker does not lock (100,491 errors in
   4,263,680 counted bits). The same asymmetry, smaller, is in the timing
   sweep's capture instants. Whether the latch itself or the timing deck's
   clock placement causes it was not traced then; the timing deck's ladder
   did (Slicer ladder).

Slicer ladder
   The even slicers' 118 mV at ss_cold came from the timing deck's ladder,
   not from their latches. The ladder's rungs ran from 32 mV to 1 mV at the
   summer input with the signs +, −, −, + in every rung, and it began on an
   odd bit. Each even bit therefore followed a bit of the other sign, and
   each odd bit one of its own sign. A latch keeps part of its last
   decision and of the bit before its instant. At ss_cold the preamp output
   was kicked about 7 mV toward the last decision as the master went back
   to track, and the summing node's −18 mV gave it only about −9 mV by the
   instant. The even slicers so failed the top rung, and the figure
   jumped to the next input that resolved, the large bit of 118 mV. The odd
   slicers never met that case. The old ladder shifted by one bit in a
   scratch deck at ss_cold swapped the figures (even 7.8 mV, odd 14.7 mV).

   The ladder now has rungs of 96, 64, 48, 32, 24, 16, 12, 8, 6, 4, 3, 2
   and 1 mV, and every rung ends in either sign after two bits of the other
   sign at both clock phases. An input equal to a failed one counts as
   failed. Scratch copies of the timing deck with the new ladder gave:

   ========  ==========  ==========  =======
   corner    e1, e0      o1, o0      er
   ========  ==========  ==========  =======
   tt        14.5 mV     8.2 mV      14.2 mV
   ss_cold   19.1 mV     14.8 mV     20.5 mV
   ========  ==========  ==========  =======

   The rest of the difference between the phases is in the clock. The even
   latch clocks follow the clock input by 38.5 ps against the odd ones'
   40.7 ps, and they track for 97.5 ps against 101.6 ps, at tt and at
   ss_cold alike.

   Bench model at ss_cold on commit ef63884 (run folder
   /tmp/s5-slicer/run1) measured the same figures in its own timing deck,
   locked the PRBS-31 checker with 0 errors in 10,000,000 bits, settled in
   1,494,528 UI and estimated a BER below 1e-300 (SNR 30.7 dB). The final
   trims were −17, 18, −20, 21 and −16 (e1, e0, o1, o0, er), where about
   ±28 would cancel the offsets that the bench sets. tt and ff_cold were
   not rerun with the new ladder.

Lane stop at tt after the summer's repair
   The whole tt lane on commit 62a03d4, run by the bench's own command
   outside signoff's cap, stopped at 14.85 ns with timestep too small in
   xlane.xc2mos_er.xqn, the error path's CML-to-CMOS converter. That is the
   symptom of the clock-start failure (design review, L2) that the lane
   showed at ff_cold and with a 20 ps step limit. The same lane with the
   summer before its repair ran to the end (commit 77d0dfe).

Crossed corners
---------------

Each block's shortest benches (the op decks, ctle, return_loss and, on the
second pass, summer) were run once outside CI at five crossings of the
specification's ranges, from a configuration written outside the project
with the same benches and its own corners: ff_hot_low (ff, bcs passives
and HBTs, 125 °C, 1.14 V and 2.375 V), ss_cold_high (ss, wcs, -40 °C,
1.26 V and 2.625 V), ff_wcs_cold (ff transistors with wcs passives,
-40 °C, high supply), ss_bcs_hot (ss transistors with bcs passives,
125 °C, low supply) and tt_wcs_cold (tt with wcs passives, -40 °C, nominal
supply). The first pass ran on commit 92d98af, the second on 3760f2f
(the summer repaired, the latch demultiplexer).

First pass
   The summer's deck stepped at ss_cold_high (17 lines) and ff_wcs_cold (5),
   the quad's at ff_wcs_cold (5), and demux_cmos's flip-flops at
   tt_wcs_cold (4). The summer's repair (Summer repairs) removed the first
   three.

Second pass
   At the cold crossings every op deck, ctle and return_loss reached its
   operating point in one Newton pass with no SOA report, except demux_cmos
   at tt_wcs_cold, whose latch version still needs gmin stepping (5
   lines). The summer bench at ff_wcs_cold misses its compression row: the
   CTLE's largest output is 669 mV against the summer's 641 mV 1 dB point,
   and the overdriven transfer sweep gave 60 SOA reports (counted apart
   from the row's). The CTLE boost is 12.8 dB or more and the return loss
   10.2 dB or more at every crossing. At the two 125 °C crossings every
   deck with an npn13G2 steps, as at ss_hot, and the error slicer's deck
   finds no operating point. These cases stand in ``signoff/pending``
   (crossed_corners).

Faults
------

Each planted fault is a patch in ``tests/faults`` that the sign-off applies
to a copy of the project. The figures below come from ``signoff sim`` at tt
on a copy of commit 62a03d4 with the patch applied.

ctle_bank_plate_digit
   The second CTLE stage's plate size loses a digit (0.65 µm for 6.5 µm).
   The boost at the top code falls from 15.06 to 8.80 dB, so row
   ``ctle_boost`` is missed. In bench model the same patch moves snr from
   28.81 to 23.71 dB, and the model still trains and checks its
   10,000,000 bits without error, so no model row fails and the fault is
   judged on ``ctle_boost``.

pad_termination_length
   The n side's termination is drawn 17 µm long in place of 1.7 µm. The
   worst return loss from 50 MHz to 5 GHz falls from 11.07 to 3.71 dB.


Lane step and cost
------------------

The lane bench runs at a 5 ps step limit, takes its clock from a source
without corners and prints ngspice's count of transient Newton iterations
(``newton_iterations``) next to ``cpu_seconds``. The CMOS demultiplexer's
capture latches and window gates are drawn by hand. Short lanes for the
figures below were run by a short-lane script (150 or 290 bits of the
lane bench's own deck, at the bench's step or another) on the header and
cells that ``signoff sim`` wrote, and compared by a second script. Both
stand in commit b19ee95 (``benches/lane_short.py``,
``benches/lane_compare.py``) and were removed when the lane took its codes
from the model. Iterations are the measure of cost, because
CPU seconds on the shared machine moved by up to half between runs of the
same deck.

Step limit
   At 10 ps the lane stopped with timestep too small at tt (14.85 ns) and
   ff_cold (1.25 ns), where Newton diverged on steps that span a latch's
   regeneration (kit notes, Transient with regenerating latches). The
   ``.tran`` line now limits the step to 5 ps. On the first 30 ns at tt
   (290 bits, the circuit of commit 2af4766) the run at 5 ps was compared
   with one at 2.5 ps:

   ===============================================  ==========  ==========
   figure                                           5 ps        2.5 ps
   ===============================================  ==========  ==========
   Newton iterations                                27,949      44,498
   time points                                      6,876       12,875
   CMOS output edges compared (q0 to q31, ck312)    143         143
   largest edge shift against 2.5 ps                0.49 ps
   mean edge shift (5 ps later)                     0.36 ps
   summing node at the 288 data instants, largest   2.9 mV
   summing node at the data instants, rms           1.8 mV
   ===============================================  ==========  ==========

   The summing node's rms at those instants is 184 mV, so the 5 ps step is
   within 1.6 % of the finer one there and within half a picosecond at the
   CMOS outputs. The whole tt lane's first 30 ns match the 5 ps short run
   exactly.

Clock source
   The PWL clock's corners set a third of the lane's time points. The
   bench now drives each side with a B source, tanh(1.64 sin(2πft)) with
   f = 5 GHz, scaled to the old 0.2 V a side, whose edges cross 20 to 80 %
   in 25 ps. Two tanh gates, each switching in the middle of a flat half where
   it has nothing to switch, hold the source at mid-level until the first
   rising edge of ck_p at the phase that the bench sets and then let the
   wave in as a half step, as the PWL clock did. Coupling and source
   resistance are unchanged. On 150 bits at tt with the kit-cell
   demultiplexer the time points fell from 4,556 to 3,656 and the Newton
   iterations from 17,060 to 14,676 (14 %). The CMOS output edges moved by
   at most 0.12 ps and the summing node by at most 0.38 mV at the data
   instants.

CMOS demultiplexer latches
   The block's 862 transistors cost as much as the rest of the lane to
   evaluate, and 576 of them were its 32 capture latches
   (``sg13g2_dlhq_1``, 18 transistors each with their own gate and input
   inverters). Each is now a transmission-gate latch of eight
   transistors: an input pass gate, two inverters and a weak hold pass
   gate. The window gates are drawn as a nand3 and an inverter so that
   each window gives both open and open_n to its eight latches, and each
   lane's data delay is two long-channel inverters in place of two
   ``sg13g2_buf_1``. The divider, its select latches, ck312's buffer and
   the arm register keep their kit cells. The block holds 510 transistors
   against 862, and the lane 14,966 circuit equations against 16,262.

   A first version also drew the select latches by hand, two of them giving
   both polarities, with a shared gate two inverters behind clock_root. Its
   window state settled only 61 ps before a window opened at ss_cold,
   against 100 ps, because the loaded output inverter and ck312's buffer
   came after the latch. Four such latches, each polarity taken from a
   wide first inverter, settled 40 ps before, because the small pass gate
   then drives that inverter. The kit select latches were kept. With data
   delay inverters of 0.26 µm length the capture hold at ss_cold was 157
   ps, and 0.4 µm gives 231 ps.

   The ``cmos_timing`` bench on the old block (commit 6ff0a8e, ff_cold from
   Lane start and cost) and on the new one (commit b19ee95, which holds the
   circuit of 2af4766) met every row with 0 word errors:

   ===========================================  ==========  ==========  ==========
   figure (ps), old / new                       tt          ss_cold     ff_cold
   ===========================================  ==========  ==========  ==========
   capture setup                                507 / 431   565 / 520   470 / 423
   capture hold                                 276 / 324   234 / 231   308 / 338
   window state, before a window opens          256 / 256   170 / 167   303 / 303
   window state, after a window closes          131 / 131   183 / 183   92 / 92
   read setup                                   261 / 279   238 / 282   285 / 305
   read hold                                    534 / 450   557 / 440   509 / 454
   ===========================================  ==========  ==========  ==========

   ``op_demux_cmos`` reaches both its operating points in one Newton pass
   at tt, ss_cold and ff_cold, with no stepping line and no SOA report (37
   and 44 iterations at tt against 54 and 56 before). On the 150-bit tt
   lane the CMOS demultiplexer's energy fell from 0.095 to 0.065 pJ/bit
   (6 to 15.5 ns), and at ss_cold from 0.085 to 0.059 pJ/bit.

Cost of the whole lane
   The whole tt lane on commit b19ee95 (``signoff sim signoff/welsor.toml
   lane --corner tt``) ran to its end with 0 bit errors over 1,000 compared
   bits, a latency of 36 bits, a conditioned eye of 380 mV and 0.58 UI,
   15.32 pJ/bit (cmos 0.065), no SOA report and no stepping line. It took
   112,394 Newton iterations over 27,342 time points, 2,491 CPU seconds
   (22 ms an iteration) and about 43 minutes of wall time, with seven or
   eight other ngspice runs on the eight cores. The same lane at 10 ps
   (commit 77d0dfe, Cost of the lane) took 2,450 CPU seconds.

   Short lanes of 150 bits at 5 ps give the cost of each change and of
   each corner. The kit cells are the block of commit 6ff0a8e, the drawn
   latches that of commit 2af4766.

   =====================  ===========  ============  ===========  ==========  ===========
   corner, clock, block   equations    time points   iterations   CPU s       ms an it.
   =====================  ===========  ============  ===========  ==========  ===========
   tt, PWL, kit cells     16,262       4,556         17,060       492         27.5
   tt, tanh, kit cells    16,262       3,656         14,676       348         23.8
   tt, tanh, drawn        14,966       3,656         14,635       384         24.9
   ss_cold, PWL, kit      16,262       4,556         21,690       541         24.1
   ss_cold, tanh, drawn   14,966       3,656         18,392       437         22.9
   ff_cold, tanh, drawn   14,966       3,656         18,884       392         20.1
   =====================  ===========  ============  ===========  ==========  ===========

   The milliseconds an iteration (transient analysis time over iterations)
   moved with the machine's load by more than the drawn latches save, so
   the two blocks were also run side by side on 130 bits at tt: 12,840
   iterations at 23.3 ms with the kit cells and 12,804 at 18.5 ms with the
   drawn latches, 21 % less (23 % less in device evaluation).

   ss_cold takes 26 % and ff_cold 29 % more iterations than tt. Scaled from
   the tt lane, the whole lane needs about 141,000 iterations at ss_cold and
   145,000 at ff_cold, 52 and 54 CPU minutes at the tt run's 22 ms an
   iteration. ss_hot was not run. The tt lane's 112,394 iterations meet the
   target of 25 CPU minutes only at 13 ms an iteration or less (the kit
   notes measured 9.5 ms with at most two runs at once), so the target was
   not shown on this machine. The lane bench's cap is 75 minutes, about a
   quarter over the slowest corner with the characterisation and the model
   in front of its transient.


Lane trained by the model
-------------------------

Bench lane no longer reads fixed codes. It runs the characterisation decks
of bench model at its corner (14 dB stripline), trains the link model with
the Verilated logic on the result, and runs the whole transistor lane at
the final codes that the logic held and at a clock phase derived from the
same characterisation. The model trains with the slicers' characterised
offsets, because the transistor lane has its nominal offsets, and stops
2,000,000 UI after the release of reset (model/README.md, Lane mode). Both
eyes are the h1-conditioned eye of ``welsor/measure.py`` at the summing
node, worse of the two, over the lane's compared bits (PRBS-7 bits 100 to
1,099, each conditioned on the bit before it), and
``eye_height_error_pct`` is the model's height less the lane's, in % of the
lane's.

The idac LSB scales are sizing and are now the lane subcircuit's defaults
in ``circuits/lane.sp`` (unit_h1 5, unit_trim 1.4, unit_er 10). The
characterisation and the offset bench read them from there.
``benches/lane_codes.toml`` and ``benches/fit_codes.py`` are removed.

Sampling instant and clock phase
   The characterisation places the four data slicers' mean sampling
   instant on the peak of the reference code's pulse, measured after the
   bit's launch at the transmitter (the middle of its first edge). The
   model's eye is drawn around that instant. The lane draws its eye around
   the same instant after each bit's launch, and its clock source must put
   the transistor slicers' latch clocks there. The timing deck now also
   measures each slicer's latch-clock delay from the clock source's own
   edges (rising for the even slicers, falling for the odd ones), through
   the same 50 Ω and 10 nF as in the lane. The source's first rising edge
   then follows the start of the bits by

   phase = (pulse peak − mean source-to-latch-clock delay of e1, e0, o1, o0) mod 2 UI.

   At tt (bench lane, commit a449749) the reference code is 14 and the
   figures are:

   =======================================  ==========
   pulse peak after launch                  1,045.0 ps
   source to latch clock, e1 and e0         35.97 ps
   source to latch clock, o1 and o0         37.96 ps
   mean of the four                         36.96 ps
   phase (1,008.04 ps modulo 200 ps)        8.04 ps
   =======================================  ==========

   The clock input follows the source by 0.7 ps. The peak lies on the
   pulse record's 5 ps grid, and both eyes use the same value, so the grid
   does not enter the comparison.

Operating point at the model's codes
   With the codes that the model found at tt the lane's operating point
   began with VBIC's NaN line and needed gmin stepping (4 lines, about 11
   CPU minutes), where the former fixed codes converge in one Newton pass
   in about 30 CPU seconds. An operating-point copy of the lane deck, run
   with the former codes and one group of the new codes at a time, put the
   fault on the o0 trim alone: trim_o0 at +2 or +4 steps, at −2 it does
   not, and trim_e0 at +4 does not. The odd slicers' masters are
   transparent while the parked clock holds ck_p high, so their state
   follows the preamp, yet ``circuits/quad.sp`` starts them at one. With
   the former trims of −18 the o0 master settles at −44 mV, with +4 at
   −101 mV. Starting the odd masters balanced let the model's whole set of
   codes converge in one pass, and leaving them without a start let
   trim_o0 at +4 converge, but either made the former codes step, so no
   static start in the quad serves both at that commit. The start of the
   preamp outputs was the fault, and it is mended in Quad start at any
   codes below. The lane's ``stepping_reports`` holds the count.

Lane at tt
   The whole bench at tt (``signoff sim signoff/welsor.toml lane --corner
   tt`` on commit a449749, run folder
   ``build/signoff/welsor.sim.lane/spec/lane/tt``) trained the model to
   track with settle_ui 244,224 UI, ran the lane with a 5 ps step limit to
   its end and gave:

   .. list-table::
      :header-rows: 1

      * - figure
        - value
      * - codes: ctle, h2, h3, position
        - 14, 3, 4, 0
      * - thresholds e1, e0, o1, o0, er
        - −6, 6, −6, 6, 12
      * - trims e1, e0, o1, o0, er
        - −3, 2, −2, 4, −2
      * - clock phase
        - 8.04 ps
      * - bit errors over bits compared (of 1,100 simulated)
        - 0 over 1,000
      * - lane eye, height and width
        - 403.2 mV, 0.79 UI (404.4 mV after a zero)
      * - model eye, height and width
        - 423.4 mV, 0.85 UI
      * - eye_height_error_pct
        - 5.0 %
      * - energy per bit
        - 15.35 pJ (quad 5.35, demux 3.00, ctle 1.78, clk 1.41)
      * - mean differential at the pad and at the clock input
        - 0.20 mV, 0.84 mV
      * - unknown samples, SOA reports
        - 0, 0
      * - stepping lines, lane deck and characterisation decks
        - 5, 5
      * - CPU seconds: characterisation, model build and training, lane
        - 262, 29, 4,362 (4,653 in all)

   The summing node's sign at the shared instant follows the sent bits
   with no lag (``summer_lag_bits`` 0), so the transistor slicers sample
   the bits that the model's eye is drawn on. The lane's CPU time includes
   about 645 CPU seconds of gmin stepping at its operating point (the
   operating-point copy above), which leaves about 3,700 CPU seconds for
   1,100 bits at 5 ps, 3.4 a bit, on a machine whose eight cores were
   loaded seven to eight deep. The deck does not print its Newton
   iterations, so they were not compared. The bench took 79 minutes of
   wall time, so its cap in ``signoff/welsor.toml`` is now 90 minutes.
   The other corners were not run.


Step limits of the latch decks
------------------------------

Every transient deck that holds a regenerating latch runs at a step limit
of 5 ps or less (design review M2). At 10 to 20 ps Newton can diverge on a
step that spans a latch's regeneration, and the run then ends with
timestep too small (kit notes, Transient with regenerating latches). The
decks that give capture instants, the timing sweep's and the
characterisation's timing deck, run at 2 ps. The wander and dac_step decks
hold the quad's clock still, so their latches never regenerate, but they
take the same limit. The lane's deck is not covered here.
``tests/test_steps.py`` reads the transient statements of the benches
below and fails on a limit that is missing or larger than the table's.

.. list-table::
   :header-rows: 1

   * - bench
     - decks
     - limit before
     - limit now
   * - ``model``, ``model_18db`` (``characterise.py``)
     - timing
     - 5 ps
     - 2 ps
   * - ``model``, ``model_18db`` (``characterise.py``)
     - h2, h3
     - 5 ps
     - 5 ps
   * - ``timing_sweep``
     - round1 to round3
     - 5 ps
     - 2 ps
   * - ``offset``
     - level, static, search, staircase
     - 10 ps
     - 5 ps
   * - ``strobe_sweep``
     - probe, strobe
     - 10 ps
     - 5 ps
   * - ``dac_step``
     - summer, idac
     - 20 ps
     - 5 ps
   * - ``cmos_timing``
     - cmos_timing
     - 10 ps
     - 5 ps
   * - ``wander``
     - coupled, reference
     - 5 ps
     - 5 ps

Convergence against half the step
   Each deck was run once more at half its step, on a scratch copy under
   ``build/`` of the deck that ``signoff sim`` wrote at tt, with ``rusage
   all`` added and, where the deck is long, an earlier stop. Both steps
   ran on the same copy, so the Newton iterations (ngspice's transient
   count) compare directly. All copies are of decks that commit 024b1ec
   writes. The characterisation's timing deck was also run at 5 and
   2.5 ps (Characterisation timing deck).

   .. list-table::
      :header-rows: 1

      * - deck, run
        - figure
        - at the limit
        - at half the limit
        - Newton iterations
      * - timing_sweep round1, whole (11.8 ns), 2 and 1 ps
        - capture instants from round 1 alone, e1, e0, o1, o0, er (ps)
        - 20.122, 19.911, 20.022, 20.029, 19.902
        - 20.119, 19.909, 20.020, 20.027, 19.900
        - 22,024 and 55,689
      * - characterisation timing, whole (19.2 ns), 2 and 1 ps
        - clock delays e1, o1, er (ps); ev, od clock-to-q (ps); sensitivity e1, o1, er (mV)
        - 34.974, 37.100, 34.969; 45.855, 47.299; 14.496, 8.235, 14.206
        - 34.949, 37.078, 34.945; 45.848, 47.289; 14.498, 8.233, 14.200
        - 36,279 and 61,466
      * - characterisation h2, whole (2.1 ns), 5 and 2.5 ps
        - h2 delay, settling (ps)
        - 108.65, 34.05
        - 108.22, 33.53
        - 2,284 and 3,400
      * - characterisation h3, whole (2.1 ns), 5 and 2.5 ps
        - h3 delay, settling (ps)
        - 206.31, 33.97
        - 205.86, 33.39
        - 2,172 and 3,305
      * - offset staircase, to 4.5 ns (the rising half), 5 and 2.5 ps
        - rising trip point e1, e0, er and o1, o0 (mV)
        - 0.5 and 3.5
        - 0.5 and 3.5
        - 4,629 and 7,041
      * - strobe_sweep strobe, to 9.1 ns (first word), 5 and 2.5 ps
        - er's move after the first strobe (ns)
        - 7.36688
        - 7.36661
        - 8,335 and 13,140
      * - dac_step summer, to 18.5 ns (seven windows), 5 and 2.5 ps
        - largest glitch (mV), LSB (mV)
        - 1.599, 2.032
        - 1.598, 2.033
        - 10,302 and 18,215
      * - dac_step idac, to 18.5 ns (seven windows), 5 and 2.5 ps
        - largest glitch (mV), LSB (mV)
        - 14.891, 3.185
        - 14.880, 3.185
        - 10,633 and 19,595
      * - cmos_timing, to 14 ns (ten ck125 cycles), 5 and 2.5 ps
        - capture setup, hold; select setup, hold; read setup, hold (ps)
        - 506.83, 275.89; 256.63, 131.14; 260.71, 534.49
        - 506.86, 275.81; 256.71, 131.03; 260.75, 534.44
        - 9,038 and 16,534
      * - wander, whole (both runs of 8 ns), 5 and 2.5 ps
        - wander at the summing node, at the pad (mV)
        - 0.6530, 0.9503
        - 0.6529, 0.9502
        - 9,204 and 18,258

   Every decision (the timing sweep's 42 readings, the staircase's 18 steps
   of each slicer, er's firing) was the same at both steps. Every latch
   and CMOS output edge of a pair of runs moved by less than 0.5 ps, except
   in the characterisation's timing deck, where the slowest regenerations
   of its ladder moved by up to 2.2 ps between 5 and 2.5 ps, and by 0.4 ps
   between 2 and 1 ps. No run gave a
   stepping line. The timing sweep's 1 ps run rejected 169 time points,
   against none at 2 ps.

Characterisation timing deck
   At 5 ps the slicers' clock delays in the timing deck were 0.26 ps
   longer than at 2 ps (35.235 against 34.974 ps for e1), while 2.5 ps was
   within 0.03 ps of 2 ps. Those delays are the slicers' instants in the
   link model, so the deck now runs at 2 ps. Its iterations rose from
   20,736 to 36,279 (59 to 137 CPU seconds at tt). The tap decks stay at
   5 ps. Their delay and settling moved by 0.4 to 0.6 ps at half the step,
   against a UI of 100 ps.

Bench figures at the new limits
   Each changed bench was run by ``signoff sim`` at tt, the offset bench
   for its nominal sample only (``--samples 0``). The decks of
   ``timing_sweep``, ``offset``, ``strobe_sweep``, ``dac_step`` and
   ``cmos_timing`` are those of commit 024b1ec, the characterisation's of
   commit 3ecbdec. No run gave an SOA report. The 5 stepping lines of the
   model benches come from the operating point of the characterisation's
   dc deck, as before this change.

   .. list-table::
      :header-rows: 1

      * - bench
        - figures at tt
        - stepping lines
        - CPU seconds
      * - ``timing_sweep``
        - capture instants e1, e0, o1, o0, er 14.572, 14.188, 18.790,
          17.200 and 17.399 ps, ``spread_ps`` 4.602
        - 0
        - 561
      * - ``offset`` (nominal sample)
        - ``untrimmed_mv`` 2.565 and ``trimmed_mv`` 8.5 (both er), trims
          −1, −1, −1, −1 and −2, ``path_offset_mv`` −0.712
        - 0
        - 255 (staircase 131)
      * - ``strobe_sweep``
        - ``index_changes`` 0, ``runt_pulses`` 0, nominal index 21
        - 0
        - 397
      * - ``dac_step``
        - ``summer_glitch_lsb`` 0.928, ``idac_glitch_lsb`` 5.667
        - 0
        - 186
      * - ``cmos_timing``
        - capture setup 506.8 and hold 275.8 ps, window state 256.6 and
          131.1 ps, read setup 260.7 and hold 534.3 ps, no word error in
          240 bits
        - 0
        - 247
      * - ``model``
        - clock delays e1, o1, er 34.974, 37.100 and 34.969 ps, snr
          29.22 dB, 0 errors in 10,000,000 bits, settled in 377,856 UI
        - 5
        - 301 (characterisation 268, 215 at 5 ps)
      * - ``model_18db``
        - snr 24.18 dB, 0 errors in 10,000,000 bits, settled in
          390,656 UI
        - 5
        - 322 (characterisation 290)

   The cmos_timing margins are those of the 10 ps runs (Lane start and
   cost) to within 0.5 ps, the offset bench's trimmed 8.5 mV is the
   figure of design review M6, and the idac's glitch still misses its row
   (design review M8). At ss_cold and ff_cold, the corners of its rows,
   the strobe sweep gave no index change and no runt pulse (nominal index
   20 and 22, commit 024b1ec). cmos_timing at ss_cold gave a capture setup
   of 565.2 and hold of 233.9 ps, window state 170.9 and 182.8 ps, read
   setup 237.8 and hold 557.3 ps and no word error, again the 10 ps
   figures to within 1 ps. dac_step gave a summer glitch of 0.916 LSB and
   an idac glitch of 3.744 LSB at ss_hot (10 stepping lines, design review
   M3), and 0.977 and 8.989 LSB at ff_cold (commit 024b1ec).

Capture spread
   The timing sweep's spread is not a product of its step. At 2 ps it is
   4.602 ps at tt, 5.169 at ss_cold, 2.952 at ff_cold and 6.602 at ss_hot
   (commit 024b1ec), against 2 ps, as in design review M7. Round 1 at 2 ps
   agrees with 1 ps to 0.003 ps. At the old 5 ps it gave the same
   decisions and instants within 0.015 ps, but moved the ev output's edges
   by up to 2.0 ps. At ss_hot the sweep's operating points gave 15
   stepping lines (design review M3).

Cost and caps
   Halving a deck's step cost 1.5 to 2.5 times its Newton iterations
   (Convergence against half the step). From 5 to 2 ps the timing sweep's round 1 went from
   12,907 to 22,024 iterations and the characterisation's timing deck from
   20,736 to 36,279. The timing sweep took 561 CPU seconds at tt,
   690 at ss_cold, 989 at ff_cold and 782 at ss_hot, so the largest stays
   inside the bench's 30-minute cap with room for a slower machine, and no
   cap was changed. The strobe sweep took 511 CPU seconds at ss_cold and
   444 at ff_cold. A nominal offset sample costs 255 CPU seconds at
   tt, so the 30 samples that the sign-off runs side by side take about
   128 CPU minutes. cmos_timing took 246 CPU seconds at ss_cold, and
   dac_step 335 at ss_hot and 175 at ff_cold. The other changed benches
   took at most 400 CPU seconds at tt.


CML divider reset
-----------------

The ÷2 and ÷4 dividers of demux_cml are cleared from the lane's ``rst_n``,
which also resets demux_cmos. Every bench holds ``rst_n`` low through the
operating point, so the dividers' phase there is set by the circuit and not
by the solver (design review M13).

Clear switch
   Each of the four divider latches carries an HV NMOS from one output to
   its tail, with its gate at vcc while ``rst_n`` is low. The switch lifts
   the tail above the clock's high level, so the latch's pairs carry nothing
   and the whole 0.25 mA runs through one load. The dividers then sit in the
   state that follows a rising edge of ck_p (dv2 and dv4 high, m, h and
   ck125 low) at the usual level-A levels, whatever the clock does. A
   dummy switch with its gate at gnd loads the other output alike. After
   release the clock buffer's park (ck_p high) holds that state until the
   first falling edge of ck_p. The longer load on one side of each master,
   which used to tilt the operating point, is gone.

   A switch and resistor from the output to gnd was tried first. To beat a
   tracking latch it has to sink twice the tail current, which held the
   cleared output 0.55 V under vcc at tt and left the HBTs above it with
   more than 0.3 V of forward base-collector voltage.

Reset shift
   ``rst_n`` reaches the clear gates through a cross-coupled HV shift to vcc
   like the CTLE's code shifts. With a first 4 µm pull-down, clear fell
   from 2.0 V to 1.0 V between 0.64 and 0.92 ns at ss_cold (``rst_n``
   crosses mid-supply at 0.525 ns, the clock starts at 1.0 ns). The
   pull-down is now 12 µm, and the same fall takes 0.59 to 0.69 ns. clear_b
   undershoots to -0.38 V at ss_cold as ``rst`` falls, through the gate of
   its pull-down. The block's own current is unchanged: 11.998 mA on vcc
   with ``rst_n`` low and 11.994 mA with it high (a copy of the
   op_demux_cml deck with ``rst_n`` at vdd and the shift started released,
   tt), against 11.990 mA before the reset. Its vdd current is under
   0.1 µA in both states.

Operating point
   Without a start on the dividers, Newton still gives VBIC's NaN line at
   tt, and without one on the cross-coupled shift it stalls at ss_cold. The
   dividers and ck125 therefore start at their cleared levels, and the
   shift starts in reset.
   The start no longer selects the phase. With the dividers started at the
   other phase, the deck below reached the same state through gmin stepping
   (5 lines) and gave the same edges within 1 ps at tt. In op_demux_cml,
   dv2 and dv4 now come out at 195 and 194 mV at tt (154 and 182 mV before,
   with the parked clock half tracking).

   .. list-table:: Newton iterations of one plain pass, no stepping line and no SOA report (commit cca19ef)
      :header-rows: 1

      * - deck
        - tt
        - ss_cold
        - ff_cold
      * - op_demux_cml
        - 49
        - 31
        - 42
      * - op_clk_buf
        - 43
        - 24
        - 42
      * - op_quad
        - 48
        - 24
        - 41

Start after release
   The strobe_sweep probe deck (bias, clk_buf, demux_cml, c2mos, demux_cmos
   and the error slicer, ``rst_n`` released at 0.5 ns, the clock from 1.0
   ns, 4.5 ns at a 5 ps limit) was run with the dividers, ck125, ck312 and
   demux_cml's supplies saved, at commit cca19ef. The deck and its script
   are kept under ``build/reset/tran`` and are not part of the project. At
   every corner the first falling edge of ckx takes dv2 low, the ÷4 and
   ck125 follow in the same order, and ck312 first rises after the second
   rising edge of ck125 through c2mos. The old circuit at tt (commit
   6ff0a8e, steered by nodesets) gave the same edges within 1.3 ps. The
   error slicer's position decode and the word boundary were checked through
   the strobe sweep below, not in this deck.

   .. list-table:: First edges after the clock starts (ns)
      :header-rows: 1

      * - edge
        - tt
        - ss_cold
        - ff_cold
      * - ckx falls
        - 1.129
        - 1.130
        - 1.126
      * - dv2 falls
        - 1.169
        - 1.178
        - 1.159
      * - dv4 falls
        - 1.255
        - 1.287
        - 1.232
      * - ck125 rises
        - 1.490
        - 1.503
        - 1.473
      * - c2mos ck125 output rises
        - 1.827
        - 1.957
        - 1.742
      * - ck312 rises
        - 3.019
        - 3.299
        - 2.821
      * - Newton iterations
        - 4,033
        - 4,687
        - 4,813

   The old circuit took 16,080 iterations on the same deck at tt, 546 time
   points before the clock started against 216. The cause was not traced.

Strobe sweep
   The strobe_sweep bench runs from the same reset. The error slicer fires
   when the position that dv2 and dv4 decode meets the arm that demux_cmos
   times from ck312, so the index at which it fires depends on both
   dividers and on the word boundary. On commit cca19ef the slicer fired
   at the same index for all three strobe delays, with no runt, no SOA
   report and no stepping line. The index is counted in 200 ps periods
   from ck312, which in the deck above rises 0.28 ns later at ss_cold and
   0.20 ns earlier at ff_cold than at tt, so the one-period steps between
   corners follow ck312's delay through c2mos and demux_cmos.

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss_cold
        - ff_cold
      * - index at the nominal delay
        - 21
        - 20
        - 22
      * - index changes, runts
        - 0, 0
        - 0, 0
        - 0, 0
      * - CPU seconds
        - 409
        - 478
        - 445

   The bench wrote its stop time with four digits, and in a first run at tt
   with the reset in place the last window's end fell after the rounded
   stop, so the bench failed before it measured. Its run now goes one UI
   past the last window. Its step limit was 10 ps (``.tran 5p ... 0 10p``)
   and is now 5 ps.


Quad start at any codes
-----------------------

The quad starts parked as the clock buffer leaves it with no clock, ck_p
above ck_n. In that state the even masters and the odd slaves hold, and the
even slaves, the odd masters, the even hold latch and both muxes follow their
inputs. ``circuits/quad.sp`` starts every latch and the select loop at one
and, until this change, also started the four preamp outputs balanced at
0.075 V under vcc.

Cause and fix
   The preamp outputs are not free nodes. The threshold and trim idacs sink
   their currents there, so at every code but zero the preamp settles up to
   about 60 mV off balance, and the odd masters track that difference
   because the parked clock holds them transparent. The balanced start held
   both preamp outputs together against the codes, and from that start the
   lane's Newton iteration ran into VBIC's NaN line and gmin stepping at the
   model's tt codes. The preamps now get no start, and every other start is
   unchanged. The error slicer needs no change, because its slicer is
   clocked like the even slicers (master holding) and its preamp output had
   no start.

Alternatives that were run and rejected
   Each was run on the lane's operating-point copy at tt (below) with the
   preamps free. Starting the odd masters balanced, or leaving them without
   a start, made the former fixed codes step. Starting the o0 master at zero,
   the sign that it settles to at both code sets, also made the former codes
   step. The odd masters therefore keep their start at one, although o0
   settles at −79 mV (former codes) and −104 mV (model's codes) at tt. A
   start is released after the first solution, so this only shapes
   Newton's path.

What the start relies on
   The start assumes that the parked clock has ck_p high, which comes from
   the clock buffer's 4:3 emitter ratio (ckq offset 65 mV at tt, 82 mV at
   ss_cold and 73 mV at ff_cold in bench op_clk_buf). Once that ratio goes,
   the park state must be set by the testbench, and the even and odd starts
   of the clock gates, slicers and hold latches must follow the level that
   the testbench gives ck_p.

Lane operating point
   The lane's operating point was run on copies of the lane deck with the
   transient and control block replaced by ``op`` and ``rusage totiter``.
   The tt deck of the last lane run was the model, with the cells of this
   worktree's ``circuits/quad.sp`` at commit e6186ec, the other cells as in
   that run's netlist, and the tt, ss_cold and ff_cold headers of signoff.
   Each run was stopped at its first NaN or stepping line. The decks are
   under ``build/quadstart`` and are not committed. The code sets are:

   .. list-table::
      :header-rows: 1

      * - set
        - thresholds e1, e0, o1, o0, er
        - trims e1, e0, o1, o0, er
      * - model
        - −6, 6, −6, 6, 12
        - −3, 2, −2, 4, −2
      * - former
        - −9, 9, −9, 9, 12
        - −18 each
      * - plus
        - −6, 6, −6, 6, 12
        - 31 each
      * - minus
        - −6, 6, −6, 6, 12
        - −31 each
      * - calibration
        - 0 each
        - 0 each
      * - mixed a
        - −6, 6, −6, 6, 12
        - 31, −31, −31, 31, 17
      * - mixed b
        - −6, 6, −6, 6, −12
        - −31, 31, 31, −31, −17

   Every set has ctle 14, h2 3, h3 4 and position 0. Newton iterations
   (ngspice's count) with no NaN or stepping line in any run:

   .. list-table::
      :header-rows: 1

      * - set
        - tt
        - ss_cold
        - ff_cold
      * - model
        - 61
        - 45
        - 52
      * - former
        - 65
        - 44
        - 52
      * - plus
        - 57
        - 47
        - 52
      * - minus
        - 55
        - 45
        - 52
      * - calibration
        - 54
        - 47
        - 52
      * - mixed a
        - 54
        - 44
        - 52
      * - mixed b
        - 57
        - 47
        - 52

   With the former start at tt, the model set reached the NaN line (in a
   run with gmin and source stepping disabled, so that it stopped there),
   while the former, calibration and mixed a sets converged in 54
   iterations and the plus set in 61. The free preamps thus cost the former
   set 11 iterations at tt.

Operating-point benches
   Benches op_quad and op_clk_buf were run with ``signoff sim`` on the
   worktree at commit e6186ec. Both have zero stepping and zero SOA reports
   at tt, ss_cold and ff_cold, with the same node levels as before.

   .. list-table::
      :header-rows: 1

      * - bench
        - tt
        - ss_cold
        - ff_cold
      * - op_quad iterations
        - 67
        - 24
        - 32
      * - op_clk_buf iterations
        - 43
        - 24
        - 32

   The op_quad deck at tt took 48 iterations with the former start (the same
   deck run from ``build/quadstart``), so the free preamps cost it 19
   iterations there. At ss_cold and ff_cold its count did not change. The
   whole lane transient was not run, and the hot corners were not run.


Hot corner start and characterisation operating points
------------------------------------------------------

At 125 °C ngspice's VBIC starts every junction at a limit taken from the
untempered saturation current, so a cold start there needs gmin stepping
whatever the circuit (kit notes, Hot corner start). A DC operating point at
a hot corner is therefore the last point of a temperature ramp that begins
where a cold start converges. Every op deck decides this from ``$temp``,
which the header's ``.temp`` line sets: above 27 °C it runs ``dc temp`` and
indexes every vector with ``$last`` (the ramp's last point), otherwise it
runs ``op`` and ``$last`` is empty.

Op decks at ss_hot
   The ramp runs from 27 °C in steps of 7 °C or less. The summer and idac
   decks start at 10 °C in steps of 5 °C or less, because their cold start
   at 27 °C with the ss models needs gmin stepping. The start and step are
   empirical. A ramp from 0 °C in 5 °C steps made eight decks step, and one
   from 10 °C made tap_select, clk_buf, demux_cml and err_slicer step
   (tap_select and rx_pad at the ramp's second point), so the failing decks
   differ from one start to the next. With these ramps every
   op deck gives 0 stepping lines at ss_hot (commit 0df92e1), in place of
   3 to 21 lines before, and op_err_slicer finds its operating point in all
   eight passes. At tt the decks print the same values as before to all six
   printed digits. At ss_hot the decks were compared with the gmin-stepped
   solution of the decks of commit 6ff0a8e, for bias, c2mos, clk_buf, ctle,
   demux_cml, demux_cmos and idac (the others were not compared). Every
   node voltage agrees within 10 µV (the last printed digit) where the
   solution is unique. The CML
   dividers (dv2, dv4, ck125 in op_clk_buf and op_demux_cml) differ: gmin
   stepping left them near balance (-2.6 mV), while the ramp keeps the
   decided state found at 27 °C (105 to 214 mV), and the supply currents
   move with them by up to 10 µA.

Characterisation at the cold corners
   In bench model at ss_cold the dc deck gave 122 stepping lines and the
   summer deck 18. The dc deck's operating point converged in one Newton
   pass (28 iterations), but a sweep that continued from a converged point
   needed gmin stepping at -40 °C: a two-point sweep from 0 to 1 mV stepped
   where the single point at 0 V converged in 28 iterations. The mechanism
   inside ngspice was not traced. Below 27 °C every sweep is now nested under a one-point temperature
   sweep (``dc temp -40 -40 1 vdiff ...``), so each input value starts its
   own operating point like ``op`` (24 iterations a point in the dc deck).
   The zero-code sweep agrees with the stepped one within 1.3 µV, and every
   figure that the characterisation prints at ss_cold is unchanged to five
   digits.

Characterisation at tt
   At 27 °C a fresh start steps at some inputs of the dc deck (21 lines in
   the first half of one run with fresh starts), so there the sweeps still
   continue from point to point, as before. One start remains stepped: the
   first point of the threshold sweep at code -15 (4 lines and a NaN line).
   The same sweep run alone after a fresh start at the same codes
   converges with no stepping, so the failure depends on the analyses that
   precede it in the deck. It is not mended.

Characterisation at ss_hot
   Every DC point of the dc and summer decks ends its own ramp from 10 °C in
   steps of 5 °C, and the tables keep the rows at 125 °C. This does not yet
   finish within the bench's 30 minutes. The ac deck's 19 AC and noise
   analyses each start their own operating point, which the ramp cannot
   give, and took 12.8 minutes with 76 stepping lines. The dc deck's cold
   start at 10 °C then needed true gmin stepping at its first ramp, and
   every input value starts afresh in the same way. The run was stopped by
   hand after 19 minutes (commit c92643e), with no figure. Bench model_18db
   was not run at ss_hot.

Bench model figures
   The table gives bench model (14 dB stripline) from ``signoff sim`` at
   each corner. ss_cold ran on commit c92643e and tt and ff_cold on 4417b3a,
   which differ only at 27 °C. The characterisation cost before the mend
   was 1,018 CPU seconds at ss_cold (commit 6ff0a8e, 142 stepping lines).

   ======================  =========  =========  =========
   figure                  tt         ss_cold    ff_cold
   ======================  =========  =========  =========
   settle_ui               521,216    1,494,528  408,064
   snr_db                  29.22      30.69      27.86
   ber_log10               -300       -300       -300
   bit_errors              0          0          0
   bits_checked            10^7       10^7       10^7
   levels_worst_pct_fs     39.17      34.81      43.24
   stepping_reports        5          0          0
   soa_reports             0          0          0
   characterisation CPU s  225        346        300
   cpu_seconds             254        371        327
   ======================  =========  =========  =========


CI run of commit 5bf98ad
------------------------

``.ci/run`` ran on a clean clone of commit 5bf98ad with an empty HOME and
took 118 minutes of wall time on 8 cores. signoff's queue took the offset
bench's 30 samples before the lanes, so the lanes started 30 minutes in.
The tt, ss_cold and ff_cold lane benches took 55, 58 and 60 minutes, and
the ss_hot lane bench ended at its 85-minute cap in its characterisation,
which set the run's length. The lane's cap is now 70 minutes, so such a
run should end near 103 minutes. The run ended SIGNOFF FAIL on one row
that was not pending, op_quad_stepping at ss_hot. Three results were new:

op_quad at ss_hot
   With the quad's preamp outputs started free (Quad start at any codes),
   the first point of the temperature ramp, 27 °C with the ss models, needs
   gmin stepping (5 lines). The deck had no stepping line at ss_hot before
   that change (commit 0df92e1). Not mended.

Lane operating point at tt
   The model's codes at tt were ctle 10, thresholds ±1 and trims −3, 2,
   −2, 4, −2. With the quad's former start the lane reached its operating
   point at these codes in one pass (a ``signoff sim`` run of the merged
   lane before the quad's start changed). With the new start it needs true
   gmin stepping (5 lines, 2,336 iterations, about 400 CPU s). The quad's
   start therefore still depends on the codes, and the clock buffer's park,
   which the clock repairs remove, is part of the cause.

Settling at ss_cold
   Bench model gave 2,087,424 UI at ss_cold against the 2,000,000 of the
   row, where the same corner gave 1,494,528 UI before the step and start changes of this round. The
   characterisation changed in three ways at once (the timing deck's 2 ps
   step and its clock without corners, and the dc deck's fresh starts
   below 27 °C), and SNR moved from 30.69 to 29.38 dB. Which change moved
   the training was not traced.

Summer bench step
   The summer bench holds the quad and the error slicer as loads with the
   clock held at DC, so no latch regenerates, but its lone-bit and PRBS
   transients ran at 10 ps and its transfer ramp at 20 ps without a
   convergence run. Against half those steps (a scratch copy of the deck of
   ``signoff sim`` at tt) the CTLE's largest output moved from 450.5 to
   442.3 mV and the cursors by up to 2 mV (h1 at the top code −56.4 against
   −54.5 mV), in 18,132 against 32,126 iterations. The bench now runs at
   5 ps and its ramp at 10 ps. ``signoff sim`` after the change gave
   compression margins of 167.8, 238.6, 108.3 and 132.6 mV at tt, ss_hot,
   ss_cold and ff_cold (159.7, 234.9, 101.4 and 124.4 mV in the CI run),
   no SOA line, and the same 13 stepping lines at ss_hot as before and none
   elsewhere. These figures postdate the CI run, and the smaller steps were
   not checked against half again.

   The transfer ramp was later checked at half its 10 ps step. A copy of
   the deck that ``signoff sim`` wrote at tt for commit 9a887aa, with only
   the ramp's step changed to 5 ps, gave the same 1 dB point (610.1 mV
   against a CTLE output of 442.3 mV) and a summing node within 0.023 mV
   of the 10 ps ramp over its 924 mV span (35,814 against 32,128
   iterations for the whole deck). The ramp stays at 10 ps, because no
   latch regenerates in it.


Settling in track and the CTLE vote
-----------------------------------

In track every LMS loop now starts with a step of 1/4 LSB a vote, which
halves after every 32 pairs of phases down to 1/64 LSB (``TRACK_GEARS`` 4,
``GEAR_PAIRS`` 32, ``TRACK_FRACTION_BITS`` 6). The CTLE's vote is taken over
four pairs of phases instead of two (``CTLE_PAIRS`` 4). The model's lane mode
trains until every code and both data levels have stayed inside the 2 LSB
band of ``settle_ui`` for 2,000,000 UI, fails at 20,000,000 UI, and prints
``trained_ui``, which bench lane records as ``model_trained_ui``. The
settling band, the measure and the row are unchanged.

The characterisations used below were written by bench model: at ss_cold by
a run on commit 3b34cf1 (its file is identical to the one of the ss_cold run
listed at the end), at tt and ff_cold by ``signoff sim signoff/welsor.toml
model --corner tt`` and ``--corner ff_cold`` started on the same commit. The
model bench was run directly on them with the logic of the commit named.
Each run takes 4 to 8 CPU seconds.

Trace at ss_cold
   On commit 3b34cf1 the model bench gives 2,087,424 UI at ss_cold with seed
   1, as in the CI run. The last code to leave its band is h3, which moves
   between 3 and 5 until then. On the same characterisation, seeds 1 to 8
   gave 2,087,424, 1,442,048, 2,586,368, 363,520, 1,554,688, 1,105,664,
   373,248 and 2,456,320 UI, and h2 or h3 walking in track set every
   figure above 1,000,000 UI. The
   round's 1,494,528 and 2,087,424 UI both lie inside this spread, and the
   slicers' sensitivities at ss_cold are those of the ladder (e1 and e0
   19.1 mV, o1 and o0 14.7 mV, er 20.4 mV, as in Slicer ladder), so the
   characterisation changes of the round moved a random walk and not the
   training's behaviour. SNR follows the CTLE code at which adaptation
   stopped: 29.38 dB at seed 1 (CTLE 12), 30.4 to 31.0 dB at the seeds that
   reached 15.

   The walk has two parts. The error slicer decides at random within
   20.4 mV of its threshold at ss_cold (14.2 mV at tt), while an h2 or h3
   LSB is 2 mV and the residual ISI about 8 mV rms, so most error samples
   carry no information. Adaptation, in whole LSBs, therefore stops with the
   taps up to 4 or 5 LSB from their optimum. At seed 3 the taps and levels
   had counted their settling events while the CTLE still climbed from 11 to
   15 (300,000 to 366,000 UI), and track began at h2 4 and h3 5. Track at
   1/16 LSB then needs about 2,000,000 UI to walk that far, and near the
   optimum it wanders by ±2 LSB. In a scratch harness that trains as the
   bench does and then tracks for 10,000,000 UI, the committed tt
   characterisation with the error slicer's sensitivity set to 0.5 mV
   settled within 409,000 to 539,000 UI at seeds 1, 3 and 4, against
   1,724,416 to 3,576,064 UI with its own 25.5 mV.

Track gears
   A finer step alone keeps the wander smaller but lengthens the walk: with
   1/64 LSB h2 moved from 4 to 0 over 8,000,000 UI at seed 3 (2,232,576 UI).
   Gears do both. They were chosen in the scratch harness at ss_cold. A
   final step of 1/32 LSB with three gears left seed 12 at 3,226,368 UI
   (with the CTLE rule below still in place). A final step of 1/64 LSB with
   four gears settled seeds 1 to 16 within 285,440 to 794,624 UI. A rule that cleared the taps' and levels' settling events
   when the CTLE stepped twice the same way was tried as well and dropped,
   because adaptation then ended later and no closer to the optimum
   (5,863,168 UI at seed 1 with the former track step).

   The step saturates at the ends of a code's range, where 1/4 LSB from the
   top code would otherwise wrap the sum. The logic's LMS test checks the
   gears and the saturation at the top level. The fault patch that swaps the
   two steps was moved to the new line, and the logic bench with it still
   misses row logic_failures (normal_training settle_ui 11,264,768 UI).

CTLE at 10 in the lane at tt
   The CI run's lane at tt received CTLE 10 and thresholds ±1, and the
   model's lane mode on commit 3b34cf1 gives the same codes at seed 1. At
   CTLE 10 h1 is −10.8 mV (−10.7 mV at the summing node through the summer),
   1.67 threshold LSB of 6.39 mV, and the two data levels lie 1.43 error
   threshold LSB apart, so a level difference of one and thresholds of ±1
   are what the h1 rule gives at that code. At the reference code 14 h1 is
   −47.1 mV (7.2 LSB). The fault is the CTLE code. The residual at d[n−4],
   which the CTLE loop nulls, is +5.2 to +6.1 mV at every code from 10 to 15,
   so the loop must end at 15, but its vote over 64 samples reversed often
   enough by chance to end adaptation at 10 at two of eight seeds (eye 334
   and 336 mV, against 440 to 443 mV at 15). With 128 samples the lane mode reaches
   15 at all eight seeds at tt and ff_cold, and at six of eight at ss_cold
   (14 and 12 at the others).

   The h1 rule assumes an error threshold LSB twice the data threshold LSB.
   The characterisations give 2.33 at tt (14.88 against 6.39 mV) and 2.47
   at ss_cold (18.85 against 7.63 mV), so the thresholds come out 14 to 19 %
   short of h1 (−7 where h1 is 8.6 LSB at CTLE 15 and tt). This is not
   changed here.

Lane mode
   The lane mode trained for 2,000,000 UI whatever its codes did. It now
   keeps the settling rows as the model bench does, with the start of the
   last band found one row at a time (a model test holds this against the
   whole measure over 3,000 rows of random codes), and trains until that
   start lies 2,000,000 UI back. It stops with exit code 1 and an error
   line if that has not happened 20,000,000 UI after the release of reset.
   A scratch copy with a limit of 1,000,000 UI failed so at tt.

Runs
   Model bench at seeds 1 to 8, settle_ui in thousands of UI, on commit
   3b34cf1 and on commit 4afc4d0 (gears and the CTLE vote):

   ==========  ============================================  ============================================
   corner      3b34cf1                                       4afc4d0
   ==========  ============================================  ============================================
   ss_cold     2,087 1,442 2,586 364 1,555 1,106 373 2,456    709 667 696 662 628 717 601 589
   tt          378 350 530 560 959 392 392 406                633 500 641 844 653 851 747 654
   ff_cold     344 407 346 399 417 392 400 365                644 645 689 604 678 647 679 533
   ==========  ============================================  ============================================

   Every run counted no PRBS-31 error. SNR on 4afc4d0 was 30.7 to 31.0 dB at
   ss_cold (29.4 to 31.0 before), 29.2 dB at tt (28.9 to 29.2) and 27.8 to
   27.9 dB at ff_cold (the same). The exception is seed 2 at tt, which
   stopped at CTLE 12 and gave 27.80 dB, so the CTLE vote still does not
   reach the rail at every seed. Adaptation takes longer, because
   the CTLE steps half as often, so settling at tt and ff_cold is later than
   before but stays under 900,000 UI. The lane mode on 4afc4d0 trained for
   2,449,408 to 2,757,888 UI at the three corners and seeds 1 to 8.

   ``signoff sim signoff/welsor.toml model --corner ss_cold`` and ``--corner
   tt`` were started on commit 062e77a, and their model builds, which run at
   the end of the bench, took the logic of commit 4afc4d0 (the
   characterisation does not depend on the logic):

   ==================  ============  ============
   figure              ss_cold       tt
   ==================  ============  ============
   settle_ui           709,376 UI    633,088 UI
   snr_db              30.98         29.18
   bit_errors          0             0
   levels_worst_pct    34.8 %        39.2 %
   final CTLE, h1      15, −9        15, −7
   stepping_reports    0             5
   CPU seconds         806           591
   ==================  ============  ============

   The five stepping lines at tt are in the characterisation decks and were
   there on commit 3b34cf1 as well (612 CPU seconds). The ff_cold run
   (started on 3b34cf1, built with the gears of commit 33b78b4) gave
   343,808 UI, 27.77 dB, no error, levels 43.2 % and five stepping lines.
   No deck changed, so Newton iterations were not compared. Bench logic
   (``signoff sim signoff/welsor.toml logic`` on 4afc4d0) met its rows with
   9 cases and no failure. Its normal_training settled at 493,568 UI and
   adapted in 450,368 UI (307,968 and 233,984 UI with the gears alone, commit
   33b78b4). Bench lane was not run.


Quad start against the codes
----------------------------

The quad's start is unchanged at the end of this work: commit 832eff8
restores ``circuits/quad.sp`` and ``circuits/idac.sp`` as they were at
commit 3b34cf1, with the preamp outputs started free and every latch,
including the odd masters, started at one. Every start that was tried
converged in one Newton pass at some code sets and corners and gave VBIC's
NaN line at others, so none was kept. Both results of the CI run of commit
5bf98ad (op_quad at ss_hot and the lane's operating point at the model's
tt codes) remain open. No ramp was changed, and every op deck keeps the
convention of Hot corner start and characterisation operating points: the
ramp starts at 27 °C in steps of 7 °C or less, and only op_summer and
op_idac, whose cold start at 27 °C with the ss models steps, start at
10 °C in steps of 5 °C or less. The ramp was not the fault, because
op_quad with the odd masters started free ramped from 27 °C with no
stepping line.

Method
   The lane deck came from ``signoff sim signoff/welsor.toml lane --corner
   tt`` on commit 3b34cf1, stopped once ``lane.sp`` was written. In copies
   of it the transient and control block were replaced by ``op`` and
   ``rusage totiter``, the code lines were set per code set, and the header
   was swapped for the tt, ss_cold or ff_cold one. op_quad was run the same
   way from the deck that signoff wrote, with ``op`` at 27 °C and the ss
   models, which is the first point of its ramp at ss_hot. Each run was
   stopped at its first NaN or stepping line. The decks are under
   ``build/scratch`` and are not committed. Every code set keeps the
   model's tt codes (ctle 10, h2 6, h3 5, position 0, thresholds −1, 1,
   −1, 1, 12, trims −3, 2, −2, 4, −2) except where the table says
   otherwise. Thresholds and trims are listed as e1, e0, o1, o0, er.

   .. list-table::
      :header-rows: 1

      * - set
        - codes that differ
      * - model
        - none
      * - former
        - ctle 14, h2 3, h3 4, thresholds −9, 9, −9, 9, 12, trims −18 each
      * - thr8, thr15, thr31
        - thresholds −N, N, −N, N, 12
      * - thr31 swapped
        - thresholds 31, −31, 31, −31, 12
      * - trims a
        - trims 31, −31, −31, 31, 17
      * - trims b
        - trims −31, 31, 31, −31, −17
      * - ctle0, ctle15
        - ctle 0 or 15

Starts tried
   A is the start of commit 3b34cf1. B is the start before commit e6186ec
   (preamp outputs balanced at vcc − 0.075 V). C drops the odd masters'
   start from A, so that only the nodes whose parked level the clock and
   the held latches fix are started, and D starts the odd masters
   balanced at vcc − 0.1 V. E adds to C a start of the idac sign pair's
   emitter at vcc − 1.15 V, and E' the same emitter at 1.30 V or 1.34 V.
   Newton iterations, or NaN where the run gave VBIC's NaN line (a run that
   was not stopped there went on to gmin stepping):

   .. list-table::
      :header-rows: 1

      * - deck, corner, set
        - A
        - B
        - C
        - D
        - E
        - E' 1.30
        - E' 1.34
      * - lane, tt, model
        - NaN
        - 61
        - 64
        - 59
        - 55
        - NaN
        - 54
      * - lane, tt, former
        -
        -
        - NaN
        - NaN
        - 54
        - NaN
        - 54
      * - lane, tt, trims b
        -
        -
        - NaN
        - NaN
        - 54
        - NaN
        -
      * - lane, ss_cold, model
        -
        -
        - 43
        -
        - 45
        - NaN
        - NaN
      * - lane, ff_cold, model
        - 50
        -
        - 50
        -
        - NaN
        - 50
        - NaN
      * - op_quad, tt
        - 73
        -
        - NaN
        - NaN
        -
        -
        -
      * - op_quad, 27 °C ss
        - NaN
        -
        - 35
        - 35
        - 35
        - 35
        - 35

   With C the lane at tt also converged at thr8 (59), thr15, thr31, trims a
   (54 each), ctle0 and ctle15 (64 each), and at ss_cold at thr31 (41).
   With E every one of the ten sets converged at tt (54 or 55) and at
   ss_cold (41 to 45), while ff_cold failed at the model, former, thr8 and
   thr15 sets. An emitter start at 1.38 V converged at tt but not at 27 °C
   with the ss models, and one at vcc − 0.4 V for the idac's top and bases
   with the emitter at vcc − 1.15 V failed at ff_cold. Starting the idac's
   top and common alone, and starting only the held latches of the quad,
   failed everywhere that was tried. With start C (``signoff sim`` on
   commit 97f4475), op_quad at ss_hot ramped with no stepping line in 105
   iterations, against 5 lines and 2,127 iterations with A, and its levels
   agreed with the stepped solution within 0.1 mV. The same start then
   stepped at tt, where A converges.

What was learned
   The NaN does not follow the quad's logic. In the solution that B found
   at the model's codes the o0 slave, held in the parked state and started
   at one, had flipped to zero, so the start only shapes Newton's path and
   the parked state is not a fixed point of the first iterations. The
   idac's sign pair starts with both bases held at 2.1 V, its emitter free
   and its collectors on the preamp outputs, which is the single-HBT case
   of kit notes, Operating points (a base on a stiff source). A start on
   that emitter moved the failures from one corner to another within
   80 mV of start, so it is a second sensitive start and not a mend. The
   error slicer's threshold at −31 (unit 10) gave the NaN line at tt with
   A, with C and with emitter starts of 1.38 V on either (E and E' were not
   run at that code), so the lane does not reach its operating point at
   any codes even apart from the quad.

Open
   A start that converges at every code set must be found from the device
   that gives the NaN, which needs an ngspice with its VBIC load
   instrumented (kit notes, Transient with regenerating latches), and is
   most likely a circuit mend at the idac's sign pair. Until then the
   quad's start also relies on the clock buffer's 4:3 emitter ratio to
   park ck_p high. The whole lane was not run.

Benches at the end
   ``signoff sim`` on commit 832eff8 (the circuits of 3b34cf1):

   .. list-table::
      :header-rows: 1

      * - bench, corner
        - stepping lines
        - Newton iterations
      * - op_quad, tt
        - 0
        - 73
      * - op_quad, ss_cold
        - 0
        - 24
      * - op_quad, ff_cold
        - 0
        - 41
      * - op_quad, ss_hot
        - 5
        - 2,127
      * - op_clk_buf, tt
        - 0
        - 43
      * - op_clk_buf, ss_hot
        - 0
        - 101
      * - op_err_slicer, tt
        - 0
        - 35 to 39 a pass
      * - op_err_slicer, ss_hot
        - 0
        - 122 a pass

   op_quad at ss_hot is the run of commit 3b34cf1 (run folder
   ``build/opq_sshot_base``), which took 8 minutes of wall time, nearly all
   of it in gmin stepping at the ramp's first point. The others took 8 to
   31 seconds of wall time each.


Characterisation in parallel runs and at the hot corner
-------------------------------------------------------

The characterisation's decks run as separate ngspice runs, at most four at
a time, each single-threaded. The ac deck's 19 analyses are split in order
into four runs (codes 0 to 4, 5 to 9, 10 to 14, and code 15 with the
shorted CTLE and both noise analyses). The CTLE's common mode comes from a
run that holds the dc deck's operating point alone. The timing deck starts
as soon as that run ends, ahead of any waiting run, and the h2 and h3
decks follow it, because these three form the longest chain. The summer
deck starts at the same time, and the dc sweeps run beside the ac runs.
Every run is checked as it ends. A non-zero exit, a line of error,
``doAnalyses`` or ``timestep too small`` in its log, or an output file that
it did not write stops the other runs and fails the bench. Each output is
deleted before its run starts, so a file of an earlier run cannot pass for
a new one. The bench writes ``characterisation_runs.txt`` with each run's
wall time, CPU seconds, stepping lines and Newton iterations, which a
closing ``rusage totiter`` prints in every log.

At tt, ss_cold and ff_cold the dc sweeps stay in one deck behind the same
operating point, and the summer, timing and tap decks are unchanged,
because a sweep's first point at these corners depends on the analyses
before it (Characterisation at tt). The ac analyses keep their order
within each run.

Hot corner form
   A DC operating point at a hot corner remains the end of a temperature
   ramp from 10 °C in steps of 5 °C (the common mode and the summer's
   eight tap levels, which run in a deck of their own). A DC sweep at a
   hot corner is one analysis at 125 °C whose first point is found by gmin
   stepping, as for an AC analysis, and whose other points continue from
   the one before. The twelve dc sweeps run in six runs of two.

   One ramp followed by continuation at 125 °C, the form that was asked
   for, cannot be written as an ngspice dc analysis. Only the inner sweep
   continues from point to point. Each step of the outer sweep, like the
   first point of every ``dc`` command, starts afresh with the junction
   initialisation, and at 125 °C that start puts every VBIC junction at its
   untempered limit. Scratch decks made from the dc deck at ss_hot (header
   and cells of the run of main in ``build/s9_model_sshot``) showed this:

   .. list-table::
      :header-rows: 1

      * - deck
        - result
      * - temperature as the outer sweep
          (``dc vdiff -0.2 0.2 0.04 temp 10 125 5``)
        - true gmin stepping at the first point (10 °C, −0.2 V) and again
          at a later temperature, each a fresh start
      * - the former form, a ramp nested under every input
        - gmin stepping at the fresh start of 0 V at 10 °C, and about 65 s
          for each input
      * - ramp alone at −0.2 V, 24 points of 5 °C
        - no stepping, 152 iterations in 38 s, of which 3 s were matrix
          work, so each temperature point costs about 1.5 s of device
          temperature updates
      * - ramp alone at −0.2 V through 10, 67.5 and 125 °C
        - no stepping, 42 iterations, 7.1 s
      * - ramp from 10 to 125 °C in one step, or starting at 27 or 40 °C
        - gmin stepping
      * - ramp of three points nested under the eleven inputs of the zero
          sweep
        - gmin stepping at 0 V, 2,025 iterations, 195 s
      * - every supply and bias source scaled up from zero by one swept
          control at 125 °C
        - NaN line and gmin stepping at the first point, because VBIC's
          start does not depend on the circuit
      * - the input and every code line driven by one swept control, so
          that the code sets follow one another within a continued sweep
        - the zero sweep continued, but the change to threshold code −31
          needed gmin stepping, whether the lines switched within one
          point or moved over ten, before or after the input moved
      * - plain sweep at 125 °C (``dc vdiff -0.2 0.2 0.04``)
        - gmin stepping at the first point only (4 lines), 2,059
          iterations, 166 s

   The plain sweep agrees with the three-point ramp under each input
   within 0.82 µV at the summing node and 0.58 µV at the five preamp
   outputs over the whole zero-code sweep. A code change does not
   continue, so each code set needs a fresh start, and each dc sweep and
   each half of the summer's transfer costs one stepping. A ramp under
   every input would cost about 420 ramps (over an hour of CPU) and would
   still step at zero input. A ``stop`` and ``resume`` of a sweep with
   ``alter`` in between was not tried.

   The ramp starts at 10 °C, the one start in the characterisation. A
   fresh start of the dc deck with the ss models stepped at 27 °C and at
   40 °C, and converged at 10 °C away from zero input. At zero input it
   steps at 10 °C as well (the common-mode run, 5 lines with the NaN line).

Runs
   Bench model at ss_hot (``signoff sim signoff/welsor.toml model --corner
   ss_hot``, commit 510ca75) finished in 25.9 minutes of wall time, of
   which the characterisation took 24.9 minutes and 4,505 CPU seconds on a
   machine with a load of about 9 on 8 cores. The same bench on main,
   started at 09:48, spent 25.1 minutes in its single ac deck (76 stepping
   lines) and was stopped at its 30-minute cap in the dc deck's first
   ramp. Commit 510ca75 ran the summer run ahead of the timing deck and
   held the dc sweeps in four runs of three. The later commits give the
   timing deck the first free slot, split the sweeps into six runs, and
   move the common mode into a run of its own. They were not run at
   ss_hot.

   .. list-table::
      :header-rows: 1

      * - run at ss_hot
        - analyses
        - wall s
        - CPU s
        - stepping lines
        - iterations
      * - dc (common mode)
        - 1 ramp
        - 119
        - 119
        - 5
        - 1,670
      * - ac1, ac2, ac3, ac4
        - 5, 5, 5, 4
        - 439, 472, 441, 428
        - 381, 401, 381, 344
        - 21, 21, 21, 17
        - 8,354, 8,355, 8,355, 6,683
      * - dc1 to dc4
        - 3 sweeps each
        - 646, 603, 472, 497
        - 550, 519, 449, 474
        - 13, 13, 14, 13
        - 5,858, 6,003, 5,892, 6,223
      * - summer (two halves)
        - 2 sweeps
        - 172
        - 147
        - 9
        - 4,390
      * - levels (tap codes)
        - 8 ramps
        - 123
        - 104
        - 0
        - 1,036
      * - timing
        - 1 transient
        - 525
        - 424
        - 5
        - 33,255
      * - h2, h3
        - 1 transient each
        - 127, 128
        - 111, 103
        - 5, 5
        - 3,619, 3,626

   Its figures were settle_ui 814,080, snr_db 27.05, bit_errors 0 in 10^7
   bits, ber_log10 −300, levels_worst_pct_fs 36.03, reference code 14,
   e1 offset 1.01 mV and sensitivity 17.5 mV, 162 stepping lines and no
   SOA line. All stepping lines come from the fresh starts at 125 °C (the
   first points of the 19 AC and noise analyses, the 14 sweeps and the 3
   transients) and from the common mode's start at 10 °C. The eight tap
   levels gave none.

   Bench model at tt on commit 94f82fd printed every figure of the
   characterisation and the model exactly as the same bench on commit
   3b34cf1, run just before it, and wrote a byte-identical characterisation
   file. Its wall time was 8.2 minutes against 9.3 (characterisation 504
   against 474 CPU seconds, 5 stepping lines in both, from the dc
   deck). The chain of dc deck, timing deck and tap decks set that time
   (188, 237 and 14 s). On commit 99283ff, with the common mode in its own
   run (6 s), the timing deck started beside the dc sweeps. The bench then
   took 5.4 minutes (characterisation 4.4 minutes, 523 CPU seconds), and
   its figures and characterisation file were again identical to those of
   commit 3b34cf1. The lane bench runs the same characterisation, so its
   share of the lane's wall time falls by as much. The lane bench and the
   cold corners were not run.

   Bench model_18db at ss_hot on commit 99283ff (``signoff sim
   signoff/welsor.toml model_18db --corner ss_hot``) finished in 26.1
   minutes, of which the characterisation took 25.2 minutes and 5,035 CPU
   seconds. It gave 0 errors in 10^7 bits, snr_db 24.61, settle_ui 620,288,
   levels_worst_pct_fs 31.53, 164 stepping lines and no SOA line. The six
   dc runs took 343 to 452 s each, and a stepped start cost about 200 CPU
   seconds against about 165 in the run of commit 510ca75, so the ss_hot
   bench stays near 26 minutes on this shared machine. That is within the
   30-minute cap but not well within it. The 33 fresh starts at 125 °C,
   each 65 to 200 CPU seconds of gmin stepping, are most of its cost.


Characterisation under the sign-off
-----------------------------------

The sign-off gives each bench one core and runs eight benches side by side.
In the CI run of commit 78ef6e3 the characterisation ran four decks at
once in every bench that holds it (benches model, model_18db and lane at
four corners), and with the offset bench's samples and the lanes' own
transients the machine ran 15 to 18 deep on its 8 cores for most of an
hour. The lanes' transients then ran at about half the speed of the CI run
of commit 5bf98ad: the tt lane reached 18.5 ns of its 120 ns in its first
25 minutes of transient. Since commit c9f1dab the characterisation runs its
decks one at a time unless ``WELSOR_CHARACTERISATION_RUNS`` asks for more
(a count, for a bench run alone). Bench model at tt on that commit
(``signoff sim signoff/welsor.toml model --corner tt``, beside the CI run,
load 15 to 18) wrote a characterisation file identical to that of the CI
run's four-at-once bench and printed the same figures (settle_ui 633,088,
snr_db 29.18, 0 errors over 10^7 bits, levels 39.17 %, 5 stepping lines
from the dc deck), in 19.7 minutes of wall time and 443 CPU seconds for the
characterisation. The whole CI was not run again on that commit.

At ss_hot one deck at a time costs the characterisation's whole 4,500 to
5,000 CPU seconds in series, so benches model, model_18db and lane reach
their caps there under the sign-off, as before this round. The hot form and
the four-at-once runs that finish bench model at ss_hot in 26 minutes are
in Characterisation in parallel runs and at the hot corner.

The lane bench at ss_hot was also started alone with a raised cap on commit
42477a5 (its own worktree, cap 150 minutes, beside the CI run). Its
characterisation took 34 minutes of wall time with four decks at once
(5,774 CPU seconds over its 16 runs), and the model's lane mode gave
ctle 15, thresholds ±6 and an error threshold of 11 after 2,737,920 UI of
training (settled at 737,792 UI), with a model eye of 424 mV. The lane's
operating point at 125 °C needed gmin stepping (4 lines), and the lane deck
reached 18.8 ns of 120 ns 63 minutes after it started (44 CPU minutes with
its operating point) under the CI run's load. It was stopped there, so
there is no transistor figure at ss_hot.


Warm start at the hot corner
----------------------------

At a hot corner every characterisation deck whose analyses start their own
operating point (the ac and noise runs, the timing, h2 and h3 transients,
the summer's halves and the dc sweeps) now starts from a ramp of its own
netlist. ``welsor/warm.py`` writes the ramp deck (the netlist without its
``.save`` lines, ``dc temp 10 125 5`` and ``write NAME.raw all``). The deck
proper then gets a ``.nodeset`` on every circuit node at the ramp's last
point and ``alter @q...[off]=1`` on every HBT that the ramp's vectors name.
With ``off`` VBIC starts the junctions at 0 V in the first Newton pass
instead of at its limit from the untempered IS, the nodesets hold every
node at the ramp's point until that pass has converged, and Newton then
finishes from there. Either half alone fails. On the ss_hot ac deck of the
CI run of commit 78ef6e3 (scratch copy, one ``op``):

.. list-table::
   :header-rows: 1

   * - start
     - Newton iterations
     - CPU s
     - stepping
   * - fresh (as before)
     - 1,670
     - 57
     - NaN, dynamic gmin failed, true gmin
   * - nodesets from the ramp
     - 1,250
     - 102
     - NaN, dynamic gmin
   * - nodesets and HBTs off
     - 13
     - 5 (mostly loading)
     - none

The warm operating point lies within 5 µV of the gmin-stepped one at the
summing node and the CTLE output, and the four ac analyses of that deck's
first run (codes 0 to 3, 77 iterations for all four operating points)
agree with the CI run's within 1.1e-4 of their peak.

A warm start does not carry across a change of code. With the nodesets of
the code-0 ramp, the sweep at trim code -31 needed gmin stepping whichever
nodes were held (all 1,800, all but the idacs', only the top level, all but
the idacs' and slicers'): 2 to 5 stepping lines and about 3,000 iterations
each. Two chains were also tried, in which one dc sweep of a chain source
drives the input and every code line through B sources (``pwl`` of the
chain), so that ngspice continues from point to point. With each change of
code spread over 20 points the chain needed true gmin stepping three times
in its first 200 points. With the codes walked one step at a time over 4
points each (sign lines alone, at zero magnitude) it needed it three times
in its first 1,048 of 1,571 points, after 10 minutes. Both were stopped.
At the hot corner each of the twelve sweeps is therefore a deck of its own,
whose sources start at the sweep's codes and first input, and whose ramp
ends at that point. Eleven of the twelve ramps converged with no stepping
line at 150 to 170 iterations, the warm sweeps at 67 to 78, and the ramp
for trim code 31 took dynamic gmin stepping at 10 °C (run of bench model at
ss_hot on the working tree, stopped by the former 30-minute cap in the last
sweep pair). A ramp at zero input needs gmin stepping at 10 °C (the common
mode's run, 5 lines and 1,670 iterations), so at the hot corner the common
mode is taken from the zero sweep at its zero input. Up to 27 °C nothing
changes: the decks' texts at tt and -40 °C are identical to those of the
previous commit.

The start stays at 10 °C. On the dc deck a single point converged with no
stepping at 27, 0, -20 and -40 °C, yet a ramp starting at -40 °C stepped at
its first point (3,498 iterations against 1,670 from 10 °C), so the start
is empirical, as Op decks at ss_hot found. The ramps of the timing, h2 and h3
decks step at 10 °C (3 lines each, 1,200 to 1,500 iterations), which costs
less than their former fresh starts at 125 °C.

The whole lane keeps its own operating point at 125 °C (about 290 CPU s
of gmin stepping). A ramp of the lane deck from 10 °C was still in dynamic
gmin stepping at its first point after 13 minutes, and ramps from -40 and
27 °C also began with dynamic gmin stepping; all three were stopped.

A DC Newton iteration of the dc deck costs 45 to 65 ms with the machine
lightly loaded and two to four times that when it is loaded seven deep,
against about 6 ms for an iteration of the timing deck's transient at the
same corner (characterisation_runs.txt of the ss_cold lane, this round).
That is why the hot corner's dc sweeps still dominate its characterisation.

Runs
   Bench model at ss_hot (``signoff sim signoff/welsor.toml model --corner
   ss_hot``, working tree of commit c68f69b, machine loaded about six deep)
   finished in 24.5 minutes of wall time. Its characterisation took 1,416
   CPU seconds over 38 runs and 48,542 Newton iterations, against 4,500 to
   5,000 CPU seconds and 162 stepping lines before; it printed 19 stepping
   lines, from the ramps of the timing, h2 and h3 decks (3 each) and of the
   sweeps at trim code 31 and at ctle code 15 (5 each), every one at the
   ramp's 10 °C start. The timing deck (2 ps limit, 31,611 iterations, 235
   CPU s) and the twelve ramp and sweep pairs (about 50 s a pair, 145 s
   where the ramp stepped) are most of the rest. The model then gave
   948,480 UI of settling, an SNR of 29.35 dB, 0 errors over 10^7 bits, a
   BER estimate below 1e-300 and levels at 36.0 % of full scale. Benches
   model and model_18db now have a 60-minute cap, because the lanes' cap
   sets the whole run's time and a model bench runs beside them.

   The whole lane at tt, ss_cold and ff_cold (``signoff sim ... lane``,
   commit 898f10b, the three corners and bench model side by side, load
   six to seven) reached the bench's 70-minute cap in each case, after
   8.5, 11 and 13 minutes of characterisation and model. Their transients
   had run 61, 58 and 57 CPU minutes without finishing, against 50 to 52
   CPU minutes for the whole transient in the CI run of commit 5bf98ad. So
   no lane row has a figure on the present codes, and the lane's cost
   (design review M4) now blocks every lane row.


Lane cost at the hot corner
---------------------------

The lane's transient at ss_hot costs no more than at tt or ss_cold. The
slow ss_hot lane is slow in its operating point, which needs true gmin
stepping there, and every Newton iteration of that operating point costs
about a second because of the circuit's 391 nodesets.

Runs
   The ss_hot deck of the CI run of commit 78ef6e3 was copied to a scratch
   folder, pointed at the lane netlist and stripline of commit 898f10b (the
   same circuits), cut to a 6 ns transient at the bench's 5 ps limit, and
   run with every node saved and ``rusage all``. The tt and ss_cold decks
   are the same deck with the header's library sections, temperature and
   supplies swapped, so all three hold the ss_hot codes. They ran two at a
   time (``ngspice -b lane.sp``, ``num_threads=1``) beside five to seven
   other ngspice runs on the eight cores.

   =============================  ==========  ==========  ==========
   figure                         ss_hot      ss_cold     tt
   =============================  ==========  ==========  ==========
   operating point                true gmin   one pass    true gmin
   operating point iterations     1,918       42          1,931
   operating point CPU s          2,216       43          1,666
   transient time points          1,362       1,362       1,366
   rejected time points           0           0           1
   time points a ns               227         227         228
   transient iterations           4,877       6,493       5,360
   iterations a time point        3.58        4.77        3.92
   transient CPU s                200         227         232
   transient CPU s a ns           33          38          39
   =============================  ==========  ==========  ==========

   The operating point's CPU seconds are the total analysis time less the
   transient analysis time. At ss_hot and tt the operating point printed the
   NaN line of the temperature limiting function, then dynamic gmin stepping
   failed and true gmin stepping completed.

Time step
   No device limits the step at any of the three corners. At ss_hot and
   ss_cold the step sequences are the same: 1,096 of the 1,361 steps sit at
   the 5 ps limit, and 264 of the other 265 end within 10 ps after a corner
   of the transmitter's or the reset's PWL source. tt differs by three
   points. Iterations a point are lower at ss_hot than at tt.

Operating point
   A profile of the ss_hot run during true gmin stepping (``perf record``
   for 25 s) put 97 % of the samples in one loop of ngspice's matrix load.
   The disassembly matches the nodeset branch of ngspice's CKTload. In
   every DC iteration in the junction start or fix mode, each node that has
   a nodeset has its matrix row searched for an element in the column of
   every node of the circuit. The lane holds 391 nodesets after
   expansion and 15,059 equations, so each such iteration makes about 5.9
   million element searches. An operating point iteration cost 1.16 s at
   ss_hot, 0.86 s at tt and 1.0 s at ss_cold, against 35 to 43 ms for a
   transient iteration.

   ==========================  =========
   block                       nodesets
   ==========================  =========
   CMOS demultiplexer lanes    112
   CMOS demultiplexer, rest    74
   demux_cml splits            60
   quad                        40
   idacs                       40
   error slicer                24
   summer taps                 14
   demux_cml, rest             13
   tap select                  8
   bias                        6
   ==========================  =========

   The cost between corners therefore follows the number of operating point
   iterations, 42 at ss_cold against about 1,900 where true gmin stepping
   runs. The 290 CPU s of the kit notes (Hot corner start) were measured
   on an earlier lane. If the run of commit 42477a5 (Characterisation under
   the sign-off) spent as long in its operating point as this one, its
   transient reached 18.8 ns in about 7 of its 44 CPU minutes, close to
   the transient rates measured here. That run's split was not measured.

   The same two decks with every nodeset removed found no operating point
   at ss_hot or tt: dynamic gmin, true gmin and source stepping all failed
   within 4.7 CPU minutes and ngspice went on to its transient operating
   point method (optran), where the runs were stopped. The nodesets are
   therefore needed as they stand.

   At ss_cold an operating point alone (the deck's transient replaced by
   ``op``) converged in one pass of 42 iterations and 27.8 s with every
   nodeset. With the CMOS demultiplexer's 186 nodesets removed it went into
   dynamic gmin stepping and had not converged after 7.7 CPU minutes, when
   it was stopped. Those nodesets are what gives the one-pass start there.

Open
   No mend was made. The cost lies in ngspice's handling of nodesets
   multiplied by the hot corner's true gmin stepping, not in the
   transient. At 125 °C no circuit avoids the stepping (kit notes, Hot
   corner start), so there only fewer nodesets can cut the cost, and the
   nodesets tried so far cannot go without losing a start elsewhere. At tt
   a start that converges in one pass, as the quad's former start did (CI
   run of commit 5bf98ad), would cut it too. Any such change moves the
   lane's start and needs a whole tt lane to show unchanged decisions,
   which did not fit in this round. From the figures
   above, the whole ss_hot lane at this machine load needs about 2,200 CPU s
   for its operating point and 4,000 CPU s for 120 ns of transient. The full
   ss_hot lane, ss_cold lane and tt lane were not run.


Caps under the sign-off
-----------------------

A CI run of commit 553e53e (clean clone, empty HOME) was stopped 19
minutes into the sign-off. By then only 14 of the 30 offset samples had
started: those that finished took 2 to 9 minutes, while samples 2 to 5 were
still in their static trip-point runs after 19 minutes, as in the CI run of
commit 78ef6e3, where 13 samples reached the 30-minute cap. The lanes come
behind the samples in the queue, so with the lanes' 70-minute cap the run
would have ended well past two hours. Since the lane's transient alone ran
over 57 CPU minutes at tt, ss_cold and ff_cold with the machine loaded seven
deep (Warm start at the hot corner, Runs), no cap that keeps the whole run
within 100 minutes lets a lane finish until its cost comes down (design
review M4). The lane's cap is now 50 minutes and an offset sample's 10, so
the lanes start about 25 minutes in and the run ends near 90 minutes. Both
benches' rows are in the pending list with these reasons.

The CI run of commit e3582f2 (clean clone, empty HOME, ``.ci/run``) ended
SIGNOFF OPEN in 112.5 minutes: make test passed, the sign-off's spec check
took 6,422 s and its faults 199 s. The offset samples took the first 35
minutes of the queue (22 reached the 10-minute cap, 2 found no static trip
point, 6 gave 9.5 mV). The lanes started 32 to 37 minutes in and all four
reached their 50-minute cap, and the review benches queued behind them
set the end. Benches model and model_18db finished at every corner, at
ss_hot with the figures of Warm start at the hot corner. The lane's cap is
now 30 minutes and an offset sample's 6. That moves no row between met and
unmet, because in that run no lane finished and no offset sample that
took over 6 minutes gave a figure below the staircase's edge, and it brings
the run's estimated end to about 95 minutes. That estimate was not checked
by a whole run.


Lane iterations at the cold corners
-----------------------------------

At ss_cold the lane's transient takes about one Newton iteration a time
point more than at tt, on the same time points. The extra lies in the CML
front end (pad, CTLE, summer, quad, tap select, error slicer and clock
buffer), not in the CMOS demultiplexer. With the front end as stand-ins
at both corners the ss_cold lane needs fewer iterations a point than tt,
while the back end, the idacs and the bias stay at transistor level. The slicers (quad,
tap select and error slicer) carry about a third of the extra. The rest was
not placed by these runs.

Runs
   Every run is the tt or the ss_cold lane deck that ``signoff sim`` wrote
   for commit e22aff7 (bench lane), with its header and cells copied to a
   scratch folder, the transient cut to 10 ns at the bench's 5 ps limit and
   the waveform write removed. The decks include the lane netlist and
   stripline of commit fab02b5, which hold the same circuits. In the table,
   codes names the deck a run was made from (its codes and clock phase from
   that corner's model run) and corner names the header. A stand-in run
   replaces the named blocks' top subcircuits in the deck's cells with those
   of the stand-in netlist (``tests/standins/blocks.sp``, read through
   ``mix.py``) and keeps the rest of the cells, the kit cells among them,
   as the sign-off wrote them. Time points include the rejected ones, and
   CPU s is ngspice's total analysis time. The runs went two at a time
   (``ngspice -b``, ``num_threads=1``) beside two or three other lane runs
   on the eight cores. Every operating point but one converged in one pass
   of 28 to 65 iterations.

   ==================================  ========  ========  ===========  ==========  ==========  ======
   deck, blocks as stand-ins           corner    codes     time points  iterations  a point     CPU s
   ==================================  ========  ========  ===========  ==========  ==========  ======
   whole lane                          tt        tt        2,015        8,338       4.14        311
   whole lane                          ss_cold   ss_cold   2,015        10,508      5.21        379
   whole lane                          ss_cold   tt        2,015        10,415      5.17        336
   CMOS demultiplexer                  ss_cold   ss_cold   2,044        10,539      5.16        258
   idacs                               ss_cold   ss_cold   2,015        10,524      5.22        325
   pad, CTLE, summer                   ss_cold   ss_cold   2,015        10,458      5.19        335
   quad                                ss_cold   ss_cold   2,139        10,367      4.85        273
   demux_cml, c2mos, CMOS demux.       ss_cold   ss_cold   2,500        12,190      4.88        193
   quad, tap select, error slicer      tt        tt        2,624        9,247       3.52        216
   quad, tap select, error slicer      ss_cold   ss_cold   2,614        11,074      4.24        306
   front end                           tt        tt        2,654        13,190      4.97        288
   front end                           ss_cold   ss_cold   2,447        11,268      4.60        257
   ==================================  ========  ========  ===========  ==========  ==========  ======

   The stand-ins' digital events add breakpoints, so a stand-in run has
   more time points than the whole lane (148 of the 2,500 were rejected
   with the back end as stand-ins, 46 and 21 with the front end). Corners
   are therefore compared only between runs with the same stand-ins.

Findings
   The corner, not the codes, sets the cost. The ss_cold header on the tt
   deck takes 5.17 iterations a point against 5.21 with ss_cold's own codes.
   Over 10 ns the ss_cold lane takes 26 % more iterations than tt, as the
   whole lanes do.

   A time point ends only when every node has converged, so replacing a
   block that converges no slower than the rest changes nothing. The runs
   that change nothing at ss_cold (the CMOS demultiplexer, the idacs, and
   the pad, CTLE and summer) therefore show that none of these alone holds
   the extra iterations, not that they add none. The front-end pair decides
   it. Without the front end, ss_cold takes 7 % fewer iterations a point
   than tt with the back end, idacs and bias at transistor level, so the
   CMOS demultiplexer and its kit cells add no extra iterations at -40 °C.
   With the slicers as stand-ins the gap between the corners falls from
   1.07 to 0.72 iterations a point (26 % to 20 %), and the quad alone takes
   0.36 off at ss_cold. The iteration costs about 33 ms on the whole lane
   at both corners.

Open
   The remaining two thirds of the extra lie in the front end outside the
   slicers, in the clock buffer or in the linear front end together with the
   slicers. These runs do not separate them. A deck with the pad, CTLE and
   summer and the clock buffer as stand-ins needed dynamic gmin stepping at
   ss_cold and was stopped in it, so the clock buffer was not measured
   alone. The next pair would be the front end less the clock buffer at both
   corners. The tt runs with the CMOS demultiplexer, the idacs, the pad,
   CTLE and summer, the quad or the back end as stand-ins were not made. No
   ff_cold deck was run, and no separate deck of the CMOS demultiplexer's
   kit cells, because that block adds no extra iterations.


Lane cost on the sign-off machine
---------------------------------

An iteration of the whole lane costs 33 to 44 ms on the machines that run
the sign-off, whether they are loaded or not. The 9.5 ms of the kit notes
(Cost of a transient) was measured on another machine and an earlier lane,
and the 35 to 43 ms seen under the sign-off's load (Lane cost at the hot
corner) are not the load's.

Cost of an iteration
   The tt lane deck of the CI run of commit e3582f2, cut to 3 ns with its
   ``.save`` and ``write`` lines removed, ran alone on an idle machine
   (load below 1, no steal time in vmstat). Its operating point took 65
   iterations in about 54 s, and its transient 2,391 iterations over 663
   time points in 104.3 s, 43.6 ms an iteration. ngspice's accounting
   splits the transient into loading 66.9 s (28.0 ms an iteration),
   factoring 20.5 s (8.6 ms) and solving 10.1 s (4.2 ms) for 15,059
   equations. A profile of the transient alone (``perf record`` at 499 Hz,
   started after the operating point) puts 27 % in PSP's OSDI code (its
   evaluation 22.6 %), 10 % in libm's pow, exp and log, most of them
   PSP's, 2.4 % in r3_cmc and 58 % in the ngspice binary, which is stripped
   and was not split further.

Transmitter
   Each corner of a PWL source is a breakpoint, and after a breakpoint
   ngspice cuts its step to a tenth. The lane's transmitter had a corner
   at both ends of every data edge. It is now a B source whose value is
   the pwl function of time over the same points, which sets no
   breakpoint. Two copies of that deck run side by side for 12 ns (110
   bits), one with each source, gave:

   ==========================================  ==========  ==========
   figure                                      PWL source  B source
   ==========================================  ==========  ==========
   time points                                 2,751       2,415
   Newton iterations                           11,026      10,087
   transient CPU s                             459         415
   ms an iteration                             41.6        41.2
   pad voltage, largest difference                         0.24 mV
   summing node, largest difference                        1.39 mV
   summing node, rms difference                            0.34 mV
   CMOS output edges (q0 to q31, ck312)        44          44
   largest edge shift                                      0.07 ps
   ==========================================  ==========  ==========

   Neither rejected a time point. The summing node's rms over those 11 ns
   is 191 mV, and the differences are a fraction of those between the 5 ps
   and 2.5 ps limits (Lane step and cost).

Characterisation and model ahead of the transient
   In the CI run of commit e3582f2 the tt lane bench wrote its lane deck
   12.3 minutes after it started, because its characterisation ran one
   deck at a time. The lane bench now runs two at a time (the timing deck
   and its tap decks beside the ac, summer and dc decks) and builds the
   link model while the blocks are characterised. Bench model and
   model_18db still run one deck at a time.

Whole lane at tt
   The lane bench at tt on commit e22aff7 (``signoff sim signoff/welsor.toml
   lane --corner tt`` in a scratch worktree whose cap was raised to 150
   minutes, beside two other lanes and a study, load about five) wrote its
   lane deck 5.2 minutes after it started and ended after 68.6 minutes:

   ====================================  ==============================
   figure                                tt, commit e22aff7
   ====================================  ==============================
   codes                                 ctle 15, h2 3, h3 3, thresholds
                                         ±8, error threshold 12
   bit errors                            0 over 1,000 of 1,100
   conditioned eye at the summing node   416.6 mV, 0.805 UI
   model's eye, same bits                439.8 mV, 0.845 UI (5.6 %)
   energy                                15.33 pJ/bit
   Newton iterations                     104,494 (95 a bit)
   transient CPU s                       3,723 (35.6 ms an iteration)
   characterisation CPU s                518
   stepping lines                        0
   ====================================  ==============================

   That run found a fault of the new transmitter. The pwl function of a B
   source carries its last segment on past its last point, where a PWL
   source holds its last value. The transmitter's points ended on the
   last bit's edge, so the source ramped on from 111 ns and reached 18 V at
   the pad by 120 ns. ngspice reported 13,304 SOA lines, all after 112 ns,
   in the CTLE, the clock buffer and a few latches. The compared bits end
   at 111 ns and the energy window there, but the summing node's last
   samples (111.9 ns) see the start of the ramp, so the eye above is an
   estimate. The B source now repeats its last value 1 ns after its last
   point, so that it holds that value as a PWL source does, and a test
   holds that.

Whole lanes at the cold corners
   The same bench at ss_cold and ff_cold ran beside the tt lane in scratch
   worktrees of commit e22aff7, with the same raised cap:

   ====================================  ================  ================
   figure                                ss_cold           ff_cold
   ====================================  ================  ================
   codes                                 ctle 15, h2 −1,   ctle 15, h2 6,
                                         h3 4, thresholds  h3 5, thresholds
                                         ±8, error         ±6, error
                                         threshold 19      threshold 20
   bit errors                            0 over 1,000      0 over 1,000
   conditioned eye                       508.3 mV, 0.775   398.7 mV, 0.80
                                         UI                UI
   model's eye (difference)              543.2 mV (6.8 %)  417.4 mV (4.7 %)
   energy                                13.91 pJ/bit      16.83 pJ/bit
   Newton iterations                     133,220           136,780
   transient CPU s                       4,474             4,559
   lane deck written after               7.7 minutes       9.9 minutes
   whole bench                           82.4 minutes      86.0 minutes
   ====================================  ================  ================

   Both carried the transmitter's ramp after the last bit (11,588 and
   15,938 SOA lines, every one after 112 ns), so their eyes are estimates
   as at tt. The cold corners take 27 % and 31 % more iterations than tt,
   as before (Lane iterations at the cold corners).

Caps
   In the CI run of commit e3582f2 the tt lane bench wrote its deck 12.3
   minutes in and its transient reached 67.9 ns in the 37.7 minutes left
   under the 50-minute cap, 1.8 ns a minute. The lanes come behind the 30
   offset samples in the sign-off's queue, so an offset sample's cap sets
   when they start. A replay of that run's queue on eight workers, with its
   own durations, an offset sample cut at 3 minutes and the tt lane at 72
   minutes, starts the lanes about 9 minutes in and ends the spec check
   about 95 minutes in, with the lane's cap at 85 minutes. The caps are now
   85 minutes for the lane and 3 for an offset sample. The tt lane then has
   about a fifth of its time in hand, while ss_cold and ff_cold are close to
   the cap, and the ss_hot lane, whose characterisation and operating point
   alone take about an hour, reaches it. No offset sample met its row in
   that run, so the shorter cap moves no row.

CI run of commit 1eadf1d
   The CI run of commit 1eadf1d (clean clone, empty HOME, ``.ci/run``)
   ended SIGNOFF OPEN after 101.4 minutes, the spec check taking 5,772 s
   and the faults 184 s. The lanes started 11 to 12 minutes into the spec
   check, and all 30 offset samples reached their 3-minute cap. The lanes
   at tt, ss_cold and ff_cold ran to their end within the cap, the lane at
   ss_hot did not:

   ====================================  ==========  ==========  ==========  ==========
   figure                                tt          ss_cold     ff_cold     ss_hot
   ====================================  ==========  ==========  ==========  ==========
   bit errors over 1,000                 0           0           0
   conditioned eye (mV, UI)              417, 0.805  508, 0.775  399, 0.80
   model's eye against the lane's        5.56 %      6.85 %      4.69 %
   energy (pJ/bit)                       15.33       13.91       16.83
   SOA and stepping lines                0, 0        0, 0        0, 0
   Newton iterations                     103,587     132,587     136,155
   transient CPU s                       3,365       4,144       4,246
   lane deck written after (minutes)     6.6         8.9         10.5        14.3
   whole bench (minutes)                 63.7        78.5        81.7        cap, at 83 ns
   ====================================  ==========  ==========  ==========  ==========

   The eyes and energies equal those of the scratch runs of commit e22aff7,
   whose transmitter ramped on after the last bit, so that ramp moved no
   figure but the SOA count. An iteration cost 31 to 33 ms in this run. At
   ss_hot the lane's own operating point took true gmin stepping, about 25
   minutes of the bench's time, and its transient then ran at about 1.9 ns
   a minute, so that lane needs about 103 minutes against the cap of 85.
