import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/noise/spec/noise/tt/phase_noise.json"
ORDER = ["modulator", "oscillator", "pump", "filter", "receiver", "regulator", "common_mode"]


def main():
    parser = argparse.ArgumentParser(description="plot the estimated phase noise by source from a noise bench run")
    parser.add_argument("run", nargs="?", default=RUN, type=Path,
                        help="phase_noise.json that benches/noise.py left in its run folder")
    parser.add_argument("--output", default=Path(__file__).with_name("phase_noise.png"), type=Path)
    arguments = parser.parse_args()

    data = json.loads(arguments.run.read_text())
    offsets = numpy.array(data["offsets_hz"])
    sources = data["sources_dbc"]
    missing = [name for name in ORDER + ["total"] if name not in sources]
    if missing:
        raise SystemExit(f"{arguments.run}: no source {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in ORDER:
        axes.semilogx(offsets, sources[name], linewidth=1.0,
                      label=f"{name.replace('_', ' ')}, {data['by_source_ps'][name]:.3f} ps")
    axes.semilogx(offsets, sources["total"], color="black", linewidth=1.6, label=f"total, {data['jitter_ps']:.3f} ps")
    axes.semilogx(offsets, data["free_running_dbc"], ":", color="0.5", linewidth=1.0, label="oscillator free-running")
    axes.set_xlabel("offset from 3.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-170, -70)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"estimate at {data['corner']}, schematic, 10 kHz to 50 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
