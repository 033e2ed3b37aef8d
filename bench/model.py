"""The model from block simulations at the corner, held to the whole filter on transistors: f-3dB at five VTUNE in
each range, and Q, noise and THD at one point."""

import json
import re
import time

import numpy as np

from dolf import blocks, distortion, measure, model, noise, runner, tuning

POINTS = 5
CHECK_RANGE, CHECK_AMPLITUDE = 1, 0.1


def source_resistance():
    found = re.search(r"(?m)^rinp\s+\S+\s+\S+\s+(\S+)", (runner.ROOT / "bench" / "fixture.sp").read_text())
    if not found:
        raise model.ModelError("bench/fixture.sp has no input source resistor rinp")
    return float(found.group(1))


def characterise(corner):
    results = {"channel": [blocks.channel(corner, high) for high in (0, 1)],
               "capacitance": [blocks.capacitance(corner, high) for high in (0, 1)],
               "gate_feed": blocks.gate_feed(corner), "capacitors": blocks.capacitors(corner),
               "opamp": blocks.opamp(corner)}
    return model.build(results, corner.param("vicm", 0.6), corner.temp, source_resistance(), (1.1, corner.vdd))


def transistor_q(freq, response):
    """Gain where the phase has turned by 90 degrees, over the low-frequency gain, as the model defines Q."""
    turned = np.unwrap(np.angle(response / response[0]))
    cross = np.nonzero(turned < -np.pi / 2)[0][0]
    share = (-np.pi / 2 - turned[cross - 1]) / (turned[cross] - turned[cross - 1])
    f0 = np.exp(np.log(freq[cross - 1]) + share * np.log(freq[cross] / freq[cross - 1]))
    return f0, float(np.interp(np.log(f0), np.log(freq), np.abs(response)) / abs(response[0]))


def main():
    corner = runner.Corner()
    started = time.perf_counter()
    filt = characterise(corner)
    runner.note(f"model from block simulations in {time.perf_counter() - started:.1f} s; its channel law is within "
                f"{filt.fit_error_pct['low']:.2f}% (low) and {filt.fit_error_pct['high']:.2f}% (high) of the swept "
                f"current wherever the resistor conducts 1 uS in the tuning range")
    runner.figure("gbw_mhz", filt.opamp.gbw_hz() / 1e6)  # at 10 MHz

    points, errors = [], []
    vtunes = np.linspace(1.1, corner.vdd, POINTS)
    for high in (0, 1):
        for vtune, (freq, response) in zip(vtunes, tuning.responses(corner, high, vtunes, f"filter_{high}", start="1k")):
            transistor = measure.f3db(freq, np.abs(response))
            predicted = filt.f3db(vtune, high)
            errors.append(100 * (predicted / transistor - 1))
            points.append({"high": high, "vtune": float(vtune), "transistor_hz": transistor, "model_hz": predicted})
            runner.note(f"range {'high' if high else 'low'} vtune {vtune:.3f} V: transistors {transistor / 1e6:.3f} MHz, "
                        f"model {predicted / 1e6:.3f} MHz, {errors[-1]:+.2f}%")
            if high == CHECK_RANGE and vtune == vtunes[POINTS // 2]:
                check = (vtune, freq, response)
    runner.figure("f0_error_pct", float(np.max(np.abs(errors))))

    vtune, freq, response = check
    q_transistor = transistor_q(freq, response)[1]
    q_model = filt.pole(vtune, CHECK_RANGE)[1]
    runner.note(f"check point: {'high' if CHECK_RANGE else 'low'} range at vtune {vtune:.3f} V")
    runner.note(f"Q {q_model:.4f} on the model, {q_transistor:.4f} on transistors")
    runner.figure("q_error_pct", 100 * (q_model / q_transistor - 1))

    noise_transistor = noise.output(corner, CHECK_RANGE, vtune, "noise_check")[2]
    noise_model = filt.noise_rms(vtune, CHECK_RANGE)
    runner.note(f"output noise {noise_model * 1e6:.1f} uV rms on the model, {noise_transistor * 1e6:.1f} uV on transistors")
    runner.figure("noise_error_pct", 100 * (noise_model / noise_transistor - 1))

    started = time.perf_counter()
    thd_transistor = distortion.thd(corner, CHECK_RANGE, vtune, [CHECK_AMPLITUDE], "thd_check")[0]
    transistor_seconds = time.perf_counter() - started
    started = time.perf_counter()
    thd_model = filt.thd_pct(vtune, CHECK_RANGE, CHECK_AMPLITUDE)
    model_seconds = time.perf_counter() - started
    runner.note(f"THD at {CHECK_AMPLITUDE} V peak per side: {thd_model:.3f}% on the model in {model_seconds:.1f} s, "
                f"{thd_transistor:.3f}% on transistors in {transistor_seconds:.1f} s")
    runner.figure("thd_error_pct", 100 * (thd_model / thd_transistor - 1))

    (corner.folder / "model.json").write_text(json.dumps({"corner": corner.name, "vdd": corner.vdd,
                                                          "model": filt.to_dict(), "points": points,
                                                          "check": {"range": CHECK_RANGE, "vtune": float(vtune),
                                                                    "amplitude": CHECK_AMPLITUDE,
                                                                    "q": [q_model, q_transistor],
                                                                    "noise": [noise_model, noise_transistor],
                                                                    "thd": [thd_model, thd_transistor],
                                                                    "seconds": [model_seconds, transistor_seconds]}}, indent=1))


if __name__ == "__main__":
    runner.run_bench(main)
