import numpy as np


class DecisionError(ValueError):
    pass


class EdgeError(DecisionError):
    pass


def decision(level, vdd):
    """A comparator output as True (high) or False (low); a level between the rails is an error."""
    level = float(level)
    if not np.isfinite(level):
        raise DecisionError(f"output level {level} is not finite")
    if level > 0.7 * vdd:
        return True
    if level < 0.3 * vdd:
        return False
    raise DecisionError(f"output level {level:.3f} V is neither high nor low at vdd = {vdd} V")


def search(decide, low, high, steps):
    """Thresholds of several comparators at once, by bisection.

    decide(inputs) returns, for each input, True when that comparator's output
    is high, which means the input lies above its threshold. Each comparator
    has its own window [low, high]. After the given number of steps every
    window has shrunk by 2**steps, and its middle is returned.
    """
    low = np.array(low, dtype=float, ndmin=1)
    high = np.array(high, dtype=float, ndmin=1)
    if low.shape != high.shape or np.any(high <= low):
        raise ValueError("each window needs low < high")
    for _ in range(steps):
        middle = (low + high) / 2
        answer = decide(middle.copy())
        if answer is None:
            raise DecisionError("no decisions returned")
        answer = np.asarray(answer)
        if answer.shape != middle.shape or answer.dtype != bool:
            raise DecisionError(f"expected {middle.size} booleans, got {answer!r}")
        high = np.where(answer, middle, high)
        low = np.where(answer, low, middle)
    return (low + high) / 2


def worst_error(measured, ideal):
    """Index and size of the largest |measured - ideal|, and every signed error."""
    errors = np.asarray(measured, dtype=float) - np.asarray(ideal, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise DecisionError(f"thresholds not all measured: {measured!r}")
    index = int(np.argmax(np.abs(errors)))
    return index, float(abs(errors[index])), errors


def cycle_decisions(times, outputs, read_times, vdd):
    """Decision of comparator j read at read_times[j], from one multi-cycle record.

    outputs[j] is the OUT waveform of comparator j on the common time axis.
    A read time outside the record, or a record that is not increasing in
    time, is an error rather than an extrapolation.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise DecisionError("time axis missing, garbled or not increasing")
    if len(outputs) != len(read_times):
        raise DecisionError(f"{len(outputs)} outputs against {len(read_times)} read times")
    answer = []
    for output, instant in zip(outputs, read_times):
        output = np.asarray(output, dtype=float)
        if output.shape != times.shape:
            raise DecisionError(f"output of {output.size} points on a time axis of {times.size}")
        if not times[0] <= instant <= times[-1]:
            raise DecisionError(f"read time {instant:.4g} s outside the record")
        answer.append(decision(np.interp(instant, times, output), vdd))
    return np.array(answer)


def refine(decide, found, window, steps, tries=1):
    """Thresholds searched again within found +- window.

    A threshold that ends in an outer bin may lie outside the window. The
    search is then repeated with the window doubled and one step more, so the
    bin stays the same, and after the last try it is an error rather than a figure.
    """
    for _ in range(tries - 1):
        try:
            return refine(decide, found, window, steps)
        except EdgeError:
            window, steps = 2 * window, steps + 1
    found = np.array(found, dtype=float, ndmin=1)
    if window <= 0:
        raise ValueError("window must be positive")
    refined = search(decide, found - window, found + window, steps)
    margin = window - window / 2 ** steps
    outside = np.abs(refined - found) >= margin - 1e-9
    if np.any(outside):
        raise EdgeError(f"thresholds {np.flatnonzero(outside).tolist()} reach the edge of the +-{window} mV window")
    return refined
