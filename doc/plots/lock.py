"""Generates doc/plots/lock.png from lock.npz that benches/loop.py leaves in its run folder.

By default the run is that of `signoff sim signoff/invar_spur.toml loop --corner tt`.
"""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/invar_spur.sim.loop/spec/loop/tt/lock.npz"


def averaged(values, cycles=8):
    groups = values.size // cycles
    return values[: groups * cycles].reshape(groups, cycles).mean(axis=1)


def main():
    parser = argparse.ArgumentParser(description="plot the lock transient of the loop bench")
    parser.add_argument("run", nargs="?", default=RUN, type=Path, help="lock.npz of a loop run")
    parser.add_argument("--output", default=Path(__file__).with_name("lock.png"), type=Path)
    arguments = parser.parse_args()

    data = numpy.load(arguments.run)
    moment = data["time"] * 1e6
    edges = data["reference"] * 1e6
    errors = data["errors"] * 1e12
    transistor = data["transistor_response"] * 1e12
    model = data["model_response"] * 1e12
    window = edges[1 : 1 + transistor.size]

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.6), sharex=True, dpi=100)
    upper.plot(moment, data["control"], linewidth=0.8)
    upper.set_ylabel("ctrl_p - ctrl_n (V)")
    upper.grid(alpha=0.3)

    middle.plot(edges, errors, ".", markersize=2, color="0.6", label="each cycle")
    middle.plot(averaged(edges), averaged(errors), linewidth=1.2, label="8-cycle mean")
    middle.set_ylabel("timing error (ps)")
    middle.legend(fontsize=7, loc="upper right")
    middle.grid(alpha=0.3)

    lower.plot(averaged(window), averaged(transistor), linewidth=1.2, label="settling run")
    lower.plot(averaged(window), averaged(model), "--", linewidth=1.0, label="model")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("step response (ps)")
    lower.legend(fontsize=7, loc="upper right")
    lower.grid(alpha=0.3)

    corner = str(data["corner"])
    title = (f"Loop bench at {corner}: 300 ps reference step, {data['source']} (schematic)\n"
             "oscillator and divider behavioural and fitted at the corner, the other loop blocks on transistors;\n"
             "step response = run with the step less the run on the same ratios without it, 8-cycle means")
    figure.suptitle(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
