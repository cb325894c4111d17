"""Behavioural model of yamfilt: the ladder of yamfilt.ladder with block figures in it.

Each OTA is simulated alone at its current from the bias block, at the
corner's process, supply and temperature, with its inputs and outputs held at
the mid-rail (benches/blocks.sp). The deck gives, from near DC to 2 kHz, the
transconductance of each input per unit of divider weight, the output
admittance, the divider's gain onto the bulk nodes, the drive currents of the
inputs and the short-circuit output noise. The same deck measures the ladder
capacitors at the corner.

The ladder's node equations are then solved at each frequency with these
figures in place of the synthesis's real gm and gout:

    (s C + G_s + Y_out(s) + Y_in(s)) v = G_m(s) v

C holds the ladder capacitors as drawn, the wire loads of the top netlist and
the 2 pF loads, G_s the 1 MOhm source resistors, Y_out each OTA's output
admittance on the node that it drives, Y_in each OTA's input admittance matrix
on the nodes that its inputs read, and G_m each input's transconductance times
its divider weight, from the node that it reads to the node that its OTA
drives.

The noise at the output is the OTAs' short-circuit noise currents through the
ladder's transimpedance plus the source resistors' thermal noise. The noise of
the bias currents and of the mid-rail is left out, since it reaches the
differential output only through the OTAs' offsets and common mode.
"""

import argparse
import concurrent.futures
import json
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from yamfilt import bench, ladder, measure, trim

SOURCE_RESISTANCE = 1e6
LOAD = 2e-12
BOLTZMANN = 1.380649e-23
NOISE_BAND_HZ = (1.0, 150.0)
DECK = "benches/blocks.sp"
TOP = "cells/yamfilt.sp"

# ports of the top netlist's ladder nodes
NODE_OF_PORT = {"inp": ("in", 1), "inn": ("in", -1), "v1p": ("v1", 1), "v1n": ("v1", -1),
                "vlp": ("vl", 1), "vln": ("vl", -1), "outp": ("v3", 1), "outn": ("v3", -1)}

# grid of the model's responses
FREQUENCY = np.geomspace(0.5, 2000.0, 1201)


class ModelError(ValueError):
    """Block figures that are missing, garbled or out of their range."""


# wiring as drawn

def wiring_from_netlist(text):
    """The ladder wiring of the top netlist, each OTA's cell inputs 1 to 3 in order.

    OTA k must drive ladder node k (v1, vl, v3) with its outputs in order.
    """
    wiring = []
    for k in range(3):
        match = re.search(r"^xota%d\s+(.*)$" % (k + 1), text, re.MULTILINE)
        if not match:
            raise ModelError("the top netlist has no xota%d" % (k + 1))
        pins = match.group(1).split()
        try:
            inputs = [NODE_OF_PORT[pins[2 * j]] for j in range(3)]
            output = NODE_OF_PORT[pins[6]]
        except (KeyError, IndexError):
            raise ModelError("xota%d: a pin is not on a ladder node: %s" % (k + 1, match.group(1))) from None
        for j in range(3):
            node, sign = inputs[j]
            if NODE_OF_PORT.get(pins[2 * j + 1]) != (node, -sign):
                raise ModelError("xota%d: input %d is not one differential node" % (k + 1, j + 1))
        if output != (ladder.LADDER_NODES[k], 1) or NODE_OF_PORT.get(pins[7]) != (ladder.LADDER_NODES[k], -1):
            raise ModelError("xota%d does not drive %s" % (k + 1, ladder.LADDER_NODES[k]))
        wiring.append(tuple(inputs))
    return tuple(wiring)


def wire_loads(text):
    """Capacitance to vss on each ladder node of the top netlist, grounded-equivalent in farads."""
    sides = {}
    for match in re.finditer(r"^c\w*\s+(\S+)\s+vss\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE):
        port, value = match.groups()
        if port not in NODE_OF_PORT:
            continue
        number = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)([fpnu]?)", value.lower())
        if not number:
            raise ModelError("capacitor on %s: value %r not understood" % (port, value))
        scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[number.group(2)]
        node = NODE_OF_PORT[port][0]
        sides.setdefault(node, []).append(float(number.group(1)) * scale)
    return {node: sum(values) / 2 for node, values in sides.items()}


@dataclass(frozen=True)
class Top:
    """What the model takes from the top netlist: the wiring and the wire loads."""
    wiring: tuple
    wires: dict


def read_top(path):
    text = Path(path).read_text()
    return Top(wiring=wiring_from_netlist(text), wires=wire_loads(text))


# block figures

def _within(frequency_hz, sweep):
    """frequency_hz as an array, once every point is inside the sweep."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if np.min(frequency_hz) < sweep[0] * (1 - 1e-9) or np.max(frequency_hz) > sweep[-1] * (1 + 1e-9):
        raise ModelError("%g Hz to %g Hz lies outside the block sweep, %g Hz to %g Hz" % (
            np.min(frequency_hz), np.max(frequency_hz), sweep[0], sweep[-1]))
    return frequency_hz


@dataclass(frozen=True)
class Ota:
    """One OTA at its corner and current. Admittances are differential, in siemens.

    transconductance has one row for each cell input, per unit of divider
    weight; input_admittance[j, m] is the current into input j for a volt on
    input m, through the divider and the ports' own capacitance and leakage;
    divider is each input's gain onto the bulk nodes; noise is the
    short-circuit output current's density in A^2/Hz.
    """
    frequency: np.ndarray
    transconductance: np.ndarray
    output_admittance: np.ndarray
    input_admittance: np.ndarray
    divider: np.ndarray
    noise_frequency: np.ndarray
    noise: np.ndarray

    def at(self, values, frequency_hz):
        """values interpolated at frequency_hz, in log magnitude and phase against log frequency."""
        frequency_hz = _within(frequency_hz, self.frequency)
        values = np.asarray(values)
        if values.ndim > 1:
            return np.array([self.at(row, frequency_hz) for row in values])
        if not np.any(values):
            return np.zeros(frequency_hz.shape, dtype=complex)
        if np.any(values == 0):
            raise ModelError("a figure is zero at some frequencies and not at others")
        position = np.log(self.frequency)
        magnitude = np.interp(np.log(frequency_hz), position, np.log(np.abs(values)))
        phase = np.interp(np.log(frequency_hz), position, np.unwrap(np.angle(values)))
        return np.exp(magnitude + 1j * phase)

    def noise_at(self, frequency_hz):
        frequency_hz = _within(frequency_hz, self.noise_frequency)
        return np.exp(np.interp(np.log(frequency_hz), np.log(self.noise_frequency), np.log(self.noise)))

    def value_at(self, values, frequency_hz):
        return complex(self.at(values, [frequency_hz])[0])

    def divider_corner_hz(self, frequency_hz=10.0):
        """G/(2 pi C) of a divider unit with its pseudo-resistor: the current that the bulk
        nodes push into a light input held still, per volt on them."""
        unit = -self.value_at(self.input_admittance[1, 0], frequency_hz) / self.value_at(self.divider[0], frequency_hz)
        if not unit.imag > 0:
            return None
        return frequency_hz * unit.real / unit.imag

    def divider_gain(self, frequency_hz=None):
        """The heavy input's gain onto the bulk nodes, at the sweep's lowest point or at frequency_hz."""
        if frequency_hz is None:
            return abs(self.divider[0, 0])
        return abs(self.value_at(self.divider[0], frequency_hz))


@dataclass(frozen=True)
class Blocks:
    """The three OTAs and the ladder capacitors (grounded-equivalent, farads) at one point and code."""
    otas: tuple
    capacitors: dict
    vdd: float
    temp: float
    code: int

    def scaled(self, pair=(1.0, 1.0, 1.0), divider=((1.0,) * 3,) * 3, capacitors=None):
        """The blocks with each pair's gm, each input's divider gain and each capacitor scaled.

        A divider gain moves that input's transconductance alone, since the
        input reaches the pair only through the divider.
        """
        otas = []
        for ota, pair_scale, divider_scale in zip(self.otas, pair, divider):
            divider_scale = np.asarray(divider_scale, dtype=float)[:, None]
            otas.append(replace(ota, transconductance=ota.transconductance * pair_scale * divider_scale,
                                divider=ota.divider * divider_scale))
        values = dict(self.capacitors)
        for name, scale in (capacitors or {}).items():
            values[name] = values[name] * scale
        return replace(self, otas=tuple(otas), capacitors=values)


def _columns(folder, drive, names):
    columns = measure.read_wrdata(folder / ("ac_" + drive), scale="frequency", names=names)
    for name in names:
        if not np.iscomplexobj(columns[name]):
            raise ModelError("%s: %s is not complex" % (folder / ("ac_" + drive), name))
    return columns


def read_ota(folder):
    """One OTA's figures from the files that benches/blocks.sp wrote into folder."""
    folder = Path(folder)
    outputs = ["i(v.x1.vop)", "i(v.x1.von)", "v(x1.bp)", "v(x1.bn)"]
    drives = ["i(e.x1.e%d%s)" % (j, side) for j in (1, 2, 3) for side in "pn"]
    runs = [_columns(folder, drive, outputs + drives) for drive in ("vheavy", "vlight2", "vlight3")]
    output = _columns(folder, "voutput", outputs)
    frequency = runs[0]["frequency"]
    for run in runs[1:] + [output]:
        if run["frequency"].shape != frequency.shape or not np.allclose(run["frequency"], frequency, rtol=1e-9):
            raise ModelError("%s: the drives' sweeps differ" % folder)

    # a differential volt on each input in turn; a source's current flows into its plus node
    transconductance = np.array([(run["i(v.x1.vop)"] - run["i(v.x1.von)"]) / weight
                                 for run, weight in zip(runs, ladder.WEIGHTS)])
    output_admittance = output["i(v.x1.von)"] - output["i(v.x1.vop)"]
    input_admittance = np.array([[run["i(e.x1.e%dn)" % j] - run["i(e.x1.e%dp)" % j] for run in runs]
                                 for j in (1, 2, 3)])
    divider = np.array([run["v(x1.bp)"] - run["v(x1.bn)"] for run in runs])

    noise = measure.read_wrdata(folder / "noise", scale="frequency", names=["onoise_spectrum"])
    density = (noise["onoise_spectrum"] * 1e-9) ** 2

    band = frequency >= 1.0
    if np.any(transconductance[:, band].real <= 0):
        raise ModelError("%s: a transconductance is not positive in the band" % folder)
    if np.any(np.diagonal(input_admittance)[band].imag <= 0):
        raise ModelError("%s: an input is not capacitive in the band" % folder)
    if np.any(density <= 0):
        raise ModelError("%s: the noise density is not positive" % folder)
    return Ota(frequency=frequency, transconductance=transconductance, output_admittance=output_admittance,
               input_admittance=input_admittance, divider=divider, noise_frequency=noise["frequency"],
               noise=density)


def read_capacitors(folder):
    """Ladder capacitors, grounded-equivalent, from the ladder's currents at 100 Hz.

    The floating node capacitors are half their node's value, and C2 is one
    capacitor on each side.
    """
    folder = Path(folder)
    names = {"vheavy": ["i(vlight2)", "i(voutput)"], "vlight2": ["i(vl3n)"], "vlight3": ["i(vlln)"],
             "voutput": ["i(vl3n)"]}
    currents = {}
    for drive, columns in names.items():
        run = _columns(folder, drive, columns)
        at_100 = int(np.argmin(np.abs(np.log(run["frequency"] / 100.0))))
        omega = 2 * math.pi * run["frequency"][at_100]
        currents[drive] = {name: run[name][at_100].imag / omega for name in columns}
    values = {
        "c1": 2 * currents["vheavy"]["i(vlight2)"],
        "c2": (currents["vheavy"]["i(voutput)"] + currents["vlight2"]["i(vl3n)"]) / 2,
        "cl": 2 * currents["vlight3"]["i(vlln)"],
        "c3": 2 * currents["voutput"]["i(vl3n)"],
    }
    bad = [name for name, value in values.items() if not value > 0]
    if bad:
        raise ModelError("%s: ladder capacitor %s not positive" % (folder, ", ".join(bad)))
    return values


def _operating_point_deck(text, solver):
    """The deck with its analyses replaced by one operating point, written out."""
    control = "\n".join([".option " + solver, ".control", "set wr_vecnames", "set wr_singlescale",
                          "set numdgt=12", "op", "wrdata operating_point all", ".endc", ".end", ""])
    return text[:text.index("\n.control")] + "\n" + control


def _nodesets(path):
    """.nodeset lines for every node of a wrdata file of an operating point."""
    lines = Path(path).read_text().splitlines()
    if len(lines) != 2:
        raise ModelError("%s: not one operating point" % path)
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values):
        raise ModelError("%s: %d names and %d values" % (path, len(names), len(values)))
    nodes = {}
    for name, value in zip(names[1:], values[1:]):
        if "#" not in name:
            nodes[name] = float(value)
    if not nodes:
        raise ModelError("%s: no node voltages" % path)
    return "\n".join(".nodeset v(%s)=%.12g" % item for item in nodes.items())


def simulate_blocks(folder, header, netlist, root, point, code):
    """Run the block deck for each OTA at (vdd, temp) and code, and read the figures.

    The operating point is found first, by Sparse or, where its stepping fails,
    by KLU, and handed to the deck as nodesets. At ss_cold each solver failed
    on an OTA where the other converged, and the deck's noise run needs Sparse.
    """
    folder = Path(folder)
    text = bench.deck_at_code(Path(root, DECK).read_text(), trim.point_header(header, *point), netlist, code)
    if "\nx1 ib1 " not in text or "\nrspare2 ib2 " not in text or "\nrspare3 ib3 " not in text:
        raise ModelError("%s: no x1 on ib1 beside rspare2 and rspare3" % DECK)

    def run(k):
        work = folder / ("ota%d" % k)
        deck = text
        if k > 1:
            deck = deck.replace("\nx1 ib1 ", "\nx1 ib%d " % k).replace("\nrspare%d ib%d " % (k, k), "\nrspare%d ib1 " % k)
        try:
            trim.simulate(work / "operating_point", _operating_point_deck(deck, "sparse"), root)
        except trim.TrimError:
            trim.simulate(work / "operating_point", _operating_point_deck(deck, "klu"), root)
        nodesets = _nodesets(work / "operating_point" / "operating_point")
        trim.simulate(work, deck.replace("\n.control", "\n" + nodesets + "\n.control", 1), root)
        return work

    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        works = list(pool.map(run, (1, 2, 3)))
    return Blocks(otas=tuple(read_ota(work) for work in works), capacitors=read_capacitors(works[0]),
                  vdd=point[0], temp=point[1], code=code)


# the filter

def build(blocks, top):
    """The ladder with the blocks' capacitors and the wire loads.

    The OTAs' admittances come in per frequency. The input node's wire load is
    left out, since against the 1 MOhm source it puts a pole in the megahertz.
    """
    gains = [ota.value_at(ota.transconductance[0], 10.0).real for ota in blocks.otas]
    loads = ladder.Loads(cu=0.0, cp=0.0, cout=0.0, gout=(0.0, 0.0, 0.0), source_resistance=SOURCE_RESISTANCE,
                         load=LOAD, port=(0.0, 0.0))
    values = blocks.capacitors
    wires = top.wires
    return ladder.Ladder(c1=values["c1"] + wires.get("v1", 0.0), c2=values["c2"], c3=values["c3"] + wires.get("v3", 0.0),
                         cl=values["cl"] + wires.get("vl", 0.0), g1=gains[0], g2=gains[1], g3=gains[2], loads=loads,
                         wiring=top.wiring)


def _admittances(blocks, frequency):
    """Transconductance, output and input admittances at each frequency, in the ladder's order."""
    transconductance = np.array([ota.at(ota.transconductance, frequency) for ota in blocks.otas])
    output_admittance = np.array([ota.at(ota.output_admittance, frequency) for ota in blocks.otas])
    input_admittance = np.array([ota.at(ota.input_admittance.reshape(9, -1), frequency).reshape(3, 3, -1)
                                 for ota in blocks.otas])
    return (np.transpose(transconductance, (2, 0, 1)), output_admittance.T,
            np.transpose(input_admittance, (3, 0, 1, 2)))


def response(blocks, top, frequency=FREQUENCY):
    """v3 over the differential source voltage."""
    h, _ = ladder.response(build(blocks, top), frequency, *_admittances(blocks, frequency))
    return h


def noise_density(blocks, top, frequency):
    """Output noise density in V^2/Hz: the OTAs through the ladder and the source resistors."""
    admittances = _admittances(blocks, frequency)
    model = build(blocks, top)
    impedance = ladder.transimpedance(model, frequency, *admittances)
    h, _ = ladder.response(model, frequency, *admittances)
    thermal = 4 * BOLTZMANN * (blocks.temp + 273.15) * SOURCE_RESISTANCE
    total = 2 * thermal * np.abs(h) ** 2
    for k, ota in enumerate(blocks.otas):
        total = total + np.abs(impedance[:, k]) ** 2 * ota.noise_at(frequency)
    return total


def noise_uv(blocks, top, band=NOISE_BAND_HZ):
    frequency = np.geomspace(band[0], band[1], 801)
    density = noise_density(blocks, top, frequency)
    return 1e6 * math.sqrt(np.trapezoid(density, frequency))


def cutoff_hz(blocks, top):
    return measure.cutoff_hz(FREQUENCY, response(blocks, top))


def figures(blocks, top):
    """The model's cutoff, passband, rejection at 450 Hz, integrated noise, DC gain and divider corner."""
    h = response(blocks, top)
    low, high = measure.passband_extremes(FREQUENCY, h)
    dc = abs(response(blocks, top, np.array([blocks.otas[0].frequency[0]]))[0])
    values = {"fc_hz": measure.cutoff_hz(FREQUENCY, h), "gain_min_db": low, "gain_max_db": high,
              "rejection_db": measure.rejection_db(FREQUENCY, h), "noise_uv": noise_uv(blocks, top),
              "dc_gain_db": 20 * math.log10(dc)}
    corners = [ota.divider_corner_hz() for ota in blocks.otas]
    if None in corners:
        raise ModelError("a divider unit carries no capacitance")
    values["divider_corner_hz"] = max(corners)
    return values


# files

def save(blocks, path):
    def pack(values):
        values = np.asarray(values)
        return {"re": values.real.tolist(), "im": values.imag.tolist()} if np.iscomplexobj(values) else values.tolist()

    data = {"vdd": blocks.vdd, "temp": blocks.temp, "code": blocks.code, "capacitors": blocks.capacitors,
            "otas": [{name: pack(getattr(ota, name)) for name in Ota.__dataclass_fields__} for ota in blocks.otas]}
    Path(path).write_text(json.dumps(data))


def load(path):
    """Blocks saved by save; a missing, truncated or garbled file raises ModelError."""
    def unpack(value):
        if isinstance(value, dict):
            return np.asarray(value["re"], dtype=float) + 1j * np.asarray(value["im"], dtype=float)
        return np.asarray(value, dtype=float) if isinstance(value, list) else float(value)

    try:
        data = json.loads(Path(path).read_text())
        otas = []
        for item in data["otas"]:
            fields = {name: unpack(item[name]) for name in Ota.__dataclass_fields__}
            otas.append(Ota(**fields))
        blocks = Blocks(otas=tuple(otas), capacitors={name: float(data["capacitors"][name])
                                                       for name in ("c1", "c2", "c3", "cl")},
                        vdd=float(data["vdd"]), temp=float(data["temp"]), code=int(data["code"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError("%s: %s" % (path, error)) from None
    if len(blocks.otas) != 3:
        raise ModelError("%s: %d otas, not 3" % (path, len(blocks.otas)))
    for ota in blocks.otas:
        n = len(ota.frequency)
        if (ota.transconductance.shape != (3, n) or ota.output_admittance.shape != (n,)
                or ota.input_admittance.shape != (3, 3, n) or ota.divider.shape != (3, n)):
            raise ModelError("%s: the sweeps differ in length" % path)
        if ota.noise.shape != ota.noise_frequency.shape:
            raise ModelError("%s: the noise sweep differs in length" % path)
        if n < 2 or np.any(np.diff(ota.frequency) <= 0) or np.any(np.diff(ota.noise_frequency) <= 0):
            raise ModelError("%s: a sweep does not increase" % path)
    return blocks


# the model bench

def run(folder, header, netlist, root):
    """Model against transistors at the corner, at the code that the corner's trim pass selects.

    The trim pass is the transistors' own, as for every filter bench (yamfilt.bench),
    and the two cutoffs are compared at mid code as well. The model then trims itself
    and gives its figures at its own code.
    """
    folder = Path(folder)
    top = read_top(Path(root, TOP))
    point = trim.header_point(header)
    simulated = {}

    def blocks_at(where, code):
        if (where, code) not in simulated:
            name = "blocks_%03dv_%gc_code%d" % (round(where[0] * 100), where[1], code)
            simulated[where, code] = simulate_blocks(folder / name, header, netlist, root, where, code)
        return simulated[where, code]

    points = [point] if point == trim.TRIM_POINT else [point, trim.TRIM_POINT]
    mid = trim.cutoffs(folder / "filter_mid", header, netlist, root, points, trim.MID_CODE)
    code_transistor = trim.trim_code(mid[-1])
    if code_transistor == trim.MID_CODE:
        fc_transistor = mid[0]
    else:
        fc_transistor, = trim.cutoffs(folder / "filter_trimmed", header, netlist, root, [point], code_transistor)
    fc_model = cutoff_hz(blocks_at(point, code_transistor), top)
    fc_mid_model = cutoff_hz(blocks_at(point, trim.MID_CODE), top)
    save(blocks_at(point, trim.MID_CODE), folder / "blocks_mid.json")

    code = trim.trim_code(cutoff_hz(blocks_at(trim.TRIM_POINT, trim.MID_CODE), top))
    trimmed = blocks_at(point, code)
    save(trimmed, folder / "blocks_trimmed.json")

    result = {"fc_model_hz": fc_model, "fc_transistor_hz": fc_transistor,
              "fc_error_pct": 100 * (fc_model / fc_transistor - 1), "code_transistor": code_transistor,
              "fc_mid_model_hz": fc_mid_model, "fc_mid_transistor_hz": mid[0],
              "fc_error_mid_pct": 100 * (fc_mid_model / mid[0] - 1), "code": code}
    trimmed_figures = figures(trimmed, top)
    trimmed_figures["fc_trimmed_hz"] = trimmed_figures.pop("fc_hz")
    result.update(trimmed_figures)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yamfilt.model", description=__doc__.splitlines()[0])
    trim.add_signoff_arguments(parser)
    options = parser.parse_args(argv)
    try:
        folder, header, netlist = trim.signoff_inputs(parser, options)
        result = run(folder, header, netlist, Path.cwd())
    except (OSError, trim.TrimError, measure.MeasurementError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
