import os
import subprocess
import sys

from meas.stress import FRONTEND_PATH, frontend_devices, node_names

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "gen_sequence_saves.py")


def write_extraction(path, nets):
    """A flat netlist shaped like the extracted front end, one capacitor per net."""
    lines = [".subckt frontend VIN TOP TRACK HOLD JOIN VDDA VSS"]
    for number, net in enumerate(sorted(nets)):
        lines.append(f"C{number} {net} VSS 1e-16")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


def inner_nets():
    prefix = FRONTEND_PATH + "."
    return {name[len(prefix):] for name in node_names(frontend_devices()) if name.startswith(prefix)}


def run(extraction, output):
    return subprocess.run([sys.executable, SCRIPT, str(extraction), str(output)], capture_output=True, text=True,
                          cwd=ROOT)


def test_saves_name_the_extracted_nets(tmp_path):
    extraction = tmp_path / "frontend.spice"
    write_extraction(extraction, inner_nets())
    result = run(extraction, tmp_path / "saves.inc")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "saves.inc").read_text()
    assert "v(xadc.xfrontend.xbootmain_cascode)" in text
    assert "xbootmain.cascode" not in text
    assert "wrdata sequence.txt" in text


def test_net_missing_from_the_extraction_fails(tmp_path):
    extraction = tmp_path / "frontend.spice"
    write_extraction(extraction, inner_nets() - {"xbootdummy_cascode"})
    result = run(extraction, tmp_path / "saves.inc")
    assert result.returncode != 0
    assert "xbootdummy_cascode" in result.stderr
    assert not (tmp_path / "saves.inc").exists()


def test_extraction_without_the_cell_fails(tmp_path):
    extraction = tmp_path / "frontend.spice"
    extraction.write_text(".subckt other A B\nC1 A B 1e-16\n.ends\n")
    assert run(extraction, tmp_path / "saves.inc").returncode != 0


def test_missing_extraction_fails(tmp_path):
    assert run(tmp_path / "absent.spice", tmp_path / "saves.inc").returncode != 0
