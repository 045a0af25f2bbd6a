import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import SimulationError, workers  # noqa: E402
from vco_deck import output_swing  # noqa: E402
from vco_measure import MeasureError  # noqa: E402

# Every band runs at mid control, and the swing counts only from bands that land within 100 MHz of
# 3 GHz, because the corners move the bands by about 125 MHz.
BANDS = range(4)
WINDOW = (2.9e9, 3.1e9)


def main():
    swings = []
    with ThreadPoolExecutor(max_workers=workers(len(BANDS))) as pool:
        found = list(pool.map(lambda band: output_swing(f"swing_band{band}", band, 0.0), BANDS))
    for band, (value, swing) in zip(BANDS, found):
        print(f"band {band} at {value / 1e6:.1f} MHz: {swing * 1e3:.1f} mV peak-to-peak differential")
        if WINDOW[0] <= value <= WINDOW[1]:
            swings.append(swing)
    if not swings:
        raise MeasureError("no band lands within 100 MHz of 3 GHz at mid control")
    print(f"swing_mvppd = {min(swings) * 1e3:.4g}")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
