import math

import pytest

from fosrail.worst import WorstError, margin, worst


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_least_figure_is_worst_against_a_lower_limit(order):
    values = {"ss_hot": 22.1, "tt": 34.8}
    assert worst({name: values[name] for name in order}, "min") == ("ss_hot", 22.1)


@pytest.mark.parametrize("order", [("fs_hot", "sf_cold"), ("sf_cold", "fs_hot")])
def test_greatest_figure_is_worst_against_an_upper_limit(order):
    values = {"fs_hot": 9.85, "sf_cold": 9.19}
    assert worst({name: values[name] for name in order}, "max") == ("fs_hot", 9.85)


def test_of_equal_figures_the_first_is_taken():
    assert worst({"tt": 1.0, "ff_cold": 1.0}, "min") == ("tt", 1.0)
    assert worst({"ff_cold": 1.0, "tt": 1.0}, "max") == ("ff_cold", 1.0)


@pytest.mark.parametrize("figures", [{}, {"tt": math.nan}, {"tt": "1.0"}, {"tt": None}, {"tt": True}])
def test_missing_or_garbled_figures_fail(figures):
    with pytest.raises(WorstError):
        worst(figures, "min")


def test_an_unknown_sense_fails():
    with pytest.raises(WorstError):
        worst({"tt": 1.0}, "least")


def test_margin_is_positive_inside_and_negative_just_past_the_limit():
    assert margin(23.0, "min", 20.0) == pytest.approx(0.15)
    assert margin(19.99, "min", 20.0) < 0
    assert margin(9.5, "max", 10.0) == pytest.approx(0.05)
    assert margin(10.01, "max", 10.0) < 0
    with pytest.raises(WorstError):
        margin(1.0, "max", 0.0)
