import math
import re
import sys

from .. import MeasureError
from ..arbiter import read_steps, switching_point
from ..edges import Edges
from ..stages import STAGES
from ..waves import read_waves
from .common import PS, main, note


def search_runs(run_dir):
    log = run_dir / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no log, so the number of search runs is unknown")
    found = re.findall(r"^\s*search_runs\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} search_runs lines, expected 1")
    try:
        runs = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: search_runs = {found[0]!r} is not a number") from None
    if not math.isfinite(runs) or runs != int(runs) or runs < 2:
        raise MeasureError(f"{log}: search_runs = {found[0]} is not a count of 2 or more")
    return int(runs)


def arbiter(run_dir, vdd):
    """Offset of each stage's arbiter copy, the input difference where it turns from b to a."""
    columns = {k: [f"copy{k}a", f"copy{k}b", f"copy{k}_af", f"copy{k}_bf"]
               for k in range(1, STAGES + 1)}
    runs = []
    for number in range(1, search_runs(run_dir) + 1):
        waves = read_waves(run_dir / f"arbiter_{number}.txt")
        waves.require([name for names in columns.values() for name in names])
        runs.append(Edges(waves, vdd))

    # a copy whose offset lies outside the search is printed as nan, so the others still report
    offsets, resolutions = [], []
    for k, names in columns.items():
        steps = [step for edges in runs for step in read_steps(edges, *names)]
        try:
            switch = switching_point(steps, origin=f"{run_dir}: arbiter copy of stage {k}")
            offsets.append((f"arbiter_offset_{k}_ps", switch.offset / PS))
            resolutions.append((f"arbiter_resolution_{k}_ps", switch.resolution / PS))
        except MeasureError as error:
            note(str(error))
            offsets.append((f"arbiter_offset_{k}_ps", math.nan))
            resolutions.append((f"arbiter_resolution_{k}_ps", math.nan))
    return offsets + resolutions


if __name__ == "__main__":
    sys.exit(main("arbiter", arbiter))
