"""Coupled RLGC model of the ERMIN channel and its SPICE ladder."""

import argparse
import resource
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parents[1]
SUBCKT = ROOT / "channel" / "ermin_channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
COMMAND = "python3 channel/rlgc.py --write"

LIGHT = 299792458.0
PORT = 50.0
PAD = 200e-15
LOSS_TARGET = 14.0
LOSS_FREQUENCY = 4e9

# Djordjevic-Sarkar corners, and the frequency where permittivity and loss tangent are given
DEBYE_LOW = 1e6
DEBYE_HIGH = 1e12
REFERENCE = 4e9

# Ladder
SECTIONS = 12
LADDER_DELAY = 30e-12
SKIN_POLES = (30e6, 150e6, 750e6, 3.75e9, 18.75e9, 93.75e9)
DIELECTRIC_POLES = tuple(10e6 * 10 ** (k / 2) for k in range(9))
FIT_BAND = (10e6, 40e9)


@dataclass(frozen=True)
class Segment:
    """One uniform piece of the coupled pair, per-unit-length values in SI units."""
    name: str
    length: float
    z_odd: float
    z_even: float
    permittivity: float
    loss_tangent: float
    r_dc: float
    r_skin: float

    @property
    def delay(self):
        return self.length * np.sqrt(self.permittivity) / LIGHT


# Physical values before loss scaling, with surface roughness folded into r_skin. Every piece
# keeps 50 and 60 ohm and a homogeneous dielectric, so the modes travel at the same speed.
SEGMENTS = (
    Segment("board", 0.12, 50.0, 60.0, 4.0, 0.020, 9.6, 3.2e-3),
    Segment("connector", 0.008, 50.0, 60.0, 3.0, 0.010, 3.8, 2.0e-3),
    Segment("flex", 0.10, 50.0, 60.0, 3.4, 0.020, 28.7, 4.8e-3),
)


# Line equations

def permittivity(segment, frequency):
    """Complex relative permittivity (Djordjevic-Sarkar), matched to the segment at REFERENCE."""
    w1, w2 = 2 * np.pi * DEBYE_LOW, 2 * np.pi * DEBYE_HIGH

    def shape(f):
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        return np.log((w2 + jw) / (w1 + jw)) / np.log(w2 / w1)

    at_reference = shape(REFERENCE)
    delta = segment.loss_tangent * segment.permittivity / -at_reference.imag
    eps_infinite = segment.permittivity - delta * at_reference.real
    return eps_infinite + delta * shape(frequency)


def mode_rlgc(segment, frequency, mode):
    """Per-unit-length Z' = R + jwL and Y' = G + jwC of one mode.

    R(f) = Rdc + Rs sqrt(f) carries its internal inductance Rs sqrt(f) / w, and
    G + jwC = jw C0 eps(f) / eps(REFERENCE) gives G = w C tan(delta) in the band.
    """
    impedance = segment.z_odd if mode == "odd" else segment.z_even
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    inductance = impedance * np.sqrt(segment.permittivity) / LIGHT
    capacitance = np.sqrt(segment.permittivity) / (impedance * LIGHT)
    skin = segment.r_skin * np.sqrt(omega / (2 * np.pi))
    z = segment.r_dc + skin + 1j * (skin + omega * inductance)
    y = 1j * omega * capacitance * permittivity(segment, frequency) / segment.permittivity
    return z, y


def line_abcd(segment, frequency, mode):
    z, y = mode_rlgc(segment, frequency, mode)
    gamma = np.sqrt(z * y)
    characteristic = np.sqrt(z / y)
    theta = gamma * segment.length
    return np.array([[np.cosh(theta), characteristic * np.sinh(theta)],
                     [np.sinh(theta) / characteristic, np.cosh(theta)]])


def shunt_abcd(admittance):
    one = np.ones_like(admittance)
    return np.array([[one, 0 * one], [admittance, one]])


def series_abcd(impedance):
    one = np.ones_like(impedance)
    return np.array([[one, impedance], [0 * one, one]])


def cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijf,jkf->ikf", result, matrix)
    return result


def s21(abcd, reference=PORT):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / reference + c * reference + d)


def grid(frequency):
    """Frequencies as an array, DC moved to 1 Hz to keep the line equations finite."""
    return np.maximum(np.atleast_1d(np.asarray(frequency, dtype=float)), 1.0)


def channel_abcd(frequency, mode, segments, pads=True):
    frequency = grid(frequency)
    lines = [line_abcd(segment, frequency, mode) for segment in segments]
    if not pads:
        return cascade(*lines)
    pad = shunt_abcd(2j * np.pi * frequency * PAD)
    return cascade(pad, *lines, pad)


def differential_s21(frequency, segments=None, pads=True):
    """SDD21 between 50 ohm single-ended ports, which for a symmetric pair is the odd-mode S21."""
    return s21(channel_abcd(frequency, "odd", segments or scaled_segments(), pads))


def loss_db(frequency, segments=None, pads=False):
    return -20 * np.log10(np.abs(differential_s21(frequency, segments, pads)))


def scale_losses(segments, factor):
    return tuple(replace(segment, r_skin=segment.r_skin * factor,
                         loss_tangent=segment.loss_tangent * factor) for segment in segments)


def loss_scale(segments=SEGMENTS):
    """Factor on the skin and dielectric terms that gives LOSS_TARGET at LOSS_FREQUENCY, line alone."""
    def error(factor):
        return loss_db(LOSS_FREQUENCY, scale_losses(segments, factor))[0] - LOSS_TARGET
    return brentq(error, 0.05, 20.0, xtol=1e-9)


def scaled_segments():
    return scale_losses(SEGMENTS, loss_scale())


# Ladder

@dataclass(frozen=True)
class Ladder:
    """Lossless coupled T line followed by a lumped ladder, element values for the whole ladder."""
    line_delay: float
    z_odd: float
    z_even: float
    sections: int
    r_dc: float
    skin: tuple
    inductance_odd: float
    inductance_even: float
    capacitance_ground: float
    dielectric_ground: tuple
    capacitance_across: float
    dielectric_across: tuple

    def series(self, frequency, mode):
        s = 2j * np.pi * frequency
        inductance = self.inductance_odd if mode == "odd" else self.inductance_even
        return self.r_dc + s * inductance + sum(r * s * l / (r + s * l) for r, l in self.skin)

    def shunt(self, frequency, mode):
        s = 2j * np.pi * frequency
        ground = s * self.capacitance_ground + sum(s * c / (1 + s * r * c) for r, c in self.dielectric_ground)
        if mode == "even":
            return ground
        across = s * self.capacitance_across + sum(s * c / (1 + s * r * c) for r, c in self.dielectric_across)
        return ground + 2 * across

    def abcd(self, frequency, mode="odd", pads=True):
        frequency = grid(frequency)
        impedance = self.z_odd if mode == "odd" else self.z_even
        theta = 2j * np.pi * frequency * self.line_delay
        line = np.array([[np.cosh(theta), impedance * np.sinh(theta)],
                         [np.sinh(theta) / impedance, np.cosh(theta)]])
        n = self.sections
        series = series_abcd(self.series(frequency, mode) / n)
        half = shunt_abcd(self.shunt(frequency, mode) / (2 * n))
        full = shunt_abcd(self.shunt(frequency, mode) / n)
        parts = [line, half] + [series, full] * (n - 1) + [series, half]
        if pads:
            pad = shunt_abcd(2j * np.pi * frequency * PAD)
            parts = [pad] + parts + [pad]
        return cascade(*parts)

    def differential_s21(self, frequency, pads=True):
        return s21(self.abcd(frequency, "odd", pads))


def fit_band(count=300):
    return np.geomspace(*FIT_BAND, count)


def propagation(segments, frequency, mode):
    """Total propagation sum(gamma l), and the characteristic impedance of the summed Z and Y."""
    rlgc = [mode_rlgc(segment, frequency, mode) for segment in segments]
    total = sum(np.sqrt(z * y) * segment.length for (z, y), segment in zip(rlgc, segments))
    z = sum(z * segment.length for (z, _), segment in zip(rlgc, segments))
    y = sum(y * segment.length for (_, y), segment in zip(rlgc, segments))
    return total, np.sqrt(z / y)


def fit_positive(target, columns):
    """Non-negative weights of the columns that follow target with the least relative error."""
    weight = 1 / np.abs(target)
    matrix = np.vstack([np.column_stack([c.real for c in columns]) * weight[:, None],
                        np.column_stack([c.imag for c in columns]) * weight[:, None]])
    norms = np.linalg.norm(matrix, axis=0)
    values, _ = nnls(matrix / norms, np.concatenate([target.real * weight, target.imag * weight]))
    return values / norms


def fit_series(target, s, inductance):
    """Rdc and the parallel R-L skin branches in series with a given inductance."""
    target = target - s * inductance
    values = fit_positive(target, [np.ones_like(s)] + [s / (s + 2 * np.pi * p) for p in SKIN_POLES])
    skin = tuple((r, r / (2 * np.pi * p)) for r, p in zip(values[1:], SKIN_POLES) if r > 0)
    return values[0], skin


def fit_shunt(target, s):
    """Shunt C and the series R-C dielectric branches."""
    values = fit_positive(target, [s] + [s / (1 + s / (2 * np.pi * p)) for p in DIELECTRIC_POLES])
    branches = tuple((1 / (2 * np.pi * p * c), c) for c, p in zip(values[1:], DIELECTRIC_POLES) if c > 0)
    return values[0], branches


def design_ladder(segments=None, sections=SECTIONS, ladder_delay=LADDER_DELAY):
    """Fits the ladder to the channel's propagation P with the T line's delay td taken out.

    The series branch follows Zc (P - s td) and the shunt branch (P - s td)^2 over the fitted
    series branch, so the ladder keeps the line's own attenuation, dispersion and impedance
    in a small part of its delay.
    """
    segments = segments or scaled_segments()
    frequency = fit_band()
    s = 2j * np.pi * frequency
    odd, z_odd = propagation(segments, frequency, "odd")
    even, z_even = propagation(segments, frequency, "even")
    line_delay = min(odd[-1].imag, even[-1].imag) / (2 * np.pi * frequency[-1]) - ladder_delay
    odd, even = odd - s * line_delay, even - s * line_delay

    # The coupled inductors hold the ladder's own delay, so the skin branches fit the excess.
    reference = np.argmin(np.abs(frequency - LOSS_FREQUENCY))
    inductance_odd = abs(z_odd[reference]) * ladder_delay
    inductance_even = abs(z_even[reference]) * ladder_delay
    r_dc, skin = fit_series(z_odd * odd, s, inductance_odd)
    series_odd = r_dc + s * inductance_odd + sum(r * s * l / (r + s * l) for r, l in skin)
    series_even = series_odd + s * (inductance_even - inductance_odd)

    # Shunt targets use the fitted series branch, so the fit error lands in the impedance
    # and not in the propagation.
    shunt_odd, shunt_even = odd ** 2 / series_odd, even ** 2 / series_even
    capacitance_ground, dielectric_ground = fit_shunt(shunt_even, s)
    capacitance_across, dielectric_across = fit_shunt((shunt_odd - shunt_even) / 2, s)
    return Ladder(line_delay=line_delay, z_odd=abs(z_odd[reference]), z_even=abs(z_even[reference]),
                  sections=sections, r_dc=r_dc, skin=skin,
                  inductance_odd=inductance_odd, inductance_even=inductance_even,
                  capacitance_ground=capacitance_ground, dielectric_ground=dielectric_ground,
                  capacitance_across=capacitance_across, dielectric_across=dielectric_across)


# Netlist

def value(number):
    return f"{number:.6g}"


def ladder_node(side, index, sections):
    return f"rx{side}" if index == sections else f"l{side}{index}"


def shunt_lines(ladder, index):
    n = ladder.sections
    share = (0.5 if index in (0, n) else 1.0) / n
    p, m = ladder_node("p", index, n), ladder_node("n", index, n)
    lines = []
    for side, node in (("p", p), ("n", m)):
        lines.append(f"Cg{side}{index} {node} 0 {value(ladder.capacitance_ground * share)}")
        for k, (resistance, capacitance) in enumerate(ladder.dielectric_ground):
            lines.append(f"Rg{side}{index}_{k} {node} g{side}{index}_{k} {value(resistance / share)}")
            lines.append(f"Cg{side}{index}_{k} g{side}{index}_{k} 0 {value(capacitance * share)}")
    lines.append(f"Cm{index} {p} {m} {value(ladder.capacitance_across * share)}")
    for k, (resistance, capacitance) in enumerate(ladder.dielectric_across):
        lines.append(f"Rm{index}_{k} {p} m{index}_{k} {value(resistance / share)}")
        lines.append(f"Cm{index}_{k} m{index}_{k} {m} {value(capacitance * share)}")
    return lines


def series_lines(ladder, index):
    n = ladder.sections
    self_inductance = (ladder.inductance_even + ladder.inductance_odd) / 2
    coupling = (ladder.inductance_even - ladder.inductance_odd) / (2 * self_inductance)
    lines = []
    for side in ("p", "n"):
        skin = [f"s{side}{index}_{k}" for k in range(len(ladder.skin) + 1)]
        lines.append(f"Rdc{side}{index} {ladder_node(side, index, n)} {skin[0]} {value(ladder.r_dc / n)}")
        for k, (resistance, inductance) in enumerate(ladder.skin):
            lines.append(f"Rs{side}{index}_{k} {skin[k]} {skin[k + 1]} {value(resistance / n)}")
            lines.append(f"Ls{side}{index}_{k} {skin[k]} {skin[k + 1]} {value(inductance / n)}")
        lines.append(f"L{side}{index} {skin[-1]} {ladder_node(side, index + 1, n)} {value(self_inductance / n)}")
    lines.append(f"K{index} Lp{index} Ln{index} {value(coupling)}")
    return lines


def netlist(ladder, segments):
    n = ladder.sections
    z_across = 2 * ladder.z_odd * ladder.z_even / (ladder.z_even - ladder.z_odd)
    delay = f"td={value(ladder.line_delay)} rel=10"
    lines = ["* ERMIN channel, generated by channel/rlgc.py. Do not edit.",
             f"* Regenerate with: {COMMAND}",
             f"* {', '.join(f'{s.name} {s.length * 100:g} cm' for s in segments)}, "
             f"{loss_db(LOSS_FREQUENCY, segments)[0]:.3f} dB differential at 4 GHz for the line alone",
             f"* T line of {ladder.line_delay * 1e12:.1f} ps and {n} ladder sections, "
             f"{PAD * 1e15:g} fF pads on every pin",
             "",
             ".subckt ermin_channel txp txn rxp rxn",
             "",
             "* pads and ESD",
             *(f"Cpad_{pin} {pin} 0 {value(PAD)}" for pin in ("txp", "txn", "rxp", "rxn")),
             "",
             "* lossless coupled line",
             f"Tline_p txp 0 lp0 0 z0={value(ladder.z_even)} {delay}",
             f"Tline_n txn 0 ln0 0 z0={value(ladder.z_even)} {delay}",
             f"Tline_pn txp txn lp0 ln0 z0={value(z_across)} {delay}",
             "",
             "* loss ladder"]
    for index in range(n + 1):
        lines += shunt_lines(ladder, index)
        if index < n:
            lines += series_lines(ladder, index)
    lines += [".ends ermin_channel", ""]
    return "\n".join(lines)


# Simulation and plot

def simulate_ac(folder, points=200, stop=10e9):
    """SDD21 of the generated subcircuit from an ngspice AC run between 50 ohm ports."""
    sys.path.insert(0, str(ROOT / "benches"))
    import spice

    folder = Path(folder)
    deck = folder / "channel_ac.sp"
    deck.write_text(f"""channel AC
.include {SUBCKT}
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac -0.5
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn ermin_channel
Rlp rxp 0 50
Rln rxn 0 50
.ac lin {points} {stop / points:.6g} {stop:.6g}
.control
run
let difference = v(rxp) - v(rxn)
let real_part = real(difference)
let imaginary_part = imag(difference)
wrdata channel_ac.txt real_part imaginary_part
.endc
.end
""")
    spice.prepare(folder)
    spice.run(deck, folder)
    data = np.loadtxt(folder / "channel_ac.txt")
    # The source is 1 V differential open circuit, so the incident wave is half of it.
    return data[:, 0], 2 * (data[:, 1] + 1j * data[:, 3])


def two_channel_transient(folder):
    """Both lanes of a burst through two channels into 100 ohm, timed; returns (seconds, measures)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import spice
    import transmitter
    from burst import Burst

    burst = Burst()
    folder = Path(folder)
    deck = folder / "two_channels.sp"
    lines = ["two channels with the bench transmitter"]
    lines += transmitter.source_lines("data", "dtxp", "dtxn", transmitter.data_points(burst))
    lines += transmitter.source_lines("clock", "ctxp", "ctxn", transmitter.clock_points(burst))
    lines += [f".include {SUBCKT}",
              "Xdata dtxp dtxn drxp drxn ermin_channel",
              "Xclock ctxp ctxn crxp crxn ermin_channel",
              "Rdata drxp drxn 100",
              "Rclock crxp crxn 100",
              ".save v(drxp) v(drxn) v(crxp) v(crxn)",
              f".tran 1p {burst.end:.6g} 0 2p",
              ".control",
              "run",
              "let clock_difference = v(crxp) - v(crxn)",
              "let data_difference = v(drxp) - v(drxn)",
              f"meas tran clock_swing pp clock_difference from={burst.payload_start:.6g} to={burst.payload_end:.6g}",
              f"meas tran data_peak max data_difference from={burst.payload_start:.6g} to={burst.payload_end:.6g}",
              ".endc",
              ".end", ""]
    deck.write_text("\n".join(lines))
    spice.prepare(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(deck, folder)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return seconds, spice.measures(log)


def plot(segments, ladder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        simulated_frequency, simulated = simulate_ac(folder)
    frequency = np.linspace(10e6, 10e9, 400)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    axes.plot(frequency / 1e9, -loss_db(frequency, segments, pads=False), label="equations, line alone")
    axes.plot(frequency / 1e9, -loss_db(frequency, segments, pads=True), label="equations with pads")
    axes.plot(simulated_frequency / 1e9, 20 * np.log10(np.abs(simulated)), "--", label="ngspice AC of the ladder")
    axes.axvline(LOSS_FREQUENCY / 1e9, color="0.7", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(0, 10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


def group_delay(response, frequency, step=1e6):
    phase = np.unwrap(np.angle(response(np.array([frequency - step, frequency, frequency + step]))))
    return -(phase[2] - phase[0]) / (2 * np.pi * 2 * step)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help=f"write {SUBCKT.relative_to(ROOT)}")
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(ROOT)}")
    parser.add_argument("--transient", action="store_true", help="time a burst through two channels")
    options = parser.parse_args(argv)
    segments = scaled_segments()
    ladder = design_ladder(segments)
    ladder_loss = -20 * np.log10(abs(ladder.differential_s21(LOSS_FREQUENCY, pads=False)[0]))
    print(f"physical_loss_4ghz = {loss_db(LOSS_FREQUENCY, SEGMENTS)[0]:.4f}")
    print(f"loss_scale = {loss_scale():.5f}")
    print(f"loss_4ghz_equations = {loss_db(LOSS_FREQUENCY, segments)[0]:.4f}")
    print(f"loss_4ghz_ladder = {ladder_loss:.4f}")
    print(f"line_delay_ps = {ladder.line_delay * 1e12:.2f}")
    frequency = np.linspace(0.25e9, 10e9, 40)
    difference = loss_db(frequency, segments, pads=True) + 20 * np.log10(np.abs(ladder.differential_s21(frequency)))
    print(f"loss_difference_max_db = {np.max(np.abs(difference)):.4f}")
    for name, response in (("equations", differential_s21), ("ladder", lambda f, *_: ladder.differential_s21(f))):
        print(f"group_delay_4ghz_{name}_ps = {group_delay(response, LOSS_FREQUENCY) * 1e12:.2f}")
    if options.write:
        SUBCKT.write_text(netlist(ladder, segments))
    if options.plot:
        plot(segments, ladder)
    if options.transient:
        with tempfile.TemporaryDirectory() as folder:
            seconds, found = two_channel_transient(folder)
        print(f"two_channel_cpu_seconds = {seconds:.1f}")
        for name, number in found.items():
            print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
