#!/usr/bin/env python3
import argparse
from pathlib import Path


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse(value):
    value = value.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if value.endswith(suffix):
            return float(value[:-len(suffix)]) * SCALE[suffix]
    return float(value)


def values(fields):
    return {key: parse(value) for key, value in (field.split("=") for field in fields)}


def number(value):
    return f"{value:.6g}"


# parallel fingers (same model, gate, bulk, channel nets, width and length) become one instance.
# Their diffusion must be summed, never dropped, because BSIM4 gives a junction with no area and no
# perimeter a fixed 1e-14 A saturation current, far above a pseudo-resistor finger's leakage.
def reduce(lines):
    kept, groups, fingers = [], {}, 0
    for line in lines:
        fields = line.split()
        if not fields or line[0] not in "Xx" or "fet" not in fields[5]:
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        size = values(fields[6:])
        channel = tuple(sorted((drain, source)))
        key = (model, gate, bulk, channel, size["w"], size["l"])
        group = groups.setdefault(key, {"count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        flipped = (drain, source) != channel
        fingers += 1
        group["count"] += 1
        group["ad"] += size["as" if flipped else "ad"]
        group["as"] += size["ad" if flipped else "as"]
        group["pd"] += size["ps" if flipped else "pd"]
        group["ps"] += size["pd" if flipped else "ps"]

    devices = []
    for k, ((model, gate, bulk, (drain, source), width, length), group) in enumerate(groups.items()):
        count = group["count"]
        sizes = " ".join(f"{name}={number(group[name])}" for name in ("ad", "as", "pd", "ps"))
        devices.append(f"Xm{k} {drain} {gate} {source} {bulk} {model} w={number(width * count)} "
                       f"l={number(length)} nf={count} {sizes}")

    end = next(k for k, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + devices + kept[end:], len(groups), fingers


# Magic's sky130 n-well area capacitance (defaultareacap nwell), in F/um2
WELL_AREA_CAP = 0.12e-15


def well_areas(text):
    """Drawn n-well area (um2) of each net, from the ps2nw diodes of the generated wells file."""
    areas = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "Dd":
            continue
        if len(fields) < 5 or fields[1] != "vss" or "ps2nw" not in fields[3]:
            raise ValueError(f"not a ps2nw diode from vss: {line!r}")
        size = values(fields[4:])
        if "area" not in size:
            raise ValueError(f"no area on {line!r}")
        areas[fields[2]] = areas.get(fields[2], 0.0) + size["area"]
    if not areas:
        raise ValueError("the wells file holds no diode")
    return areas


def remove_well_area(lines, areas, ground="vss"):
    """Each net's capacitance to ground less Magic's area term of its drawn wells, since the wells
    file puts the whole junction back at the level above. A net whose extracted capacitance is
    smaller than that term loses it all, and is returned among the short nets."""
    totals, kept = {}, []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc" and ground in fields[1:3] and len(fields) >= 4:
            net = fields[2] if fields[1] == ground else fields[1]
            if net in areas:
                totals[net] = totals.get(net, 0.0) + parse(fields[3])
                continue
        kept.append(line)
    missing = sorted(set(areas) - set(totals))
    if missing:
        raise ValueError(f"no extracted capacitance to {ground} on the well nets {', '.join(missing)}")

    end = next(k for k, line in enumerate(kept) if line.lower().startswith(".ends"))
    wiring, short = [], []
    for net in sorted(totals):
        left = totals[net] - WELL_AREA_CAP * areas[net]
        if left > 0:
            wiring.append(f"Cwire_{net} {net} {ground} {number(left)}")
        else:
            short.append(net)
    return kept[:end] + wiring + kept[end:], short


def main():
    parser = argparse.ArgumentParser(prog="python3 layout/reduce.py")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--wells", help="generated wells file, whose area terms are taken out")
    options = parser.parse_args()
    source, target = Path(options.source), Path(options.target)
    lines = source.read_text().splitlines()
    reduced, count, fingers = reduce(lines)
    if options.wells:
        reduced, short = remove_well_area(reduced, well_areas(Path(options.wells).read_text()))
        for net in short:
            print(f"note: {net} has less extracted capacitance to vss than its well's area term; none is left on it")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(reduced) + "\n")
    print(f"{target}: {count} MOS instances from {fingers} fingers")


if __name__ == "__main__":
    main()
