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
loads (cparasitic), run through `signoff sim` at the corner named, on the
commit or run folder named in the last column; nothing is extracted from
layout yet. Figures from the link model say so. A run of about a thousand
bits proves no low error rate: the bit counts say how many bits were
simulated. Every row that is not met is listed in `signoff/pending`, which
CI prints.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| channel loss at 5 GHz | 13.5 to 14.5 dB | 14.00 dB | | | | bench channel |
| channel pulse against the FFT of S21 | 5 % or less | 0.059 % | | | | bench channel |
| 18 dB channel (stretch) | 17.5 to 18.5 dB | 18.00 dB | | | | bench channel |
| CTLE boost at the top code | 10 dB or more | 15.06 dB | 15.29 dB | 16.76 dB | 13.94 dB | bench ctle, commit e8524b8 |
| return loss, 50 MHz to 5 GHz | 8 dB or more | 11.07 dB | 9.98 dB | 10.18 dB | 12.05 dB | bench return_loss, commit e8524b8 |
| summer 1 dB point over the CTLE's largest output | above it | 610 over 451 mV | 685 over 450 mV | 651 over 550 mV | 545 over 420 mV | bench summer, commit 21d5c99 |
| baseline wander, 31 ones and 31 zeros | 2 mV or less | 0.65 mV | 0.60 mV | 0.70 mV | 0.70 mV | bench wander; tt on commit 0e0abbd, the others on c264851 |
| DAC step glitch, summer tap | 1 LSB or less | 0.93 | 0.91 | 1.07 | 0.98 | bench dac_step, commit 0e0abbd |
| DAC step glitch, h1 idac | 1 LSB or less | 5.5 | 3.7 | 4.9 | 8.8 | bench dac_step, commit 0e0abbd |
| spread of the five capture instants | 2 ps or less | 4.61 ps | 4.74 ps | 4.29 ps | 3.10 ps | bench timing_sweep; tt on commit c264851, the others on the summer before its repair (1f6055c) |
| strobe swept over 0.7 ns either way: index changes, runts | 0, 0 | | | 0, 0 | 0, 0 | bench strobe_sweep; ss_cold on commit 62a03d4, ff_cold on c264851 |
| CMOS demultiplexer capture setup / hold | 150 ps or more | 507 / 276 ps | 561 / 236 ps | 565 / 234 ps | 470 / 308 ps | bench cmos_timing; ss_hot on commit c264851, the others on dd1fd62 |
| residual slicer offset after trim, worst of five | 8 mV or less, 30 samples | 8.5 mV nominal, 9.5 mV in the one sample of nine that finished | | | | bench offset, commit 63bceb6 (summer before its repair) |
| model: errors over PRBS-31 after training | 0 over 10,000,000 | 0 | stops at its cap | 0 | 0 | bench model in the CI run of commit fdc49c7 |
| model: SNR at the data slicer | 19.5 dB or more | 29.22 dB | stops at its cap | 30.69 dB | 27.86 dB | as above |
| model: estimated BER | 1e-12 or lower | below 1e-300 | stops at its cap | below 1e-300 | below 1e-300 | as above, 1.7 to 1.9 mV rms noise from .noise and 1 ps rms jitter |
| model: settling from reset | 2,000,000 UI or less | 521,216 UI | stops at its cap | 1,494,528 UI | 408,064 UI | as above |
| model: worst level against its DAC's full scale | 80 % or less | 39.2 % | stops at its cap | 34.8 % | 43.2 % | as above |
| model over the 18 dB channel (stretch) | 0 errors | 0 over 10,000,000 | stops at its cap | 0 over 10,000,000 | 0 over 10,000,000 | bench model_18db in the CI run of commit fdc49c7 |
| PRBS-7 bit errors on transistors | 0 over 1,000 bits | stops at 14.85 ns (62a03d4); 0 over 1,000 of 1,100 simulated (77d0dfe) | stalls at the operating point | 0 over 1,000 of 1,100 simulated (77d0dfe) | stops at 1.25 ns | bench lane, run outside signoff's cap; 77d0dfe has the summer before its repair |
| energy per bit | 18 pJ or less at tt | 15.60 pJ (77d0dfe) | | 14.11 pJ (77d0dfe) | | bench lane, as above |

Each block also has an operating-point deck (benches `op_*`), and every
bench counts the lines in which ngspice reports a NaN, gmin or source
stepping or a singular matrix; a row of the project's own holds each count
to zero. Every block's deck reaches its operating point in one Newton pass
at tt, ss_cold and ff_cold, the summer's and the quad's included since the
summer's taps steer their sign with an HBT quad. At ss_hot no deck with an
npn13G2 can, because ngspice starts every VBIC junction far forward at
125 °C (doc/design_notes.rst, Operating points). The characterisation decks
of bench model step at every corner (5 lines at tt, 142 at ss_cold), and
the model bench stops at its 30-minute cap at ss_hot. At ss_cold the
characterisation first gave the even slicers 118 mV of sensitivity, an
artefact of its timing deck's ladder, which now tests both clock phases
after both sign orders (doc/design_notes.rst, Slicer ladder).

The whole transistor lane is the slow part. With the CMOS demultiplexer
built from phase-capture latches (862 transistors in place of 2,244), it
costs 2.2 CPU seconds a bit at tt and 3.1 at ss_cold, against 4.6 and about
23 before. At tt it carried 1,100 bits of PRBS-7 through the 14 dB stripline
with no error over the 1,000 compared, 650 mV and 0.56 UI of conditioned
eye and 15.60 pJ/bit in 2,450 CPU seconds, and at ss_cold no error, 765 mV
and 0.535 UI and 14.11 pJ/bit in 3,455 CPU seconds (the bench's own command
run to the end outside signoff's cap, on the header and netlist that
`signoff sim` wrote, commit 77d0dfe, with the summer before its repair).
That is still more than a whole sign-off run can give the lane within CI's
120 minutes, so the bench ends at its 45-minute cap there and every lane
row is in `signoff/pending`. With the summer repaired (commit 62a03d4) the
tt lane stops at 14.85 ns with timestep too small in the error path's
CML-to-CMOS converter, the clock-start failure of design review L2. At ff_cold the transient stops at 1.25 ns as
the clocks start (design review L2, not mended), and at ss_hot the
operating point stays in gmin stepping. doc/eye_tt.png is the summing node
of an earlier tt run, drawn by `doc/plots.py`.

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
adapted code stays within 2 LSB from 307,968 UI after reset (settle_ui,
against the specification's 2,000,000) to the end of 10,000,000 checked
bits, because in track the LMS moves each code by 1/16 LSB a vote and the
DAC takes the rounded sum (bench `logic` at tt, commit 734e3ec).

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
between them by design. `tests/cases/model_tt.json` is a tt
characterisation that the script wrote, and the model's tests run on it.

## Set-up and use

The project needs the machine's ngspice, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy, g++ (C++17), Icarus
Verilog, Verilator, Yosys with `read_slang`, and `signoff`, the
sign-off tool that the project does not write. Only the last line
`SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

On a fresh machine:

```
make lane      # the whole transistor lane at tt through signoff sim (ends at its 45-minute cap)
make test      # the unit tests of the benches, the model and the logic, each ending in a count
```

`make signoff` runs the whole sign-off (every bench at the four corners, in
parallel; 73 minutes of wall time and 423 CPU minutes on 8 cores in the CI run of commit fdc49c7). `.ci/run` installs what
it uses, builds, runs the tests and the whole sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and lane.sp, which instantiates them all |
| logic/ | the training logic in SystemVerilog, its unit benches and reset test (logic/README.md has the register map) |
| model/ | the bit-by-bit C++ link model and its tests (model/README.md) |
| benches/ | the channel, lane, model, offset and block benches, the review benches (wander, dac_step, timing_sweep, strobe_sweep, cmos_timing), the stripline generator and its netlists, the lane's codes |
| welsor/ | measurement code of the benches (PRBS, raw files, bit compare, eye, energy, channel, characterisation, offset, wander, DAC glitch, capture instant, fired index and runt counts) |
| tests/ | unit tests of the measurement code, behavioural stand-ins, their cases and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | interfaces, design review, design notes |
