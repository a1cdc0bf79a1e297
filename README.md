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

From the whole `signoff run signoff/pwsdm.toml` of 2026-12-22 (2214 s), schematic netlists, corners tt, ss_cold
and ff_hot. Rows of the model and the CIC are not built yet and stand in signoff/pending, with the figures of
the plan that are not met yet.

| Row | Limit | Worst | Spread over the corners | Where | Source |
|---|---|---|---|---|---|
| lc_f8 | 1.4 to 2.8 MHz | 1.62 MHz | 1.62 to 2.13 MHz | ss_cold | schematic |
| lc_f16 | 1.4 to 2.8 MHz | 1.60 MHz | 1.60 to 2.18 MHz | ss_cold | schematic |
| dc_error | +-5 mV | 3.09 mV | -2.85 to 3.09 mV | ff_hot, vin = -0.5 | schematic |
| dc_large | +-8 mV | 4.88 mV | -4.81 to 4.88 mV | ff_hot, vin = -0.8 | schematic |
| sndr_transistor | >= 57 dB | 75.3 dB | tt only | tt | schematic |
| offset_sigma | <= 4 mV | 1.63 mV | 30 samples | tt | schematic |
| pm_integ1 / pm_cm_integ1 | >= 55 / 45 deg | 55.9 / 69.7 deg | 55.9 to 74.2 / 69.7 to 73.0 deg | ff_hot / tt | schematic |
| pm_integ2 / pm_cm_integ2 | >= 55 / 45 deg | 60.0 / 68.8 deg | 60.0 to 76.1 / 68.8 to 71.8 deg | ff_hot / tt | schematic |
| startup | <= 20 us | 0.38 us | 0 to 0.38 us | ss_cold, 1 us ramp | schematic |
| power | <= 2 mW | 0.965 mW | tt only | tt | schematic |

The crossings of the passives against the transistors (`make crossings`, doc/crossings.txt, schematic) stay
inside the limits as well.

| Crossing | lc8 | lc16 | dc error at -0.5, 0, +0.5 V |
|---|---|---|---|
| ff, 1.62 V, 125 C, res and cap high | 1.48 MHz | 1.47 MHz | 2.59, 0.02, -2.56 mV |
| ss, 1.62 V, -40 C, res and cap low | 2.45 MHz | 2.44 MHz | -0.34, 0.23, 0.49 mV |

## Use

`signoff` is a tool this project needs: it runs the benches at every corner and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off.

    python3 -m pip install numpy==2.4.6 pytest==9.2.0
    make sim BENCH=lc16 CORNER=tt

The test command, which CI runs: `make ci` (unit tests of the measurements, then `signoff run signoff/pwsdm.toml`).
`make crossings` runs lc8, lc16 and dc at the two crossings and writes doc/crossings.txt. `make block
BENCH=integ_ol CORNER=ff_hot` runs one of the block benches of bench/ (blocks/blocks.toml lists them).

## CPU time

One thread a run, from the whole run above on 8 cores, which starts the jobs in the order of the rows.

| Bench | Runs | Simulated | Maximum step | Time a run |
|---|---|---|---|---|
| lc8 | 3 | 24 us | 2 ns | 136 to 165 s |
| lc16 | 3 | 24 us | 2 ns | 146 to 154 s |
| dc | 9 | 46 us | 2 ns | 245 to 301 s |
| dcfs | 6 | 46 us | 2 ns | 264 to 278 s |
| sine | 1 | 263 us | 1 ns | 1764 s |
| offset | 30 | operating point | | 0.3 to 0.6 s |
| loop1, loop2 | 3 each | ac | | 1 s |
| startup | 6 | 41 to 140 us | | 3.4 to 3.8 s |

The sine record starts 450 s into the run and ends it at 2214 s. All runs use KLU. In single runs at tt
outside sign-off, a 2 ns step gave the same dc figures as 1 ns (0.39 mV at +0.5 V) in three quarters of the
time, but moved the sine record from 75.3 to 72.6 dB, so the sine record keeps 1 ns.
