import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "benches"))

import harness  # noqa: E402
import model  # noqa: E402


@pytest.fixture(scope="module")
def checks_output(tmp_path_factory):
    binary = tmp_path_factory.mktemp("checks") / "checks_test"
    subprocess.run(["g++", "-O2", "-std=c++17", "-o", str(binary), str(ROOT / "benches" / "logic" / "checks_test.cpp")],
                   check=True, timeout=120)
    return subprocess.run([str(binary)], capture_output=True, text=True, timeout=60)


def test_checks_known_answers(checks_output):
    assert checks_output.returncode == 0, checks_output.stdout
    assert "0 failed" in checks_output.stdout


def test_prbs_matches_the_lane_bench(checks_output):
    line = next(line for line in checks_output.stdout.splitlines() if line.startswith("prbs7_first ="))
    assert [int(bit) for bit in line.split("=")[1].split()] == prbs7(32)


def fake_binary(folder, text, status=0):
    script = folder / "fake_bench"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
    script.chmod(0o755)
    return script


def test_run_reads_figures(tmp_path):
    script = fake_binary(tmp_path, "case a: pass\ncases = 11\nfailures = 2\nnot a figure = x")
    figures = harness.run(script, [], tmp_path / "log")
    assert figures["cases"] == 11 and figures["failures"] == 2
    assert "not a figure" not in figures


def test_run_fails_when_the_binary_fails(tmp_path):
    script = fake_binary(tmp_path, "cases = 1", status=2)
    with pytest.raises(harness.BenchError):
        harness.run(script, [], tmp_path / "log")


def test_run_rejects_a_garbled_figure(tmp_path):
    script = fake_binary(tmp_path, "cases = eleven")
    with pytest.raises(harness.BenchError):
        harness.run(script, [], tmp_path / "log")


def test_characterisation_failure_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(harness, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "characterise.py").write_text("import sys\nsys.exit(3)\n")
    with pytest.raises(harness.BenchError):
        harness.characterise(tmp_path / "run", "tt")


def test_sweep_starts_from_the_nearer_end():
    assert model.start_conditions(0.665, 85) == (0.665, 85.0)
    assert model.start_conditions(0.665, -20) == (0.665, -20.0)
    assert model.start_conditions(0.735, -20) == (0.735, -20.0)
    assert model.start_conditions(0.70, 25) == (0.70, -20.0)


def test_supply_outside_the_range_fails():
    with pytest.raises(ValueError):
        model.start_conditions(0.80, 25)
    with pytest.raises(ValueError):
        model.start_conditions(0.60, 25)


def test_a_missing_figure_fails():
    harness.require({"cases": 11, "failures": 0}, ("cases", "failures"))
    with pytest.raises(harness.BenchError):
        harness.require({"cases": 11}, ("cases", "failures"))


# The fixture logic in tests/cases/logic_fixture holds the burst state machine with codes written over
# the bus, so the bench's measurements can be held to known answers without the sequencer.
FIXTURE = ROOT / "tests" / "cases" / "logic_fixture"
CENTRED_CODED = 363
HALF_STEP_PS = 439.0 / 1023


@pytest.fixture(scope="module")
def fixture_bench(tmp_path_factory):
    import build
    rtl = tmp_path_factory.mktemp("fixture_rtl")
    (rtl / "ermin_pkg.sv").write_text((ROOT / "rtl" / "ermin_pkg.sv").read_text())
    (rtl / "ermin_logic.sv").write_text((FIXTURE / "ermin_logic.sv").read_text())
    return build.build(tmp_path_factory.mktemp("fixture_build"), jobs=2, rtl=rtl)


def fixture_case(binary, *writes, parameters=FIXTURE / "model_parameters.txt"):
    command = [str(binary), "--parameters", str(parameters), "--case", "bursts_in_stop"]
    for write in writes:
        command += ["--write", write]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def worst_error(output):
    return float(output.split("worst sampling error ")[1].split(" UI")[0])


def test_centred_codes_pass(fixture_bench):
    result = fixture_case(fixture_bench, f"0x41={CENTRED_CODED}")
    assert result.returncode == 0
    assert "case bursts_in_stop: pass" in result.stdout
    assert "bits 32768, errors 0" in result.stdout
    assert worst_error(result.stdout) < 0.01


@pytest.mark.parametrize("shift", [-63, 63])
def test_sampling_error_follows_the_code(fixture_bench, shift):
    result = fixture_case(fixture_bench, f"0x41={CENTRED_CODED + shift}")
    assert "case bursts_in_stop: FAIL (sampling error" in result.stdout
    expected = abs(shift) * HALF_STEP_PS / 125
    assert worst_error(result.stdout) == pytest.approx(expected, abs=0.01)


def test_an_enable_left_on_in_stop_fails(fixture_bench):
    result = fixture_case(fixture_bench, f"0x41={CENTRED_CODED}", "0x40=1")
    assert "FAIL (in STOP bias_en" in result.stdout


def test_a_code_moved_with_the_clock_running_fails(fixture_bench):
    result = fixture_case(fixture_bench, f"0x41={CENTRED_CODED}", "0x40=2")
    assert "code changed with the clock running" in result.stdout


def test_a_garbled_parameter_file_stops_the_bench(fixture_bench, tmp_path):
    garbled = tmp_path / "model_parameters.txt"
    garbled.write_text((FIXTURE / "model_parameters.txt").read_text().replace("jitter_ps = 1", "jitter_ps = one"))
    assert fixture_case(fixture_bench, parameters=garbled).returncode != 0
    assert fixture_case(fixture_bench, parameters=tmp_path / "missing.txt").returncode != 0


def test_hold_without_a_drift_run_stops_the_bench(fixture_bench):
    result = subprocess.run([str(fixture_bench), "--parameters", str(FIXTURE / "model_parameters.txt"), "--hold"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "--hold holds the conditions of --drift" in result.stdout + result.stderr


def test_ff_cold_cases_are_those_that_read_ff_cold():
    import run
    source = (ROOT / "benches" / "logic" / "main.cpp").read_text()
    bodies = re.findall(r"(?ms)^CaseRun (case_\w+)\(const Options& options\) \{(.*?)^\}", source)
    readers = {function for function, body in bodies if "ff_cold(options)" in body}
    table = dict((function, name) for name, function in re.findall(r'\{"(\w+)", (case_\w+)\}', source))
    assert readers and {table[function] for function in readers} == set(run.FF_COLD_CASES)


def test_only_the_chosen_cases_set_the_corners():
    import run
    assert run.corners_for([]) == ("tt", "ff_cold")
    assert run.corners_for(["enable_timing"]) == ("tt",)
    assert run.corners_for(["enable_timing", "end_guard"]) == ("tt", "ff_cold")
