import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import spice  # noqa: E402
from pump_alone import require  # noqa: E402

# the curve's far points, where its slope is read across the zero
WIDE = 1e-9
# then seven lags 16 ps apart about the zero of the far points' chord
FINE = tuple(k * 16e-12 for k in range(-3, 4))
# the gain at the zero is the fitted slope of the points this close to it
NEAR = 50e-12
NEAR_POINTS = 5


class CurveError(ValueError):
    pass


def bend(points, near=NEAR, wide=WIDE):
    """Zero, gain at the zero and gain across the far points of a charge curve.

    points maps each divider lag to (timing error, differential charge a cycle, common-mode
    charge a cycle). The gain at the zero is the least-squares slope of the points within
    near of the zero; the far gain is the chord between the two points at lags of -wide and
    +wide. Too few points near the zero, or a far point missing, raises.
    """
    if -wide not in points or wide not in points:
        raise CurveError(f"the curve has no point at {-wide * 1e12:+.0f} or {wide * 1e12:+.0f} ps of lag")
    lags = sorted(points)
    errors = numpy.array([points[lag][0] for lag in lags], dtype=float)
    charges = numpy.array([points[lag][1] for lag in lags], dtype=float)
    if not (numpy.all(numpy.isfinite(errors)) and numpy.all(numpy.isfinite(charges))):
        raise CurveError("the curve holds a point that is not a number")
    if numpy.any(numpy.diff(errors) <= 0) or numpy.any(numpy.diff(charges) <= 0):
        raise CurveError("the curve's errors and charges do not both rise with the lag")
    crossing = int(numpy.searchsorted(charges, 0.0))
    if crossing in (0, len(charges)):
        raise CurveError("the curve does not cross zero charge")
    below, above = crossing - 1, crossing
    zero = errors[below] - charges[below] * (errors[above] - errors[below]) / (charges[above] - charges[below])
    close = numpy.abs(errors - zero) <= near
    if numpy.count_nonzero(close) < NEAR_POINTS:
        raise CurveError(f"{numpy.count_nonzero(close)} points within {near * 1e12:.0f} ps of the zero, not {NEAR_POINTS}")
    gain_zero = float(numpy.polyfit(errors[close], charges[close], 1)[0])
    low, high = points[-wide], points[wide]
    gain_wide = (high[1] - low[1]) / (high[0] - low[0])
    return float(zero), gain_zero, float(gain_wide)


def fine_lags(points, wide=WIDE):
    """Lags about the zero of the chord between the far points, in whole picoseconds."""
    (low_error, low_charge, _), (high_error, high_charge, _) = points[-wide], points[wide]
    if not high_charge > low_charge:
        raise CurveError("the charge at the far points does not rise with the lag")
    zero = low_error - low_charge * (high_error - low_error) / (high_charge - low_charge)
    # the error at the detector stands this far from the divider's lag, alike at both far points
    offset = (low_error + high_error) / 2
    centre = round((zero - offset) * 1e12) * 1e-12
    return [centre + step for step in FINE]


def main():
    here = spice.corner()
    folder = here["folder"]
    require("bandgap", "bias", "ldo", "refrx", "pfd", "cpump")
    path_delay = characterise.reference_delay(folder)

    def runs(lags):
        with ThreadPoolExecutor(max_workers=spice.workers(len(lags))) as pool:
            jobs = characterise.curve_jobs(path_delay, lags)
            return dict(zip(lags, pool.map(lambda job: characterise.curve_run(folder, *job), jobs)))

    points = runs((-WIDE, WIDE))
    points.update(runs(fine_lags(points)))
    zero, gain_zero, gain_wide = bend(points)
    characterise.log("pump code 8 charge curve, error ps: differential fC: "
                     + ", ".join(f"{error * 1e12:+.1f}: {charge * 1e15:+.2f}" for error, charge, _ in sorted(points.values())))
    print(f"curve_zero_ps = {zero * 1e12:.2f}")
    print(f"gain_zero_ua = {gain_zero * 1e6:.2f}")
    print(f"gain_wide_ua = {gain_wide * 1e6:.2f}")
    print(f"curve_bend_pct = {(gain_zero / gain_wide - 1) * 100:.3f}")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (spice.SimulationError, CurveError, OSError) as failure:
        print(f"pump_curve bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
