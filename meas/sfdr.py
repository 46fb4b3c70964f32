import argparse
import os

import numpy as np

from record import MeasError, emit, held, main, read_table, run_folder, supply


def power_spectrum(samples, tone_bin):
    """Unwindowed FFT power of an even record, bins 0 to count/2, with the tone bin checked."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or count % 2:
        raise MeasError(f"{count} samples; an even record of at least 8 is needed")
    if not 0 < tone_bin < count // 2:
        raise MeasError(f"tone bin {tone_bin} is not inside 1..{count // 2 - 1}")
    return np.abs(np.fft.rfft(samples)) ** 2


def sfdr_db(samples, tone_bin):
    """Carrier over the largest other bin, DC excluded, from an unwindowed FFT."""
    power = power_spectrum(samples, tone_bin)
    carrier = power[tone_bin]
    spurs = np.delete(power, [0, tone_bin])
    if carrier <= 0 or carrier < spurs.max():
        raise MeasError(f"bin {tone_bin} is not the largest; the record is not coherent with the tone")
    return 10 * np.log10(carrier / max(spurs.max(), carrier * 1e-30))


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--after", type=float, required=True, help="discard hold starts before this time")
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--bin", type=int, default=31)
    parser.add_argument("--file", default="held.txt")
    args = parser.parse_args()
    vdd = supply()
    table = read_table(os.path.join(run_folder(), args.file), ["time", "phi2", "phi1e", "vid", "vod"])
    samples = held(table, vdd, args.after)["vod"]
    if len(samples) < args.count:
        raise MeasError(f"{len(samples)} held samples after {args.after:g} s, expected {args.count}")
    record = samples[: args.count]
    emit("sfdr_db", sfdr_db(record, args.bin))
    emit("amplitude_v", np.abs(np.fft.rfft(record))[args.bin] * 2 / args.count)


if __name__ == "__main__":
    main(run)
