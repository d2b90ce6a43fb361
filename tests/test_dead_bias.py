"""Benches on a dead bias"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NODESET = ".nodeset v(xtop.xbias.vbp)={vdd} v(xtop.xbias.vbn)=0\n"


def project_copy(folder):
    if not shutil.which("signoff") or not shutil.which("ngspice"):
        pytest.fail("signoff and ngspice must be on PATH for this test")
    for name in ("spice", "benches", "signoff", "aurim", "tests", "layout"):
        shutil.copytree(ROOT / name, folder / name)

    # bring every drawn block, which the sign-off extracts
    (folder / "build" / "gds").mkdir(parents=True)
    for block in re.findall(r'(?m)^layout = "build/gds/(\w+)\.gds"', (ROOT / "signoff" / "aurim.toml").read_text()):
        layout = ROOT / "build" / "gds" / f"{block}.gds"
        if not layout.is_file():
            pytest.fail(f"{layout} is missing; run make layout first")
        shutil.copy(layout, folder / "build" / "gds")
    return folder


def edit_decks(copy, old, new):
    for deck in ("psrr", "noise"):
        path = copy / "benches" / f"{deck}.sp"
        text = path.read_text()
        assert old in text, f"{path} has no line '{old.strip()}'"
        path.write_text(text.replace(old, new, 1))


def run(copy, bench):
    print(f"running {bench} at tt_1v80_27 in {copy}")
    result = subprocess.run(["signoff", "sim", "signoff/aurim.toml", bench, "--corner", "tt_1v80_27"],
                            cwd=copy, capture_output=True, text=True)
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} tt_1v80_27:")), None)
    assert line, f"signoff sim printed no result line for {bench}:\n{result.stdout}\n{result.stderr}"
    return dict(re.findall(r"(\w+)=([^,\s]+)", line))


@pytest.fixture(scope="module")
def asleep(tmp_path_factory):
    copy = project_copy(tmp_path_factory.mktemp("asleep"))
    print("holding PD high, so that the bias is off")
    edit_decks(copy, "\nVpdin pdin 0 0\n", "\nVpdin pdin 0 {vdd}\n")
    return copy


@pytest.fixture(scope="module")
def unstarted(tmp_path_factory):
    copy = project_copy(tmp_path_factory.mktemp("unstarted"))
    print("applying the start-up fault and a .nodeset at the off rails")
    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/startup_open.patch"], cwd=copy, check=True)
    edit_decks(copy, "\n.control\n", "\n" + NODESET + ".control\n")
    return copy


def test_psrr_fails_with_bias_off(asleep):
    print("running psrr at tt_1v80_27 with PD held high")
    result = subprocess.run(["signoff", "sim", "signoff/aurim.toml", "psrr", "--corner", "tt_1v80_27"],
                            cwd=asleep, capture_output=True, text=True)

    # The deck refuses the operating point and prints 0 dB, and the band's post finds no sweep,
    # so the sign-off voids the run and measures neither rejection row.
    log = (asleep / "build/signoff/aurim.sim.psrr/spec/psrr/tt_1v80_27/run.log").read_text()
    assert "psrr_1mhz_db = 0\n" in log and "psrr_100mhz_db = 0\n" in log
    for row in ("supply_rejection", "supply_rejection_100mhz", "psrr_band_worst"):
        assert f"row {row}, not measured" in result.stdout, result.stdout


def test_noise_fails_with_bias_off(asleep):
    values = run(asleep, "noise")
    assert float(values["vout_noise_uvrms"]) == 1e6


MISS = ("listed miss: ngspice's operating point leaves the .nodeset and finds the running bias even without "
        "the start-up branch, so this case never reaches a dead bias")


@pytest.mark.xfail(strict=True, reason=MISS)
def test_psrr_fails_from_off_rails(unstarted):
    values = run(unstarted, "psrr")
    assert float(values["psrr_1mhz_db"]) == 0.0


@pytest.mark.xfail(strict=True, reason=MISS)
def test_noise_fails_from_off_rails(unstarted):
    values = run(unstarted, "noise")
    assert float(values["vout_noise_uvrms"]) == 1e6
