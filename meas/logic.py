import argparse
import os
import re
import subprocess
import sys
import tempfile

SOURCES = ["rtl/sar_logic.sv", "model/mahsar_model.sv", "benches/logic_tb.sv"]
PARAMS = "benches/model_ideal.params"
FIGURES = ("failures", "unknown_outputs")
CELL_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


class BenchError(RuntimeError):
    pass


def read_figures(text):
    """Figures printed by the bench as 'name = integer'. A missing or repeated figure fails."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if name not in FIGURES:
            continue
        if name in figures:
            raise BenchError(f"the bench printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"the bench printed {name} = {value}, not a count")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


def run(workdir, netlist=None):
    if netlist:
        sources = [os.path.join(CELL_MODELS, "primitives.v"), os.path.join(CELL_MODELS, "sky130_fd_sc_hd.v"),
                   netlist] + SOURCES[1:]
        defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    else:
        sources = SOURCES
        defines = []
    for path in sources + [PARAMS]:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")

    image = os.path.join(workdir, "logic_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", image, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    done = subprocess.run(["vvp", "-n", image, f"+model_params={PARAMS}", "+model_seed=1"],
                          capture_output=True, text=True, timeout=600)
    with open(os.path.join(workdir, "logic_tb.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed with status {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench around the model in Icarus")
    parser.add_argument("--netlist", help="gate netlist in place of rtl/sar_logic.sv")
    args = parser.parse_args(argv)

    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    os.makedirs(workdir, exist_ok=True)
    try:
        output = run(workdir, args.netlist)
        figures = read_figures(output)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("FAIL ") or line.startswith("conversions = "):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
