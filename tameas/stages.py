from collections import namedtuple
from dataclasses import dataclass
from functools import reduce
from operator import xor

from . import MeasureError
from .edges import line_pair
from .fit import line_fit

STAGES = 4
ELIGIBLE_BETA = 4e-12


def stage_input(k):
    return f"n{k - 1}"


def stage_output(k):
    return f"n{k}"


def core_lines(k):
    """The core input nets of stage k, placed by the deck through the chain."""
    return f"xchain.xs{k}.core_a", f"xchain.xs{k}.core_b"


def core_columns(stages=STAGES):
    return [name for k in range(1, stages + 1) for name in core_lines(k)]


def boundary_columns(stages=STAGES):
    stems = ["in", *(f"n{k}" for k in range(stages + 1)), "out"]
    return [name for stem in stems for name in line_pair(stem)]


def stage_fit(pulses, k):
    """Slope and intercept (alpha, output-referred beta) of stage k over the pulses."""
    return line_fit([pulse.dt(stage_input(k)) for pulse in pulses],
                    [pulse.dt(stage_output(k)) for pulse in pulses])


def stage_fits(pulses, stages=STAGES):
    return [stage_fit(pulses, k) for k in range(1, stages + 1)]


def chain_fit(pulses):
    return line_fit([pulse.dt("in") for pulse in pulses], [pulse.dt("out") for pulse in pulses])


def input_range(pulses, k):
    return max(abs(pulse.dt(stage_input(k))) for pulse in pulses)


def resolve_latency(pulse, k):
    """From the later input edge of stage k to its earlier output edge."""
    later = max(pulse.time(name) for name in line_pair(stage_input(k)))
    earlier = min(pulse.time(name) for name in line_pair(stage_output(k)))
    latency = earlier - later
    if latency <= 0:
        raise MeasureError(
            f"{pulse.origin}: {pulse.label}: stage {k} output edge comes "
            f"{-latency * 1e12:.1f} ps before its input edge")
    return latency


def width_ratio(edges, pulse, k):
    """Shorter high time of the two stage-k input lines over that stage's resolve latency."""
    high = min(edges.fall_after(pulse, name) - pulse.time(name)
               for name in line_pair(stage_input(k)))
    return high / resolve_latency(pulse, k)


def crossbar_skew(pulse, k, crossed=False):
    """Time difference that stage k's crossbar pair in use adds at its core input.

    A crossed pair carries line a to core b, so the core sees the input difference negated
    and the skew is what remains of the core difference after adding the input back.
    """
    a, b = core_lines(k)
    core = pulse.time(b) - pulse.time(a)
    ahead = pulse.dt(stage_input(k))
    return core + ahead if crossed else core - ahead


def cascade(alphas, betas, twists, dt_in=0.0):
    """Chain output for one input, each stage giving s*alpha*dT + beta."""
    dt = dt_in
    for alpha, beta, twist in zip(alphas, betas, twists, strict=True):
        dt = alpha * (-dt if twist else dt) + beta
    return dt


def twist_rule(polarities):
    """Twists that alternate the signs of the output-referred stage offsets.

    Stage 1 takes the parity of the others so that the product of signs, and with it
    the sign of the gain, stays positive.
    """
    p = [int(bool(value)) for value in polarities]
    twists = [0] + [1 - (p[k - 1] ^ p[k]) for k in range(1, len(p))]
    twists[0] = reduce(xor, twists[1:], 0)
    return twists


@dataclass(frozen=True)
class Read:
    a_first: bool
    b_first: bool

    @property
    def undecided(self):
        return self.a_first == self.b_first

    @property
    def polarity(self):
        return int(self.a_first and not self.b_first)

    @property
    def code(self):
        return -1 if self.undecided else self.polarity


def read_arbiters(waves, vdd, stages=STAGES):
    """Arbiter outputs at the end of a test-mode run."""
    level = vdd / 2
    return [Read(waves.final(f"af{k}") > level, waves.final(f"bf{k}") > level)
            for k in range(1, stages + 1)]


Score = namedtuple("Score", "eligible matches misreads margin")


def polarity_score(betas, reads, threshold=ELIGIBLE_BETA):
    """Matches of the read polarity against the sign of beta.

    Only stages with |beta| above the threshold are eligible. An undecided read never
    matches, because an eligible stage must resolve. Misreads count every stage.
    """
    eligible = matches = misreads = 0
    for beta, read in zip(betas, reads, strict=True):
        right = not read.undecided and read.polarity == (beta > 0)
        misreads += not right
        if abs(beta) > threshold:
            eligible += 1
            matches += right
    return Score(eligible, matches, misreads, matches - 0.95 * eligible)


def differences_in_test_mode(edges, trigger="test_edge", stages=STAGES):
    """Each stage's own output time difference at the first test edge.

    In test mode every stage input is shorted to its own test edge driver, so the first
    rising edge of each output line while the test edge is high gives that stage's offset.
    """
    waves = edges.waves
    rises, falls = edges.rising(trigger), edges.falling(trigger)
    if not len(rises):
        raise MeasureError(f"{waves.path}: no rising edge on {trigger}")
    start = rises[0]
    later = falls[falls > start]
    end = later[0] if len(later) else waves.time[-1]

    differences = []
    for k in range(1, stages + 1):
        times = []
        for name in line_pair(stage_output(k)):
            found = edges.rising(name)
            found = found[(found > start) & (found < end)]
            if not len(found):
                raise MeasureError(
                    f"{waves.path}: no rising edge on {name} while the first test edge is high "
                    f"({start * 1e9:.3f} to {end * 1e9:.3f} ns)")
            times.append(found[0])
        differences.append(float(times[1] - times[0]))
    return differences


TrimScore = namedtuple("TrimScore", "eligible read_misses rule twist_misses total")


def trim_misses(differences, polarities, undecided, twists, threshold=ELIGIBLE_BETA):
    """Stages that the trim got wrong.

    A read miss is a stage whose test-mode difference exceeds the threshold in magnitude
    while its polarity disagrees with the sign or is undecided. A twist miss is an applied
    twist line that differs from the rule on the sequencer's own polarity bits.
    """
    rule = twist_rule(polarities)
    eligible = [abs(dt) > threshold for dt in differences]
    read = [int(chosen and (bool(tie) or bool(p) != (dt > 0)))
            for dt, p, tie, chosen in zip(differences, polarities, undecided, eligible, strict=True)]
    twist = [int(bool(applied) != bool(wanted)) for applied, wanted in zip(twists, rule, strict=True)]
    return TrimScore(eligible, read, rule, twist, sum(read) + sum(twist))
