"""The bisection that the margin searches and the constraint characterisation share."""


def boundary(holds, good, bad, steps):
    """The last value found to hold, after steps halvings of the span between good, where holds is true, and bad,
    where it is not."""
    for _ in range(steps):
        middle = (good + bad) / 2
        if holds(middle):
            good = middle
        else:
            bad = middle
    return good
