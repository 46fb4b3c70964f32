import argparse
import concurrent.futures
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
# the cmshift bench holds zero input for its first 1.06 us while the circuit settles
CMSHIFT_AFTER = 1100e-9
LONG_HOLD = 300e-9
FINAL_BEFORE = 1e-9
CM_SHIFT = 0.15
TRACK_RESET = 1e-9
MODEL_STEP = 10e-12
PHI1_LAG = 1e-9
SAMPLER = "tamsa_sampler"
SAMPLING_PORT = "top"
CELL_INCLUDE = re.compile(r"(?i)^\.include\s+build/netlist/\S+\.spice\s*$")
COLUMNS = ["time", "phi2", "phi1e", "vid", "vod"]
MODEL_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model")

# ngspice runs at once; each is one thread
JOBS = 2

# the slow tail of settling is fitted where the error of the step lies between these fractions,
# on a uniform grid of this step
FIT_HIGH = 1e-2
FIT_FLOOR = 5e-7
FIT_GRID = 0.1e-9

# the mismatch switch and seed lines of the corner's header that a mismatch sample changes
SWITCH_OFF = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$")
SEED_OPTION = re.compile(r"(?im)^(\.option\s+seed\s*=\s*)\d+\b")


def bench_deck(bench, params, header=None):
    """A bench deck with the corner's header (or another) and cells, its own cell includes dropped."""
    corner_header, netlist = command_inputs()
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
    return "\n".join([lines[0], f".include {header or corner_header}", f".include {netlist}", *body, *overrides,
                      ".end"]) + "\n"


def sample_header(text, seed):
    """The corner's header turned into one mismatch sample: the kit's switch on, and the seed.

    This is what signoff writes for sample SEED of a row with samples: the kit's _mm section is its
    plain section with MC_MM_SWITCH=1, and the draw follows .option seed.
    """
    if seed < 1:
        raise MeasError(f"a mismatch seed is 1 or more, not {seed}")
    if len(SWITCH_OFF.findall(text)) != 1:
        raise MeasError("the header has no single .param MC_MM_SWITCH=0 to turn on")
    if len(SEED_OPTION.findall(text)) != 1:
        raise MeasError("the header has no single .option seed=N")
    text = SWITCH_OFF.sub(".param MC_MM_SWITCH=1", text)
    return SEED_OPTION.sub(lambda match: f"{match[1]}{seed}", text)


def write_sample_header(folder, seed):
    header, _ = command_inputs()
    with open(header) as handle:
        text = handle.read()
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"header_sample_{seed}.spice")
    with open(path, "w") as handle:
        handle.write(f"* mismatch sample {seed}\n" + sample_header(text, seed))
    return path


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


def loop_gains(figures):
    """OTA open-loop dc gain and the feedback factor, from ota_ac's figures."""
    gain_db = figure(figures, "gain_db", "ota_ac")
    beta = figure(figures, "beta", "ota_ac")
    if not 0.3 < beta < 1.0:
        raise MeasError(f"feedback factor {beta:.4g} out of range")
    return gain_db, beta


# settling: slew rate, and two time constants with the weight of the slower

def long_holds(table, vdd):
    """(start, end) of every hold of LONG_HOLD or more."""
    starts = crossings(table["time"], table["phi2"], vdd / 2, rising=True)
    ends = crossings(table["time"], table["phi2"], vdd / 2, rising=False)
    holds = []
    for start in starts:
        later = ends[ends > start]
        if len(later) and later[0] - start >= LONG_HOLD:
            holds.append((start, later[0]))
    return holds


def step_errors(table, vdd):
    """For each long hold: the slew rate, and the error's fraction of the step on a uniform grid.

    The step runs from the output at hold start to its value FINAL_BEFORE before the hold ends.
    The slew rate is the mean slope between 20 % and 60 % of the step; the error is kept from where
    it falls under FIT_HIGH until it first falls under FIT_FLOOR, with the time from hold start.
    """
    time, vod = table["time"], table["vod"]
    slews, tails = [], []
    for start, end in long_holds(table, vdd):
        final = at(time, vod, end - FINAL_BEFORE)[0]
        first = at(time, vod, start)[0]
        step = final - first
        if abs(step) < 0.1:
            raise MeasError(f"the long hold at {start:.4g} s steps by {step:.4f} V only")
        grid = np.arange(start, end - FINAL_BEFORE, FIT_GRID)
        error = (final - np.interp(grid, time, vod)) / step
        progress = 1 - error
        low, high = np.argmax(progress >= 0.2), np.argmax(progress >= 0.6)
        if high <= low:
            raise MeasError(f"the output does not rise through 20 % and 60 % after {start:.4g} s")
        slews.append(0.4 * abs(step) / (grid[high] - grid[low]))
        begin = high + np.argmax(error[high:] < FIT_HIGH)
        below = np.nonzero(error[begin:] < FIT_FLOOR)[0]
        stop = begin + (below[0] if len(below) else len(error) - begin)
        if stop - begin < 20:
            raise MeasError(f"too few points to fit the settling after {start:.4g} s")
        tails.append((grid[begin:stop] - start, error[begin:stop]))
    return slews, tails


def fit_exponentials(tails, fast_grid, slow_grid):
    """Two time constants over every tail, each tail with its own two weights.

    Each tail is (t, error) and is fitted by a e^(-t/tau) + w e^(-t/tau2) in relative error, tau and
    tau2 common to all. Returns (tau, tau2, the weights w of the tails, rms relative misfit), or
    None where no pair of time constants gives the fast part a positive weight and the larger share
    of the error where the tail begins. A tail whose slow
    weight comes out negative is fitted by the fast part alone, its slow weight 0.
    """
    best = None
    for tau in fast_grid:
        for tau2 in slow_grid[slow_grid > 1.5 * tau]:
            weights, squares, count = [], 0.0, 0
            for t, error in tails:
                matrix = np.column_stack((np.exp(-t / tau), np.exp(-t / tau2))) / error[:, None]
                found, *_ = np.linalg.lstsq(matrix, np.ones(len(t)), rcond=None)
                if found[1] < 0:
                    # no slow part in this tail: the fast one alone
                    found = np.array([np.linalg.lstsq(matrix[:, :1], np.ones(len(t)), rcond=None)[0][0], 0.0])
                # the fast part is the one that carries the error where the fit begins
                if found[0] <= 0 or found[0] * math.exp(-t[0] / tau) < found[1] * math.exp(-t[0] / tau2):
                    break
                weights.append(float(found[1]))
                squares += float(np.sum((matrix @ found - 1) ** 2))
                count += len(t)
            else:
                misfit = math.sqrt(squares / count)
                if best is None or misfit < best[3]:
                    best = (float(tau), float(tau2), weights, misfit)
    return best


def fit_settling(tails):
    """The two time constants, the slow weight of each tail and the misfit, by a coarse grid and a
    fine one around its best."""
    longest = max(t[-1] for t, _ in tails)
    best = fit_exponentials(tails, np.geomspace(0.2e-9, 20e-9, 60), np.geomspace(0.5e-9, 4 * longest, 60))
    if best is None:
        raise MeasError("no fit of the settling with positive weights")
    tau, tau2 = best[0], best[1]
    fine = fit_exponentials(tails, np.geomspace(tau / 1.2, tau * 1.2, 25), np.geomspace(tau2 / 1.3, tau2 * 1.3, 25))
    return fine or best


def settling(table, vdd):
    """From the settle run: the slew rate, the two time constants, the slow part's weight and the
    fit's misfit. The weight is the largest of the long holds', so that the model settles no
    faster than the slowest of them."""
    slews, tails = step_errors(table, vdd)
    if len(tails) < 1:
        raise MeasError("no long hold in the settle run")
    tau, tau2, weights, misfit = fit_settling(tails)
    return float(np.mean(slews)), tau, tau2, max(weights), misfit


# held samples and the figures that the benches print from them

def held_finals(table, ends):
    """Transistor output FINAL_BEFORE before each hold end."""
    return at(table["time"], table["vod"], np.asarray(ends) - FINAL_BEFORE)


def settle_figure(starts, vod, vid, ends, finals):
    """The settle bench's figure, in %: for each long hold after a hold, the held sample's distance
    from the output at the end of the hold, over the step from the hold before."""
    errors = []
    for index, start in enumerate(starts):
        later = np.nonzero(ends > start)[0]
        if len(later) == 0 or ends[later[0]] - FINAL_BEFORE - start < LONG_HOLD or index == 0:
            continue
        final = finals[later[0]]
        step = final - vod[index - 1]
        if abs(step) < 0.1 or abs(vid[index] - vid[index - 1]) < 0.1:
            raise MeasError(f"the long hold at {start:.4g} s has no input step into it")
        errors.append(abs(vod[index] - final) / abs(step))
    if not errors:
        raise MeasError("no long hold after a hold")
    return 100 * max(errors)


def cm_figure(vid, vic, vod):
    """The cmshift bench's figure, in V: at each input level, the largest move of the held output
    from its sample at VICM0."""
    levels, modes = np.round(vid, 2), np.round(vic, 2)
    worst = 0.0
    for level in sorted(set(levels)):
        rows = levels == level
        reference = rows & (modes == VICM0)
        if reference.sum() != 1:
            raise MeasError(f"input {level:+.2f} V has {reference.sum()} samples at {VICM0} V")
        worst = max(worst, np.abs(vod[rows] - vod[reference][0]).max())
    return float(worst)


def common_mode(samples, common, finite, beta):
    """Offset and common-mode gain from the cmshift bench's held samples.

    At each input level the common-mode gain is the slope of the held output over the common modes
    of that level (least squares); the gain is then a quadratic in the input through the levels
    (a line through two, a constant at one). The offset comes from the zero-input sample at VICM0.
    Returns the model's VOS, its ACM parameters and the held gain at VICM0.
    """
    levels, modes, vod = np.round(samples["vid"], 2), np.round(common, 2), samples["vod"]
    found = sorted(set(levels))
    if 0.0 not in found:
        raise MeasError(f"cmshift levels {found} lack zero input")
    slopes = []
    for level in found:
        rows = levels == level
        if len(set(modes[rows])) < 2 or np.ptp(modes[rows]) < 0.05:
            raise MeasError(f"input {level:+.2f} V is not held at two common modes 50 mV apart or more")
        # held output = finite (... + gain (vcs - VICM0))
        slopes.append(np.polyfit(modes[rows], vod[rows], 1)[0] / finite)
    coefficients = np.polyfit(found, slopes, min(2, len(found) - 1))[::-1]
    coefficients = np.concatenate((coefficients, np.zeros(3 - len(coefficients))))
    zero = (levels == 0) & (modes == VICM0)
    if zero.sum() != 1:
        raise MeasError(f"{zero.sum()} zero-input samples at {VICM0} V, expected one")
    middle = (modes == VICM0) & (levels != 0)
    if middle.sum() < 2:
        raise MeasError(f"the cmshift run lacks two nonzero levels at {VICM0} V")
    vid_mid, vod_mid = samples["vid"][middle], vod[middle]
    held_gain = np.polyfit(vid_mid, vod_mid, 1)[0]
    vos = float(vod[zero][0]) * beta / finite
    return vos, {"ACM": float(coefficients[0]), "ACM_S": float(coefficients[1]),
                 "ACM_SS": float(coefficients[2])}, float(held_gain)


# the model on a transistor run's own stimulus

def phase_edges(table, vdd):
    """The instants at which phi1e and phi2 pass VDD/2, each way."""
    time, half = table["time"], vdd / 2
    return {
        "phi1e_rise": crossings(time, table["phi1e"], half, rising=True),
        "phi1e_fall": crossings(time, table["phi1e"], half, rising=False),
        "phi2_rise": crossings(time, table["phi2"], half, rising=True),
        "phi2_fall": crossings(time, table["phi2"], half, rising=False),
    }


def phase_state(instants, rises, falls, initial):
    """A phase's level (0 or 1) just after each instant, from its edges."""
    edges = np.concatenate((rises, falls))
    levels = np.concatenate((np.ones(len(rises)), np.zeros(len(falls))))
    order = np.argsort(edges, kind="stable")
    edges, levels = edges[order], levels[order]
    index = np.searchsorted(edges, instants, side="right") - 1
    return np.where(index >= 0, levels[np.clip(index, 0, None)], initial)


def write_wave(path, table, vdd, vicm):
    """The wave file of the replay bench: the input where it changes, and the phases at their edges.

    phi1e and phi2 step between 0 and VDD where the run's own phases pass VDD/2; phi1 rises with
    phi1e and falls PHI1_LAG after it, as in the benches. The input is the run's own, with its
    common mode from the column vic where the table has one.
    """
    time, vid = table["time"], table["vid"]
    vic = table.get("vic", np.full(len(time), vicm))
    edges = phase_edges(table, vdd)
    changes = np.concatenate(([True], (np.diff(vid) != 0) | (np.diff(vic) != 0), [True]))
    keep = changes[:-1] | changes[1:]
    instants = np.unique(np.concatenate(([0.0], time[keep], *edges.values(), edges["phi1e_fall"] + PHI1_LAG)))
    instants = instants[(instants >= 0) & (instants <= time[-1])]
    initial = {name: float(table[name][0] >= vdd / 2) for name in ("phi1e", "phi2")}
    phi1e = phase_state(instants, edges["phi1e_rise"], edges["phi1e_fall"], initial["phi1e"])
    phi1 = phase_state(instants, edges["phi1e_rise"], edges["phi1e_fall"] + PHI1_LAG, initial["phi1e"])
    phi2 = phase_state(instants, edges["phi2_rise"], edges["phi2_fall"], initial["phi2"])
    d, c = np.interp(instants, time, vid), np.interp(instants, time, vic)
    with open(path, "w") as handle:
        for row in zip(instants, c + d / 2, c - d / 2, vdd * phi1, vdd * phi1e, vdd * phi2):
            handle.write("{:.15e} {:.12f} {:.12f} {:.6f} {:.6f} {:.6f}\n".format(*row))
    return edges


def replay(folder, params, table, vdd, vicm):
    """The model on the run's stimulus: its output 40 ns after each hold start and FINAL_BEFORE
    before each hold end. Returns (starts, held, ends, finals), every hold start that the record
    follows for 40 ns and every hold end."""
    os.makedirs(folder, exist_ok=True)
    wave, probes, output = (os.path.join(folder, name) for name in ("wave.txt", "probes.txt", "vod_model.txt"))
    edges = write_wave(wave, table, vdd, vicm)
    last = table["time"][-1]
    starts = edges["phi2_rise"][edges["phi2_rise"] + HOLD_DELAY <= last]
    ends = edges["phi2_fall"][edges["phi2_fall"] - FINAL_BEFORE > 0]
    instants = np.concatenate((starts + HOLD_DELAY, ends - FINAL_BEFORE))
    order = np.argsort(instants, kind="stable")
    with open(probes, "w") as handle:
        for instant in instants[order]:
            handle.write(f"{instant:.15e}\n")
    binary = os.path.join(folder, "replay.vvp")
    overrides = [f"-Ptamsa_replay_tb.{name}={value!r}" for name, value in params.items()]
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", MODEL_DIR, "-o", binary, *overrides,
                               os.path.join(MODEL_DIR, "tamsa.sv"), os.path.join(MODEL_DIR, "tamsa_replay_tb.sv")],
                              capture_output=True, text=True, timeout=600)
    if compile_.returncode != 0:
        raise MeasError(f"iverilog failed: {compile_.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", binary, f"+wave={wave}", f"+probes={probes}", f"+out={output}"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?i)\b(error|fatal)\b", done.stdout + done.stderr):
        raise MeasError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    values = read_table(output, ["time", "vod"])["vod"]
    if len(values) != len(instants):
        raise MeasError(f"the model wrote {len(values)} probes, expected {len(instants)}")
    ordered = np.empty(len(values))
    ordered[order] = values
    return starts, ordered[:len(starts)], ends, ordered[len(starts):]


def model_at(model_starts, model_values, starts):
    """The model's values at the transistors' hold starts."""
    values = []
    for start in starts:
        index = np.argmin(np.abs(model_starts - start))
        if abs(model_starts[index] - start) > 1e-12:
            raise MeasError(f"the model has no hold start at {start:.6g} s")
        values.append(model_values[index])
    return np.array(values)


class Case:
    """One transistor run and the model on its stimulus: held samples after AFTER side by side."""

    def __init__(self, folder, table, vdd, vicm, params, after=AFTER):
        self.table, self.vdd = table, vdd
        self.samples = held(table, vdd, after)
        if len(self.samples["start"]) < 2:
            raise MeasError(f"{folder}: {len(self.samples['start'])} held samples after {after:.3g} s")
        self.model_starts, model_held, self.ends, self.model_finals = replay(folder, params, table, vdd, vicm)
        self.model = model_at(self.model_starts, model_held, self.samples["start"])
        self.errors = self.model - self.samples["vod"]
        self.vic = (at(table["time"], table["vic"], self.samples["sampled_at"]) if "vic" in table
                    else np.full(len(self.model), vicm))

    def settle(self):
        """The settle figure of the transistors and of the model, in %."""
        finals = held_finals(self.table, self.ends)
        transistors = settle_figure(self.samples["start"], self.samples["vod"], self.samples["vid"], self.ends,
                                    finals)
        model = settle_figure(self.samples["start"], self.model, self.samples["vid"], self.ends, self.model_finals)
        return transistors, model

    def cm(self):
        """The cmshift figure of the transistors and of the model, in V."""
        return (cm_figure(self.samples["vid"], self.vic, self.samples["vod"]),
                cm_figure(self.samples["vid"], self.vic, self.model))


def write_params(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value!r}\n")


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sample", type=int, default=0,
                        help="seed of the mismatch sample that the model is compared on as well (0: none)")
    args = parser.parse_args()
    folder = run_folder()
    vdd = supply()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not -60 <= temperature <= 150:
        raise MeasError(f"SIGNOFF_TEMP is not a temperature: {os.environ.get('SIGNOFF_TEMP')}")

    # every transistor run at once, JOBS at a time: the parameters' short runs, the function
    # bench at three common modes, and on the mismatch sample cmshift and function at VICM0
    runs = {
        "ota_ac": ("ota_ac", {"vicm": VICM0}, None),
        "cmshift": ("cmshift", {}, None),
        "settle": ("settle", {"vicm": VICM0}, None),
        **{f"vicm_{vicm}": ("function", {"vicm": vicm}, None) for vicm in VICMS},
    }
    if args.sample:
        header = write_sample_header(os.path.join(folder, f"sample_{args.sample}"), args.sample)
        runs[f"sample_{args.sample}/cmshift"] = ("cmshift", {}, header)
        runs[f"sample_{args.sample}/vicm_{VICM0}"] = ("function", {"vicm": VICM0}, header)

    def simulate(name):
        bench, overrides, header = runs[name]
        return run_ngspice(os.path.join(folder, name), bench, bench_deck(bench, overrides, header))[1]

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(simulate, name) for name in runs}
        cs, pieces = sampling_capacitance(os.path.join(folder, "cs"))
        printed = {name: future.result() for name, future in futures.items()}

    def table(name, columns=COLUMNS):
        return read_table(os.path.join(folder, name, "held.txt"), columns)

    # parameters
    gain_db, beta = loop_gains(printed["ota_ac"])
    gain = 10 ** (gain_db / 20)
    finite = 1 / (1 + 1 / (gain * beta))
    slew, tau, tau2, weight, misfit = settling(table("settle"), vdd)
    cmshift_table = table("cmshift", COLUMNS + ["vic"])
    cmshift_samples = held(cmshift_table, vdd, CMSHIFT_AFTER)
    vos, acm, held_gain = common_mode(cmshift_samples, at(cmshift_table["time"], cmshift_table["vic"],
                                                          cmshift_samples["sampled_at"]), finite, beta)
    params = {
        "TAU": tau, "SLEW": slew, "GAIN": gain, "BETA": beta, "CS": cs, "VOS": vos, **acm,
        "VICM0": VICM0, "VOCM": VOCM, "VDD": vdd, "TEMP": temperature + 273.15, "TAU_RESET": TRACK_RESET,
        "TAU2": tau2, "W2": weight, "STEP": MODEL_STEP, "SEED": 1, "NOISE": 0,
    }
    write_params(os.path.join(folder, "model_params.txt"), params)

    # the model on each run's own stimulus
    worst, function, every = 0.0, 0.0, []
    for vicm in VICMS:
        case = Case(os.path.join(folder, f"vicm_{vicm}"), table(f"vicm_{vicm}"), vdd, vicm, params)
        error = np.abs(case.errors).max()
        emit(f"err_mv_{round(100 * vicm):03d}", 1e3 * error)
        worst = max(worst, error)
        function = max(function, np.abs(case.model - case.samples["vid"]).max())
        every.append(error)
    settle_case = Case(os.path.join(folder, "settle"), table("settle"), vdd, VICM0, params)
    settle_transistors, settle_model = settle_case.settle()
    every.append(np.abs(settle_case.errors).max())
    cm_case = Case(os.path.join(folder, "cmshift"), cmshift_table, vdd, VICM0, params, CMSHIFT_AFTER)
    cm_transistors, cm_model = cm_case.cm()
    every.append(np.abs(cm_case.errors).max())

    emit("err_mv", 1e3 * worst)
    emit("function_mv", 1e3 * function)
    emit("settle_pct", settle_model)
    emit("settle_tr_pct", settle_transistors)
    emit("settle_err_mv", 1e3 * np.abs(settle_case.errors).max())
    emit("cm_mv", 1e3 * cm_model)
    emit("cm_tr_mv", 1e3 * cm_transistors)
    emit("cm_err_mv", 1e3 * np.abs(cm_case.errors).max())

    # the mismatch sample: its own offset and common-mode terms, the rest as above
    if args.sample:
        name = f"sample_{args.sample}"
        sample_table = table(f"{name}/cmshift", COLUMNS + ["vic"])
        sample_samples = held(sample_table, vdd, CMSHIFT_AFTER)
        sample_vos, sample_acm, _ = common_mode(sample_samples, at(sample_table["time"], sample_table["vic"],
                                                                   sample_samples["sampled_at"]), finite, beta)
        sample_params = {**params, "VOS": sample_vos, **sample_acm}
        write_params(os.path.join(folder, name, f"params_{name}.txt"), sample_params)
        sample_cm = Case(os.path.join(folder, name, "cmshift"), sample_table, vdd, VICM0, sample_params,
                         CMSHIFT_AFTER)
        sample_function = Case(os.path.join(folder, name, f"vicm_{VICM0}"), table(f"{name}/vicm_{VICM0}"), vdd,
                               VICM0, sample_params)
        sample_error = max(np.abs(sample_cm.errors).max(), np.abs(sample_function.errors).max())
        every.append(sample_error)
        emit("sample", args.sample)
        emit("sample_vos_mv", 1e3 * sample_vos)
        emit("sample_held_mv", 1e3 * sample_vos / beta * finite)
        emit("sample_err_mv", 1e3 * sample_error)

    emit("match_mv", 1e3 * max(every))
    emit("tau_ns", 1e9 * tau)
    emit("tau2_ns", 1e9 * tau2)
    emit("w2_ppm", 1e6 * weight)
    emit("settle_fit_misfit", misfit)
    emit("slew_v_us", 1e-6 * slew)
    emit("gain_db", gain_db)
    emit("loop_gain_db", gain_db + 20 * math.log10(beta))
    emit("beta", beta)
    emit("cs_pf", 1e12 * cs)
    emit("cs_pieces", pieces)
    emit("vos_mv", 1e3 * vos)
    emit("acm_mv_v", 1e3 * acm["ACM"])
    emit("held_gain", held_gain)
    emit("ktc_uvrms", 1e6 * math.sqrt(2 * BOLTZMANN * params["TEMP"] / (beta * cs)))


if __name__ == "__main__":
    main(run)
