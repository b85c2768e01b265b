import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import model_eye
import transmitter
from burst import Burst
from prbs import prbs7

CASES = Path(__file__).parent / "cases"
TT_PARAMETERS = CASES / "model_parameters_tt.txt"
UI = 125e-12


def square_nrz(bits, amplitude, points=64):
    time = np.arange(len(bits) * points) * UI / points
    return time, amplitude * (2 * np.asarray(bits, dtype=float)[np.arange(len(time)) // points] - 1)


@pytest.fixture(scope="module")
def binary():
    return model_eye.model_binary()


def fake_binary(folder, body):
    """A stand-in for ermin_eye that writes what the test wants into the output file, its last argument."""
    path = Path(folder) / "fake_eye"
    path.write_text(f"#!{sys.executable}\nimport sys\nout = sys.argv[-1]\n{body}\n")
    path.chmod(0o755)
    return path


def read_pulse(binary, folder):
    out = Path(folder) / "pulse.txt"
    subprocess.run([str(binary), str(TT_PARAMETERS), "--pulse", str(out)], check=True, capture_output=True)
    waves = measure.read_waveforms(out, ["v(pulse)"])
    return waves["time"], waves["v(pulse)"]


# ratio

def test_ratio_of_two_known_eyes_in_both_orders():
    bits = prbs7(127)
    small = measure.eye(*square_nrz(bits, 0.05), bits, 0.0, UI)
    large = measure.eye(*square_nrz(bits, 0.08), bits, 0.0, UI)
    assert small["height"] == pytest.approx(0.10)
    assert large["height"] == pytest.approx(0.16)
    assert model_eye.ratio(large["height"], small["height"]) == pytest.approx(1.6)
    assert model_eye.ratio(small["height"], large["height"]) == pytest.approx(0.625)


def test_ratio_refuses_a_closed_or_missing_transistor_eye():
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.ratio(0.1, 0.0)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.ratio(-0.05, -0.05)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.ratio(float("nan"), 0.1)


# waveform mode

def test_one_bit_through_the_wave_mode_is_the_models_pulse_response(binary, tmp_path):
    rest, lone = 40, 50
    bits = [0] * 120
    bits[lone] = 1
    time, wave = model_eye.model_wave(TT_PARAMETERS, bits, tmp_path, binary=binary)
    _, quiet = model_eye.model_wave(TT_PARAMETERS, [0] * 120, tmp_path, binary=binary)
    pulse_time, pulse = read_pulse(binary, tmp_path)
    # A one among zeros moves the input from -swing to +swing, twice the pulse of a bit from rest.
    expected = 2 * np.interp(time - lone * UI, pulse_time, pulse, left=0.0, right=0.0)
    assert pulse.max() > 0.05
    assert np.max(np.abs(wave - quiet - expected)) < 0.01 * pulse.max()
    assert time[np.argmax(wave - quiet)] - lone * UI == pytest.approx(pulse_time[np.argmax(pulse)], abs=UI / 16)
    # the line at rest on zeros sits below zero
    assert quiet[rest * 64] < -0.05


def test_wave_mode_follows_the_bits_in_order(binary, tmp_path):
    ones_first = [1] * 60 + [0] * 60
    time, wave = model_eye.model_wave(TT_PARAMETERS, ones_first, tmp_path, binary=binary)
    middle = np.searchsorted(time, 30 * UI)
    late = np.searchsorted(time, 110 * UI)
    assert wave[middle] > 0.05 and wave[late] < -0.05


def test_model_eye_on_the_lane_bits_is_open(binary, tmp_path):
    burst = Burst(bitrate=8e9)
    eye = model_eye.model_eye(TT_PARAMETERS, burst, transmitter.payload(burst), tmp_path, binary=binary)
    assert 0.05 < eye["height"] < 0.4
    assert eye["width"] > 0.4


def test_the_model_eye_needs_parameters_of_the_lanes_bit_rate(binary, tmp_path):
    burst = Burst(bitrate=1e10)
    with pytest.raises(model_eye.ModelEyeError, match="characterised at 8e"):
        model_eye.model_eye(TT_PARAMETERS, burst, transmitter.payload(burst), tmp_path, binary=binary)


def test_garbled_bits_fail(binary, tmp_path):
    bits = tmp_path / "model_bits.txt"
    bits.write_text("0110x01\n")
    result = subprocess.run([str(binary), str(TT_PARAMETERS), "--wave", str(bits), str(tmp_path / "out.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "other than 0, 1" in result.stderr


@pytest.mark.parametrize("body", [
    "pass",
    "open(out, 'w').write('time v(model)\\n0 0.1\\n1e-12 abc\\n2e-12 0.2\\n')",
    "open(out, 'w').write('time v(other)\\n0 0.1\\n1e-12 0.1\\n2e-12 0.2\\n')",
    "open(out, 'w').write('time v(model)\\n0 0.1\\n')",
    "open(out, 'w').write('time v(model)\\n0 0.1\\n1e-12 nan\\n2e-12 0.2\\n')",
], ids=["missing", "text", "column", "one_row", "nan"])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, body):
    with pytest.raises(ValueError):
        model_eye.model_wave(TT_PARAMETERS, [0, 1, 1, 0], tmp_path, binary=fake_binary(tmp_path, body))


def test_a_failing_model_run_fails(tmp_path):
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.model_wave(TT_PARAMETERS, [0, 1], tmp_path, binary=fake_binary(tmp_path, "sys.exit(1)"))


def test_the_model_eye_needs_the_lane_bits_in_place(binary, tmp_path):
    burst = Burst(bitrate=8e9)
    payload = transmitter.payload(burst)
    payload[3] = 1 - payload[3]
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.model_eye(TT_PARAMETERS, burst, payload, tmp_path, binary=binary)


# characterisation in its own process

def characterisation(tmp_path, monkeypatch, script, held=False):
    fake = tmp_path / "fake_characterise.py"
    fake.write_text(script)
    monkeypatch.setattr(model_eye, "CHARACTERISE", fake)
    return model_eye.Characterisation(tmp_path / "characterise", tmp_path / "header.spice", tmp_path / "cells.spice",
                                      "tt", 0.7, 25.0, 1e10, held=held)


@pytest.mark.parametrize("held", [False, True])
def test_characterisation_is_held_only_when_asked(tmp_path, monkeypatch, held):
    run = characterisation(tmp_path, monkeypatch, "import os, sys\nfrom pathlib import Path\n"
                           "folder = Path(os.environ['SIGNOFF_DIR'])\n"
                           "(folder / 'model_parameters.txt').write_text('bitrate = 8e9')\n"
                           "print('held =', int('--held' in sys.argv[1:]))\n", held=held)
    run.wait(timeout=60)
    assert run.figures()["held"] == int(held)


def test_characterisation_gets_the_runs_header_and_bit_rate(tmp_path, monkeypatch):
    run = characterisation(tmp_path, monkeypatch, "import os\nfrom pathlib import Path\n"
                           "folder = Path(os.environ['SIGNOFF_DIR'])\n"
                           "(folder / 'model_parameters.txt').write_text('bitrate = ' + os.environ['SIGNOFF_BITRATE'])\n"
                           "print('header = 1' if os.environ['SIGNOFF_HEADER'].endswith('header.spice') else '')\n")
    parameters = run.wait(timeout=60)
    assert model_eye.parameter_bitrate(parameters) == 1e10
    assert run.figures()["header"] == 1


def test_a_failed_characterisation_fails(tmp_path, monkeypatch):
    run = characterisation(tmp_path, monkeypatch, "import sys\nsys.exit(3)\n")
    with pytest.raises(model_eye.ModelEyeError, match="exit 3"):
        run.wait(timeout=60)


def test_a_characterisation_that_writes_no_parameters_fails(tmp_path, monkeypatch):
    (tmp_path / "characterise").mkdir()
    (tmp_path / "characterise" / "model_parameters.txt").write_text("bitrate = 8e9\n")
    run = characterisation(tmp_path, monkeypatch, "pass\n")
    with pytest.raises(model_eye.ModelEyeError):
        run.wait(timeout=60)


# the lane bench around its transistor decks

def lane_main(tmp_path, monkeypatch, script, capsys, training_error=None):
    import lane
    fake = tmp_path / "fake_characterise.py"
    fake.write_text(script)
    monkeypatch.setattr(model_eye, "CHARACTERISE", fake)
    ran = []

    def train(setup, parameters, temperature):
        if training_error:
            raise lane.CodeError(training_error)
        codes, changes = lane.read_codes(CASES / "lane_codes_tt.txt")
        return codes, changes, {"training_bursts": 117.0}

    def lane_run(setup, burst, cost, codes, aperture):
        ran.append((codes["coded"], aperture))
        return {"eye_height_mv": 140.0, "cpu_seconds": 0.0}, {"ui": burst.ui}, transmitter.payload(burst)

    monkeypatch.setattr(lane, "train", train)
    monkeypatch.setattr(lane, "lane_run", lane_run)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--corner", "tt", "--folder", str(tmp_path / "lane")])
    code = lane.main()
    return code, capsys.readouterr(), ran


COPY_PARAMETERS = ("import os, shutil\n"
                   f"shutil.copy({str(TT_PARAMETERS)!r}, os.path.join(os.environ['SIGNOFF_DIR'], 'model_parameters.txt'))\n"
                   "print('characterise_cpu_s = 1.5')\n")


def test_the_lane_bench_fails_when_characterisation_fails(tmp_path, monkeypatch, capsys):
    code, output, ran = lane_main(tmp_path, monkeypatch, "import sys\nsys.exit(1)\n", capsys)
    assert code == 1
    assert not ran
    assert "model_eye_ratio" not in output.out
    assert "characterisation failed" in output.err


def test_the_lane_bench_fails_when_training_fails(tmp_path, monkeypatch, capsys):
    code, output, ran = lane_main(tmp_path, monkeypatch, COPY_PARAMETERS, capsys, training_error="no codes file")
    assert code == 1
    assert not ran
    assert "no codes file" in output.err


def test_the_lane_bench_runs_the_trained_codes_and_prints_the_ratio(tmp_path, monkeypatch, capsys):
    code, output, ran = lane_main(tmp_path, monkeypatch, COPY_PARAMETERS, capsys)
    assert code == 0
    assert ran == [(510, pytest.approx(11.0587596e-12))]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.out.splitlines() if " = " in line}
    assert figures["model_eye_ratio"] == pytest.approx(figures["model_eye_height_mv"] / 140.0, rel=1e-5)
    assert figures["characterise_cpu_seconds"] == 1.5
    assert figures["code_coded"] == 510 and figures["code_sampler_trim_data_even"] == 17
    assert figures["logic_gate_delay_words_reset"] == 6
