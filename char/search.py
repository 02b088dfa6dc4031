"""Searches for the least time at which a run still passes."""

from session import CharError


def least_passing(passes, low, high, resolution):
    """The least value above low at which passes() holds, to within resolution, by bisection.
    passes(high) is known to hold and passes(low) not to."""
    if not resolution > 0 or not low < high:
        raise CharError(f"no interval to search between {low:.4g} and {high:.4g}")
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def least_by_margin(evaluate, low, high, low_margin, high_margin, resolution, baseline=None):
    """The least value above low at which a run passes, to within resolution.

    evaluate(x) gives (passes, margin), where the margin is a continuous measure that is
    positive on failing runs and at most zero on passing ones, or None where a run has no
    such measure (it ended at the wrong level). low is known to fail and high to pass.

    Where both ends have a margin the next trial is the zero of the line through them
    (regula falsi, with the Illinois halving of a stale end). A push-out grows like
    1 / (x - x0) towards the knee, and the runs just short of it often end at the wrong
    level, so where only passing runs have a margin, and the margin far from the knee
    (baseline) is known, the trial is the zero of that curve through the two passing runs
    nearest the knee. Otherwise, or where the bracket has not halved in two trials, it is
    the middle. Each trial keeps half a resolution from either end, so the bracket closes."""
    if not resolution > 0 or not low < high:
        raise CharError(f"no interval to search between {low:.4g} and {high:.4g}")
    stale = None
    passing = [] if high_margin is None else [(high, high_margin)]
    widths = [high - low]
    while high - low > resolution:
        trial = None
        if low_margin is not None and high_margin is not None and low_margin > 0 >= high_margin:
            trial = high - high_margin * (high - low) / (high_margin - low_margin)
        elif baseline is not None and len(passing) >= 2:
            trial = push_out_zero(sorted(passing)[:2], baseline)
        if trial is None or not low <= trial <= high \
                or (len(widths) > 2 and high - low > widths[-3] / 2):
            trial = (low + high) / 2
        trial = min(max(trial, low + resolution / 2), high - resolution / 2)
        passed, margin = evaluate(trial)
        if passed:
            high, high_margin = trial, margin
            if margin is not None:
                passing.append((trial, margin))
            if stale == "high" and low_margin is not None:
                low_margin /= 2
            stale = "high"
        else:
            low, low_margin = trial, margin
            if stale == "low" and high_margin is not None:
                high_margin /= 2
            stale = "low"
        widths.append(high - low)
    return high


def push_out_zero(points, baseline):
    """Where margin = baseline + b / (x - x0) through two points crosses zero, or None."""
    (near, near_margin), (far, far_margin) = points
    rise_near, rise_far = near_margin - baseline, far_margin - baseline
    if not rise_near > rise_far > 0 or baseline >= 0:
        return None
    knee = (rise_near * near - rise_far * far) / (rise_near - rise_far)
    return knee + rise_near * (near - knee) / -baseline


def bracket(evaluate, guess, width, low_limit, high_limit, high_limit_margin,
            low_limit_fails=True):
    """A failing and a passing value around guess, width apart, widened by doubling until
    found. The guess itself is tried first, then one width above or below it.

    The limits are the search's own: high_limit is known to pass with high_limit_margin,
    and low_limit is known to fail unless low_limit_fails is False (a floor), in which case
    it is tried. Returns (low, high, low_margin, high_margin), or (None, low_limit, None,
    margin) when the floor itself passes."""
    if not width > 0 or not low_limit < high_limit:
        raise CharError(f"no bracket between {low_limit:.4g} and {high_limit:.4g}")
    guess = min(max(guess, low_limit), high_limit)
    low = low_margin = high = high_margin = None
    if guess < high_limit and (guess > low_limit or not low_limit_fails):
        passed, margin = evaluate(guess)
        if passed:
            high, high_margin = guess, margin
        else:
            low, low_margin = guess, margin
    elif guess >= high_limit:
        high, high_margin = high_limit, high_limit_margin
    else:
        low = low_limit

    # upward until a run passes
    if high is None:
        trial = low
        while True:
            trial += width
            if trial >= high_limit:
                high, high_margin = high_limit, high_limit_margin
                break
            passed, margin = evaluate(trial)
            if passed:
                high, high_margin = trial, margin
                break
            low, low_margin = trial, margin
            width *= 2

    # downward until a run fails
    if low is None:
        trial = high
        while True:
            trial -= width
            if trial <= low_limit:
                trial = low_limit
                if low_limit_fails:
                    low, low_margin = low_limit, None
                    break
            passed, margin = evaluate(trial)
            if not passed:
                low, low_margin = trial, margin
                break
            high, high_margin = trial, margin
            if trial == low_limit:
                return None, low_limit, None, margin
            width *= 2
    return low, high, low_margin, high_margin


def greatest(tables):
    """Point by point, the greatest of several equal-shaped tables (lists or lists of lists)."""
    if not tables:
        raise CharError("no side state to take a constraint from")
    first = tables[0]
    if any(isinstance(row, list) for row in first):
        if any(len(table) != len(first) for table in tables):
            raise CharError("side states have unequal constraint tables")
        return [greatest([table[i] for table in tables]) for i in range(len(first))]
    if any(len(table) != len(first) or any(isinstance(value, list) for value in table)
           for table in tables):
        raise CharError("side states have unequal constraint tables")
    return [max(values) for values in zip(*tables)]
