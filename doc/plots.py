"""Datasheet plots and tuning gain table."""

import argparse
import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))
from refosc import measure, runs

SCRIPT = "doc/plots.py"
CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "black", "slow": "tab:blue", "fast": "tab:red"}
BANDS = range(8)
TUNE_STEPS = np.round(np.arange(0.3, 3.0001, 0.1), 2)
PN_STEPS = (0.3, 1.65, 3.0)
KV_AT = (0.5, 1.0, 1.65, 2.3, 2.8)
BAND_LIMITS = (237.5, 307.2)
PN_LIMIT = -88.0
STARTUP_LIMIT_US = 2.0
STARTUP_PROBES = ["tankp", "tankn", "glp", "gln", "ghp", "ghn", "vbl", "vbh"]
SIZE = (6.0, 4.0)
DPI = 100
PALETTE = 64

TUNE_POINT = re.compile(
    r"^band (\d) vtune (\d+\.\d+) V: (-?\d+\.\d+) MHz, gate error (-?\d+\.\d+) mV, power (-?\d+\.\d+) mW$")
PN_POINT = re.compile(
    r"^band (\d) vtune (\d+(?:\.\d+)?) V: f0 (\d+\.\d+) MHz, estimate (-?\d+\.\d+) dBc/Hz "
    r"\(Leeson (-?\d+\.\d+), tail (-?\d+\.\d+), vtune (-?\d+\.\d+), gate (-?\d+\.\d+)\)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


def read_lines(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read().splitlines()


# Bench logs

def read_tune(run, corner):
    """Frequency in MHz of every band and VTUNE step of the tune bench at one corner."""
    path = os.path.join(run, "spec", "tune", corner, "command.log")
    points = {}
    for number, line in enumerate(read_lines(path), start=1):
        if not line.startswith("band "):
            continue
        match = TUNE_POINT.match(line)
        if not match:
            raise PlotError(f"{path}:{number}: cannot read the point: {line!r}")
        key = (int(match.group(1)), round(float(match.group(2)), 2))
        if key in points:
            raise PlotError(f"{path}:{number}: band {key[0]} at {key[1]} V appears twice")
        points[key] = float(match.group(3))

    # check every band at every step
    curves = {}
    for band in BANDS:
        missing = [v for v in TUNE_STEPS if (band, v) not in points]
        if missing:
            raise PlotError(f"{path}: band {band} has no point at VTUNE {missing[0]:.2f} V "
                            f"({len(missing)} of {len(TUNE_STEPS)} missing)")
        curves[band] = np.array([points[(band, v)] for v in TUNE_STEPS])
    extra = len(points) - len(BANDS) * len(TUNE_STEPS)
    if extra:
        raise PlotError(f"{path}: {extra} points off the expected VTUNE grid")
    return curves


def read_pn(run, corner):
    """Phase-noise estimate in dBc/Hz of every band at VTUNE 0.3, 1.65 and 3.0 V."""
    path = os.path.join(run, "spec", "pn", corner, "command.log")
    points = {}
    for number, line in enumerate(read_lines(path), start=1):
        if not line.startswith("band "):
            continue
        match = PN_POINT.match(line)
        if not match:
            raise PlotError(f"{path}:{number}: cannot read the point: {line!r}")
        key = (int(match.group(1)), round(float(match.group(2)), 2))
        if key in points:
            raise PlotError(f"{path}:{number}: band {key[0]} at {key[1]} V appears twice")
        points[key] = float(match.group(4))

    # check every band at the three points
    curves = {}
    for band in BANDS:
        missing = [v for v in PN_STEPS if (band, v) not in points]
        if missing:
            raise PlotError(f"{path}: band {band} has no estimate at VTUNE {missing[0]} V")
        curves[band] = np.array([points[(band, v)] for v in PN_STEPS])
    if len(points) != len(BANDS) * len(PN_STEPS):
        raise PlotError(f"{path}: {len(points) - len(BANDS) * len(PN_STEPS)} points off the expected grid")
    return curves


def read_figures(path):
    figures = {}
    for line in read_lines(path):
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_startup(run, corner):
    """Envelope of the differential tank voltage and t90 of the startup bench at one corner."""
    folder = os.path.join(run, "spec", "startup", corner)
    wave = measure.read_wrdata(os.path.join(folder, "startup.txt"), STARTUP_PROBES)
    centres, amplitudes = measure.envelope(wave["time"], wave["tankp"] - wave["tankn"])
    if centres.size < 10:
        raise PlotError(f"{folder}/startup.txt: the tank holds {centres.size} cycles, too few for an envelope")
    figures = read_figures(os.path.join(folder, "post.log"))
    for name in ("t90_us", "t90_counted", "final_amplitude_v"):
        if name not in figures:
            raise PlotError(f"{folder}/post.log: no {name}")
    return centres, amplitudes, figures


def netlist_text(run):
    """Which cells the run simulated from layout and which from schematic."""
    extracted, schematic = runs.netlist_kinds(os.path.join(run, "netlists"))
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


# Figures

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return figure, axes


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="dimgray", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Quantize to a small palette, because the antialiased lines alone take about 80 kB.
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(PALETTE)
    image.save(path, optimize=True)
    say(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) / 1024:.0f} kB)")


def plot_tuning(tune, path, note):
    figure, axes = new_figure()
    for corner in CORNERS:
        for band in BANDS:
            axes.plot(TUNE_STEPS, tune[corner][band], color=COLOURS[corner], linewidth=0.9,
                      label=corner if band == 0 else None)
        for band in BANDS:
            if corner == "typ":
                axes.annotate(str(band), (TUNE_STEPS[-1], tune[corner][band][-1]), xytext=(3, -3),
                              textcoords="offset points", fontsize=7)
    for limit in BAND_LIMITS:
        axes.axhline(limit, color="gray", linestyle="--", linewidth=0.8,
                     label=f"{BAND_LIMITS[0]} and {BAND_LIMITS[1]} MHz" if limit == BAND_LIMITS[0] else None)
    axes.annotate("band", (TUNE_STEPS[-1], tune["typ"][0][-1]), xytext=(0, 8), textcoords="offset points",
                  fontsize=7)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xlim(0.25, 3.15)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=4, frameon=False)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


def plot_pn(pn, path, note):
    figure, panels = plt.subplots(1, len(CORNERS), figsize=SIZE, dpi=DPI, sharey=True)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(BANDS)))
    for axes, corner in zip(panels, CORNERS):
        for band in BANDS:
            axes.plot(PN_STEPS, pn[corner][band], marker="o", markersize=3, linewidth=0.9,
                      color=colours[band], label=f"band {band}")
        axes.axhline(PN_LIMIT, color="gray", linestyle="--", linewidth=0.8)
        axes.set_title(corner, fontsize=9)
        axes.set_xticks(PN_STEPS)
        axes.set_xlabel("VTUNE (V)")
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    panels[0].set_ylabel("phase noise at 10 kHz, estimate (dBc/Hz)")
    panels[0].annotate(f"limit {PN_LIMIT:g}", (0.3, PN_LIMIT), xytext=(0, -9), textcoords="offset points",
                       fontsize=7, color="dimgray")
    low = min(pn[c][b].min() for c in CORNERS for b in BANDS)
    panels[0].set_ylim(np.floor(low) - 1, PN_LIMIT + 1)
    panels[-1].legend(fontsize=6, loc="lower right", ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


def plot_startup(startup, path, note):
    figure, axes = new_figure()
    for corner in CORNERS:
        centres, amplitudes, figures = startup[corner]
        axes.plot(centres * 1e6, amplitudes, color=COLOURS[corner], linewidth=0.9,
                  label=f"{corner}, t90 {figures['t90_us']:.3f} us")
        level = 0.9 * figures["final_amplitude_v"]
        axes.plot([figures["t90_us"]], [level], marker="o", markersize=4, color=COLOURS[corner])
    axes.axvline(STARTUP_LIMIT_US, color="gray", linestyle="--", linewidth=0.8)
    axes.annotate(f"limit {STARTUP_LIMIT_US:g} us", (STARTUP_LIMIT_US, 0.2), xytext=(3, 0),
                  textcoords="offset points", fontsize=7, color="dimgray")
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("tank amplitude, peak differential (V)")
    axes.set_xlim(0, 4)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


# Tuning gain table

def kv_table(tune, label, path):
    lines = [
        f".. Generated by {SCRIPT} from {label}. Do not edit.",
        "",
        ".. list-table:: Tuning gain df/dVTUNE (MHz/V)",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Band",
    ] + [f"     - {v:.1f} V" if round(v, 1) == v else f"     - {v:.2f} V" for v in KV_AT]
    for corner in CORNERS:
        for band in BANDS:
            slopes = [measure.fit_slope(TUNE_STEPS, tune[corner][band], v) for v in KV_AT]
            lines += [f"   * - {corner}", f"     - {band}"] + [f"     - {s:.1f}" for s in slopes]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    say(f"wrote {os.path.relpath(path, ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run of signoff/refosc.toml.")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "refosc"),
                        help="the run folder that holds spec/ (default build/signoff/refosc)")
    parser.add_argument("--label", help="words that name the run in the plots and the table")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the plots and the table")
    options = parser.parse_args()
    run = os.path.abspath(options.run)
    label = options.label or f"the signoff run in {options.run}"
    if not os.path.isdir(os.path.join(run, "spec")):
        raise PlotError(f"{run}: holds no spec/ folder")
    os.makedirs(options.out, exist_ok=True)
    note = f"{label}; {netlist_text(run)}"

    # read every input before drawing
    tune, pn, startup = {}, {}, {}
    for corner in CORNERS:
        say(f"reading tune {corner}")
        tune[corner] = read_tune(run, corner)
        say(f"reading pn {corner}")
        pn[corner] = read_pn(run, corner)
        say(f"reading startup {corner}")
        startup[corner] = read_startup(run, corner)

    # draw the plots and write the table
    plot_tuning(tune, os.path.join(options.out, "tuning_curves.png"), note)
    plot_pn(pn, os.path.join(options.out, "pn_vtune.png"), note)
    plot_startup(startup, os.path.join(options.out, "startup.png"), note)
    kv_table(tune, label, os.path.join(options.out, "kv_table.rst"))

    # print the figures that the datasheet quotes
    for corner in CORNERS:
        worst = max(pn[corner].items(), key=lambda item: item[1].max())
        say(f"{corner}: worst estimate {worst[1].max():.2f} dBc/Hz in band {worst[0]}, "
            f"t90 {startup[corner][2]['t90_us']:.4f} us")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, runs.RunError, measure.MeasureError, OSError) as error:
        say(f"error: {error}")
        sys.exit(1)
