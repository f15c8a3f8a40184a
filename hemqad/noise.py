"""Post-script of the noise bench: an estimate of the output noise from a frozen quarter and kT/C."""

import math
import os
import sys

import numpy as np

from . import chain
from .linearity import MeasurementError
from .loops import ROOT, instance, logical_lines, read_columns, top_instances
from .waveform import read_named

BAND_HZ = (10.0, 500e3)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FULL_SCALE_V = 1.2
LSB_V = FULL_SCALE_V / 1024

# MIM capacitance of the kit at tt, per area and per perimeter of cap_mim_m3_1
MIM_AREA_F = 2.0e-15
MIM_PERIMETER_F = 0.19e-15

SERVOS = tuple(f"i(lsrv{index}{side})" for index in (1, 2, 3) for side in "pnc")
OP_NAMES = ("v(vcm)", "v(vcmi)", "v(outp)", "v(outn)", "v(filtp)", "v(filtn)", "v(xfilter.v1p)",
            "v(xfilter.v1n)") + SERVOS
SERVO_A = 1e-9
OUTPUT_CM_V = 0.05
OUTPUT_DIFF_V = 0.01


def mim_f(side_um):
    """Capacitance of a square cap_mim_m3_1 of the given side."""
    return MIM_AREA_F * side_um ** 2 + MIM_PERIMETER_F * 4 * side_um


# Capacitors of the filter's and the hold's networks and the array unit, by drawn units (um)
UNIT = mim_f(22.0)
FILTER_UNIT = mim_f(10.81)
HALF = 2 * FILTER_UNIT
LOOP = FILTER_UNIT
INTEGRATOR1 = 11 * FILTER_UNIT
FORWARD = 2 * FILTER_UNIT
DAMPING = 2 * FILTER_UNIT
INTEGRATOR2 = 8 * FILTER_UNIT
HOLD = mim_f(22.0)


# spectra

def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) of a wrdata of onoise_spectrum."""
    table = read_named(path, ("frequency", "onoise_spectrum"))
    frequency, density = table[:, 0], table[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    if np.any(density < 0):
        raise MeasurementError(f"{path}: negative noise density")
    return frequency, density


def integrate_rms(frequency, density, low, high):
    """rms of a noise density over [low, high], in the density's unit times sqrt(Hz).

    The density is taken as piecewise power-law between points, which is exact for white and
    for 1/f^n segments, and the band must lie inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise MeasurementError("frequency and density must be 1-D, equal in length, with two points or more")
    if not low < high:
        raise MeasurementError(f"empty band {low:g} to {high:g} Hz")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {low:g} to {high:g} Hz lies outside the sweep "
                               f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    log_f, log_p = np.log(frequency), np.log(np.maximum(power, 1e-300))
    edges = np.clip(frequency, low, high)
    total = 0.0
    for index in range(frequency.size - 1):
        start, stop = edges[index], edges[index + 1]
        if stop <= start:
            continue
        slope = (log_p[index + 1] - log_p[index]) / (log_f[index + 1] - log_f[index])
        at_start = math.exp(log_p[index] + slope * (math.log(start) - log_f[index]))
        if abs(slope + 1) < 1e-9:
            total += at_start * start * math.log(stop / start)
        else:
            total += at_start * start / (slope + 1) * ((stop / start) ** (slope + 1) - 1)
    return math.sqrt(total)


# kT/C

def filter_responses(length=4000):
    """The biquad's output per 2 MHz cycle after a unit step of the first integrator's output (v1)
    or of its own output (y), from the capacitor ratios.

    In cycle n, v1[n] = v1[n-1] + c u[n] - a y[n-1] in fa, then y[n] = (1 - e) y[n-1] + b v1[n]
    in fb, so a step of v1 in fa reaches y in the same cycle.
    """
    a, b, e = LOOP / INTEGRATOR1, FORWARD / INTEGRATOR2, DAMPING / INTEGRATOR2
    responses = {}
    for start in ("v1", "y"):
        v1 = 1.0 if start == "v1" else 0.0
        y = b * v1 if start == "v1" else 1.0
        out = [y]
        for _ in range(length - 1):
            v1 -= a * y
            y = (1 - e) * y + b * v1
            out.append(y)
        responses[start] = np.array(out)
    return responses


def filter_coefficients():
    """(b1, b2) of the denominator 1 - b1 z^-1 + b2 z^-2 that the capacitor ratios give."""
    a, b, e = LOOP / INTEGRATOR1, FORWARD / INTEGRATOR2, DAMPING / INTEGRATOR2
    return 2 - e - a * b, 1 - e


def word_response(length=4000):
    """Output per 2 MHz cycle for a unit array voltage held for one word (two cycles), DC gain one."""
    a = LOOP / INTEGRATOR1
    response = filter_responses(length)["v1"] * a
    return response + np.concatenate(([0.0], response[:-1]))


def ktc_terms(kelvin):
    """Variance of the held differential output (V^2) from each switched capacitor's kT/C.

    P and N sides are independent, so each differential variance is twice a side's.
    """
    kt = BOLTZMANN * kelvin
    responses = filter_responses()
    power_v1 = float(np.sum(responses["v1"] ** 2))
    power_y = float(np.sum(responses["y"] ** 2))
    # A word reaches the output as a two-cycle hold, and the output is read once per cycle
    # half the time in step with the words, so a word-rate sequence's power is halved.
    power_word = float(np.sum(word_response() ** 2)) / 2
    input_cap = 2 * HALF
    terms = {
        # bisection leaves kT/C on each node, c9 included
        "array": 2 * kt / UNIT * power_word,
        # opening the share between c9 and the filter's input, referred to the array voltage
        "share": 2 * kt * (UNIT + input_cap) / (UNIT * input_cap) * power_word,
        # every switched capacitor into a summing node: kT C on each phase, one transfer a cycle
        "input halves": 2 * 2 * kt * HALF / INTEGRATOR1 ** 2 * power_v1,
        "loop": 2 * 2 * kt * LOOP / INTEGRATOR1 ** 2 * power_v1,
        "forward": 2 * 2 * kt * FORWARD / INTEGRATOR2 ** 2 * power_y,
        "damping": 2 * 2 * kt * DAMPING / INTEGRATOR2 ** 2 * power_y,
        # the hold's sample reaches the output at a gain of one, on every read
        "hold": 2 * kt / HOLD,
    }
    return terms


# operating point and deck

def check_operating_point(point):
    problems = []
    for name in SERVOS:
        if abs(point[name]) > SERVO_A:
            problems.append(f"servo {name} carries {1e9 * point[name]:.2f} nA, so its node has a dc path")
    vcm = point["v(vcm)"]
    for plus, minus in (("v(outp)", "v(outn)"), ("v(filtp)", "v(filtn)"), ("v(xfilter.v1p)", "v(xfilter.v1n)")):
        if abs((point[plus] + point[minus]) / 2 - vcm) > OUTPUT_CM_V:
            problems.append(f"{plus} and {minus} sit at {(point[plus] + point[minus]) / 2:.3f} V against vcm {vcm:.3f} V")
        if abs(point[plus] - point[minus]) > OUTPUT_DIFF_V:
            problems.append(f"{plus} and {minus} are {1e3 * (point[plus] - point[minus]):.1f} mV apart")
    return problems


def read_operating_point(path):
    """The operating point's named values; ngspice writes the first vector (vdd) as a scale in front."""
    header, table = read_columns(path)
    if header != ["vdd"] + list(OP_NAMES):
        raise MeasurementError(f"{path}: header {' '.join(header[:4])} ... does not name the expected vectors")
    if table.shape[0] != 1:
        raise MeasurementError(f"{path}: {table.shape[0]} rows, an operating point has one")
    return dict(zip(OP_NAMES, table[0, 1:]))


def deck_instances(deck):
    """The deck's top-level instance lines, lower case, by instance name."""
    lines = {}
    inside = False
    for line in logical_lines(deck.read_text()):
        keyword = line.split()[0].lower()
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        elif not inside and keyword.startswith("x"):
            lines[keyword] = " ".join(line.lower().split())
    return lines


def check_deck(deck, root=ROOT):
    """The deck's filter, hold and bias must be instantiated exactly as the chain's top level does."""
    kept, _ = top_instances(root)
    found = deck_instances(deck)
    problems = []
    for line in kept:
        name = instance(line)[0]
        if found.get(name) != " ".join(line.lower().split()):
            problems.append(f"{deck}: {name} differs from the chain's top level")
    return problems


# figures

def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP {text} is not a number") from None


def estimate(hold, filtered, kelvin):
    """Figures in volts rms: the hold's and the filter's noise in the band, the kT/C sum, and
    their total.

    Above the band the frozen spectra are mostly switch thermal noise over each sampling
    capacitor, which is the kT/C that the terms count, so we stop at the band's top to avoid
    counting it twice. The OTAs' wideband noise that the hold folds into its samples is left out.
    """
    hold_v = integrate_rms(*hold, *BAND_HZ)
    filter_v = integrate_rms(*filtered, *BAND_HZ)
    terms = ktc_terms(kelvin)
    ktc_v = math.sqrt(sum(terms.values()))
    total_v = math.sqrt(hold_v ** 2 + filter_v ** 2 + ktc_v ** 2)
    wide = {name: integrate_rms(frequency, density, BAND_HZ[0], frequency[-1])
            for name, (frequency, density) in (("hold", hold), ("filter", filtered))}
    return {"hold": hold_v, "filter": filter_v, "ktc": ktc_v, "total": total_v, "terms": terms, "wide": wide}


def snr_db(noise_v):
    """Full-scale sine against the noise and the quantisation together."""
    signal = FULL_SCALE_V / 2 / math.sqrt(2)
    quantisation = LSB_V / math.sqrt(12)
    return 20 * math.log10(signal / math.sqrt(noise_v ** 2 + quantisation ** 2))


def main(arguments):
    if arguments:
        raise MeasurementError(f"unknown arguments {' '.join(arguments)}")
    folder = chain.run_folder()
    problems = check_deck(ROOT / "benches" / "noise.sp")
    problems += check_operating_point(read_operating_point(folder / "noise_op.dat"))
    if problems:
        raise MeasurementError("; ".join(problems))
    figures = estimate(read_spectrum(folder / "noise_hold.dat"), read_spectrum(folder / "noise_filter.dat"),
                       temperature() + KELVIN)
    print("* an estimate: .noise of a frozen quarter plus kT/C per switched capacitor, no periodic noise analysis")
    for name, variance in figures["terms"].items():
        print(f"* kT/C, {name}: {1e6 * math.sqrt(variance):.1f} uV rms differential")
    for name, value in figures["wide"].items():
        print(f"* {name} output over the whole sweep, not counted: {1e6 * value:.1f} uV rms differential")
    print(f"noise_hold_uv = {1e6 * figures['hold']:.1f}")
    print(f"noise_filter_uv = {1e6 * figures['filter']:.1f}")
    print(f"noise_ktc_uv = {1e6 * figures['ktc']:.1f}")
    print(f"noise_total_uv = {1e6 * figures['total']:.1f}")
    print(f"quantisation_uv = {1e6 * LSB_V / math.sqrt(12):.1f}")
    print(f"snr_db = {snr_db(figures['total']):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        raise SystemExit(f"noise: {error}")
