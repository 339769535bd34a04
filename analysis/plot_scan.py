# Plots of the control-box scans

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("vg_v", "vctrl_v", "vl_drop_v", "valid", "f0_ghz", "q_2ghz")


class PlotError(ValueError):
    """A scan table that cannot be plotted."""


def read_table(path):
    """The table of one scan as a dict of arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise PlotError(f"{path}: cannot read ({err.strerror})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 11:
            raise PlotError(f"{path}: line {number}: {len(words)} columns, expected 11")
        try:
            rows.append([float(word) for word in words[:6]])
        except ValueError:
            raise PlotError(f"{path}: line {number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise PlotError(f"{path}: no settings")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def plot_f0(tables, out):
    """f0 against V_ctrl, one line per V_G, at the lowest V_L drop of the box."""
    fig, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables), 3.2), sharey=True, squeeze=False)
    for axis, (corner, table) in zip(axes[0], tables.items()):
        drop = table["vl_drop_v"].min()
        for vg in np.unique(table["vg_v"]):
            pick = (table["vg_v"] == vg) & (table["vl_drop_v"] == drop) & (table["valid"] == 1)
            order = np.argsort(table["vctrl_v"][pick])
            axis.plot(table["vctrl_v"][pick][order], table["f0_ghz"][pick][order], marker="o", ms=3,
                      label=f"V_G {vg:.2f} V")
        axis.set_title(f"{corner}, V_L = vdd - {drop * 1e3:.0f} mV", fontsize=9)
        axis.set_xlabel("V_ctrl (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("f0 (GHz)")
    axes[0][-1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def plot_q(tables, out):
    """Q(2 GHz) against V_L along the lines at the range corners, valid settings only."""
    fig, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables), 3.2), sharey=True, squeeze=False)
    for axis, (corner, table) in zip(axes[0], tables.items()):
        for vg in (table["vg_v"].min(), table["vg_v"].max()):
            for vctrl in (table["vctrl_v"].min(), table["vctrl_v"].max()):
                pick = (table["vg_v"] == vg) & (table["vctrl_v"] == vctrl) & (table["valid"] == 1)
                order = np.argsort(table["vl_drop_v"][pick])
                q = np.nan_to_num(table["q_2ghz"][pick][order], nan=0.0)
                axis.plot(table["vl_drop_v"][pick][order] * 1e3, q, marker="o", ms=2,
                          label=f"V_G {vg:.2f}, V_ctrl {vctrl:.2f}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vdd - V_L (mV)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("Q at 2 GHz (0: none)")
    axes[0][-1].legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot f0 and Q(2 GHz) from the scan folders.")
    parser.add_argument("scans", nargs="+", help="scan folders, one per corner (named by the corner)")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        box = {Path(folder).name: read_table(Path(folder) / "table.txt") for folder in args.scans}
        lines = {Path(folder).name: read_table(Path(folder) / "edges_table.txt") for folder in args.scans}
    except PlotError as err:
        print(f"plot_scan.py: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_f0(box, out / "scan_f0.png")
    print(f"plot_scan.py: wrote {out / 'scan_f0.png'}")
    plot_q(lines, out / "scan_q_vl.png")
    print(f"plot_scan.py: wrote {out / 'scan_q_vl.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
