import os
import shutil
import subprocess

RUN = "runs/first_cells/run.sh"


def run(build, report):
    env = dict(os.environ, BUILD=str(build), REPORT=str(report))
    return subprocess.run(["bash", RUN], env=env, capture_output=True, text=True, timeout=300)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    result = run(tmp_path, tmp_path / "report.txt")
    assert result.returncode != 0
    assert "no " in result.stderr and "enlat_bit.spice" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in ("enlat_bit", "enlat_pgen", "enlat_rport"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} A\nXbroken A nokit_device\n.ends\n")
    result = run(tmp_path, tmp_path / "report.txt")
    assert result.returncode != 0
    assert "see" in result.stderr
