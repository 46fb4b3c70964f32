import argparse

import numpy as np

from record import MeasError, emit, main, read_table
from sfdr import power_spectrum, sfdr_db

COLUMNS = ["start", "vid", "vic", "vod"]


def sndr_db(samples, tone_bin):
    """Carrier over every other bin but DC, from a one-sided unwindowed power spectrum."""
    power = power_spectrum(samples, tone_bin)
    power[1:-1] *= 2
    rest = power[1:].sum() - power[tone_bin]
    if rest <= 0:
        raise MeasError("the record holds nothing but the carrier")
    return 10 * np.log10(power[tone_bin] / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def spectrum(samples, tone_bin):
    samples = np.asarray(samples, dtype=float)
    sndr = sndr_db(samples, tone_bin)
    return {
        "sfdr_db": sfdr_db(samples, tone_bin),
        "sndr_db": sndr,
        "enob_bits": enob(sndr),
        "amplitude_v": np.abs(np.fft.rfft(samples))[tone_bin] * 2 / len(samples),
    }


def best_fit(vid, vod):
    """Least-squares line through the held outputs, and what is left of them."""
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if len(vid) < 3 or np.ptp(vid) <= 0:
        raise MeasError("a ramp needs at least three distinct inputs")
    gain, offset = np.polyfit(vid, vod, 1)
    return gain, offset, vod - (gain * vid + offset)


def inl_lsb(residual, bits, full_scale):
    """Largest distance from the best-fit line in LSB of a converter with this many bits."""
    return np.abs(residual).max() / (full_scale / 2**bits)


def cm_sweep(vid, vic, vod, reference):
    """Held error (vod - vid) at each common mode and input, and the shift from the reference.

    Inputs and common modes are grouped to 1 mV. Each common mode must hold every input once.
    """
    levels = np.round(np.asarray(vid, dtype=float), 3)
    modes = np.round(np.asarray(vic, dtype=float), 3)
    error = np.asarray(vod, dtype=float) - np.asarray(vid, dtype=float)
    inputs = sorted(set(levels))
    rows = []
    for mode in sorted(set(modes)):
        row = []
        for level in inputs:
            match = (modes == mode) & (levels == level)
            if match.sum() != 1:
                raise MeasError(f"{match.sum()} held samples at {mode:.3f} V and {level:+.3f} V, expected 1")
            row.append(error[match][0])
        rows.append((mode, np.array(row)))
    references = [row for mode, row in rows if abs(mode - reference) < 5e-4]
    if not references:
        raise MeasError(f"no held samples at the reference common mode {reference:.3f} V")
    shifts = [(mode, np.abs(row - references[0]).max()) for mode, row in rows]
    return inputs, rows, shifts


def largest_shift(shifts, low, high):
    inside = [shift for mode, shift in shifts if low - 5e-4 <= mode <= high + 5e-4]
    if not inside:
        raise MeasError(f"no common mode between {low:.3f} and {high:.3f} V")
    return max(inside)


def held_table(path, skip):
    table = read_table(path, COLUMNS)
    if skip < 0 or skip >= len(table["vod"]):
        raise MeasError(f"{path}: {len(table['vod'])} held samples, cannot skip {skip}")
    return {name: values[skip:] for name, values in table.items()}


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["spectrum", "linearity", "cmsweep"])
    parser.add_argument("file")
    parser.add_argument("--skip", type=int, default=0, help="held samples to drop at the start")
    parser.add_argument("--count", type=int, default=4096)
    parser.add_argument("--bin", type=int, default=1983)
    parser.add_argument("--full-scale", type=float, default=1.0)
    parser.add_argument("--reference", type=float, default=0.9)
    parser.add_argument("--span", type=float, nargs=2, default=[0.75, 1.05])
    args = parser.parse_args()
    table = held_table(args.file, args.skip)

    if args.record == "spectrum":
        if len(table["vod"]) != args.count:
            raise MeasError(f"{len(table['vod'])} held samples, expected {args.count}")
        for name, value in spectrum(table["vod"], args.bin).items():
            emit(name, value)

    elif args.record == "linearity":
        gain, offset, residual = best_fit(table["vid"], table["vod"])
        emit("gain", gain)
        emit("offset_mv", 1e3 * offset)
        emit("inl10_lsb", inl_lsb(residual, 10, args.full_scale))
        emit("inl12_lsb", inl_lsb(residual, 12, args.full_scale))
        emit("rms12_lsb", np.sqrt(np.mean(residual**2)) / (args.full_scale / 2**12))

    else:
        inputs, rows, shifts = cm_sweep(table["vid"], table["vic"], table["vod"], args.reference)
        print("inputs = " + " ".join(f"{level:.3f}" for level in inputs))
        for (mode, row), (_, shift) in zip(rows, shifts):
            print(f"row = {mode:.3f} " + " ".join(f"{1e3 * error:.4f}" for error in row) + f" {1e3 * shift:.4f}")
        emit("shift_span_mv", 1e3 * largest_shift(shifts, *args.span))
        emit("shift_sweep_mv", 1e3 * max(shift for _, shift in shifts))


if __name__ == "__main__":
    main(run)
