import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "devices"))

import bsimcmg_limited  # noqa: E402
import spice  # noqa: E402

KIT_OSDI = spice.ASAP7 / "models" / "osdi" / "bsimcmg.osdi"


def body(lines):
    return "    // Bias-dependent calculations\n" + lines + "    ves_jct = devsign * V(e, si);\n"


def test_bias_lines_are_limited():
    text = bsimcmg_limited.limited(body(bsimcmg_limited.KIT_LINES))
    assert '$limit(V(gi, si), "fetlim"' in text
    assert '$limit(V(gi, di), "fetlim"' in text
    assert "vds_noswap = vgs_noswap - vgd_noswap;" in text
    assert "V(di, si)" not in text
    assert text.endswith("    ves_jct = devsign * V(e, si);\n")


@pytest.mark.parametrize("lines", ["", bsimcmg_limited.KIT_LINES * 2,
                                   bsimcmg_limited.KIT_LINES.replace("V(gi, si)", "V(g, s)")])
def test_changed_kit_source_fails(lines):
    with pytest.raises(bsimcmg_limited.BuildError):
        bsimcmg_limited.limited(body(lines))


def test_missing_kit_source_fails(tmp_path):
    with pytest.raises(bsimcmg_limited.BuildError):
        bsimcmg_limited.build(source=tmp_path / "nokit", folder=tmp_path / "build", output=tmp_path / "x.osdi")


def test_build_compiles_for_a_generic_cpu(tmp_path, monkeypatch):
    called = []

    def fake_run(command, **_):
        called.append(command)
        Path(command[command.index("-o") + 1]).write_text("osdi")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(bsimcmg_limited.subprocess, "run", fake_run)
    monkeypatch.setattr(bsimcmg_limited.shutil, "which", lambda name: "/usr/bin/" + name)
    source = tmp_path / "kit"
    source.mkdir()
    (source / "bsimcmg.va").write_text("")
    (source / bsimcmg_limited.BODY).write_text(body(bsimcmg_limited.KIT_LINES))
    output = bsimcmg_limited.build(source=source, folder=tmp_path / "build", output=tmp_path / "x.osdi")
    assert output.read_text() == "osdi"
    command = called[0]
    assert command[command.index("--target_cpu") + 1] == "generic"


# An inverter chain and a pass gate whose drain and source swap on every edge, driven hard at tt.
# No latch, so the operating point is unique and the two runs start alike.
DECK = """* limited against kit model
.include header.spice
vdd vdd 0 0.7
vin in 0 pulse(0 0.7 20p 10p 10p 90p 200p)
Np1 a in vdd vdd pmos_lvt l=20n nfin=2
Nn1 a in 0 0 nmos_lvt l=20n nfin=2
Np2 b a vdd vdd pmos_lvt l=20n nfin=4
Nn2 b a 0 0 nmos_lvt l=20n nfin=3
Npass_n b vdd c 0 nmos_lvt l=20n nfin=2
Npass_p b 0 c vdd pmos_lvt l=20n nfin=2
Np3 d c vdd vdd pmos_lvt l=20n nfin=1
Nn3 d c 0 0 nmos_lvt l=20n nfin=1
ca a 0 0.3f
cb b 0 0.3f
cc c 0 1f
cd d 0 0.3f
.tran 1p 600p 0 2p
.control
run
wrdata out.txt v(a) v(b) v(c) v(d)
.endc
.end
"""


def run_with(osdi, folder):
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    (folder / "header.spice").write_text(spice.corner_header("tt"))
    (folder / "deck.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / "out.txt")
    return data[:, 0], data[:, 1::2]


def crossings(time, wave, level=0.35):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def test_converged_waves_match_the_kit(tmp_path):
    """The two models take different steps, so edges are compared by their crossing times."""
    if not spice.OSDI.is_file():
        pytest.fail(f"{spice.OSDI} is missing; make osdi builds it")
    time, limited = run_with(spice.OSDI, tmp_path / "limited")
    kit_time, kit = run_with(KIT_OSDI, tmp_path / "kit")
    for column in range(limited.shape[1]):
        ours, theirs = crossings(time, limited[:, column]), crossings(kit_time, kit[:, column])
        assert len(ours) == len(theirs) >= 2
        assert np.max(np.abs(ours - theirs)) < 0.1e-12
        assert abs(limited[-1, column] - kit[-1, column]) < 1e-3
