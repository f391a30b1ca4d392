Wake-up receiver baseband channel
=================================

The channel is the analog baseband of a sub-GHz wake-up receiver on SKY130 (sky130A). It takes the
envelope detector's on-off keyed output, 40 mV peak-to-peak at 10 kb/s resting at 0.9 V behind
20 kohm, and returns a CMOS wake bit. It runs from 1.62 to 1.98 V over -40 to 85 C and takes
66.8 uW at 1.8 V and 27 C (``ook`` testbench, extracted core).

::

            20 kohm (detector)        FILT
   IN ───/\/\/───┬─[ filter: class-4 Sallen-Key, beta 2.1 ]──┬──────────────[+ slicer ]──▷▷── WAKE
      0.9 V      │     one two-stage Miller op-amp           └─[ follower ]── R_T ─┬─[-  no latch ]
      at rest    │                                                               C_T   THR
                 └── on-chip R1 is the filter's R less 20 kohm   [ bias: beta multiplier + start-up ] ──▶ every block

A third-order 0.5 dB Chebyshev low-pass removes the detector's ripple and noise above 38 kHz. A
follower drives a 2 ms RC from the filter output, so the threshold THR is the filter output's own
average. A continuous-time slicer compares the two, and two inverters drive WAKE to the rails.
Because the filter output feeds both slicer inputs, the filter's offset cancels, and only the
follower and the slicer add offset. One beta multiplier with its own start-up biases every block.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - ground and substrate
   * - IN
     - input
     - detector output through its own 20 kohm, resting at 0.9 V, a logic 1 40 mV higher
   * - WAKE
     - output
     - CMOS wake bit, drives one standard-cell input (sky130_fd_sc_hd__inv_1 in every testbench)
   * - TRIM0 to TRIM3
     - input
     - static R*C trim code, TRIM3 the most significant bit, held by the chip's trim register (see Trim)
   * - TEST
     - input
     - static test enable, high to read the filter output at ATEST
   * - ATEST
     - output
     - buffered filter output while TEST is high. While TEST is low, hold it at VSS or leave it on
       the test bus's 1 Mohm to VSS. Driven towards VDD it leaks into the follower, and at fast_hot
       WAKE then sticks low.

The blocks and their ports:

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Cell
     - Ports
     - Content
   * - ``bias``
     - VDD VSS IB_OPAMP IB_TRACKER IB_SLICER
     - beta multiplier with a res_high_po resistor, start-up that turns itself off
   * - ``opamp``
     - VDD VSS INP INN OUT IB
     - two-stage Miller op-amp, NMOS input pair, nulling resistor (drawn)
   * - ``filter_network``
     - IN OUT PLUS MINUS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3
     - R1', R2, R3 with their trim segments and switches, the gain resistors of res_high_po and the gain network's diode, C1, C2, C3 of cap_mim_m3_1 (drawn)
   * - ``tracker``
     - VDD VSS IN THR IB TEST ATEST
     - unity-gain follower driving R_T (20 Mohm) and C_T (99 pF), and the test gate to ATEST
   * - ``slicer``
     - VDD VSS INP INN OUT IB
     - differential preamp, second stage with a cross-coupled load, two inverters
   * - ``filter``
     - VDD VSS IN OUT IB TRIM0 TRIM1 TRIM2 TRIM3
     - ``filter_network`` around ``opamp``
   * - ``channel``
     - VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST
     - all of the above

Operation
---------

The filter's first resistor is the detector's 20 kohm plus the on-chip R1'. Its gain is beta =
2.09, so a 40 mV step at IN moves FILT by about 84 mV.

The gain network sets beta and FILT's resting level. RG is a string of 15 units (75 kohm) from VDD
to MINUS and a string of 5 units (25 kohm) from MINUS to FOOT, where an nfet_01v8 of 300/20 um
stands diode-connected at about 0.58 V. RF is three strings of 14 units from the output to MINUS
(23.3 kohm). The top string spans only VDD - 0.9 V, so the network draws 12 uA at tt (the
sizing's figure, ``make sizing``), where two 50 kohm strings across the supply, 25 kohm at MINUS,
would draw 18 uA. Seen from MINUS the network is its own level V_G behind RG, 21.1 kohm at tt
(``model`` bench), of which the diode is 4.5 kohm (sizing). FILT rests at
0.9 V + (beta - 1)(0.9 V - V_G). The ``model`` bench reads V_G as 0.893, 0.881 and 0.915 V at tt,
slow_cold and fast_hot, so FILT rests at 0.91, 0.92 and 0.88 V there. V_G takes 0.28 of the
supply through the top string, and it falls with temperature as the diode does. The diode's
resistance moves with its current and temperature, so beta reads 2.104, 2.110 and 2.095 at the
three corners (``model`` bench).

WAKE is a data stream and follows the received bits after a settling preamble. The testbenches send
64 bits of 1010 first, which brings THR to the middle of the swing. After that WAKE is high for a
1 and low for a 0, delayed by the filter, with runs of up to four equal bits. Longer runs pull THR
towards the held level and eat the decision margin. With no transmission WAKE keeps the last level
that the slicer decided, and after power-up the level that start-up left. On most dice the
slicer's drive at rest, the sum of the follower's and the slicer's offsets, lies inside its
hysteresis, so the resting level is set by history. Only a die whose offset exceeds the
hysteresis rests at the offset's sign. The ``rest`` testbench runs each of 10 mismatch samples at
tt from both slicer states: seven hold whichever state they start in, two rest low and one high
from either start. WAKE's resting level therefore carries no information, and
the receiving logic must qualify WAKE, for example by a wake pattern, before it wakes the chip.

The slicer has a small hysteresis from a cross-coupled PMOS pair in its second stage, 1.9 mV at
its input at tt (``model`` bench), about 0.9 mV at IN. On the ``offset`` ramp at tt the rising
trip lies 5.5 mV above the falling one at IN, because the filter's delay on the ramp adds to it.
The offset figures below are the mean of the two trips.

Electrical characteristics
--------------------------

Most rows are judged at all three corners, and power and the sizing check at tt. In the tables, "extracted" means the op-amp and the
filter network were extracted from their Magic layouts (capacitance only) and the bias, tracker and
slicer simulated from their schematics with estimated wire loads. ``signoff`` prints such rows as
"met on the schematic", since three cells still come from their schematics. "Schematic" means every cell from its
schematic.

.. list-table:: Corners
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
   * - fast_hot
     - ff
     - 1.98
     - 85
     - low

Extracted figures are from ``signoff run signoff/channel.toml`` in the CI run of this revision.
Schematic figures are from ``signoff sim signoff/channel.toml BENCH --corner tt,slow_cold,fast_hot
--schematic``.

.. list-table:: Filter and loop
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - -3 dB frequency (kHz)
     - 34 to 60
     - 44.4
     - 37.5
     - 53.6
     - extracted
   * - -3 dB frequency (kHz)
     - 34 to 60
     - 47.7
     - 39.9
     - 58.4
     - schematic
   * - Attenuation at 300 kHz (dB)
     - at least 45
     - 58.8
     - 65.1
     - 51.9
     - extracted
   * - Attenuation at 300 kHz (dB)
     - at least 45
     - 56.0
     - 61.7
     - 49.6
     - schematic
   * - Least attenuation, 300 kHz to 10 MHz (dB)
     - at least 45
     - 58.8
     - 65.1
     - 51.9
     - extracted
   * - Least attenuation, 300 kHz to 10 MHz (dB)
     - at least 45
     - 56.0
     - 61.7
     - 49.6
     - schematic
   * - Input noise, 100 Hz to 38 kHz (uVrms)
     - at most 40
     - 34.66
     - 39.52
     - 29.81
     - extracted
   * - Input noise, 100 Hz to 38 kHz (uVrms)
     - at most 40
     - 33.61
     - 38.06
     - 29.12
     - schematic
   * - Op-amp phase margin in the loop (deg)
     - at least 55
     - 64.4
     - 68.7
     - 63.2
     - extracted
   * - Op-amp phase margin in the loop (deg)
     - at least 55
     - 76.0
     - 79.9
     - 74.9
     - schematic
   * - Closed-loop output impedance at 300 kHz (kohm)
     - at most 15
     - 1.96
     - 2.31
     - 1.82
     - extracted
   * - Follower closed-loop peaking (dB)
     - at most 1
     - 0.00
     - 0.00
     - 0.05
     - extracted
   * - Follower closed-loop bandwidth (MHz)
     -
     - 0.46
     - 0.40
     - 0.52
     - extracted
   * - Op-amp tail current lost over INP 0.88 to 0.96 V (%)
     - at most 2
     - 0.48
     - 0.68
     - 0.37
     - extracted
   * - Input pair's least VDS over the same range (mV)
     - at least 100
     - 591
     - 335
     - 834
     - extracted
   * - Bias settling after a 1 ms supply ramp (us)
     - at most 100
     - 0
     - 0
     - 0
     - extracted

Noise is the .noise estimate referred to IN with the detector's 20 kohm noiseless. The sweep has
40 points a decade from 100 Hz, so its total ends at 37.6 kHz, its last point below 38 kHz. The 25 uV
stretch goal is missed at every corner. The prescribed ladder alone gives at least 26.6 uV, so it
is out of reach with this filter. At slow_cold and 1.98 V the extracted noise is 39.66 uV (schematic
38.19), and at fast_hot and -40 C the phase margin is 63.4 deg (schematic 72.5). Both are project
rows for crossings next to the corners. The trim's fixed capacitance on R3 took about 4.5 degrees
of phase margin and 0.5 uV of noise at slow_cold (see Trim).

The tracker's follower is the channel's second feedback amplifier. The ``follower`` testbench
takes its response from FILT to its output under its real load (R_T, C_T and the slicer). The row
allows 1 dB of peaking, which a second-order loop reaches at about 55 degrees of phase margin.
The follower is not drawn, so its schematic and extracted figures are the same.

The extracted phase margin is 11 to 12 degrees lower than the schematic's, and the extracted
-3 dB frequency 6 to 8% lower, because the schematics of the two drawn cells carry no wire loads
and extraction brings the real ones. C3 is sized for the extracted input capacitance of the
op-amp (1.50 pF).

The stopband falls with no notch. Above about 500 kHz the response levels off, 72.3, 73.2 and
68.0 dB down at tt, slow_cold and fast_hot (``make plots``, extracted), where, as in any Sallen-Key low-pass, the signal that C2
feeds forward reaches the output through the op-amp's output impedance, and falls again above 5 MHz. The least attenuation from
300 kHz to 10 MHz is therefore the figure at 300 kHz itself at every corner.

The plots below are made by ``make plots`` (see *Datasheet plots*, ``doc/plots.rst``) from
simulations of the nominal die with the core extracted. Each names its run under its title.

.. figure:: filter_response.png
   :width: 80%

   Filter response from 1 kHz to 10 MHz at three corners, extracted, at trim code 0. -3 dB at
   44.4, 37.5 and 53.6 kHz, 58.8, 65.1 and 51.9 dB down at 300 kHz, and no less from there to
   10 MHz.

.. figure:: noise_density.png
   :width: 80%

   Input-referred noise density and its running integral, extracted, at trim code 0. The density
   is lowest, 86 to 95 nV/sqrt(Hz), near 2 kHz, and the ladder's resistors set most of it.

.. figure:: temperature.png
   :width: 80%

   -3 dB frequency and noise from -40 to 85 C at tt and 1.8 V, with low, nominal and high
   resistors and capacitors, extracted, at trim code 0.

The temperature sweep shows where the noise row depends on the passives on an untrimmed die. With
nominal passives the untrimmed noise rises from 29.4 uV at -40 C to 39.6 uV at 85 C, and taken to
38 kHz it exceeds 40 uV at 85 C (40.03 uV at 1.8 V, ngspice's total on a linear sweep to 38 kHz
on a copy of the sweep's deck), so an untrimmed die misses the limit there. With high
resistors and capacitors it reaches 40.0 uV at -40 C and exceeds 40 uV at every higher
temperature (42.2 uV at -20 C, 47.6 uV at 27 C and 54.9 uV at 85 C), mostly because the filter edge moves down towards the 38 kHz band
edge, and the resistors are higher too. The sign-off corner slow_cold pairs high passives with
ss and 1.62 V at -40 C, where the channel reads 39.52 uV. The sweep runs at code 0 only.
Trimmed, the crossings with high passives at 27 C and 85 C read at most 37.9 uV (see Corner
crossings), while tt at -40 C and -20 C with high passives was not run trimmed. The -3 dB
frequency stays within 34.9 to 57.1 kHz over the sweep.

.. figure:: sizing_curve.png
   :width: 80%

   R_TOT against the design frequency w0 of the minimum-resistance sizing (C_TOT = 100 pF), with
   the chosen point: w0/2pi = 17.28 kHz, R_TOT = 465.3 kohm, beta = 2.107. Analytic, from
   ``sizing/sizing.tcl``. The resistor noise it predicts agrees with ngspice .noise within 0.66%
   at tt (``sizing`` bench, row limit 15%).


Offset and bit errors
---------------------

The offset is referred to IN, from 40 mismatch samples at each corner (``offset`` testbench, a ramp
up and down from settled points, extracted). The bit errors are counted by ``ook``, which sends the
preamble and then three records of 100 bits at 40 mV peak-to-peak with 1 us edges: 11110 twenty
times, 10000 twenty times, and 100 PRBS9 bits with runs cut at four. WAKE is sampled at each
bit's centre after the channel's delay.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Offset mean (mV)
     -
     - -0.07
     - -0.11
     - -0.03
   * - Offset sigma (mV)
     -
     - 0.33
     - 0.34
     - 0.32
   * - Offset, mean minus and plus 3 sigma (mV)
     - -10 to 10 (design target -5 to 5)
     - -1.05 / 0.90
     - -1.13 / 0.91
     - -0.98 / 0.93
   * - Bit errors, nominal die
     - 0
     - 0
     - 0
     - 0
   * - Bit errors, each of 40 mismatch samples
     - 0
     - 0
     - 0
     - 0
   * - Least overdrive at a bit centre, nominal die (mV)
     -
     - 15.6
     - 16.0
     - 15.2
   * - Least overdrive over the 40 samples (mV)
     -
     - 14.5
     - 14.6
     - 14.2

The offset target of 5 mV comes from the decision margin. The densest legal pattern (11110
repeated) holds THR at 0.64 of the half swing above the middle, which leaves 7.2 mV at IN. The
least overdrive is measured at FILT against THR and is about twice the input figure.

.. figure:: ook_slow_cold.png
   :width: 80%

   FILT, THR and WAKE at slow_cold, with IN in the zoom below, extracted (``make plots``). THR
   settles during the preamble, and WAKE follows the dense and sparse records about 12 us behind
   the source.

Model
-----

A Verilog-A model (``model/channel.va``, compiled by OpenVAF) holds the filter's state equations,
the follower's first-order tracker and a slicer with offset, hysteresis and finite gain. The
``model`` command bench measures every parameter from block runs at the corner that sign-off sets,
with the core extracted, and compares the model's -3 dB frequency and DC gain with the transistor
filter's in the same run. The figures below are from the ``model`` bench of
``signoff run signoff/channel.toml`` in the CI run of this revision. *Channel model* (``doc/model.rst``) gives
its equations and its parameters at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Transistor filter -3 dB, extracted (kHz)
     - 34 to 60
     - 44.38
     - 37.46
     - 53.60
   * - Model -3 dB (kHz)
     - 34 to 60
     - 44.10
     - 37.14
     - 53.24
   * - Model against transistors, -3 dB (%)
     - at most 3
     - 0.64
     - 0.86
     - 0.68
   * - Transistor filter DC gain, extracted
     - printed
     - 2.0888
     - 2.0949
     - 2.0746
   * - Model DC gain
     - printed
     - 2.0885
     - 2.0946
     - 2.0741
   * - Model against transistors, DC gain (%)
     - at most 1
     - 0.02
     - 0.02
     - 0.02
   * - Bit errors of the model over 10,000 random bits
     - printed
     - 0
     - 0
     - 0

The long pattern runs 10,000 random bits at 10 kb/s with runs of at most four after the preamble,
40 mV peak-to-peak, with a seeded ``trrandom`` noise source whose power from 100 Hz to 38 kHz equals
the ``.noise`` figure of the same corner, and with the slicer offset measured in the same run. A
count of zero over 10,000 bits bounds the error rate below 3e-4 at 95% confidence. It does not
measure the rate. The model's noise is white, while the channel's density rises at low
frequency.

``make waterfall`` runs the model at tt against the input step, with the nominal offset and with
the 10 mV offset limit at IN, 10,000 bits a point (outside CI):

.. include:: waterfall_table.rst

.. figure:: waterfall.png
   :width: 70%

   Error rate of the model against the input step at tt (``make waterfall``).

With the nominal offset the model makes no error down to 2 mV peak-to-peak, because the input
noise is only 34 uVrms. At the offset limit WAKE does not follow the preamble up to 16 mV. The
rate then falls from 0.41 at 18 mV to 2.4e-3 at 28 mV, and no error is seen from 32 mV. The noise
is far too small to spread the fall over 18 to 32 mV, so the errors there come from the patterns
whose threshold shift the offset leaves no margin for.


Power
-----

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Condition
     - Power (uW)
     - Source
   * - 1.8 V, 27 C, receiving the ``ook`` pattern
     - 66.8
     - extracted, ``ook`` at tt
   * - 1.8 V, 27 C, input at rest, 10 mismatch samples, each from both slicer states
     - 64.1 to 67.5
     - extracted, ``rest`` at tt
   * - 1.8 V, 27 C, input at rest, tt with typical resistors and capacitors
     - 65.5
     - extracted, ``rest`` at tt (``rest_power_dice``)
   * - 1.8 V, 27 C, input at rest, ss with high resistors and capacitors
     - 57.5
     - extracted, ``rest`` at slow_cold's process and passives (``rest_power_dice``)
   * - 1.8 V, 27 C, input at rest, ff with low resistors and capacitors
     - 76.8
     - extracted, ``rest`` at fast_hot's process and passives (``rest_power_dice``)

The limit is 80 uW at 1.8 V and 27 C, and it holds for every die there, whatever its process and
passives. The ``rest_power_dice`` row runs ``rest`` at 1.8 V and 27 C with the process and the
passives of each sign-off corner, all three rows from the CI run of this revision. Low passives
draw the most, because the gain network's top string and the beta multiplier's current both
follow 1/R. The resting power depends on the state in which the slicer's second stage rests. The
low state draws about 0.2 uW more than the high one, and the ``rest`` rows take the worse of the
two.

Supply rejection
----------------

The gain network's level V_G takes 0.28 of the supply through its top string, so FILT moves by
about 0.31 of any supply ripple, and THR follows it only below about 80 Hz. Above 10 kHz the
op-amp's own rejection falls as well. The ``psrr`` testbench runs two AC analyses, one from the
source and one from VDD, and reads both at the slicer preamp's differential output. Their ratio
is the supply rejection referred to IN: a ripple on VDD acts like an input signal smaller by that
ratio.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Supply rejection referred to IN (dB)
     - Stretch goal
     - tt
     - slow_cold
     - fast_hot
   * - 100 Hz
     -
     - 16.7
     - 16.7
     - 16.6
   * - 1 kHz
     - at least 30
     - 16.6
     - 16.6
     - 16.6
   * - 10 kHz
     -
     - 13.1
     - 12.0
     - 14.1
   * - 30 kHz
     -
     - 4.3
     - 1.9
     - 6.7

The figures are extracted, from ``signoff run signoff/channel.toml`` in the CI run of this
revision. The stretch goal of 30 dB at 1 kHz is missed at every corner and is listed in
``signoff/pending``. The gain network's level still follows the supply through its top string, and
a later revision may reference it to a supply-independent level.

``make ripple`` runs the ``ook`` testbench outside CI with a sine on VDD, 20 mV peak-to-peak at
1 kHz and at 30 kHz at each corner, and then steps the amplitude at each corner and frequency.
The runs are of the nominal die with the core extracted:

.. include:: ripple_table.rst

The channel makes no bit error with up to 80 mV peak-to-peak of ripple at 1 kHz at any corner,
the largest step run, and none with 20 mV at 30 kHz. 40 mV at 30 kHz gives errors at every
corner, because there the ripple reaches the slicer with little rejection and moves FILT against
THR within a bit. Supply VDD with at most 20 mV peak-to-peak of ripple near 30 kHz and at most
80 mV at 1 kHz, for example from a regulator of its own or a filtered rail. At 30 kHz and 20 mV
the least overdrive is 3.5 mV at slow_cold. These figures are for the nominal die and leave no
margin for the offset of a mismatched die. Only 1 kHz and 30 kHz were run, and no step between
20 and 40 mV. At 30 kHz, three times the bit rate, the ripple meets every bit at the same phase.

Trim
----

The filter's edge follows R·C, which spreads from 0.78 to 1.25 of nominal over the passive corners
at 27 C, more than the -3 dB window allows together with temperature. Without trim a die with
high passives reads 34.6 kHz at ff, 1.98 V, 85 C, 0.6 kHz inside the window, and up to 55.5 uV of
noise at 85 C. The trim lowers
R: each of R1', R2 and R3 has four switched segments of 1, 2, 4 and 8 units of 5 kohm at its N1
or N2 end, so code k lowers all three by k units, about 3.2% of R a step. Code 0 is the
untrimmed design, and every locked row of this datasheet is judged at code 0.

.. list-table::
   :header-rows: 1
   :widths: 18 15 67

   * - Port
     - Direction
     - Description
   * - TRIM0 to TRIM3
     - input
     - static code, TRIM3 the most significant bit, held by the chip's trim register. Each bit
       enters through an RC low-pass of about 80 ns and two inverters on VDD, so it needs a CMOS
       level of the channel's own supply and draws no current when static.
   * - TEST
     - input
     - static test enable. High puts the follower's output, a buffered FILT, on ATEST.
   * - ATEST
     - output
     - buffered FILT while TEST is high. While TEST is low, hold it at VSS or leave it on the test
       bus's 1 Mohm to VSS. Driven towards VDD it leaks into the follower, and at fast_hot WAKE then
       sticks low. The code table assumes a test bus of 10 pF and 1 Mohm to VSS.

The code is chosen once, at test:

#. Hold the die at 27 C and VDD at 1.8 V, and set TRIM to code 0.
#. Drive IN through 20 kohm, the detector's own resistance in the chip or an equal resistor, from
   0.9 V with a small sine. The filter absorbs its source into R1, so a 1 kohm source would read
   the edge 4.8% high, about one step.
#. Set TEST high and load ATEST with the test bus, 10 pF and 1 Mohm to VSS.
#. For each code from 0 up, read the -3 dB frequency at ATEST, taken from the level at 100 Hz.
#. Write the smallest code whose frequency is at least 44.5 kHz into the trim register, and set
   TEST low.

ATEST reads the edge about 2% under FILT, because the test bus slows the follower (its bandwidth
falls from 0.46 to 0.13 MHz at tt), so the threshold of 44.5 kHz is the one that ATEST reads. A
nominal die takes code 1 and its edge at FILT moves from 44.38 to 45.79 kHz, one step. The codes
of a die at tt with the core extracted, from the ``trim`` testbench in the CI run of this revision:

.. list-table::
   :header-rows: 1
   :widths: 15 20 35 30

   * - Code
     - TRIM3..TRIM0
     - -3 dB at ATEST (kHz)
     - Step to the next (%)
   * - 0
     - 0000
     - 43.43
     - 3.02
   * - 1
     - 0001
     - 44.74
     - 3.33
   * - 2
     - 0010
     - 46.23
     - 3.21
   * - 3
     - 0011
     - 47.72
     - 3.68
   * - 4
     - 0100
     - 49.47
     - 3.46
   * - 5
     - 0101
     - 51.18
     - 3.80
   * - 6
     - 0110
     - 53.12
     - 3.70
   * - 7
     - 0111
     - 55.09
     - 3.99
   * - 8
     - 1000
     - 57.29
     - 4.06
   * - 9
     - 1001
     - 59.62
     - 4.45
   * - 10
     - 1010
     - 62.27
     - 4.40
   * - 11
     - 1011
     - 65.01
     - 4.93
   * - 12
     - 1100
     - 68.21
     - 4.84
   * - 13
     - 1101
     - 71.51
     - 5.29
   * - 14
     - 1110
     - 75.29
     - 5.28
   * - 15
     - 1111
     - 79.27
     -

The steps rise with the code, from 3.0 to 5.3% at tt, because each step shorts one unit of a
shorter resistor. The ``trim_steps`` rows hold every step between half and twice the nominal
step of one unit (1.67 to 6.67%), and a code that skips or repeats would fail them. The planted
fault with TRIM0 and TRIM1 exchanged is caught there (see Planted faults).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Trimmed figure (``trim`` testbench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Code chosen at 27 C, 1.8 V
     - at most 14
     - 1
     - 7
     - 0
   * - -3 dB at the corner, trimmed (kHz)
     - 34 to 60
     - 45.79
     - 47.95
     - 53.61
   * - Attenuation at 300 kHz, trimmed (dB)
     -
     - 57.87
     - 57.71
     - 51.89
   * - Input noise, trimmed (uV)
     - at most 40
     - 33.36
     - 27.80
     - 29.81
   * - Least and largest step (%)
     - 1.67 to 6.67
     - 3.02 to 5.29
     - 3.08 to 5.47
     - 2.86 to 5.08

The figures are extracted (core), from the ``trim`` testbench in the CI run of this revision. At
each corner it runs the 16 codes at 27 C and 1.8 V with the corner's process and passives, picks
the code as above, and runs ``filter_ac`` and ``noise`` with that code at the corner's own supply
and temperature. The trimmed figures at every corner crossing are under Corner crossings.

Corner crossings
----------------

Outside CI, ``make crossings`` runs each block's shortest testbench once at the crossings that the
ranges allow: slow and fast process, cold and hot, low and high supply, and low and high passives
against the transistors, with supply ramps of 10 us, 1 ms and 20 ms for the bias start-up. The
results, with the core extracted, are in *Corner crossings* (``doc/crossings.rst``). Every bias
start-up settles within 8 us after a 10 us ramp and before the end of the slower ramps, and the
slicer and follower work at every crossing.

Trimmed as under Trim, every filter crossing meets the -3 dB window and 40 uV:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Filter crossing
     - Code
     - -3 dB trimmed (kHz)
     - Noise trimmed (uV)
     - -3 dB at code 0 (kHz)
     - Noise at code 0 (uV)
     - Phase margin (deg)
   * - ss, 1.62 V, -40 C, low passives
     - 0
     - 58.1
     - 22.2
     - 58.1
     - 22.2
     - 64.9
   * - ss, 1.62 V, 85 C, high passives
     - 7
     - 45.1
     - 37.4
     - 35.1
     - **54.3**
     - 60.9
   * - ss, 1.98 V, -40 C, high passives
     - 7
     - 45.9
     - 27.6
     - 35.7
     - 39.7
     - 65.0
   * - tt, 1.8 V, 27 C, high passives
     - 7
     - 46.5
     - 32.9
     - 36.1
     - **47.6**
     - 65.5
   * - tt, 1.8 V, 85 C, high passives
     - 7
     - 45.0
     - 37.6
     - 34.9
     - **54.9**
     - 62.3
   * - ff, 1.62 V, 85 C, low passives
     - 0
     - 54.0
     - 29.9
     - 54.0
     - 29.9
     - 61.0
   * - ff, 1.98 V, 85 C, high passives
     - 7
     - 44.7
     - 37.9
     - 34.6
     - **55.5**
     - 65.7
   * - ff, 1.98 V, -40 C, low passives
     - 0
     - 55.4
     - 22.5
     - 55.4
     - 22.5
     - 63.4

The figures are from ``make crossings`` of this revision, core extracted, one run a bench and
crossing. Bold figures miss their limit. They are at code 0 and show an untrimmed die: with high
passives the edge moves down towards the fixed 38 kHz band edge and the resistors are higher, so
the noise misses. The -3 dB frequency meets the window at code 0 at every crossing, at the hot
high-passive end by 0.6 kHz. The phase margin is at code 0, and the least is 60.9 degrees against
55.

Layout
------

The op-amp and the filter network are drawn by Magic scripts (``layout/opamp.tcl`` and
``layout/filter_network.tcl``). ``signoff run signoff/filter.toml`` runs DRC (zero errors on both
cells), LVS (31 and 220 devices match), capacitance extraction and ``filter_ac`` on the extracted
cells at three corners.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Cell
     - Area (um²)
     - Arrangement
   * - ``opamp``
     - 59,603
     - input pair as a common-centroid quad, PMOS mirror interdigitated, Miller capacitor as MIM
       units, nulling resistor as res_high_po units
   * - ``filter_network``
     - 276,830
     - 5 kohm res_high_po units grouped by node. R1' and R2 each in a row of its own, a dummy
       row on VSS, then R3, then RF and RG interleaved in common-centroid rows with dummies, each
       row with its own wiring channels. 71, 29 and 16 MIM units of 20 um for C1, C2 and C3 (and
       one smaller part device of C3) in one common-centroid array inside a ring of dummies, C2's
       bottom plates on the op-amp output. The trim's switch banks beside the N1 ends of R1' and
       R2 and the N2 end of R3, R3's with its dummies, and the TRIM inputs with their RC
       low-passes and inverters at the left edge. The gain network's diode in 15 fingers of
       20 um under the capacitor array, its FOOT node on a spine of its own

The resistor strings are grouped by node, so that no string couples into a later node of the
ladder. In the extracted network R1' couples 0.62 fF into R2 and nothing into R3, N2, PLUS or
MINUS (``signoff extract signoff/filter.toml filter_network``). An earlier drawing interleaved
every string in one pair of rows. There 20 to 25 fF between strings made a transmission zero above
300 kHz, and the response climbed back to 40.7 dB down at 4.57 MHz at tt (``filter_ac`` on that
drawing, extracted). The TRIM lines run up the cell's left edge and across above R1' on metal4,
crossing the ladder's tracks only at right angles. In the same extraction they couple nothing
into PLUS or MINUS and 18 fF into N1 and N2, most of it bit 0's own gate straps.

.. figure:: core_layout.png
   :width: 80%

   The filter core as drawn: the filter network (346 x 799 um) and the op-amp (244 x 244 um),
   from ``make plots``.


Planted faults
--------------

Each planted fault is a patch applied to a copy of the project by ``signoff run``, and the named
row must fail on it. The results are from the CI run of this revision.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Fault
     - Caught by
     - Result
   * - Start-up device's gate tied to the wrong node (``bias``)
     - ``startup`` in ``signoff/channel.toml``
     - 500 us, the whole window, at every corner
   * - C2 returned to VSS instead of the op-amp output, in the schematic writer and the layout
       script alike
     - ``f3db`` in ``signoff/channel.toml``
     - 7.86, 6.47 and 9.84 kHz at tt, slow_cold and fast_hot
   * - One C1 unit wired to C3's node in the layout
     - LVS in ``signoff/filter.toml``
     - C1 one unit short and C3 one unit over
   * - TRIM0 and TRIM1 exchanged, in the schematic writer and the layout script alike
     - ``trim_steps`` in ``signoff/channel.toml``
     - least step -5.02, -5.09 and -4.84% at tt, slow_cold and fast_hot (code 1 shorts two units
       and code 2 one)

The C2 fault has a second entry, ``c2_to_ground_model``, caught by ``model_f3db``. The model keeps
C2 on the op-amp output as its equations say, while the transistor filter carries the slip. In
the CI run the transistor filter read 7.86, 6.47 and 9.84 kHz and the model 43.42, 36.72 and
52.11 kHz at tt, slow_cold and fast_hot, an error of 453, 468 and 429%.

Schematics
----------

Each block's schematic, as xschem draws it (``make schematic-pictures``). The device notes give
the reason for each size.

.. figure:: schematic_channel.png
   :width: 100%

   The channel: filter, tracker, slicer and bias.

.. figure:: schematic_filter.png
   :width: 100%

   The filter: the network around the op-amp.

.. figure:: schematic_filter_network.png
   :width: 100%

   The filter network, written by the sizing script from its unit counts.

.. figure:: schematic_opamp.png
   :width: 100%

   The two-stage Miller op-amp.

.. figure:: schematic_bias.png
   :width: 100%

   The beta-multiplier bias with its start-up.

.. figure:: schematic_tracker.png
   :width: 100%

   The baseline tracker: follower, R_T and C_T.

.. figure:: schematic_slicer.png
   :width: 100%

   The continuous-time slicer.


Running it
----------

You need the sky130A kit under ``$PDK_ROOT``, xschem, ngspice, Tcl, Magic, Netgen, OpenVAF,
KLayout's Python module and the ``signoff`` command. Only ``SIGNOFF PASS`` on the last line of
``signoff run`` is signed off. ``SIGNOFF OPEN`` means that everything that failed stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it does
   * - ``make netlists``
     - exports every schematic to ``build/netlist/``
   * - ``make layout``
     - draws the op-amp and the filter network into ``build/layout/``
   * - ``make tt``
     - runs every channel testbench at tt and prints its figures
   * - ``make test``
     - runs the project's own tests of its measurements
   * - ``make check``
     - runs the tests, then ``signoff run`` on each configuration in ``signoff/``
   * - ``make sizing``
     - solves the filter again and rewrites the generated sizing files and ``filter_network.sch``
   * - ``make crossings``
     - runs the corner crossings, with the trim, and writes their table (41 minutes with other runs
       sharing the machine)
   * - ``make switch``
     - measures the trim switches' on-resistance and leakage on the network's schematic
   * - ``make model``
     - compiles the Verilog-A model into ``build/model/channel.osdi``
   * - ``make ripple``
     - runs ``ook`` with supply ripple at three corners and writes its table (about 37 minutes
       with other runs sharing the machine)
   * - ``make waterfall``
     - runs the model's error rate against the input step and writes its table and plot
   * - ``make plots``
     - runs the simulations of the datasheet's plots and draws them (needs ``gnuplot-nox``)
   * - ``make picture``, ``make schematic-pictures``
     - draw the layout pictures and the schematic pictures (the latter needs Xvfb)

To run one testbench at one corner while you work::

    signoff sim signoff/channel.toml BENCH --corner tt

``.ci/run`` builds everything from source, runs ``make check`` and prints ``signoff/pending``. On a
clean clone with an empty HOME it took 28 and 37 minutes on 8 cores in two runs of this revision,
with the same figures, and ended in
``SIGNOFF PASS`` for both configurations. *Design notes* (``doc/design_notes.rst``) give each
bench's time.
