import numpy as np
import pytest

import crossed_corners as crossed
import spice


def delay_figures(edge_step=1.2, data_step=0.5):
    """Delay line figures with 1.2 ps a code on the edge tap and 0.5 ps a code on the data tap."""
    figures = {}
    for code in (0, 255, 256, 511):
        figures[f"edge_delay_{code}"] = figures[f"edgeb_delay_{code}"] = 100 + code * edge_step
    for code in (0, 510, 512, 1023):
        figures[f"data_delay_{code}"] = figures[f"datab_delay_{code}"] = 100 + code * data_step
    return figures


def test_ranges_are_the_specification_ranges():
    limits = crossed.ranges()
    assert limits["vdd"] == (0.665, 0.735)
    assert limits["temp"] == (-20, 85)
    assert limits["rterm"] == (80, 120)
    assert limits["rscale"] == (0.85, 1.15)
    assert limits["cscale"] == (0.90, 1.10)
    assert limits["wire_scale"] == (1, 1)


def test_every_crossing_stays_within_the_ranges_and_is_no_locked_corner():
    limits = crossed.ranges()
    locked = [crossed.locked(name) for name in spice.corners()]
    settings = lambda corner: (corner.process, corner.vdd, corner.temp, sorted(corner.params.items()))
    for crossing in crossed.CROSSINGS:
        assert crossed.outside(crossing, limits) == []
        assert settings(crossing) not in [settings(corner) for corner in locked]
        assert crossing.nearest in spice.corners()
    assert len({crossing.name for crossing in crossed.CROSSINGS}) == len(crossed.CROSSINGS)


def test_a_setting_outside_or_missing_is_named():
    limits = crossed.ranges()
    high = crossed.Crossing("high", "ss", 0.77, -20, crossed.SLOW_PASSIVES, "ss_cold")
    assert crossed.outside(high, limits) == ["vdd"]
    cold = crossed.Crossing("cold", "ff", 0.7, -40, {"rterm": 100, "rscale": 1.0, "cscale": 1.2}, "ff_cold")
    assert sorted(crossed.outside(cold, limits)) == ["cscale", "temp"]
    short = crossed.Crossing("short", "tt", 0.7, 25, {"rterm": 100, "rscale": 1.0}, "tt")
    assert crossed.outside(short, limits) == ["cscale"]


def test_header_of_a_crossing():
    crossing = crossed.CROSSINGS[0]
    text = spice.header(crossing.name, crossing.process, crossing.vdd, crossing.temp, crossing.params)
    assert "7nm_SS.pm" in text and ".temp -20" in text and ".param vdd=0.735" in text
    assert ".param rterm=80" in text and ".param cscale=1.1" in text
    assert spice.corner_header("ff_hot") == spice.header("ff_hot", "ff", 0.735, 85, spice.corners()["ff_hot"]["params"])
    with pytest.raises(spice.SimulationError):
        spice.header("wrong", "nokit", 0.7, 25, {})


def test_code_steps_known_table_in_either_order():
    assert crossed.code_steps({0: 10.0, 1: 11.5, 2: 11.0, 3: 14.0}) == (4.0, 3.0, -0.5)
    assert crossed.code_steps({3: 14.0, 2: 11.0, 1: 11.5, 0: 10.0}) == (4.0, 3.0, -0.5)
    with pytest.raises(ValueError):
        crossed.code_steps({0: 1.0})


def test_delay_line_figures():
    figures = crossed.delayline_figures(delay_figures())
    assert figures["data_range_ps"] == pytest.approx(1023 * 0.5)
    assert figures["edge_range_ps"] == pytest.approx(511 * 1.2)
    assert figures["largest_carry_ps"] == pytest.approx(1.2)
    assert figures["least_carry_ps"] == pytest.approx(1.0)
    assert crossed.misses("delayline", figures) == []


@pytest.mark.parametrize("name", ["edge_delay_256", "datab_delay_512"])
def test_delay_line_step_back_is_found_on_any_chain(name):
    figures = delay_figures()
    figures[name] -= 3.0
    result = crossed.delayline_figures(figures)
    assert result["least_carry_ps"] == pytest.approx(-3.0 + (1.2 if name.startswith("edge") else 1.0))
    assert any("least_carry_ps" in miss for miss in crossed.misses("delayline", result))


def test_delay_line_large_step_and_short_range_miss():
    figures = delay_figures(edge_step=0.2, data_step=0.1)
    figures["edge_delay_256"] += 7.0
    result = crossed.delayline_figures(figures)
    found = crossed.misses("delayline", result)
    assert any("largest_carry_ps" in miss for miss in found)
    assert any("data_range_ps" in miss for miss in found)


def test_delay_line_missing_code_fails():
    figures = delay_figures()
    del figures["data_delay_512"]
    with pytest.raises(ValueError, match="512"):
        crossed.delayline_figures(figures)


def test_deskew_figures_in_both_phases():
    figures = {}
    for code in (0, 1, 31, 32, 62, 63):
        figures[f"deskew_delay_{code}"] = 200 + 1.3 * code
        figures[f"deskewb_delay_{code}"] = 201 + 1.3 * code
    figures["deskewb_delay_32"] = figures["deskewb_delay_31"] - 0.2
    result = crossed.deskew_figures(figures)
    assert result["range_ps"] == pytest.approx(63 * 1.3)
    assert result["least_step_ps"] == pytest.approx(-0.2)
    assert result["largest_step_ps"] == pytest.approx(1.3)
    assert crossed.misses("deskew", result) == ["least_step_ps = -0.2 outside 0.0 to None"]


def test_sampler_trim_range_and_missing_code():
    assert crossed.sampler_figures({"offset_code_15": 48.5, "offset_code_31": -49.5}) == {"trim_range_mv": 49.0}
    assert crossed.sampler_figures({"offset_code_15": -20.0, "offset_code_31": 20.0}) == {"trim_range_mv": -20.0}
    with pytest.raises(ValueError):
        crossed.sampler_figures({"offset_code_15": 48.5})


def test_rows_catch_both_sides_and_missing_figures():
    assert crossed.misses("sampler_resolve", {"resolve_ps": 59.0, "common_mode_v": 0.25}) == []
    assert crossed.misses("sampler_resolve", {"resolve_ps": 61.0, "common_mode_v": 0.25}) == [
        "resolve_ps = 61 outside None to 60.0"]
    assert crossed.misses("sampler_resolve", {"resolve_ps": 40.0, "common_mode_v": 0.32}) == [
        "common_mode_v = 0.32 outside 0.2 to 0.3"]
    assert crossed.misses("sampler_resolve", {"common_mode_v": 0.19}) == [
        "resolve_ps missing", "common_mode_v = 0.19 outside 0.2 to 0.3"]
    assert crossed.misses("sampler", {"resolve_ps": 300.0}) == []
    assert crossed.misses("clkpath", {"gate_pulses": 10.002, "gateb_pulses": 9.999}) == []
    assert crossed.misses("clkpath", {"gate_pulses": 9.0, "gateb_pulses": 10.0}) == ["gate_pulses = 9 outside 9.5 to 10.5"]
    assert crossed.misses("clkpath", {"gate_pulses": 10.0, "gateb_pulses": 11.0}) == ["gateb_pulses = 11 outside 9.5 to 10.5"]
    assert crossed.misses("deser", {"byte_errors": 1.0}) == ["byte_errors = 1 outside None to 0.0"]


def test_pick_fails_on_a_missing_figure():
    assert crossed.pick({"a": 1.0, "b": 2.0}, ["a"]) == {"a": 1.0}
    with pytest.raises(ValueError, match="b"):
        crossed.pick({"a": 1.0}, ["a", "b"])


def test_refined_keeps_a_tighter_charge_tolerance_of_the_deck():
    text = "title\n.options method=gear chgtol=1e-17\n.tran 2p 2.5n 0 2p\n.control\nrun\n.endc\n.end\n"
    result = crossed.refined(text)
    assert ".tran 2p 2.5n 0 1p\n" in result
    assert "chgtol=1e-16" not in result and "chgtol=1e-17" in result
    looser = crossed.refined(text.replace("1e-17", "1e-15"))
    assert ".option chgtol=1e-16\n.control\n" in looser


def test_the_sampler_resolve_time_runs_on_the_signoff_deck_with_its_cells():
    block = next(block for block in crossed.BLOCKS if block.name == "sampler_resolve")
    assert block.deck == str(crossed.ROOT / "benches" / "sampler.sp")
    assert block.cells == crossed.bench_cells("sampler")
    assert {"ermin_bias", "ermin_ctle", "ermin_sampler"} <= set(block.cells)
    assert "sampler_resolve" in crossed.TIMED and "sampler" not in crossed.TIMED
    figures = {"resolve_ps": 40.5, "common_mode_v": 0.247, "clock_lead_ps": 292.0, "resolve_edge5_ps": 37.0}
    assert crossed.KEYS["sampler_resolve"](figures) == {"resolve_ps": 40.5, "common_mode_v": 0.247,
                                                         "clock_lead_ps": 292.0}
    with pytest.raises(ValueError, match="resolve_ps"):
        crossed.KEYS["sampler_resolve"]({"common_mode_v": 0.247, "clock_lead_ps": 292.0})


def test_bench_cells_need_one_deck_bench(tmp_path):
    configuration = tmp_path / "ermin.toml"
    configuration.write_text('[[bench]]\nname = "sampler"\ndeck = "benches/sampler.sp"\ncell = ["a", "b"]\n'
                             '[[bench]]\nname = "offset"\ncommand = "python3 benches/offset.py"\ncell = ["a"]\n')
    assert crossed.bench_cells("sampler", configuration) == ["a", "b"]
    with pytest.raises(ValueError, match="no single deck bench offset"):
        crossed.bench_cells("offset", configuration)
    with pytest.raises(ValueError, match="lane"):
        crossed.bench_cells("lane", configuration)


def test_refined_halves_every_step_and_tightens_charge():
    text = "title\n.tran 1p 2.5n 0 1.5p\n.control\n  tran 2p $&stop 0 2p\nrun\n.endc\n.end\n"
    result = crossed.refined(text)
    assert ".tran 1p 2.5n 0 0.75p\n" in result
    assert "  tran 2p $&stop 0 1p\n" in result
    assert ".option chgtol=1e-16\n.control\n" in result
    with pytest.raises(ValueError):
        crossed.refined("title\n.op\n.control\nrun\n.endc\n")
    with pytest.raises(ValueError):
        crossed.refined("title\n.tran 1p 2n 0 1p\n.end\n")


def test_a_failed_deck_is_reported_not_passed(monkeypatch):
    def broken(*arguments, **keywords):
        raise spice.SimulationError("deser.sp failed (exit 1)")

    monkeypatch.setattr(crossed, "simulate", broken)
    result = crossed.job(crossed.CROSSINGS[0], crossed.BLOCKS[-1], False)
    assert result["error"].startswith("SimulationError")
    assert "FAILED" in crossed.summary([result])


def eye_file(path, amplitude, start=1.6e-9, polarity=1):
    """PRBS7 at 8 Gb/s from start, seed 0x7F, with 25 ps linear edges, as ctle_eye.sp writes it."""
    from prbs import prbs7

    unit = 125e-12
    time = np.arange(0, 21e-9, 1e-12)
    levels = np.array([amplitude if bit else -amplitude for bit in prbs7(254, 0x7F)]) * polarity
    index = np.clip(((time - start) // unit).astype(int), 0, len(levels) - 1)
    into = (time - start) - index * unit
    previous = np.where(index > 0, levels[np.maximum(index - 1, 0)], -amplitude * polarity)
    ramp = np.clip(into / 25e-12, 0, 1)
    wave = np.where(time < start, -amplitude * polarity, previous + (levels[index] - previous) * ramp)
    rows = ["time v(outp,outn)"] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, wave)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_ctle_eye_figures_of_a_known_wave(tmp_path):
    full = crossed.ctle_eye.eye_figures(eye_file(tmp_path / "full.txt", 0.1))
    half = crossed.ctle_eye.eye_figures(eye_file(tmp_path / "half.txt", 0.05))
    assert full["eye_height_mv"] == pytest.approx(200, abs=2)
    assert half["eye_height_mv"] == pytest.approx(100, abs=1)
    assert 0.85 < full["eye_width_ui"] <= 1.0


def test_ctle_eye_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        crossed.ctle_eye.eye_figures(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp,outn)\n0 0.1\n1e-12 nan\n2e-12 0.1\n")
    with pytest.raises(ValueError):
        crossed.ctle_eye.eye_figures(garbled)
