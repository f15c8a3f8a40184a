"""Synthetic chain records with a known held output."""

import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np

from hemqad import chain, schedule

ROOT = Path(__file__).resolve().parents[1]
LSB = 1.2 / 1024     # 0.6 V x (2 code - 1023) / 1024 differential


def synthetic(codes, samples, hold_gain=(1.0, 1.0), errors=None, offset=0.0, late=0, step=5e-9):
    """A record whose held output follows the ideal transfer.

    errors maps a code to its error in LSB, offset shifts every code (in LSB), and the second hold
    can have its own gain. The first block reads as code 0 for its first `late` words.
    """
    errors = errors or {}
    time = np.arange(0, schedule.stop_time(codes, samples), step)
    word = np.zeros_like(time)
    extra = np.zeros_like(time)
    for index, (code, first, _) in enumerate(schedule.blocks(codes, samples)):
        begin = schedule.START + (first + schedule.LATENCY) * schedule.PERIOD + schedule.HOLDS[0][0]
        word[time >= begin] = code
        extra[time >= begin] = errors.get(code, 0.0) + offset
        if index == 0 and late:
            word[(time >= begin) & (time < begin + late * schedule.PERIOD)] = 0
    ideal = LSB * (2 * word - 1023) / 2 + extra * LSB
    phase = (time - schedule.START) % schedule.PERIOD
    first_hold = (phase >= schedule.HOLDS[0][0]) & (phase < schedule.HOLDS[0][1])
    differential = ideal * np.where(first_hold, hold_gain[0], hold_gain[1])
    data = {name: np.zeros_like(time) for name in chain.SIGNALS}
    data.update(time=time, outp=0.9 + differential / 2, outn=0.9 - differential / 2)
    return data


def write_wrdata(path, data, names=chain.SIGNALS):
    """Write a record as ngspice's wrdata does: a time column before each vector."""
    columns = []
    for name in names:
        columns += [data["time"], data[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def run_bench_command(tmp_path, fake_ngspice, arguments):
    """Run a command bench as signoff would, with `fake_ngspice` (a script's text) as ngspice on PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(fake_ngspice)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    environment = os.environ | {
        "PATH": f"{tools}{os.pathsep}{os.environ['PATH']}",
        "SIGNOFF_DIR": str(tmp_path / "out"),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
    }
    (tmp_path / "out").mkdir()
    return subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
