Design notes
============

Failures met while the blocks were designed, each with its cause and its fix. Figures are from schematic runs
of ``signoff sim`` on the named bench.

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
