# artia model bench

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import eye, noise, search, spice, track, transfer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP = "dec 40 1e5 1e10"
SUPPLY_SWEEP = "dec 20 1e6 1e10"

AMPLIFIER_SEEDS = range(1, 11)
COMPARATOR_COPIES = 10
SAMPLES = 1000
SAMPLE_SEED = 2026
WORKERS = 2

RIPPLE_HZ = 200e6
RIPPLE_PP = 50e-3

# Comparator staircases, in half steps so that no level is exactly zero
# A coarse staircase brackets each trip, and a fine one across the bracket resolves it to 0.1 mV.
STAIR_FIRST_MV = -12.4
STAIR_STEP_MV = 0.8
STAIR_LEVELS = 32
FINE_STEP_MV = 0.1
FINE_LEVELS = 18
CLOCK_PERIOD_NS = 8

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


def staircase(chop, fine):
    """Control lines of one staircase pass, chop 0 reading q and chop 1 reading the inverted q."""
    step_mv = FINE_STEP_MV if fine else STAIR_STEP_MV
    levels = FINE_LEVELS if fine else STAIR_LEVELS
    edge = "fall" if chop else "rise"
    name = f"{'fine' if fine else 'coarse'}{chop}"
    lines = [
        f"* {'fine' if fine else 'coarse'} staircase with chop at {chop}",
        f"tran 0.5n {CLOCK_PERIOD_NS * (levels + 1)}n",
    ]
    for copy in range(COMPARATOR_COPIES):
        lines += [
            f"meas tran {name}_{copy} when v(q{copy})=$&half {edge}=1 td={CLOCK_PERIOD_NS * 1.2}n",
            f"let trip = v(base{copy})[0] + {step_mv * 1e-3} * floor(({name}_{copy} - {CLOCK_PERIOD_NS / 2}n)"
            f" / {CLOCK_PERIOD_NS}n) - {step_mv / 2 * 1e-3}",
        ]
        if fine:
            lines += ["let trip_mv = trip * 1e3", f'echo "trip{chop}_mv_{copy} = $&trip_mv"',
                      f"alter @vbase{copy}[dc] = {STAIR_FIRST_MV * 1e-3}"]
        else:
            # start the fine staircase below the bracket that holds the trip
            lines += [f"let fine_base = trip - {(FINE_LEVELS - 1) * FINE_STEP_MV / 2 * 1e-3}",
                      f"alter @vbase{copy}[dc] = $&fine_base"]
    lines.append(f"alter @vstair_step[dc] = {(STAIR_STEP_MV if fine else FINE_STEP_MV) * 1e-3}")
    return lines


def comparator_deck(corner):
    """Trip points of comparator copies with chop at 0 and at 1, each copy with its own mismatch draw."""
    copies = []
    for copy in range(COMPARATOR_COPIES):
        copies += [
            f"Vbase{copy} base{copy} 0 {STAIR_FIRST_MV * 1e-3}",
            f"Blevel{copy} level{copy} 0 V = v(base{copy}) + v(stair_step) * v(index)",
            f"Binp{copy} inp_src{copy} 0 V = 0.65 + v(level{copy}) / 2",
            f"Binn{copy} inn_src{copy} 0 V = 0.65 - v(level{copy}) / 2",
            f"Rclk{copy} clk_src clk{copy} 1k",
            f"Rinp{copy} inp_src{copy} inp{copy} 50",
            f"Rinn{copy} inn_src{copy} inn{copy} 50",
            f"Cinp{copy} inp{copy} 0 100f",
            f"Cinn{copy} inn{copy} 0 100f",
            f"X{copy} vdd 0 clk{copy} en chop 0 0 0 0 0 0 0 0 inp{copy} inn{copy} q{copy} comparator",
        ]
    passes = staircase(0, False) + staircase(0, True) + ["alter @vchop[dc] = $&vhigh"]
    passes += staircase(1, False) + staircase(1, True)
    saved = [f"v(q{copy}) v(base{copy})" for copy in range(COMPARATOR_COPIES)]
    body = f"""
* supply, enable and clock through the pin resistance, falling every {CLOCK_PERIOD_NS} ns
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vchop chop 0 0
Vclk clk_src 0 PULSE({{vdd}} 0 {CLOCK_PERIOD_NS / 2}n 0.2n 0.2n {CLOCK_PERIOD_NS / 2 - 0.2}n {CLOCK_PERIOD_NS}n)
.csparam vhigh={{vdd}}
.csparam half={{vdd / 2}}

* step each copy's input difference from its own base, 1.5 ns ahead of each clock fall
Vstair_step stair_step 0 {STAIR_STEP_MV * 1e-3}
Bindex index 0 V = max(0, floor((time - {CLOCK_PERIOD_NS / 2 - 1.5}n) / {CLOCK_PERIOD_NS}n))

{chr(10).join(copies)}
{CONTROL_START}
save {" ".join(saved)}

* read the level at which each copy's decision d first turns 1, with d = q under chop 0 and
* d = !q under chop 1
* A copy whose trip lies outside the staircase fails its measure, which voids the run.
{chr(10).join(passes)}
.endc
"""
    path = os.path.join(corner.folder, "comparator_mismatch.sp")
    includes = [corner.mismatch_header(1), corner.netlist]
    spice.write_deck(path, "model comparator mismatch", includes, body)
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

def read_nominal(corner):
    log = spice.run(closed_loop_deck(corner), corner.folder)
    frequency, core = spice.read_response(os.path.join(corner.folder, "closed_loop.txt"))
    noise_table = spice.read_table(os.path.join(corner.folder, "input_noise.txt"), 2)
    if not np.allclose(noise_table[:, 0], frequency):
        raise spice.SimulationError("the noise sweep does not match the AC sweep")
    zero = spice.read_value(log, "dac_output_zero")
    steps_mv = {
        sign: [(spice.read_value(log, f"dac_output_{sign}_{bit}") - zero) * 1e3 for bit in range(search.BITS)]
        for sign in (0, 1)
    }

    spice.run(open_loop_deck(corner), corner.folder)
    forward_frequency, forward = spice.read_response(os.path.join(corner.folder, "forward.txt"))
    feedback_frequency, feedback = spice.read_response(os.path.join(corner.folder, "feedback.txt"))
    if not (np.allclose(forward_frequency, frequency) and np.allclose(feedback_frequency, frequency)):
        raise spice.SimulationError("the open-loop sweeps do not match the closed-loop sweep")
    return frequency, core, noise_table[:, 1], steps_mv, forward, feedback


def read_amplifier_sample(corner, seed):
    log = spice.run(amplifier_deck(corner, seed), corner.folder)
    offset_mv = spice.read_value(log, "output_offset") * 1e3
    frequency, supply = spice.read_response(os.path.join(corner.folder, f"supply_seed{seed}.txt"))
    return offset_mv, frequency, supply


def read_drift(corner, seed):
    """Output offset at the hot end less that at the cold end, in mV, for one mismatch seed."""
    cold, hot = (spice.read_value(spice.run(offset_deck(corner, seed, temperature), corner.folder),
                                  "output_offset") * 1e3 for temperature in DRIFT_TEMPERATURES)
    return hot - cold


def read_comparators(corner):
    """Trips of each copy with chop at 0 and with chop at 1, in mV."""
    try:
        log = spice.run(comparator_deck(corner), corner.folder)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{error} (a trip outside the staircase, or a chop input that does "
                                    "not swap the comparator's inputs, leaves a measure unmet)") from error
    return trips_from_log(log)


def trips_from_log(log):
    return tuple(np.array([spice.read_value(log, f"trip{chop}_mv_{copy}") for copy in range(COMPARATOR_COPIES)])
                 for chop in (0, 1))


def check_filter_nodes(netlist):
    """Stop unless the comparator holds the filter nodes that the time constant is read on."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"(?ims)^\.subckt\s+comparator\s(.*?)^\.ends", text)
    if not found:
        raise spice.SimulationError(f"{netlist} holds no comparator subcircuit")
    missing = [node for node in ("filt_p", "filt_n")
               if not re.search(rf"(?im)(?<![\w.]){node}(?![\w.])", found.group(1))]
    if missing:
        raise spice.SimulationError(f"the comparator has no node {' or '.join(missing)}, so its filter's "
                                    "time constant cannot be read")


def read_filter(corner):
    """Time constant of the comparator's filter, in seconds."""
    check_filter_nodes(corner.netlist)
    return tau_from_log(spice.run(filter_deck(corner), corner.folder))


def tau_from_log(log):
    tau = spice.read_value(log, "filter_tau_s")
    settled_mv = spice.read_value(log, "filter_settled_mv")
    if abs(settled_mv - FILTER_STEP_MV) > 0.01 * FILTER_STEP_MV:
        raise spice.SimulationError(f"the filter settles at {settled_mv:.4g} mV for a {FILTER_STEP_MV} mV step")
    if not 0 < tau < FILTER_STOP_US * 1e-6 / 5:
        raise spice.SimulationError(f"a filter time constant of {tau:.4g} s cannot be read from a "
                                    f"{FILTER_STOP_US} us run")
    return tau


def main():
    corner = Corner(os.environ)
    print(f"model: corner {corner.name}, working in {corner.folder}", flush=True)

    # simulate the blocks at this corner
    frequency, core, input_density, steps_mv, forward, feedback = read_nominal(corner)
    tau = read_filter(corner)
    with ThreadPoolExecutor(WORKERS) as pool:
        samples = list(pool.map(lambda seed: read_amplifier_sample(corner, seed), AMPLIFIER_SEEDS))
        drifts_mv = np.array(list(pool.map(lambda seed: read_drift(corner, seed), AMPLIFIER_SEEDS)))
    trips_mv, chopped_trips_mv = read_comparators(corner)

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

    # emulate the refinement and the tracking loop
    print("model: emulating the refinement and the tracking loop", flush=True)
    tracking = track.emulate(drawn_offsets, drawn_trips, drawn_chopped_trips, drawn_drifts, steps_mv,
                             frequency, model, output_sigma * 1e3, tau, SAMPLE_SEED + 4)

    np.savez(os.path.join(corner.folder, "model.npz"), frequency=frequency, core=core, model=model,
             input_density=input_density, supply_frequency=supply_frequency,
             supply=samples[int(np.argmax(ripple_gains))][2], offsets_mv=offsets_mv, trips_mv=trips_mv,
             ripple_gain=ripple_gain, output_sigma=output_sigma, chopped_trips_mv=chopped_trips_mv,
             drifts_mv=drifts_mv, filter_tau=tau)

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
