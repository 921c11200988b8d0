from dataclasses import dataclass

from . import MeasureError


@dataclass(frozen=True)
class Step:
    dt: float
    decision: str | None


@dataclass(frozen=True)
class Switch:
    offset: float
    resolution: float
    steps: list


def read_steps(edges, line_a, line_b, a_first, b_first):
    """Time difference t(b) - t(a) at the arbiter pins and its decision, one step a pulse of line a.

    A pulse reads 'a' when only a_first rises in it, 'b' when only b_first does, and None
    when neither or both do.
    """
    pulses = edges.pulses([line_b, a_first, b_first], source=line_a)
    steps = []
    for pulse in pulses:
        dt = pulse.time(line_b) - pulse.time(line_a)
        won_a, won_b = pulse.has(a_first), pulse.has(b_first)
        decision = "a" if won_a and not won_b else "b" if won_b and not won_a else None
        steps.append(Step(dt, decision))
    return steps


def switching_point(steps, origin=""):
    """Time difference at which the decision changes from b to a.

    The offset is the midpoint between the largest difference read as b and the smallest
    read as a, so it is good to half a step. Every b must lie below every a.
    """
    ordered = sorted(steps, key=lambda step: step.dt)
    b_side = [step.dt for step in ordered if step.decision == "b"]
    a_side = [step.dt for step in ordered if step.decision == "a"]
    if not a_side or not b_side:
        seen = "a" if a_side else "b" if b_side else "undecided"
        raise MeasureError(
            f"{origin}: every read from {ordered[0].dt * 1e12:+.3f} to "
            f"{ordered[-1].dt * 1e12:+.3f} ps is {seen}, so the search misses the switching point")
    if max(b_side) > min(a_side):
        raise MeasureError(
            f"{origin}: read b at {max(b_side) * 1e12:+.3f} ps above a read of a at "
            f"{min(a_side) * 1e12:+.3f} ps, so the decisions do not switch once")
    last_b, first_a = max(b_side), min(a_side)
    return Switch((last_b + first_a) / 2, first_a - last_b, ordered)
