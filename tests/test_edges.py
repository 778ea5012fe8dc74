import numpy as np
import pytest

from moulin.edges import crossings, duty, good_phases, phase_edges, skew

STEP = 288.07e-12
PERIOD = 8 * STEP
EDGE = 30e-12


def trapezoid(time, start, width, period):
    """A 0 to 1.2 V pulse train with linear edges, high for width from each start."""
    phase = (time - start) % period
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((width + EDGE - phase) / EDGE, 0, 1)
    return 1.2 * np.minimum(rise, fall)


def ring(order=range(8), shifts=None, widths=None, stop=4 * PERIOD):
    time = np.arange(0, stop, 0.5e-12)
    shifts = shifts or [0.0] * 8
    widths = widths or [STEP] * 8
    phases = [trapezoid(time, slot * STEP + shifts[slot], widths[slot], PERIOD) for slot in order]
    return time, phases


def edges_of(time, phases):
    return phase_edges(time, phases, 0.6, PERIOD, 4 * PERIOD - STEP)


def test_crossings_both_directions():
    time = np.linspace(0.1, 4.1, 401)
    value = np.sin(2 * np.pi * time / 2)
    assert crossings(time, value, 0.0, +1) == pytest.approx([2.0, 4.0], abs=1e-3)
    assert crossings(time, value, 0.0, -1) == pytest.approx([1.0, 3.0], abs=1e-3)


def test_ring_in_order_is_good():
    time, phases = ring()
    assert good_phases(edges_of(time, phases), PERIOD, STEP) == 8


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_swapped_phases_are_caught(first, second):
    order = list(range(8))
    order[first], order[second] = order[second], order[first]
    time, phases = ring(order)
    assert good_phases(edges_of(time, phases), PERIOD, STEP) <= 6


def test_reversed_ring_is_caught():
    time, phases = ring(order=list(reversed(range(8))))
    assert good_phases(edges_of(time, phases), PERIOD, STEP) == 0


def test_wide_phase_and_dead_phase_are_caught():
    time, phases = ring(widths=[STEP] * 3 + [2 * STEP] + [STEP] * 4)
    assert good_phases(edges_of(time, phases), PERIOD, STEP) == 7
    time, phases = ring()
    phases[6] = np.zeros_like(phases[6])
    assert good_phases(edges_of(time, phases), PERIOD, STEP) <= 6


def test_duty_and_skew():
    shifts = [0.0, 1e-12, 0.0, -2e-12, 0.0, 0.0, 0.5e-12, 0.0]
    time, phases = ring(shifts=shifts)
    edges = edges_of(time, phases)
    errors = skew(edges, PERIOD, STEP)
    assert errors * 1e12 == pytest.approx(np.array(shifts) * 1e12, abs=0.01)
    rise, fall = edges[0]
    assert duty(rise, fall, PERIOD) == pytest.approx([1 / 8] * len(rise), abs=1e-3)
