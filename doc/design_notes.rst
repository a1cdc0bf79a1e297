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

Integrators
-----------

Op-amp 1 gain at ff_hot
  Bench integ_ol (op-amp 1 closed at DC through its DAC resistors, 100 k and 20 fF a side, running bias) gives
  73.1 dB at tt and 76.8 dB at ss_cold over outputs of VCM +- 0.45 V, but 48.4 dB at ff_hot against the
  70 dB of the DC-error budget. At 1.98 V and 125 C the second-stage PMOS needs only 0.40 V of gate drive, so
  the first-stage PMOS loads sit at 0.40 V against a saturation voltage of 0.49 V, in triode. Three resizings
  were run. Loads three and four times wider gave 57.9 and 60.2 dB, and four times wider with a longer second
  stage (W 120 / L 2 over W 192 / L 4) gave 70.4 dB. With the four-times loads the differential phase margin
  at ff_hot fell to 53.1 degrees and the common-mode loop at ss_cold stopped crossing unity (bench loop1), and
  the longer second stage brought the margin down to 47.5 degrees. The sizes are unchanged until the
  compensation is reworked, dc_error is met at ff_hot, and the gain stands in the pending list.

Op-amp 2 gain
  Bench integ2_ol, loaded by the comparator, gives 75.1, 79.1 and 50.1 dB at tt, ss_cold and ff_hot over
  VCM +- 0.45 V, above the 50 dB that op-amp 2 needs, with little room at ff_hot for the same reason.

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

Time step of the comparator benches
  With a 0.1 ns maximum step, ss_cold resolved the wrong way with 23 mV at the latch input, and a 20 ps step
  stopped ff_hot with "timestep too small". The ramp benches use a 25 ps maximum step and the edge benches
  10 ps.
