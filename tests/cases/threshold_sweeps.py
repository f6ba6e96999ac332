# ----------------------------------------------------------------------------
# threshold_sweeps.py   synthetic GSEL sweeps for the threshold tests
# ----------------------------------------------------------------------------

import numpy as np

VDD   = 1.8
STEP  = 0.005
WIDTH = 0.02
HIGH  = 1.2


def steering(voltage, threshold, falling=True):
    """A range signal that changes about threshold, HIGH in low gain."""
    shape = 0.5 * (1 - np.tanh((voltage - threshold) / WIDTH))
    return HIGH * shape if falling else HIGH * (1 - shape)


def ideal_thresholds(threshold, fraction=0.1):
    """VIL and VIH of steering() in closed form."""
    offset = WIDTH * np.arctanh(1 - 2 * fraction)
    return threshold - offset, threshold + offset


def write_sweep(path, threshold, rising=True, falling=True, vdd=VDD, names=("step", "gsel", "vsteer")):
    voltage = np.linspace(0.0, vdd, int(round(vdd / STEP)) + 1)
    if not rising:
        voltage = voltage[::-1]
    signal = steering(voltage, threshold, falling)
    lines = [" ".join(names)]
    lines += [f"{index:.10e} {volt:.10e} {value:.10e}" for index, (volt, value) in enumerate(zip(voltage, signal))]
    path.write_text("\n".join(lines) + "\n")
    return path
