"""Trim yield of yamfilt from the model, over mismatch draws.

The spread of each block figure comes from the model bench's mismatch samples
at tt: the gm of each OTA's pair from its bulk nodes, each input's divider
gain and each ladder capacitor, as the sample's ratio to the nominal run. Each
draw scales the nominal blocks by factors drawn with those spreads, one trim
pass picks its code from the model's cutoff at mid code, 27 C and 0.6 V, and
the draw holds if its cutoff at that code stays in the window at every supply
and temperature point of the trim bench. A draw keeps its factors at every
point, and the factors are drawn independently, since 20 samples cannot show
their correlation.
"""

import argparse
import concurrent.futures
import math
import shlex
import sys
from pathlib import Path

import numpy as np

from yamfilt import measure, model, trim

WINDOW_HZ = (142.5, 157.5)
CAPACITORS = ("c1", "c2", "c3", "cl")


def pair_gain(ota):
    """Transconductance of the pair per volt on its bulk nodes, at 10 Hz."""
    return abs(ota.value_at(ota.transconductance[0], 10.0)) * 2 / abs(ota.value_at(ota.divider[0], 10.0))


def divider_gains(ota):
    return [abs(ota.value_at(row, 10.0)) for row in ota.divider]


def figures_of(blocks):
    """The block figures that the draws scale, by name."""
    values = {}
    for k, ota in enumerate(blocks.otas):
        values["pair%d" % (k + 1)] = pair_gain(ota)
        for j, gain in enumerate(divider_gains(ota)):
            values["divider%d_%d" % (k + 1, j + 1)] = gain
    values.update({name: blocks.capacitors[name] for name in CAPACITORS})
    return values


def spread(nominal, samples):
    """Standard deviation of each figure's log ratio to the nominal, over the samples."""
    if len(samples) < 2:
        raise model.ModelError("a spread needs two samples or more, %d given" % len(samples))
    base = figures_of(nominal)
    ratios = {name: [] for name in base}
    for blocks in samples:
        for name, value in figures_of(blocks).items():
            ratios[name].append(math.log(value / base[name]))
    return {name: float(np.std(values, ddof=1)) for name, values in ratios.items()}


def draw(sigma, generator):
    """Scale factors of one draw."""
    factor = {name: math.exp(generator.normal(0.0, value)) for name, value in sigma.items()}
    return {
        "pair": tuple(factor["pair%d" % k] for k in (1, 2, 3)),
        "divider": tuple(tuple(factor["divider%d_%d" % (k, j)] for j in (1, 2, 3)) for k in (1, 2, 3)),
        "capacitors": {name: factor[name] for name in CAPACITORS},
    }


class Nominal:
    """Nominal blocks at each supply and temperature point and code, simulated once each."""

    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = Path(folder), header, netlist, root
        self.cache = {}

    def blocks(self, point, code):
        key = (point, code)
        if key not in self.cache:
            name = "%03dv_%gc_code%d" % (round(point[0] * 100), point[1], code)
            self.cache[key] = model.simulate_blocks(self.folder / name, self.header, self.netlist, self.root,
                                                    point, code)
        return self.cache[key]

    def prepare(self, codes, workers):
        """Simulate every point at the codes given, a few at a time."""
        keys = [(point, code) for code in sorted(codes) for point in trim.RANGE_POINTS
                if (point, code) not in self.cache]
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            list(pool.map(lambda key: self.blocks(*key), keys))


def run_draws(nominal, sigma, top, draws, seed, workers):
    generator = np.random.default_rng(seed)
    factors = [draw(sigma, generator) for _ in range(draws)]

    mid = nominal.blocks(trim.TRIM_POINT, trim.MID_CODE)
    before = [model.cutoff_hz(mid.scaled(**item), top) for item in factors]
    codes = [trim.trim_code(fc) for fc in before]
    nominal.prepare(set(codes), workers)

    results = []
    for item, fc_mid, code in zip(factors, before, codes):
        trimmed = [model.cutoff_hz(nominal.blocks(point, code).scaled(**item), top) for point in trim.RANGE_POINTS]
        results.append({"fc_mid_hz": fc_mid, "code": code, "fc_low_hz": min(trimmed), "fc_high_hz": max(trimmed),
                        "trimmed": trimmed})
    return results


def summary(results, sigma, samples, command):
    held = [item for item in results if WINDOW_HZ[0] <= item["fc_low_hz"] and item["fc_high_hz"] <= WINDOW_HZ[1]]
    before = np.array([100 * (item["fc_mid_hz"] / trim.TARGET_HZ - 1) for item in results])
    after = np.array([100 * max(abs(item["fc_low_hz"] / trim.TARGET_HZ - 1), abs(item["fc_high_hz"] / trim.TARGET_HZ - 1))
                      for item in results])
    low = np.array([item["fc_low_hz"] for item in results])
    high = np.array([item["fc_high_hz"] for item in results])
    codes, counts = np.unique([item["code"] for item in results], return_counts=True)
    lines = [
        "# generated by make yield, whose last step is: %s" % command,
        "# model from block simulations of the extracted ota at tt, spread from %d mismatch samples" % samples,
        "draws = %d" % len(results),
        "trim_yield_pct = %.1f" % (100 * len(held) / len(results)),
        "fc_error_before_mean_pct = %.2f" % before.mean(),
        "fc_error_before_sigma_pct = %.2f" % before.std(ddof=1),
        "fc_error_before_worst_pct = %.2f" % before[np.argmax(np.abs(before))],
        "fc_error_after_median_pct = %.2f" % np.median(after),
        "fc_error_after_worst_pct = %.2f" % after.max(),
        "fc_trimmed_low_hz = %.1f" % low.min(),
        "fc_trimmed_high_hz = %.1f" % high.max(),
        "codes = %s" % ", ".join("%d: %d" % pair for pair in zip(codes, counts)),
    ]
    lines += ["sigma_%s_pct = %.3f" % (name, 100 * value) for name, value in sigma.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yamfilt.trim_yield", description=__doc__.splitlines()[0])
    parser.add_argument("samples", help="the model bench's run folders at tt, nominal first (tt, tt_sample_*)")
    parser.add_argument("--work", default="build/yield/nominal", help="folder of the nominal block runs")
    parser.add_argument("--draws", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=2, help="block runs at once, three ngspice each")
    parser.add_argument("--out", help="write the figures here too")
    options = parser.parse_args(argv)
    command = "python3 -m yamfilt.trim_yield " + " ".join(shlex.quote(item) for item in (argv or sys.argv[1:]))

    try:
        folder = Path(options.samples)
        nominal_run = folder / "tt"
        sample_runs = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        header = (nominal_run / "header.spice").read_text()
        netlist = (nominal_run / "cells.spice").resolve()
        top = model.read_top(Path("cells/yamfilt.sp"))
        sigma = spread(model.load(nominal_run / "blocks_mid.json"),
                       [model.load(run / "blocks_mid.json") for run in sample_runs])
        nominal = Nominal(options.work, header, netlist, Path.cwd())
        nominal.prepare([trim.MID_CODE], options.workers)
        results = run_draws(nominal, sigma, top, options.draws, options.seed, options.workers)
        text = summary(results, sigma, len(sample_runs), command)
    except (OSError, trim.TrimError, measure.MeasurementError, model.ModelError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if options.out:
        Path(options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
