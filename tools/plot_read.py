#!/usr/bin/env python3
# ==============================================================================
# plot_read.py -- read-cycle waveforms of the words bench
# ==============================================================================
"""Plot one timed read of a words run: clock, sense-enable, the selected pair
at the sense amplifier of bit 0, and q0.

    python3 tools/plot_read.py RUN_FOLDER OUTPUT.png [CYCLE]

RUN_FOLDER is the words run's folder (it holds words.data), for example
build/signoff/sram.sim.words/spec/words/tt.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import readout   # noqa: E402
import schedule  # noqa: E402


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    folder, output = Path(argv[0]), Path(argv[1])
    waves = readout.load_waveforms(folder / schedule.DATA_FILE["words"])
    cycles = schedule.build("words").cycles
    timed = readout.timed_reads(cycles)
    cycle = int(argv[2]) if len(argv) > 2 else timed[1]
    period = schedule.PERIOD_NS["words"]
    start = schedule.FIRST_EDGE_NS + cycle * period - 0.2
    stop = start + 2.2

    time = waves["time"]
    window = (time >= start) & (time <= stop)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)

    axes[0].plot(time[window], waves["clk"][window], label="clk")
    axes[0].plot(time[window], waves["se0"][window], label="se at bit 0")
    axes[0].plot(time[window], waves["q0"][window], label="q0")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right", fontsize=8)

    axes[1].plot(time[window], waves["bl0"][window], label="sense input, bl side")
    axes[1].plot(time[window], waves["blb0"][window], label="sense input, blb side")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="lower right", fontsize=8)

    figure.suptitle(f"words bench, read in cycle {cycle}", fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
