import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

NETLIST = """* ota, extracted by Magic
.subckt ota a b g w vss
X0 a g b w sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.3
X1 b g a w sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.8 as=0.0588 ps=0.7 w=0.42 l=0.3
X2 a g b w sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 a g b w sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.3
X4 a b sky130_fd_pr__cap_mim_m3_1 l=35 w=35
Cw0 a vss 1.5e-15
.ends ota
"""


def sizes(line):
    return dict(field.split("=") for field in line.split()[6:])


@pytest.fixture
def reduced():
    lines, count, fingers = reduce.reduce(NETLIST.splitlines())
    assert fingers == 4
    return lines, count


def test_parallel_fingers_merge_with_flipped_diffusion(reduced):
    lines, count = reduced
    assert count == 3
    merged = next(line for line in lines if line.startswith("Xm") and "l=0.3 nf=2" in line)
    assert merged.split()[1:6] == ["a", "g", "b", "w", "sky130_fd_pr__pfet_01v8"]
    size = sizes(merged)
    assert float(size["w"]) == pytest.approx(0.84)
    assert float(size["ad"]) == pytest.approx(0.1176)
    assert float(size["as"]) == pytest.approx(0.1288)
    assert float(size["ps"]) == pytest.approx(1.5)


def test_other_length_or_model_stays_apart(reduced):
    lines, _ = reduced
    singles = [line for line in lines if line.startswith("Xm") and "nf=1 " in line]
    assert len(singles) == 2


def test_capacitors_and_mim_are_kept_inside_the_subcircuit(reduced):
    lines, _ = reduced
    assert "Cw0 a vss 1.5e-15" in lines
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=35 w=35" in lines
    assert lines[-1] == ".ends ota"
    assert not any(line.startswith(("X0", "X1", "X2", "X3")) for line in lines)


def test_engineering_suffixes_are_read():
    assert reduce.parse("1.04072k") == pytest.approx(1040.72)
    assert reduce.parse("2.5u") == pytest.approx(2.5e-6)
    assert reduce.parse("3meg") == pytest.approx(3e6)
    assert reduce.parse("0.42") == pytest.approx(0.42)
    with pytest.raises(ValueError):
        reduce.parse("wide")


WELLS = """* generated wells
.subckt ota_wells a b w vss
dwa vss a sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40
dww vss w sky130_fd_pr__model__parasitic__diode_ps2nw area=1000 pj=400
.ends ota_wells
"""


def test_well_areas_read_from_the_diodes():
    assert reduce.well_areas(WELLS) == {"a": pytest.approx(100), "w": pytest.approx(1000)}


def test_garbled_wells_file_fails():
    with pytest.raises(ValueError):
        reduce.well_areas("dwa vss a sky130_fd_pr__model__parasitic__diode_ps2nw pj=40\n")
    with pytest.raises(ValueError):
        reduce.well_areas("dwa a vss sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40\n")
    with pytest.raises(ValueError):
        reduce.well_areas("* no diode\n")


def test_area_term_leaves_the_wiring():
    lines = ["Cw0 a vss 15f", "Cw1 vss a 1.5e-15", "Cw2 a b 1e-15", ".ends ota"]
    kept, short = reduce.remove_well_area(lines, {"a": 100.0})
    assert short == []
    assert "Cw2 a b 1e-15" in kept
    wire = next(line for line in kept if line.startswith("Cwire_a"))
    assert wire.split()[1:3] == ["a", "vss"]
    assert float(wire.split()[3]) == pytest.approx(16.5e-15 - 12e-15)
    assert kept[-1] == ".ends ota"


def test_net_with_less_than_its_area_term_is_reported():
    kept, short = reduce.remove_well_area(["Cw0 w vss 100f", ".ends ota"], {"w": 1000.0})
    assert short == ["w"]
    assert not any(line.startswith("C") for line in kept)


def test_well_net_without_extracted_capacitance_fails():
    with pytest.raises(ValueError):
        reduce.remove_well_area(["Cw0 a b 1f", ".ends ota"], {"a": 100.0})


def test_comment_beside_a_diode_is_not_read_as_a_size():
    line = "dwa vss a sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40 $ the merged n-wells of a as drawn\n"
    assert reduce.well_areas(line) == {"a": pytest.approx(100)}
