#!/usr/bin/env python3
"""gm/ID table builder for meisense.

Runs ngspice DC sweeps of the kit's 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt) at
several lengths and writes, per device, a table of gm/ID, current density ID/W, intrinsic gain gm/gds and
transit frequency fT = gm / (2 pi Cgg) against VGS, at |VDS| = 0.9 V and VSB = 0.

    python3 tools/gmid.py --out build/gmid [--corner tt --temp 27]

The arithmetic is in table(): gm is the derivative of ID over VGS, gds the derivative over VDS taken from two
sweeps at |VDS| -/+ 50 mV. The blocks in cells/ are sized from these tables (build/gmid/summary.md lists the
density, gm/gds and fT at round gm/ID values, which the comments beside the devices quote).
"""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import rawfile  # noqa: E402

DEVICES = {
    "nfet_01v8": +1,
    "nfet_01v8_lvt": +1,
    "pfet_01v8": -1,
    "pfet_01v8_lvt": -1,
}
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 5.0          # um; densities are per um of width
VDS = 0.9            # |VDS| of the table
DVDS = 0.05          # half step of the VDS derivative
GMID_POINTS = [5, 8, 10, 12, 15, 18, 20, 22]


class TableError(Exception):
    pass


def deck(device, sign, corner, temp):
    """One ngspice deck: every length in parallel on shared gate and drain nodes, swept three times in VDS."""
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [f"* gm/ID sweep of {device} at {corner}, {temp} C",
             f".lib {lib} {corner}", f".temp {temp}",
             "vd d 0 0", "vg g 0 0"]
    saves = []
    for i, length in enumerate(LENGTHS):
        ad = WIDTH * 0.29
        pd = 2 * (WIDTH + 0.29)
        lines.append(f"xm{i} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")
        inner = f"@m.xm{i}.msky130_fd_pr__{device}"
        saves += [f"{inner}[id]", f"{inner}[cgg]"]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "save v(g) " + " ".join(saves)]
    for k, vds in enumerate((VDS - DVDS, VDS, VDS + DVDS)):
        lines += [f"alter vd {sign * vds}", f"dc vg 0 {sign * 1.8} {sign * 0.005}", f"write sweep{k}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(vgs, id_lo, id_mid, id_hi, cgg, dvds=2 * DVDS, width=WIDTH):
    """Rows of the table from the three sweeps of one device and length.

    vgs and currents may carry either sign (PMOS); magnitudes are used. Returns a dict of arrays:
    vgs (magnitude), id_per_um, gm_id, gm_gds, ft_hz. Points below 1 pA/um are dropped.
    """
    vgs, id_lo, id_mid, id_hi, cgg = (np.abs(np.asarray(a, dtype=float)) for a in (vgs, id_lo, id_mid, id_hi, cgg))
    if not (len(vgs) == len(id_lo) == len(id_mid) == len(id_hi) == len(cgg)) or len(vgs) < 5:
        raise TableError("sweeps of unequal or too short length")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("VGS does not rise monotonically")
    gm = np.gradient(id_mid, vgs)
    gds = (id_hi - id_lo) / dvds
    keep = id_mid > 1e-12 * width
    with np.errstate(divide="ignore", invalid="ignore"):
        out = {
            "vgs": vgs[keep],
            "id_per_um": id_mid[keep] / width,
            "gm_id": gm[keep] / id_mid[keep],
            "gm_gds": np.where(gds[keep] > 0, gm[keep] / gds[keep], np.inf),
            "ft_hz": gm[keep] / (2 * np.pi * cgg[keep]),
        }
    return out


def at_gmid(rows, target):
    """Interpolate a table at a gm/ID value, on the strong-inversion side of the gm/ID peak."""
    gm_id = rows["gm_id"]
    peak = int(np.argmax(gm_id))
    side = slice(peak, None)
    g = gm_id[side][::-1]          # rising order for np.interp
    if target > g.max() or target < g.min():
        return None
    return {key: float(np.interp(target, g, rows[key][side][::-1])) for key in ("vgs", "id_per_um", "gm_gds", "ft_hz")}


def run_device(device, sign, corner, temp, out):
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        (Path(work) / "sweep.sp").write_text(deck(device, sign, corner, temp))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or "error" in done.stdout.lower() and "no error" not in done.stdout.lower():
            raise TableError(f"ngspice failed on {device}: {done.stdout[-800:]}{done.stderr[-400:]}")
        plots = [rawfile.read(Path(work) / f"sweep{k}.raw")[0] for k in range(3)]
    results = []
    for i, length in enumerate(LENGTHS):
        inner = f"@m.xm{i}.msky130_fd_pr__{device}"
        ids = [rawfile.find(p, f"i({inner}[id])") for p in plots]
        rows = table(rawfile.find(plots[1], "v(g)"), *ids, rawfile.find(plots[1], f"{inner}[cgg]"))
        results.append((length, rows))
    write(device, results, out)
    return device, results


def write(device, results, out):
    with open(out / f"{device}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["l_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "gm_gds", "ft_hz"])
        for length, rows in results:
            for j in range(len(rows["vgs"])):
                writer.writerow([length, f"{rows['vgs'][j]:.4f}", f"{rows['id_per_um'][j]:.5e}", f"{rows['gm_id'][j]:.4f}",
                                 f"{rows['gm_gds'][j]:.4g}", f"{rows['ft_hz'][j]:.4e}"])


def load(path):
    """Read a table written by write(): {l_um: rows}."""
    found = {}
    with open(path) as stream:
        reader = csv.DictReader(stream)
        for line in reader:
            rows = found.setdefault(float(line["l_um"]), {k: [] for k in ("vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz")})
            for key, column in (("vgs", "vgs_v"), ("id_per_um", "id_per_um_a"), ("gm_id", "gm_id_per_v"),
                                ("gm_gds", "gm_gds"), ("ft_hz", "ft_hz")):
                rows[key].append(float(line[column]))
    if not found:
        raise TableError(f"{path}: empty table")
    return {length: {k: np.array(v) for k, v in rows.items()} for length, rows in found.items()}


def summary(all_results, corner, temp):
    lines = [f"# gm/ID summary, {corner}, {temp} C, |VDS| = {VDS} V, VSB = 0 (made by tools/gmid.py)", "",
             "ID/W in uA/um; fT in MHz. Strong-inversion side of the gm/ID curve.", ""]
    for device, results in all_results:
        lines += [f"## {device}", "", "| L (um) | " + " | ".join(f"gm/ID {g}" for g in GMID_POINTS) + " |",
                  "|---" * (len(GMID_POINTS) + 1) + "|"]
        for length, rows in results:
            cells = []
            for g in GMID_POINTS:
                hit = at_gmid(rows, g)
                cells.append("-" if hit is None else
                             f"{hit['id_per_um'] * 1e6:.3g} uA/um, VGS {hit['vgs']:.2f}, gm/gds {hit['gm_gds']:.0f}, fT {hit['ft_hz'] / 1e6:.0f}")
            lines.append(f"| {length} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_device, d, s, args.corner, args.temp, out) for d, s in DEVICES.items()]
        results = [f.result() for f in futures]
    (out / "summary.md").write_text(summary(results, args.corner, args.temp) + "\n")
    print(f"gm/ID tables written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
