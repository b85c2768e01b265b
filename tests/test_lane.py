import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import burst as timeline
import decks
import lane
from lane import harness

CASES = Path(__file__).parent / "cases"
CODES = CASES / "lane_codes_tt.txt"
TT_PARAMETERS = CASES / "model_parameters_tt.txt"
VDD = 0.7
WORD = lane.LOGIC_WORD
PACKAGE = {"LP_SYNC_STAGES": 2, "LP_FILTER_WORDS_RESET": 4, "GATE_DELAY_WORDS_RESET": 6,
           "DIV_RESET_AFTER_GATE_WORDS": 2}


def written(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return path


def with_line(name, value):
    lines = [f"{name} = {value}" if line.partition("=")[0].strip() == name else line
             for line in CODES.read_text().splitlines()]
    return "\n".join(lines) + "\n"


def without(name):
    return "\n".join(line for line in CODES.read_text().splitlines()
                     if line.partition("=")[0].strip() != name) + "\n"


def moved(changes, words, *names):
    changes = dict(changes)
    for name in names:
        changes[name] += words * WORD
    return changes


# reading the codes file

def test_the_known_codes_file_reads_in_full():
    codes, changes = lane.read_codes(CODES)
    assert codes == {"coded": 510, "codee": 324, "deskew_data": 28, "deskew_edge": 30,
                     "phase_trim_data_even": 16, "phase_trim_data_odd": 16, "phase_trim_edge_even": 13,
                     "phase_trim_edge_odd": 19, "sampler_trim_data_even": 17, "sampler_trim_data_odd": 0,
                     "sampler_trim_edge_even": 0, "sampler_trim_edge_odd": 0}
    assert len(changes) == 24
    assert changes["gate_en_rise"] == pytest.approx(22.7773e-9)
    assert changes["div_rstb_fall"] == pytest.approx(156.811e-9)


@pytest.mark.parametrize("name, value", [("coded", 1024), ("codee", 512), ("codee", -1), ("deskew_data", 64),
                                         ("deskew_edge", 64), ("phase_trim_edge_odd", 32),
                                         ("sampler_trim_data_even", 40)])
def test_a_code_out_of_range_fails(tmp_path, name, value):
    with pytest.raises(lane.CodeError, match="outside"):
        lane.read_codes(written(tmp_path, with_line(name, value)))


@pytest.mark.parametrize("name, value", [("coded", 1023), ("codee", 511), ("deskew_edge", 0), ("sampler_trim_edge_odd", 31)])
def test_codes_at_the_ends_of_their_range_are_taken(tmp_path, name, value):
    codes, _ = lane.read_codes(written(tmp_path, with_line(name, value)))
    assert codes[name] == value


@pytest.mark.parametrize("line, message", [
    ("coded 510", "garbled"),
    ("coded =", "garbled"),
    ("= 510", "garbled"),
    ("", "garbled"),
    ("coded = 511", "twice"),
    ("colour = 3", "names nothing"),
    ("gate_en_rise_ns = soon", "not a time"),
    ("gate_en_rise_ns = nan", "twice|not a time"),
])
def test_a_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(lane.CodeError, match=message):
        lane.read_codes(written(tmp_path, CODES.read_text() + line + "\n"))


@pytest.mark.parametrize("value", ["5.5", "0x1fe", "510 ps", "five"])
def test_a_code_that_is_not_a_whole_number_fails(tmp_path, value):
    with pytest.raises(lane.CodeError, match="whole code"):
        lane.read_codes(written(tmp_path, with_line("coded", value)))


def test_a_time_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(lane.CodeError, match="not a time"):
        lane.read_codes(written(tmp_path, with_line("gate_en_rise_ns", "inf")))


@pytest.mark.parametrize("name", ["codee", "sampler_trim_edge_odd", "phase_trim_data_even", "div_rstb_fall_ns"])
def test_a_missing_code_or_enable_change_fails(tmp_path, name):
    with pytest.raises(lane.CodeError, match="gives no"):
        lane.read_codes(written(tmp_path, without(name)))


def test_a_missing_or_empty_codes_file_fails(tmp_path):
    with pytest.raises(lane.CodeError, match="no codes file"):
        lane.read_codes(tmp_path / "absent.txt")
    with pytest.raises(lane.CodeError, match="gives no"):
        lane.read_codes(written(tmp_path, ""))


# codes to lane ports

def high_pins(levels):
    return sorted(name for name, level in levels.items() if level)


def codes_with(**changed):
    codes, _ = lane.read_codes(CODES)
    codes.update(changed)
    return codes


def test_nominal_codes_put_the_deskews_and_phase_trims_at_mid():
    codes = decks.nominal_codes(512, 256)
    assert set(codes) == set(lane.CODE_LIMITS)
    assert high_pins(decks.trained_levels(VDD, codes)) == sorted(
        ["coded9", "codee8", "dskd5", "dske5"] + [f"pt{suffix}4" for suffix in ("de", "do", "ee", "eo")])


def test_each_code_lands_on_its_own_bus_most_significant_bit_first():
    codes = codes_with(coded=513, codee=1, deskew_data=33, deskew_edge=2,
                       **{f"phase_trim_{phase}": 0 for phase in lane.PHASES},
                       **{f"sampler_trim_{phase}": 0 for phase in lane.PHASES})
    codes["sampler_trim_edge_odd"] = 17
    assert high_pins(decks.trained_levels(VDD, codes)) == ["coded0", "coded9", "codee0", "dskd0", "dskd5", "dske1",
                                                           "treo0", "treo4"]


@pytest.mark.parametrize("first, second", [(3, 28), (28, 3)])
def test_even_and_odd_trims_keep_their_phases_in_both_orders(first, second):
    codes = codes_with(phase_trim_data_even=first, phase_trim_data_odd=second, sampler_trim_edge_even=first,
                       sampler_trim_edge_odd=second)
    levels = decks.trained_levels(VDD, codes)

    def value(port):
        return sum(1 << bit for bit in range(5) if levels[f"{port}{bit}"])

    assert (value("ptde"), value("ptdo"), value("tree"), value("treo")) == (first, second, first, second)


@pytest.mark.parametrize("name, value", [("coded", 1024), ("codee", -1), ("phase_trim_edge_even", 32), ("coded", 5.0)])
def test_the_ports_refuse_a_code_that_does_not_fit(name, value):
    with pytest.raises(ValueError, match=name):
        decks.trained_levels(VDD, codes_with(**{name: value}))


def test_the_ports_refuse_a_missing_code():
    codes = codes_with()
    del codes["deskew_edge"]
    with pytest.raises(ValueError, match="deskew_edge"):
        decks.trained_levels(VDD, codes)


# enable timing

def test_the_known_log_gives_the_package_timing():
    _, changes = lane.read_codes(CODES)
    assert lane.logic_timing(changes, PACKAGE) == PACKAGE


def test_the_gate_delay_and_divider_hold_come_from_the_log():
    _, changes = lane.read_codes(CODES)
    changes = moved(changes, 1, "gate_en_rise")
    changes = moved(changes, 2, "div_rstb_fall", "dtap_en_rise", "etap_en_rise")
    timing = lane.logic_timing(changes, PACKAGE)
    assert (timing["GATE_DELAY_WORDS_RESET"], timing["DIV_RESET_AFTER_GATE_WORDS"]) == (7, 4)
    burst = timeline.Burst(timing=timing).check()
    assert burst.gate_open - burst.request == pytest.approx(7 * timeline.WORD)
    assert burst.div_hold - burst.stop == pytest.approx(4 * timeline.WORD)


def test_a_longer_lp_filter_comes_from_the_log():
    _, changes = lane.read_codes(CODES)
    later = [name for name in changes if name not in ("dtap_en_fall", "ddes_en_fall")]
    timing = lane.logic_timing(moved(changes, 1, *later), PACKAGE)
    assert timing["LP_FILTER_WORDS_RESET"] == 5


@pytest.mark.parametrize("words, names", [
    (-1, ["bias_en_fall"]),
    (1, ["bias_en_fall", "clkrx_en_fall"]),
    (1, ["div_rstb_rise"]),
    (-1, ["div_rstb_rise"]),
    (1, ["edes_en_fall"]),
    (1, ["dtap_en_fall", "ddes_en_fall"]),
    (-1, ["term_en_fall"]),
])
def test_a_distance_the_deck_cannot_follow_fails(words, names):
    _, changes = lane.read_codes(CODES)
    with pytest.raises(lane.CodeError, match="schedule"):
        lane.logic_timing(moved(changes, words, *names), PACKAGE)


def test_a_change_off_the_word_clock_fails():
    _, changes = lane.read_codes(CODES)
    with pytest.raises(lane.CodeError, match="off the word clock"):
        lane.logic_timing(moved(changes, 0.4, "gate_en_rise"), PACKAGE)


# training on the model

def test_the_training_model_has_no_mismatch():
    text = lane.mismatch_free(TT_PARAMETERS.read_text())
    assert "phase_skew_sigma_ps = 0\n" in text and "sampler_offset_sigma_mv = 0\n" in text
    assert "phase_skew_sigma_ps = 9.1" not in text
    assert text.replace("phase_skew_sigma_ps = 0", "").replace("sampler_offset_sigma_mv = 0", "") == \
        TT_PARAMETERS.read_text().replace("phase_skew_sigma_ps = 9.1", "").replace("sampler_offset_sigma_mv = 12.5", "")


@pytest.mark.parametrize("text", ["bitrate = 8e9\nsampler_offset_sigma_mv = 12.5\n",
                                  "phase_skew_sigma_ps = 1\nphase_skew_sigma_ps = 2\nsampler_offset_sigma_mv = 3\n"])
def test_a_parameter_file_without_exactly_one_sigma_fails(text):
    with pytest.raises(lane.CodeError, match="phase_skew_sigma_ps"):
        lane.mismatch_free(text)


def fake_logic(tmp_path, monkeypatch, trained=4, failed=0, codes=True, exit_code=0,
               tally="missed_sync = 0\\nmissed_data = 0"):
    """A stand-in for the logic bench binary that records its arguments and copies the known codes file."""
    script = tmp_path / "fake_logic"
    script.write_text(f"#!{sys.executable}\n"
                      "import shutil, sys\n"
                      "arguments = sys.argv[1:]\n"
                      f"open({str(tmp_path / 'arguments.txt')!r}, 'w').write(' '.join(arguments))\n"
                      f"if {codes!r}:\n"
                      f"    shutil.copy({str(CODES)!r}, arguments[arguments.index('--codes') + 1])\n"
                      f"print('training_bursts = 117\\ntrained_lanes = {trained}\\nfailed_lanes = {failed}')\n"
                      "print('errors = 5')\n"
                      f"print('{tally}')\n"
                      f"sys.exit({exit_code})\n")
    script.chmod(0o755)
    monkeypatch.setattr(harness, "binary", lambda folder: script)
    folder = tmp_path / "run"
    folder.mkdir()
    return SimpleNamespace(folder=folder, vdd=VDD)


def test_training_runs_at_the_corner_and_reads_the_codes(tmp_path, monkeypatch, capsys):
    setup = fake_logic(tmp_path, monkeypatch)
    codes, changes, figures = lane.train(setup, TT_PARAMETERS, 25.0)
    assert codes["coded"] == 510 and figures["training_bursts"] == 117
    arguments = (tmp_path / "arguments.txt").read_text().split()
    assert arguments[:2] == ["--drift", "--hold"]
    assert arguments[arguments.index("--start-vdd") + 1] == "0.7"
    assert arguments[arguments.index("--start-temperature") + 1] == "25"
    parameters = Path(arguments[arguments.index("--parameters") + 1]).read_text()
    assert "phase_skew_sigma_ps = 0\n" in parameters
    assert "errors" not in capsys.readouterr().out


def test_training_holds_the_supply_as_the_file_writes_it(tmp_path, monkeypatch):
    setup = fake_logic(tmp_path, monkeypatch)
    setup.vdd = 0.7 * 0.95
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(TT_PARAMETERS.read_text().replace("vdd_v = 0.7\n", "vdd_v = 0.665\n"))
    lane.train(setup, parameters, 25.0)
    arguments = (tmp_path / "arguments.txt").read_text().split()
    assert arguments[arguments.index("--start-vdd") + 1] == "0.665"


@pytest.mark.parametrize("vdd, temperature", [(0.735, 25.0), (0.7, 85.0)])
def test_training_on_another_corners_parameters_fails(tmp_path, monkeypatch, vdd, temperature):
    setup = fake_logic(tmp_path, monkeypatch)
    setup.vdd = vdd
    with pytest.raises(lane.CodeError, match="not the run's"):
        lane.train(setup, TT_PARAMETERS, temperature)


def test_training_without_a_supply_in_the_parameters_fails(tmp_path, monkeypatch):
    setup = fake_logic(tmp_path, monkeypatch)
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(TT_PARAMETERS.read_text().replace("vdd_v = 0.7\n", ""))
    with pytest.raises(lane.CodeError, match="vdd_v 0 times"):
        lane.train(setup, parameters, 25.0)


@pytest.mark.parametrize("trained, failed", [(3, 1), (0, 0), (4, 1)])
def test_training_with_a_failed_or_untrained_lane_fails(tmp_path, monkeypatch, trained, failed):
    setup = fake_logic(tmp_path, monkeypatch, trained=trained, failed=failed)
    with pytest.raises(lane.CodeError, match="trained"):
        lane.train(setup, TT_PARAMETERS, 25.0)


@pytest.mark.parametrize("tally, message", [
    ("missed_sync = 1\\nmissed_data = 0", "missed_sync = 1"),
    ("missed_sync = 0\\nmissed_data = 4", "missed_data = 4"),
    ("missed_sync = 0\\nmissed_data = 0\\nfirst problem: the logic never reached DATA, lane 0 burst 0",
     "never reached DATA"),
    ("missed_sync = 0", "printed no missed_data"),
    ("missed_data = 0", "printed no missed_sync"),
])
def test_training_with_a_reported_problem_fails(tmp_path, monkeypatch, tally, message):
    setup = fake_logic(tmp_path, monkeypatch, tally=tally)
    with pytest.raises(lane.CodeError, match=message):
        lane.train(setup, TT_PARAMETERS, 25.0)


def test_training_that_writes_no_codes_fails(tmp_path, monkeypatch):
    setup = fake_logic(tmp_path, monkeypatch, codes=False)
    (setup.folder / "codes.txt").write_text(CODES.read_text())
    with pytest.raises(lane.CodeError, match="no codes file"):
        lane.train(setup, TT_PARAMETERS, 25.0)


def test_a_logic_bench_that_exits_badly_fails(tmp_path, monkeypatch):
    setup = fake_logic(tmp_path, monkeypatch, exit_code=2)
    with pytest.raises(lane.CodeError, match="exited with 2"):
        lane.train(setup, TT_PARAMETERS, 25.0)


# byte clock phases with the edge tap on either side of the data tap

def square(time, period, delay):
    return 0.7 * (np.mod(time - delay, period) < period / 2)


@pytest.mark.parametrize("lag, edge_leads", [(62.5e-12, False), (-62.5e-12, True)])
def test_the_edge_byte_clock_is_compared_half_a_ui_from_the_data_one(lag, edge_leads):
    burst = timeline.Burst().check()
    time = np.arange(0, burst.div_hold + 2e-9, 1e-12)
    waves = {"time": time, "v(bclk)": square(time, 1e-9, 0.3e-9), "v(xl.bclkd)": square(time, 1e-9, 0.3e-9),
             "v(bclke)": square(time, 1e-9, 0.3e-9 + lag),
             **{f"v(xl.{net})": square(time, 250e-12, 0.1e-9) for net in lane.CLOCK_NETS}}
    assert lane.clock_figures(waves, burst, VDD, edge_leads)["byte_phase_spread_ps"] == pytest.approx(0, abs=1)
    assert lane.clock_figures(waves, burst, VDD, not edge_leads)["byte_phase_spread_ps"] == pytest.approx(125, abs=1)
