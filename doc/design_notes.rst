Design notes
============

Each note is a failure met while designing the channel, with its cause and the fix. Figures are
from the schematic unless a note says otherwise.

Tools and benches
-----------------

xschem netlist without a subcircuit
   The netlists came out with ``**.subckt``, commented out. xschem keeps only the last ``--tcl``
   option, so ``set top_is_subckt 1`` was lost behind ``set undo_type memory``. The Makefile now
   passes every setting in one ``--tcl`` and checks the first line of each netlist.

Every OOK bit read as an error
   The first ``ook`` run counted 300 errors out of 300. In ngspice's control language ``>`` is
   output redirection, so ``let sent = v(src)[k] > 0.92`` wrote a file instead of comparing. The
   benches use ``gt``, ``lt``, ``eq`` and ``ne``.

Noise listing not parsed under sign-off
   ngspice joins device and part names with ``.`` in its HSPICE mode, which sign-off uses, and
   with ``_`` otherwise. The noise reader takes both, and refuses a listing whose parts do not add
   up to the total.

Run of five in the OOK pattern
   A sparse record written as 00001 after the dense 11110 record makes five zeros in a row, which
   the specification does not allow. The sparse record is written as 10000, the same density.

One-way offset ramp read the filter's delay
   With a single rising ramp the offset read about +2.0 mV at tt with no mismatch; the falling
   ramp reads -1.9 mV. The delay of the filter and the slicer moves the two trips in opposite
   directions, so ``offset`` now takes the mean of both.

A silent stuck output in ``ook``
   When WAKE never rose after the preamble, the delay measure failed and kept no value, and the
   bit loop ran on stale numbers. The delay now starts at zero, and a channel whose WAKE does not
   follow within half a bit counts every bit as an error.

Recursive include of the kit's corner files
   A run folder named ``corners`` was found by the kit's relative ``.include corners/...`` and
   ngspice recursed until memory ran out. Run folders use other names.

Start-up read as never settled after a fast ramp
   After a 10 us supply ramp at slow_cold, ``startup`` read 500 us, the whole window. The
   op-amp's reference current alternated from one time step to the next between 159 and 538 nA
   about its 348.7 nA target. That is trapezoidal integration ringing in the meter's branch, not
   the circuit. The bench now runs its transient with gear integration, and the same case settles
   in 7.9 us. The locked corners still read 0 us after the 1 ms ramp, and the planted start-up
   fault still reads 500 us at all three. The ramp time is a parameter of the bench (1 ms by
   default), so the corner crossings can set 10 us and 20 ms.

CI time with the core drawn
   Extraction was expected to push the 40-sample ``ook`` rows past the 30 minute budget. On a
   clean clone with an empty HOME, the core extracted and the model bench in, ``.ci/run`` took
   23 min 4 s on 8 cores. The channel's ``spec`` check took 19 min 32 s, its three planted
   faults 2 min 56 s (the model fault runs the ``model`` bench at three corners), and
   ``signoff/filter.toml`` 36 s. Run times of the channel's benches, from the run folders of
   that CI:

   =========  ====  ==============  ===========
   Bench      Runs  Run time (s)    Longest (s)
   =========  ====  ==============  ===========
   ook        123   7955            87
   offset     120   934             13
   model      3     243             89
   rest       10    27              4
   inrange    3     15              6
   startup    3     13              5
   loop       4     8               2
   noise      4     7               2
   filter_ac  3     4               1
   sizing     1     2               2
   =========  ====  ==============  ===========

   ``ook`` sets the time. The CI before the model took 20 min 8 s with one crossing run
   sharing the machine.

CI time with the grouped filter network
   The plan expected the new benches to bring CI near its 30 minute aim. On a clean clone with an
   empty HOME and the machine otherwise idle, ``.ci/run`` took 14 min 1 s on 8 cores, with the
   grouped filter network, the ``psrr`` bench, ``rest`` from both slicer states and the model's
   gain row. The channel's ``spec`` check took 11 min 14 s and its three planted faults 2 min 15 s,
   and the checks of ``signoff/filter.toml`` add up to 27 s. Run times of the channel's benches, from the run folders of
   that CI:

   =========  ====  ==============  ===========
   Bench      Runs  Run time (s)    Longest (s)
   =========  ====  ==============  ===========
   ook        123   4319            46
   offset     120   635             8
   model      3     213             73
   rest       10    20              2
   startup    3     10              4
   inrange    3     8               3
   loop       4     5               2
   noise      4     5               1
   psrr       3     4               2
   filter_ac  3     3               1
   follower   3     3               1
   sizing     1     2               2
   =========  ====  ==============  ===========

   ``ook`` still sets the time. Each ``ook`` run took about half as long as in the CI with the
   model (35 s against 65 s on average). The channel's netlist did not shrink, so the difference
   is not the design's, and its cause was not looked into. Nothing was eased for it. The new
   benches add under 30 s of run time. On 2 cores, four times this CI would be about 56 minutes,
   inside the 120 minute limit of a CI run (an estimate, not a run).

CI time with the trim
   With the trim drawn in its first fingers, ``.ci/run`` took 30 min 31 s on 8 cores on a clean
   clone, over the 30 minute aim, with the channel's ``spec`` check at 27 min 0 s. Every
   transient ran 2.5 times slower (see Trim fingers slowed every transient). With the switches in
   wider fingers it took 23 min 11 s: the channel's ``spec`` check 19 min 25 s, its four planted
   faults 3 min 4 s (the trim fault runs ``trim`` at three corners), and the checks of
   ``signoff/filter.toml`` 45 s. A second clean-clone run after the last change to a bench took
   20 min 37 s (``spec`` 17 min 13 s, faults 2 min 45 s) with the same figures. Run times of the
   channel's benches, from the run folders of the first of those CI runs:

   =========  ====  ==============  ===========
   Bench      Runs  Run time (s)    Longest (s)
   =========  ====  ==============  ===========
   ook        123   7719            80
   offset     120   994             12
   model      3     235             81
   trim       3     80              28
   rest       10    33              4
   inrange    3     16              7
   startup    3     14              5
   loop       4     7               2
   noise      4     7               2
   follower   3     7               3
   psrr       3     5               2
   filter_ac  3     5               2
   sizing     1     2               2
   =========  ====  ==============  ===========

   ``ook`` still sets the time, 63 s a run on average against 35 s before the trim, because the
   extracted network now holds 116 more transistors than before. Nothing was eased for it. The
   CI used 157 minutes of processor time, so on 2 cores it would take about 80 minutes, inside
   the 120 minute limit of a CI run (an estimate from that CI, not a run).

CI time with the gain network's diode
   With the diode and RF in three strings, ``.ci/run`` took 28 min 0 s on 8 cores on a clean
   clone, against 23 min 11 s before: the channel's ``spec`` check 24 min 19 s and its planted
   faults 2 min 53 s. The extracted network holds 20 more resistor units and 15 diode fingers,
   and every transient is slower. Run times from the run folders of that CI:

   =========  ====  ==============  ===========
   Bench      Runs  Run time (s)    Longest (s)
   =========  ====  ==============  ===========
   ook        123   9573            114
   offset     120   1503            25
   model      3     247             84
   trim       3     69              26
   rest       13    52              6
   startup    3     16              6
   noise      4     12              4
   inrange    3     12              6
   loop       4     10              4
   filter_ac  3     7               2
   follower   3     6               2
   psrr       3     5               2
   sizing     1     4               4
   =========  ====  ==============  ===========

   The CI used 199 minutes of processor time, so on 2 cores it would take about 100 minutes,
   inside the 120 minute limit of a CI run (an estimate from that CI, not a run). A second
   clean-clone run of the same revision took 36 min 59 s (``spec`` 32 min 13 s, faults 3 min
   50 s) with the same figures. Its ``ook`` runs took 12484 s, 30% longer each, and it used 263
   minutes of processor time, which on 2 cores would be about 132 minutes, over that limit. In
   one of the two runs CI stays under the specification's 30 minute aim on 8 cores, and both are
   over the 25 minutes that *Baseband channel architecture* (CI time) sets before the macro is
   added. Merging the diode's 15 fingers into one device in a copy of the extracted netlist ran
   one ``ook`` at tt in 65 s against 72 s, two runs side by side, so the fingers cost about a
   tenth of it. Nothing was eased for it.

Plotted stopband read above its own 300 kHz point
   The response plot's first least-attenuation figure read 59.0 dB at tt, 0.3 dB more than the
   58.7 dB at 300 kHz on the same curve, because ``meas max`` from 300 kHz takes only the sweep's
   grid points and 300 kHz is not one of them. The plot's deck now takes the 300 kHz point as
   well, as ``filter_ac`` does, and reads 58.7 dB.

Harness passed with a test file that failed to source
   ``tests/all.tcl`` dropped the result of ``runAllTests``. A test file that fails while it is
   sourced prints "Test file error", runs none of its tests and counts no failure, so the harness
   exited 0 whenever another file passed. It now exits non-zero on that result as well, and
   ``tests/harness.test`` runs it on scratch folders under ``build/tests`` (one passing file, then
   the same with a file that fails to source). Run against the old harness, which ignores a folder
   argument, the test ran the whole suite, which sourced the harness test again and recursed
   without end. The harness test now refuses to run inside a scratch harness.

Resting power read one slicer state
   ``rest`` measured the state that the operating point happened to leave the slicer in. The
   bench now solves the operating point twice, with the second stage's diode nodes held high and
   then low (``.ic`` on ``load_a`` and ``load_b``), releases them, and averages the supply current
   over the second millisecond of each run. It prints both powers, the WAKE level each run ends
   in, and the worse power as ``rest_power_uw``. A run whose WAKE does not start in the state it
   was set to leaves the figure unprinted, because ngspice ignores an ``.ic`` on a missing node.

OOK plot over its size limit
   With the gain network's diode, ``make plots`` refused ``ook_slow_cold.png`` at 100274 bytes
   against its 100 kB limit, because the 20 ms overview with IN's 40 mV edges, FILT and WAKE all
   toggling at the bit rate compresses poorly. Thinner lines saved under 2%. The overview now
   keeps IN's key entry but draws IN in the zoom alone, and the picture is 94 kB.

Trim codes that the channel never saw
   The first ``trim`` sweep on the ideal test channel read code 2 as code 0. ngspice's
   ``alterparam`` takes one parameter per command and drops the rest of the line without a
   warning, so ``alterparam bit0=0 bit1=1 bit2=0 bit3=0`` set only ``bit0``. The sweep now sets
   each bit with its own ``alterparam``, and at every code it solves the operating point and reads
   the code back from the four TRIM ports. A code that does not read back fails the bench.

Switch sweep that lost its measures
   The first ``switch`` deck measured the on-resistance in two DC sweeps and then the leakage in
   an operating point. The ``op`` opened a new plot, the sweep's measures were no longer in reach,
   and the deck printed nothing but the leakage. The deck now takes the leakage first, keeps it
   in a string variable, and ends in the plot of the second sweep.

Channel
-------

Edge at tt below the plan's 45 kHz
   The channel reads 43.4 kHz at tt. With an ideal amplifier and the assumed 1.0 pF at INP the
   network gives 45.7 kHz. The op-amp's real INP capacitance is 1.32 pF, which costs 1.3 kHz, and
   its finite loop gain and bandwidth cost another 1.0 kHz (ideal-amplifier copies of
   ``filter_ac`` at tt). C3's MIM can't take the 0.32 pF off, because a unit is about 0.8 pF. The
   row's window is 34 to 60 kHz, and slow_cold reads 35.9 kHz. Fixed since by a part MIM device
   on C3 (next note).

C3 corrected exactly, and the noise it did not remove
   C3's MIM is now the solved C3 less 1.32 pF of op-amp input and 0.1 pF of wire, as 18 units and
   one part device of 13.71 um a side. The channel reads 45.0, 37.1 and 53.7 kHz at tt, slow_cold
   and fast_hot, and 0.49 dB down at 38 kHz at tt, which is the designed ripple. Noise at slow_cold
   fell only from 41.1 to 40.9 uV (``signoff sim signoff/channel.toml noise --corner slow_cold``,
   schematic, first-cut op-amp). The plan expected 39.7 uV from an edge move, but that figure came
   from scaling every capacitor by 0.97, which keeps the first cut's low Q. Correcting C3 raises Q
   back to the design, and the sharper roll-off above the edge cancels most of the gain at
   slow_cold, where 38 kHz lies beyond the -3 dB point. The same scaling run again gives 39.7 uV at
   44.5 kHz, and R lowered to 150 kohm with C3 left uncorrected gives 39.1 uV at 44.8 kHz, but both
   leave the passband 0.8 dB down at 38 kHz at tt (schematic runs of copies, not kept). The edge
   can't go higher either: the ss, -40 C, low-passive crossing already reads 60.3 kHz.

Edge low again with the op-amp extracted
   With the op-amp drawn, the channel read 43.8, 36.4 and 52.3 kHz, and 39.51 uV at slow_cold.
   INP reads 1.50, 1.50 and 1.55 pF in the closed loop at 11 kHz extracted, against 1.34 to
   1.37 pF on the schematic (a copy of the ``loop`` deck's channel with a 0 V meter in series
   with INP, not kept): the drawn pair's wiring and the gate-drain overlap of its fingers add
   0.17 pF. The sizing's ``cin`` is now the extracted 1.50 pF, which shrinks C3's part device
   from 17.90 to 15.20 um a side. The channel reads 44.5, 37.0 and 53.2 kHz and 39.40 uV at
   slow_cold (``signoff run signoff/channel.toml``), and the ss, -40 C, low-passive crossing
   59.3 kHz. With both drawn cells taken from their schematics, which carry neither the wiring
   nor the extracted INP capacitance, the same network reads 47.3 kHz at tt and 37.97 uV at
   slow_cold (``signoff sim signoff/channel.toml noise --corner slow_cold --schematic``). The
   schematic figure is the lower one only because that network lacks 2 pF.

Noise over the limit with high passives away from -40 C
   The temperature sweep of ``make plots`` (tt, 1.8 V, high resistors and capacitors, core
   extracted) reads 39.8 uV at -40 C, 42.0 uV at -20 C, 47.4 uV at 27 C and 54.6 uV at 85 C, and
   the crossing tt 1.8 V 27 C high in ``make crossings`` reads 47.4 uV. The sign-off corner
   slow_cold pairs high passives with -40 C only, so it does not see this. With high passives the
   edge sits at 35.7 kHz at 27 C, close to the 38 kHz band edge, and the resistors are 14% higher.
   No change outside the ladder closes a gap of this size, so the cases stay listed in
   ``signoff/pending`` until a trim centres R·C.

Supply rejection of the gain network
   FILT rests at VDD/2 + beta*(0.9 V - VDD/2) through the gain network's divider, so it moves by
   about 0.53 of any supply ripple, and THR follows only below about 80 Hz. Above 10 kHz the
   Miller op-amp's own rejection falls as well. ``psrr`` reads the signal gain over the supply
   gain at the slicer preamp's output (``psrr`` in the CI run with the grouped filter network,
   core extracted):

   =========  ===========  ===========  ============  ============
   Corner     100 Hz (dB)  1 kHz (dB)   10 kHz (dB)   30 kHz (dB)
   =========  ===========  ===========  ============  ============
   tt         11.68        11.62        7.55          -1.70
   slow_cold  11.68        11.59        6.32          -4.12
   fast_hot   11.78        11.74        8.81          0.87
   =========  ===========  ===========  ============  ============

   The stretch row of 30 dB at 1 kHz stays unmet and is listed in ``signoff/pending``. Nothing
   was changed for it then. The gain network's diode (next notes) later took FILT's share of the
   supply from 0.55 to about 0.31, and ``psrr`` now reads 16.6 dB at 1 kHz at every corner.

Supply power over 80 uW on a low-passive die
   The specification's power row names 1.8 V and 27 C and no process, so it holds for every die,
   but the ``power`` and ``rest_power`` rows ran at tt alone. ``rest`` at 1.8 V and 27 C with the
   process and passives of fast_hot read 88.14 uW, against 75.63 uW at tt and 66.93 uW with
   slow_cold's (``signoff sim``, core extracted). The gain network's two 10-unit strings from VDD
   and from VSS to MINUS carried VDD/100 kohm, 18 uA at tt, and the weak-inversion beta
   multiplier's current goes as 1/R as well, so the kit's low resistors, about 15% low, raised the
   supply current by 17 to 19%. The project row ``rest_power_dice`` now runs ``rest`` at 1.8 V
   and 27 C with the process and passives of each sign-off corner.

   Longer strings alone can't close it. Low passives need the divider 1.31 times higher for
   80 uW, and the gain network's thermal noise, 11.8 uV of the 39.67 uV at slow_cold (per-device
   listing of ``noise``, schematic), would take the total to about 40.2 uV (an estimate, not
   run). A buffered reference near
   0.9 V would be a block of its own, and its level would need hundreds of picofarads to filter
   its noise in the band. The bottom string returns instead to a diode-connected NMOS near
   0.58 V, so the top string spans only VDD - 0.9 V and the network keeps its resistance at
   MINUS with less current. In schematic copies an nfet_01v8 of 100/1 um added 8.2 uV at
   slow_cold, 7.7 uV of it 1/f, so the diode needs area: 3000 um2 and more brought its 1/f part
   to about 1.4 uV.

Gain network diode, attempt 1: 17 units to VDD and 6 to the diode (not kept)
   With RF unchanged (two strings of 11 units) and an nfet_01v8 of 300/20 um, the channel read
   72.97 uW at fast_hot's pairing, but 39.84 uV at slow_cold and 39.88 uV at slow_cold and 1.98 V
   (``signoff sim``, core extracted). The diode added 3.8 uV in its 15 fingers, its resistance
   raised beta to 2.108, and the strings' own noise fell by less than that.

Gain network diode, attempt 2: 15 and 5 units, RF in three strings, a 240/20 um diode (not kept)
   RF as three strings of 14 units lowers RG||RF from 13.0 to 11.1 kohm and pays for the diode.
   With a diode of 240/20 um the level at MINUS sat at 0.902 V at tt and the channel read
   75.83 uW at fast_hot's pairing and 39.50 uV at slow_cold, but 39.93 uV at slow_cold and
   1.98 V. The smaller diode sits 12 mV higher, and at ss, -40 C and 1.98 V the level rises
   further, FILT rests lower and RF feeds more current into the op-amp output. That starves the
   output device as the old divider did at that crossing, and the bias group's share rose from
   1.67 to 2.24 uV.

Gain network diode, attempt 3: the same strings with the 300/20 um diode (kept)
   RG is 15 units from VDD to MINUS and 5 units from MINUS to FOOT, RF three strings of 14 units,
   and the diode an nfet_01v8 of 300/20 um in 15 fingers. The sizing puts the level at 0.892 V,
   12.0 uA into the diode and RG at 21.15 kohm with the diode's 4.46 kohm, beta 2.103. The CI run
   reads 65.46, 57.48 and 76.76 uW at the pairings of tt, slow_cold and fast_hot at 1.8 V and
   27 C, 34.66, 39.52 and 29.81 uV, 39.66 uV at slow_cold and 1.98 V, and phase margins of 64.4,
   68.7 and 63.2 deg and 63.4 deg at fast_hot and -40 C, each better than before. A scratch
   configuration of ``rest`` at 1.8 V and 27 C with low passives, not committed, read 76.43,
   76.12, 74.56 and 78.33 uW with tt, ss, fs and sf transistors. The diode's resistance follows
   its current and temperature, so beta now reads 2.104, 2.110 and 2.095 at the three corners
   (``model`` bench) and fast_hot's edge rose by 1.0 kHz to 53.6 kHz. The model takes the
   network's open-circuit level at MINUS as a parameter in place of the divider to the rails.

Bit errors with 30 kHz supply ripple
   With 20 mV peak-to-peak on VDD (``make ripple``, core extracted, nominal die, code 0) the
   channel makes no errors at 1 kHz at the three corners, but 42 and 22 errors at 30 kHz at tt and
   slow_cold, and none at fast_hot. The largest error-free step is 60 mV at 1 kHz at every corner,
   and 10, 10 and 20 mV at 30 kHz. Before the trim the same run read 2, 26 and 10 errors at 20 mV
   and 30 kHz, so the count moves with small changes of the filter. In that earlier run every error
   at tt with 15 mV was a zero of the sparse record, where THR sits closest to the zero level.
   There FILT - THR swung by about 38 mV peak-to-peak at 30 kHz, reached 1 to 3 mV above THR about
   5 us before the sample, and the slicer, which answers so small an overdrive slowly, still read
   high at the sample (a copy of the run that prints FILT - THR before each wrong bit, not kept).
   The count is not monotonic in the amplitude (3 errors at 15 mV, 42 at 20 mV at tt), because
   30 kHz is three times the bit rate, so every bit meets the ripple at the same phase, and the
   delay that sets the sample points is itself measured with the ripple on. With the gain
   network's diode, which lowers FILT's share of the supply, the same run makes no error at
   20 mV and 30 kHz at any corner, and errors from 40 mV (``make ripple`` of that revision).

Trim switches
   Each of R1', R2 and R3 has four segments of 1, 2, 4 and 8 units, so code k lowers each by k
   units, 3.2% of R a step and 48% over the range. A segment is shorted by a transmission gate
   of an nfet_01v8_lvt of 20 um (L 0.15 um, 2 fingers) and a pfet_01v8_lvt of 64 um (L 0.35 um,
   4 fingers). The PMOS carries the switch at ss, -40 C and 1.62 V, where the NMOS barely
   conducts at a gate drive of 0.62 to 0.72 V with its body effect. ``make switch`` measures the
   switch in the network's schematic, as the segment's resistance with the gate on and off (2 and
   4 fingers):

   ===========  =============  =============  ===================  ==================
   Corner       at 0.90 V      at 1.00 V      segment (one unit)   leakage into N1
   ===========  =============  =============  ===================  ==================
   ss, -40 C,   372.7 ohm      225.8 ohm      4825 ohm             0.36 pA
   1.62 V
   tt, 27 C,    95.2 ohm       117.6 ohm      4999 ohm             0.004 pA
   1.80 V
   ff, 85 C,    61.6 ohm       65.8 ohm       5200 ohm             1.27 pA
   1.98 V
   ===========  =============  =============  ===================  ==================

   At the sizing corner the gate is under 0.075 of a unit over 0.90 to 1.00 V, below the tenth
   of a unit that keeps the steps even. A PMOS of 50 um read 0.097 (a sweep of the bare devices, not kept). The leakage into N1,
   from the two switches on it, is 1.3 pA at ff, 85 C, 1.98 V, which moves N1 by 0.2 uV through
   R. In 4 and 8 fingers it was 3.0 pA.
   While on, each gate carries 0.21 pF more than while off (an AC run at tt, 0.9 V, in 4 and 8
   fingers). R3's gates
   each have a dummy of the same size, split in halves on the segment's two nodes and gated by
   the complement, so R3's nodes carry 0.32 pF a bit at every code. R1's and R2's gates have no
   dummy, because N1 moves the edge by only 0.36% a pF.

Phase margin given to R3's dummies
   With the trim added, the phase margin on the schematic fell from 77.3 to 71.4 degrees at tt
   (``loop --schematic``). Without R3's dummies it read 76.1 degrees, and without R3's gates too
   77.6. The fixed 1.3 pF on R3's N2 end loads the op-amp output through C2, which is a short at
   the op-amp's crossover. The segments stay at N2 as planned, because PLUS moves the edge by
   -8.8% a pF against N2's -4.9% when a gate and its dummy differ. With the core extracted the
   margin is 63.5 degrees at fast_hot and 58.3 degrees at fast_hot and -40 C (``loop``), and the
   noise at slow_cold rose from 39.14 to 39.63 uV (``noise``), both inside their rows.

Edge low once the trim was drawn
   The first drawing of the trim read 43.74 kHz at tt at code 0 (``filter_ac``, core extracted),
   against 44.8 kHz before. The sizing had counted 1.2 pF for R3's gates and dummies, taken from
   the devices alone, while the extraction adds 0.27 pF of wiring on R3's segment nets. The
   sizing counted 1.56 pF on N2 from then on (1.29 pF of devices and the wiring), C3's part unit
   went from 17.21 to 14.10 um, and the edge read 44.53 kHz. The wider fingers of the next drawing
   moved it once more (see Trim fingers slowed every transient).

Dummy gate on VDD in the writer
   In the first written schematic, a dummy half's gate label landed on the body label of the
   dummy beside it, which tied ``tr0_b`` to VDD, and the RC node of each TRIM input ran through
   its capacitor's body tie to VSS. LVS cannot see such a slip, because the layout is drawn to
   the same netlist. Both were found by reading the netlist. The dummies are now spaced by 200
   instead of 180, each capacitor hangs below its RC node, and a test counts the units between
   the segment nets of the written netlist (1, 2, 4 and 8, then 12 or 16).

Edge read at ATEST under the filter's own
   The plan set the trim's f_lo at about 46 kHz, taken from the edge at FILT. The code is read at
   ATEST, where the edge reads about 2% lower at 27 C and 1.8 V (2.0 to 2.2% over ss, tt and ff
   on the schematic). With TEST high the follower also drives the test bus (10 pF and 1 Mohm)
   through its gate, so its bandwidth falls from 0.459 to 0.134 MHz and its gain by 0.64 dB at tt
   (``follower``). With the trim drawn, the nominal die reads 43.60 kHz at ATEST and 44.53 kHz at
   FILT at code 0, and 44.91 kHz at ATEST at code 1 (tt, ``trim`` and ``filter_ac``, filter
   network and op-amp extracted). At 46 kHz it would take code 2, two steps above its own edge.
   f_lo is set to 44.5 kHz instead, under that code 1, so the nominal die takes code 1 and reads
   45.94 kHz at FILT. The dice with high passives set the lower end. At ff, 1.98 V, 85 C, code 6
   (42.88 kHz at ATEST) reads 40.33 uV and code 7 (44.51 kHz) 38.25 uV, and at ss, 1.62 V, 85 C
   code 6 (43.64 kHz) reads 39.46 uV. f_lo must therefore lie between about 43.2 kHz,
   interpolated between codes 6 and 7 at ff, and 44.91 kHz. At 44.5 kHz every crossing with high
   passives takes code 7 and reads at most 38.25 uV at 85 C.

Op-amp
------

Output stage collapsed at fast_hot
   In the first cut the output device carried 1.7 uA after sinking the gain network's 3.5 uA,
   the mirror load left saturation, the loop gain fell to 18 dB and the filter edge to 31 kHz. The
   tail went to 8 uA, the sink to 6 uA, and the output and load devices were resized.

Right-half-plane zero at fast_hot
   1/gm of the output device reached 50 kohm against a 20 kohm nulling resistor. RZ is 36 kohm.

Mirror ratios off with fingers
   Currents were 6 to 9% off with nf above 1 because the kit's threshold term uses total width.
   The tail and sink are repeated units of the diode's size.

Loop broken at INN read 104 degrees
   Breaking the loop with a large L and C at INN hides the pole of RF||RG with the INN
   capacitance. ``loop`` uses double injection at the op-amp output (82 degrees there at tt in the
   block bench, 71.4 in the channel with every load).

Noise at slow_cold over the limit
   The channel reads 41.1 uV at slow_cold (35.5 at tt), as the design review predicted for a
   filter edge that moves into the fixed noise band. The op-amp gives 19.6 uV of it at slow_cold
   (input pair 17.1, mirror load 9.2): its white noise is 21.6 nV/rtHz at tt, against the
   14 nV/rtHz of the plan, because the kit's NMOS channel noise is about 1.5 to 1.7 times 2qI even
   in weak inversion, so 14 nV/rtHz would take about a 20 uA tail. The ladder gives 33.4 uV and
   the gain resistors 12.3 uV, as planned. Open; see the pending list.

Noise, attempt 1: more tail current and a longer load
   Tail and load sizes were swept in the channel (``noise`` and ``loop`` at the three corners,
   schematic, sizes not kept). A 10 uA tail with a W/L 2 load and a 3.2 pF compensation capacitor
   reads 39.86 uV at slow_cold, with 71.6 deg or more of phase margin, but the extra 2 uA (3.6 uW,
   estimated and not run through ``rest``) would leave 0.5 uW of the 80 uW at the highest resting
   sample, and the load's drain voltage falls below its saturation voltage at fast_hot, so the loop
   gain there drops from 32.8 to 26.9 dB. Keeping the load saturated with a longer output device
   brings the noise back to 40.0 uV. An 11 uA tail reads 39.5 uV, but by the same estimate that
   sample would draw 81.3 uW. The sizes were not kept. In the kit's models a PMOS lvt pair of
   1000/4 um has about 0.64 times the noise power of the NMOS lvt pair at the same current, which
   is the next step, though it departs from the plan's NMOS pair and needs about 0.15 V more
   headroom at 1.62 V.

Noise, attempt 2: the power the slicer fix returned
   With the slicer fixed, the highest resting sample leaves 7.1 uW of the 80 uW, so the sweep was
   run again with up to 2 uA more in the op-amp and a longer output device and a larger
   compensation capacitor to keep the load saturated at fast_hot (same benches, schematic, sizes
   not kept). A 10 uA tail with a W/L 2 load, a 1.5 um output device and a 3.9 pF capacitor reads
   39.96 uV at slow_cold with 70 deg or more of phase margin and 30.2 dB of loop gain at fast_hot.
   An 11 uA tail with a 7 uA output stage reads 39.64 uV but takes 7.2 uW more. A margin of 0.04 to
   0.4 uV on a .noise estimate, which the extracted layout must also meet, is no fix, so the sizes
   were not kept.

Phase margin at 1.98 V and -40 C
   The corner crossings read 52.1 deg at ff, 1.98 V, -40 C with low passives, and 56.2 deg at ss,
   1.98 V, -40 C with high passives, against 64.6 deg at fast_hot. At 1.98 V the output rests at
   0.80 V, below the gain network's mid level, so the network feeds up to 4.2 uA into the
   output. Cold, the sink's 6.0 uA then leaves 1.8 uA in the output device (gm 32 uS), and the
   loop gain falls to 35.7 dB. The same starving raises the bias noise at ss, 1.98 V, -40 C to
   9.1 uV, for 42.1 uV in all. With the sink at 16 units in place of 12 (a netlist copy, not
   kept) the two crossings read 61.6 and 69.6 deg, fast_hot 67.1 deg and the noise 41.4 uV, for
   an estimated 2 uA more at tt. Mended since by one more sink unit and a retuned compensation
   (phase margin attempt 5 below).

Pair noise is white at slow_cold
   The noise closure of *Baseband channel architecture* takes about half of the input pair's
   noise as 1/f. The per-device listing of ``noise`` at slow_cold shows 12.44 uV white and 0.77 uV
   1/f for M2 (11.69 and 0.73 for M1), and 5.96 uV white and 2.78 uV 1/f for the mirror load M4. The pair runs with a 5.5 uA tail at slow_cold,
   where the bias gives 349 nA, and its white noise falls only with current. A larger pair at the
   same current can't lower it, and the levers that remain are the bias line, the mirror load and
   the tail current.

Noise, attempt 3: low-pass on the bias line (kept)
   The tail and sink gates are fed through four 0.45 Mohm res_high_po units from the diode MB, with
   8 pF of low-Vt gate capacitance to VSS (corner near 6 kHz with the gates of MT and M7). Noise at
   slow_cold fell from 41.13 to 40.85 uV, with the bias block's share falling from 4.42 to 0.88 uV.
   A noiseless ideal filter reads 40.82 uV, so little is left on that line. Power at tt 71.9 uW,
   loop gain and phase margin at fast_hot 32.8 dB and 64.6 deg, unchanged.

Noise, attempt 4: twice the input pair (not kept)
   A pair of 1000/2 um at the same current reads 41.68 uV at slow_cold, worse than 40.85. INP then
   loads node 3 with about twice the capacitance, so the edge at tt falls from 43.4 to 38.5 kHz,
   and the phase margin at fast_hot falls to 50.9 deg (loop gain 33.0 dB, 72.0 uW at tt).

Noise, attempt 5: degenerated mirror behind a smaller output device (not kept)
   A 49 kohm source resistor under each mirror device (32/4 um), with the output device cut to
   8/2 um so that its VSG rises by 0.18 V at fast_hot, and a 65 kohm nulling resistor, reads
   40.28 uV at slow_cold (71.9 uW, 33.0 dB and 74.3 deg at fast_hot). The smaller output device
   costs 3.5 dB of loop gain at tt, and the edge at tt falls from 43.4 to 42.8 kHz, which the
   filter sizing does not expect. A longer mirror alone (8/16 um) reads 40.10 uV but leaves M4 out
   of saturation at fast_hot (21.8 dB of loop gain).

Noise, attempt 6: wide degenerated mirror (kept)
   A wide mirror (128/4 um) keeps its saturation voltage low, so a source resistor fits under M4
   at fast_hot with the output device unchanged. With 29 kohm under each device and a 53 kohm
   nulling resistor the noise reads 40.40 uV at slow_cold, with 36.2 dB and 70.6 deg at fast_hot
   and the edge at tt unchanged (43.4 kHz, 71.9 uW). The two source resistors now make more noise
   than the devices they degenerate, so a larger resistor needs a larger drop, which fast_hot does
   not have.

Noise, attempt 7: a unit from the sink to the tail and 2.5 uA more (kept)
   The bias line and the mirror together remove about 75 uV^2, short of the 125 uV^2 that
   39.5 uV needs, so the tail went from 16 to 21 units and the sink from 12 to 11 units. The
   larger mirror current leaves less room for degeneration, so the source resistors are 21 kohm
   and the nulling resistor 53 kohm. The channel reads 39.41 uV at slow_cold, 34.32 at tt and
   29.48 at fast_hot, 75.5 uW at tt, 33.3 dB and 66.4 deg at fast_hot (69.9 and 72.0 deg at tt and
   slow_cold), and 43.4 kHz at tt. INP reads 1.33 pF at tt against 1.32 pF before. The sink now
   carries 7.6 uA at fast_hot, of which the output device gets 3.7 uA. The same tail and sink with
   the first-cut mirror read 39.73 uV, with only 21 mV of saturation margin left on M4 at fast_hot.
   The op-amp output settles within 23 us after the 1 ms supply ramp at every corner, because the
   bias line's filter charges before the ramp ends.

Noise, attempt 8: pair body tied to its source (not kept)
   With the pair in an isolated p-well and its body on the tail, the channel reads 38.87 uV at
   slow_cold. Most of this is not noise, because INP then shows 0.28 pF instead of 1.33 pF, so
   node 3 loses a picofarad, the edge at tt rises to 47.3 kHz and the passband ripples by 0.52 dB.
   Loop gain and phase margin at fast_hot read 32.9 dB and 72.0 deg, and power at tt 75.6 uW. It
   would need a new C3 correction and a deep n-well in the layout.

Phase margin, attempt 1: nulling resistor alone (not kept)
   At ff, 1.98 V, -40 C the output device keeps 1.3 uA (gm 23 uS) after the gain network's
   4.2 uA, and ``loop`` reads 45.3 deg at 33.7 dB of loop gain (fast_hot 58.0 deg, 33.3 dB).
   These attempts are netlist copies run through the channel's ``loop`` and ``noise`` decks on
   the schematic, with the power taken from an operating point at tt, which reads 0.5 uW under
   ``ook``. An 80 kohm nulling resistor moves the zero ahead of the starved second pole and reads
   63.8 deg cold and 62.7 deg at fast_hot. At tt and slow_cold the zero then lies well below the
   crossover, which moves out to 3.6 and 4.2 MHz, and the margin falls to 43.0 and 31.7 deg. Noise
   39.46 uV at slow_cold, power unchanged.

Phase margin, attempt 2: a wider or regular-Vt output device (not kept)
   A 64/1 um output device has more gm at the same current but also more gate capacitance on the
   first stage's output, so ff, 1.98 V, -40 C reads only 46.2 deg (34.6 dB). Its lower VSG takes
   the mirror load out of saturation at fast_hot, where the loop gain falls to 24.1 dB (71.1 deg).
   Noise 39.42 uV. A regular-Vt device of 32/1 um keeps the load saturated, but its higher VSG
   leaves the input pair 9 mV of drain voltage at slow_cold, against the 100 mV of the input
   range row, and reads 43.4 deg cold.

Phase margin, attempt 3: a larger compensation capacitor (not kept)
   4.7 pF (three units of 28 um) with the 53 kohm resistor reads 67.9 deg at ff, 1.98 V, -40 C
   (33.7 dB) and 82.8 deg at fast_hot (33.3 dB), at the same power. The loop gain inside the band
   falls with the capacitor, which shifts the filter's response, and the noise rises to 39.59 uV
   at slow_cold and 39.93 uV at 1.98 V.

Phase margin, attempt 4: sink units alone (not kept)
   With 12 sink units in place of 11 the output device keeps 1.8 uA cold. ff, 1.98 V, -40 C reads
   50.0 deg (36.1 dB) and fast_hot 57.9 deg (35.7 dB), with 39.45 uV at slow_cold and 0.9 uW more.
   13 units read 52.9 deg for 1.8 uW more, over the 76.5 uW aim at tt.

Phase margin, attempt 5: one more sink unit and a retuned compensation (kept)
   The sink has 12 units, the compensation capacitor is 3.2 pF as two units of 28 um, the nulling
   resistor 61 kohm, the output device 12/1 um so that its higher VSG keeps the mirror load
   saturated at fast_hot, and the source resistors 27 kohm, which takes back the noise of the
   larger capacitor. The bias line's 1.8 Mohm is now 18 units of 100 um, which moves no figure.
   Each figure below is ``signoff sim signoff/channel.toml BENCH --corner C`` on the schematic
   op-amp with the drawn filter network extracted.

   ============================  ===========  ===========  ===========  ===================
   Figure                        tt           slow_cold    fast_hot     fast_hot, -40 C
   ============================  ===========  ===========  ===========  ===================
   Phase margin (deg)            67.0         65.3         69.4         63.0
   Loop gain (dB)                43.9         46.3         34.7         35.9
   Noise (uV)                    34.37        39.43        29.56
   -3 dB (kHz)                   44.4         36.8         53.3
   Attenuation at 300 kHz (dB)   65.3         82.4         55.5
   ============================  ===========  ===========  ===========  ===================

   Noise at slow_cold and 1.98 V reads 39.51 uV, and the loop at ss, 1.98 V, -40 C with high
   passives 68.7 deg (``--at vdd=1.98``). Power at tt is 76.43 uW (``ook``, ``--samples 0``), with
   no bit errors at the three corners. The input pair keeps 335 mV at slow_cold and the tail loses
   0.68%, ``startup`` reads 0 us and the nominal offset 0.07, 0.01 and 0.13 mV. INP reads 1.330 pF
   in the closed loop at tt and 11 kHz, against 1.327 pF before (AC run of the ``loop`` deck's
   channel with a 0 V meter in series with INP, its current over jw times the PLUS voltage).
   ``rest`` at tt reads 75.0 to 77.9 uW on nine samples and 95.8 uW on sample 10, where FILT and
   THR rest 0.13 mV apart and the slicer sits mid-rail, the open case of the slicer note below. The
   op-amp before this change read 82.8 uW on its sample 8.

Phase margin, attempt 6: compensation alone, at the old current (not kept)
   With 11 sink units, a 3.6 pF capacitor (two units of 30 um) and the other sizes of attempt 5,
   ff, 1.98 V, -40 C reads 63.5 deg (33.6 dB) and fast_hot 75.7 deg (32.1 dB), at the old power.
   Noise reads 39.46 uV at slow_cold but 39.73 uV at 1.98 V, and the mirror load at fast_hot sits
   closer to its saturation edge than before (1.2 dB less loop gain). It is the fallback if the
   0.9 uW of attempt 5 is needed elsewhere.

Bias and tracker
----------------

Bias started without its start-up
   With low-Vt PMOS in the core the bias left its zero state by leakage at fast_hot, so a broken
   start-up would not be seen. The core mirror uses regular-Vt PMOS.

Start-up pull-up drew 0.5 to 0.85 uA
   One long PMOS with its gate on vn also coupled VDD into vn. Twelve PMOS in series with their
   gates on VSS draw 28 to 78 nA.

Start-up latched at slow_cold
   An injector from vp to vn stuck at 56 nA with ``start`` high. The start-up device now pulls vp
   to VSS and the sense device is wider.

Follower offset of a plain five-transistor OTA
   About 1.5 mV at tt and 3 mV at fast_hot, because the NMOS Early voltage is 15 to 20 V. The
   pair and the mirror are cascoded so that the two sides see the same drain voltages: 0.04 mV at
   tt and 0.14 mV at fast_hot.

Follower peaking
   With no output capacitance the follower ran at 3 MHz with 0.26 dB of peaking; 6 pF of MOS
   capacitance removes it.

Bias current spread
   The bias current is n VT ln 4 / R, so it moves -30% and +37% over the corners (348, 501 and
   686 nA), more than the plan's 15%. The blocks are checked with the real bias in the channel.

Slicer
------

Slicer noise of the first cut
   8.6 uV with a 2 uA preamp tail. The tail went to 3 uA, the second stage to 0.25 uA, and the
   input pair to 100/3 um.

Slicer offset at slow_cold
   The channel's offset at slow_cold read -5.8 to +6.7 mV at 3 sigma (sigma 2.09 mV, against
   0.41 mV at tt). The second stage's diode loads were regular-Vt PMOS of 2/8 um, whose threshold
   is 1.13 V at slow_cold, so they took all the room and left M3 and M4 with 2.5 mV of drain
   voltage. Low-Vt loads and mirrors leave them 0.35 V, and the offset reads about 1.3 mV at
   3 sigma at every corner. The highest resting power of ten samples fell from 75.9 to 72.9 uW
   with it.

Resting power of one mismatch sample
   After the op-amp's noise changes, ``rest`` at tt over ten samples read 73.8 to 86.1 uW, and
   sample 4 missed the 80 uW row. The new op-amp devices shift the order of the mismatch draws,
   so every sample is a different die. In sample 4 the channel rests with 0.35 mV between FILT and
   THR, which nearly cancels the slicer's own offset, so the second stage's output sits at
   0.76 V and the first inverter conducts. The first-cut op-amp with seven dummy devices in the
   same places reads 82.7 uW on that sample, so the cause is the slicer's gain at rest and not
   the op-amp. The slicer now has hysteresis (next note).

Slicer output at mid-rail on some dies
   On this revision ``rest`` at tt read 74.0 to 82.8 uW over ten samples, with samples 3 and 8
   above 80 uW. With no transmission FILT and THR differ only by the offsets, and a die whose
   offsets nearly cancel leaves the slicer in its linear region. That region is about 0.22 mV
   wide at INP (stage_out from 0.4 to 1.4 V, slicer alone, DC sweep), and in it the
   minimum-length first inverter draws up to 18 uA at tt and 73 uA at fast_hot. The mismatch
   draws move whenever any cell changes, so no set of ten samples shows the fault reliably.
   A cross-coupled pair of low-Vt PMOS (M15, M16, 3/8 um) now sits across the second stage's
   2/8 um diode loads. With a ratio of 1.5 the stage is bistable, and the diode on the losing
   side turns off with its mirror, so stage_out rests at a rail on any die. ``rest`` at tt reads
   73.6 to 76.5 uW on the same ten samples and 72.7 to 76.0 uW on 30 more (``--seed 1`` to
   ``3``). In all 40 samples stage_out stays at a rail and WAKE does not toggle.

Slicer trips further apart on a ramp
   With the slicer alone on a 2 ms triangle of 8 mV about INN at 0.9 V, the hysteresis reads
   1.85 mV at INP at tt, 1.42 mV at slow_cold and 2.00 mV at fast_hot, and 1.09 to 2.33 mV over
   40 mismatch samples at the three corners. That is 0.89 mV referred to IN at tt, or 0.44 mV
   each side of the trip point. The ramp of ``offset`` (0.2 mV/us at IN) opens the rising and
   falling trips by 1.6 mV more than before at tt (1.8 mV at slow_cold, 1.3 mV at fast_hot),
   because the diode nodes of the second stage now slew across 0.5 V on 0.125 uA when the pair
   switches. The bench takes the mean of both trips, so its offset does not move. The channel's
   delay in ``ook`` grows from 9.6 to 10.4 us at tt and from 10.5 to 12.4 us at slow_cold.

WAKE at rest set by history
   With no transmission the slicer's drive at rest is the sum of the offsets, and on seven of the
   ten samples of ``rest`` at tt it lies inside the hysteresis, so WAKE keeps whichever level it
   had. The old bench read two samples low and the other eight high, and the two low ones were
   those whose operating point needed true gmin stepping. Run from both states (``rest`` in the
   CI run with the grouped filter network, core extracted), samples 1 and 8 rest high and sample 5
   low from either start, and the other seven hold the state they start in. The low state draws
   0.19 to 0.25 uW more (about 0.13 uA), because only in that state does the mirror branch M8 and
   M9 that pulls stage_out low conduct. The row reads 74.21 to 77.46 uW, the highest on sample 2
   in the low state.

Filter network layout
---------------------

The trim switches sit in the three clear areas beside the ladder ends. Each area holds a PMOS row
beside an NMOS row with one transmission gate a bit, from the N1 or N2 end outwards, and
neighbouring devices in a row share their rings. The switches have 2 NMOS fingers of 10 um and 4
PMOS fingers of 16 um. The two rows have the lower edges of their channels level, so each node net
has one metal2 strap through both rows, and each row's ring tie has a level of its own. In R3's
area each switch has its two complement-gated dummy halves (1 and 2 fingers) on either side, on
its near and far node. The segment nets leave their strings at the unit joints on
channel tracks of their own (below R3, below R2 and above R1) and end at metal3 node columns on the
string's side of each bank. The RC low-passes and inverters stand at the cell's left edge below R2's
bank. The TRIM lines run on metal3 up the left edge, on metal4 above R1's top channel, whose VSS
track lies between them and the ladder, and down on metal3 right of R1's and R3's banks. They cross
the N1 and N2 channel tracks only there, at right angles, and enter no ladder row. R3's gate lines
run under its bank, about 27 um above the PLUS track. The extraction of this layout (``signoff
extract signoff/filter.toml filter_network``) gives no coupling from any TRIM net to PLUS or MINUS,
and 9.1 fF to N1 and 8.6 fF to N2, mostly from bit 0's own gate straps. The cell measures 342.3 x
750.0 um (256,718 um2).

Top-plate tracks coupled the ladder nodes
   In the first layout the metal5 tracks of N1, N2 and PLUS ran over every unit of their row, so
   each crossed the other nets' top plates. Extraction gave 0.62 pF from PLUS to N1 and 0.55 pF
   from N1 to N2. The tracks now run in the channel below each row, off the plates: N1 over a
   metal3 shield on VSS, N2 over a metal3 plane on OUT (so its wiring only adds to C2), and PLUS
   over bare field, 7 um from each. The cross terms fell below 110 fF.

Extraction counts every MIM unit twice
   Magic extracts the top plate's metal4 against the bottom plate on top of the device, 36 fF a
   20 um unit at the generator's full via coverage (4.4%). The units are generated with 10% via
   coverage, a strip down the middle of the plate, which leaves 6 fF.

The edge is most sensitive to PLUS
   With the tracks over a shield PLUS carried 1.33 pF of extracted wiring, which alone moved the
   tt edge from 43.9 to 38.9 kHz (channel ``filter_ac`` with the extracted network and only that
   capacitance kept). N1 to VSS costs far less for the same capacitance. PLUS's track lost its
   shield and guards, and now carries 0.32 pF, 0.11 pF of it in the units themselves.

MIM spacing to a shield
   A metal3 shield 1.0 um below the next row's bottom plate failed capm.11 (1.34 um from MIM to
   unrelated metal3). The gap is now 1.6 um.

Port label off its spine
   With each spine cut to the span of its connections, the IN label was placed below the IN
   spine, and LVS found port IN without its resistor end. A spine now always reaches its label.

Stopband brought back by coupling between strings
   In the first layout every string was interleaved in one pair of common-centroid rows, and the
   strings shared the metal2 channels. Its extraction (``signoff extract signoff/filter.toml
   filter_network``, coupling summed over each string's inner nodes) gave 25 fF from R1's inner
   nodes to R2's, 23 fF to R3's and 20 fF from IN to N2. Together they made a transmission zero
   above 300 kHz, which met 45 dB there, but above it the response climbed back to 40.7 dB down at
   4.57 MHz at tt (``signoff sim signoff/channel.toml filter_ac --corner tt`` on that layout,
   network extracted). The strings are now grouped by node. R1 and R2 are meanders of neighbouring
   units in rows of their own, a row of dummies on VSS lies below them, and R3 and the gain network
   follow, each row with its own channels. The interleave is kept within the gain network, where
   beta depends on it. Each ladder resistor is one row of neighbouring units centred on a common
   vertical axis, so its units lie symmetric about its own centroid and the three centroids lie
   on one line (R2 and R3 half a pitch off it). Its units are not interleaved with another
   string's, because that is what put 25 fF from R1 across the first pole. R1 and R2 run the same way, so IN lies beside the N1 end of R2 and the
   N1 end of R1 beside N2, and the IN port is labelled at R1's own end, so that no IN wire reaches
   the spines. The same extraction of the new layout gives 0.62 fF from R1 to R2 and none from R1
   or IN to R3, N2, PLUS or MINUS. The response has no notch and levels off 65 to 77 dB down
   above 500 kHz (``make plots``), and its worst point from 300 kHz to 10 MHz is 300 kHz itself:
   58.7, 65.0 and 52.5 dB down at tt, slow_cold and fast_hot (``filter_ac`` at each corner,
   network extracted). Without the zero the tt figure at 300 kHz is
   6.6 dB lower than the 65.3 dB it was.

   PLUS gained 21 fF to VSS in the new drawing, so the sizing's wiring defaults were measured again
   from this extraction, and C3's part unit went from 15.20 to 15.12 um. The tt edge reads 44.8 kHz
   (44.5 kHz before).

   Clear areas are kept for the trim switches, which the layout script prints with their corners:
   146 x 24 um right of R1's N1 end, 98 x 40 um left of R2's N1 end and 142 x 51 um right of R3's
   N2 end and the dummy row, where the switches and their dummies need twice the room. The channel
   over R3 stops at R3's ends for that, and its N2 and VSS tracks rise on metal3 to the channel
   over the dummy row. The PLUS track runs along the lower edge of R3's area, so switches there
   should keep to its upper part or have a VSS line between.

Via cuts lost off the 5 nm grid
   The first grouped layout moved alternate rows by a quarter of the 1.89 um pitch, which put via
   centres on 2.5 nm. Rounding made some 0.26 um via1 areas 0.255 um wide, too small for a cut,
   so Magic wrote none there, and LVS found 41 resistors after series merging where the schematic
   has 6. Rows now move by half a pitch, and every via is centred on the grid first.

Metal1 notch at a guard tie
   A guard ring's metal1 stub started at the ring's edge, 0.085 um from its mcon pad. The landed
   layout hid the notch because the VSS track there was the nearest one, whose via pad filled it.
   With VSS moved to the top track of a channel, DRC found m1.2 and met1.2 at two ties. The stub
   now starts at the mcon.

Trim lines off their supply
   The first trim banks took their metal3 to metal4 vias as 0.28 um squares, the size that serves
   via2. Magic writes a via3 cut only into a contact of at least 0.32 um (a 0.2 um cut and a
   0.06 um border), so no cut was written, and LVS found every trim transistor and inverter off
   VDD. The trim's via3 contacts are now 0.4 um, as on the spines.

Driver outputs left open
   Each inverter pair's output strap had its via2 only at the bus column and not at the drain
   column it leaves, so LVS found tr0 to tr3 with the switch gates alone. The strap now has a via
   at both ends.

Inverter source on an output's via pad
   The inverters' source and drain vias sat 0.16 um inside the stripe ends, which put the 2 um
   PMOS's source strap 0.84 um below its centre. There it overlapped the via pad of the tr<b>_b
   output strap, DRC found m2.2, and LVS found the four tr<b>_b nets on VDD. The vias now sit at
   most 0.5 um from the device centre.

Second inverter's PMOS gate open
   The first inverter's drain column ended at its PMOS drain, below the second inverter's PMOS
   gate strap, whose via2 then met nothing. The column now reaches every gate strap it feeds.

Unused gate pads below metal1's least area
   A single-finger transistor from the kit's generator has a gate pad of 0.067 um2 of metal1 at
   each end. The inverters use the top pad only, and DRC found m1.6 and met1.6 at the 16 bottom
   pads. Each bottom pad is now filled to 0.36 x 0.26 um.

Metal3 notch between two via pads
   A node column 0.36 um wide carried two 0.48 um via2 pads 0.17 um apart (the r2_t0 track and its
   strap in the NMOS row), and DRC found m3.2 in the notch between them. Every trim column is now
   as wide as a via2 pad.

Trim fingers slowed every transient
   Magic extracts every gate finger as a transistor of its own. With the switches drawn in 4 NMOS
   and 8 PMOS fingers and R3's dummy halves in 2 and 4, the extracted network held 212 MOSFETs,
   more than the rest of the channel together (187). Every transient run of the channel became
   about 2.5 times slower, and one ``ook`` run at tt took 87 s against 35 s before the trim. The
   switches now have 2 and 4 fingers of the same total widths and lengths, and the dummy halves 1
   and 2. The wider fingers no longer fit a PMOS row over an NMOS row in R1's area, and with fewer,
   narrower devices the gate columns of one row found no room between those of the other (``switch
   bank R1: no room for the gate column of tr1_b``). The rows now stand side by side, so no gate
   column crosses the other row. The extraction holds 116 MOSFETs, 20 of them in the TRIM drivers,
   and the same run takes 59 s, against 86 s for the earlier drawing on the same machine
   (``signoff sim signoff/channel.toml ook --corner tt --samples 0``, core extracted, 0 bit errors
   and 76.4 uW in both). R3's segment nets keep 0.27 pF of wiring, and the sizing's wiring defaults
   are within 2 fF of the new extraction. The edge at code 0 moved from 44.53 to 44.30 kHz at tt
   (``filter_ac``, core extracted), and the nominal die still takes code 1 (``trim``). The
   sizing now counts 1.67 pF on N2 for the trim (1.34 pF of the new devices in an AC run at tt,
   0.27 pF of wiring and 0.06 pF that the extracted diffusion adds), C3's part unit went from
   14.10 to 12.95 um, and the edge reads 44.56 kHz again.

Gain network diode too far from its tap
   The first diode of 300/20 um in 10 fingers of 30 um failed the kit's LU.2 rule (N-diffusion
   within 15 um of a P-tap) at nine points along the middle of its fingers, because the guard
   ring closes only around the whole device. It is now 15 fingers of 20 um, about 306 um wide
   under the capacitor array, and DRC is clean.

Diode's gate joint across the source strap
   LVS first found FOOT merged with VSS: the metal2 column that joined the diode's gate pads to its
   drain strap beyond the ring crossed the source strap, also on metal2, on its way to the VSS
   spine. The joint is now a metal3 column with a via2 at each strap it joins, and LVS matches
   220 devices.

Schematics
----------

The wired drawings of the bias, tracker, filter and channel were placed by a one-off Tcl script,
not kept, which moved each device of the labelled schematic and added the wires. They are edited
in xschem from this revision on. The device-by-device netlist comparison below was also a script
that is not kept, while the Netgen comparison is the kit's own.

Wire estimates on a net of their own
   The wire-estimate capacitors sit in a row apart from the circuit, each under a label with its
   net's name. In the first wired bias the core nets carried no label, so xschem named them
   ``net3``, ``net6`` and so on, and CW1 to CW4 hung on four nets of their own. Every net that a
   distant part shares now carries one name label in the drawing (``vp``, ``vn``, ``nr``,
   ``start`` in the bias; ``tail``, ``m1``, ``m2``, ``x``, ``p3``, ``p4``, ``out`` in the tracker;
   ``FILT``, ``THR`` and the three bias currents in the channel).

Drain bus short of its devices
   The first wired bias drew the vp bus under MN2A to MN2D 300 units short, and MN2B to MN2D had
   floating drains. The device-by-device comparison of the new netlist with the one exported
   from the labelled schematic found it. Every redrawn cell is compared this way, and with
   Netgen, before it is simulated.

Start-up fault no longer applied
   The planted start-up fault was a patch against the labelled bias, so it no longer applied to
   the wired one. It now removes the wire into MSTART's gate and puts a VSS label there.

SVG pictures lost their wires
   ImageMagick's own SVG renderer drew xschem's SVG export without wires or text ("vector
   graphics nested too deeply"). The pictures are drawn by xschem itself as PNG on a virtual X
   display (Xvfb), then trimmed and reduced to a 32-colour palette.

Model
-----

Filter gain rising with frequency in the model
   The first compiled model gave 21 kHz where a SPICE copy of the same ladder with an ideal
   gain of 2.1 gives 47.3 kHz, and with tiny capacitors its gain rose by 20 dB a decade. The
   op-amp pole was written as ``ddt(a0/(2*pi*gbw)*V(pole))``, which OpenVAF compiled wrongly,
   while ``a0/(2*pi*gbw)*ddt(V(pole))`` and ``ddt(1.59e-5*V(pole))`` are right. Every
   coefficient of the model now stands outside ``ddt``.

Operating point of NaN in the model
   The slicer's tanh divided by half the supply, which is zero while source stepping starts the
   supply from 0 V and in the first iteration. The scale now has a floor of 0.1 V.

Slicer sweep that did not finish
   A DC sweep of the slicer with the tracker (3000 points each way) ran over 10 minutes,
   because the second stage's positive feedback needed gmin stepping at every point. The bench
   takes the trips from a triangle of 5 mV at 8 uV/us instead, which runs in 8 s and reads
   1.95 mV of hysteresis at tt, near the 1.85 mV of the slicer alone.

Model that followed the C2 fault
   With C2 taken as N2's capacitance to OUT, the planted C2 fault moved the model with the
   transistors (7.88 against 7.94 kHz, 0.73%), so ``model_f3db`` could not catch it. Taking
   all of N2's capacitance as C2 stays on the design's topology, but puts 0.53 pF of wiring on
   the positive-feedback path, and the error grew to 2.8% at tt and 6.2% at fast_hot (the model
   deck run with the bench's parameters, copies not kept). The bench now runs the network
   again without N2's MIM devices: C2 is the MIM array plus the wiring to OUT, the rest of the
   wiring goes to ground, and the fault reads 448% at tt while the model stays at 43.5 kHz.

Model DC gain 1.7% high
   The model's op-amp took A0 from its gain at 1 Hz but its output resistance from the real
   part of its impedance at 40 kHz (17.8, 12.6 and 31.1 kohm at tt, slow_cold and fast_hot),
   while the impedance is 0.80, 0.56 and 1.07 Mohm at DC. Loaded by RF and RG, the model's DC
   loop gain A0 (RF + RG) / (RF + RG + R_out) / beta was 57.7 dB at fast_hot against 34.58 dB
   from ``loop`` at 100 Hz, and the model's DC gain read 2.0976 against the transistors'
   2.0625 (the bench of the previous revision at fast_hot). Gain and impedance are now both
   taken at 1 Hz, and the impedance falls to R_out,hf above the gain's pole, as the Miller
   capacitor makes it do. The loop gain is now 34.58 dB, and the DC gain agrees within 0.045%
   (``signoff sim signoff/channel.toml model`` at the three corners, extracted core).

Edge low once the loop gain was right
   With the op-amp corrected alone, the model's -3 dB frequency read 2.25%, 1.90% and 2.91%
   below the transistors' at tt, slow_cold and fast_hot (``signoff sim signoff/channel.toml
   model`` on that working copy, not kept), against 0.89 to 1.60% before. The same
   impedance had been tried once and dropped for that reason. The excess loop gain had hidden an
   error of the network: the bench took each node's whole capacitance to ground, while about
   0.4 pF of it couples to the other nodes (115 fF from N1 to PLUS, 41 fF from PLUS to FILT).
   The bench now reads the couplings from the currents into the other nodes and the model
   carries them, and the error is 0.37, 0.35 and 0.41% (same runs).

Model gain 0.8% high at fast_hot with the trim
   With the trim drawn, ``model`` read a DC gain 0.835% over the transistors' at fast_hot and an
   edge 1.34% off (CI run of the first trimmed layout), against 0.05% and 0.61% before. The bench
   took RG from the supply current of the network, and the network's VDD now also feeds the TRIM
   drivers, whose off devices leak about 0.8 uA at ff, 85 C and 1.98 V. RG read 21.81 kohm against
   22.18 kohm, and beta rose by 0.9%. RG was then taken from the conductance at MINUS, from a DC
   sweep of 50 mV there, less RF's, so the drivers' current stays out of it (5 mV since the gain
   network's diode, whose resistance follows its current). The same corner reads
   0.037% and 0.689% (``signoff sim signoff/channel.toml model --corner fast_hot``). The leakage
   costs about 1.7 uW at that corner, while the power at 1.8 V and 27 C still reads 76.43 uW.

Negative delay in the pattern run
   With ``.options interp`` a ``meas ... when`` on WAKE returned -23.7 ms for a crossing near
   6.21 ms. The bench takes the delay from the stored waveform in Tcl instead.
