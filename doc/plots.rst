Datasheet plots
===============

The datasheet's plots are made by one command, outside CI:

    make plots

It builds the netlists and the layout of the filter core, runs the simulations through
``signoff sim`` with the plots' own configuration, ``plots/plots.toml``, and draws each PNG with
gnuplot. The configuration holds the channel's cells, with ``opamp`` and ``filter_network``
extracted from their Magic layouts as in the channel's sign-off, the sign-off corners, and two
corners of its own at tt and 1.8 V with low and with high resistors and capacitors. Its decks
(``plots/*.sp``) write what they plot with ``wrdata`` into their run folders under
``build/plots/``. ``plots/plots.tcl`` checks every data file, refuses a missing or garbled one, and
writes the figures read off the plots into ``doc/plots_figures.rst``. A full run takes about
1.5 minutes with two simulations at a time. You need Debian's ``gnuplot-nox`` and KLayout's Python
module (``$PYTHON_EXE``) beside the tools of the sign-off. ``tclsh plots/plots.tcl ook`` makes one
plot while you work, but leaves the figures table alone.

Each PNG names its run below its title and says that it was generated in a footer and in a PNG
text chunk. In every simulated plot the op-amp and the filter network are extracted, and the
bias, the tracker and the slicer are simulated from their schematics, as in the sign-off. Every
simulation is of the nominal die, without mismatch.

Plots
-----

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - File
     - Content
     - Run
   * - ``filter_response.png``
     - Gain from the source to the filter output relative to DC, 1 kHz to 10 MHz, at tt,
       slow_cold and fast_hot, with the 34 to 60 kHz window of the -3 dB frequency and the
       45 dB attenuation from 300 kHz to 10 MHz marked. Extracted core.
     - ``signoff sim plots/plots.toml response --corner tt,slow_cold,fast_hot``
   * - ``noise_density.png``
     - Input-referred noise density at the slicer's preamp (source resistor noiseless, .noise)
       and its running integral from 100 Hz to 38 kHz, at the same corners, with the 40 uV limit
       and the 25 uV stretch goal marked. Extracted core.
     - ``signoff sim plots/plots.toml noise_density --corner tt,slow_cold,fast_hot``
   * - ``temperature.png``
     - -3 dB frequency and input noise from -40 to 85 C at tt and 1.8 V, with low, nominal and
       high resistors and capacitors, limits marked. Extracted core.
     - ``signoff sim plots/plots.toml response noise_density --corner tt_low,tt,tt_high
       --at temp=-40,-20,0,27,50,85``
   * - ``sizing_curve.png``
     - R_TOT and the op-amp gain beta against the design frequency w0 of the
       minimum-total-resistance sizing at C_TOT = 100 pF, with the chosen point marked.
       Analytic, no simulation.
     - ``sizing/rtot_curve.csv`` and ``sizing/filter_values.tcl``, from
       ``tclsh sizing/sizing.tcl solve``
   * - ``ook_slow_cold.png``
     - IN, the filter output FILT, the threshold THR and WAKE for the first 20 ms of the ``ook``
       pattern at slow_cold: the preamble, the dense 11110 record and the start of the sparse
       10000 record, and below it 2 ms across the change from dense to sparse. Extracted core.
     - ``signoff sim plots/plots.toml ook_wave --corner slow_cold``
   * - ``core_layout.png``
     - ``filter_network`` and ``opamp`` side by side, as drawn in Magic, in the kit's layer
       colours.
     - ``plots/core_layout.py`` on ``build/layout/*.gds`` from ``make layout``

Figures read off the plots
--------------------------

The table below is written by the same run as the plots. The -3 dB frequency, the attenuation and
the noise total are the decks' own measures, the same as those of the channel's ``filter_ac`` and
``noise`` benches. The ``ook_wave`` deck counts bit errors over the 136 data bits of its 20 ms, as
``ook`` does over its 300, and is not a sign-off run.

.. include:: plots_figures.rst

Reading the plots
-----------------

At fast_hot the response falls slowest and reads 51.9 dB at 300 kHz, 6.9 dB inside its limit.
The response has no notch. Above about 500 kHz it levels off, at 72.3, 73.2 and 68.0 dB down at
500 kHz at tt, slow_cold and fast_hot, and falls again above 5 MHz. The shelf is the signal that
C2 feeds forward to the output through the op-amp's output impedance, and it stays at least 7.8 dB
below the response at 300 kHz, so the least attenuation from 300 kHz to 10 MHz is the figure at
300 kHz itself at every corner.

The dashed integral in ``noise_density.png`` is the plotted density integrated as a power law
between points. It ends 0.2% and 0.1% under ngspice's total at tt and fast_hot and 2.4% under
it at slow_cold (38.6 against 39.5 uV), because ngspice integrates each interval with the gain at its
upper end, which reads high where the gain falls inside the band. The legend gives ngspice's
total, the figure that the sign-off judges, so the sign-off figure is the higher of the two.

The temperature sweep shows what the sign-off corners do not: with high resistors and
capacitors at tt and 1.8 V, at code 0, the noise reaches the 40 uV limit at -40 C (40.0 uV) and
is above it at every higher temperature (54.9 uV at 85 C), and the -3 dB frequency falls to
34.9 kHz at 85 C, 0.9 kHz inside its window. The hot, high-passive crossings in *Corner crossings* (section *Misses*) list the same
noise miss, which the trim closes at those crossings (*Corner crossings*); the sweep itself runs at
code 0 only. With nominal passives the noise reaches 39.6 uV at 85 C at code 0.

The OOK plot shows the threshold rising from the filter's resting level over the preamble and
then following the pattern's mean through the dense and the sparse records. WAKE follows the
source with no bit error over the 136 data bits shown, 12.5 us behind the preamble's last rising
edge. IN is drawn in the zoom only, because its edges over 20 ms would take the picture past its
100 kB limit.

Not plotted here: the schematic variants, mismatch samples, the supply and the other crossings,
and the OOK waveform at the other corners.
