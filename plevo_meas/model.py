"""Verilog-A model fit and comparison."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from plevo_meas.loop import crossings
from plevo_meas.settle import RANGE_OHMS, WAKE_BAND, WAKE_EN, check_transimpedance, settling_time
from plevo_meas.wrdata import (MeasurementError, corner_files, corner_parameter, read_columns, read_complex, report,
                               run_folder, run_script)

COMPARE_HZ = 100e3
NOISE_SOURCE_OHM = 100e3

# wake-up runs end 10 us after en rises
WAKE_RUN = 10e-6

# the wake-up time constant's search span, from 1 ns to four times the transistors' longer time to 1 %
TAU_LEAST = 1e-9
TAU_SPAN = 4
TAU_TOLERANCE = 1e-9

# lines of an ngspice log that void a run
FAILURE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"Transient op started|failed!|no such vector|is not available|Unable to open|singular matrix.*aborted"
)

CORE_DECK = """\
Plevo op-amp core, open loop
.include {header}
.include {netlist}

* op-amp core with its bias and common-mode loop, outputs unloaded, high range
xbias iref vdd nb pd en_buf vdd 0 plevo_bias
xinput inp inn c1 c2 tail cmc nb en_buf vdd 0 plevo_input_stage
xsecond c1 c2 outp outn nb rsel pd vdd 0 plevo_second_stage
xcmfb outp outn vcmref cmc nb vdd 0 plevo_cmfb
vsupply vdd 0 {{vdd}}
vrange rsel 0 {{vdd}}
vreference vcmref 0 {{vcmref}}
ireference 0 iref 10u

* DC feedback through the inductors, the AC drive through the capacitors and noiseless source resistors
lfeedbackp outp inn 1g
lfeedbackn outn inp 1g
vcommon drivem 0 dc {{vcmref}}
vdrive drivep drivem dc 0 ac 1
ccouplep drivep sourcep 1
ccouplen drivem sourcen 1
rsourcep sourcep inp 1m noisy=0
rsourcen sourcen inn 1m noisy=0
ioutp 0 outp dc 0 ac 0
ioutn outn 0 dc 0 ac 0

* Start nb and iref at the bias cell's own operating point, the inputs and outputs at the reference, and the
* second stage's gates about a PMOS gate-source voltage below vdd. At ss, -20 C and 1.98 V the core's
* operating point otherwise fell back to a transient one, and at tt too once the iref pin had its switch.
.nodeset v(nb)={nb_start} v(iref)={iref_start} v(c1)={{vdd - 0.65}} v(c2)={{vdd - 0.65}}
+ v(inp)={{vcmref}} v(inn)={{vcmref}} v(outp)={{vcmref}} v(outn)={{vcmref}}

.control
set wr_singlescale
op
let idd_op = -i(vsupply)
let viref_op = v(iref)
let vocm_op = (v(outp) + v(outn)) / 2
print idd_op viref_op vocm_op

* open-loop gain and input admittance
ac dec 20 1 10g
wrdata core_gain.txt v(outp) - v(outn) v(inp) - v(inn) i(vdrive)

* output impedance, differential current into the outputs
alter @vdrive[acmag] = 0
alter @ioutp[acmag] = 1
alter @ioutn[acmag] = 1
ac dec 20 1k 100meg
wrdata core_output.txt v(outp) - v(outn)

* input voltage noise, then with the source resistors for the current noise
alter @vdrive[acmag] = 1
alter @ioutp[acmag] = 0
alter @ioutn[acmag] = 0
noise v(outp,outn) vdrive dec 10 1 1meg
setplot previous
wrdata core_noise_voltage.txt inoise_spectrum
alter rsourcep = {source_ohm}
alter rsourcen = {source_ohm}
noise v(outp,outn) vdrive dec 10 1 1meg
setplot previous
wrdata core_noise_current.txt inoise_spectrum

* supply current in the low range, whose sinks add 260 uA a side
alter vrange dc=0
op
let idd_low_op = -i(vsupply)
print idd_low_op
.endc
.end
"""

BIAS_DECK = """\
Plevo bias cell alone
.include {header}
.include {netlist}

xbias iref vdd nb pd en_buf vdd 0 plevo_bias
vsupply vdd 0 {{vdd}}
ireference 0 iref 10u

.control
op
let nb_op = v(nb)
let iref_op = v(iref)
print nb_op iref_op
.endc
.end
"""

FEEDBACK_DECK = """\
Plevo feedback network, each range
.include {header}
.include {netlist}

* side 1 driven from outp, both inputs held at the virtual-ground voltage
xfeedback inp inn outp outn rsel vdd 0 plevo_feedback
vsupply vdd 0 {{vdd}}
vinp inp 0 dc {{vcmref}}
vinn inn 0 dc {{vcmref}}
voutp outp 0 dc {{vcmref}} ac 1
voutn outn 0 dc {{vcmref}}
vrange rsel_drive 0 {{vdd}}
rpin rsel_drive rsel {{rpin}}

.control
set wr_singlescale
ac dec 10 {compare_low} {compare_high}
wrdata feedback_high.txt i(vinn)
alter vrange dc=0
ac dec 10 {compare_low} {compare_high}
wrdata feedback_low.txt i(vinn)
.endc
.end
"""

CHANNEL_DECK = """\
Plevo channel, {what}
.include {header}
{cells}
.param source_noise={source_noise}
{fixture}

xchannel inp inn outp outn rsel_drive vdd iref vcmref vdd plevo_fixture
vsupply vdd 0 {{vdd}}
vreference vcmref 0 {{vcmref}}
ireference 0 iref 10u
vrange rsel_drive 0 {range_level}
isignal inn inp {signal}

* inputs and outputs start at the reference: at -20 C and 1.98 V the extracted channel's
* operating point otherwise fell back to a transient one
.nodeset v(inp)={{vcmref}} v(inn)={{vcmref}} v(outp)={{vcmref}} v(outn)={{vcmref}}

.control
set wr_singlescale
{analysis}
.endc
.end
"""

# both ranges around the comparison frequency, high range first
COMPARE_ANALYSIS = """\
ac dec 10 {low} {high}
wrdata {name}_high.txt v(outp) - v(outn)
alter vrange dc=0
ac dec 10 {low} {high}
wrdata {name}_low.txt v(outp) - v(outn)"""

# one waking channel a range, each fed iref from a PMOS current source on vdd as in the wake bench
WAKE_DECK = """\
Plevo channel waking, {what}
.include {header}
{cells}
.param source_noise=1
{fixture}

xwake_high inp1 inn1 outp1 outn1 vdd en_drive iref1 vcmref vdd plevo_fixture
xwake_low inp2 inn2 outp2 outn2 0 en_drive iref2 vcmref vdd plevo_fixture
vsupply vdd 0 {{vdd}}
vreference vcmref 0 {{vcmref}}
xmaster source_gate iref_master
xsource1 iref1 source_gate vdd iref_source
xsource2 iref2 source_gate vdd iref_source
isignal1 inn1 inp1 dc {{idc}}
isignal2 inn2 inp2 dc {{idc}}

* asleep from the start until en rises
venable en_drive 0 pwl(0 0 {rise:g} 0 {{{rise:g} + tedge}} {{vdd}})
{start}
.control
set wr_singlescale
save outp1 outn1 outp2 outn2
tran 2n {stop:g} 0 20n
wrdata {name}.txt v(outp1,outn1) v(outp2,outn2)
.endc
.end
"""

# one channel asleep with no signal, as in the power-down bench, for the supply current with en low
ASLEEP_DECK = """\
Plevo channel asleep
.include {header}
.include {netlist}
.param source_noise=1
{fixture}

xchannel inp inn outp outn vdd 0 iref vcmref vdd plevo_fixture
vsupply vdd 0 {{vdd}}
vreference vcmref 0 {{vcmref}}
xmaster source_gate iref_master
xsource iref source_gate vdd iref_source

.control
op
let idd_asleep = -i(vsupply)
print idd_asleep
.endc
.end
"""

MODEL_SUBCIRCUIT = """\
* the Verilog-A model in the channel's place
.model plevo_card plevo_va {parameters}
.subckt plevo inp inn outp outn rsel en iref vcmref vdd vss
nmodel inp inn outp outn rsel en iref vcmref vdd vss plevo_card
.ends plevo
"""


def model_cells(parameters):
    """Return the model's subcircuit with its parameters on the card."""
    card = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return MODEL_SUBCIRCUIT.format(parameters=card)


def read_log_values(text, names):
    """Return the values that an ngspice log prints as 'name = number', failing on any that is absent."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasurementError(f"the log prints {name} {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} is not a number: {found[0]!r}") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name} is not finite: {found[0]}")
    return values


def simulate(folder, name, text, environment=None):
    """Write a deck into the run folder, run ngspice on it, and return its log; fail on any error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"simulating {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited {result.returncode} on {name}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise MeasurementError(f"{name}: {line.strip()}")
    return log


def fit_opamp(frequency, gain):
    """Return a0, fp1 and fp2 of a two-pole gain: its DC value, its -3 dB point, and where the phase beyond fp1 reaches -45 deg."""
    magnitude = np.abs(gain)
    a0 = magnitude[0]
    if a0 <= 1:
        raise MeasurementError(f"open-loop gain {a0:.3g} at {frequency[0]:.3g} Hz, no gain to fit")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 10:
        raise MeasurementError(f"open-loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not a non-inverting gain")

    corner = crossings(frequency, np.log10(magnitude), math.log10(a0 / math.sqrt(2)))
    if not corner:
        raise MeasurementError("the open-loop gain does not fall to its -3 dB point in the sweep")
    fp1 = corner[0][2]

    # the Miller zero leads the phase below the high poles, so take the first fall through -45 deg
    excess = phase + np.degrees(np.arctan(frequency / fp1))
    falls = [crossing for crossing in crossings(frequency, excess, -45.0) if excess[crossing[0]] > -45.0]
    if not falls:
        raise MeasurementError("the phase beyond the first pole never reaches -45 deg in the sweep, so no second pole fits")
    return a0, fp1, falls[0][2]


def fit_flicker(frequency, density, top_hz):
    """Return white, corner and exponent of density**2 = white**2 * (1 + (corner / f)**exponent), up to top_hz.

    The exponent is searched from 0.7 to 1.6 in steps of 0.01; for each, white and the flicker power follow by
    least squares, weighted so that every point counts by its share.
    """
    keep = (frequency > 0) & (frequency <= top_hz)
    if np.count_nonzero(keep) < 4:
        raise MeasurementError(f"fewer than four noise points up to {top_hz:.3g} Hz")
    power = density[keep] ** 2
    best = None
    for exponent in np.arange(0.70, 1.605, 0.01):
        basis = np.column_stack([np.ones(len(power)), frequency[keep] ** -exponent]) / power[:, None]
        (white_power, flicker_power), residual, *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
        error = float(np.sum((basis @ [white_power, flicker_power] - 1) ** 2))
        if white_power > 0 and flicker_power >= 0 and (best is None or error < best[0]):
            best = (error, white_power, flicker_power, exponent)
    if best is None:
        raise MeasurementError("the noise does not fit white plus 1/f")
    _, white_power, flicker_power, exponent = best
    return math.sqrt(white_power), (flicker_power / white_power) ** (1 / exponent), round(float(exponent), 2)


def current_noise(voltage_noise, with_source, source_ohm):
    """Return the current noise density of each input from the input-referred noise with and without source resistors."""
    excess = with_source**2 - voltage_noise**2
    if np.any(excess <= 0):
        raise MeasurementError("the source resistors add no noise, so no current noise can be found")
    return np.sqrt(excess / 2) / source_ohm


def fit_feedback(admittance_high, admittance_low, frequency):
    """Return rf, cf, rlo and clo of one side from its transfer admittance in each range."""
    omega = 2 * math.pi * frequency
    if admittance_high.real <= 0 or admittance_low.real <= admittance_high.real:
        raise MeasurementError(
            f"feedback conductance {admittance_high.real:.4g} S high, {admittance_low.real:.4g} S low: "
            "not a resistor with a branch added in the low range"
        )
    rf = 1 / admittance_high.real
    cf = admittance_high.imag / omega
    rlo = 1 / (admittance_low.real - admittance_high.real)
    clo = (admittance_low.imag - admittance_high.imag) / omega
    return rf, cf, rlo, clo


def compare_index(frequency):
    """Return the index of the comparison frequency in a sweep, which must hold it."""
    index = int(np.argmin(np.abs(frequency - COMPARE_HZ)))
    if not math.isclose(frequency[index], COMPARE_HZ, rel_tol=1e-6):
        raise MeasurementError(f"the sweep misses {COMPARE_HZ:.6g} Hz (nearest {frequency[index]:.6g} Hz)")
    return index


def transimpedance_db(values):
    """Return the transimpedance in dB ohm of a complex output per 1 A input."""
    magnitude = abs(values)
    if not magnitude > 0:
        raise MeasurementError("no output at the comparison frequency")
    return 20 * math.log10(magnitude)


def fixture_text(root, for_model):
    """Return the bench fixture with paths resolved; for the model, without the transistor channel's include."""
    text = (root / "benches" / "fixture.inc").read_text().replace("$ROOT", str(root))
    include = f".include {root}/spice/plevo.spice"
    if text.count(include) != 1:
        raise MeasurementError(f"benches/fixture.inc does not include the channel once as '{include}'")
    return text.replace(include, "") if for_model else text


def fit_blocks(folder, header, netlist):
    """Simulate the op-amp core and the feedback network and return the model's parameters."""
    bias = read_log_values(simulate(folder, "bias", BIAS_DECK.format(header=header, netlist=netlist)),
                           ["nb_op", "iref_op"])
    if not 0 < bias["nb_op"] < 1.5 or not bias["nb_op"] < bias["iref_op"] < 1.5:
        raise MeasurementError(f"the bias cell's nb sits at {bias['nb_op']:.4g} V and iref at {bias['iref_op']:.4g} V, "
                               "not at a diode's gate voltage and a little above it")
    log = simulate(folder, "core", CORE_DECK.format(header=header, netlist=netlist, source_ohm=NOISE_SOURCE_OHM,
                                                    nb_start=f"{bias['nb_op']:.4f}",
                                                    iref_start=f"{bias['iref_op']:.4f}"))
    operating = read_log_values(log, ["idd_op", "idd_low_op", "viref_op", "vocm_op"])
    if operating["idd_op"] <= 0 or operating["idd_low_op"] <= operating["idd_op"] or operating["viref_op"] <= 0:
        raise MeasurementError(f"the core's operating point is not biased: {operating}")

    frequency, output, inputs, drive_current = read_complex(folder / "core_gain.txt", 3)
    a0, fp1, fp2 = fit_opamp(frequency, output / inputs)
    at_compare = compare_index(frequency)
    cin = (-drive_current[at_compare] / inputs[at_compare]).imag / (2 * math.pi * frequency[at_compare])

    frequency_out, output_voltage = read_complex(folder / "core_output.txt", 1)
    rout = (output_voltage[np.argmin(np.abs(frequency_out - 10e6))] / 2).real
    if cin < 0 or rout <= 0:
        raise MeasurementError(f"input capacitance {cin:.3g} F or output resistance {rout:.3g} ohm is not physical")

    frequency_noise, voltage_noise = read_columns(folder / "core_noise_voltage.txt", 1)
    frequency_current, with_source = read_columns(folder / "core_noise_current.txt", 1)
    if not np.allclose(frequency_noise, frequency_current):
        raise MeasurementError("the two noise sweeps have different frequencies")
    en_white, en_corner, en_exponent = fit_flicker(frequency_noise, voltage_noise, 100e3)
    current = current_noise(voltage_noise, with_source, NOISE_SOURCE_OHM)
    in_white, in_corner, in_exponent = fit_flicker(frequency_noise, current, 1e3)

    simulate(folder, "feedback", FEEDBACK_DECK.format(header=header, netlist=netlist,
                                                      compare_low=COMPARE_HZ / 10, compare_high=COMPARE_HZ * 10))
    admittance = {}
    for name in ("high", "low"):
        frequency_feedback, current_into_input = read_complex(folder / f"feedback_{name}.txt", 1)
        admittance[name] = current_into_input[compare_index(frequency_feedback)]
    rf, cf, rlo, clo = fit_feedback(admittance["high"], admittance["low"], COMPARE_HZ)

    return {
        "a0": a0, "fp1": fp1, "fp2": fp2, "cin": cin, "rout": rout,
        "rf": rf, "cf": cf, "rlo": rlo, "clo": clo,
        "en_white": en_white, "en_corner": en_corner, "en_exponent": en_exponent,
        "in": in_white, "in_corner": in_corner, "in_exponent": in_exponent,
        "idd": operating["idd_op"], "idd_low": operating["idd_low_op"], "riref": operating["viref_op"] / 10e-6,
    }


def channel_deck(what, header, cells, fixture, analysis, range_level="{vdd}", signal="dc 0 ac 1", source_noise=1):
    """Return a deck of the channel in the bench fixture, the transistors or the model as cells say."""
    return CHANNEL_DECK.format(what=what, header=header, cells=cells, fixture=fixture, analysis=analysis,
                               range_level=range_level, signal=signal, source_noise=source_noise)


def channel_transimpedance(folder, name, header, cells, fixture):
    """Simulate a channel at the comparison frequency and return its transimpedance in dB ohm in each range."""
    analysis = COMPARE_ANALYSIS.format(name=name, low=COMPARE_HZ / 10, high=COMPARE_HZ * 10)
    simulate(folder, name, channel_deck(f"{name} at 100 kHz", header, cells, fixture, analysis))
    result = {}
    for range_name in ("high", "low"):
        frequency, output = read_complex(folder / f"{name}_{range_name}.txt", 1)
        result[range_name] = transimpedance_db(output[compare_index(frequency)])
    return result


# every node of the transistors' deck gets 1 TOhm to ground, as in the wake bench, so that a sleeping channel
# has an operating point
SLEEP_START = ".option rshunt=1e12\n"


def wake_times(folder, name, header, cells, fixture, start=""):
    """Simulate both ranges waking and return each range's time to 1 % after en rises, in s."""
    text = WAKE_DECK.format(what=name, header=header, cells=cells, fixture=fixture, name=name, rise=WAKE_EN,
                            stop=WAKE_EN + WAKE_RUN, start=start)
    simulate(folder, name, text)
    time, *outputs = read_columns(folder / f"{name}.txt", 2)
    current = corner_parameter("idc")
    times = {}
    for range_name, output in zip(("high", "low"), outputs):
        final = check_transimpedance(output[-1], current, RANGE_OHMS[range_name],
                                     f"{name}, {range_name} range 10 us after en rises")
        times[range_name] = settling_time(time, output, final, WAKE_EN, WAKE_BAND)
    return times


def mean_time(times):
    return float(np.mean(list(times.values())))


def fit_time_constant(target, settle, least, most, tolerance=TAU_TOLERANCE, iterations=30):
    """Return the time constant between least and most at which the model's mean settling time meets the target's.

    settle(tau) returns the model's settling time in each range, and target the transistors'. The search halves
    the span on a log scale until the mean time is within tolerance, and returns the time constant that came
    closest with its times. Where even least settles too late it returns least, and where most settles too soon
    it fails.
    """
    if not 0 < least < most:
        raise MeasurementError(f"no span to search for a time constant, {least:.3g} to {most:.3g} s")
    goal = mean_time(target)
    tried = []

    def miss(tau):
        times = settle(tau)
        if set(times) != set(target):
            raise MeasurementError(f"the model gives settling times of {sorted(times)}, the transistors of "
                                   f"{sorted(target)}")
        tried.append((tau, times))
        return mean_time(times) - goal

    if miss(least) >= 0:
        return tried[-1]
    if miss(most) < 0:
        raise MeasurementError(f"the model settles in {mean_time(tried[-1][1]) * 1e6:.4g} us on average with a time "
                               f"constant of {most * 1e6:.4g} us, sooner than the transistors' {goal * 1e6:.4g} us")
    for _ in range(iterations):
        middle = math.sqrt(least * most)
        error = miss(middle)
        if abs(error) <= tolerance or most / least < 1.001:
            break
        if error < 0:
            least = middle
        else:
            most = middle
    return min(tried, key=lambda entry: abs(mean_time(entry[1]) - goal))


def compare_wake(folder, header, netlist, root, parameters):
    """Fit the wake-up time constant and the supply current asleep from the transistors, and compare the model."""
    # take the supply current asleep from a deck without the wake decks' shunts, which would pass about 1 nA
    asleep = ASLEEP_DECK.format(header=header, netlist=netlist, fixture=fixture_text(root, False))
    idd_off = read_log_values(simulate(folder, "asleep", asleep), ["idd_asleep"])["idd_asleep"]
    if not 0 <= idd_off < 1e-6:
        raise MeasurementError(f"the channel draws {idd_off * 1e9:.4g} nA asleep, not a leakage current")

    def settle(tau):
        cells = model_cells(dict(parameters, tau_wake=tau, idd_off=idd_off))
        print(f"model: waking with a time constant of {tau * 1e9:.4g} ns", flush=True)
        return wake_times(folder, "wake_model", header, cells, fixture_text(root, True))

    transistors = wake_times(folder, "wake_transistors", header, f".include {netlist}", fixture_text(root, False),
                             SLEEP_START)
    tau, model = fit_time_constant(transistors, settle, TAU_LEAST, TAU_SPAN * max(transistors.values()))
    if tau == TAU_LEAST:
        print(f"model: the model settles later than the transistors even at {TAU_LEAST * 1e9:g} ns, "
              "so the time constant stays there", flush=True)
    return tau, idd_off, transistors, model


def main(arguments):
    if arguments not in ([], ["wake"]):
        raise MeasurementError("usage: python3 -m plevo_meas.model [wake]")
    folder = run_folder()
    root = Path.cwd()
    header, netlist = corner_files()

    # fit the blocks
    parameters = fit_blocks(folder, header, netlist)
    for name, value in parameters.items():
        report(name, value)

    # fit the wake-up, and compare each range's time to 1 % after en rises
    if arguments == ["wake"]:
        tau, idd_off, transistors, model = compare_wake(folder, header, netlist, root, parameters)
        report("tau_wake", tau)
        report("idd_off", idd_off)
        for range_name in ("high", "low"):
            report(f"wake_t1_transistors_{range_name}", transistors[range_name] * 1e6)
            report(f"wake_t1_model_{range_name}", model[range_name] * 1e6)
            report(f"wake_t1_delta_{range_name}", (model[range_name] - transistors[range_name]) * 1e6)
        return

    # compare the model with the transistors
    transistors = channel_transimpedance(folder, "transistors", header, f".include {netlist}", fixture_text(root, False))
    model = channel_transimpedance(folder, "model", header, model_cells(parameters),
                                   fixture_text(root, True))
    for range_name in ("high", "low"):
        report(f"zt_{range_name}_transistors_db", transistors[range_name])
        report(f"zt_{range_name}_model_db", model[range_name])
        report(f"zt_{range_name}_delta", model[range_name] - transistors[range_name])


if __name__ == "__main__":
    run_script("model", main, sys.argv[1:])
