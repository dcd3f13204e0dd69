# Welsor

Welsor is a 10 GBd NRZ receiver slice for the backplane ports of a switch or
retimer ASIC, on IHP SG13G2: npn13G2 HBT current-mode logic on 2.5 V and
sg13_lv CMOS on 1.2 V. It carries a PRBS from the pad through a CTLE, a
current-mode summer with h2 and h3, a loop-unrolled h1 slicer quad and CML and
CMOS demultiplexers to 32 parallel bits at 312.5 MHz. An error slicer outside
the data path, trim DACs, SystemVerilog training logic and a C++ link model
that wraps the Verilated logic complete it.

```
pad_p/n ─ rx_pad ─ ctle ─ summer ─(sum)─ quad ─ ev,od ─ demux_cml ─ 8×1.25G ─ c2mos ─ demux_cmos ─ q0..q31, ck312
                    ▲       ▲  ▲           ▲  ▲           │                                      │
                 short,  h2  h3 ◄ tap_select ◄───────────┘                          err_slicer ─ c2mos ─ er
                 code                            idac ×10 (trim ×5, h1 ×4, error threshold)
cki_p/n ─ clk_buf ─ ckq to quad and err_slicer, ckx to tap_select and demux_cml   iref ─ bias ─ vbn, vbm
```

## Results

Every figure below comes from the transistor schematics with estimated wire
loads (cparasitic), run through `signoff` at the corner named; nothing is
extracted from layout yet. Unless the last column says otherwise, a figure
comes from the CI run of commit 1eadf1d on a clean clone (`.ci/run`, 8
cores). The lane at ss_hot reached the bench's cap in that run (see below).
Figures from the link model say so. A run of about a thousand bits
proves no low error rate: the bit counts say how many bits were simulated.
Every row that is not met is listed in `signoff/pending`, which CI prints.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| channel loss at 5 GHz | 13.5 to 14.5 dB | 14.00 dB | | | | bench channel |
| channel pulse against the FFT of S21 | 5 % or less | 0.059 % | | | | bench channel |
| 18 dB channel (stretch) | 17.5 to 18.5 dB | 18.00 dB | | | | bench channel |
| CTLE boost at the top code | 10 dB or more | 15.06 dB | 15.29 dB | 16.76 dB | 13.94 dB | bench ctle |
| return loss, 50 MHz to 5 GHz | 8 dB or more | 11.07 dB | 9.98 dB | 10.18 dB | 12.05 dB | bench return_loss |
| summer 1 dB point over the CTLE's largest output | above it | 610 over 442 mV | 685 over 447 mV | 651 over 543 mV | 545 over 412 mV | bench summer at 5 ps, `signoff sim` after the CI run (design notes, Summer bench step) |
| baseline wander, 31 ones and 31 zeros | 2 mV or less | 0.65 mV | 0.60 mV | 0.70 mV | 0.70 mV | bench wander |
| DAC step glitch, summer tap | 1 LSB or less | 0.93 | 0.92 | 1.07 | 0.98 | bench dac_step |
| DAC step glitch, h1 idac | 1 LSB or less | 5.67 | 3.74 | 5.23 | 8.99 | bench dac_step |
| spread of the five capture instants | 2 ps or less | 4.60 ps | 6.60 ps | 5.17 ps | 2.95 ps | bench timing_sweep at 2 ps |
| strobe swept over 0.7 ns either way: index changes, runts | 0, 0 | | | 0, 0 | 0, 0 | bench strobe_sweep |
| CMOS demultiplexer capture setup / hold | 150 ps or more | 431 / 325 ps | 419 / 323 ps | 520 / 231 ps | 422 / 338 ps | bench cmos_timing |
| residual slicer offset after trim, worst of five | 8 mV or less, 30 samples | every sample reaches the bench's 3-minute cap; with a 10-minute cap 6 of 30 gave 9.5 mV (the staircase's edge) | | | | bench offset; the 10-minute cap in the CI run of e3582f2 |
| PRBS-7 bit errors on transistors | 0 over 1,000 bits | 0 over 1,000 of 1,100 | stops at its cap | 0 over 1,000 of 1,100 | 0 over 1,000 of 1,100 | bench lane |
| conditioned eye at the summing node | 40 mV, 0.35 UI or more | 417 mV, 0.805 UI | stops at its cap | 508 mV, 0.775 UI | 399 mV, 0.80 UI | bench lane |
| model's eye against the lane's, same codes and bits | 20 % or less | 5.56 % | stops at its cap | 6.85 % | 4.69 % | bench lane |
| energy per bit | 18 pJ or less at tt | 15.33 pJ | | 13.91 pJ | 16.83 pJ | bench lane |
| energy per bit (stretch) | 9 pJ or less at tt | 15.33 pJ | | | | bench lane |
| model: errors over PRBS-31 after training | 0 over 10,000,000 | 0 | 0 | 0 | 0 | bench model |
| model: SNR at the data slicer | 19.5 dB or more | 29.18 dB | 29.35 dB | 30.98 dB | 27.86 dB | bench model |
| model: estimated BER | 1e-12 or lower | below 1e-300 | below 1e-300 | below 1e-300 | below 1e-300 | bench model, 1.7 to 1.9 mV rms noise from .noise and 1 ps rms jitter |
| model: settling from reset | 2,000,000 UI or less | 633,088 UI | 948,480 UI | 709,376 UI | 643,584 UI | bench model |
| model: largest of the level after a one (h0 + h1, against 31 linear LSB of the error threshold), h1, h2, h3 and the offsets, each against its DAC's full scale | 80 % or less | 39.2 % | 36.0 % | 34.8 % | 43.2 % | bench model |
| model over the 18 dB channel (stretch) | 0 errors | 0 over 10,000,000 | 0 over 10,000,000 | 0 over 10,000,000 | 0 over 10,000,000 | bench model_18db |

The level after a zero (h0 − h1), the larger level while h1 is negative, is
not in the model's row of levels, and at the slow cold corner it can lie
beyond the error threshold's reach (design notes, Error threshold out of
reach).

Energy by block at tt (pJ/bit, the compared bits of the tt lane): quad 5.36,
demux_cml 3.00, ctle 1.77, clk_buf 1.40, err_slicer 1.22, c2mos (ten) 1.11,
tap_select 0.85, summer 0.26, bias 0.21, demux_cmos 0.07, rx_pad 0.06, the
ten idacs 0.02.

Each block also has an operating-point deck (benches `op_*`), and every
bench counts the lines in which ngspice reports a NaN, gmin or source
stepping or a singular matrix; a row of the project's own holds each count
to zero. Every op deck reaches its operating point in one Newton pass at tt,
ss_cold and ff_cold, and at ss_hot each ends a temperature ramp from room
temperature, so none needs gmin stepping there and op_err_slicer finds its
operating point (doc/design_notes.rst, Hot corner start and
characterisation operating points). AC, noise and transient analyses start
their own operating point, and at 125 °C ngspice starts every VBIC
junction far forward, so those still step at ss_hot where they start cold.
The characterisation that benches model, model_18db and lane run first
gives no stepping line at ss_cold, 5 at tt and ff_cold (one sweep start in
its dc deck). At ss_hot each of its decks starts from a temperature ramp of
its own netlist, with a nodeset on every node at the ramp's end and every
HBT started off, and each dc sweep is a deck of its own at its codes
(`welsor/warm.py`). Bench model then finished at ss_hot in 24.5 minutes
with 1,416 CPU seconds of characterisation, against 4,500 to 5,000 before,
and 19 stepping lines from ramps that step at their 10 °C start
(doc/design_notes.rst, Warm start at the hot corner).

The whole transistor lane runs at a 5 ps step limit, with a bench clock
and a transmitter whose sources set no breakpoints and a CMOS
demultiplexer of hand-drawn latches (510 MOS). The lane bench first
characterises the blocks at its corner, two decks at a time, while the link
model builds, trains the model with the Verilated logic on that
characterisation, and then runs the whole lane at the codes that the logic
holds and at a clock phase derived from the same characterisation
(doc/design_notes.rst, Lane trained by the model). In the CI run of commit
1eadf1d its transient took these figures, a Newton iteration being
ngspice's count:

| corner | Newton iterations | iterations a bit | transient CPU s | CPU s a bit | whole bench |
|---|---|---|---|---|---|
| tt | 103,587 | 94 | 3,365 | 3.06 | 3,898 CPU s, 63.7 minutes |
| ss_cold | 132,587 | 121 | 4,144 | 3.77 | 4,837 CPU s, 78.5 minutes |
| ff_cold | 136,155 | 124 | 4,246 | 3.86 | 5,034 CPU s, 81.7 minutes |

An iteration costs 31 to 44 ms on the machine that ran it, whether it is
loaded or not, so the 25 CPU minutes sought at tt are out of reach there by
a factor of about two (doc/design_notes.rst, Lane cost on the sign-off
machine). The lanes come behind the 30 offset samples in the sign-off's
queue, so the lane's cap is 85 minutes and an offset sample's 3, and every
offset sample reaches its cap. At ss_hot the characterisation took 14
minutes and the lane's own operating point about 25 minutes of true gmin
stepping, and the transient had reached 83 ns of its 120 when the bench
reached its cap (doc/design_notes.rst, Lane cost at the hot corner).
doc/eye_tt.png is the summing node of the tt lane of that run, drawn by
`doc/plots.py`.

## Training logic and link model

The training logic (`logic/`) calibrates the five slicers' offsets with the
input shorted, finds the bit that the error slicer samples, adapts the CTLE
code, h1, h2, h3 and the data levels by sign-sign LMS and checks PRBS-7 and
PRBS-31. `make -C logic all` runs Verilator's lint, a Yosys synthesis check
(no latches), the reset test in Icarus and the unit benches of the PRBS
checker, the offset calibration, the alignment, the LMS and the sequencer. The reset
test is part of the bench `logic`, which meets row `logic_reset` (no
unknown output after reset). The same bench builds the logic with Verilator
and closes its loops around the link model (`logic/bench`) in nine cases on
the synthetic characterisation: normal training, a calibration that cannot
succeed, a silent far end, a late data-present command, injected PRBS-31
errors, LMS from either side, reset during training, a moved error sample
and a live far end during calibration. That meets rows `logic_cases` and `logic_failures`. In normal training every
adapted code stays within 2 LSB from 493,568 UI after reset (settle_ui,
against the specification's 2,000,000) to the end of 10,000,000 checked
bits, because in track the LMS moves each code by 1/4 LSB a vote, halving
to 1/64 LSB, and the DAC takes the rounded sum (bench `logic` at tt, commit
4afc4d0).

The link model (`model/`) forms each UI's summing-node voltage from pulse
responses, decides it with the unrolled quad and the error slicer, and hands
32-bit words to the logic's ports. Benches `model` and `model_18db`
characterise the blocks at the corner from ngspice decks on the transistor
schematics (`benches/characterise.py`: CTLE pulse responses per code from AC
runs, the summer's large-signal transfer, the taps' step and delay, each
slicer's offset, trim and threshold steps, sampling instant and
sensitivity, the short's attenuation and the input-referred noise from
.noise), then run the model with the Verilated logic, trained from reset
with the slicer offsets at 90 % of their trim range, and count 10,000,000
bits of PRBS-31. The results are in the table above. The bench holds the
two data levels to the settling band, because the error threshold switches
between them by design. The lane bench runs the same characterisation and
the model's lane mode, which trains with the slicers' characterised offsets
and draws the model's eye over the lane's own compared bits (model/README.md,
Lane mode). `tests/cases/model_tt.json` is a tt characterisation that the
script wrote, and the model's tests run on it.

## Set-up and use

The project needs the machine's ngspice, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy, g++ (C++17), Icarus
Verilog, Verilator, Yosys with `read_slang`, and `signoff`, the
sign-off tool that the project does not write. Only the last line
`SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

On a fresh machine:

```
make lane      # characterisation, model and the whole transistor lane at tt through signoff sim
make test      # the unit tests of the benches, the model and the logic, each ending in a count
```

`make signoff` runs the whole sign-off (every bench at the four corners, in
parallel; 96 minutes of wall time on 8 cores in the CI run of commit
1eadf1d, whose whole `.ci/run` took 101.4 minutes). `.ci/run` installs what it uses, builds, runs the tests and the
whole sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and lane.sp, which instantiates them all |
| logic/ | the training logic in SystemVerilog, its unit benches and reset test (logic/README.md has the register map) |
| model/ | the bit-by-bit C++ link model and its tests (model/README.md) |
| benches/ | the channel, lane, model, offset and block benches, the review benches (wander, dac_step, timing_sweep, strobe_sweep, cmos_timing), the stripline generator, its netlists and their comparison |
| welsor/ | measurement code of the benches (PRBS, raw files, bit compare, eye, energy, channel, characterisation, offset, wander, DAC glitch, capture instant, fired index and runt counts) |
| tests/ | unit tests of the measurement code, behavioural stand-ins, their cases and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | interfaces, design review, design notes |
