#!/usr/bin/env python3
"""Wake-up cases for the post script's tests"""

# This script generated every wakeup_*.txt file in tests/cases. Run it from any folder to
# write them again. The tone is a 50 MHz stand-in for 900 MHz, sampled 8 times a period, so
# that a 3 us record stays near 80 kB. Pass --freq 50e6 to the post script for these files.

import math
import pathlib
import sys

import numpy as np

FOLDER = pathlib.Path(__file__).resolve().parent
FREQ = 50e6
STEP = 1 / (8 * FREQ)
RECORD = 3e-6
VDD = 1.2
AMPLITUDE = 0.01

# EN edges of the wakeup bench, at mid-swing between two samples
RISES = (51.25e-9, 1551.25e-9)
FALL = 1491.25e-9

# The tone stops a little after EN falls, as the macro's own enable buffer delays it. A tone
# cut exactly at the edge would bend the interpolation of the last period before it.
TURN_OFF = 5e-9

BAND = 1 - 10 ** (-0.5 / 20)
LIMIT = 1e-6


def rising(tau):
    return lambda since: 1 - np.exp(-since / tau)


def settling_time(tau):
    """Time for 1 - exp(-t / tau) to come within 0.5 dB below its final value."""
    return tau * math.log(1 / BAND)


def waveform(wakes, record=RECORD):
    """Columns time, vod, vemf and en for wakes given as (rise, fall, gain, envelope) in time order."""
    time = STEP * np.arange(round(record / STEP) + 1)

    # EN ramps over one sample, so each edge crosses mid-swing exactly at its given time
    points, levels = [0.0], [0.0]
    for rise, fall, _, _ in wakes:
        points += [rise - STEP / 2, rise + STEP / 2]
        levels += [0.0, VDD]
        if fall is not None:
            points += [fall - STEP / 2, fall + STEP / 2]
            levels += [VDD, 0.0]
    enable = np.interp(time, points + [time[-1]], levels + [levels[-1]])

    # tone envelope of each wake, zero while asleep
    scale = np.zeros_like(time)
    for rise, fall, gain, envelope in wakes:
        awake = (time > rise) & (time <= (time[-1] if fall is None else fall + TURN_OFF))
        scale[awake] = gain * envelope(time[awake] - rise)
    output = AMPLITUDE * scale * np.cos(2 * np.pi * FREQ * time + 0.4)
    emf = 2 * AMPLITUDE * np.cos(2 * np.pi * FREQ * time)
    return {"time": time, "vod": output, "vemf": emf, "en": enable}


def write(path, columns):
    """Columns in the layout that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, data, fmt=" %.8e", header=header, comments="")


def two_wakes(first, second, gains=(5.0, 4.0)):
    return waveform([(RISES[0], FALL, gains[0], first), (RISES[1], None, gains[1], second)])


def cases():
    """Every case as name and columns, with a check that each failing envelope misses the limit."""
    passing = two_wakes(rising(100e-9), rising(60e-9))

    # small slow tail under a fast rise, still outside the band at the limit
    def tail(since):
        return 1 - 0.88 * np.exp(-since / 60e-9) - 0.12 * np.exp(-since / 1.5e-6)

    assert 1 - tail(LIMIT) > BAND

    # single pole that settles just past the limit, in the wake that ends the record
    assert settling_time(380e-9) > LIMIT

    # fast rise with a 0.6 dB step 10 ns before EN falls
    def stepped(since):
        return rising(60e-9)(since) * np.where(since > FALL - RISES[0] - 10e-9, 10 ** (0.6 / 20), 1.0)

    truncated = {name: column[passing["time"] <= 2.6e-6] for name, column in passing.items()}
    return {
        "wakeup_pass": passing,
        "wakeup_slow_tail": two_wakes(tail, rising(60e-9)),
        "wakeup_late": two_wakes(rising(60e-9), rising(380e-9)),
        "wakeup_step": two_wakes(stepped, rising(60e-9)),
        "wakeup_truncated": truncated,
    }


def main():
    for name, columns in cases().items():
        path = FOLDER / f"{name}.txt"
        write(path, columns)
        print(f"make_wakeup_cases: wrote {path.name}, {len(columns['time'])} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
