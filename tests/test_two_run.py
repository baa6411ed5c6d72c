import pytest

from ulutaps import two_run
from ulutaps.waveform import MeasurementError



class Corner:
    fref = 4e9


def held(error_ps):
    return {"locked": True, "settled": True, "last_error_ps": error_ps, "power_mw": 1.4, "vreg": 0.52}


@pytest.fixture
def loop(monkeypatch):
    """The two-run form with its simulations replaced: the model settles at code 7, 0.27 V, and seed 3
    has the largest detector and pump offset."""
    found = {"seeds": []}
    monkeypatch.setattr(two_run.model, "fit", lambda corner, report, ends: {})
    monkeypatch.setattr(two_run.model, "start_code", lambda fits, fref: 6)
    monkeypatch.setattr(two_run, "settle", lambda corner, fits, start: (True, 7, 0.27, 1.0))

    def worst(corner, seeds, code, vctrl, report):
        found["searched"] = (seeds, code, vctrl)
        return 3, -7.2, {seed: -float(seed == 3) * 7.2 for seed in seeds}

    def runs(corner, period, code, vctrl, report, seed=None):
        found["seeds"].append(seed)
        return held(-0.5 if seed is None else 2.75)

    monkeypatch.setattr(two_run.pump_offset, "worst_seed", worst)
    monkeypatch.setattr(two_run, "transistor_runs", runs)
    return found


def figures_of(corner=None, **options):
    printed = {}
    two_run.measure(corner or Corner(), printed.__setitem__, **options)
    return printed


def test_the_worst_offset_seed_runs_and_the_larger_error_is_reported(loop):
    printed = figures_of(mismatch_seeds=5)
    assert loop["searched"] == ([1, 2, 3, 4, 5], 7, 0.27)
    assert loop["seeds"] == [None, 3]
    assert printed["mismatch_seed"] == 3 and printed["pump_offset_worst_ps"] == pytest.approx(-7.2)
    assert printed["static_error_ps"] == pytest.approx(2.75) and printed["static_error_signed_ps"] == pytest.approx(2.75)


def test_without_seeds_the_nominal_error_stands(loop):
    printed = figures_of()
    assert loop["seeds"] == [None] and "searched" not in loop
    assert printed["static_error_ps"] == pytest.approx(0.5) and printed["static_error_signed_ps"] == pytest.approx(-0.5)


def test_the_seed_runs_only_at_its_own_rate(loop):
    class Slow:
        fref = 2.5e9

    printed = figures_of(Slow(), mismatch_seeds=5, mismatch_fref=4e9)
    assert loop["seeds"] == [None] and "searched" not in loop and "mismatch_seed" not in printed
    figures_of(mismatch_seeds=5, mismatch_fref=4e9)
    assert loop["seeds"] == [None, None, 3]


def test_a_given_seed_runs_without_a_search(loop):
    figures_of(seed=3)
    assert loop["seeds"] == [None, 3] and "searched" not in loop


def test_a_seed_and_a_search_together_fail(loop):
    with pytest.raises(MeasurementError):
        figures_of(seed=2, mismatch_seeds=5)


def test_a_garbled_mismatch_rate_fails(loop):
    with pytest.raises(MeasurementError):
        figures_of(mismatch_seeds=5, mismatch_fref=0.0)
