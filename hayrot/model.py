"""Charge model of the filter with the transconductors' DC characteristics.

The array is stepped one clock period at a time. In period k, sampling
capacitor j sits on node (k - j) mod 5 of each side (CH1 to CH4, then the
reset), shares its charge with that node through its switch, and moves on. GIN
and GFB drive CH1 for the whole period; the common-mode loop holds the mean of
the two sides at RST. The ADC resets in period 0 of each frame of eight,
tracks CH4 in periods 1 to 4 and holds from then on. Voltages are taken from
RST.

The noise estimate runs the same charge equations, linearised, in the
frequency domain: the transconductors' current densities from .noise, and the
kT/C of every reset, transfer and level-shifter refresh, each carried to the
held samples and divided by the signal's gain.
"""

from dataclasses import dataclass, field

import numpy as np

from .charge import FRAME_PERIODS, PERIOD, RESET_PERIOD, TRACK_PERIODS
from .tones import fit_tones, gains

BOLTZMANN = 1.380649e-23
NODES = 4
SAMPLING = 5

# Terms of a polynomial transconductor, as powers of (input, CH1)
TERMS = tuple((i, j) for j in range(4) for i in range(6))


@dataclass(frozen=True)
class Polynomial:
    """Current into one side's CH1 from a transconductor given by its terms."""
    coefficients: tuple

    def current(self, drive, ch1):
        total = 0.0
        for (input_power, ch1_power), coefficient in zip(TERMS, self.coefficients):
            total = total + coefficient * drive**input_power * ch1**ch1_power
        return total

    def slope(self, variable):
        """First derivative at zero, 0 for the input and 1 for CH1."""
        wanted = (1, 0) if variable == 0 else (0, 1)
        return self.coefficients[TERMS.index(wanted)]


def linear(transconductance, conductance=0.0):
    coefficients = [0.0] * len(TERMS)
    coefficients[TERMS.index((1, 0))] = transconductance
    coefficients[TERMS.index((0, 1))] = conductance
    return Polynomial(tuple(coefficients))


def catmull_rom(position):
    """Weights of the four levels around a position, in steps from the level below it."""
    t = np.asarray(position, dtype=float)
    return ((-t**3 + 2 * t**2 - t) / 2, (3 * t**3 - 5 * t**2 + 2) / 2,
            (-3 * t**3 + 4 * t**2 + t) / 2, (t**3 - t**2) / 2)


@dataclass(frozen=True, eq=False)
class Characteristic:
    """Current into one side's CH1 from a transconductor, its DC sweep interpolated.

    The sweep is a grid, evenly spaced in the input and in CH1, through the
    operating point. Between levels the current is a Catmull-Rom cubic in each
    direction, whose slope at a level is the central difference across it, so
    the slopes at the operating point are those of the points either side.
    """
    drive: np.ndarray       # input levels, rising
    ch1: np.ndarray         # CH1 levels, rising
    currents: np.ndarray    # by input level, then CH1 level
    padded: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        # The grid with one more level each side, for the cells at its edges
        object.__setattr__(self, "padded", extended(extended(self.currents, 0), 1))

    def current(self, drive, ch1):
        # Beyond the sweep the current goes on along the edge's slope. Only a
        # faulty part gets there (a planted GIN fault drove CH4 past 0.5 V).
        drive, ch1 = np.asarray(drive, dtype=float), np.asarray(ch1, dtype=float)
        held = [np.clip(value, levels[0], levels[-1]) for value, levels in ((drive, self.drive), (ch1, self.ch1))]
        edge = self.interpolated(*held)
        total = edge
        for axis, (value, inside, levels) in enumerate(zip((drive, ch1), held, (self.drive, self.ch1))):
            excess = value - inside
            if np.any(excess != 0):
                step = (levels[1] - levels[0]) / 2
                inward = inside - np.sign(excess) * step
                nearer = self.interpolated(inward, held[1]) if axis == 0 else self.interpolated(held[0], inward)
                total = total + (edge - nearer) / step * np.abs(excess)
        return total

    def interpolated(self, drive, ch1):
        positions = [(np.asarray(value, dtype=float) - levels[0]) / (levels[1] - levels[0])
                     for value, levels in ((drive, self.drive), (ch1, self.ch1))]
        cells = [np.clip(np.floor(position).astype(int), 0, len(levels) - 2)
                 for position, levels in zip(positions, (self.drive, self.ch1))]
        weights = [catmull_rom(position - cell) for position, cell in zip(positions, cells)]
        total = 0.0
        for row, row_weight in enumerate(weights[0]):
            for column, column_weight in enumerate(weights[1]):
                total = total + row_weight * column_weight * self.padded[cells[0] + row, cells[1] + column]
        return total

    def slope(self, variable):
        """First derivative at the operating point, 0 for the input and 1 for CH1."""
        row = int(np.argmin(np.abs(self.drive)))
        column = int(np.argmin(np.abs(self.ch1)))
        if variable == 0:
            return float((self.currents[row + 1, column] - self.currents[row - 1, column]) /
                         (self.drive[row + 1] - self.drive[row - 1]))
        return float((self.currents[row, column + 1] - self.currents[row, column - 1]) /
                     (self.ch1[column + 1] - self.ch1[column - 1]))


def extended(currents, axis):
    """The grid with a level added at each end along one axis, on the parabola through the last three.

    A straight line there would leave the edge cells only first-order exact.
    """
    def level(index):
        return np.take(currents, [index], axis=axis)
    first = 3 * level(0) - 3 * level(1) + level(2)
    last = 3 * level(-1) - 3 * level(-2) + level(-3)
    return np.concatenate([first, currents, last], axis=axis)


def grid_levels(values, name):
    """Evenly spaced levels of a swept variable, one of them the operating point."""
    levels = np.unique(np.round(np.asarray(values, dtype=float), 9))
    if len(levels) < 4:
        raise ValueError(f"the sweep has {len(levels)} {name} levels; the interpolation needs at least 4")
    steps = np.diff(levels)
    if not np.allclose(steps, steps[0], rtol=1e-6, atol=1e-9):
        raise ValueError(f"the {name} levels of the sweep are not evenly spaced")
    inside = np.abs(levels) < 1e-9
    if not inside.any() or inside[0] or inside[-1]:
        raise ValueError(f"the sweep has no {name} levels either side of the operating point")
    return levels


def characteristic(drive, ch1, current):
    """A transconductor's characteristic from the points of its DC sweep."""
    drive, ch1, current = (np.asarray(a, dtype=float).ravel() for a in (drive, ch1, current))
    drive_levels, ch1_levels = grid_levels(drive, "input"), grid_levels(ch1, "CH1")
    rows = np.searchsorted(drive_levels, np.round(drive, 9))
    columns = np.searchsorted(ch1_levels, np.round(ch1, 9))
    currents = np.full((len(drive_levels), len(ch1_levels)), np.nan)
    counts = np.zeros(currents.shape, dtype=int)
    np.add.at(counts, (rows, columns), 1)
    currents[rows, columns] = current
    if np.any(counts != 1):
        raise ValueError("the sweep does not hold every point of its grid exactly once")
    return Characteristic(drive_levels, ch1_levels, currents)


@dataclass(frozen=True)
class Parameters:
    """One corner's filter, per side unless named differential."""
    history: tuple = (4e-12,) * NODES      # CH1 to CH4 with their wiring
    sampling: float = 0.5e-12              # CS
    adc: float = 1e-12                     # ADC sampling capacitor
    ch1_load: float = 0.0                  # GIN, GFB and loop capacitance on CH1
    ch1_refresh: float = 0.0               # loop's refresh load on CH1, S
    ch4_load: float = 0.0                  # GFB level shifters' switched load on CH4, S
    switch: float = 0.0                    # R_on of an array gate
    gin: tuple = (linear(245e-6 / 2), linear(-245e-6 / 2))  # of the differential input
    gfb: tuple = (linear(-21e-6 / 2), linear(21e-6 / 2))    # of CH4P - CH4N
    period: float = PERIOD
    temperature: float = 27.0
    gin_shifter: float = 4e-12             # GIN level-shifter capacitor
    gfb_shifter: float = 1e-12             # GFB level-shifter capacitor
    # Differential current densities at CH1 from .noise, A^2/Hz against Hz
    noise_frequencies: tuple = ()
    gin_noise: tuple = ()
    gfb_noise: tuple = ()


def ideal(gin=245e-6, gfb=21e-6, history=4e-12, sampling=0.5e-12, adc=1e-12):
    """The charge equations' filter: linear transconductors, no loads, ideal switches."""
    return Parameters(history=(history,) * NODES, sampling=sampling, adc=adc,
                      gin=(linear(gin / 2), linear(-gin / 2)), gfb=(linear(-gfb / 2), linear(gfb / 2)))


# Time-domain charge equations

def share(first, c_first, second, c_second, settled):
    """Charge sharing through a switch that settles by a fraction."""
    final = (c_first * first + c_second * second) / (c_first + c_second)
    left = 1.0 - settled
    return final + (first - final) * left, final + (second - final) * left


def simulate(params, source, periods, substeps=8):
    """Held differential samples for an input source(t) in volts differential.

    Returns (times, held), one sample each frame, at the instant the ADC opens.
    """
    history = np.array(params.history)
    cs, cadc, period = params.sampling, params.adc, params.period
    ch1_total = history[0] + cs + params.ch1_load

    # Settled fraction of each transfer in a period, with 0.3 ns of non-overlap
    on_time = period - 0.6e-9
    def settled(capacitance):
        if params.switch <= 0:
            return 1.0
        return 1.0 - np.exp(-on_time / (params.switch * capacitance))

    transfer = [settled(cs * c / (cs + c)) for c in history]
    reset = settled(cs)

    ch = np.zeros((2, NODES))
    caps = np.zeros((2, SAMPLING))
    adc = np.zeros(2)
    times, samples = [], []
    step = period / substeps
    for k in range(periods):
        frame_period = k % FRAME_PERIODS
        start = k * period

        # Move each sampling capacitor on and share
        for j in range(SAMPLING):
            node = (k - j) % SAMPLING
            if node == NODES:
                caps[:, j] *= 1.0 - reset
            elif node == 0:
                caps[:, j], ch[:, 0] = share(caps[:, j], cs, ch[:, 0], history[0], 1.0)
                ch1_cap = j
            else:
                caps[:, j], ch[:, node] = share(caps[:, j], cs, ch[:, node], history[node], transfer[node])
                if node == NODES - 1:
                    ch4_cap = j

        # ADC
        ch4_total = history[3] + cs
        if frame_period == RESET_PERIOD:
            adc[:] = 0.0
        elif frame_period in TRACK_PERIODS:
            total = history[3] + cs + cadc
            level = (history[3] * ch[:, 3] + cs * caps[:, ch4_cap] + cadc * adc) / total
            ch[:, 3] = caps[:, ch4_cap] = adc[:] = level
            ch4_total = total

        # GFB's level shifters draw on CH4
        drop = 1.0 - params.ch4_load * period / ch4_total
        ch[:, 3] *= drop
        caps[:, ch4_cap] *= drop
        if frame_period in TRACK_PERIODS:
            adc[:] = ch[:, 3]

        # GIN and GFB on CH1, common mode held by the loop
        feedback_input = ch[0, 3] - ch[1, 3]
        v1 = ch[:, 0].copy()

        def slope(time, v):
            drive = source(time)
            current = np.array([params.gin[side].current(drive, v[side]) +
                                params.gfb[side].current(feedback_input, v[side]) -
                                params.ch1_refresh * v[side] for side in (0, 1)])
            return (current - current.mean()) / ch1_total

        for index in range(substeps):
            time = start + index * step
            half = v1 + 0.5 * step * slope(time, v1)
            v1 = v1 + step * slope(time + 0.5 * step, half)
        ch[:, 0] = caps[:, ch1_cap] = v1

        if frame_period == TRACK_PERIODS[-1]:
            times.append(start + period)
            samples.append(adc[0] - adc[1])
    return np.array(times), np.array(samples)


def tone_source(amplitudes, frequencies):
    def source(time):
        return sum(a * np.sin(2 * np.pi * f * time) for a, f in zip(amplitudes, frequencies))
    return source


def gains_in_window(params, source, frequencies, start, stop):
    """Complex gains of the tones of source(t), fitted on the held samples in [start, stop)."""
    periods = int(np.ceil(stop / params.period)) + FRAME_PERIODS
    times, held = simulate(params, source, periods)
    inside = (times >= start) & (times < stop)
    return gains(times[inside], source(times[inside]), held[inside], frequencies)


def gain_at(params, frequency, amplitude, start, stop):
    """Gain in dB of a tone, fitted on the held samples in [start, stop)."""
    found = gains_in_window(params, tone_source([amplitude], [frequency]), [frequency], start, stop)
    return float(20 * np.log10(abs(found[frequency])))


def im3_dbc(params, low=200e3, high=220e3, amplitude=0.05, settle=4e-6):
    """Larger third-order product against each tone, two tones of one amplitude."""
    spacing = high - low
    window = 1 / spacing
    periods = int(np.ceil((settle + window) / params.period)) + FRAME_PERIODS
    source = tone_source([amplitude, amplitude], [low, high])
    times, held = simulate(params, source, periods)
    inside = (times >= settle) & (times < settle + window)
    products = (2 * low - high, 2 * high - low)
    _, fitted = fit_tones(times[inside], held[inside], (low, high) + products)
    carrier = min(abs(fitted[low]), abs(fitted[high]))
    product = max(abs(fitted[f]) for f in products)
    return float(20 * np.log10(product / carrier))


# Linearised charge equations

@dataclass(frozen=True)
class Linear:
    """Differential small-signal filter at rest."""
    history: tuple
    sampling: float
    adc: float
    ch1_total: float
    ch4_load: float
    gin: float          # differential current per differential input volt
    gfb: float          # differential current per volt of CH4P - CH4N, negative
    output: float       # differential current per volt of CH1P - CH1N
    period: float


def linearise(params):
    gin = params.gin[0].slope(0) - params.gin[1].slope(0)
    gfb = params.gfb[0].slope(0) - params.gfb[1].slope(0)
    output = 0.5 * (params.gin[0].slope(1) + params.gin[1].slope(1) +
                    params.gfb[0].slope(1) + params.gfb[1].slope(1)) - params.ch1_refresh
    return Linear(history=params.history, sampling=params.sampling, adc=params.adc,
                  ch1_total=params.history[0] + params.sampling + params.ch1_load,
                  ch4_load=params.ch4_load, gin=gin, gfb=gfb, output=output, period=params.period)


def switch_matrix(filt, frame_period):
    """Transfers at the start of a period; state (v1, v2, v3, v4, vadc)."""
    ch, cs = filt.history, filt.sampling
    matrix = np.zeros((5, 5))
    matrix[0, 0] = ch[0] / (ch[0] + cs)
    for node in (1, 2):
        matrix[node, node] = ch[node] / (ch[node] + cs)
        matrix[node, node - 1] = cs / (ch[node] + cs)
    if frame_period in TRACK_PERIODS:
        total = ch[3] + cs + filt.adc
        matrix[3, 3], matrix[3, 2], matrix[3, 4] = ch[3] / total, cs / total, filt.adc / total
        matrix[4] = matrix[3]
    else:
        total = ch[3] + cs
        matrix[3, 3], matrix[3, 2] = ch[3] / total, cs / total
        matrix[4, 4] = 0.0 if frame_period == RESET_PERIOD else 1.0
    return matrix, total


def integrate_matrix(filt, ch4_total, frame_period):
    """GFB, the output conductance and the CH4 load over one period."""
    decay = np.exp(filt.output * filt.period / filt.ch1_total)
    matrix = np.eye(5)
    drop = 1.0 - filt.ch4_load * filt.period / ch4_total
    matrix[3, 3] = drop
    if frame_period in TRACK_PERIODS:
        matrix[4, 4] = 0.0
        matrix[4, 3] = drop
    # GFB current with CH4 held, integrated while CH1 decays
    integral = filt.period if filt.output == 0 else (decay - 1) * filt.ch1_total / filt.output
    matrix[0, 0] = decay
    matrix[0, 3] = filt.gfb * drop * integral / filt.ch1_total
    return matrix


def period_maps(filt):
    """Switch and integration maps of each period of a frame."""
    maps = []
    for frame_period in range(FRAME_PERIODS):
        switch, ch4_total = switch_matrix(filt, frame_period)
        maps.append((switch, integrate_matrix(filt, ch4_total, frame_period)))
    return maps


def held_response(filt, frequency, injections):
    """Held sample per unit of each injection, as complex gains.

    An injection is (period, stage, vector): stage 'switch' adds the vector
    after that period's transfers, 'end' after its integration. Each injection
    is a sequence at the frame rate, e^(j w m frame) in frame m.
    """
    maps = period_maps(filt)
    omega = 2 * np.pi * frequency
    frame = FRAME_PERIODS * filt.period
    frame_map = np.eye(5)
    for switch, integrate in maps:
        frame_map = integrate @ switch @ frame_map

    results = []
    for period, stage, vector in injections:
        # Forced part to the frame's end and to the sample
        forced = np.zeros(5, dtype=complex)
        at_sample = None
        for index, (switch, integrate) in enumerate(maps):
            forced = integrate @ (switch @ forced)
            if index == period:
                forced = forced + (integrate @ vector if stage == "switch" else vector)
            if index == TRACK_PERIODS[-1]:
                at_sample = forced.copy()
        start = np.linalg.solve(np.exp(1j * omega * frame) * np.eye(5) - frame_map, forced)
        partial = np.eye(5)
        for switch, integrate in maps[:TRACK_PERIODS[-1] + 1]:
            partial = integrate @ switch @ partial
        results.append((partial @ start + at_sample)[4])
    return np.array(results)


def signal_gain(filt, frequency):
    """Held differential sample per differential input volt, complex."""
    omega = 2 * np.pi * frequency
    maps = period_maps(filt)
    frame = FRAME_PERIODS * filt.period
    decay = np.exp(filt.output * filt.period / filt.ch1_total)
    frame_map = np.eye(5)
    forced = np.zeros(5, dtype=complex)
    at_sample = None
    for index, (switch, integrate) in enumerate(maps):
        frame_map = integrate @ switch @ frame_map
        # charge of a unit phasor over the period, weighted by the CH1 decay after it
        rate = 1j * omega - filt.output / filt.ch1_total
        charge = filt.period if rate == 0 else (np.exp(1j * omega * filt.period) - decay) / rate
        inject = np.zeros(5, dtype=complex)
        inject[0] = filt.gin / filt.ch1_total * charge * np.exp(1j * omega * index * filt.period)
        forced = integrate @ switch @ forced + inject
        if index == TRACK_PERIODS[-1]:
            at_sample = forced.copy()
            sample_map = frame_map.copy()
    start = np.linalg.solve(np.exp(1j * omega * frame) * np.eye(5) - frame_map, forced)
    held = (sample_map @ start + at_sample)[4]
    return held / np.exp(1j * omega * (TRACK_PERIODS[-1] + 1) * filt.period)


# Noise

def density(params, values, frequency):
    """Interpolated .noise density, flat beyond the swept range."""
    grid = np.array(params.noise_frequencies)
    return np.interp(np.log10(frequency), np.log10(grid), np.array(values))


def flicker_split(params, values):
    """White and 1/f parts of a density, fitted over the swept range."""
    grid = np.array(params.noise_frequencies)
    values = np.array(values)
    if not np.any(values > 0):
        return 0.0, 0.0
    columns = np.column_stack([np.ones_like(grid), 1 / grid])
    weights = 1 / np.maximum(values, values.max() * 1e-9)
    (white, corner), *_ = np.linalg.lstsq(columns * weights[:, None], np.ones_like(grid), rcond=None)
    return max(white, 0.0), max(corner, 0.0)


def sampled_sources(params, filt):
    """Differential kT/C sources: (name, period, stage, vector, variance)."""
    kt = BOLTZMANN * (params.temperature + 273.15)
    ch, cs, period = filt.history, filt.sampling, filt.period
    sources = []
    for frame_period in range(FRAME_PERIODS):
        _, ch4_total = switch_matrix(filt, frame_period)
        node_totals = [ch[0] + cs, ch[1] + cs, ch[2] + cs, ch4_total]

        # Reset of the capacitor arriving at CH1
        vector = np.zeros(5)
        vector[0] = 1 / filt.ch1_total
        sources.append(("resets", frame_period, "switch", vector, 2 * kt * cs))

        # Charge left behind by each capacitor leaving CH1 to CH3, and CH4
        for node in range(NODES):
            vector = np.zeros(5)
            vector[node] = -1 / (filt.ch1_total if node == 0 else node_totals[node])
            if node < NODES - 1:
                vector[node + 1] = 1 / node_totals[node + 1]
            if node == 3 and frame_period in TRACK_PERIODS:
                vector[4] = vector[3]
            series = cs * ch[node] / (cs + ch[node])
            sources.append(("resets", frame_period, "switch", vector, 2 * kt * series))

        # Loop's refresh pair, emptied at RST and then parted from CH1
        vector = np.zeros(5)
        vector[0] = 1 / filt.ch1_total
        sources.append(("resets", frame_period, "switch", vector, 4 * kt * params.ch1_refresh * period))

        # Level-shifter refreshes: GIN's two gates and GFB's four, a period each
        vector = np.zeros(5)
        vector[0] = period / filt.ch1_total
        sources.append(("shifters", frame_period, "end", vector, filt.gin**2 * kt / params.gin_shifter))
        sources.append(("shifters", frame_period, "end", vector, filt.gfb**2 * kt / params.gfb_shifter))

    # ADC reset, shared into CH4 when tracking starts
    vector = np.zeros(5)
    vector[4] = 1.0
    sources.append(("resets", RESET_PERIOD, "end", vector, 2 * kt / filt.adc))
    return sources


def noise(params, low=100e3, high=1e6, points=37, aliases=12):
    """Input-referred differential noise, V/rtHz averaged in power over the band.

    Returns (total, shares) with shares by source, whose squares add up to the total's.
    """
    filt = linearise(params)
    frame_rate = 1 / (FRAME_PERIODS * filt.period)
    frequencies = np.linspace(low, high, points)
    white, corner = flicker_split(params, params.gin_noise)
    sources = sampled_sources(params, filt)
    powers = {"gin_white": [], "gin_flicker": [], "gfb": [], "shifters": [], "resets": []}
    for frequency in frequencies:
        signal = abs(signal_gain(filt, frequency))**2

        # Continuous currents at CH1, folded from every alias
        folded = {"gin_white": 0.0, "gin_flicker": 0.0, "gfb": 0.0}
        for alias in range(-aliases, aliases + 1):
            shifted = frequency + alias * frame_rate
            if shifted == 0:
                continue
            gain = abs(signal_gain(filt, shifted))**2 / filt.gin**2
            magnitude = abs(shifted)
            gin_total = density(params, params.gin_noise, magnitude)
            flicker = min(corner / magnitude, gin_total)
            folded["gin_white"] += gain * (gin_total - flicker)
            folded["gin_flicker"] += gain * flicker
            folded["gfb"] += gain * density(params, params.gfb_noise, magnitude)
        for name, value in folded.items():
            powers[name].append(value / signal)

        # Sampled charges, a white sequence at the frame rate each
        responses = held_response(filt, frequency, [(p, stage, vector) for _, p, stage, vector, _ in sources])
        sampled = {"shifters": 0.0, "resets": 0.0}
        for (name, _, _, _, variance), response in zip(sources, responses):
            sampled[name] += 2 * variance * abs(response)**2 / frame_rate
        for name, value in sampled.items():
            powers[name].append(value / signal)

    shares = {name: float(np.sqrt(np.mean(values))) for name, values in powers.items()}
    total = float(np.sqrt(sum(value**2 for value in shares.values())))
    return total, shares
