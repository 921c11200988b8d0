import math
import sys

from ..noise import Contribution, band_noise, edge_at, total_jitter
from ..stages import STAGES, boundary_columns, stage_fits
from ..waves import read_waves
from .common import PS, expect_inputs, load, main, require_all


def noise(run_dir, vdd):
    path = run_dir / "noise_tran.txt"
    columns = boundary_columns()
    edges, pulses = load(path, vdd, columns + [f"win{k}" for k in range(1, STAGES + 1)])
    expect_inputs(pulses, [-2 * PS, 2 * PS], path)
    require_all(pulses, columns)
    alphas = [fit.slope for fit in stage_fits(pulses)]
    waves, first = edges.waves, pulses[0]

    def part(name, node, rising, gain):
        edge = edge_at(waves.time, waves[node], vdd, rising, first.start, origin=f"{path}: {node}")
        spectrum_path = run_dir / f"noise_{name}.txt"
        spectrum = read_waves(spectrum_path, scale="frequency")
        # an edge only sees noise faster than its own transition
        low = 1 / (2 * math.pi * edge.transition)
        rms = band_noise(spectrum.time, spectrum["onoise_spectrum"], low, spectrum.time[-1],
                         origin=str(spectrum_path))
        return Contribution(name, rms, edge.slew, gain)

    parts = [part("edge_in", "n0a", True, 1.0)]
    ahead = 1.0
    for k, alpha in enumerate(alphas, 1):
        ahead *= alpha
        parts += [part(f"latch{k}", f"win{k}", False, ahead), part(f"out{k}", f"n{k}a", True, ahead)]
    parts.append(part("edge_out", "out_a", True, ahead))

    figures = [("jitter_in_ps", total_jitter(parts) / PS)]
    figures += [(f"jitter_{part.name}_fs", part.jitter_in / 1e-15) for part in parts]
    figures += [(f"alpha_{k}", alpha) for k, alpha in enumerate(alphas, 1)]
    return figures


if __name__ == "__main__":
    sys.exit(main("noise", noise))
