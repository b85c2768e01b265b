import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "benches"))

import rlgc  # noqa: E402
import spice  # noqa: E402

AMPLITUDE = 0.2
START = 200e-12
WIDTH = 125e-12
RAMP = 10e-12
STEP = 0.5e-12
POINTS = 2 ** 15


def pulse_spectrum(frequency):
    """Trapezoid of 125 ps between 50% points with 10 ps ramps, centred at START + (WIDTH + RAMP) / 2."""
    centre = START + (WIDTH + RAMP) / 2
    return (AMPLITUDE * WIDTH * np.sinc(frequency * WIDTH) * np.sinc(frequency * RAMP)
            * np.exp(-2j * np.pi * frequency * centre))


def expected_response(s21):
    """Differential voltage at the far 50 ohm ports for an open-circuit drive of +-AMPLITUDE."""
    frequency = np.fft.rfftfreq(POINTS, STEP)
    response = np.fft.irfft(s21(frequency) * pulse_spectrum(frequency), POINTS) / STEP
    return np.arange(POINTS) * STEP, response


def simulate_pulse(folder):
    ramp_up, top_end = START + RAMP, START + WIDTH
    pwl = f"pwl(0 0 {START:.4g} 0 {ramp_up:.4g} {{a}} {top_end:.4g} {{a}} {top_end + RAMP:.4g} 0)"
    deck = folder / "pulse.sp"
    deck.write_text(f"""channel pulse response
.include {rlgc.SUBCKT}
Vp sp 0 {pwl.format(a=AMPLITUDE)}
Vn sn 0 {pwl.format(a=-AMPLITUDE)}
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn ermin_channel
Rlp rxp 0 50
Rln rxn 0 50
.tran {STEP:.3g} 5n 0 {STEP:.3g}
.control
run
let difference = v(rxp) - v(rxn)
wrdata pulse.txt difference
.endc
.end
""")
    spice.run(deck, folder)
    data = np.loadtxt(folder / "pulse.txt")
    return data[:, 0], data[:, 1]


def test_loss_at_4_ghz_is_14_db():
    assert rlgc.loss_db(4e9)[0] == pytest.approx(14.0, abs=0.3)


def test_physical_values_need_only_a_moderate_loss_scale():
    assert 1.0 < rlgc.loss_scale() < 3.0


def test_loss_rises_with_frequency():
    loss = rlgc.loss_db([1e9, 2e9, 4e9, 8e9])
    assert np.all(np.diff(loss) > 0)


def test_ladder_loss_follows_the_equations():
    frequency = np.linspace(0.25e9, 10e9, 40)
    ladder = rlgc.design_ladder()
    equations = rlgc.loss_db(frequency, pads=True)
    fitted = -20 * np.log10(np.abs(ladder.differential_s21(frequency)))
    assert np.max(np.abs(fitted - equations)) < 0.3


def test_generated_subcircuit_is_current():
    text = rlgc.SUBCKT.read_text()
    assert text.splitlines()[1].endswith(rlgc.COMMAND)
    assert text == rlgc.netlist(rlgc.design_ladder(), rlgc.scaled_segments())


def test_ngspice_ac_matches_the_ladder(tmp_path):
    frequency, simulated = rlgc.simulate_ac(tmp_path)
    ladder = rlgc.design_ladder().differential_s21(frequency)
    assert np.max(np.abs(20 * np.log10(np.abs(simulated / ladder)))) < 0.05
    at_4_ghz = np.argmin(np.abs(frequency - 4e9))
    print(f"ac_loss_4ghz_db = {-20 * np.log10(abs(simulated[at_4_ghz])):.4f}")
    assert -20 * np.log10(abs(simulated[at_4_ghz])) == pytest.approx(rlgc.loss_db(4e9, pads=True)[0], abs=0.3)


def test_pulse_response_matches_the_equations(tmp_path):
    time, expected = expected_response(lambda f: rlgc.differential_s21(f))
    simulated_time, simulated = simulate_pulse(tmp_path)
    peak = np.max(expected)
    window = (time > time[np.argmax(expected)] - 0.5e-9) & (time < simulated_time[-1] - 20e-12)

    shifts = np.arange(-10e-12, 10e-12, 0.1e-12)
    errors = [np.sqrt(np.mean((np.interp(time[window] + shift, simulated_time, simulated)
                               - expected[window]) ** 2)) for shift in shifts]
    best = int(np.argmin(errors))
    print(f"pulse_peak_ratio = {np.max(simulated) / peak:.4f}")
    print(f"pulse_shift_ps = {shifts[best] * 1e12:.2f}")
    print(f"pulse_rms_error_of_peak = {errors[best] / peak:.4f}")

    assert abs(shifts[best]) < 3e-12
    assert np.max(simulated) == pytest.approx(peak, rel=0.05)
    assert errors[best] < 0.03 * peak


def test_pulse_expectation_catches_a_doubled_loss():
    time, expected = expected_response(lambda f: rlgc.differential_s21(f))
    _, lossier = expected_response(lambda f: rlgc.differential_s21(f) ** 2)
    assert np.max(lossier) < 0.5 * np.max(expected)
    assert np.sum(expected) * STEP == pytest.approx(AMPLITUDE * WIDTH * abs(rlgc.differential_s21(0)[0]), rel=0.02)


def test_missing_subcircuit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rlgc, "SUBCKT", tmp_path / "absent.sp")
    with pytest.raises(spice.SimulationError):
        simulate_pulse(tmp_path)
