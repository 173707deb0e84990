# artia model bench

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import eye, noise, search, spice, track, transfer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP = "dec 40 1e5 1e10"
SUPPLY_SWEEP = "dec 20 1e6 1e10"

AMPLIFIER_SEEDS = range(1, 11)
TRIM_SEEDS = range(11, 16)
TRIP_SEEDS = range(16, 41)
SAMPLES = 1000
SAMPLE_SEED = 2026
WORKERS = 3

RIPPLE_HZ = 200e6
RIPPLE_PP = 50e-3

# Comparator trips, read by a successive approximation
# Each mismatch copy runs alone in a deck of its own seed, because the kit's mismatch
# parameters make the read-in grow faster than the copies (10 copies in one deck took 77 s to
# read in at tt, one copy 2 s). Copies of TRIM_SEEDS read the trim's steps as well as the
# trips at trim zero, those of TRIP_SEEDS only the trips, which set the spread that the
# samples are drawn from. The input difference is the window's centre plus an integrator
# that every decision after the first charges against the decision, in the clock's high phase,
# by half the last move. The first decision, taken straight after the operating point, is
# thrown away. A trip at trim zero is searched over 25.6 mV and one at a trim code over 6.4 mV
# about the trip that its lower bits predict, both to 0.025 mV.
# The clock stays low for 20 ns, near the loop's 25 ns, because a decision this close to the
# trip can outlast a short low phase at ss_cold: with 4 ns low, one copy there read trim bits
# that missed their full scale by 2.4 mV and a step of -0.85 mV at the carry to 32, where 20 and
# 25 ns read the same trips within 0.05 mV and bits that add. The step stays at 0.1 ns, because
# 0.5 ns halved the time but misread single bits by 0.4 mV at ss_hot.
SAR_PERIOD_NS = 30
SAR_FALL_NS = 2
SAR_LOW_NS = 20
SAR_STEP_NS = 0.1
SAR_WINDOW_NS = SAR_FALL_NS + SAR_LOW_NS + 0.5
SAR_WINDOW_WIDTH_NS = 1.4
SAR_EDGE_NS = 0.1
SAR_CAPACITANCE = 1e-12
WIDE_HALF_MV = 12.8
NARROW_HALF_MV = 3.2
SAR_RESOLUTION_MV = 0.025

# A trip read within this share of its window's half-width of the window's edge lies outside it
WINDOW_EDGE = 0.05

# Trim codes read on every copy, each bit alone and the full scale at either sign
TRIM_BITS = track.TRIM_BITS
TRIM_FULL_SCALE = track.TRIM_FULL_SCALE
TRIM_CODES = tuple(2**bit for bit in range(TRIM_BITS)) + (TRIM_FULL_SCALE,)
TRIM_PORTS = ("tsign",) + tuple(f"t{bit}" for bit in reversed(range(TRIM_BITS)))

NO_TRIM_MV = 0.05
ADD_STEPS = 2

# Filter step, held long enough for a 1.2 us time constant to settle within 0.1 %
FILTER_STEP_MV = 10
FILTER_STEP_NS = 100
FILTER_STOP_US = 10

# Temperatures of the drift runs
DRIFT_TEMPERATURES = (-20, 105)

CODE_SOURCES = """
* comparator idle, DAC code from the bench
Vclk clk 0 {vdd}
Ven en 0 0
Vsign sign 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
.csparam vhigh={vdd}
"""

WIRE_LOADS = """
* wire estimates as in the top level
Cw_inp inp 0 5f
Cw_inn inn 0 5f
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cw_vbn vbn 0 10f
Cw_vbc vbc 0 10f
Cw_vcg vcg 0 10f
Cw_vbp vbp 0 10f
Cw_vbpc vbpc 0 10f
"""

CONTROL_START = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
"""


class Corner:
    """What signoff hands a command bench for one corner."""

    def __init__(self, environment):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environment.get(name)]
        if missing:
            raise spice.SimulationError(f"{', '.join(missing)} not set; run this bench through signoff")
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.folder = environment["SIGNOFF_DIR"]
        self.name = environment.get("SIGNOFF_CORNER", "unknown")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise spice.SimulationError(f"{path} is missing")

    def mismatch_header(self, seed, temperature=None):
        """The corner's header with mismatch switched on, its own seed, and a temperature if given."""
        with open(self.header) as handle:
            text = handle.read()
        text, switches = re.subn(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", text)
        text, seeds = re.subn(r"seed=\d+", f"seed={seed}", text)
        if switches != 1 or seeds != 1:
            raise spice.SimulationError(f"{self.header} has no single mismatch switch and seed")
        name = f"header_seed{seed}.spice"
        if temperature is not None:
            text, temperatures = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature}", text)
            if temperatures != 1:
                raise spice.SimulationError(f"{self.header} has no single .temp line")
            name = f"header_seed{seed}_{temperature}C.spice"
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


# Nominal runs

def closed_loop_deck(corner):
    """Core transimpedance, input noise and DAC steps on the whole amplifier."""
    steps = []
    for sign in (0, 1):
        if sign:
            steps.append("alter @vsign[dc] = $&vhigh")
        for bit in range(search.BITS):
            steps += [
                f"alter @vd{bit}[dc] = $&vhigh",
                "op",
                "let output = v(outp) - v(outn)",
                f'echo "dac_output_{sign}_{bit} = $&output"',
                f"alter @vd{bit}[dc] = 0",
            ]
    body = f"""
Xartia vdd 0 iref inp inn outp outn clk en q sign d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 artia

* photodiode signal
Ipd inn inp dc 0 ac 1
{CODE_SOURCES}
{CONTROL_START}
* transimpedance of the closed loop
op
let output = v(outp) - v(outn)
echo "dac_output_zero = $&output"
ac {SWEEP}
let zt = v(outp) - v(outn)
wrdata closed_loop.txt zt

* input-referred noise
noise v(outp, outn) Ipd {SWEEP}
setplot noise1
wrdata input_noise.txt inoise_spectrum
setplot op1

* step each DAC bit alone at either sign
{chr(10).join(steps)}
.endc
"""
    path = os.path.join(corner.folder, "closed_loop.sp")
    includes = [corner.header, corner.netlist, f"{ROOT}/cells/artia.spice", f"{ROOT}/benches/fixture.spice"]
    spice.write_deck(path, "model closed loop, noise and DAC steps", includes, body)
    return path


def open_loop_deck(corner):
    """Forward transimpedance and feedback network with the loop broken at the outputs."""
    body = f"""
Xbias vdd 0 iref vbn vbc vcg vbp vbpc bias
Xcore vdd 0 inp inn outp outn fbp fbn vcg vbn vbc tia_core
Xdac vdd 0 vbp vbpc sign d5 d4 d3 d2 d1 d0 inp inn offset_dac
Xcmp vdd 0 clk en 0 0 0 0 0 0 0 0 0 outp outn q comparator
{WIRE_LOADS}
* break the loop between the outputs and the feedback networks
* The inductors close it for the operating point only, and the 1 F capacitors tie
* the feedback side to its drive for AC only.
Lbreak_p outp fbp 1e3
Lbreak_n outn fbn 1e3
Cdrive_p fbp drive_p 1
Cdrive_n fbn drive_n 1
Vdrive_p drive_p 0 dc 0 ac 0
Vdrive_n drive_n 0 dc 0 ac 0 180

* hold the inputs at AC ground while the feedback current is read
Chold_p inp hold_p 1e-18
Chold_n inn hold_n 1e-18
Vhold_p hold_p 0 0
Vhold_n hold_n 0 0

* photodiode signal
Ipd inn inp dc 0 ac 1
{CODE_SOURCES}
{CONTROL_START}
* forward transimpedance with the feedback side at AC ground
op
ac {SWEEP}
let forward = v(outp) - v(outn)
wrdata forward.txt forward

* feedback current into the held inputs per volt across the feedback side
alter @ipd[acmag] = 0
alter @vdrive_p[acmag] = 0.5
alter @vdrive_n[acmag] = 0.5
alter @chold_p[capacitance] = 1
alter @chold_n[capacitance] = 1
ac {SWEEP}
let feedback = -(i(vhold_p) - i(vhold_n)) / 2
wrdata feedback.txt feedback
.endc
"""
    path = os.path.join(corner.folder, "open_loop.sp")
    includes = [corner.header, corner.netlist, f"{ROOT}/benches/fixture.spice"]
    spice.write_deck(path, "model open loop and feedback network", includes, body)
    return path


# Mismatch runs

def amplifier_deck(corner, seed):
    """Output offset and supply transfer of one mismatch sample."""
    body = f"""
Xartia vdd 0 iref inp inn outp outn clk en q sign d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 artia
{CODE_SOURCES}
{CONTROL_START}
op
let offset = v(outp) - v(outn)
echo "output_offset = $&offset"
* ripple on the supply of the fixture
alter @vdd[acmag] = 1
ac {SUPPLY_SWEEP}
let supply = v(outp) - v(outn)
wrdata supply_seed{seed}.txt supply
.endc
"""
    path = os.path.join(corner.folder, f"amplifier_seed{seed}.sp")
    includes = [corner.mismatch_header(seed), corner.netlist, f"{ROOT}/cells/artia.spice",
                f"{ROOT}/benches/fixture.spice"]
    spice.write_deck(path, f"model amplifier mismatch sample {seed}", includes, body)
    return path


def offset_deck(corner, seed, temperature):
    """Output offset of one mismatch sample at a temperature."""
    body = f"""
Xartia vdd 0 iref inp inn outp outn clk en q sign d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 artia
{CODE_SOURCES}
{CONTROL_START}
op
let offset = v(outp) - v(outn)
echo "output_offset = $&offset"
.endc
"""
    path = os.path.join(corner.folder, f"offset_seed{seed}_{temperature}C.sp")
    includes = [corner.mismatch_header(seed, temperature), corner.netlist, f"{ROOT}/cells/artia.spice",
                f"{ROOT}/benches/fixture.spice"]
    spice.write_deck(path, f"model amplifier mismatch sample {seed} at {temperature} C", includes, body)
    return path


def trim_sources(code):
    """alter lines that set the trim inputs to a signed code."""
    lines = [f"alter @vtsign[dc] = {'$&vhigh' if code > 0 else 0}"]
    lines += [f"alter @vt{bit}[dc] = {'$&vhigh' if abs(code) >> bit & 1 else 0}" for bit in range(TRIM_BITS)]
    return lines


def sar_decisions(half_mv):
    """Decisions after the first that bring a window's first move, half its half-width, down to the resolution."""
    return 1 + int(np.ceil(np.log2(half_mv / 2 / SAR_RESOLUTION_MV)))


def trip_pass(label, chop, centre, half_mv):
    """Control lines that read the trip as {label}_mv and its window's centre as {label}_centre_mv.

    centre is the window's centre as an ngspice expression in volts. Chop 0 reads q and chop 1
    the inverted q, so the trip is where the decision d turns 1.
    """
    decisions = sar_decisions(half_mv)
    read_ns = SAR_PERIOD_NS * decisions + SAR_WINDOW_NS + SAR_WINDOW_WIDTH_NS + 2 * SAR_EDGE_NS + 0.3
    return [
        f"* {label}, chop {chop}, {decisions} decisions over +-{half_mv} mV",
        f"alter @vsense[dc] = {-1 if chop else 1}",
        f"alter @vfirst[dc] = {half_mv / 2 * 1e-3:.6g}",
        f"let centre = {centre}",
        "alter @vbase[dc] = $&centre",
        "let centre_mv = centre * 1e3",
        f'echo "{label}_centre_mv = $&centre_mv"',
        f"tran {SAR_STEP_NS:g}n {read_ns + 0.2:g}n",
        f"meas tran {label}_end find v(level) at={read_ns:g}n",
        f"set {label} = $&{label}_end",
        f"let trip_mv = {label}_end * 1e3",
        f'echo "{label}_mv = $&trip_mv"',
    ]


def trim_label(code, chop=0):
    return f"{'chop1' if chop else 'trim'}_{'p' if code > 0 else 'm'}{abs(code)}"


def predicted_centre(code, chop=0):
    """Window centre at a trim code, predicted from the trips read before it.

    Trips are kept in control variables, because a vector made by let lives in the plot of
    the last tran only. The chop-1 trip is taken about the mirror of the chop-0 trip.
    """
    sign = 1 if code > 0 else -1
    zero = "($trip0)"
    if chop:
        return f"0 - (${trim_label(code)})"
    if abs(code) == 1:
        return zero
    if abs(code) == TRIM_FULL_SCALE:
        return zero + "".join(f" + (${trim_label(sign * 2**bit)}) - {zero}" for bit in range(TRIM_BITS))
    return f"{zero} + 2 * ((${trim_label(sign * abs(code) // 2)}) - {zero})"


def comparator_plan():
    """Passes of a label, a chop state and a trim code, each predicted from those before it.

    The trips at trim zero come first, then at either sign each bit, the full scale and the
    chop-1 trip there.
    """
    passes = [("trip0", 0, 0), ("trip1", 1, 0)]
    for sign in (1, -1):
        passes += [(trim_label(sign * 2**bit), 0, sign * 2**bit) for bit in range(TRIM_BITS)]
        passes += [(trim_label(sign * TRIM_FULL_SCALE), 0, sign * TRIM_FULL_SCALE),
                   (trim_label(sign * TRIM_FULL_SCALE, 1), 1, sign * TRIM_FULL_SCALE)]
    return passes


def comparator_deck(corner, seed, trim=True):
    """Trips of one mismatch copy of the comparator, over the whole plan or at trim zero only."""
    passes = []
    for label, chop, code in comparator_plan() if trim else comparator_plan()[:2]:
        passes += trim_sources(code) + [f"alter @vchop[dc] = {'$&vhigh' if chop else 0}"]
        if label in ("trip0", "trip1"):
            passes += trip_pass(label, chop, "0", WIDE_HALF_MV)
        else:
            passes += trip_pass(label, chop, predicted_centre(code, chop), NARROW_HALF_MV)

    trim_inputs = "\n".join(f"V{port} {port} 0 0" for port in TRIM_PORTS)
    window_start = SAR_PERIOD_NS + SAR_WINDOW_NS
    move = SAR_CAPACITANCE / (SAR_WINDOW_WIDTH_NS + SAR_EDGE_NS) * 1e9
    body = f"""
* supply, enable and clock through the pin resistance, falling every {SAR_PERIOD_NS} ns
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vchop chop 0 0
Vclk clk_src 0 PULSE({{vdd}} 0 {SAR_FALL_NS}n 0.2n 0.2n {SAR_LOW_NS - 0.2:g}n {SAR_PERIOD_NS}n)
Rclk clk_src clk 1k
.csparam vhigh={{vdd}}

* trim code
{trim_inputs}

* successive approximation of the input difference
Vsense sense 0 1
Vfirst first 0 0
Vwindow window 0 PULSE(0 1 {window_start}n {SAR_EDGE_NS}n {SAR_EDGE_NS}n {SAR_WINDOW_WIDTH_NS}n {SAR_PERIOD_NS}n)
Bscale scale 0 V = pow(2, 1 - floor(time / {SAR_PERIOD_NS}n))
Vbase base 0 0
Cacc acc 0 {SAR_CAPACITANCE:g}
Racc acc 0 1e12
Bmove 0 acc I = {move:.6g} * v(first) * v(scale) * v(window) * v(sense) * (v(q) > vdd / 2 ? -1 : 1)
Blevel level 0 V = v(base) + v(acc)

* amplifier outputs about their common mode
Binp inp_src 0 V = 0.65 + v(level) / 2
Binn inn_src 0 V = 0.65 - v(level) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f
Xdut vdd 0 clk en chop 0 {' '.join(TRIM_PORTS)} inp inn q comparator
{CONTROL_START}
save v(level)

* read the trips
{chr(10).join(passes)}
.endc
"""
    path = os.path.join(corner.folder, f"comparator_seed{seed}.sp")
    includes = [corner.mismatch_header(seed), corner.netlist]
    spice.write_deck(path, f"model comparator mismatch sample {seed}", includes, body)
    return path


def filter_deck(corner):
    """Differential step into the comparator's filter, read on its capacitor nodes."""
    body = f"""
* comparator idle on the filtered path
Vdd vdd 0 {{vdd}}
Ven en 0 0
Vclk clk 0 {{vdd}}
Vchop chop 0 0
Vavg avg 0 {{vdd}}

* step the input difference about the outputs' common mode
Vstep step 0 pwl(0 0 {FILTER_STEP_NS}n 0 {FILTER_STEP_NS + 0.1}n {FILTER_STEP_MV * 1e-3})
Binp inp_src 0 V = 0.65 + v(step) / 2
Binn inn_src 0 V = 0.65 - v(step) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f
Xdut vdd 0 clk en chop avg 0 0 0 0 0 0 0 inp inn q comparator
{CONTROL_START}
save v(xdut.filt_p) v(xdut.filt_n)
tran 10n {FILTER_STOP_US}u

* time to 1 - 1/e of the settled step
let filtered = v(xdut.filt_p) - v(xdut.filt_n)
meas tran filter_settled find filtered at={FILTER_STOP_US * 1e3 - 10}n
let one_tau = filter_settled * (1 - exp(-1))
meas tran filter_crossed when filtered=$&one_tau rise=1
let tau = filter_crossed - {FILTER_STEP_NS}n
let settled_mv = filter_settled * 1e3
echo "filter_tau_s = $&tau"
echo "filter_settled_mv = $&settled_mv"
.endc
"""
    path = os.path.join(corner.folder, "comparator_filter.sp")
    includes = [corner.header, corner.netlist]
    spice.write_deck(path, "model comparator filter", includes, body)
    return path


# Model

def read_nominal(corner, log):
    """Closed-loop, noise, DAC and open-loop results of the nominal runs, and the output offset at code 0."""
    frequency, core = spice.read_response(os.path.join(corner.folder, "closed_loop.txt"))
    noise_table = spice.read_table(os.path.join(corner.folder, "input_noise.txt"), 2)
    if not np.allclose(noise_table[:, 0], frequency):
        raise spice.SimulationError("the noise sweep does not match the AC sweep")
    zero = spice.read_value(log, "dac_output_zero")
    steps_mv = {
        sign: [(spice.read_value(log, f"dac_output_{sign}_{bit}") - zero) * 1e3 for bit in range(search.BITS)]
        for sign in (0, 1)
    }

    forward_frequency, forward = spice.read_response(os.path.join(corner.folder, "forward.txt"))
    feedback_frequency, feedback = spice.read_response(os.path.join(corner.folder, "feedback.txt"))
    if not (np.allclose(forward_frequency, frequency) and np.allclose(feedback_frequency, frequency)):
        raise spice.SimulationError("the open-loop sweeps do not match the closed-loop sweep")
    return frequency, core, noise_table[:, 1], steps_mv, forward, feedback, zero * 1e3


def amplifier_from_log(corner, seed, log):
    offset_mv = spice.read_value(log, "output_offset") * 1e3
    frequency, supply = spice.read_response(os.path.join(corner.folder, f"supply_seed{seed}.txt"))
    return offset_mv, frequency, supply


def comparator_subcircuit(netlist):
    """Body of the comparator subcircuit, its .subckt line and continuations left out."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"(?ims)^\.subckt\s+comparator\s(.*?)^\.ends", text)
    if not found:
        raise spice.SimulationError(f"{netlist} holds no comparator subcircuit")
    lines = found.group(1).splitlines()[1:]
    while lines and lines[0].lstrip().startswith("+"):
        lines.pop(0)
    return "\n".join(lines)


def uses(body, node):
    return re.search(rf"(?im)(?<![\w.]){re.escape(node)}(?![\w.])", body) is not None


def check_filter_nodes(netlist):
    """Stop unless the comparator holds the filter nodes that the time constant is read on."""
    body = comparator_subcircuit(netlist)
    missing = [node for node in ("filt_p", "filt_n") if not uses(body, node)]
    if missing:
        raise spice.SimulationError(f"the comparator has no node {' or '.join(missing)}, so its filter's "
                                    "time constant cannot be read")


def check_trim_inputs(netlist):
    """Stop unless the comparator's devices use every trim input."""
    unused = [port for port in TRIM_PORTS if not uses(comparator_subcircuit(netlist), port)]
    if unused:
        raise spice.SimulationError(f"the comparator does not use its trim inputs {', '.join(unused)}, so the "
                                    "trim's steps cannot be read")


def trip_value(log, label):
    """A copy's trip under a label, in mV, checked to lie inside its window."""
    half_mv = WIDE_HALF_MV if label in ("trip0", "trip1") else NARROW_HALF_MV
    trip = spice.read_value(log, f"{label}_mv")
    centre = spice.read_value(log, f"{label}_centre_mv")
    if abs(trip - centre) > (1 - WINDOW_EDGE) * half_mv:
        raise spice.SimulationError(f"the {label} trip reads {trip:.4g} mV at the edge of its window, "
                                    f"{centre:.4g} +- {half_mv} mV, so it lies outside (a chop input that "
                                    "does not swap the inputs, or a trim far off the steps of its lower "
                                    "bits, can leave it there)")
    return trip


def copy_values(logs, label):
    """Every copy's trip under a label, in mV."""
    values = []
    for copy, log in enumerate(logs):
        try:
            values.append(trip_value(log, label))
        except spice.SimulationError as error:
            raise spice.SimulationError(f"copy {copy}: {error}") from error
    return np.array(values)


def trips_from_logs(logs):
    """Trips of each copy with chop at 0 and with chop at 1, at trim zero, in mV."""
    return copy_values(logs, "trip0"), copy_values(logs, "trip1")


def trim_table(weights):
    """Move of the chop-0 trip at every trim code from -63 to 63, from the weights of each bit at each sign."""
    table = np.zeros((weights.shape[0], 2 * TRIM_FULL_SCALE + 1))
    for code in range(-TRIM_FULL_SCALE, TRIM_FULL_SCALE + 1):
        bits = [bit for bit in range(TRIM_BITS) if abs(code) >> bit & 1]
        table[:, code + TRIM_FULL_SCALE] = weights[:, int(code > 0), bits].sum(axis=1)
    return table


def trim_from_logs(logs):
    """Each copy's trip moves at every trim code, its residual's moves, and the figures of the trim.

    The chop-0 trip is read at each bit alone and at full scale, at either sign. The moves of
    the other codes are the sums of their bits, which the full scale checks. The residual's
    move is read at full scale and taken in proportion to the code.
    """
    zero, chopped_zero = trips_from_logs(logs)

    # weights of each bit at each sign, index 0 the negative codes
    weights = np.zeros((len(logs), 2, TRIM_BITS))
    ends, residual_ends = np.zeros((len(logs), 2)), np.zeros((len(logs), 2))
    for positive in (1, 0):
        sign = 1 if positive else -1
        for bit in range(TRIM_BITS):
            weights[:, positive, bit] = copy_values(logs, trim_label(sign * 2**bit)) - zero
        full = copy_values(logs, trim_label(sign * TRIM_FULL_SCALE))
        ends[:, positive] = full - zero
        chopped_full = copy_values(logs, trim_label(sign * TRIM_FULL_SCALE, 1))
        residual_ends[:, positive] = (full + chopped_full - zero - chopped_zero) / 2

    # check that the trim moves the trip, up for a positive code
    table = trim_table(weights)
    largest = np.max(np.abs(table))
    if largest < NO_TRIM_MV:
        raise spice.SimulationError(f"the trim moves the chop-0 trip by at most {largest:.3g} mV, so the "
                                    "comparator reads no trim")
    steps = np.diff(table, axis=1)
    if np.all(steps < 0):
        raise spice.SimulationError("a positive trim code lowers the chop-0 trip, against the sign that the "
                                    "loop needs")

    # report a step that goes the wrong way, and emulate the loop on it
    # Monotonicity is the comparator_trim bench's row. Here a step read 0.15 mV the wrong way at
    # a carry is kept as read, because the loop only ever steps the trim one code at a time.
    for copy, index in zip(*np.nonzero(steps <= 0)):
        code = index - TRIM_FULL_SCALE
        print(f"model: copy {copy} moves its chop-0 trip by {steps[copy, index]:.3g} mV from trim code {code} "
              f"to {code + 1}", flush=True)

    # check that the bits add up to the full scale
    # Two steps are allowed, because the reads spread by about 0.1 mV and the trim's bits do not
    # add exactly (0.22 to 0.28 mV at tt). A misread decision is far larger (2.4 mV, 14 steps,
    # with a 4 ns low phase at ss_cold).
    added = np.stack([table[:, 0], table[:, -1]], axis=1)
    mean_step = np.abs(added) / TRIM_FULL_SCALE
    error = np.abs(ends - added)
    if np.any(error > ADD_STEPS * mean_step):
        copy, positive = np.unravel_index(np.argmax(error / mean_step), error.shape)
        raise spice.SimulationError(f"copy {copy}'s trip at trim code {'+' if positive else '-'}{TRIM_FULL_SCALE} "
                                    f"lies {error[copy, positive]:.3g} mV from the sum of its bits, more than "
                                    f"{ADD_STEPS} steps, so the bits do not add")

    codes = np.arange(-TRIM_FULL_SCALE, TRIM_FULL_SCALE + 1)
    residual_table = np.where(codes > 0, residual_ends[:, 1:2], residual_ends[:, 0:1]) * np.abs(codes) / TRIM_FULL_SCALE
    figures = {
        "trim_step_min_mv": float(np.min(steps)),
        "trim_nonmonotonic_copies": int(np.sum(np.any(steps <= 0, axis=1))),
        "trim_step_max_mv": float(np.max(steps)),
        "trim_range_min_mv": float(np.min(np.abs(ends))),
        "trim_add_error_mv": float(np.max(error)),
        "trim_residual_shift_mv": float(np.max(np.abs(residual_ends))),
    }
    return table, residual_table, figures


def tau_from_log(log):
    tau = spice.read_value(log, "filter_tau_s")
    settled_mv = spice.read_value(log, "filter_settled_mv")
    if abs(settled_mv - FILTER_STEP_MV) > 0.01 * FILTER_STEP_MV:
        raise spice.SimulationError(f"the filter settles at {settled_mv:.4g} mV for a {FILTER_STEP_MV} mV step")
    if not 0 < tau < FILTER_STOP_US * 1e-6 / 5:
        raise spice.SimulationError(f"a filter time constant of {tau:.4g} s cannot be read from a "
                                    f"{FILTER_STOP_US} us run")
    return tau


def report_costs(parts):
    """Print the wall and CPU seconds that each group of decks took."""
    for part, decks in parts.items():
        names = [os.path.splitext(os.path.basename(deck))[0] for deck in decks]
        wall = sum(spice.COSTS[name][0] for name in names)
        cpu = sum(spice.COSTS[name][1] for name in names)
        longest = max(spice.COSTS[name][0] for name in names)
        print(f"model: {part}: {len(names)} runs, {wall:.0f} s of run time, {cpu:.0f} s of CPU, "
              f"longest {longest:.0f} s", flush=True)


def main():
    corner = Corner(os.environ)
    print(f"model: corner {corner.name}, working in {corner.folder}", flush=True)
    check_filter_nodes(corner.netlist)
    check_trim_inputs(corner.netlist)

    # write every deck first, because decks of one seed share a header file
    comparator_decks = [comparator_deck(corner, seed) for seed in TRIM_SEEDS]
    comparator_decks += [comparator_deck(corner, seed, trim=False) for seed in TRIP_SEEDS]
    nominal_decks = [closed_loop_deck(corner), open_loop_deck(corner), filter_deck(corner)]
    amplifier_decks = [amplifier_deck(corner, seed) for seed in AMPLIFIER_SEEDS]
    offset_decks = [offset_deck(corner, seed, temperature)
                    for seed in AMPLIFIER_SEEDS for temperature in DRIFT_TEMPERATURES]

    # simulate the blocks at this corner, the long comparator decks first
    decks = comparator_decks + nominal_decks + amplifier_decks + offset_decks
    with ThreadPoolExecutor(WORKERS) as pool:
        logs = list(pool.map(lambda deck: spice.run(deck, corner.folder), decks))
    comparator_logs = logs[:len(comparator_decks)]
    closed_log, _, filter_log = logs[len(comparator_decks):len(comparator_decks) + 3]
    amplifier_logs = logs[len(comparator_decks) + 3:len(comparator_decks) + 3 + len(amplifier_decks)]
    offset_logs = logs[len(comparator_decks) + 3 + len(amplifier_decks):]
    report_costs({"comparator trims": comparator_decks[:len(TRIM_SEEDS)],
                  "comparator trips": comparator_decks[len(TRIM_SEEDS):], "nominal runs": nominal_decks,
                  "amplifier samples": amplifier_decks, "drift runs": offset_decks})
    trips_mv, chopped_trips_mv = trips_from_logs(comparator_logs)
    trim_shifts, residual_shifts, trim_figures = trim_from_logs(comparator_logs[:len(TRIM_SEEDS)])
    frequency, core, input_density, steps_mv, forward, feedback, zero_mv = read_nominal(corner, closed_log)
    tau = tau_from_log(filter_log)
    samples = [amplifier_from_log(corner, seed, log) for seed, log in zip(AMPLIFIER_SEEDS, amplifier_logs)]
    offsets_at = np.array([spice.read_value(log, "output_offset") * 1e3 for log in offset_logs])
    drifts_mv = offsets_at[1::2] - offsets_at[0::2]

    # form the closed loop and compare its bandwidth with the core's own
    model = transfer.closed_loop(frequency, forward, feedback)
    bw_model = transfer.bandwidth(frequency, model)
    bw_core = transfer.bandwidth(frequency, core)

    # worst supply path of the mismatch samples at the ripple frequency
    offsets_mv = np.array([offset for offset, _, _ in samples])
    supply_frequency = samples[0][1]
    ripple_gains = [np.interp(np.log10(RIPPLE_HZ), np.log10(supply_frequency), np.abs(supply))
                    for _, _, supply in samples]
    ripple_gain = max(ripple_gains)

    # noise and eye through the model's transfer
    output_sigma = noise.output_sigma(frequency, input_density, model)
    eye_v = eye.eye(frequency, model, ripple_gain, RIPPLE_HZ, RIPPLE_PP, output_sigma)

    # emulate the search over drawn offsets
    amplifier_mean, amplifier_sigma = np.mean(offsets_mv), np.std(offsets_mv, ddof=1)
    trip_mean, trip_sigma = np.mean(trips_mv), np.std(trips_mv, ddof=1)
    drawn_offsets = search.draw(amplifier_mean, amplifier_sigma, SAMPLES, SAMPLE_SEED)
    drawn_trips = search.draw(trip_mean, trip_sigma, SAMPLES, SAMPLE_SEED + 1)
    statistics = search.offset_statistics(drawn_offsets, drawn_trips, steps_mv)

    # draw the chop-1 trips about each sample's residual, and the drift from -20 to 105 C
    residuals_mv = (trips_mv + chopped_trips_mv) / 2
    residual_mean, residual_sigma = np.mean(residuals_mv), np.std(residuals_mv, ddof=1)
    drawn_chopped_trips = 2 * search.draw(residual_mean, residual_sigma, SAMPLES, SAMPLE_SEED + 2) - drawn_trips
    drift_mean, drift_sigma = np.mean(drifts_mv), np.std(drifts_mv, ddof=1)
    drawn_drifts = search.draw(drift_mean, drift_sigma, SAMPLES, SAMPLE_SEED + 3)

    # emulate the dark calibration and the tracking loop, each sample on the trim of one copy in turn
    print("model: emulating the dark calibration and the tracking loop", flush=True)
    started = time.process_time()
    copies = np.arange(SAMPLES) % len(TRIM_SEEDS)
    tracking = track.emulate(drawn_offsets, drawn_trips, drawn_chopped_trips, trim_shifts[copies],
                             residual_shifts[copies], drawn_drifts, steps_mv, frequency, model,
                             output_sigma * 1e3, tau, SAMPLE_SEED + 4)
    print(f"model: emulation: {time.process_time() - started:.0f} s of CPU", flush=True)

    np.savez(os.path.join(corner.folder, "model.npz"), frequency=frequency, core=core, model=model,
             input_density=input_density, supply_frequency=supply_frequency,
             supply=samples[int(np.argmax(ripple_gains))][2], offsets_mv=offsets_mv, trips_mv=trips_mv,
             ripple_gain=ripple_gain, output_sigma=output_sigma, chopped_trips_mv=chopped_trips_mv,
             drifts_mv=drifts_mv, filter_tau=tau, dac_steps_mv=np.array([steps_mv[0], steps_mv[1]]),
             nominal_offset_mv=zero_mv, trim_shifts_mv=trim_shifts, residual_shifts_mv=residual_shifts)

    print("model: every figure below comes from the model, fed by this corner's block runs", flush=True)
    figures = {
        "bw_core_mhz": bw_core / 1e6,
        "bw_model_mhz": bw_model / 1e6,
        "bw_error_pct": transfer.error_pct(bw_model, bw_core),
        "output_noise_mv": output_sigma * 1e3,
        "ripple_gain_db": 20 * np.log10(ripple_gain),
        "eye_mv": eye_v * 1e3,
        "amplifier_offset_mean_mv": amplifier_mean,
        "amplifier_offset_sigma_mv": amplifier_sigma,
        "comparator_trip_mean_mv": trip_mean,
        "comparator_trip_sigma_mv": trip_sigma,
        "dac_step_mv": abs(sum(steps_mv[1])) / search.FULL_SCALE,
        **statistics,
        "comparator_residual_mean_mv": residual_mean,
        "comparator_residual_sigma_mv": residual_sigma,
        **trim_figures,
        "filter_tau_us": tau * 1e6,
        "amplifier_drift_mean_mv": drift_mean,
        "amplifier_drift_sigma_mv": drift_sigma,
        **tracking,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
