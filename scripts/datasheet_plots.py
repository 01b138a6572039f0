# ----------------------------------------------------------------------
# datasheet_plots.py  generates the datasheet's curves in doc/
# ----------------------------------------------------------------------
# Run by `make datasheet-plots` after `make check`; reads the run folders
# that signoff left under build/signoff and writes small PNGs:
#   doc/astep_residue_settling.png  residue step, extracted, ss_cold
#   doc/astep_trim_corners.png      TRIM found and expected at each corner
# A missing or unreadable input stops the script with an error.

import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SIZE = (5.0, 3.0)
DPI = 110


def fail(message):
    sys.exit("datasheet_plots: " + message)


def read_table(path):
    """Columns of an ngspice wrdata file with vector names, by name."""
    if not os.path.isfile(path):
        fail("no file " + path)
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                fail("%s line %d has %d fields, not %d" % (path, number, len(fields), len(names)))
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                fail("%s line %d is not numbers" % (path, number))
    if not rows:
        fail("no rows in " + path)
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def read_figures(path):
    """Figures printed as 'name = number' in a run's log."""
    if not os.path.isfile(path):
        fail("no file " + path)
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def settling(spec, out):
    table = read_table(os.path.join(spec, "residue", "ss_cold", "residue_step.dat"))
    t = table["time"] * 1e9
    r = table["r"]
    window = (t >= 290) & (t <= 410)
    final = np.interp(401.0, t, r)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    top.plot(t[window], r[window], lw=1)
    top.set_ylabel("residue, V")
    top.grid(alpha=0.3)
    error = np.abs(r[window] - final) * 1e3
    bottom.semilogy(t[window], np.maximum(error, 1e-3), lw=1)
    bottom.axhline(1.6, color="k", lw=0.8, ls="--")
    bottom.set_ylim(1e-2, 1e3)
    bottom.set_ylabel("|error|, mV")
    bottom.set_xlabel("time, ns (amplify phase from 303 ns)")
    bottom.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def trim_corners(spec, out):
    found, expected = [], []
    for corner in CORNERS:
        figures = read_figures(os.path.join(spec, "converter", corner, "command.log"))
        for key in ("trim_code", "trim_expected"):
            if key not in figures:
                fail("no %s at %s" % (key, corner))
        found.append(figures["trim_code"])
        expected.append(figures["trim_expected"])
    x = np.arange(len(CORNERS))
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(x, found, "o", label="search result")
    ax.plot(x, expected, "x", ms=8, label="called for by the run's readings")
    ax.axhline(16, color="k", lw=0.8, ls="--")
    ax.set_xticks(x, CORNERS)
    ax.set_ylim(0, 31)
    ax.set_ylabel("TRIM code")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: datasheet_plots.py CONVERTER_SPEC RESIDUE_SPEC DOC")
    spec, residue_spec, doc = argv[1:]
    settling(residue_spec, os.path.join(doc, "astep_residue_settling.png"))
    trim_corners(spec, os.path.join(doc, "astep_trim_corners.png"))


if __name__ == "__main__":
    main(sys.argv)
