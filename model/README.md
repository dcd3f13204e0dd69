# Link model

The link model is a bit-by-bit C++17 simulator of the slice. It forms the
summing-node voltage of every UI from measured pulse responses, decides it
with the loop-unrolled h1 quad, hands 32 decided bits a ck312 cycle to the
training logic and takes the logic's codes back. Every parameter comes from
a characterisation file that transistor benches write at one corner. The
logic is reached through a C++ class whose fields carry the names and widths
of the ports of `welsor_logic`. Either the Verilated logic or a fixed-code
stand-in sits behind it.

The model needs g++ with C++17 and nothing beyond the standard library. It
is built with `-O2` and no machine-specific flags. The Verilated logic also
needs Verilator, and is built only by the logic's closed-loop bench.

```
make -C model            # model/welsor_model, with the stand-in
make -C model test       # unit tests, ending in 'N passed, N failed'
make -C logic/bench run  # the Verilated logic around the model
```

## Signal path

For bit n the model takes the summing node at the sampling instant of the
slicer that the unrolled select picks. Even bits (data[0], data[2], ...) go
to e1 when the previous odd decision was one and to e0 otherwise. Odd bits
go to o1 or o0 by the previous even decision.

1. The linear summing-node voltage is the sum of h_k times the symbol of bit
   n − k, where h_k is half the pulse response of the CTLE code in use,
   taken at the slicer's instant plus k UI. Symbols are +1 and −1, and 0
   while the far end is idle. Precursors are included.
2. Jitter moves the instant by a normal draw of `jitter_s_rms`, applied
   through the slope of the same sum.
3. With `short_input` asserted the sum is scaled by the short's attenuation.
4. The sum passes the summer's large-signal transfer. The table's input is
   the summer's input, reached by dividing by the table's gain at zero. Its
   output at zero input is removed, because each slicer's offset already
   holds it.
5. The h2 and h3 currents are subtracted. Each tap carries the stream of
   decided symbols. A decision enters the tap `delay_s` after the instant at
   which it was taken and ramps linearly over `settle_s`, so h2 acts on bit
   n − 2 when its delay lies between 1 UI and 2 UI less its settling. A
   positive tap code lowers the summing node when the carried bit is one.
6. Noise of `noise_v_rms` is added. The draw is shared by the data slicer and
   the error slicer in the same UI, because both sample one node.
7. The slicer decides one when the node exceeds its threshold, which is
   `offset_v + threshold code × threshold_lsb_v + trim code × trim_lsb_v`.
   Within `sensitivity_v` of the threshold the decision is a random bit.

The error slicer decides once in a word when the logic asks for it, with its
own instant, offset, trim and threshold (`thr_er`, the data level). Noise,
jitter, the sensitivity band and the random bits come from one xoshiro256**
generator seeded on the command line, with normal draws by the polar method,
so a seed gives the same run with any standard library.

The transmitter sends PRBS-31 (x^31 + x^28 + 1), PRBS-7 (x^7 + x^6 + 1), a
repeated bit pattern or electrical idle at 800 mVppd. The PRBS register
starts at all ones and shifts left, as in `welsor/prbs.py`. The far end can
be held idle for a number of UI from the start while the logic calibrates.

## Characterisation file

The file is JSON. Every key below must be present and no other key is
accepted. A missing file, bad JSON, a wrong type or a value out of range
stops the model with the file and the key named and exit code 1.

| key | unit | meaning |
|---|---|---|
| generator | | what wrote the file |
| corner | | corner name |
| ui_s | s | unit interval |
| vdd, vcc | V | supplies at the corner |
| pulse.step_s | s | sample step of the responses, a quarter UI or finer |
| pulse.start_s | s | time of the pulse's launch after sample 0 |
| pulse.codes."0" … "15" | V | summing-node response of each CTLE code to a one-UI pulse of 800 mVppd, linear, all of one length |
| summer_transfer | V, V | [input, output] pairs of the summer's differential transfer, input rising, output never falling, spanning zero |
| taps.h2, taps.h3 | | `lsb_v` (V at the summing node), `delay_s`, `settle_s` as in step 5 |
| slicers.e1, e0, o1, o0, er | | `offset_v` (trip point at codes zero, at the summing node, including the offsets ahead of it), `trim_lsb_v`, `threshold_lsb_v`, `instant_s` (sampling instant after the launch of the bit decided, inside the pulse record), `sensitivity_v` |
| short_attenuation_db | dB | attenuation of the far end's signal by the input short |
| noise_v_rms | V | input-referred noise at the summing node |
| jitter_s_rms | s | random jitter of the sampling instants |

`tests/cases/model_synthetic.json` is a hand-written file with numbers chosen
for known answers. It is not a characterisation of the circuits.

## Characterisation from the transistor benches

`benches/characterise.py` writes the file at one corner from ngspice decks on
the transistor schematics, which `signoff` gives the bench through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Every deck runs in the bench's own
folder, one ngspice thread, and counts NaN, gmin-stepping, source-stepping and
singular-matrix lines in its log (`stepping_reports`).

| deck | blocks | gives |
|---|---|---|
| ac | transmitter (50 Ω, 10 nF), stripline with its pads, rx_pad, ctle, summer, quad and error slicer as its loads, tap inputs held | AC from 100 MHz to 40 GHz in 100 MHz steps at each CTLE code, then the pulse response by inverse FFT in 5 ps steps; the same with the short on at code 8; .noise at the summing node at codes 0 and 15 |
| dc | rx_pad driven at DC through 50 Ω a side, ctle at code 8, summer, quad, error slicer and the ten idacs, clock parked | DC sweeps of the input, one a code setting: the trip point of each slicer at the summing node (zero crossing of its preamp output) at codes 0, trims ±15 and ±31, thresholds ±15 and ±31 (±8 and ±15 for the error slicer), and the CTLE's output up to ±2 V at code 15 |
| summer | summer at the CTLE's output common mode through 175 Ω, both sides driven in opposition, loaded by quad and error slicer | the large-signal transfer over ±0.5 V in two sweeps from zero, and the summing node at tap codes ±15 and ±31 |
| timing | clock buffer from a 5 GHz source, summer driven through 175 Ω, quad, tap select, error slicer | each slicer's clock delay (clock input to its latch clock, and clock source to its latch clock), the quad's clock-to-Q at ev and od, and each slicer's sensitivity over a ladder of inputs from 96 mV to 1 mV at the summer input, each rung ending in either sign after two bits of the other sign at both clock phases |
| h2, h3 | clock buffer, tap select driven at ev and od with the decision streams timed by the measured clock-to-Q, summer with one tap at code 31, quad and error slicer | the tap's delay from the decision's sampling instant to the middle of its step, and its 10 to 90 % time over 0.8 |

The file's keys come from these measurements as follows.

| key | measurement |
|---|---|
| pulse.codes | half of it is each cursor; the record runs from 3 UI before the peak of the reference code to 40 UI after it |
| summer_transfer | the summer deck's sweep on 161 even input steps, held non-falling |
| taps.*.lsb_v | the tap's step between codes 15 and 31, both signs, which leaves out the keep-alive's extra step across zero |
| taps.*.delay_s, settle_s | the h2 and h3 decks |
| slicers.*.offset_v | trip point at codes zero |
| slicers.*.trim_lsb_v, threshold_lsb_v | trip-point steps as for the taps |
| slicers.*.instant_s | the reference code's peak, moved by the slicer's clock delay less the mean of the four data slicers' |
| slicers.*.sensitivity_v | the smallest ladder input from which every larger input was decided right and reached half of the latch's swing 0.9 UI after the instant |
| short_attenuation_db | peak of the pulse at code 8 over its peak with the short on |
| noise_v_rms | the larger of the integrated output noise at codes 0 and 15, 1 MHz to 40 GHz |
| jitter_s_rms | 1 ps, assumed |

The reference code is the CTLE code that leaves the least ISI outside h1 to
h3 at its own peak, where the CTLE loop, which adapts on d[n−4], drives it.
The data slicers' mean instant is put on that peak, because the lane bench
sets its clock phase to sample there. `pulse_peak_ps` is the peak's delay
after the launch, `clock_source_delay_ps` the mean delay of the four data
slicers' latch clocks after the clock source's edges in the timing deck, and
`phase_ps` the lane bench's phase, their difference modulo 2 UI. The script prints every figure of the file, the cursors of
the reference code, each level against its DAC's full scale (h0 + h1
through the summer against 31 error-threshold LSB, h1 against 31 threshold
LSB, h2 and h3 against 31 tap LSB, each offset against 31 trim LSB) and
the worst of them, the summer's 1 dB compression point and the CTLE's
largest output.

The demultiplexer and the idacs are left out of the timing decks, each
replaced by its wire load, because with them the timing run took about 200
CPU seconds at tt.

`tests/cases/model_tt.json` was written by the script in bench model at tt.
Its generator field names the script, the reference code and its h0 and h1.

## Benches model and model_18db

`benches/model.py` runs the characterisation over the 14 dB or the 18 dB
stripline, builds `model/bench/model_bench` with the product's logic
(Verilator, default parameters) and runs it once with seed 1. The bench
sets every slicer's offset to 90 % of its trim range, e1, o1 and er positive
and e0 and o0 negative, holds reset for 8 cycles and runs the host's
training sequence, then counts 10,000,000 bits of PRBS-31 with the logic's
checker. It prints the characterisation's figures, then `settle_ui`,
`bit_errors`, `bits_checked`, `ber_log10` with the noise and jitter that it
assumes, `snr_db` and its parts, the eye, `ui_per_cpu_second` and the CPU
seconds of the model and of the whole bench. A deck, the build or the model
that fails, or a figure that is missing, ends the bench with exit code 1.

Its `settle_ui` holds the CTLE code, h2, h3, the four data thresholds, the
five trims and the two data levels (read from their registers) to a 2 LSB
band, peak to peak. The error threshold's own code is left out, because it
alternates between the two levels, 2 h1 apart, by design.

## Lane mode

Bench lane trains the model at its corner and runs the transistor lane at
the codes that the logic found. It calls the bench with two more arguments:

```
model_bench CHARACTERISATION SEED --lane SENT FIRST
```

In this mode the slicers keep their characterised offsets, because the
transistor lane has exactly those. The host trains as above, and the loop
then runs in track until every code and both data levels have stayed within
the 2 LSB band of `settle_ui` for 2,000,000 UI. The bench fails with exit
code 1 if that has not happened 20,000,000 UI after the release of reset.
No PRBS-31 is counted. The eye is drawn at
the final codes over the lane bench's own pattern: PRBS-7 from an all-ones
register for SENT bits (with the last level held, as the bench's transmitter
does), bits FIRST to SENT − 1, each conditioned on the bit before it. The
bench passes 1,100 and 100, so these are exactly the bits that it compares.

| output | meaning |
|---|---|
| reached_track, failure | as in the model bench |
| settle_ui | as in the model bench, over the whole training |
| trained_ui | UI from the release of reset to the end of training |
| code_ctle, code_h2, code_h3, code_position | final codes |
| code_thr_e1 … code_thr_er, code_trim_e1 … code_trim_er | final threshold and trim codes |
| eye_height_mv, eye_width_ui | h1-conditioned eye at the summing node over the lane's bits, worse of the two, noiseless |
| eye_after_one_mv, eye_after_zero_mv | the two conditioned eyes |
| model_cpu_seconds | training and the eye |

The exit code is 1 when the logic does not reach track or asserts failure.
The eye is taken around the mean instant of the four data slicers, which
the characterisation puts on the reference code's pulse peak. The lane
bench draws its own eye around the same instant after each bit's launch and
sets its clock phase so that the transistor slicers sample there (design
notes, Lane trained by the model).

## Logic interface

`LogicPorts` holds the ports of `welsor_logic` with Verilator's integer
types. A `Logic` implementation settles its outputs in `eval()`, and the
model clocks it once a word.

| port | dir | width | use in the model |
|---|---|---|---|
| clk | in | 1 | ck312, one edge a word |
| rst_n | in | 1 | low for the reset cycles at the start |
| data | in | 32 | the word's decisions, data[0] earliest |
| error | in | 1 | the error slicer's latest decision, held between strobes |
| address, write_data, write_enable | in | 8, 16, 1 | driven by the host, zero with the stand-in |
| strobe | out | 1 | fires the error slicer once in the word after the next |
| position | out | 2 | the error slicer samples word bit `error_base + 2 × position` |
| short_input | out | 1 | input short |
| ctle_code | out | 4 | CTLE code |
| h2_lines, h3_lines | out | 17 | tap codes |
| thr_e1_lines … thr_er_lines | out | 17 | threshold codes |
| trim_e1_lines … trim_er_lines | out | 17 | trim codes |
| read_data | out | 16 | read by the host |
| word, word_valid | out | 64, 1 | not read |
| failure | out | 1 | printed at the end |

A line set holds s in bit 0 (high for a negative code), m0 in bit 1 and t1
to t15 in bits 2 to 16, with tk high exactly when the magnitude shifted
right by one is k or more. A line set that is not a contiguous thermometer,
or has a bit above t15, stops the run with the port named. s with a zero
magnitude reads as 0, as in `welsor/codes.py`.

Each cycle runs in this order:

1. the word is simulated with the codes, strobe and position that the logic
   drove after the previous edge, so new codes take effect at the next word;
2. a strobe seen in cycle c fires the error slicer in word c + 1, at bit
   `error_base + 2 × position` with the position of that word, or in the
   first bits of word c + 2 when that sum passes 31;
3. `data` is set to the word, with any injected flips, and `error` to the
   decision whose strobe came ERROR_LATENCY (4) cycles before;
4. the logic is clocked (clk low, eval, clk high, eval).

The error decision of a strobe in cycle c is therefore sampled by the logic
at the edge that ends cycle c + 4, together with the data of word c + 4, and
the sampled bit lies in words c + 1 to c + 4, which the logic's alignment
window requires. The word of delay follows the CMOS demultiplexer, whose arm
register takes the strobe at the end of its cycle, and the model's
demultiplexer has no latency of its own. With `error_base` 0 and position 0
the sampled bit is at lag 127 of the logic's window, and each step of two
UI in `error_base + 2 × position` lowers the lag by two. `error_base` is
even, because the error slicer samples on the clock edge of the even bits.

The logic starts in reset, and one clock edge is given before the first word
because an asynchronous reset held low from time zero has no falling edge.

`FixedCodeLogic` is the stand-in. It drives zero codes in reset and the
codes of a file after it, asserts strobe every other cycle and assembles the
64-bit word. It does no training, and `welsor_model` still runs with it.

## Verilated logic and host

`VerilatedLogic` (`src/verilated_logic.cpp`) holds `welsor_logic` as
Verilator builds it (`--cc --build -O2`, one thread, `--x-assign unique
--x-initial unique`). Every `eval()` copies the inputs to the Verilated
ports, evaluates, and copies the outputs back. Its seed sets the random
initial values, so only the reset makes the state known. The build is in
`logic/bench/Makefile`.

`Loop` (`src/run.hpp`) steps the link and the logic one ck312 cycle at a
time as above, holds rst_n, inverts chosen bits on their way to the logic
and counts the slicers' decisions against the sent bits. `Host`
(`src/host.hpp`) is the system's side of the register block. It writes a
register in one cycle with `write_enable` high, reads `read_data`
combinationally and reads the state register after every cycle. Its
training sequence runs as follows:

1. rst_n is held low (for 8 cycles in the closed-loop bench), then the host
   waits the two cycles of the reset synchroniser;
2. `ctle_start` and `level_start` are written when they differ from their
   reset values;
3. the far end goes quiet and the start command is written, because the
   input short passes part of a live signal;
4. the host waits for the wait state or the fail state, at most 15,626
   cycles (twice the calibration time-out);
5. 313 cycles (10,016 UI) later the far end starts PRBS-31, and 625 cycles
   (20,000 UI) after that the data present command is written;
6. the host waits for the track state or the fail state, at most 96,876
   cycles (twice the align and adapt time-outs).

The far end is switched by `Link::set_sending`, which takes effect from the
next symbol generated and resumes the PRBS where it stopped. To count
PRBS-31 the host sets count enable, writes the clear command, runs the
cycles to be counted, clears count enable and reads the lock, the bit
counter and the error counter, low words first. An even number of cycles
gives exactly 32 counted bits a cycle.

## Figures

`welsor_model` prints `name = value` lines, each marked as coming from the
model.

| figure | meaning |
|---|---|
| settle_ui | UI from the release of reset to the first word after which every code (CTLE, h2, h3, five thresholds, five trims) stays within `--settle-band` LSB peak to peak (2 by default) until the end of the run |
| bit_errors, bits_checked | decisions against the sent bits over the checked bits, after the training UI (with the stand-in, a settling count) |
| ber_log10 | estimated BER at the final codes, floored at 1e-300 |
| noise_mv_rms, jitter_ps_rms | the noise and jitter that the estimate assumes |
| jitter_noise_mv_rms | jitter times the rms slope of the summing node at the instant |
| residual_isi_mv_rms, mean_distance_mv | the parts of snr_db |
| snr_db | 20·log10 of the mean distance from threshold over the rms of noise, jitter-induced noise and residual ISI |
| eye_height_mv, eye_width_ui | h1-conditioned eye at the summing node, worse of the two |
| eye_after_one_mv, eye_after_zero_mv | the two conditioned eyes |
| failure | the logic's failure port at the end |
| ui_simulated, cpu_seconds, ui_per_cpu_second | size and CPU time of the bit-by-bit loop |

The estimate takes each data slicer at its instant with the previous bit
that selects it. The decisions that the taps act on are enumerated, and the
other cursors are convolved into a distribution on a grid of 1/20,000 of
their summed magnitude. Each point passes the summer's transfer, the taps
are subtracted, and the chance of a wrong decision is taken under Gaussian
noise of the combined rms of noise and jitter-induced noise, with half the
probability inside the sensitivity band counted as errors. BER is the mean
over the four slicers and both values of the current bit. The estimate
assumes correct earlier decisions.

The eye uses the definition of the lane bench's conditioned eye (top of the
ones and bottom of the zeros across 201 points of a UI, threshold in the
middle of the widest opening, height at the middle of the span where the
threshold lies inside). It is drawn from the noiseless and jitter-free
summing node with the final codes, around the mean instant of the four data
slicers, over the last 16,384 checked bits that end a pulse record before
the end of the run. A run whose far end is idle over those bits fails, because
no eye can be drawn.

## Command line

```
model/welsor_model --characterisation FILE --seed N --codes FILE [--corner NAME] [--code NAME=VALUE ...]
```

| option | default | meaning |
|---|---|---|
| --characterisation | required | characterisation file |
| --seed | required | seed of the generator |
| --codes, --corner | | codes of the stand-in: `name = integer` lines, in the section `[NAME]` when a corner is given |
| --code NAME=VALUE | | sets one code after the file (ctle, h2, h3, thr_*, trim_*, short_input, position) |
| --pattern | prbs31 | prbs31, prbs7, idle, or `bits:` and a pattern of 0 and 1 |
| --idle-ui | 0 | far end idle from the start |
| --train-ui | 2000000 | UI after the reset cycles before bits are checked |
| --check-bits | 10000000 | checked bits |
| --reset-cycles | 4 | cycles with rst_n low |
| --error-base | 0 | word bit sampled by the error slicer at position 0 |
| --eye-bits | 16384 | bits in the eye |
| --settle-band | 2 | peak-to-peak band of settle_ui, in LSB |

A codes file may also hold the transistor lane's clock phase and idac unit
keys (`phase_ps`, `unit_h1`, `unit_trim`, `unit_er`, as in
`tests/cases/standin_codes.toml`). They are accepted and not used, because
the characterisation already carries their effect. Exit code 2
means a usage error and 1 a failed run.

## Tests

`make -C model test` runs 36 cases in `model/tests/test_model.cpp`. Each
prints PASS or FAIL and the last line gives the counts. The cases that
compare with the project's Python code run `python3` with NumPy from the
project's root, and fail when it cannot run.

| case | known answer |
|---|---|
| segmented lines | eight typed codes, and all 63 codes against `welsor/codes.py` in both directions; broken thermometers, bits above t15 and codes past ±31 rejected, with the port named |
| PRBS | PRBS-7 and PRBS-31 against their recurrences and the first bits of `welsor/prbs.py`; PRBS-7 period 127; PRBS-31 back at its seed after exactly 2^31 − 1 steps |
| ideal pulse | one nonzero sample of h0 = 175 mV with 10 mV of noise: no errors in 200,000 bits, snr_db 24.86, ber_log10 of Q(17.5) |
| SNR | h0 175, h−1 20, h4 10 mV, no noise: 17.87 dB |
| BER | h0 50 mV, 10 mV noise: Q(5), and with ±10 mV of offset (Q(4) + Q(6)) / 2; inside the sensitivity band a rate of 0.5; on the synthetic file with codes that leave about 1e-2, the estimate within 0.03 decades of the counted rate |
| offset | 100 mV on e1 leaves no errors, 300 mV loses one bit in eight, each a sent one on e1 |
| h2 sign | residual ISI 0, 20 and 40 mV for codes +5, 0 and −5 against h2 of 20 mV |
| unrolled select | e1 picked after a one and e0 after a zero, with e1 and e0 forced either way; thresholds at ±h1 open an eye of h0 100, h1 120 mV, swapped ones do not |
| taps | h2 on bit n − 2, on n − 1 with a 50 ps delay, and split half and half with 100 ps of settling |
| short, summer, jitter | 20 dB gives 17.5 mV from 175 mV; a transfer table (also with an offset) gives 125 mV; 1 ps of jitter on a 5 mV/ps slope gives 5 mV rms |
| eye | rectangular cursors through a compressing transfer, worse eye found with h1 of either sign; the same over the run's own bits and over 1,000 bits of PRBS-7, and an idle symbol or too few bits around the eye rejected; a raised-cosine waveform against `welsor/measure.py` |
| error slicer | with a strobe every other cycle, the bit at `error_base + 2 × position` of the next word (of the word after it past bit 31) arrives ERROR_LATENCY cycles after the strobe, for every position at `error_base` 6 and 28; threshold code sign |
| settle_ui | last code to settle in either order, dither inside the band; rows of unequal length rejected |
| loop and far end | flips at bits 5 and 31 of one word and bit 0 of another reach the logic and not the slicers' count, a flip in a past word is rejected; a quiet far end sends zeros and its PRBS-31 resumes where it stopped |
| host | one write cycle each for count enable, clear and the read, the 48-bit and 32-bit counters read low word first |
| faults | missing file, cut JSON, wrong type, unknown and missing keys, short pulse, falling transfer, instant outside the record, negative noise; codes file faults; a logic driving a broken thermometer; the command's exit codes |
| command | the synthetic file with its cancelling codes: no errors, snr_db 18.84, eye 350 mV |
| transistor characterisation | `tests/cases/model_tt.json`: h0 and h1 of its reference code at the data slicers' mean instant within 0.5 mV of those that the script printed into its generator field; the codes that the trained logic held at the end of the model bench at tt give no errors in 300,000 bits and snr_db above 19.5 |
| CPU | 2,000,000 UI of training and 10,000,000 checked bits in under a CPU minute |

The last run gave `36 passed, 0 failed`. The full run of the last case took
3.2 to 4.5 CPU seconds (2.7 to 3.7 million UI per CPU second) on the
synthetic file, which has 5 cursors. A response of 98 cursors at 1 ps steps
ran at 1.36 million UI per CPU second, 8.8 CPU seconds for the same run.

## Not done yet

`welsor_model` still runs with the fixed-code stand-in, so its settle_ui,
bit_errors and failure figures show nothing of training; training runs in
the model bench and the logic's closed-loop bench. The model takes every
threshold as linear in its code, although the error slicer's trip point at
31 codes lies beyond what its preamp can reach (design notes,
Characterisation).
