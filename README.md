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

Schematic runs of `signoff sim` at tt, first cut. A whole `signoff run` has not been made yet; the rows not
yet met are listed in signoff/pending.

| Figure | Value | Run |
|---|---|---|
| zero-input limit cycle, F = 16 | 1.79 MHz | lc16, tt, schematic |
| power from supply and reference, 32 MHz | 0.96 mW | lc16, tt, schematic |
| start-up after a 1 us / 100 us ramp | 0.23 / 0 us | startup, tt, schematic, stand-in diodes on IB1 and IB2 |

## Use

`signoff` is a tool this project needs: it runs the benches at every corner and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off.

    python3 -m pip install numpy==2.4.6 pytest==9.2.0
    make sim BENCH=lc16 CORNER=tt

The test command, which CI runs: `make ci` (unit tests of the measurements, then `signoff run signoff/pwsdm.toml`).
`make crossings` runs lc8, lc16 and dc at the two crossings and writes doc/crossings.txt.

## CPU time

Measured on this machine, one thread: lc16 at tt took 187 s for 24 us of loop time (about 5 s per us with a
1 ns maximum step); dc with stand-in integrators took 262 s for 46 us. The sine record (263 us) is estimated
at about 25 minutes and has not been run yet.
