import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "gen_sequence_saves.py")
EXTRACTED = os.path.join(ROOT, "tests", "cases", "stress_extracted.spice")


def run(extraction, output):
    return subprocess.run([sys.executable, SCRIPT, str(extraction), str(output)], capture_output=True, text=True,
                          cwd=ROOT)


def saved(path):
    text = path.read_text()
    return text, set(word for word in text.split() if word.startswith("v("))


def test_saves_name_both_front_ends(tmp_path):
    result = run(EXTRACTED, tmp_path / "saves.inc")
    assert result.returncode == 0, result.stderr
    text, vectors = saved(tmp_path / "saves.inc")
    assert {"v(xadc.xfrontend.xbootmain.cascode)", "v(xadc.xfrontend.xbootmain_cascode)",
            "v(xadc.xfrontend.xbootmain_clkon_b)", "v(xadc.xfrontend.gate_main)"} <= vectors
    assert "wrdata sequence.txt all" in text


def test_saves_carry_comparator_plates_and_settling_nodes(tmp_path):
    assert run(EXTRACTED, tmp_path / "saves.inc").returncode == 0
    _, vectors = saved(tmp_path / "saves.inc")
    assert {"v(xadc.top)", "v(xadc.xcomparator.inp)", "v(xadc.xcomparator.inn)", "v(xadc.xcomparator.tail)",
            "v(xadc.xdac.bp8)", "v(xadc.xdac.bn0)", "v(xadc.dacn0)", "v(vsource)", "v(xadc.strobe)"} <= vectors
    assert not any("xlogic" in vector or "latchtail" in vector for vector in vectors)


def test_thick_oxide_nets_of_the_extraction_are_left_out(tmp_path):
    assert run(EXTRACTED, tmp_path / "saves.inc").returncode == 0
    _, vectors = saved(tmp_path / "saves.inc")
    assert "v(xadc.xfrontend.xbootmain_top)" not in vectors


def test_extraction_without_the_cell_fails(tmp_path):
    extraction = tmp_path / "frontend.spice"
    extraction.write_text(".subckt other A B\nC1 A B 1e-16\n.ends\n")
    result = run(extraction, tmp_path / "saves.inc")
    assert result.returncode != 0
    assert "frontend" in result.stderr
    assert not (tmp_path / "saves.inc").exists()


def test_garbled_extraction_fails(tmp_path):
    extraction = tmp_path / "frontend.spice"
    extraction.write_text(".subckt frontend VIN TOP VSS\nX0 TOP VIN sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    result = run(extraction, tmp_path / "saves.inc")
    assert result.returncode != 0
    assert "terminals" in result.stderr
    assert not (tmp_path / "saves.inc").exists()


def test_missing_extraction_fails(tmp_path):
    assert run(tmp_path / "absent.spice", tmp_path / "saves.inc").returncode != 0
