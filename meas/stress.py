import os
import sys

import numpy as np

from meas.record import RecordError, print_figure, read_table, rising_edges

THIN_OXIDE = "01v8"
FRONTEND_CELLS = ["cells/frontend.spice", "cells/bootstrap.spice"]
FRONTEND_PATH = "xadc.xfrontend"
FRONTEND_NETS = ["vin", "xadc.top", "xadc.track", "xadc.hold", "xadc.join", "vdda", "0"]
ON_THRESHOLD = 0.3


def read_subcircuits(paths):
    """Subcircuit name -> (ports, element lines), from SPICE files with continuations joined."""
    circuits = {}
    for path in paths:
        try:
            with open(path) as handle:
                raw = handle.read().splitlines()
        except OSError as error:
            raise RecordError(f"cannot read {path}: {error}") from error
        lines = []
        for line in raw:
            text = line.split(";")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for text in lines:
            words = text.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                circuits[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                circuits[current][1].append(words)
    return circuits


def flatten(circuits, top, prefix, nets):
    """Thin-oxide MOS devices below top as (path, model, {d, g, s, b: node}), ngspice node names."""
    if top not in circuits:
        raise RecordError(f"subcircuit {top} not found")
    ports, elements = circuits[top]
    if len(ports) != len(nets):
        raise RecordError(f"{top} has {len(ports)} ports, instance gives {len(nets)}")
    mapping = dict(zip(ports, nets))

    def node(name):
        if name in mapping:
            return mapping[name]
        return "0" if name == "0" else f"{prefix}.{name}"

    devices = []
    for words in elements:
        if not words[0].startswith("x"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        model, terminals = positional[-1], positional[:-1]
        if model.startswith("sky130_fd_pr__") and "fet" in model:
            if len(terminals) != 4:
                raise RecordError(f"{words[0]} in {top} has {len(terminals)} terminals")
            if THIN_OXIDE in model:
                devices.append((f"{prefix}.{words[0]}", model, dict(zip("dgsb", map(node, terminals)))))
        elif model in circuits:
            devices += flatten(circuits, model, f"{prefix}.{words[0]}", [node(t) for t in terminals])
    return devices


def node_names(devices):
    return sorted({n for _, _, terminals in devices for n in terminals.values() if n != "0"})


def extracted_name(name, drawn=FRONTEND_PATH):
    """Net name once the cell placed at drawn is simulated from its flat extraction (x1.n becomes x1_n)."""
    if not name.startswith(drawn + "."):
        return name
    return drawn + "." + name[len(drawn) + 1:].replace(".", "_")


def as_extracted(devices, drawn=FRONTEND_PATH):
    return [(path, model, {pin: extracted_name(node, drawn) for pin, node in terminals.items()})
            for path, model, terminals in devices]


def frontend_devices():
    """Thin-oxide front-end devices, named as the sequence bench sees the drawn front end."""
    return as_extracted(flatten(read_subcircuits(FRONTEND_CELLS), "frontend", FRONTEND_PATH, FRONTEND_NETS))


def worst_stress(devices, voltages):
    """Largest voltage across any terminal pair of any device; gate-bulk counts only while the channel is off."""
    worst = (0.0, None, None)
    for path, model, terminals in devices:
        wave = {}
        for pin, name in terminals.items():
            if name == "0":
                continue
            if name not in voltages:
                raise RecordError(f"no waveform for node {name} of {path}")
            wave[pin] = voltages[name]
        length = len(next(iter(voltages.values())))
        wave = {pin: wave.get(pin, np.zeros(length)) for pin in "dgsb"}
        polarity = 1.0 if "nfet" in model else -1.0
        channel = np.maximum(polarity * (wave["g"] - wave["s"]), polarity * (wave["g"] - wave["d"])) > ON_THRESHOLD
        pairs = {"gs": wave["g"] - wave["s"], "gd": wave["g"] - wave["d"], "ds": wave["d"] - wave["s"],
                 "db": wave["d"] - wave["b"], "sb": wave["s"] - wave["b"],
                 "gb": np.where(channel, 0.0, wave["g"] - wave["b"])}
        for pair, difference in pairs.items():
            peak = float(np.max(np.abs(difference)))
            if peak > worst[0]:
                worst = (peak, path, pair)
    return worst


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "sequence.txt")
    try:
        devices = frontend_devices()
        names = node_names(devices)
        table = read_table(path, ["time", "v(xadc.track)"] + [f"v({name})" for name in names])
        # Before the first TRACK, TOP floats at whatever the operating point gave it, so the window opens there.
        supply = float(np.median(table["v(vdda)"]))
        starts = rising_edges(table["time"], table["v(xadc.track)"], 0.5 * supply)
        if not starts:
            raise RecordError("the record holds no TRACK pulse")
        keep = table["time"] >= starts[0]
        voltages = {name: table[f"v({name})"][keep] for name in names}
        print(f"window from {starts[0] * 1e9:.1f} ns")
        peak, device, pair = worst_stress(devices, voltages)
        print(f"worst device {device} pair {pair}")
        print_figure("stress_max_v", peak)
    except RecordError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
