import json

import numpy as np
import pytest
from scipy.special import iv

from dolf import measure, model

# ideal enough that its finite gain moves f0 and Q by less than 1e-6
IDEAL = model.OpAmp(a0=1e12, w1=1e3, wz=1e15, w2=1e15)
C2 = 2e-12
C1 = 4.5 * C2
VTUNE = 1.5
TEMP = 27.0

GATES = np.round(np.arange(1.8, 2.4001, 0.1), 4)
POTENTIALS = np.round(np.arange(0.3, 0.9001, 0.05), 4)
STEPS = np.array([0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5])
BETA, THRESHOLD, SLOPE = 2e-4, 0.4, 1.2


def linear_filter(g_low, g_high, c1=C1, c2=C2, **options):
    return model.Filter(model.LinearResistor(g_low), model.LinearResistor(g_high), {}, c1, c2, IDEAL, **options)


def textbook(g, c1=C1, c2=C2):
    """f0 and Q of the multiple-feedback low-pass with R1 = R2 = R3."""
    return g / np.sqrt(c1 * c2) / (2 * np.pi), np.sqrt(c1 * c2) / (3 * c2)


def square_law(gate, potential, vds):
    return BETA * (gate - THRESHOLD - SLOPE * potential) * np.exp(-0.3 * (gate - 1.5) * vds ** 2 + 0.2 * vds ** 4)


def sweep(law, leakage=0.0):
    rows = []
    for gate in GATES:
        for potential in POTENTIALS:
            for step in STEPS:
                for vds in (step, -step):
                    current = vds * law(gate, potential, vds) + leakage
                    rows.append((gate, potential + vds / 2, potential - vds / 2, current))
    return np.array(rows)


def opamp_block(true=model.OpAmp(a0=2000.0, w1=2 * np.pi * 50e3, wz=2 * np.pi * 80e6, w2=2 * np.pi * 200e6),
                cin=150e-15, white=4e-17, corner=2e5, offset=1.2e-3):
    freq = np.logspace(3, 9, 121)
    s = 2j * np.pi * freq
    noise_freq = freq[freq <= 1e8][::2]
    noise = np.sqrt(white * (1 + corner / noise_freq)) * np.abs(true.fitted(2j * np.pi * noise_freq))
    return {"freq": freq, "gain": true.fitted(s), "input": 1e-9 + s * cin, "noise_freq": noise_freq, "noise": noise,
            "offset": offset}


def capacitance_block(scale):
    gate = list(GATES)
    return {"gate": gate, "channel": [scale * 60e-15] * len(gate), "coupling_a": [scale * 20e-15] * len(gate),
            "coupling_b": [scale * 10e-15] * len(gate), "line_a": [scale * 50e-15] * len(gate),
            "line_b": [scale * 30e-15] * len(gate)}


def block_results():
    rows = sweep(square_law)
    high_rows = rows.copy()
    high_rows[:, 3] *= 1.6
    return {"channel": [rows, high_rows], "capacitance": [capacitance_block(1.0), capacitance_block(1.6)],
            "gate_feed": {"gate": list(GATES), "feed_a": [3e3] * len(GATES), "feed_b": [6e3] * len(GATES)},
            "capacitors": {"c1": C1, "c2": C2}, "opamp": opamp_block()}


def built_filter():
    return model.build(block_results(), 0.6, TEMP, 1e3, (1.8, 2.4))


# response of the linear biquad

def test_linear_biquad_pole_is_textbook():
    filt = linear_filter(1 / 10e3, 1 / 2.5e3)
    for high, g in ((0, 1 / 10e3), (1, 1 / 2.5e3)):
        f0, q = textbook(g)
        assert q == pytest.approx(1 / np.sqrt(2), rel=1e-12)
        found_f0, found_q = filt.pole(VTUNE, high)
        assert found_f0 == pytest.approx(f0, rel=1e-5)
        assert found_q == pytest.approx(q, rel=1e-5)
        assert filt.f3db(VTUNE, high) == pytest.approx(f0, rel=1e-5)
        assert abs(filt.response([1.0], VTUNE, high)[0]) == pytest.approx(1.0, rel=1e-9)


def test_linear_biquad_peaked_f3db():
    filt = linear_filter(1 / 10e3, 1 / 2.5e3, c1=9 * C2)
    f0, q = textbook(1 / 2.5e3, c1=9 * C2)
    assert q == pytest.approx(1.0, rel=1e-12)
    assert filt.pole(VTUNE, 1) == pytest.approx((f0, q), rel=1e-5)

    u = 1 - 1 / (2 * q ** 2)
    assert filt.f3db(VTUNE, 1) == pytest.approx(f0 * np.sqrt(u + np.sqrt(u ** 2 + 1)), rel=1e-5)


def test_source_resistor_adds_to_r1():
    r, r1 = 10e3, 12.5e3
    filt = linear_filter(1 / r, 1 / r, source=r1 - r)
    assert abs(filt.response([1.0], VTUNE, 0)[0]) == pytest.approx(r / r1, rel=1e-9)

    f0 = 1 / (r * np.sqrt(C1 * C2)) / (2 * np.pi)
    q = np.sqrt(C1 * C2) * r / (C2 * (2 * r + r * r / r1))
    assert filt.pole(VTUNE, 0) == pytest.approx((f0, q), rel=1e-5)


# harmonics of the channel law

def grid_channel(surfaces):
    return model.Channel(list(GATES), list(POTENTIALS), [np.broadcast_to(value, (len(GATES), len(POTENTIALS))).tolist()
                                                         for value in surfaces])


def drain_sweep(channel, gate, middle, amplitude, points=1024):
    time = np.arange(points + 1) / points
    drain = middle + amplitude * np.sin(2 * np.pi * time)
    current = channel.current(gate, drain, np.full_like(drain, middle))
    return measure.harmonic_amplitudes(time, current, 1.0, 1, harmonics=4)


def test_square_law_second_harmonic():
    gate, middle, amplitude = 2.1, 0.6, 0.2
    secant = BETA * (GATES[:, None] - THRESHOLD - SLOPE * POTENTIALS[None, :])
    channel = grid_channel([np.log(secant)])

    # I = beta (VG - VT - n vm) vds with vm = middle + vds/2
    overdrive = gate - THRESHOLD - SLOPE * middle
    expected = [BETA * overdrive * amplitude, BETA * SLOPE * amplitude ** 2 / 4]
    found = drain_sweep(channel, gate, middle, amplitude)
    assert found[:2] == pytest.approx(expected, rel=1e-5)
    assert found[2] < 1e-6 * found[0]


def test_curvature_third_harmonic():
    gate, middle, amplitude, curvature, g = 2.1, 0.6, 0.3, -0.5, 1e-4
    channel = grid_channel([np.log(g), curvature])

    # a sin(t) exp(b a^2 sin(t)^2) expanded in modified Bessel functions of b a^2 / 2
    z = curvature * amplitude ** 2 / 2
    scale = g * amplitude * np.exp(z)
    expected = [scale * (iv(0, z) + iv(1, z)), abs(scale * (iv(1, z) + iv(2, z)))]
    found = drain_sweep(channel, gate, middle, amplitude)
    assert found[[0, 2]] == pytest.approx(expected, rel=1e-6)
    assert found[1] < 1e-9 * found[0]
    assert found[2] / found[0] == pytest.approx(-curvature * amplitude ** 2 / 4, rel=0.05)


# channel fit

def test_fit_channel_recovers_law():
    channel, error_pct = model.fit_channel(sweep(square_law), (1.8, 2.4))
    assert error_pct < 1e-8

    coefficients = np.array(channel.coefficients)
    assert coefficients.shape == (model.CURVATURE_ORDER + 1, len(GATES), len(POTENTIALS))
    gate = GATES[:, None]
    assert coefficients[0] == pytest.approx(np.log(BETA * (gate - THRESHOLD - SLOPE * POTENTIALS[None, :])), abs=1e-10)
    assert coefficients[1] == pytest.approx(np.broadcast_to(-0.3 * (gate - 1.5), coefficients[1].shape), abs=1e-10)
    assert coefficients[2] == pytest.approx(np.full_like(coefficients[2], 0.2), abs=1e-9)
    assert coefficients[3] == pytest.approx(np.zeros_like(coefficients[3]), abs=1e-9)

    # between the grid points the spline carries the error
    vd, vs = np.array([0.75, 0.43]), np.array([0.47, 0.61])
    expected = (vd - vs) * square_law(2.13, (vd + vs) / 2, vd - vs)
    assert channel.current(2.13, vd, vs) == pytest.approx(expected, rel=1e-4)


def test_fit_channel_cancels_leakage():
    channel, _ = model.fit_channel(sweep(square_law, leakage=2e-9), (1.8, 2.4))
    reference, _ = model.fit_channel(sweep(square_law), (1.8, 2.4))
    assert np.array(channel.coefficients) == pytest.approx(np.array(reference.coefficients), abs=1e-9)


def test_fit_channel_needs_both_signs():
    rows = sweep(square_law, leakage=2e-9)
    reverse = rows[:, 1] < rows[:, 2]
    rows[reverse] = rows[np.flatnonzero(reverse) - 1]
    with pytest.raises(model.ModelError, match="both signs"):
        model.fit_channel(rows, (1.8, 2.4))


# noise

def ideal_density(freq, g1, g2, g3, c1, c2, temp, white=0.0):
    """Differential output noise of the biquad on an ideal op-amp, from the nodal equations at X and S."""
    s = 2j * np.pi * np.asarray(freq)
    four_kt = 4 * model.BOLTZMANN * (temp + 273.15)
    node = g1 + g2 + g3 + s * c1
    denominator = g2 + s * c2 * node / g3

    # r1 and r2 inject into X, r3 between X and S
    power = four_kt * (g1 + g2 + np.abs(g1 + g2 + s * c1) ** 2 / g3) / np.abs(denominator) ** 2
    opamp = ((g3 + s * c2) * node / g3 - g3) / denominator
    return np.sqrt(2 * power + np.abs(opamp) ** 2 * white)


def test_noise_density_by_hand():
    g, source, white = 1 / 10e3, 2.5e3, 4e-17
    opamp = model.OpAmp(a0=1e12, w1=1e3, wz=1e15, w2=1e15, white=white)
    filt = model.Filter(model.LinearResistor(g), model.LinearResistor(2 * g), {}, C1, C2, opamp, source=source,
                        temp=TEMP)
    freq = np.logspace(3, 8, 11)

    # the source resistor is in series with R1
    expected = ideal_density(freq, 1 / (1 / g + source), g, g, C1, C2, TEMP, white)
    assert filt.noise_density(freq, VTUNE, 0) == pytest.approx(expected, rel=1e-6)

    # at dc the signal gain is R2 / (R1 + Rs), and R3 and the op-amp see the noise gain 1 + R2 / (R1 + Rs)
    r1, r = 1 / g + source, 1 / g
    gain = r / r1
    four_kt = 4 * model.BOLTZMANN * (TEMP + 273.15)
    dc = 2 * four_kt * (r1 * gain ** 2 + r + r * (1 + gain) ** 2) + (1 + gain) ** 2 * white
    assert filt.noise_density([1.0], VTUNE, 0)[0] ** 2 == pytest.approx(dc, rel=1e-6)


def test_noise_rms_closed_form():
    g = 1 / 10e3
    filt = linear_filter(g, g, temp=TEMP)
    f0, q = textbook(g)

    # both integral(|H|^2 df) and integral((f/f0)^2 |H|^2 df) are pi Q f0 / 2, and (w0 C1 R)^2 = 9 Q^2
    power = 4 * model.BOLTZMANN * (TEMP + 273.15) / g * np.pi * q * f0 * (6 + 9 * q ** 2)
    found = filt.noise_rms(VTUNE, 0, band=(f0 / 1e4, f0 * 1e4))
    assert found == pytest.approx(np.sqrt(power), rel=1e-3)


def test_opamp_noise_integral():
    white, corner = 4e-17, 2e5
    opamp = model.OpAmp(a0=1e3, w1=1e5, wz=1e9, w2=1e9, white=white, corner=corner)
    freq = np.logspace(3, np.log10(50e6), 400)
    expected = np.sqrt(white * (50e6 - 1e3 + corner * np.log(50e6 / 1e3)))
    assert measure.integrated_noise(freq, np.sqrt(opamp.noise(freq)), 1e3, 50e6) == pytest.approx(expected, rel=1e-4)


# periodic steady state

def small_array(channel=6e-15):
    return model.Array(gate=[1.0, 2.0], channel=[channel] * 2, coupling=[0.0, 0.0], line=[1e-12] * 2, feed=[1e3] * 2)


def test_linear_waveform_follows_response():
    array = small_array()
    filt = model.Filter(model.LinearResistor(1 / 10e3), model.LinearResistor(1 / 2.5e3), {0: array, 1: array}, C1, C2,
                        IDEAL, source=1e3)
    amplitude = 0.1
    for high, tone in ((0, 1e6), (1, 2e6)):
        time, output = filt.waveform(VTUNE, high, amplitude, tone=tone)
        assert measure.thd_pct(time, output, tone, 1) < 1e-4

        # R2 and C2 cross to the opposite output, so outp - outn is the negative of the half-circuit gain
        rotation = np.exp(-2j * np.pi * tone * time[:-1])
        gain = 1j * np.mean(output[:-1] * rotation) / amplitude
        response = filt.response([tone], VTUNE, high)[0]
        assert gain == pytest.approx(-response, rel=1e-4)
        assert measure.harmonic_amplitudes(time, output, tone, 1)[0] == pytest.approx(2 * amplitude * abs(response),
                                                                                        rel=1e-4)


def test_waveform_without_arrays():
    filt = linear_filter(1 / 10e3, 1 / 10e3, source=1e3)
    assert filt.thd_pct(VTUNE, 0, 0.1) < 1e-4


# block results

def test_fit_opamp_recovers_known_gain():
    block = opamp_block()
    opamp = model.fit_opamp(block)
    assert [opamp.a0, opamp.w1, opamp.wz, opamp.w2] == pytest.approx([2000.0, 2 * np.pi * 50e3, 2 * np.pi * 80e6,
                                                                       2 * np.pi * 200e6], rel=1e-6)
    assert opamp.cin == pytest.approx(150e-15, rel=1e-9)
    assert (opamp.white, opamp.corner, opamp.offset) == pytest.approx((4e-17, 2e5, 1.2e-3), rel=1e-6)
    assert opamp.gain(2j * np.pi * 1e6) == pytest.approx(block["gain"][60], rel=1e-9)


def test_build_joins_the_high_range_lines():
    filt = built_filter()
    assert max(filt.fit_error_pct.values()) < 1e-8
    low, high = filt.arrays[0].at(2.0), filt.arrays[1].at(2.0)
    assert low["feed"] == pytest.approx(3e3)
    assert high["feed"] == pytest.approx(2e3)
    assert high["coupling"] == pytest.approx(1.6 * 30e-15)
    assert high["line"] == pytest.approx(1.6 * 80e-15)
    assert (filt.c1, filt.c2, filt.source, filt.temp) == (C1, C2, 1e3, TEMP)


def test_build_reports_missing_results():
    for name in ("channel", "capacitance", "gate_feed", "capacitors", "opamp"):
        results = block_results()
        del results[name]
        with pytest.raises(model.ModelError, match=f"block result '{name}' is missing"):
            model.build(results, 0.6, TEMP, 1e3, (1.8, 2.4))

    results = block_results()
    del results["capacitance"][1]["coupling_b"]
    with pytest.raises(model.ModelError, match="'coupling_b' is missing"):
        model.build(results, 0.6, TEMP, 1e3, (1.8, 2.4))

    results = block_results()
    results["capacitors"]["c2"] = 0.0
    with pytest.raises(model.ModelError, match="must be positive"):
        model.build(results, 0.6, TEMP, 1e3, (1.8, 2.4))


def shorten_capacitance(results):
    results["capacitance"][0]["channel"] = results["capacitance"][0]["channel"][:-1]


def shorten_gain(results):
    results["opamp"]["gain"] = results["opamp"]["gain"][:-1]


@pytest.mark.parametrize("damage", [shorten_capacitance, shorten_gain])
def test_build_rejects_unequal_lengths(damage):
    results = block_results()
    damage(results)
    with pytest.raises(model.ModelError, match="block result"):
        model.build(results, 0.6, TEMP, 1e3, (1.8, 2.4))


def test_fit_channel_rejects_garbled_rows():
    rows = sweep(square_law)
    tuning = (1.8, 2.4)
    with pytest.raises(model.ModelError, match="channel is empty"):
        model.fit_channel([], tuning)

    broken = rows.copy()
    broken[40, 3] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.fit_channel(broken, tuning)

    with pytest.raises(model.ModelError, match="expected at least 16 rows of 4"):
        model.fit_channel(rows[:, :3], tuning)
    with pytest.raises(model.ModelError, match="expected at least 16 rows of 4"):
        model.fit_channel(rows.ravel(), tuning)
    with pytest.raises(model.ModelError, match="do not fill a grid"):
        model.fit_channel(rows[:-1], tuning)
    with pytest.raises(model.ModelError, match="do not fill a grid"):
        model.fit_channel(np.vstack((rows, rows[:1])), tuning)

    no_step = rows.copy()
    no_step[0, 1] = no_step[0, 2]
    with pytest.raises(model.ModelError, match="no drain-source voltage"):
        model.fit_channel(no_step, tuning)


def test_fit_opamp_rejects_gain_below_one():
    block = opamp_block()
    block["gain"] = block["gain"] / 1e4
    with pytest.raises(model.ModelError, match="not above 1"):
        model.fit_opamp(block)

    block = opamp_block()
    block["noise"] = block["noise"][:0]
    with pytest.raises(model.ModelError, match="noise is empty"):
        model.fit_opamp(block)


def test_from_dict_reports_missing_field():
    data = built_filter().to_dict()
    for path in (("c2",), ("opamp",), ("low", "kind"), ("opamp", "a0"), ("arrays", "1", "feed")):
        damaged = json.loads(json.dumps(data))
        parent = damaged
        for key in path[:-1]:
            parent = parent[key]
        del parent[path[-1]]
        with pytest.raises(model.ModelError, match="model parameters incomplete"):
            model.Filter.from_dict(damaged)


# saved model

def test_round_trip_keeps_f3db():
    filt = built_filter()
    again = model.Filter.from_dict(json.loads(json.dumps(filt.to_dict())))
    for high in (0, 1):
        assert again.f3db(2.1, high) == filt.f3db(2.1, high)
    assert again.fit_error_pct == filt.fit_error_pct
    assert again.to_dict() == filt.to_dict()
