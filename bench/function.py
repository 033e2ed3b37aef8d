"""The whole filter from power-up, low range tuned to 4 MHz: gain at 1 MHz and attenuation at 20 MHz in one transient,
and the stopband floor at 50 and 100 MHz from the tuning run's AC response."""

import numpy as np

from dolf import measure, runner, tuning

CUTOFF = 4e6
PASS, STOP = 1e6, 20e6
PASS_AMPLITUDE, STOP_AMPLITUDE = 0.05, 0.05
RAMP = 2e-6
WINDOW = 2e-6
STOP_TIME = 10e-6


def body(vtune):
    return f"""
.include {runner.ROOT}/bench/fixture.sp
.param vtune={vtune:.6f} supply0=0 tramp={RAMP:g} en0=0 ten={RAMP:g}
vinp sigp stopp dc {{vicm}} sin({{vicm}} {PASS_AMPLITUDE} {PASS:g})
vinp20 stopp 0 dc 0 sin(0 {STOP_AMPLITUDE} {STOP:g})
vinn sign stopn dc {{vicm}} sin({{vicm}} {-PASS_AMPLITUDE} {PASS:g})
vinn20 stopn 0 dc 0 sin(0 {-STOP_AMPLITUDE} {STOP:g})
.control
set wr_singlescale
save outp outn inp inn
tran 0.5n {STOP_TIME:g} 0 0.5n
wrdata function.txt v(outp)-v(outn) v(inp)-v(inn) (v(outp)+v(outn))/2
.endc
"""


def main():
    corner = runner.Corner()
    vtune, reached, (freq, gain) = tuning.tune(corner, 0, CUTOFF, "tune_low")
    runner.note(f"low range at {reached / 1e6:.3f} MHz with vtune {vtune:.4f} V")
    runner.simulate(corner, "function", body(vtune), top=False)
    data = measure.read_wrdata(corner.folder / "function.txt", 4)
    time, output, source, common = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    periods = int(round(WINDOW * PASS))
    out = measure.harmonic_amplitudes(time, output, PASS, periods, harmonics=int(STOP / PASS))
    into = measure.harmonic_amplitudes(time, source, PASS, periods, harmonics=int(STOP / PASS))
    passband = 20 * np.log10(out[0] / into[0])
    stopband = passband - 20 * np.log10(out[-1] / into[-1])
    runner.figure("passband_db", passband)
    runner.figure("stopband_db", stopband)
    runner.figure("output_cm_v", float(np.mean(common[time > STOP_TIME - WINDOW])))
    for floor in (50e6, 100e6):
        attenuation = measure.gain_db(freq, gain, PASS) - measure.gain_db(freq, gain, floor)
        runner.figure(f"stopband_{floor / 1e6:.0f}_db", attenuation)


if __name__ == "__main__":
    runner.run_bench(main)
