"""Magnitude trim search"""

import numpy as np
import pytest

from abecurve import mtrim_search
from abecurve.mtrim_search import CODES, MID_CODE, TARGET, computed_code, nominal_gain, search

# a string of the drawn size: 555 units below the lowest tap, one between taps, 92 above
UNITS = (555, [1] * (CODES - 1), 92)


def part(level, gain):
    """A part whose vrefb is G(m) times level, counting every operating point asked for."""
    calls = []

    def measure(code):
        calls.append(code)
        return gain[code] * level

    return measure, calls


def test_nominal_gain_rises_with_code():
    gain = nominal_gain(UNITS)
    assert len(gain) == CODES
    assert np.all(np.diff(gain) > 0)
    assert gain[0] == pytest.approx(710 / 618)
    assert gain[CODES - 1] == pytest.approx(710 / 555)


def test_search_keeps_nearest_code_within_three_points():
    gain = nominal_gain(UNITS)
    for level in np.linspace(TARGET / gain[-1] + 1e-4, TARGET / gain[0] - 1e-4, 301):
        measure, calls = part(level, gain)
        kept, points = search(measure, gain)
        nearest = int(np.argmin(np.abs(gain * level - TARGET)))
        assert kept == nearest, f"level {level}"
        assert len(calls) <= 3 and len(set(calls)) == len(calls)
        assert calls[0] == MID_CODE


def test_search_takes_nearest_not_next_below():
    # vref + Vos at 1.2408 V, where a plain successive approximation keeps the code below the target
    gain = nominal_gain(UNITS)
    measure, _ = part(1.2408, gain)
    kept, points = search(measure, gain)
    error = abs(points[kept] - TARGET)
    assert error <= min(abs(gain * 1.2408 - TARGET)) + 1e-12
    assert error < 1.0e-3


def test_search_with_unit_mismatch_reads_the_part():
    # the part's own string differs from the nominal one by a 0.1% unit spread
    gain = nominal_gain(UNITS)
    rng = np.random.default_rng(7)
    below = 555 * (1 + 0.001 * rng.standard_normal() / np.sqrt(555))
    between = list(1 + 0.001 * rng.standard_normal(CODES - 1))
    actual = nominal_gain((below, between, 92))
    measure, calls = part(1.235, actual)
    kept, _ = search(measure, gain)
    assert kept == int(np.argmin(np.abs(actual * 1.235 - TARGET)))
    assert len(calls) <= 3


def test_computed_code_from_mid_code_reading():
    gain = nominal_gain(UNITS)
    for code in (0, 17, 32, 45, 63):
        level = TARGET / gain[code]
        assert computed_code(gain[MID_CODE] * level, gain) == code


def test_search_error_is_named():
    with pytest.raises(mtrim_search.SearchError):
        mtrim_search.string_units(".subckt other a b\n.ends other\n")


def test_search_with_three_percent_units_keeps_nearest():
    # every segment of the part's string off by a 3% unit spread, as the kit draws for the unit
    gain = nominal_gain(UNITS)
    rng = np.random.default_rng(11)
    between = list(1 + 0.03 * rng.standard_normal(CODES - 1))
    actual = nominal_gain((555, between, 92))
    skipped = 0
    for level in np.linspace(1.5 / actual[-1] + 2e-4, 1.5 / actual[0] - 2e-4, 401):
        measure, calls = part(level, actual)
        kept, _ = search(measure, gain)
        assert kept == int(np.argmin(np.abs(actual * level - TARGET))), f"level {level}"
        skipped += len(calls) < 3
    assert skipped > 0
