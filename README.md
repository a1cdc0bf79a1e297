# PWSDM2

PWSDM2 is a second-order pulsewidth sigma-delta modulator in SKY130, the converter of an industrial
sensor-interface chip. Two active-RC integrators (w1 = 2e6 rad/s, w2 = 4e6 rad/s), a clocked comparator with a
resistor-ratio hysteresis and a single-bit NRZ resistor DAC close a limit cycle near 2 MHz whose duty cycle
carries the input. The comparator is sampled at 16 MHz (RANGE = 0, F = 8) or 32 MHz (RANGE = 1, F = 16).
A third-order CIC decimating to 500 kS/s follows, and is not built yet.

    INP/INN -> integ1 -> integ2 -> comp (hysteresis taps by RANGE) -> sampler (DAC flip-flop, switches) -> BS
                 ^          ^        ^                                     |
                 +----------+--------+------------ DAC1, DAC2, DAC3 -------+
    bias -> integ1, integ2, comp

| Block | File | Contents |
|---|---|---|
| bias | circuit/bias.spice | constant-gm reference with start-up, three 10 uA outputs |
| integ1 | circuit/integ1.spice, layout/integ1.py | op-amp 1, 100 k input and DAC resistors, 5 pF, reset switches, drawn |
| integ2 | circuit/integ2.spice | op-amp 2, 100 k, 2.5 pF, reset switches |
| comp | circuit/comp.spice | hysteresis strings with RANGE taps, preamp, StrongARM latch, SR latch |
| sampler | circuit/sampler.spice | reset and RANGE synchronisers, strobe, clock gate, DAC flip-flop, single-device DAC switches |
| top | circuit/pwsdm.spice | wiring only |

Both op-amps carry a release chain that pulls the first-stage outputs down when the output common mode falls
below about 0.3 V, because without it a second DC state with both outputs at VSS holds at ss and -40 C.

The DAC switches are single devices, a PMOS to VREFP and an NMOS to VREFN, not the transmission gates that the
specification names. The complementary device has only VDD - 1.3 V or 0.3 V of gate drive at these levels.
Bench sampler_ron (schematic) adds it beside each switch:

| Corner | VREFP, PMOS alone / with NMOS | VREFN, NMOS alone / with PMOS | Extra DAC delay | Extra charge an edge |
|---|---|---|---|---|
| tt | 158.6 / 158.5 ohm | 108.5 / 108.5 ohm | 64 / 82 ps | 33% |
| ss_cold | 163.2 / 163.2 ohm | 128.9 / 128.9 ohm | 83 / 140 ps | 38% |
| ff_hot | 165.0 / 144.2 ohm | 120.3 / 118.2 ohm | 61 / 61 ps | 27% |
| hot_rchigh | 161.3 / 161.2 ohm | 161.6 / 154.9 ohm | 65 / 59 ps | 26% |
| cold_rclow | 163.2 / 163.2 ohm | 128.9 / 128.9 ohm | 83 / 140 ps | 38% |

The complement lowers the on-resistance only where it is lowest already, and costs DAC delay (rise / fall),
slower falling edges and supply charge, so the switches stay single devices.

## Layout of integ1

`make gds` writes build/gds/integ1.gds from layout/integ1.py (klayout.db on the kit's layers), and `make
layout_png` draws doc/integ1_layout.png. The input pair is a common-centroid array (ABBA over BAAB, 8 fingers
of W 5 / L 2 a side, with dummies) in a p-tap ring. The loads and the second stage are interdigitated in an
n-well with an n-tap ring. Each Rin and Rdac is four interleaved 24.9 um strips in series, and the CMFB sense
resistors sixteen. C1 and C2 stand side by side, as do the Miller caps. signoff/integ1.toml judges it.

![integ1](doc/integ1_layout.png)

## Results

From the whole `signoff run` of 2026-12-22 in a clean clone (`.ci/run`, 44 minutes), corners tt, ss_cold and
ff_hot. integ1 is simulated from its extracted layout wherever a bench holds it, and the other blocks are
schematics. Rows of the model and the CIC are not built yet and stand in signoff/pending, with the figures of
the plan that are not met yet.

| Row | Limit | Worst | Spread over the corners | Where | Netlists |
|---|---|---|---|---|---|
| lc_f8 | 1.4 to 2.8 MHz | 1.72 MHz | 1.72 to 2.26 MHz | ss_cold | integ1 extracted |
| lc_f16 | 1.4 to 2.8 MHz | 1.70 MHz | 1.70 to 2.26 MHz | ss_cold | integ1 extracted |
| dc_error | +-5 mV | 3.16 mV | -2.88 to 3.16 mV | ff_hot, vin = -0.5 | integ1 extracted |
| dc_large | +-8 mV | 4.97 mV | -4.93 to 4.97 mV | ff_hot, vin = -0.8 | integ1 extracted |
| sndr_transistor | >= 57 dB | 70.4 dB | tt only, 7 noise bins, about 3 dB with the tone's phase | tt | integ1 extracted |
| offset_sigma | <= 4 mV | 2.23 mV | 30 samples | tt | integ1 extracted |
| pm_integ1 / pm_cm_integ1 | >= 55 / 45 deg | 57.1 / 61.0 deg | 57.1 to 79.4 / 61.0 to 64.1 deg | ff_hot / tt | integ1 extracted |
| pm_integ2 / pm_cm_integ2 | >= 55 / 45 deg | 60.0 / 68.6 deg | 60.0 to 76.1 / 68.6 to 71.6 deg | ff_hot / tt | schematic |
| startup | <= 20 us | 0.38 us | 0 to 0.38 us | ss_cold, 1 us ramp | integ1 extracted |
| power | <= 2 mW | 0.969 mW | tt only | tt | integ1 extracted |
| slew_integ1 (the plan's) | >= 6 V/us | 11.0 V/us | 11.0 to 30.2 V/us | ss_cold | integ1 extracted |
| slew_integ2 (the plan's) | >= 13 V/us | 13.4 V/us | 13.4 to 37.6 V/us | ss_cold | schematic |

The slew rows come from benches slew1 and slew2: each op-amp in its integrator with its real load, current
steps of 20 to 80 uA into its virtual grounds, and the steepest 2 ns output slope. The same benches step the
DAC at +-0.8 V input: the integrator ramps at 2.8 to 4.0 V/us (op-amp 1) and 6.0 to 8.6 V/us (op-amp 2), and
the virtual ground settles to 1 mV within 14 to 20 ns (integ1 extracted, integ2 schematic). Op-amp 2 meets its slew by 3% at ss_cold.

signoff/integ1.toml judges the drawn integ1 alone, in the same run:

| Item | Result |
|---|---|
| size | 131.9 x 267.9 um, 35332 um2 |
| DRC, KLayout deck and Magic | no violation |
| LVS | 52 devices and 14 ports match |
| wiring capacitance | 2219 fF |
| gbw1, op-amp 1 unity-gain frequency, >= 20 MHz | 71.6, 122.8, 50.5 MHz at tt, ss_cold, ff_hot (extracted), DC gain 73.7, 79.3, 49.7 dB |
| fault integ1_crossed_gate | caught by LVS |

The planted faults bias_startup_off (pwsdm) and integ1_crossed_gate (integ1) are both caught. The kit's
standard cells of the sampler are simulated without junction areas, because signoff keeps their plain SPICE.
`make junctions` puts the sampler on Magic-extracted copies of them instead, which delays the DAC edges by 122
to 427 ps and adds 3.1 to 3.4 uA (doc/kit_junctions.txt, schematic sampler).

## The sine record and its time step

Bench sine records 8192 samples of BS at 32 MHz with a -10 dBFS tone in bin 5. The 62.5 kHz band holds
16 bins. The Blackman-Harris window gives 4 to DC and 9 to the tone, so the in-band noise rests on 7 bins, and
the figure moves by about 3 dB with the tone's phase. It shows that the transistors convert, and the model will
carry the SNDR. The whole run's record, on the extracted integ1, reads 70.4 dB. Runs of the schematic at tt with the tone's phase moved (`signoff sim` on copies of the deck,
step and phase changed, fixed measure):

| Phase | 1 ns: SNDR | 1 ns: v1 / v2 peak | 2 ns: SNDR | 2 ns: v1 / v2 peak |
|---|---|---|---|---|
| 0 deg | 70.6 dB | 0.656 / 0.683 V | 72.6 dB | 0.703 / 0.777 V |
| 120 deg | 68.8 dB | 0.657 / 0.684 V | 67.7 dB | 0.704 / 0.774 V |
| 240 deg | 71.3 dB | 0.653 / 0.679 V | 72.3 dB | 0.705 / 0.764 V |

The in-band figures of the two steps overlap inside their own spread, so they decide nothing. The integrator
peaks do: they differ between the steps by 7% (v1) and 13% (v2), against at most 0.6% and 1.7% over the phases at one
step, and the noise from 78 to 250 kHz reads -42.5 to -43.4 dBc at 1 ns against -39.3 to -43.1 dBc at 2 ns.
The sine record keeps 1 ns. The lc and dc benches keep 2 ns: at tt lc8 and lc16 read the same at both steps
(1.778 and 1.806 MHz, schematic), at ss_cold lc16 reads 1.600 MHz at 2 ns against 1.626 MHz at 1 ns, and at ff_hot lc8 2.164
against 2.058 MHz, a neighbouring orbit of the sampled loop (design review R3), and dc read the same at both
steps in earlier runs.

`make sine_corners` runs the sine record once at the slow and fast corners (doc/sine_corners.txt, schematic,
phase 0): 70.1 dB at ss_cold and 73.7 dB at ff_hot.

## Crossings

`make crossings` runs each block's shortest bench once at the two crossings of the passives against the
transistors (doc/crossings.txt, integ1 extracted and the other blocks schematic, outside CI). Every block works
at both, and every row of the specification holds there.

| Bench | hot_rchigh: ff, 1.62 V, 125 C, res and cap high | cold_rclow: ss, 1.62 V, -40 C, res and cap low |
|---|---|---|
| bias_op, total current | 35.7 uA | 36.9 uA |
| startup, 1 us / 100 us ramp | 0.26 / 0 us | 0.34 / 0 us |
| integ_ol, gain at x = 0 / +-0.9 V | 50.3 / 47.6 dB | 79.1 / 77.9 dB |
| integ2_ol, gain at x = 0 / +-0.9 V | 52.9 / 49.7 dB | 80.3 / 79.1 dB |
| loop1, margin differential / common mode | 68.3 / 68.9 deg | 64.7 / 56.6 deg |
| loop2, margin differential / common mode | 68.3 / 75.3 deg | 64.5 / 65.7 deg |
| comp_delay, decision at +1 / -1 mV | 0.38 / 0.29 ns | 0.59 / 0.43 ns |
| sampler_ron, NMOS / PMOS | 161.6 / 161.3 ohm | 128.9 / 163.2 ohm |
| lc8 / lc16 | 1.543 / 1.526 MHz | 2.013 / 2.599 MHz |
| dc error at -0.5 / 0 / +0.5 V | 2.52 / 0.09 / -2.36 mV | -0.06 / 0.16 / 0.34 mV |
| power | 0.882 mW | 0.896 mW |

The op-amp gains at hot_rchigh fall short of the plan (70 dB for op-amp 1, 50 dB for op-amp 2) and stand in
the pending list.

## Use

`signoff` is a tool this project needs: it runs the benches at every corner and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off.

    python3 -m pip install numpy==2.4.6 pytest==9.2.0
    make sim BENCH=lc16 CORNER=tt

The test command, which CI runs: `make ci` (unit tests of the measurements, the GDS of integ1, then `signoff
run` on every configuration in signoff/: pwsdm.toml and integ1.toml). `make block BENCH=integ_ol
CORNER=ff_hot` runs one of the block benches (blocks/blocks.toml). Outside CI, `make crossings`, `make
sine_corners` and `make junctions` write doc/crossings.txt, doc/sine_corners.txt and doc/kit_junctions.txt,
and `make layout_png` draws doc/integ1_layout.png.

## CPU time

One thread a run, from the whole run above on 8 cores, which starts the jobs in the order of the rows (the
sine record first). Wall time a run, from the run folder's files.

| Bench | Runs | Simulated | Maximum step | Time a run |
|---|---|---|---|---|
| sine | 1 | 263 us | 1 ns | 2589 s |
| dc | 9 | 46 us | 2 ns | 378 to 482 s |
| dcfs | 6 | 46 us | 2 ns | 396 to 427 s |
| lc8 | 3 | 24 us | 2 ns | 190 to 244 s |
| lc16 | 3 | 24 us | 2 ns | 244 to 245 s |
| offset | 30 | operating point | | 0.6 to 1.2 s |
| loop1, loop2 | 3 each | ac | | 1.4 to 3.6 s |
| startup | 6 | 41 to 140 us | | 8 to 17 s |
| slew1 | 3 | 4 us | 0.05 ns | 81 to 94 s |
| slew2 | 3 | 4 us | 0.05 ns | 37 to 43 s |
| integ1.toml, DRC, LVS, extraction, gbw1, fault | | | | about 20 s in all |

Every bench but the sine record ends 20 minutes into the run. The sine record, on the extracted integ1, takes
the rest, so the whole `.ci/run` took 44 and 51 minutes in two runs against the 30 that CI aims at (listed in
signoff/pending).
All loop runs use KLU.
