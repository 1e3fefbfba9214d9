import importlib.util
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from meas import linearity, pedestal, spectrum
from meas.record import RecordError, print_figure, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
SPLIT_BITS = 9
UNITS = 1024
MODEL_SEED = 1
MISMATCH_SEED = 1

# Harmonic run: 15 cycles in 32 samples after 4 settling frames
HARMONIC_CYCLES = 15
HARMONIC_RECORD = 32
HARMONIC_SETTLING = 4

# Model sine: 1987 cycles in 4096 samples, 0.970 MHz at 2 MS/s
SINE_CYCLES = 1987
SINE_RECORD = 4096
SINE_DBFS = -0.5

PARAMETERS = ["vrefh", "vrefl", "vtrip", "offset_v", "noise_v", "ktc_v", "pedestal_v", "pedestal_gain",
              "pedestal_second", "pedestal_third", "reach"] \
    + [f"mismatch_p{k}" for k in reversed(range(SPLIT_BITS))] \
    + [f"mismatch_n{k}" for k in reversed(range(SPLIT_BITS))]

FAILURE = re.compile(r"(?i)\berror\b|\bfailed\b|\bfatal\b|timestep too small|singular matrix|aborted|"
                     r"no such file|could not find")


class BenchError(RuntimeError):
    pass


# FITS AND FIGURES
def fit_polynomial(inputs, errors, centre):
    """Constant, linear, second- and third-order terms of the error against the input less centre."""
    inputs, errors = np.asarray(inputs, dtype=float), np.asarray(errors, dtype=float)
    if inputs.shape != errors.shape or inputs.size < 5:
        raise RecordError(f"need at least 5 matched points, got {inputs.size} and {errors.size}")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(errors)):
        raise RecordError("fit inputs are not finite")
    if np.any(np.diff(np.sort(inputs)) <= 0):
        raise RecordError("fit inputs are not distinct")
    third, second, linear, constant = np.polyfit(inputs - centre, errors, 3)
    return {"constant": float(constant), "linear": float(linear), "second": float(second), "third": float(third)}


def harmonic_terms(samples, cycles, centre):
    """Second- and third-order coefficients whose harmonics match a coherent record of samples.

    Each coefficient takes the size of its harmonic, with the sign of its part in phase with the
    carrier raised to that power, so a memoryless a2 x^2 + a3 x^3 is returned as it was.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not np.all(np.isfinite(samples)):
        raise RecordError("harmonic record too short or not finite")
    bins = {order: (order * cycles) % count for order in (1, 2, 3)}
    if len({min(b, count - b) for b in bins.values()} | {0}) != 4:
        raise RecordError(f"{cycles} cycles in {count} samples fold a harmonic onto the carrier or DC")
    transform = np.fft.fft(samples - centre)
    power = np.abs(transform[1:count // 2 + 1])
    if int(np.argmax(power)) + 1 != min(bins[1], count - bins[1]):
        raise RecordError("largest bin of the harmonic record is not the carrier")
    carrier = transform[bins[1]]
    amplitude = 2 * abs(carrier) / count
    phase = carrier / abs(carrier)
    second = transform[bins[2]]
    third = transform[bins[3]]
    sign2 = 1.0 if (second * np.conj(phase ** 2)).real >= 0 else -1.0
    sign3 = 1.0 if (third * np.conj(phase ** 3)).real >= 0 else -1.0
    return {
        "amplitude": amplitude,
        "second": sign2 * 4 * abs(second) / (count * amplitude ** 2),
        "third": sign3 * 8 * abs(third) / (count * amplitude ** 3),
        "hd2_dbc": 20 * math.log10(abs(second) / abs(carrier)) if abs(second) > 0 else -math.inf,
        "hd3_dbc": 20 * math.log10(abs(third) / abs(carrier)) if abs(third) > 0 else -math.inf,
    }


def sndr(codes, cycles):
    """Signal to noise and distortion of a coherent record, every bin but DC against the carrier."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 64 or not np.all(np.isfinite(codes)):
        raise RecordError("sine record too short or not finite")
    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    weight = np.full(power.size, 2.0)
    weight[0] = 0.0
    if count % 2 == 0:
        weight[-1] = 1.0
    power *= weight
    carrier = int(np.argmax(power))
    if carrier != cycles:
        raise RecordError(f"largest bin is {carrier}, expected the carrier at {cycles}")
    rest = power.sum() - power[carrier]
    if rest <= 0:
        raise RecordError("record holds the carrier alone; it cannot come from a converter")
    return float(10 * np.log10(power[carrier] / rest))


def code_difference(model, transistors):
    """Worst code difference between two records of the same inputs."""
    model, transistors = np.asarray(model), np.asarray(transistors)
    if model.shape != transistors.shape or model.size == 0:
        raise RecordError(f"records differ in length: {model.size} and {transistors.size}")
    return float(np.max(np.abs(model.astype(float) - transistors.astype(float))))


def unit_mismatch(capacitances, groups):
    """Mismatch of each group of units against its share of the whole DAC, and the unit sigma."""
    values = np.array(list(capacitances.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RecordError("no usable DAC capacitance")
    total = values.sum()
    unit = total / UNITS
    mismatch = {}
    for name, (members, weight) in groups.items():
        if not members:
            raise RecordError(f"DAC group {name} has no unit")
        mismatch[name] = float(sum(capacitances[m] for m in members) / (weight * unit) - 1)
    sigma = float(np.std(values) / np.mean(values))
    return mismatch, sigma, float(total)


def sine_levels(centre, amplitude, cycles, record):
    frames = np.arange(record)
    return centre + amplitude * np.sin(2 * np.pi * cycles * frames / record + 0.3)


# DECKS
def netlist_cells(path):
    with open(path) as handle:
        return set(re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read()))


def inline(path, cells, seen=()):
    """Deck text with its includes typed in, less the cells that the netlist already holds."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"(?i)^\.include\s+(\S+)", line)
            if not match:
                lines.append(line.rstrip("\n"))
                continue
            target = match.group(1).strip("\"'")
            stem = os.path.splitext(os.path.basename(target))[0]
            if os.path.basename(os.path.dirname(target)) == "cells" and stem.lower() in cells:
                continue
            resolved = target if os.path.isabs(target) else os.path.join(ROOT, target)
            if not os.path.isfile(resolved):
                lines.append(line.rstrip("\n"))
                continue
            if resolved in seen:
                raise BenchError(f"{path} includes {target} twice")
            lines += inline(resolved, cells, seen + (resolved,))
    return lines


def kit_cells(text, library):
    """Subcircuits of the standard-cell library that a deck instantiates."""
    wanted = set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", text))
    out, keep = [], False
    with open(library) as handle:
        for line in handle:
            head = re.match(r"(?i)^\.subckt\s+(\S+)", line)
            if head:
                keep = head.group(1) in wanted
            if keep:
                out.append(line.rstrip("\n"))
            if keep and re.match(r"(?i)^\.ends", line):
                keep = False
    return out


class Bench:
    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vrefh = float(os.environ["SIGNOFF_VREFH"])
            self.vrefl = float(os.environ["SIGNOFF_VREFL"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"the sign-off environment is incomplete: {error}") from error
        with open(self.header) as handle:
            self.header_text = handle.read()
        match = re.search(r"(\S+)/sky130A/libs\.tech/", self.header_text)
        if not match:
            raise BenchError(f"{self.header} names no sky130A kit")
        self.library = os.path.join(match.group(1), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        self.cells = {name.lower() for name in netlist_cells(self.netlist)}
        self.centre = 0.5 * (self.vrefh + self.vrefl)

    def start(self, name, body, header=None, minutes=30, folder=None):
        """Writes one deck into a run folder and starts ngspice on it; finish() waits for it."""
        folder = folder or self.folder
        os.makedirs(folder, exist_ok=True)
        title = body[0]
        text = "\n".join(body[1:])
        kit = kit_cells(text, self.library)
        deck = [title, f".include {header or self.header}", f".include {self.netlist}"]
        if kit:
            kit_path = os.path.join(folder, f"{name}_kit_cells.spice")
            with open(kit_path, "w") as handle:
                handle.write("\n".join(kit) + "\n")
            deck.append(f".include {kit_path}")
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(deck + body[1:]) + "\n")
        log = os.path.join(folder, f"{name}.log")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        return started_run(name, title, folder, log, process, minutes)

    def finish(self, run):
        """Waits for a started run; any ngspice error, or a run past its minutes, fails the bench."""
        try:
            returncode = run["process"].wait(timeout=max(0.0, run["deadline"] - time.monotonic()))
        except subprocess.TimeoutExpired as error:
            run["process"].kill()
            run["process"].wait()
            raise BenchError(f"{run['name']} ran over {run['minutes']} minutes") from error
        with open(run["log"]) as handle:
            output = handle.read()
        # ngspice echoes the title in lower case, and a title may hold any word
        failures = [line for line in output.splitlines()
                    if FAILURE.search(line) and run["title"].lower() not in line.lower()]
        if returncode != 0 or failures:
            raise BenchError(f"{run['name']} failed (exit {returncode}): {failures[:3]}, see {run['log']}")
        return output

    def simulate(self, name, body, header=None, minutes=30):
        """Runs one deck in the run folder and waits for it."""
        return self.finish(self.start(name, body, header, minutes))

    def printed(self, output, name):
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
        if len(found) != 1:
            raise BenchError(f"expected one printed value of {name}, found {len(found)}")
        try:
            return float(found[0])
        except ValueError as error:
            raise BenchError(f"{name} = {found[0]} is not a number") from error

    # FRONT END
    def pedestal(self, counts):
        self.simulate("model_pedestal", inline(os.path.join(ROOT, "benches/pedestal.sp"), self.cells))
        table = pedestal.read_rows(os.path.join(self.folder, "pedestal.txt"))
        levels = np.array([table[f"dacp{k}"] for k in reversed(range(SPLIT_BITS))]).T
        decisions = (levels > 0.5 * table["supply"][:, None]).astype(int)

        # The rig's DAC is nominal, so its own weights come from the unit counts. Its MSB toggle
        # gauges the P half of bit 8, which is turned into the reach of the whole DAC.
        span = self.vrefh - self.vrefl
        shifts = np.array([nominal_shift(row, counts, span) for row in decisions])
        measured = pedestal.dac_reach(table["held"], table["toggled"], decisions[:, 0])
        total = sum(counts.values())
        reach = measured * (2 ** (SPLIT_BITS - 1) / UNITS) / (counts["mismatch_p8"] / total)
        errors = table["held"] - table["pin"] - reach * shifts
        return reach, fit_polynomial(table["pin"], errors, self.centre)

    def harmonics(self, counts, reach):
        generator_path = os.path.join(ROOT, "scripts/gen_sfdr_stimulus.py")
        spec = importlib.util.spec_from_file_location("gen_sfdr_stimulus", generator_path)
        generator = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(generator)
        generator.FRAMES = HARMONIC_SETTLING + HARMONIC_RECORD
        generator.CYCLES = HARMONIC_CYCLES
        generator.RECORD = HARMONIC_RECORD
        stimulus = os.path.join(self.folder, "model_harmonics_stimulus.inc")
        arguments = sys.argv
        try:
            sys.argv = [generator_path, stimulus]
            generator.main()
        finally:
            sys.argv = arguments
        self.simulate("model_harmonics", inline(os.path.join(ROOT, "benches/model_harmonics.sp"), self.cells))
        table = read_harmonic_rows(os.path.join(self.folder, "harmonics.txt"))

        # Held input as the model defines it: TOP less the forced code's move through the reach
        levels = np.array([table[f"dacp{k}"] for k in reversed(range(SPLIT_BITS))]).T
        decisions = (levels > 0.5 * table["supply"][:, None]).astype(int)
        span = self.vrefh - self.vrefl
        shifts = np.array([nominal_shift(row, counts, span) for row in decisions])
        held = (table["held"] - reach * shifts)[HARMONIC_SETTLING:]
        return harmonic_terms(held, HARMONIC_CYCLES, self.centre)

    # COMPARATOR
    def comparator(self):
        output = self.simulate("model_comparator_offset",
                               inline(os.path.join(ROOT, "benches/comparator_offset.sp"), self.cells))
        offset = self.printed(output, "offset_fast_mv") * 1e-3
        output = self.simulate("model_noise", inline(os.path.join(ROOT, "benches/model_noise.sp"), self.cells))
        if "KLU" in output:
            raise BenchError("the noise run used KLU, which breaks .noise")
        if self.printed(output, "reset_v") > 0.1 * self.vdd:
            raise BenchError("the comparator's reset is on in the noise run's operating point")
        expected = math.sqrt(BOLTZMANN * (self.temp + 273.15) / 1e-12)
        check = self.printed(output, "check_noise")
        if not 0.7 * expected < check < 1.4 * expected:
            raise BenchError(f"a res_high_po into 1 pF gives {check:.3g} V rms against {expected:.3g}: poly noise is lost")
        gain = self.printed(output, "preamp_gain")
        if gain <= 1:
            raise BenchError(f"preamp gain {gain:.3g} in the noise run")
        noise = self.printed(output, "preamp_noise") / gain

        # The offset run takes the flip point from the nominal trip point, so VTRIP's own error is
        # already in the offset, and the model's trip point must be the nominal one.
        return offset, noise, self.centre, gain

    # DAC
    def dac(self):
        if len(re.findall(r"(?m)^\.param MC_MM_SWITCH=0\s*$", self.header_text)) != 1:
            raise BenchError(f"{self.header} does not set MC_MM_SWITCH=0 once, so the mismatch header cannot be made")
        text = re.sub(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", self.header_text)
        text, seeds = re.subn(r"\bseed=\d+", f"seed={MISMATCH_SEED}", text)
        if seeds != 1:
            raise BenchError(f"{self.header} sets no seed option")
        header = os.path.join(self.folder, "model_dac_header.spice")
        with open(header, "w") as handle:
            handle.write(text)

        units, groups = dac_units(self.netlist)
        body = inline(os.path.join(ROOT, "benches/model_dac.sp"), self.cells)
        marker = body.index("* CAPACITANCES")
        body[marker:marker + 1] = ["set numdgt=9"] + [f"print @c.xdac.{unit.lower()}.c1[capacitance]" for unit in units]
        output = self.simulate("model_dac", body, header=header)
        capacitances = {}
        for unit in units:
            capacitances[unit] = self.printed(output, f"@c.xdac.{unit.lower()}.c1[capacitance]")
        return unit_mismatch(capacitances, groups)

    # CONVERTER ON TRANSISTORS
    # The converter run is the longest, and needs nothing from the block runs, so it starts first in
    # a run folder of its own and goes on beside them.
    def start_converter(self):
        logic = os.path.join(ROOT, "build/logic/sar_logic.spice")
        source = os.path.join(ROOT, "rtl/sar_logic.sv")
        if not os.path.isfile(logic) or os.path.getmtime(logic) < os.path.getmtime(source):
            raise BenchError("build/logic/sar_logic.spice is missing or older than rtl/sar_logic.sv: run make logic")
        return self.start("model_convert_fast", inline(os.path.join(ROOT, "benches/convert_fast.sp"), self.cells),
                          minutes=40, folder=os.path.join(self.folder, "convert"))

    def converter(self, run):
        self.finish(run)
        columns = ["time", "vddd", "valid", "track", "vsource"] + [f"dout{b}" for b in range(linearity.BITS)]
        inputs, codes = linearity.codes_from_record(read_table(os.path.join(run["folder"], "codes.txt"), columns))
        if len(codes) != linearity.INPUTS:
            raise BenchError(f"the converter gave {len(codes)} codes, expected {linearity.INPUTS}")
        return inputs, codes

    # MODEL
    def model(self, parameters, levels, name):
        params = os.path.join(self.folder, "model.params")
        with open(params, "w") as handle:
            for key in PARAMETERS:
                handle.write(f"{key} = {parameters[key]:.9g}\n")
        return run_model(params, levels, os.path.join(self.folder, name), MODEL_SEED)


def started_run(name, title, folder, log, process, minutes):
    """What Bench.finish needs of a started ngspice: its names, folder, log and deadline."""
    return {"name": name, "title": title, "folder": folder, "log": log, "process": process,
            "deadline": time.monotonic() + minutes * 60, "minutes": minutes}


def dac_units(netlist):
    """MIM instances of the cdac subcircuit, grouped by split half with their nominal weights."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"(?ims)^\.subckt\s+cdac\b.*?^\.ends", text)
    if not match:
        raise BenchError(f"{netlist} holds no cdac subcircuit")
    units = re.findall(r"(?im)^(x\S+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\b", match.group(0))
    groups = {}
    for k in range(SPLIT_BITS):
        for side in ("p", "n"):
            members = [u for u in units if re.fullmatch(rf"(?i)xc{side}{k}_\d+", u)]
            groups[f"mismatch_{side}{k}"] = (members, 2 ** k)
    return units, groups


def nominal_shift(decisions, counts, span):
    """Top-plate move of a DAC with the given unit counts, decisions d9..d1 (MSB first), reach 1."""
    total = sum(counts.values())
    shift = 0.0
    for decision, k in zip(decisions, reversed(range(SPLIT_BITS))):
        if decision:
            shift -= counts[f"mismatch_p{k}"] / total
        else:
            shift += counts[f"mismatch_n{k}"] / total
    return shift * span


def read_harmonic_rows(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != spectrum.COLUMNS:
        raise RecordError(f"{path} does not start with the expected header")
    try:
        data = np.array([[float(x) for x in fields] for fields in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from error
    frames = HARMONIC_SETTLING + HARMONIC_RECORD
    if data.shape != (frames, len(spectrum.COLUMNS)) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path} does not hold {frames} finite rows")
    return {name: data[:, index] for index, name in enumerate(spectrum.COLUMNS)}


def run_model(params, levels, stem, seed):
    """Converts one level a frame on the model in Icarus; returns the codes in order."""
    image = stem + ".vvp"
    inputs = stem + "_inputs.txt"
    codes = stem + "_codes.raw"
    with open(inputs, "w") as handle:
        handle.write("".join(f"{level:.9f}\n" for level in levels))
    sources = [os.path.join(ROOT, path) for path in ("benches/model_tb.sv", "model/mahsar_model.sv", "rtl/sar_logic.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", image, *sources], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", image, f"+model_params={params}", f"+model_seed={seed}",
                           f"+model_inputs={inputs}", f"+model_codes={codes}"],
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "FATAL" in done.stdout.upper() or "ERROR" in done.stdout.upper():
        raise BenchError(f"the model run failed: {(done.stdout + done.stderr).strip()[-500:]}")
    try:
        with open(codes) as handle:
            result = [int(line.split()[1]) for line in handle if line.strip()]
    except (OSError, IndexError, ValueError) as error:
        raise BenchError(f"cannot read the model's codes {codes}: {error}") from error
    if len(result) != len(levels):
        raise BenchError(f"the model gave {len(result)} codes for {len(levels)} levels")
    return result


def main():
    converter = None
    try:
        bench = Bench()
        converter = bench.start_converter()

        # BLOCK RUNS
        units, groups = dac_units(bench.netlist)
        counts = {name: len(members) for name, (members, weight) in groups.items()}
        counts["termination"] = len(units) - sum(counts.values())
        reach, static = bench.pedestal(counts)
        harmonic = bench.harmonics(counts, reach)
        offset, noise, vtrip, gain = bench.comparator()
        mismatch, sigma, total = bench.dac()
        if not sigma > 0:
            raise BenchError("the DAC's drawn unit sigma is zero, so no mismatch reached the model")
        ktc = math.sqrt(BOLTZMANN * (bench.temp + 273.15) / total)

        parameters = {
            "vrefh": bench.vrefh, "vrefl": bench.vrefl, "vtrip": vtrip,
            "offset_v": offset, "noise_v": noise, "ktc_v": ktc,
            "pedestal_v": static["constant"], "pedestal_gain": static["linear"],
            "pedestal_second": harmonic["second"], "pedestal_third": harmonic["third"],
            "reach": reach, **mismatch,
        }
        missing = [name for name in PARAMETERS if name not in parameters or not math.isfinite(parameters[name])]
        if missing:
            raise BenchError(f"parameters missing or not finite: {missing}")
        for name in PARAMETERS:
            print_figure(name, parameters[name], digits=6)
        print_figure("pedestal_second_dc", static["second"])
        print_figure("pedestal_third_dc", static["third"])
        print_figure("hd2_dbc", harmonic["hd2_dbc"])
        print_figure("hd3_dbc", harmonic["hd3_dbc"])
        print_figure("preamp_gain", gain)
        print_figure("dac_pf", total * 1e12)
        print_figure("dac_unit_sigma_pct", sigma * 100)
        print(f"noise_v is an estimate from .noise of the preamp at {bench.corner}, fast mode")

        # TRANSISTORS AGAINST THE MODEL
        inputs, transistor_codes = bench.converter(converter)
        model_codes = bench.model(parameters, inputs, "model_dc")
        for level, ours, theirs in zip(inputs, model_codes, transistor_codes):
            print(f"code at {level:.4f} V: model {ours}, transistors {theirs}")
        print_figure("code_diff_lsb", code_difference(model_codes, transistor_codes))

        amplitude = 0.5 * (bench.vrefh - bench.vrefl) * 10 ** (SINE_DBFS / 20)
        levels = sine_levels(bench.centre, amplitude, SINE_CYCLES, SINE_RECORD)
        sine_codes = bench.model(parameters, levels, "model_sine")
        with open(os.path.join(bench.folder, "model_sine_codes.txt"), "w") as handle:
            handle.write("".join(f"{code}\n" for code in sine_codes))
        print_figure("sndr_db", sndr(sine_codes, SINE_CYCLES))
    except (BenchError, RecordError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        # a bench that fails early leaves no ngspice behind
        if converter and converter["process"].poll() is None:
            converter["process"].kill()
            converter["process"].wait()
    return 0


if __name__ == "__main__":
    sys.exit(main())
