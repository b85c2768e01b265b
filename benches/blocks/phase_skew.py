"""Even to odd skew of the data clock pair under threshold mismatch, and the per-phase trims that null it.

One transient a seed runs the data tap's clock path as in the lane: CLKRX from a 4 GHz source through
50 ohm, CLKGATE, DELAY LINE and the data DESKEW, with the lane's sampler, DESER and divider inputs on
ckd and ckdb. Every device of those four cells gets its own BSIM-CMG delvtrand, drawn from a normal
distribution of sigma 25 mV / sqrt(nfin) with a fixed seed. After the gate opens, the trims step
one code a segment along a path on which the skew falls: trimck from 0 to 16 with trimckb at 31,
trimckb down to 16, trimck up to 31, then trimckb down to 0. For each seed the run prints the skew
at the nominal trims (16, 16), the trim codes whose skew lies nearest zero and that residual skew.

Run: python3 benches/blocks/phase_skew.py CORNER [--seeds 1 2 3 4] [--folder DIR]
"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402
from decks import CLOCK_USERS, clock_input_loads, clock_receiver_input, code_sources  # noqa: E402
from delays import nulling_code, phase_skew  # noqa: E402
from mismatch import separate_copies, with_mismatch  # noqa: E402
from measure import read_waveforms  # noqa: E402

PERIOD = 250e-12
MID = 16
TOP = 31
GATE_OPEN = 3.013e-9
FIRST_SEGMENT = 4.5e-9
SEGMENT = 0.75e-9
SETTLE = 0.35e-9
EDGE = 20e-12
DATA_CODE = 256
EDGE_CODE = 128
DESKEW_CODE = 32
CELLS = ("ermin_clkrx", "ermin_clkgate", "ermin_delayline", "ermin_deskew")


def trim_sequence():
    """(trimck, trimckb) of each segment, one code apart, in the order along which the skew falls.

    A later ckd or an earlier ckdb lowers the skew, so the path raises trimck or lowers trimckb at
    every step, running from (0, TOP) through (MID, MID) to (TOP, 0).
    """
    return ([(code, TOP) for code in range(MID)] + [(MID, code) for code in range(TOP, MID, -1)]
            + [(code, MID) for code in range(MID, TOP)] + [(TOP, code) for code in range(MID, -1, -1)])


def segment_starts(count):
    """Times at which each segment's trims are set; the first holds from the start of the run."""
    return [0.0] + [FIRST_SEGMENT + index * SEGMENT for index in range(1, count)]


def window(index):
    """Where segment index is measured, from SETTLE after its trims change to half a period before its end."""
    start = FIRST_SEGMENT + index * SEGMENT
    return start + SETTLE, start + SEGMENT - PERIOD / 2


def deck(sequence):
    starts = segment_starts(len(sequence))
    stop = FIRST_SEGMENT + len(sequence) * SEGMENT + PERIOD
    bus = lambda name, bits: " ".join(f"{name}{bit}" for bit in reversed(range(bits)))  # noqa: E731
    lines = ["ermin clock path: data tap phase skew against the per-phase trims",
             "vdd vdd 0 {vdd}",
             "",
             *clock_receiver_input(GATE_OPEN, EDGE),
             "* codes through the logic output resistance"]
    lines += code_sources("coded", 10, [DATA_CODE], [0]) + code_sources("codee", 9, [EDGE_CODE], [0])
    lines += code_sources("skew", 6, [DESKEW_CODE], [0])
    lines += code_sources("trimck", 5, [ck for ck, _ in sequence], starts)
    lines += code_sources("trimckb", 5, [ckb for _, ckb in sequence], starts)
    lines += ["",
              "* clock path",
              "xrx inp inn ib rx_en ck ckb vdd 0 ermin_clkrx",
              "xgate ck ckb gate_en gck gckb vdd 0 ermin_clkgate",
              f"xline gck gckb {bus('coded', 10)} {bus('codee', 9)} ckd0 ckdb0 cke0 ckeb0 vdd 0 ermin_delayline",
              f"xskewd ckd0 ckdb0 {bus('skew', 6)} {bus('trimck', 5)} {bus('trimckb', 5)} ckd ckdb vdd 0 ermin_deskew",
              "",
              "* the edge deskew's input stages on the edge tap",
              "Nload_p_cke load_cke cke0 vdd vdd pmos_lvt l=20n nfin=2",
              "Nload_n_cke load_cke cke0 0 0 nmos_lvt l=20n nfin=2",
              "Nload_p_ckeb load_ckeb ckeb0 vdd vdd pmos_lvt l=20n nfin=2",
              "Nload_n_ckeb load_ckeb ckeb0 0 0 nmos_lvt l=20n nfin=2",
              "",
              "* clock inputs of the samplers, DESER and divider on ckd, and their copies on ckdb"]
    for output in ("ckd", "ckdb"):
        lines += clock_input_loads(output, CLOCK_USERS[output])
    for net in ("ck", "ckb", "gck", "gckb", "ckd0", "ckdb0", "cke0", "ckeb0", "ckd", "ckdb"):
        lines.append(f"Cwire_{net} {net} 0 {{0.15f*wire_scale}}")
    lines += ["",
              ".option method=gear",
              ".control",
              "save ckd ckdb",
              f"tran 1p {stop:.4e} 0 1.5p",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt v(ckd) v(ckdb)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def measure_seed(waves, sequence, supply):
    """Skew of each segment in ps."""
    table = read_waveforms(waves, ["v(ckd)", "v(ckdb)"])
    skews = [phase_skew(table["time"], table["v(ckd)"], table["v(ckdb)"], supply / 2, *window(index),
                        PERIOD / 2) for index in range(len(sequence))]
    return np.array(skews) * 1e12


def summary(sequence, skews):
    """Nominal skew, the nulling trims, the residual and the trim step there, in the skews' unit.

    The sequence must be the path of trim_sequence, along which the skew falls. A residual larger
    than the step to either neighbour fails.
    """
    if list(sequence) != trim_sequence():
        raise ValueError("the trims were not stepped along the nulling path")
    skews = list(skews)
    (ck, ckb), residual = nulling_code(skews, sequence)
    index = sequence.index((ck, ckb))
    step = min(abs(skews[other] - skews[index]) for other in (index - 1, index + 1)
               if 0 <= other < len(sequence))
    if abs(residual) > step:
        raise ValueError(f"residual skew {residual:.4g} at trims ({ck}, {ckb}) exceeds the trim step {step:.4g}")
    return skews[sequence.index((MID, MID))], ck, ckb, residual, step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4])
    parser.add_argument("--deskew", type=Path, help="deskew cell to use instead of analog/")
    parser.add_argument("--delayline", type=Path, help="delay line cell to use instead of analog/")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)

    base = args.folder or spice.ROOT / "build" / "dev" / f"phase_skew_{args.corner}"
    supply = spice.corners()[args.corner]["vdd"]
    sequence = trim_sequence()
    paths = {cell: spice.own_cell(cell) for cell in CELLS}
    if args.deskew:
        paths["ermin_deskew"] = args.deskew
    if args.delayline:
        paths["ermin_delayline"] = args.delayline
    netlist = "".join(Path(paths[cell]).read_text() for cell in CELLS)
    netlist = separate_copies(netlist, "ermin_clkgate_latch")
    for seed in args.seeds:
        folder = spice.prepare(base / f"seed{seed}")
        generator = np.random.default_rng(seed)
        title, _, body = deck(sequence).partition("\n")
        (folder / "cells.spice").write_text(with_mismatch(netlist, generator))
        (folder / "skew.sp").write_text(f"{title}\n{spice.corner_header(args.corner)}.include cells.spice\n{body}")
        waves = folder / "waves.txt"
        waves.unlink(missing_ok=True)
        spice.run(folder / "skew.sp", folder, timeout=6000)
        skews = measure_seed(waves, sequence, supply)
        nominal, ck, ckb, residual, step = summary(sequence, skews)
        for (trim_ck, trim_ckb), value in zip(sequence, skews):
            print(f"* seed {seed} trimck {trim_ck} trimckb {trim_ckb}: skew {value:.3f} ps")
        print(f"seed{seed}_skew_nominal_ps = {nominal:.4g}")
        print(f"seed{seed}_trimck = {ck}")
        print(f"seed{seed}_trimckb = {ckb}")
        print(f"seed{seed}_skew_trimmed_ps = {residual:.4g}")
        print(f"seed{seed}_trim_step_ps = {step:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
