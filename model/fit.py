#!/usr/bin/env python3
"""Fit of the lna_ds model and its IIP3 against the transistors"""

import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tinsel import bench
from tinsel.measure import MeasureError, iip3_dbm, read_wrdata

MODEL = ROOT / "model" / "lna_ds.va"
# two-tone deck, as the twotone bench runs it
F1, F2 = 880e6, 920e6
PIN_DBM = -25.0
ETONE = "25.15m"
WINDOW = (125e-9, 175e-9)

# DC sweeps of the devices about their bias: range of each drive and the points across it
GATE_RANGE = 0.05
DRAIN_RANGE = 0.05
OUT_RANGE = 0.25
POINTS = 81
FIT_DEGREE = 7

# The series is used out to twice the range it was fitted over and held beyond. Held at the
# fitted range itself, the output knee met the two-tone peaks at -20 dBm and cut the model's IIP3
# there by 5.6 dB (make model-sweeps at tt); fits over twice the range cost 3 dB at -25 dBm.
HOLD = 2.0

# gate capacitance against gate voltage, at 900 MHz
CV_RANGE = 0.06
CV_POINTS = 25
CV_DEGREE = 3

# start-up: the tone gain is within 0.5 dB of its final value once the state is within this
GAIN_BAND = 1 - 10 ** (-0.5 / 20)

# extracted nets that the model's network does not have, and where their wiring capacitance goes
# (the Rf to Cf node sits 44 ohm from the main gate at 900 MHz)
NET_MAP = {"xfb_fbp": "gmp", "xfb_fbn": "gmn"}
MODEL_NETS = ("gmp", "gmn", "gap", "gan", "dp", "dn", "outp", "outn", "rfip", "rfin", "vbm", "vba", "vss")

# Taylor terms that the model carries for each device: (p, q) is the order in (x, y)
TERMS = [(p, q) for p in range(4) for q in range(4) if p + q <= 3]
GATE_TERMS = TERMS + [(4, 0), (5, 0)]
CASCODE_TERMS = TERMS + [(0, 4), (0, 5)]


class FitError(RuntimeError):
    pass


@dataclasses.dataclass
class Bias:
    vbm: float
    vba: float
    vcas: float
    vdp: float
    vout: float
    vdd: float


@dataclasses.dataclass
class Device:
    name: str
    nets: list
    kind: str
    params: str


# running ngspice


def spiceinit(folder, model_osdi=None):
    bench.spiceinit(folder, [model_osdi] if model_osdi else [])


def compile_model(folder):
    """The model compiled with OpenVAF into the run folder."""
    target = folder / "lna_ds.osdi"
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise FitError(f"openvaf failed on {MODEL.name}: {(result.stderr or result.stdout).strip()}")
    return target


def ngspice(folder, name, text):
    """Run one deck in the folder and return its log; any error fails."""
    return bench.ngspice(folder, name, text, FitError)


def printed(log, name):
    """A value that ngspice's print wrote as 'name = value'."""
    return bench.printed(log, name, FitError)


# netlists


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise FitError(f"no subcircuit {name} in the netlist")
    return match.group(1).split(), match.group(2).splitlines()


def core_contents(netlist):
    """MOS devices and wiring capacitors of the extracted core."""
    _, lines = subcircuit(netlist, "lna_core")
    devices, capacitors = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0].upper() == "X" and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            devices.append(Device(fields[0], [net.lower() for net in fields[1:5]], fields[5], " ".join(fields[6:])))
        elif fields[0][0].upper() == "C" and len(fields) >= 4:
            capacitors.append((fields[1].lower(), fields[2].lower(), float(fields[3])))
    if not devices or not capacitors:
        raise FitError(f"the core netlist holds {len(devices)} MOS devices and {len(capacitors)} capacitors")
    return devices, capacitors


def wiring(capacitors):
    """Extracted wiring capacitance between the nets of the model's network, as C lines."""
    merged = {}
    for first, second, value in capacitors:
        ends = []
        for net in (first, second):
            net = NET_MAP.get(net, net)
            ends.append(net if net in MODEL_NETS else "vss")
        if ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends))
        merged[key] = merged.get(key, 0.0) + value
    return [f"CW{index} {a} {b} {value:.6e}" for index, ((a, b), value) in enumerate(sorted(merged.items()))]


def macro():
    """The macro's own subcircuits, without their includes, which signoff's netlist replaces."""
    lines = []
    for name in ("lna_macro.spice", "tinsel_front.spice"):
        text = (ROOT / "circuits" / name).read_text()
        lines += [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def fixture(suffix, dut, etone="etone"):
    """Two-tone sources, port and loads around one amplifier."""
    s = suffix
    return f"""
VSP1{s} sp1{s} 0 sin(0 {{{etone}}} 880meg 0 0 0)
VSP2{s} sp{s} sp1{s} sin(0 {{{etone}}} 920meg 0 0 0)
VSN1{s} sn1{s} 0 sin(0 {{{etone}}} 880meg 0 0 180)
VSN2{s} sn{s} sn1{s} sin(0 {{{etone}}} 920meg 0 0 180)
RSP{s} sp{s} rfip{s} 50
RSN{s} sn{s} rfin{s} 50
CLP{s} outp{s} 0 200f
CLN{s} outn{s} 0 200f
{dut}
"""


# decks


def header(env):
    return f".include {env['header']}\n.include {env['netlist']}\n.include {ROOT / 'benches' / 'fixture.spice'}\n"


def quiet(env, enable):
    """The macro with its port terminated and no signal, EN driven through the bench's buffer."""
    return f"""{header(env)}{macro()}
VDD vdd 0 {{vdd}}
XREF ibias vdd bench_ibias
VENB enb_in 0 {enable}
XDRV enb_in en vdd bench_endrive
RSP rfip 0 50
RSN rfin 0 50
CLP outp 0 200f
CLN outn 0 200f
XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front
"""


def bias_deck(env):
    return f"""lna_ds fit: operating point of the macro
{quiet(env, "0")}.options gmin=1e-15
.control
op
print v(xdut.xmacro.vbm) v(xdut.xmacro.vba) v(xdut.xmacro.vcas) v(xdut.xmacro.xcore.dp) v(outp) v(vdd)
.endc
.end
"""


def groups(devices):
    """One half's main, auxiliary and cascode devices."""
    found = {
        "main": [device for device in devices if device.nets[1] == "gmp"],
        "aux": [device for device in devices if device.nets[1] == "gap"],
        "cascode": [device for device in devices if device.nets[1] == "vcas" and "outp" in device.nets],
    }
    for name, members in found.items():
        if not members:
            raise FitError(f"no {name} device in the core netlist")
    return found


def copies(members, nodes, tag):
    """Instances of the core's own devices with their nets renamed; other nets go to ground."""
    lines = []
    for device in members:
        nets = [nodes.get(net, "0") for net in device.nets]
        lines.append(f"X{tag}{device.name} {' '.join(nets)} {device.kind} {device.params}")
    return "\n".join(lines)


def sweep_deck(env, bias, members, kind):
    """A two-dimensional DC sweep of one device group about its bias."""
    if kind == "cascode":
        nodes = {"dp": "nx", "outp": "ny", "vcas": "ncas"}
        x0, y0, x_range, y_range = bias.vdp, bias.vout, DRAIN_RANGE, OUT_RANGE
    else:
        nodes = {"gmp" if kind == "main" else "gap": "nx", "dp": "ny"}
        x0 = bias.vbm if kind == "main" else bias.vba
        y0, x_range, y_range = bias.vdp, GATE_RANGE, DRAIN_RANGE
    step = 2 * x_range / (POINTS - 1)
    step_y = 2 * y_range / (POINTS - 1)
    return f"""lna_ds fit: DC sweep of the {kind} devices
{header(env)}
VX nx 0 {x0}
VY ny 0 {y0}
VCAS ncas 0 {bias.vcas}
{copies(members, nodes, kind[0])}
.options gmin=1e-15 reltol=1e-6 abstol=1e-15
.control
dc VX {x0 - x_range} {x0 + x_range + step / 2} {step} VY {y0 - y_range} {y0 + y_range + step_y / 2} {step_y}
set wr_singlescale
set wr_vecnames
wrdata {kind}.txt i(VX) i(VY) v(ny)
.endc
.end
"""


def capacitance_deck(env, bias, found, freq=900e6):
    """Gate capacitance against gate voltage, and the linear capacitance on the cascode node and output."""
    held = {"gmp": bias.vbm, "gap": bias.vba, "dp": bias.vdp, "outp": bias.vout, "vcas": bias.vcas}
    lines = [f"lna_ds fit: device capacitance at {freq / 1e6:g} MHz", header(env)]
    for net, value in held.items():
        lines.append(f"VH{net} h{net} 0 {value}")
    probes = {"gmp": found["main"], "gap": found["aux"], "dp": sum(found.values(), []), "outp": found["cascode"]}
    for net, members in probes.items():
        nodes = {other: f"h{other}" for other in held}
        nodes[net] = f"p{net}"
        lines.append(f"VP{net} p{net} 0 DC {held[net]} AC 1")
        lines.append(copies(members, nodes, net))
    omega = 2 * math.pi * freq
    lines += [".options gmin=1e-15", ".control", f"ac lin 1 {freq} {freq}"]
    lines += [f"let c{net} = -imag(i(VP{net})) / {omega}" for net in ("dp", "outp")]
    lines.append("print cdp coutp")

    # step each gate across its range
    for net in ("gmp", "gap"):
        for index, value in enumerate(np.linspace(held[net] - CV_RANGE, held[net] + CV_RANGE, CV_POINTS)):
            lines.append(f"alter VP{net} dc = {value}")
            lines.append(f"ac lin 1 {freq} {freq}")
            lines.append(f"let cv_{net}_{index} = -imag(i(VP{net})) / {omega}")
            lines.append(f"print cv_{net}_{index}")
        lines.append(f"alter VP{net} dc = {held[net]}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wake_deck(env):
    """The macro waking with no signal, its supply current recorded."""
    return f"""lna_ds fit: supply current after the enable edge
{quiet(env, "pwl(0 {vdd} 100n {vdd} 101n 0)")}.options method=gear reltol=1e-4 gmin=1e-15
.control
save i(vdd) v(en)
tran 1n 1.6u 0 1n
set wr_singlescale
set wr_vecnames
wrdata wake.txt i(vdd) v(en)
.endc
.end
"""


def model_card(fit, name="lna_ds_fit"):
    fields = " ".join(f"{key}={value:.9e}" for key, value in fit.items())
    return f".model {name} lna_ds {fields}\n"


def model_macro(wires):
    """The model in the schematic passive network with the extracted wiring capacitance."""
    return f""".include {ROOT / 'circuits' / 'lna_feedback.spice'}
.subckt tinsel_front_model rfip rfin outp outn en vdd vss
XFB rfip rfin outp outn gmp gmn gap gan vbm vba vss lna_feedback
XLD outp outn vdd vss lna_load
NDS gmp gmn gap gan dp dn outp outn vbm vba en vss lna_ds_fit
{chr(10).join(wires)}
.ends tinsel_front_model
"""


def macro_vba():
    """The macro with a fixed VBA in place of lna_bias_aux, as the window sweep drives it."""
    return f"""{macro()}
.subckt tinsel_front_vba RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XCORE RFIP RFIN OUTP OUTN vbm vcas vba VDD enable_b pre_b VSS lna_core
XBM IBIAS vbm vcas VDD enable VSS lna_bias_main
VBA vba VSS {{vba_drive}}
XEN EN enable enable_b pre pre_b VDD VSS lna_enable
XLD OUTP OUTN VDD VSS lna_load
.ends tinsel_front_vba
"""


def twotone_deck(env, fit, wires, etone=ETONE, transistors="tinsel_front", vba_drive=None, stop=175e-9):
    """Model and transistors side by side in one two-tone run."""
    text = f"lna_ds check: two tones into the model and the transistors\n{header(env)}"
    text += macro_vba() if transistors == "tinsel_front_vba" else macro()
    text += model_card(fit) + model_macro(wires)
    if vba_drive is not None:
        text += f".param vba_drive={vba_drive}\n"
    text += f".param etone={etone}\nVDD vdd 0 {{vdd}}\nVENB enb_in 0 0\nXDRV enb_in en vdd bench_endrive\n"
    saves = ["v(outp_m)", "v(outn_m)"]
    vectors = ["vod_m"]
    lets = ["let vod_m = v(outp_m) - v(outn_m)"]
    if transistors:
        text += "XREF ibias vdd bench_ibias\n"
        text += fixture("_t", f"XDUT rfip_t rfin_t outp_t outn_t ibias en vdd 0 {transistors}")
        saves += ["v(outp_t)", "v(outn_t)"]
        vectors.append("vod_t")
        lets.append("let vod_t = v(outp_t) - v(outn_t)")
    text += fixture("_m", "XMOD rfip_m rfin_m outp_m outn_m en vdd 0 tinsel_front_model")

    # The cascode node solves a polynomial, so the operating point starts at the fitted bias.
    text += f".nodeset v(xmod.dp)={fit['vdp0']} v(xmod.dn)={fit['vdp0']} v(outp_m)={fit['vout0']} v(outn_m)={fit['vout0']}\n"
    text += f"""
* trap at a fixed 25 ps step, as the twotone bench
.options method=trap reltol=1e-4 vntol=1n abstol=1e-13
.control
save {' '.join(saves)}
tran 25p {stop * 1e9:g}n 0 25p
{chr(10).join(lets)}
set wr_singlescale
set wr_vecnames
wrdata twotone.txt {' '.join(vectors)}
.endc
.end
"""
    return text


# fitting


def taylor(path, x0, y0, x_range, y_range, current, terms):
    """Taylor coefficients g_pq of a two-dimensional sweep, from one polynomial fit across it."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: unreadable sweep ({error})") from None
    if data.shape[1] != 4 or len(data) != POINTS * POINTS or not np.isfinite(data).all():
        raise FitError(f"{path}: {data.shape} values, not {POINTS * POINTS} rows of 4 finite columns")
    x = (data[:, 0] - x0) / x_range
    y = (data[:, 3] - y0) / y_range

    # the grid must span the range on both drives
    for name, drive in (("x", x), ("y", y)):
        if abs(drive.min() + 1) > 1e-3 or abs(drive.max() - 1) > 1e-3:
            raise FitError(f"{path}: the {name} drive spans {drive.min():.4f} to {drive.max():.4f} of its range, not -1 to 1")
    value = -data[:, current]
    orders = [(p, q) for p in range(FIT_DEGREE + 1) for q in range(FIT_DEGREE + 1 - p)]
    basis = np.array([x**p * y**q for p, q in orders]).T
    solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
    residue = float(np.abs(value - basis @ solution).max())
    coefficients = dict(zip(orders, solution))
    result = {}
    for p, q in terms:
        result[(p, q)] = coefficients[(p, q)] * math.factorial(p) * math.factorial(q) / (x_range**p * y_range**q)
    return result, residue


def gate_capacitance(log, net, centre):
    values = np.array([printed(log, f"cv_{net}_{index}") for index in range(CV_POINTS)])
    drive = np.linspace(-CV_RANGE, CV_RANGE, CV_POINTS)
    coefficients = np.polynomial.polynomial.polyfit(drive / CV_RANGE, values, CV_DEGREE)
    return [coefficients[order] * math.factorial(order) / CV_RANGE**order for order in range(CV_DEGREE + 1)]


def wake_tau(folder):
    """Time constant of a first-order start-up that enters the gain's 0.5 dB band when the supply current does."""
    data = read_wrdata(folder / "wake.txt", ["i(vdd)", "v(en)"])
    time, current, enable = data["time"], -data["i(vdd)"], data["v(en)"]
    rise = np.flatnonzero((enable[:-1] < 0.5 * enable.max()) & (enable[1:] >= 0.5 * enable.max()))
    if not len(rise):
        raise FitError("EN never rises in the wake run")
    edge = time[rise[0]]
    final = current[time >= time[-1] - 100e-9].mean()
    if not final > 0:
        raise FitError(f"the supply current ends at {final:.3e} A, so the macro never woke")
    outside = np.flatnonzero((np.abs(current - final) > GAIN_BAND * final) & (time > edge))
    if not len(outside):
        raise FitError("the supply current is within its final band from the enable edge on, so there is no start-up to fit")
    if time[outside[-1]] > time[-1] - 500e-9:
        raise FitError("the supply current has not settled 500 ns before the end of the wake run")
    settled = time[outside[-1]] - edge
    return settled / math.log(1 / GAIN_BAND), settled


def operating_point(env, folder):
    log = ngspice(folder, "bias", bias_deck(env))
    return Bias(
        vbm=printed(log, "v(xdut.xmacro.vbm)"),
        vba=printed(log, "v(xdut.xmacro.vba)"),
        vcas=printed(log, "v(xdut.xmacro.vcas)"),
        vdp=printed(log, "v(xdut.xmacro.xcore.dp)"),
        vout=printed(log, "v(outp)"),
        vdd=printed(log, "v(vdd)"),
    )


def fit_devices(env, folder, bias, found, only=("main", "aux", "cascode")):
    """Taylor coefficients and gate capacitance of each device group at the bias."""
    result = {}
    ranges = {
        "main": (bias.vbm, bias.vdp, GATE_RANGE, DRAIN_RANGE, 2, GATE_TERMS, "m"),
        "aux": (bias.vba, bias.vdp, GATE_RANGE, DRAIN_RANGE, 2, GATE_TERMS, "a"),
        "cascode": (bias.vdp, bias.vout, DRAIN_RANGE, OUT_RANGE, 2, CASCODE_TERMS, "c"),
    }
    for kind in only:
        ngspice(folder, f"sweep_{kind}", sweep_deck(env, bias, found[kind], kind))
        x0, y0, x_range, y_range, column, terms, prefix = ranges[kind]
        coefficients, residue = taylor(folder / f"{kind}.txt", x0, y0, x_range, y_range, column, terms)
        print(f"model: {kind} fitted to {residue * 1e9:.2f} nA at worst")
        result.update({f"{prefix}_g{p}{q}": value for (p, q), value in coefficients.items()})

    log = ngspice(folder, "capacitance", capacitance_deck(env, bias, found))
    if "main" in only:
        result.update({f"m_c{order}": value for order, value in enumerate(gate_capacitance(log, "gmp", bias.vbm))})
    if "aux" in only:
        result.update({f"a_c{order}": value for order, value in enumerate(gate_capacitance(log, "gap", bias.vba))})
    if "cascode" in only:
        result.update({"cdp": printed(log, "cdp"), "cout": printed(log, "coutp")})
    return result


def fit(env, folder, netlist, wake=True):
    """Bias, Taylor coefficients, capacitances and start-up of one corner; sweeps with EN held high skip the start-up."""
    print("model: operating point of the macro", flush=True)
    bias = operating_point(env, folder)
    print(f"model: VBM {bias.vbm:.4f} V, VBA {bias.vba:.4f} V, VCAS {bias.vcas:.4f} V, "
          f"cascode node {bias.vdp:.4f} V, output {bias.vout:.4f} V")

    print("model: DC sweeps and capacitance of the core's devices", flush=True)
    devices, capacitors = core_contents(netlist)
    found = groups(devices)
    result = {"vbm0": bias.vbm, "vba0": bias.vba, "vdp0": bias.vdp, "vout0": bias.vout}
    result.update(fit_devices(env, folder, bias, found))

    if wake:
        print("model: supply current after the enable edge", flush=True)
        ngspice(folder, "wake", wake_deck(env))
        tau, settled = wake_tau(folder)
        print(f"model: supply current within the 0.5 dB band {settled * 1e9:.1f} ns after EN, tau {tau * 1e9:.1f} ns")
        result["tau"] = tau
    result.update({"vfit_gate": HOLD * GATE_RANGE, "vfit_drain": HOLD * DRAIN_RANGE, "vfit_out": HOLD * OUT_RANGE})
    return result, wiring(capacitors), bias, found


# checking


def intercepts(path, names):
    data = read_wrdata(path, names)
    return {name: iip3_dbm(data["time"], data[name], F1, F2, PIN_DBM, *WINDOW) for name in names}


def environment():
    return bench.environment("model", FitError)


def main():
    parser = argparse.ArgumentParser(description="fit the lna_ds model and compare its IIP3 with the transistors")
    parser.parse_args()
    try:
        env = environment()
        folder = pathlib.Path(env["folder"])
        netlist = pathlib.Path(env["netlist"]).read_text()
        osdi = compile_model(folder)
        spiceinit(folder, osdi)
        print(f"model: corner {env['corner']}, netlist {env['netlist']}", flush=True)

        parameters, wires, _, _ = fit(env, folder, netlist)
        for key, value in parameters.items():
            print(f"model: {key} = {value:.6e}")
        (folder / "lna_ds_fit.model").write_text(model_card(parameters))

        print("model: two tones into the model and the transistors", flush=True)
        ngspice(folder, "twotone", twotone_deck(env, parameters, wires))
        result = intercepts(folder / "twotone.txt", ["vod_t", "vod_m"])
    except (FitError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    transistors, model = result["vod_t"].iip3_dbm, result["vod_m"].iip3_dbm
    print(f"transistor_iip3_dbm = {transistors:.4f}")
    print(f"model_iip3_dbm = {model:.4f}")
    print(f"iip3_error_db = {abs(model - transistors):.4f}")
    print(f"transistor_fund_dbv = {20 * math.log10(result['vod_t'].fundamental):.4f}")
    print(f"model_fund_dbv = {20 * math.log10(result['vod_m'].fundamental):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
