from pathlib import Path

import numpy as np
import pytest

from moulin.edges import crossing_slopes, crossings, duty, edge_errors, good_phases, main, phase_edges, rejection_db, skew, stage_lines

CASES = Path(__file__).resolve().parent / "cases"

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


def clocked_ring(rise_shifts, fall_shifts, order=range(8)):
    """Clock and phases of a running ring whose edges lag their clock edge by 100 ps plus a shift."""
    time = np.arange(0, 4 * PERIOD, 0.25e-12)
    clock = trapezoid(time, -EDGE / 2, STEP / 2, STEP)
    phases = []
    for slot in order:
        start = slot * STEP + 100e-12 + rise_shifts[slot]
        phases.append(trapezoid(time, start, STEP + fall_shifts[slot] - rise_shifts[slot], PERIOD))
    return time, clock, phases


def errors_of(time, clock, phases):
    return edge_errors(time, clock, phases, 0.75, PERIOD, 0.6, STEP)


def test_edge_errors_known_answer():
    rise_shifts = np.array([0.0, 1.0, 0.0, -2.0, 0.0, 0.0, 0.5, 0.0]) * 1e-12
    fall_shifts = np.array([0.0, 0.0, 3.0, 0.0, 0.0, -1.0, 0.0, 0.0]) * 1e-12
    rise, fall = errors_of(*clocked_ring(rise_shifts, fall_shifts))
    assert rise * 1e12 == pytest.approx((rise_shifts - rise_shifts.mean()) * 1e12, abs=0.01)
    assert fall * 1e12 == pytest.approx((fall_shifts - fall_shifts.mean()) * 1e12, abs=0.01)


def test_edge_errors_take_out_a_steady_drift():
    shifts = np.array([0.0, 1.0, 0.0, -2.0, 0.0, 0.0, 0.5, 0.0]) * 1e-12
    time, clock, phases = clocked_ring(shifts, shifts)
    # every edge 0.1 ps later per clock period, as a settling clock receiver gives
    drift = 0.1e-12 / STEP
    stretched = [np.interp(time, time + drift * time, phase) for phase in phases]
    rise, fall = errors_of(time, clock, stretched)
    assert rise * 1e12 == pytest.approx((shifts - shifts.mean()) * 1e12, abs=0.02)
    assert fall * 1e12 == pytest.approx((shifts - shifts.mean()) * 1e12, abs=0.02)


def test_edge_errors_fail_on_a_missing_or_misplaced_phase():
    shifts = np.zeros(8)
    time, clock, phases = clocked_ring(shifts, shifts)
    phases[4] = np.zeros_like(phases[4])
    with pytest.raises(ValueError, match="phase 4"):
        errors_of(time, clock, phases)
    order = list(range(8))
    order[2], order[5] = order[5], order[2]
    with pytest.raises(ValueError, match="ring order"):
        errors_of(*clocked_ring(shifts, shifts, order))


def test_rejection_of_ideal_and_alternating_edges():
    zero = np.zeros(8)
    assert rejection_db(zero, zero, STEP, 3) > 75
    assert rejection_db(zero, zero, STEP, 5) > 75
    # even clock edges 0.5 ps late and odd ones 0.5 ps early move the rise of phase k and the fall before it
    boundary = np.where(np.arange(8) % 2 == 0, 0.5e-12, -0.5e-12)
    rise, fall = boundary, np.roll(boundary, -1)
    assert rejection_db(rise, fall, STEP, 3) == pytest.approx(56.6, abs=0.5)
    assert rejection_db(rise, fall, STEP, 5) == pytest.approx(57.8, abs=0.5)
    assert rejection_db(2 * rise, 2 * fall, STEP, 3) == pytest.approx(56.6 - 6.0, abs=0.5)


@pytest.mark.parametrize("moved", [0, 2])
def test_rejection_takes_the_worse_of_i_and_q(moved):
    # a 1 ps late rise in a slot of weight 41 for one output and of weight 0 for the other
    rise = np.zeros(8)
    rise[moved] = 1e-12
    other = 2 - moved
    single = rejection_db(rise, np.zeros(8), STEP, 3)
    swapped = np.zeros(8)
    swapped[other] = 1e-12
    assert single == pytest.approx(rejection_db(swapped, np.zeros(8), STEP, 3), abs=0.01)
    assert single < 62


def test_stage_lines():
    alternating = np.where(np.arange(8) % 2 == 0, 0.5e-12, -0.5e-12)
    period2, period4 = stage_lines(alternating)
    assert period2 * 1e12 == pytest.approx(0.5, abs=1e-6)
    assert period4 * 1e12 == pytest.approx(0.0, abs=1e-6)
    period2, period4 = stage_lines(0.2e-12 * np.cos(np.pi * np.arange(8) / 2) + 0.1e-12 * np.sin(np.pi * np.arange(8) / 2))
    assert period2 * 1e12 == pytest.approx(0.0, abs=1e-6)
    assert period4 * 1e12 == pytest.approx(np.hypot(0.2, 0.1), abs=1e-6)


@pytest.mark.parametrize("errors", [np.zeros(7), np.array([0.0] * 7 + [np.nan])])
def test_garbled_edge_vectors_fail(errors):
    with pytest.raises(ValueError):
        stage_lines(errors)
    with pytest.raises(ValueError):
        rejection_db(errors, np.zeros(8), STEP, 3)


def test_run_without_waveforms_fails(tmp_path):
    (tmp_path / "run.log").write_text("tclk = 2.8807e-10\ntstart = 4.6e-09\nvsupply = 1.2\n")
    assert main(["run", str(tmp_path)]) == 1


def test_mismatch_sigma_follows_the_area_law():
    from moulin.sensitivity import sigma

    assert sigma(0.0039, "delvto", 4e-6, 0.13e-6, 1) == pytest.approx(0.0039 / np.sqrt(0.52))
    assert sigma(0.0039, "delvto", 4e-6, 0.13e-6, 4) == pytest.approx(0.0039 / np.sqrt(2.08))
    assert sigma(2e-9, "l", 40e-6, 1e-6, 1) == pytest.approx(2e-9)


def test_garbled_mismatch_library_fails(tmp_path):
    from moulin.sensitivity import coefficients

    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    (tmp_path / "sg13g2_moslv_mod_mismatch.lib").write_text("")
    with pytest.raises(ValueError):
        coefficients(tmp_path)
    with pytest.raises(OSError):
        coefficients(tmp_path / "nokit")


def test_crossing_slopes_of_a_triangle():
    time = np.linspace(0, 4e-9, 401)
    value = np.where(time < 2e-9, time * 0.6e9, (4e-9 - time) * 0.6e9)
    rising = crossing_slopes(time, value, 0.75 * 0.6 * 2, +1)
    falling = crossing_slopes(time, value, 0.75 * 0.6 * 2, -1)
    assert rising == pytest.approx([0.6e9])
    assert falling == pytest.approx([0.6e9])
    assert crossing_slopes(time, value, 2.0, +1).size == 0


def test_fingers_match_the_schematic_devices():
    from moulin.sensitivity import fingers

    found = fingers(CASES / "fingers_schematic.sp", CASES / "fingers_extracted.spice", "top")
    assert sorted(found) == ["x1_xn", "x1_xp", "x1_xs1", "x1_xs2"]
    assert found["x1_xn"]["fingers"] == ["x0", "x1"]
    assert len(found["x1_xp"]["fingers"]) == 3
    assert found["x1_xp"]["w"] == pytest.approx(6e-6)
    # two parallel units on the same nets share their pooled fingers
    assert found["x1_xs1"]["fingers"] == ["x5"] and found["x1_xs2"]["fingers"] == ["x6"]


@pytest.mark.parametrize("change", [("X4 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u\n", ""),
                                    ("X6 x1_y SEL OUT VSS sg13_lv_nmos w=2u", "X6 x1_y SEL OUT VSS sg13_lv_nmos w=3u"),
                                    ("X0 OUT IN VSS VSS sg13_lv_nmos ad=0.3p w=2u l=0.13u", "X0 OUT IN VSS VSS sg13_lv_nmos ad=0.3p w=2u l=0.15u"),
                                    ("C0 OUT VSS 1.5f", "X7 OUT SEL VSS VSS sg13_lv_nmos w=1u l=0.13u")])
def test_fingers_refuse_a_netlist_that_differs(tmp_path, change):
    from moulin.sensitivity import fingers

    text = (CASES / "fingers_extracted.spice").read_text()
    assert change[0] in text
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(text.replace(change[0], change[1]))
    with pytest.raises(ValueError):
        fingers(CASES / "fingers_schematic.sp", wrong, "top")
    with pytest.raises(ValueError):
        fingers(CASES / "fingers_schematic.sp", CASES / "fingers_extracted.spice", "nokit")


def test_length_averages_over_fingers_while_threshold_does_not():
    from moulin.sensitivity import Term, predicted

    slope = np.array([1e-9, 2e-9])
    four = [Term("x", "pmos", "l", slope, 2e-9 / 2, 2e-9, 4), Term("x", "pmos", "delvto", slope, 1e-3, 1e-3, 4)]
    assert predicted(four) ** 2 == pytest.approx(np.mean((slope * 1e-9) ** 2 + (slope * 1e-3) ** 2) * 7 / 8)
    assert predicted(four, merged=True) ** 2 == pytest.approx(np.mean((slope * 2e-9) ** 2 + (slope * 1e-3) ** 2) * 7 / 8)


def test_random_errors_are_taken_against_the_nominal_run(tmp_path):
    from moulin.edges import EDGE_NAMES, random_errors

    nominal = tmp_path / "nominal.log"
    nominal.write_text("".join(f"{name} = {0.1 * index:.4f}\n" for index, name in enumerate(EDGE_NAMES)))
    samples = []
    for seed, shift in enumerate((0.3, -0.2)):
        path = tmp_path / f"sample{seed}.log"
        path.write_text("".join(f"{name} = {0.1 * index + (shift if index == 3 else 0):.4f}\n" for index, name in enumerate(EDGE_NAMES)))
        samples.append(path)
    errors = random_errors(nominal, samples)
    assert errors.shape == (2, 16)
    assert errors[0, 3] == pytest.approx(0.3) and errors[1, 3] == pytest.approx(-0.2)
    assert np.count_nonzero(np.abs(errors) > 1e-9) == 2
    with pytest.raises(ValueError):
        random_errors(nominal, [])
    (tmp_path / "short.log").write_text("rise0_ps = 0.1\n")
    with pytest.raises(Exception):
        random_errors(nominal, [tmp_path / "short.log"])


def test_predicted_sigma_read_from_either_bench(tmp_path):
    from moulin.edges import predicted_log

    sensitivity = tmp_path / "sensitivity.log"
    sensitivity.write_text("predicted_rms_ps = 0.5347\npredicted_merged_ps = 1.1885\n")
    model = tmp_path / "model.log"
    model.write_text("hrr3_997_db = 52.1\nedge_sigma_ps = 0.6\nedge_sigma_merged_ps = 1.2\n")
    assert predicted_log(sensitivity) == (0.5347, 1.1885)
    assert predicted_log(model) == (0.6, 1.2)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("edge_sigma_ps = fast\n")
    with pytest.raises(Exception):
        predicted_log(garbled)
