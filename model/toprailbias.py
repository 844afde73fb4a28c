"""toprailbias current model."""

from dataclasses import dataclass, field
import math

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Nagata mirror as drawn
M1_UNITS = 16
BRANCH_UNITS = (1, 1, 4, 5)             # B1..B4
TAP_UNITS = (8, 11, 24, 31)             # chain units from refa to each tap
CASC_UNITS = 15                         # R_c, chain units from casc to refa

# Summing mirror, trim mirror and legs as drawn
DIODE_UNITS = 5
SHARE_UNITS = 4                         # 0.8 of the sum to is
FEED_UNITS = 29                         # 5.8 of the sum to the ctat diode
COPY_UNITS = 29                         # 5.8 of the sum to is
KNEE_UNITS = 1                          # 0.2 of the sum to bias-good
TRIM_FIXED = 28
TRIM_UNIT_COUNT = 43
UNTRIMMED_CODE = 14

RAIL_SOURCE = 10.0                      # ohm, from the bench harness

# Drawn resistor units
CHAIN_LENGTH = 1.715                    # 1p41 body, um
INPUT_LENGTH = 67.945                   # 1p41 body of each R_IN unit, um
INPUT_UNITS = 8
RV_LENGTH = 42.41                       # 0p69 body of each R_V unit, um
RV_UNITS = 10
BODY_EXTENSION = 0.247                  # kit's added body length, um

# The kit draws each head 0.1558 um wider than the body, which is 1 nm under w, so a 0p69 head
# has this many times the resistance of a 1p41 head
RV_HEAD_RATIO = (1.41 + 0.1548) / (0.69 + 0.1548)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    """Sizes of the core that the model solves; the default is the drawn core."""

    taps: tuple = TAP_UNITS             # chain units from refa to each tap
    branches: tuple = BRANCH_UNITS      # B1..B4 units
    m1: int = M1_UNITS
    cascode: int = CASC_UNITS           # R_c in chain units
    input_length: float = INPUT_LENGTH  # body of each R_IN unit, um
    rv_length: float = RV_LENGTH        # body of each R_V unit, um
    share: int = SHARE_UNITS            # summing mirror units
    feed: int = FEED_UNITS
    copy: int = COPY_UNITS

    def __post_init__(self):
        if len(self.taps) != 4 or len(self.branches) != 4:
            raise ModelError("a design needs four taps and four branch counts")
        if any(step <= 0 for step in np.diff((0,) + tuple(self.taps))):
            raise ModelError(f"taps {self.taps} must rise from refa")
        counts = tuple(self.branches) + (self.m1, self.cascode, self.share, self.feed,
                                         self.copy)
        if any(count < 1 for count in counts) or min(self.input_length, self.rv_length) <= 0:
            raise ModelError(f"design {self} has a count below one or a length not positive")


DRAWN = Design()


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def trim_gain(code):
    """Ideal trim mirror gain (28 + c)/43."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise ModelError(f"trim code {code!r} is outside 0..31")
    return (TRIM_FIXED + code) / TRIM_UNIT_COUNT


# Device laws

def ekv_interpolation(v):
    """ln^2(1 + e^(v/2)), the EKV weak-to-strong inversion function."""
    v = np.asarray(v, dtype=float)
    return np.logaddexp(0.0, v / 2) ** 2


def ekv_current(vg, vs, vd, spec, vt0, slope, lam, ut, theta=0.0):
    """EKV drain current, bulk-referenced, with channel-length modulation and mobility reduction."""
    pinch = (np.asarray(vg, dtype=float) - vt0) / slope
    forward = ekv_interpolation((pinch - vs) / ut)
    reverse = ekv_interpolation((pinch - vd) / ut)
    overdrive = np.maximum(slope * (pinch - vs), 0.0)
    return (spec * (forward - reverse) * (1 + lam * np.maximum(vd - vs, 0.0))
            / (1 + theta * overdrive))


@dataclass
class DeviceLaw:
    """Drain current against gate and a second terminal voltage.

    The EKV core (spec current, VT0, slope factor, lambda, mobility
    reduction theta) is fitted to the block sweep over weak and strong
    inversion. Its residual, as log current,
    is kept as a spline on the sweep grid so that the law follows the kit's
    model to well under 0.1%, which the nagata branches need, because a
    branch in weak inversion turns a millivolt of error in V_refa into 3% of
    its current.
    """

    ut: float
    spec: float
    vt0: float
    slope: float
    lam: float
    theta: float = 0.0
    second: str = "vds"                 # "vds" with the source grounded, or "vs"
    drain: float = 0.0                  # fixed drain when second is "vs"
    residual: object = None             # spline of log(I/I_ekv) or None
    core_error: float = 0.0             # rms log error of the EKV core alone
    gate_range: tuple = (-np.inf, np.inf)
    second_range: tuple = (-np.inf, np.inf)

    def core(self, vg, second):
        if self.second == "vds":
            return ekv_current(vg, 0.0, second, self.spec, self.vt0, self.slope, self.lam,
                               self.ut, self.theta)
        return ekv_current(vg, second, self.drain, self.spec, self.vt0, self.slope, self.lam,
                           self.ut, self.theta)

    def current(self, vg, second, offset=0.0):
        """Drain current; offset is a threshold shift of this one device."""
        vg = np.asarray(vg, dtype=float) - offset
        second = np.asarray(second, dtype=float)
        current = self.core(vg, second)
        if self.residual is not None:
            gate = np.clip(vg, *self.gate_range)
            other = np.clip(second, *self.second_range)
            current = current * np.exp(self.residual.ev(gate, other))
        return current


def square_law(k, vt, lam=0.0):
    """A square-law device I = K (VGS - VT)^2 (1 + lambda VDS), for tests and hand checks."""

    class SquareLaw:
        def current(self, vg, vds, offset=0.0):
            overdrive = np.maximum(np.asarray(vg, dtype=float) - offset - vt, 0.0)
            return k * overdrive ** 2 * (1 + lam * np.asarray(vds, dtype=float))

    return SquareLaw()


def fit_law(gate, second, current, temp, kind="vds", drain=0.0, floor=1e-12, fit_floor=1e-10):
    """Fit an EKV core to a swept current surface [gate, second] and keep its residual."""
    gate = np.asarray(gate, dtype=float)
    second = np.asarray(second, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != (gate.size, second.size):
        raise ModelError(f"current surface has shape {current.shape}, expected "
                         f"{(gate.size, second.size)}")
    if not np.all(np.isfinite(current)):
        raise ModelError("current surface holds NaN or infinite values")
    ut = thermal_voltage(temp)
    gates, others = np.meshgrid(gate, second, indexing="ij")
    used = current > fit_floor
    if used.sum() < 20:
        raise ModelError("current surface has fewer than 20 points above the fit floor")

    # Fit in log current so weak inversion weighs as much as strong
    def residual(parameters):
        spec, vt0, slope, lam, theta = math.exp(parameters[0]), *parameters[1:]
        if kind == "vds":
            model = ekv_current(gates[used], 0.0, others[used], spec, vt0, slope, lam, ut, theta)
        else:
            model = ekv_current(gates[used], others[used], drain, spec, vt0, slope, lam, ut,
                                theta)
        return np.log(np.maximum(model, 1e-30)) - np.log(current[used])

    start = [math.log(1e-7), 0.8, 1.3, 0.02, 0.5]
    fit = least_squares(residual, start, bounds=([math.log(1e-12), -0.5, 1.0, -0.5, 0.0],
                                                 [math.log(1e-3), 2.5, 3.0, 1.0, 10.0]))
    spec, vt0, slope, lam, theta = math.exp(fit.x[0]), *fit.x[1:]
    law = DeviceLaw(ut=ut, spec=spec, vt0=vt0, slope=slope, lam=lam, theta=theta, second=kind,
                    drain=drain)
    law.core_error = float(np.sqrt(np.mean(residual(fit.x) ** 2)))

    # Keep the residual where the device conducts
    floor_current = np.maximum(current, floor)
    ratio = np.log(floor_current) - np.log(np.maximum(law.core(gates, others), 1e-30))
    law.residual = RectBivariateSpline(gate, second, ratio, kx=3, ky=3, s=0)
    law.gate_range = (gate[0], gate[-1])
    law.second_range = (second[0], second[-1])
    return law


# Stage tables

@dataclass
class Stage:
    """Output over input of one mirror stage against its input and output voltage.

    ratio is the drawn unit ratio; error holds the simulated gain over the
    drawn one, so its slope along the output axis is the stage's output
    conductance (with the cascode's impact current) and its offset the
    stage's systematic error.
    """

    ratio: float
    error: object                       # spline of gain/ratio over [input, output]
    input_range: tuple
    output_range: tuple

    def gain(self, current, voltage):
        current = float(np.clip(current, *self.input_range))
        voltage = float(np.clip(voltage, *self.output_range))
        return self.ratio * float(self.error.ev(current, voltage))

    def conductance(self, current, voltage, step=0.05):
        """Output current change per volt at the output, as a share of the output."""
        high = self.gain(current, voltage + step)
        low = self.gain(current, voltage - step)
        return (high - low) / (2 * step) / self.gain(current, voltage)


def stage(inputs, outputs, output_current, ratio):
    """Stage from a swept output current [input, output voltage] at drawn ratio."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    output_current = np.asarray(output_current, dtype=float)
    if output_current.shape != (inputs.size, outputs.size):
        raise ModelError(f"stage table has shape {output_current.shape}, expected "
                         f"{(inputs.size, outputs.size)}")
    order = np.argsort(outputs)
    error = output_current[:, order] / (inputs[:, None] * ratio)
    if not np.all(np.isfinite(error)) or np.any(error <= 0):
        raise ModelError("stage table has a gain that is not positive")
    spline = RectBivariateSpline(inputs, outputs[order], error, kx=3, ky=3, s=0)
    return Stage(ratio=ratio, error=spline, input_range=(inputs[0], inputs[-1]),
                 output_range=(outputs[order][0], outputs[order][-1]))


@dataclass
class Curve:
    """A monotonic one-port characteristic y(x) and its inverse."""

    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        self.x = np.asarray(self.x, dtype=float)
        self.y = np.asarray(self.y, dtype=float)
        steps = np.diff(self.y)
        if self.x.size < 3 or self.x.shape != self.y.shape:
            raise ModelError("characteristic needs three or more matching points")
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise ModelError("characteristic is not monotonic")

    def __call__(self, x):
        return float(np.interp(x, self.x, self.y))

    def inverse(self, y):
        if self.y[-1] < self.y[0]:
            return float(np.interp(y, self.y[::-1], self.x[::-1]))
        return float(np.interp(y, self.y, self.x))

    def log_slope(self, x, step=None):
        """d(ln x)/dy, which is gm/I where x is a current and y its gate voltage."""
        step = step or 0.02 * x
        rise = self(x + step) - self(x - step)
        return abs(2 * step / rise) / x


# Parameters at one temperature

@dataclass
class Parameters:
    """Every fitted parameter of the model at one corner and temperature."""

    temp: float
    unit: object                # W=1 L=4 nagata unit, I(VGS, VDS)
    cascode: object             # nagata cascode, I(VG, VS)
    ctat: object                # ctat diode and mirror device, I(VGS, VDS)
    r_unit: float               # chain unit, ohm
    r_in: float                 # R_IN, ohm
    r_v: float                  # R_V, ohm
    copies: dict                # summing mirror stages by copy name, on (S, VSD)
    pmos_gate: object           # summing diode VSG against S
    trim: object                # trim stage at the untrimmed code, on (I_is, V_itrim)
    trim_input: object          # trim input voltage V_is against I_is
    trim_gate: object           # trim mirror gate against I_is
    legs: object                # leg stage, on (I_trim, VSD)
    legs_drop: object           # rail minus V_itrim against I_trim
    legs_gate: object           # rail minus the legs' gate against I_trim
    load: object                # load diode voltage against its current
    head_share: float = 0.0     # share of a chain unit in its heads
    input_head_share: float = 0.0
    rv_head_share: float = 0.0
    input_per_length: float = 0.0   # body of one R_IN unit, ohm per um
    rv_per_length: float = 0.0      # body of one R_V unit, ohm per um


def parameters(block):
    """Fit the model's parameters from the block tables of one temperature."""
    from model import blocks as tables

    unit = fit_law(tables.UNIT_VGS, tables.UNIT_VDS, block.unit, block.temp)
    cascode = fit_law(tables.CASCODE_VG, tables.CASCODE_VS, block.cascode, block.temp,
                      kind="vs", drain=tables.CASCODE_DRAIN)
    ctat = fit_law(tables.CTAT_VGS, tables.CTAT_VDS, block.ctat, block.temp)

    # Copies on the source-drain voltage, since their bulk is the rail
    drop = tables.TEST_RAIL - tables.MIRROR_DRAIN
    copies = {name: stage(tables.MIRROR_SUM, drop, block.copies[name], units / DIODE_UNITS)
              for name, units in tables.COPIES.items()}
    pmos_gate = Curve(tables.MIRROR_SUM, tables.TEST_RAIL - block.mirror_gate)

    trim = stage(tables.TRIM_INPUT, tables.TRIM_OUTPUT, block.trim_out, trim_gain(block.code))
    legs = stage(tables.LEGS_INPUT, tables.TEST_RAIL - tables.LEGS_OUTPUT, block.legs_out, 1.0)

    # Split a 1p41 unit into heads and body from its two drawn lengths
    input_unit = block.input_unit / tables.INPUT_UNITS
    per_length = (input_unit - block.chain_unit) / (INPUT_LENGTH - CHAIN_LENGTH)
    head = block.chain_unit - per_length * (CHAIN_LENGTH + BODY_EXTENSION)

    # Split an R_V unit alike, its heads scaled from the 1p41 heads by width
    rv_unit = block.rv / RV_UNITS
    rv_per_length = (rv_unit - head * RV_HEAD_RATIO) / (RV_LENGTH + BODY_EXTENSION)

    return Parameters(
        temp=block.temp, unit=unit, cascode=cascode, ctat=ctat,
        r_unit=block.chain_unit, r_in=block.input_unit, r_v=block.rv,
        copies=copies, pmos_gate=pmos_gate, trim=trim,
        trim_input=Curve(tables.TRIM_INPUT, block.trim_is),
        trim_gate=Curve(tables.TRIM_INPUT, block.trim_gate),
        legs=legs, legs_drop=Curve(tables.LEGS_INPUT, tables.TEST_RAIL - block.legs_itrim),
        legs_gate=Curve(tables.LEGS_INPUT, tables.TEST_RAIL - block.legs_gate),
        load=Curve(tables.LOAD_CURRENT, block.load),
        head_share=head / block.chain_unit,
        input_head_share=head / input_unit,
        input_per_length=per_length,
        rv_per_length=rv_per_length,
    )


# Circuit equations

@dataclass
class Offsets:
    """Threshold shifts (V) and resistor errors (share) of single devices, for mismatch."""

    vt: dict = field(default_factory=dict)
    resistor: dict = field(default_factory=dict)

    def v(self, name):
        return self.vt.get(name, 0.0)

    def r(self, name):
        return 1.0 + self.resistor.get(name, 0.0)


NO_OFFSETS = Offsets()

# Chain groups between taps, in units: refa to tap1, tap1 to tap2, tap2 to tap3, tap3 to bottom
CHAIN_GROUPS = ("chain_a", "chain_b", "chain_d", "chain_e")


def input_resistance(p, design=DRAWN):
    """R_IN of eight units of the design's length."""
    return p.r_in + INPUT_UNITS * p.input_per_length * (design.input_length - INPUT_LENGTH)


def rv_resistance(p, design=DRAWN):
    """R_V of ten units of the design's length."""
    return p.r_v + RV_UNITS * p.rv_per_length * (design.rv_length - RV_LENGTH)


def tap_resistances(r_unit, offsets=NO_OFFSETS, taps=TAP_UNITS):
    """Cumulative chain resistance R_k from refa to each tap."""
    groups = np.diff((0,) + tuple(taps))
    cumulative, total = [], 0.0
    for name, units in zip(CHAIN_GROUPS, groups):
        total += units * r_unit * offsets.r(name)
        cumulative.append(total)
    return tuple(cumulative)


@dataclass
class Nagata:
    i_in: float
    v_refa: float
    v_drain: float
    branches: tuple
    total: float


def nagata(p, vdd, offsets=NO_OFFSETS, design=DRAWN):
    """I_IN through R_IN, then the branches at the taps under their cascode."""
    r_c = design.cascode * p.r_unit * offsets.r("casc")
    r_in = input_resistance(p, design) * offsets.r("r_in")
    taps = tap_resistances(p.r_unit, offsets, design.taps)
    r_chain = taps[-1]

    # I_IN = (vdd - V_refa)/(R_IN + R_c) must equal M1's units at V_refa over the chain
    def i_in(v_refa):
        return (vdd - v_refa) / (r_in + r_c)

    def m1_error(v_refa):
        current = i_in(v_refa)
        v_bottom = v_refa - r_chain * current
        return design.m1 * p.unit.current(v_refa, v_bottom, offsets.v("M1")) - current

    v_refa = brentq(m1_error, 0.05, vdd - 1e-6, xtol=1e-9)
    current = i_in(v_refa)
    v_casc = v_refa + r_c * current

    # Branch k: its unit count at gate V_refa - R_k*I_IN
    gates = [v_refa - r_k * current for r_k in taps]

    def branches(v_drain):
        return [units * p.unit.current(gate, v_drain, offsets.v(f"B{index + 1}"))
                for index, (units, gate) in enumerate(zip(design.branches, gates))]

    # The cascode carries the sum, which sets the shared drain
    def drain_error(v_drain):
        return p.cascode.current(v_casc, v_drain, offsets.v("Mcas")) - sum(branches(v_drain))

    v_drain = brentq(drain_error, 1e-4, v_casc, xtol=1e-9)
    shares = branches(v_drain)
    return Nagata(i_in=current, v_refa=v_refa, v_drain=v_drain, branches=tuple(shares),
                  total=sum(shares))


@dataclass
class Point:
    """The model's solution at one rail and code."""

    vdd: float
    code: int
    nagata: Nagata
    feed: float
    v_feed: float
    ctat_sink: float
    share: float
    copy: float
    i_is: float
    v_is: float
    i_trim: float
    v_itrim: float
    output: float
    v_output: float

    @property
    def ctat(self):
        return self.copy - self.ctat_sink


def pmos_error(p, total, offsets, name):
    """Copy error from the threshold shifts of the summing diode and one copy."""
    gm_over_i = p.pmos_gate.log_slope(total)
    return 1 - gm_over_i * (offsets.v(name) - offsets.v("Md"))


def copy_scale(p, name, design=DRAWN):
    """The design's copy ratio over the ratio of the simulated copy."""
    return getattr(design, name) / DIODE_UNITS / p.copies[name].ratio


def solve(p, vdd, code=UNTRIMMED_CODE, offsets=NO_OFFSETS, design=DRAWN):
    """Solve the whole circuit at a rail and code."""
    core = nagata(p, vdd, offsets, design)
    total = core.total
    r_v = rv_resistance(p, design) * offsets.r("r_v")

    # Ctat diode: the feed splits into the diode and R_V
    feed_gain = p.copies["feed"]
    feed_scale = copy_scale(p, "feed", design)

    def feed_error(v_feed):
        feed = total * feed_gain.gain(total, vdd - v_feed) * feed_scale * pmos_error(
            p, total, offsets, "Mf")
        return feed - p.ctat.current(v_feed, v_feed, offsets.v("XD")) - v_feed / r_v

    v_feed = brentq(feed_error, 0.05, vdd - 0.05, xtol=1e-9)
    feed = total * feed_gain.gain(total, vdd - v_feed) * feed_scale * pmos_error(
        p, total, offsets, "Mf")

    # Node is: the share and the copy in, the ctat mirror and the trim input out
    share_scale = copy_scale(p, "share", design)
    copy_ratio = copy_scale(p, "copy", design)

    def node_currents(v_is):
        share = total * p.copies["share"].gain(total, vdd - v_is) * share_scale * pmos_error(
            p, total, offsets, "Mi")
        copy = total * p.copies["copy"].gain(total, vdd - v_is) * copy_ratio * pmos_error(
            p, total, offsets, "Mc")
        sink = p.ctat.current(v_feed, v_is, offsets.v("XM"))
        return share, copy, sink

    def is_error(v_is):
        share, copy, sink = node_currents(v_is)
        return share + copy - sink - p.trim_input.inverse(v_is)

    low, high = p.trim_input.y[0], p.trim_input.y[-1]
    if is_error(low) * is_error(high) > 0:
        raise ModelError(f"node is has no solution at {vdd:g} V inside the trim mirror's "
                         f"input table ({low:.3f} to {high:.3f} V)")
    v_is = brentq(is_error, low, high, xtol=1e-9)
    share, copy, sink = node_currents(v_is)
    i_is = p.trim_input.inverse(v_is)

    # Trim mirror: (28 + c)/43 of is, times the stage's own error at its output voltage
    trim_scale = trim_gain(code) / p.trim.ratio
    gm_trim = p.trim_gate.log_slope(i_is)
    trim_offset = 1 - gm_trim * (offsets.v("trim_out") - offsets.v("trim_in"))

    def trim_error(i_trim):
        v_itrim = vdd - p.legs_drop(i_trim)
        return i_is * p.trim.gain(i_is, v_itrim) * trim_scale * trim_offset - i_trim

    i_trim = brentq(trim_error, 0.05 * i_is, 3 * i_is, xtol=1e-15)
    v_itrim = vdd - p.legs_drop(i_trim)

    # Output leg into its load diode
    gm_legs = p.legs_gate.log_slope(i_trim)
    legs_offset = 1 - gm_legs * (offsets.v("leg") - offsets.v("legs_diode"))

    def output_error(output):
        return i_trim * p.legs.gain(i_trim, vdd - p.load(output)) * legs_offset - output

    output = brentq(output_error, 0.05 * i_trim, 3 * i_trim, xtol=1e-15)
    return Point(vdd=vdd, code=code, nagata=core, feed=feed, v_feed=v_feed, ctat_sink=sink,
                 share=share, copy=copy, i_is=i_is, v_is=v_is, i_trim=i_trim, v_itrim=v_itrim,
                 output=output, v_output=p.load(output))


def output(p, vdd, code=UNTRIMMED_CODE, offsets=NO_OFFSETS, design=DRAWN):
    return solve(p, vdd, code, offsets, design).output


def rail_sweep(p, rails, code=UNTRIMMED_CODE, design=DRAWN):
    return np.array([output(p, rail, code, design=design) for rail in rails])


def core_supply(p, point, design=DRAWN):
    """Rail current of the core: I_IN, the headroom replica, the summing diode and its copies."""
    core = point.nagata
    replica = p.unit.current(core.v_refa, core.v_refa)
    knee = core.total * KNEE_UNITS / DIODE_UNITS
    return core.i_in + replica + core.total + knee + point.share + point.feed + point.copy


def check_ranges(p, point, design=DRAWN):
    """ModelError when a device of the solution sits outside the block tables it was fitted on."""
    core = point.nagata
    taps = tap_resistances(p.r_unit, NO_OFFSETS, design.taps)
    v_casc = core.v_refa + design.cascode * p.r_unit * core.i_in
    gates = [core.v_refa] + [core.v_refa - r_k * core.i_in for r_k in taps]
    checks = [
        ("nagata unit gate", min(gates), max(gates), p.unit.gate_range),
        ("nagata unit drain", min(core.v_drain, gates[-1]), max(core.v_drain, gates[-1]),
         p.unit.second_range),
        ("cascode gate", v_casc, v_casc, p.cascode.gate_range),
        ("cascode source", core.v_drain, core.v_drain, p.cascode.second_range),
        ("ctat gate", point.v_feed, point.v_feed, p.ctat.gate_range),
        ("ctat drain", min(point.v_feed, point.v_is), max(point.v_feed, point.v_is),
         p.ctat.second_range),
        ("summing mirror sum", core.total, core.total, p.copies["feed"].input_range),
        ("summing mirror drop", point.vdd - max(point.v_feed, point.v_is),
         point.vdd - min(point.v_feed, point.v_is), p.copies["feed"].output_range),
        ("trim mirror input", point.i_is, point.i_is, p.trim.input_range),
        ("output legs input", point.i_trim, point.i_trim, p.legs.input_range),
    ]
    for name, low, high, (least, greatest) in checks:
        if low < least or high > greatest:
            raise ModelError(f"{name} runs from {low:.4g} to {high:.4g}, outside the table's "
                             f"{least:.4g} to {greatest:.4g} at {point.vdd:g} V")


def spread_pct(values):
    values = np.asarray(values, dtype=float)
    return (values.max() - values.min()) / values.mean() * 100


def box_drift_ppm(temps, values):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    return (values.max() - values.min()) / (values.mean() * (temps.max() - temps.min())) * 1e6


# Mismatch

# Kit matching coefficients: threshold sigma A/sqrt(W L) in V um, resistor body
# sigma B/sqrt(W L) and head sigma H/sqrt(W), all for one drawn device
NMOS_VT_MATCH = 8.2e-3
PMOS_VT_MATCH = 12.0e-3
BODY_MATCH = 2.06e-2
HEAD_MATCH = 6.3e-2


def vt_sigma(match, width, length, units):
    return match / math.sqrt(width * length * units)


def resistor_sigma(width, length, units, head_share):
    """Relative sigma of a series string of equal units."""
    body = BODY_MATCH / math.sqrt(width * length) * (1 - head_share)
    head = HEAD_MATCH / math.sqrt(width) * head_share
    return math.hypot(body, head) / math.sqrt(units)


def mismatch_devices(p, code=UNTRIMMED_CODE, design=DRAWN):
    """One-sigma threshold shift or resistor error of every matched device group."""
    on_units = TRIM_FIXED + code

    # Heads keep their value, so their share goes as one over the resistor
    input_heads = p.input_head_share * (p.r_in / input_resistance(p, design))
    rv_heads = 0.02 * (p.r_v / rv_resistance(p, design))
    devices = {
        "M1": ("vt", vt_sigma(NMOS_VT_MATCH, 1, 4, design.m1)),
        "Mcas": ("vt", vt_sigma(NMOS_VT_MATCH, 10, 1, 1)),
        "XD": ("vt", vt_sigma(NMOS_VT_MATCH, 6.75, 4, 8)),
        "XM": ("vt", vt_sigma(NMOS_VT_MATCH, 6.75, 4, 8)),
        "Md": ("vt", vt_sigma(PMOS_VT_MATCH, 1, 8, DIODE_UNITS)),
        "Mi": ("vt", vt_sigma(PMOS_VT_MATCH, 1, 8, design.share)),
        "Mf": ("vt", vt_sigma(PMOS_VT_MATCH, 1, 8, design.feed)),
        "Mc": ("vt", vt_sigma(PMOS_VT_MATCH, 1, 8, design.copy)),
        "trim_in": ("vt", vt_sigma(NMOS_VT_MATCH, 2, 4, TRIM_UNIT_COUNT)),
        "trim_out": ("vt", vt_sigma(NMOS_VT_MATCH, 2, 4, on_units)),
        "legs_diode": ("vt", vt_sigma(PMOS_VT_MATCH, 4, 8, 10)),
        "leg": ("vt", vt_sigma(PMOS_VT_MATCH, 4, 8, 10)),
        "r_in": ("r", resistor_sigma(1.41, design.input_length, INPUT_UNITS, input_heads)),
        "casc": ("r", resistor_sigma(1.41, CHAIN_LENGTH, design.cascode, p.head_share)),
        "r_v": ("r", resistor_sigma(0.69, design.rv_length, RV_UNITS, rv_heads)),
    }
    for index, units in enumerate(design.branches):
        devices[f"B{index + 1}"] = ("vt", vt_sigma(NMOS_VT_MATCH, 1, 4, units))
    for name, units in zip(CHAIN_GROUPS, np.diff((0,) + tuple(design.taps))):
        devices[name] = ("r", resistor_sigma(1.41, 1.715, int(units), p.head_share))
    return devices


def mismatch(p, vdd, code=UNTRIMMED_CODE, design=DRAWN):
    """One-sigma output error (share) and each group's part, by central differences."""
    nominal = output(p, vdd, code, design=design)
    parts = {}
    for name, (kind, sigma) in mismatch_devices(p, code, design).items():
        def shifted(sign):
            offsets = Offsets(vt={name: sign * sigma}) if kind == "vt" else \
                Offsets(resistor={name: sign * sigma})
            return output(p, vdd, code, offsets, design)
        parts[name] = (shifted(1) - shifted(-1)) / (2 * nominal)
    total = math.sqrt(sum(part ** 2 for part in parts.values()))
    return total, parts


# Trim

def trim(p, vdd, target=5.0e-6, design=DRAWN):
    """The code whose output is nearest the target, as the bench's search would choose."""
    from toprailbias.trim import search

    result = search(lambda code: [output(p, vdd, code, design=design) * 1e6],
                    target=target * 1e6)
    return result.code
