"""Post-script of the ota_swing bench: the OTA's differential DC gain at zero and at full swing."""

import math
import sys

import numpy as np

from .chain import run_folder
from .linearity import MeasurementError
from .model import gains, ota_table
from .waveform import read_named

FULL_SWING = 0.6        # differential output (V), the chain's full scale


def swing_gains(path):
    """(gain at -FULL_SWING, at zero, at +FULL_SWING), in V/V, from the bench's sweep."""
    output, error = ota_table(path)
    found = gains(output, error)
    missing = [at for at in (-FULL_SWING, 0.0, FULL_SWING) if at not in found]
    if missing:
        raise MeasurementError(f"no gain at {', '.join(f'{at:+.1f} V' for at in missing)}")
    return found[-FULL_SWING], found[0.0], found[FULL_SWING]


def supply_current(path):
    """The OTA's supply current (A) at zero target, read through the source between vdd and the OTA."""
    table = read_named(path, ("v-sweep", "i(vota)"))
    zero = np.flatnonzero(np.isclose(table[:, 0], 0.0, atol=1e-9))
    if zero.size != 1:
        raise MeasurementError(f"{path}: the sweep has no single point at zero target")
    current = table[zero[0], 1]
    if not current > 0:
        raise MeasurementError(f"{path}: the OTA draws {current * 1e6:.2f} uA from its supply")
    return float(current)


def decibels(gain):
    return 20 * math.log10(gain)


def main():
    try:
        folder = run_folder()
        low, zero, high = swing_gains(folder / "ota_swing.dat")
        supply = supply_current(folder / "ota_supply.dat")
    except MeasurementError as error:
        print(f"ota_swing: {error}", file=sys.stderr)
        return 1
    print(f"* gain at {-FULL_SWING:+.1f} V {decibels(low):.2f} dB, at 0 V {decibels(zero):.2f} dB, "
          f"at {FULL_SWING:+.1f} V {decibels(high):.2f} dB")
    print(f"gain_db = {decibels(min(low, high)):.4f}")
    print(f"gain0_db = {decibels(zero):.4f}")
    print(f"supply_ua = {supply * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
