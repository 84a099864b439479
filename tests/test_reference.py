"""Reference drift and untrimmed-code checks."""

import pytest

from niara import reference, trim, untrimmed

TEMPERATURES = [-40, -20, 0, 27, 50, 85]
CURRENTS = [19.0, 19.4, 19.7, 20.0, 20.3, 20.5]


def test_drift_on_a_known_curve():
    assert reference.drift_pct(TEMPERATURES, CURRENTS) == pytest.approx(7.5)
    assert reference.drift_ppm_per_c(TEMPERATURES, CURRENTS) == pytest.approx(600.0)


def test_drift_does_not_depend_on_order_or_slope_sign():
    falling = [41 - value for value in CURRENTS]
    assert reference.drift_pct(TEMPERATURES[::-1], CURRENTS[::-1]) == pytest.approx(7.5)
    assert reference.drift_pct(TEMPERATURES, falling) == pytest.approx(1.5 / 21.0 * 100)
    assert reference.drift_ppm_per_c(TEMPERATURES, falling) > 0


def test_drift_is_taken_against_the_nominal_reading():
    # The 27 C reading lies at the low end, so the mean or the maximum would give less
    currents = [22.0, 21.0, 20.5, 20.0, 21.5, 24.0]
    assert reference.drift_pct(TEMPERATURES, currents) == pytest.approx(20.0)
    assert reference.drift_ppm_per_c(TEMPERATURES, currents) == pytest.approx(1600.0)


def test_box_method_uses_the_temperature_span():
    narrow = [0, 27, 50]
    assert reference.drift_ppm_per_c(narrow, [19.7, 20.0, 20.3]) == pytest.approx(3.0e4 / 50)


@pytest.mark.parametrize("temperatures, currents", [
    ([-40, 0, 85], [19.0, 20.0, 20.5]),
    ([-40, 27, 85], [19.0, None, 20.5]),
    ([-40, 27, 85], [19.0, "20.0uA", 20.5]),
    ([-40, 27, 85], [19.0, float("nan"), 20.5]),
    ([-40, 27, 85], [19.0, -20.0, 20.5]),
    ([-40, 27, 85], [19.0, 20.0]),
    ([27, 27], [20.0, 20.1]),
    ([27], [20.0]),
])
def test_a_missing_or_garbled_curve_fails(temperatures, currents):
    with pytest.raises(reference.ReferenceError):
        reference.drift_pct(temperatures, currents)
    with pytest.raises(reference.ReferenceError):
        reference.drift_ppm_per_c(temperatures, currents)


def test_curves_file_names_its_writer(tmp_path):
    path = tmp_path / "reference.csv"
    reference.write_curves(path, "tt", 7, {0: 13.1, 7: 20.1}, {-40.0: 19.0, 27.0: 20.1})
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by niara.reference at tt, trimmed code 7"
    assert lines[1:] == ["sweep,x,itest_ua", "code,0,13.1", "code,7,20.1", "temp_c,-40,19", "temp_c,27,20.1"]


def test_untrimmed_code_must_be_the_one_tt_picks():
    assert untrimmed.checked_code(untrimmed.UNTRIMMED_CODE) == 7
    for code in (6, 8):
        with pytest.raises(trim.TrimError):
            untrimmed.checked_code(code)
