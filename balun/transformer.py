# ----------------------------------------------------------------------------
# transformer.py   lossy transformer extraction and conjugate matching
# ----------------------------------------------------------------------------
#
# Equation numbers follow Trinh and Park, "Theory and Design of Impedance
# Matching Network Utilizing a Lossy On-Chip Transformer".

import math
import os
import re
import warnings
from dataclasses import dataclass

import numpy as np


class BalunError(ValueError):
    pass


# ---- checks of the inputs ------------------------------------------------------

FREQ_MIN = 1e6      # Hz
FREQ_MAX = 100e9    # Hz


def number(name, value):
    """value as a finite float, or BalunError naming it."""
    if isinstance(value, (bool, np.bool_, str, bytes)):
        raise BalunError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BalunError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise BalunError(f"{name} must be a finite number, got {value}")
    return value


def check_frequency(freq):
    """freq in Hz as a float, refused outside 1 MHz to 100 GHz."""
    freq = number("frequency", freq)
    if not FREQ_MIN <= freq <= FREQ_MAX:
        raise BalunError(f"frequency {freq:g} Hz lies outside 1 MHz to 100 GHz; "
                         f"give it in Hz, for example 2.44e9")
    return freq


def check_positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise BalunError(f"{name} must be positive, got {value:g}")
    return value


def check_coupling(k):
    k = number("coupling k", k)
    if not 0 < k < 1:
        raise BalunError(f"coupling k must lie between 0 and 1 (both excluded), got {k:g}")
    return k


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
            try:
                if isinstance(value, (str, bytes)):
                    raise TypeError
                finite = math.isfinite(value)
            except TypeError:
                raise BalunError(f"{name} must be a number, got {value!r}") from None
            if not finite:
                raise BalunError(f"{name} is not a finite number ({value})")
        check_frequency(self.freq)
        if self.r1 <= 0 or self.r2 <= 0:
            raise BalunError(f"winding resistance must be positive, got R1 {self.r1:g} ohm, R2 {self.r2:g} ohm")
        if self.l1 <= 0 or self.l2 <= 0:
            raise BalunError(f"winding inductance must be positive, got L1 {self.l1:g} H, L2 {self.l2:g} H")
        if not 0 < self.k < 1:
            raise BalunError(f"coupling must lie between 0 and 1, got k {self.k:g}")
        # very large or very small values overflow the figures: refuse them here
        # rather than print inf or nan
        try:
            with np.errstate(all="ignore"):
                figures = self.figures()
        except (OverflowError, ZeroDivisionError, ValueError):
            figures = {"": math.nan}
        if not all(math.isfinite(value) for value in figures.values()):
            raise BalunError(f"the figures overflow for R1 {self.r1:g} ohm, L1 {self.l1:g} H, "
                             f"R2 {self.r2:g} ohm, L2 {self.l2:g} H, k {self.k:g} "
                             f"at {self.freq:g} Hz (Q1 {self.q1:g}, Q2 {self.q2:g})")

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
    freq = check_frequency(freq)
    reciprocity_tol = number("reciprocity tolerance", reciprocity_tol)
    if reciprocity_tol < 0:
        raise BalunError(f"reciprocity tolerance must not be negative, got {reciprocity_tol:g}")
    try:
        z = np.asarray(z, dtype=complex)
    except (TypeError, ValueError):
        raise BalunError("Z-parameters must be a 2x2 matrix of numbers") from None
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
    with np.errstate(all="ignore"):
        k = float(np.sqrt(product) / np.sqrt(z[0, 0].imag * z[1, 1].imag))

    return Transformer(freq=float(freq),
                       r1=float(z[0, 0].real), l1=float(z[0, 0].imag / omega),
                       r2=float(z[1, 1].real), l2=float(z[1, 1].imag / omega),
                       k=k)


UNITS = {"hz": "Hz", "khz": "kHz", "mhz": "MHz", "ghz": "GHz"}
PARAMETERS = {"s": "S", "y": "Y", "z": "Z", "g": "G", "h": "H"}
FORMATS = {"ri": "RI", "ma": "MA", "db": "DB"}
OPTION_FORM = "the option line reads '# <unit> <parameter> <format> R <ohm>', for example '# GHz Z RI R 1'"


def check_option_line(where, line):
    """Refuse an option line that scikit-rf would misread (it reads it by position)."""
    tokens = line[1:].lower().split()
    for position, (allowed, what) in enumerate(((UNITS, "frequency unit"),
                                                (PARAMETERS, "parameter"),
                                                (FORMATS, "format"))):
        if len(tokens) > position and tokens[position] not in allowed:
            raise BalunError(f"{where}: '{tokens[position]}' is not a {what} "
                             f"({', '.join(allowed.values())}); {OPTION_FORM}")
    if len(tokens) > 3 and tokens[3] != "r":
        raise BalunError(f"{where}: '{tokens[3]}' stands where R belongs; {OPTION_FORM}")
    if len(tokens) > 6:
        raise BalunError(f"{where}: the option line has {len(tokens) - 4} reference "
                         f"resistances, a two-port needs one or two; {OPTION_FORM}")
    for token in tokens[4:]:
        try:
            value = float(token)
        except ValueError:
            raise BalunError(f"{where}: the reference resistance '{token}' is not a number; "
                             f"{OPTION_FORM}") from None
        if not (math.isfinite(value) and value > 0):
            raise BalunError(f"{where}: the reference resistance must be positive, got {token}")


def keyword_value(where, line):
    """The integer after a Touchstone 2.0 keyword such as [Number of Ports]."""
    value = line.split("]", 1)[1].strip()
    try:
        return int(value)
    except ValueError:
        raise BalunError(f"{where}: {line.split(']')[0]}] must be followed by a whole number, "
                         f"got '{value}'") from None


def check_touchstone(path, lines, version2):
    """Refuse a two-port Touchstone file whose lines scikit-rf would misread.

    One option line, then one data line per frequency (the frequency and the
    four complex values, nine numbers; seven with an Upper or Lower matrix
    format), frequencies rising. Noise parameter lines of five numbers may
    follow. Each refusal reads 'cannot read PATH: ...'.
    """
    failed = f"cannot read {path}"
    option_seen = False
    section = None if version2 else "network"
    per_line = 9
    ports = None           # [Number of Ports]
    counted = None         # [Number of Frequencies]
    last = None            # frequency of the last network data line
    records = 0
    for line_number, raw in enumerate(lines, 1):
        line = raw.partition("!")[0].strip()
        if not line:
            continue
        where = f"{failed}: line {line_number}"
        if line.startswith("#"):
            if not option_seen:
                if records:
                    raise BalunError(f"{where}: the option line must come before the data")
                check_option_line(where, line)
                option_seen = True
            continue           # later option lines are ignored, as the standard says
        if line.startswith("["):
            if not version2:
                raise BalunError(f"{where}: keyword {line.split(']')[0]}] in a file "
                                 f"without [Version] 2.0")
            keyword = line.split("]")[0].lower() + "]"
            if keyword == "[number of ports]":
                ports = keyword_value(where, line)
                if ports != 2:
                    raise BalunError(f"{path} has {ports} ports, need 2")
            elif keyword == "[matrix format]":
                form = line.split("]", 1)[1].split()
                form = form[0].lower() if form else ""
                if form not in ("full", "upper", "lower"):
                    raise BalunError(f"{where}: [Matrix Format] must be Full, Upper or Lower")
                per_line = 9 if form == "full" else 7
            elif keyword == "[number of frequencies]":
                counted = keyword_value(where, line)
            elif keyword == "[network data]":
                if ports is None:
                    raise BalunError(f"{where}: [Network Data] comes before [Number of Ports]")
                section = "network"
            elif keyword == "[noise data]":
                section = "noise"
            elif keyword == "[end]":
                section = "end"
            elif section in ("network", "noise"):
                raise BalunError(f"{where}: keyword {keyword[:-1]}] inside the data")
            continue
        if section is None or section == "end":
            continue           # [Reference] values and the like, or text after [End]

        values = []
        for token in line.split():
            try:
                values.append(float(token))
            except ValueError:
                raise BalunError(f"{where}: '{token}' is not a number") from None
        if not math.isfinite(values[0]):
            raise BalunError(f"{where}: the frequency {line.split()[0]} is not a finite number")
        if values[0] < 0:
            raise BalunError(f"{where}: the frequency {line.split()[0]} is negative")
        if (section == "network" and not version2 and last is not None
                and values[0] < last and len(values) == 5):
            section = "noise"  # Touchstone 1: noise data start below the last frequency
        if section == "noise":
            if len(values) != 5:
                raise BalunError(f"{where} holds {len(values)} numbers, a noise parameter line "
                                 f"needs 5 (frequency, NF_min, |Gamma_opt|, angle, R_n)")
            continue
        if len(values) != per_line:
            complex_values = "four" if per_line == 9 else "three"
            raise BalunError(f"{where} holds {len(values)} numbers, a two-port data line needs "
                             f"{per_line} (the frequency and {complex_values} complex values)")
        if last is not None and values[0] <= last:
            raise BalunError(f"{where}: the frequency {line.split()[0]} does not rise above "
                             f"the {last:g} of the line before")
        last = values[0]
        records += 1
    if not records:
        raise BalunError(f"{failed}: the file holds no data lines")
    if counted is not None and counted != records:
        raise BalunError(f"{failed}: [Number of Frequencies] is {counted}, "
                         f"but the file holds {records} data lines")


def read_touchstone(path, freq):
    """Z matrix of a two-port Touchstone file at freq (linear between points)."""
    freq = check_frequency(freq)
    try:
        path = os.fspath(path)
    except TypeError:
        raise BalunError(f"need the name of a Touchstone file, got {path!r}") from None
    if os.path.isdir(path):
        raise BalunError(f"{path} is a folder, need a Touchstone file")
    if not os.path.isfile(path):
        raise BalunError(f"no such file: {path}")
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise BalunError(f"cannot read {path}: {error.strerror}") from None
    if not content.strip():
        raise BalunError(f"cannot read {path}: the file is empty")
    if b"\0" in content:
        raise BalunError(f"cannot read {path}: it is not a text file")
    lines = content.decode("latin-1").splitlines()

    version2 = any(re.match(r"\s*\[version\]", line, re.IGNORECASE) for line in lines)
    if not version2:
        match = re.search(r"\.([ghsyz])(\d+)p$", path, re.IGNORECASE)
        if not match:
            raise BalunError(f"cannot read {path}: the name must end in .s2p, .y2p or .z2p "
                             f"(or the file must begin with [Version] 2.0)")
        if int(match.group(2)) != 2:
            raise BalunError(f"{path} has {int(match.group(2))} ports, need 2")
    check_touchstone(path, lines, version2)

    import skrf
    try:
        with warnings.catch_warnings(), np.errstate(all="ignore"):
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        # check_touchstone refuses every garbled file known to the tests before this
        if any(re.match(r"\s*!\s*(gamma|port impedance)", line, re.IGNORECASE) for line in lines):
            raise BalunError(f"cannot read {path}: its HFSS '! Port Impedance' or '! Gamma' "
                             f"comments do not hold one complex value per port and frequency") from None
        detail = str(error).replace("\n", " ").strip()
        raise BalunError(f"cannot read {path} as a two-port Touchstone file "
                         f"(scikit-rf: {detail})") from None

    if network.nports != 2:
        raise BalunError(f"{path} has {network.nports} ports, need 2")
    frequencies = np.asarray(network.f, dtype=float)
    if len(frequencies) == 0:
        raise BalunError(f"cannot read {path}: the file holds no data lines")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(network.s))):
        raise BalunError(f"{path} holds NaN or infinite values")
    if frequencies[0] < 0 or np.any(np.diff(frequencies) <= 0):
        raise BalunError(f"cannot read {path}: the frequencies must rise from one data line to the next")
    try:
        with warnings.catch_warnings(), np.errstate(all="ignore"):
            warnings.simplefilter("ignore")
            z = np.asarray(network.z, dtype=complex)
    except Exception:
        raise BalunError(f"cannot convert {path} to Z-parameters") from None

    nearest = int(np.argmin(np.abs(frequencies - freq)))
    if abs(frequencies[nearest] - freq) <= 1e-9 * freq:
        used = [nearest]
    elif len(frequencies) == 1:
        raise BalunError(f"{freq:g} Hz lies outside the data of {path}, which hold "
                         f"{frequencies[0]:g} Hz only")
    elif not frequencies[0] <= freq <= frequencies[-1]:
        raise BalunError(f"{freq:g} Hz lies outside the data of {path} "
                         f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    else:
        above = int(np.searchsorted(frequencies, freq))
        used = [above - 1, above]
    if not np.all(np.isfinite(z[used])):
        raise BalunError(f"{path} has no finite Z-parameters at {freq:g} Hz "
                         f"(an open circuit in S or Y?)")
    if len(used) == 1:
        return z[nearest]
    matrix = np.empty((2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            matrix[row, column] = (np.interp(freq, frequencies, z[:, row, column].real)
                                   + 1j * np.interp(freq, frequencies, z[:, row, column].imag))
    return matrix


# ---- design for a given load --------------------------------------------------

def secondary_for_load(k, q1, q2, r_load, freq):
    """L2 that makes R_Lopt of eq. 18 equal to r_load, at fixed Q2."""
    k = check_coupling(k)
    q1 = check_positive("q1", q1)
    q2 = check_positive("q2", q2)
    r_load = check_positive("r_load", r_load)
    freq = check_frequency(freq)
    with np.errstate(all="ignore"):
        merit = np.float64(k) ** 2 * q1 * q2
        ratio = np.sqrt(1 + merit) * (1 + np.float64(q2) ** 2 / (1 + merit))
        l2 = float(r_load / ratio * q2 / (2 * math.pi * freq))
    if not (math.isfinite(l2) and l2 > 0):
        raise BalunError(f"no secondary fits: L2 comes out as {l2:g} H for k {k:g}, "
                         f"Q1 {q1:g}, Q2 {q2:g}, {r_load:g} ohm")
    return l2


def design(k, q1, q2, r_load, freq, l1):
    """Transformer with primary l1 whose optimum load is r_load."""
    k = check_coupling(k)
    q1 = check_positive("q1", q1)
    q2 = check_positive("q2", q2)
    r_load = check_positive("r_load", r_load)
    freq = check_frequency(freq)
    l1 = check_positive("l1", l1)
    omega = 2 * math.pi * freq
    l2 = secondary_for_load(k, q1, q2, r_load, freq)
    return Transformer(freq=freq, r1=omega * l1 / q1, l1=l1, r2=omega * l2 / q2, l2=l2, k=k)
