"""The planted faults of the configuration: each says what it is and applies to the present tree."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def faults():
    with open(ROOT / "signoff" / "ermin.toml", "rb") as handle:
        return tomllib.load(handle).get("fault", [])


def applies(patch, tree):
    """Whether patch -p1 would apply the patch to tree without fuzz; a missing patch tool fails."""
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not installed")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-d", str(tree), "-i", str(patch)],
                            capture_output=True, text=True)
    return result.returncode == 0


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault["name"])
def test_each_fault_is_a_marked_patch_that_applies(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    assert applies(patch, ROOT)


def test_the_sampler_slip_is_one_wire_load_in_femto_read_as_pico():
    fault = next(fault for fault in faults() if fault["name"] == "sampler_wire_unit_slip")
    assert fault["fails"] == "spec:sampler_resolve"
    lines = (ROOT / fault["patch"]).read_text().splitlines()
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == len(added) == 1
    assert removed[0].startswith("Cw_") and "{0.15f*wire_scale}" in removed[0]
    assert added[0] == removed[0].replace("{0.15f*wire_scale}", "{0.15p*wire_scale}")
    assert removed[0] in (ROOT / "analog" / "ermin_sampler.sp").read_text().splitlines()


def test_a_patch_that_no_longer_fits_is_found(tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "ermin_sampler.sp").write_text("* sampler without the plate\nCw_tail tail vss {0.15f*wire_scale}\n")
    patch = ROOT / next(fault for fault in faults() if fault["name"] == "sampler_wire_unit_slip")["patch"]
    assert not applies(patch, tmp_path)
