import pytest

from yamfilt import bench, trim

DECK = """yamfilt noise bench
.include benches/fixture.sp
vsp sp 0 dc {vdd/2} ac 1

.control
noise v(outp,outn) vsp dec 20 1 150
.endc
.end
"""


def test_deck_takes_header_cells_and_code():
    text = bench.deck_at_code(DECK, ".temp 70\n.param vdd=0.55", "/run/cells.spice", 0b10011)
    lines = text.splitlines()
    assert lines[0] == "yamfilt noise bench"
    assert lines[1:5] == [".temp 70", ".param vdd=0.55", ".param ref_temp=70", ".include /run/cells.spice"]
    bits = ".param trim_bit0=1 trim_bit1=1 trim_bit2=0 trim_bit3=0 trim_bit4=1"
    assert lines.index(bits) == lines.index(".control") - 1
    assert lines.index(".include benches/fixture.sp") < lines.index(bits)


def test_header_without_temperature_fails():
    with pytest.raises(trim.TrimError):
        bench.deck_at_code(DECK, ".param vdd=0.55", "/run/cells.spice", 16)


def test_deck_without_control_block_fails():
    with pytest.raises(trim.TrimError):
        bench.deck_at_code("title\nr1 a 0 1k\n.end\n", ".temp 27\n.param vdd=0.6", "cells.spice", 16)


def test_printed_figures_in_order():
    output = "Circuit: yamfilt\nv(outp) = 3.0e-01\npm1_deg = 121.4\n  vout_uv  =  243.0 \nno figure here\n"
    assert bench.printed_figures(output) == {"pm1_deg": 121.4, "vout_uv": 243.0}


@pytest.mark.parametrize("line", ["pm1_deg = nan", "pm1_deg = 1.2.3", "pm1_deg = abc"])
def test_garbled_figure_fails(line):
    with pytest.raises(trim.TrimError):
        bench.printed_figures(line + "\n")
