# ---------------------------------------------------------------------------
# tests/test_linearity.py : level-sweep figures
# ---------------------------------------------------------------------------
import math

import pytest

from echela.linearity import figures, slope

LEVELS = [5, 10, 20, 40]


def points(power, scale, iip3):
    return {level: {"tone": level * 1e-3, "im3": scale * (level * 1e-3) ** power, "iip3": iip3(level), "gain": 4.0}
            for level in LEVELS}


@pytest.mark.parametrize("power", [3, 2])
def test_slope_of_a_power_law(power):
    table = points(power, 1e2, lambda level: 1.0)
    assert slope(table, 5, 40) == pytest.approx(power, rel=1e-9)
    assert slope(table, 40, 5) == pytest.approx(power, rel=1e-9)


def test_figures_name_every_level_and_case():
    table = {"vcont": 1.27, "gain": 12.0, "points": {
        "inj": points(3, 1e2, lambda level: 2.0),
        "noinj": points(2, 1e1, lambda level: 1.0)}}
    values = figures(table, LEVELS)
    assert values["iip3_40mv_mv"] == pytest.approx(2000)
    assert values["iip3_noinj_5mv_mv"] == pytest.approx(1000)
    assert values["cancel_10mv_db"] == pytest.approx(20 * math.log10(2))
    assert values["slope_5_10"] == pytest.approx(3)
    assert values["slope_noinj_20_40"] == pytest.approx(2)


def test_missing_level_fails():
    table = {"vcont": 1.27, "gain": 12.0, "points": {
        "inj": points(3, 1e2, lambda level: 2.0),
        "noinj": points(3, 1e2, lambda level: 1.0)}}
    del table["points"]["noinj"][20]
    with pytest.raises(KeyError):
        figures(table, LEVELS)


def test_upper_tone_outside_its_range_fails(monkeypatch):
    from echela import linearity
    from echela.iip3 import BenchError
    with pytest.raises(BenchError, match="outside"):
        linearity.main(["--upper-mhz", "250"])


def test_window_holds_whole_periods_of_both_tones():
    from echela.spectrum import whole_periods
    assert whole_periods((100e6, 103e6)) == 3
    assert whole_periods((100e6, 107e6)) == 7
    assert whole_periods((107e6, 100e6)) == 7


def test_window_that_cannot_hold_whole_periods_fails():
    from echela.spectrum import whole_periods
    with pytest.raises(ValueError, match="whole periods"):
        whole_periods((100e6, 100.7e6), most=5)


# 1.3 MHz apart: whole periods of 100 MHz need 13 periods of the spacing, past the 12 allowed
def test_upper_tone_without_a_whole_period_window_fails():
    from echela import linearity
    from echela.iip3 import BenchError
    with pytest.raises(BenchError, match="whole periods"):
        linearity.main(["--upper-mhz", "101.3"])


def test_deck_takes_the_tone_pair_and_window_it_is_given():
    from echela import iip3
    text = iip3.deck("header.spice", "cells.spice", "1.1", False, "tone.raw", tones=(100e6, 103e6), periods=3)
    assert "sin({vicm} 0.02 1.03e+08)" in text
    stop = float(next(line.split()[2] for line in text.splitlines() if line.startswith("tran ")))
    assert stop == pytest.approx(iip3.SETTLE + 3 / 3e6 + 2 * iip3.STEP)
    assert iip3.TONES == (100e6, 110e6)
