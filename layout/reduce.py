#!/usr/bin/env python3
import sys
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


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    reduced, count, fingers = reduce(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(reduced) + "\n")
    print(f"{target}: {count} MOS instances from {fingers} fingers")


if __name__ == "__main__":
    main()
