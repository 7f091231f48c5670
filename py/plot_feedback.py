# ---------------------------------------------------------------------------------------------
# plot_feedback.py: gain of the feedback bench against frequency
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/plot_feedback.py [feedback_ac.txt] [doc/feedback.png]"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CASES = [
    ("fb_lp1_lp2", "Lp1 and Lp2", "-"),
    ("fb_lp1", "Lp1 only", "--"),
    ("fb_lp2", "Lp2 only", "-."),
    ("fb_none", "neither", ":"),
]


def read_sweep(path):
    """Return the frequency vector and a dict of gain columns (dB) keyed by vector name."""
    with open(path) as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if not names or names[0] != "frequency" or data.shape[1] != len(names):
        raise ValueError(f"{path}: not a feedback sweep (header {names!r}, {data.shape[1]} columns)")
    missing = [c for c, _, _ in CASES if c not in names]
    if missing:
        raise ValueError(f"{path}: missing cases {missing}")
    if data.shape[0] < 10 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: too short, not finite or not a rising frequency sweep")
    return data[:, 0], {n: data[:, i] for i, n in enumerate(names)}


def main(argv):
    src = argv[1] if len(argv) > 1 else "feedback_ac.txt"
    dst = argv[2] if len(argv) > 2 else "doc/feedback.png"
    f, cols = read_sweep(src)
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    ax.axvspan(6.0, 8.5, color="0.92", label="RF band")
    for name, label, style in CASES:
        ax.plot(f / 1e9, cols[name], style, color="k", label=label)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("cell gain, 50 ohm to 50 ohm (dB)")
    ax.set_title("One Jeldix cell at DC bias, with and without the feedback inductors", fontsize=9)
    ax.grid(True, color="0.8", linewidth=0.5)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(dst)
    print(f"wrote {dst}")


if __name__ == "__main__":
    main(sys.argv)
