import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.channel_post import read_s21  # noqa: E402

RUN = ROOT / "build/signoff/channel-doc/spec/channel/tt"
OUTPUT = ROOT / "doc/channel_loss.png"


def run_name(folder):
    """The run folder as a path under the project, or as given."""
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def main(folder=RUN, output=OUTPUT):
    frequency, s21 = read_s21(Path(folder) / "channel_ac.txt")
    shown = (frequency > 0) & (frequency <= 10e9)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in (("long", "board trace (channel_long)"), ("short", "package route (channel_short)")):
        loss = -20 * np.log10(np.abs(s21[name]))
        axes.plot(frequency[shown] / 1e9, loss[shown], label=label)
        at = np.argmin(np.abs(frequency - 1e9))
        axes.annotate(f"{loss[at]:.2f} dB", (1, loss[at]), textcoords="offset points", xytext=(8, -4), fontsize=8)
        axes.plot([1], [loss[at]], "k.")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_xlim(0, 10)
    axes.set_ylim(0, 60)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Channel loss between 50 ohm terminations, pads excluded (channel models)\n"
                   f"written by channels/plot_loss.py from {run_name(folder)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
