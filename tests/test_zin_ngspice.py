# Z_in figures against a second ngspice run

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import scan  # noqa: E402

NETLIST = ROOT / "cells" / "active_inductor.spice"


def point_3():
    controls = scan.read_params(scan.CONTROLS)
    return controls["vg_p3"], controls["vctrl_p3"], controls["vl_drop_p3"]


def second_deck(corner, setting, commands):
    """The scan's circuit at one setting with its own control commands, from the scan's start.

    The analyses solve their op from the same start as the scan, so both runs use one solution.
    """
    text = scan.deck(NETLIST, corner, [setting])
    body = text.split(".control", 1)[0]
    vg, vctrl, drop = setting
    return body + "\n".join([
        ".control", "set num_threads=1",
        f"alterparam vg={vg}", f"alterparam vctrl={vctrl}", f"alterparam vl_drop={drop}", "reset",
        *commands, ".endc", ".end"]) + "\n"


def direct_deck(corner, setting):
    """One single-frequency AC run at 2.0 GHz that prints Q itself, and a meas of f0."""
    return second_deck(corner, setting, [
        "ac lin 1 2e9 2e9",
        "let z = v(inp)-v(inn)",
        "let q_direct = imag(z)/real(z)",
        "let re_direct = real(z)",
        "echo q_2ghz_direct = $&q_direct",
        "echo re_2ghz_direct = $&re_direct",
        "ac lin 2001 1e9 6e9",
        "let im_z = imag(v(inp)-v(inn))",
        "meas ac f0_direct when im_z=0 fall=1",
        "echo f0_direct_hz = $&f0_direct"])


def test_q_and_f0_against_a_second_run(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    setting = point_3()
    corner = scan.read_corner("tt")
    print(f"case: setting {setting} at tt, the scan's figures against a direct 2.0 GHz run")

    # Measure the setting as the scan does
    stdout = scan.run_ngspice(tmp_path / "scan", scan.deck(NETLIST, corner, [setting]))
    records = scan.measure_run(tmp_path / "scan", [setting], stdout)
    figures = records[0]
    assert figures["valid"], figures["reasons"]

    # Run the direct deck
    direct = scan.run_ngspice(tmp_path / "direct", direct_deck(corner, setting), "direct.sp")
    values = dict(re.findall(r"^(\w+) = (\S+)", direct, re.MULTILINE))
    q_direct = float(values["q_2ghz_direct"])
    f0_direct = float(values["f0_direct_hz"])
    print(f"q_2ghz: scan {figures['q_2ghz']}, direct {q_direct}; f0: scan {figures['f0_hz']}, direct {f0_direct}")

    # Compare Q exactly and f0 within the coarse grid's interpolation error
    if float(values["re_2ghz_direct"]) > 0 and q_direct > 0:
        assert figures["q_2ghz"] == pytest.approx(q_direct, rel=1e-4)
    else:
        assert figures["q_2ghz"] is None
    assert figures["f0_hz"] == pytest.approx(f0_direct, rel=0.03)


def zin_deck(folder, point):
    """benches/zin.sp as signoff runs it at tt: models and the block first, the point appended last."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("controls.inc", "wells.inc", "dc_states.inc"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    body = (ROOT / "benches" / "zin.sp").read_text().replace(".end\n", "")
    header = ["* zin deck test", ".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2",
              f".include {NETLIST}"]
    text = "\n".join(header) + "\n" + "\n".join(body.splitlines()[1:]) + f"\n.param point={point}\n.end\n"
    (folder / "run.sp").write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("point, runs", [(3.0, True), (4, False), (0, False), (2.5, False)])
def test_zin_deck_point(tmp_path, point, runs):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    result = zin_deck(tmp_path, point)
    print(f"case zin.sp at point={point}: exit {result.returncode}")
    if runs:
        assert result.returncode == 0 and "idd_ma" in result.stdout
    else:
        assert result.returncode != 0 and "point must be 1, 2 or 3" in result.stdout


def rb_deck(corner, setting, low_hz, high_hz):
    """An op that prints the sag across R_B, and a linear sweep around the top of the capacitive band."""
    return second_deck(corner, setting, [
        "op",
        "let sag_direct = (v(xdut.vb3) - v(xdut.g3)) * 1e3",
        "echo sag_direct_mv = $&sag_direct",
        f"ac lin 401 {low_hz:.6e} {high_hz:.6e}",
        "let im_z = imag(v(inp)-v(inn))",
        "meas ac band_direct when im_z=0 rise=last",
        "echo band_direct_hz = $&band_direct"])


def test_rb_figures_against_a_second_run(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    setting = (1.08, 0.0, 0.05)
    corner = scan.read_corner("ff")
    print(f"case: setting {setting} at ff, the scan's g3 sag and band top against a direct op and fine sweep")

    # Measure the setting as the scan does
    stdout = scan.run_ngspice(tmp_path / "scan", scan.deck(NETLIST, corner, [setting]))
    figures = scan.measure_run(tmp_path / "scan", [setting], stdout)[0]
    assert figures["valid"], figures["reasons"]
    band = figures["band_top_hz"]
    assert band is not None, "the case needs a setting with a capacitive band above 10 MHz"

    # Run the op and a fine sweep from the band top to the next coarse point and beyond
    direct = scan.run_ngspice(tmp_path / "direct", rb_deck(corner, setting, band * 0.9, band * 1.3), "rb.sp")
    values = dict(re.findall(r"^(\w+) = (\S+)", direct, re.MULTILINE))
    sag_direct = float(values["sag_direct_mv"])
    band_direct = float(values["band_direct_hz"])
    print(f"g3 sag: scan {figures['g3_sag_mv']:.4f} mV, direct {sag_direct:.4f} mV; "
          f"band top: scan {band / 1e6:.3f} MHz, direct crossing {band_direct / 1e6:.3f} MHz")

    # Compare the sag to 1 uV and its sign, and the band top within one coarse step (20 a decade)
    assert sag_direct > 0
    assert figures["g3_sag_mv"] == pytest.approx(sag_direct, abs=1e-3)
    assert band <= band_direct < band * 10 ** (1 / 20)
