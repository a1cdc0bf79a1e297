# PWSDM2

PWSDM2 is a second-order pulsewidth sigma-delta modulator with a third-order CIC decimator in SKY130, the
converter of an industrial sensor-interface chip. Two active-RC integrators (w1 = 2e6 rad/s, w2 = 4e6 rad/s),
a clocked comparator with a resistor-ratio hysteresis and a single-bit NRZ resistor DAC close a limit cycle
near 2 MHz whose duty cycle carries the input. The comparator is sampled at 16 MHz (RANGE = 0, F = 8) or
32 MHz (RANGE = 1, F = 16); F names the ratio at the nominal 2 MHz. At zero input the model's limit cycle
averages 2.280 MHz at F = 8 (fs / f = 7.02, 20 us windows 2.013 to 2.615 MHz) and 2.143 MHz at F = 16
(14.93, 2.016 to 2.267 MHz) over 1 ms at tt (bench model, whole run on 5b4b969). The CIC decimates by 32 or 64 to 20-bit words at 500 kS/s. The datasheet is
doc/datasheet.rst.

    INP/INN -> integ1 -> integ2 -> comp (hysteresis taps by RANGE) -> sampler -> BS, STB -> CIC -> DOUT, DVALID
                 ^          ^        ^                                   |
                 +----------+--------+---------- DAC1, DAC2, DAC3 ------+
    bias -> integ1, integ2, comp

## Results

From the whole `.ci/run` on a clean clone of 5b4b969 (2026-12-25, 81 minutes on 8 cores, with a short
comparator run at nice 19 beside it in its first minutes), corners tt, ss_cold and ff_hot, every loop deck at
a 2 ns largest step and trtol 1, the hysteresis taps at 17 and 20.5 units. integ1, integ2 and the bias are
simulated from their extracted layouts (the merged netlists of `make extracted`) wherever a bench holds them;
the comparator and the sampler are schematics, and the wire loads between blocks are estimates. The run ended
SIGNOFF PASS on integ1, integ2, bias and pwsdm: 50 of 50 rows met and 3 of 3 faults caught. Every figure
equals that of the whole run on 983519b, the same circuits and benches with the jobs in another order (92
minutes). signoff labels every row "schematic", also where blocks ran extracted (row_labels, a tool item in
signoff/pending), so the source column says which ran extracted. Model rows come from the real-number model
with parameters from block runs at the same corner. "Before" is the whole run on 27477b1, with the reset
switches of standard Vt and op-amp 2 bled at 20 uA (design review D28 to D31). lc_f8 and lc_f16 count the
transistor loop from 4 to 24 us, one phase of the limit cycle's slow beat (Limit cycle over its slow beat,
below).

| Row | Limit | Worst | tt / ss_cold / ff_hot | Before, worst | Source |
|---|---|---|---|---|---|
| sndr_f16_tt, sndr_f16 | >= 60 dB tt, >= 57 dB | 68.5 dB | 69.5 / 68.5 / 71.1 dB | 68.2 dB | model, 131072 samples |
| sndr_f8_tt, sndr_f8 | >= 54 dB tt, >= 51 dB | 63.6 dB | 64.9 / 63.6 / 65.0 dB | 63.2 dB | model, 65536 samples |
| sndr_f16_stretch | 66 dB tt, printed | 69.5 dB | tt only | 69.5 dB | model |
| model_lc | +-10 % | -4.2 % | -0.3 / -4.2 / -3.1 % | +5.1 % | model against transistors, F = 8 |
| model_lc16 (the project's) | +-10 % | +5.0 % | +4.3 / +5.0 / -4.3 % | -5.1 % | model against transistors, F = 16 |
| lc_delay_p2, lc_delay_m2 (the project's) | +-6 % | -4.89 % | -4.89 / -0.19 / +0.17 and +2.30 / +1.48 / +0.23 % | -5.04 % | model, loop delay +2 and -2 ns, 1 ms mean, worst of 4 start states |
| lc16_delay_p2, lc16_delay_m2 (the project's) | +-3 % | +0.28 % | -0.12 / -0.12 / -0.20 and +0.28 / +0.07 / +0.12 % | +0.16 % | as above, F = 16 |
| lc_beat_low, lc_beat_high (the project's) | >= 1.4, <= 2.8 MHz | 1.610 / 2.650 MHz | 2.013-2.615 / 1.610-2.000 / 2.000-2.650 MHz | 1.610 / 2.667 MHz | model, 20 us windows over 4 us to 1 ms, 4 start states, F = 8 |
| lc16_beat_low, lc16_beat_high (the project's) | >= 1.4, <= 2.8 MHz | 1.792 / 2.658 MHz | 2.016-2.267 / 1.792-1.987 / 2.300-2.658 MHz | 1.795 / 2.650 MHz | as above, F = 16 |
| sndr_f16_short (the project's) | >= 60 dB tt | 70.3 dB | tt only | 69.6 dB | model, 6 us loop |
| sndr_transistor | >= 57 dB | 75.5 dB | tt only, 8192 samples | 73.5 dB | three blocks extracted |
| lc_f8 | 1.4 to 2.8 MHz | 2.53 MHz | 2.41 / 1.79 / 2.53 MHz | 1.60 MHz | three blocks extracted, 4 to 24 us |
| lc_f16 | 1.4 to 2.8 MHz | 2.52 MHz | 2.07 / 1.79 / 2.52 MHz | 2.57 MHz | three blocks extracted, 4 to 24 us |
| dc_error | +-5 mV | 0.39 mV | 0.25 / 0.39 / 0.32 mV worst of -0.5, 0, 0.5 V | 0.36 mV | three blocks extracted |
| dc_large | +-8 mV | 0.51 mV | 0.44 / 0.51 / 0.38 mV worst of +-0.8 V | 0.45 mV | three blocks extracted |
| against_lc8 to against_model_tt (the project's) | 0 | 0 | 0 in every loop bench at every corner | 0 | three blocks extracted; model's loops |
| offset_sigma | <= 4 mV | 2.45 mV | 30 samples at tt | 2.34 mV | three blocks extracted (see below) |
| offset_mean (the project's, printed) | +-1 mV | 0.25 mV | 30 samples at tt | 0.21 mV | three blocks extracted |
| pm_integ1 / pm_cm_integ1 | >= 55 / 45 deg | 61.5 / 52.3 deg | 70.1 / 78.4 / 61.5 and 62.2 / 68.7 / 52.3 deg | 61.6 / 52.3 deg | integ1, bias extracted |
| pm_integ2 / pm_cm_integ2 | >= 55 / 45 deg | 71.7 / 50.3 deg | 78.0 / 84.9 / 71.7 and 61.3 / 68.1 / 50.3 deg | 67.0 / 51.2 deg | integ2, bias extracted |
| startup | <= 20 us | 0.52 us | 0.31 / 0.52 / 0.10 us (1 us ramp), 0 at 100 us | 0.51 us | three blocks extracted |
| power | <= 2 mW | 1.51 mW | tt only | 1.51 mW | three blocks extracted |
| opamp1_gain (the plan's) | >= 70 dB | 72.7 dB | 80.6 / 81.1 / 72.7 dB | 72.8 dB | integ1, integ2 extracted |
| opamp2_gain (the plan's) | >= 50 dB | 71.1 dB | 80.4 / 81.0 / 71.1 dB | 73.6 dB | integ2 extracted |
| slew_integ1 (the plan's) | >= 6 V/us | 17.2 V/us | 22.5 / 17.2 / 32.8 V/us | 17.4 V/us | integ1, integ2 extracted |
| slew_integ2 (the plan's) | >= 13 V/us | 21.4 V/us | 26.8 / 21.4 / 41.9 V/us | 20.0 V/us | integ2 extracted |
| start_lc8, start_lc16, start_dc, start_dcfs, start_sine (the project's) | 0 | 0 | every run of each bench | 0 | three blocks extracted |
| cic_failures / cic_checked | 0 / >= 100 | 0 / 1088 | no corner | 0 / 1088 | Icarus, model bitstream |
| cic_reset | 0 | 0 | no corner | 0 | Icarus |
| flow_violations | 0 | 0 | no corner | 0 | routed CIC |
| slack_slow / slack_fast | >= 0 ns | 0.506 / 0.126 ns | hold at both | same | routed CIC, 5% derate |

Power rose from 1.41 to 1.51 mW at tt when the bias was drawn (3c0b67f to 4c728fc): the drawn bias gives 10.57 uA an output against 9.94 on the schematic,
because its mirrors are fingers of one width, so the kit's width-dependent models no longer bend their ratio.

The start_* rows count the CLK edges with BS high before the first sampling edge after reset. Their "before"
is bench lc8 at tt on 2f6e81c with the new measure. The op-amp gains are the worst of outputs at VCM and VCM
+- 0.45 V a side. The extracted integ1 carries device mismatch and wiring capacitance. It has no
length-of-diffusion stress or gradient, which the extraction does not carry, and no wire resistance, because
the project keeps signoff's default capacitance-only extraction; the offset figures hold no more than that.
Every bench now reaches its operating point by ngspice's gmin stepping at every corner: with the low-Vt reset
switches the run's logs hold no transient fallback, which dcfs (-0.8 V), slew1 and slew2 took at ss_cold on
bf615e4 and 27477b1.

Three planted faults stand in signoff/pwsdm.toml: bias_startup_off (the start-up injector's gate on VSS, in
the schematic and the drawing, fails startup with 40 us), fault_circuit_model (both integrating capacitors of
integ2 drawn and written ten times too large, fails the project's sndr_f16_short with 51.95 dB on bench
model_tt), and fault_logic (the third comb's delay never loaded, fails cic_failures with 1088). The first two
rebuild the extractions (``make extracted``). The whole run on bf615e4 caught all three; bias_startup_off
reads 40 us at tt and ss_cold and 18.1 us at ff_hot (``signoff sim`` of startup on a patched copy). A fourth, integ1_crossed_gate, is caught by LVS in
integ1.toml.

On the sine bench's own stimulus and 8192-sample record, the model reads 71.5 dB for its first noise draw and
63.6 to 71.5 dB over eight draws at tt, beside the transistors' 73.5 dB (whole run on bf615e4). The model adds
integ1's noise and 10 ps of clock jitter; the transistor run carries neither, so it may read above the model.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | circuit/bias.spice, layout/bias.py | constant-gm reference with start-up, three 10 uA outputs, drawn |
| integ1 | circuit/integ1.spice, layout/integ.py | op-amp 1 (bled cascode first stage), 100 k input and DAC resistors, 5 pF, reset switches, drawn |
| integ2 | circuit/integ2.spice, layout/integ.py | op-amp 2 (as op-amp 1 with a 15 uA bleed), 100 k, 2.5 pF, reset switches, drawn |
| comp | circuit/comp.spice | hysteresis strings with RANGE taps, preamp, StrongARM latch, SR latch reset by RST |
| sampler | circuit/sampler.spice | reset and RANGE synchronisers, strobe, clock gate, DAC flip-flop, single-device DAC switches |
| top | circuit/pwsdm.spice | wiring only |
| CIC | rtl/cic.sv | third-order CIC, R = 64 or 32, 20-bit output |
| model | rtl/pwsdm_model.sv | real-number model of the modulator at its pins |

Both op-amps are two-stage Miller amplifiers with a cascoded lvt NMOS input pair. PMOS bleeders take 20 (op-amp
1) and 15 uA (op-amp 2) of each 30 uA half-tail at the cascode sources, and the PMOS loads, at the bleeders'
current density, stay saturated at 125 C, where the output PMOS leaves them only 0.45 V. Op-amp 2's cascode
turned off on DAC steps at the 20 uA bleed; op-amp 1's keeps 1.46 uA at least and needs the lighter loads for
its 70 dB (design notes, cascode cut-off on a DAC step). Low-Vt reset switches (W 2 / 4, L 0.5) keep the
op-amps in regulation in reset at ss_cold (4.6 k). Op-amp 1 keeps at least 72.2 dB and op-amp 2 at least 70.7 dB
over outputs of VCM +- 0.45 V at every corner and crossing (rows opamp1_gain and opamp2_gain at hot_rchigh,
doc/crossings.txt; ``signoff sim`` on c38d268 at the three corners).

The comparator's output latch is reset by RST, so Q, BS and every DAC node stay at -Vs from power-up through
reset to the first decision. Every loop bench counts the CLK edges with BS high before the first sampling edge
(rows start_lc8, start_lc16, start_dc, start_dcfs and start_sine, max 0).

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

## Layout

`make gds` draws integ1 and integ2 with layout/integ.py (one circuit, two cap sizes) and the bias with
layout/bias.py, on klayout.db and the kit's layers, from the primitives in layout/prims.py; `make layout_png`
draws doc/CELL_layout.png. No GDS is committed. Every port is a metal-4 pin (71/16 with its 71/5 label) on the
block's top edge, and every tap ring is tied to its rail in each gap of the row under it and at its corners.

The op-amps are drawn as mirror images about a VSS shield on the axis: each item left of the axis is placed
again mirrored on the right with the paired nets swapped (SP/SN, C1/C2, X1/X2, ZA/ZB, AOP/AON, OUTN/OUTP,
INP/INN, DN/DP). Each matched island straddles the axis in a pattern that is its own mirror image with the
pair swapped, so both devices see the same distances to the diffusion's ends, and it ends in a dummy finger at
each end on its own diffusion:

| Island | Fingers | Pattern (units of two fingers) |
|---|---|---|
| input pair | W 5 / L 2, two rows | A B A B over B A B A, end dummies (xmdum in the schematic) |
| PMOS: bleeders, loads, CMFB loads, PB, VBC and CMO diodes | W 6 / L 3, one island | each pair a centroid a side, every PB- and CMO-gated device in the same fingers; integ2 turns one bleeder unit a side into a load unit |
| second-stage sinks | W 16 / L 2 | A B B A B A A B |
| output PMOS | W 10 / L 1.2 | A B A B B B A A A B A B (common centroid) |
| IB mirror | W 4 / L 1 | TAIL CT TAIL RT TAIL IB TAIL RT TAIL CT TAIL |
| Rin, Rdac a side | four 24.9 um strips each | rin rdac rdac rin, a common centroid a side |

A paired net's left piece shares its metal-3 track with its mirror image, the two halves of a net are joined by
a bridge between two VSS shields, and C1 and C2 are bridged over the bleeders with their spines over the pair.
Every MIM is reached by a 0.8 um metal-4 strap along one edge, because Magic counts metal 4 over metal 3 across
a top plate that screens it (design notes; pending mim_plate). The bias draws its k = 4 pair as B B A B B with
end dummies and its PMOS mirror as two rows of fourteen units with xm3, xm4 and the three outputs each centred.

![integ1](doc/integ1_layout.png)

Paired-net wiring capacitance of integ1 from Magic's extraction (`make pairs`, doc/pairs.txt, on the tree of
4c728fc); integ2 reads the same to 0.01 fF. The aim is 1 % or 1 fF, whichever is larger. Couplings compare
C(a, n) with C(b, swap(n)) for every other net n; the worst is given.

| Pair | Total, fF | Difference | Worst coupling difference | Before (2f6e81c drawing, review) |
|---|---|---|---|---|
| SP / SN | 190.1 / 189.7 | 0.42 fF | 0.20 fF (to VSS) | 314.0 / 320.2 fF; SP-X2 6.7 against SN-X1 0.3 fF |
| C1 / C2 | 64.0 / 64.4 | 0.38 fF | 0.28 fF (to VSS) | |
| X1 / X2 | 182.7 / 183.1 | 0.42 fF | 0.27 fF (to VSS) | 199.9 / 211.0 fF |
| ZA / ZB | 41.6 / 41.6 | 0.00 fF | 0.21 fF | 128.9 / 137.2 fF; ZB-AOP 7.5 against ZA-AON 0 fF |
| AOP / AON | 153.4 / 153.4 | 0.03 fF | 0.20 fF | |
| OUTP / OUTN | 124.7 / 124.7 | 0.03 fF | 0.15 fF | SN-OUTN 12.5 against SP-OUTP 7.6 fF |
| INP / INN, DP / DN | 37.3, 34.2 each | 0.00 fF | 0.15 fF | |
| inner resistor nodes (rin, rdac, rcn/rcp) | 5.5 to 8.7 | 0.00 fF | 0.15 fF | |

| Block | Size | Area | Wiring C | LVS | Own row (extracted, tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|
| integ1 | 201.5 x 288.1 um | 58036 um2 (42373 before, 35332 on 2f6e81c) | 3022 fF (2613 before, 2219 on 2f6e81c) | match, 14 ports | gbw1 >= 20 MHz: 85.4 / 136.5 / 52.5 MHz |
| integ2 | 201.5 x 273.6 um | 55115 um2 (not drawn before) | 2985 fF | match, 14 ports | gbw2 >= 20 MHz: 71.1 / 127.0 / 44.8 MHz |
| bias | 88.0 x 39.7 um | 3493 um2 (not drawn before) | 415 fF | match, 5 ports | itot_bias <= 40 uA at tt: 37.3 uA (26.4 and 55.1 uA at ss_cold and ff_hot, bench bias_op) |

Sizes, areas, wiring and own rows are from the configurations' runs in the whole run on 4c728fc; the bias's
ss_cold and ff_hot currents from `signoff sim` of bias_op on the same extraction. The plan's 40 uA is the bias
share of its power budget at tt, so the row holds at tt; at ff_hot the constant-gm core runs 55 uA. DRC (the
kit's KLayout deck and Magic) finds no violation in any of the three. The mirrored drawing is larger and carries
more wiring than the drawing it replaces, because every paired net has a spine on each side. Fault
integ1_crossed_gate (a crossed gate in the pair's upper row) is caught by LVS.

The benches simulate the drawn blocks from the project's own extraction. `make extracted` has Magic extract
each GDS (signoff extract) and layout/fingers.py turn the fingers of each device (same four nets, model, w and
l) into one kit instance with m and mult equal to their number, with each finger's junction areas and every
wiring capacitor (164 MOSFETs to 46 in integ1, 83 to 14 in the bias). signoff signs each off through its
`extracted` key, which requires it to match the schematic and to hold Magic's capacitance. The extraction
carries device mismatch and wiring capacitance. It has no length-of-diffusion stress or gradient, which Magic
does not extract (the mirrored islands cancel the first by their drawing), and no wire resistance, because
the project keeps signoff's default capacitance-only extraction. The estimated wire loads of circuit/pwsdm.spice
all sit on nets between blocks and stay until the top level is drawn.

The kit's standard cells of the sampler are simulated without junction areas, because signoff keeps their plain SPICE.
`make junctions` puts the sampler on Magic-extracted copies of them instead, which delays the DAC edges by 122
to 427 ps and adds 3.1 to 3.4 uA (doc/kit_junctions.txt, schematic sampler).

## Limit cycle over its slow beat

At zero input the limit cycle is no fixed orbit. Each half-period is a whole number of sampling periods (3, 4
and 5 at tt, F = 8), and their mix moves slowly, so the frequency counted over 20 us swings over a beat of
70 to 340 us (model, whole run on 5b4b969 and `make crossings` on e06c6c9), with no noise, no jitter and ideal op-amp gain. lc_f8 and lc_f16 count one window, 4 to 24 us
of bench time, which is one phase of that beat. Bench model runs the model 1 ms from 4 us (50 windows of
20 us) from four start states and prints for each range the 1 ms mean, the lowest and highest window and the
beat period (meas/beat.py: the first autocorrelation peak of 20 us windows slid by 1 us). Rows lc_beat_low to
lc16_beat_high hold every window within 1.4 to 2.8 MHz at each corner, and the loop-delay rows hold the shift
of the 1 ms mean (design review D26 and D27).

| Set | F = 8: mean, windows, beat | F = 16: mean, windows, beat | Run |
|---|---|---|---|
| tt | 2.280 MHz, 2.013 to 2.615, 198 us | 2.143 MHz, 2.016 to 2.267, 106 us | whole run on 5b4b969 |
| ss_cold | 1.793 MHz, 1.610 to 2.000, 198 us | 1.890 MHz, 1.792 to 1.987, 93 us | whole run on 5b4b969 |
| ff_hot | 2.315 MHz, 2.000 to 2.650, 337 us | 2.467 MHz, 2.300 to 2.658, 160 us | whole run on 5b4b969 |
| hot_rchigh | 1.796 MHz, 1.600 to 1.987, 276 us | 1.691 MHz, 1.605 to 1.778, 147 us | `make crossings` on e06c6c9 |
| cold_rclow | 2.319 MHz, 2.032 to 2.641, 151 us | 2.572 MHz, 2.442 to 2.679, 69 us | `make crossings` on e06c6c9 |

The mean and the beat are those of the measured reset state, the windows the lowest and highest over the four
start states. The taps were swept again on these windows, within three units of each (doc/tapsweep.txt), and
stay at 17 and 20.5 units: the taps with more room to the band gain less than the one cycle in 53 that a
20 us window resolves, and miss loop-delay rows that these keep (design notes, limit cycle over its slow beat).

`make beat` (outside CI, doc/beat.txt) runs the loop on transistors at zero input for one model beat period
and one window, and at least 200 us, at the band's top (lc8 and lc16 at ff_hot) and bottom (lc8 at ss_cold,
where the model's lowest windows are), three runs side by side, and the model with the same corner's
parameters (bench model's figures on 36adba7) over the same windows. It ran on 57740e1, beside `make
crossings` and a whole `.ci/run`; its table comes from meas/beatrun.py as of 1d62b35. integ1, integ2 and the
bias ran extracted, the comparator and the sampler as schematics.

| Point | Span | Transistors: mean, windows | Model: mean, windows | Against | Time |
|---|---|---|---|---|---|
| lc8 at ff_hot | 4 to 344 us, 17 windows | 2.393 MHz, 2.078 to 2.650 | 2.303 MHz, 2.025 to 2.633 | 0 | 97 min |
| lc16 at ff_hot | 4 to 204 us, 10 windows | 2.435 MHz, 2.300 to 2.572 | 2.498 MHz, 2.330 to 2.641 | 0 | 58 min |
| lc8 at ss_cold | 4 to 204 us, 10 windows | 1.748 MHz, 1.600 to 1.897 | 1.792 MHz, 1.641 to 1.968 | 0 | 61 min |

No transistor window leaves the band: the highest, 2.650 MHz for lc8 at ff_hot (224 to 244 us), leaves 5.4 %
to 2.8 MHz, and the lowest, 1.600 MHz for lc8 at ss_cold (its first window), 14 % above 1.4 MHz. The
transistors beat as the model does, with window ranges within 4 % of the model's, but not in step with it: at
ff_hot, F = 8, the transistors' windows rise for 220 us where the model's peak at 164 us, so the two compare
over a whole beat, not window by window.

## Loop step and latch decisions

Every loop deck (lc8, lc16, dc, dcfs, sine and the loops of bench model and model_tt) takes its largest step
and tolerances from bench/loop.inc: 2 ns and trtol 1. With ngspice's trtol of 7 the step control let the
comparator latch resolve against its input (lc8 at ff_hot: 14 of 378 decisions, the worst against 654 mV; at
0.25 ns still 3), so the loop figures were partly the simulator's. Each loop bench now prints `against`, the
sampling edges where Q goes against the preamp differential by more than 10 mV (meas/decisions.py), held at 0
by the rows against_lc8 to against_model_tt. The settings tried, with counts, figures and times, are in the
design notes (latch decisions set by the step control).

`make stepref` (outside CI) runs lc8 and dc at 0 V at each corner at a reference setting (0.25 ns, trtol 1,
chgtol 1e-16, reltol 1e-4), at half of it, and at the adopted setting, every one over 24 us, and writes
doc/stepref.txt: the decisions that halving changed, and the adopted figures against the reference (0.5 % of
the limit cycle, 0.1 mV of DC error). On the tree of a5dcfc6 (taps at 17 and 20.5 units) halving changed no
decision of 320 at any corner. The adopted setting meets the reference at ff_hot and misses it at tt and
ss_cold, where its loop leaves the reference's orbit at a decision of small preamp differential and runs
another: lc8 +0.64 % and -0.65 %, DC error 0.25 and 0.34 mV off. A finer largest step (1 and 0.5 ns) changes
nothing; reltol 1e-4 or chgtol 1e-16 gives the reference's orbit at 1.8 and 2.4 times the time, which would
take the sine record past the 90 minutes of the whole run (design notes, adopted step against the references
at the new taps; step_reference in signoff/pending). On the tree before the taps moved (9eafd01, 20 and 24
units) the adopted setting met lc8 at all three corners, and dc at 0 V over 46 us was within 0.073, 0.001 and
0.032 mV of the 0.25 ns reference, whose halved run did not finish in 4 hours.

Before and after, at tt / ss_cold / ff_hot, integ1, integ2 and bias extracted in all. Before: the whole run
on 9eafd01 (2 ns and trtol 7, sine 1 ns, bench model's loops 0.25 ns; taps at 20 and 24 units). Step: `signoff
sim` of each bench at trtol 1, taps unchanged. Step and taps: `signoff sim` at trtol 1 with the taps at 17 and
20.5 units (doc/tapsweep.txt), and for the cells marked (w) the whole `.ci/run` on e1d46ed, which also gave
every figure of the last column again and 0 against in every loop run at every corner, as did the whole run on
bf615e4 (Results).

| Row | Before | Step | Step and taps |
|---|---|---|---|
| lc_f8 | 1.67 / 1.60 / 2.03 MHz | 1.652 / 1.600 / 2.065 MHz | 2.410 / 1.600 / 2.078 MHz |
| lc_f16 | 1.94 / 1.61 / 2.21 MHz | 1.941 / 1.605 / 2.058 MHz | 2.071 / 1.994 / 2.572 MHz |
| dc_error, worst of -0.5, 0, 0.5 V | 0.33 / 0.31 / 0.27 mV | not run | 0.24 / 0.28 / 0.36 mV (w) |
| dc_large, worst of +-0.8 V | 0.38 / 0.48 / 0.43 mV | not run | 0.44 / 0.33 / 0.45 mV (w) |
| sndr_transistor, tt | 72.2 dB | not run | 73.5 dB (w) |
| model_lc | -2.5 / +3.9 / -2.5 % | -1.90 / +5.10 / -3.13 % | +5.04 / +5.10 / -2.50 % |
| model_lc16 | +2.4 / +4.2 / -5.0 % | +2.20 / +4.58 / -2.34 % | -2.50 / -5.13 / +2.68 % |
| decisions against, lc8 / lc16 at ff_hot | 14 / not counted | 0 / 0 | 0 / 0 |

The sine record (bench sine) takes the same step. It kept 1 ns before, because at 2 ns and trtol 7 its
integrator peaks moved by 7 and 13 % against 1 ns; those 2 ns runs carried the false decisions above. At
trtol 1 the record at 1 ns (``signoff sim`` of a copy of the deck at tt on a5dcfc6, beside other runs) reads
69.1 dB, 0 decisions against and integrator peaks of 0.597 / 0.590 V, against 73.5 dB and 0.597 / 0.588 V
at 2 ns in the whole run on bf615e4. The peaks agree within 0.3 %; the SNDR differs by 4.4 dB, more than the
3 dB that the tone's phase moves it at one step (below), as the two runs take different orbits of the loop.
Both clear the 57 dB limit by over 12 dB.

## The sine record and its time step

Bench sine records 8192 samples of BS at 32 MHz with a -10 dBFS tone in bin 5. The 62.5 kHz band holds
16 bins. The Blackman-Harris window gives 4 to DC and 9 to the tone, so the in-band noise rests on 7 bins, and
the figure moves by about 3 dB with the tone's phase. It shows that the transistors convert, and the model will
carry the SNDR. The record of the whole run on 5b4b969 (integ1, integ2 and the bias extracted) reads 75.5 dB. Runs of the schematic at tt with the tone's phase moved (`signoff sim` on copies of the deck,
step and phase changed, fixed measure):

| Phase | 1 ns: SNDR | 1 ns: v1 / v2 peak | 2 ns: SNDR | 2 ns: v1 / v2 peak |
|---|---|---|---|---|
| 0 deg | 70.6 dB | 0.656 / 0.683 V | 72.6 dB | 0.703 / 0.777 V |
| 120 deg | 68.8 dB | 0.657 / 0.684 V | 67.7 dB | 0.704 / 0.774 V |
| 240 deg | 71.3 dB | 0.653 / 0.679 V | 72.3 dB | 0.705 / 0.764 V |

The in-band figures of the two steps overlap inside their own spread, so they decide nothing. The integrator
peaks do: they differ between the steps by 7% (v1) and 13% (v2), against at most 0.6% and 1.7% over the phases at one
step, and the noise from 78 to 250 kHz reads -42.5 to -43.4 dBc at 1 ns against -39.3 to -43.1 dBc at 2 ns.
These runs were at trtol 7, and the record now takes the loop step (above). At trtol 7 the lc and dc benches
had kept 2 ns: at tt lc8 and lc16 read the same at both steps
(1.778 and 1.806 MHz, schematic), at ss_cold lc16 reads 1.600 MHz at 2 ns against 1.626 MHz at 1 ns, and at ff_hot lc8 2.164
against 2.058 MHz, a neighbouring orbit of the sampled loop (design review R3), and dc read the same at both
steps in earlier runs.

`make sine_corners` runs the sine record once at the slow and fast corners (doc/sine_corners.txt, schematic,
phase 0): 70.1 dB at ss_cold and 73.7 dB at ff_hot.

## Crossings

`make crossings` runs each block's shortest bench once at the two crossings of the passives against the
transistors (doc/crossings.txt, integ1, integ2 and the bias extracted and the other blocks schematic, run on the
tree of e06c6c9, six jobs at once with nothing else beside them, outside CI; slew1 and slew2 are new in the
list). Every block works at both, and no loop run decides against its input. Every row of the specification
and of the project holds there but the F = 16 loop-delay shift, which the rows hold at the three corners: 2 ns
more and less delay move the model's 1 ms mean -0.12 / +4.34 % at hot_rchigh and -3.90 / +8.64 % at
cold_rclow against 3 % (pending lc16_delay_crossings). comp_delay is centred on the threshold at tt, so its
+-0.1 mV steps land 0.006 / -0.194 mV and 0.192 / -0.008 mV at the crossings. "Before" is the run on ae2b028
(27477b1's circuits), with the reset switches of standard Vt and op-amp 2 bled at 20 uA.

| Bench | hot_rchigh: ff, 1.62 V, 125 C, res and cap high | cold_rclow: ss, 1.62 V, -40 C, res and cap low | Before |
|---|---|---|---|
| bias_op, total current | 37.4 uA | 37.8 uA | same |
| startup, 1 us / 100 us ramp | 0.32 / 0 us | 0.47 / 0 us | 0.32, 0.46 us |
| integ_ol, gain at x = 0 / +-0.9 V | 76.4 / 72.2 dB | 82.3 / 80.7 dB | 75.7 / 71.7, 82.8 / 81.1 dB (100 k load) |
| integ2_ol, gain at x = 0 / +-0.9 V | 75.3 / 70.7 dB | 82.4 / 80.6 dB | 77.5 / 73.0, 83.7 / 81.8 dB |
| loop1, margin differential / common mode | 72.8 / 66.4 deg | 68.6 / 57.3 deg | 72.8 / 66.5, 68.6 / 57.3 deg |
| loop2, margin differential / common mode | 79.7 / 65.5 deg | 76.9 / 56.4 deg | 76.4 / 65.9, 73.6 / 56.7 deg |
| slew1, slew rate / virtual-ground peak | 20.1 V/us / 24.2 mV | 25.9 V/us / 26.3 mV | new |
| slew2, slew rate / virtual-ground peak / settling | 24.2 V/us / 34.8 mV / 15.2 ns | 29.5 V/us / 38.4 mV / 9.6 ns | new |
| comp_delay, decision at +0.1 / -0.1 mV step | 0.54 / 0.35 ns | 0.84 / 1.28 ns | same |
| sampler_ron, NMOS / PMOS | 161.6 / 161.3 ohm | 128.9 / 163.2 ohm | same |
| lc8 / lc16, 4 to 24 us | 1.620 / 1.615 MHz | 2.481 / 2.489 MHz | 1.922 / 1.673, 2.300 / 2.446 MHz |
| dc error at -0.5 / 0 / +0.5 V | -0.08 / 0.08 / 0.30 mV | -0.15 / 0.22 / 0.43 mV | 0.05 / 0.16 / 0.30, -0.16 / 0.18 / 0.45 mV |
| CLK edges with BS high before the first sample, lc8 / lc16 / dc | 0 / 0 / 0 | 0 / 0 / 0 | same |
| decisions against the preamp, lc8 / lc16 / dc | 0 / 0 / 0 | 0 / 0 / 0 | same |
| power (lc16) | 1.365 mW | 1.400 mW | 1.365, 1.400 mW |
| bench model: reset state v1 / v2 | 0.022 / 0.023 V | 0.060 / 0.065 V | 0.230 / 0.276, 0.503 / 0.673 V |
| bench model: op-amp input difference in reset, 1 / 2 | 0.05 / 0.09 mV | 0.03 / 0.05 mV | 21.3 / 52.4 mV at cold_rclow (where RST falls) |
| bench model: SNDR F = 8 / F = 16 | 60.4 / 67.0 dB | 67.1 / 72.2 dB | 61.0 / 66.3, 66.5 / 72.4 dB |
| bench model: model against transistors, F = 8 / F = 16 | +0.64 / +0.96 % | +5.42 / +5.40 % | -3.33 / +3.13, -7.26 / +3.84 % |
| bench model: limit cycle over 1 ms, F = 8 | 1.796 MHz, windows 1.600 to 1.987, beat 276 us | 2.319 MHz, windows 2.032 to 2.641, beat 151 us | 1.781, 2.308 MHz |
| bench model: limit cycle over 1 ms, F = 16 | 1.691 MHz, windows 1.605 to 1.778, beat 147 us | 2.572 MHz, windows 2.442 to 2.679, beat 69 us | 1.692, 2.563 MHz |
| bench model: loop delay +2 / -2 ns, F = 8 | -0.37 / +0.26 % | +0.19 / +0.11 % | +0.17 / -0.22, -0.10 / +0.20 % |
| bench model: loop delay +2 / -2 ns, F = 16 | -0.12 / +4.34 % | -3.90 / +8.64 % | -0.15 / +3.52, -3.52 / +8.55 % |

The reset state moved, so the 20 us transistor windows read another phase of the slow beat: lc8 at
hot_rchigh reads 1.620 MHz against 1.922, within the model's windows of 1.600 to 1.987 MHz there. The input
noise of integ1 at 100 kHz reads 114.1 nV/rtHz at hot_rchigh (integ_ol .noise on 27477b1 with integ2 as its
load, an estimate), above the plan's 100 nV/rtHz, and stands in the pending list with op-amp 1's own 20.2.

## Model

rtl/pwsdm_model.sv is a real-number model of the modulator at the pins of the transistor top level. Between
the sampling edges and the DAC edges it advances the state equations exactly (a matrix exponential of each
interval, cached by its length):

    du1/dt = w1x (x - 2 vos1 + n) - w1y y1 - l1 u1     dv1/dt = (u1 - v1) / lag1
    du2/dt = w2x v1 - w2y y2 - l2 u2                   dv2/dt = (u2 - v2) / lag2
    dq/dt  = (v2 - th(range, y) - q) / lag_comp        d = q > 0 at each sampling edge

with l = (wx + wy) / a for each op-amp's DC gain a, n the input-referred noise of integ1 as a seeded
sequence, and an assumed 10 ps rms jitter on both edges. A late DAC edge holds the old DAC levels and
threshold for its delay, and every state moves by its row of the system matrix times that change. vos1 is
the integ1 deck's vsd - vod/a1, and the loop nulls vsd, so the bitstream mean is x - 2 vos1. Bench model
(meas/model.py, one command bench with its blocks in `cell`) runs six decks at its corner, two at a time,
through the sign-off header and netlist (bench/model/, meas/model_params.py): integ1 and integ2 in AC (w, DC
gain, excess lag over 1 to 6 MHz, offset, .noise), the comparator on slow ramps and in AC, one deck a tap
(thresholds, preamp lag), and the whole loop at zero input from reset at 16 MHz and at 32 MHz, at the loop
step of bench/loop.inc (reset state as the integrating capacitors' voltages, release, DAC levels, CK to DAC edge
delays and the limit-cycle frequencies). It then runs the model from the same reset state, released where
RST falls, on the same edges. The lags were added after the first cut ran 21% fast, and the start state and
step setting after the loop decided against its input (doc/design_notes.rst). Bench model_tt runs the same
decks with a 6 us loop and the model at F = 16 alone, at tt, and carries the circuit fault.

| Figure (bench model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| w1 / w2 | 1.963 / 3.859 Mrad/s | 1.638 / 3.215 Mrad/s | 2.365 / 4.653 Mrad/s |
| op-amp 1 / 2 DC gain | 81.8 / 81.8 dB | 82.2 / 82.4 dB | 76.5 / 75.2 dB |
| excess lag integ1 / integ2 / preamp | 5.50 / 5.87 / 2.14 ns | 6.65 / 7.04 / 2.80 ns | 4.69 / 5.04 / 1.87 ns |
| CK to DAC edge, rise / fall | 16.14 / 16.21 ns | 16.39 / 16.48 ns | 16.05 / 16.09 ns |
| reset state v1 / v2 (capacitor voltages) | 0.022 / 0.023 V | 0.047 / 0.050 V | 0.018 / 0.019 V |
| op-amp 1 / 2 input difference in reset | 0.03 / 0.05 mV | 0.03 / 0.04 mV | 0.05 / 0.10 mV |
| integ1 input noise (.noise, estimate) | 94.2 nV/rtHz | 83.8 nV/rtHz | 111.5 nV/rtHz |
| limit cycle at 16 MHz, transistors / model | 2.410 / 2.403 MHz | 1.789 / 1.714 MHz | 2.532 / 2.454 MHz |
| limit cycle at 32 MHz, transistors / model | 2.071 / 2.161 MHz | 1.789 / 1.879 MHz | 2.516 / 2.408 MHz |
| model over 1 ms, F = 8: mean, windows, beat | 2.280, 2.013 to 2.615 MHz, 198 us | 1.793, 1.610 to 2.000 MHz, 198 us | 2.315, 2.000 to 2.650 MHz, 337 us |
| model over 1 ms, F = 16: mean, windows, beat | 2.143, 2.016 to 2.267 MHz, 106 us | 1.890, 1.792 to 1.987 MHz, 93 us | 2.467, 2.300 to 2.658 MHz, 160 us |
| loop delay +2 / -2 ns, F = 8: 1 ms mean (first window) | -4.89 / +2.30 % (-7.93 / +3.93) | -0.19 / +1.48 % (+1.40 / +7.90) | +0.17 / +0.23 % (+2.27 / -2.08) |
| loop delay +2 / -2 ns, F = 16: 1 ms mean (first window) | -0.12 / +0.28 % (-1.98 / +1.93) | -0.12 / +0.07 % (-1.61 / -1.60) | -0.20 / +0.12 % (-2.13 / +2.70) |
| SNDR F = 8, 4 draws | 63.6 to 64.9 dB | 62.9 to 63.6 dB | 64.8 to 65.1 dB |
| SNDR F = 16, 4 draws | 68.7 to 70.1 dB | 67.3 to 68.5 dB | 71.1 to 72.1 dB |
| SNDR on the sine bench's record, 8 draws | 66.3 to 72.7 dB | 67.1 to 73.0 dB | 68.5 to 76.2 dB |

All from the whole run on 5b4b969 (taps at 17 and 20.5 units, loops at 2 ns and trtol 1), and the first draw
of each SNDR is the row figure. The loop-delay rows are the worst of four start states on the 1 ms mean, with
the first window's shift beside them; the beat windows are the lowest and highest over the four start states.
The taps were placed by the model's delay sweep over 16 start states (design notes, taps off a frequency
step) and kept by a sweep on the beat's windows (doc/tapsweep.txt). On the 1 ms mean, +-2 ns of delay stays
within half of one fs/N step at every corner, as the plan aimed; on the first window alone it did not at tt
(F = 8, -7.93 %), because the delay moves the beat's phase. At the crossings the F = 16 shift reaches 4.3 and
8.6 % (pending lc16_delay_crossings). In the run on 27477b1 the model followed the transistor bits for 3 us
or more after release at five of the six corner and range pairs (not counted again since), and then parted from them in the phase of the beat, so model_lc and
model_lc16 compare two phases of it over most of their window.

The model's SNDR moves with the noise and jitter draw and with the sixth digit of a parameter, because the
sampled loop's orbit does: over four draws the long records move by about 1.5 dB, and the 8192-sample record
by up to 12 dB. With ideal parameters tests/test_model.py holds the model to eq. 10 of "Continuous-Time
Sigma-Delta Modulator With an Embedded Pulsewidth Modulation" (63.2 and 69.2 dB within 1.5 dB), to eq. 8
(2 MHz within 2% at a 1 GHz sampling rate and h = 0.5) and to 1 - x² within 2% up to x = 0.8. Its
results: 63.4 and 70.2 dB, 1.976 MHz, and ratios within 0.5%.

## Logic

The CIC (rtl/cic.sv) takes BS on rising CLK edges with STB high, maps it to ±1 and integrates three times in
20-bit registers, which wrap safely. It decimates by 64 at RANGE = 1 (fs = 32 MHz) and by 32 at RANGE = 0
(fs = 16 MHz), both to 500 kS/s, and shifts the R = 32 word left by three, so full scale reads ±2^18 in
both ranges. RANGE passes two flip-flops, and a change clears the CIC. DVALID stays low for the first three
words after reset or a change.

| Port | Direction | Description |
|---|---|---|
| clk | input | CLK, 32 MHz |
| reset_n | input | RESET_N, asynchronous, released by the sampler's synchronised reset |
| range_in | input | RANGE |
| stb | input | STB, one bit taken per rising CLK edge with STB high |
| bs | input | BS, 1 is +1 |
| dout[19:0] | output | word, two's complement |
| dvalid | output | one CLK cycle per word |

Bench cic (bench/cic_tb.sv, Icarus) drives the CIC with the model's bitstream (ideal parameters) at -10 dBFS
and at 0.9 V DC through both ranges, with a RANGE change and a reset in mid-record, and compares every word
with a direct sinc³ sum of the bits taken. It also checks the three held words, one word every R bits and
DVALID one CLK wide. Bench cicreset starts every flip-flop unknown and counts unknown DOUT and DVALID bits
over 2200 cycles through reset, release and a RANGE change. Bench flow (bench/flow.sh) runs the stock
OpenROAD flow on sky130hd at 32 MHz with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty
and a 5% derate, then times the routed CIC one corner a session with OpenRCX parasitics. BS is timed from the
falling edge. The flow's own `make lvs` fails as installed (the platform CDL), so the bench runs no LVS.

| Figure | Result | Run |
|---|---|---|
| words compared, failures | 1088, 0 | bench cic |
| unknown output bits after reset | 0 | bench cicreset |
| route and antenna violations | 0 | bench flow |
| worst slack slow / fast | 0.506 / 0.126 ns, both hold; setup 0.941 ns on BS to the first integrator at slow | bench flow |
| cells, flip-flops, area | 1190 and 152, 12162 um2 with taps, die 166.9 x 166.9 um | bench flow |

## Use

`signoff` is a tool this project needs: it runs the benches at every corner and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. The logic and the model also need Icarus
Verilog (12 or 13), and bench flow needs Yosys, OpenROAD and the OpenROAD flow scripts at $FLOW_HOME.

    make sim
    make ci

`make sim` runs one bench at one corner (BENCH=lc8 and CORNER=tt unless given). `make ci` is the test
command, which CI runs: the GDS of integ1, integ2 and the bias and their merged extractions, then `signoff
run` on every configuration in signoff/, pwsdm first on six jobs (SIGNOFF_JOBS) with integ1, integ2 and bias
after one another on one job beside it, and the unit tests of the measurements beside both; the
configurations' reports are printed when all have ended. Each target installs the
pinned Python packages that it needs (numpy 2.4.6, and pytest 9.2.0 for the tests) and Icarus where it is
missing. `make block BENCH=integ_ol
CORNER=ff_hot` runs one of the block benches (blocks/blocks.toml). Outside CI, `make crossings`, `make
sine_corners`, `make junctions` and `make beat` write doc/crossings.txt, doc/sine_corners.txt,
doc/kit_junctions.txt and doc/beat.txt (its three transistor runs take 1 to 1.6 hours side by side),
and `make layout_png` draws doc/integ1_layout.png, doc/integ2_layout.png and doc/bias_layout.png; `make pairs`
writes doc/pairs.txt. `make plots` draws doc/sndr_amplitude.png,
doc/spectrum_f16.png and doc/lc_dc.png from the last whole run's folder (build/signoff/pwsdm/spec) with
matplotlib 3.11.2; the committed plots come from the run on 3c0b67f above.

## CPU time

One thread a run, from the whole run on 5b4b969 on 8 cores. `make ci` starts pwsdm's sign-off first on six
jobs, which run in the order of the rows (the sine record first, 28 s into the run), with the tests and the
block configurations beside it; bench model runs two loops a job, so up to nine ngspice runs shared the
cores while it ran. Wall time a run, from the run folder's files. integ1, integ2 and the bias run as their
merged extractions.

| Bench | Runs | Simulated | Maximum step | Time a run |
|---|---|---|---|---|
| sine | 1 | 263 us | 2 ns, trtol 1 | 4697 s (5064 s on 983519b, 5131 s on 27477b1) |
| dc | 9 | 46 us | 2 ns, trtol 1 | 624 to 829 s |
| dcfs | 6 | 46 us | 2 ns, trtol 1 | 662 to 708 s |
| lc8 | 3 | 24 us | 2 ns, trtol 1 | 382 to 454 s |
| lc16 | 3 | 24 us | 2 ns, trtol 1 | 410 to 438 s |
| offset | 30 | operating point | | under 2 s |
| loop1, loop2, integ_ol, integ2_ol | 3 each | op and ac | | 3 to 6 s |
| startup | 6 | 41 to 140 us | | 6 to 8 s |
| model | 3 | 4 block decks, two 24 us loops at once, model records (1 ms beat runs too) | 2 ns, trtol 1 (loops) | 985 to 1027 s |
| model_tt | 1 | 4 block decks, 6 us loop, one model record | 2 ns (loop) | 137 s |
| cic, cicreset | 1 each | Icarus | | 8 s, under 1 s |
| flow | 1 | OpenROAD, two corners timed | | 229 s |
| slew1 | 3 | 4 us | 0.05 ns | 69 to 87 s |
| slew2 | 3 | 4 us | 0.05 ns | 75 to 88 s |

The sine record bounds the run: it started 28 s in and took 4697 s, the other benches ended 59 minutes in,
and the three planted faults then took 147 s, 81 minutes in all, against the 30 that CI aims at (ci_time in
signoff/pending) and the 90 it must never pass. The same tree with the tests, the extractions and the block
configurations first and pwsdm on eight jobs took 92 minutes on 983519b: the record started 5 minutes in and
shared the cores with up to ten runs (design notes, whole run past 90 minutes). Earlier: 92 minutes on
27477b1 with three design runs beside it at nice 19, 80 on bf615e4, 70 on 230d40f, and 38 on 3c0b67f before
the loop step moved to trtol 1. No simulator option tried saves time and keeps the decisions; with the
comparator and the sampler extracted too, a copy of the record ran 6 % slower.

The merged extraction took about a fifth off each loop run: lc8 at tt ran 134 s merged
against 168 s on Magic's netlist and 123 s on the schematic, side by side. Time points and Newton iterations
(4.5 a point) are the same on all three netlists, so they come from the loop itself; bypass, gear and a
higher iteration limit were tried on the sine deck and none was kept (design notes, whole run past 90
minutes). All loop runs use KLU.
