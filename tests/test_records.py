"""Tests of the long records' bandwidth reading."""

import numpy as np
import pytest

from plevo_meas.records import bandwidth
from plevo_meas.wrdata import MeasurementError


def test_bandwidth_of_one_pole():
    frequency = np.logspace(3, 8, 201)
    response = 50e3 / (1 + 1j * frequency / 3e6)
    edge, peaking = bandwidth(frequency, response)
    assert edge == pytest.approx(3e6, rel=0.01)
    assert peaking == 0.0


def test_bandwidth_of_a_peaking_pair_takes_the_fall():
    """Two poles at Q 1 peak by 1.25 dB and fall through -3 dB at 1.27 times their natural frequency."""
    frequency = np.logspace(3, 8, 2001)
    s = 1j * frequency / 2e6
    response = 5e3 / (1 + s + s**2)
    edge, peaking = bandwidth(frequency, response)
    assert edge == pytest.approx(2e6 * 1.272, rel=0.01)
    assert peaking == pytest.approx(1.25, abs=0.01)


def test_bandwidth_without_a_fall_fails():
    frequency = np.logspace(3, 5, 21)
    with pytest.raises(MeasurementError, match="does not fall by 3 dB"):
        bandwidth(frequency, np.full(21, 5e3 + 0j))
