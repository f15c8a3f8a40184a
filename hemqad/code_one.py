"""Post-script of the one-code benches: the held means of the code, in volts, one per hold.

The options check joins the four codes' means into one endpoint line, as the codes bench does.
"""

import os

from . import chain, schedule
from .linearity import MeasurementError


def code():
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        raise MeasurementError("SIGNOFF_CODE is not set: run the bench with --at code=N")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"code {text} is not a number") from None
    if value != int(value) or not 0 <= value <= 1023:
        raise MeasurementError(f"code {text} is not a 10-bit code")
    return int(value)


def main():
    value = code()
    data = chain.load("code_one")
    means = chain.held_means(data, (value,), schedule.CODES_SAMPLES)
    print(f"code = {value}")
    for hold in range(2):
        print(f"hold{hold}_v = {means[hold, 0]:.7f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"code_one: {error}")
