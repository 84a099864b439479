"""Production trim procedure."""

import math

import pytest

from niara.trim import TrimError, trim


def reference(i0):
    """ITEST of an ideal trim mirror: a 26-unit base and 2 units a code step against 37."""
    return lambda code: i0 * (26 + 2 * code) / 37


def quiet(line):
    pass


def test_known_answer_picks_code_six():
    code, reading, lines = trim(reference(19.5), log=quiet)
    assert code == 6
    assert reading == pytest.approx(19.5 * 38 / 37)
    assert lines[-1].startswith("picked code 6")


def test_search_reads_msb_first_and_logs_every_reading():
    asked = []

    def read(code):
        asked.append(code)
        return reference(19.5)(code)

    trim(read, log=quiet)
    assert asked[:4] == [8, 4, 6, 5]
    assert asked[4:] == [5, 6]


@pytest.mark.parametrize("i0, expected", [(15.0, 12), (25.0, 2)])
def test_other_corners(i0, expected):
    code, _, _ = trim(reference(i0), log=quiet)
    assert code == expected
    assert abs(reference(i0)(code) / 20 - 1) <= 2 / 26 / 2 + 1e-9


def test_upper_code_kept_when_nearer():
    # code 5 reads 19.0, code 6 reads 20.2: the nearer one above the search result wins
    readings = {8: 22.0, 4: 18.6, 6: 20.2, 5: 19.0, 7: 21.0}
    code, reading, _ = trim(lambda c: readings.get(c, 30.0), log=quiet)
    assert (code, reading) == (6, 20.2)


def test_lower_code_kept_when_nearer():
    # the same shape with the nearer reading below: 19.9 at code 5 against 21.3 at code 6
    readings = {8: 22.9, 4: 18.3, 6: 21.3, 5: 19.9, 7: 22.1}
    code, reading, _ = trim(lambda c: readings.get(c, 30.0), log=quiet)
    assert (code, reading) == (5, 19.9)


def test_tie_takes_lower_code():
    readings = {8: 22.0, 4: 18.5, 6: 20.5, 5: 19.5, 7: 21.5}
    code, _, _ = trim(lambda c: readings[c], log=quiet)
    assert code == 5


def test_bottom_of_range_reads_code_zero():
    asked = []

    def read(code):
        asked.append(code)
        return reference(28.2)(code)

    code, reading, _ = trim(read, log=quiet)
    assert code == 0 and 0 in asked
    assert reading == pytest.approx(28.2 * 26 / 37)


def test_top_of_range_reads_no_code_above_fifteen():
    asked = []

    def read(code):
        asked.append(code)
        return reference(13.2)(code)

    code, _, _ = trim(read, log=quiet)
    assert code == 15 and max(asked) == 15


def test_out_of_range_is_an_error():
    with pytest.raises(TrimError, match="out of trim range"):
        trim(reference(12.0), log=quiet)
    with pytest.raises(TrimError, match="out of trim range"):
        trim(reference(32.0), log=quiet)


@pytest.mark.parametrize("bad", [None, "20.1uA", "", math.nan, math.inf, 0.5, 150.0, True])
def test_missing_or_garbled_reading_fails(bad):
    def read(code):
        return bad if code == 6 else reference(19.5)(code)

    with pytest.raises(TrimError):
        trim(read, log=quiet)
