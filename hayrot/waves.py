"""Waveforms written by the benches and the ADC's held samples."""

import numpy as np

from . import plan


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no header of vector names")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable data: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise ValueError(f"the bench wrote no vector {name}") from None


def sample_times(waves, start, stop):
    """Instants at which the ADC opens its switch, inside [start, stop)."""
    frame = plan.ADC_PERIODS * plan.CLOCK_PERIOD
    end = vector(waves, "time")[-1]
    first = int(np.ceil((start - plan.FIRST_EDGE - plan.ADC_TRACK_END) / frame))
    times = plan.FIRST_EDGE + plan.ADC_TRACK_END + frame * np.arange(max(first, 0), 10**7)
    times = times[(times >= start) & (times < stop)]
    # the value is read while held, well after the switch opened
    readable = times - plan.ADC_TRACK_END + plan.ADC_READ <= end
    return times[readable]


def held(waves, positive, negative, start, stop):
    """Differential held ADC samples in [start, stop), with their instants."""
    times = sample_times(waves, start, stop)
    if len(times) == 0:
        raise ValueError(f"no ADC sample between {start:g} and {stop:g} s")
    read_at = times - plan.ADC_TRACK_END + plan.ADC_READ
    time = vector(waves, "time")
    values = np.interp(read_at, time, vector(waves, positive)) - np.interp(read_at, time, vector(waves, negative))
    return times, values


def at(waves, positive, negative, times):
    """Differential value of two vectors at given instants."""
    time = vector(waves, "time")
    return np.interp(times, time, vector(waves, positive)) - np.interp(times, time, vector(waves, negative))
