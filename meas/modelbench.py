# Model testbench: fit at one corner, compare wake-up with the transistors

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# Put the project root on the path so the script runs from any folder
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import modelfit, rawfile, wake  # noqa: E402
from meas.oprecord import RecordError, finite_number  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "punch_buffer.va"
DECKS = ROOT / "bench" / "model"
WAKE_DECK = ROOT / "bench" / "wake.spice"

# Step windows of the step decks, in seconds. Each starts 10 ns after its input edge,
# because the edge couples into OUT through the pair's gates, and at ss_cold that 2 ns
# spike is steeper than the slew that follows it.
RISE_WINDOW = (1.01e-6, 4e-6)
FALL_WINDOW = (4.01e-6, 7e-6)
SLEW_ITERATIONS = 6

# Lines of an ngspice log that void a run
FAILURE_PATTERNS = re.compile(
    r"^\s*(error|fatal)|simulation interrupted|timestep too small|singular matrix"
    r"|no such vector|could not find|unknown (parameter|model|subckt)",
    re.IGNORECASE | re.MULTILINE)

# Parameters of the model card, in the order they are written
CARD_ORDER = (
    "t_kick", "tau_tail", "tail_kick", "i_mirror", "t_sink", "tau_sink", "t_sink_off", "i_sink_kick",
    "g_replica", "tau_replica", "tau_filter", "sink_curvature",
    "i_slew_rise", "v_rise", "i_slew_fall", "gm1", "tau_pair", "c_gate", "c_gd", "g1", "v_offset", "gain_error",
    "cc", "rz", "c1", "v_slope", "ic6", "i_sink", "i6_kick", "c_out", "g2", "v_balance",
    "g_hold", "q_release", "i_bias", "i_sleep",
)

# Figures printed for a reader, with their scale and unit suffix
FIGURES = (
    ("kick_ns", "t_kick", 1e9), ("sink_delay_ns", "t_sink", 1e9),
    ("sink_rise_ns", "tau_sink", 1e9), ("sink_kick_current_ua", "i_sink_kick", 1e6),
    ("replica_gm_us", "g_replica", 1e6), ("replica_pole_ns", "tau_replica", 1e9),
    ("filter_pole_ns", "tau_filter", 1e9),
    ("sink_curvature_ua_v2", "sink_curvature", 1e6), ("tail_kick_pct", "tail_kick", 100),
    ("tail_recovery_ns", "tau_tail", 1e9),
    ("mirror_release_ua", "i_mirror", 1e6),
    ("slew_current_rise_ua", "i_slew_rise", 1e6), ("pair_expansion_mv", "v_rise", 1e3),
    ("slew_current_fall_ua", "i_slew_fall", 1e6),
    ("gm1_us", "gm1", 1e6), ("pair_pole_ns", "tau_pair", 1e9), ("pair_gate_pf", "c_gate", 1e12),
    ("m6_gate_drain_pf", "c_gd", 1e12),
    ("m6_inversion", "ic6", 1), ("m6_slope_mv", "v_slope", 1e3), ("c1_pf", "c1", 1e12),
    ("c_out_pf", "c_out", 1e12), ("rz_kohm", "rz", 1e-3), ("cc_pf", "cc", 1e12),
    ("sink_current_ua", "i_sink", 1e6), ("m6_kick_current_ua", "i6_kick", 1e6),
    ("hold_conductance_ms", "g_hold", 1e3), ("release_charge_fc", "q_release", 1e15), ("bias_current_ua", "i_bias", 1e6),
    ("sleep_current_na", "i_sleep", 1e9), ("g1_us", "g1", 1e6), ("g2_us", "g2", 1e6), ("offset_mv", "v_offset", 1e3),
    ("gain_error_ppm", "gain_error", 1e6),
)

# Load current steps on OUT, from -0.5 uA to +0.5 uA, that read M6's transconductance,
# as in the static deck
LOAD_STEP = 1e-6

# Range of the slew currents against the tail current, and the largest change a pass
SLEW_RANGE = (0.05, 4.0)
SLEW_STEP = 2.0
EXPANSION_RANGE = (5e-3, 10.0)


class BenchError(RuntimeError):
    """A simulation or fit of the model testbench that failed."""


def say(text):
    print(f"modelbench: {text}", file=sys.stderr, flush=True)


def environment():
    """Return the corner settings that signoff passes to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {settings[name]!r}") from None
    return settings


def deck_body(path):
    """Return a deck's lines after its title, with project includes made absolute."""
    lines = Path(path).read_text().splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute() and (ROOT / match.group(1)).exists():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return body


def run_deck(folder, name, title, prelude, source, outputs):
    """Write and run one deck in folder, and check its log and outputs."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *prelude, *deck_body(source)]) + "\n")
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failure = FAILURE_PATTERNS.search(text)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output}, see {log}")
    return text


def miller_devices(netlist):
    """Return the Miller resistor and capacitor lines of pb_core and the zero node's name."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+pb_core\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist}: no pb_core subcircuit")
    lines = re.sub(r"\n\+", " ", match.group(0)).splitlines()
    devices = []
    for line in lines:
        tokens = line.split()
        models = [index for index, token in enumerate(tokens) if token.lower().startswith("sky130_fd_pr__")]
        if tokens and tokens[0][0] in "xX" and models:
            devices.append((tokens[models[0]].lower(), [node.lower() for node in tokens[1:models[0]]], line))

    # Find the resistor on STG1 and the capacitors from its other end to OUT
    resistors = [device for device in devices if "res_" in device[0] and "stg1" in device[1][:2]]
    if len(resistors) != 1:
        raise BenchError(f"{netlist}: expected one resistor on STG1 in pb_core, found {len(resistors)}")
    ends = resistors[0][1][:2]
    zero = ends[1] if ends[0] == "stg1" else ends[0]
    capacitors = [device for device in devices
                  if "cap_mim" in device[0] and set(device[1][:2]) == {zero, "out"}]
    if not capacitors:
        raise BenchError(f"{netlist}: no MIM capacitor from {zero} to OUT in pb_core")
    return zero, [resistors[0][2]] + [device[2] for device in capacitors]


def measure_miller(folder, settings):
    """Return the Miller resistance and capacitance of the netlist under test at this corner."""
    zero, lines = miller_devices(settings["SIGNOFF_NETLIST"])
    prelude = [f".include {settings['SIGNOFF_HEADER']}",
               f".subckt pb_miller stg1 {zero} out vss", *lines, ".ends pb_miller"]
    log = run_deck(folder, "miller", "punch-buffer model fit, Miller network", prelude,
                   DECKS / "miller.spice", [])
    resistance = print_value(log, "miller_resistance")
    capacitance = print_value(log, "miller_capacitance")
    if resistance <= 0 or capacitance <= 0:
        raise BenchError("Miller resistance or capacitance is not positive")
    return resistance, capacitance


def transistor_prelude(settings):
    return [f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]


def model_prelude(settings, osdi, parameters):
    card = " ".join(f"{name}={parameters[name]:.6g}" for name in CARD_ORDER)
    return [".control", f"pre_osdi {osdi}", ".endc",
            f".param vdd={settings['SIGNOFF_VDD']:.6g}", f".temp {settings['SIGNOFF_TEMP']:.6g}",
            f".model punch_buffer_fit punch_buffer {card}"]


def compile_model(folder):
    osdi = folder / "punch_buffer.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi


def print_value(log, name):
    """Return a value that a deck printed as 'name = number'."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"no {name} in the log")
    try:
        return finite_number(match.group(1), name)
    except RecordError as error:
        raise BenchError(str(error)) from None


def fit_transistors(folder, settings):
    """Run the transistor block decks and return the model parameters."""
    prelude = transistor_prelude(settings)
    vdd = settings["SIGNOFF_VDD"]
    parameters = {"t_sink_off": 50e-9, "i_mirror": 0.0, "q_release": 0.0,
                  "v_rise": 1.0}

    # Read the Miller network of the netlist under test
    say("Miller network")
    parameters["rz"], parameters["cc"] = measure_miller(folder, settings)

    # Read the static follower and the sleep current
    say("static follower and sleep current")
    log = run_deck(folder, "static", "punch-buffer model fit, static", prelude,
                   DECKS / "static.spice", ["static.raw"])
    static = rawfile.read_raw(folder / "static.raw")
    parameters["v_offset"], parameters["gain_error"] = modelfit.static_line(
        static["v(in)"], static["v(out)"])
    middle = int(np.argmin(np.abs(static["v(in)"] - 1.05)))
    stage_final = static["v(stg1)"][middle]
    gm6 = LOAD_STEP / (print_value(log, "relieved_stage") - print_value(log, "loaded_stage"))
    if gm6 <= 0:
        raise BenchError(f"STG1 does not fall when OUT is loaded (gm6 {gm6:.4g} S)")
    tail_final = static["i(tail_current)"][middle]
    sink_final = static["i(sink_current)"][middle]
    supply = static["i(supply_current)"][middle]
    if min(tail_final, sink_final) <= 0 or supply <= sink_final:
        raise BenchError(f"follower currents are not sane: tail {tail_final:.4g} A, "
                         f"sink {sink_final:.4g} A, supply {supply:.4g} A")
    parameters["i_sink"] = sink_final
    parameters["sink_curvature"] = modelfit.sink_curvature(static["v(out)"], static["i(sink_current)"])
    parameters["i_bias"] = supply - sink_final
    parameters["i_sleep"] = print_value(log, "sleep_current")
    if parameters["i_sleep"] <= 0:
        raise BenchError("sleep current is not positive")

    # Read KICK, the bias ramps and the state at KICK end
    say("enable transient")
    run_deck(folder, "enable", "punch-buffer model fit, enable", prelude,
             DECKS / "enable.spice", ["enable.raw"])
    enable = rawfile.read_raw(folder / "enable.raw")
    time = enable.scale
    edge, release = modelfit.kick_timing(time, enable["v(en)"], enable["v(kick)"], vdd)
    parameters["t_kick"] = release - edge
    parameters["i_sink_kick"] = modelfit.kick_sink(time, enable["i(vsink)"], release)
    parameters["t_sink"], parameters["tau_sink"] = modelfit.sink_ramp(
        time, enable["i(vsink)"], edge, parameters["i_sink_kick"], release)
    parameters["tail_kick"], parameters["tau_tail"] = modelfit.tail_recovery(
        time, enable["i(vtail)"], release, tail_final)
    parameters["i6_kick"], parameters["g_hold"] = modelfit.release_state(
        time, enable["v(out)"], enable["i(vsink)"], enable["i(vpre)"], release, enable["v(vpre)"],
        edge=edge)
    stage_shift = np.interp(release - 1e-9, time, enable["v(stg1)"]) - stage_final
    recovery = (time, enable["v(stg1)"] - stage_final, enable["v(out)"], edge, release)

    # Fit both stages to the loop run, then shape M6 from its balance gm
    say("loop gain")
    run_deck(folder, "loop", "punch-buffer model fit, loop gain", prelude,
             DECKS / "loop.spice", ["loop.raw"])
    loop = rawfile.read_raw(folder / "loop.raw")
    frequency = np.real(loop.scale)
    parameters["g_replica"], parameters["tau_replica"], parameters["tau_filter"] = modelfit.replica_path(
        frequency, loop["replica"])
    replica = {name: parameters[name] for name in ("g_replica", "tau_replica", "tau_filter")}
    fitted = modelfit.fit_stages(frequency, loop["first_stage"], loop["open_loop"],
                                 gm6, parameters["cc"], parameters["rz"], **replica)
    stages = {name: fitted[name] for name in modelfit.STAGE_PARAMETERS}
    parameters.update(stages)
    parameters["ic6"] = sink_final / modelfit.M6_SPECIFIC_CURRENT
    parameters["v_slope"] = modelfit.output_stage(sink_final, gm6, parameters["ic6"])

    # Take the follower's own finite gain out of the static line. The replica follows OUT,
    # so its transconductance loads OUT like g2.
    finite_gain = parameters["gm1"] * gm6 / (parameters["g1"] * (parameters["g2"] + parameters["g_replica"]))
    parameters["v_balance"] = static["v(in)"][middle]
    parameters["v_offset"] -= parameters["v_balance"] / finite_gain
    parameters["gain_error"] -= 1 / finite_gain
    unity, margin = modelfit.unity_crossing(frequency, loop["loop_gain"])
    _, model_loop = modelfit.model_nodes(frequency, gm6=gm6, rz=parameters["rz"],
                                         cc=parameters["cc"], probe=False, **replica, **stages)
    model_unity, model_margin = modelfit.unity_crossing(frequency, model_loop)
    loop_figures = {"gm6_ms": gm6 * 1e3, "model_gain_db": 20 * np.log10(finite_gain), "kick_shift_mv": stage_shift * 1e3,
                    "fu_mhz": unity / 1e6, "pm_deg": margin,
                    "model_fu_mhz": model_unity / 1e6, "model_pm_deg": model_margin,
                    "loop_fit_rms": fitted["fit_rms"]}

    # Read the slew of the awake follower
    say("step response")
    run_deck(folder, "step", "punch-buffer model fit, step", prelude,
             DECKS / "step.spice", ["step.raw"])
    step = rawfile.read_raw(folder / "step.raw")
    rise, fall = modelfit.slew_rates(step.scale, step["v(out)"], RISE_WINDOW, FALL_WINDOW)
    parameters["i_slew_fall"] = fall * parameters["cc"]
    loop_figures.update({"slew_rise_v_us": rise / 1e6, "slew_fall_v_us": fall / 1e6})
    return parameters, loop_figures, (rise, fall), tail_final, recovery


def match_slew(folder, settings, osdi, parameters, target, tail):
    """Shape the model's pair current until its step slopes match the transistors'.

    A rising step is matched by the expansion voltage of the pair current, under a cap of
    SLEW_RANGE[1] times the tail current, and a falling step by the falling slew current.
    A falling step that the output sink limits leaves its slew current at the range's end.
    """
    low, high = SLEW_RANGE[0] * tail, SLEW_RANGE[1] * tail
    parameters["i_slew_rise"] = high
    history = []
    for iteration in range(SLEW_ITERATIONS):
        run_deck(folder, "step_model", "punch-buffer model, step",
                 model_prelude(settings, osdi, parameters), DECKS / "step_model.spice",
                 ["step_model.raw"])
        step = rawfile.read_raw(folder / "step_model.raw")
        slopes = modelfit.slew_rates(step.scale, step["v(out)"], RISE_WINDOW, FALL_WINDOW)
        say(f"slew pass {iteration + 1}: model {slopes[0] / 1e6:.4g} and {slopes[1] / 1e6:.4g} "
            f"V/us against {target[0] / 1e6:.4g} and {target[1] / 1e6:.4g}")
        if iteration == SLEW_ITERATIONS - 1:
            break

        # Step the expansion voltage by a secant of log slope over log v_rise, which near
        # a linear pair is flat, or by the cube of the slope ratio until there are two passes
        history.append((np.log(parameters["v_rise"]), np.log(slopes[0])))
        rise = (slopes[0] / target[0]) ** 3
        if len(history) > 1 and history[-1][1] != history[-2][1]:
            (x0, y0), (x1, y1) = history[-2:]
            rise = np.exp((np.log(target[0]) - y1) * (x1 - x0) / (y1 - y0))
        rise = min(max(rise, 1 / SLEW_STEP ** 2), SLEW_STEP ** 2)
        parameters["v_rise"] = min(max(parameters["v_rise"] * rise, EXPANSION_RANGE[0]), EXPANSION_RANGE[1])
        fall = min(max(target[1] / slopes[1], 1 / SLEW_STEP), SLEW_STEP)
        parameters["i_slew_fall"] = min(max(parameters["i_slew_fall"] * fall, low), high)
    return slopes


def fit_release(folder, settings, osdi, parameters, recovery, unity):
    """Fit the state that KICK leaves behind to the transistors' enable run.

    M4's current off balance, which decays with the mirror pole of the loop fit, and the
    charge of the opening hold switch are fitted to STG1 and OUT over a tenth of a
    unity-gain period after KICK ends.
    """
    time, stage, out, edge, release = recovery
    stage_instants = release + np.linspace(2e-9, 0.1 / unity, 30)
    out_instants = release + np.linspace(1e-9, 0.1 / unity, 30)
    wanted = np.concatenate([np.interp(stage_instants, time, stage),
                             np.interp(out_instants, time, out)])
    runs = []

    def apply(values):
        parameters["i_mirror"] = values[0] * 1e-6
        parameters["q_release"] = values[1] * 1e-15

    def miss(values):
        apply(values)
        run_deck(folder, "enable_model", "punch-buffer model, enable",
                 model_prelude(settings, osdi, parameters), DECKS / "enable_model.spice",
                 ["enable_model.raw"])
        runs.append(values)
        model = rawfile.read_raw(folder / "enable_model.raw")
        shift = modelfit.crossing(model.scale, model["v(en)"], settings["SIGNOFF_VDD"] / 2,
                                  rising=True) - edge
        got = np.concatenate([np.interp(stage_instants + shift, model.scale, model["v(ndut#stg1)"]),
                              np.interp(out_instants + shift, model.scale, model["v(out)"])])
        return (got - wanted) * 1e3

    result = least_squares(miss, [10.0, 0.0], bounds=([-200.0, -500.0], [200.0, 500.0]),
                           diff_step=1e-2, max_nfev=80)
    if not result.success:
        raise BenchError(f"release fit failed: {result.message}")
    apply(result.x)
    rms = np.sqrt(np.mean(result.fun ** 2))
    say(f"release fit: {len(runs)} model runs, STG1 and OUT within {rms:.3g} mV rms")
    return rms


def wake_time(path):
    """Return the wake-up time and the overshoot past the final value of a wake record."""
    time, enable, out = wake.load(path, "v(out)", "v(en)")
    return wake.overshoot(time, enable, out)


def write_card(folder, settings, parameters):
    """Write the fitted model card beside the run, for a reader and for the long runs."""
    lines = [f"* punch-buffer model card fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')}",
             "* generated by meas/modelbench.py from the transistor runs in this folder",
             f"* vdd = {settings['SIGNOFF_VDD']:.6g} V, temperature = {settings['SIGNOFF_TEMP']:.6g} C",
             ".model punch_buffer_fit punch_buffer"]
    lines += [f"+ {name}={parameters[name]:.6g}" for name in CARD_ORDER]
    (folder / "model_card.spice").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="modelbench.py", description=(
        "Fit the punch-buffer model at the signoff corner and compare its wake-up time."))
    parser.parse_args(argv)
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        osdi = compile_model(folder)
        parameters, figures, slew, tail, recovery = fit_transistors(folder, settings)
        slopes = match_slew(folder, settings, osdi, parameters, slew, tail)
        figures["release_fit_mv"] = fit_release(folder, settings, osdi, parameters, recovery,
                                                figures["fu_mhz"] * 1e6)
        figures.update({"model_slew_rise_v_us": slopes[0] / 1e6,
                        "model_slew_fall_v_us": slopes[1] / 1e6})
        write_card(folder, settings, parameters)

        # Run the transistors and the model in the wake testbench's conditions
        say("transistor wake-up")
        run_deck(folder, "wake_transistor", "punch-buffer wake-up from sleep",
                 transistor_prelude(settings), WAKE_DECK, ["wake.raw"])
        shutil.move(folder / "wake.raw", folder / "wake_transistor.raw")
        say("model wake-up")
        run_deck(folder, "wake_model", "punch-buffer model, wake-up",
                 model_prelude(settings, osdi, parameters), DECKS / "wake.spice",
                 ["wake_model.raw"])
        transistor, transistor_overshoot = wake_time(folder / "wake_transistor.raw")
        model, model_overshoot = wake_time(folder / "wake_model.raw")
    except (BenchError, modelfit.FitError, rawfile.RawError, wake.WakeError, OSError) as error:
        print(f"modelbench.py: error: {error}", file=sys.stderr)
        return 1

    # Print the fitted parameters, then the comparison
    for name, key, scale in FIGURES:
        print(f"{name} = {parameters[key] * scale:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_wake_us = {transistor * 1e6:.6g}")
    print(f"model_wake_us = {model * 1e6:.6g}")
    print(f"transistor_overshoot_mv = {transistor_overshoot * 1e3:.6g}")
    print(f"model_overshoot_mv = {model_overshoot * 1e3:.6g}")
    print(f"wake_error_pct = {abs(model - transistor) / transistor * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
