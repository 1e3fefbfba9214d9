import math
import os
import re
import string
import subprocess
import sys

import numpy as np

from meas.linearity import BITS, FULL_SCALE, LOW_END, codes_from_record
from meas.record import RecordError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "power_frames.sp")
DECK_FILES = ["build/logic/sar_logic.spice", "cells/mahsar.spice", "benches/power_frames.sp"]
LOGIC_REPORTS = {"fast": "build/flow/power_fast.rpt", "low": "build/flow/power_low.rpt"}
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODES = ("fast", "low")

# FRAMES
# Fast frame k starts at 17.5 + 12 k clock periods. The wake frame and frame 0 are discarded,
# frames 1 to 4 are kept, and the low-power frames follow at once.
RESET_CYCLES = 3.2
FIRST_KEPT = 29.5
FRAME_CYCLES = 12
KEPT_FRAMES = 4
INPUT_DELAY = 6
EDGE = 0.2e-9
LEVELS = (0.125, 0.375, 0.625, 0.875)  # share of the reference span
CODE_TOLERANCE = 32  # LSB from the ideal code; far beyond offset and gain error, far below a stuck bit

UNITS = {"watts": 1.0, "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class PowerError(RuntimeError):
    pass


# OPENSTA REPORT
def report_total_uw(path):
    """Total of report_power's Total row, in uW."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read the logic's power report {path}: {error}") from error

    scale = None
    for line in lines:
        if "Power" in line:
            found = re.search(r"Power\s*\(\s*([A-Za-z]+)\s*\)", line)
            if found:
                unit = found.group(1).lower()
                if unit not in UNITS:
                    raise PowerError(f"{path}: unknown power unit '{found.group(1)}'")
                scale = UNITS[unit]
                break
    if scale is None:
        raise PowerError(f"{path}: no 'Power (unit)' header, so this is not report_power's output")

    rows = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise PowerError(f"{path}: expected one Total row, found {len(rows)}")
    fields = rows[0][1:]
    if fields and fields[-1].endswith("%"):
        fields = fields[:-1]
    if len(fields) != 4 or not all(NUMBER.match(field) for field in fields):
        raise PowerError(f"{path}: Total row is garbled: {' '.join(rows[0])}")
    internal, switching, leakage, total = (float(field) for field in fields)
    if not total > 0 or not all(value >= 0 for value in (internal, switching, leakage)):
        raise PowerError(f"{path}: Total row holds a value that is not positive: {' '.join(rows[0])}")

    # Three printed digits leave each term within 0.5%
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.02):
        raise PowerError(f"{path}: Total {total:g} is not the sum of its columns")
    return total * scale * 1e6


# STIMULUS
def schedule(fast_period, slow_period):
    """Times of the combined run: frame starts, kept windows and the level changes."""
    kept = KEPT_FRAMES * FRAME_CYCLES
    switch = (FIRST_KEPT + kept) * fast_period
    starts = ([(FIRST_KEPT + frame * FRAME_CYCLES) * fast_period for frame in range(KEPT_FRAMES)]
              + [switch + frame * FRAME_CYCLES * slow_period for frame in range(KEPT_FRAMES)])
    periods = [fast_period] * KEPT_FRAMES + [slow_period] * KEPT_FRAMES
    return {
        "switch": switch,
        "stop": switch + kept * slow_period,
        "windows": {"fast": (starts[0], switch), "low": (switch, switch + kept * slow_period)},
        "starts": starts,
        "periods": periods,
        # Frame k's level is set six cycles into the frame before it
        "changes": [start + INPUT_DELAY * period for start, period in zip(starts, periods)][:-1],
        "mode": (FIRST_KEPT + (KEPT_FRAMES - 1) * FRAME_CYCLES + INPUT_DELAY) * fast_period,
    }


def clock_points(fast_period, slow_period, times):
    """Rising edges at half a fast period and on every fast period up to the switch, then slow."""
    rises = []
    rise = 0.5 * fast_period
    while rise < times["switch"] - 0.25 * fast_period:
        rises.append((rise, fast_period))
        rise += fast_period
    for cycle in range(KEPT_FRAMES * FRAME_CYCLES):
        rises.append((times["switch"] + cycle * slow_period, slow_period))
    points = [(0.0, "0")]
    for rise, period in rises:
        points += [(rise, "0"), (rise + EDGE, "{vdd}"), (rise + 0.5 * period, "{vdd}"), (rise + 0.5 * period + EDGE, "0")]
    return points


def pwl(points):
    return "\n+ ".join(f"{time:.9e} {value}" for time, value in points)


def level(share):
    return f"{{vrefl+{share}*(vrefh-vrefl)}}"


def stimulus(fast_period, slow_period):
    times = schedule(fast_period, slow_period)
    levels = [level(share) for share in LEVELS] * 2
    inputs = [(0.0, levels[0])]
    for change, before, after in zip(times["changes"], levels[:-1], levels[1:]):
        inputs += [(change, before), (change + 5e-9, after)]
    enable = RESET_CYCLES * fast_period
    return times, {
        "clock": pwl(clock_points(fast_period, slow_period, times)),
        "enable": pwl([(0.0, "0"), (enable, "0"), (enable + EDGE, "{vdd}")]),
        "mode": pwl([(0.0, "0"), (times["mode"], "0"), (times["mode"] + EDGE, "{vdd}")]),
        "input": pwl(inputs),
        "step": f"{fast_period / 20:.9e}",
        "stop": f"{times['stop']:.9e}",
    }


# AVERAGING
def average(time, signal, start, stop):
    """Time average of a piecewise-linear record from start to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise RecordError(f"empty window from {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError(f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def window_power(table, start, stop, supply, high_reference, low_reference):
    """Supply and reference power in uW from start to stop. Source currents flow into the + pin."""
    current = {name: average(table["time"], table[name], start, stop)
               for name in ("vdda_current", "vddd_current", "vrefh_current", "vrefl_current")}
    return {
        "analog_uw": -1e6 * supply * current["vdda_current"],
        "reference_uw": -1e6 * (high_reference * current["vrefh_current"] + low_reference * current["vrefl_current"]),
        "logic_transistor_uw": -1e6 * supply * current["vddd_current"],
    }


def check_codes(inputs, codes):
    """Each mode must have converted every kept frame, or its power means nothing."""
    if len(codes) != KEPT_FRAMES * len(MODES):
        raise RecordError(f"expected {KEPT_FRAMES * len(MODES)} results, VALID gave {len(codes)}")
    for value, code in zip(inputs, codes):
        ideal = (value - LOW_END) / FULL_SCALE * 2 ** BITS
        if abs(code - ideal) > CODE_TOLERANCE:
            raise RecordError(f"code {code} at {value:.4f} V is more than {CODE_TOLERANCE} LSB from the ideal {ideal:.0f}")
    for first in range(0, len(codes), KEPT_FRAMES):
        mode = codes[first:first + KEPT_FRAMES]
        if any(later <= earlier for earlier, later in zip(mode, mode[1:])):
            raise RecordError(f"codes do not rise with the input: {mode}")


# DECKS
def logic_cells(sources, library, defined):
    """The kit's standard cells that the sources place and the signoff netlist does not define."""
    wanted = set()
    for path in sources:
        for fields in statements(path):
            if fields[0][:1].lower() == "x":
                wanted.update(field for field in fields if field.startswith("sky130_fd_sc_hd__"))
    wanted -= defined
    cells = {}
    name = None
    with open(library) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == [".subckt"] and fields[1] in wanted:
                name = fields[1]
                cells[name] = []
            if name:
                cells[name].append(line)
                if fields[:1] == [".ends"]:
                    name = None
    missing = sorted(wanted - set(cells))
    if missing:
        raise PowerError(f"the kit's cell library lacks {missing}")
    return "".join("".join(cells[cell]) + "\n" for cell in sorted(cells))


def statements(path):
    """SPICE lines with their + continuations joined, comments dropped."""
    joined = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == "+" and joined:
                joined[-1] += fields[1:]
            elif fields[0].startswith("+") and joined:
                joined[-1] += [fields[0][1:]] + fields[1:]
            else:
                joined.append(fields)
    return joined


def defined_subcircuits(path):
    return {fields[1] for fields in statements(path) if fields[0].lower() == ".subckt" and len(fields) > 1}


def write_deck(folder, header, netlist, fields):
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_LIBRARY)
    cells_path = os.path.join(folder, "logic_cells.spice")
    sources = [os.path.join(ROOT, path) for path in DECK_FILES] + [netlist]
    with open(cells_path, "w") as handle:
        handle.write("* Standard cells typed out from the kit's library by meas/power.py\n")
        handle.write(logic_cells(sources, library, defined_subcircuits(netlist)))
    with open(TEMPLATE) as handle:
        template = string.Template(handle.read())
    deck = os.path.join(folder, "power.sp")
    with open(deck, "w") as handle:
        handle.write(template.substitute(fields, header=header, netlist=netlist, logic_cells=cells_path, root=ROOT))
    return deck


def simulate(folder, deck):
    log_path = os.path.join(folder, "power.log")
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if code != 0:
        raise PowerError(f"ngspice exited with {code}; see {log_path}")
    with open(log_path) as handle:
        errors = [line.strip() for line in handle if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise PowerError(f"ngspice reported '{errors[0]}'; see {log_path}")


def measure(folder, times, supply, high_reference, low_reference):
    columns = ["time", "vddd", "valid", "track", "vsource"] + [f"dout{bit}" for bit in range(BITS)]
    inputs, codes = codes_from_record(read_table(os.path.join(folder, "codes.txt"), columns))
    for index, (value, code) in enumerate(zip(inputs, codes)):
        print(f"{MODES[index // KEPT_FRAMES]} mode, code at {value:.4f} V: {code}")
    check_codes(inputs, codes)

    table = read_table(os.path.join(folder, "currents.txt"),
                       ["time", "vdda_current", "vddd_current", "vrefh_current", "vrefl_current"])
    for index, (start, period) in enumerate(zip(times["starts"], times["periods"])):
        frame = window_power(table, start, start + FRAME_CYCLES * period, supply, high_reference, low_reference)
        print(f"{MODES[index // KEPT_FRAMES]} mode, frame {index % KEPT_FRAMES + 1}: "
              f"analog {frame['analog_uw']:.2f} uW, references {frame['reference_uw']:.2f} uW")
    return {mode: window_power(table, *times["windows"][mode], supply, high_reference, low_reference) for mode in MODES}


def main():
    environment = os.environ
    try:
        folder = environment["SIGNOFF_DIR"]
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        supply = float(environment["SIGNOFF_VDD"])
        high_reference = float(environment["SIGNOFF_VREFH"])
        low_reference = float(environment["SIGNOFF_VREFL"])
        fast_period = 1.0 / float(environment["SIGNOFF_FCLK_FAST"])
        slow_period = 1.0 / float(environment["SIGNOFF_FCLK_LOW"])
    except KeyError as error:
        print(f"power: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"power: a corner parameter is not a number: {error}", file=sys.stderr)
        return 1

    # Read the reports first, so a missing one costs no simulation
    try:
        logic = {mode: report_total_uw(os.path.join(ROOT, LOGIC_REPORTS[mode])) for mode in MODES}
        times, fields = stimulus(fast_period, slow_period)
        simulate(folder, write_deck(folder, header, netlist, fields))
        power = measure(folder, times, supply, high_reference, low_reference)
    except (PowerError, RecordError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    for mode in MODES:
        analog, reference = power[mode]["analog_uw"], power[mode]["reference_uw"]
        print(f"{mode}_analog_uw = {analog:.4g}")
        print(f"{mode}_reference_uw = {reference:.4g}")
        print(f"{mode}_logic_uw = {logic[mode]:.4g}")
        print(f"{mode}_logic_transistor_uw = {power[mode]['logic_transistor_uw']:.4g}")
        print(f"{mode}_uw = {analog + reference + logic[mode]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
