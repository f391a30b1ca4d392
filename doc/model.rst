Channel model
=============

The Verilog-A model ``model/channel.va`` describes the channel by its state equations. It has
the filter's three capacitor nodes and the op-amp's pole, the follower's first-order tracker, and
a slicer with offset, hysteresis and finite gain. OpenVAF compiles it into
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

The gain network sets MINUS from FILT through RF and from each rail through 2·RG. The op-amp is
a Thevenin source with one pole behind its output resistance:

.. math::

   \frac{A_0}{2\pi\,GBW} \dot v_p + v_p = A_0 (v_+ - v_-), \qquad
   i_{out} = \frac{V_{DD}/2 + v_p - v_{filt}}{R_{out}}

The threshold follows FILT with the tracker's time constant, and WAKE is a tanh to the rails
whose trip point moves by half the hysteresis with WAKE's own state s (-1 low, +1 high):

.. math::

   \tau_T \dot v_{thr} = v_{filt} - v_{thr}, \qquad
   v_{wake} = \frac{V_{DD}}{2}\left(1 + \tanh\frac{G\,(v_{filt} - v_{thr} - V_{os} + s\,V_h/2)}{V_{DD}/2}\right)

A time constant of 0.1 us on WAKE keeps the hysteresis loop continuous.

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
       hierarchical names, at the corner's temperature
   * - C1, C3
     - AC current at 1 kHz into N1 and PLUS, every other node at AC ground
   * - C2, N2 wiring
     - The same at N2, and again on a copy of the network without N2's MIM devices. C2 is the
       MIM array plus the wiring to OUT, and the rest of the wiring goes to ground. The model
       returns C2 to the op-amp output wherever the layout returns it.
   * - A0, GBW, output resistance
     - ``opamp`` biased by ``bias`` and loaded by the network, the tracker and the slicer,
       open at AC through large inductors and driven through large capacitors. A differential
       drive and a current into the output give the Thevenin gain and impedance. A0 is the gain
       at 1 Hz, the pole is fitted through the gain at 40 kHz, and the output resistance is the
       real part of the impedance at 40 kHz.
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

These are the figures of ``signoff sim signoff/channel.toml model --corner X`` for the three
corners, with the op-amp and the filter network extracted:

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
     - 154.97
     - 170.21
     - 137.54
   * - RF (kohm)
     - 27.50
     - 30.20
     - 24.40
   * - RG (kohm)
     - 25.00
     - 27.45
     - 22.19
   * - C1 (pF)
     - 59.45
     - 66.76
     - 52.55
   * - C2 (pF)
     - 24.22
     - 27.20
     - 21.41
   * - N2 wiring to ground (pF)
     - 0.53
     - 0.55
     - 0.52
   * - C3 (pF)
     - 15.03
     - 16.84
     - 13.31
   * - C_inp (pF)
     - 1.484
     - 1.488
     - 1.536
   * - A0 (V/V)
     - 5354
     - 4654
     - 2687
   * - GBW (MHz)
     - 6.50
     - 4.87
     - 7.97
   * - Output resistance (kohm)
     - 17.8
     - 12.6
     - 31.1
   * - tau_T (ms)
     - 1.991
     - 2.176
     - 1.771
   * - Slicer offset at INP (mV)
     - 0.038
     - -0.054
     - 0.137
   * - Slicer hysteresis at INP (mV)
     - 1.945
     - 1.902
     - 1.715
   * - Slicer gain (V/V, lower bound)
     - 4.2e5
     - 3.7e5
     - 4.9e5
   * - Input noise, 100 Hz to 38 kHz (uV)
     - 34.36
     - 39.40
     - 29.57

Agreement
---------

The bench runs the model's AC response from the source to FILT and compares its -3 dB
frequency with the transistor filter's, taken in the same bench from ``channel`` exactly as
``filter_ac`` does. The specification allows 3%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Transistors, extracted core (kHz)
     - 44.54
     - 36.98
     - 53.20
   * - Model (kHz)
     - 44.14
     - 36.62
     - 54.04
   * - Error (%)
     - 0.89
     - 0.96
     - 1.60

The project row ``model_f3db_window`` holds the model's own -3 dB frequency to 34 to 60 kHz.
With the planted C2 fault (C2 returned to VSS in the schematic writer and the layout), the
transistor filter falls to 7.94 kHz at tt while the model stays at 43.49 kHz, and the error
reads 448% (one run of the bench at tt on a patched copy).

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
At the offset limit it needs more than 16 mV, errs on 41% of the bits at 18 mV and 0.22% at
28 mV, and on none from 32 mV.

.. include:: waterfall_table.rst

.. image:: waterfall.png

Limits of the model
-------------------

- The op-amp's output impedance is a resistance, taken at 40 kHz. Its real impedance falls
  from about 0.8 Mohm at DC and is partly capacitive in the band.
- The resistors are lumped, so their distributed wiring capacitance enters each node whole.
- The slicer gain is bounded below by the ramp's time step. The model's delay (7.5 us at tt)
  is shorter than the channel's, because the slicer's own delay is not modelled.
- The tracker is first order, and its MOS capacitor is taken at the operating point.
