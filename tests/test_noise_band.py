"""Every bench that integrates the output noise does so from 1 Hz to exactly 150 Hz.

The specification's noise rows integrate the differential output noise from 1 Hz to
150 Hz, and ngspice's onoise_total integrates over the swept points only. Each
bench's noise line is run on resistors whose density is flat and known, so the
integral tells the band that the line covers.
"""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "noise" / "resistors.sp"

BAND_HZ = (1.0, 150.0)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27
RESISTANCE = 2e3  # resistors.sp: 2k || 2k on outp and 1k on outn
NOISE_LINE = re.compile(r"^\s*noise\s", re.IGNORECASE)

INTEGRATING = sorted(path for path in (ROOT / "benches").glob("*.sp") if "onoise_total" in path.read_text())


def noise_line(deck):
    lines = [line for line in deck.read_text().splitlines() if NOISE_LINE.match(line)]
    assert len(lines) == 1, f"{deck.name} has {len(lines)} noise lines"
    return lines[0].strip()


def integrated_uv(line, folder):
    """vout_uv of resistors.sp with the given noise line."""
    text = CASE.read_text().replace("* noise line\n", line + "\n")
    assert line in text
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^vout_uv = (\S+)$", done.stdout, re.MULTILINE)
    assert len(found) == 1, done.stdout
    return float(found[0])


def expected_uv(low, high):
    return 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN * RESISTANCE * (high - low))


def test_benches_that_integrate_noise_are_found():
    assert {path.name for path in INTEGRATING} >= {"noise.sp", "range.sp"}


@pytest.mark.parametrize("deck", INTEGRATING, ids=lambda path: path.name)
def test_noise_integral_spans_the_band(deck, tmp_path):
    assert integrated_uv(noise_line(deck), tmp_path) == pytest.approx(expected_uv(*BAND_HZ), rel=1e-3)


def test_short_sweep_is_caught(tmp_path):
    # 20 points a decade from 1 Hz end at 141.25 Hz, below the stop frequency
    found = integrated_uv("noise v(outp,outn) vsp dec 20 1 150", tmp_path)
    assert found == pytest.approx(expected_uv(1.0, 10 ** (43 / 20)), rel=1e-3)
    assert found != pytest.approx(expected_uv(*BAND_HZ), rel=1e-3)
