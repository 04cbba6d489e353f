"""Datasheet plots"""

import json
from pathlib import Path


class PlotError(Exception):
    pass


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def read(path, keys):
    """Plot data written by a bench, with every key it needs"""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from error
    missing = [key for key in keys if key not in data]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    return data


def phase_noise(data, out):
    """Phase noise by source, from the noise bench's phase_noise.json"""
    frequency = data["frequency_hz"]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    axes.semilogx(frequency, data["free_dbc"], "--", color="0.6", label="free ring")
    for index, (name, values) in enumerate(data["parts_dbc"].items()):
        axes.semilogx(frequency, values, ":" if index == 3 else "-", label=name)
    axes.semilogx(frequency, data["total_dbc"], "k", lw=2, label="total")
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 4.0 GHz (dBc/Hz)")
    axes.set_title(f"noise by source, estimate from the schematic, {data['label']}", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


PHASE_NOISE_KEYS = ("frequency_hz", "free_dbc", "parts_dbc", "total_dbc", "label")
