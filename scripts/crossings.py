#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of benches/crossings.toml and writes doc/crossings.rst."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "benches/crossings.toml"
BENCHES = {
    "frontend_sample": ("front end", ["spread_mv", "offset_mv", "ron_160_ohm", "ron_020_ohm",
                                      "settle_8ns_mv", "gate_tau_ns", "stress_max_v"]),
    "comparator_offset": ("comparator, nominal devices", ["offset_fast_mv", "offset_low_mv",
                                                          "preamp_gain_fast", "preamp_gain_low"]),
    "pedestal": ("DAC and trip reference with the front end", ["spread_mv", "offset_mv", "gain", "dac_reach"]),
    "convert_fast": ("whole converter with its logic", ["inl_lsb", "gain_error_pct", "offset_lsb"]),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ROW = re.compile(r"^row (\S+), (.*)$")


def crossings(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    return config["corner"]


def run(bench, corner, args):
    folder = os.path.join(args.out, f"{bench}_{corner}")
    # Nominal devices throughout, also for the comparator rows that ask for a mismatch draw
    command = [args.signoff, "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    if args.layout:
        command += ["-D", f"frontend_layout={args.layout}/frontend.gds"]
    else:
        command.append("--schematic")
    log = os.path.join(args.out, f"{bench}_{corner}.log")
    if args.keep and os.path.exists(log):
        with open(log) as handle:
            lines = handle.read().splitlines()
        status = lines[1].split() if len(lines) > 1 else []
        if status[:2] != ["exit", "status"]:
            sys.exit(f"{log}: no exit status on its second line")
        returncode = int(status[2])
        if len(lines) > 2 and lines[2].startswith("revision "):
            revision, text = lines[2][len("revision "):], "\n".join(lines[3:])
        else:
            revision, text = "not recorded", "\n".join(lines[2:])
    else:
        revision = args.revision
        done = subprocess.run(command, capture_output=True, text=True)
        returncode, text = done.returncode, done.stdout + done.stderr
        with open(log, "w") as handle:
            handle.write(" ".join(command) + f"\nexit status {returncode}\nrevision {revision}\n" + text)

    figures = {}
    for name in ("run.log", "post.log"):
        log = os.path.join(folder, "spec", bench, corner, name)
        if os.path.exists(log):
            with open(log) as handle:
                for line in handle:
                    match = FIGURE.match(line)
                    if match:
                        figures[match.group(1)] = match.group(2)
    rows = [m.groups() for m in map(ROW.match, text.splitlines()) if m]
    problems = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ") and "=" not in line]
    if returncode != 0 and not problems:
        problems.append(f"signoff sim exited with {returncode}")
    if returncode == 0:
        problems += [f"no figure {name} in the run's logs" for name in BENCHES[bench][1] if name not in figures]
    return {"bench": bench, "corner": corner, "folder": folder, "figures": figures, "rows": rows,
            "problems": problems, "revision": revision}


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return out


def write_doc(path, corners, results, benches, args):
    if args.layout:
        mode = (f"with the front end extracted from {args.layout}/frontend.gds and every other block on its schematic. "
                "Signoff calls such a run a schematic one, because not every block in it is drawn")
    else:
        mode = "on the schematic"
    out = [
        ".. Written by scripts/crossings.py (make crossings); edit the script, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners pair slow devices with low supply and cold, and fast devices with high supply and "
        "heat, each with its own passives. We run each block's shortest bench once at the crossings that the "
        "specification's ranges also allow, outside CI. The corners are defined in ``benches/crossings.toml``, "
        f"and every figure below was simulated {mode}. A failed run is listed with what signoff printed.",
        "",
    ]
    out += table(["Crossing", "Devices", "VDD (V)", "Temperature (C)", "Resistors and MIM"],
                 [[c["name"], c["process"], c["vdd"], c["temp"], f"{c['res']}, {c['cap']}"] for c in corners])
    out.append("")

    misses = []
    for (bench, corner), result in results.items():
        # signoff exits non-zero for a missed row or a failed run, never for a stretch row alone
        missed = [f"``{row}`` {verdict}" for row, verdict in result["rows"]
                  if verdict.startswith("missed") and not row.endswith("_stretch")]
        if result["problems"]:
            misses.append(f"- {bench} at {corner}: " + "; ".join(missed or result["problems"]))
    out += ["Misses", "------", ""]
    if misses:
        out += ["Every failed run and every missed row other than a stretch row is listed here. How each is handled "
                "is written in ``doc/design_notes.rst``, and what stays open is in ``signoff/pending``.", ""]
        out += misses
    else:
        out.append("No run failed and no row other than a stretch row was missed.")
    out.append("")

    for bench in BENCHES:
        title = f"{bench} ({BENCHES[bench][0]})"
        out += [title, "-" * len(title), ""]
        if bench not in benches:
            out += ["Not run by this invocation of the script.", ""]
            continue
        names = BENCHES[bench][1]
        lines = []
        notes = []
        for corner in corners:
            result = results[(bench, corner["name"])]
            figures = result["figures"]
            lines.append([corner["name"]] + [number(figures.get(name, "missing")) for name in names])
            verdicts = [f"``{row}`` {verdict}" for row, verdict in result["rows"]] + result["problems"]
            notes.append(f"- {corner['name']} (revision {result['revision']}, ``{result['folder']}``): "
                         + ("; ".join(verdicts) if verdicts else "no row"))
        out += table(["Crossing"] + names, lines)
        out += ["", "Rows, as signoff printed them:", ""] + notes + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(out))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--layout", default="", help="folder of frontend.gds; the front end is then simulated from its extraction")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--keep", action="store_true", help="take runs already logged in --out as they are")
    args = parser.parse_args(argv[1:])
    args.revision = revision()
    benches = [b for b in args.benches.split(",") if b]
    unknown = [b for b in benches if b not in BENCHES]
    if unknown:
        parser.error(f"unknown benches: {unknown}")
    if args.layout and not os.path.exists(os.path.join(args.layout, "frontend.gds")):
        parser.error(f"no frontend.gds in {args.layout}")

    os.makedirs(args.out, exist_ok=True)
    corners = crossings(CONFIG)
    jobs = [(bench, corner["name"]) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run, *job, args) for job in jobs}
    results = {job: future.result() for job, future in futures.items()}
    write_doc(args.doc, corners, results, benches, args)

    failed = [job for job, result in results.items() if result["problems"]]
    for bench, corner in failed:
        print(f"{bench} at {corner}: {'; '.join(results[(bench, corner)]['problems'])}")
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
