# ============================================================================
# blocks.py    Block simulations that give the model its parameters
# ============================================================================

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .wavefile import MeasureError, column, read_table

BOLTZMANN = 1.380649e-23
TRIM_CODES = (0, 1, 2, 4, 8)
MISMATCH_CODES = (0, 8)
MISMATCH_SECTIONS = ("mos_", "res_", "cap_")
TEST_FREQUENCY = 10e6
DRIVER_NOISE_FREQUENCY = 1e9
SPICE_FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.e]+)", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Run set-up
# ---------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    flo: float
    folder: Path
    header: Path
    netlist: Path
    root: Path

    @property
    def kelvin(self):
        return self.temp + 273.15


def environment_value(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise MeasureError(f"{name} is not set")
    return value


def environment_number(name):
    value = environment_value(name)
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {value!r}") from None


def corner_from_environment():
    corner = Corner(name=environment_value("SIGNOFF_CORNER"),
                    vdd=environment_number("SIGNOFF_VDD"),
                    temp=environment_number("SIGNOFF_TEMP"),
                    flo=environment_number("SIGNOFF_FLO"),
                    folder=Path(environment_value("SIGNOFF_DIR")),
                    header=Path(environment_value("SIGNOFF_HEADER")),
                    netlist=Path(environment_value("SIGNOFF_NETLIST")),
                    root=Path.cwd())
    for path in (corner.folder, corner.header, corner.netlist):
        if not path.exists():
            raise MeasureError(f"{path}: no such file or folder")
    return corner


# ---------------------------------------------------------------------------
# Netlist look-ups
# ---------------------------------------------------------------------------

def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def device_line(body, model, wanted):
    """First instance of model whose nets include every net in wanted, with its parameters."""
    for line in body.splitlines():
        fields = line.split()
        if model not in [field.lower() for field in fields]:
            continue
        at = [field.lower() for field in fields].index(model)
        nets = [field.lower() for field in fields[1:at]]
        if all(net in nets for net in wanted):
            return nets, " ".join(fields[at + 1:])
    raise MeasureError(f"no {model} on nets {', '.join(wanted)}")


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def run_deck(corner, name, body, header=None):
    """Writes and runs one deck in the run folder, returns its printed figures and CPU-seconds."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"piestack model block run {name}\n"
                    f".include {header or corner.header}\n"
                    f".include {corner.netlist}\n"
                    f"{body}\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                stdout=output, stderr=subprocess.STDOUT, timeout=1800)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error|fatal|aborted|timestep too small",
                                           text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    figures = {}
    for line in text.splitlines():
        match = SPICE_FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, seconds


def sweep_table(path, name):
    """Sweep variable and one column of a DC wrdata table."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or [field.lower() for field in lines[0]][-1] != name:
        raise MeasureError(f"{path}: no column {name}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected two finite columns")
    return data[:, 0], data[:, 1]


def needed(figures, name, deck):
    if name not in figures or not np.isfinite(figures[name]):
        raise MeasureError(f"{deck}: no figure {name}")
    return figures[name]


# ---------------------------------------------------------------------------
# Switch: conductance against gate voltage, I-V and on-state noise
# ---------------------------------------------------------------------------

def switch_deck(parameters, vdd):
    return f"""
vg  g 0 dc {vdd} ac 1
vd  d 0 10m
iin dn 0 dc 0 ac 1
vgn gn 0 {vdd}
xsw  d  g  0 0 sg13_lv_nmos {parameters}
xswn dn gn 0 0 sg13_lv_nmos {parameters}
vgl gl 0 {vdd}
vsl sl 0 0
vdl dl sl 10m
xswl dl gl sl 0 sg13_lv_nmos {parameters}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(dn) iin dec 2 {TEST_FREQUENCY} {2 * TEST_FREQUENCY}
setplot noise1
let onoise_v = onoise_spectrum
let inoise_a = inoise_spectrum
echo onoise_v = $&onoise_v
echo inoise_a = $&inoise_a
ac lin 1 {TEST_FREQUENCY} {TEST_FREQUENCY}
let c_gate_f = -imag(i(vg))/(2*pi*{TEST_FREQUENCY})
echo c_gate_f = $&c_gate_f
dc vg 0 {vdd} 0.01
let gds = -i(vd)/0.01
wrdata switch_gate.dat gds
alter vg {vdd}
dc vd -0.3 0.3 0.01
let ids = -i(vd)
wrdata switch_iv.dat ids
dc vsl -0.3 0.3 0.01
let gsl = -i(vdl)/0.01
wrdata switch_level.dat gsl
alter vg 0
dc vd -0.6 0.3 0.01
let ids = -i(vd)
wrdata switch_off.dat ids
quit
.endc
"""


def fit_switch(corner, report):
    text = corner.netlist.read_text()
    core = subcircuit(text, "piestack_core")
    _, parameters = device_line(core, "sg13_lv_nmos", ("n0", "lo0", "vss"))
    figures, seconds = run_deck(corner, "switch", switch_deck(parameters, corner.vdd))
    report["switch"] = seconds

    gate, conductance = sweep_table(corner.folder / "switch_gate.dat", "gds")
    drain, current = sweep_table(corner.folder / "switch_iv.dat", "ids")
    level, level_conductance = sweep_table(corner.folder / "switch_level.dat", "gsl")
    off_drain, off_current = sweep_table(corner.folder / "switch_off.dat", "ids")

    onoise = needed(figures, "onoise_v", "switch")
    inoise = needed(figures, "inoise_a", "switch")
    r_on = onoise / inoise
    on_conductance = float(conductance[-1])
    if not 1.0 < 1 / on_conductance < 1e3:
        raise MeasureError(f"switch on-resistance {1 / on_conductance:g} ohm is out of range")
    gamma = inoise ** 2 * r_on / (4 * BOLTZMANN * corner.kelvin)
    above = np.nonzero(conductance > 0.05 * on_conductance)[0]
    if len(above) == 0:
        raise MeasureError("switch never conducts")
    return {"r_on_ohm": 1 / on_conductance,
            "c_gate_ff": needed(figures, "c_gate_f", "switch") * 1e15,
            "r_on_noise_ohm": r_on,
            "switch_gamma": gamma,
            "switch_vth_v": float(gate[above[0]]),
            "gate": np.asarray(gate), "conductance": np.clip(np.asarray(conductance), 0, None),
            "drain": np.asarray(drain), "current": np.asarray(current),
            "level": np.asarray(level), "level_conductance": np.asarray(level_conductance),
            "off_drain": np.asarray(off_drain), "off_current": np.asarray(off_current)}


# ---------------------------------------------------------------------------
# Capacitors: C_R, C_B and the core's node capacitances
# ---------------------------------------------------------------------------

def capacitor_deck(cr_parameters, cb_parameters, vdd):
    return f"""
vr  r 0 dc 0 ac 1
vb  b 0 dc 0 ac 1
xcr r 0 cap_cmim {cr_parameters}
xcb b 0 cap_cmim {cb_parameters}
vrf rf 0 dc 0 ac 1
vp0 phs0 0 {vdd}
vp1 phs1 0 {vdd}
vp2 phs2 0 {vdd}
vp3 phs3 0 {vdd}
rp0 phs0 ph0 50
rp1 phs1 ph1 50
rp2 phs2 ph2 50
rp3 phs3 ph3 50
vdd vdd 0 {vdd}
xcore rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd 0 piestack_core
xbase bb0 bb1 bb2 bb3 0 piestack_baseband
xwire rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 clk2x 0 piestack_wires
cl0 bb0 0 0.5p
cl1 bb1 0 0.5p
cl2 bb2 0 0.5p
cl3 bb3 0 0.5p
.control
set num_threads=1
let w = 2*pi*{TEST_FREQUENCY}
ac lin 1 {TEST_FREQUENCY} {TEST_FREQUENCY}
let c_r_f = -imag(i(vr))/w
let c_b_f = -imag(i(vb))/w
let c_rf_off_f = -imag(i(vrf))/w
echo c_r_f = $&c_r_f
echo c_b_f = $&c_b_f
echo c_rf_off_f = $&c_rf_off_f
alter vp0 0
alter vp1 0
alter vp2 0
alter vp3 0
ac lin 1 {TEST_FREQUENCY} {TEST_FREQUENCY}
let w = 2*pi*{TEST_FREQUENCY}
let c_rf_on_f = -imag(i(vrf))/w
echo c_rf_on_f = $&c_rf_on_f
alter vp0 ac = 1
noise v(lo0) vp0 lin 11 {DRIVER_NOISE_FREQUENCY} {2 * DRIVER_NOISE_FREQUENCY}
let lo_noise_v = onoise_total/sqrt({DRIVER_NOISE_FREQUENCY})
echo lo_noise_v = $&lo_noise_v
quit
.endc
"""


def fit_capacitors(corner, report):
    text = corner.netlist.read_text()
    core = subcircuit(text, "piestack_core")
    base = subcircuit(text, "piestack_baseband")
    _, cr_parameters = device_line(core, "cap_cmim", ("rf", "n0"))
    _, cb_parameters = device_line(base, "cap_cmim", ("bb0",))
    body = f".include {corner.root / 'spice' / 'piestack_wires.spice'}\n"
    body += capacitor_deck(cr_parameters, cb_parameters, corner.vdd)
    figures, seconds = run_deck(corner, "capacitors", body)
    report["capacitors"] = seconds
    c_r = needed(figures, "c_r_f", "capacitors")
    c_b = needed(figures, "c_b_f", "capacitors")
    off = needed(figures, "c_rf_off_f", "capacitors")
    on = needed(figures, "c_rf_on_f", "capacitors")

    # All switches on grounds every bottom plate, so the rf node sees C_p and
    # four C_R. All off leaves each C_R in series with its bottom plate.
    c_rf = on - 4 * c_r
    series = (off - c_rf) / 4
    if not (c_rf > 0 and 0 < series < c_r):
        raise MeasureError(f"node capacitances do not fit (rf {c_rf:g} F, series {series:g} F)")
    c_bottom = series * c_r / (c_r - series)
    return {"lo_noise_nv": needed(figures, "lo_noise_v", "capacitors") * 1e9,
            "c_r_pf": c_r * 1e12, "c_b_pf": (c_b + 0.5e-12 + 20e-15) * 1e12,
            "c_rf_ff": c_rf * 1e15, "c_bottom_ff": c_bottom * 1e15}


# ---------------------------------------------------------------------------
# Phase generator into the core: widths against the trim code, LO edges
# ---------------------------------------------------------------------------

def phasegen_deck(vdd, flo, codes, stop):
    lines = [f"""
.param code = 0
.func bit(c, n) {{floor(c/2**n) - 2*floor(c/2**(n+1))}}
vdd   vdd    0  {vdd}
vclk  clksrc 0  pulse(0 {vdd} 0 30p 30p {0.5 / (2 * flo) - 30e-12} {1 / (2 * flo)})
rclk  clksrc clk2x 50
vt0   t0  0  {{{vdd}*bit(code, 0)}}
vt1   t1  0  {{{vdd}*bit(code, 1)}}
vt2   t2  0  {{{vdd}*bit(code, 2)}}
vt3   t3  0  {{{vdd}*bit(code, 3)}}
xgen clk2x t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 ph0 ph1 ph2 ph3 vdd 0 piestack_phasegen
xcore rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd 0 piestack_core
xbase bb0 bb1 bb2 bb3 0 piestack_baseband
xwire rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 clk2x 0 piestack_wires
rrf   rf  0  50
cl0   bb0 0  0.5p
cl1   bb1 0  0.5p
cl2   bb2 0  0.5p
cl3   bb3 0  0.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo0) v(lo1) v(lo2) v(lo3)
"""]
    for code in codes:
        lines.append(f"alterparam code = {code}\nreset\ntran 5p {stop}\n"
                     f"wrdata phasegen_code{code}.dat v(lo0) v(lo1) v(lo2) v(lo3)\ndestroy all")
    lines.append("quit\n.endc")
    return "\n".join(lines)


def edge_time(time, values, low, high, start, rising):
    """10 to 90% edge duration of the first edge after start."""
    first = measure.crossings(time, values, low)[0 if rising else 1]
    second = measure.crossings(time, values, high)[0 if rising else 1]
    first, second = first[first > start], second[second > start]
    if len(first) == 0 or len(second) == 0:
        raise MeasureError("no LO edge after the settling time")
    if rising:
        return float(second[second > first[0]][0] - first[0])
    return float(first[first > second[0]][0] - second[0])


def falling_positions(time, waves, threshold, period, start):
    """Falling 50% crossing of each phase within its own slot, phase 0 ending at 25%."""
    falls = []
    for wave in waves:
        _, crossing = measure.crossings(time, wave, threshold)
        crossing = crossing[crossing > start]
        if len(crossing) == 0:
            raise MeasureError("a phase has no falling edge after the settling time")
        falls.append(crossing[0])
    ends = []
    for phase, fall in enumerate(falls):
        slot = ((fall - falls[0]) / period * 100 - 25.0 * phase) % 100
        ends.append(25.0 + (slot + 50) % 100 - 50)
    return ends


def phasegen_widths(corner, name, codes, flo, header=None):
    """Widths in percent of every phase at each code, and the code-0 waveforms."""
    period = 1 / flo
    settle = max(4e-9, 4 * period)
    stop = settle + 3 * period
    body = f".include {corner.root / 'spice' / 'piestack_wires.spice'}\n"
    body += phasegen_deck(corner.vdd, flo, codes, stop).replace("phasegen_code", f"{name}_code")
    _, seconds = run_deck(corner, name, body, header)
    widths = {}
    for code in codes:
        table = read_table(corner.folder / f"{name}_code{code}.dat")
        time = column(table, "time")
        waves = [column(table, f"v(lo{phase})") for phase in range(4)]
        widths[code] = np.array([measure.width_percent(time, wave, corner.vdd / 2, period,
                                                       settle, stop) for wave in waves])
        if code == 0:
            first = (time, waves, settle)
    return widths, first, seconds


def mismatch_header(corner):
    """The run's header with the kit's mismatch sections for MOS, resistors and capacitors."""
    lines = []
    changed = 0
    for line in corner.header.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and \
                fields[2].lower().startswith(MISMATCH_SECTIONS) and \
                not fields[2].lower().endswith("_mismatch"):
            line = f"{line}_mismatch"
            changed += 1
        lines.append(line)
    if changed != 4:
        raise MeasureError(f"{corner.header}: expected four model sections, found {changed}")
    path = corner.folder / "mismatch_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def fit_phasegen(corner, report):
    flo = 1.5e9
    period = 1 / flo
    to_ps = period / 100 * 1e12
    widths, (time, waves, settle), seconds = phasegen_widths(corner, "phasegen", TRIM_CODES, flo)
    report["phasegen"] = seconds
    rise = edge_time(time, waves[0], 0.1 * corner.vdd, 0.9 * corner.vdd, settle, True)
    fall = edge_time(time, waves[0], 0.1 * corner.vdd, 0.9 * corner.vdd, settle, False)
    ends = falling_positions(time, waves, corner.vdd / 2, period, settle)

    # Binary weights of each phase in ps, from the single-bit codes
    untrimmed = widths[0]
    weights = np.array([untrimmed - widths[1 << bit] for bit in range(4)]) * to_ps
    if np.any(weights <= 0):
        raise MeasureError("a trim bit does not narrow its phase")

    # Four phases under the kit's mismatch models, one seed
    spread, _, seconds = phasegen_widths(corner, "mismatch", MISMATCH_CODES, flo,
                                         mismatch_header(corner))
    report["mismatch"] = seconds
    untrimmed_sigma = float(np.std(spread[0] - untrimmed, ddof=1)) * to_ps
    msb = (spread[0] - spread[8]) * to_ps
    weight_sigma = float(np.std(msb / weights[3], ddof=1))
    return {"untrimmed_ps": untrimmed * to_ps, "weights_ps": weights,
            "untrimmed_pct": float(np.max(untrimmed)),
            "step_mean_pts": float(np.mean(weights.sum(axis=0)) / 15 / to_ps),
            "lsb_step_pts": float(np.max(weights[0])) / to_ps,
            "untrimmed_sigma_ps": untrimmed_sigma, "weight_sigma": weight_sigma,
            "lo_rise_ps": rise * 1e12, "lo_fall_ps": fall * 1e12, "ends_pct": ends}


# ---------------------------------------------------------------------------
# Detector: comparator offset over seeds, input noise, averager settling
# ---------------------------------------------------------------------------

OFFSET_SEEDS = 8
OFFSET_SPAN = 12e-3
DECISIONS = 30
CAL_PERIOD = 2e-9


def offset_deck(vdd):
    stop = (DECISIONS + 1) * CAL_PERIOD
    return f"""
vdd   vdd 0 {vdd}
ven   en  0 {vdd}
vdiff d   0 pwl(0 {-OFFSET_SPAN} {stop} {OFFSET_SPAN})
binp  inp 0 v = {vdd / 4} + v(d)/2
binn  inn 0 v = {vdd / 4} - v(d)/2
xpre  inp inn en amp_p amp_n vdd 0 piestack_detector_preamp
xcmp  amp_p amp_n clkb up down vdd 0 piestack_detector_strongarm
vclk  clkb 0 pulse({vdd} 0 {CAL_PERIOD / 2} 30p 30p {CAL_PERIOD / 2 - 60e-12} {CAL_PERIOD})
cup   up   0 5f
cdown down 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(up) v(down) v(d)
tran 10p {stop}
wrdata offset.dat v(up) v(down) v(d)
quit
.endc
"""


def trip_voltage(path, vdd):
    """Differential input at which the decision, read at the end of evaluation, changes sign.

    Near the trip the comparator may still be resolving at the end of the
    evaluation at slow_cold, so the input is interpolated between the two
    decisions on either side of zero, each at the start of its evaluation.
    """
    table = read_table(path)
    time = column(table, "time")
    up, down, difference = column(table, "v(up)"), column(table, "v(down)"), column(table, "v(d)")
    decisions = np.interp(CAL_PERIOD * (np.arange(DECISIONS) + 0.97), time, up - down)
    inputs = np.interp(CAL_PERIOD * (np.arange(DECISIONS) + 0.5), time, difference)
    if not (decisions[0] < -0.5 * vdd and decisions[-1] > 0.5 * vdd):
        raise MeasureError(f"{path}: the decisions do not trip inside the ramp")
    changes = np.nonzero((decisions[1:] > 0) != (decisions[:-1] > 0))[0]
    if len(changes) != 1:
        raise MeasureError(f"{path}: the decisions change sign {len(changes)} times")
    index = changes[0]
    below, above = decisions[index], decisions[index + 1]
    share = -below / (above - below)
    return float(inputs[index] + share * (inputs[index + 1] - inputs[index]))


def seeded_header(header, seed, folder):
    text = header.read_text()
    if not re.search(r"seed=\d+", text):
        raise MeasureError(f"{header}: no seed option")
    path = folder / f"header_seed{seed}.spice"
    path.write_text(re.sub(r"seed=\d+", f"seed={seed}", text))
    return path


def detector_deck(vdd):
    return f"""
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vinp inp 0 dc {vdd / 4} ac 1
vinn inn 0 dc {vdd / 4}
xpre inp inn en amp_p amp_n vdd 0 piestack_detector_preamp
vstep in 0 pwl(0 0 1n 0 1.01n {vdd})
xav  in out 0 piestack_detector_averager
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(amp_p, amp_n) vinp dec 20 1e5 1e9
setplot noise2
let input_noise_v = inoise_total
echo input_noise_v = $&input_noise_v
tran 10p 41n
wrdata averager.dat v(out)
quit
.endc
"""


def averager_tau(path, vdd):
    """Slowest time constant of the averager from the tail of its step response."""
    table = read_table(path)
    time, out = column(table, "time"), column(table, "v(out)")
    error = vdd - out
    window = (time > 11e-9) & (error > 1e-4 * vdd)
    if np.count_nonzero(window) < 10 or abs(out[-1] - vdd) > 0.05 * vdd:
        raise MeasureError(f"{path}: the averager does not settle")
    slope, _ = np.polyfit(time[window], np.log(error[window]), 1)
    return -1 / slope


def fit_detector(corner, report):
    mismatch = mismatch_header(corner)
    trips = []
    seconds = 0.0
    for seed in range(1, OFFSET_SEEDS + 1):
        header = seeded_header(mismatch, seed, corner.folder)
        _, cost = run_deck(corner, f"offset_seed{seed}", offset_deck(corner.vdd), header)
        seconds += cost
        trips.append(trip_voltage(corner.folder / "offset.dat", corner.vdd))
    report["offset"] = seconds
    figures, cost = run_deck(corner, "detector", detector_deck(corner.vdd))
    report["detector"] = cost
    tau = averager_tau(corner.folder / "averager.dat", corner.vdd)
    trips = np.array(trips)
    return {"offset_sigma_mv": float(np.std(trips, ddof=1)) * 1e3,
            "offset_mean_mv": float(np.mean(trips)) * 1e3,
            "comparator_noise_uv": needed(figures, "input_noise_v", "detector") * 1e6,
            "averager_tau_ns": tau * 1e9}


# ---------------------------------------------------------------------------
# All block runs of one corner
# ---------------------------------------------------------------------------

def fit_all(corner):
    report = {}
    parameters = {}
    parameters.update(fit_switch(corner, report))
    parameters.update(fit_capacitors(corner, report))
    parameters.update(fit_phasegen(corner, report))
    parameters.update(fit_detector(corner, report))
    return parameters, report
