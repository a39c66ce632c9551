#!/usr/bin/env python3
"""I/Q gain and phase imbalance of the pair model, from a table of its two outputs under one input, and the same
figures from the model's transfer function."""

import cmath
import math

from measure import BadData, column

# largest rms misfit of a tone against its amplitude
PURITY = 1e-3


def fit_tone(times, values, frequency):
    """Mean c, phasor P and rms misfit of values ~ c + Re(P exp(j 2 pi f t)), by least squares."""
    if len(times) != len(values) or len(times) < 3:
        raise BadData(f"{len(times)} samples are too few for a tone fit")
    w = 2 * math.pi * frequency
    basis = [(1.0, math.cos(w * t), math.sin(w * t)) for t in times]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(3)]
    mean, a, b = solve3(normal, right)
    misfit = math.sqrt(sum((value - mean - a * row[1] - b * row[2]) ** 2
                           for row, value in zip(basis, values)) / len(values))
    return mean, complex(a, -b), misfit


def solve3(matrix, right):
    """Cramer's rule for three unknowns."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    if whole == 0 or not math.isfinite(whole):
        raise BadData("the tone fit is singular; the window is too short for the frequency")
    solution = []
    for index in range(3):
        replaced = [[right[i] if j == index else matrix[i][j] for j in range(3)] for i in range(3)]
        solution.append(det(replaced) / whole)
    return solution


def windows(times, levels, frequency, settle):
    """Sample ranges of each run of one DC level, less its first `settle` seconds and cut at its end to a whole
    number of tone periods."""
    runs, start = [], 0
    for index in range(1, len(levels) + 1):
        if index == len(levels) or levels[index] != levels[start]:
            runs.append((start, index))
            start = index
    if len(set(levels)) != len(runs):
        raise BadData("a DC level comes back after another one")
    picked = []
    for first, last in runs:
        stop = times[last - 1]
        periods = math.floor((stop - times[first] - settle) * frequency + 1e-9)
        if periods < 1:
            raise BadData(f"the level {levels[first]:g} lasts less than one period after {settle:g} s of settling")
        begin = stop - periods / frequency
        picked.append([index for index in range(first, last) if times[index] > begin * (1 + 1e-12)])
    return picked


def iq_figures(table, frequency, settle, purity=PURITY):
    """Gain of each channel at DC and at the tone, and Q's imbalance against I. The table holds time, the DC
    level vdc, the common input vin and the outputs out_i and out_q; vdc must step once, and each level is
    measured after `settle` seconds. Phases are against the input and degrees, and each output's offset is its
    DC level at zero input."""
    times, levels, vin = column(table, "time"), column(table, "vdc"), column(table, "vin")
    outputs = {"i": column(table, "out_i"), "q": column(table, "out_q")}
    picked = windows(times, levels, frequency, settle)
    if len(picked) != 2:
        raise BadData(f"{len(picked)} DC levels, where the input must step once")

    means = {name: [] for name in ("vin", "i", "q")}
    tones = {"i": [], "q": []}
    for samples in picked:
        window_times = [times[index] for index in samples]
        mean_in, tone_in, misfit = fit_tone(window_times, [vin[index] for index in samples], frequency)
        if abs(tone_in) < 1e-9 or misfit > purity * abs(tone_in):
            raise BadData(f"the input holds no clean tone at {frequency:g} Hz")
        means["vin"].append(mean_in)
        for name, values in outputs.items():
            mean_out, tone_out, misfit = fit_tone(window_times, [values[index] for index in samples], frequency)
            if misfit > purity * abs(tone_out):
                raise BadData(f"out_{name} is not a settled tone at {frequency:g} Hz (misfit {misfit:.3g} V)")
            means[name].append(mean_out)
            tones[name].append(tone_out / tone_in)

    step = means["vin"][1] - means["vin"][0]
    if abs(step) < 1e-9:
        raise BadData("the input's DC step is too small to measure a gain")
    dc = {name: (means[name][1] - means[name][0]) / step for name in outputs}
    offset = {name: means[name][0] - dc[name] * means["vin"][0] for name in outputs}
    response = {name: sum(tones[name]) / len(tones[name]) for name in outputs}
    if dc["i"] * dc["q"] <= 0:
        raise BadData(f"the DC gains {dc['i']:g} and {dc['q']:g} differ in sign")
    dc_db, _ = imbalance(dc["i"], dc["q"])
    tone_db, tone_deg = imbalance(response["i"], response["q"])
    return {
        "dc_gain_i": dc["i"],
        "dc_gain_q": dc["q"],
        "dc_imbalance_db": dc_db,
        "out_offset_i": offset["i"],
        "out_offset_q": offset["q"],
        "tone_gain_i": abs(response["i"]),
        "tone_gain_q": abs(response["q"]),
        "tone_phase_i_deg": math.degrees(cmath.phase(response["i"])),
        "tone_phase_q_deg": math.degrees(cmath.phase(response["q"])),
        "tone_imbalance_db": tone_db,
        "tone_imbalance_deg": tone_deg,
    }


def imbalance(reference, other):
    """Gain (dB) and phase (degrees, -180 to 180) of other against reference."""
    if reference == 0 or other == 0:
        raise BadData("a channel has no gain")
    ratio = complex(other) / complex(reference)
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))


def response(parameters, frequency, sel12=True, sel3=True, step_ns=None):
    """The model's gain at a frequency: the RC pole, A1's Gm and the biquad RT / (1 + s/(w0 Q) + (s/w0)^2). With
    step_ns the trapezoidal rule's frequency warping on that grid is included, which is the whole of the grid's
    error in a steady tone."""
    if step_ns is not None:
        step = step_ns * 1e-9
        frequency = math.tan(math.pi * frequency * step) / (math.pi * step)
    s = 2j * math.pi * frequency
    gm = (parameters["GM12"] if sel12 else 0.0) + (parameters["GM3"] if sel3 else 0.0) + parameters["GM1"]
    w0 = 2 * math.pi * parameters["F0"]
    pole = 1 / (1 + s / (2 * math.pi * parameters["F_POLE"]))
    biquad = parameters["RT"] / (1 + s / (w0 * parameters["Q"]) + (s / w0) ** 2)
    return pole * gm * biquad
