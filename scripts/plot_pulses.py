import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cedra import measure
from cedra.waveform import read_table


def main():
    folder = Path(sys.argv[1])
    target = Path(sys.argv[2])
    records = sorted(folder.glob("linearity_code32_*.txt"))
    if not records:
        sys.exit(f"plot_pulses: no linearity records in {folder}")

    # PULSES
    pulses = []
    for path in records:
        time, shaper, current = read_table(path, "time", 3).columns
        start = measure.pulse_start(time, current)
        pulses.append((measure.charge_fc(time, current), time - start, shaper - shaper[time < start].mean()))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for charge, time, shaper in sorted(pulses, key=lambda pulse: pulse[0]):
        axes.plot(time * 1e9, shaper * 1e3, label=f"{charge:.1f} fC")

    axes.set_xlabel("time after the charge (ns)")
    axes.set_ylabel("shaper output above baseline (mV)")
    axes.set_title("CEDRA shaper pulses, schematic at tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
