import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from vco_deck import tank_frequency  # noqa: E402
from spice import SimulationError  # noqa: E402
from vco_measure import MeasureError, common_mode_gain, tuning_figures  # noqa: E402

BANDS = 4
CONTROLS = (-0.8, -0.4, 0.0, 0.4, 0.8)
COMMON_STEP = 0.1
# each line stays within 0.5 to 1.3 V when the common mode moves by 0.1 V either way
COMMON_ENDS = (-0.6, 0.6)


def main():
    curves = {}
    for band in range(BANDS):
        curves[band] = [(control, tank_frequency(f"band{band}_{control:+.1f}", band, control)) for control in CONTROLS]
        for control, value in curves[band]:
            print(f"band {band} control {control:+.1f} V: {value / 1e6:.1f} MHz")

    # common-mode gain in the highest band, where Kvco is largest
    pairs = []
    for control in COMMON_ENDS:
        low = tank_frequency(f"common_low_{control:+.1f}", BANDS - 1, control, 0.9 - COMMON_STEP)
        high = tank_frequency(f"common_high_{control:+.1f}", BANDS - 1, control, 0.9 + COMMON_STEP)
        pairs.append((2 * COMMON_STEP, low, high))

    # the real divider at one point checks the stand-in that loads the sweep
    loaded = tank_frequency("divider_band2_+0.0", 2, 0.0, divider=True)
    reference = dict(curves[2])[0.0]

    figures = tuning_figures(curves)
    figures["kcm_mhz_per_v"] = common_mode_gain(pairs)
    figures["divider_shift_mhz"] = (loaded - reference) / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
