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

Every figure below is from the transistor schematics with estimated wire
loads, run through `signoff sim` on this commit's sources unless the run
column says otherwise.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| channel loss at 5 GHz | 13.5 to 14.5 dB | 14.00 dB | | | | bench channel |
| channel pulse against the FFT of S21 | 5 % or less | 0.059 % | | | | bench channel |
| 18 dB channel (stretch) | 17.5 to 18.5 dB | 18.00 dB | | | | bench channel |
| CTLE boost at the top code | 10 dB or more | 14.9 dB | 15.1 dB | 16.6 dB | 13.9 dB | bench ctle |
| short's attenuation at 5 GHz | reported | 9.3 dB | 7.5 dB | 8.9 dB | 11.2 dB | bench ctle |
| return loss, 50 MHz to 5 GHz | 8 dB or more | 11.07 dB | 9.98 dB | 10.18 dB | 12.05 dB | bench return_loss |
| PRBS-7 bit errors on transistors | 0 over 1,000 bits | 0 over 1,100 (1,200 simulated), outside the cap | stalls at the operating point | 0.25 ns a minute, over the cap | stops at 1.25 ns | bench lane, tt run to the end outside signoff's cap |
| conditioned eye at the summing node | 40 mV, 0.35 UI or more | 648 mV, 0.575 UI | | | | bench lane, as above |
| energy per bit | 18 pJ or less at tt | 15.78 pJ | | | | bench lane, as above |

Each block also has an operating-point deck (benches `op_*`), and every
bench counts the lines in which ngspice reports a NaN, gmin or source
stepping or a singular matrix; a row of the project's own holds each count
to zero. The clock buffer has a built-in offset, so an idle clock parks every
latch in one state, and the latches, dividers and registers start at their
parked levels. Every block's deck then reaches its operating point in one
Newton pass at tt, ss_cold and ff_cold, except the summer's (and the quad's,
which holds it) at ff_cold. At ss_hot no deck with an npn13G2 can, because
ngspice starts every VBIC junction far forward at 125 °C
(doc/design_notes.rst, Operating points). These counts are in
`signoff/pending` with their figures.

The whole transistor lane reaches its operating point in one Newton pass at tt
and ss_cold. At tt it carried 1,200 bits of PRBS-7 through the 14 dB stripline
with no error over the 1,100 compared, in 5,559 CPU seconds (4.6 a bit,
against the plan's one; doc/design_notes.rst, Simulation cost). That is more
than CI can give it, so the lane bench (now simulating the specification's
least, 1,100 bits) ends at its 45-minute cap in a sign-off run, and every lane
row is still open in `signoff/pending`. The lane's figures at tt above come
from the bench's own command run to the end outside signoff's cap, on the
header and netlist that `signoff sim` wrote for the same circuits;
doc/eye_tt.png is the summing node of that run, drawn by `doc/plots.py` from
its lane.raw. The other corners do not finish: ss_cold advances about 0.25 ns
of lane time a minute, at ff_cold the operating point needs gmin stepping and
the transient stops at 1.25 ns, and at ss_hot the operating point stays in
gmin stepping. Those rows are in `signoff/pending` with their figures.

Figures come from transistor-level schematics with estimated wire loads
(cparasitic); nothing is extracted from layout yet. Every figure in the
table comes from `signoff sim` on the sources of the commit that last
changed this table, at the corner named. A run of about a thousand bits
proves no low error rate: the bit counts say how many bits were simulated.
Every row that is not met yet is listed in `signoff/pending`, which CI
prints.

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
32-bit words to the logic's ports. It is tested on a hand-written synthetic
characterisation (`tests/cases/model_synthetic.json`). Its characterisation
from transistor benches and the benches model and model_18db are not built
yet, so every model row is in `signoff/pending`.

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
parallel, about 50 minutes of wall time on 8 cores, set by the lane's cap). `.ci/run` installs what
it uses, builds, runs the tests and the whole sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and lane.sp, which instantiates them all |
| logic/ | the training logic in SystemVerilog, its unit benches and reset test (logic/README.md has the register map) |
| model/ | the bit-by-bit C++ link model and its tests (model/README.md) |
| benches/ | the channel and lane benches, the stripline generator and its netlists, the lane's codes |
| welsor/ | measurement code of the benches (PRBS, raw files, bit compare, eye, energy, channel) |
| tests/ | unit tests of the measurement code, behavioural stand-ins and their cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | interfaces, design review, design notes |
