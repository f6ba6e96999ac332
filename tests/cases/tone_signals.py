# ----------------------------------------------------------------------------
# tone_signals.py   synthetic transient for the tone measurement tests
# ----------------------------------------------------------------------------
#
# The table has the columns of the function bench. Both outputs carry the tone
# in antiphase into 100 ohm a side, with the current lagging by 30 degrees, and
# the time step is uneven as in an ngspice transient.

import math

import numpy as np

FREQ       = 2.44e9
SOURCE_DBM = -40.0
RESISTANCE = 100.0
LAG        = math.radians(30)
EDGES      = (150e-9, 300e-9)
STOP       = 450e-9
VDD        = 1.8
NAMES      = ["time", "outp", "outn", "i(vloadp)", "i(vloadn)",
              "xlna.xcore.vcas", "xlna.xcore.vsteer", "gsel"]


def amplitude_for_gain(gain_db):
    """Output amplitude a side that puts gain_db over the available source power."""
    power = 1e-3 * 10 ** (SOURCE_DBM / 10) * 10 ** (gain_db / 10)
    return math.sqrt(power * RESISTANCE / math.cos(LAG))


def write_tone(path, gain_hg_db=12.0, gain_lg_db=2.0, delays=(0.0, 0.0), current_sign=1.0, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 6e-12, int(STOP / 3e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= STOP]

    # envelope: low gain from the first edge (plus its delay) to the second
    high = amplitude_for_gain(gain_hg_db)
    low = amplitude_for_gain(gain_lg_db)
    low_range = (time >= EDGES[0] + delays[0]) & (time < EDGES[1] + delays[1])
    envelope = np.where(low_range, low, high)

    phase = 2 * math.pi * FREQ * time + 0.4
    outp = envelope * np.cos(phase)
    current = current_sign * envelope / RESISTANCE * np.cos(phase - LAG)

    # VCAS dips to 0.5 V during start-up and to 0.9 V after the first edge
    vcas = np.full_like(time, 1.1)
    vcas[(time > 20e-9) & (time < 21e-9)] = 0.5
    vcas[(time > 310e-9) & (time < 311e-9)] = 0.9

    gsel = VDD * np.clip(np.where(time < 0.5 * sum(EDGES),
                                  1 - (time - EDGES[0]) / 100e-12,
                                  (time - EDGES[1]) / 100e-12), 0, 1)
    vsteer = np.where(gsel < VDD / 2, 1.1, 0.0)

    columns = [time, outp, -outp, current, -current, vcas, vsteer, gsel]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=" ".join(NAMES), comments=" ")
    return path
