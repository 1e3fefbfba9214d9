import argparse
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import pedestal  # noqa: E402
from meas.linearity import BITS, FULL_SCALE, LOW_END, codes_from_record  # noqa: E402
from meas.record import RecordError, read_table  # noqa: E402

plt = None

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLE_RATE = 2e6
SIZE = (5.0, 3.2)
CODE_COLUMNS = ["time", "vddd", "valid", "track", "vsource"] + [f"dout{bit}" for bit in range(BITS)]


def read_values(path):
    """Rows of spec/values.csv as {(row, where): value}."""
    try:
        with open(path, newline="") as handle:
            return {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}
    except (OSError, KeyError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error


def read_sine(path):
    """One code per line; lines starting with # are notes."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
        codes = np.array([int(line) for line in lines])
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if codes.size < 64 or codes.min() < 0 or codes.max() > 2 ** BITS - 1:
        raise RecordError(f"{path} holds {codes.size} codes, or codes outside 0 to {2 ** BITS - 1}")
    return codes


def spectrum_dbfs(codes):
    """Power per bin against a full-scale sine, rectangular window (the record is coherent)."""
    codes = np.asarray(codes, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    amplitude[amplitude == 0] = 1e-12
    return 20 * np.log10(amplitude / 2 ** (BITS - 1))


def transfer(codes_path):
    inputs, codes = codes_from_record(read_table(codes_path, CODE_COLUMNS))
    inputs, codes = np.array(inputs), np.array(codes, dtype=float)
    slope, intercept = np.polyfit(inputs, codes, 1)
    return inputs, codes, codes - (intercept + slope * inputs)


def title(axis, text):
    axis.set_title(text, fontsize=8)


# PLOTS
def plot_transfer(run, label, output):
    figure, (codes_axis, inl_axis) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    ideal = np.linspace(LOW_END, LOW_END + FULL_SCALE, 2)
    codes_axis.plot(ideal, (ideal - LOW_END) / FULL_SCALE * 2 ** BITS, color="0.7", linewidth=0.8, label="ideal")
    for bench, marker in (("convert_fast", "o"), ("convert_low", "s")):
        path = os.path.join(run, "spec", bench, "tt", "codes.txt")
        if not os.path.isfile(path):
            continue
        inputs, codes, residual = transfer(path)
        name = bench.replace("convert_", "") + " mode"
        codes_axis.plot(inputs, codes, marker, markersize=4, fillstyle="none", label=name)
        inl_axis.plot(inputs, residual, marker + "-", markersize=4, fillstyle="none", linewidth=0.8, label=name)
    codes_axis.set_xlabel("input (V)")
    codes_axis.set_ylabel("code")
    codes_axis.legend(fontsize=7)
    inl_axis.axhline(0, color="0.7", linewidth=0.8)
    inl_axis.set_xlabel("input (V)")
    inl_axis.set_ylabel("code less best-fit line (LSB)")
    inl_axis.set_ylim(-1, 1)
    inl_axis.legend(fontsize=7)
    title(codes_axis, f"whole converter on transistors, tt, {label}")
    title(inl_axis, "INL on 8 DC inputs")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_pedestal(run, values, label, output):
    figure, axis = plt.subplots(figsize=SIZE)
    found = 0
    for corner in CORNERS:
        path = os.path.join(run, "spec", "pedestal", corner, "pedestal.txt")
        if not os.path.isfile(path):
            continue
        table = pedestal.read_rows(path)
        result = pedestal.evaluate(table)
        spread = values.get(("pedestal_spread", corner), result["spread_mv"])
        axis.plot(table["pin"], result["residual_mv"], "o-", markersize=3, linewidth=0.8,
                  label=f"{corner}, spread {spread:.3f} mV")
        found += 1
    if not found:
        raise RecordError(f"no pedestal.txt under {run}/spec/pedestal")
    axis.axhline(0, color="0.7", linewidth=0.8)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("pedestal residual (mV)")
    axis.legend(fontsize=7)
    title(axis, f"pedestal, offset and gain removed, extracted front end, {label}")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_spectrum(codes, sndr, label, output):
    level = spectrum_dbfs(codes)
    frequency = np.arange(level.size) * SAMPLE_RATE / codes.size / 1e6
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], level[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.set_xlim(0, SAMPLE_RATE / 2e6)
    text = f"model, {codes.size} samples at 2 MS/s, {label}"
    if sndr is not None:
        text += f", SNDR {sndr:.1f} dB"
    title(axis, text)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv):
    # matplotlib is needed for the plots alone, so the readers above import without it
    global plt
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    plt = matplotlib.pyplot

    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/mahsar")
    parser.add_argument("output", help="folder for the PNGs")
    parser.add_argument("--label", default="", help="names the run on every plot")
    parser.add_argument("--sine", help="the model bench's model_sine_codes.txt (default: its tt run folder)")
    arguments = parser.parse_args(argv)
    label = arguments.label or os.path.relpath(arguments.run)
    written = []
    try:
        values = read_values(os.path.join(arguments.run, "spec", "values.csv"))

        transfer_png = os.path.join(arguments.output, "datasheet_transfer.png")
        plot_transfer(arguments.run, label, transfer_png)
        written.append(transfer_png)

        pedestal_png = os.path.join(arguments.output, "datasheet_pedestal.png")
        plot_pedestal(arguments.run, values, label, pedestal_png)
        written.append(pedestal_png)

        sine = arguments.sine or os.path.join(arguments.run, "spec", "model", "tt", "model_sine_codes.txt")
        if os.path.isfile(sine):
            spectrum_png = os.path.join(arguments.output, "datasheet_spectrum.png")
            plot_spectrum(read_sine(sine), values.get(("sndr_model", "tt")), label, spectrum_png)
            written.append(spectrum_png)
        else:
            print(f"plot_datasheet: no model sine record at {sine}, so no spectrum", file=sys.stderr)
    except RecordError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
