"""The model's eye at the sampler input beside the transistor lane's, for the lane bench.

The lane bench characterises the blocks in a process of its own while its transistor decks run, then
sends the lane's own bits through the model's channel and CTLE and measures the model's waveform with
the same eye as the transistor one. Run alone, this script gives the model's eye for a parameter file,
against a finished lane run with --lane, or characterises a corner first with --corner.
"""

import argparse
import fcntl
import os
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
import measure
import spice
import transmitter
from burst import CHANNEL_DELAY, Burst
from prbs import SYNC_BITS

ROOT = spice.ROOT
CHARACTERISE = ROOT / "benches" / "characterise.py"
MODEL = ROOT / "model"
MODEL_BUILD = ROOT / "build" / "model"
PARAMETERS = "model_parameters.txt"
SUBFOLDER = "characterise"
STEPS_PER_UI = 64
WAVE_COLUMN = "v(model)"
CHARACTERISE_TIMEOUT = 2400


class ModelEyeError(RuntimeError):
    pass


class Characterisation:
    """benches/characterise.py in a process of its own, on the header, cells and bit rate of the run.

    It is given the sign-off environment in every case, so that it reads the same header, with its
    wire_scale and bit rate, as the lane decks and never sets up its corner again.
    """

    def __init__(self, folder, header, netlist, corner, vdd, temperature, bitrate, held=False):
        self.folder = spice.prepare(Path(folder).resolve())
        self.parameters = self.folder / PARAMETERS
        self.parameters.unlink(missing_ok=True)
        self.log = self.folder / "characterise.log"
        environment = dict(os.environ)
        environment.update(SIGNOFF_DIR=str(self.folder), SIGNOFF_HEADER=str(Path(header).resolve()),
                           SIGNOFF_NETLIST=str(Path(netlist).resolve()), SIGNOFF_CORNER=corner,
                           SIGNOFF_VDD=repr(float(vdd)), SIGNOFF_TEMP=repr(float(temperature)),
                           SIGNOFF_BITRATE=repr(float(bitrate)))
        self.handle = open(self.log, "w")
        # its own session, so that a failed bench can stop it with its workers and their ngspice runs
        command = [sys.executable, str(CHARACTERISE)] + (["--held"] if held else [])
        self.process = subprocess.Popen(command, stdout=self.handle,
                                        stderr=subprocess.STDOUT, cwd=ROOT, env=environment, start_new_session=True)

    def stop(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGTERM)
            self.process.wait()
        self.handle.close()

    def wait(self, timeout=CHARACTERISE_TIMEOUT):
        """The parameter file, once the process has ended well; anything else raises."""
        try:
            code = self.process.wait(timeout)
        except subprocess.TimeoutExpired:
            self.stop()
            raise ModelEyeError(f"characterisation ran past {timeout} s, see {self.log}") from None
        self.handle.close()
        if code != 0 or not self.parameters.is_file():
            tail = "\n".join(self.log.read_text().splitlines()[-12:])
            raise ModelEyeError(f"characterisation failed (exit {code}), see {self.log}:\n{tail}")
        return self.parameters

    def figures(self):
        return spice.measures(self.log.read_text())


def model_binary():
    """ermin_eye for the present sources, built under a lock so that corners starting together build it once."""
    MODEL_BUILD.mkdir(parents=True, exist_ok=True)
    with open(MODEL_BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "-C", str(MODEL), f"BUILD={MODEL_BUILD}"], capture_output=True,
                                text=True, timeout=600)
    if result.returncode != 0:
        raise ModelEyeError(f"the model did not build: {result.stderr.strip()[-2000:]}")
    return MODEL_BUILD / "ermin_eye"


def model_wave(parameters, bits, folder, steps_per_ui=STEPS_PER_UI, binary=None):
    """The model's sampler input for the bits, bit 0 starting at time zero at the transmitter."""
    folder = Path(folder)
    bits_path, wave_path = folder / "model_bits.txt", folder / "model_wave.txt"
    bits_path.write_text("".join(str(int(bit)) for bit in bits) + "\n")
    wave_path.unlink(missing_ok=True)
    binary = binary or model_binary()
    result = subprocess.run([str(binary), str(parameters), "--per-ui", str(steps_per_ui), "--wave", str(bits_path),
                             str(wave_path)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise ModelEyeError(f"ermin_eye failed on {parameters}: {result.stderr.strip()}")
    waves = measure.read_waveforms(wave_path, [WAVE_COLUMN])
    return waves["time"], waves[WAVE_COLUMN]


def lane_eye(time, differential, sent, burst):
    """The lane bench's eye: aligned on the sync byte near its arrival at the pads, measured on the payload."""
    sync_at_pads = burst.sync_start + CHANNEL_DELAY
    first = measure.align(time, differential, sent, burst.ui, sync_at_pads - 0.5e-9, sync_at_pads + 1.5e-9)
    return measure.eye(time, differential, sent[8:], first + 8 * burst.ui, burst.ui)


def model_eye(parameters, burst, payload, folder, binary=None):
    """Eye of the model's waveform for every bit the lane sends in HS, on the lane's own time axis."""
    characterised = parameter_bitrate(parameters)
    if not np.isclose(characterised, burst.bitrate, rtol=1e-9):
        raise ModelEyeError(f"{parameters} was characterised at {characterised:g} bit/s, the lane ran at "
                            f"{burst.bitrate:g}")
    bits, sync_index = transmitter.hs_bits(burst)
    sent = list(SYNC_BITS) + list(payload)
    if bits[sync_index:sync_index + len(sent)] != sent:
        raise ModelEyeError("the HS bits do not hold the sync byte and payload where the lane sends them")
    time, wave = model_wave(parameters, bits, folder, binary=binary)
    return lane_eye(time + burst.hs_start, wave, sent, burst)


def ratio(model_height, lane_height):
    """Model eye height over the transistor one; a closed or missing transistor eye has no ratio."""
    if not (np.isfinite(model_height) and np.isfinite(lane_height)):
        raise ModelEyeError(f"eye heights {model_height} and {lane_height} are not both numbers")
    if lane_height <= 0:
        raise ModelEyeError(f"the transistor eye is closed ({lane_height * 1e3:.1f} mV), so the ratio means nothing")
    return model_height / lane_height


def parameter_bitrate(path):
    figures = spice.measures(Path(path).read_text())
    if "bitrate" not in figures:
        raise ModelEyeError(f"{path} gives no bitrate")
    return figures["bitrate"]


def overrides(pairs):
    values = {}
    for pair in pairs:
        name, equals, value = pair.partition("=")
        if not equals:
            raise ModelEyeError(f"--set takes NAME=VALUE, not {pair!r}")
        values[name] = float(value)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--parameters", help="a model parameter file")
    source.add_argument("--corner", help="characterise at this corner first")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="corner parameter override with --corner, such as bitrate=1e10")
    parser.add_argument("--lane", help="folder of a finished lane run, for its eye.npz and figures.json")
    parser.add_argument("--folder", default="build/dev/model_eye")
    parser.add_argument("--payload-bits", type=int, default=Burst.payload_bits)
    options = parser.parse_args()

    try:
        folder = spice.prepare(Path(options.folder).resolve())
        if options.corner:
            settings = spice.corners()[options.corner]
            changed = overrides(options.set)
            (folder / "header.spice").write_text(spice.corner_header(options.corner, **changed))
            (folder / "cells.spice").write_text(spice.cells_netlist(decks.CELLS))
            bitrate = changed.get("bitrate", settings["params"]["bitrate"])
            run = Characterisation(folder / SUBFOLDER, folder / "header.spice", folder / "cells.spice",
                                   options.corner, settings["vdd"], settings["temp"], bitrate)
            try:
                parameters = run.wait()
            finally:
                run.stop()
            for name in ("bitrate", "ctle_gain", "sampler_aperture_ps", "clock_data_ps", "characterise_cpu_s"):
                print(f"{name} = {run.figures()[name]:.6g}")
        else:
            parameters = Path(options.parameters).resolve()
        burst = Burst(bitrate=parameter_bitrate(parameters), payload_bits=options.payload_bits).check()
        eye = model_eye(parameters, burst, transmitter.payload(burst), folder)
        print(f"model_eye_height_mv = {eye['height'] * 1e3:.6g}")
        print(f"model_eye_width_ui = {eye['width']:.6g}")
        if options.lane:
            lane = np.load(Path(options.lane) / "eye.npz")
            if not np.isclose(float(lane["ui"]), burst.ui, rtol=1e-9):
                raise ModelEyeError(f"the lane ran at a UI of {float(lane['ui']) * 1e12:.2f} ps, the model at "
                                    f"{burst.ui * 1e12:.2f} ps")
            if list(lane["bits"]) != list(SYNC_BITS) + transmitter.payload(burst):
                raise ModelEyeError("the lane run sent other bits")
            first = float(lane["first"])
            transistor = measure.eye(lane["time"], lane["differential"], list(lane["bits"])[8:], first + 8 * burst.ui,
                                     burst.ui)
            print(f"eye_height_mv = {transistor['height'] * 1e3:.6g}")
            print(f"model_eye_ratio = {ratio(eye['height'], transistor['height']):.6g}")
    except (ModelEyeError, ValueError, OSError, spice.SimulationError) as error:
        print(f"model_eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
