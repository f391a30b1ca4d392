Channel model
=============

The Verilog-A model ``model/channel.va`` describes the channel by its state equations. It has
the filter's three capacitor nodes with their couplings, the op-amp's pole and its output
impedance, the follower's first-order tracker, and a slicer with offset, hysteresis and finite
gain. OpenVAF compiles it into
``build/model/channel.osdi`` (``make model``), so it uses ``ddt`` alone and runs in ngspice as an
OSDI device. Every parameter comes from block runs at the corner that sign-off sets, with the
op-amp and the filter network extracted from their layouts and the other blocks from their
schematics.

Equations
---------

The source voltage ``src`` feeds R1, which includes the detector's 20 kohm. With every voltage
taken from VSS, the ladder reads:

.. math::

   C_1 \dot v_1 = \frac{v_{src} - v_1}{R_S + R_1'} - \frac{v_1 - v_2}{R_2}

   C_2 (\dot v_2 - \dot v_{filt}) + C_{2w} \dot v_2 = \frac{v_1 - v_2}{R_2} - \frac{v_2 - v_+}{R_3}

   (C_3 + C_{inp}) \dot v_+ = \frac{v_2 - v_+}{R_3}

C1 and C3 are the nodes' capacitances to ground. Eight pairs of the nodes N1, N2, PLUS, MINUS
and FILT also carry a coupling capacitance C_xy from the extracted wiring (listed below), which
adds C_xy d(v_x - v_y)/dt to the current that leaves node x and takes it from node y. The gain
network sets MINUS from FILT through RF and from its own open-circuit level V_G through RG, where
V_G and RG stand for the top string to VDD, the bottom string and the diode at its foot.

The op-amp is a Thevenin source at V_DD/2 + v_p with one pole, behind an output impedance that
shares that pole. The impedance is R_out at DC and falls to R_out,hf above the pole, because the
Miller capacitor closes a loop around the output stage there:

.. math::

   \tau \dot v_p + v_p = A_0 (v_+ - v_-), \qquad \tau = \frac{A_0}{2\pi\,GBW}, \qquad
   Z_{out}(s) = R_{out}\,\frac{1 + s\tau R_{out,hf}/R_{out}}{1 + s\tau}

The model builds Z_out from R_out in parallel with R_s and C_s in series, where
R_s = R_out R_out,hf / (R_out - R_out,hf) and C_s = τ / (R_out + R_s).

The threshold follows FILT with the tracker's time constant, and WAKE is a tanh to the rails
whose trip point moves by half the hysteresis with WAKE's own state s (-1 low, +1 high):

.. math::

   \tau_T \dot v_{thr} = v_{filt} - v_{thr}, \qquad
   v_{wake} = \frac{V_{DD}}{2}\left(1 + \tanh\frac{G\,(v_{filt} - v_{thr} - V_{os} + s\,V_h/2)}{V_{DD}/2}\right)

A time constant of 0.1 us on WAKE keeps the hysteresis loop continuous.

The trim enters as the trimmed resistances. A code k shorts k units of 5 kohm in each of R1', R2
and R3, so a trimmed die is modelled with each of them k units lower plus the on-resistance of
the switches that are on (about 100 ohm each at 27 C). The model has no TRIM, TEST or ATEST
ports, and the ``model`` bench measures the network at code 0.

Parameters
----------

The ``model`` bench (``benches/model.tcl``) measures each parameter with these block runs:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Block run
   * - R1', R2, R3, RF, RG
     - DC currents into ``filter_network`` with a source on every node, N1 and N2 by their
       hierarchical names, at the corner's temperature, with TRIM at code 0. RG comes from
       the conductance at MINUS over a 5 mV step less RF's, because the network's supply also
       feeds the TRIM drivers, and the small step reads the diode at its own operating point
   * - V_G
     - The same run: the current into MINUS at 0.90 V, with RF's current at OUT taken out,
       through RG
   * - C1, C3, couplings
     - AC current at 1 kHz into N1 and PLUS, every other node at AC ground. The currents into
       the other nodes give the couplings, and each node's capacitance less its couplings goes
       to ground.
   * - C2, N2 wiring
     - The same at N2, and again on a copy of the network without N2's MIM devices. C2 is the
       MIM array plus the wiring to OUT, and the rest of the wiring, less its couplings, goes to
       ground. The model returns C2 to the op-amp output wherever the layout returns it.
   * - A0, GBW, R_out, R_out,hf
     - ``opamp`` biased by ``bias`` and loaded by the network, the tracker and the slicer,
       open at AC through large inductors and driven through large capacitors. A differential
       drive and a current into the output give the Thevenin gain and impedance at 1 Hz and
       40 kHz. A0 and R_out are the gain and the real part of the impedance at 1 Hz, so the
       loaded DC gain is the transistors'. The pole is fitted through the gain at 40 kHz, and
       R_out,hf follows from the impedance Z at 40 kHz with the same pole:
       Z (1 + jf/f_p) = R_out + j (f/f_p) R_out,hf.
   * - C_inp
     - INP's capacitance in the closed-loop filter at 10 kHz, through a 0 V meter
   * - tau_T
     - Step of 20 mV at the channel's input; the time from FILT's mid-step to THR's 63.2%
   * - V_os, V_h, G
     - A triangle of 5 mV at 8 uV/us at the slicer's INP about FILT, with THR from the
       tracker. The trips are read at half the supply, and the gain is the slope of a tanh
       with the same 20 to 80% width. The ramp stands in for a DC sweep, which the second
       stage's positive feedback stalls.
   * - Input noise
     - ``.noise`` of ``channel`` referred to the source, 100 Hz to 38 kHz, the 20 kohm
       noiseless, default solver

These are the figures of the ``model`` bench in ``signoff run signoff/channel.toml`` (the CI run of
this revision) for the three corners, with the op-amp and the filter network extracted:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - R1' (kohm)
     - 134.98
     - 148.25
     - 119.80
   * - R2, R3 (kohm)
     - 154.98
     - 170.21
     - 137.54
   * - RF (kohm)
     - 23.33
     - 25.62
     - 20.71
   * - RG (kohm)
     - 21.14
     - 23.09
     - 18.92
   * - V_G (V)
     - 0.893
     - 0.881
     - 0.915
   * - C1 to ground (pF)
     - 59.68
     - 67.03
     - 52.75
   * - C2 (pF)
     - 24.20
     - 27.18
     - 21.39
   * - N2 wiring to ground (pF)
     - 1.89
     - 1.80
     - 1.83
   * - C3 to ground (pF)
     - 14.14
     - 15.82
     - 12.52
   * - C_inp (pF)
     - 1.499
     - 1.529
     - 1.491
   * - A0 (V/V)
     - 5397
     - 4608
     - 4508
   * - GBW (MHz)
     - 6.51
     - 4.84
     - 8.45
   * - R_out, at DC (kohm)
     - 774.7
     - 727.4
     - 806.7
   * - R_out,hf, above the pole (kohm)
     - 16.45
     - 16.05
     - 16.94
   * - tau_T (ms)
     - 1.994
     - 2.157
     - 1.799
   * - Slicer offset at INP (mV)
     - 0.037
     - -0.037
     - 0.113
   * - Slicer hysteresis at INP (mV)
     - 1.945
     - 1.913
     - 1.705
   * - Slicer gain (V/V, lower bound)
     - 4.5e+05
     - 2.5e+05
     - 4.6e+05
   * - Input noise, 100 Hz to 38 kHz (uV)
     - 34.66
     - 39.52
     - 29.81

The couplings from the same runs, in fF:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Coupling
     - tt
     - slow_cold
     - fast_hot
   * - N1 to N2
     - -4.3
     - -9.7
     - 1.3
   * - N1 to PLUS
     - 76.1
     - 76.1
     - 76.1
   * - N1 to FILT
     - 16.2
     - 16.2
     - 16.2
   * - N1 to MINUS
     - 0.2
     - 0.2
     - 0.2
   * - N2 to PLUS
     - -126.6
     - -114.8
     - -120.0
   * - N2 to MINUS
     - 0.2
     - 0.2
     - 0.2
   * - PLUS to FILT
     - 33.3
     - 33.3
     - 33.3
   * - PLUS to MINUS
     - 5.9
     - 5.8
     - 5.9

Agreement
---------

The bench runs the model's AC response from the source to FILT and compares its -3 dB
frequency and its DC gain (FILT over the source at 100 Hz) with the transistor filter's, taken
in the same bench from ``channel`` with the 20 kohm source, exactly as ``filter_ac`` takes
``f3db_khz`` and ``dc_gain``. The specification allows 3% on the -3 dB frequency, and the
project row ``model_gain`` allows 1% on the DC gain. The figures are from the same CI run, with
the op-amp and the filter network extracted:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Transistors, -3 dB (kHz)
     - 44.38
     - 37.46
     - 53.60
   * - Model, -3 dB (kHz)
     - 44.10
     - 37.14
     - 53.24
   * - Error, -3 dB (%)
     - 0.64
     - 0.86
     - 0.68
   * - Transistors, DC gain
     - 2.0888
     - 2.0949
     - 2.0746
   * - Model, DC gain
     - 2.0885
     - 2.0946
     - 2.0741
   * - Error, DC gain (%)
     - 0.016
     - 0.016
     - 0.023

The DC gain depends on the op-amp's loop gain under its load, A0 (RF + RG) / (RF + RG + R_out)
over beta. From the parameters above it is 40.07 dB at fast_hot, and ``loop`` reads 40.06 dB at
100 Hz (``loop`` in the same CI run, extracted core).

The project row ``model_f3db_window`` holds the model's own -3 dB frequency to 34 to 60 kHz.

With the planted C2 fault (C2 returned to VSS in the schematic writer and the layout), the
transistor filter falls to 7.86, 6.47 and 9.84 kHz at tt, slow_cold and fast_hot while the
model stays at 43.42, 36.72 and 52.11 kHz, and the -3 dB error reads 453, 468 and 429% (the
fault entry ``c2_to_ground_model`` in the CI run). On an earlier layout the fault moved the DC
gain by at most 0.011% (``signoff sim signoff/channel.toml model`` on a copy with the patch
applied), so ``model_gain`` stayed met under it. That run was not repeated on this layout.

Error rate
----------

The bench runs 10,000 random bits at 10 kb/s through the model, with runs of at most four
after a 64-bit 1010 preamble, as 40 mV steps with 1 us edges from a 0.9 V rest. A seeded
``trrandom`` source in series with the input adds Gaussian steps of 1 us, sized so that their
power from 100 Hz to 38 kHz equals the ``.noise`` figure. The slicer carries the offset and
hysteresis measured in the same run. WAKE is sampled at each bit centre plus the delay after
the preamble's last rising edge, as ``ook`` does.

Every corner reads zero errors over 10,000 bits. Zero errors bound the rate and do not
measure it: at 95% confidence the rate is below 3e-4. The noise is white in the model, while
the channel's own density rises at low frequency, so the model's noise spectrum is an estimate
with the right power in the band.

Waterfall
---------

``make waterfall`` runs the model at tt against the input step from 2 to 40 mV peak-to-peak,
with the nominal offset and with the offset limit of 10 mV at IN, 10,000 bits a point. It runs
outside CI and writes ``doc/waterfall_table.rst`` and ``doc/waterfall.png``. As in ``ook``, a
WAKE that does not rise after the preamble counts every bit as an error, so a slicer held off
by the offset reads a rate of 1. With the nominal offset the model reads no error down to 2 mV.
At the offset limit it needs more than 16 mV, errs on 41% of the bits at 18 mV and 0.24% at
28 mV, and on none from 32 mV.

.. include:: waterfall_table.rst

.. image:: waterfall.png

Limits of the model
-------------------

- The op-amp has one pole, and its impedance is fitted at 1 Hz and 40 kHz. The output stage's
  own pole and the right-half-plane zero are left out.
- The resistors are lumped, so their distributed capacitance enters the node capacitances and
  couplings as they read at 1 kHz. IN is not a node of the model, so its own couplings go to
  ground.
- The slicer gain is bounded below by the ramp's time step. The model's delay (7.5 us at tt)
  is shorter than the channel's, because the slicer's own delay is not modelled.
- The tracker is first order, and its MOS capacitor is taken at the operating point.
- V_G is the gain network's level at the corner's own supply, so the model carries no supply
  dependence through the gain network and does not stand in for ``psrr``.
