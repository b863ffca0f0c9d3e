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

from . import calibration, measure
from .wavefile import MeasureError, column, read_table

BOLTZMANN = 1.380649e-23
TRIM_CODES = (0, 1, 2, 4, 8)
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

PHASEGEN_SETTLE = 2.5e-9
GUARD_PERIODS = 2.0
WINDOW_PERIODS = 2.35
TRIM_EDGE = 10e-12
SETTLED_PTS = 0.05
PHASEGEN_SEEDS = 10
SEED_CODES = (0, 8)


def code_schedule(flo, codes):
    """(code, applied, window start, window stop) of every code in one run, and its stop time.

    The codes follow each other in one transient, so the divider settles
    once. Every new code gets two periods of guard before its window,
    because at slow_cold the first pulse after a change of code still
    comes out up to 2 points off.
    """
    if len(codes) == 0:
        raise MeasureError("no trim codes to run")
    period = 1 / flo
    settle = max(PHASEGEN_SETTLE, 3 * period)
    window = WINDOW_PERIODS * period
    schedule = [(codes[0], 0.0, settle, settle + window)]
    for code in codes[1:]:
        applied = schedule[-1][3]
        start = applied + GUARD_PERIODS * period
        schedule.append((code, applied, start, start + window))
    return schedule, schedule[-1][3]


def trim_source(vdd, schedule, bit):
    points = []
    for code, applied, _, _ in schedule:
        level = vdd * (code >> bit & 1)
        if points:
            points.append(f"{applied:.6g} {points[-1].split()[1]}")
            points.append(f"{applied + TRIM_EDGE:.6g} {level:g}")
        else:
            points.append(f"0 {level:g}")
    return f"vt{bit}   t{bit}  0  pwl({' '.join(points)})"


def phasegen_deck(vdd, flo, codes, name):
    schedule, stop = code_schedule(flo, codes)
    trims = "\n".join(trim_source(vdd, schedule, bit) for bit in range(4))
    return f"""
vdd   vdd    0  {vdd}
vclk  clksrc 0  pulse(0 {vdd} 0 30p 30p {0.5 / (2 * flo) - 30e-12} {1 / (2 * flo)})
rclk  clksrc clk2x 50
{trims}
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
tran 5p {stop:.9g}
wrdata {name}.dat v(lo0) v(lo1) v(lo2) v(lo3)
quit
.endc
"""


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


def settled_width(time, wave, threshold, period, start, stop):
    """Mean width in percent over the window, which must hold pulses of one width."""
    pairs = measure.pulses(time, wave, threshold, start, stop)
    if len(pairs) < 2:
        raise MeasureError("fewer than two complete pulses in the window")
    widths = [100 * (fall - rise) / period for rise, fall in pairs]
    if max(widths) - min(widths) > SETTLED_PTS:
        raise MeasureError(f"pulse widths vary by {max(widths) - min(widths):.3f} point "
                           "inside one window, so the phase generator has not settled")
    return float(np.mean(widths))


def phasegen_widths(corner, name, codes, flo, header=None):
    """Widths in percent and fall positions of every phase at each code, and the first window's waves."""
    period = 1 / flo
    body = f".include {corner.root / 'spice' / 'piestack_wires.spice'}\n"
    body += phasegen_deck(corner.vdd, flo, codes, name)
    _, seconds = run_deck(corner, name, body, header)
    table = read_table(corner.folder / f"{name}.dat")
    time = column(table, "time")
    waves = [column(table, f"v(lo{phase})") for phase in range(4)]
    schedule, _ = code_schedule(flo, codes)
    widths, ends = {}, {}
    for code, _, start, stop in schedule:
        widths[code] = np.array([settled_width(time, wave, corner.vdd / 2, period, start, stop)
                                 for wave in waves])
        ends[code] = np.array(falling_positions(time, waves, corner.vdd / 2, period, start))
    first = (time, waves, schedule[0][2])
    return widths, ends, first, seconds


def mismatch_header(corner, seed=None):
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
    if seed is None:
        return path
    return seeded_header(path, seed, corner.folder)


def bit_weights_ps(widths, to_ps):
    """Binary weights of each phase in ps, from the single-bit codes."""
    weights = np.array([widths[0] - widths[1 << bit] for bit in range(4)]) * to_ps
    if np.any(weights <= 0):
        raise MeasureError("a trim bit does not narrow its phase")
    return weights


def fit_phasegen(corner, report):
    flo = calibration.CAL_FLO_HZ
    period = 1 / flo
    to_ps = period / 100 * 1e12
    widths, ends, (time, waves, settle), seconds = phasegen_widths(corner, "phasegen",
                                                                   TRIM_CODES, flo)
    report["phasegen"] = seconds
    rise = edge_time(time, waves[0], 0.1 * corner.vdd, 0.9 * corner.vdd, settle, True)
    fall = edge_time(time, waves[0], 0.1 * corner.vdd, 0.9 * corner.vdd, settle, False)
    untrimmed = widths[0]
    weights = bit_weights_ps(widths, to_ps)
    return {"untrimmed_ps": untrimmed * to_ps, "weights_ps": weights,
            "untrimmed_pct": float(np.max(untrimmed)),
            "step_mean_pts": float(np.mean(weights.sum(axis=0)) / 15 / to_ps),
            "lsb_step_pts": float(np.max(weights[0])) / to_ps,
            "lo_rise_ps": rise * 1e12, "lo_fall_ps": fall * 1e12,
            "ends_pct": list(ends[0]), "ends_code8_pct": list(ends[8])}


# ---------------------------------------------------------------------------
# Phase generator spread over seeds, and widths at the run's fLO
# ---------------------------------------------------------------------------

def spacing_errors(ends_pct):
    """Error of the spacing from each phase's fall to the next one's, in points."""
    ends = np.asarray(ends_pct, float)
    if ends.shape[-1] != 4 or not np.all(np.isfinite(ends)):
        raise MeasureError("fall positions must be four finite numbers a set")
    return np.roll(ends, -1, axis=-1) - ends


def fall_offsets(ends_pct, nominal_pct):
    """Fall positions against the nominal ones, less their mean over the four phases."""
    offsets = np.asarray(ends_pct, float) - np.asarray(nominal_pct, float)
    if offsets.shape[-1] != 4 or not np.all(np.isfinite(offsets)):
        raise MeasureError("fall positions must be four finite numbers a set")
    return offsets - offsets.mean(axis=-1, keepdims=True)


def fall_sigma(offsets):
    """Sigma of one phase's own fall offset, from zero-sum sets of four.

    Removing the mean of four independent offsets leaves three degrees of
    freedom a set, so the sum of squares is divided by three per set.
    """
    offsets = np.atleast_2d(np.asarray(offsets, float))
    if offsets.shape[1] != 4 or len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise MeasureError("fall offsets need at least two sets of four")
    if np.max(np.abs(offsets.sum(axis=1))) > 1e-9:
        raise MeasureError("fall offsets must add up to zero in every set")
    return float(np.sqrt(np.sum(offsets ** 2) / (3 * len(offsets))))


def pooled_sigma(samples):
    """Sigma about each column's own mean, pooled over the columns."""
    samples = np.atleast_2d(np.asarray(samples, float))
    if len(samples) < 2 or not np.all(np.isfinite(samples)):
        raise MeasureError("a sigma needs at least two finite samples a column")
    deviations = samples - samples.mean(axis=0)
    return float(np.sqrt(np.sum(deviations ** 2) / (samples.size - samples.shape[1])))


def fit_phasegen_spread(corner, report, nominal):
    """Untrimmed widths, MSB weights and fall positions of PHASEGEN_SEEDS mismatch samples."""
    to_ps = 1 / calibration.CAL_FLO_HZ / 100 * 1e12
    untrimmed, msb, ends = [], [], []
    seconds = 0.0
    for seed in range(1, PHASEGEN_SEEDS + 1):
        header = mismatch_header(corner, seed)
        widths, seed_ends, _, cost = phasegen_widths(corner, f"phasegen_seed{seed}", SEED_CODES,
                                                     calibration.CAL_FLO_HZ, header)
        seconds += cost
        untrimmed.append(widths[0] * to_ps)
        msb.append((widths[0] - widths[8]) * to_ps)
        ends.append(seed_ends[8])
    report["phasegen_seeds"] = seconds
    untrimmed, msb, ends = np.array(untrimmed), np.array(msb), np.array(ends)
    offsets = fall_offsets(ends, nominal["ends_code8_pct"])
    return {"untrimmed_sigma_ps": pooled_sigma(untrimmed),
            "weight_sigma": pooled_sigma(msb / nominal["weights_ps"][3]),
            "fall_sigma_pts": fall_sigma(offsets),
            "fall_spacing_sigma_pts": float(np.sqrt(np.mean(spacing_errors(ends) ** 2))),
            "seed_untrimmed_pct": untrimmed / to_ps}


def fit_phasegen_shift(corner, report, nominal):
    """Width of every code at the run's fLO less its width at the calibration fLO, in ps.

    The widening of a pulse is not a fixed time across fLO, so the codes
    are run again at the run's fLO. At the calibration fLO the shift is zero.
    """
    shape = (4, calibration.CODES)
    if abs(corner.flo - calibration.CAL_FLO_HZ) < 1.0:
        return {"shift_ps": np.zeros(shape)}
    to_ps = 1 / corner.flo / 100 * 1e12
    widths, _, _, seconds = phasegen_widths(corner, "phasegen_flo", TRIM_CODES, corner.flo)
    report["phasegen_flo"] = seconds
    here = calibration.code_widths_ps(widths[0] * to_ps, bit_weights_ps(widths, to_ps))
    there = calibration.code_widths_ps(nominal["untrimmed_ps"], nominal["weights_ps"])
    return {"shift_ps": here - there}


# ---------------------------------------------------------------------------
# Detector: comparator offset over seeds, input noise, averager settling
# ---------------------------------------------------------------------------

OFFSET_SEEDS = 8
OFFSET_SPAN = 12e-3
DECISIONS = 30
CAL_PERIOD = 2e-9


def offset_deck(vdd, name="offset"):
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
wrdata {name}.dat v(up) v(down) v(d)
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


def fit_detector(corner, report, mismatch=True):
    parameters = {}
    if mismatch:
        trips = []
        seconds = 0.0
        for seed in range(1, OFFSET_SEEDS + 1):
            name = f"offset_seed{seed}"
            _, cost = run_deck(corner, name, offset_deck(corner.vdd, name),
                               mismatch_header(corner, seed))
            seconds += cost
            trips.append(trip_voltage(corner.folder / f"{name}.dat", corner.vdd))
        report["offset"] = seconds
        trips = np.array(trips)
        parameters["offset_sigma_mv"] = float(np.std(trips, ddof=1)) * 1e3
        parameters["offset_mean_mv"] = float(np.mean(trips)) * 1e3
    figures, cost = run_deck(corner, "detector", detector_deck(corner.vdd))
    report["detector"] = cost
    tau = averager_tau(corner.folder / "averager.dat", corner.vdd)
    parameters["comparator_noise_uv"] = needed(figures, "input_noise_v", "detector") * 1e6
    parameters["averager_tau_ns"] = tau * 1e9
    return parameters


# ---------------------------------------------------------------------------
# Detector paths: slicer and averager of each phase, divider and mux
# ---------------------------------------------------------------------------

DETECTOR_COPIES = 8
PATH_SETTLE = 1.5e-9
PATH_PERIODS = 2
LO_EDGE_S = 37.5e-12


def detector_path_deck(vdd, flo, copies):
    """Copies of the whole detector, each its own mismatch sample, fed 25% LO pulses.

    The comparator is idle, so each averager input settles to the mean of
    its slicer's output at once, and the averagers start from VDD/4 to
    skip their 20 ns of settling. The operating point sets the divider.
    """
    period = 1 / flo
    stop = PATH_SETTLE + PATH_PERIODS * period
    lines = [f"""
.param edge = {LO_EDGE_S * flo:.6g}
.param lead = 0.01
.func rise(s)    {{min(max((s-lead)/edge, 0), 1)}}
.func fall(s, w) {{min(max((lead+edge/2+w-s)/edge+0.5, 0), 1)}}
vdd  vdd 0 {vdd}
ven  en  0 {vdd}"""]
    for phase in range(4):
        lines.append(f"vsaw{phase} saw{phase} 0 pulse(0 1 {phase * period / 4:.6g} "
                     f"{period - 1e-12:.6g} 1p 0 {period:.6g})")
        lines.append(f"bsrc{phase} src{phase} 0 v = {vdd}*min(rise(v(saw{phase})), "
                     f"fall(v(saw{phase}), 0.25))")
    starts, saves = [], []
    for copy in range(copies):
        for phase in range(4):
            lines.append(f"rlo{copy}_{phase} src{phase} lo{copy}_{phase} 50")
            starts.append(f"v(xd{copy}.xav{phase}.mid)={vdd / 4} v(xd{copy}.avg{phase})={vdd / 4}")
            saves.append(f"v(xd{copy}.pulse{phase})")
        saves.append(f"v(xd{copy}.ref)")
        lines.append(f"xd{copy} lo{copy}_0 lo{copy}_1 lo{copy}_2 lo{copy}_3 0 0 en 0 0 dec{copy} "
                     f"vdd 0 piestack_detector")
    lines.append(".ic " + " ".join(starts))
    lines.append(f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
tran 5p {stop:.9g}
wrdata detector_paths.dat {' '.join(saves)}
quit
.endc""")
    return "\n".join(lines)


def path_errors(path, vdd, flo, copies):
    """Mean slicer output less VDD/4 per copy and phase, and reference less VDD/4 per copy, in V."""
    table = read_table(path)
    time = column(table, "time")
    period = 1 / flo
    stop = PATH_SETTLE + PATH_PERIODS * period
    if time[-1] < stop * (1 - 1e-4):
        raise MeasureError(f"{path}: the run ends at {time[-1]:g} s, before {stop:g} s")
    stop = min(stop, time[-1])
    step = period / 1000
    slicers, references = [], []
    for copy in range(copies):
        row = []
        for phase in range(4):
            wave = column(table, f"v(xd{copy}.pulse{phase})")
            row.append(measure.mean_over(time, wave, PATH_SETTLE, stop, step) - vdd / 4)
        slicers.append(row)
        reference = column(table, f"v(xd{copy}.ref)")
        references.append(measure.mean_over(time, reference, PATH_SETTLE, stop, step) - vdd / 4)
    slicers, references = np.array(slicers), np.array(references)
    if np.max(np.abs(slicers)) > 0.05 * vdd or np.max(np.abs(references)) > 0.05 * vdd:
        raise MeasureError(f"{path}: a slicer or the reference is off by more than 5% of VDD")
    return slicers, references


def fit_detector_paths(corner, report):
    header = mismatch_header(corner)
    _, seconds = run_deck(corner, "detector_paths",
                          detector_path_deck(corner.vdd, calibration.CAL_FLO_HZ, DETECTOR_COPIES),
                          header)
    report["detector_paths"] = seconds
    slicers, references = path_errors(corner.folder / "detector_paths.dat", corner.vdd,
                                      calibration.CAL_FLO_HZ, DETECTOR_COPIES)
    return {"slicer_mean_mv": slicers.mean(axis=0) * 1e3,
            "slicer_sigma_mv": pooled_sigma(slicers) * 1e3,
            "reference_mean_mv": float(np.mean(references)) * 1e3,
            "reference_sigma_mv": pooled_sigma(references[:, None]) * 1e3}


def detector_offsets(parameters):
    """Mean per phase and sigma of the whole detector's offset in mV.

    The sign is that of the offset bench: positive trips at a wider pulse.
    The detector decides wider when the pulse average less the reference
    exceeds the comparator's trip, so the offset is the trip plus the
    reference error less the slicer error.
    """
    means = (parameters["offset_mean_mv"] + parameters["reference_mean_mv"]
             - np.asarray(parameters["slicer_mean_mv"], float))
    sigma = float(np.sqrt(parameters["offset_sigma_mv"] ** 2 + parameters["reference_sigma_mv"] ** 2
                          + parameters["slicer_sigma_mv"] ** 2))
    return means, sigma


# ---------------------------------------------------------------------------
# All block runs of one corner
# ---------------------------------------------------------------------------

def fit_all(corner, mismatch=True):
    """Parameters of the corner and the CPU-seconds of each block run.

    Without mismatch the seeded runs are left out and only the nominal
    parameters are fitted.
    """
    report = {}
    parameters = {}
    parameters.update(fit_switch(corner, report))
    parameters.update(fit_capacitors(corner, report))
    parameters.update(fit_phasegen(corner, report))
    parameters.update(fit_phasegen_shift(corner, report, parameters))
    parameters.update(fit_detector(corner, report, mismatch))
    if mismatch:
        parameters.update(fit_phasegen_spread(corner, report, parameters))
        parameters.update(fit_detector_paths(corner, report))
    return parameters, report
