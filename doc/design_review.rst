Design review
=============

The plan was reviewed before design by reading it against the specification and by stepping the ideal loop
equations over each CLK half period. Each fault below was shown by a concrete case, and the plan was fixed before
the circuits were drawn up. A second reading of the plan added the start-up case S1. A review of the first whole
sign-off run added D1 to D6, a review of the run on 2f6e81c added D7 to D16, a layout review of integ1 added D17 onwards, a review of the run on 36adba7 added D26 and D27, and a review of the run on 2855587 added D28 to D33. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop delay from threshold to DAC edge is 47 ns at F = 8 and 31 ns at F = 16, so one hysteresis
       fraction runs the F = 16 loop 11 to 26% faster. Tuned for F = 8 it reaches 3.2 MHz at the res-low,
       -40 C crossing; tuned for F = 16 the F = 8 loop falls to 1.37 MHz at ss_cold.
     - high
     - RANGE selects the hysteresis tap (a = 0.2 for F = 8, 0.2424 for F = 16 in the first cut). Final taps
       come from the model with the measured delays.
     - Rows lc_f8 and lc_f16 at every corner; ``make crossings`` runs lc8, lc16 and dc at res/cap high with
       125 C and res/cap low with -40 C (doc/crossings.txt).
   * - R2
     - The corner spread scaled 2 MHz by 1/(R2 C2) and left out the fixed loop delay and the fs/N steps;
       with 12 ns of extra delay F = 8 reads 1.39 MHz at ss_cold.
     - high
     - Extra loop delay budgeted at 10 ns at ss_cold and measured per corner.
     - Rows lc_f8 and lc_f16 at every corner and the crossing runs. Bench model prints the CK to DAC delay
       (16.0 to 16.5 ns) and the frequency moved by +-2 ns (+7.8% at tt for 2 ns less, under 2% otherwise).
   * - R3
     - The zero-input orbit depends on the start state (1.65 to 2.00 MHz from twenty starts), so a model
       started at zero and a transistor run started from railed integrators disagree by 10%.
     - high
     - RESET_N shorts each integrating capacitor, clears the DAC flip-flop and stops the strobe; its release
       is synchronised to CLK inside the sampler, and every loop bench releases it on a CLK edge.
     - Every loop bench (lc8, lc16, dc, dcfs, sine) starts in reset and releases it on the falling CLK edge
       at 270.625 ns. The model starts from the reset state measured at its corner and releases it on the
       same edge: row model_lc (-3.8 to +0.6%); tests/test_model.py checks that two model runs from reset
       give the same bitstream and that the loop benches release on a falling edge.
   * - R4
     - At x = +0.5 V and 16 MHz a plain mean over whole cycles in 40 us is off by up to 2.3 mV, and the
       finite-gain term is 1.0 mV at 60 dB; the budget summed to 5.8 to 6.7 mV against 5 mV.
     - high
     - The dc benches weight whole limit cycles with a triangle over 42 us and print the plain mean beside it;
       op-amp 1 gain of 70 dB or more.
     - Row dc_error at every corner; tests/test_bitstream.py checks both averages on known pulse trains and
       that the triangle removes the end state of a first-order loop. Op-amp 1 reaches only 48.4 dB at
       ff_hot (bench integ_ol), which is pending.
   * - R5
     - Slew was sized for 0.59 V at typical w: at ff_hot and +-0.8 V op-amp 1 needs 4.5 V/us and op-amp 2
       10.4 V/us.
     - medium
     - At least 6 V/us (op-amp 1) and 13 V/us (op-amp 2), differential, at every corner.
     - Row dc_large, and rows slew_integ1 and slew_integ2 of the plan (benches slew1, slew2).
   * - R6
     - v2 reaches +-0.64 V per side at \|x\| = 0.8 and F = 8, at the edge of the output range at 1.62 V;
       beyond \|x\| = 0.9 op-amp 2 clips.
     - medium
     - Swings restated; the stable input range is +-0.9 V.
     - dc and dcfs print v1_peak_v, v2_peak_v and the lowest and highest side voltage; row dc_large.
   * - R7
     - The CPU budget counted 150 devices at 2 s per us; the loop holds far more, and the 264 us sine record
       alone was estimated at 18 to 26 minutes.
     - medium
     - The rate is measured on the whole loop and the benches are sized from it; the sine record is a job of
       its own.
     - The CPU time of each bench in the README.
   * - R8
     - A bias that settles before a slow ramp ends gives a negative start-up time, which a lone maximum
       fails.
     - medium
     - The start-up bench prints max(0, t_settled - t_ramp_end).
     - Row startup at both ramps and every corner; tests/test_settle.py.
   * - S1
     - The constant-gm bias has a second stable state near zero current. If the start-up branch fails, every
       current stays at its leakage value, which the bench would take as its final value, and the row would
       pass on a dead chip.
     - high
     - The targets come from an operating point of the running bias at the same corner. The bench fails when
       a target is not live or a current never reaches 5% of it.
     - Row startup; tests/test_settle.py plants a dead bias, which must fail.
   * - D1
     - The sine record started 7 minutes into the whole run and ended it, so the run took 35 minutes.
     - low
     - The locked limits list the sine row first, and the project's copy follows it.
     - ``signoff lock``; the start order in the whole run's log.
   * - D2
     - The SNDR measure took the last in-band bin as floor(band n / rate) with the rate from CLK edges. At tt
       that rate came out as 32000000.00035 Hz, bin 16 (62.5 kHz, the loudest in-band noise bin) was dropped,
       and the record read 75.3 dB instead of 70.6 dB.
     - high
     - The band is counted from the nominal rate (``--rate 32e6``), with a 1e-9 guard against rounding, and a
       rate from the edges that is more than 1e-4 off fails the run.
     - tests/test_spectrum.py: noise in the top in-band bin alone, a rate 1e-11 high and low, a known answer at
       the bench's own 8192 samples; tests/test_bitstream.py: a wrong or missing nominal rate fails.
   * - D3
     - 8192 samples at 32 MHz hold 16 in-band bins, 9 of them the tone's and 4 the DC's, so the figure rests on
       7 bins and moves by about 3 dB with the tone's phase. A 1 ns against 2 ns comparison of one record
       (75.3 against 72.6 dB) decided the time step.
     - medium
     - Three tone phases at each step were run. The in-band figures overlap (1 ns 68.8 to 71.3 dB, 2 ns 67.7
       to 72.6 dB), but the integrator peaks differ by far more than their spread over the phases (v1 0.653 to
       0.657 V at 1 ns against 0.703 to 0.705 V at 2 ns). The sine record keeps 1 ns.
     - The phase runs recorded in the README; the figure there gives its bin count and spread.
   * - D4
     - The specification asks for transmission-gate DAC switches, and the sampler drives each DAC node with one
       PMOS to VREFP and one NMOS to VREFN.
     - medium
     - Kept as single devices on the figures of bench sampler_ron, which adds the complement beside each
       switch: it lowers the on-resistance by 0.00 to 0.1% at tt and ss_cold and 4% at the hot crossing, and
       adds 60 to 140 ps of DAC delay and 25 to 38% of charge per edge. The NMOS is widened to W 9 for 162 ohm
       at the hot crossing.
     - Bench sampler_ron at the three corners and both crossings (README, design notes).
   * - D5
     - The kit's standard-cell SPICE has no ad, as, pd or ps, so the sampler's logic lacks its junction loads.
     - medium
     - None in sign-off: signoff keeps the plain kit SPICE whatever the cell's key (parasitics, netlist,
       schematic). It stays in the pending list with a reason that starts with 'tool:'.
     - The stand-in bench kit_junctions (``make junctions``, doc/kit_junctions.txt), which puts the sampler on
       Magic-extracted copies of its cells: the DAC edges come 122 to 427 ps later and the sampler draws 3.1
       to 3.4 uA more at tt, ss_cold and ff_hot (schematic sampler).
   * - D6
     - The start-up of the bias had no planted fault, so nothing showed that row startup can fail.
     - medium
     - The fault bias_startup_off wires the injector's gate to VSS. An unsettled bias now prints its record
       after the ramp as a lower bound (settled = 0), so the row fails on a figure rather than on a missing
       one.
     - The faults check of the whole run; tests/test_settle.py.
   * - D7
     - The comparator's output SR latch had no reset and CK is gated off in reset, so Q kept its power-up
       state. The DAC flip-flop took it on the first falling CLK edge after release, before the first
       decision: in the run on 2f6e81c BS rose at 333.9 ns at tt and ff_hot against a first decision at
       380 ns, so the loop fed +Vs for about 62 ns where the model feeds -Vs (about 0.25 V on v1).
     - high
     - RST resets the latch (a third input of the NOR that makes Q, mirrored by an always-off input on the
       QB side). Q and BS stay low from power-up to the first decision. The decision delay at 1 mV grows by
       about 7% (bench comp_delay, schematic: 0.419 to 0.449 ns at tt, 0.926 to 0.976 ns at ss_cold).
     - Rows start_lc8, start_lc16, start_dc, start_dcfs and start_sine (CLK edges with BS high before the first
       sampling edge, max 0), every corner of each bench. Bench lc8 at tt read 3 before the fix and 0 after
       (first BS rise 396.4 ns, after the decision at 380.5 ns). tests/test_bitstream.py holds the count.
   * - D8
     - Benches loop1 and loop2 fed the op-amps from ideal 10 uA sources, but the bias block gives 9.94, 6.98
       and 14.95 uA at tt, ss_cold and ff_hot (bench bias_op). On the bias block pm_integ1 read 72.4 and
       61.2 degrees at ss_cold and ff_hot (79.4 and 57.1 printed), pm_integ2 70.3 and 63.0 (76.1 and 60.0).
     - medium
     - Both benches now take their currents from the bias block, as offset and slew1 do. Row gbw1 judges
       integ1 alone and keeps its 10 uA source.
     - Rows pm_integ1, pm_cm_integ1, pm_integ2 and pm_cm_integ2 at every corner.
   * - D9
     - The model added +2 vos1 to its input while the circuit's bitstream mean is x - 2 vos1 (integ1 with xm1
       at W 44: vos1 = -5.95 mV from the model deck, offset_mv = +11.88 mV from bench offset), so a real
       offset moved the model's mean the wrong way.
     - medium
     - The model integrates x - 2 vos1, and vos1 keeps the deck's meaning (vsd - vod/a1).
     - tests/test_model.py, test_offset_moves_mean_by_minus_twice_vos1: 5 mV planted, a shift of -10 mV
       within 0.5 mV at -0.5, 0 and +0.5 V (the old model read +10 mV).
   * - D10
     - With lag1 = 0 the DAC-edge error reached u1 only, and v1, which copies du1/dt, never carried it: with
       3 ns of jitter and ideal parameters the 65536-sample F = 8 bitstream was unchanged.
     - medium
     - A late DAC edge moves every state by its row of the system matrix times the change of the held inputs
       (DAC1, DAC2 and the threshold) over the edge error. On the same parameters the rows do not move (65.14
       and 68.40 dB at tt against 65.14 and 68.41 dB before).
     - tests/test_model.py, test_dac_jitter_noise_known_answer: the bitstream changes, and the added noise is
       within 1 dB of 2 r (2 Vs sigma)^2 over the noise bins (34.7 dB by hand, 34.4 dB read) at lag 0 and at
       5 ns lags. The old model fails at lag 0.
   * - D11
     - The model was compared with the transistors at F = 8 only, so nothing held its F = 16 loop, whose delay
       and hysteresis tap differ.
     - medium
     - Bench model runs the transistor loop at 32 MHz (RANGE = 1, bench/model/loop32.sp) from the same reset
       beside the 16 MHz loop, as two ngspice processes at once, and prints lc16_error_pct from the model at
       F = 16 over the same window.
     - Row model_lc16 (+-10%) at every corner; tests/test_model.py, test_lc_comparison_of_planted_frequencies.
   * - D12
     - The README and the datasheet called the offset figure "extracted" without saying what the extraction
       holds.
     - low
     - The extracted integ1 carries device mismatch and wiring capacitance. It has no length-of-diffusion
       stress or gradient, which the extraction does not carry, and no wire resistance, because the project
       keeps signoff's default capacitance-only extraction. Both documents say so beside the figure, and the
       mean of the 30 samples is printed beside their sigma.
     - Stretch row offset_mean (mean of the same 30 samples).
   * - D13
     - The README said that signoff labels every row "schematic", also where integ1 ran extracted, with no
       pending item.
     - low
     - The label is signoff's own, so it stands in the pending list as row_labels with a reason that starts
       with 'tool:'.
     - The README's source column and the datasheet's netlist column.
   * - D14
     - A comment in bench sine still gave the old band-edge figures (72.6 against 75.3 dB) as the reason for
       the 1 ns step.
     - low
     - The comment now gives the integrator peaks, on which the README decides the step.
     - bench/sine.sp.
   * - D15
     - On a fresh machine the README's two commands needed a pip line first.
     - low
     - ``make sim`` and ``make ci`` install the pinned Python packages that they need (numpy, and pytest for
       the tests), and Icarus where it is missing.
     - .ci/run, which runs ``make ci`` with an empty HOME.
   * - D16
     - The circuit fault reran the whole bench model at tt, about 600 s of the CI run after the rows.
     - low
     - Bench model_tt runs the integrator decks, the range 1 comparator deck, a 6 us loop and the model at
       F = 16 alone, and row sndr_f16_short (60 dB at tt) takes the fault. The 6 us loop reads the DAC edge
       delays within 6 ps of the 24 us loop and the levels within 1e-6.
     - The faults check of the whole run: fault_circuit_model reads 52.7 dB in 100 s (``signoff sim`` of
       model_tt on a patched copy).
   * - D17
     - integ1's PMOS loads and second stage had no dummies, X1 owning both ends of each island (X1 X1 X2 X2 X2
       X2 X1 X1): with the kit's length-of-diffusion parameters the main loads' currents differ by 1.5 % and the
       CMFB loads' by 1.3 %, about 2 mV at the modulator input, which no extraction shows.
     - high
     - Every matched island of integ1 and integ2 straddles the axis in a pattern that is its own mirror image
       with the pair swapped, with a dummy finger at each end on its own diffusion (README, Layout). The
       pair's dummies are in the schematic (xmdum). The bias's pair and mirror carry end dummies too.
     - LVS of integ1.toml, integ2.toml and bias.toml in the whole run on 4c728fc. No simulation carries the
       stress: Magic extracts no distances to the diffusion's ends.
   * - D18
     - integ1's paired nets were not mirror images: SP/SN 314.0/320.2 fF, X1/X2 199.9/211.0 fF, ZA/ZB
       128.9/137.2 fF; SP-X2 6.7 fF against SN-X1 0.3 fF.
     - high
     - Both op-amps drawn as mirror images about a VSS shield on the axis: shared mirrored tracks, bridges
       between VSS shields, spines in mirrored banks.
     - ``make pairs`` (meas/pairs.py, tests/test_pairs.py) on Magic's extractions of 4c728fc: every total within
       0.42 fF and every coupling within 0.28 fF, against an aim of 1 % or 1 fF (doc/pairs.txt).
   * - D19
     - The ports were bare metal-3 labels inside integ1, VDD between the pair's rows.
     - medium
     - Every port of integ1, integ2 and bias is a metal-4 pin with its pin shape on the top edge; the tap rings
       are tied in every gap of the row under them, with tap bars between the rows of each ring.
     - LVS and DRC (KLayout deck and Magic) of the three configurations, whole run on 4c728fc.
   * - D20
     - About 212 fF of metal 4 over metal 3 beside each 5 pF cap, where metal 4 covered the top plate.
     - medium
     - Not physical: the top plate screens the two metals, and Magic counts them across it (76.9 fF against 5.4
       fF for one 30 um MIM with full cover and with an edge strap). Every MIM is reached by a 0.8 um strap.
     - Pending mim_plate (a tool item); SP's extracted total 190.1 fF against 317.2 fF (doc/pairs.txt).
   * - D21
     - The mirrored drawing first cost phase margin and gain: c1 carried 159 fF (pm_integ1 52.0 degrees at
       ff_hot) and fingers of unequal width bent the mirror ratios (opamp1_gain 68.2 dB at ff_hot).
     - high
     - C1 and C2 bridged over the bleeders with spines over the pair; every PB- and CMO-gated PMOS in W 6
       fingers, the IB mirror in W 4 (design notes).
     - Rows pm_integ1 (61.6 degrees) and opamp1_gain (72.8 dB) at ff_hot in the whole run on 4c728fc.
   * - D22
     - The startup bench took its targets from an operating point that failed at ss_cold on the extracted bias
       and fell back to a dead core, so the row gave no value (whole run on 4c728fc).
     - medium
     - The bench solves its operating point with KLU.
     - Row startup at the three corners and both ramps (``signoff sim`` after the repair: 0.51 us worst).
   * - D23
     - The whole-loop figures were partly the simulator's: with trtol 7 the step control let the comparator
       latch resolve against its input (lc8 at ff_hot, 2 ns: 14 of 378 decisions, the worst against 654 mV;
       at 0.25 ns still 3).
     - high
     - Every loop bench prints the decisions against the preamp (meas/decisions.py, tests/test_decisions.py),
       held at 0 by rows against_lc8 to against_model_tt; every loop deck takes trtol 1 and a 2 ns largest
       step from bench/loop.inc (design notes, latch decisions set by the step control).
     - lc8 and lc16 at the three corners and bench model at the corners and both crossings: 0 against
       (``signoff sim``, integ1, integ2 and bias extracted); ``make stepref`` (doc/stepref.txt).
   * - D24
     - h8 sat at the edge of a frequency step at tt: 2 ns less loop delay moved the model 23.1 % (one start
       state), and lc8 at hot_rchigh ran at 1.431 MHz against the 1.4 MHz limit.
     - high
     - Taps placed by the model's delay sweep over 16 start states at the corners and crossings
       (meas/tapsweep.py, doc/tapsweep.txt): h8 at 17 units, h16 at 20.5 (unit 21 split into halves); bench
       model prints the +-2 ns shift at F = 8 and F = 16, worst over four start states, held by rows
       lc_delay_p2 to lc16_delay_m2.
     - Bench model at the three corners and both crossings (design notes, taps off a frequency step): every
       shift row met but lc_delay_p2 at tt (-7.87 %, pending); lc8 at hot_rchigh 1.922 MHz.
   * - D25
     - After the taps moved the startup bench's operating point failed again at ss_cold and fell back to a dead
       core (1.36 uA targets), so the row gave no value and fault bias_startup_off had nothing to catch (whole
       run on e1d46ed). The failed point held every integrator output at VSS, their second dc state.
     - high
     - A nodeset of each integrator's outputs, X1, X2 and CMO at 0.8 V and C1, C2 at 0.45 V in the bench; no
       bias node is hinted (design notes, start-up targets from a failed operating point).
     - Row startup 0.30 / 0.51 / 0.10 us at tt / ss_cold / ff_hot; with the planted fault 40 / 40 / 18.1 us
       (``signoff sim`` of startup on a747641 and on a patched copy).
   * - D26
     - The zero-input limit cycle beats slowly: over 20 us windows the model swings by up to +-14 % at F = 8
       and +-7 % at F = 16 over 100 to 340 us, with no noise and ideal gain, and reached 2.65 MHz at ff_hot
       (run on 36adba7). Every lc figure counted the one window from 4 to 24 us, and no row saw the swing.
     - high
     - Bench model runs the model 1 ms from 4 us at four start states and prints the mean, the lowest and
       highest 20 us window and the beat period (meas/beat.py, tests/test_beat.py), held in 1.4 to 2.8 MHz
       by rows lc_beat_low to lc16_beat_high; the taps were swept again on the windows within three units and
       kept at 17 and 20.5 units (design notes, limit cycle over its slow beat). ``make beat`` runs the loop
       on transistors over one model beat and a window at ff_hot (F = 8 and 16) and ss_cold (F = 8)
       (doc/beat.txt).
     - Rows lc_beat_low to lc16_beat_high at the three corners, met in the whole run on 27477b1 (worst
       1.610 and 2.667 MHz at F = 8, 1.795 and 2.650 MHz at F = 16) and on 5b4b969 after D28 to D31 (1.610
       and 2.650 MHz, 1.792 and 2.658 MHz); bench model at both crossings in
       ``make crossings`` (doc/crossings.txt); doc/tapsweep.txt; doc/beat.txt.
   * - D27
     - Change of measure, not a repair: the loop-delay rows lc_delay_p2 to lc16_delay_m2 compared first
       windows, whose phase of the beat the delay change moves (lc_delay_p2 at tt -7.87 %).
     - medium
     - The rows hold the shift of the model's 1 ms mean, worst over four start states, with the same limits
       (6 % at F = 8, 3 % at F = 16); bench model prints the first window's shift beside each
       (lc_delay_p2_first_pct to lc16_delay_m2_first_pct).
     - Rows lc_delay_p2 to lc16_delay_m2 at the three corners, met in the whole run on 27477b1 (worst
       -5.04 % at F = 8, +0.16 % at F = 16) and on 5b4b969 (-4.89 % and +0.28 %); tests/test_model.py, delay
       shifts on a known stand-in.
   * - D28
     - In reset at ss_cold the standard-Vt reset switches (W 0.5 / 1) sat near threshold, about 40 k to
       megohms, and the DAC current through them drove both op-amps out of regulation: 11.0 / 32.0 mV at
       their inputs where RST falls, reset state 0.43 / 0.57 V (21.3 / 52.4 mV and 0.50 / 0.67 V at
       cold_rclow). The model started from that state.
     - high
     - Low-Vt switches W 2 / 4, L 0.5: 4.6 k at ss_cold and cold_rclow, 35 pA off at 125 C. Bench model
       prints the op-amp input difference 10 ns before the release (vg1_reset_mv, vg2_reset_mv) beside the
       reset state (design notes, reset switches at ss_cold).
     - vg1_reset_mv, vg2_reset_mv at the three corners (whole run on 5b4b969: 0.03 / 0.05, 0.03 / 0.04 and
       0.05 / 0.10 mV at tt, ss_cold and ff_hot; reset state 0.047 / 0.050 V at ss_cold) and both crossings
       (doc/crossings.txt); tests/test_model_params.py.
   * - D29
     - slew1 and slew2 at ss_cold reached their operating points only by ngspice's transient fallback.
     - medium
     - Cause: the near-open reset switches of D28 join two op-amps in reset with no Newton path; no bench
       option or nodeset helped. With D28's switches every tran converges by dynamic gmin stepping (design
       notes, operating point of slew1 and slew2).
     - slew1 and slew2 run logs at the three corners (``signoff sim`` on c38d268) and both crossings; no
       bench log of the whole run on 5b4b969 holds a transient fallback, dcfs at ss_cold included.
   * - D30
     - With 20 of each 30 uA half-tail bled (73 to 81 % in fact), op-amp 2's cascode turned off for 45 to
       160 ns on DAC steps in casc_dcfs at every corner and its source rose to 1.5 V, a large-signal lag the
       model does not carry; op-amp 1's kept 1.46 uA at least.
     - medium
     - Op-amp 2 bleeds 15 uA (W 36) with fixed loads of 10 uA (W 24 / L 3) at the diode's density: lowest
       cascode current 1.1 uA, source at most 0.76 V. Op-amp 1 keeps its bleed: the same change cost it
       the 70 dB gain row at hot_rchigh (69.86 dB), and longer loads were not drawn (design notes, cascode
       cut-off on a DAC step).
     - casc_lc8, casc_dcfs (``signoff sim`` of blocks/blocks.toml, tests/test_casc.py); rows opamp2_gain,
       pm_integ2, pm_cm_integ2 and slew_integ2 in the whole run on 5b4b969 (worst 71.1 dB, 71.7 and 50.3 deg,
       21.4 V/us); doc/crossings.txt.
   * - D31
     - Bench integ_ol loaded op-amp 1 with two ideal 100 k resistors for integ2.
     - low
     - integ2 itself is the load, with its DAC resistors on its own outputs so that its virtual grounds hold
       at 1 Hz (design notes, load of bench integ_ol).
     - Row opamp1_gain in the whole run on 5b4b969 (72.7 dB at ff_hot).
   * - D32
     - Pending integ1_noise blamed the input and DAC resistors without the op-amp's own share.
     - low
     - The pending row gives op-amp 1's own input density: 20.0 and 20.2 nV/rtHz at ff_hot and hot_rchigh
       against the plan's 20, the resistors 91.9 and 106.2 (integ_ol .noise on 27477b1, an estimate).
     - signoff/pending, integ1_noise.
   * - D33
     - dcfs and dc at ff_hot were read as taking an op-amp output to 0.112 and 0.122 V against the plan's
       0.15 V swing.
     - low
     - Recorded, not repaired: swing1 and swing2 read 50.7 and 52.5 dB of gain at 0.112 and 0.122 V at
       ff_hot, and the whole run on 27477b1 takes the outputs no lower than 0.196 V, where they keep about
       65 dB (design notes, output swing at ff_hot).
     - swing1, swing2 (``signoff sim`` of blocks/blocks.toml).

Op-amp first stage with bleeders
--------------------------------

Both op-amps now feed 20 of each 30 uA half-tail into the cascode sources from PMOS bleeders, so the loads
carry 15 uA and stay saturated at 125 C (design notes, op-amp gain at 125 C). The plan's rows were worked
through the new first stage, and none is left open. Figures are from ``signoff sim`` with op-amp 1
extracted and op-amp 2 as a schematic, at tt, ss_cold and ff_hot unless named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - The bleed (a PMOS mirror) exceeds the half-tail (an NMOS mirror) at a corner, the cascode turns off
       and the gain is lost.
     - high
     - 20 of 30 uA leaves 10 uA in the cascode, against mirror errors of a few percent.
     - Rows opamp1_gain and opamp2_gain; integ_ol and integ2_ol at both crossings (70.4 dB or more).
   * - A large step steers the tail, one cascode turns off and its bleeder pulls the source up.
     - medium
     - The slew current at X falls from 30 to 20 uA, and the second stage doubles.
     - Rows slew_integ1 and slew_integ2 (15.3 and 15.0 V/us at ss_cold against 6 and 13).
   * - The bleeders add thermal and 1/f noise at the input.
     - low
     - Their gm is about a fifth of the pair's.
     - integ_ol .noise at 100 kHz, an estimate: 88.7 nV/rtHz at tt and 100.8 at ff_hot (87.8 and 98.3
       before). The plan's 100 nV/rtHz is missed at ff_hot and stands in the pending list.
   * - Bleeder mismatch adds offset.
     - low
     - 20 uA in W 48 / L 3 a side.
     - Rows offset_sigma and offset_mean (2.20 mV sigma, -0.05 mV mean at tt, 30 samples).
   * - The CMO node, three times larger, cuts the common-mode margin.
     - medium
     - CMFB sense caps of 0.2 pF.
     - Rows pm_cm_integ1 and pm_cm_integ2 (57.7 and 59.3 degrees at ff_hot).
   * - The output common mode moves with the bleed error.
     - low
     - The CMFB absorbs it.
     - Output common mode 0.72 to 0.78 V in loop1, loop2 and integ_ol at every corner and crossing.
   * - The weaker RELB pull-up or the lower X lets the second DC state hold at ss and -40 C.
     - high
     - The pull-up still holds RELB at VDD and REL at VSS in normal operation.
     - A start from both outputs at 0 V at ss_cold and cold_rclow, both op-amps, recovers in 7.9 to
       8.7 ns (copies of the offset deck, not kept).
   * - The second stage at 120 uA costs power.
     - medium
     - 0.22 mW more an op-amp at 1.8 V, inside the 2 mW limit.
     - Row power (lc16 at tt).
   * - The denser output stage leaves less room at the top of the swing at 1.62 V.
     - low
     - W 120 / L 1.2 at 120 uA keeps its saturation voltage near 0.2 V.
     - integ_ol at x = +-1.32: 44.9 dB at hot_rchigh (32.6 before), 63.6 dB at cold_rclow.
   * - The higher unity-gain frequency moves the loop crossover.
     - low
     - The Miller caps are unchanged.
     - Rows gbw1 and pm_integ1 to pm_cm_integ2.
