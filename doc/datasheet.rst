PWSDM2 datasheet
================

PWSDM2 is a second-order pulsewidth sigma-delta modulator with a third-order CIC decimator, in SKY130. It
converts a differential input of up to ±1 V full scale into a 20-bit word at 500 kS/s, with 60 dB SNDR
or more over a 62.5 kHz band in its fast range. A comparator with hysteresis, clocked at fs, closes a limit
cycle near 2 MHz through two active-RC integrators (w1 = 2e6 rad/s, w2 = 4e6 rad/s) and a single-bit NRZ
resistor DAC. The input sets the duty cycle of the limit cycle, and its frequency falls as 1 - x² with
the normalised input x. The RANGE pin selects fs = 32 MHz (F = 16) or fs = 16 MHz (F = 8). There is no
trim.

Block diagram
-------------

::

    INP/INN -> integ1 -> integ2 -> comp (hysteresis tap by RANGE) -> sampler -> BS, STB -> CIC -> DOUT, DVALID
                 ^          ^        ^                                   |
                 +----------+--------+---------- DAC1, DAC2, DAC3 ------+
    bias -> integ1, integ2, comp          CLK, RANGE, RESET_N -> sampler, CIC

The analog blocks are transistor-level SPICE cells (circuit/). integ1, integ2 (layout/integ.py) and the bias
(layout/bias.py) are drawn. The CIC
is synthesisable SystemVerilog (rtl/cic.sv) and goes through the stock OpenROAD flow on sky130hd.

Ports
-----

========== ========= ============== ===============================================================
Port       Direction Level          Description
========== ========= ============== ===============================================================
VDD, VSS   supply    1.62 to 1.98 V
VREFP      input     1.3 V          DAC high reference
VREFN      input     0.3 V          DAC low reference
VCM        input     0.8 V          common mode of the input, integrators and comparator
INP, INN   input     VCM ± 0.5 V    100 kΩ per side, full scale ±1 V differential, stable to ±0.9 V
CLK        input     32 MHz         master clock
RANGE      input     static         1: fs = 32 MHz, F = 16, R = 64; 0: fs = 16 MHz, F = 8, R = 32
RESET_N    input                    low resets the loop, the sampler logic and the CIC
BS         output                   bitstream, 1 is +Vs, changes on the falling CLK edge
STB        output                   high in the CLK cycles that take a sample
DOUT[19:0] output                   CIC word, two's complement, full scale ±2^18 in both ranges
DVALID     output                   one CLK cycle per word, 500 kHz
========== ========= ============== ===============================================================

Operating conditions
--------------------

============ ================================= ======================================
Condition    Range                             Corners run
============ ================================= ======================================
supply       1.62 to 1.98 V                    tt 1.8 V 27 °C, ss_cold 1.62 V -40 °C,
temperature  -40 to 125 °C                     ff_hot 1.98 V 125 °C
reference    VREFP - VREFN = 1 V, 10 Ω source
clock        32 MHz, 50 Ω source, 0.5 ns edges
input source 100 Ω per side
============ ================================= ======================================

Operation
---------

RESET_N low closes a switch across each integrating capacitor, clears the DAC flip-flop and the
comparator's output latch (BS = 0, DAC at -Vs until the first decision) and stops the strobe and the CIC. The integrators then hold a small state set by the DAC current through
the reset switches (0.021 V and 0.022 V differential at tt). RESET_N passes two flip-flops on CLK. The
integrators are released on the second rising CLK edge after RESET_N rises, and the first sample is taken two
edges later. A sampling edge is a rising CLK edge with STB high. The comparator decides on it, and BS and the
DAC take the decision on the following falling edge, 16.0 to 16.5 ns later at the DAC outputs.

RANGE passes two flip-flops on CLK. It selects the comparator's hysteresis tap (h = 0.258 at F = 16, 0.205 at
F = 8) and the strobe. F names the ratio fs / f at the nominal 2 MHz. The loop's own ratio and frequency at
zero input beat slowly over 70 to 340 µs; from the model, bench model in the whole run on 5b4b969, the 1 ms
mean and the lowest to highest 20 µs window over four start states:

======== ======================== ============================= ======================== =============================
Corner   F = 8: fs / f            F = 8: limit cycle (MHz)      F = 16: fs / f           F = 16: limit cycle (MHz)
======== ======================== ============================= ======================== =============================
tt       7.02 (6.12 to 7.95)      2.280 (2.013 to 2.615)        14.93 (14.12 to 15.87)   2.143 (2.016 to 2.267)
ss_cold  8.92 (8.00 to 9.94)      1.793 (1.610 to 2.000)        16.93 (16.10 to 17.85)   1.890 (1.792 to 1.987)
ff_hot   6.91 (6.04 to 8.00)      2.315 (2.000 to 2.650)        12.97 (12.04 to 13.91)   2.467 (2.300 to 2.658)
======== ======================== ============================= ======================== =============================

The CIC synchronises it again, clears itself on a change and holds DVALID low for three
words. DVALID also stays low for the first three words after reset. The first valid word comes 4R samples
(8 µs) after the release or the change.

The CIC integrates the bits (1 as +1, 0 as -1) at fs, decimates by R and differentiates three times at
500 kS/s. At R = 32 the word is shifted left by three, so a full-scale input reads ±2^18 in both ranges. The
word is the sinc³ sum of the 3R - 2 bits that end three samples before the block's last bit, and its group
delay is 3.05 µs (R = 64) and 3.09 µs (R = 32).

Electrical characteristics
--------------------------

From the whole sign-off run on commit 5b4b969 (`.ci/run` on a clean clone, 2026-12-25), loop decks at a 2 ns
largest step and trtol 1, hysteresis taps at 17 and 20.5 units. integ1, integ2 and the bias are simulated from
their extracted layouts (Magic's extraction with the fingers of each device merged, ``make extracted``)
wherever a bench holds them; the comparator and the sampler are schematics, and the wire loads between blocks
are estimates. The extraction carries device mismatch and wiring capacitance, but no length-of-diffusion
stress, gradient or wire resistance. Model figures come from the real-number
model with parameters from block runs at the same corner.

============================================ =========== ============================= =========== ====================
Parameter                                    Limit       tt / ss_cold / ff_hot         Source      Run
============================================ =========== ============================= =========== ====================
SNDR, -10 dBFS, F = 16, 131072 samples       ≥ 60 dB     69.5 / 68.5 / 71.1 dB         model       bench model
SNDR, -10 dBFS, F = 8, 65536 samples         ≥ 54 dB     64.9 / 63.6 / 65.0 dB         model       bench model
SNDR, -10 dBFS, F = 16, 8192 samples         ≥ 57 dB     75.5 dB (tt only)             extracted   bench sine
zero-input limit cycle, F = 8, 4 to 24 µs    1.4-2.8 MHz 2.41 / 1.79 / 2.53 MHz        extracted   bench lc8
zero-input limit cycle, F = 16, 4 to 24 µs   1.4-2.8 MHz 2.07 / 1.79 / 2.52 MHz        extracted   bench lc16
zero-input, F = 8, windows of one beat       1.4-2.8 MHz 1.600 to 1.897 MHz (ss_cold), extracted   make beat
                                                         2.078 to 2.650 MHz (ff_hot)
zero-input, F = 16, windows of one beat      1.4-2.8 MHz 2.300 to 2.572 MHz (ff_hot)   extracted   make beat
model limit cycle, F = 8, 20 µs windows      1.4-2.8 MHz 2.013-2.615 / 1.610-2.000 /   model       bench model
over 1 ms                                                2.000-2.650 MHz
same, F = 16                                 1.4-2.8 MHz 2.016-2.267 / 1.792-1.987 /   model       bench model
                                                         2.300-2.658 MHz
model limit cycle against transistors, F = 8 ±10 %       -0.3 / -4.2 / -3.1 %          model       bench model
same, F = 16                                 ±10 %       +4.3 / +5.0 / -4.3 %          model       bench model
model 1 ms mean shift at +2 / -2 ns, F = 8   ±6 %        -4.9 / +2.3, -0.2 / +1.5,     model       bench model
                                                         +0.2 / +0.2 %
same, F = 16                                 ±3 %        -0.1 / +0.3, -0.1 / +0.1,     model       bench model
                                                         -0.2 / +0.1 %
DC error at -0.5, 0, +0.5 V, fs = 16 MHz     ±5 mV       0.25 / 0.39 / 0.32 mV (worst) extracted   bench dc
DC error at ±0.8 V, fs = 32 MHz              ±8 mV       0.44 / 0.51 / 0.38 mV (worst) extracted   bench dcfs
decisions against the preamp by over 10 mV   0           0 in every loop bench         extracted   lc8 to sine, model
input offset σ before trim                   ≤ 4 mV      2.45 mV (30 samples, tt)      extracted   bench offset
mean of the same 30 samples                              0.25 mV                       extracted   bench offset
phase margin, integ1 / integ2                ≥ 55 °      61.5 / 71.7 ° worst (ff_hot)  extracted   benches loop1, loop2
op-amp 1 / op-amp 2 DC gain, VCM ± 0.45 V                72.7 / 71.1 dB worst (ff_hot) extracted   integ_ol, integ2_ol
bias start-up after the supply ramp          ≤ 20 µs     0.31 / 0.52 / 0.10 µs (worst) extracted   bench startup
power, 32 MHz, zero input, CIC excluded      ≤ 2 mW      1.51 mW (tt)                  extracted   bench lc16
bias supply current                                      37.3 / 26.4 / 55.1 µA         extracted   bench bias_op
============================================ =========== ============================= =========== ====================

In the table, "extracted" means integ1, integ2 and the bias from their layouts and the comparator and sampler
from their schematics. lc8 and lc16 count the limit cycle from 4 to 24 µs, one phase of its slow beat; the
model's windows cover 1 ms from 4 µs, and ``make beat`` runs the transistors over one model beat and a window
(4 to 344 µs for lc8 at ff_hot, 4 to 204 µs for the others, on 57740e1). The limit-cycle shift is the model's,
of the 1 ms mean, worst of four start states, with the loop delay 2 ns longer and 2 ns shorter.

The power limit holds at the typical corner, where the specification sets it. At ff_hot the op-amps' bias
currents rise with the bias block's 15.6 uA an output and the supply is 1.98 V.

The noise figure is an estimate from .noise at the operating point. ngspice's devices are silent in a
transient, so no transistor run contains noise, and the model adds it as a seeded white sequence. The model
also adds an assumed 10 ps rms clock jitter. The 8192-sample transistor record holds 7 noise bins in the band,
so its SNDR is a check that the transistors convert, not a measurement of the converter. Over eight noise
draws the model gives 66.3 to 72.7 dB on the same record and stimulus at tt, and the transistors, with no noise
or jitter, 75.5 dB (whole run on 5b4b969). The long model records move by about 1 to 2 dB over four draws
(68.7 to 70.1 dB at F = 16, tt).

CIC and its flow
----------------

====================================== ================================= =======================
Item                                   Result                            Run
====================================== ================================= =======================
words compared with a direct sinc³ sum 1088, 0 failures                  bench cic (Icarus)
unknown output bits after reset        0                                 bench cicreset (Icarus)
route and antenna violations           0                                 bench flow
worst slack, slow (ss, 1.60 V, -40 °C) 0.506 ns                          bench flow, 5 % derate
worst slack, fast (ff, 1.95 V, -40 °C) 0.126 ns                          bench flow, 5 % derate
cells, flip-flops                      1190 and 152, 12162 µm² with taps bench flow
====================================== ================================= =======================

Typical curves
--------------

.. image:: sndr_amplitude.png

SNDR against input amplitude in both ranges, model at the three corners.

.. image:: spectrum_f16.png

Output spectrum at F = 16, -10 dBFS: the model's 131072-sample record and the transistors' 8192-sample record
(integ1 extracted).

.. image:: lc_dc.png

Limit-cycle frequency against DC input: transistor dc and lc8 runs and the model, against f0 (1 - x²).

.. image:: integ1_layout.png

Layout of integ1, 201.5 x 288.1 µm (58036 µm²); integ2 (doc/integ2_layout.png) is 201.5 x 273.6 µm (55115
µm²) and the bias (doc/bias_layout.png) 88.0 x 39.7 µm (3493 µm²). Every port is a metal-4 pin on the top
edge.

Model
-----

rtl/pwsdm_model.sv advances the two integrator equations exactly between the sampling edges and the DAC
edges, with a leak for each op-amp's DC gain, a first-order lag for each integrator's excess phase and one for
the comparator's preamp, the comparator thresholds of both taps, the DAC levels and edge times, the reset
state and integ1's input noise. Its parameters come from bench model at each corner:

================================ =========== =========== ===========
Parameter                        tt          ss_cold     ff_hot
================================ =========== =========== ===========
w1, integ1 input / DAC (Mrad/s)  1.963       1.638       2.365
w2, integ2 (Mrad/s)              3.859       3.215       4.653
op-amp 1 DC gain (dB)            81.8        82.2        76.5
op-amp 2 DC gain (dB)            81.8        82.4        75.2
excess lag, integ1 / integ2 (ns) 5.50 / 5.87 6.65 / 7.04 4.69 / 5.04
preamp lag (ns)                  2.14        2.80        1.87
CK to DAC edge, rise / fall (ns) 16.14/16.21 16.39/16.48 16.05/16.09
reset state v1 / v2 (V)          0.022/0.023 0.047/0.050 0.018/0.019
input difference in reset (mV)   0.03/0.05   0.03/0.04   0.05/0.10
integ1 noise (nV/√Hz)            94.2        83.8        111.5
limit cycle F = 8, trans. (MHz)  2.410       1.789       2.532
limit cycle F = 8, model (MHz)   2.403       1.714       2.454
limit cycle F = 16, trans. (MHz) 2.071       1.789       2.516
limit cycle F = 16, model (MHz)  2.161       1.879       2.408
limit cycle F = 8, 1 ms (MHz)    2.280       1.793       2.315
beat period F = 8 (µs)           198         198         337
limit cycle F = 16, 1 ms (MHz)   2.143       1.890       2.467
beat period F = 16 (µs)          106         93          160
loop delay +2/-2 ns, F = 8 (%)   -4.9 / +2.3 -0.2 / +1.5 +0.2 / +0.2
loop delay +2/-2 ns, F = 16 (%)  -0.1 / +0.3 -0.1 / +0.1 -0.2 / +0.1
================================ =========== =========== ===========

All from bench model in the whole run on 5b4b969, with the hysteresis taps at 17 and 20.5 units. The 20 µs
limit-cycle figures are the window of the transistor loop, 4 to 24 µs, and the model's over the same window
from the same reset state; the 1 ms figures and the beat are the model's over 4 µs to 1 ms; the delay rows
are the shift of the 1 ms mean, worst of four start states.

The transistor loops of bench model run at the loop step of every loop bench (2 ns largest step, trtol 1)
and start the model from the integrating capacitors' voltages where RST falls.

With ideal parameters the model gives eq. 10 of "Continuous-Time Sigma-Delta Modulator With an Embedded
Pulsewidth Modulation" within 1.5 dB (63.2 and 69.2 dB at F = 8 and F = 16), and at a 1 GHz sampling rate
with h = 0.5 it runs at 2 MHz within 2% and follows 1 - x² within 2% up to x = 0.8 (tests/test_model.py).

Limits of use
-------------

Every transistor loop bench runs at a largest step of 2 ns with trtol 1 and counts the sampling edges where the
latch goes against the preamp by more than 10 mV (0 at every corner, rows against_lc8 to against_model_tt).
The zero-input limit cycle beats slowly, so a frequency counted over 20 µs reads one phase of it: over one
beat the transistors' windows span 1.600 to 2.650 MHz at ss_cold and ff_hot (``make beat``). A +-2 ns change
of loop delay moves the model's 1 ms mean by less than half of one fs/N step at the three corners, but by 4.3
and 8.6 % at F = 16 at the two crossings (pending lc16_delay_crossings). The input noise of integ1
is 100.5 nV/√Hz at 100 kHz at ff_hot against the design plan's 100 nV/√Hz (an estimate from .noise,
integ_ol with integ2 as its load). The
kit's standard cells of the sampler are simulated without junction areas. Magic-extracted copies delay the
DAC edges by 0.12 to 0.43 ns (`make junctions`, schematic sampler).
