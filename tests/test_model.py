import math
from pathlib import Path

import numpy as np
import pytest

from yamfilt import ladder, measure, model

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.geomspace(1e-6, 2000.0, 188)
NOISE_FREQUENCY = np.geomspace(0.5, 2000.0, 73)


def flat_ota(gain, noise=1e-28):
    count = len(FREQUENCY)
    return model.Ota(frequency=FREQUENCY, transconductance=np.full((3, count), gain, dtype=complex),
                     output_admittance=np.zeros(count, dtype=complex),
                     input_admittance=np.zeros((3, 3, count), dtype=complex),
                     divider=np.full((3, count), 0.47 + 0j), noise_frequency=NOISE_FREQUENCY,
                     noise=np.full(len(NOISE_FREQUENCY), noise))


def ideal_blocks():
    """Ideal OTAs in a ladder synthesised for the bench's source and load alone."""
    loads = ladder.Loads(cu=0.0, cp=0.0, cout=0.0, gout=(0.0, 0.0, 0.0), source_resistance=model.SOURCE_RESISTANCE,
                         load=model.LOAD, port=(0.0, 0.0))
    synthesised = ladder.synthesize(33.7e-9, loads, 1.03)
    otas = tuple(flat_ota(gain) for gain in (synthesised.g1, synthesised.g2, synthesised.g3))
    capacitors = {"c1": synthesised.c1, "c2": synthesised.c2, "c3": synthesised.c3, "cl": synthesised.cl}
    top = model.Top(wiring=synthesised.wiring, wires={})
    return model.Blocks(otas=otas, capacitors=capacitors, vdd=0.6, temp=27.0, code=16), top


# known answers

def test_ideal_ladder_has_the_prototype_cutoff_and_notch():
    blocks, top = ideal_blocks()
    assert model.cutoff_hz(blocks, top) == pytest.approx(ladder.CUTOFF_HZ, rel=5e-4)

    notch = ladder.notch_hz()
    at_notch, at_reference = model.response(blocks, top, np.array([notch, 10.0]))
    assert abs(at_notch) < 1e-4 * abs(at_reference)

    target = ladder.target_response(np.array([10.0, 450.0]))
    expected = 20 * math.log10(abs(target[0]) / abs(target[1]))
    h = model.response(blocks, top)
    assert measure.rejection_db(model.FREQUENCY, h) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_transconductance_scale_moves_the_cutoff_by_the_same_factor(factor):
    blocks, top = ideal_blocks()
    scaled = blocks.scaled(pair=(factor,) * 3)
    assert model.cutoff_hz(scaled, top) == pytest.approx(factor * ladder.CUTOFF_HZ, rel=5e-4)


def test_one_input_scaled_moves_only_its_transconductance():
    blocks, _ = ideal_blocks()
    scaled = blocks.scaled(divider=((1.0, 1.0, 1.0), (1.0, 0.5, 1.0), (1.0, 1.0, 1.0)))
    rows = scaled.otas[1].transconductance[:, 0] / blocks.otas[1].transconductance[:, 0]
    assert rows == pytest.approx([1.0, 0.5, 1.0])
    assert scaled.otas[0].transconductance == pytest.approx(blocks.otas[0].transconductance)


def test_noise_of_flat_currents_adds_in_power():
    blocks, top = ideal_blocks()
    quiet = model.noise_uv(blocks.scaled(), top)
    loud = model.Blocks(otas=tuple(flat_ota(ota.transconductance[0, 0], noise=4e-28) for ota in blocks.otas),
                        capacitors=blocks.capacitors, vdd=0.6, temp=27.0, code=16)
    resistors = 2 * 4 * model.BOLTZMANN * 300.15 * model.SOURCE_RESISTANCE
    frequency = np.geomspace(1.0, 150.0, 801)
    source = np.trapezoid(resistors * np.abs(model.response(blocks, top, frequency)) ** 2, frequency)
    otas_quiet = (quiet * 1e-6) ** 2 - source
    assert (model.noise_uv(loud, top) * 1e-6) ** 2 - source == pytest.approx(4 * otas_quiet, rel=1e-6)


# block files

def write_columns(path, names, columns, frequency=FREQUENCY):
    header = ["frequency"]
    rows = [frequency]
    for name, values in zip(names, columns):
        header += [name, name]
        rows += [np.real(values), np.imag(values)]
    lines = [" ".join(header)] + [" ".join("%.12e" % value for value in row) for row in np.array(rows).T]
    Path(path).write_text("\n".join(lines) + "\n")


def analytic_ota(folder, gain=30e-9, lag_s=50e-6, conductance=0.5e-9, capacitance=2.5e-12, port=0.3e-12,
                 unit=2.6e-12, unit_conductance=0.0, density=1e-27):
    """Block files of an OTA with known figures, as benches/blocks.sp writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    omega = 2 * math.pi * FREQUENCY
    per_unit = gain * np.exp(-1j * omega * lag_s)
    bulk = 4 * unit / 0.47 / 2
    weights = ladder.WEIGHTS
    for m, drive in enumerate(("vheavy", "vlight2", "vlight3")):
        bulk_side = 0.5 * weights[m] * unit / bulk
        currents = []
        for j in range(3):
            coupling = (unit_conductance + 1j * omega * unit) * weights[j] * ((0.5 if j == m else 0.0) - bulk_side)
            own = 1j * omega * port * (0.5 if j == m else 0.0)
            currents += [-(own + coupling), own + coupling]
        out = 0.5 * weights[m] * per_unit
        names = ["i(v.x1.vop)", "i(v.x1.von)", "v(x1.bp)", "v(x1.bn)"] + [
            "i(e.x1.e%d%s)" % (j, side) for j in (1, 2, 3) for side in "pn"]
        write_columns(folder / ("ac_" + drive), names,
                      [out, -out, np.full(len(omega), bulk_side), np.full(len(omega), -bulk_side)] + currents)
    admittance = conductance + 1j * omega * capacitance
    write_columns(folder / "ac_voutput", ["i(v.x1.vop)", "i(v.x1.von)", "v(x1.bp)", "v(x1.bn)"],
                  [-admittance / 2, admittance / 2, np.zeros(len(omega)), np.zeros(len(omega))])
    lines = ["frequency onoise_spectrum"] + ["%.12e %.12e" % (f, math.sqrt(density) * 1e9) for f in NOISE_FREQUENCY]
    (folder / "noise").write_text("\n".join(lines) + "\n")


def test_read_ota_gives_the_known_figures(tmp_path):
    analytic_ota(tmp_path)
    ota = model.read_ota(tmp_path)
    omega = 2 * math.pi * 150.0
    for row in ota.transconductance:
        assert ota.value_at(row, 150.0) == pytest.approx(30e-9 * np.exp(-1j * omega * 50e-6), rel=2e-4)
    assert ota.value_at(ota.output_admittance, 10.0) == pytest.approx(0.5e-9 + 2j * math.pi * 10 * 2.5e-12,
                                                                      rel=1e-6)
    heavy_self = ota.value_at(ota.input_admittance[0, 0], 100.0)
    assert heavy_self.imag / (2 * math.pi * 100) == pytest.approx(0.3e-12 + 2 * 2.6e-12 * (1 - 0.47), rel=1e-6)
    assert ota.divider_gain() == pytest.approx(0.47, rel=1e-9)
    assert ota.noise_at([10.0])[0] == pytest.approx(1e-27, rel=1e-6)


def test_divider_corner_of_a_unit_with_its_pseudo_resistor(tmp_path):
    analytic_ota(tmp_path, unit_conductance=2 * math.pi * 75.0 * 2.6e-12)
    assert model.read_ota(tmp_path).divider_corner_hz() == pytest.approx(75.0, rel=5e-3)
    analytic_ota(tmp_path)
    assert model.read_ota(tmp_path).divider_corner_hz() == pytest.approx(0.0, abs=1e-9)


def test_read_ota_tells_the_inputs_apart(tmp_path):
    analytic_ota(tmp_path)
    path = tmp_path / "ac_vlight3"
    text = path.read_text().splitlines()
    header = text[0].split()
    column = header.index("i(v.x1.vop)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "%.12e" % (2 * float(row[column]))
        row[column + 2] = "%.12e" % (2 * float(row[column + 2]))
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    ota = model.read_ota(tmp_path)
    gains = [abs(ota.value_at(row, 10.0)) for row in ota.transconductance]
    assert gains[2] == pytest.approx(2 * gains[1], rel=1e-6)
    assert gains[0] == pytest.approx(gains[1], rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "short_sweep", "no_noise"])
def test_damaged_block_files_fail(tmp_path, damage):
    analytic_ota(tmp_path)
    path = tmp_path / "ac_vlight2"
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "garbled":
        path.write_text(text.replace("e-", "x-", 1).replace("\n2", "\nzz", 1))
    elif damage == "short_sweep":
        path.write_text("\n".join(text.splitlines()[:-3]) + "\n")
    else:
        (tmp_path / "noise").unlink()
    with pytest.raises((model.ModelError, measure.MeasurementError)):
        model.read_ota(tmp_path)


def test_saved_blocks_come_back_and_damaged_ones_fail(tmp_path):
    blocks, _ = ideal_blocks()
    path = tmp_path / "blocks.json"
    model.save(blocks, path)
    again = model.load(path)
    assert again.capacitors == pytest.approx(blocks.capacitors)
    assert again.otas[2].transconductance == pytest.approx(blocks.otas[2].transconductance)

    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(model.ModelError):
        model.load(path)
    path.write_text(text.replace('"c3"', '"c4"'))
    with pytest.raises(model.ModelError):
        model.load(path)
    (tmp_path / "missing.json").unlink(missing_ok=True)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "missing.json")


# wiring as drawn

def test_wiring_follows_the_top_netlist():
    wiring = model.wiring_from_netlist((ROOT / "cells" / "yamfilt.sp").read_text())
    assert [dict(inputs) for inputs in wiring] == [dict(inputs) for inputs in ladder.CHOSEN_WIRING]
    assert [inputs[0] for inputs in wiring] == [inputs[0] for inputs in ladder.CHOSEN_WIRING]


def test_wire_loads_come_from_the_top_netlist():
    wires = model.wire_loads((ROOT / "cells" / "yamfilt.sp").read_text())
    assert wires == pytest.approx({"in": 40e-15, "v1": 60e-15, "vl": 60e-15, "v3": 80e-15})
    assert model.wire_loads("cwx v1p vss 1p\ncwy v1n vss 3p\n") == pytest.approx({"v1": 2e-12})
    with pytest.raises(model.ModelError):
        model.wire_loads("cwx v1p vss 1q\n")


def test_wiring_refuses_an_ota_on_the_wrong_node():
    text = (ROOT / "cells" / "yamfilt.sp").read_text()
    swapped = text.replace("vln vlp v1p v1n bp1", "vln vlp v1n v1p bp1")
    assert swapped != text
    with pytest.raises(model.ModelError):
        model.wiring_from_netlist(swapped)
