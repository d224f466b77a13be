# ============================================================================
# parameters.py   Parameter set of the model at one corner
# ============================================================================

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# Bandwidth settings (BW1 BW0) and the share of IREF in every tree output
BANDWIDTHS = {
    "00": 0.25,
    "01": 0.5,
    "10": 1.0,
    "11": 2.0,
}
SIGNOFF_BANDWIDTH = "10"

# Largest distance of a tree output from IREF times the setting's share.
# The tree holds its ratios to well under 1 %, and neighbouring settings lie
# a factor of 2 apart.
BIAS_RATIO_TOLERANCE = 0.05


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    frequency_hz:     np.ndarray
    input_v2_per_hz:  np.ndarray
    white_v2_per_hz:  float
    flicker_v2:       float

    def density(self, frequency_hz):
        """Input-referred density, log-log between the simulated points and
        S(f) = Sw + Kf / f outside them."""
        frequency = np.asarray(frequency_hz, dtype=float)
        fitted = self.white_v2_per_hz + self.flicker_v2 / frequency
        inside = (frequency >= self.frequency_hz[0]) & (frequency <= self.frequency_hz[-1])
        table = np.exp(np.interp(np.log(np.clip(frequency, self.frequency_hz[0], self.frequency_hz[-1])),
                                 np.log(self.frequency_hz), np.log(self.input_v2_per_hz)))
        return np.where(inside, table, fitted)


@dataclass(frozen=True)
class Curve:
    x: np.ndarray
    y: np.ndarray


@dataclass(frozen=True)
class Surface:
    """Core current over the input common mode (rows) and the differential
    input (columns), output held at each level."""
    levels_v:   np.ndarray
    offsets_v:  np.ndarray
    current_a:  np.ndarray


@dataclass(frozen=True)
class Cell:
    gm_s:      float
    gout_s:    float
    itail_a:   float
    slope_n:   float
    offset_v:  float
    transfer:  Curve
    gm_cm:     Curve
    idle:      Curve     # zero-input output current over the levels
    steered:   Curve     # fully steered tail over the levels
    noise:     Noise


@dataclass(frozen=True)
class Core:
    gm_s:      float
    gout_s:    float
    cin_f:     float
    cout_f:    float
    delay_s:   float     # phase lag of Gm at 100 Hz, as a delay
    offset_v:  float
    transfer:  Curve
    gm_cm:     Curve
    surface:   Surface
    noise:     Noise


@dataclass(frozen=True)
class Parameters:
    corner:           str
    process:          str
    vdd_v:            float
    temp_c:           float
    vcm_v:            float
    bandwidth:        str
    iref_a:           float
    ib_a:             np.ndarray
    ibuf_a:           float
    unit_pair_50:     Cell
    unit_pair_200:    Cell
    main_ota:         Cell
    transconductor:   Core
    buffer_gain:      float
    buffer_follower:  Curve
    buffer_noise:     Noise
    c1_f:             float
    c2_f:             float
    tables:           dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def thermal_voltage_v(self):
        return BOLTZMANN * (self.temp_c + 273.15) / CHARGE

    @property
    def bandwidth_ratio(self):
        return BANDWIDTHS[self.bandwidth]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

class Section:
    """One table of the parameter file, read with its dotted path for errors."""

    def __init__(self, data, path=""):
        if not isinstance(data, dict):
            raise ValueError(f"{path or 'parameter set'} is not a table")
        self.data = data
        self.path = path

    def name(self, key):
        return f"{self.path}.{key}" if self.path else key

    def raw(self, key):
        if key not in self.data:
            raise ValueError(f"parameter set lacks {self.name(key)}")
        return self.data[key]

    def section(self, key):
        return Section(self.raw(key), self.name(key))

    def text(self, key):
        value = self.raw(key)
        if not isinstance(value, str) or not value:
            raise ValueError(f"{self.name(key)} is not a name")
        return value

    def number(self, key, sign=None):
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{self.name(key)} is not a number")
        return float(checked(np.array([float(value)]), self.name(key), sign)[0])

    def array(self, key, sign=None, rising=False):
        value = self.raw(key)
        if not isinstance(value, list) or len(value) < 2:
            raise ValueError(f"{self.name(key)} is not a list of at least two numbers")
        if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
            raise ValueError(f"{self.name(key)} holds an item that is not a number")
        array = checked(np.array(value, dtype=float), self.name(key), sign)
        if rising and np.any(np.diff(array) <= 0):
            raise ValueError(f"{self.name(key)} does not rise strictly")
        return array

    def curve(self, x_key, y_key, y_sign=None):
        x = self.array(x_key, rising=True)
        y = self.array(y_key, sign=y_sign)
        if len(x) != len(y):
            raise ValueError(f"{self.name(x_key)} and {self.name(y_key)} differ in length")
        return Curve(x, y)


def checked(values, name, sign):
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite")
    if sign == "positive" and np.any(values <= 0):
        raise ValueError(f"{name} must be positive")
    if sign == "nonnegative" and np.any(values < 0):
        raise ValueError(f"{name} must not be negative")
    return values


def read_noise(section):
    curve = section.curve("freq_hz", "input_v2_per_hz", y_sign="positive")
    if curve.x[0] <= 0:
        raise ValueError(f"{section.name('freq_hz')} must be positive")
    return Noise(curve.x, curve.y, section.number("white_v2_per_hz", "nonnegative"),
                 section.number("flicker_v2", "nonnegative"))


def read_gm_cm(section, vcm):
    curve = section.section("gm_cm").curve("vcm_v", "gm_s", y_sign="positive")
    if not curve.x[0] <= vcm <= curve.x[-1]:
        raise ValueError(f"{section.name('gm_cm')} does not reach VCM ({vcm} V)")
    return curve


def read_cell(section, vcm):
    levels = section.section("gm_cm")
    return Cell(
        gm_s=section.number("gm_s", "positive"),
        gout_s=section.number("gout_s", "nonnegative"),
        itail_a=section.number("itail_a", "positive"),
        slope_n=section.number("slope_n", "positive"),
        offset_v=section.number("offset_v"),
        transfer=section.section("transfer").curve("vd_v", "iout_a"),
        gm_cm=read_gm_cm(section, vcm),
        idle=levels.curve("vcm_v", "iout_a"),
        steered=levels.curve("vcm_v", "itail_a", y_sign="positive"),
        noise=read_noise(section.section("noise")))


def read_surface(section, vcm):
    levels = section.array("vcm_v", rising=True)
    offsets = section.array("vd_v", rising=True)
    name = section.name("iout_a")
    rows = section.raw("iout_a")
    if not isinstance(rows, list) or len(rows) != len(levels):
        raise ValueError(f"{name} does not hold one row a level")
    for index, row in enumerate(rows):
        if (not isinstance(row, list) or len(row) != len(offsets)
                or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in row)):
            raise ValueError(f"{name}[{index}] is not a row of {len(offsets)} numbers")
    current = checked(np.array(rows, dtype=float), name, None)
    if not (np.any(np.isclose(levels, vcm, atol=1e-6)) and np.any(np.isclose(offsets, 0.0, atol=1e-9))):
        raise ValueError(f"{section.path} lacks its point at VCM and zero input")
    return Surface(levels, offsets, current)


def read_follower(section):
    follower = section.section("follower").curve("vin_v", "vout_v")
    if np.any(np.diff(follower.y) < 0):
        raise ValueError(f"{section.name('follower')} falls")
    return follower


def read_bandwidth(section):
    value = section.text("bandwidth")
    if value not in BANDWIDTHS:
        raise ValueError(f"{section.name('bandwidth')} is '{value}', not one of {', '.join(BANDWIDTHS)}")
    return value


def check_tree(tree, bandwidth, iref, ib, ibuf):
    """Every tree output must carry IREF times the share of its setting, so
    that a parameter set made at another setting is refused."""
    share = BANDWIDTHS[bandwidth]
    for name, current in [(f"ib_a[{index}]", value) for index, value in enumerate(ib)] + [("ibuf_a", ibuf)]:
        ratio = current / iref
        if abs(ratio / share - 1) > BIAS_RATIO_TOLERANCE:
            raise ValueError(f"{tree.name(name)} is {ratio:.4g} of IREF, and BW = {bandwidth} "
                             f"gives {share:g}")


def load_parameters(source):
    """Parameter set of one corner and one bandwidth setting from
    parameters.json (a path) or its dict.  Raises ValueError naming the key
    on a missing key, a value that is not finite, a gm, capacitance or
    current that is not positive, or tree outputs that do not match the
    setting."""
    if isinstance(source, (str, Path)):
        try:
            data = json.loads(Path(source).read_text())
        except OSError as error:
            raise ValueError(f"cannot read {source}: {error}") from error
        except json.JSONDecodeError as error:
            raise ValueError(f"{source} is not JSON: {error}") from error
    else:
        data = source
    top = Section(data)
    vcm = top.number("vcm_v", "positive")

    bandwidth = read_bandwidth(top)
    tree = top.section("bias_tree")
    iref = tree.number("iref_a", "positive")
    ib = tree.array("ib_a", "positive")
    if len(ib) != 4:
        raise ValueError("bias_tree.ib_a must hold IB1 to IB4")
    ibuf = tree.number("ibuf_a", "positive")
    check_tree(tree, bandwidth, iref, ib, ibuf)

    core = top.section("transconductor")
    buffer = top.section("output_buffer")
    capacitors = top.section("capacitors")
    return Parameters(
        corner=top.text("corner"),
        process=top.text("process"),
        vdd_v=top.number("vdd_v", "positive"),
        temp_c=top.number("temp_c"),
        vcm_v=vcm,
        bandwidth=bandwidth,
        iref_a=iref,
        ib_a=ib,
        ibuf_a=ibuf,
        unit_pair_50=read_cell(top.section("unit_pair_50"), vcm),
        unit_pair_200=read_cell(top.section("unit_pair_200"), vcm),
        main_ota=read_cell(top.section("main_ota"), vcm),
        transconductor=Core(
            gm_s=core.number("gm_s", "positive"),
            gout_s=core.number("gout_s", "nonnegative"),
            cin_f=core.number("cin_f", "nonnegative"),
            cout_f=core.number("cout_f", "nonnegative"),
            delay_s=core.number("delay_s"),
            offset_v=core.number("offset_v"),
            transfer=core.section("transfer").curve("vd_v", "iout_a"),
            gm_cm=read_gm_cm(core, vcm),
            surface=read_surface(core.section("surface"), vcm),
            noise=read_noise(core.section("noise"))),
        buffer_gain=buffer.number("gain", "positive"),
        buffer_follower=read_follower(buffer),
        buffer_noise=read_noise(buffer.section("noise")),
        c1_f=capacitors.number("c1_f", "positive"),
        c2_f=capacitors.number("c2_f", "positive"))
