import os
import sys
from pathlib import Path

import numpy as np

from .. import MeasureError
from ..edges import Edges, MissingEdge, format_edge_list, line_pair
from ..stages import STAGES
from ..waves import read_waves

PS = 1e-12

# windows open 1 ns before their in_a edge, far more than any dTin, so that an edge
# arriving late at 100 MHz still lands in its own pulse's window
GUARD = 1e-9

NOMINAL_TOLERANCE = 0.5 * PS
FINE_TIME = 1e-16


def note(text):
    print(f"note: {text}", file=sys.stderr)


def pair(edges, columns):
    """Pulses of the file, with no window longer than the smallest gap between pulses."""
    sources = edges.rising("in_a")
    span = float(np.diff(sources).min()) if len(sources) > 1 else None
    return edges.pulses(columns, guard=GUARD, span=span)


def load(path, vdd, columns):
    waves = read_waves(path)
    waves.require(columns)
    if waves.resolution > FINE_TIME:
        note(f"{path}: times are written in steps of {waves.resolution:.0e} s "
             "(set numdgt=15 before wrdata for finer edges)")
    edges = Edges(waves, vdd)
    pulses = pair(edges, columns)
    for pulse in pulses:
        pulse.time("in_b")
    return edges, pulses


def require_all(pulses, columns):
    for pulse in pulses:
        for column in columns:
            pulse.time(column)


def expect_inputs(pulses, nominal, path):
    """Check that a file holds exactly the pulses that the deck was meant to apply."""
    listed = ", ".join(f"{value / PS:+g}" for value in nominal)
    if len(pulses) != len(nominal):
        raise MeasureError(f"{path}: {len(pulses)} pulses, expected {len(nominal)} (dTin {listed} ps)")
    for pulse, value in zip(pulses, nominal):
        if abs(pulse.dt("in") - value) > NOMINAL_TOLERANCE:
            raise MeasureError(
                f"{path}: {pulse.label} has dTin {pulse.dt('in') / PS:+.3f} ps, "
                f"expected {value / PS:+g} ps")


def voltage(text, name):
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a voltage") from None
    if not vdd > 0:
        raise MeasureError(f"{name} = {text} is not a positive voltage")
    return vdd


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return voltage(text, "SIGNOFF_VDD")


def show(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def main(name, measure, argv=None):
    """Run one bench's post on the run folder that signoff names, and print its figures."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            raise MeasureError(f"usage: python3 -m tameas.posts.{name}")
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = measure(Path(run_dir), supply())
    except MeasureError as error:
        print(f"post {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {show(value)}")
    return 0


def check(arguments):
    """Print every pulse's edge times and the dT at each boundary of a waveform file."""
    if not arguments or len(arguments) > 2:
        raise MeasureError("usage: python3 -m tameas.posts check FILE [VDD]")
    vdd = voltage(arguments[1], "VDD") if len(arguments) == 2 else supply()
    waves = read_waves(arguments[0])
    columns = [name for name in waves.names[1:] if not name.lower().startswith("i_")]
    edges = Edges(waves, vdd)
    pulses = pair(edges, columns)
    columns = list(pulses[0].edges)
    print(f"# {waves.path}: {len(pulses)} pulses, threshold {vdd / 2:g} V, edge times in ns")
    print(format_edge_list(pulses, columns), end="")

    stems = [stem for stem in ("in", *(f"n{k}" for k in range(STAGES + 1)), "out")
             if all(name in waves for name in line_pair(stem))]
    if stems:
        print("# dT = t(b) - t(a) in ps")
        print("# pulse " + " ".join(f"dt_{stem}" for stem in stems))
        for pulse in pulses:
            cells = []
            for stem in stems:
                try:
                    cells.append(f"{pulse.dt(stem) / PS:+.4f}")
                except MissingEdge:
                    cells.append("-")
            print(f"# {pulse.number} " + " ".join(cells))
