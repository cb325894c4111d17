from pathlib import Path

import pytest

from yamfilt import trim

ROOT = Path(__file__).resolve().parents[1]


def test_mid_code_at_target():
    assert trim.trim_code(150.0) == 16


def test_code_follows_dac_law():
    # 10 % high at mid code: 1.010 * 150 / 165 = 0.918, so code = 31/0.6 * 0.218 = 11.27
    assert trim.trim_code(165.0) == 11
    # 10 % low: 1.010 * 150 / 135 = 1.122, so code = 31/0.6 * 0.422 = 21.8
    assert trim.trim_code(135.0) == 22


def test_high_and_low_move_opposite_ways():
    assert trim.trim_code(140.0) > 16 > trim.trim_code(160.0)


def test_code_is_clamped():
    assert trim.trim_code(1000.0) == 0
    assert trim.trim_code(20.0) == 31


@pytest.mark.parametrize("fc", [0.0, -150.0, float("nan")])
def test_bad_cutoff_fails(fc):
    with pytest.raises(trim.TrimError):
        trim.trim_code(fc)


def test_deck_sets_bits_and_points():
    text = trim.deck(".temp 70\n.param vdd=0.65\n.include models", "cells.spice", "/root",
                     [(0.55, 0.0), (0.65, 70.0)], 0b10110)
    assert ".temp 70" not in text and ".param vdd=0.65" not in text
    assert ".temp 0" in text and ".param vdd=0.55" in text and ".param ref_temp=0" in text
    assert ".param trim_bit0=0 trim_bit1=1 trim_bit2=1 trim_bit3=0 trim_bit4=1" in text
    lines = text.splitlines()
    second = lines.index("alterparam vdd=0.65")
    assert lines[second + 1:second + 4] == ["alterparam ref_temp=70", "reset", "option temp=70"]
    assert "wrdata ac_055v_0c.dat vd" in lines and "wrdata ac_065v_70c.dat vd" in lines


def test_deck_solves_with_klu_and_runs_no_noise():
    text = trim.deck(".temp 27\n.param vdd=0.6", "cells.spice", "/root", [(0.6, 27.0)], 16)
    assert ".option klu" in text.splitlines()
    assert "noise" not in text.lower()


def test_spice_init_turns_the_transient_fallback_off():
    init = trim.spice_init(ROOT)
    assert "set num_threads=1" in init and "set ngbehavior=hsa" in init
    assert "optran 1 1 1 0 " in init
