"""Every carry of the delay line's data and edge taps in one transient run at one corner.

The codes change in sequence on one instance, each while the line is empty, as codes load in the
lane only in STOP. Each code then gets a burst of clock periods that fills the line, and the rising
edge of each phase that has TAIL_PERIODS of the burst behind it is measured once it has left the line. For each bit the carry is taken twice, with every
higher bit clear and with every higher bit set, and codes 0 and full give the range. The run prints
the worst carry step, the largest carry step and the range of each tap and phase.

Run: python3 benches/blocks/delayline_carries.py CORNER [--cell FILE] [--folder DIR]
"""

import argparse
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402
from decks import carry_codes, clock_drivers, code_sources  # noqa: E402
from delays import burst_delays, code_steps, worst  # noqa: E402
from measure import read_waveforms  # noqa: E402

DATA_BITS = 10
EDGE_BITS = 9
# The first edges of a burst come out up to 14 ps off the steady delay at ss_hot, and the delay
# settles only once the line is full of edges, so a burst lasts the line's delay and two periods more.
SETTLE_PERIODS = 2
# The last edges of a burst come out up to 0.7 ps off the running clock's delay at ss_hot, so the
# measured edge has three more periods behind it.
TAIL_PERIODS = 3
LEAD = 0.1e-9
EDGE = 20e-12
PERIOD = 250e-12
MARGIN = 60e-12
# Upper bounds of the line's delay at code 0 and at full code (s), about 10% over the first runs. A
# segment too short for its edge fails the run.
BOUNDS = {"tt": (0.6e-9, 1.1e-9), "ss_cold": (0.78e-9, 1.35e-9), "ss_hot": (0.78e-9, 1.35e-9),
          "ff_cold": (0.5e-9, 1.0e-9), "ff_hot": (0.5e-9, 1.0e-9)}
CHAINS = {"ckd": "ck", "ckdb": "ckb", "cke": "ck", "ckeb": "ckb"}


def sequence(data_pairs, edge_pairs):
    """Code lists of both taps, one entry a segment, and the index pairs of each tap's steps.

    Each list runs from code 0 through its carries in rising order to the full code. The last index
    pair of each tap is its range, 0 to full.
    """
    lists, steps = [], []
    for pairs, width in ((data_pairs, DATA_BITS), (edge_pairs, EDGE_BITS)):
        codes = [0] + [code for pair in pairs for code in pair] + [(1 << width) - 1]
        steps.append([(1 + 2 * index, 2 + 2 * index) for index in range(len(pairs))]
                     + [(0, len(codes) - 1)])
        lists.append(codes)
    length = max(len(codes) for codes in lists)
    lists = [codes + [codes[-1]] * (length - len(codes)) for codes in lists]
    return lists[0], lists[1], steps[0], steps[1]


def segments(data_codes, edge_codes, shortest, longest):
    """Start, measured rising ck edge and end of each code's segment.

    The line's delay is taken as growing linearly from the shortest to the longest with the larger of
    the two taps' codes. The measured edge comes that delay and SETTLE_PERIODS after the burst starts,
    the burst goes on for TAIL_PERIODS more, and the segment lasts until the ckb edge that follows the
    last ck edge by half a period has landed with margin.
    """
    bounds = []
    start = 0.0
    for data, edge in zip(data_codes, edge_codes):
        fraction = max(data / ((1 << DATA_BITS) - 1), edge / ((1 << EDGE_BITS) - 1))
        delay = shortest + (longest - shortest) * fraction
        launch = start + LEAD + (math.ceil(delay / PERIOD) + SETTLE_PERIODS) * PERIOD
        end = launch + TAIL_PERIODS * PERIOD + PERIOD / 2 + delay + MARGIN
        bounds.append((start, launch, end))
        start = end
    return bounds


def clock_source(name, bounds, inverted):
    """PWL clock with a burst at the start of each segment, idle low in between."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for start, launch, end in bounds:
        for pulse in range(round((launch - start - LEAD) / PERIOD) + 1 + TAIL_PERIODS):
            rise = start + LEAD + pulse * PERIOD
            fall = rise + PERIOD / 2
            points.append(f"{rise - EDGE / 2:.5e} {low} {rise + EDGE / 2:.5e} {high} "
                          f"{fall - EDGE / 2:.5e} {high} {fall + EDGE / 2:.5e} {low}")
    return f"{name} {name.removeprefix('v')} 0 pwl({' '.join(points)})"


def deck(data_codes, edge_codes, bounds):
    stop = bounds[-1][2]
    lines = ["ermin_delayline: every carry of both taps in sequence",
             "vdd vdd 0 {vdd}",
             "",
             "* clock drivers, a burst of clock periods for each code",
             clock_source("vsource_p", bounds, False),
             clock_source("vsource_n", bounds, True)]
    lines += clock_drivers("source_p", "source_n")
    lines += ["",
              "* codes through the logic output resistance"]
    starts = [start for start, _, _ in bounds]
    lines += code_sources("coded", DATA_BITS, data_codes, starts, EDGE)
    lines += code_sources("codee", EDGE_BITS, edge_codes, starts, EDGE)
    data_ports = " ".join(f"coded{bit}" for bit in reversed(range(DATA_BITS)))
    edge_ports = " ".join(f"codee{bit}" for bit in reversed(range(EDGE_BITS)))
    lines += ["",
              f"xline ck ckb {data_ports} {edge_ports} ckd ckdb cke ckeb vdd 0 ermin_delayline",
              "",
              "* deskew input stages as loads"]
    for output in CHAINS:
        lines += [f"Nload_p_{output} load_{output} {output} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nload_n_{output} load_{output} {output} 0 0 nmos_lvt l=20n nfin=2",
                  f"Cload_{output} load_{output} 0 0.5f"]
    lines += ["",
              "* Add 1 GOhm from every node to ground, as in delayline.sp, for the ff_cold operating point.",
              ".option method=gear rshunt=1e9",
              "",
              ".control",
              "save ck ckb ckd ckdb cke ckeb",
              f"tran 1p {stop:.4e} 0 1.5p",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt v(ck) v(ckb) v(ckd) v(ckdb) v(cke) v(ckeb)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def measure_run(waves, data_codes, data_steps, edge_codes, edge_steps, bounds, supply):
    """Figures of every tap and phase: worst carry step, largest step and range, in ps."""
    names = ["time"] + [f"v({name})" for name in ("ck", "ckb", *CHAINS)]
    table = read_waveforms(waves, names[1:])
    windows = [(start, end) for start, launch, end in bounds]
    figures = {}
    details = []
    for output, source in CHAINS.items():
        codes, steps = (data_codes, data_steps) if output.startswith("ckd") else (edge_codes, edge_steps)
        delays = burst_delays(table["time"], table[f"v({source})"], table[f"v({output})"],
                              supply / 2, windows, PERIOD, TAIL_PERIODS) * 1e12
        carry_pairs, ends = steps[:-1], steps[-1]
        values = code_steps(delays, carry_pairs)
        labels = [f"{codes[before]}_{codes[after]}" for before, after in carry_pairs]
        smallest, where = worst(values, labels)
        figures[f"{output}_worst_carry_ps"] = smallest
        figures[f"{output}_largest_step_ps"] = values.max()
        figures[f"{output}_range_ps"] = delays[ends[1]] - delays[ends[0]]
        details.append((output, where, list(zip(labels, values))))
    return figures, details


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--cell", type=Path, default=spice.ROOT / "analog" / "ermin_delayline.sp")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--shortest", type=float, help="delay at code 0 (s), an upper bound")
    parser.add_argument("--longest", type=float, help="delay at full code (s), an upper bound")
    parser.add_argument("--verbose", action="store_true", help="print every carry step")
    args = parser.parse_args(argv)

    folder = spice.prepare(args.folder or spice.ROOT / "build" / "dev" / f"delayline_carries_{args.corner}")
    data_codes, edge_codes, data_steps, edge_steps = sequence(carry_codes(DATA_BITS), carry_codes(EDGE_BITS))
    header = spice.corner_header(args.corner)
    supply = spice.corners()[args.corner]["vdd"]
    shortest, longest = BOUNDS[args.corner]
    bounds = segments(data_codes, edge_codes, args.shortest or shortest, args.longest or longest)
    text = deck(data_codes, edge_codes, bounds)
    title, _, body = text.partition("\n")
    (folder / "carries.sp").write_text(f"{title}\n{header}.include \"{args.cell.resolve()}\"\n{body}")
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    spice.run(folder / "carries.sp", folder, timeout=3000)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures, details = measure_run(waves, data_codes, data_steps, edge_codes, edge_steps,
                                   bounds, supply)
    for output, where, values in details:
        print(f"* {output}: worst carry {where}")
        if args.verbose:
            for label, value in values:
                print(f"*   {label}: {value:.3f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"worst_carry_ps = {min(v for k, v in figures.items() if k.endswith('worst_carry_ps')):.4g}")
    print(f"largest_step_ps = {max(v for k, v in figures.items() if k.endswith('largest_step_ps')):.4g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
