import os
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest
from rawfile import write_raw

from moulin import model
from moulin.edges import CLOCK, PHASES
from moulin.raw import RawError

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = {order: np.array([2, 3, 2], dtype=complex) for order in model.HARMONICS}
PATHS = {name: np.array(weights, dtype=complex) for name, weights in model.COMBINER.items()}
STEP = 1.0 / 8
GAP = 0.1 * STEP


def ring_edges(rise_shift=None, fall_shift=None):
    """Absolute rise and fall times of eight phases with a small gap before every rise."""
    rise = np.arange(8) * STEP + GAP + (rise_shift if rise_shift is not None else 0)
    fall = np.arange(1, 9) * STEP + (fall_shift if fall_shift is not None else 0)
    return rise, fall


def single_pulse_rejection(width, order):
    return 20 * np.log10(order * abs(np.sin(np.pi * width)) / abs(np.sin(order * np.pi * width)))


# staircase

def test_ideal_weights():
    assert model.ideal_rejection(3) == pytest.approx(78.4, abs=0.05)
    assert model.ideal_rejection(5) == pytest.approx(82.9, abs=0.05)


def test_two_stage_weights_build_the_staircase():
    assert model.group_weights(IDEAL[1], PATHS["i"]).sum(axis=0).real == pytest.approx([41, 29, 0, -29, -41, -29, 0, 29])
    assert model.group_weights(IDEAL[1], PATHS["q"]).sum(axis=0).real == pytest.approx([0, 29, 41, 29, 0, -29, -41, -29])
    starts = model.slot_starts(*ring_edges(), 1.0)
    assert model.worst_rejection(IDEAL, PATHS, starts, 1.0, 3) == pytest.approx(78.44, abs=0.01)
    assert model.worst_rejection(IDEAL, PATHS, starts, 1.0, 5) == pytest.approx(82.88, abs=0.01)


@pytest.mark.parametrize("delay", [0.002, 0.01])
def test_delayed_falling_edge_gives_the_analytic_figure(delay):
    weights = np.zeros(8)
    weights[0] = 1
    shift = np.zeros(8)
    shift[0] = delay
    starts = model.slot_starts(*ring_edges(fall_shift=shift), 1.0)
    for order in (3, 5):
        found = 20 * np.log10(abs(model.harmonic(weights, starts, 1.0, 1)) / abs(model.harmonic(weights, starts, 1.0, order)))
        assert found == pytest.approx(single_pulse_rejection(STEP + delay, order), abs=1e-6)


def test_rising_edge_inside_the_gap_moves_nothing():
    shift = np.zeros(8)
    shift[1] = -GAP / 2
    assert model.slot_starts(*ring_edges(rise_shift=shift), 1.0) == pytest.approx(model.slot_starts(*ring_edges(), 1.0))


def test_overlap_commutates_half_way():
    shift = np.zeros(8)
    shift[1] = -3 * GAP
    starts = model.slot_starts(*ring_edges(rise_shift=shift), 1.0)
    assert starts[1] == pytest.approx(STEP - GAP)
    assert starts[0] == pytest.approx(0.0)


def test_one_ps_on_the_41_to_29_boundary():
    # 1 ps of 2304.6 ps moves a boundary between weights 41 and 29, so the residual is 12 over 41 of a
    # 1 ps pulse next to the ideal one; the harmonic sum is worked out here term by term
    period = 2304.6e-12
    shift = np.zeros(8)
    shift[0] = 1e-12
    rise, fall = ring_edges(fall_shift=shift / period)
    starts = model.slot_starts(rise, fall, 1.0)
    weights = np.array([41, 29, 0, -29, -41, -29, 0, 29], dtype=float)
    slots = np.arange(9) / 8
    for order in (3, 5):
        edges = np.exp(-2j * np.pi * order * slots)
        ideal = np.sum(weights * (edges[:-1] - edges[1:])) / (2j * np.pi * order)
        extra = 12 * (edges[1] - np.exp(-2j * np.pi * order * (slots[1] + 1e-12 / period))) / (2j * np.pi * order)
        fundamental_edges = np.exp(-2j * np.pi * slots)
        fundamental = np.sum(weights * (fundamental_edges[:-1] - fundamental_edges[1:])) / (2j * np.pi)
        fundamental += 12 * (fundamental_edges[1] - np.exp(-2j * np.pi * (slots[1] + 1e-12 / period))) / (2j * np.pi)
        expected = 20 * np.log10(abs(fundamental) / abs(ideal + extra))
        found = 20 * np.log10(abs(model.harmonic(weights, starts, 1.0, 1)) / abs(model.harmonic(weights, starts, 1.0, order)))
        assert found == pytest.approx(expected, abs=1e-6)
        assert found < model.ideal_rejection(order) - 3


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_swapped_phases_ruin_the_staircase(first, second):
    rise, fall = ring_edges()
    rise[[first, second]] = rise[[second, first]]
    fall[[first, second]] = fall[[second, first]]
    starts = model.slot_starts(rise, fall, 1.0)
    assert model.worst_rejection(IDEAL, PATHS, starts, 1.0, 3) < 30


@pytest.mark.parametrize("worse", ["i", "q"])
def test_worse_of_i_and_q_in_both_orders(worse):
    paths = {name: value.copy() for name, value in PATHS.items()}
    paths[worse][1] *= 1.01
    starts = model.slot_starts(*ring_edges(), 1.0)
    each = {name: model.rejection(IDEAL, paths[name], starts, 1.0, 3) for name in paths}
    other = "q" if worse == "i" else "i"
    assert each[worse] < each[other] - 3
    assert model.worst_rejection(IDEAL, paths, starts, 1.0, 3) == pytest.approx(each[worse])


def test_ranked_is_the_997th_best():
    values = np.arange(1000.0)
    np.random.default_rng(3).shuffle(values)
    assert model.ranked(values) == 3.0
    with pytest.raises(model.ModelError):
        model.ranked(values[:900])


# block results

def test_block_logs_are_read():
    groups, noise = model.read_lnta(CASES / "model_lnta.log")
    assert abs(groups[1][1]) / abs(groups[1][0]) == pytest.approx(1.5, abs=0.002)
    assert set(noise) == set(model.HARMONICS)
    zt, density = model.read_tia(CASES / "model_tia.log")
    assert 20 * np.log10(abs(zt)) == pytest.approx(71.49, abs=0.01)
    assert density == pytest.approx(6.449e-12, rel=1e-3)
    paths, _ = model.read_combiner(CASES / "model_combiner.log")
    assert abs(paths["i"][0]) / abs(paths["i"][1]) == pytest.approx(7 / 5, rel=1e-3)
    assert paths["i"][2] == 0 and paths["q"][0] == 0


@pytest.mark.parametrize("case, reader", [("model_lnta.log", model.read_lnta), ("model_tia.log", model.read_tia),
                                          ("model_combiner.log", model.read_combiner)])
def test_truncated_block_log_fails(case, reader, tmp_path):
    lines = (CASES / case).read_text().splitlines()
    short = tmp_path / case
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(RawError):
        reader(short)
    with pytest.raises((RawError, OSError)):
        reader(tmp_path / "missing.log")


def test_garbled_block_value_fails(tmp_path):
    text = (CASES / "model_tia.log").read_text().replace("7.149013e+01", "nan")
    garbled = tmp_path / "tia.log"
    garbled.write_text(text)
    with pytest.raises(RawError):
        model.read_tia(garbled)


def test_extracted_netlist_must_be_newer_than_the_layout(tmp_path):
    layout, extracted = tmp_path / "lo_core.gds", tmp_path / "lo_core.spice"
    with pytest.raises(model.ModelError):
        model.check_extracted(extracted, layout)
    layout.write_text("layout")
    extracted.write_text("netlist")
    os.utime(layout, (time.time(), time.time()))
    os.utime(extracted, (time.time() - 60, time.time() - 60))
    with pytest.raises(model.ModelError):
        model.check_extracted(extracted, layout)
    os.utime(extracted, (time.time() + 60, time.time() + 60))
    model.check_extracted(extracted, layout)


def test_edges_out_of_ring_order_fail():
    step = 288.07e-12
    time_axis = np.arange(0, 20 * step, 1e-12)
    traces = {"time": time_axis, CLOCK: 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * time_axis / step - 0.3))}
    order = [0, 2, 1, 3, 4, 5, 6, 7]
    for slot, name in zip(order, PHASES):
        phase = (time_axis - slot * step - 20e-12) % (8 * step)
        traces[name] = np.where(phase < step, 1.2, 0.0)
    with pytest.raises(ValueError):
        model.edge_times(traces, step, step, 0.6)


def test_nominal_header_needs_a_mismatch_library(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n.option seed=2\n")
    nominal = model.nominal_header(header, tmp_path / "nominal.spice").read_text()
    assert "mos_tt\n" in nominal and "res_typ\n" in nominal and "_mismatch" not in nominal
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(model.ModelError):
        model.nominal_header(header, tmp_path / "nominal.spice")


def test_start_lines_need_every_ring_node():
    voltages = {f"xcore.q{stage}": 0.0 for stage in range(8)}
    voltages.update({f"xcore.xstage{stage}_{node}": 1.2 for stage in range(8) for node in "abc"})
    voltages.update({"xcore.set": 1.2, "xcore.setb": 0.0, "xcore.clk": 1.2, "xcore.lo0": 0.0, "xclock.yp": 0.7, "ckp": 0.05, "ckn": 1.15})
    lines = model.start_lines(voltages)
    assert lines[-5].startswith(".ic ") and lines[-5].count("v(") == 32
    assert ".nodeset v(xcore.set)=1.2000" in lines and ".nodeset v(xcore.lo0)=0.0000" in lines
    assert {".ic v(xclock.yp)=0.70000", ".ic v(ckp)=0.05000", ".ic v(ckn)=1.15000", ".ic v(xcore.clk)=1.20000"} <= set(lines)
    assert not any("xclock" in line or "clk" in line for line in lines if line.startswith(".nodeset"))
    del voltages["xcore.xstage5_b"]
    with pytest.raises(model.ModelError):
        model.start_lines(voltages)


def test_start_lines_need_the_clock_receiver():
    voltages = {f"xcore.q{stage}": 0.0 for stage in range(8)}
    voltages.update({f"xcore.xstage{stage}_{node}": 1.2 for stage in range(8) for node in "abc"})
    with pytest.raises(model.ModelError):
        model.start_lines(voltages)


def test_settled_state_takes_the_middle_of_the_last_clk_high_time(tmp_path):
    steps = np.arange(0, 661)
    time = steps * 1e-12
    clock = np.where(steps % 200 < 100, 0.0, 1.2)
    write_raw(tmp_path / "settle.raw", time, {"vdd": np.full(time.size, 1.2), "xcore.clk": clock, "v(ckp)": time * 1e9})
    shift, state = model.settled_state(tmp_path / "settle.raw")
    assert shift == pytest.approx(550e-12, abs=1e-12)
    assert state["ckp"] == pytest.approx(0.55, abs=1e-3) and state["xcore.clk"] == 1.2


def test_settled_state_needs_a_whole_clk_high_time(tmp_path):
    with pytest.raises(model.ModelError):
        model.settled_state(tmp_path / "settle.raw")
    time = np.arange(0, 301) * 1e-12
    write_raw(tmp_path / "settle.raw", time, {"vdd": np.full(time.size, 1.2), "xcore.clk": np.where(time < 150e-12, 0.0, 1.2)})
    with pytest.raises(model.ModelError):
        model.settled_state(tmp_path / "settle.raw")


# noise

def noise_blocks(lnta_excess=0.0, tia=0.0, combiner=0.0):
    source = 4 * model.BOLTZMANN * 300.15 * model.SOURCE_OHMS
    lnta = {order: np.sqrt(source * (1 + lnta_excess)) if order == 1 else 0.0 for order in model.HARMONICS}
    rise, fall = np.full(8, GAP * 8), np.zeros(8)
    return model.Blocks(IDEAL, 2.0, tia, {name: list(value) for name, value in PATHS.items()}, {"i": combiner, "q": combiner},
                        lnta, rise, fall, 1.0, (1.0, 1.0), 27.0)


def test_noise_figure_of_the_source_alone_and_a_doubled_source():
    assert model.noise(noise_blocks())[0] == pytest.approx(0.0, abs=1e-9)
    assert model.noise(noise_blocks(lnta_excess=1.0))[0] == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_noise_shares_add_to_one():
    figure, shares, _ = model.noise(noise_blocks(lnta_excess=0.5, tia=1e-12, combiner=1e-9))
    assert sum(shares.values()) == pytest.approx(1.0)
    assert figure == pytest.approx(-10 * np.log10(shares["source"]))


def test_rppd_makes_noise_in_dot_noise(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice")
    if not kit.is_dir():
        pytest.fail(f"{kit}: no kit")
    osdi = "\n".join(f"osdi {kit}/osdi/{name}.osdi" for name in ("psp103", "r3_cmc"))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    deck = (CASES / "rppd_noise.sp").read_text().replace("$KIT", str(kit))
    (tmp_path / "rppd_noise.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("resistance", "density"):
            values[name.strip()] = float(value.split()[0])
    assert set(values) == {"resistance", "density"}, done.stdout[-2000:]
    thermal = np.sqrt(4 * model.BOLTZMANN * 300.15 * values["resistance"])
    assert values["density"] == pytest.approx(thermal, rel=0.02)


def test_sampled_record_needs_its_generator_line(tmp_path):
    sampled = model.read_sampled(CASES / "model_sampled.csv")
    assert sampled == {"tt": (0.40, 0.50), "ss_hot": (0.66, 0.60)}
    bare = tmp_path / "sampled.csv"
    bare.write_text("\n".join((CASES / "model_sampled.csv").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_sampled(bare)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# case\ncorner,sampled_ps,predicted_ps\ntt,fast,0.5\n")
    with pytest.raises(model.ModelError):
        model.read_sampled(garbled)
    with pytest.raises(model.ModelError):
        model.read_sampled(tmp_path / "nokit.csv")


def test_edge_draws_scale_up_and_never_down():
    sampled = {"tt": (0.40, 0.50), "ss_hot": (0.66, 0.60)}
    assert model.edge_scale(sampled, "tt") == 1.0
    assert model.edge_scale(sampled, "ss_hot") == pytest.approx(1.1)
    assert model.edge_scale(sampled, "ff_cold") == pytest.approx(1.1)
    assert model.edge_scale({"tt": (0.6, 0.5), "ss_hot": (0.5, 0.6)}, "ss_cold") == pytest.approx(1.2)
