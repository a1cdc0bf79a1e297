# PWSDM2

PWSDM2 is a second-order pulsewidth sigma-delta modulator in SKY130, the converter of an industrial
sensor-interface chip. Two active-RC integrators (w1 = 2e6 rad/s, w2 = 4e6 rad/s), a clocked comparator with a
resistor-ratio hysteresis and a single-bit NRZ resistor DAC close a limit cycle near 2 MHz whose duty cycle
carries the input. The comparator is sampled at 16 MHz (RANGE = 0, F = 8) or 32 MHz (RANGE = 1, F = 16).
A third-order CIC decimating to 500 kS/s follows; it is not built yet.

    INP/INN -> integ1 -> integ2 -> comp (hysteresis taps by RANGE) -> sampler (DAC flip-flop, switches) -> BS
                 ^          ^        ^                                     |
                 +----------+--------+------------ DAC1, DAC2, DAC3 -------+
    bias -> integ1, integ2, comp

| Block | File | Contents |
|---|---|---|
| bias | circuit/bias.spice | constant-gm reference with start-up, three 10 uA outputs |
| integ1 | circuit/integ1.spice | op-amp 1, 100 k input and DAC resistors, 5 pF, reset switches |
| integ2 | circuit/integ2.spice | op-amp 2, 100 k, 2.5 pF, reset switches |
| comp | circuit/comp.spice | hysteresis strings with RANGE taps, preamp, StrongARM latch, SR latch |
| sampler | circuit/sampler.spice | reset and RANGE synchronisers, strobe, clock gate, DAC flip-flop, switches |
| top | circuit/pwsdm.spice | wiring only |

## Results

From the whole `signoff run signoff/pwsdm.toml` of 2026-12-22, schematic netlists, corners tt, ss_cold and
ff_hot (worst figure and where). Rows of the model and the CIC are not built yet and stand in signoff/pending.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| lc_f8 | 1.4 to 2.8 MHz | 1.62 (1.62 to 2.06) MHz | ss_cold | schematic |
| lc_f16 | 1.4 to 2.8 MHz | 1.63 (1.63 to 2.06) MHz | ss_cold | schematic |
| dc_error | +-5 mV | 3.08 mV | ff_hot, vin = -0.5 | schematic |
| dc_large | +-8 mV | 4.88 mV | ff_hot, vin = -0.8 | schematic |
| sndr_transistor | >= 57 dB | 75.3 dB | tt | schematic |
| offset_sigma | <= 4 mV | 1.93 mV | tt, 30 samples | schematic |
| pm_integ1 / pm_cm_integ1 | >= 55 / 45 deg | 55.9 / 69.7 deg | ff_hot / tt | schematic |
| pm_integ2 / pm_cm_integ2 | >= 55 / 45 deg | 60.0 / 68.8 deg | ff_hot / tt | schematic |
| startup | <= 20 us | 0.42 us | ss_cold, 1 us ramp | schematic |
| power | <= 2 mW | 0.965 mW | tt | schematic |

## Use

`signoff` is a tool this project needs: it runs the benches at every corner and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off.

    python3 -m pip install numpy==2.4.6 pytest==9.2.0
    make sim BENCH=lc16 CORNER=tt

The test command, which CI runs: `make ci` (unit tests of the measurements, then `signoff run signoff/pwsdm.toml`).
`make crossings` runs lc8, lc16 and dc at the two crossings and writes doc/crossings.txt.

## CPU time

One thread a run, this machine: lc16 took 187 s for 24 us of loop time (about 5 s per us with a 1 ns maximum
step). The whole sign-off run took 3011 s of wall time on 8 cores, the sine record being the longest job.
The times of the other benches were not recorded separately.
