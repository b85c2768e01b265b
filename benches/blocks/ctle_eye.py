"""Eye at the CTLE output of ctle_eye.sp, folded with the lane bench's own measurements."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import measure
from prbs import prbs7

UNIT_INTERVAL = 125e-12
SETTLE = 4e-9


def eye_figures(path):
    waves = measure.read_waveforms(path, ["v(outp,outn)"])
    time, differential = waves["time"], waves["v(outp,outn)"]
    bits = prbs7(254, 0x7F)
    first = measure.align(time, differential, bits[:96], UNIT_INTERVAL, 1.0e-9, 2.5e-9)
    skipped = math.ceil((SETTLE - first) / UNIT_INTERVAL)
    eye = measure.eye(time, differential, bits[skipped:], first + skipped * UNIT_INTERVAL, UNIT_INTERVAL)
    return {"eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width"]}


def main(path):
    figures = eye_figures(path)
    print(f"eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {figures['eye_width_ui']:.3f}")


if __name__ == "__main__":
    main(sys.argv[1])
