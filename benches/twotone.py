import math
import os
import pathlib
import re
import sys

import numpy as np

SOURCE_OHMS = 100.0  # differential source resistance of the benches
CYCLE_TOLERANCE = 1e-3  # of a cycle, for a whole number of cycles in the window
STEP_TOLERANCE = 1e-3  # of the step, for uniform sampling
SAMPLES_PER_CYCLE = 4  # least, at the highest frequency


class RecordError(Exception):
    pass


class Record:
    """A deck's settings (lines "name = value" from print) followed by a wrdata table with vector names."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        try:
            lines = self.path.read_text().splitlines()
        except FileNotFoundError:
            raise RecordError(f"{self.path} is missing") from None
        except UnicodeDecodeError:
            raise RecordError(f"{self.path} is not text") from None

        self.settings = {}
        rows = iter(enumerate(lines, 1))
        for number, line in rows:
            match = re.fullmatch(r"\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*", line)  # print prefixes a vector of another plot
            if not match:
                break
            if match[1] in self.settings:
                raise RecordError(f"{self.path}:{number}: {match[1]} is set twice")
            self.settings[match[1]] = self.number(match[2], f"{self.path}:{number}")
        else:
            raise RecordError(f"{self.path} has no table")

        self.names = line.split()
        if len(self.names) < 2 or self.names[0] != "time" or len(set(self.names)) != len(self.names):
            raise RecordError(f"{self.path}:{number}: '{line}' is not a header of time and vectors")
        table = []
        for number, line in rows:
            fields = line.split()
            if len(fields) != len(self.names):
                raise RecordError(f"{self.path}:{number}: {len(fields)} fields where the header names {len(self.names)}")
            table.append([self.number(field, f"{self.path}:{number}") for field in fields])
        if len(table) < 2:
            raise RecordError(f"{self.path} holds {len(table)} samples")
        self.table = np.array(table)

    @staticmethod
    def number(text, where):
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{where}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: '{text}' is not finite")
        return value

    def setting(self, name):
        if name not in self.settings:
            raise RecordError(f"{self.path} does not set {name}")
        return self.settings[name]

    def column(self, name):
        if name not in self.names:
            raise RecordError(f"{self.path} has no vector {name}")
        return self.table[:, self.names.index(name)]


def window(record, frequencies, vector="vout"):
    """The record's samples over its window, checked against the window that its settings ask for.

    The record runs from the window's start to its end, both included, and the last sample is left out
    of the sum, so that every tone and product completes a whole number of cycles."""
    time, values = record.column("time"), record.column(vector)
    start, length = record.setting("window_start"), record.setting("window")

    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RecordError(f"{record.path} is not sampled uniformly (steps from {steps.min():.6g} to {steps.max():.6g} s)")
    if time[0] < start - STEP_TOLERANCE * step:
        raise RecordError(f"{record.path} starts at {time[0]:.6g} s, before the settling time {start:.6g} s")
    span = time[-1] - time[0]
    if abs(span - length) > STEP_TOLERANCE * step:
        raise RecordError(f"{record.path} spans {span:.9g} s where the window is {length:.9g} s")

    # Linear resampling is exact only where the simulator stepped at the record's own step.
    chosen = record.setting("tran_step")
    if abs(step - chosen) > STEP_TOLERANCE * chosen:
        raise RecordError(f"{record.path} is sampled every {step:.6g} s where the deck steps at {chosen:.6g} s")
    taken = record.setting("steps_in_window")
    if abs(taken - length / chosen) > 1:
        raise RecordError(f"the simulator took {taken:.0f} steps in the window of {record.path}, where "
                          f"{length / chosen:.0f} steps of {chosen:.6g} s fill it")

    for frequency in frequencies:
        cycles = frequency * span
        if cycles < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise RecordError(f"{record.path}: {frequency:.6g} Hz makes {cycles:.6f} cycles in the window, "
                              "not a whole number")
        if 1 / (frequency * step) < SAMPLES_PER_CYCLE:
            raise RecordError(f"{record.path}: {frequency:.6g} Hz has fewer than {SAMPLES_PER_CYCLE} samples a cycle")
    return time[:-1], values[:-1]


def amplitude(time, values, frequency):
    """Peak amplitude at one frequency, from a single-bin DFT without a window."""
    return 2 * abs(np.sum(values * np.exp(-2j * math.pi * frequency * time))) / len(values)


def available_dbm(emf):
    """Available power of a differential source of this peak EMF, in dBm."""
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def db(ratio):
    if ratio <= 0:
        raise RecordError("a tone or product has no amplitude")
    return 20 * math.log10(ratio)


def folder(arguments):
    """The run folder: the first argument, or $SIGNOFF_DIR."""
    if arguments:
        return pathlib.Path(arguments[0])
    if "SIGNOFF_DIR" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    raise RecordError("no run folder: give one or set SIGNOFF_DIR")


def main(figures, arguments):
    """Print the figures of the run folder, or say why there are none and exit with 1."""
    try:
        found = figures(folder(arguments))
    except RecordError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0
