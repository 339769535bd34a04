# Z_in figures of one zin run

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "analysis"))

import zin  # noqa: E402
from zin import ZinError  # noqa: E402

SWEEP = "zin_z.txt"
FINE = "zin_fine.txt"
DC_FILE = "zin_dc.txt"


def refined_f0(f, z, fine_path):
    """f0 in Hz from the fine sweep, which must hold the coarse crossing."""
    fine_f, fine_z = zin.read_sweep(fine_path)
    return zin.refine_in_bracket(f, z, fine_f, fine_z, str(fine_path))


def figures(folder):
    """The measured figures of the run in folder, with f0 refined where the coarse sweep has one."""
    folder = Path(folder)
    f, z = zin.read_sweep(folder / SWEEP)
    states = zin.read_dc_states(folder / DC_FILE)
    try:
        result = zin.measure(f, z, states)
    except ZinError as err:
        raise ZinError(f"{folder / SWEEP}: {err}") from None
    if result["f0_hz"] is not None:
        result["f0_hz"] = refined_f0(f, z, folder / FINE)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: zin_post.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("zin_post.py: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # Measure the run
    try:
        result = figures(folder)
    except ZinError as err:
        print(f"zin_post.py: {err}", file=sys.stderr)
        return 1

    # Print the figures
    # An invalid setting prints no f0_ghz, so that any row on f0 fails at it.
    shown = [
        ("f0_ghz", result["f0_hz"] if result["valid"] else None, 1e9),
        ("zpeak_ohm", result["zpeak_ohm"], 1),
        ("l_nh", result["l_nh"], 1),
        ("re_10mhz_ohm", result["re_10mhz_ohm"], 1),
        ("q_peak", result["q_peak"], 1),
        ("fq_peak_ghz", result["fq_peak_hz"], 1e9),
        ("q_2ghz", result["q_2ghz"], 1),
        ("f_re_neg_ghz", result["f_re_neg_hz"], 1e9),
        ("vs_diff_mv", result["vs_diff_mv"], 1),
    ]
    for name, value, scale in shown:
        if value is not None:
            print(f"{name} = {zin.show(value, scale)}")
    print(f"valid = {int(result['valid'])}")

    # Report an invalid setting
    for reason in result["reasons"]:
        print(f"invalid setting: {reason}")
    if not result["valid"]:
        print(f"zin_post.py: {folder}: the setting is no working inductor, so f0_ghz is not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
