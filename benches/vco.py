import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import SimulationError, workers  # noqa: E402
from vco_deck import end_point, tank_frequency  # noqa: E402
from vco_measure import MeasureError, common_mode_gain, pushing, tuning_figures  # noqa: E402

BANDS = 4
CONTROLS = (-0.8, -0.4, 0.0, 0.4, 0.8)
ENDS = (-0.8, 0.8)
COMMON_STEP = 0.1
# each line stays within 0.5 to 1.3 V when the common mode moves by 0.1 V either way
COMMON_ENDS = (-0.6, 0.6)
# the port capacitance and the supply pushing are taken in a middle band
MIDDLE = 2
SUPPLY_RANGE = (1.71, 1.89)
DIVIDER_AMPLITUDE_MIN = 0.2


def main():
    # The middle band's centre frequency comes from its control-step run, whose step follows the
    # frequency window. The long step runs go first, so that they do not finish the bench alone.
    tuning = [(band, control) for band in range(BANDS) for control in CONTROLS]
    tuning.sort(key=lambda point: point[0] != MIDDLE or point[1] not in ENDS)
    with ThreadPoolExecutor(max_workers=workers(len(tuning))) as pool:
        jobs = {}
        middle_job = pool.submit(end_point, f"band{MIDDLE}_+0.0_step", MIDDLE, 0.0, step=True)
        for band, control in tuning:
            name = f"band{band}_{control:+.1f}"
            if control in ENDS:
                jobs[band, control] = pool.submit(end_point, name, band, control, step=band == MIDDLE)
            elif (band, control) != (MIDDLE, 0.0):
                jobs[band, control] = pool.submit(tank_frequency, name, band, control)
        common_jobs = [(pool.submit(tank_frequency, f"common_low_{control:+.1f}", BANDS - 1, control, 0.9 - COMMON_STEP),
                        pool.submit(tank_frequency, f"common_high_{control:+.1f}", BANDS - 1, control, 0.9 + COMMON_STEP))
                       for control in COMMON_ENDS]
        supply_jobs = [(supply, pool.submit(tank_frequency, f"supply_{supply:.2f}", MIDDLE, 0.0, supply=supply))
                       for supply in SUPPLY_RANGE]

        curves, ends = {}, {}
        for band in range(BANDS):
            points = []
            for control in CONTROLS:
                if control in ENDS:
                    ends[band, control] = jobs[band, control].result()
                    points.append((control, ends[band, control]["frequency"]))
                elif (band, control) == (MIDDLE, 0.0):
                    points.append((control, middle_job.result()["frequency"]))
                else:
                    points.append((control, jobs[band, control].result()))
            curves[band] = points
            for control, value in points:
                print(f"band {band} control {control:+.1f} V: {value / 1e6:.1f} MHz")
        for (band, control), result in sorted(ends.items()):
            print(f"band {band} control {control:+.1f} V: tank {result['tank']:.3f} V, divider input {result['divider']:.3f} V "
                  f"peak a side, thin oxide {result['oxide']:.3f} V")

        # port capacitance at zero control
        middle = middle_job.result()
        capacitances = {0.0: middle}
        capacitances.update({control: ends[MIDDLE, control] for control in ENDS})
        for control, result in sorted(capacitances.items()):
            print(f"band {MIDDLE} control {control:+.1f} V: port capacitance ctrl_p {result['capacitance_p'] * 1e12:.3f} pF, "
                  f"ctrl_n {result['capacitance_n'] * 1e12:.3f} pF")

        # common-mode gain in the highest band, where Kvco is largest
        pairs = [(2 * COMMON_STEP, low.result(), high.result()) for low, high in common_jobs]

        # pushing over the supply range through the regulator
        supplies = [(supply, job.result()) for supply, job in supply_jobs]
        for supply, value in supplies:
            print(f"band {MIDDLE} control +0.0 V at vdda {supply:.2f} V: {value / 1e6:.3f} MHz")

    figures = tuning_figures(curves)
    figures["kcm_mhz_per_v"] = common_mode_gain(pairs)
    figures["pushing_mhz_per_v"] = pushing(supplies)
    values = [value for result in capacitances.values() for value in (result["capacitance_p"], result["capacitance_n"])]
    figures["control_capacitance_pf"] = (middle["capacitance_p"] + middle["capacitance_n"]) / 2 * 1e12
    figures["control_capacitance_min_pf"] = min(values) * 1e12
    figures["control_capacitance_max_pf"] = max(values) * 1e12
    figures["tank_amplitude_v"] = min(result["tank"] for result in ends.values())
    figures["divider_amplitude_v"] = min(result["divider"] for result in ends.values())
    figures["oxide_max_v"] = max(result["oxide"] for result in ends.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if figures["divider_amplitude_v"] < DIVIDER_AMPLITUDE_MIN:
        raise MeasureError(f"divider input swings {figures['divider_amplitude_v']:.3f} V peak a side, "
                           f"below {DIVIDER_AMPLITUDE_MIN} V")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
