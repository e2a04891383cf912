import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402


def panels():
    """A figure of two panels side by side."""
    return pyplot.subplots(1, 2, figsize=(10, 4))


def finish(figure, labels, note, path):
    """Band shading, axis labels and legends on each panel, and the generator's note; writes the PNG."""
    for axes, label in zip(figure.axes, labels):
        axes.axvspan(8, 12, color="0.9")
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.grid(True, alpha=0.3)
        axes.legend()
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
