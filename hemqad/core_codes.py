"""Post-script of the core's bench: err_lsb of the shared level from the endpoint line."""

import numpy as np

from . import schedule
from .chain import run_folder
from .linearity import MeasurementError, endpoint_line, errors_lsb
from .waveform import read_wrdata, sample


def shared_means(data, codes, samples):
    """Mean differential level on the filter's input after the last shares of each code."""
    shared = data["sharep"] - data["sharen"]
    return np.array([
        sample(data["time"], shared, schedule.core_read_instants(first, words)).mean()
        for _, first, words in schedule.blocks(codes, samples)
    ])


def main():
    codes, samples = schedule.CODES, schedule.CORE_SAMPLES
    data = read_wrdata(run_folder() / "core_codes.dat", ("sharep", "sharen"))
    means = shared_means(data, codes, samples)
    line = endpoint_line(np.asarray(codes, dtype=float), means)
    errors = errors_lsb(np.asarray(codes, dtype=float), means, line)
    print(f"err_lsb = {np.max(np.abs(errors)):.4f}")
    print("* shared means (mV): " + " ".join(f"{1e3 * value:.3f}" for value in means))
    print("* errors (LSB): " + " ".join(f"{value:+.4f}" for value in errors))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"core_codes: {error}")
