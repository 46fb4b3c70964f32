import os
import sys

from record import MeasError, read_table, run_folder

ROUT_FILE = "tail_rout.txt"
DC_FILE = "tail_dc.txt"
ROUT_POINTS = (0.25, 0.3, 0.4, 0.5, 0.6)
REFERENCE_VDX = 0.6
LOWEST_VDX = 0.25
LOWEST_X = 0.45
# half of the 10 mV sweep step
TOLERANCE = 4e-3


def read_rows(path, columns):
    table = read_table(path, columns, rising=False)
    return list(zip(*(table[name].tolist() for name in columns)))


def rout_figures(rows):
    """Smallest |rout_tail| / |rout_single| over the five points, and the tail's sign there."""
    for point in ROUT_POINTS:
        if not any(abs(vdx - point) < TOLERANCE for vdx, _, _ in rows):
            raise MeasError(f"{ROUT_FILE}: no row at vdd - x = {point} V")
    worst = None
    for vdx, tail, single in rows:
        if single == 0.0:
            raise MeasError(f"{ROUT_FILE}: single transistor has zero resistance at {vdx} V")
        ratio = abs(tail) / abs(single)
        if worst is None or ratio < worst[0]:
            worst = (ratio, tail)
    ratio, tail = worst
    return ratio, (1 if tail >= 0.0 else -1)


def current_deviation(rows, vdd):
    """Largest deviation from the current at vdd - x = 0.6 V, in %, near the rail and over the file."""
    reference = [current for x, current in rows if abs(vdd - x - REFERENCE_VDX) < TOLERANCE]
    if not reference:
        raise MeasError(f"{DC_FILE}: no row at vdd - x = {REFERENCE_VDX} V")
    if reference[0] == 0.0:
        raise MeasError(f"{DC_FILE}: zero current at the reference point")
    if min(vdd - x for x, _ in rows) > LOWEST_VDX + TOLERANCE:
        raise MeasError(f"{DC_FILE}: sweep stops short of vdd - x = {LOWEST_VDX} V")
    if min(x for x, _ in rows) > LOWEST_X + TOLERANCE:
        raise MeasError(f"{DC_FILE}: sweep stops short of x = {LOWEST_X} V")

    def deviation(current):
        return 100.0 * abs(current - reference[0]) / abs(reference[0])

    near_rail = [deviation(current) for x, current in rows
                 if LOWEST_VDX - TOLERANCE <= vdd - x <= REFERENCE_VDX + TOLERANCE]
    whole = [deviation(current) for _, current in rows]
    return max(near_rail), max(whole)


def main():
    try:
        folder = run_folder()
        vdd_text = os.environ.get("SIGNOFF_VDD")
        if vdd_text is None:
            raise MeasError("SIGNOFF_VDD is not set")
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise MeasError(f"SIGNOFF_VDD '{vdd_text}' is not a number") from None
        rout_rows = read_rows(os.path.join(folder, ROUT_FILE), ("vdx", "rout_tail_ohm", "rout_single_ohm"))
        dc_rows = read_rows(os.path.join(folder, DC_FILE), ("x_v", "i_tail_a"))
        ratio, sign = rout_figures(rout_rows)
        idev, idev_range = current_deviation(dc_rows, vdd)
    except MeasError as error:
        print(f"tail.py: {error}", file=sys.stderr)
        return 1
    for vdx, tail, single in rout_rows:
        tag = f"{round(100 * vdx):03d}"
        print(f"rout_sign_{tag} = {1 if tail >= 0.0 else -1:+d}")
    print(f"rout_ratio = {ratio:.4g}")
    print(f"rout_sign = {sign:+d}")
    print(f"idev_pct = {idev:.4g}")
    print(f"idev_range_pct = {idev_range:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
