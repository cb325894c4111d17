import math
import re
import shlex
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from yamfilt import ladder

ROOT = Path(__file__).resolve().parents[1]
CHECK_HZ = np.array([1.0, 10.0, 30.0, 60.0, 100.0, 130.0, 150.0, 180.0, 220.0, 260.0, 300.0, 450.0, 600.0, 1000.0])


def gain_error_db(model):
    h, _ = ladder.response(model, CHECK_HZ)
    return 20 * np.log10(np.abs(h) / np.abs(ladder.target_response(CHECK_HZ)))


@pytest.fixture(scope="module")
def ideal():
    return ladder.solve_ideal()


@pytest.fixture(scope="module")
def loaded():
    return ladder.synthesize(25e-9, ladder.Loads(cu=1e-12, cp=0.5e-12))


# prototype

def target_db(frequency_hz):
    return 20 * np.log10(np.abs(ladder.target_response(frequency_hz)))


def test_prototype_cutoff():
    level = target_db(10.0) - 3.0
    frequency = np.linspace(140.0, 160.0, 200001)
    crossing = frequency[np.argmax(target_db(frequency) < level)]
    assert crossing == pytest.approx(150.0, rel=1e-3)


def test_prototype_ripple_and_stopband():
    zeros, poles, gain = ladder.prototype()
    assert target_db(0.0) == pytest.approx(0.0, abs=1e-9)
    passband = np.linspace(0.0, 130.0, 5001)
    assert target_db(passband).max() == pytest.approx(0.0, abs=1e-6)
    assert target_db(passband).min() > -0.5 - 1e-6
    assert target_db(np.linspace(0.0, 131.5, 5001)).min() < -0.5

    edge = ladder.stopband_edge_hz()
    assert 297.0 < edge < 298.5
    stopband = np.geomspace(edge, 100 * edge, 20001)
    assert target_db(stopband).max() == pytest.approx(-35.0, abs=0.01)
    assert 339.0 < ladder.notch_hz() < 339.6
    assert 36.0 < target_db(10.0) - target_db(450.0) < 36.4
    assert np.all(poles.real < 0)


def test_lc_prototype_matches_target():
    elements = ladder.lc_ladder()
    assert elements["c1"] == pytest.approx(elements["c3"], rel=1e-9)
    assert 1.0 / math.sqrt(elements["l2"] * elements["c2"]) == pytest.approx(ladder.notch_hz(1.0), rel=1e-9)
    frequency = np.geomspace(1.0, 3000.0, 300)
    difference = ladder.lc_response(elements, frequency) - ladder.target_response(frequency)
    assert np.max(np.abs(difference)) < 1e-9


# unloaded gm-c

def test_ideal_reproduces_target(ideal):
    model = ideal.ladder(25e-9, 1.03)
    assert np.max(np.abs(gain_error_db(model))) < 0.01
    assert ladder.gain_db(model, 0.01) == pytest.approx(0.0, abs=1e-6)


def test_ideal_matches_published_values(ideal):
    assert ideal.c1 == pytest.approx(1.436, rel=2e-3)
    assert ideal.c2 == pytest.approx(1.727, rel=2e-3)
    assert ideal.c3 == pytest.approx(1.309, rel=2e-3)
    assert ideal.g3 == pytest.approx(0.336, rel=2e-3)
    assert ideal.cl_per_g2 * 1.03 == pytest.approx(0.611, rel=5e-3)
    assert ideal.vl_at_reference == pytest.approx(1.05, abs=0.01)
    assert ideal.peak_vl == pytest.approx(5.8, abs=0.1)


def test_only_cl_over_g2_matters(ideal):
    first = ideal.ladder(25e-9, 1.0)
    second = ideal.ladder(25e-9, 2.0)
    assert second.cl == pytest.approx(2 * first.cl)
    h1, _ = ladder.response(first, CHECK_HZ)
    h2, _ = ladder.response(second, CHECK_HZ)
    assert np.max(np.abs(h1 - h2)) < 1e-12


def test_wiring_text_round_trip():
    text = ladder.wiring_text(ladder.CHOSEN_WIRING)
    assert text == "-v1,+in,-vl/+v1,+in,-v3/+vl,-in,-v3"
    assert ladder.parse_wiring(text) == ladder.CHOSEN_WIRING
    for bad in ("-v1,+in,-vl/+v1,+in,-v3", "-v1,+in,-v3/+v1,+in,-v3/+vl,-in,-v3", "v1,+in,-vl/+v1,+in,-v3/+vl,-in,-v3"):
        with pytest.raises(ValueError):
            ladder.parse_wiring(bad)


# measurements

def test_measurements_known_answers(ideal):
    model = ideal.ladder(25e-9, 1.03)
    assert ladder.cutoff_hz(model) == pytest.approx(150.0, rel=1e-6)
    assert ladder.gain_db(model) == pytest.approx(target_db(10.0), abs=1e-9)
    assert ladder.attenuation_db(model) == pytest.approx(target_db(10.0) - target_db(450.0), abs=1e-9)

    slower = replace(model, c1=2 * model.c1, c2=2 * model.c2, c3=2 * model.c3, cl=2 * model.cl)
    assert ladder.cutoff_hz(slower, reference_hz=5.0) == pytest.approx(75.0, rel=1e-6)
    assert ladder.cutoff_hz(slower) > 75.1
    assert ladder.attenuation_db(slower, 225.0, 5.0) == pytest.approx(ladder.attenuation_db(model), abs=1e-6)


def test_poles_in_rad_per_second(ideal):
    model = ideal.ladder(25e-9, 1.03)
    _, target_poles, _ = ladder.prototype()
    expected = np.sort_complex(target_poles * 2 * math.pi * 150.0)
    assert np.allclose(np.sort_complex(ladder.poles(model)), expected, rtol=1e-9)


def test_divider_parasitic_needs_unit_capacitor(ideal):
    model = ideal.ladder(25e-9, 1.03, ladder.Loads(cu=0.0, cp=0.5e-12))
    with pytest.raises(ValueError, match="cu"):
        ladder.response(model, [10.0])


def test_output_conductance_lowers_gain(ideal):
    model = ideal.ladder(25e-9, 1.03)
    leaky = replace(model, loads=replace(model.loads, gout=(0.0, 0.0, 0.5e-9)))
    assert ladder.gain_db(leaky, 0.01) < -0.01


# loaded synthesis

def test_loaded_synthesis_reproduces_target(loaded):
    assert np.max(np.abs(gain_error_db(loaded))) < 0.01
    assert ladder.cutoff_hz(loaded) == pytest.approx(150.0, rel=1e-4)
    assert min(loaded.c1, loaded.c2, loaded.c3, loaded.cl) > 0


def test_loads_matter(ideal, loaded):
    unloaded_values = ideal.ladder(25e-9, 1.03, loaded.loads)
    assert np.max(np.abs(gain_error_db(unloaded_values))) > 0.1


def test_loaded_node_responses(loaded):
    h, nodes = ladder.response(loaded, [10.0, 150.0])
    assert np.array_equal(h, nodes["v3"])
    assert abs(nodes["vl"][0]) > 1.0
    assert set(nodes) == {"v1", "vl", "v3"}


def test_chosen_wiring_cancels_feedthrough(loaded):
    floor = ladder.gain_db(loaded, 1e4) - target_db(1e4)
    assert abs(floor) < 0.1

    other = ladder.parse_wiring("-v1,-in,-vl/+v1,+in,-v3/+in,+vl,-v3")
    assert ladder.solve_ideal(other).g3 == pytest.approx(0.242, abs=2e-3)
    leaky = ladder.synthesize(25e-9, loaded.loads, wiring=other)
    assert ladder.gain_db(leaky, 1e4) - target_db(1e4) > 10.0


def test_too_large_load_fails():
    with pytest.raises(ValueError, match="c3"):
        ladder.synthesize(25e-9, ladder.Loads(load=100e-12))


def test_too_large_divider_fails():
    with pytest.raises(ValueError, match="loads exceed the ladder"):
        ladder.synthesize(25e-9, ladder.Loads(cu=3e-12, cp=1.5e-12))


# netlist

def test_mim_array():
    unit = 2e-15 * 25.15 ** 2
    assert ladder.mim_array(3 * unit) == [25.0, 25.0, 25.0]
    sides = ladder.mim_array(2 * unit + 0.3e-12)
    assert sides[:2] == [25.0, 25.0] and 2.0 <= sides[2] < 25.0
    assert ladder.mim_capacitance(sides) == pytest.approx(2 * unit + 0.3e-12, abs=0.5e-15)
    assert ladder.mim_array(1e-15) == []


def test_netlist_structure(loaded):
    text = ladder.netlist(loaded, "python3 -m yamfilt.ladder")
    lines = text.splitlines()
    assert "generated" in lines[0] and "do not edit" in lines[1]
    assert ".subckt ladder v1p v1n vlp vln v3p v3n" in lines
    devices = [line.split() for line in lines if line.startswith("x")]
    total = {}
    for device in devices:
        assert device[3] == "sky130_fd_pr__cap_mim_m3_1"
        assert not any(field.startswith("m=") for field in device)
        width = float(device[4].split("=")[1])
        length = float(device[5].split("=")[1])
        assert 2.0 <= width <= 25.0 and width == length
        pair = tuple(sorted(device[1:3]))
        total[pair] = total.get(pair, 0.0) + 2e-15 * (width + 0.15) * (length + 0.15)
    assert total[("v1n", "v1p")] == pytest.approx(loaded.c1 / 2, abs=10e-15)
    assert total[("vln", "vlp")] == pytest.approx(loaded.cl / 2, abs=10e-15)
    assert total[("v3n", "v3p")] == pytest.approx(loaded.c3 / 2, abs=10e-15)
    assert total[("v1p", "v3p")] == pytest.approx(loaded.c2, abs=10e-15)
    assert total[("v1n", "v3n")] == pytest.approx(loaded.c2, abs=10e-15)
    assert len(total) == 5


def test_committed_netlist_is_current():
    path = ROOT / "cells" / "ladder.sp"
    text = path.read_text()
    match = re.match(r"\* generated by: python3 -m yamfilt\.ladder (.*)\n", text)
    assert match, "cells/ladder.sp has no generator line"
    options = ladder.parser().parse_args(shlex.split(match.group(1)))
    model = ladder.from_options(options)
    assert ladder.netlist(model, "python3 -m yamfilt.ladder " + match.group(1)) == text


def test_port_capacitance_comes_out_of_the_drawn_capacitors(loaded):
    ported = ladder.synthesize(25e-9, ladder.Loads(cu=1e-12, cp=0.5e-12, port=(0.2e-12, 0.1e-12)))
    assert np.max(np.abs(gain_error_db(ported))) < 0.05
    assert ported.c1 < loaded.c1
    assert ported.cl < loaded.cl
    assert ported.c3 < loaded.c3
