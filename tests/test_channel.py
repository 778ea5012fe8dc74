import numpy as np
import pytest
from rawfile import write_raw

from moulin import channel
from moulin.channel import Stimulus, measure_channel

FLO = 433.92e6
WINDOW = 32 / FLO
GAP = 40e-9
T_A = 80e-9
T_B = T_A + WINDOW + GAP
T_C = T_B + WINDOW + GAP
STOP = T_C + WINDOW + 1e-9
STIMULUS = Stimulus(FLO, T_A, T_B, T_C, a_want=3e-3, a_harm=10e-3)
TAU = 1 / (2 * np.pi * 20e6)


def tone(time, bin_, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * bin_ / WINDOW * time + phase)


def gate(time, start, stop, settle=True):
    """A first-order envelope of the 20 MHz pole: rises from start, decays from stop."""
    inside = (time >= start) & (time < stop)
    after = time >= stop
    if not settle:
        return inside.astype(float)
    rise = 1 - np.exp(-np.clip(time - start, 0, None) / TAU)
    return inside * rise + after * (1 - np.exp(-(stop - start) / TAU)) * np.exp(-np.clip(time - stop, 0, None) / TAU)


def synthetic(gain_db=30.0, hrr3_db=60.0, hrr5_db=70.0, blocker_loss_db=0.5, floor=0.0, seed=3, settle=True,
              rolloff_db=(0.0, 0.0)):
    """Window A carries the harmonics, B the wanted tones at bins 1, 3 and 5, C the wanted tone alone.

    rolloff_db lowers bins 3 and 5 below bin 1 in both windows alike, as the baseband poles do.
    """
    time = np.arange(0, STOP, 1e-12)
    gain = 10 ** (gain_db / 20)
    gain3, gain5 = (gain * 10 ** (-value / 20) for value in rolloff_db)
    window_a = gate(time, 0, T_B - GAP, settle)
    window_b = gate(time, T_B - GAP, T_C - GAP, settle)
    window_c = gate(time, T_C - GAP, 1.0, settle)
    harmonic_a = window_a * (tone(time, 3, gain3 * STIMULUS.a_harm / 10 ** (hrr3_db / 20), 0.3)
                             + tone(time, 5, gain5 * STIMULUS.a_harm / 10 ** (hrr5_db / 20), 1.1))
    wanted_b = window_b * (tone(time, 1, gain * STIMULUS.a_want) + tone(time, 3, gain3 * STIMULUS.a_want, 2.0)
                           + tone(time, 5, gain5 * STIMULUS.a_want, 0.7))
    loss = 10 ** (-blocker_loss_db / 20)
    wanted_c = window_c * tone(time, 1, gain * STIMULUS.a_want * loss)
    output = harmonic_a + wanted_b + wanted_c
    if floor:
        rng = np.random.default_rng(seed)
        for bin_ in (7, 9, 11, 13, 15):
            output += floor * tone(time, bin_, 1.0, rng.uniform(0, 2 * np.pi))
    return time, output


def test_known_figures():
    time, output = synthetic()
    figures = measure_channel(time, output, STIMULUS)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.02)
    assert figures["hrr3_db"] == pytest.approx(60.0, abs=0.2)
    assert figures["hrr5_db"] == pytest.approx(70.0, abs=0.2)
    assert figures["blocker_loss_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["hrr3_bound"] == 0 and figures["hrr5_bound"] == 0
    assert figures["ring_spur_dbc"] < -100


def test_ring_spur_on_even_bin_is_read_apart_from_hrr3():
    time, output = synthetic(settle=False)
    reference = 10 ** 1.5 * STIMULUS.a_harm
    spur = reference * 10 ** (-72 / 20) * tone(time, 2, 1.0, np.pi)
    figures = measure_channel(time, output + spur, STIMULUS)
    assert figures["ring_spur_dbc"] == pytest.approx(-72.0, abs=0.1)
    assert figures["hrr3_db"] == pytest.approx(60.0, abs=0.1)


def test_factor_of_two_in_harmonic_is_seen():
    time, output = synthetic(hrr3_db=60.0 - 6.0206)
    assert measure_channel(time, output, STIMULUS)["hrr3_db"] == pytest.approx(53.98, abs=0.2)


def test_windows_swapped_are_seen():
    time, output = synthetic()
    swapped = Stimulus(FLO, T_B, T_A, T_C, STIMULUS.a_want, STIMULUS.a_harm)
    figures = measure_channel(time, output, swapped)
    assert figures["hrr3_db"] < 0 or figures["hrr3_bound"]


def test_leak_with_planned_gap_is_small():
    time, output = synthetic(hrr3_db=40.0)
    assert measure_channel(time, output, STIMULUS)["gain_db"] == pytest.approx(30.0, abs=0.05)


def test_leak_without_gap_is_seen_in_the_skirt():
    """Reading B at once after the stimulus changes takes in the decaying A, which shows in B's skirt."""
    time, output = synthetic()
    early = Stimulus(FLO, T_A, T_B - GAP, T_C, STIMULUS.a_want, STIMULUS.a_harm)
    figures = measure_channel(time, output, early)
    assert figures["skirt_b_dbc"] > -60
    assert figures["floor_dbc"] < -100


def test_floor_and_bound():
    gain = 10 ** 1.5
    reference = gain * STIMULUS.a_harm
    time, output = synthetic(hrr5_db=95.0, floor=reference * 10 ** (-80 / 20), settle=False)
    figures = measure_channel(time, output, STIMULUS)
    assert figures["floor_dbc"] == pytest.approx(-80.0, abs=0.5)
    assert figures["hrr5_bound"] == 1 and figures["hrr5_db"] == pytest.approx(80.0, abs=0.5)
    assert figures["hrr3_bound"] == 0


@pytest.mark.parametrize("louder", [7, 15])
def test_floor_takes_the_louder_bin(louder):
    time, output = synthetic(settle=False)
    quiet = 15 if louder == 7 else 7
    inside = (time >= T_A) & (time < T_A + WINDOW)
    output = output + inside * (1e-5 * tone(time, louder, 1.0) + 1e-6 * tone(time, quiet, 1.0))
    figures = measure_channel(time, output, STIMULUS)
    expected = 20 * np.log10(1e-5 / (10 ** 1.5 * STIMULUS.a_harm))
    assert figures["floor_dbc"] == pytest.approx(expected, abs=0.1)


def test_window_b_level_is_skirt_not_floor():
    time, output = synthetic(settle=False)
    inside = (time >= T_B) & (time < T_B + WINDOW)
    output = output + 1e-5 * inside * tone(time, 9, 1.0)
    figures = measure_channel(time, output, STIMULUS)
    expected = 20 * np.log10(1e-5 / (10 ** 1.5 * STIMULUS.a_harm))
    assert figures["skirt_b_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["floor_dbc"] < -100


@pytest.mark.parametrize("rolloff_db", [(6.8, 12.9), (12.9, 6.8)])
def test_unequal_wanted_gains_cancel_in_hrr(rolloff_db):
    time, output = synthetic(rolloff_db=rolloff_db, settle=False)
    figures = measure_channel(time, output, STIMULUS)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.02)
    assert figures["hrr3_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["hrr5_db"] == pytest.approx(70.0, abs=0.1)


@pytest.mark.parametrize("rolloff_db", [(6.8, 12.9), (12.9, 6.8)])
def test_bound_refers_to_the_harmonic_bin(rolloff_db):
    """A residual under the floor gives the wanted gain at bin n over the floor, not bin 1's."""
    reference = 10 ** 1.5 * STIMULUS.a_harm
    time, output = synthetic(hrr3_db=100.0, hrr5_db=100.0, rolloff_db=rolloff_db,
                             floor=reference * 10 ** (-80 / 20), settle=False)
    figures = measure_channel(time, output, STIMULUS)
    assert figures["floor_dbc"] == pytest.approx(-80.0, abs=0.5)
    assert figures["hrr3_bound"] == 1 and figures["hrr5_bound"] == 1
    assert figures["hrr3_db"] == pytest.approx(80.0 - rolloff_db[0], abs=0.5)
    assert figures["hrr5_db"] == pytest.approx(80.0 - rolloff_db[1], abs=0.5)


def test_slow_drift_in_window_b_moves_neither_floor_nor_hrr():
    time, output = synthetic(settle=False)
    clean = measure_channel(time, output, STIMULUS)
    start = T_B - GAP
    drift = 2e-4 * (time >= start) * np.exp(-np.clip(time - start, 0, None) / 100e-9)
    figures = measure_channel(time, output + drift, STIMULUS)
    assert figures["skirt_b_dbc"] > clean["skirt_b_dbc"] + 20
    for key in ("floor_dbc", "hrr3_db", "hrr5_db"):
        assert figures[key] == pytest.approx(clean[key], abs=0.05)


def write_run(folder, time, output, log_lines):
    write_raw(folder / "channel.raw", time, {"v(ioutp)": 0.6 + output / 2, "v(ioutn)": 0.6 - output / 2,
                                              "v(qoutp)": 0.6 - output / 2, "v(qoutn)": 0.6 + output / 2})
    (folder / "run.log").write_text("\n".join(log_lines) + "\n")


LOG = [f"stim_flo = {FLO}", f"stim_t_a = {T_A}", f"stim_t_b = {T_B}", f"stim_t_c = {T_C}",
       f"stim_a_want = {STIMULUS.a_want}", f"stim_a_harm = {STIMULUS.a_harm}"]


def test_main_prints_both_outputs(tmp_path, capsys):
    time, output = synthetic()
    step = slice(None, None, 4)
    write_run(tmp_path, time[step], output[step], LOG)
    assert channel.main(["channel", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    gains = [float(line.split("=")[1]) for line in lines if line.startswith("gain_db =")]
    assert len(gains) == 2 and all(abs(value - 30.0) < 0.05 for value in gains)


def test_main_fails_on_missing_log_value(tmp_path, capsys):
    time, output = synthetic()
    write_run(tmp_path, time[::4], output[::4], LOG[:-1])
    assert channel.main(["channel", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_main_fails_on_truncated_raw(tmp_path):
    time, output = synthetic()
    write_run(tmp_path, time[::4], output[::4], LOG)
    raw = tmp_path / "channel.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert channel.main(["channel", str(tmp_path)]) == 1
