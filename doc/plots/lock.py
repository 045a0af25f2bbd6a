"""Generates doc/plots/lock.png, the lock transient of the loop bench at tt.

Reads lock.npz that benches/loop.py leaves in its run folder, by default the one of
`signoff sim signoff/invar_spur.toml loop --corner tt`.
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
    model = data["model"] * 1e12
    blocks = averaged(edges)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    upper.plot(moment, data["control"], linewidth=0.8)
    upper.set_ylabel("ctrl_p - ctrl_n (V)")
    upper.grid(alpha=0.3)

    lower.plot(edges, errors, ".", markersize=2, color="0.6", label="each cycle")
    lower.plot(blocks, averaged(errors), linewidth=1.2, label="8-cycle mean")
    lower.plot(blocks, averaged(model), "--", linewidth=1.0, label="model, 8-cycle mean")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("PFD timing error (ps)")
    lower.legend(fontsize=7, loc="upper right")
    lower.grid(alpha=0.3)

    source = str(data["source"])
    title = f"Lock after a 300 ps reference step at tt, {source}"
    if source == "settling run":
        title += "\noscillator and divider behavioural and fitted, the other blocks on transistors"
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
