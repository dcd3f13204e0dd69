# Welsor

Welsor is a 10 GBd NRZ receiver slice for the backplane ports of a switch or
retimer ASIC, on IHP SG13G2: npn13G2 HBT current-mode logic on 2.5 V and
sg13_lv CMOS on 1.2 V. It carries a PRBS from the pad through a CTLE, a
current-mode summer with h2 and h3, a loop-unrolled h1 slicer quad and CML and
CMOS demultiplexers to 32 parallel bits at 312.5 MHz. An error slicer outside
the data path, trim DACs and (not built yet) SystemVerilog training logic with
a C++ link model complete it.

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
| PRBS-7 bit errors on transistors | 0 over 1,000 bits | over the 45-minute cap | | over the cap | stops at 1.25 ns | bench lane |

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

The whole transistor lane now reaches its operating point in one Newton
pass at tt and ss_cold. Its transient, though, runs at about 1.2 ns of lane
time a minute at tt and 0.25 ns a minute at ss_cold, so the 1,200 bits do not
finish within the lane bench's 45-minute cap, and every lane row is still
open. At ff_cold the operating point needs gmin stepping and the transient
stops at 1.25 ns. An earlier tt lane with bias, idacs, error slicer and CMOS
demultiplexer as the behavioural stand-ins of `tests/standins` carried 1,100
bits of PRBS-7 (1,200 simulated) through the 14 dB stripline with no error,
with a conditioned eye of 641 mV and 0.53 UI at the summing node and 13.8
pJ/bit for its eight transistor blocks; it signs off nothing.

Figures come from transistor-level schematics with estimated wire loads
(cparasitic); nothing is extracted from layout yet. Every figure in the
table comes from `signoff sim` on the sources of the commit that last
changed this table, at the corner named. A run of about a thousand bits
proves no low error rate: the bit counts say how many bits were simulated.
Every row that is not met yet is listed in `signoff/pending`, which CI
prints.

## Set-up and use

The project needs the machine's ngspice, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy, and `signoff`, the
sign-off tool that the project does not write. Only the last line
`SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

On a fresh machine:

```
make lane      # the whole transistor lane at tt through signoff sim (longer than its 45-minute cap)
make test      # the unit tests, ending in a line 'N passed, N failed'
```

`make signoff` runs the whole sign-off (every bench at the four corners, in
parallel, about one lane run of wall time on 8 cores). `.ci/run` installs what
it uses, builds, runs the tests and the whole sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and lane.sp, which instantiates them all |
| benches/ | the channel and lane benches, the stripline generator and its netlists, the lane's codes |
| welsor/ | measurement code of the benches (PRBS, raw files, bit compare, eye, energy, channel) |
| tests/ | unit tests of the measurement code, behavioural stand-ins and their cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | interfaces, design review, design notes |
