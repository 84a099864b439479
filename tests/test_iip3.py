"""Two-tone deck handling."""

import pytest

from niara import iip3, spice


def test_the_deck_runs_at_the_reltol_that_the_bench_names():
    _, body = spice.load(iip3.DECK, code=7, tone_dbm=-34)
    tighter = iip3.with_reltol(body, iip3.TIGHTER_RELTOL)
    changed = [(old, new) for old, new in zip(body.splitlines(), tighter.splitlines()) if old != new]
    assert changed == [(".options method=gear reltol=1e-7 maxord=2", ".options method=gear reltol=1e-08 maxord=2")]


@pytest.mark.parametrize("body", [
    ".options method=gear maxord=2\n",
    ".options method=gear reltol=1e-4 maxord=2\n",
    ".options method=gear reltol=1e-7 maxord=2\n.options reltol=1e-7\n",
    ".options method=gear reltol=1e-6x maxord=2\n",
])
def test_refuses_a_deck_without_exactly_one_reltol_of_the_bench(body):
    with pytest.raises(spice.SimulationError):
        iip3.with_reltol(body, iip3.TIGHTER_RELTOL)
