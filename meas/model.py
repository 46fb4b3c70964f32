import math
import os
import re
import subprocess

import numpy as np

from record import (MeasError, at, command_inputs, crossings, emit, held, main, read_table, run_folder,
                    run_ngspice, supply)
from tailloop import logical_lines

BOLTZMANN = 1.380649e-23
VICMS = (0.75, 0.9, 1.05)
VICM0 = 0.9
VOCM = 0.85
HOLD_DELAY = 40e-9
AFTER = 500e-9
LEVELS = 8
CM_SHIFT = 0.15
TRACK_RESET = 1e-9
MODEL_STEP = 10e-12
SAMPLER = "tamsa_sampler"
SAMPLING_PORT = "top"
CELL_INCLUDE = re.compile(r"(?i)^\.include\s+build/netlist/\S+\.spice\s*$")
COLUMNS = ["time", "phi2", "phi1e", "vid", "vod"]


def bench_deck(bench, params):
    """A bench deck with the corner's header and cells, its own cell includes dropped."""
    header, netlist = command_inputs()
    root = os.getcwd()
    with open(os.path.join(root, "benches", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if CELL_INCLUDE.match(line) or line.strip().lower() == ".end":
            continue
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        body.append(f".include {os.path.join(root, match[1])}" if match else line)
    overrides = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *overrides, ".end"]) + "\n"


def figure(figures, name, bench):
    if name not in figures:
        raise MeasError(f"{bench} printed no {name}")
    return float(figures[name])


def sampling_capacitance(folder):
    """Cs of one side, from the sampler's capacitors on its top-plate port, by .ac at 1 MHz."""
    header, netlist_path = command_inputs()
    with open(netlist_path) as handle:
        lines = logical_lines(handle.read())
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{SAMPLER}\s", line)), None)
    if start is None:
        raise MeasError(f"no .subckt {SAMPLER} in the netlist")
    ports = [word.lower() for word in lines[start].split()[2:]]
    if SAMPLING_PORT not in ports:
        raise MeasError(f"{SAMPLER} has no port {SAMPLING_PORT}")
    devices = []
    for line in lines[start + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            break
        words = line.split()
        if len(words) > 3 and words[0][0] in "xX" and re.search(r"(?i)__cap_mim", words[3]):
            if SAMPLING_PORT in (words[1].lower(), words[2].lower()):
                devices.append(words)
    if not devices:
        raise MeasError(f"no MIM capacitor on {SAMPLER}'s {SAMPLING_PORT}")
    deck = ["TAMSA sampling capacitor by .ac", f".include {header}"]
    for index, words in enumerate(devices):
        deck.append(" ".join([f"xcs{index}", "a", "0", *words[3:]]))
    deck += ["vac a 0 dc 0 ac 1", ".control", "ac lin 1 1meg 1meg",
             "let cs = -imag(i(vac))/(2*pi*1e6)", 'echo "cs = $&cs"', ".endc", ".end"]
    cs = figure(run_ngspice(folder, "cs", "\n".join(deck) + "\n")[1], "cs", "cs")
    if not 0.1e-12 < cs < 20e-12:
        raise MeasError(f"Cs of {cs:.4g} F is out of range")
    return cs, len(devices)


def loop_gains(folder):
    """OTA open-loop dc gain and the feedback factor, from ota_ac."""
    _, figures = run_ngspice(folder, "ota_ac", bench_deck("ota_ac", {"vicm": VICM0}))
    gain_db = figure(figures, "gain_db", "ota_ac")
    beta = figure(figures, "beta", "ota_ac")
    if not 0.3 < beta < 1.0:
        raise MeasError(f"feedback factor {beta:.4g} out of range")
    return gain_db, beta


def fit_step(table, vdd):
    """Slew rate and time constant of the held output over every hold of 300 ns or more.

    The slew rate is the output's mean slope between 20 % and 60 % of its step, and the time
    constant the exponential fit of the error between 1 % and 0.01 % of the step.
    """
    time, vod = table["time"], table["vod"]
    starts = crossings(time, table["phi2"], vdd / 2, rising=True)
    ends = crossings(time, table["phi2"], vdd / 2, rising=False)
    slews, taus = [], []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0 or later[0] - start < 300e-9:
            continue
        final = at(time, vod, later[0] - 1e-9)[0]
        window = (time >= start) & (time <= start + HOLD_DELAY)
        t, v = time[window], vod[window]
        first = at(time, vod, start)[0]
        step = final - first
        if abs(step) < 0.1:
            raise MeasError(f"the long hold at {start:.4g} s steps by {step:.4f} V only")
        progress = (v - first) / step
        low, high = np.argmax(progress >= 0.2), np.argmax(progress >= 0.6)
        if high <= low:
            raise MeasError(f"the output does not rise through 20 % and 60 % after {start:.4g} s")
        slews.append(0.4 * abs(step) / (t[high] - t[low]))
        error = np.abs(v - final) / abs(step)
        tail = (error < 1e-2) & (error > 1e-4) & (t > t[high])
        if tail.sum() < 10:
            raise MeasError(f"too few points to fit the settling after {start:.4g} s")
        slope = np.polyfit(t[tail], np.log(error[tail]), 1)[0]
        if slope >= 0:
            raise MeasError(f"the output does not settle after {start:.4g} s")
        taus.append(-1 / slope)
    return slews, taus


def step_response(folder, vdd):
    """Slew rate and time constant from the settle bench's two long holds."""
    run_ngspice(folder, "settle", bench_deck("settle", {"vicm": VICM0}))
    slews, taus = fit_step(read_table(os.path.join(folder, "held.txt"), COLUMNS), vdd)
    if len(taus) != 2:
        raise MeasError(f"{len(taus)} long holds in the settle run, expected 2")
    return float(np.mean(slews)), float(np.mean(taus))


def common_mode(folder, vdd):
    """Zero-input held outputs at the three common modes, and the held gain at 0.9 V."""
    run_ngspice(folder, "cmshift", bench_deck("cmshift", {}))
    table = read_table(os.path.join(folder, "held.txt"), COLUMNS + ["vic"])
    samples = held(table, vdd, AFTER)
    common = np.round(at(table["time"], table["vic"], samples["sampled_at"]), 2)
    levels = np.round(samples["vid"], 2)
    zero = levels == 0
    if sorted(common[zero]) != list(VICMS):
        raise MeasError(f"zero-input samples at {sorted(common[zero])}, expected {list(VICMS)}")
    order = np.argsort(common[zero])
    modes, outputs = common[zero][order], samples["vod"][zero][order]
    middle = (common == VICM0) & ~zero
    if middle.sum() != 2:
        raise MeasError("the cmshift run lacks two nonzero levels at 0.9 V")
    vid, vod = samples["vid"][middle], samples["vod"][middle]
    held_gain = (vod[1] - vod[0]) / (vid[1] - vid[0])
    slope = np.polyfit(modes, outputs, 1)[0]
    return float(outputs[list(modes).index(VICM0)]), float(slope), float(held_gain)


def transistor_run(folder, vicm):
    run_ngspice(folder, "function", bench_deck("function", {"vicm": vicm}))
    table = read_table(os.path.join(folder, "held.txt"), COLUMNS)
    return table


def model_run(folder, params, table, vicm, vdd):
    """The model on the transistor run's input, held samples at the same hold starts."""
    root = os.getcwd()
    os.makedirs(folder, exist_ok=True)
    stimulus = os.path.join(folder, "stimulus.txt")
    keep = np.concatenate(([True], np.diff(table["vid"]) != 0, [True]))
    keep = keep[:-1] | keep[1:]
    with open(stimulus, "w") as handle:
        for time, vid in zip(table["time"][keep], table["vid"][keep]):
            handle.write(f"{time:.12e} {vicm + vid / 2:.9f} {vicm - vid / 2:.9f}\n")
    binary = os.path.join(folder, "record.vvp")
    overrides = [f"-Ptamsa_record_tb.{name}={value!r}" for name, value in params.items()]
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(root, "model"), "-o", binary, *overrides,
                               os.path.join(root, "model", "tamsa.sv"),
                               os.path.join(root, "model", "tamsa_record_tb.sv")],
                              capture_output=True, text=True, timeout=600)
    if compile_.returncode != 0:
        raise MeasError(f"iverilog failed: {compile_.stderr.strip()[:300]}")
    cycles = int(math.ceil(table["time"][-1] / 100e-9))
    output = os.path.join(folder, "held_model.txt")
    done = subprocess.run(["vvp", "-n", binary, f"+stimulus={stimulus}", f"+held={output}",
                           f"+cycles={cycles}"], cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?i)\berror\b", done.stdout + done.stderr):
        raise MeasError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_table(output, ["start", "vid", "vod"])


def compare(transistor, model, vdd):
    samples = held(transistor, vdd, AFTER)
    if len(samples["vod"]) != LEVELS:
        raise MeasError(f"{len(samples['vod'])} transistor samples, expected {LEVELS}")
    errors = []
    for start, vod in zip(samples["start"], samples["vod"]):
        index = np.argmin(np.abs(model["start"] - start))
        if abs(model["start"][index] - start) > 1e-9:
            raise MeasError(f"the model has no hold start near {start:.4g} s")
        errors.append(model["vod"][index] - vod)
    return np.array(errors)


def settle_error(slew, tau):
    """Error of the model 40 ns into hold for the settle bench's step, in % of its 1 V.

    The held output steps from -0.5 to +0.5 V, and the hold starts from the track's reset at 0 V.
    """
    distance = 0.5
    slewing = max(0.0, (distance - slew * tau) / slew)
    remaining = min(distance, slew * tau) * math.exp(-(HOLD_DELAY - slewing) / tau)
    return 100 * remaining / 1.0


def run():
    folder = run_folder()
    vdd = supply()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not -60 <= temperature <= 150:
        raise MeasError(f"SIGNOFF_TEMP is not a temperature: {os.environ.get('SIGNOFF_TEMP')}")

    # parameters from short runs
    cs, pieces = sampling_capacitance(os.path.join(folder, "cs"))
    gain_db, beta = loop_gains(os.path.join(folder, "ota_ac"))
    slew, tau = step_response(os.path.join(folder, "settle"), vdd)
    vod_zero, cm_slope, held_gain = common_mode(os.path.join(folder, "cmshift"), vdd)
    gain = 10 ** (gain_db / 20)
    finite = 1 / (1 + 1 / (gain * beta))
    params = {
        "TAU": tau, "SLEW": slew, "GAIN": gain, "BETA": beta, "CS": cs,
        "VOS": vod_zero * beta / finite, "ACM": cm_slope / finite, "VICM0": VICM0, "VOCM": VOCM,
        "VDD": vdd, "TEMP": temperature + 273.15, "TAU_RESET": TRACK_RESET, "STEP": MODEL_STEP,
        "SEED": 1, "NOISE": 0,
    }
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value!r}\n")

    # the function bench's levels on the transistors and on the model
    worst, function = 0.0, 0.0
    for vicm in VICMS:
        case = os.path.join(folder, f"vicm_{vicm}")
        transistor = transistor_run(case, vicm)
        model = model_run(case, params, transistor, vicm, vdd)
        errors = compare(transistor, model, vdd)
        emit(f"err_mv_{round(100 * vicm):03d}", 1e3 * np.abs(errors).max())
        worst = max(worst, np.abs(errors).max())
        late = model["start"] > AFTER
        function = max(function, np.abs(model["vod"][late] - model["vid"][late]).max())

    emit("err_mv", 1e3 * worst)
    emit("function_mv", 1e3 * function)
    emit("settle_pct", settle_error(slew, tau))
    emit("tau_ns", 1e9 * tau)
    emit("slew_v_us", 1e-6 * slew)
    emit("gain_db", gain_db)
    emit("loop_gain_db", gain_db + 20 * math.log10(beta))
    emit("beta", beta)
    emit("cs_pf", 1e12 * cs)
    emit("cs_pieces", pieces)
    emit("vos_mv", 1e3 * params["VOS"])
    emit("acm_mv_v", 1e3 * params["ACM"])
    emit("cm_mv", 1e3 * abs(params["ACM"]) * CM_SHIFT)
    emit("held_gain", held_gain)
    emit("ktc_uvrms", 1e6 * math.sqrt(2 * BOLTZMANN * params["TEMP"] / (beta * cs)))


if __name__ == "__main__":
    main(run)
