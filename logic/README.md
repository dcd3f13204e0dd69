# Training logic

The training logic trims the offsets of the five slicers, finds the bit that
the error slicer samples, adapts the CTLE code, the h1 threshold, h2, h3 and
the data levels by sign-sign LMS, and checks PRBS-7 and PRBS-31. It is
synthesisable SystemVerilog on one clock, `clk`, which is ck312 of the CMOS
demultiplexer. Every cycle brings 32 bits (`data[0]` earliest), and every
other cycle completes a 64-bit word (`word[0]` earliest) with `word_valid`
high, so words arrive at 156.25 MHz.

| file | module | function |
|---|---|---|
| rtl/welsor_logic.sv | welsor_logic | top: register block, word assembly, strobe, code bank and DAC line decoders |
| rtl/sequencer.sv | sequencer | training states, time-outs and failure code |
| rtl/offset_cal.sv | offset_cal | offset search of each slicer with the input shorted |
| rtl/align.sv | align | bit position of the error sample in the word |
| rtl/lms.sv | lms | sign-sign LMS on the data levels, h1, h2, h3 and the CTLE code |
| rtl/prbs_check.sv | prbs_check | self-synchronising PRBS-7 and PRBS-31 checker with counters |
| rtl/welsor_pkg.sv | (package) | slicer and DAC indices, state and failure codes, line decoder |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | ck312 |
| rst_n | in | 1 | asynchronous reset, active low, released on a clock edge through two registers |
| data | in | 32 | q31 to q0 of the demultiplexer, `data[0]` earliest; even indices are even bits |
| error | in | 1 | er, 1 when the summing node was above the error threshold |
| strobe | out | 1 | fires the error slicer once; `error` must be valid `ERROR_LATENCY` cycles later |
| position | out | 2 | pos1 pos0, bit position code of the error slicer |
| short_input | out | 1 | CTLE input short, high in the calibrate state |
| ctle_code | out | 4 | c3 to c0 |
| h2_lines, h3_lines | out | 17 each | summer tap DACs |
| thr_e1_lines to thr_er_lines | out | 17 each | threshold DACs |
| trim_e1_lines to trim_er_lines | out | 17 each | trim DACs |
| address | in | 8 | register address |
| write_data | in | 16 | register write data |
| write_enable | in | 1 | one-cycle write strobe |
| read_data | out | 16 | combinational read of the addressed register |
| word | out | 64 | assembled word, `word[0]` earliest |
| word_valid | out | 1 | high in the cycle in which `word` is new |
| failure | out | 1 | any time-out or calibration failure |

Bit 0 of a line vector is s (high for a negative code), bit 1 is m0 and bits 2
to 16 are t1 to t15, where tk is high when the magnitude shifted right by one
is k or more. Codes run from -31 to 31. A positive code on a threshold DAC
raises that slicer's threshold, and a positive tap code subtracts the tap.

## Sequence

| state | value | leaves when | time-out (cycles) | failure code |
|---|---|---|---|---|
| reset | 0 | start command | `START_TIMEOUT` (62,500) | 1 |
| calibrate | 1 | calibration done, to wait, or a trim at the end of its range | `CALIBRATE_TIMEOUT` (7,813) | 2, or 3 for the range |
| wait | 2 | data present command | none | |
| align | 3 | every position code scanned, to adapt when one was found | `ALIGN_TIMEOUT` (1,563) | 4, or 5 when none was found |
| adapt | 4 | every loop settled and the PRBS checker locked, to track | `ADAPT_TIMEOUT` (46,875) | 6 |
| track | 5 | start command | `TRACK_TIMEOUT` (4,096) without an LMS update | 7 |
| fail | 6 | start command | none | |

A state fails when its count of cycles from entry runs out, and the failed
state holds the codes until the host writes the start command again. The
start command restarts calibration from any state. The host must write it
while the far end is idle, because the short still passes part of a live
signal. The data present command is taken in the wait state only. The default
time-outs are the training budget at 32 UI a cycle (250,000 UI of calibration,
50,000 UI of alignment and 1,500,000 UI of adaptation), and the host must
start calibration within 2,000,000 UI of reset. A freeze written in the track
state holds off its time-out, but a freeze in the adapt state ends in failure
code 6. PRBS-31 must stay selected (control bit 1) while the logic trains,
because adaptation ends only with the checker locked: a silent far end still
aligns on noise, and its taps then build a data level of their own by
feedback.

## Error samples

`strobe` is high in one cycle of each word. The logic takes `error` at the end
of the cycle `ERROR_LATENCY` cycles after that cycle. The bit that the error
slicer sampled must lie among the 128 bits received in that cycle and the
three before it. Its lag counts back from `data[31]` of that cycle (lag 0) to
`data[0]` of the third cycle before it (lag 127). After a change of position
code or error threshold, `SETTLE_WORDS + (ERROR_LATENCY + 2) / 2` samples are
skipped.

## Offset calibration

During calibration the input is shorted, the thresholds and taps are at zero
and the CTLE code is at its start value. The slicers are searched in the
order e1, e0, o1, o0, er. While a data slicer is searched, the trims of the
other phase's two slicers are held at -31 (for e1 and o1, previous bit one)
or +31 (for e0 and o0), so that its mux always selects the slicer searched.

Each step waits until every code has reached its target, skips
`SETTLE_WORDS` words and counts ones over `MAJORITY_WORDS` words: the even
bits of each word for e1 and e0, the odd bits for o1 and o0, and one error
sample a word for er. The majority is one when more than half the samples are
one, and a tie counts as zero. The search starts at code 0. A majority of one
there moves the code up, which raises the threshold, and zero moves it down.
The search stops at the first code whose majority differs from the one at
code 0 and keeps that code. A search that reaches 31 or -31 without a change
keeps the end code and sets that slicer's flag. The remaining slicers are
still searched, and calibration then ends in failure code 3.

## Alignment

Alignment runs with the thresholds at zero and the calibrated trims, so the
error slicer decides as the data slicers do. For each position code from 0 to
3, `ALIGN_WORDS` error samples are compared with every lag of the 128-bit
window. A lag matches when it disagreed `ALIGN_MISMATCHES` times or fewer, and
the code is found when exactly one lag matches. The first code found is used.
The data must not repeat within 128 bits, which holds for PRBS-31 but not for
PRBS-7, whose lags 0 and 127 carry the same bit.

## Adaptation

The h1 thresholds act inside the slicers and not at the summing node, so the
error slicer sees h1 only through the two data levels conditioned on the
previous bit. Two levels are adapted in error threshold LSBs from 0 to 31:
`level_one` (h0 + h1, previous bit one) and `level_zero` (h0 - h1). The error
threshold alternates between them in phases. In each phase a sample is used
when d[n] is one and d[n-1] equals the phase's previous bit. Each sample
votes +1 when it agrees and -1 otherwise:

| loop | agrees when | updated after |
|---|---|---|
| level of the phase | error is one | `PHASE_SAMPLES` samples of its phase |
| h2 | error equals d[n-2] | a level-one and a level-zero phase |
| h3 | error equals d[n-3] | a level-one and a level-zero phase |
| CTLE | error equals d[n-4] | `CTLE_PAIRS` pairs of phases |

The residual at d[n-4] is a few mV, against an error slicer whose decisions
are random within 14 to 20 mV of its threshold, so the CTLE's vote is taken
over four pairs (128 samples). Over two pairs it reversed often enough by
chance to end adaptation at a code several LSB short of the one that its own
residual pointed to.

In the adapt state an update moves the code one LSB in the direction of the
vote, and a zero vote moves nothing. After each pair of phases h1 moves one
LSB toward `(level_one - level_zero) * H1_NUMERATOR / H1_DENOMINATOR`. With
the default ratio of one the h1 thresholds come out short of h1, because the
error threshold's LSB is more than twice the data threshold's and grows where
its preamp compresses (signoff/pending, h1_rule). The thresholds are
`thr_e1 = thr_o1 = h1` and `thr_e0 = thr_o0 = -h1`.

A loop counts a settling event at an update that reverses its direction, at a
zero vote and at an update stopped by the end of its range. Adaptation ends
when both levels, h2, h3 and the CTLE code have each counted `SETTLE_EVENTS`
events. The CTLE code is then frozen, and the other loops go on tracking.

In the track state each loop keeps `TRACK_FRACTION_BITS` bits below its LSB,
and an update moves the sum by a step of that fraction. The step starts at
2^`TRACK_GEARS` fractional LSBs and halves after every `GEAR_PAIRS` pairs of
phases until it is one fractional LSB, so by default track moves 1/4, 1/8,
1/16, 1/32 and from 128 pairs on 1/64 LSB a vote. The code applied is the
sum rounded to the nearest LSB, with a tie rounded up, and the sum stops at
the ends of the code's range. The fraction is set to one half at the start
of adaptation, so track begins at the code that adaptation reached. The
small final step averages the votes, which near the optimum are mostly
noise. The larger first steps move each loop quickly from the code at which
adaptation stopped, which can lie several LSB from the optimum.

In track h1 keeps the same fraction and moves one fractional LSB after each pair
of phases toward the middle of its target code. Its target is the difference
of two codes that each dither by an LSB, so a whole-LSB step would pass the
dither of both levels on to the h1 thresholds.

## Code bank

The targets are the trims from calibration (or the forcing codes while it
runs), and from adaptation on the LMS codes. Until then the thresholds and
taps are zero and the CTLE code is its start value. Every code moves one LSB a
clock toward its target. The lines are decoded from the new code and
registered on the same edge, so every line of a DAC changes together. All
codes reset to zero and the CTLE code to 8.

## PRBS checker

Each received bit is compared with b[n-6] xor b[n-7] for PRBS-7
(x^7 + x^6 + 1) or b[n-28] xor b[n-31] for PRBS-31 (x^31 + x^28 + 1), taken
from the received bits themselves. A word is clean when it has no mismatch
and at least one one, because an all-zero word satisfies both recurrences. The
checker locks after `LOCK_WORDS` clean words in a row and unlocks on a word
with `UNLOCK_ERRORS` mismatches or more, or on an all-zero word. While it is
locked and counting is enabled, every word after the one that completed the
lock adds 64 to the bit counter and its mismatches to the error counter. An
isolated bit error is therefore counted three times, once as itself and once
at each tap that reads it. Two errors one tap apart count four, and two
adjacent errors in PRBS-31 count six. Both counters saturate.

## Registers

Codes are read as 16-bit two's complement. Writes to unlisted addresses are
ignored and they read as zero.

| address | name | access | width | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | command | W | 3 | | bit 0 start calibration, bit 1 data present, bit 2 clear the PRBS counters (each one a pulse) |
| 0x01 | control | R/W | 3 | 0x6 | bit 0 freeze every adapted code, bit 1 PRBS-31 (0 selects PRBS-7), bit 2 count enable |
| 0x02 | ctle_start | R/W | 4 | 8 | CTLE code during calibration and alignment and at the start of adaptation |
| 0x03 | level_start | R/W | 5 | 16 | start value of both data levels |
| 0x10 | state | R | 3 | 0 | sequencer state |
| 0x11 | failure | R | 3 | 0 | failure code, 0 for none |
| 0x12 | calibration | R | 16 | 0 | bits 4:0 range flags of e1, e0, o1, o0, er, bits 10:8 slicer searched, bit 15 busy |
| 0x13 | align | R | 10 | 0 | bits 6:0 lag used, bit 7 found, bits 9:8 position code used |
| 0x14 to 0x17 | align_code0 to align_code3 | R | 8 | 0 | bits 6:0 lag of that position code, bit 7 found |
| 0x18 | prbs | R | 1 | 0 | lock |
| 0x19 to 0x1b | bits | R | 48 | 0 | bit counter, bits 15:0 first |
| 0x1c, 0x1d | errors | R | 32 | 0 | error counter, bits 15:0 first |
| 0x20 | ctle | R | 4 | 8 | CTLE code applied |
| 0x21 | h1 | R | 6 | 0 | h1 threshold code |
| 0x22 | level_one | R | 6 | 0 | data level after a one |
| 0x23 | level_zero | R | 6 | 0 | data level after a zero |
| 0x24, 0x25 | h2, h3 | R | 6 | 0 | tap codes applied |
| 0x26 to 0x2a | thr_e1, thr_e0, thr_o1, thr_o0, thr_er | R | 6 | 0 | threshold codes applied |
| 0x2b to 0x2f | trim_e1, trim_e0, trim_o1, trim_o0, trim_er | R | 6 | 0 | trim codes applied |

The counters move while they are read, so the host clears count enable
before it reads them.

## Parameters

| parameter | default | meaning |
|---|---|---|
| ERROR_LATENCY | 4 | cycles from the strobe to a valid `error`, 1 or more |
| SETTLE_WORDS | 3 | words skipped after a code reaches its target |
| MAJORITY_WORDS | 16 | words in each calibration decision |
| ALIGN_WORDS | 32 | error samples for each position code |
| ALIGN_MISMATCHES | 3 | mismatches allowed at the matching lag |
| PHASE_SAMPLES | 16 | samples used in each phase |
| CTLE_PAIRS | 4 | pairs of phases in each CTLE update |
| SETTLE_EVENTS | 4 | settling events of each loop that end adaptation |
| TRACK_FRACTION_BITS | 6 | bits below the LSB of each adapted code in track, 1 or more |
| TRACK_GEARS | 4 | halvings of the track step, at most TRACK_FRACTION_BITS |
| GEAR_PAIRS | 32 | pairs of phases at each track step but the last |
| H1_NUMERATOR, H1_DENOMINATOR | 1, 1 | h1 threshold LSBs per error threshold LSB of level difference |
| START_TIMEOUT to TRACK_TIMEOUT | see the sequence | time-outs in cycles |
| LOCK_WORDS | 2 | clean words to lock |
| UNLOCK_ERRORS | 16 | mismatches in one word that drop the lock |

## Checks

`make -j1 all` in this folder runs every check below. Each test prints its
cases and failures and exits non-zero on a failure.

| target | what it runs | result on this source |
|---|---|---|
| lint | `verilator --lint-only -Wall` on every file | no warning; one waiver, the reserved upper bits of `write_data` |
| synth | Yosys `read_slang` and a generic `synth -top welsor_logic`, failing on a latch, a logic loop or an undriven net | 9,615 cells, no latch |
| reset | Icarus: reset held 5 cycles with random inputs, every output bit checked at release and for 1,000 cycles after, with every register read and calibration started | `unknown_outputs = 0` over 1,001 checks |
| prbs | Icarus: the generator against bits written by `tests/prbs_cases.py` from the project's generator, then 13 cases of clean streams of 108,608 counted bits, injected errors at known bits, all-zero input and the wrong polynomial | 13 cases, 0 failures |
| offset | Icarus: noise-free slicers with known offsets and a 1.3 mV trim step | 5 cases, 0 failures; all five slicers out of range end in 6,609 cycles |
| align | Icarus: PRBS-31 history with known lags, random and disturbed error samples | 4 cases, 0 failures |
| lms | Icarus: an error that agrees with fixed bits, so that every vote has a known direction, in adapt and in track, and at the top level | 7 cases, 0 failures |
| sequencer | Icarus: every time-out and failure code with unequal time-outs | 9 cases, 0 failures |

The closed loops around the link model are checked by the bench in
`bench/` (bench `logic` of the sign-off), and the timing of the placed and
routed logic is not checked yet.
