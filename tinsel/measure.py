"""Tone measurements on ngspice waveforms"""

import dataclasses
import math
import os
import pathlib

import numpy as np

POINTS_PER_PERIOD = 64
WHOLE_TOLERANCE = 1e-6

# ngspice writes nine significant digits unless numdgt is raised, so an amplitude
# below a part in 1e8 of the waveform's peak is not resolved by the data
RESOLUTION = 1e-8


class MeasureError(ValueError):
    pass


@dataclasses.dataclass
class TwoTone:
    fundamentals: tuple
    intermods: tuple
    floor: float
    iip3_dbm: float

    @property
    def fundamental(self):
        return min(self.fundamentals)

    @property
    def intermod(self):
        return max(self.intermods)


@dataclasses.dataclass
class Settling:
    time_ns: float
    final: float
    final_start: float
    final_stop: float
    span_start: float
    drift_db: float


def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # locate the columns
    header = lines[0][1]
    lowered = [name.lower() for name in header]
    if lowered[0] != scale.lower():
        raise MeasureError(f"{path}: header begins with {header[0]!r}, not {scale} (write with wr_vecnames and wr_singlescale)")
    columns = {}
    for name in [scale, *names]:
        count = lowered.count(name.lower())
        if count == 0:
            raise MeasureError(f"{path}: no vector {name!r} in the header ({' '.join(header)})")
        if count > 1:
            raise MeasureError(f"{path}: vector {name!r} appears {count} times in the header (write with wr_singlescale)")
        columns[name] = lowered.index(name.lower())

    # parse the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: empty file ({len(rows)} data rows under the header)")
    data = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            kind = "short row" if len(fields) < len(header) else "long row"
            raise MeasureError(f"{path}:{number}: {kind}, {len(fields)} fields under a header of {len(header)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}:{number}: non-numeric field {bad!r}") from None
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise MeasureError(f"{path}:{number}: non-finite value")

    # check the scale
    time = data[:, 0]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if len(stalled):
        index = stalled[0] + 1
        raise MeasureError(
            f"{path}:{rows[index][0]}: {scale} does not increase ({time[index]:.9e} after {time[index - 1]:.9e})"
        )
    return {name: data[:, column].copy() for name, column in columns.items()}


def bench_file(name):
    """A file that the bench wrote into the folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the bench's output folder is unknown")
    path = pathlib.Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the bench wrote no waveform)")
    return path


def dbm_to_amplitude(pin_dbm, r=50.0):
    """Peak voltage across a matched load r for an available power; the source EMF is twice this."""
    _refuse_nonfinite("pin_dbm", pin_dbm)
    return math.sqrt(2.0 * r * 1e-3 * 10.0 ** (pin_dbm / 10.0))


def amplitude_to_dbm(amplitude, r=50.0):
    """Available power whose matched-load peak voltage is amplitude."""
    _refuse_nonfinite("amplitude", amplitude)
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude} has no power in dBm")
    return 10.0 * math.log10(amplitude**2 / (2.0 * r) / 1e-3)


def tone(time, signal, freq, start, stop):
    """Complex peak amplitude of one tone over whole periods from start to stop."""
    time, signal = _checked("time", time, signal=signal)
    amplitudes, _ = _project(time, signal, [freq], start, stop)
    return complex(amplitudes[0])


def iip3_dbm(time, signal, f1, f2, pin_dbm, start, stop):
    """Input intercept from the weaker fundamental and the stronger IM3 tone."""
    time, signal = _checked("time", time, signal=signal)
    spacing = abs(f2 - f1)
    if spacing == 0 or min(f1, f2) <= 0:
        raise MeasureError(f"tones at {f1 / 1e6:g} and {f2 / 1e6:g} MHz are not two positive frequencies")
    span = stop - start
    periods = _whole_periods(span, spacing, "the tone spacing")
    _whole_periods(span, f1, "f1")
    _whole_periods(span, f2, "f2")
    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    if min(lower, upper) <= 0:
        raise MeasureError(f"an IM3 tone falls at or below zero ({lower / 1e6:g} and {upper / 1e6:g} MHz)")

    # Probe the empty bins within one tone spacing of each IM3 tone, on both sides,
    # because numerical residue grows toward the fundamentals. IM3 must stand three
    # times above their rms, since the same residue lands in the IM3 bins too.
    offsets = np.arange(1, periods) / span
    probes = np.concatenate([centre + sign * offsets for centre in (lower, upper) for sign in (-1, 1)])

    # project every line at once
    amplitudes, peak = _project(time, signal, [f1, f2, lower, upper, *probes], start, stop)
    magnitudes = np.abs(amplitudes)
    residue = 3.0 * math.sqrt(np.mean(magnitudes[4:] ** 2)) if len(probes) else 0.0
    floor = max(RESOLUTION * peak, residue)
    result = TwoTone(
        fundamentals=(float(magnitudes[0]), float(magnitudes[1])),
        intermods=(float(magnitudes[2]), float(magnitudes[3])),
        floor=floor,
        iip3_dbm=math.nan,
    )

    # refuse an undecided figure
    if result.fundamental <= floor:
        raise MeasureError(f"a fundamental ({result.fundamental:.3e} V) is at or below the floor of the data ({floor:.3e} V)")
    if result.intermod <= floor:
        raise MeasureError(
            f"IM3 is zero or at or below the floor of the data ({result.intermod:.3e} V against {floor:.3e} V), "
            "so IIP3 is undecided"
        )
    result.iip3_dbm = pin_dbm + 10.0 * math.log10(result.fundamental / result.intermod)
    return result


def gain_db(time, out, ref, freq, start, stop):
    """Tone gain from ref to out."""
    time, out, ref = _checked("time", time, out=out, ref=ref)
    output, output_peak = _project(time, out, [freq], start, stop)
    reference, reference_peak = _project(time, ref, [freq], start, stop)
    if abs(reference[0]) <= RESOLUTION * reference_peak:
        raise MeasureError(f"no reference tone at {freq / 1e6:g} MHz")
    if abs(output[0]) <= RESOLUTION * output_peak:
        raise MeasureError(f"no output tone at {freq / 1e6:g} MHz")
    return 20.0 * math.log10(abs(output[0]) / abs(reference[0]))


def envelope(time, signal, freq, start, stop):
    """Tone amplitude over each whole period from start, stamped at the period's end."""
    time, signal = _checked("time", time, signal=signal)
    if not freq > 0:
        raise MeasureError(f"tone frequency {freq} is not positive")
    periods = math.floor((stop - start) * freq + WHOLE_TOLERANCE)
    if periods < 1:
        raise MeasureError(f"window of {(stop - start) * 1e9:.3f} ns is shorter than one period")
    step = 1.0 / (freq * POINTS_PER_PERIOD)
    time, signal = _window(time, signal, start, stop, step)
    grid = start + step * np.arange(periods * POINTS_PER_PERIOD)
    samples = _resample(time, signal, grid).reshape(periods, POINTS_PER_PERIOD)
    rotation = np.exp(-2j * np.pi * np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD)
    amplitudes = np.abs(samples @ rotation) * 2.0 / POINTS_PER_PERIOD
    stamps = start + np.arange(1, periods + 1) / freq
    return stamps, amplitudes


def settle(time, signal, freq, edge, stop, tol_db=0.5, limit=1e-6, span=400e-9, flat_db=0.05, block=20e-9):
    """Settling of a tone's envelope after an edge, against a final value shown to be flat.

    The final value is judged over the span from limit after the edge to stop, which must
    hold at least span. Every period of it must lie in the band, and the means of its blocks
    of about block may differ by at most flat_db. The final value is the mean of the last block.

    The bounds come from the 0.5 dB band and the 1000 ns limit. An envelope that fails the
    limit is still at least 5.6 % below (or 5.9 % above) its final value at the limit. If its
    tail is exponential with time constant tau, the 20 ns blocks at the two ends of a 400 ns
    span, whose centres lie 380 ns apart, differ by about 5.6 % times (1 - exp(-380 ns / tau)).
    This is more than 0.05 dB for every tau up to 3.5 us, longer than the 3 us that a wake-up
    bench may simulate. A slower tail that sits just outside the band at the limit can pass,
    and only a longer span or a tighter bound would catch it.
    """
    time, signal = _checked("time", time, signal=signal)
    blocking = round(block * freq)
    if blocking < 1:
        raise MeasureError(f"blocks of {block * 1e9:g} ns are shorter than one period at {freq / 1e6:g} MHz")
    stamps, amplitudes = envelope(time, signal, freq, edge, stop)

    # count the whole periods from the limit on
    first = int(np.searchsorted(stamps - 1.0 / freq, edge + limit - WHOLE_TOLERANCE / freq))
    held = (len(amplitudes) - first) / freq
    if held < span * (1 - WHOLE_TOLERANCE):
        raise MeasureError(
            f"{max(held, 0) * 1e9:.1f} ns of whole periods from the {limit * 1e9:g} ns limit after the edge at "
            f"{edge * 1e9:.3f} ns to {stop * 1e9:.3f} ns, less than the {span * 1e9:g} ns flat span (record too short)"
        )

    # split that span into blocks
    count = (len(amplitudes) - first) // blocking
    if count < 2:
        raise MeasureError(f"the span after the limit holds {count} blocks of {blocking} periods, two needed for a drift")
    blocks = np.array_split(np.arange(first, len(amplitudes)), count)
    means = np.array([amplitudes[indices].mean() for indices in blocks])

    # take the final amplitude
    inside = (np.asarray(time) >= edge) & (np.asarray(time) <= stop)
    peak = float(np.max(np.abs(np.asarray(signal)[inside]), initial=0.0))
    final = float(means[-1])
    if final <= RESOLUTION * peak:
        raise MeasureError(f"final amplitude before {stop * 1e9:.3f} ns is zero")

    # check the span against the band
    ratio = 10.0 ** (tol_db / 20.0)
    outside = (amplitudes < final / ratio) | (amplitudes > final * ratio)
    if outside[first:].any():
        late = stamps[first + np.flatnonzero(outside[first:])[-1]]
        raise MeasureError(
            f"envelope never settles within {tol_db} dB of {final:.4g}: the period ending "
            f"{(late - edge) * 1e9:.1f} ns after the edge is outside, later than the {limit * 1e9:g} ns limit"
        )

    # check the span for drift
    drift_db = 20.0 * math.log10(means.max() / means.min())
    span_start = float(stamps[first] - 1.0 / freq)
    if drift_db > flat_db:
        raise MeasureError(
            f"envelope drifts by {drift_db:.3f} dB between {(span_start - edge) * 1e9:.1f} and "
            f"{(stamps[-1] - edge) * 1e9:.1f} ns after the edge, more than the {flat_db:g} dB flatness bound, "
            f"so it is not shown settled by the {limit * 1e9:g} ns limit"
        )

    # find the last period outside the band
    late = np.flatnonzero(outside)
    settled = stamps[late[-1]] if len(late) else edge
    return Settling(
        time_ns=(settled - edge) * 1e9,
        final=final,
        final_start=float(stamps[blocks[-1][0]] - 1.0 / freq),
        final_stop=float(stamps[-1]),
        span_start=span_start,
        drift_db=drift_db,
    )


def settling_ns(time, signal, freq, edge, stop, tol_db=0.5, **bounds):
    """Time from an edge until the envelope stays within tol_db of its final value, in ns."""
    time, signal = _checked("time", time, signal=signal)
    return settle(time, signal, freq, edge, stop, tol_db, **bounds).time_ns


def crossings(time, signal, level, rising=True):
    """Every crossing of a level in one direction, linearly interpolated."""
    time, signal = _checked("time", time, signal=signal)
    before, after = signal[:-1], signal[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - signal[hits]) / (signal[hits + 1] - signal[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def edge_time(time, signal, level, rising=True, after=0.0):
    """First crossing of a level after a given time."""
    time, signal = _checked("time", time, signal=signal)
    times = crossings(time, signal, level, rising)
    times = times[times > after]
    if not len(times):
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} after {after * 1e9:.3f} ns")
    return float(times[0])


@dataclasses.dataclass
class Residue:
    gm3_main: float
    gm3_sum: float

    @property
    def ratio(self):
        return abs(self.gm3_sum) / abs(self.gm3_main)


def gm3(drive, current, half_width=0.03, degree=5):
    """Third derivative of a DC transfer at zero drive, from a polynomial fit over +-half_width."""
    drive, current = _checked("drive", drive, current=current)
    if drive.min() > -half_width or drive.max() < half_width:
        raise MeasureError(
            f"the sweep spans {drive.min():.4g} to {drive.max():.4g} V, short of +-{half_width:.4g} V around the bias"
        )
    inside = np.abs(drive) <= half_width
    if inside.sum() < 4 * (degree + 1):
        raise MeasureError(f"only {inside.sum()} sweep points within +-{half_width:.4g} V, too few for a fit")
    scaled = drive[inside] / half_width
    coefficients = np.polynomial.polynomial.polyfit(scaled, current[inside], degree)
    return 6.0 * coefficients[3] / half_width**3


def residue(drive, sum_current, main_current, half_width=0.03):
    """gm'' of main plus auxiliary against gm'' of the main device alone, at the bias point."""
    drive, sum_current, main_current = _checked("drive", drive, sum_current=sum_current, main_current=main_current)
    result = Residue(gm3(drive, main_current, half_width), gm3(drive, sum_current, half_width))

    # a cubic part under the data's resolution leaves the ratio undefined
    cubic = abs(result.gm3_main) / 6.0 * half_width**3
    if cubic < RESOLUTION * np.max(np.abs(main_current)):
        raise MeasureError("the main device shows no gm'' at its bias, so the residue is undefined")
    return result


def _checked(scale_name, scale, **columns):
    """The scale and its columns as float vectors, refused unless finite and on a strictly increasing scale."""
    scale = np.asarray(scale, dtype=float)
    arrays = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
    for name, values in arrays.items():
        if scale.ndim != 1 or values.shape != scale.shape:
            raise MeasureError(f"{scale_name} and {name} must be two equal vectors ({scale.shape} and {values.shape})")

    # refuse NaN and infinite samples, the scale first
    _refuse_nonfinite(scale_name, scale)
    for name, values in arrays.items():
        _refuse_nonfinite(name, values, scale_name, scale)

    # refuse a scale that repeats a point or steps back
    steps = np.diff(scale)
    bad = np.flatnonzero(steps <= 0)
    if len(bad):
        index = int(bad[0]) + 1
        if steps[bad[0]] == 0:
            raise MeasureError(
                f"{scale_name} has a duplicate point at {_position(scale_name, scale[index])} (indices {index - 1} and {index})"
            )
        raise MeasureError(
            f"{scale_name} is not sorted: {_position(scale_name, scale[index])} at index {index} "
            f"follows {_position(scale_name, scale[index - 1])}"
        )
    return (scale, *arrays.values())


def _refuse_nonfinite(name, values, scale_name=None, scale=None):
    values = np.asarray(values, dtype=float)
    finite = np.isfinite(values)
    if finite.all():
        return
    if values.ndim == 0:
        raise MeasureError(f"{name} is {'NaN' if np.isnan(values) else 'infinite'}")
    index = int(np.argmin(finite))
    cause = "NaN" if np.isnan(values[index]) else "an infinite value"
    where = f"at {_position(scale_name, scale[index])} (index {index})" if scale_name else f"at index {index}"
    raise MeasureError(f"{name} holds {cause} {where}")


def _position(scale_name, value):
    if scale_name == "time":
        return f"{value * 1e9:.3f} ns"
    return f"{value:.6g} V"


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _whole_periods(span, freq, what):
    count = span * freq
    whole = round(count)
    if whole < 1 or abs(count - whole) > WHOLE_TOLERANCE * count:
        raise MeasureError(
            f"window of {span * 1e9:.6g} ns holds {count:.6f} periods of {what} ({freq / 1e6:g} MHz), "
            "not a whole number"
        )
    return whole


def _window(time, signal, start, stop, step):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError(f"time and signal must be two equal vectors ({time.shape} and {signal.shape})")
    if not stop > start:
        raise MeasureError(f"window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns is empty")

    # The grid stops one step short of stop, so data that end within a small
    # fraction of a step of it still cover every grid point.
    slack = 1e-3 * step
    if time[0] > start + slack:
        raise MeasureError(f"data begin at {time[0] * 1e9:.3f} ns, after the window start at {start * 1e9:.3f} ns")
    if time[-1] < stop - slack:
        raise MeasureError(
            f"data end at {time[-1] * 1e9:.3f} ns, before the window end at {stop * 1e9:.3f} ns (truncated waveform)"
        )
    return time, signal


def _project(time, signal, freqs, start, stop):
    freqs = np.asarray(freqs, dtype=float)
    if not np.all(freqs > 0):
        raise MeasureError(f"tone frequencies must be positive ({freqs})")
    span = stop - start
    for freq in freqs:
        _whole_periods(span, freq, "the tone")

    # resample onto an even grid
    count = math.ceil(POINTS_PER_PERIOD * freqs.max() * span)
    step = span / count
    time, signal = _window(time, signal, start, stop, step)
    grid = start + step * np.arange(count)
    samples = _resample(time, signal, grid)

    # correlate with each tone
    phases = np.exp(-2j * np.pi * np.outer(freqs, grid))
    return phases @ samples * (2.0 / count), float(np.max(np.abs(samples)))


def _resample(time, signal, grid):
    # Interpolate with a cubic through the four nearest points. Linear interpolation
    # on ngspice's uneven steps spreads the fundamentals into the IM3 bins.
    if len(time) < 4:
        return np.interp(grid, time, signal)
    base = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = time[base[:, None] + np.arange(4)]
    values = signal[base[:, None] + np.arange(4)]
    result = np.zeros(len(grid))
    for i in range(4):
        weight = np.ones(len(grid))
        for j in range(4):
            if j != i:
                weight *= (grid - nodes[:, j]) / (nodes[:, i] - nodes[:, j])
        result += weight * values[:, i]
    return result
