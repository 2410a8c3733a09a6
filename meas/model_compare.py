"""Model figures held against the transistors' own."""

import math


def phase_ratio(ends_mv):
    """1 - K from the first three ramp ends after a step: (e2 - e1) / (e1 - e0)."""
    if len(ends_mv) < 3:
        raise ValueError(f"a phase ratio needs three ramp ends, got {len(ends_mv)}")
    first, second, third = (float(value) for value in ends_mv[:3])
    if not all(math.isfinite(value) for value in (first, second, third)):
        raise ValueError("a ramp end is not a number")
    if abs(second - first) < 1e-6:
        raise ValueError("the first phase after the step moved the ramp end by nothing")
    return (third - second) / (second - first)


def larger_difference(pairs):
    """Model less transistors for the pair that differs most, with its sign."""
    if not pairs:
        raise ValueError("no pairs to compare")
    differences = []
    for model, transistors in pairs:
        difference = float(model) - float(transistors)
        if not math.isfinite(difference):
            raise ValueError(f"cannot compare {model} with {transistors}")
        differences.append(difference)
    return max(differences, key=abs)
