# ----------------------------------------------------------------------
# datasheet_plots.py  generates the datasheet's curves in doc/
# ----------------------------------------------------------------------
# Run by `make datasheet-plots` after `make check`; reads the run folders
# that signoff left under build/signoff and writes small PNGs:
#   doc/astep_residue_settling.png  residue step, extracted, ss_cold
#   doc/astep_trim_corners.png      TRIM found and expected at each corner
#   doc/astep_dnl.png               DNL of the model die with the worst DNL
#   doc/astep_spectrum.png          1 MHz spectrum of that die
# Names after DOC (settling, trim, dnl, spectrum) make only those plots.
# A missing or unreadable input stops the script with an error.

import glob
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
FCLK = 5e6      # conversion rate, Hz
DNL_LIMIT = 0.5


def fail(message):
    sys.exit("datasheet_plots: " + message)


def read_table(path):
    """Columns of a data file with a header of names, by name."""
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


def worst_die(spec):
    """Model run folder with the largest dnl_lsb, with its figures."""
    folders = sorted(glob.glob(os.path.join(spec, "model", "*", "")))
    if not folders:
        fail("no model run folders under " + os.path.join(spec, "model"))
    worst = None
    for folder in folders:
        log = os.path.join(folder, "command.log")
        figures = read_figures(log)
        for key in ("dnl_lsb", "dnl_code", "sndr_db"):
            if key not in figures:
                fail("no %s in %s" % (key, log))
        if worst is None or figures["dnl_lsb"] > worst[1]["dnl_lsb"]:
            worst = (folder, figures)
    folder, figures = worst
    name = os.path.basename(os.path.normpath(folder))
    match = re.match(r"^(.+)_sample_(\d+)$", name)
    label = "%s sample %s" % match.groups() if match else name
    return folder, figures, label


def dnl_plot(spec, out):
    folder, figures, label = worst_die(spec)
    path = os.path.join(folder, "dnl.dat")
    table = read_table(path)
    code, dnl = table["code"], table["dnl_lsb"]
    if len(code) != 254 or code[0] != 1 or code[-1] != 254:
        fail("%s does not hold codes 1 to 254" % path)
    worst = int(np.argmax(np.abs(dnl)))
    if abs(abs(dnl[worst]) - figures["dnl_lsb"]) > 1e-3 or code[worst] != figures["dnl_code"]:
        fail("%s does not agree with dnl_lsb and dnl_code of its run" % path)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.vlines(code, 0, dnl, lw=1)
    for limit in (DNL_LIMIT, -DNL_LIMIT):
        ax.axhline(limit, color="k", lw=0.8, ls="--")
    ax.set_xlim(0, 255)
    ax.set_ylim(-1, 1)
    ax.set_xlabel("code")
    ax.set_ylabel("DNL, LSB")
    ax.set_title("model, %s: worst %.2f LSB at code %d"
                 % (label, figures["dnl_lsb"], figures["dnl_code"]), fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def spectrum_plot(spec, out):
    folder, figures, label = worst_die(spec)
    path = os.path.join(folder, "spectrum.dat")
    table = read_table(path)
    k, dbfs = table["bin"], table["dbfs"]
    half = len(k) - 1
    if half < 2 or np.any(k != np.arange(half + 1)):
        fail("%s does not hold bins 0 to N/2" % path)
    # The SNDR from the file must be the run's, or the file is another run's.
    power = 10.0 ** (dbfs[1:] / 10.0)
    signal = int(np.argmax(power))
    sndr = 10.0 * np.log10(power[signal] / (power.sum() - power[signal]))
    if abs(sndr - figures["sndr_db"]) > 0.01:
        fail("%s gives an SNDR of %.3f dB, its run %.3f dB" % (path, sndr, figures["sndr_db"]))
    mhz = k * FCLK / (2.0 * half) / 1e6
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(mhz, dbfs, lw=0.6)
    ax.set_xlim(0, FCLK / 2e6)
    ax.set_ylim(-120, 5)
    ax.set_xlabel("frequency, MHz (%d points at %g MS/s)" % (2 * half, FCLK / 1e6))
    ax.set_ylabel("power, dBFS")
    ax.set_title("model, %s: SNDR %.1f dB at %.3f MHz"
                 % (label, figures["sndr_db"], mhz[signal + 1]), fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: datasheet_plots.py CONVERTER_SPEC RESIDUE_SPEC DOC [PLOT...]")
    spec, residue_spec, doc = argv[1:4]
    plots = {
        "settling": lambda: settling(residue_spec, os.path.join(doc, "astep_residue_settling.png")),
        "trim": lambda: trim_corners(spec, os.path.join(doc, "astep_trim_corners.png")),
        "dnl": lambda: dnl_plot(spec, os.path.join(doc, "astep_dnl.png")),
        "spectrum": lambda: spectrum_plot(spec, os.path.join(doc, "astep_spectrum.png")),
    }
    chosen = argv[4:] or list(plots)
    for name in chosen:
        if name not in plots:
            fail("no plot named %s; choose from %s" % (name, ", ".join(plots)))
    for name in chosen:
        plots[name]()


if __name__ == "__main__":
    main(sys.argv)
