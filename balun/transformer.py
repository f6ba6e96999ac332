# ----------------------------------------------------------------------------
# transformer.py   lossy transformer extraction and conjugate matching
# ----------------------------------------------------------------------------
#
# Equation numbers follow Trinh and Park, "Theory and Design of Impedance
# Matching Network Utilizing a Lossy On-Chip Transformer".

import math
import os
from dataclasses import dataclass

import numpy as np


class BalunError(ValueError):
    pass


# ---- two coupled coils -------------------------------------------------------

@dataclass(frozen=True)
class Transformer:
    freq: float
    r1: float
    l1: float
    r2: float
    l2: float
    k: float

    def __post_init__(self):
        for name in ("freq", "r1", "l1", "r2", "l2", "k"):
            value = getattr(self, name)
            if not math.isfinite(value):
                raise BalunError(f"{name} is not a finite number ({value})")
        if self.freq <= 0:
            raise BalunError(f"frequency must be positive, got {self.freq:g} Hz")
        if self.r1 <= 0 or self.r2 <= 0:
            raise BalunError(f"winding resistance must be positive, got R1 {self.r1:g} ohm, R2 {self.r2:g} ohm")
        if self.l1 <= 0 or self.l2 <= 0:
            raise BalunError(f"winding inductance must be positive, got L1 {self.l1:g} H, L2 {self.l2:g} H")
        if not 0 < self.k < 1:
            raise BalunError(f"coupling must lie between 0 and 1, got k {self.k:g}")

    @property
    def omega(self):
        return 2 * math.pi * self.freq

    @property
    def q1(self):
        return self.omega * self.l1 / self.r1

    @property
    def q2(self):
        return self.omega * self.l2 / self.r2

    @property
    def mutual(self):
        return self.k * math.sqrt(self.l1 * self.l2)

    @property
    def merit(self):
        """Figure of merit k^2 Q1 Q2."""
        return self.k ** 2 * self.q1 * self.q2

    # eq. 8
    @property
    def gt_max(self):
        return 1 - 2 * (math.sqrt(self.merit + 1) - 1) / self.merit

    # eq. 7
    @property
    def source_impedance(self):
        return complex(self.r1 * math.sqrt(1 + self.merit), -self.omega * self.l1)

    @property
    def load_impedance(self):
        return complex(self.r2 * math.sqrt(1 + self.merit), -self.omega * self.l2)

    # eq. 18, parallel load resistance and tuning capacitance
    @property
    def rl_opt(self):
        root = math.sqrt(1 + self.merit)
        return self.r2 * root * (1 + self.q2 ** 2 / (1 + self.merit))

    @property
    def ct_opt(self):
        return self.l2 / (self.r2 ** 2 * (1 + self.q2 ** 2 + self.merit))

    # eq. 19, the same pair on the primary side
    @property
    def rp_opt(self):
        root = math.sqrt(1 + self.merit)
        return self.r1 * root * (1 + self.q1 ** 2 / (1 + self.merit))

    @property
    def cp_opt(self):
        return self.l1 / (self.r1 ** 2 * (1 + self.q1 ** 2 + self.merit))

    def figures(self):
        """Printed figures, in SI-prefixed units named in each key."""
        source = self.source_impedance
        load = self.load_impedance
        return {
            "freq_ghz":     self.freq / 1e9,
            "r1_ohm":       self.r1,
            "l1_nh":        self.l1 * 1e9,
            "r2_ohm":       self.r2,
            "l2_nh":        self.l2 * 1e9,
            "k":            self.k,
            "q1":           self.q1,
            "q2":           self.q2,
            "k2q1q2":       self.merit,
            "gtmax":        self.gt_max,
            "gtmax_db":     10 * math.log10(self.gt_max),
            "rs_ohm":       source.real,
            "xs_ohm":       source.imag,
            "rl_ohm":       load.real,
            "xl_ohm":       load.imag,
            "rlopt_ohm":    self.rl_opt,
            "rlopt_per_r2": self.rl_opt / self.r2,
            "ctopt_ff":     self.ct_opt * 1e15,
            "rp_ohm":       self.rp_opt,
            "cp_ff":        self.cp_opt * 1e15,
        }


# ---- extraction from Z-parameters (eq. 9) ------------------------------------

def extract(z, freq, reciprocity_tol=1e-3):
    """Five-element model from a 2x2 impedance matrix at one frequency."""
    try:
        z = np.asarray(z, dtype=complex)
    except (TypeError, ValueError) as error:
        raise BalunError(f"Z-parameters are not numbers: {error}") from None
    if z.shape != (2, 2):
        raise BalunError(f"need a 2x2 Z matrix, got shape {z.shape}")
    if not np.all(np.isfinite(z)):
        raise BalunError("Z-parameters hold NaN or infinite values")

    z12, z21 = z[0, 1], z[1, 0]
    scale = max(abs(z12), abs(z21))
    if scale == 0:
        raise BalunError("z12 and z21 are zero, so the windings are not coupled")
    if abs(z12 - z21) > reciprocity_tol * scale:
        raise BalunError(f"Z-parameters are not reciprocal: z12 {z12:.6g}, z21 {z21:.6g}")

    omega = 2 * math.pi * freq
    if z[0, 0].imag <= 0 or z[1, 1].imag <= 0:
        raise BalunError(f"winding inductance must be positive, got Im(z11) {z[0, 0].imag:.6g}, "
                         f"Im(z22) {z[1, 1].imag:.6g} ohm")
    product = z12.imag * z21.imag
    if product <= 0:
        raise BalunError(f"mutual reactances disagree in sign: Im(z12) {z12.imag:.6g}, Im(z21) {z21.imag:.6g}")
    k = math.sqrt(product) / math.sqrt(z[0, 0].imag * z[1, 1].imag)

    return Transformer(freq=float(freq),
                       r1=float(z[0, 0].real), l1=float(z[0, 0].imag / omega),
                       r2=float(z[1, 1].real), l2=float(z[1, 1].imag / omega),
                       k=k)


def read_touchstone(path, freq):
    """Z matrix of a two-port Touchstone file at freq (linear between points)."""
    if not os.path.isfile(path):
        raise BalunError(f"no such file: {path}")

    import skrf
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise BalunError(f"cannot read {path} as Touchstone: {error}") from None

    if network.nports != 2:
        raise BalunError(f"{path} has {network.nports} ports, need 2")
    frequencies = np.asarray(network.f, dtype=float)
    if len(frequencies) == 0:
        raise BalunError(f"{path} holds no data")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(network.s))):
        raise BalunError(f"{path} holds NaN or infinite values")
    try:
        z = np.asarray(network.z, dtype=complex)
    except Exception as error:
        raise BalunError(f"cannot convert {path} to Z-parameters: {error}") from None
    if not np.all(np.isfinite(z)):
        raise BalunError(f"{path} has no finite Z-parameters")

    nearest = int(np.argmin(np.abs(frequencies - freq)))
    if abs(frequencies[nearest] - freq) <= 1e-9 * freq:
        return z[nearest]
    if not frequencies[0] <= freq <= frequencies[-1]:
        raise BalunError(f"{freq:g} Hz lies outside the data of {path} "
                         f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    matrix = np.empty((2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            matrix[row, column] = (np.interp(freq, frequencies, z[:, row, column].real)
                                   + 1j * np.interp(freq, frequencies, z[:, row, column].imag))
    return matrix


# ---- design for a given load --------------------------------------------------

def secondary_for_load(k, q1, q2, r_load, freq):
    """L2 that makes R_Lopt of eq. 18 equal to r_load, at fixed Q2."""
    for name, value in (("k", k), ("q1", q1), ("q2", q2), ("r_load", r_load), ("freq", freq)):
        if not (math.isfinite(value) and value > 0):
            raise BalunError(f"{name} must be a positive number, got {value}")
    merit = k ** 2 * q1 * q2
    ratio = math.sqrt(1 + merit) * (1 + q2 ** 2 / (1 + merit))
    r2 = r_load / ratio
    return r2 * q2 / (2 * math.pi * freq)


def design(k, q1, q2, r_load, freq, l1):
    """Transformer with primary l1 whose optimum load is r_load."""
    omega = 2 * math.pi * freq
    l2 = secondary_for_load(k, q1, q2, r_load, freq)
    return Transformer(freq=freq, r1=omega * l1 / q1, l1=l1, r2=omega * l2 / q2, l2=l2, k=k)
