Design notes
============

Failures met while the blocks were designed, each with its cause and its fix. Figures are from schematic runs
of ``signoff sim`` on the named bench (``make block`` for the block benches).

Sampler
-------

PMOS switch to VREFP too weak
  A pfet_01v8 of W 20 / L 0.15 gave 585 ohm at ss_cold (bench sampler_ron), because its source-gate voltage
  is only 1.3 V and the body at VDD raises its threshold. It is now a pfet_01v8_lvt of W 40 / L 0.35:
  163 ohm.

Slow gate drive skewed the DAC edges
  A kit inv_4 driving about 0.5 pF of switch gates gave 0.4 to 0.6 ns edges and 107 ps of rise-fall skew at
  tt (bench sampler_tran, by zero crossing). Own drivers (P 8 / N 4) from BS and its complement bring the
  equal-area skew to 5, 15 and 38 ps at tt, ss_cold and ff_hot.

DAC NMOS on-resistance at the hot crossing
  The NMOS switch to VREFN (W 7 / L 0.15) gave 210 ohm at the crossing hot_rchigh (ff, 1.62 V, 125 C) in bench
  sampler_ron, against the 200 ohm of the plan. It is now W 9: 162 ohm there, 129 ohm at ss_cold. The
  rise-fall skew of bench sampler_tran stays at 5.6, 14.9 and 38.7 ps at tt, ss_cold and ff_hot.

Single DAC devices, not transmission gates
  Bench sampler_ron adds the complementary device beside each switch (an NMOS at VREFP on the complementary
  drive, a PMOS at VREFN). It has only VDD - 1.3 V or 0.3 V of gate drive, so it changes the on-resistance by
  0.0 to -0.1% at tt, ss_cold and cold_rclow, -4.2% at hot_rchigh and -12.6% at ff_hot (VREFP), where the
  resistance is lowest already. It adds 60 to 140 ps of delay to the DAC node, slows the falling edge by up to
  two times, and adds 25 to 38% to the supply charge of each edge. The switches stay single devices.

Integrators
-----------

Op-amp gain at 125 C
  Bench integ_ol (op-amp 1 closed at DC through its DAC resistors, loaded by 100 k a side, running bias)
  gave 72.5, 77.0 and 48.5 dB at tt, ss_cold and ff_hot and 47.6 dB at the hot_rchigh crossing, worst of
  outputs at VCM and VCM +- 0.45 V, against the plan's 70 dB. Op-amp 2 (bench integ2_ol) gave 50.05 dB at
  ff_hot and 49.7 dB at hot_rchigh against 50 dB. At 125 C the lvt PMOS threshold falls to 0.19 V, so the
  output PMOS needs only 0.40 V of gate drive at ff_hot and 0.37 V at hot_rchigh, and that is all the
  first-stage loads get. At 35 uA their saturation voltage was 0.50 and 0.42 V, so they sat in triode and the
  first stage gave 21 dB. The second stage drives 50 k at DC, so its gain is at most gm6 times 50 k.

  Three resizings were run first and lost phase margin (loads three and four times wider, a longer second
  stage: 57.9 to 70.4 dB at ff_hot, margins down to 47.5 degrees). Four more attempts followed, with gain at
  ff_hot, hot_rchigh and ss_cold (schematic):

  - Output PMOS at four times the current density (W 30 / L 1.2 at 60 uA): 60.1, 57.2 and 73.6 dB. With loads
    twice as wide and the second stage at 120 uA, 67.9, 63.9 and 75.1 dB. At x = 0 this gives 71.0 and
    70.3 dB, but the dense output PMOS leaves saturation at the top of the swing at 1.62 V, so +-0.9 V costs
    3 to 6 dB.
  - Standard-Vt output PMOS (pfet_01v8, W 120 / L 1.2): 77.9 and 70.5 dB hot, but 69.8 dB at ss_cold and
    67.7 dB at cold_rclow. Its threshold reaches 1.16 V at ss, -40 C, so X falls to 0.37 to 0.40 V and the
    NMOS cascode is left 0.04 V.
  - Loads three times wider (W 24 / L 3 a unit) with the output PMOS at twice the density: 66.1, 64.8 and
    76.3 dB. The loads saturate, but their output conductance at 35 uA holds the first stage to 39 dB.
  - Current bleeding, kept: 73.3, 71.7 and 80.7 dB.

  Two lvt PMOS bleeders (W 48 / L 3, 20 uA, gate PB) now feed the cascode sources, so of each 30 uA half-tail
  only 10 uA passes the cascode and the loads carry 15 uA (5 uA fixed at W 12 / L 3, 10 uA from the CMFB at
  W 24 / L 3). The lower current lowers both the saturation voltage and the output conductance of the loads,
  and the input pair keeps its gm. The second stage runs at 120 uA (sink W 128 / L 2), which leaves the
  loads 0.45 V at hot_rchigh against 0.27 V of saturation voltage. Op-amp 2 had the same sizes until its
  bleed fell to 15 uA (cascode cut-off on a DAC step).

  The CMO node, three times larger, lowered the common-mode margin of op-amp 1 at ff_hot to 47.8 degrees
  (loop1, extracted). The CMFB sense caps are now 0.2 pF, which puts the sense zero below the common-mode
  crossover: 57.7 degrees. Halving the CMFB share of the loads gave 59.8 degrees but moved the output common
  mode to 0.66 V, and a CMFB pair of L 4 gave under 0.5 dB of gain for 4.9 degrees less margin. Neither was
  kept.

  ============================== ===== ======= ====== ========== ==========
  Gain (dB), worst of 0, +-0.9 V tt    ss_cold ff_hot hot_rchigh cold_rclow
  ============================== ===== ======= ====== ========== ==========
  op-amp 1 before                72.5  77.0    48.5   47.6       77.9
  op-amp 1 after                 79.9  80.4    71.1   70.4       80.8
  op-amp 2 before                75.1  79.1    50.05  49.7       79.1
  op-amp 2 after                 81.8  82.2    74.3   73.1       82.0
  ============================== ===== ======= ====== ========== ==========

  Op-amp 1 ran extracted and op-amp 2 as a schematic (``signoff sim``, bench integ_ol and integ2_ol). The
  second stage doubles the supply current of each op-amp (bias and integ1 from 242 to 367 uA at tt). The input
  noise at 100 kHz moves from 87.8 to 88.7 nV/rtHz at tt and from 98.3 to 100.8 nV/rtHz at ff_hot (integ_ol
  .noise, an estimate), the bleeders' share, so the plan's 100 nV/rtHz is missed at ff_hot and at the hot
  crossing, where it was missed before too. It stands in the pending list.

Release chain with the bleeders
  The loads at a third of the current density lower PB, so the RELB pull-up now carries about 80 nA against
  0.24 uA. A start from both outputs at 0 V (copies of the offset deck for each op-amp with a nodeset and .ic,
  not kept as benches) raises REL to 1.65 V (op-amp 1, extracted) and 1.62 V (op-amp 2, schematic), and the
  output common mode passes 0.6 V after 7.9 to 8.7 ns at ss_cold and cold_rclow. REL then returns to VSS.
  The operating points of integ_ol, integ2_ol, loop1 and loop2 find the normal state at the three corners and
  both crossings (output common mode 0.72 to 0.78 V).

Second DC state of op-amps 1 and 2
  At ss, 1.62 V, -40 C the input pair goes off with both outputs at VSS. The squeezed tail (36 uA) through the
  helpers xmh1 and xmh2, with 7 uA from the CMFB, only matches the 25 uA loads, so X sits at 1.07 V and the
  output PMOS gets 0.55 V of gate drive against a 0.69 V threshold. The operating points of integ_ol,
  integ2_ol, loop1 and loop2 found this state at the crossing cold_rclow, and integ1_gbw at ss_cold. A release
  chain now sits in both op-amps: an lvt NMOS (gate VCM, source CMS) pulls RELB low when the output common mode
  falls below 0.24 to 0.39 V, an inverter raises REL, and lvt NMOS of W 1 / L 0.5 pull X1 and X2 to VSS. Weak
  mirrors hold RELB at VDD and REL at VSS in normal operation. Gain, supply current and unity-gain frequency
  are unchanged within 0.1 dB, 0.001 uA and 0.1 MHz, and the margins move by 0.2 degrees at most (schematic).
  A start with both outputs forced to 0 V recovers within 1 us at the three corners and both crossings
  (schematic, copies of the decks with a nodeset and .ic, not kept as benches).

Slew probes
  A capacitor step into the virtual grounds read 30 to 110 V/us, because the virtual ground floated 1 to 3 V
  with the output and the slope was feedthrough. One current ramp of 0 to 100 uA in 90 ns read 5.1 V/us for
  op-amp 1 at ss_cold, because the input pair saturated on the output's lag. Benches slew1 and slew2 step
  20 to 80 uA into each virtual ground through 20 k and take the steepest 2 ns slope over all steps.

Reset switches at ss_cold
  The reset switches (standard Vt, NMOS W 0.5 / PMOS W 1, L 0.5) are nearly off at ss, 1.62 V, -40 C from 0.8
  to 1.05 V: 259 k at 0.8 V and megohms above, where the op-amp outputs sat in reset. The DAC current through
  them set a reset state of 0.43 / 0.57 V at ss_cold and 0.50 / 0.67 V at cold_rclow and drove both op-amps
  out of regulation: 11.0 / 32.0 mV and 21.3 / 52.4 mV across their inputs where RST falls (27477b1, a short
  copy of bench model's loop that matches its figures, integ1 and integ2 extracted). Standard-Vt switches at
  W 5 / 10 still gave an 82 mV reset state. Low-Vt switches at W 2 / 4, L 0.5, give 4.6 k at 0.75 V at
  ss_cold and cold_rclow and 1.7 to 2.8 k elsewhere, 35 pA off at 125 C against 8 pA (3.5 uV through 100 k,
  common to both sides). The reset state falls to 0.02 V at tt and 0.05 / 0.06 V at cold_rclow. The op-amp
  input difference 10 ns before the release is now printed by bench model (vg1_reset_mv, vg2_reset_mv):
  0.03 / 0.04 mV at cold_rclow. Where RST falls it reads up to 1.33 mV there, because the integration has
  begun by then.

Operating point of slew1 and slew2 at ss_cold
  With the old reset switches near threshold, dynamic and true gmin stepping stalled at 3.2e-8 and 1.1e-7 S
  and source stepping failed, so slew1 (four trans) and slew2 (three) took ngspice's transient operating
  point at ss_cold. Nodesets at VCM or at the design values, KLU, itl1 and itl2, rshunt, srcsteps and
  tolerances did not help, and each integrator alone converged: the two op-amps in reset, joined by the near-
  open switches, have no Newton path. The fallback's reset state was within 50 uV of the true point. With
  the low-Vt switches every tran of both benches converges by dynamic gmin stepping at the three corners
  (``signoff sim`` on c38d268), and slew1 moves by under 1.3 %.

Cascode cut-off on a DAC step
  Copies of lc8 and dcfs cut to 12 us (casc_lc8, casc_dcfs, outside sign-off; meas/casc.py) read each
  cascode's drain current on the schematic and its source on the extraction. With the 20 uA bleed the real
  bleed is 73 to 81 % of the half-tail, not 67 %, because the bleeders sit at a higher source-drain voltage
  than their diode, so the cascodes carry 5 to 8.7 uA at rest. Op-amp 2's cascode turned off for 45 to 160 ns
  about once a microsecond in casc_dcfs at +-0.8 V at every corner, its source rose to 1.41 to 1.54 V, and it
  stayed off about 30 ns after the virtual ground had settled: a large-signal lag that the model's linear lags
  do not carry. Op-amp 1's never turned off (1.46 uA lowest, ss_cold). Op-amp 2 now bleeds 15 uA (W 36 / L 3,
  1.5 units) and its fixed loads carry 10 uA (W 24 / L 3) at the diode's current density, so their saturation
  at 125 C holds (0.27 V against 0.45 V across them at hot_rchigh): its lowest cascode current is 1.1 uA,
  its source peaks at 0.76 V, and slew2's settling falls from 37 to 13 ns at ss_cold (27477b1 with the
  change, ``signoff sim``). The same change in
  op-amp 1 took its gain at hot_rchigh to 69.86 dB against 70 dB (the loads' output conductance, 2.3 dB), and
  loads of W 48 / L 6 that win it back need an island of their own in the PMOS row, not drawn; op-amp 1 keeps
  the 20 uA bleed.

Load of bench integ_ol
  integ2 itself now loads op-amp 1, with its DAC resistors on its own outputs, so its virtual grounds hold at
  every frequency and op-amp 1 drives its 100 k input resistors. A first try closed integ2 through 1e9 H, as
  opamp_dc_loop.inc does: at the 1 Hz gain point integ2 then holds nothing, its virtual ground follows half
  of the output, and the load reads 200 k (1.3 dB of false gain). integ2 and its own bias run from a supply of
  their own, so idd_ua keeps its meaning.

Output swing at ff_hot
  Benches swing1 and swing2 (outside sign-off) step the input until one output sits at a target and read the
  gain there. At ff_hot op-amp 1 keeps 65.4, 57.3, 52.5 and 50.7 dB at 0.200, 0.150, 0.122 and 0.112 V a
  side, op-amp 2 65.9, 57.7, 52.8 and 51.1 dB; at hot_rchigh 64.4 / 57.1 / 52.3 / 50.5 dB for op-amp 1 (27477b1,
  extracted). In the whole run on 27477b1 the lowest output in dcfs at ff_hot and -0.8 V is 0.196 V (op-amp
  1) and in dc at ff_hot and -0.5 V 0.280 V (op-amp 2), where both keep about 65 dB; the 0.112 and 0.122 V of
  the review were not found again on that tree.

Bias
----

Start-up injector held the bias dead
  An injector from vp to vn put the PMOS and NMOS diodes in series at ss_cold: the core stayed at 50 nA with
  the injector still on, and the operating point found a false 0.78 uA state. The injector now runs from vp
  to VSS (W 1 / L 4), and the sense device is twice the size of M1.

PMOS longer than the model bins
  A pfet_01v8 longer than 20 um has no model bin ("could not find a valid modelname"). The start-up pull-up
  is two L 20 devices in series.

Comparator
----------

Latch offset from the SR load
  A NAND SR latch sat directly on the StrongARM outputs, so the load changed with the state it held, and Q did
  not toggle until about +10 mV at vc (bench comp_thresh, tt). Equal inverters now load both latch outputs and
  drive a NOR SR latch; Q toggles at +-0.06 mV.

Tap switches at ss_cold
  Standard-Vt transmission gates were nearly off for taps near mid-rail at 1.62 V and -40 C, and vc reached
  only 25 to 40% of a step in 10 ns (bench comp_kick). The tap gates are now lvt (nfet 1/0.15, pfet 2/0.35),
  and vc is within 1% at 10 ns.

Output latch without a reset
  The NOR SR latch kept its power-up state through reset, because CK is gated off there, and the DAC
  flip-flop took it on the first falling CLK edge after release. BS rose at 333.9 ns at tt, 46 ns before the
  first decision (bench lc8: 3 CLK edges with BS high before the first sampling edge). RST is now a third
  input of the NOR that makes Q, and the QB side carries an always-on PMOS and an always-off NMOS in the same
  places, so both outputs keep equal drive and load. The series PMOS are W 3 for the same pull-up as before.
  BS now first rises at 396.4 ns (lc8, tt), and the decision delay at 1 mV grows from 0.419 to 0.449 ns at tt
  and from 0.926 to 0.976 ns at ss_cold (bench comp_delay, schematic). The limit cycle at tt reads
  1.8006 MHz before and after (lc8, integ1 extracted with the old op-amp).

Time step of the comparator benches
  With a 0.1 ns maximum step, ss_cold resolved the wrong way with 23 mV at the latch input, and a 20 ps step
  stopped ff_hot with "timestep too small". The ramp benches use a 25 ps maximum step and the edge benches
  10 ps.

Benches
-------

Start-up targets from a failed operating point
  On the extracted bias at ss_cold, the startup bench's operating point failed gmin and source stepping under
  Sparse 1.3, and ngspice's transient fallback landed on a dead core (1.80 uA target against 7.5 uA running),
  so the row gave no value (whole run on 4c728fc). With ``.option klu`` the point converges at every corner
  (0.51 us worst). With the planted start-up fault no solver found the running state at ss_cold (KLU, nodesets,
  gmin and pivot options tried), and the bias stays dead through the record (20 pA): meas/settle.py now prints
  a dead target whose current also ends dead as the record length, unsettled, and still fails on a dead target
  beside a live current. The fault is caught on a probe configuration of the startup row alone.

  Open again after the taps moved (whole run on e1d46ed): KLU's Newton steps and gmin and source stepping
  failed at ss_cold and the fallback found the dead core again (1.36 to 1.80 uA targets). Tried without the
  running core: a nodeset on the bias core at its running voltages, itl1 500, gminsteps 100, gmin 1e-10,
  Sparse 1.3, the comparator's RST held high (kept: the sampler holds it so through power-up). Cause, found
  by taking blocks out of copies of the ss_cold deck: the bias alone and the bias with the comparator converge
  at once, with integ1 only after source stepping, with integ2 only after gmin stepping, with both not at all;
  the failed point holds every integrator output within 0.2 mV of VSS, their second dc state, and the
  comparator change only tipped the solver's path. Fix: a nodeset of each integrator's outputs, X1, X2 and CMO at 0.8 V and its cascode
  sources C1, C2 at 0.45 V, design values and no bias node. startup reads 0.30 / 0.51 / 0.10 us at
  tt / ss_cold / ff_hot (signoff sim of startup on the working tree after 3543d01, schematic comparator,
  extracted bias and integrators); with the planted start-up fault, 40 / 40 / 18.1 us, caught at tt and
  ss_cold.

Short model loop with one phase of a level
  With integ2's caps ten times too large the 6 us loop of bench model_tt held one whole high phase and no whole
  low one, and the DAC level measure divided by zero, so the circuit fault gave no value instead of a miss. A
  level with no whole phase now takes its open phase after the last edge; runs with whole phases are unchanged
  (sndr_f16_short 69.3494 dB at tt before and after), and the fault reads 51.95 dB.

Sine record past its time limit
  On the extracted integ1 the 1 ns sine record had not finished after the bench's 40 minutes in the whole
  run, because the extraction adds about 500 wiring capacitors to the loop (lc16 at tt took 222 s against
  150 s on the schematic). The record keeps its 1 ns step and gets 90 minutes.

Layout of integ1
----------------

MIM landing too near the plates
  The top plate's metal-3 landing sat 0.6 um above the bottom plate and neighbouring caps were 1.1 um apart
  (capm.2b_a, capm.11). The landing now sits 2.2 um above the cap and the caps 2 um apart.

Resistor strips too close
  W 1 strips at a 1.2 um pitch broke poly.2. The pitch is now w + 0.9 um.

Tap ring corners
  Contacts at the ring corners broke mcon spacing and li and metal-1 enclosure. Contacts now stop 0.3 um inside
  each side.

Small metal-3 pieces
  Tracks with one pin and the top-plate landings were under 0.24 um2 (m3.6). Tracks are now at least 0.8 um
  long and the landings 0.6 um square.

Wiring load of op-amp 1
  All caps in one 200 um row with the metal-4 spines on the right cut the unity-gain frequency at tt from
  84 MHz (schematic) to 57 MHz (bench integ1_gbw, extracted). Two cap rows, spines at the left with the
  high-impedance nets nearest, 0.9 um track and 1.5 um spine pitch give 72.1, 124.0 and 50.8 MHz at tt, ss_cold
  and ff_hot (extracted).

Resistor heads and plate capacitance
  Each of the four strips of a 100 k resistor adds its own contact heads, so Rin and Rdac extract at 102.9 k
  against 100.0 k in the schematic, and the CMFB sense resistors at 411 k against 397 k. Magic also puts
  about 0.09 fF/um2 of metal capacitance beside each MIM (about 4.5% on C1, C2 and the Miller caps). Together
  they lower w1 by about 7% on the extraction (integrator ramp 3.40 against 3.65 V/us at tt, bench slew1).
  Rin and Rdac move together, so the DC gain of the loop is unchanged. The strip lengths are unchanged.

Row on integ1 alone
  With the bias block in bench integ1_gbw the row failed, because the bias has no layout. The bench feeds IB
  from a 10 uA source. Before the release chain the bench needed a nodeset on X1 and X2 at ss_cold.

Loop runs slowed by the extracted fingers
  Magic extracts every finger as a device, 134 MOSFETs in integ1 against the schematic's 37 (142 after the
  bleeders), and a loop run pays for them in device evaluation alone: time points and Newton iterations (4.52
  a point in lc8) are the same on the schematic and on the extraction. ``make extracted`` runs
  layout/fingers.py on Magic's netlist and signs off build/extracted/integ1_merged.spice through signoff's
  ``extracted`` key. Fingers on the same four nets with the same model, w and l become one kit instance with
  m and mult equal to their number and each finger's mean junction areas and perimeters. Wiring capacitors
  and resistors are copied, and LVS and pex pass on it.

  The kit's nf form was tried first and dropped. ngspice bins an nf device by its total width, 2 to 40% off in
  current, unless wnflag is set, and the kit's corner threshold shift is scaled by a width factor that nf
  reads at the total width: at ss, -40 C and ff, 125 C the nf devices differ from their fingers by up to 5.7%
  in current (a device deck of 23 finger groups at six bias points, not kept). With m the width stays a
  finger's: id and gm agree with the separate fingers within 0.33 ppm at tt, ss and ff, and mult divides the
  kit's mismatch sigma by the square root of the finger count, as independent fingers do. The m is on the
  kit's own devices, never on a subcircuit of the project's, and the agreement shows that ngspice applies it.

  At tt every loop figure on the merged netlist equals Magic's to the printed digits: lc8 1.8006 MHz, lc16
  1.9097 MHz, dc -0.0544, 0.1470 and 0.1814 mV, dcfs -0.2698 and 0.3329 mV, with the lc8 BS edges within
  0.001 ps over 24 us (old op-amp, ``signoff sim`` with ``-D netlist=`` for Magic's netlist). loop1, slew1,
  startup and gbw1 agree at the three corners. The spread of each figure on one record, with the window's
  start moved over 4 to 6 us, is 0.003 MHz for lc8, 0.013 MHz for lc16 and 0.05 to 0.29 mV for dc and dcfs.
  The offset samples draw anew (300 samples: sigma 2.098 against 2.071 mV, mean 0.102 against 0.134 mV,
  inside a standard error of 0.085 and 0.12 mV). The sine record splits after 178 us and reads 71.26 against
  70.42 dB, inside its 3 dB phase spread. Side by side, lc8 took 134 s merged, 168 s on Magic's netlist and
  123 s on the schematic, and the sine record 1990 against 2470 s. The merged netlist is adopted.

  lc8 at ff_hot has no single figure: its cycles run 12 to 20 clock samples, and a maximum step of 2, 1.99,
  2.01 and 1.98 ns gives 2.264, 2.214, 2.189 and 2.046 MHz on Magic's netlist and 2.051, 2.242, 2.189 and
  2.046 MHz merged. Its recorded figure moves whenever the numerics do.

Layout of the mirrored op-amps
------------------------------

integ1 and integ2 are drawn by one script (layout/integ.py) as mirror images about a VSS shield on the axis.
Figures below are from ``signoff sim`` on the merged extractions, at the corner named.

End dummies that LVS kept
  A dummy finger at each end of the input pair's diffusion, both sides on TAIL and the gate on VSS, is no
  shorted device, so LVS counted one nfet_01v8_lvt more than the schematic. The schematic now holds the pair's
  end dummies (xmdum, W 20 / L 2, off), and their junctions load TAIL in every simulation as drawn. The PMOS and
  mirror islands end on their rail, so their dummies are shorted devices and LVS drops them. In the bias the
  dummies of xm2 sit on vs with the gate on vs, also shorted.

rrk in two halves
  rrk drawn as two mirrored halves read W 0.7 / L 48 in LVS against W 0.35 / L 24 in the schematic. The
  schematic holds the two 50 k halves in parallel, 25 k as before.

Latch-up distance in the wide rings
  With three rows of devices in one ring, 150 um wide, Magic found 31 P-diffusion and 21 N-diffusion edges over
  15 um from a tap (LU.3, LU.2). A tap bar now runs between the rows of each ring, tied into the channel above.

Mirror ratios across finger widths
  The first mirrored drawing put the loads and CMFB loads in W 3 fingers, the PB diode, bleeders and xm10 in W
  6 and the IB mirror in W 2. opamp1_gain read 68.2 dB at ff_hot (bench integ_ol; 73.3 dB with integ1's
  schematic in a copy of the same deck, 68.5 dB with the bias schematic alone), with the output common mode at
  0.697 V against 0.745 V on the schematic. The kit's models change with width, so a mirror of fingers of
  another width does not keep its drawn ratio. Every PB- and CMO-gated PMOS is now a W 6 finger of one island,
  and every IB-gated device of L 1 a W 4 finger: 72.8 dB at ff_hot.

Cascode-source wiring and the phase margin
  With the bleeders two rows above the pair and C1 and C2 bridged across the top of the block from spines at
  its edges, c1 carried 159 fF of wiring and pm_integ1 read 52.0 degrees at ff_hot (bench loop1, limit 55);
  deleting c1's and c2's wiring capacitors from a copy of the netlist gave 66.9 degrees. The pair's ring now
  sits under the PMOS well, C1 and C2 are bridged in the channel over the bleeders, and their spines run over
  the pair: c1 64.0 fF (66.3 fF on the old drawing), pm_integ1 61.6 degrees at ff_hot.

MIM top plates under metal 4
  Magic counts metal 4 over metal 3 across the whole top plate. Two test cells of one 30 x 30 um MIM,
  extracted with ``signoff extract``: 76.9 fF between the plates' nets with metal 4 over the whole plate, 5.4
  fF with a 1 um strap along one edge. The top plate (capm) lies between the two metals at metal 4's
  potential and screens them, and the kit's MIM model holds the plate's own capacitance, so the difference is
  not physical. Every MIM is now reached by a 0.8 um metal-4 strap along one edge with one row of vias, so the
  extraction adds only the strap's share: SP's wiring fell from 317 fF to 190 fF. Listed as mim_plate, a tool
  item.

Unity-gain rows on a plateau
  Benches integ1_gbw and integ2_gbw read where (OUTP - OUTN)/(SP - SN) crosses 0 dB, but above about 10 MHz the
  ratio flattens at -0.2 to -0.9 dB (the feedforward through the integrating caps), so a sub-dB change moves
  the crossing by tens of percent: gbw1 at tt read 88.0 MHz on the old drawing and 69.3 MHz on the first
  mirrored one, where the ratio at 10 MHz differs by 0.3 dB. The loop-gain rows (pm_integ1, pm_integ2) give
  the crossover; the gbw rows stand as they are.

Model
-----

Model limit cycle 21% fast
  With the op-amp poles set from GBW (71 and 70 MHz at tt) the model ran at 2.18 MHz against the transistors'
  1.80 MHz (bench model, tt, integ1 extracted). AC runs of each integrator show an excess lag of 5.8 and 5.5 ns
  over 1 to 6 MHz, against 2.2 ns from GBW, and the preamp lags V2 by 6.4 ns. The rest is the distributed RC
  of the 100 k resistors and the tap's resistance into the preamp. The decks now print lag1, lag2 and
  lag_comp, and the model lags the comparator's input and its hysteresis step together. The model then runs
  at 1.74 MHz (-3.2%).

Preamp lag read at a dead operating point
  The comparator deck's AC sources first carried dc 0, so its operating point held both V2 inputs at 0 V with
  the preamp nearly off: 6.4 ns at tt and 56 ns at ss_cold, which the model refused. With the DC values at the
  range 1 threshold the preamp lag reads 2.4, 3.0 and 2.1 ns at tt, ss_cold and ff_hot (bench model).

Threshold trips outside their ramps
  A threshold outside its slow ramp let the next segment's trip pass as a plausible figure. The deck now
  counts trips past their own ramp (missed_r1 and missed_r0, one a tap), and the model refuses any.

Taps off a frequency step
  Bench model read lc_delay_m2_pct = +23.1 at tt, F = 8: 2 ns less loop delay moved the model from 1.69 to
  about 2.08 MHz, so h8 sat at a step's edge. ``python3 -m meas.tapsweep`` (doc/tapsweep.txt) runs the model
  at every whole tap, scaling the measured thresholds about their offset by h(k)/h(k0), at nominal delay and
  at +-2 ns, over 16 fixed-seed start states (the measured reset, and draws within +-0.2 V of it), on bench
  model's figures at the three corners and both crossings. Two tries and a check of the measure; no tap meets
  the aim of 6 % at F = 8 and 3 % at F = 16 at every set:

  1. Whole taps, on figures of the tree with h8 at 20 and h16 at 24 units: the tap that is good moves with
     the set (F = 8: tt at 14, 15, 21 and 22 units, ss_cold at 14, 18 to 20 and 23 to 25, ff_hot at 15 to 18
     and 23 to 25), so no tap holds all five. The least worst shift was 13.1 % at 17 units (15.0 % at 20) and 9.0 % at 24.
  2. Half taps at 16.5 to 23.5 (F = 8) and 20.5 to 27.5 units (F = 16), by a copy of the sweep: at F = 16,
     20.5 units holds the three corners within 2.8 % (hot_rchigh +6.2 %); at F = 8 none holds the three.
  3. Other start-state draws (4 states, draws within +-0.02 V, the seed alone; those tables not kept): the
     least worst tap moved between 17, 21 and 22 units at F = 8 and between 20, 21 and 24 at F = 16. The
     cause is the limit cycle's slow beat (next note): each figure counted the 4 to 24 us window, one phase of a
     beat of 100 to 340 us, and a start state or a delay change moves that phase.

  With no tap in the middle of a step everywhere, each tap is chosen for the room its frequencies leave to the
  1.4 to 2.8 MHz band over every set and start state, and then for the shift. h8 moved to 17 units: 1.62 to
  2.55 MHz, at least 9.0 % inside the band (at 20 units 1.42 to 2.50 MHz, 1.5 %), and the least worst shift,
  13.1 %. h16 moved to 20.5 units, a tap in the middle of unit 21, which is split into two 1.03 um halves of
  one head each: 1.62 to 2.61 MHz, 6.9 % inside the band (at 24 units 1.47 to 2.43 MHz, 4.9 %), and within
  2.8 % at the three corners, but 13.9 % at cold_rclow against 9.0 % at 24. The measured thresholds read
  0.2046 and 0.2575 V at tt against 0.2048 and 0.2579 from 17/83 and 20.5/79.5 (bench model).

  Bench model after the move (``signoff sim`` at each corner and crossing, four start states, +2 / -2 ns):

  ============  =====================  ======================  ======================
  set           F = 8                  F = 16                  transistors, 16 / 32 MHz
  ============  =====================  ======================  ======================
  tt            -7.87 / +3.09 %        +2.06 / -1.83 %         2.410 / 2.071 MHz
  ss_cold       +1.61 / +5.72 %        -1.61 / +1.87 %         1.600 / 1.994 MHz
  ff_hot        -1.90 / +2.33 %        +1.97 / -1.93 %         2.078 / 2.572 MHz
  hot_rchigh    +1.40 / -1.91 %        -1.88 / +8.52 %         1.922 / 1.673 MHz
  cold_rclow    +2.06 / -2.07 %        -8.09 / +10.38 %        2.300 / 2.446 MHz
  ============  =====================  ======================  ======================

  Before, on bench model's figures with h8 at 20 and h16 at 24 units: F = 8 +1.83 / +8.31, +1.89 / +2.20 and
  -5.77 / +14.98 % at tt, ss_cold and ff_hot, F = 16 -1.63 / +1.72, -5.58 / -1.45 and -1.70 / +2.05 %.
  lc_delay_p2 at tt was left in the pending list. The transistor lc8 at hot_rchigh moved from 1.431 to 1.922 MHz,
  away from the 1.4 MHz limit.

  The rows then held the first window's shift; they now hold the shift of the 1 ms mean (next note).

Limit cycle over its slow beat
  The zero-input limit cycle is no fixed orbit: over 20 us windows its frequency swings slowly, with no
  noise, no jitter and ideal op-amp gain, because each half-period is a whole number of sampling periods
  (3, 4 and 5 at tt, F = 8) and their mix moves slowly. Every lc figure counted one window, 4 to 24 us,
  which reset, loop delay or a solver tolerance moves to another phase of the beat. Bench model now runs the
  model for 1 ms from 4 us (50 windows of 20 us) at each start state and prints the 1 ms mean, the lowest and
  highest window and the beat period (the first autocorrelation peak of 20 us windows slid by 1 us,
  meas/beat.py); rows lc_beat_low to lc16_beat_high hold the windows in 1.4 to 2.8 MHz, and the loop-delay
  rows hold the shift of the 1 ms mean, with the first window's shift printed beside it. On the figures of
  bench model at tt on 36adba7 (``python3 -m meas.model --figures``): 2.000 to 2.532 MHz, mean 2.271, beat
  202 us at F = 8; 2.013 to 2.271 MHz, mean 2.139, beat 106 us at F = 16; lc_delay_p2 -4.81 % on the mean
  against -7.87 % on the first window.

  ``python3 -m meas.tapsweep`` sweeps the taps within three units of today's on bench model's figures of
  36adba7 at the three corners and both crossings (four start states, doc/tapsweep.txt), and a copy of it
  with a second draw of four start states (the measured reset and three draws of generator seed 7, model
  seeds 10 to 13; its table not kept) read 17 to 19 and 20.5 to 22 units again:

  ====  ==================  ==================  ==============================================
  tap   room, two draws     worst 1 ms shift    corners whose shift row it misses
  ====  ==================  ==================  ==============================================
  17    4.8 / 4.8 %         4.8 / 4.6 %         none
  19    6.0 / 5.2 %         6.7 / 6.6 %         tt (F = 8, 6 %)
  20.5  5.4 / 5.4 %         8.1 / 8.5 %         none (cold_rclow +8.1 %, a crossing)
  22    6.3 / 6.3 %         6.7 / 6.5 %         ss_cold and ff_hot (F = 16, 3 %)
  ====  ==================  ==================  ==============================================

  Room is the smaller of lowest window / 1.4 MHz - 1 and 1 - highest window / 2.8 MHz over every set. 17
  units is bound by ff_hot's highest window, 2.667 MHz, a window of cycles of six samples alone, and 20.5
  units by 2.650 MHz at ff_hot. The rooms differ by 0.4 to 1.2 points, under the one cycle in 53 (1.9 %)
  that a 20 us window resolves, and 19 units moved by 0.8 points between the two draws, so the room ranks no
  tap firmly. Both taps stay: each leaves at least 4.8 % to the band at every corner and crossing and keeps
  every loop-delay row met at the three corners, which the taps with more room miss.

DAC edge asymmetry costs SNDR
  The ideal model with 2 ns between rising and falling DAC edges loses 9 dB at F = 8 and 15 dB at F = 16,
  because the pulse-width error then follows (1 - x^2) and folds into a second harmonic. The transistor
  DAC edges differ by 0.04 ns at tt (bench model, loop deck), so the driver sizing is kept.

Offset sign of the model
  The model added 2 vos1 to its input, where vos1 is the integ1 deck's vsd - vod/a1. The loop nulls vsd, so
  the bitstream mean is x - 2 vos1: with xm1 of integ1 widened to W 44 the deck reads vos1 = -5.95 mV and
  bench offset reads +11.88 mV. The model now integrates x - 2 vos1. On the matched schematic vos1 is below
  1e-12 V at every corner, so no row moved with it.

DAC jitter lost with an ideal integrator 1
  With lag1 = 0 the row of v1 copies that of u1, and the DAC-edge error was added to u1 alone, so v1, which
  drives integ2, never saw it. A late edge now holds the old inputs (both DAC levels and the threshold) for
  the edge error longer, and every state moves by its row of the system matrix times that change. The
  threshold's step now also reaches the comparator state.

DAC levels of a short loop
  The loop deck averaged the high level over every rise but the last and the low level over every fall but
  the last. A loop with one fall after the start of the measures (integ2's C2 ten times too large, 6 us run)
  then divided by zero. The deck now takes every phase that an opposite edge closes and prints the counts
  (dac_phases_high, dac_phases_low). In the 24 us loop at tt this moved dac2_lo by 1e-6, which moved the
  model's SNDR by -2.0 dB at F = 8 and +1.4 dB at F = 16, inside the spread of the four draws.

Short model bench for the circuit fault
  The fault fault_circuit_model reran the whole bench model at tt (570 s alone). Bench model_tt runs the
  integrator decks, the range 1 comparator deck and a 6 us loop from reset (edges measured from 2 us), then the
  model at F = 16 alone. Against the 24 us loop at tt the 6 us loop reads the DAC edge delays within 6 ps and
  the levels within 1e-6, and a 4 us loop read the falling delay 10 ps short. Bench model_tt takes 95 to
  108 s at tt, and 100 s with the fault, which reads 52.7 dB against 60.

Model started from the op-amp outputs instead of the integrators' charge
  At ss_cold the reset switches hold the op-amp inputs at 0.68 V common mode, where xmh1 and xmh2 take the
  tail, so op-amp 1 sits saturated in reset with 10.6 mV between its inputs (op-amp 2: 24 mV). The
  capacitor voltage, the state that the integrator keeps, was then 10.6 and 24 mV above the outputs that
  the loop deck read as v1_reset and v2_reset. After release the outputs rejoin the capacitor voltage: by
  0.5 us the transistors' v1 stood 12.8 mV above the model's, and the orbits parted at 2.09 us (a probe deck
  of the model loop at ss_cold, 16 MHz, not kept). With the bleeding op-amps the reset state moved, and
  model_lc read +11.20% at ss_cold. The loop deck now reads v1_reset and v2_reset as the capacitor voltages
  (output plus op-amp input: 0.4041 and 0.5638 V at ss_cold against outputs of 0.3935 and 0.5396 V) and
  prints the outputs beside them. The model also starts its integrators at the RST crossing (rst_delay,
  0.36 to 0.68 ns after the CLK edge) instead of at the CLK edge.

Transistor loop decided against its input at a 2 ns step
  With a 2 ns largest step the comparator latch resolved against 150 to 220 mV of input four times in 3 us
  at ff_hot, 16 MHz (probe deck: preamp output -0.58 V, latch to Q = 0), and against 16 mV at 32 MHz with
  1 and 0.5 ns steps. The transistor limit-cycle frequency was therefore a figure of the time step, as the
  four lc8 runs at ff_hot of 2.046 to 2.264 MHz showed. At 0.25 ns no decision went against more than
  25 mV at tt and ss_cold. Both loop decks of bench model now take at most 0.25 ns, and the transistor
  figures moved from 1.789 to 1.761 MHz (tt), 1.671 to 1.682 MHz (ss_cold) and 2.058 to 2.123 MHz (ff_hot)
  at 16 MHz. Bench model then reads model_lc -3.87, +5.39 and -3.38% and model_lc16 +3.04, +5.23 and -6.09%
  (``signoff sim`` at the three corners). The model follows the transistor bits for 3 us or more at five
  of the six corner and range pairs. The 24 us loops take 9.5 minutes at each corner, two at once. Benches
  lc8, lc16, dc and dcfs keep 2 ns and sine 1 ns, so their figures carry the same false decisions; this
  stands in the pending list, because a 0.25 ns sine record would not fit in CI.

  Two causes remain. The deck times the DAC edges at the zero crossing of d1, but the integrators take the
  edge's charge: the step of equal area sits 14.8 ps after the rising crossing and 61.7 ps before the
  falling one at tt, which drifts v1 by about 0.5 mV/us against the transistors (shifted by hand, the
  model follows the whole 24 us at 32 MHz, tt). And at ff_hot, 32 MHz the transistors decide 7 mV above the
  static threshold on the loop's fast ramp, a dynamic threshold that no bench measures.

Latch decisions set by the step control
  The 0.25 ns step still let decisions go against the preamp (3 of 378 in lc8 at ff_hot). CK comes out of a
  gate and puts no breakpoint into the run; one 0.30 ns step covered the whole CK rise with Q falling inside
  it. The truncation check passed it: the latch's charges, a few fC, sit under the default chgtol of 10 fC,
  and trtol is 7. Every loop bench now prints ``against``, the sampling edges where Q (5 ns after CK crosses
  0.3 V) goes against the preamp differential at that crossing by more than 10 mV, with the edges judged and
  the worst (meas/decisions.py). Settings tried, lc8 and lc16 with integ1, integ2 and bias extracted,
  ``signoff sim`` of copies of the decks, 2855587 side by side on one machine; the other times are with 6 to
  27 runs beside each, so they rank only within one row:

  .. list-table::
     :header-rows: 1

     * - setting
       - tree
       - lc8 against, tt / ss_cold / ff_hot
       - lc8 MHz
       - lc16 against
       - lc8 time
     * - 2 ns
       - 2855587
       - ff_hot 14, worst 715 mV
       - 2.058
       -
       - 185 s
     * - 0.25 ns
       - 2855587
       - ff_hot 3
       - 2.123
       -
       - 363 s
     * - 2 ns, trtol 1
       - 2855587
       - ff_hot 0
       - 2.109
       -
       - 282 s
     * - 2 ns, chgtol 1e-16
       - 2855587
       - ff_hot 0
       - 2.116
       -
       - 304 s
     * - 2 ns
       - 9eafd01
       - ff_hot 14, worst 654 mV
       - 2.025
       -
       - 246 s
     * - 2 ns, trtol 3
       - 9eafd01
       - ff_hot 12
       - 2.212
       - ff_hot 8, worst 420 mV
       - 287 s
     * - 2 ns, chgtol 1e-15
       - 9eafd01
       - ff_hot 2, worst 33 mV
       - 2.065
       - ff_hot 2, worst 30 mV
       - 278 s
     * - 2 ns, comb
       - 9eafd01
       - ff_hot 0
       - 2.065
       -
       - 359 s
     * - 2 ns, comb, trtol 3
       - 9eafd01
       - ff_hot 0
       - 2.085
       -
       - 388 s
     * - 2 ns, trtol 2
       - 9eafd01
       - 0 / 0 / 0
       - 1.652 / 1.600 / 2.078
       - 1 (48 mV) / 0 / 0
       - 286 to 333 s
     * - 2 ns, trtol 1
       - 9eafd01
       - 0 / 0 / not run
       - 1.652 / 1.600
       - 0 / 0 / 0
       - 358 to 359 s
     * - 2 ns, trtol 1, taps at 17 and 20.5 units
       - this tree
       - 0 / 0 / 0
       - 2.410 / 1.600 / 2.078
       - 0 / 0 / 0
       - 1453 to 1468 s

  The comb is four pulse sources at 5.2, 5.6, 6.0 and 6.4 ns into each 31.25 ns period, each on its own
  1 MOhm to ground, which touch no node of the IP: their edges are breakpoints across the CK rise. It gave 0
  at ff_hot but cost more than trtol 1, and a comb tied to one clock phase would have to follow every change
  of the sampling delay. trtol 2 left one firm decision in lc16 at tt. Every loop deck now takes trtol 1 and a
  2 ns largest step from bench/loop.inc, bench model's loops too (they ran at 0.25 ns). The reference runs of
  ``make stepref`` (doc/stepref.txt) hold it against 0.25 ns and 0.125 ns runs with finer tolerances.

Adopted step against the references at the new taps
  ``make stepref`` on a5dcfc6 (taps at 17 and 20.5 units; every setting of dc at 0 V over 24 us, as lc8):
  halving the reference changed no decision of 320 at any corner, so the reference holds. The adopted setting
  (2 ns, trtol 1) meets it at ff_hot (lc8 2.0779 against 2.0712 MHz, +0.32 %), but at tt and ss_cold its
  loop leaves the reference's orbit at one decision whose preamp differential is small in both runs (tt at
  10.0 us: +23 mV in the reference, -38 mV adopted; ss_cold at 22.3 us: +11 and -89 mV) and runs another:
  lc8 2.4103 against 2.3949 MHz at tt (+0.64 %) and 1.6000 against 1.6104 at ss_cold (-0.65 %), DC error
  0.164 against -0.081 mV and 0.000 against 0.337 mV, against 0.5 % and 0.1 mV. Tried on lc8 at tt and
  ss_cold (``signoff sim`` of copies of the deck; the rows marked (b) ran as a second batch of 4, (s) within
  ``make stepref``, the others as one batch of 8, each beside 5 runs at nice 17; (c) a third batch of 6 beside
  the sine record, where 2 ns at trtol 1 took 288 to 293 s and reltol 1e-4 556 to 580 s). Decisions changed
  are against the reference, of 320:

  ==================================== ================= ====================== ===========
  setting                              tt / ss_cold MHz  decisions changed      time a run
  ==================================== ================= ====================== ===========
  reference (0.25 ns, trtol 1,         2.3949 / 1.6104   0 / 0 (0.125 ns)
  chgtol 1e-16, reltol 1e-4)
  2 ns, trtol 1 (adopted)              2.4103 / 1.6000   69 / 11                379 to 411 s (s)
  1 ns, trtol 1                        2.4103 / 1.6000   65 / 11                359 to 383 s
  0.5 ns, trtol 1                      2.4103 / 1.6000   65 / 11                440 to 459 s
  2 ns, trtol 1, reltol 5e-4           2.3590 / 1.6104   39 / 4                 354 to 381 s (b)
  2 ns, trtol 1, reltol 3e-4           2.3590 / 1.6104   15 / 4                 424 to 434 s (b)
  2 ns, trtol 1, reltol 2e-4           2.3590 / 1.6104   15 / 0                 464 to 478 s (c)
  2 ns, trtol 1, reltol 1e-4           2.3949 / 1.6104   0 / 0                  649 to 700 s
  2 ns, trtol 1, chgtol 1e-16          2.3949 / 1.6104   0 / 0                  891 to 905 s
  ==================================== ================= ====================== ===========

  The largest step does not set the decisions; the Newton and truncation tolerance does. One decision that
  parts two runs moves the phase of the limit cycle's slow beat (limit cycle over its slow beat), and the 4 to 24 us window then reads
  2.359, 2.395 or 2.410 MHz at tt, a spread of 2 % in the figure, four times the 0.5 % aimed at. reltol 1e-4 matches the reference at both
  corners but takes 1.8 times as long as 1 ns at trtol 1 in the first batch and 1.9 to 2.0 times the adopted
  setting in the third; the sine record at 3901 s would take about 7000 s, past the 90 minutes that bound the
  whole run, so the adopted setting stays and the miss stands in the pending list (step_reference).

Whole run past 90 minutes
  The whole ``.ci/run`` on 983519b took 5502 s (91.7 minutes), over the 90 it must never pass: 5 minutes before
  the sine record started (the tests' 240 s, then the extractions and the three block configurations one
  after another), the record itself 5060 s with up to ten ngspice runs on eight cores in its first 50
  minutes (bench model runs two loops a job), and the planted faults 141 s after it. Fix: ``make ci`` starts
  pwsdm's sign-off first on six jobs and runs the tests and the block configurations beside it; on 5b4b969
  the record started 28 s in (run time in the README, CPU time).

  Simulator options were tried on a 30 us copy of the sine deck at tt (``ngspice -b`` with ``rusage all``,
  every copy beside four to nine other runs, bits compared at each sampling edge):

  =========================== ========= =========== ============== ======================================================
  copy                        time      time points Newton a point bitstream against the adopted deck
  =========================== ========= =========== ============== ======================================================
  adopted: KLU, 2 ns, trtol 1 494 s     103721      4.2            22452 points rejected; 67 % of the time in device load
  bypass=1                    421 s     103726      4.1            parts at the first BS edges after release
  method=gear                 629 s     143865      3.9            parts 3.3 us in
  itl4=30                     868 s (a) 103721      4.2            same; the iteration limit is never hit
  =========================== ========= =========== ============== ======================================================

  (a) beside more runs; iterations and points equal to the adopted deck's. No option both saves time and keeps
  the decisions, so the deck stays as it is.

  The same copy with the drawn sampler's merged extraction, and with the drawn comparator's too (both as drawn
  on their working branches, not yet merged), ran side by side
  with the adopted deck under one load: 879 s and 940 s against 889 s, 6 % more with both. At that rate the
  record with all five blocks extracted would take about 85 minutes alone.

Logic
-----

Decimation factor by range
  The output rate is 500 kS/s in both ranges, so RANGE = 1 (fs = 32 MHz) decimates by 64 and RANGE = 0
  (fs = 16 MHz) by 32, with its word shifted left by three.

Critical path of the CIC
  BS changes on the falling CLK edge and feeds the first integrator's adder, so at the slow corner the path
  has half a period. The routed CIC keeps 0.94 ns of setup slack on it (bench flow). Registering BS first would
  cost a cycle of latency and was not needed.
