import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "interposer.sp"

# targets
LENGTH = 4e-3
R_DC = 20.0
C_TOTAL = 0.8e-12
LOSS_DB = 2.0
F_FIT = 1e9
Z_PORT = 50.0
SEGMENTS = 16
PAD = 150e-15

# cross-section: copper lines over a return plane, in oxide
WIDTH = 2e-6
SPACING = 2e-6
RESISTIVITY = 1.9e-8  # electroplated thin-film copper, above bulk
EPSILON_R = 3.9
EPSILON_0 = 8.854e-12
LIGHT = 2.998e8
MU_0 = 4e-7 * np.pi

# skin branches: corners a factor 4 apart from half the skin corner up
SKIN_CORNERS = (0.5, 2.0, 8.0, 32.0, 128.0)
SKIN_GRID = np.logspace(6, 11, 201)


def thickness():
    """Copper thickness that gives the dc resistance at this width."""
    return RESISTIVITY * LENGTH / (R_DC * WIDTH)


def sakurai(height):
    """Sakurai-Tamaru per-length capacitance to the plane and to one neighbour, F/m."""
    w, t, s = WIDTH / height, thickness() / height, SPACING / height
    epsilon = EPSILON_R * EPSILON_0
    ground = epsilon * (1.15 * w + 2.80 * t ** 0.222)
    neighbour = epsilon * (0.03 * w + 0.83 * t - 0.07 * t ** 0.222) * s ** -1.34
    return ground, neighbour


def plane_height():
    """Height over the return plane at which a line with two neighbours has the total capacitance."""
    def excess(height):
        ground, neighbour = sakurai(height)
        return (ground + 2 * neighbour) * LENGTH - C_TOTAL
    return brentq(excess, 0.1e-6, 20e-6)


def coupling():
    """Capacitance from a line to each neighbour over the whole length, F."""
    return sakurai(plane_height())[1] * LENGTH


def maxwell(lines, coupled):
    """Maxwell capacitance matrix of the whole length: each diagonal is the line's total."""
    matrix = np.eye(lines) * C_TOTAL
    for index in range(lines - 1):
        matrix[index, index + 1] = matrix[index + 1, index] = -coupled
    return matrix


def inductance(capacitance):
    """Loop inductance matrix of the whole length, from L C = mu epsilon in a uniform dielectric."""
    return EPSILON_R / LIGHT ** 2 * LENGTH ** 2 * np.linalg.inv(capacitance)


def skin_branches(corner):
    """(resistance, inductance) of parallel R-L branches whose series resistance follows R_DC sqrt(1 + f / corner)."""
    corners = corner * np.array(SKIN_CORNERS)
    ratio = (SKIN_GRID[:, None] / corners[None, :]) ** 2
    basis = ratio / (1 + ratio)
    target = R_DC * (np.sqrt(1 + SKIN_GRID / corner) - 1)
    weight = 1 / (R_DC * np.sqrt(1 + SKIN_GRID / corner))
    resistances, _ = nnls(basis * weight[:, None], target * weight)
    return [(r, r / (2 * np.pi * f)) for r, f in zip(resistances, corners) if r > 0]


def series_impedance(frequency, branches):
    """Series impedance of the dc resistance and the skin branches of one whole line."""
    omega = 2 * np.pi * frequency
    return R_DC + sum(1j * omega * l * r / (r + 1j * omega * l) for r, l in branches)


def transfer(frequency, branches, capacitance, inductance_matrix, driven):
    """S21 of one line of the discrete ladder, every port 50 ohm, the other lines quiet."""
    lines = len(capacitance)
    omega = 2 * np.pi * frequency
    identity = np.eye(lines)
    zero = np.zeros((lines, lines))
    series = (series_impedance(frequency, branches) * identity + 1j * omega * inductance_matrix) / SEGMENTS
    half_shunt = 1j * omega * capacitance / (2 * SEGMENTS)
    section = (np.block([[identity, zero], [half_shunt, identity]]) @ np.block([[identity, series], [zero, identity]])
               @ np.block([[identity, zero], [half_shunt, identity]]))
    chain = np.linalg.matrix_power(section, SEGMENTS)
    a, b, c, d = chain[:lines, :lines], chain[:lines, lines:], chain[lines:, :lines], chain[lines:, lines:]

    # source vector through 50 ohm, far ends in 50 ohm
    source = np.zeros(lines)
    source[driven] = 1.0
    current = np.linalg.solve(Z_PORT * (a + Z_PORT * c) + b + Z_PORT * d, source)
    return 2 * Z_PORT * current[driven]


def loss_db(corner, lines):
    capacitance = maxwell(lines, coupling())
    s21 = transfer(F_FIT, skin_branches(corner), capacitance, inductance(capacitance), lines // 2)
    return -20 * np.log10(abs(s21))


def fit_corner():
    """Skin corner frequency at which the data line of the coupled model meets the loss."""
    low, high = 1e7, 1e12
    if not loss_db(low, 3) > LOSS_DB > loss_db(high, 3):
        raise SystemExit(f"fit: {LOSS_DB} dB at {F_FIT:g} Hz is out of reach of the skin corner")
    return brentq(lambda corner: loss_db(corner, 3) - LOSS_DB, low, high, xtol=1e3)


def number(value):
    return f"{value:.6g}"


def line_netlist(names, ports_in, ports_out, branches, capacitance, inductance_matrix, notes):
    """Pi sections: series dc resistance, skin branches and loop inductance; half shunt capacitance at each end."""
    lines = len(names)
    text = []

    def node(line, index):
        if index == 0:
            return ports_in[line]
        if index == SEGMENTS:
            return ports_out[line]
        return f"{names[line]}{index}"

    text.append(notes["series"])
    for line, name in enumerate(names):
        text.append(f"* line {name}")
        for segment in range(1, SEGMENTS + 1):
            start, end = node(line, segment - 1), node(line, segment)
            inner = [f"{name}{segment}_{k}" for k in range(len(branches) + 1)]
            text.append(f"r{name}{segment} {start} {inner[0]} {number(R_DC / SEGMENTS)}")
            for k, (r, l) in enumerate(branches):
                text.append(f"r{name}{segment}s{k} {inner[k]} {inner[k + 1]} {number(r / SEGMENTS)}")
                text.append(f"l{name}{segment}s{k} {inner[k]} {inner[k + 1]} {number(l / SEGMENTS)}")
            text.append(f"l{name}{segment} {inner[-1]} {end} {number(inductance_matrix[line, line] / SEGMENTS)}")
        text.append("")

    text.append(notes["plane"])
    for line, name in enumerate(names):
        ground = capacitance[line].sum()
        for index in range(SEGMENTS + 1):
            share = 0.5 if index in (0, SEGMENTS) else 1.0
            text.append(f"c{name}{index} {node(line, index)} vss {number(ground * share / SEGMENTS)}")
    text.append("")

    if lines > 1:
        text.append(notes["neighbours"])
        for line in range(lines - 1):
            pair = names[line] + names[line + 1]
            for index in range(SEGMENTS + 1):
                share = 0.5 if index in (0, SEGMENTS) else 1.0
                text.append(f"c{pair}{index} {node(line, index)} {node(line + 1, index)} "
                            f"{number(-capacitance[line, line + 1] * share / SEGMENTS)}")
        text.append("")

        text.append("* mutual inductance")
        for first in range(lines):
            for second in range(first + 1, lines):
                pair = names[first] + names[second]
                factor = inductance_matrix[first, second] / np.sqrt(
                    inductance_matrix[first, first] * inductance_matrix[second, second])
                for segment in range(1, SEGMENTS + 1):
                    text.append(f"k{pair}{segment} l{names[first]}{segment} l{names[second]}{segment} {number(factor)}")
        text.append("")
    return text


def render(corner):
    branches = skin_branches(corner)
    coupled = coupling()
    three = maxwell(3, coupled)
    one = maxwell(1, coupled)
    inductance_three, inductance_one = inductance(three), inductance(one)
    skin_depth_corner = RESISTIVITY / (np.pi * MU_0 * thickness() ** 2)
    notes = {"series": f"* series: dc resistance, skin branches for {R_DC:g} sqrt(1 + f / {corner / 1e9:.4f} GHz) ohm "
                       f"with the corner fitted to {LOSS_DB:g} dB at {F_FIT / 1e9:g} GHz (the copper is one skin depth "
                       f"thick at {skin_depth_corner / 1e9:.2f} GHz), loop inductance from L C = mu epsilon in oxide",
             "plane": f"* capacitance to the plane: {C_TOTAL * 1e12:g} pF per line in total for copper "
                      f"{WIDTH * 1e6:g} um wide and {thickness() * 1e6:.2f} um thick, {plane_height() * 1e6:.2f} um over "
                      "the plane; no shunt conductance, as oxide loss is below 0.01 dB at 1 GHz",
             "neighbours": f"* capacitance between neighbours: {coupled * 1e12:.4f} pF a side at {SPACING * 1e6:g} um "
                           "spacing (Sakurai-Tamaru)"}
    text = ["* generated by python3 channel/fit.py: change the fit, not this file", "",
            ".subckt interposer3 in_a in_b in_c out_a out_b out_c vss"]
    text += line_netlist("abc", ("in_a", "in_b", "in_c"), ("out_a", "out_b", "out_c"), branches, three,
                         inductance_three, notes)
    text += [".ends interposer3", "", ".subckt interposer1 in out vss"]
    text += line_netlist("d", ("in",), ("out",), branches, one, inductance_one, notes)
    text += [".ends interposer1", "",
             ".subckt interposer_pad pad vss",
             f"cpad pad vss {number(PAD)} $ pad and esd",
             ".ends interposer_pad", ""]
    return "\n".join(text)


def main():
    corner = fit_corner()
    OUTPUT.write_text(render(corner))
    print(f"skin corner {corner / 1e9:.4f} GHz, coupling {coupling() * 1e12:.4f} pF a side, "
          f"loss at {F_FIT / 1e9:g} GHz: data line {loss_db(corner, 3):.4f} dB, single line {loss_db(corner, 1):.4f} dB",
          file=sys.stderr)
    print(f"wrote {OUTPUT}", file=sys.stderr)


if __name__ == "__main__":
    main()
