import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_wells_file_is_current(tmp_path):
    wells = tmp_path / "ota_wells.sp"
    subprocess.run([sys.executable, "layout/ota.py", str(tmp_path / "ota.gds"), "--wells", str(wells)],
                   cwd=ROOT, check=True)
    assert wells.read_text() == (ROOT / "cells" / "ota_wells.sp").read_text()


def test_every_port_net_with_a_well_has_its_diode():
    text = (ROOT / "cells" / "ota_wells.sp").read_text()
    diodes = {line.split()[2]: line for line in text.splitlines() if line.startswith("dw")}
    for net in ("bp", "bn", "in1p", "in1n", "in2p", "in2n", "in3p", "in3n", "vcm", "outp", "outn", "vdd"):
        assert net in diodes
        assert "area=" in diodes[net] and "pj=" in diodes[net]
    assert all(line.split()[1] == "vss" for line in diodes.values())
