#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   datasheet plots from the sweep bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lnameas.wrdata import read_table

RUN = Path("build/signoff/lna.sim.sweep/spec/sweep/tt")
BAND = (2.40, 2.4835)


def main():
    high = read_table(str(RUN / "sweep_hg.txt"))
    low = read_table(str(RUN / "sweep_lg.txt"))

    figure, (gain, match) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for table, label in ((high, "high gain"), (low, "low gain")):
        frequency = table.scale / 1e9
        gain.plot(frequency, table.column("gain_db"), label=label)
        match.plot(frequency, table.column("s11_db"), label=label)
    for axis in (gain, match):
        axis.axvspan(*BAND, color="0.9")
        axis.grid(True, color="0.8")
        axis.legend(loc="lower right")
    gain.set_ylabel("transducer gain (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (GHz)")
    gain.set_title("Extracted core, tt, 1.80 V, 27 C (sweep bench, made by doc/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/gain_tt.png", dpi=80)


if __name__ == "__main__":
    main()
