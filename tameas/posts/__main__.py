import sys

from .. import MeasureError
from . import arbiter, mismatch, noise, power, quiet, runt, stage1, sweep, sweep_wide, trim
from .common import check, main as run

BENCHES = {"sweep": sweep.sweep, "sweep_wide": sweep_wide.sweep_wide, "power": power.power,
           "mismatch": mismatch.mismatch, "arbiter": arbiter.arbiter, "trim": trim.trim,
           "runt": runt.runt, "noise": noise.noise, "stage1": stage1.stage1, "quiet": quiet.quiet}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else ""
    if name in BENCHES:
        return run(name, BENCHES[name], argv[1:])
    try:
        if name != "check":
            raise MeasureError(
                f"usage: python3 -m tameas.posts {{{','.join(BENCHES)}}} | check FILE [VDD]")
        check(argv[1:])
    except MeasureError as error:
        print(f"post {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
