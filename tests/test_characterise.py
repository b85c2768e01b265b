import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))

import characterise  # noqa: E402
import rlgc  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
CASES = ROOT / "tests" / "cases"
TT_PARAMETERS = CASES / "model_parameters_tt.txt"
LANE_EYE_TT_MV = 188.1


def aperture_waves(instant, first=200e-12, cycles=31, start=-15e-12, step=2e-12, stop=None):
    """Clock, toggling input and the decision of an ideal sampler that takes its input at edge + instant."""
    time = np.arange(0, first + (cycles + 1) * PERIOD, 0.25e-12)
    edges = first + PERIOD * np.arange(cycles + 1)
    clock = np.zeros_like(time)
    for edge in edges:
        clock = np.where((time >= edge - 5e-12) & (time < edge + PERIOD / 2), np.clip((time - edge + 5e-12) / 10e-12, 0, 1), clock)
    clock = clock * VDD
    steps = first + PERIOD * np.arange(cycles) + start + step * np.arange(cycles)
    level = -np.ones_like(time)
    for k, at in enumerate(steps):
        level = np.where(time >= at, 1.0 if k % 2 == 0 else -1.0, level)
    difference = 0.02 * level
    decision = np.zeros_like(time)
    for edge in edges:
        taken = np.interp(edge + instant, time, difference) > 0
        decision = np.where((time >= edge + 20e-12) & (time < edge + 20e-12 + PERIOD), VDD * taken, decision)
    return time, clock, difference, decision


def test_aperture_finds_a_known_instant():
    for instant in (9e-12, 14.3e-12):
        found = characterise.aperture(*aperture_waves(instant), VDD)
        assert found == pytest.approx(instant, abs=1.1e-12)


def test_aperture_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        characterise.aperture(*aperture_waves(60e-12), VDD)


def test_aperture_with_a_stuck_output_fails():
    time, clock, difference, _ = aperture_waves(9e-12)
    with pytest.raises(ValueError):
        characterise.aperture(time, clock, difference, np.zeros_like(time), VDD)


def test_trim_step_known_answer_and_wrong_way():
    assert characterise.trim_step(49.2, -50.8, 15) == pytest.approx(100 / 30)
    with pytest.raises(ValueError, match="wrong way"):
        characterise.trim_step(-50.8, 49.2, 15)
    with pytest.raises(ValueError):
        characterise.trim_step(49.2, -50.8, 0)


def test_regeneration_known_answer_and_swapped_levels():
    assert characterise.regeneration(31.0, 31.0 + 2 * math.log(10), 30, 3) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        characterise.regeneration(35.0, 31.0, 30, 3)
    with pytest.raises(ValueError):
        characterise.regeneration(31.0, 35.0, 3, 30)


def test_receiver_input_recovers_a_resistor_and_capacitor():
    frequency = np.geomspace(10e6, 40e9, 200)
    omega = 2 * np.pi * frequency
    pad = np.ones_like(frequency, dtype=complex)
    pad_p = pad / 2
    source = pad / 100.0 + 1j * omega * 2e-15 * pad + 1j * omega * 200e-15 * pad_p
    resistance, capacitance, error = characterise.receiver_input(frequency, pad, pad_p, source)
    assert resistance == pytest.approx(100.0, rel=1e-9)
    assert capacitance == pytest.approx(2e-15, rel=1e-6)
    assert error < 1e-6
    with pytest.raises(ValueError):
        characterise.receiver_input(frequency, pad, pad_p, -source)


def test_ctle_fit_recovers_its_zeros_and_poles():
    frequency = np.geomspace(10e6, 40e9, 200)
    truth = characterise.ctle_response(0.7, [0.72e9], [2.5e9, 33e9, 130e9], frequency)
    fit = characterise.fit_ctle(frequency, truth)
    assert fit["gain"] == pytest.approx(0.7, rel=1e-3)
    assert fit["zeros"][0] == pytest.approx(0.72e9, rel=1e-2)
    assert fit["poles"][0] == pytest.approx(2.5e9, rel=1e-2)
    assert fit["magnitude_error_db"] < 0.01
    doubled = characterise.fit_ctle(frequency, 2 * truth)
    assert doubled["gain"] == pytest.approx(1.4, rel=1e-3)


def test_ctle_fit_needs_points():
    with pytest.raises(ValueError):
        characterise.fit_ctle(np.array([1e9, 2e9]), np.array([1.0, 1.0]))


def test_coefficient_known_answer():
    assert characterise.coefficient(500.0, 525.0, -0.035) == pytest.approx(-0.05 / 0.035)
    with pytest.raises(ValueError):
        characterise.coefficient(500.0, 525.0, 0.0)


def test_tables_must_be_complete_and_rise():
    assert characterise.added({0: 500.0, 256: 610.0, 511: 720.0}, [0, 256, 511]) == {0: 0.0, 256: 110.0, 511: 220.0}
    with pytest.raises(RuntimeError, match="lacks"):
        characterise.added({0: 500.0, 511: 720.0}, [0, 256, 511])
    with pytest.raises(RuntimeError, match="rise"):
        characterise.added({0: 500.0, 256: 730.0, 511: 720.0}, [0, 256, 511])
    assert characterise.keyed({"deskew_ps_3216": 1.0, "deskew_ps_x": 2.0, "other_1": 3.0}, "deskew_ps_") == {3216: 1.0}


def test_phase_trim_steps_known_answer_each_phase_its_own():
    def runs(even, odd):
        return {"even": {3200: 180.0 - 16 * even, 3216: 180.0, 3231: 180.0 + 15 * even},
                "odd": {3200: 170.0 - 16 * odd, 3216: 170.0, 3231: 170.0 + 15 * odd}}
    assert characterise.phase_trim_steps(runs(1.5, 1.6)) == pytest.approx([1.5, 1.6])
    assert characterise.phase_trim_steps(runs(1.6, 1.5)) == pytest.approx([1.6, 1.5])


def test_phase_trim_steps_fail_when_idle_backward_or_missing():
    idle = {"even": {3200: 180.0, 3231: 180.0}, "odd": {3200: 170.0, 3231: 171.0}}
    with pytest.raises(RuntimeError, match="even trim does not add delay"):
        characterise.phase_trim_steps(idle)
    backward = {"even": {3200: 180.0, 3231: 200.0}, "odd": {3200: 190.0, 3231: 170.0}}
    with pytest.raises(RuntimeError, match="odd trim does not add delay"):
        characterise.phase_trim_steps(backward)
    with pytest.raises(RuntimeError, match="lacks the odd phase"):
        characterise.phase_trim_steps({"even": {3200: 180.0, 3231: 200.0}, "odd": {3216: 170.0}})


def test_a_missing_figure_fails():
    with pytest.raises(RuntimeError, match="front_ps"):
        characterise.need({"frontb_ps": 1.0}, ["front_ps"], "clock")


def test_deck_replacement_must_match_once(tmp_path):
    corner = characterise.Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25, 8e9)
    run = characterise.Run("model_line.sp", "line", replace={r"^compose nothing .*$": "x"})
    with pytest.raises(RuntimeError, match="found 0 times"):
        characterise.deck_text(corner, run)
    moved = characterise.Run("model_line.sp", "line", supply=0.665, temperature=55)
    text = characterise.deck_text(corner, moved)
    assert ".param vdd=0.665" in text and ".temp 55" in text


def test_simulate_counts_the_cpu_of_its_own_run(tmp_path, monkeypatch):
    """A stand-in for ngspice that burns 0.4 s of CPU must be charged about 0.4 s; a failed measure raises."""
    burn = "import time\nwhile time.process_time() < 0.4: pass\n"

    def fake_run(deck, folder, timeout=None):
        subprocess.run([sys.executable, "-c", burn], check=True)
        return "front_ps = 12.5\n"
    monkeypatch.setattr(characterise.spice, "run", fake_run)
    corner = characterise.Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25, 8e9)
    folder, figures, cpu = characterise.simulate(corner, characterise.Run("model_ctle.sp", "ctle"))
    assert figures == {"front_ps": 12.5}
    assert 0.35 <= cpu <= 0.6
    monkeypatch.setattr(characterise.spice, "run", lambda deck, folder, timeout=None: "meas rise failed!\n")
    with pytest.raises(characterise.spice.SimulationError, match="failed"):
        characterise.simulate(corner, characterise.Run("model_ctle.sp", "ctle"))


def test_a_deck_from_outside_the_blocks_runs_in_its_own_folder(tmp_path, monkeypatch):
    source = tmp_path / "benches" / "own.sp"
    source.parent.mkdir()
    source.write_text("own deck\nvsupply vdd 0 {vdd}\n.end\n")
    ran = []
    monkeypatch.setattr(characterise.spice, "run", lambda deck, folder, timeout=None: ran.append(deck) or "x = 1\n")
    corner = characterise.Corner("tt", tmp_path / "runs", tmp_path / "h", tmp_path / "n", 0.7, 25, 8e9)
    folder, figures, _ = characterise.simulate(corner, characterise.Run(str(source), "own"))
    assert ran == [folder / "own.sp"] and folder == tmp_path / "runs" / "own"
    assert (folder / "own.sp").read_text().startswith(f"own deck\n.include {tmp_path / 'h'}\n")
    assert source.read_text() == "own deck\nvsupply vdd 0 {vdd}\n.end\n"
    assert figures["x"] == 1


def test_moves_point_toward_the_middle():
    corner = characterise.Corner("x", Path("."), Path("h"), Path("n"), 0.665, 85, 8e9)
    assert corner.moved_supply() == pytest.approx(0.69825)
    assert corner.moved_temperature() == 55
    corner = characterise.Corner("x", Path("."), Path("h"), Path("n"), 0.735, -20, 8e9)
    assert corner.moved_supply() == pytest.approx(0.69825)
    assert corner.moved_temperature() == 10


def test_held_runs_leave_out_the_moved_decks():
    corner = characterise.Corner("x", Path("."), Path("h"), Path("n"), 0.7, 25, 8e9)
    full, moved = characterise.runs(corner)
    held, none = characterise.runs(corner, held=True)
    assert [name for name, *_ in moved] == ["supply", "temperature"] and none == []
    assert sorted(run.label for run in held) == ["clock", "deskew", "line", "path", "sampler"]
    assert {run.label for run in full} - {run.label for run in held} == {
        f"{deck}_{name}" for deck in ("line", "clock", "deskew") for name in ("supply", "temperature")}


def test_path_runs_the_lane_netlist(tmp_path):
    corner = characterise.Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25, 8e9)
    plan, _ = characterise.runs(corner)
    paths = [run for run in plan if run.deck == "model_path.sp"]
    assert len(paths) == 1 and all(run.lane for run in paths)
    assert f".include {characterise.LANE}" in characterise.deck_text(corner, paths[0])
    assert "ermin_lane" in (characterise.BLOCKS / "model_path.sp").read_text()
    assert "ermin_div" in characterise.CELLS


PATH = {"path_data_ps": 652.0, "path_datab_ps": 652.5, "path_edge_ps": 651.0, "path_edgeb_ps": 650.75}


def test_path_delays_known_answer():
    assert characterise.path_delays(PATH, 250.0) == {"data": 652.0, "datab": 652.5, "edge": 651.0, "edgeb": 650.75}


def test_path_delays_fail_when_missing_negative_or_a_cycle_off():
    with pytest.raises(RuntimeError, match="path_edgeb_ps"):
        characterise.path_delays({name: value for name, value in PATH.items() if name != "path_edgeb_ps"}, 250.0)
    with pytest.raises(RuntimeError, match="outside"):
        characterise.path_delays({**PATH, "path_edge_ps": -3.0}, 250.0)
    with pytest.raises(RuntimeError, match="quarter period"):
        characterise.path_delays({**PATH, "path_datab_ps": 652.5 - 250.0}, 250.0)


def test_moved_path_scales_by_the_line_and_deskew():
    path = characterise.path_delays(PATH, 250.0)
    line = {"edge": {0: 400.0}}
    deskew = {"even": {3216: 200.0}}
    slower = characterise.moved_path(path, line, deskew, {"edge": {0: 440.0}}, {"even": {3216: 220.0}})
    assert slower == pytest.approx({phase: delay * 1.1 for phase, delay in path.items()})
    # a move of the line alone counts by its share of the two
    line_only = characterise.moved_path(path, line, deskew, {"edge": {0: 460.0}}, deskew)
    assert line_only["data"] == pytest.approx(652.0 * 660.0 / 600.0)
    swapped = characterise.moved_path(path, {"edge": {0: 440.0}}, {"even": {3216: 220.0}}, line, deskew)
    assert swapped["data"] == pytest.approx(652.0 / 1.1)


def test_moved_path_fails_without_its_blocks():
    path = characterise.path_delays(PATH, 250.0)
    with pytest.raises(KeyError):
        characterise.moved_path(path, {"edge": {0: 400.0}}, {"even": {3200: 200.0}}, {"edge": {0: 400.0}},
                                {"even": {3216: 200.0}})
    with pytest.raises(RuntimeError, match="positive"):
        characterise.moved_path(path, {"edge": {0: 400.0}}, {"even": {3216: 200.0}}, {"edge": {0: -1.0}},
                                {"even": {3216: 200.0}})


def test_clock_fixed_adds_the_receiver_to_each_phase():
    path = characterise.path_delays(PATH, 250.0)
    fixed = characterise.clock_fixed({"receiver_ps": 2.0, "receiverb_ps": 1.5}, path)
    assert fixed == pytest.approx({"clock_data_ps": 654.0, "clock_edge_ps": 653.0,
                                   "clock_spacing_data_ps": 0.0, "clock_spacing_edge_ps": -0.75})
    swapped = characterise.clock_fixed({"receiver_ps": 1.5, "receiverb_ps": 2.0}, path)
    assert swapped["clock_spacing_data_ps"] == pytest.approx(1.0)
    with pytest.raises(RuntimeError, match="receiverb_ps"):
        characterise.clock_fixed({"receiver_ps": 2.0}, path)


def test_clock_path_counts_the_line_and_deskew_once():
    """The fixed path comes from the receiver and the lane's own path alone, and the range from the tables."""
    path = characterise.path_delays(PATH, 250.0)
    line = {"data": {0: 400.0, 1023: 850.0}, "edge": {0: 399.0}}
    deskew = {"even": {16: 200.0, 3216: 240.0, 6316: 280.0}}
    fixed, top = characterise.clock_path({"receiver_ps": 2.0, "receiverb_ps": 1.5}, path, line, deskew)
    assert fixed == pytest.approx(654.0)
    assert top == pytest.approx(850.0 - 399.0 + 80.0)
    line["data"][0] = 500.0
    deskew["even"][3216] = 300.0
    assert characterise.clock_path({"receiver_ps": 2.0, "receiverb_ps": 1.5}, path, line, deskew)[0] == pytest.approx(654.0)


def test_counts_read_the_transient_lines():
    log = ("Total iterations = 4606\nTransient iterations = 3871\nTransient timepoints = 1449\n"
           "Transient iterations for the last time point = 0\n")
    assert characterise.counts(log) == {"newton_iterations": 3871, "time_points": 1449}
    assert characterise.counts("Transient iterations = many\n") == {}


@pytest.fixture(scope="module")
def model_build():
    subprocess.run(["make", "-s", "-C", str(characterise.MODEL), f"BUILD={characterise.MODEL_BUILD}"], check=True)
    return characterise.MODEL_BUILD


def test_model_builds_and_passes_its_own_tests(model_build):
    result = subprocess.run([str(model_build / "test_model")], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stdout


def test_model_loss_follows_the_python_equations(model_build):
    frequencies = [0.5e9, 1e9, 2e9, 4e9, 8e9]
    result = subprocess.run([str(model_build / "ermin_eye"), str(TT_PARAMETERS)] + [f"{f:g}" for f in frequencies],
                            capture_output=True, text=True, check=True)
    figures = characterise.spice.measures(result.stdout)
    for frequency, expected in zip(frequencies, rlgc.loss_db(frequencies)):
        assert figures[f"loss_db_at_{frequency / 1e6:.0f}mhz"] == pytest.approx(expected, abs=0.01)
    print(f"model_loss_4ghz_db = {figures['loss_db_at_4000mhz']:.4f}")
    assert figures["loss_db_at_4000mhz"] == pytest.approx(14.0, abs=0.1)


def test_model_eye_at_tt_agrees_with_the_lane(model_build):
    figures = characterise.model_figures(TT_PARAMETERS)
    print(f"model_eye_height_mv = {figures['eye_height_mv']:.1f}")
    assert 0.8 * LANE_EYE_TT_MV <= figures["eye_height_mv"] <= 1.2 * LANE_EYE_TT_MV


def test_model_trims_out_the_drawn_phase_skew(model_build, tmp_path):
    """With seed 1 lane 1 draws a 17.6 ps data-pair skew, odd late, so its odd trim must go below mid
    code and its worse phase must come near the centre; lane 2 draws -13.9 ps and goes above."""
    def with_step(step):
        text, count = re.subn(r"(?m)^(phase_trim_(even|odd)_step_ps) = .*$", rf"\1 = {step}", TT_PARAMETERS.read_text())
        assert count == 2
        path = tmp_path / f"model_parameters_{step}.txt"
        path.write_text(text)
        return path
    figures = characterise.model_figures(with_step(1.55))
    assert figures["data_phase_skew_ps_lane1"] == pytest.approx(17.64, abs=0.01)
    assert figures["odd_data_trim_lane1"] < 16 < figures["odd_data_trim_lane2"]
    assert max(abs(figures[f"sampling_error_ui_lane{lane}"]) for lane in range(4)) < 0.01
    untrimmed = characterise.model_figures(with_step(0))
    assert abs(untrimmed["sampling_error_ui_lane1"]) > 0.05


def test_model_rejects_a_garbled_parameter_file(model_build, tmp_path):
    garbled = tmp_path / "model_parameters.txt"
    garbled.write_text(TT_PARAMETERS.read_text().replace("jitter_ps = 1", "jitter_ps = one"))
    with pytest.raises(RuntimeError, match="not a number"):
        characterise.model_figures(garbled)
    missing = tmp_path / "short.txt"
    missing.write_text("\n".join(line for line in TT_PARAMETERS.read_text().splitlines() if not line.startswith("ctle_gain")))
    with pytest.raises(RuntimeError, match="missing ctle_gain"):
        characterise.model_figures(missing)


def test_model_pulse_fits_its_window_at_10g_and_ss_hot(model_build, tmp_path):
    """The slow corner's tail at 10 Gb/s filled a transform of 16,384 points (84.9 mV with 32,768)."""
    pulse = tmp_path / "pulse.txt"
    result = subprocess.run([str(model_build / "ermin_eye"), str(CASES / "model_parameters_ss_hot_10g.txt"),
                             "--pulse", str(pulse)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert characterise.spice.measures(result.stdout)["eye_height_mv"] == pytest.approx(84.9, abs=1.0)
    samples = len(pulse.read_text().splitlines()) - 1
    assert 0.6 * 16384 < samples < 0.75 * 32768
