#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

# stripline, each conductor of the pair against its planes (odd mode)
Z0 = 50.0
DELAY_PER_METRE = 6.4e-9
R_DC = 10.0
R_SKIN_1GHZ = 375.0
TAN_DELTA = 0.025

# ladder that carries the loss
SECTIONS = 20
SECTION_DELAY = 5e-12
SKIN_CORNERS = np.geomspace(20e6, 80e9, 6)
DIELECTRIC_CORNERS = np.geomspace(500e6, 100e9, 5)
FIT_BAND = np.linspace(50e6, 20e9, 200)
FIT_TOLERANCE_DB = 0.05

LOSS_FREQUENCY = 5e9
PAD_CAPACITANCE = 200e-15
LOSSES_DB = (14, 18)


def line_series(f):
    skin = R_SKIN_1GHZ * np.sqrt(f / 1e9) * (1 + 1j)
    return R_DC + skin + 2j * np.pi * f * Z0 * DELAY_PER_METRE


def line_shunt(f):
    capacitance = DELAY_PER_METRE / Z0
    return 2j * np.pi * f * capacitance * (1 - 1j * TAN_DELTA)


def line_s21(f, length):
    z = line_series(f)
    y = line_shunt(f)
    gamma_length = np.sqrt(z * y) * length
    zc = np.sqrt(z / y)
    return 2 * zc * Z0 / ((zc**2 + Z0**2) * np.sinh(gamma_length)
                          + 2 * zc * Z0 * np.cosh(gamma_length))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def phase_delay(f, s21):
    return -np.unwrap(np.angle(s21))[-1] / (2 * np.pi * f[-1])


def length_for_loss(target_db):
    short, long = 0.01, 1.0
    for _ in range(60):
        length = 0.5 * (short + long)
        if loss_db(line_s21(LOSS_FREQUENCY, length)) < target_db:
            short = length
        else:
            long = length
    return length


def high_pass(f, corner):
    ratio = 1j * f / corner
    return ratio / (1 + ratio)


def chain(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ijf,jkf->ikf", total, stage)
    return total


class Ladder:
    """Pi sections of series R, skin R||L branches and L, shunt C and dielectric R-C branches.

    Branch weights are totals over the ladder: skin_r[k] is the resistance that
    skin branch k adds well above its corner, dielectric_g[m] the conductance
    that dielectric branch m adds well above its corner.
    """

    def __init__(self, length, skin_r, dielectric_g):
        delay = SECTIONS * SECTION_DELAY
        self.r_dc = R_DC * length
        self.inductance = Z0 * delay
        self.capacitance = delay / Z0
        self.skin_r = np.asarray(skin_r, dtype=float)
        self.dielectric_g = np.asarray(dielectric_g, dtype=float)

    def series(self, f):
        skin = high_pass(f[:, None], SKIN_CORNERS) @ self.skin_r
        return (self.r_dc + skin + 2j * np.pi * f * self.inductance) / SECTIONS

    def shunt(self, f):
        dielectric = high_pass(f[:, None], DIELECTRIC_CORNERS) @ self.dielectric_g
        return (2j * np.pi * f * self.capacitance + dielectric) / SECTIONS

    def s21(self, f):
        z = self.series(f)
        y = self.shunt(f)
        one = np.ones_like(z)
        zero = np.zeros_like(z)
        series = np.array([[one, z], [zero, one]])
        half_shunt = np.array([[one, zero], [y / 2, one]])
        full_shunt = np.array([[one, zero], [y, one]])
        inner = [full_shunt, series] * (SECTIONS - 1)
        total = chain(half_shunt, series, *inner, half_shunt)
        a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
        return 2 / (a + b / Z0 + c * Z0 + d)


def branch_start(corners, target, with_reactance):
    basis = high_pass(FIT_BAND[:, None], corners[None, :])
    matrix = basis.real
    goal = target.real
    if with_reactance:
        matrix = np.vstack([matrix, basis.imag])
        goal = np.concatenate([goal, target.imag])
    weights, *_ = np.linalg.lstsq(matrix, goal, rcond=None)
    return np.maximum(weights, 1e-3 * weights.max())


def fit_ladder(length):
    # Only the loss is fitted, so the line's delay stays out of the ladder and the
    # T line in front of it carries what is left.
    target = loss_db(line_s21(FIT_BAND, length))

    # start from the per-metre skin and dielectric laws
    skin = R_SKIN_1GHZ * np.sqrt(FIT_BAND / 1e9) * (1 + 1j) * length
    conductance = 2 * np.pi * FIT_BAND * DELAY_PER_METRE / Z0 * TAN_DELTA * length
    start = np.concatenate([branch_start(SKIN_CORNERS, skin, True),
                            branch_start(DIELECTRIC_CORNERS, conductance, False)])

    def ladder(log_weights):
        weights = np.exp(log_weights)
        return Ladder(length, weights[:len(SKIN_CORNERS)], weights[len(SKIN_CORNERS):])

    def residual(log_weights):
        return loss_db(ladder(log_weights).s21(FIT_BAND)) - target

    # Levenberg-Marquardt on the log of every branch weight, so none turns negative
    params = np.log(start)
    error = residual(params)
    damping = 1e-2
    for _ in range(200):
        jacobian = np.empty((len(FIT_BAND), len(params)))
        for index in range(len(params)):
            probe = params.copy()
            probe[index] += 1e-6
            jacobian[:, index] = (residual(probe) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        scale = np.diag(normal) + 1e-9 * np.trace(normal)
        while damping < 1e8:
            step = np.linalg.solve(normal + damping * np.diag(scale), -gradient)
            trial = residual(params + step)
            if trial @ trial < error @ error:
                params, error = params + step, trial
                damping = max(damping / 3, 1e-7)
                break
            damping *= 4
        if damping >= 1e8 or np.abs(step).max() < 1e-9:
            break

    return ladder(params), np.abs(error).max()


def number(value):
    return f"{value:.6g}"


def ladder_lines(ladder, side, start, end):
    nodes = [start] + [f"{side}{k}" for k in range(1, SECTIONS)] + [end]
    skin_l = ladder.skin_r / (2 * np.pi * SKIN_CORNERS)
    dielectric_c = ladder.dielectric_g / (2 * np.pi * DIELECTRIC_CORNERS)
    lines = []

    # series arm of each section
    for k in range(1, SECTIONS + 1):
        inner = [f"{side}{k}s{j}" for j in range(len(SKIN_CORNERS) + 1)]
        lines.append(f"rdc_{side}{k} {nodes[k - 1]} {inner[0]} "
                     f"{number(ladder.r_dc / SECTIONS)}")
        for j, (r, l) in enumerate(zip(ladder.skin_r, skin_l), start=1):
            lines.append(f"rsk{j}_{side}{k} {inner[j - 1]} {inner[j]} {number(r / SECTIONS)}")
            lines.append(f"lsk{j}_{side}{k} {inner[j - 1]} {inner[j]} {number(l / SECTIONS)}")
        lines.append(f"l_{side}{k} {inner[-1]} {nodes[k]} "
                     f"{number(ladder.inductance / SECTIONS)}")

    # shunt arm at each node, halved at both ends
    for k, node in enumerate(nodes):
        share = (0.5 if k in (0, SECTIONS) else 1.0) / SECTIONS
        lines.append(f"c_{side}{k} {node} gnd {number(ladder.capacitance * share)}")
        for m, (g, c) in enumerate(zip(ladder.dielectric_g, dielectric_c), start=1):
            lines.append(f"rdi{m}_{side}{k} {node} {side}{k}d{m} {number(1 / (g * share))}")
            lines.append(f"cdi{m}_{side}{k} {side}{k}d{m} gnd {number(c * share)}")
    return lines


def netlist(loss, length, ladder, line_delay, t_line_delay, fit_error, command):
    name = f"stripline_{loss}db"
    wrapper = f"channel_{loss}db"
    lines = [
        f"* generated by benches/channel/stripline.py ({command}), do not edit",
        f"* {loss} dB at 5 GHz, 100 ohm differential, length {length * 1e3:.1f} mm, "
        f"delay {line_delay * 1e9:.3f} ns",
        f"* lossless T line of {t_line_delay * 1e12:.1f} ps and an RLGC ladder of "
        f"{SECTIONS} sections, fitted to the line's loss within {fit_error:.3f} dB up to "
        f"{FIT_BAND[-1] / 1e9:g} GHz",
        "",
        f".subckt {name} tx_p tx_n rx_p rx_n",
    ]
    for side in ("p", "n"):
        lines.append(f"t_{side} tx_{side} gnd {side}0 gnd z0={number(Z0)} "
                     f"td={number(t_line_delay)} rel=10")
        lines += ladder_lines(ladder, side, f"{side}0", f"rx_{side}")
    lines += [
        f".ends {name}",
        "",
        "* pads, because the kit's bondpad model is empty",
        f".subckt {wrapper} tx_p tx_n rx_p rx_n",
        f"xline tx_p tx_n rx_p rx_n {name}",
    ]
    for node in ("tx_p", "tx_n", "rx_p", "rx_n"):
        lines.append(f"xpad_{node} {node} gnd cparasitic c={PAD_CAPACITANCE * 1e15:g}f")
    lines += [f".ends {wrapper}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(
        description="Write the stripline channel netlists (RLGC ladder behind a T line).")
    parser.add_argument("directory", type=Path)
    args = parser.parse_args()
    command = f"python3 benches/channel/stripline.py {args.directory.as_posix()}"

    for loss in LOSSES_DB:
        length = length_for_loss(loss)
        ladder, fit_error = fit_ladder(length)
        if fit_error > FIT_TOLERANCE_DB:
            sys.exit(f"stripline: {loss} dB ladder fit is off by {fit_error:.3f} dB")

        # the T line carries what the ladder leaves of the line's phase delay at 5 GHz
        band = FIT_BAND[FIT_BAND <= LOSS_FREQUENCY]
        line_delay = phase_delay(band, line_s21(band, length))
        t_line_delay = line_delay - phase_delay(band, ladder.s21(band))
        text = netlist(loss, length, ladder, line_delay, t_line_delay, fit_error, command)
        path = args.directory / f"stripline_{loss}db.sp"
        path.write_text(text)
        print(f"{path}: {loss} dB, {length * 1e3:.1f} mm, delay {line_delay * 1e9:.3f} ns, "
              f"fit {fit_error:.3f} dB, {len(text) / 1e3:.0f} kB")


if __name__ == "__main__":
    main()
