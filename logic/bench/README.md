# Closed-loop testbench of the training logic

The testbench closes the loops of `welsor_logic` around the link model. The
logic is built by Verilator and reached through `VerilatedLogic`, the link
model supplies the words and the error samples, and the model's `Host`
drives the register block as a system would (see the link model's manual,
Verilated logic and host). Every case starts from a fresh logic and link
with a fixed seed.

The characterisation is `tests/cases/model_synthetic.json`, the hand-written
synthetic file of the model's tests, with cursors h0 175 mV, h1 50 mV, h2
20 mV, h3 12 mV and h4 of 2 mV a CTLE code below 15, and 20 mV rms of noise
at the summing node. No characterisation from transistor benches exists yet,
and the testbench says so in its output.

```
make -C logic/bench            # build/closed_loop, with build/verilated
make -C logic/bench run        # the cases on the synthetic file
make -C logic/bench BUILD=DIR  # build somewhere else, as benches/logic.py does
```

Verilator runs with `--cc --build -O2 -j 1 --x-assign unique --x-initial
unique`, and the logic's random initial values take a fixed seed (`SEED`, 1
by default).

## Parameters

The logic is built with its default parameters except the h1 ratio. The
logic sets h1 from the difference of the two data levels, and its default
ratio of one holds when the error threshold's LSB is twice the data
thresholds'. The synthetic file has 7 mV against 5 mV, so the testbench
builds with `H1_NUMERATOR` 7 and `H1_DENOMINATOR` 10. The testbench stops with
exit code 1 when the characterisation's LSBs ask for another ratio.

## Cases

| case | what runs | main checks |
|---|---|---|
| normal_training | the host's sequence, then 10,000,000 bits of PRBS-31 | calibration within 250,000 UI, align within 50,000 UI, adaptation within 1,500,000 UI, track within 1,800,000 UI of reset; every residual offset 8 mV or less; the lag found for every position code; codes within 2 LSB of the optimum; no error counted by the logic's checker or by the slicers; settle_ui of 2,000,000 UI or less |
| calibration_out_of_range | e1's offset at 60 mV against a trim range of 46.5 mV | fail state with failure code 3 within the calibration budget, range flag of e1 alone, trim_e1 at −31, the other slicers still trimmed |
| far_end_silent | the host's sequence with the far end never sending | fail state with failure code 6 (adapt time-out) within the align and adapt budgets after data present |
| late_data_present | data present 1,000,000 UI after the far end starts | the wait state is left only by the command, then training and 1,000,000 clean bits |
| injected_errors | 100 lone errors, 100 pairs 28 bits apart and 100 adjacent pairs, injected between the slicers and the logic, each kind in its own count | 300, 400 and 600 errors counted, lock held, no slicer error |
| lms_from_both_sides | levels started at 0 and at 31, the CTLE at 4 and at 15 | both runs in track, every adapted code within 2 LSB of the other run's |
| reset_during_training | rst_n low for 8 cycles in the middle of adaptation, then the host's sequence again | reset values read back, then the checks of a normal training and 1,000,000 clean bits |
| error_sample_moved | the error slicer two UI later in the word | lags two lower for every position code (125 in place of 127 at code 0), training and 1,000,000 clean bits |
| far_end_during_calibration | calibration started with the far end sending | calibration ends within its budget with every residual offset 8 mV or less, or with the failure flag set |

The CTLE's optimum on the synthetic file is its top code, so it cannot be
started above it, and h2 and h3 always start at zero. The level after a one
(h0 + h1, 225 mV) lies above the error threshold's top code (31 × 7 mV), so
its optimum is taken as 31. With the far end silent, alignment still finds a
lag, because the error slicer and the data slicers see the same noise, and
the logic leaves adaptation only once its PRBS checker has locked, so the
case ends in the adapt time-out. Settling follows the
link model's settle_ui, with the two data levels in place of the error
threshold, which alternates between them. The error counts of the injected
cases follow the checker, which counts an error once as itself and once at
each tap that reads it.

## Output

Each case prints one line with its checks, each with its value, its limit
and `ok` or `MISS`. The last lines give `cases = N` (cases run), `failures =
N` (checks missed over every case), `cpu_seconds` and `ui_simulated`. A
missed check is counted and the run goes on. The exit code is non-zero only when the
testbench cannot run: a missing or unreadable characterisation, an LSB ratio
that the build does not match, or an exception in the model or the logic
(exit code 1), or a wrong command line (exit code 2).

## Results

The run `signoff sim signoff/welsor.toml logic --corner tt` on commit 3ee6da6
gave `cases = 9` and `failures = 0`, with the reset test's
`unknown_outputs = 0`. The testbench took 4.6 CPU seconds on one core for
19,802,720 UI in all, and `benches/logic.py`, which builds from source and
adds the reset test, 36.8 CPU seconds.

| case | checks | missed |
|---|---|---|
| normal_training | 32 | 0 |
| calibration_out_of_range | 11 | 0 |
| far_end_silent | 6 | 0 |
| late_data_present | 12 | 0 |
| injected_errors | 18 | 0 |
| lms_from_both_sides | 10 | 0 |
| reset_during_training | 23 | 0 |
| error_sample_moved | 16 | 0 |
| far_end_during_calibration | 3 | 0 |

In normal_training the logic reached track 307,808 UI after reset, and
every code stayed within the 2 LSB band from 307,968 UI (settle_ui) to the
end of the 10,000,000 checked bits. From track to the end h2 stayed within
4 to 6, h3 within 2 to 4, the h1 thresholds within 8 to 9, level_one at 31
and level_zero within 18 to 19.

The sign-off's fault `lms_steps_swapped` (`tests/faults/lms_steps_swapped.patch`)
swaps the LMS steps of adapt and track. The same command on a patched copy
of that commit gave `failures = 25`, because every case that trains with the
far end sending ended in the adapt time-out.
