"""Post-script of the switch_r bench: worst on-resistance of each switch class, in kOhm."""

import sys

import numpy as np

from .chain import run_folder
from .linearity import MeasurementError
from .waveform import read_named

DROP = 1e-3            # volts across each switch in the deck
STEP = 0.01
MID_RAIL = (0.6, 1.2)
REFERENCES = (0.6, 1.2)    # refn and refp
VCMI = 0.45

# class: (source in the deck, size, blocks, passed voltages as a range or a set of levels)
CLASSES = {
    "reference": ("vreference", "nfet_01v8_lvt 0.42/0.15 beside pfet_01v8_lvt 1/0.35",
                  "qdac_core precharge and reset", ("levels", REFERENCES)),
    "array": ("varray", "nfet_01v8_lvt 1/0.15 beside pfet_01v8_lvt 2/0.35",
              "qdac_core share and output share", ("range", MID_RAIL)),
    "filter": ("vfilter", "nfet_01v8_lvt 4/0.15 beside pfet_01v8_lvt 4/0.35",
               "biquad signal side, shbuf sampling", ("range", MID_RAIL)),
    "loop": ("vloop", "nfet_01v8_lvt 12/0.15 beside pfet_01v8_lvt 12/0.35",
             "shbuf flip-around", ("range", MID_RAIL)),
    "vground": ("vvground", "nfet_01v8 1.5/0.15",
                "biquad and shbuf bottom plates", ("levels", (VCMI,))),
}


def read_sweep(path):
    """Passed voltage and the current of each deck source, from wrdata with wr_singlescale and wr_vecnames."""
    sources = [source for source, *_ in CLASSES.values()]
    table = read_named(path, ["v-sweep", *(f"i({source})" for source in sources)])
    sweep = {"pass": table[:, 0]}
    for index, source in enumerate(sources):
        sweep[source] = table[:, index + 1]
    return sweep


def points(voltage, passed):
    """Indices of the sweep that a class passes; every point it needs must be in the sweep."""
    kind, values = passed
    if kind == "levels":
        wanted = np.asarray(values, dtype=float)
    else:
        low, high = values
        wanted = low + STEP * np.arange(int(round((high - low) / STEP)) + 1)
    indices = []
    for value in wanted:
        nearest = int(np.argmin(np.abs(voltage - value)))
        if abs(voltage[nearest] - value) > 1e-6:
            raise MeasurementError(f"the sweep has no point at {value:.3f} V")
        indices.append(nearest)
    return np.array(indices)


def resistance(current):
    """Ohms from the current into the + node of a DROP source across the switch."""
    current = np.asarray(current, dtype=float)
    if np.any(current >= 0):
        raise MeasurementError("a switch carries no current, or carries it the wrong way")
    return DROP / -current


def worst(sweep):
    """Per class: (worst ohms, voltage where it falls)."""
    result = {}
    for name, (source, _, _, passed) in CLASSES.items():
        indices = points(sweep["pass"], passed)
        ohms = resistance(sweep[source][indices])
        highest = int(np.argmax(ohms))
        result[name] = (float(ohms[highest]), float(sweep["pass"][indices[highest]]))
    return result


def main():
    try:
        result = worst(read_sweep(run_folder() / "switch_r.dat"))
    except MeasurementError as error:
        print(f"switch_r: {error}", file=sys.stderr)
        return 1
    for name, (ohms, _) in result.items():
        print(f"r_{name}_kohm = {ohms / 1e3:.4f}")
    for name, (ohms, volts) in result.items():
        _, size, blocks, _ = CLASSES[name]
        print(f"* {name}: {size} ({blocks}), worst {ohms / 1e3:.3f} kOhm at {volts:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
