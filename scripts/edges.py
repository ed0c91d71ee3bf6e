"""Edge times and delays from ngspice wrdata tables."""

import math


class WaveformError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) for value in values):
            raise WaveformError(f"{path}:{number}: nan")
        for name, value in zip(names, values):
            columns[name].append(value)
    # co-simulation writes a time stamp twice where an event lands on a time point, so only a step back fails
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time steps back")
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower() or key.lower() == f"v({name.lower()})":
            return table[key]
    raise WaveformError(f"no waveform {name}")


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def delays(reference, delayed, nominal):
    """For each reference edge, the delayed edge nearest to reference + nominal, minus the reference.

    A reference edge without a delayed edge within half of nominal is left out.
    """
    result = []
    for start in reference:
        target = start + nominal
        nearest = min(delayed, key=lambda edge: abs(edge - target), default=None)
        if nearest is not None and abs(nearest - target) < nominal / 2:
            result.append((start, nearest - start))
    return result


def mean(values):
    values = list(values)
    if not values:
        raise WaveformError("nothing to average")
    return sum(values) / len(values)


def settling_time(times, errors, settled):
    """Time from the first sample until errors - settled first falls to 1/e of its first value, interpolated.

    times and errors are one sample a cycle (for example line-end errors against their input edges), and
    settled is the value the run settles to.
    """
    if len(times) != len(errors) or len(times) < 2:
        raise WaveformError("too few samples for a settling time")
    start = errors[0] - settled
    if start == 0:
        raise WaveformError("the run starts settled")
    target = abs(start) / math.e
    for index in range(1, len(errors)):
        before, after = (errors[index - 1] - settled) / start, (errors[index] - settled) / start
        if after <= 1 / math.e:
            share = (before - 1 / math.e) / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1]) - times[0]
    raise WaveformError(f"the error never came within {target:.3g} of its settled value")
