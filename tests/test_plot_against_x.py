"""Tests of the offset and THD against X plots' readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import plot_against_x  # noqa: E402


def records(row, corner, values, extra=""):
    where = f"{corner}{extra}"
    return [{"row": row, "where": f"{where} sample {index}", "value": str(value)}
            for index, value in enumerate(values, start=1)]


def test_samples_come_back_in_sample_order():
    listed = list(reversed(records("offset_zero_x", "tt", [1.0, 2.0, 3.0])))
    listed += records("offset_zero_x", "slow", [9.0, 9.0, 9.0])
    assert plot_against_x.samples(listed, "offset_zero_x", "tt", count=3) == [1.0, 2.0, 3.0]


def test_samples_with_an_at_suffix_are_read():
    listed = records("thd_half_x", "tt", [-45.0, -50.0], extra=" x_after=0.1")
    assert plot_against_x.samples(listed, "thd_half_x", "tt x_after=0.1", count=2) == [-45.0, -50.0]


@pytest.mark.parametrize("listed", [
    records("offset_zero_x", "tt", [1.0, 2.0]),
    records("offset_zero_x", "tt", [1.0, 2.0, 3.0]) + records("offset_zero_x", "tt", [4.0]),
    records("offset_negative_x", "tt", [1.0, 2.0, 3.0]),
    [],
])
def test_missing_or_repeated_samples_fail(listed):
    with pytest.raises(ValueError):
        plot_against_x.samples(listed, "offset_zero_x", "tt", count=3)


@pytest.mark.parametrize("order", [1, -1])
def test_offsets_give_the_worst_magnitude_and_the_rms(order):
    values = [3.0, -4.0] + [0.0] * 18
    listed = []
    for row in plot_against_x.OFFSET_ROWS.values():
        listed += records(row, "tt", values[::order])
    table = plot_against_x.offsets_against_x(listed, "tt")
    assert table[0.0][0] == pytest.approx(4.0)
    assert table[0.0][1] == pytest.approx(5.0 / 20 ** 0.5)
    assert set(table) == {-1.0, 0.0, 1.0}
