import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError
from .edges import Edges
from .fit import line_fit
from .posts.common import GUARD, PS, show, supply
from .posts.sweep import sweep
from .waves import read_waves

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"

# blocks in chain order
BLOCKS = ["edge_in", "stage1", "stage2", "stage3", "stage4", "edge_out"]
FIRST_STAGE = 2
STAGES = 4
POINTS = 11
REACH = 5 * PS
COLUMNS = ["in_a", "in_b", "out_a", "out_b"]

# settings that signoff gives its own decks, which a command must set itself
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# lines of an ngspice log that void a run. A failed gmin step is not among them, because
# ngspice goes on to true gmin and then source stepping; only when the last of these fails
# does the operating point silently become a transient one.
FAILED_RUN = re.compile(r"^\s*(error|fatal)|source stepping failed|timestep too small|"
                        r"simulation\(s\) aborted", re.I | re.M)


def block_fit(path, vdd, points=POINTS):
    """Slope and intercept of one block's output dT against its input dT over its pulses."""
    waves = read_waves(path)
    waves.require(COLUMNS)
    edges = Edges(waves, vdd)
    pulses = edges.pulses(COLUMNS, source="in_a", guard=GUARD)
    if len(pulses) != points:
        raise MeasureError(f"{path}: {len(pulses)} pulses on in_a, expected {points}")
    x = [pulse.dt("in") for pulse in pulses]
    y = [pulse.dt("out") for pulse in pulses]
    return line_fit(x, y), max(abs(value) for value in x)


# blocks ahead of each block that its own bench places as drivers: the input buffer for
# stage 1, the buffer and stage 1 for stage 2, and the stage before for the later blocks
DRIVERS = {"edge_in": 0, "stage1": 1, "stage2": 2, "stage3": 1, "stage4": 1, "edge_out": 1}


def source_reach(block, alphas):
    """Half range of dT at the sources that puts +-5 ps times the gain ahead at the block input.

    The drivers that the bench places apply their own gains, and the inverter copies in front
    of a driving stage pass dT at about 1.
    """
    placed = DRIVERS[block]
    if placed > len(alphas):
        raise MeasureError(f"{block}: {placed} driving blocks, but only {len(alphas)} measured ahead")
    return REACH * math.prod(alphas[:len(alphas) - placed])


def gain_error_pct(model_gain, chain_gain):
    if not chain_gain > 0:
        raise MeasureError(f"chain gain {chain_gain:.6g} is not positive")
    return 100 * abs(model_gain - chain_gain) / chain_gain


def top_deck(path, title, header, netlist, bench, reach=None):
    # the netlist comes first: ngspice keeps the first definition of a subcircuit, so the
    # schematic copies that a bench pulls in through spice/ta_chain.spice are ignored
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if reach is not None:
        lines.append(f".param reach={reach:.6e}")
    lines += [f".include {bench}", ".end", ""]
    Path(path).write_text("\n".join(lines))


def simulate(run_dir, name, output, ngspice="ngspice"):
    """Run one deck in the run folder; a failed run or a missing output is an error."""
    log = run_dir / f"{name}.log"
    target = run_dir / output
    if target.exists():
        target.unlink()
    with open(log, "w") as handle:
        status = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"{log}: ngspice exited with {status}")
    failed = [line.strip() for line in text.splitlines() if FAILED_RUN.search(line)]
    if failed:
        raise MeasureError(f"{log}: {failed[0]}")
    if not target.is_file():
        raise MeasureError(f"{log}: the run wrote no {output}")
    return text


def parse_figures(text, origin):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{origin}: '{line.strip()}' is not a number") from None
    return figures


def run_model(vvp, alphas, betas, first_stage=FIRST_STAGE, stages=STAGES, vvp_command="vvp"):
    """Cascade the blocks in the real-number model; betas in seconds at each block output."""
    arguments = [vvp_command, "-n", str(vvp), f"+blocks={len(alphas)}",
                 f"+first_stage={first_stage}", f"+stages={stages}"]
    for k, (alpha, beta) in enumerate(zip(alphas, betas, strict=True), 1):
        arguments += [f"+alpha{k}={alpha:.9g}", f"+beta{k}={beta / PS:.9g}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{vvp}: exited with {result.returncode}: {result.stdout.strip()}")
    figures = parse_figures(result.stdout, str(vvp))
    needed = ["gain", "rule_pattern", "rule_offset_ps", "smallest_pattern", "smallest_offset_ps"]
    needed += [f"offset_pattern_{p}_ps" for p in range(1 << (stages - 1))]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasureError(f"{vvp}: no {', '.join(missing)} in its output")
    return figures


def build_model(run_dir):
    vvp = run_dir / "ta_model_run.vvp"
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "model-run", f"MODEL_RUN={vvp}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise MeasureError(f"make model-run failed: {result.stderr.strip() or result.stdout.strip()}")
    return vvp


def bench(run_dir, header, netlist, vdd):
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    vvp = build_model(run_dir)

    alphas, betas, figures = [], [], []
    for block in BLOCKS:
        name = f"model_{block}"
        reach = source_reach(block, alphas)
        top_deck(run_dir / f"{name}.sp", f"model bench, {block}", header, netlist,
                 BENCH / f"{name}.sp", reach)
        simulate(run_dir, name, f"{name}.txt")
        line, extent = block_fit(run_dir / f"{name}.txt", vdd)
        alphas.append(line.slope)
        betas.append(line.intercept)
        label = block.removeprefix("stage")
        figures += [(f"alpha_{label}", line.slope), (f"beta_{label}_ps", line.intercept / PS),
                    (f"range_{label}_ps", extent / PS)]

    # the chain reference is the gain row's own deck and measurement
    top_deck(run_dir / "model_chain.sp", "model bench, chain reference", header, netlist,
             BENCH / "sweep.sp")
    log = simulate(run_dir, "model_chain", "sweep.txt")
    if not re.search(r"redefinition of \.subckt ta_stage1, ignored", log):
        raise MeasureError(f"{run_dir / 'model_chain.log'}: no sign that the netlist's ta_stage1 "
                           "took the place of the schematic")
    chain = dict(sweep(run_dir, vdd))

    model = run_model(vvp, alphas, betas)
    figures += [("model_gain", model["gain"]), ("chain_gain", chain["gain"]),
                ("gain_error_pct", gain_error_pct(model["gain"], chain["gain"])),
                ("model_offset_ps", model["offset_pattern_0_ps"]),
                ("model_rule_pattern", model["rule_pattern"]),
                ("model_rule_offset_ps", model["rule_offset_ps"]),
                ("model_smallest_pattern", model["smallest_pattern"]),
                ("model_smallest_offset_ps", model["smallest_offset_ps"])]
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        figures = bench(run_dir, header, netlist, supply())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
