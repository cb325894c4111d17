"""A yamfilt filter deck run at its trimmed code, as a sign-off command bench.

The part in the field runs at the code that one trim pass selects, so the
deck's corner is simulated at that code: the mid-code cutoff is measured at
27 C and 0.6 V on the corner's process, passives and mismatch sample, the code
follows from the DAC law in yamfilt.trim, and the deck then runs at the
corner's own supply and temperature with the trim pins at that code.
"""

import argparse
import re
import sys
from pathlib import Path

from yamfilt import measure, trim

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def deck_at_code(deck_text, header, netlist, code):
    """The deck with the corner's header, the cells and the trim bits set."""
    lines = deck_text.splitlines()
    title, body = lines[0], lines[1:]
    if not any(line.lower().startswith(".control") for line in body):
        raise trim.TrimError("the deck has no .control block")

    text = [title, trim.point_header(header, *trim.header_point(header)), f".include {netlist}"]
    for line in body:
        if line.lower().startswith(".control"):
            text.append(trim.bits_param(code))
        text.append(line)
    return "\n".join(text) + "\n"


def printed_figures(output):
    """The "name = number" lines that a deck echoes, in order."""
    figures = {}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise trim.TrimError(f"{name} is printed as {value!r}") from None
        if number != number:
            raise trim.TrimError(f"{name} is NaN")
        figures[name] = number
    return figures


def run(folder, deck_path, header, netlist, root, analysis=None, periods=5, expected=()):
    fc_mid, code = trim.find_code(folder / "trim_point", header, netlist, root)
    figures = {"fc_mid_hz": fc_mid, "code": code}

    work = folder / "bench"
    output = trim.simulate(work, deck_at_code(Path(deck_path).read_text(), header, netlist, code), root)
    printed = printed_figures(output)
    missing = [name for name in expected if name not in printed]
    if missing:
        raise trim.TrimError(f"the deck printed no {', '.join(missing)}")
    figures.update(printed)

    if analysis:
        options = argparse.Namespace(fundamental=10.0, stop=450.0, periods=periods)
        figures.update(measure.ANALYSES[analysis](work, options))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yamfilt.bench", description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--measure", choices=sorted(measure.ANALYSES), help="figures read from the deck's data files")
    parser.add_argument("--periods", type=int, default=5, help="fundamental periods analysed at the end (5)")
    parser.add_argument("--expect", nargs="*", default=[], help="figures the deck must print")
    trim.add_signoff_arguments(parser)
    options = parser.parse_args(argv)

    try:
        folder, header, netlist = trim.signoff_inputs(parser, options)
        figures = run(folder, options.deck, header, netlist, Path.cwd(), options.measure,
                      options.periods, options.expect)
    except (OSError, trim.TrimError, measure.MeasurementError) as error:
        print(f"bench {options.deck}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
