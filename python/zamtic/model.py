import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from zamtic import distortion, measure

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 4e-6
# the block runs start 150 ns into a sample phase, inside its reset
START = 150e-9
SAMPLE_EDGE = 2e-6
LIFT_EDGE = 2.055e-6
FULL_SCALE = 0.15
ORDER = 5

# the whole channel's tops and their instances; the gain run takes the analog top with the trim
# sources at code 16, since the logic does nothing there once ready is high, and with the steps
# through each clk edge that it needs the run took five times as long; the sine takes the top with
# the logic where the bench's cells hold it
ANALOG_TOP = ("spice/zamtic_analog.sp", f".include {ROOT / 'benches' / 'analog.sp'}")
# the top with the logic comes with the channel bench's solver settings, without which the kit's
# flip-flops took wrong states
LOGIC_TOP = ("spice/zamtic_channel.sp", f".include {ROOT / 'benches' / 'channel_top.sp'}")
LOGIC = "zamtic_ctrl"

MODEL_SOURCES = ["model/zamtic_channel.sv", "rtl/zamtic_ctrl.sv", "model/zamtic_record.sv"]


class Setting:
    """The corner and excitation that signoff sets, and the files it gives the command."""

    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.corner = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise measure.MeasureError(f"{missing.args[0]} is not set") from None
        except ValueError as error:
            raise measure.MeasureError(f"unreadable corner setting: {error}") from None
        self.nominal = nominal_excitation()
        given = environment.get("SIGNOFF_EXCITATION")
        try:
            self.excitation = float(given) if given else self.nominal
        except ValueError:
            raise measure.MeasureError(f"SIGNOFF_EXCITATION is not a number: {given}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise measure.MeasureError(f"{path} is missing")
        self.cells = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))


def nominal_excitation():
    """The excitation that the benches' stimulus sets when signoff sets none."""
    text = (ROOT / "benches/stimulus.sp").read_text()
    found = re.search(r"\bexcitation=([0-9.eE+-]+)", text)
    if not found:
        raise measure.MeasureError("benches/stimulus.sp sets no excitation")
    return float(found[1])


def inline(path, cells, lines):
    """A deck's lines with each include resolved: a file of cells that signoff gives is left out,
    since its netlist holds them, and any other file of spice/ is copied in."""
    for line in path.read_text().splitlines():
        found = re.match(r"^\.include\s+(\S+)", line, re.I)
        if not found:
            lines.append(line)
            continue
        target = (path.parent / found[1].strip("'\"")).resolve()
        if not target.is_file():
            raise measure.MeasureError(f"{path}: {found[1]} is missing")
        if target.parent == (ROOT / "spice").resolve():
            defined = set(re.findall(r"^\.subckt\s+(\S+)", target.read_text(), re.M | re.I))
            if not defined & cells:
                inline(target, cells, lines)
            continue
        lines.append(f".include {target}")
    return lines


def write_deck(setting, body, name, generated, tops=()):
    """The run's deck: the body's title, the corner's header and netlist, any top level, the body,
    and the lines that the bench writes ahead of the control block."""
    body_lines = inline(ROOT / body, setting.cells, [])
    title, rest = body_lines[0], body_lines[1:]
    for top in tops:
        rest = inline(ROOT / top, setting.cells, []) + rest
    control = next((index for index, line in enumerate(rest) if line.strip().lower() == ".control"), None)
    if control is None:
        raise measure.MeasureError(f"{body} has no control block")
    lines = [title, f".include {setting.header}", f".include {setting.netlist}"]
    lines += rest[:control] + generated + rest[control:]
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


class Clock:
    """Analysis and CPU seconds of each simulation of the run."""

    def __init__(self):
        self.analysis = {}
        self.cpu = {}

    def child_cpu(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


def simulate(setting, clock, deck, name):
    """Runs ngspice on one deck and fails on any error that its log shows."""
    log = setting.folder / f"{name}.log"
    (setting.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    before = clock.child_cpu()
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=setting.folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    clock.cpu[name] = clock.child_cpu() - before
    text = log.read_text(errors="replace") if log.is_file() else ""
    problem = re.search(r"^.*(error|aborted|timestep too small|singular matrix).*$", text, re.M | re.I)
    if result.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit status {result.returncode}"
        raise measure.MeasureError(f"{name} simulation failed: {reason}")
    clock.analysis[name] = measure.analysis_seconds(log)


def staircase(levels, change):
    """PWL pairs that hold levels[k] through cycle k, each step taken 100 ns long at change in
    the cycle before."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        at = (cycle - 1) * PERIOD + change
        points += [(at, levels[cycle - 1]), (at + 100e-9, levels[cycle])]
    return " ".join(f"{moment:.6e} {value:.9e}" for moment, value in points)


def read_at(time, values, instants):
    return np.interp(instants, time, values)


def block_run(setting, clock, name, generated, settle_cycles, cycles):
    """One block run of benches/model/NAME.sp: its inputs, gates and outputs, the cycles read, and
    the instants just before and after each sampling edge."""
    deck = write_deck(setting, f"benches/model/{name}.sp", name, generated)
    simulate(setting, clock, deck, name)
    time, waves = measure.read_waveform(setting.folder / f"{name}_wave.txt", 8)
    cycle = np.arange(settle_cycles, cycles)
    before = cycle * PERIOD + SAMPLE_EDGE - START - 10e-9
    after = cycle * PERIOD + SAMPLE_EDGE - START + 15e-9
    return time, waves[:6], cycle, before, after


def sample_run(setting, clock, settle_cycles=1, levels=11):
    """Pressure levels through the sensor: the input difference before the sampling edge against
    the gate difference after it, and the gates' common mode."""
    # about 10 mV of input for each percent of pressure at the nominal excitation, a little
    # less at ss; the levels reach past full scale at every corner and excitation
    reach = 0.175 * setting.nominal / setting.excitation
    pressure = np.linspace(-reach, reach, levels)
    stair = np.concatenate([np.zeros(settle_cycles), pressure])
    cycles = len(stair)
    generated = [
        f".param excitation={setting.excitation}",
        f".csparam stop={cycles * PERIOD:.6e}",
        f"vpressure pressure 0 pwl({staircase(stair, 3.4e-6 - START)})",
    ]
    time, (inp, inn, gp, gn, outp, outn), cycle, before, after = block_run(setting, clock, "sample", generated,
                                                                            settle_cycles, cycles)
    vin = read_at(time, inp - inn, before)
    gate = read_at(time, gp - gn, after)
    common = read_at(time, (gp + gn) / 2, before)
    return vin, gate, common, pressure


def held_run(setting, clock, common, settle_cycles=1, levels=11):
    """The gates driven across full scale and a little beyond, each level at the common mode that
    the sampling run found with that difference, then codes 0 and 31 at zero difference: the
    output difference against the gate difference, the trim step and the followers' settling."""
    difference = np.linspace(-1.1 * FULL_SCALE, 1.1 * FULL_SCALE, levels)
    stair = np.concatenate([np.zeros(settle_cycles), difference, [0.0, 0.0]])
    # the sensor moves the common mode with the square of the difference, and the held gain
    # moves with the common mode, so a fixed common mode would miss part of the third order
    middle = distortion.evaluate(common, stair)
    codes = np.concatenate([np.full(settle_cycles + levels, 16), [0, 31]])
    cycles = len(stair)
    generated = [
        f".param excitation={setting.excitation}",
        f".csparam stop={cycles * PERIOD:.6e}",
        f"vinputp inputp 0 pwl({staircase(middle + stair / 2, 3.4e-6 - START)})",
        f"vinputn inputn 0 pwl({staircase(middle - stair / 2, 3.4e-6 - START)})",
    ]
    for bit in range(5):
        level = setting.vdd * ((codes.astype(int) >> bit) & 1)
        # each code changes early in the sample phase, while the reset still holds the inputs
        generated.append(f"vtrim{bit} trimsource{bit} 0 pwl({staircase(level, PERIOD + 100e-9 - START)})")
    time, (inp, inn, gp, gn, outp, outn), cycle, before, after = block_run(setting, clock, "held", generated,
                                                                            settle_cycles, cycles)
    end = (cycle + 1) * PERIOD - START - 10e-9
    gate = read_at(time, gp - gn, after)
    output = read_at(time, outp - outn, end)
    result = {
        "gate": gate[:levels],
        "output": output[:levels],
        "gate_common": read_at(time, (gp + gn) / 2, before)[:levels],
        "output_common": read_at(time, (outp + outn) / 2, end)[:levels],
        "sample_common": read_at(time, (outp + outn) / 2, before)[:levels],
        "trim_gate": gate[levels:],
        "trim_output": output[levels:],
    }
    # settling of the last full-scale level from the pump's lift
    last = cycle[levels - 1]
    lift = last * PERIOD + LIFT_EDGE - START
    result["settle"] = settle_tau(time, outp - outn, lift, end[levels - 1])
    return result


def settle_tau(time, value, start, stop):
    """The one-pole time constant that settles from the value at start to within 0.2% of the
    value at stop in the same time as the record."""
    settled = measure.settle_time(time, value, start, stop)
    first, final = np.interp([start, stop], time, value)
    if abs(final - first) <= 0.002 * abs(final):
        raise measure.MeasureError("the output hardly moves at the amplify edge")
    return settled / math.log(abs(final - first) / (0.002 * abs(final)))


def fit(sample, held):
    vin, gate, common, _ = sample
    sample_coefficients, sample_residual = distortion.polynomial_fit(vin, gate, ORDER)
    held_coefficients, held_residual = distortion.polynomial_fit(held["gate"], held["output"], ORDER)
    span = 1.2 * FULL_SCALE
    code0, code31 = distortion.invert(held_coefficients, held["trim_output"], -span, span)
    gate0, gate31 = held["trim_gate"]
    trim_step = ((code31 - gate31) - (code0 - gate0)) / 31
    parameters = {f"SAMPLE_A{k}": value for k, value in enumerate(sample_coefficients)}
    parameters.update({f"HELD_B{k}": value for k, value in enumerate(held_coefficients)})
    parameters["TRIM_STEP"] = trim_step
    parameters["OUTPUT_COMMON"] = float(np.mean(held["output_common"]))
    parameters["FOLLOWER_SHIFT"] = float(np.mean(held["sample_common"] - held["gate_common"]))
    parameters["SETTLE_TAU_NS"] = 1e9 * held["settle"]
    figures = {
        "sample_residual_uv": 1e6 * sample_residual,
        "held_residual_uv": 1e6 * held_residual,
        "gate_common_v": float(np.mean(common)),
        "gate_common_swing_mv": 1e3 * float(np.ptp(common)),
        "held_gate_common_v": float(np.mean(held["gate_common"])),
        "vin_low_mv": 1e3 * vin.min(),
        "vin_high_mv": 1e3 * vin.max(),
        "trim_step_mv": 1e3 * trim_step,
        "output_common_v": parameters["OUTPUT_COMMON"],
        "settle_tau_ns": parameters["SETTLE_TAU_NS"],
    }
    for k in range(1, ORDER + 1):
        figures[f"sample_a{k}"] = sample_coefficients[k]
        figures[f"held_b{k}"] = held_coefficients[k]
    return parameters, figures


def write_parameters(setting, parameters):
    lines = ["module zamtic_record_parameters;"]
    lines += [f"    defparam zamtic_record.channel.{name} = {value:.12e};" for name, value in parameters.items()]
    lines.append("endmodule")
    path = setting.folder / "parameters.sv"
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_model(setting, clock, parameters):
    path = write_parameters(setting, parameters)
    program = setting.folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    before = clock.child_cpu()
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(path)] + sources,
                            capture_output=True, text=True)
    clock.cpu["icarus_compile"] = clock.child_cpu() - before
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return program


def run_model(setting, clock, program, levels, name):
    """The model's output difference for each input difference, one a cycle."""
    inputs = setting.folder / f"{name}_in.txt"
    outputs = setting.folder / f"{name}_out.txt"
    inputs.write_text("".join(f"{level:.12e}\n" for level in levels))
    outputs.unlink(missing_ok=True)
    before = clock.child_cpu()
    result = subprocess.run(["vvp", "-n", str(program), f"+input={inputs.name}", f"+output={outputs.name}"],
                            cwd=setting.folder, capture_output=True, text=True)
    clock.cpu[name] = clock.child_cpu() - before
    (setting.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise measure.MeasureError(f"the model's {name} run failed: {(result.stdout + result.stderr).strip()}")
    return read_model_output(outputs, levels)


def read_record(path):
    """The rows of level, output difference and code that the record testbench wrote."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{path}: finite rows of level, output and code expected")
    return rows


def read_model_output(path, levels):
    """The output difference that the record testbench wrote for each level, at code 16."""
    rows = read_record(path)
    if len(rows) != len(levels):
        raise measure.MeasureError(f"{path}: {len(levels)} rows expected, {len(rows)} found")
    if not np.allclose(rows[:, 0], levels, rtol=0, atol=1e-9):
        raise measure.MeasureError(f"{path}: the levels differ from those given")
    if np.any(rows[:, 2] != 16):
        raise measure.MeasureError(f"{path}: a code other than 16 was applied")
    return rows[:, 1]


def channel_top(setting):
    """The top that the sine through the whole channel simulates; once the top with the logic
    exists, a bench whose cells leave the logic out fails rather than run without it."""
    if LOGIC in setting.cells:
        return LOGIC_TOP
    if (ROOT / LOGIC_TOP[0]).is_file():
        raise measure.MeasureError(f"{LOGIC_TOP[0]} exists, but the bench's cells leave out {LOGIC}")
    return ANALOG_TOP


def channel_run(setting, clock, pressure, name, top, settle_cycles=3):
    """The whole channel from enable on the given top with one pressure level a cycle from cycle 4,
    through the sensor: the sampled input difference and the output difference of each."""
    file, instance = top
    stair = np.concatenate([np.zeros(settle_cycles + 1), pressure])
    cycles = len(stair)
    generated = [
        instance,
        f".param excitation={setting.excitation}",
        f".csparam stop={cycles * PERIOD:.6e}",
        f"vpressure pressure 0 pwl({staircase(stair, 3.4e-6)})",
    ]
    deck = write_deck(setting, "benches/model/channel.sp", name, generated, [file])
    deck.write_text(deck.read_text().replace("channel_wave.txt", f"{name}_wave.txt"))
    simulate(setting, clock, deck, name)
    time, (inp, inn, outp, outn) = measure.read_waveform(setting.folder / f"{name}_wave.txt", 4)
    cycle = np.arange(settle_cycles + 1, cycles)
    vin = read_at(time, inp - inn, cycle * PERIOD + PERIOD / 2 - 10e-9)
    vout = read_at(time, outp - outn, (cycle + 1) * PERIOD - 10e-9)
    return vin, vout


def sine_pressure(sample, samples, periods):
    """Pressure levels that give a coherent sine of sampled input at full scale, through the
    sensor's transfer as the sampling run found it."""
    vin, _, _, pressure = sample
    coefficients, _ = distortion.polynomial_fit(pressure, vin, ORDER)
    target = distortion.coherent_sine(samples, periods, FULL_SCALE)
    return distortion.invert(coefficients, target, pressure.min(), pressure.max())


def parse(argv):
    parser = argparse.ArgumentParser(prog="zamtic.model")
    parser.add_argument("--samples", type=int, default=1024, help="samples of the model's record")
    parser.add_argument("--periods", type=int, default=31, help="periods of the sine in the record, a prime")
    parser.add_argument("--no-channel", action="store_true", help="leave out the whole channel's gain run")
    parser.add_argument("--sine", type=int, default=0, help="samples of a sine through the whole channel")
    parser.add_argument("--sine-periods", type=int, default=7, help="periods of that sine, a prime")
    return parser.parse_args(argv)


def main(argv):
    options = parse(argv)
    setting = Setting(os.environ)
    clock = Clock()
    figures = {}
    print(f"model bench at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C, excitation {setting.excitation:g} V")

    # block runs
    sample = sample_run(setting, clock)
    common, _ = distortion.polynomial_fit(sample[0], sample[2], ORDER)
    held = held_run(setting, clock, common)
    parameters, fitted = fit(sample, held)
    figures.update(fitted)
    program = compile_model(setting, clock, parameters)

    # coherent record
    record = distortion.coherent_sine(options.samples, options.periods, FULL_SCALE)
    output = run_model(setting, clock, program, record, "record")
    figures["thd_dbc"] = distortion.coherent_thd(output, options.periods)
    figures["model_record_gain"] = measure.gain_fit(record, output)[0]

    # whole channel at levels
    if options.no_channel:
        print("the transistor run of the whole channel is left out of this record")
    elif abs(setting.excitation - setting.nominal) > 1e-9:
        print(f"the transistor run of the whole channel is skipped at excitation {setting.excitation:g} V: "
              f"the model's gain is judged at the nominal {setting.nominal:g} V alone")
    else:
        pressure = np.linspace(-FULL_SCALE, FULL_SCALE, 9) / 1.05
        vin, vout = channel_run(setting, clock, pressure, "channel", ANALOG_TOP)
        model_out = run_model(setting, clock, program, vin, "levels")
        transistor_gain = measure.gain_fit(vin, vout)[0]
        model_gain = measure.gain_fit(vin, model_out)[0]
        figures["transistor_gain"] = transistor_gain
        figures["model_gain"] = model_gain
        figures["gain_error_pct"] = distortion.gain_error_pct(model_gain, transistor_gain)

    # sine through the whole channel, and the model at the same sampled inputs
    if options.sine:
        pressure = sine_pressure(sample, options.sine, options.sine_periods)
        vin, vout = channel_run(setting, clock, pressure, "sine", channel_top(setting))
        model_out = run_model(setting, clock, program, vin, "sine_model")
        figures["sine_input_thd_dbc"] = distortion.coherent_thd(vin, options.sine_periods)
        figures["sine_transistor_thd_dbc"] = distortion.coherent_thd(vout, options.sine_periods)
        figures["sine_model_thd_dbc"] = distortion.coherent_thd(model_out, options.sine_periods)

    for name, seconds in clock.analysis.items():
        figures[f"{name}_analysis_s"] = seconds
    for name, seconds in clock.cpu.items():
        figures[f"{name}_cpu_s"] = seconds
    figures["analysis_s"] = sum(clock.analysis.values())
    figures["cpu_s"] = sum(clock.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")
