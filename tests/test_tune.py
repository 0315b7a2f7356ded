import pytest

from nookclock import tracking, tune
from nookclock.measure import MeasureError


def test_rtl_holds_the_recorded_setting_and_thresholds():
    gear, chosen = tune.recorded()
    assert gear == tracking.reset_gear()
    assert chosen == tracking.lock_thresholds()


def test_record_reader_fails_on_another_file(tmp_path):
    other = tmp_path / "other.md"
    other.write_text("# Notes\n\n| LOCK_DSUM | 38 |\n")
    with pytest.raises(MeasureError):
        tune.recorded(other)


def runs_with(heavier):
    """Two corners of tracking windows, the heavier tail at the named corner."""
    import numpy as np
    found = []
    for corner in tune.CORNERS:
        scale = 12.0 if corner == heavier else 6.0
        rng = np.random.default_rng(len(found) + 1)
        loss = np.floor(rng.exponential(scale, 4000)).astype(int).tolist()
        lock = (2 * np.floor(rng.exponential(scale / 2, 4000))).astype(int).tolist()
        slew = np.floor(rng.exponential(1.0, 4000)).astype(int).tolist()
        found.append(tune.Run(corner, 24, 1, 1, "", lock={64: lock}, loss=loss, slew=slew))
    return found


@pytest.mark.parametrize("heavier", ["tt", "ff"])
def test_each_threshold_comes_from_the_worst_corner(heavier):
    choices = tune.choose(runs_with(heavier), 64)
    assert choices["DSUM_LIMIT"].corner == heavier
    assert choices["LOCK_DSUM"].corner == heavier
    tails = choices["DSUM_LIMIT"].tails
    assert choices["DSUM_LIMIT"].value == max(tail.level(choices["DSUM_LIMIT"].chance) for tail in tails.values())
