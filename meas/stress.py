import argparse
import os
import re
import sys

import numpy as np

from meas.record import RecordError, print_figure, read_table, rising_edges

THIN_OXIDE = "01v8"
KIT_DEVICE = "sky130_fd_pr__"
KIT_MODELS = "/libs.tech/"
FRONTEND = "xadc.xfrontend"
DAC = "xadc.xdac"
TOP = "xadc.top"
COMPARATOR_INPUTS = ("xadc.xcomparator.inp", "xadc.xcomparator.inn")
ON_THRESHOLD = 0.3
GROUND = ("0", "gnd")
PLAIN_ELEMENTS = "abcdefghijklopqrstuvwyz"  # every element letter but MOS (m), OSDI (n) and subcircuit (x)
WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""")


class Netlist:
    def __init__(self):
        self.subcircuits = {}  # name -> (ports, element words)
        self.elements = []  # top level


# NETLIST READING
def _logical_lines(path):
    try:
        with open(path, errors="replace") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    lines = []
    for line in raw:
        text = re.sub(r";.*|\s\$\s.*", "", line).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise RecordError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def read_netlist(paths, netlist=None, parents=()):
    """Subcircuits and top-level elements of SPICE files, includes read in but the kit's model files.

    As in ngspice, the first definition of a subcircuit is the one kept.
    """
    netlist = netlist or Netlist()
    for path in paths:
        path = os.path.abspath(path)
        inside, control = None, False
        for line in _logical_lines(path):
            words = WORD.findall(re.sub(r"\s*=\s*", "=", line.lower()))
            first = words[0]
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            elif control:
                continue
            elif first.startswith(".inc"):
                if len(words) < 2:
                    raise RecordError(f"{path}: include without a file")
                name = os.path.expandvars(line.split(None, 1)[1].strip().strip("'\""))
                beside = os.path.join(os.path.dirname(path), name)
                other = os.path.abspath(beside if os.path.exists(beside) else name)
                if KIT_MODELS not in other and other not in parents:
                    read_netlist([other], netlist, (*parents, path))
            elif first == ".subckt":
                if inside is not None:
                    raise RecordError(f"{path}: .subckt {words[1] if len(words) > 1 else ''} inside {inside}")
                if len(words) < 2:
                    raise RecordError(f"{path}: .subckt without a name")
                inside = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                body = []
                if inside not in netlist.subcircuits:
                    netlist.subcircuits[inside] = (ports, body)
            elif first == ".ends":
                if inside is None:
                    raise RecordError(f"{path}: .ends outside a subcircuit")
                inside = None
            elif first.startswith("."):
                continue
            elif inside is not None:
                if netlist.subcircuits[inside][1] is body:
                    body.append(words)
            else:
                netlist.elements.append(words)
        if inside is not None:
            raise RecordError(f"{path}: .subckt {inside} has no .ends")
    return netlist


# FLATTENING
def flatten(netlist, elements=None, prefix="", nets=None, leave_out=()):
    """Kit devices below the top level as (path, model, nodes), named as ngspice names them.

    An instance of a subcircuit whose name starts with a stem in leave_out is passed over.
    """
    elements = netlist.elements if elements is None else elements
    nets = nets or {}

    def node(name):
        if name in nets:
            return nets[name]
        if name in GROUND:
            return "0"
        return f"{prefix}.{name}" if prefix else name

    devices = []
    for words in elements:
        name, letter = words[0], words[0][0]
        where = f"{prefix}.{name}" if prefix else name
        if letter == "x":
            positional = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(positional) < 2:
                raise RecordError(f"cannot read instance {where}: {' '.join(words)}")
            model, terminals = positional[-1], positional[:-1]
            if model.startswith(KIT_DEVICE):
                if "fet" in model and len(terminals) != 4:
                    raise RecordError(f"MOS device {where} has {len(terminals)} terminals")
                devices.append((where, model, [node(terminal) for terminal in terminals]))
            elif model.startswith(tuple(leave_out)):
                continue
            elif model in netlist.subcircuits:
                ports, body = netlist.subcircuits[model]
                if len(ports) != len(terminals):
                    raise RecordError(f"{where} gives {len(terminals)} nets to {model}, which has {len(ports)} ports")
                inner = dict(zip(ports, map(node, terminals)))
                devices += flatten(netlist, body, where, inner, leave_out)
            else:
                raise RecordError(f"{where} instantiates {model}, which no file defines")
        elif letter in ("m", "n"):
            raise RecordError(f"cannot read device {where}: the kit's MOS devices are subcircuit instances")
        elif letter not in PLAIN_ELEMENTS:
            raise RecordError(f"cannot read element {where}")
    return devices


# DEVICE LIST
def watched_devices(devices):
    """Thin-oxide MOS devices inside the front end or with a terminal on TOP, a comparator input or a DAC plate."""
    plates = {net for path, model, nodes in devices if path.startswith(DAC + ".") and "cap" in model
              for net in nodes if net.startswith(DAC + ".")}
    watched = {TOP, *COMPARATOR_INPUTS, *plates}
    found = []
    for path, model, nodes in devices:
        if "fet" not in model or THIN_OXIDE not in model:
            continue
        if path.startswith(FRONTEND + ".") or watched & set(nodes):
            found.append((path, model, dict(zip("dgsb", nodes))))
    if not found:
        raise RecordError("the netlist holds no thin-oxide device to watch")
    return found


def node_names(devices):
    return sorted({node for _, _, terminals in devices for node in terminals.values() if node != "0"})


# STRESS
def worst_stress(devices, voltages, time=None):
    """Largest voltage across any terminal pair of any device; gate-bulk counts only while the channel is off.

    Returns (volts, device, pair, time of the peak).
    """
    if not devices:
        raise RecordError("no device to judge")
    length = len(next(iter(voltages.values())))
    time = np.arange(length) if time is None else time
    worst = (0.0, None, None, None)
    for path, model, terminals in devices:
        wave = {}
        for pin, name in terminals.items():
            if name == "0":
                wave[pin] = np.zeros(length)
            elif name in voltages:
                wave[pin] = voltages[name]
            else:
                raise RecordError(f"no waveform for node {name} of {path}")
        polarity = 1.0 if "nfet" in model else -1.0
        channel = np.maximum(polarity * (wave["g"] - wave["s"]), polarity * (wave["g"] - wave["d"])) > ON_THRESHOLD
        pairs = {"gs": wave["g"] - wave["s"], "gd": wave["g"] - wave["d"], "ds": wave["d"] - wave["s"],
                 "db": wave["d"] - wave["b"], "sb": wave["s"] - wave["b"],
                 "gb": np.where(channel, 0.0, wave["g"] - wave["b"])}
        for pair, difference in pairs.items():
            index = int(np.argmax(np.abs(difference)))
            peak = float(abs(difference[index]))
            if peak > worst[0]:
                worst = (peak, path, pair, float(time[index]))
    return worst


def main(argv):
    parser = argparse.ArgumentParser(prog="stress")
    parser.add_argument("record", nargs="?")
    parser.add_argument("--netlist", help="the deck that was simulated (default: run.sp of the run)")
    parser.add_argument("--from", dest="start", choices=("track", "zero"), default="track",
                        help="open the window at the first TRACK rise or at time zero")
    arguments = parser.parse_args(argv[1:])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    record = arguments.record or os.path.join(folder, "sequence.txt")
    deck = arguments.netlist or os.path.join(folder, "run.sp")
    try:
        devices = watched_devices(flatten(read_netlist([deck])))
        names = node_names(devices)
        table = read_table(record, ["time", "xadc.track", "vdda"])
        time = table["time"]
        start = time[0]
        # Before the first TRACK, TOP floats at whatever the operating point gave it.
        if arguments.start == "track":
            starts = rising_edges(time, table["xadc.track"], 0.5 * float(np.median(table["vdda"])))
            if not starts:
                raise RecordError("the record holds no TRACK pulse")
            start = starts[0]
        keep = time >= start
        voltages = {name: table[name][keep] for name in names if name in table}
        print(f"{len(devices)} devices, window from {start * 1e9:.1f} ns")
        blocks = {}
        for entry in devices:
            blocks.setdefault(".".join(entry[0].split(".")[:2]), []).append(entry)
        for block, members in blocks.items():
            peak, device, pair, when = worst_stress(members, voltages, time[keep])
            print(f"worst in {block}: {peak:.3f} V, {device} {pair} at {when * 1e9:.2f} ns")
        peak, device, pair, when = worst_stress(devices, voltages, time[keep])
        print(f"worst device {device} pair {pair} at {when * 1e9:.2f} ns")
        print_figure("stress_max_v", peak)
    except RecordError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
