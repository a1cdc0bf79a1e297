# PWSDM2

PWSDM2 is a second-order pulsewidth sigma-delta modulator with a third-order CIC decimator in SKY130, the
converter of an industrial sensor-interface chip. Two active-RC integrators (w1 = 2e6 rad/s, w2 = 4e6 rad/s),
a clocked comparator with a resistor-ratio hysteresis and a single-bit NRZ resistor DAC close a limit cycle
near 2 MHz whose duty cycle carries the input. The comparator is sampled at 16 MHz (RANGE = 0, F = 8) or
32 MHz (RANGE = 1, F = 16), and the CIC decimates by 32 or 64 to 20-bit words at 500 kS/s. The datasheet is
doc/datasheet.rst.

    INP/INN -> integ1 -> integ2 -> comp (hysteresis taps by RANGE) -> sampler -> BS, STB -> CIC -> DOUT, DVALID
                 ^          ^        ^                                   |
                 +----------+--------+---------- DAC1, DAC2, DAC3 ------+
    bias -> integ1, integ2, comp

## Results

From the whole `.ci/run` on a clean clone of bf615e4 (2026-12-24, 80 minutes on 8 cores with `make stepref`
and a sine record at 1 ns beside it at nice 17), corners tt, ss_cold and ff_hot, every loop deck at a 2 ns
largest step and trtol 1, the hysteresis taps at 17 and 20.5 units. integ1, integ2 and the bias are
simulated from their extracted layouts (the merged netlists of `make extracted`) wherever a bench holds
them; the comparator and the sampler are schematics, and the wire loads between blocks are estimates. The
run ended SIGNOFF PASS on integ1, integ2 and bias and SIGNOFF OPEN on pwsdm: 45 of 46 rows met, 3 of 3 faults
caught, and lc_delay_p2 open (pending). Every figure but startup equals that of the whole run on 230d40f; there
startup gave no value at ss_cold, where its operating point fell back to a dead core, and the bench now starts
the integrators at their design values (review D25). signoff labels every row "schematic", also where blocks
ran extracted (row_labels, a tool item in signoff/pending), so the source column says which ran extracted.
Model rows come from the real-number model with parameters from block runs at the same corner. "Before" is
the whole run on 4c728fc and 9eafd01 (taps at 20 and 24 units, trtol 7).

| Row | Limit | Worst | tt / ss_cold / ff_hot | Before, worst | Source |
|---|---|---|---|---|---|
| sndr_f16_tt, sndr_f16 | >= 60 dB tt, >= 57 dB | 68.2 dB | 69.5 / 68.2 / 71.6 dB | 67.2 dB | model, 131072 samples |
| sndr_f8_tt, sndr_f8 | >= 54 dB tt, >= 51 dB | 63.2 dB | 65.1 / 63.2 / 65.1 dB | 63.6 dB | model, 65536 samples |
| sndr_f16_stretch | 66 dB tt, printed | 69.5 dB | tt only | 68.4 dB | model |
| model_lc | +-10 % | +5.1 % | +5.0 / +5.1 / -2.5 % | +3.9 % | model against transistors, F = 8 |
| model_lc16 (the project's) | +-10 % | -5.1 % | -2.5 / -5.1 / +2.7 % | -5.0 % | model against transistors, F = 16 |
| lc_delay_p2, lc_delay_m2 (the project's) | +-6 % | -7.87 % (tt, pending) | -7.87 / +1.61 / -1.90 and +3.09 / +5.72 / +2.33 % | new | model, loop delay +2 and -2 ns, worst of 4 start states |
| lc16_delay_p2, lc16_delay_m2 (the project's) | +-3 % | +2.06 % | +2.06 / -1.61 / +1.97 and -1.83 / +1.87 / -1.93 % | new | as above, F = 16 |
| sndr_f16_short (the project's) | >= 60 dB tt | 69.6 dB | tt only | 69.3 dB | model, 6 us loop |
| sndr_transistor | >= 57 dB | 73.5 dB | tt only, 8192 samples | 72.2 dB | three blocks extracted |
| lc_f8 | 1.4 to 2.8 MHz | 1.60 MHz | 2.41 / 1.60 / 2.08 MHz | 1.60 MHz | three blocks extracted |
| lc_f16 | 1.4 to 2.8 MHz | 2.57 MHz | 2.07 / 1.99 / 2.57 MHz | 1.61 MHz | three blocks extracted |
| dc_error | +-5 mV | 0.36 mV | 0.25 / 0.28 / 0.36 mV worst of -0.5, 0, 0.5 V | 0.33 mV | three blocks extracted |
| dc_large | +-8 mV | 0.45 mV | 0.44 / 0.33 / 0.45 mV worst of +-0.8 V | 0.48 mV | three blocks extracted |
| against_lc8 to against_model_tt (the project's) | 0 | 0 | 0 in every loop bench at every corner | new | three blocks extracted; model's loops |
| offset_sigma | <= 4 mV | 2.34 mV | 30 samples at tt | 2.34 mV | three blocks extracted (see below) |
| offset_mean (the project's, printed) | +-1 mV | 0.21 mV | 30 samples at tt | 0.21 mV | three blocks extracted |
| pm_integ1 / pm_cm_integ1 | >= 55 / 45 deg | 61.6 / 52.3 deg | 70.2 / 78.4 / 61.6 and 62.2 / 68.7 / 52.3 deg | 61.6 / 52.3 deg | integ1, bias extracted |
| pm_integ2 / pm_cm_integ2 | >= 55 / 45 deg | 67.0 / 51.2 deg | 74.4 / 81.7 / 67.0 and 61.6 / 68.3 / 51.2 deg | 67.0 / 51.2 deg | integ2, bias extracted |
| startup | <= 20 us | 0.51 us | 0.30 / 0.51 / 0.10 us (1 us ramp), 0 at 100 us | 0.51 us | three blocks extracted |
| power | <= 2 mW | 1.51 mW | tt only | 1.51 mW | three blocks extracted |

## CPU time

One thread a run, from the whole run on bf615e4 on 8 cores, which starts the jobs in the order of the rows
(the sine record first), with reference runs beside it at nice 17. Wall time a run, from the run folder's
files. integ1, integ2 and the bias run as their merged extractions.

| Bench | Runs | Simulated | Maximum step | Time a run |
|---|---|---|---|---|
| sine | 1 | 263 us | 2 ns, trtol 1 | 4489 s (3901 s on 230d40f) |
| dc | 9 | 46 us | 2 ns, trtol 1 | 689 to 810 s |
| dcfs | 6 | 46 us | 2 ns, trtol 1 | 821 to 1023 s |
| lc8 | 3 | 24 us | 2 ns, trtol 1 | 469 to 615 s |
| lc16 | 3 | 24 us | 2 ns, trtol 1 | 336 to 348 s |
| offset | 30 | operating point | | under 1 s |
| loop1, loop2, integ_ol, integ2_ol | 3 each | op and ac | | 2 to 5 s |
| startup | 6 | 41 to 140 us | | 5 to 7 s |
| model | 3 | 4 block decks, two 24 us loops at once, model records | 2 ns, trtol 1 (loops) | 990 to 1081 s |
| model_tt | 1 | 4 block decks, 6 us loop, one model record | 2 ns (loop) | 100 s |
| cic, cicreset | 1 each | Icarus | | 11 s, 1 s |
| flow | 1 | OpenROAD, two corners timed | | 304 s |
| slew1 | 3 | 4 us | 0.05 ns | 66 to 69 s |
| slew2 | 3 | 4 us | 0.05 ns | 61 to 66 s |

The sine record bounds the run: its 4489 s are most of the 80 minutes, the other benches ended 50 minutes in
(about 16 on 230d40f, with less beside it), and the three planted faults then take 118 s. The whole
`.ci/run` took 80 minutes with the reference runs beside it, 70 on 230d40f and 68 on e1d46ed, against the 30
that CI aims at (ci_time in signoff/pending). Before the loop step moved to trtol 1, it took 38 minutes on
3c0b67f with the sine record at 1 ns and trtol 7.

The merged extraction took about a fifth off each loop run: lc8 at tt ran 134 s merged
against 168 s on Magic's netlist and 123 s on the schematic, side by side. Time points and Newton iterations
(4.5 a point) are the same on all three netlists, so they come from the loop itself, and no remedy for the
iterations was tried. All loop runs use KLU.
