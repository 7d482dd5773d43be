import pytest

import output


def bands(monkeypatch, measured):
    monkeypatch.setattr(output.ring_drift, "band_for", lambda point, place, target: (None, measured))


@pytest.mark.parametrize("target, measured, band", [
    (6e9, {10: 5.70e9, 11: 6.12e9}, 11),
    (6e9, {10: 5.85e9, 11: 6.30e9}, 10),
    (4e9, {5: 3.90e9, 6: 4.20e9}, 5),
    (4e9, {5: 3.70e9, 6: 4.05e9}, 6),
])
def test_search_band_takes_the_nearer_count_at_the_target(monkeypatch, target, measured, band):
    bands(monkeypatch, measured)
    assert output.search_band(None, None, target) == band


def test_search_band_counts_at_the_target_not_at_six_gigahertz(monkeypatch):
    bands(monkeypatch, {5: 3.9e9, 6: 4.2e9})
    assert output.search_band(None, None, 4e9) == 5
    bands(monkeypatch, {5: 5.9e9, 6: 6.3e9})
    assert output.search_band(None, None, 6e9) == 5
