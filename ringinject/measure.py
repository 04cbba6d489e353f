"""Waveform measurements for the benches"""

import numpy as np

EDGES = ("rise", "fall", "both")
SENSES = ("max", "min", "abs")


def _series(name, values, minimum=0):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _increasing(name, values, minimum=0):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(time, value, name="value"):
    time = _increasing("time", time, 2)
    value = _series(name, value, 2)
    if value.size != time.size:
        raise ValueError(f"time holds {time.size} points and {name} {value.size}")
    return time, value


def _number(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def crossings(time, value, level, edge="both"):
    """Times at which value passes level, interpolated linearly between samples

    edge is "rise", "fall" or "both". A sample exactly at the level counts as
    high, so a waveform that touches the level from below gives a rise and a
    fall at that sample, and one that touches it from above gives neither.
    """
    time, value = _waveform(time, value)
    level = _number("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")

    # find the segments that pass the level
    high = value >= level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    # interpolate within each segment
    start, stop = value[index], value[index + 1]
    step = time[index + 1] - time[index]
    return time[index] + step * (level - start) / (stop - start)


def frequency(edges):
    """Mean frequency of a list of edges of one kind, from the first to the last"""
    edges = _increasing("edges", edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(edges):
    """Time from each edge to the next"""
    return np.diff(_increasing("edges", edges, 2))


def duty_cycle(time, value, level):
    """Share of time above level, over the whole periods from the first rise to the last"""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges through {level}, so no whole period")

    # pair each rise with the fall after it
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return high.sum() / (rises[-1] - rises[0])


def transition_times(time, value, low, high, edge):
    """Rise or fall time of every full transition between the levels low and high

    A rise runs from the crossing of low upwards to the next crossing of high
    upwards, and counts only if the waveform does not fall back through low in
    between. A fall is the mirror image. Pass absolute levels (for a 20 to 80 %
    edge, 0.2 vdd and 0.8 vdd).
    """
    time, value = _waveform(time, value)
    low = _number("low", low)
    high = _number("high", high)
    if not low < high:
        raise ValueError(f"low ({low}) must lie below high ({high})")
    if edge == "rise":
        starts = crossings(time, value, low, "rise")
        ends = crossings(time, value, high, "rise")
        returns = crossings(time, value, low, "fall")
    elif edge == "fall":
        starts = crossings(time, value, high, "fall")
        ends = crossings(time, value, low, "fall")
        returns = crossings(time, value, high, "rise")
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # keep starts reaching the far level before turning back
    end = np.append(ends, np.inf)[np.searchsorted(ends, starts, side="right")]
    turn = np.append(returns, np.inf)[np.searchsorted(returns, starts, side="right")]
    full = np.isfinite(end) & (end < turn)
    return end[full] - starts[full]


def edge_time_error(edges, period=None):
    """Deviation of each edge from an ideal clock, positive when the edge is late

    edges must be consecutive edges of one kind, one a period. Without a period
    the ideal clock is the least-squares straight line through the edges (at
    least 3 edges). With a period only the offset is fitted, so the errors have
    zero mean (at least 2 edges).
    """
    if period is None:
        edges = _increasing("edges", edges, 3)
        index = np.arange(edges.size)
        relative = edges - edges[0]
        slope, intercept = np.polyfit(index, relative, 1)
        return relative - (intercept + slope * index)

    period = _positive("period", period)
    edges = _increasing("edges", edges, 2)
    offset = edges - edges[0] - period * np.arange(edges.size)
    return offset - offset.mean()


def spur_dbc(edges, fref, f0=None):
    """Reference spur of a clock from its edge times, in dBc

    The edges (one kind, one a period) are cut to a whole number of reference
    cycles M from the first edge, so K edges with K close to M f/fref, where f is
    their mean frequency. The ideal clock is the line through edge 0 and edge K,
    which leaves a periodic error x[k] exactly periodic. The spur is the
    phase-modulation sideband of the fref component of x:

        X = (2 / K) |sum x[k] exp(-2j pi M k / K)|,   spur = 20 log10(pi f0 X)

    with f0 the carrier (by default f). A sawtooth of size e per reference cycle
    gives about 20 log10(f0 e). Fewer than 2 whole reference cycles raise.
    """
    edges = _increasing("edges", edges, 3)
    fref = _positive("fref", fref)
    rate = frequency(edges)
    f0 = rate if f0 is None else _positive("f0", f0)

    # trim to whole reference cycles
    cycles = int(np.floor((edges[-1] - edges[0]) * fref + 0.5 * fref / rate))
    count = int(np.rint(cycles * rate / fref))
    if count >= edges.size:
        cycles -= 1
        count = int(np.rint(cycles * rate / fref))
    if cycles < 2:
        raise ValueError(f"edges span {cycles} whole reference cycles, at least 2 are needed")

    # take the error against the line through edge 0 and edge K
    index = np.arange(count)
    period = (edges[count] - edges[0]) / count
    error = edges[:count] - edges[0] - period * index

    # pick the fref component
    amplitude = 2 / count * abs(np.sum(error * np.exp(-2j * np.pi * cycles * index / count)))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.pi * f0 * amplitude)


def mean_power(time, current, vdd, start, stop):
    """Mean power in watts delivered by a supply between start and stop

    current is the branch current of the ngspice voltage source of value vdd.
    ngspice gives a negative current for a source that delivers power, so the
    result is -vdd times the time-weighted mean current, and comes out positive
    for a supply that feeds the circuit.
    """
    time, current = _waveform(time, current, "current")
    vdd = _positive("vdd", vdd)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} is empty or outside the run "
                         f"({time[0]} to {time[-1]})")

    # integrate the current over the window
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, current)
    charge = np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)
    return -vdd * charge / (stop - start)


def lock_tail(codes, fine, lo, hi, fine_tolerance=2, min_cycles=16):
    """Locked state from the TDC codes and fine codes of each reference cycle

    The tail is the longest run of cycles at the end in which every TDC code lies
    within [lo, hi] and every fine code lies within fine_tolerance of the median
    fine code of that run. Returns (locked, tail_cycles, settle_index), where
    locked means at least min_cycles cycles in the tail and settle_index is the
    first cycle of the tail (len(codes) when the tail is empty).
    """
    codes = _series("codes", codes, 1)
    fine = _series("fine", fine, 1)
    if codes.size != fine.size:
        raise ValueError(f"{codes.size} TDC codes against {fine.size} fine codes")
    if lo > hi:
        raise ValueError(f"lo ({lo}) lies above hi ({hi})")
    if fine_tolerance < 0 or min_cycles < 1:
        raise ValueError("fine_tolerance must be at least 0 and min_cycles at least 1")

    # find the trailing run of codes in range
    outside = np.flatnonzero((codes < lo) | (codes > hi))
    first = outside[-1] + 1 if outside.size else 0

    # take the earliest start whose fine codes stay near their median
    settle = codes.size
    for start in range(first, codes.size):
        tail = fine[start:]
        if np.all(np.abs(tail - np.median(tail)) <= fine_tolerance):
            settle = start
            break

    cycles = codes.size - settle
    return bool(cycles >= min_cycles), cycles, settle


def injection_errors(p5_rise, pulse_rise, p1_fall, period=None):
    """Timing error e = t_nat - t0 of each injection, in seconds, in the order of pulse_rise

    Inputs are crossing times through vdd/2 of p5 rising, the injection pulse
    rising (t0) and p1 falling. period is the ring period, by default the median
    spacing of the p5 rises.

    A p5 rise is free-running when no pulse rise lies within one period of it on
    either side. Its own delay is the time to the next p1 fall, used only when
    that fall comes within half a period. For each injection the delay d is the
    median own delay of the free-running p5 rises since the previous pulse rise
    (from the start of the run for the first pulse), or, when there are none,
    of those up to the next pulse rise. A p5 rise after t0 may already have been
    moved by the pulse, so the natural rises are the last p5 rise before t0 and
    that rise plus one period. The injection is paired with the natural rise
    whose fall p5 + d lies nearest t0, and e = p5 + d - t0, so e is positive
    when the ring is slow. An injection without a free-running cycle on either
    side, without a p5 rise before it, or without a natural fall within half a
    period, raises.
    """
    p5_rise = _increasing("p5_rise", p5_rise, 2)
    pulse_rise = _increasing("pulse_rise", pulse_rise, 1)
    p1_fall = _increasing("p1_fall", p1_fall, 1)
    if period is None:
        period = np.median(np.diff(p5_rise))
    period = _positive("period", period)

    # mark p5 rises far from every pulse
    after = np.searchsorted(pulse_rise, p5_rise)
    previous = np.append(-np.inf, pulse_rise)[after]
    following = np.append(pulse_rise, np.inf)[after]
    free = (p5_rise - previous >= period) & (following - p5_rise >= period)

    # measure the own delay of those cycles
    next_fall = np.append(p1_fall, np.inf)[np.searchsorted(p1_fall, p5_rise, side="right")]
    delay = next_fall - p5_rise
    usable = free & (delay < period / 2)

    errors = []
    bounds = np.concatenate([[-np.inf], pulse_rise, [np.inf]])
    for m, t0 in enumerate(pulse_rise):
        # estimate the delay next to this injection
        before = usable & (p5_rise >= bounds[m]) & (p5_rise < t0)
        behind = usable & (p5_rise >= t0) & (p5_rise < bounds[m + 2])
        chosen = before if before.any() else behind
        if not chosen.any():
            raise ValueError(f"no free-running cycle next to the injection at {t0:.6e} s")
        earlier = p5_rise[p5_rise < t0]
        if earlier.size == 0:
            raise ValueError(f"no p5 rise before the injection at {t0:.6e} s")
        natural = earlier[-1] + np.array([0.0, period]) + np.median(delay[chosen])

        # pair the nearest natural fall
        error = natural[np.argmin(np.abs(natural - t0))] - t0
        if abs(error) > period / 2:
            raise ValueError(f"no p5 rise within half a period of the injection at {t0:.6e} s")
        errors.append(error)
    return np.array(errors)


def worst(values, sense):
    """Worst of values: the largest ("max"), the smallest ("min") or the largest magnitude
    with its sign ("abs")"""
    values = _series("values", values, 1)
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    if sense == "abs":
        return float(values[np.argmax(np.abs(values))])
    raise ValueError(f"sense must be one of {SENSES}, not {sense!r}")


def _fourier(time, value, frequencies):
    """Fourier integral of the piecewise-linear waveform through the samples, at each frequency"""
    result = []
    for frequency in frequencies:
        omega = 2 * np.pi * frequency
        step = np.diff(time)
        slope = np.diff(value) / step

        # integrate each segment exactly: the boundary terms cancel between segments
        turn = np.exp(-1j * omega * time)
        ends = 1j / omega * (value[-1] * turn[-1] - value[0] * turn[0])
        angle = omega * step
        change = turn[:-1] * (-2 * np.sin(angle / 2) ** 2 - 1j * np.sin(angle))
        result.append(ends + np.sum(slope * change) / omega ** 2)
    return np.array(result)


def sidebands_dbc(time, value, fref, ndiv, start, cycles):
    """Lower and upper reference sidebands of a locked clock waveform, in dBc

    The waveform is taken as piecewise linear between its samples and cut to
    cycles whole reference cycles from start. Its Fourier integral over that
    window is taken exactly at the carrier ndiv fref and at (ndiv - 1) fref and
    (ndiv + 1) fref, which are whole multiples of the window's inverse, so a
    locked clock leaks nothing between them. Each sideband is given against the
    carrier. Unlike an estimate from the edge times, this keeps the amplitude
    modulation and both edges of the clock, which can make the sidebands unequal.
    """
    time, value = _waveform(time, value)
    fref = _positive("fref", fref)
    start = _number("start", start)
    if int(ndiv) != ndiv or ndiv < 2:
        raise ValueError(f"ndiv must be a whole number of at least 2, not {ndiv}")
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, not {cycles}")
    stop = start + cycles / fref
    if not (time[0] <= start and stop <= time[-1]):
        raise ValueError(f"window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")

    # cut the waveform to the window
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)

    # compare the sidebands with the carrier
    lower, carrier, upper = np.abs(_fourier(grid - start, samples,
                                            np.array([ndiv - 1, ndiv, ndiv + 1]) * fref))
    if carrier == 0:
        raise ValueError("the waveform has no carrier at ndiv fref")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(lower / carrier), 20 * np.log10(upper / carrier)


def step_error_pct(measured, model, step):
    """Largest difference between two step responses over the step size, in percent

    measured and model hold the deviation of the same quantity (e in ps) in the
    same cycles after the same step, each against its own level before the step.
    """
    measured = _series("measured", measured, 1)
    model = _series("model", model, 1)
    if measured.size != model.size:
        raise ValueError(f"{measured.size} measured cycles against {model.size} of the model")
    step = _number("step", step)
    if step == 0:
        raise ValueError("step is zero")
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)


def dither_means(codes, period=8):
    """Mean TDC reading over each whole dither period, from the first reading"""
    codes = _series("codes", codes, 1)
    if int(period) != period or period < 1:
        raise ValueError(f"period must be a whole number of at least 1, not {period}")
    whole = codes.size // int(period)
    if whole == 0:
        raise ValueError(f"{codes.size} readings hold no whole dither period of {period}")
    return codes[:whole * int(period)].reshape(whole, int(period)).mean(axis=1)


def settled_index(codes, low, high, period=8):
    """First reading from which the mean over every run of period readings lies in [low, high]

    Returns len(codes) when even the last run of period readings lies outside.
    """
    codes = _series("codes", codes, 1)
    if int(period) != period or period < 1:
        raise ValueError(f"period must be a whole number of at least 1, not {period}")
    if low > high:
        raise ValueError(f"low ({low}) lies above high ({high})")
    period = int(period)
    if codes.size < period:
        raise ValueError(f"{codes.size} readings hold no run of {period}")

    # find the last run outside the window
    means = np.convolve(codes, np.ones(period) / period, mode="valid")
    outside = np.flatnonzero((means < low - 1e-9) | (means > high + 1e-9))
    if outside.size == 0:
        return 0
    if outside[-1] == means.size - 1:
        return codes.size
    return int(outside[-1] + 1)
