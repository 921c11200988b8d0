#!/usr/bin/env python3
"""Draw the datasheet's transfer and offset plots from a sign-off folder."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the measurement code lives at the top of the tree, beside doc/
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tameas import MeasureError  # noqa: E402
from tameas.fit import fit_error_pct, residuals  # noqa: E402
from tameas.posts.common import PS, expect_inputs, load, require_all  # noqa: E402
from tameas.posts.sweep import ORDER as SWEEP_INPUTS  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
FULL_SCALE = 5 * PS
COLUMNS = ["in_a", "in_b", "out_a", "out_b"]

MISMATCH_CORNER = "tt"
SAMPLES = 30
OFFSET_LIMIT_PS = 3.0

# post.log prints six significant digits
AGREEMENT = 1e-4

TRANSFER_PNG = "transfer.png"
OFFSETS_PNG = "offsets.png"

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SUPPLY_LINE = re.compile(r"^\*\s*run at [^,]*,\s*([0-9.]+)\s*V\b")
EXTRACTED_STAGE1 = re.compile(r"^\*\s*ta_stage1, extracted\b", re.M)
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


@dataclass
class Transfer:
    corner: str
    dt_in_ps: np.ndarray
    dt_out_ps: np.ndarray
    gain: float
    intercept_ps: float
    deviation_pct: np.ndarray
    fit_error_pct: float


@dataclass
class Offsets:
    samples: list
    before_ps: np.ndarray
    after_ps: np.ndarray


def run_folder(signoff, bench, run):
    folder = Path(signoff) / "spec" / bench / run
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no {bench} run {run} in the sign-off folder")
    return folder


def existing(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path


def read_figures(path):
    """The figures of a post.log, name to value; other lines are left alone."""
    figures = {}
    for line in existing(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in figures:
            raise MeasureError(f"{path}: figure {name} appears twice")
        figures[name] = text
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {figures[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} = {figures[name]}")
    return value


def supply(run_dir):
    path = existing(run_dir / "run.sp")
    with open(path, errors="replace") as handle:
        first = handle.readline()
    match = SUPPLY_LINE.match(first)
    if not match:
        raise MeasureError(f"{path}: the first line does not give the supply ('* run at ..., 1.8 V')")
    return float(match.group(1))


def require_extracted_stage1(run_dir):
    # the plots say that stage 1 is extracted, so a run on its schematic is refused
    path = existing(run_dir / "cells.spice")
    if not EXTRACTED_STAGE1.search(path.read_text(errors="replace")):
        raise MeasureError(f"{path}: ta_stage1 is not the extracted netlist")


def agree(measured, reported, name, path):
    if not math.isclose(measured, reported, rel_tol=AGREEMENT, abs_tol=AGREEMENT):
        raise MeasureError(
            f"{path}: {name} = {reported:.6g}, but the plot's fit of the same waveforms gives "
            f"{measured:.6g}")


def read_transfer(signoff, corner):
    run_dir = run_folder(signoff, "sweep", corner)
    require_extracted_stage1(run_dir)
    path = existing(run_dir / "sweep.txt")
    _, pulses = load(path, supply(run_dir), COLUMNS)
    expect_inputs(pulses, SWEEP_INPUTS, path)
    require_all(pulses, COLUMNS)

    # the bench applies dTin in an order that alternates sign; the plot runs from -5 to +5 ps
    pulses = sorted(pulses, key=lambda pulse: pulse.dt("in"))
    dt_in = np.array([pulse.dt("in") for pulse in pulses])
    dt_out = np.array([pulse.dt("out") for pulse in pulses])
    line, error = fit_error_pct(dt_in, dt_out, FULL_SCALE)
    deviation = residuals(dt_in, dt_out, line) / (abs(line.slope) * FULL_SCALE) * 100

    # the sign-off's own figures of this run must be the plotted ones
    log = run_dir / "post.log"
    figures = read_figures(log)
    agree(line.slope, figure(figures, "gain", log), "gain", log)
    agree(error, figure(figures, "fit_error_pct", log), "fit_error_pct", log)

    return Transfer(corner, dt_in / PS, dt_out / PS, line.slope, line.intercept / PS,
                    deviation, error)


def read_transfers(signoff, corners=CORNERS):
    return [read_transfer(signoff, corner) for corner in corners]


def read_offsets(signoff, samples=SAMPLES, corner=MISMATCH_CORNER):
    bench = Path(signoff) / "spec" / "mismatch"
    if not bench.is_dir():
        raise MeasureError(f"{bench}: no mismatch runs in the sign-off folder")
    found = sorted(int(match.group(2)) for match in map(SAMPLE_FOLDER.match,
                                                        (entry.name for entry in bench.iterdir()))
                   if match and match.group(1) == corner)
    if len(found) != samples:
        raise MeasureError(f"{bench}: {len(found)} runs at {corner}, expected {samples}")

    before, after = [], []
    for number in range(1, samples + 1):
        run_dir = run_folder(signoff, "mismatch", f"{corner}_sample_{number}")
        require_extracted_stage1(run_dir)
        log = run_dir / "post.log"
        figures = read_figures(log)
        before.append(figure(figures, "offset_in_before_ps", log))
        after.append(figure(figures, "offset_in_after_ps", log))
    return Offsets(list(range(1, samples + 1)), np.array(before), np.array(after))


def metadata(signoff, title):
    return {"Title": title,
            "Description": f"Generated by doc/plots.py from the sign-off folder {signoff}",
            "Source": str(signoff)}


# drawing

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
SIZE = (7.0, 4.5)
DPI = 100


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7.5})
    return plt


def draw_transfer(transfers, signoff, path):
    plt = pyplot()
    title = "Chain transfer at three corners (stage 1 extracted, the rest schematic)"
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                      gridspec_kw={"height_ratios": [2.2, 1]})
    span = np.array([-5.5, 5.5])
    for transfer in transfers:
        colour = COLOURS.get(transfer.corner)
        top.plot(transfer.dt_in_ps, transfer.dt_out_ps, "o", ms=3.5, color=colour,
                 label=f"{transfer.corner}, gain {transfer.gain:.1f}")
        top.plot(span, transfer.gain * span + transfer.intercept_ps, "-", lw=0.8, color=colour)
        bottom.plot(transfer.dt_in_ps, transfer.deviation_pct, "o-", ms=3, lw=0.8, color=colour,
                    label=f"{transfer.corner}, worst {transfer.fit_error_pct:.2f} %")

    top.set_title(title)
    top.set_ylabel("ΔTout = t(out_b) − t(out_a) (ps)")
    top.legend(loc="upper left", title="points and least-squares line", title_fontsize=7.5)
    top.grid(alpha=0.3)

    bottom.axhline(0, color="black", lw=0.6)
    bottom.set_xlabel("ΔTin = t(in_b) − t(in_a) (ps)")
    bottom.set_ylabel("deviation from line\n(% of gain × 5 ps)")
    bottom.set_xlim(*span)
    bottom.set_xticks(range(-5, 6))
    bottom.legend(loc="lower center", ncol=3)
    bottom.grid(alpha=0.3)

    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=metadata(signoff, title))
    plt.close(fig)


def draw_offsets(offsets, signoff, path):
    plt = pyplot()
    title = (f"Input-referred offset of {len(offsets.samples)} mismatch samples at "
             f"{MISMATCH_CORNER} (stage 1 extracted, the rest schematic)")
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    samples = np.array(offsets.samples)
    axes.vlines(samples, np.minimum(offsets.before_ps, offsets.after_ps),
                np.maximum(offsets.before_ps, offsets.after_ps), color="0.7", lw=0.8)
    axes.plot(samples, offsets.before_ps, "o", ms=4.5, mfc="white", color="tab:gray",
              label="before trim")
    axes.plot(samples, offsets.after_ps, "o", ms=4, color="tab:blue", label="after trim")
    axes.axhline(OFFSET_LIMIT_PS, color="tab:red", ls="--", lw=1,
                 label=f"limit after trim, {OFFSET_LIMIT_PS:g} ps")

    axes.set_title(title)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("|input-referred offset| (ps)")
    axes.set_xlim(0, samples[-1] + 1)
    axes.set_xticks(samples[::2] if len(samples) > 15 else samples)
    top = max(offsets.before_ps.max(), offsets.after_ps.max(), OFFSET_LIMIT_PS)
    axes.set_ylim(0, top * 1.25)
    axes.legend(loc="upper right", ncol=3)
    axes.grid(alpha=0.3)

    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=metadata(signoff, title))
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off folder.")
    parser.add_argument("signoff", help="sign-off folder, for example build/signoff/timeamp")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent),
                        help="folder for the PNG files (default: doc)")
    args = parser.parse_args(argv)

    # every figure is read before anything is drawn, so a missing one leaves the old plots
    try:
        if not Path(args.signoff).is_dir():
            raise MeasureError(f"{args.signoff}: no such sign-off folder")
        transfers = read_transfers(args.signoff)
        offsets = read_offsets(args.signoff)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    for name, draw, data in ((TRANSFER_PNG, draw_transfer, transfers),
                             (OFFSETS_PNG, draw_offsets, offsets)):
        path = out / name
        draw(data, args.signoff, path)
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
