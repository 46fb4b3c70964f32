import argparse
import os

import numpy as np

from record import MeasError, at, crossings, emit, held, main, read_table, run_folder, supply

COLUMNS = ["time", "phi2", "phi1e", "vid", "vod"]
BOOT_TOLERANCE = 0.01
HELD_TOLERANCE = 1e-3
LONG_HOLD = 300e-9
FINAL_TOLERANCE = 5e-3
MIN_STEP = 0.1


def function(table, vdd, args):
    samples = held(table, vdd, args.after)
    count = len(samples["vod"])
    if count != args.count:
        raise MeasError(f"{count} held samples, expected {args.count}")
    error = np.abs(samples["vod"] - samples["vid"])
    emit("err_mv", 1e3 * error.max())
    emit("gain", np.polyfit(samples["vid"], samples["vod"], 1)[0])


def settle(table, vdd, args):
    samples = held(table, vdd, args.after)
    time = table["time"]
    ends = crossings(time, table["phi2"], vdd / 2, rising=False)
    errors, finals, steps = [], [], []
    for index, start in enumerate(samples["start"]):
        later = ends[ends > start]
        if len(later) == 0 or later[0] - 1e-9 - start < LONG_HOLD:
            continue
        if index == 0:
            raise MeasError(f"the long hold at {start:.4g} s has no hold before it")
        final = at(time, table["vod"], later[0] - 1e-9)[0]
        sampled = samples["vid"][index]
        if abs(final - sampled) > FINAL_TOLERANCE:
            raise MeasError(f"the hold at {start:.4g} s ends at {final:.4f} V, "
                            f"not within 5 mV of the sampled {sampled:.4f} V")
        step = final - samples["vod"][index - 1]
        input_step = sampled - samples["vid"][index - 1]
        if abs(input_step) < MIN_STEP:
            raise MeasError(f"the input does not step into the hold at {start:.4g} s")
        if abs(step - input_step) > 0.5 * abs(input_step):
            raise MeasError(f"the output moves by {step:.4f} V into the hold at {start:.4g} s, "
                            f"the input by {input_step:.4f} V")
        errors.append(abs(samples["vod"][index] - final) / abs(step))
        finals.append(abs(final - sampled))
        steps.append(abs(step))
    if len(errors) != args.count:
        raise MeasError(f"{len(errors)} long holds, expected {args.count}")
    emit("err_pct", 100 * max(errors))
    emit("final_err_mv", 1e3 * max(finals))
    emit("step_v", min(steps))


def offset(table, vdd, args):
    samples = held(table, vdd, args.after)
    vid, vod = samples["vid"], samples["vod"]
    if len(vid) != 3:
        raise MeasError(f"{len(vid)} held samples, expected 3")
    high, low, zero = np.argmax(vid), np.argmin(vid), np.argmin(np.abs(vid))
    if len({high, low, zero}) != 3 or vid[high] - vid[low] < 0.1:
        raise MeasError("inputs are not one positive, one zero and one negative level")
    gain = (vod[high] - vod[low]) / (vid[high] - vid[low])
    if not 0.5 < gain < 1.5:
        raise MeasError(f"measured gain {gain:.4g} is not near 1")
    emit("vos_mv", 1e3 * (vod[zero] / gain - vid[zero]))
    emit("gain", gain)


def cmshift(table, vdd, args):
    samples = held(table, vdd, args.after)
    common = at(table["time"], table["vic"], samples["sampled_at"])
    levels = np.round(samples["vid"], 2)
    modes = np.round(common, 2)
    if len(levels) != 9:
        raise MeasError(f"{len(levels)} held samples, expected 9")
    worst = None
    for level in sorted(set(levels)):
        rows = levels == level
        reference = rows & (modes == 0.90)
        if reference.sum() != 1 or rows.sum() != 3:
            raise MeasError(f"input {level:+.2f} V lacks one sample at each common mode")
        shift = np.abs(samples["vod"][rows] - samples["vod"][reference][0]).max()
        worst = shift if worst is None else max(worst, shift)
    if sorted(set(modes)) != [0.75, 0.90, 1.05]:
        raise MeasError(f"common modes {sorted(set(modes))} are not 0.75, 0.90 and 1.05 V")
    emit("dvod_mv", 1e3 * worst)


def settled_from(values, tolerance):
    """1-based index of the first sample from which every later one is within tolerance of the last."""
    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    return 1 if len(outside) == 0 else int(outside[-1]) + 2


def startup_case(path, args):
    vdd = supply()
    with open(path) as handle:
        header = handle.readline().split()
    drives = [name for name in header if name.startswith("boot_")]
    if not drives:
        raise MeasError(f"{path}: no boot_ columns")
    table = read_table(path, COLUMNS + drives)
    samples = held(table, vdd, args.ramp_end)
    count = len(samples["vod"])
    if count < args.count:
        raise MeasError(f"{path}: {count} cycles after the ramp, expected {args.count}")
    boot = 1
    for name in drives:
        # input switches are judged late in track, flip switches at the held-sample instant
        if name.startswith("boot_flip"):
            values = at(table["time"], table[name], samples["start"] + 40e-9)
        else:
            values = at(table["time"], table[name], samples["sampled_at"] - 1e-9)
        if values[-1] < 0.5 * vdd:
            raise MeasError(f"{path}: {name} settles at {values[-1]:.3f} V, below vdd/2")
        boot = max(boot, settled_from(values, BOOT_TOLERANCE * values[-1]))
    return boot, settled_from(samples["vod"], HELD_TOLERANCE)


def startup(args):
    folder = run_folder()
    results = [startup_case(os.path.join(folder, name), args) for name in ("startup_a.txt", "startup_b.txt")]
    for case, (boot, cycles) in zip("ab", results):
        emit(f"boot_cycles_{case}", boot)
        emit(f"cycles_{case}", cycles)
    emit("boot_cycles", max(result[0] for result in results))
    emit("cycles", max(result[1] for result in results))


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["function", "settle", "offset", "cmshift", "startup"])
    parser.add_argument("--after", type=float, default=0.0, help="ignore hold starts before this time")
    parser.add_argument("--count", type=int, default=8)
    parser.add_argument("--ramp-end", type=float, default=1e-6)
    parser.add_argument("--file", default="held.txt")
    args = parser.parse_args()
    if args.bench == "startup":
        startup(args)
        return
    vdd = supply()
    columns = COLUMNS + (["vic"] if args.bench == "cmshift" else [])
    table = read_table(os.path.join(run_folder(), args.file), columns)
    {"function": function, "settle": settle, "offset": offset, "cmshift": cmshift}[args.bench](table, vdd, args)


if __name__ == "__main__":
    main(run)
