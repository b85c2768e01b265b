import re
from pathlib import Path

import numpy as np
import pytest

import ctle
import decks
import spice

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 0.7
UI = 125e-12
ONE = 0.1
ZERO = 0.09


def setup(tmp_path):
    return decks.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", SUPPLY, 8e9, "tt")


def deck_lines(tmp_path, timeline=None):
    return decks.ctle_deck(setup(tmp_path), timeline or decks.CtleTimeline(8e9)).splitlines()


def instances(lines, cell):
    return [line.split() for line in lines if line.startswith("x") and line.split()[-1] == cell]


def clock_sources(lines):
    """Rising time of each clock source's sine and the time it starts, by net."""
    found = {}
    for line in lines:
        number = r"([-+0-9.e]+)"
        match = re.match(rf"Bclock_(\w+) clock_\1 0 v = u\(time - {number}\) \* \{{vdd\}} \* .*sin\({number} \* \(time - {number}\)\)",
                         line)
        if match:
            found[match.group(1)] = {"start": float(match.group(2)), "omega": float(match.group(3)),
                                     "rise": float(match.group(4))}
    return found


# deck

def test_every_sampler_sits_on_the_ctle_outputs_with_its_own_clock_at_trim_code_0(tmp_path):
    samplers = instances(deck_lines(tmp_path), "ermin_sampler")
    assert len(samplers) == 4
    assert all(words[1:3] == ["sp", "sn"] for words in samplers)
    assert sorted(words[3] for words in samplers) == ["ckd", "ckdb", "cke", "ckeb"]
    assert all(words[4:9] == ["0"] * 5 for words in samplers)
    assert all(words[11:13] == ["vdd", "0"] for words in samplers)


def test_every_clock_is_driven_through_the_deskew_output_stage(tmp_path):
    lines = deck_lines(tmp_path)
    stages = {words[2]: words[1] for words in instances(lines, "offset_clock_stage")}
    assert stages == {net: f"clock_{net}" for net in ("ckd", "ckdb", "cke", "ckeb")}
    assert sorted(clock_sources(lines)) == ["ckd", "ckdb", "cke", "ckeb"]
    assert decks.OFFSET_CLOCK_STAGE in "\n".join(lines)


def test_the_clocks_run_at_half_rate_with_the_data_pair_at_the_centre_and_the_edge_pair_half_a_ui_away(tmp_path):
    timeline = decks.CtleTimeline(8e9)
    sources = clock_sources(deck_lines(tmp_path, timeline))
    period = 2 * UI
    assert all(source["omega"] == pytest.approx(2 * np.pi / period) for source in sources.values())

    def after_ckd(net):
        return (sources[net]["rise"] - sources["ckd"]["rise"]) % period

    assert after_ckd("ckdb") == pytest.approx(UI)
    assert after_ckd("cke") == pytest.approx(period - UI / 2)
    assert after_ckd("ckeb") == pytest.approx(UI / 2)
    assert sources["ckd"]["rise"] - timeline.first == pytest.approx(decks.CTLE_CLOCK_LAG)


def test_each_clock_starts_low_as_the_first_bit_arrives(tmp_path):
    timeline = decks.CtleTimeline(8e9)
    for source in clock_sources(deck_lines(tmp_path, timeline)).values():
        assert timeline.arrival[0] <= source["start"] < timeline.arrival[0] + 2 * UI
        assert np.sin(source["omega"] * (source["start"] - source["rise"])) == pytest.approx(-1)


def test_the_ctle_runs_enabled_with_cal_low_between_the_pads_and_the_samplers(tmp_path):
    lines = deck_lines(tmp_path)
    assert [words[1:10] for words in instances(lines, "ermin_ctle")] == [
        ["dp", "dn", "sp", "sn", "ibd", "en", "cal", "vdd", "0"]]
    assert "vsrc_cal src_cal 0 0" in lines and "rsrc_cal src_cal cal 100" in lines
    assert "vsrc_en src_en 0 {vdd}" in lines
    assert [words[1:5] for words in instances(lines, "ermin_channel")] == [["txdp", "txdn", "dp", "dn"]]
    assert [words[1:4] for words in instances(lines, "ermin_term")] == [["dp", "dn", "en"]]
    assert [words[1:3] for words in instances(lines, "ermin_bias")] == [["en", "ibd"]]


def test_each_sampler_output_drives_a_deser_capture_flop_held_open(tmp_path):
    lines = deck_lines(tmp_path)
    outputs = sorted(words[9] for words in instances(lines, "ermin_sampler"))
    captures = instances(lines, "ermin_deser_fall")
    assert sorted(words[1] for words in captures) == outputs == ["qde", "qdo", "qee", "qeo"]
    assert all(words[3:8] == ["vdd", "0", "0", "vdd", "0"] for words in captures)


def test_every_net_the_lane_loads_carries_its_wire_load(tmp_path):
    lines = deck_lines(tmp_path)
    lane = re.findall(r"(?m)^cw_\w+ (\w+) vss \{0\.15f\*wire_scale\}$", (ROOT / "analog" / "ermin_lane.sp").read_text())
    nodes = {word for line in lines if line[:1] in "xNRrCcvB" for word in line.split()[1:]}
    loaded = {words[1] for words in (line.split() for line in lines)
              if words and words[0].startswith("cw_") and words[2:] == ["0", "{0.15f*wire_scale}"]}
    shared = [net for net in lane if net in nodes]
    assert sorted(shared) == sorted(["sp", "sn", "ibd", "ibc", "ibr", "ckd", "ckdb", "cke", "ckeb", "qde", "qdeb",
                                     "qdo", "qdob", "qee", "qeeb", "qeo", "qeob", "ckdb_dummy"])
    assert set(shared) <= loaded
    clock_loads = {line.split()[1] for line in lines if re.match(r"N\w+_ck_p_", line)}
    assert clock_loads == {"ckd_deser", "ckd_divider", "ckdb_deser", "ckdb_dummy", "cke_deser", "ckeb_deser"}
    assert clock_loads <= loaded


def test_the_deck_runs_one_prbs7_period_after_the_data_arrives(tmp_path):
    timeline = decks.CtleTimeline(8e9)
    assert len(timeline.measured) == 127 and timeline.bits == decks.prbs7(127, decks.CTLE_SEED)
    assert timeline.stop == pytest.approx(timeline.arrival[1] + 127 * UI)
    tran = [line.split() for line in deck_lines(tmp_path, timeline) if line.startswith(".tran")]
    assert tran == [[".tran", "1p", f"{timeline.stop:.6e}", "0", decks.CTLE_ACCURACY["max_step"]]]
    settled = decks.CtleTimeline(8e9, settle_bits=127)
    assert settled.measured == timeline.measured and len(settled.bits) == 254


def test_the_transmitter_starts_at_the_mean_of_its_levels(tmp_path):
    points = decks.CtleTimeline(8e9).points()
    assert points[0] == (0.0, 0.2, 0.2)
    assert points[1][0] == pytest.approx(decks.CTLE_FIRST_BIT - decks.transmitter.HS_EDGE / 2)


def test_a_corner_with_moved_passives_writes_them_into_its_header(tmp_path):
    moved = decks.Setup.for_corner("ss_hot", tmp_path, decks.CTLE_CELLS, rterm=120, rscale=0.85, cscale=0.90)
    header = (tmp_path / "header.spice").read_text()
    assert ".param rterm=120" in header and ".param rscale=0.85" in header and ".param cscale=0.9" in header
    assert ".temp 85" in header and ".param vdd=0.665" in header
    assert sorted(moved.moved) == ["cscale", "rscale", "rterm"]
    assert decks.Setup.for_corner("ss_hot", tmp_path, decks.CTLE_CELLS).moved == ()
    assert all(f"{cell}.sp" in (tmp_path / "cells.spice").read_text() for cell in decks.CTLE_CELLS)


def test_a_corner_parameter_that_does_not_exist_fails(tmp_path):
    with pytest.raises(KeyError, match="rdeg"):
        decks.Setup.for_corner("tt", tmp_path, decks.CTLE_CELLS, rdeg=1)


# figures

def waves(timeline, one=ONE, zero=ZERO, common=0.25, offset_p=0.0, offset_n=0.0, clock_shift=0.0, end=None, points=64):
    """Sampler inputs whose ones peak at one and zeros at -zero mid-bit, from 0 at each bit edge.

    The bits start 1.45 ns after the first bit leaves, and the clocks rise at the bit centres (data) and
    bit starts (edge), ckd and cke on even bits. The bit centres fall on time points, so the alignment
    lands within 0.001 UI and the height within 0.2% of its known value.
    """
    first = timeline.first + 1.45e-9
    end = end or timeline.stop
    step = timeline.ui / points
    time = first + step * np.arange(-np.floor(first / step), np.floor((end - first) / step))
    position = (time - first) / timeline.ui
    index = np.floor(position).astype(int)
    inside = (index >= 0) & (index < len(timeline.bits))
    x = position - np.floor(position) - 0.5
    shape = 1 - 2 * np.abs(x)
    bits = np.asarray(timeline.bits)[np.clip(index, 0, len(timeline.bits) - 1)]
    differential = np.where(inside, np.where(bits == 1, one, -zero) * shape, 0.0)
    found = {"time": time, "v(sp)": common + differential / 2 + offset_p, "v(sn)": common - differential / 2 + offset_n}
    for net, at, parity in (("ckd", 0.5, 0), ("ckdb", 0.5, 1), ("cke", 0.0, 0), ("ckeb", 0.0, 1)):
        found[f"v({net})"] = SUPPLY / 2 * (1 + np.sin(np.pi * (position - at - clock_shift - parity)))
    return found


def test_a_known_eye_gives_its_height_width_and_common_mode():
    timeline = decks.CtleTimeline(8e9)
    results = ctle.figures(waves(timeline), timeline, SUPPLY)
    # Open where ones and zeros both lie 20 mV out, 0.389 UI either side of the centre: phases 8 to 56 of 64
    assert results["eye_width_ui"] == pytest.approx(49 / 64)
    assert results["eye_centre_ui"] == pytest.approx(0.5)
    # The window reaches 12 phases either side of the centre, where the eye is 0.625 of its peak
    assert results["eye_height_mv"] == pytest.approx(1e3 * 0.625 * (ONE + ZERO), rel=2e-3)
    assert results["common_mode_v"] == pytest.approx(0.25, abs=1e-9)


def test_ones_and_zeros_swapped_in_size_give_the_same_eye():
    timeline = decks.CtleTimeline(8e9)
    results = ctle.figures(waves(timeline, one=ZERO, zero=ONE), timeline, SUPPLY)
    assert results["eye_width_ui"] == pytest.approx(49 / 64)
    assert results["eye_height_mv"] == pytest.approx(1e3 * 0.625 * (ONE + ZERO), rel=2e-3)


def test_a_smaller_eye_reads_smaller_and_narrower():
    timeline = decks.CtleTimeline(8e9)
    results = ctle.figures(waves(timeline, one=ONE / 2, zero=ZERO / 2), timeline, SUPPLY)
    assert results["eye_height_mv"] == pytest.approx(1e3 * 0.625 * (ONE + ZERO) / 2, rel=2e-3)
    # open 0.278 UI either side of the centre: phases 15 to 49
    assert results["eye_width_ui"] == pytest.approx(35 / 64)


def test_an_offset_on_both_lines_moves_the_common_mode_alone():
    timeline = decks.CtleTimeline(8e9)
    results = ctle.figures(waves(timeline, offset_p=0.03, offset_n=0.03), timeline, SUPPLY)
    assert results["common_mode_v"] == pytest.approx(0.28, abs=1e-9)
    assert results["eye_height_mv"] == pytest.approx(1e3 * 0.625 * (ONE + ZERO), rel=2e-3)
    assert results["eye_width_ui"] == pytest.approx(49 / 64)


def test_an_offset_on_one_line_moves_the_common_mode_by_half_and_the_eye_by_its_sign():
    timeline = decks.CtleTimeline(8e9)
    up = ctle.figures(waves(timeline, offset_p=0.01), timeline, SUPPLY)
    assert up["common_mode_v"] == pytest.approx(0.255, abs=1e-9)
    assert up["eye_height_mv"] == pytest.approx(1e3 * 0.625 * (ONE + ZERO), rel=2e-3)
    # the zeros must now fall 30 mV, so the eye is open 0.333 UI either side of the centre: phases 11 to 53
    assert up["eye_width_ui"] == pytest.approx(43 / 64)
    down = ctle.figures(waves(timeline, offset_n=0.01), timeline, SUPPLY)
    assert down["common_mode_v"] == pytest.approx(0.255, abs=1e-9)
    # the ones must now rise 30 mV, so the eye is open 0.35 UI either side: phases 10 to 54
    assert down["eye_width_ui"] == pytest.approx(45 / 64)


def test_the_common_mode_is_averaged_over_time_not_over_time_points():
    timeline = decks.CtleTimeline(8e9)
    found = waves(timeline)
    start = timeline.first + 1.45e-9
    half = start + 127 * UI / 2
    dense = np.concatenate([np.arange(0, half, UI / 256), np.arange(half, timeline.stop, UI / 16)])
    found = {name: np.interp(dense, found["time"], values) for name, values in found.items() if name != "time"}
    found["time"] = dense
    for line in ("v(sp)", "v(sn)"):
        found[line] = found[line] + np.where(dense < half, 0.02, -0.02)
    assert ctle.figures(found, timeline, SUPPLY)["common_mode_v"] == pytest.approx(0.25, abs=2e-4)


def test_the_clocks_are_placed_against_the_eye_centre():
    timeline = decks.CtleTimeline(8e9)
    results = ctle.figures(waves(timeline), timeline, SUPPLY)
    assert results["data_clock_offset_ui"] == pytest.approx(0, abs=1e-3)
    assert abs(results["edge_clock_offset_ui"]) == pytest.approx(0.5, abs=1e-3)
    ctle.check_clocks(results)
    late = ctle.figures(waves(timeline, clock_shift=0.1), timeline, SUPPLY)
    assert late["data_clock_offset_ui"] == pytest.approx(0.1, abs=1e-3)
    assert late["edge_clock_offset_ui"] == pytest.approx(-0.4, abs=1e-3)


@pytest.mark.parametrize("data, edge", [(0.2, -0.5), (-0.2, 0.5), (0.0, 0.3), (0.0, -0.3)])
def test_clocks_away_from_the_trained_places_fail(data, edge):
    with pytest.raises(ctle.BenchError, match="move decks.CTLE_CLOCK_LAG"):
        ctle.check_clocks({"data_clock_offset_ui": data, "edge_clock_offset_ui": edge})


def test_inputs_swapped_fail():
    timeline = decks.CtleTimeline(8e9)
    found = waves(timeline)
    found["v(sp)"], found["v(sn)"] = found["v(sn)"], found["v(sp)"]
    with pytest.raises(ctle.BenchError, match="no phase of the eye is open"):
        ctle.figures(found, timeline, SUPPLY)


def test_a_dead_ctle_fails_rather_than_reading_zero():
    timeline = decks.CtleTimeline(8e9)
    with pytest.raises(ctle.BenchError, match="no phase of the eye is open"):
        ctle.figures(waves(timeline, one=0.0, zero=0.0), timeline, SUPPLY)


@pytest.mark.parametrize("short_ui", [10, 0.3])
def test_a_waveform_that_ends_before_the_period_fails(short_ui):
    timeline = decks.CtleTimeline(8e9)
    end = timeline.first + 1.45e-9 + (127 - short_ui) * UI
    with pytest.raises((ValueError, ctle.BenchError), match="outside the waveform|before the measured period ends"):
        ctle.figures(waves(timeline, end=end), timeline, SUPPLY)


def write_waves(path, found):
    names = decks.CTLE_VECTORS
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{value:.9e}" for value in values)
             for values in zip(found["time"], *(found[name] for name in names))]
    path.write_text("\n".join(rows) + "\n")


def test_figures_come_from_the_written_file(tmp_path):
    timeline = decks.CtleTimeline(8e9)
    write_waves(tmp_path / "ctle.txt", waves(timeline))
    assert ctle.read_figures(tmp_path / "ctle.txt", timeline, SUPPLY)["eye_width_ui"] == pytest.approx(49 / 64)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no waveform file"):
        ctle.read_figures(tmp_path / "ctle.txt", decks.CtleTimeline(8e9), SUPPLY)


@pytest.mark.parametrize("damage", ["cell", "row", "column"])
def test_a_garbled_waveform_file_fails(tmp_path, damage):
    timeline = decks.CtleTimeline(8e9)
    path = tmp_path / "ctle.txt"
    write_waves(path, waves(timeline))
    lines = path.read_text().splitlines()
    if damage == "cell":
        lines[500] = lines[500].replace(lines[500].split()[1], "nan(ind)", 1)
    elif damage == "row":
        lines[500] = " ".join(lines[500].split()[:-1])
    else:
        lines[0] = lines[0].replace("v(sn)", "v(sm)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        ctle.read_figures(path, timeline, SUPPLY)


def test_the_bench_exits_non_zero_and_prints_no_figure_when_the_waveform_is_garbled(tmp_path, monkeypatch, capsys):
    def garbled_run(cost, setup, name, text, timeout):
        (setup.folder / f"{name}.sp").write_text(text)
        (setup.folder / "ctle.txt").write_text("time v(sp)\n0 x\n")
        cost.decks[name] = {"newton_iterations": 1, "time_points": 1}

    monkeypatch.setattr(ctle.Cost, "run", garbled_run)
    assert ctle.main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "ctle:" in output.err


def test_the_bench_exits_non_zero_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    def failed_run(cost, setup, name, text, timeout):
        raise spice.SimulationError("ctle.sp failed (exit 1): Error: timestep too small")

    monkeypatch.setattr(ctle.Cost, "run", failed_run)
    assert ctle.main(["--corner", "ss_hot", "--rterm", "120", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "timestep too small" in output.err
