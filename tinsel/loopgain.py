"""Loop gain of a loop broken at one node by Tian's two injections, and its phase margin

The probe at the break joins the driver side d (the node that drives the loop's input) to the
gate side g (the loop's input) through a voltage source VINJ, + at g, and injects a current
IINJ into d:

    VINJ g d dc 0 ac {vinj}
    IINJ 0 d dc 0 ac {iinj}

Run 1 sets vinj = 1, iinj = 0 and run 2 vinj = 0, iinj = 1. With the currents into the two sides
taken from the branch current of VINJ (ngspice's i(VINJ) flows from g through the source to d),

    voltage loop gain   Tv = -v(d) / v(g)                    (run 1)
    current loop gain   Ti = i_into_d / i_into_g             (run 2)
                           = (1 + i(VINJ)) / (-i(VINJ))

and Tian's loop gain is the combination that keeps the loading of both sides,

    1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti),  T = (Tv Ti - 1) / (Tv + Ti + 2)

which, because v(g) - v(d) = 1 in run 1 and i_into_d + i_into_g = 1 in run 2, is also
1 + T = 1 / (v1(g) + i2_into_g). T is the return ratio: real and positive at low frequency for
negative feedback, so the phase margin is 180 degrees plus the phase of T, unwrapped from its
low-frequency value, at |T| = 1.
"""

import dataclasses
import math
import re

import numpy as np

from tinsel.measure import MeasureError, read_wrdata

# columns that the loop deck's wrdata writes for each run
COLUMNS = ("vd_re", "vd_im", "vg_re", "vg_im", "ii_re", "ii_im")

# a crossing must lie this many decades inside the sweep
EDGE_DECADES = 1.0
# the unwrapped phase of T may move by at most this much between two points of the sweep
MAX_PHASE_STEP_DEG = 30.0
# the sweep's ends may differ from the asked frequencies by this share
FREQ_TOLERANCE = 1e-6


class LoopError(RuntimeError):
    pass


@dataclasses.dataclass
class Crossing:
    freq: float
    phase_deg: float
    falling: bool

    @property
    def margin_deg(self):
        return 180.0 + self.phase_deg


@dataclasses.dataclass
class Margin:
    pm_deg: float
    ugf_hz: float
    crossings: list
    lf_gain_db: float
    lf_phase_deg: float
    lf_freq: float


# the two runs


@dataclasses.dataclass
class Run:
    freq: np.ndarray
    vd: np.ndarray
    vg: np.ndarray
    ii: np.ndarray


def read_run(path, start=None, stop=None, points_per_decade=None):
    """One run's frequency, v(d), v(g) and i(VINJ), refused if garbled or cut short."""
    try:
        data = read_wrdata(path, COLUMNS, scale="frequency")
    except MeasureError as error:
        raise LoopError(str(error)) from None
    freq = data["frequency"]
    if np.any(freq <= 0):
        raise LoopError(f"{path}: frequency holds a value at or below zero")
    if start is not None and abs(freq[0] / start - 1) > FREQ_TOLERANCE:
        raise LoopError(f"{path}: the sweep starts at {freq[0]:.6g} Hz, not {start:.6g} Hz")
    if stop is not None and abs(freq[-1] / stop - 1) > FREQ_TOLERANCE:
        raise LoopError(f"{path}: the sweep ends at {freq[-1]:.6g} Hz, not {stop:.6g} Hz (cut short?)")
    if start is not None and stop is not None and points_per_decade is not None:
        expected = round(points_per_decade * math.log10(stop / start)) + 1
        if len(freq) != expected:
            raise LoopError(f"{path}: {len(freq)} points, expected {expected}")
    return Run(
        freq,
        data["vd_re"] + 1j * data["vd_im"],
        data["vg_re"] + 1j * data["vg_im"],
        data["ii_re"] + 1j * data["ii_im"],
    )


def tian(voltage_run, current_run):
    """Tian's loop gain T from the voltage-injection run and the current-injection run."""
    if voltage_run.freq.shape != current_run.freq.shape or not np.allclose(
        voltage_run.freq, current_run.freq, rtol=FREQ_TOLERANCE, atol=0
    ):
        raise LoopError("the voltage and current runs are not on one frequency grid")
    # each run must show its own source: v(g) - v(d) = 1 in run 1; in run 2 the two sides sit
    # at one voltage
    step = voltage_run.vg - voltage_run.vd
    if np.max(np.abs(step - 1)) > 1e-6:
        raise LoopError(f"run 1 does not hold v(g) - v(d) = 1 (off by up to {np.max(np.abs(step - 1)):.3g})")
    scale = np.maximum(np.abs(current_run.vg), np.abs(current_run.vd))
    if np.max(np.abs(current_run.vg - current_run.vd) / np.where(scale > 0, scale, 1)) > 1e-6:
        raise LoopError("run 2 does not hold v(g) = v(d): the voltage source is not at zero")

    into_gate = -current_run.ii
    into_driver = 1 + current_run.ii
    if np.any(voltage_run.vg == 0) or np.any(into_gate == 0):
        raise LoopError("a run shows no signal on the gate side, so Tv or Ti is undefined")
    tv = -voltage_run.vd / voltage_run.vg
    ti = into_driver / into_gate
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def voltage_loop_gain(voltage_run):
    """Tv alone, which ignores the gate side's loading of the driver (for comparison)."""
    return -voltage_run.vd / voltage_run.vg


# the margin


def margin(freq, loop):
    """Phase margin and unity crossing of a loop gain T against frequency.

    T must be finite on a rising frequency grid, start above unity with negative feedback
    (|phase| below 90 degrees), and fall below unity for good inside the sweep. Where |T| crosses
    unity more than once, the least margin over all crossings is returned with its frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or loop.shape != freq.shape:
        raise LoopError(f"frequency and loop gain must be two equal vectors ({freq.shape} and {loop.shape})")
    if len(freq) < 3:
        raise LoopError(f"{len(freq)} points are too few for a loop gain")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain holds NaN or infinite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError("the frequencies must be positive and rise strictly")
    if np.any(loop == 0):
        raise LoopError("the loop gain is zero at some frequency")

    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    steps = np.abs(np.diff(phase))
    worst = int(np.argmax(steps))
    if steps[worst] > MAX_PHASE_STEP_DEG:
        raise LoopError(
            f"the phase of T moves by {steps[worst]:.1f} deg between {freq[worst]:.4g} and "
            f"{freq[worst + 1]:.4g} Hz, so it cannot be followed: sweep too coarse or data garbled"
        )
    lf_gain, lf_phase = gain_db[0], phase[0]
    if abs(lf_phase) >= 90:
        raise LoopError(
            f"T at {freq[0]:.4g} Hz is {gain_db[0]:.1f} dB at {lf_phase:.1f} deg: positive feedback or a wrong "
            "sign convention, so no phase margin is defined"
        )
    if lf_gain <= 0:
        if np.any(gain_db > 0):
            raise LoopError(
                f"the loop gain starts below unity ({lf_gain:.2f} dB at {freq[0]:.4g} Hz) and rises above it later, "
                "so its margin is undecidable here: start the sweep lower"
            )
        raise LoopError(
            f"the loop gain never reaches unity: at most {np.max(gain_db):.2f} dB from {freq[0]:.4g} to {freq[-1]:.4g} Hz"
        )
    if gain_db[-1] >= 0:
        raise LoopError(
            f"the loop gain is still {gain_db[-1]:.2f} dB at {freq[-1]:.4g} Hz, the top of the sweep, so its "
            "last crossing and the margin are undecidable"
        )

    logf = np.log10(freq)
    above = gain_db > 0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        g0, g1 = gain_db[index], gain_db[index + 1]
        share = g0 / (g0 - g1)
        at = logf[index] + share * (logf[index + 1] - logf[index])
        ph = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append(Crossing(10**at, ph, bool(above[index])))
    for crossing in crossings:
        low, high = math.log10(crossing.freq) - logf[0], logf[-1] - math.log10(crossing.freq)
        if min(low, high) < EDGE_DECADES:
            raise LoopError(
                f"a unity crossing at {crossing.freq:.4g} Hz lies within {EDGE_DECADES:g} decade of the sweep's "
                f"ends ({freq[0]:.4g} to {freq[-1]:.4g} Hz): widen the sweep"
            )
    least = min(crossings, key=lambda crossing: crossing.margin_deg)
    return Margin(least.margin_deg, least.freq, crossings, lf_gain, lf_phase, freq[0])


def margin_of_runs(voltage_path, current_path, start=None, stop=None, points_per_decade=None):
    """The margin from the two wrdata files of the loop deck."""
    voltage_run = read_run(voltage_path, start, stop, points_per_decade)
    current_run = read_run(current_path, start, stop, points_per_decade)
    loop = tian(voltage_run, current_run)
    return margin(voltage_run.freq, loop), voltage_run, current_run, loop


# netlists


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and body lines of one subcircuit of a netlist."""
    lines = logical_lines(text)
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            found.append(index)
    if len(found) != 1:
        raise LoopError(f"the netlist holds {len(found)} subcircuits named {name}, not one")
    start = found[0]
    header = lines[start].split()
    ports = []
    for field in header[2:]:
        if "=" in field or field.lower() == "params:":
            break
        ports.append(field)
    body = []
    for line in lines[start + 1 :]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            return ports, header[2 + len(ports) :], body
        if fields and fields[0].lower() == ".subckt":
            raise LoopError(f"a subcircuit is nested inside {name}")
        body.append(line)
    raise LoopError(f"subcircuit {name} has no .ends")


def is_mos(fields):
    return len(fields) > 5 and fields[0][0].upper() in "XM" and not fields[0].startswith("*")


def follower(ports, body, drain="vdd", gate="w", source="vba"):
    """Index in body of the one NMOS between the drain and source ports with its gate on the gate
    net, however it is named. An extractor may write the two diffusions in either order."""
    lowered = [port.lower() for port in ports]
    for port in (drain, source):
        if port not in lowered:
            raise LoopError(f"lna_bias_aux has no port {port} (ports {' '.join(ports)})")
    matches, near = [], []
    for index, line in enumerate(body):
        fields = line.split()
        if not is_mos(fields) or "nmos" not in fields[5].lower():
            continue
        d, g, s = (net.lower() for net in fields[1:4])
        if {d, s} == {drain, source}:
            near.append(fields[0])
            if g == gate:
                matches.append(index)
    if len(matches) != 1:
        names = ", ".join(body[index].split()[0] for index in matches) or "none"
        raise LoopError(
            f"lna_bias_aux holds {len(matches)} NMOS devices with drain {drain}, gate {gate} and source {source} "
            f"({names}), not one; NMOS from {drain} to {source} with any gate: {', '.join(near) or 'none'}. "
            "The loop must be broken at exactly one follower gate; merge fingers first if it is drawn in several"
        )
    return matches[0]


def broken_cell(netlist, name="lna_bias_aux", new_name="lna_bias_aux_loop", driver="w", gate="loop_gate"):
    """lna_bias_aux with the follower's gate moved onto a port of its own.

    The new subcircuit has the cell's ports and then two more: the driver net (w, the net that
    drove the follower's gate) and the follower's gate. Returns its text and the follower's name.
    """
    ports, params, body = subcircuit(netlist, name)
    nets = {field.lower() for line in body if not line.lstrip().startswith("*") for field in line.split()[1:]}
    if gate.lower() in nets or gate.lower() in (port.lower() for port in ports):
        raise LoopError(f"{name} already has a net named {gate}")
    if driver.lower() in (port.lower() for port in ports):
        raise LoopError(f"{driver} is a port of {name}, so it cannot be added as the driver port")
    index = follower(ports, body, gate=driver)
    fields = body[index].split()
    fields[2] = gate
    body = list(body)
    body[index] = " ".join(fields)
    header = " ".join([".subckt", new_name, *ports, driver, gate, *params])
    text = "\n".join([f"* {name} with the gate of its follower {fields[0]} moved onto port {gate}", header, *body, f".ends {new_name}"])
    return text + "\n", fields[0]


def broken_macro(text, name="tinsel_front", new_name="tinsel_front_loop", cell="lna_bias_aux",
                 new_cell="lna_bias_aux_loop", extra=("loop_drv", "loop_gate")):
    """The macro's subcircuit with its one instance of cell replaced by new_cell, whose two
    extra ports come out as two extra ports of the macro."""
    ports, params, body = subcircuit(text, name)
    instances = []
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or fields[0][0].upper() != "X":
            continue
        model = [field for field in fields[1:] if "=" not in field]
        if model and model[-1].lower() == cell.lower():
            instances.append(index)
    if len(instances) != 1:
        raise LoopError(f"{name} holds {len(instances)} instances of {cell}, not one")
    fields = body[instances[0]].split()
    position = max(index for index, field in enumerate(fields) if field.lower() == cell.lower())
    fields = fields[:position] + list(extra) + [new_cell] + fields[position + 1 :]
    body = list(body)
    body[instances[0]] = " ".join(fields)
    body = [line for line in body if not line.lower().lstrip().startswith(".include")]
    header = " ".join([".subckt", new_name, *ports, *extra, *params])
    return "\n".join([header, *body, f".ends {new_name}"]) + "\n"


def fill(template, values):
    """The template with each <<KEY>> replaced; every key must appear, and no marker may remain."""
    text = template
    for key, value in values.items():
        marker = f"<<{key}>>"
        if marker not in text:
            raise LoopError(f"the deck template holds no {marker} marker")
        text = text.replace(marker, value)
    left = re.findall(r"<<\w+>>", text)
    if left:
        raise LoopError(f"the deck template has markers that nothing fills: {' '.join(sorted(set(left)))}")
    return text
