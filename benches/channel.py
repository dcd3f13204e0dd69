#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from welsor.channel import (MeasurementError, loss_db, pulse_error_pct,  # noqa: E402
                            pulse_through, read_table)

SPICEINIT = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")

# one UI pulse, 30 ps edges (0 to 100%), 100 ps wide at half height, 1 V differential
PULSE_AMPLITUDE = 1.0
PULSE_WIDTH = 100e-12
PULSE_EDGE = 30e-12
PULSE_DELAY = 100e-12

SWEEP_POINTS = 2001
SWEEP_STOP = 100e9
TRAN_STOP = 6e-9
TRAN_STEP = 1e-12
LOSS_FREQUENCY = 5e9

DECK = """\
* channel bench: stripline loss and pulse response
.include {header}
.include {root}/benches/channel/stripline_14db.sp
.include {root}/benches/channel/stripline_18db.sp
.option warn=1

* lines alone, 50 ohm a side
vs14_p s14_p 0 dc 0 ac 0.5
vs14_n s14_n 0 dc 0 ac -0.5
rs14_p s14_p a14_p 50
rs14_n s14_n a14_n 50
xline14 a14_p a14_n b14_p b14_n stripline_14db
rl14_p b14_p 0 50
rl14_n b14_n 0 50

vs18_p s18_p 0 dc 0 ac 0.5
vs18_n s18_n 0 dc 0 ac -0.5
rs18_p s18_p a18_p 50
rs18_n s18_n a18_n 50
xline18 a18_p a18_n b18_p b18_n stripline_18db
rl18_p b18_p 0 50
rl18_n b18_n 0 50

* channel with pads, pulse from 50 ohm a side
vsc_p sc_p 0 dc 0 ac 0.5 pulse(0 {half} {delay} {edge} {edge} {top} 1)
vsc_n sc_n 0 dc 0 ac -0.5 pulse(0 -{half} {delay} {edge} {edge} {top} 1)
rsc_p sc_p ac_p 50
rsc_n sc_n ac_n 50
xchannel ac_p ac_n bc_p bc_n channel_14db
rlc_p bc_p 0 50
rlc_n bc_n 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin {points} 0 {stop}
let s21_14 = 2 * (v(b14_p) - v(b14_n))
let s21_18 = 2 * (v(b18_p) - v(b18_n))
let s21_channel = 2 * (v(bc_p) - v(bc_n))
wrdata {directory}/ac.txt s21_14 s21_18 s21_channel
tran {tran_step} {tran_stop} 0 {tran_step}
let pulse = v(bc_p) - v(bc_n)
wrdata {directory}/tran.txt pulse
quit
.endc
.end
"""


def fail(message):
    sys.exit(f"channel: {message}")


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        fail(f"{missing.args[0]} is not set")
    if not header.is_file():
        fail(f"header {header} not found")
    directory.mkdir(parents=True, exist_ok=True)

    # stale results must never be read back
    for name in ("ac.txt", "tran.txt"):
        (directory / name).unlink(missing_ok=True)

    deck = directory / "channel.sp"
    deck.write_text(DECK.format(
        header=header, root=ROOT, directory=directory,
        half=PULSE_AMPLITUDE / 2, delay=PULSE_DELAY, edge=PULSE_EDGE,
        top=PULSE_WIDTH - PULSE_EDGE, points=SWEEP_POINTS, stop=SWEEP_STOP,
        tran_step=TRAN_STEP, tran_stop=TRAN_STOP))
    shutil.copy(SPICEINIT, directory / ".spiceinit")

    environment = dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2")
    with open(directory / "channel.log", "w") as log:
        try:
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, env=environment,
                                 stdout=log, stderr=subprocess.STDOUT, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            fail(f"ngspice did not run: {error}")
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see {directory / 'channel.log'}")

    try:
        ac = read_table(directory / "ac.txt", ["frequency", "s21_14", "s21_18", "s21_channel"])
        tran = read_table(directory / "tran.txt", ["time", "pulse"])
        freq = ac["frequency"]
        reference_time, reference = pulse_through(
            freq, ac["s21_channel"], PULSE_AMPLITUDE, PULSE_WIDTH, PULSE_EDGE, PULSE_DELAY,
            TRAN_STEP)

        # the S21 above is 2 v(out) / v(source), so the response to the source is half of it
        figures = {
            "loss_db": loss_db(freq, ac["s21_14"], LOSS_FREQUENCY),
            "loss18_db": loss_db(freq, ac["s21_18"], LOSS_FREQUENCY),
            "pulse_error_pct": pulse_error_pct(tran["time"], tran["pulse"],
                                               reference_time, reference / 2),
        }
    except MeasurementError as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
