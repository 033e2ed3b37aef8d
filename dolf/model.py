"""Model of the filter: f0, Q, noise and THD against VTUNE and range.

Each MOSFET resistor is a long channel in triode. Its current is

    I(vd, vs) = (vd - vs) G(VG, (vd + vs) / 2, vd - vs)
    ln G = c0(VG, v) + c1(VG, v) vds^2 + c2(VG, v) vds^4 + c3(VG, v) vds^6

where the secant conductance G is the surface that the block simulation sweeps at the corner over gate voltage VG,
midpoint potential v and drain-source voltage vds. It is even in vds because the channel is symmetric. Its fall with v
at a fixed gate is the body effect (the body is on VSS), and it carries the corner's temperature and process. The
small-signal conductance is exp(c0), and the vds terms with the motion of v under the signal make the distortion.

The biquad is the multiple-feedback low-pass with R1, R2 and R3 of one resistor each, C1 at X, C2 from S to the
opposite output, each resistor a uniform RC line of its channel capacitance, and the op-amp's differential gain as
measured in its loop.
"""

from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import optimize
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline

from . import measure

BOLTZMANN = 1.380649e-23
NOISE_BAND = (1e3, 50e6)
TONE = 1e6
POSITIONS = 6  # R1, R2 and R3 in each half
OFF = 1e-12
CURVATURE_ORDER = 3


class ModelError(ValueError):
    pass


@dataclass
class Channel:
    """One range's resistor: ln G on a grid of gate voltage and midpoint potential, as a polynomial in vds^2."""
    gate: list
    potential: list
    coefficients: list  # [power of vds^2][gate][potential]
    largest: float = np.inf  # largest swept drain-source step

    def _surfaces(self):
        if not hasattr(self, "_splines"):
            self._splines = [RectBivariateSpline(self.gate, self.potential, np.asarray(c)) for c in self.coefficients]
        return self._splines

    def secant(self, vg, v, vds):
        vg, v, vds = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vg, v, vds)))
        # beyond the swept steps the secant holds its value at the largest, so the polynomial is never extrapolated
        square = np.minimum(vds * vds, self.largest ** 2)
        return np.exp(sum(spline.ev(vg, v) * square ** power for power, spline in enumerate(self._surfaces())))

    def conductance(self, vg, v):
        return self.secant(vg, v, 0.0)

    def current(self, vg, vd, vs):
        """Current from the vd terminal to the vs terminal."""
        vd, vs = np.asarray(vd, dtype=float), np.asarray(vs, dtype=float)
        return (vd - vs) * self.secant(vg, (vd + vs) / 2, vd - vs)


@dataclass
class LinearResistor:
    """A resistor whose conductance moves with nothing, for checking the biquad."""
    g: float

    def conductance(self, vg, v):
        return np.broadcast_to(self.g, np.broadcast(np.asarray(vg), np.asarray(v)).shape).astype(float)

    def current(self, vg, vd, vs):
        return self.g * (np.asarray(vd) - np.asarray(vs))


@dataclass
class OpAmp:
    """The op-amp's differential gain as measured in its loop (freq, real and imaginary part), and for the time domain
    the fit a0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)); its input capacitance per side, the offset of its output common
    mode from the input's, and its input-referred differential noise density white (V^2/Hz) times (1 + corner/f)."""
    a0: float
    w1: float
    wz: float
    w2: float
    cin: float = 0.0
    white: float = 0.0
    corner: float = 0.0
    offset: float = 0.0
    freq: list = field(default_factory=list)
    real: list = field(default_factory=list)
    imag: list = field(default_factory=list)

    def fitted(self, s):
        return self.a0 * (1 + s / self.wz) / ((1 + s / self.w1) * (1 + s / self.w2))

    def gain(self, s):
        if not self.freq:
            return self.fitted(s)
        where = np.log(np.abs(s) / (2 * np.pi))
        scale = np.log(self.freq)
        return np.interp(where, scale, self.real) + 1j * np.interp(where, scale, self.imag)

    def gbw_hz(self, at=10e6):
        """Gain-bandwidth product at the filter's frequencies."""
        return float(abs(self.gain(2j * np.pi * at)) * at)

    def noise(self, freq):
        return self.white * (1 + self.corner / np.asarray(freq))


@dataclass
class Array:
    """Capacitances of the resistor array against gate voltage: the whole channel of all positions, its coupling to
    the gate line, the line's own capacitance, and the gate feed resistance from VTUNE."""
    gate: list
    channel: list
    coupling: list
    line: list
    feed: list

    def at(self, vg):
        return {name: float(np.interp(vg, self.gate, getattr(self, name)))
                for name in ("channel", "coupling", "line", "feed")}


@dataclass
class Filter:
    low: object
    high: object
    arrays: dict
    c1: float
    c2: float
    opamp: OpAmp
    source: float = 0.0
    common: float = 0.6
    temp: float = 27.0
    fit_error_pct: dict = field(default_factory=dict)

    def channel(self, high):
        return self.high if high else self.low

    def potentials(self):
        """Channel potential of R1, R2 and R3 at dc. R3 carries no dc current, so X and S sit halfway between the
        input's common mode and the output's, which the common-mode loop holds offset by the op-amp's offset."""
        output = self.common + self.opamp.offset
        middle = (self.common + output) / 2
        return (self.common + middle) / 2, (middle + output) / 2, middle

    def conductances(self, vtune, high):
        return [float(self.channel(high).conductance(vtune, v)) for v in self.potentials()]

    def _lines(self, s, vtune, high):
        """y11 and y12 of R1, R2 and R3, each a uniform RC line."""
        c = self.arrays[high].at(vtune)["channel"] / POSITIONS if self.arrays else 0.0
        lines = []
        for g in self.conductances(vtune, high):
            if c == 0:
                lines.append((np.full_like(s, g), np.full_like(s, -g)))
                continue
            angle = np.sqrt(s * c / g)
            lines.append((g * angle / np.tanh(angle), -g * angle / np.sinh(angle)))
        return lines

    def _system(self, freq, vtune, high):
        """Nodal matrix of the half circuit over INP, X and S, with the output at -A times S."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        (a11, a12), (b11, b12), (c11, c12) = self._lines(s, vtune, high)
        a = self.opamp.gain(s)
        source = 1 / self.source if self.source > 0 else 1e6
        matrix = np.zeros((len(s), 3, 3), dtype=complex)
        matrix[:, 0, 0] = source + a11
        matrix[:, 0, 1] = a12
        matrix[:, 1, 0] = a12
        matrix[:, 1, 1] = a11 + b11 + c11 + s * self.c1
        matrix[:, 1, 2] = c12 - b12 * a
        matrix[:, 2, 1] = c12
        matrix[:, 2, 2] = c11 + s * self.c2 * (1 + a) + s * self.opamp.cin
        return matrix, a, source

    def response(self, freq, vtune, high):
        """Half-circuit gain from INP to the output that R2 and C2 reach (OUTN), -1 at dc. The differential gain
        from INP - INN to OUTP - OUTN is its negative."""
        matrix, a, source = self._system(freq, vtune, high)
        drive = np.zeros((len(a), 3), dtype=complex)
        drive[:, 0] = source
        nodes = np.linalg.solve(matrix, drive[..., None])[..., 0]
        return -a * nodes[:, 2]

    def _dc(self, vtune, high):
        return self.response([0.01], vtune, high)[0]

    def f3db(self, vtune, high):
        """3 dB below the dc gain."""
        freq = np.logspace(3, 9, 601)
        gain = np.abs(self.response(freq, vtune, high))
        level = abs(self._dc(vtune, high)) / np.sqrt(2)
        below = np.nonzero(gain < level)[0]
        if not len(below):
            raise ModelError("the model's response stays above -3 dB up to 1 GHz")
        upper = freq[below[0]]
        lower = freq[below[0] - 1]
        return optimize.brentq(lambda f: abs(self.response([f], vtune, high)[0]) - level, lower, upper, xtol=1e-3)

    def pole(self, vtune, high):
        """Natural frequency and Q as the frequency where the phase has turned by 90 degrees and the gain there."""
        freq = np.logspace(3, 9, 601)
        response = self.response(freq, vtune, high)
        dc = self._dc(vtune, high)
        turned = np.unwrap(np.angle(response / dc))
        past = np.nonzero(turned < -np.pi / 2)[0]
        if not len(past) or past[0] == 0:
            raise ModelError("the model's phase does not turn through 90 degrees between 1 kHz and 1 GHz")

        def turn(f):
            return np.angle(self.response([f], vtune, high)[0] / dc) + np.pi / 2

        f0 = optimize.brentq(turn, freq[past[0] - 1], freq[past[0]], xtol=1e-3)
        return f0, abs(self.response([f0], vtune, high)[0] / dc)

    def noise_density(self, freq, vtune, high):
        """Differential output noise in V/rtHz from every resistor's 4kTG, the source resistors and the op-amp."""
        freq = np.asarray(freq, dtype=float)
        matrix, a, source = self._system(freq, vtune, high)
        four_kt = 4 * BOLTZMANN * (self.temp + 273.15)
        g1, g2, g3 = self.conductances(vtune, high)

        # unit current into each node pair, output of the half circuit at -A S
        def transfer(into, out_of=None):
            drive = np.zeros((len(a), 3), dtype=complex)
            drive[:, into] = 1
            if out_of is not None:
                drive[:, out_of] = -1
            return -a * np.linalg.solve(matrix, drive[..., None])[..., 0][:, 2]

        # r1 between inp and x, r2 from x to the driven output, r3 between x and s
        power = four_kt * (g1 * np.abs(transfer(1, 0)) ** 2 + g2 * np.abs(transfer(1)) ** 2
                           + g3 * np.abs(transfer(2, 1)) ** 2)
        if self.source > 0:
            power += four_kt / self.source * np.abs(transfer(0)) ** 2

        # op-amp noise as a series source at its input, the output at -A (S + e)
        s = 2j * np.pi * freq
        drive = np.zeros((len(a), 3), dtype=complex)
        drive[:, 1] = a * self._lines(s, vtune, high)[1][1]
        drive[:, 2] = -a * s * self.c2
        nodes = np.linalg.solve(matrix, drive[..., None])[..., 0]
        opamp = -a * (nodes[:, 2] + 1)
        # both halves add in power; per half each source carries its own density
        return np.sqrt(2 * power + np.abs(opamp) ** 2 * self.opamp.noise(freq))

    def noise_rms(self, vtune, high, band=NOISE_BAND):
        freq = np.logspace(np.log10(band[0]), np.log10(band[1]), 241)
        return measure.integrated_noise(freq, self.noise_density(freq, vtune, high), *band)

    def waveform(self, vtune, high, amplitude, tone=TONE, samples=512, periods=60, tolerance=1e-7):
        """Differential output over one period in the periodic steady state, for a sine of amplitude (V peak per input
        side) at tone. The state is marched period by period from the dc point until it repeats within tolerance."""
        circuit = _Nonlinear(self, vtune, high, amplitude, tone)
        period = 1 / tone
        state = circuit.rest()
        for count in range(periods):
            run = solve_ivp(circuit.derivative, (count * period, (count + 1) * period), state, method="Radau",
                            rtol=1e-8, atol=1e-10, jac=circuit.jacobian, dense_output=True)
            if not run.success:
                raise ModelError(f"the periodic state did not integrate: {run.message}")
            moved = np.max(np.abs(run.y[:, -1] - state))
            state = run.y[:, -1]
            if moved < tolerance:
                time = count * period + period * np.arange(samples + 1) / samples
                return time, circuit.out(run.sol(time))
        raise ModelError(f"no periodic steady state within {periods} periods (last change {moved:.2g} V)")

    def thd_pct(self, vtune, high, amplitude, tone=TONE):
        time, output = self.waveform(vtune, high, amplitude, tone)
        return measure.thd_pct(time, output, tone, 1)

    def to_dict(self):
        data = asdict(self)
        data["low"]["kind"] = type(self.low).__name__
        data["high"]["kind"] = type(self.high).__name__
        data["arrays"] = {str(key): asdict(value) for key, value in self.arrays.items()}
        return data

    @classmethod
    def from_dict(cls, data):
        kinds = {"Channel": Channel, "LinearResistor": LinearResistor}
        data = dict(data)
        try:
            for name in ("low", "high"):
                fields = dict(data[name])
                data[name] = kinds[fields.pop("kind")](**fields)
            data["arrays"] = {int(key): Array(**value) for key, value in data["arrays"].items()}
            data["opamp"] = OpAmp(**data["opamp"])
            return cls(**data)
        except (KeyError, TypeError) as error:
            raise ModelError(f"model parameters incomplete: {error}") from None


def _checked(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise ModelError(f"block result {name} is empty")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"block result {name} holds a value that is not finite")
    return values


def fit_channel(rows, tuning, order=CURVATURE_ORDER):
    """The channel from rows of gate, drain and source voltage and current. Each point's two signs are combined into
    the secant conductance G = (I(+vds) - I(-vds)) / (2 vds), in which junction leakage cancels, and ln G is fitted
    at every gate and midpoint potential by a polynomial in vds^2. Returns the channel and the largest error of its
    current against the rows in percent, over gates in the tuning range (tuning = (low, high)) where the resistor
    conducts at least 1 uS."""
    rows = _checked("channel", rows)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 16:
        raise ModelError(f"block result channel has shape {rows.shape}, expected at least 16 rows of 4")
    vg, vd, vs, current = rows.T
    if np.any(vd == vs):
        raise ModelError("block result channel: a row has no drain-source voltage")
    gates = np.unique(np.round(vg, 6))
    potentials = np.unique(np.round((vd + vs) / 2, 6))
    steps = np.unique(np.round(np.abs(vd - vs), 6))
    if len(gates) < 4 or len(potentials) < 4 or len(steps) < order + 1:
        raise ModelError(f"block result channel: {len(gates)} gates, {len(potentials)} potentials and {len(steps)} "
                         f"steps, need 4, 4 and {order + 1}")

    index = (np.searchsorted(gates, np.round(vg, 6)), np.searchsorted(potentials, np.round((vd + vs) / 2, 6)),
             np.searchsorted(steps, np.round(np.abs(vd - vs), 6)))
    secant = np.zeros((len(gates), len(potentials), len(steps)))
    counts = np.zeros_like(secant)
    np.add.at(secant, index, current / (vd - vs) / 2)
    np.add.at(counts, index, 1)
    positive = np.zeros_like(secant)
    np.add.at(positive, index, vd > vs)
    if np.any(counts != 2) or np.any(positive != 1):
        raise ModelError("block result channel: the rows do not fill a grid of both signs of every step")
    if np.max(secant) <= OFF:
        raise ModelError("block result channel: the resistor never conducts")
    # where the channel is off the leakage left can be negative, so the surface is floored at 1 pS there
    logarithm = np.log(np.maximum(secant, OFF))
    # the curve passes through the smallest step, which sets the small-signal conductance and so the cutoff
    basis = np.vander(steps ** 2, order + 1, increasing=True)[:, 1:]
    basis = basis[1:] - basis[0]
    values = logarithm.reshape(-1, len(steps)).T
    curvature, *_ = np.linalg.lstsq(basis, values[1:] - values[0], rcond=None)
    intercept = values[0] - np.vander(steps[:1] ** 2, order + 1, increasing=True)[:, 1:] @ curvature
    fitted = np.vstack((intercept, curvature))
    channel = Channel(list(gates), list(potentials), fitted.reshape(order + 1, len(gates), len(potentials)).tolist(),
                      float(steps[-1]))

    judged = (vg >= tuning[0] - 1e-9) & (vg <= tuning[1] + 1e-9) & (np.abs(current / (vd - vs)) > 1e-6)
    if not np.any(judged):
        raise ModelError("block result channel: the resistor does not conduct 1 uS in the tuning range")
    error = channel.current(vg[judged], vd[judged], vs[judged]) / current[judged] - 1
    return channel, float(100 * np.max(np.abs(error)))


def fit_opamp(response, fit_limit=100e6):
    """The op-amp from its block result: the measured gain, a pole-zero-pole fit in log magnitude and phase up to
    fit_limit, the input capacitance at 1 MHz, the output common-mode offset, and the input-referred density
    white (1 + corner/f) fitted to the output noise over |A|."""
    freq, gain, admittance = (_checked(name, response[name]) for name in ("freq", "gain", "input"))
    noise_freq, noise = _checked("noise_freq", response["noise_freq"]), _checked("noise", response["noise"])
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ModelError(f"block result gain: the op-amp's low-frequency gain is {magnitude[0]:.3g}, not above 1")
    if not np.any(magnitude < 1):
        raise ModelError("block result gain never falls below 1")
    used = freq <= fit_limit
    s = 2j * np.pi * freq[used]

    def residual(p):
        difference = np.log(gain[used]) - np.log(OpAmp(*np.exp(p)).fitted(s))
        return np.concatenate((difference.real, np.angle(np.exp(1j * difference.imag))))

    bandwidth = 2 * np.pi * np.interp(1, magnitude[::-1], freq[::-1])
    start = np.log([magnitude[0], bandwidth / magnitude[0], bandwidth, 2 * bandwidth])
    found = optimize.least_squares(residual, start)
    if not found.success:
        raise ModelError(f"the op-amp gain did not fit: {found.message}")

    cin = float(np.interp(1e6, freq, admittance.imag) / (2 * np.pi * 1e6))
    referred = (noise / np.interp(noise_freq, freq, magnitude)) ** 2
    basis = np.stack((np.ones_like(noise_freq), 1 / noise_freq), axis=1) / referred[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(noise_freq), rcond=None)
    if white <= 0 or flicker < 0:
        raise ModelError("the op-amp noise did not fit a white floor and a flicker part")
    return OpAmp(*map(float, np.exp(found.x)), cin, float(white), float(flicker / white), float(response["offset"]),
                 list(map(float, freq)), list(map(float, gain.real)), list(map(float, gain.imag)))


def _same_length(block, names):
    lengths = {name: np.size(block[name]) for name in names}
    if len(set(lengths.values())) != 1:
        raise ModelError(f"block result lengths differ: {lengths}")


def build(blocks, common, temp, source, tuning):
    """The filter model from the block results of one corner (see dolf.blocks)."""
    try:
        if len(blocks["channel"]) != 2 or len(blocks["capacitance"]) != 2:
            raise ModelError("block results channel and capacitance need one entry for each range")
        for caps in blocks["capacitance"]:
            _same_length(caps, ("gate", "channel", "coupling_a", "coupling_b", "line_a", "line_b"))
        _same_length(blocks["gate_feed"], ("gate", "feed_a", "feed_b"))
        _same_length(blocks["opamp"], ("freq", "gain", "input"))
        _same_length(blocks["opamp"], ("noise_freq", "noise"))
        if not np.array_equal(blocks["gate_feed"]["gate"], blocks["capacitance"][0]["gate"]):
            raise ModelError("block results capacitance and gate_feed are not on the same gate voltages")
        low, low_error = fit_channel(blocks["channel"][0], tuning)
        high, high_error = fit_channel(blocks["channel"][1], tuning)
        arrays = {}
        for high_range in (0, 1):
            caps, feed = blocks["capacitance"][high_range], blocks["gate_feed"]
            if high_range:
                # both lines in parallel, driven alike
                coupling = np.add(caps["coupling_a"], caps["coupling_b"])
                line = np.add(caps["line_a"], caps["line_b"])
                resistance = 1 / (1 / np.asarray(feed["feed_a"]) + 1 / np.asarray(feed["feed_b"]))
            else:
                coupling, line, resistance = caps["coupling_a"], caps["line_a"], feed["feed_a"]
            arrays[high_range] = Array(*(list(map(float, _checked(name, values))) for name, values in
                                         (("gate", caps["gate"]), ("channel", caps["channel"]),
                                          ("coupling", coupling), ("line", line), ("feed", resistance))))
        opamp = blocks["opamp"]
        op = fit_opamp(opamp)
        c1, c2 = float(blocks["capacitors"]["c1"]), float(blocks["capacitors"]["c2"])
    except KeyError as error:
        raise ModelError(f"block result {error} is missing") from None
    if not (c1 > 0 and c2 > 0):
        raise ModelError(f"capacitors C1 = {c1:g} and C2 = {c2:g} must be positive")
    return Filter(low, high, arrays, c1, c2, op, source, common, temp,
                  {"low": low_error, "high": high_error})


class _Nonlinear:
    """The whole differential filter in time: INP, X and S of each half, the gate line and the two states of the
    op-amp's pole-zero-pole fit.
    Each resistor position carries its channel capacitance, half at each end, split between ground and the gate line.
    In the high range both gate lines are taken as one line of both feeds in parallel."""

    PAIRS = ((0, 2), (2, "outn"), (2, 4), (1, 3), (3, "outp"), (3, 5))  # r1, r2, r3 of each half

    def __init__(self, filt, vtune, high, amplitude, tone):
        self.filt, self.vtune, self.amplitude, self.omega = filt, vtune, amplitude, 2 * np.pi * tone
        self.channel = filt.channel(high)
        self.common = filt.common
        self.output = filt.common + filt.opamp.offset
        op = filt.opamp
        self.direct = op.w2 / op.wz  # the zero's share of the output, a0 (1 + s/wz)/(1 + s/w2) split in two
        array = filt.arrays[high].at(vtune) if filt.arrays else {"channel": 0, "coupling": 0, "line": 1e-15, "feed": 1}
        self.feed = array["feed"]
        self.source = filt.source if filt.source > 0 else 1e-6
        position, coupling = array["channel"] / POSITIONS, array["coupling"] / POSITIONS

        # terminal derivatives as rows over the state derivatives
        size = 9
        unit = np.eye(size)
        terminal = {index: unit[index] for index in range(7)}
        out = self.direct * unit[7] + (1 - self.direct) * unit[8]
        terminal["outp"], terminal["outn"], terminal["ground"] = 0.5 * out, -0.5 * out, np.zeros(size)
        mass = np.zeros((size, size))

        def capacitor(a, b, value):
            row = value * (terminal[a] - terminal[b])
            for node, sign in ((a, 1), (b, -1)):
                if isinstance(node, int):
                    mass[node] += sign * row

        for a, b in self.PAIRS:
            for end in (a, b):
                capacitor(end, "ground", (position - coupling) / 2)
                capacitor(end, 6, coupling / 2)
        capacitor(6, "ground", max(array["line"] - array["coupling"], 0.0) + 1e-15)
        # 1 fF at each input pin keeps the mass matrix regular where the array carries no capacitance
        capacitor(0, "ground", 1e-15)
        capacitor(1, "ground", 1e-15)
        for x, s, out in ((2, 4, "outn"), (3, 5, "outp")):
            capacitor(x, "ground", filt.c1)
            capacitor(s, out, filt.c2)
            capacitor(s, "ground", filt.opamp.cin)
        mass[7, 7] = mass[8, 8] = 1
        self.inverse = np.linalg.inv(mass)

    def rest(self):
        state = np.full(9, (self.common + self.output) / 2)
        state[0], state[1] = self.common, self.common
        state[6], state[7], state[8] = self.vtune, 0, 0
        return state

    def out(self, state):
        return self.direct * state[7] + (1 - self.direct) * state[8]

    def derivative(self, time, state):
        op = self.filt.opamp
        drive = self.amplitude * np.sin(self.omega * time)
        voltage = {index: state[index] for index in range(7)}
        out = self.out(state)
        voltage["outp"], voltage["outn"] = self.output + out / 2, self.output - out / 2
        ends = np.array([[voltage[a], voltage[b]] for a, b in self.PAIRS])
        flow = self.channel.current(state[6], ends[:, 0], ends[:, 1])

        current = np.zeros(9)
        for (a, b), value in zip(self.PAIRS, flow):
            current[a] -= value
            if isinstance(b, int):
                current[b] += value
        current[0] -= (state[0] - self.common - drive) / self.source
        current[1] -= (state[1] - self.common + drive) / self.source
        current[6] -= (state[6] - self.vtune) / self.feed
        current[7] = op.w1 * (op.a0 * (state[4] - state[5]) - state[7])
        current[8] = op.w2 * (state[7] - state[8])
        return self.inverse @ current

    def jacobian(self, time, state):
        step = 1e-6
        base = self.derivative(time, state)
        columns = []
        for index in range(len(state)):
            moved = state.copy()
            moved[index] += step
            columns.append((self.derivative(time, moved) - base) / step)
        return np.array(columns).T
