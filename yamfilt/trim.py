"""One-pass cutoff trim of yamfilt, run as a sign-off command bench.

The cutoff is measured at mid code, 27 C and 0.6 V on the corner's process
and passives, a code is computed from the DAC law, and the cutoff is then
measured at that code over the supply and temperature range.
"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from yamfilt import measure

TARGET_HZ = 150.0
MID_CODE = 16
TRIM_POINT = (0.60, 27.0)
RANGE_POINTS = [(0.55, 0.0), (0.55, 70.0), (0.65, 0.0), (0.65, 70.0), (0.60, 27.0)]


class TrimError(RuntimeError):
    """A trim run whose simulation or measurement failed."""


def dac_gain(code):
    return 0.7 + 0.6 * code / 31


def trim_code(fc_hz, target_hz=TARGET_HZ):
    """The code that scales the mid-code cutoff to the target, by the DAC law."""
    if not fc_hz > 0:
        raise TrimError(f"cutoff {fc_hz} is not a positive frequency")
    code = round(31 / 0.6 * (dac_gain(MID_CODE) * target_hz / fc_hz - 0.7))
    return min(31, max(0, code))


def point_header(text, vdd, temp):
    """The sign-off header moved to another supply and temperature.

    ref_temp sets the bench reference current, which is a plain current source
    because a b-source on temper left Newton iteration without an operating point.
    """
    kept = [line for line in text.splitlines()
            if not line.lower().startswith((".temp", ".param vdd=", ".param ref_temp="))]
    return "\n".join(kept + [f".temp {temp:g}", f".param vdd={vdd:g}", f".param ref_temp={temp:g}"])


def header_point(text):
    """The (vdd, temp) that a sign-off header sets."""
    vdd = temp = None
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".temp"] and len(words) == 2:
            temp = float(words[1])
        elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
            vdd = float(words[1][4:])
    if vdd is None or temp is None:
        raise TrimError("the header sets no .temp or no vdd parameter")
    return vdd, temp


# The trim decks run op and ac only, and solve with KLU: Sparse 1.3 found no operating point for
# the trimmed run of tt sample 12 at 0.6 V and 27 C on the extracted ota, which KLU finds. The
# other benches keep Sparse, since ngspice 45 runs no noise analysis with KLU.
KLU = ".option klu"


def bits_param(code):
    """The .param line that sets the trim pins' levels for a code."""
    return ".param " + " ".join(f"trim_bit{bit}={(code >> bit) & 1}" for bit in range(5))


def deck(header, netlist, root, points, code):
    """One ac run at the code for each (vdd, temp) point, each into its own file.

    The deck starts at the first point. Later points move the supply by
    alterparam and reset, and the temperature by option temp after the reset,
    because reset restores the deck's own .temp.
    """
    runs = []
    for vdd, temp in points:
        runs += [f"alterparam vdd={vdd:g}", f"alterparam ref_temp={temp:g}", "reset", f"option temp={temp:g}",
                 "ac dec 50 0.5 2k", "let vd = v(outp)-v(outn)",
                 f"wrdata ac_{_label(vdd, temp)}.dat vd", "destroy all", ""]
    runs = "\n".join(runs)
    return f"""* yamfilt trim runs at code {code}
{point_header(header, *points[0])}
{KLU}
.include {netlist}
.include {root}/benches/fixture.sp
{bits_param(code)}
vsp sp 0 dc {{vdd/2}} ac 0.5
vsn sn 0 dc {{vdd/2}} ac -0.5
xdut inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd 0 yamfilt

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
{runs}
.endc
.end
"""


# the settings that sign-off writes beside its plain decks; hsa binning is what
# places the kit's multi-finger devices in their model bins
SPICE_SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                  "set numdgt=10", "set ngbehavior=hsa"]


def spice_init(root):
    """The .spiceinit for decks run here: sign-off's settings and the configuration's init lines.

    Sign-off writes a .spiceinit only beside plain decks, so a command bench must
    write its own (among its lines the setting that turns the transient fallback off).
    """
    with open(Path(root) / "signoff" / "yamfilt.toml", "rb") as config:
        lines = tomllib.load(config).get("spice", {}).get("init", [])
    sourcepath = f"setcs sourcepath = ( $sourcepath '{root}' )"
    return "\n".join([*SPICE_SETTINGS, sourcepath, *lines]) + "\n"


def simulate(folder, text, root):
    """Run one deck in its own folder and return what ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice_init(root))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lstrip().lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        raise TrimError(f"ngspice failed in {folder}: {failed[0] if failed else f'exit code {done.returncode}'}")
    return done.stdout


def cutoffs(folder, header, netlist, root, points, code):
    """Simulate the points at one code in one folder and return their cutoffs."""
    simulate(folder, deck(header, netlist, root, points, code), root)
    found = []
    for vdd, temp in points:
        columns = measure.read_wrdata(folder / f"ac_{_label(vdd, temp)}.dat", scale="frequency", names=("vd",))
        found.append(measure.cutoff_hz(columns["frequency"], columns["vd"]))
    return found


def find_code(folder, header, netlist, root):
    """Mid-code cutoff at the trim point and the code that it selects."""
    fc_mid, = cutoffs(folder, header, netlist, root, [TRIM_POINT], MID_CODE)
    return fc_mid, trim_code(fc_mid)


def _label(vdd, temp):
    return f"{round(vdd * 100):03d}v_{temp:g}c"


def run(folder, header, netlist, root):
    figures = {}

    fc_mid, code = find_code(folder / "mid_code", header, netlist, root)
    figures["fc_mid_hz"] = fc_mid
    figures["fc_before_pct"] = 100 * (fc_mid / TARGET_HZ - 1)
    figures["code"] = code

    untrimmed = cutoffs(folder / "untrimmed", header, netlist, root, RANGE_POINTS, MID_CODE)
    trimmed = cutoffs(folder / "trimmed", header, netlist, root, RANGE_POINTS, code)
    for (vdd, temp), before, after in zip(RANGE_POINTS, untrimmed, trimmed):
        label = _label(vdd, temp)
        figures[f"fc_untrimmed_{label}_hz"] = before
        figures[f"fc_trimmed_{label}_hz"] = after

    figures["fc_low_hz"] = min(trimmed)
    figures["fc_high_hz"] = max(trimmed)
    figures["fc_after_pct"] = 100 * max(abs(fc / TARGET_HZ - 1) for fc in trimmed)
    return figures


def add_signoff_arguments(parser):
    """The run folder, header and cell netlist that sign-off hands a command bench."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))


def signoff_inputs(parser, options):
    missing = [name for name in ("dir", "header", "netlist") if not getattr(options, name)]
    if missing:
        parser.error("no " + ", ".join(missing) + " given and no SIGNOFF_ variable set")
    return Path(options.dir), Path(options.header).read_text(), Path(options.netlist).resolve()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_signoff_arguments(parser)
    options = parser.parse_args(argv)

    try:
        folder, header, netlist = signoff_inputs(parser, options)
        figures = run(folder, header, netlist, Path.cwd())
    except (OSError, TrimError, measure.MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
