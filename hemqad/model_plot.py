"""Datasheet plots from the records of a model run: python3 -m hemqad.model_plot RUN_FOLDER DOC_FOLDER"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

from .linearity import MeasurementError
from .spectrum import coherent_cycles, sfdr

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def corner_of(folder):
    """Corner of a run folder, from the last of its path parts that names one."""
    for part in reversed(Path(folder).resolve().parts):
        if part in CORNERS:
            return part
    raise MeasurementError(f"{folder}: no corner ({', '.join(CORNERS)}) in the path")


def table(path, columns):
    path = Path(path)
    try:
        header = path.read_text().split("\n", 1)[0].lstrip("# ").strip()
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise MeasurementError(f"{path}: shape {data.shape}, expected {columns} columns")
    return header, data


def transfer_plot(folder, output, source):
    header, data = table(folder / "model_transfer.txt", 4)
    codes, values, inl, dnl = data.T
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=100,
                                                    gridspec_kw={"height_ratios": (2, 1.3, 1.3)})
    top.plot(codes, 1e3 * values, color="C0", linewidth=1)
    top.set_ylabel("outp - outn (mV)")
    top.grid(color="0.9")
    middle.plot(codes, inl, color="C1", linewidth=0.8)
    middle.set_ylabel("INL (LSB)")
    middle.grid(color="0.9")
    bottom.plot(codes[:-1], dnl[:-1], color="C2", linewidth=0.8)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 1023)
    bottom.grid(color="0.9")
    draw = re.match(r"draw (\d+ of \d+)", header)
    label = f"worst-INL draw ({draw[1]})" if draw else "worst-INL draw"
    figure.suptitle(f"HEMQAD transfer, {source}, {label}: INL {np.nanmax(np.abs(inl)):.3f} LSB, "
                    f"DNL {np.nanmax(np.abs(dnl)):.3f} LSB", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    pyplot.close(figure)


def spectrum_plot(folder, output, source):
    path = folder / "model_spectrum.txt"
    header = path.read_text().split("\n", 1)[0] if path.is_file() else ""
    try:
        samples = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    tone = coherent_cycles(21e6 / 2048, 1e6, 2048)
    value, fundamental, spur = sfdr(samples)
    if fundamental != tone:
        raise MeasurementError(f"{path}: largest bin {fundamental}, the tone is in bin {tone}")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    level = 10 * np.log10(np.maximum(power / power[fundamental], 1e-20))
    frequency = np.arange(power.size) * 1e6 / samples.size

    figure, axes = pyplot.subplots(figsize=(7, 3.8), dpi=100)
    axes.vlines(frequency[1:] / 1e3, -140, level[1:], color="C0", linewidth=0.6)
    axes.plot(frequency[spur] / 1e3, level[spur], "o", color="C3", markersize=4,
              label=f"largest spur, {frequency[spur] / 1e3:.1f} kHz")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 500)
    axes.grid(color="0.9")
    axes.legend(loc="upper right", fontsize=8, frameon=False)
    draw = re.search(r"draw (\d+ of \d+)", header)
    label = f"worst-SFDR draw ({draw[1]})" if draw else "worst-SFDR draw"
    axes.set_title(f"HEMQAD output spectrum, {source}, {label}\n-1 dBFS at 10.254 kHz, "
                   f"{samples.size} samples, SFDR {value:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    pyplot.close(figure)


def filter_plot(folder, output, source):
    header, data = table(folder / "model_filter.txt", 3)
    frequency, response, ideal = data.T
    keep = frequency >= 500
    figure, axes = pyplot.subplots(figsize=(7, 3.8), dpi=100)
    axes.semilogx(frequency[keep] / 1e3, response[keep], color="C0", linewidth=1.2, label="model, from a step")
    axes.semilogx(frequency[keep] / 1e3, ideal[keep], color="0.3", linestyle="--", linewidth=1,
                  label="ideal Bessel H(s)")
    tones = re.search(r"model (-?[0-9.]+) dB, ideal (-?[0-9.]+) dB", header)
    if tones:
        axes.plot(20, float(tones[1]), "o", color="C3", markersize=4, label=f"20 kHz tone: {float(tones[1]):.3f} dB")
    axes.axvline(20, color="0.8", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("response (dB)")
    axes.set_ylim(-30, 3)
    axes.grid(color="0.9", which="both")
    axes.legend(loc="lower left", fontsize=8, frameon=False)
    axes.set_title(f"HEMQAD filter response, {source}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model bench at one corner")
    parser.add_argument("doc", type=Path, help="folder for transfer.png, spectrum.png and filter.png")
    arguments = parser.parse_args()
    records = arguments.run / "runs"
    try:
        source = f"model bench at {corner_of(arguments.run)}"
        transfer_plot(records, arguments.doc / "transfer.png", source)
        spectrum_plot(records, arguments.doc / "spectrum.png", source)
        filter_plot(records, arguments.doc / "filter.png", source)
    except MeasurementError as error:
        sys.exit(f"model_plot: {error}")


if __name__ == "__main__":
    main()
