import os
import sys

from record import MeasError, read_table, run_folder

ROUT_FILE = "tail_rout.txt"
DC_FILE = "tail_dc.txt"
ROUT_POINTS = (0.25, 0.3, 0.4, 0.5, 0.6)
REFERENCE_VDX = 0.6
LOWEST_VDX = 0.25
LOWEST_X = 0.45
SWEEP_STEP = 0.01
# half of the 10 mV sweep step
TOLERANCE = 4e-3


def read_rows(path, columns):
    table = read_table(path, columns, rising=False)
    return list(zip(*(table[name].tolist() for name in columns)))


def split_rout(rows):
    """The five fixed points and the running circuit's lowest point, which the deck marks 1."""
    fixed = [(vdx, tail, single) for vdx, tail, single, running in rows if running == 0.0]
    marked = [(vdx, tail, single) for vdx, tail, single, running in rows if running == 1.0]
    if len(fixed) + len(marked) != len(rows):
        raise MeasError(f"{ROUT_FILE}: the running column holds a value other than 0 or 1")
    if len(marked) != 1:
        raise MeasError(f"{ROUT_FILE}: {len(marked)} rows marked as the running point, expected 1")
    for point in ROUT_POINTS:
        if not any(abs(vdx - point) < TOLERANCE for vdx, _, _ in fixed):
            raise MeasError(f"{ROUT_FILE}: no row at vdd - x = {point} V")
    return fixed, marked[0]


def rout_figures(rows):
    """Smallest |rout_tail| / |rout_single| over the rows, and the tail's sign there."""
    worst = None
    for vdx, tail, single in rows:
        if single == 0.0:
            raise MeasError(f"{ROUT_FILE}: single transistor has zero resistance at {vdx} V")
        ratio = abs(tail) / abs(single)
        if worst is None or ratio < worst[0]:
            worst = (ratio, tail)
    ratio, tail = worst
    return ratio, (1 if tail >= 0.0 else -1)


def running_rout(fixed, low):
    """The ratio over the running range: the lowest point and every fixed point above it."""
    vdx_low = low[0]
    return rout_figures([low] + [row for row in fixed if row[0] > vdx_low + TOLERANCE])


def current_deviation(rows, vdd, lowest=LOWEST_VDX):
    """Largest deviation from the current at vdd - x = 0.6 V, in %, from vdd - x = lowest up to
    0.6 V and from lowest down to x = 0.45 V."""
    reference = [current for x, current in rows if abs(vdd - x - REFERENCE_VDX) < TOLERANCE]
    if not reference:
        raise MeasError(f"{DC_FILE}: no row at vdd - x = {REFERENCE_VDX} V")
    if reference[0] == 0.0:
        raise MeasError(f"{DC_FILE}: zero current at the reference point")
    if min(vdd - x for x, _ in rows) > lowest + TOLERANCE:
        raise MeasError(f"{DC_FILE}: sweep stops short of vdd - x = {lowest:.4g} V")
    if min(x for x, _ in rows) > LOWEST_X + TOLERANCE:
        raise MeasError(f"{DC_FILE}: sweep stops short of x = {LOWEST_X} V")

    def deviation(current):
        return 100.0 * abs(current - reference[0]) / abs(reference[0])

    # a lowest point between two sweep points takes in the one below it; from above 0.6 V the
    # flatness range holds the reference point alone
    floor = lowest - SWEEP_STEP + 1e-6
    rail_floor = min(lowest, REFERENCE_VDX) - SWEEP_STEP + 1e-6
    near_rail = [deviation(current) for x, current in rows
                 if rail_floor < vdd - x <= REFERENCE_VDX + TOLERANCE]
    whole = [deviation(current) for x, current in rows if vdd - x > floor]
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
        rout_rows = read_rows(os.path.join(folder, ROUT_FILE),
                              ("vdx", "rout_tail_ohm", "rout_single_ohm", "running"))
        dc_rows = read_rows(os.path.join(folder, DC_FILE), ("x_v", "i_tail_a"))
        fixed, low = split_rout(rout_rows)
        if not 0.0 < low[0] < vdd - LOWEST_X:
            raise MeasError(f"{ROUT_FILE}: running point at vdd - x = {low[0]} V, outside the sweep")
        ratio, sign = rout_figures(fixed)
        ratio_run, sign_run = running_rout(fixed, low)
        idev, idev_range = current_deviation(dc_rows, vdd)
        idev_run, idev_range_run = current_deviation(dc_rows, vdd, lowest=low[0])
    except MeasError as error:
        print(f"tail.py: {error}", file=sys.stderr)
        return 1
    for vdx, tail, single in fixed:
        tag = f"{round(100 * vdx):03d}"
        print(f"rout_sign_{tag} = {1 if tail >= 0.0 else -1:+d}")
    print(f"rout_ratio = {ratio:.4g}")
    print(f"rout_sign = {sign:+d}")
    print(f"idev_pct = {idev:.4g}")
    print(f"idev_range_pct = {idev_range:.4g}")

    # the same figures from the running circuit's lowest vdd - x up
    print(f"vdx_low_v = {low[0]:.4g}")
    print(f"rout_ratio_run = {ratio_run:.4g}")
    print(f"rout_sign_run = {sign_run:+d}")
    print(f"idev_run_pct = {idev_run:.4g}")
    print(f"idev_range_run_pct = {idev_range_run:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
