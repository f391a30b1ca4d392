Corner crossings
================

The sign-off corners pair slow transistors with high passives and cold, and fast transistors with
low passives and heat. The specification's ranges allow every other pairing too, so before the
corners count as closed you run each block's shortest bench once at the crossings of process
(ss, tt, ff), supply (1.62 to 1.98 V), temperature (-40 to 85 C) and passives (resistors and
capacitors both low or both high). The crossings are kept outside CI in their own configuration,
``crossings/crossings.toml``, which holds the same cells, models and benches as the channel's and
its own corners. Its rows carry the specification's limits, each held only at the crossings of
its block.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Bench
     - Crossings
   * - Filter and op-amp loop
     - ``filter_ac``, ``noise``, ``loop``
     - ss 1.62 V -40 C low, ff 1.62 V 85 C low, ff 1.98 V 85 C high, ss 1.62 V 85 C high,
       tt 1.8 V 85 C high, ff 1.98 V -40 C low (fastest loop with the highest edge), ss 1.98 V
       -40 C high (slow cold at the high supply)
   * - Slicer and follower
     - ``offset``, nominal die
     - ss 1.62 V -40 C and ff 1.98 V 85 C with both passive corners, ff 1.62 V 85 C low and
       ss 1.98 V -40 C high
   * - Bias start-up
     - ``startup``
     - ss and ff, -40 and 85 C, 1.62 and 1.98 V, both passive corners, each after supply ramps of
       10 us, 1 ms and 20 ms

A corner's ``params = {ramp = ...}`` sets the start-up bench's ramp time, which is 1 ms by
default. The window after the ramp is 500 us at every ramp time. The op-amp's input range at ss,
-40 C and 1.62 V has its own bench and is not repeated here.

Running the crossings
---------------------

Run every crossing and write the table with::

    make crossings

The target builds the netlists and calls ``crossings/run.tcl``, which runs
``signoff sim crossings/crossings.toml BENCH --corner NAME`` for each bench and crossing, one run
at a time (75 runs, about 5 minutes). It takes the figures and the verdict of each row from what
``signoff sim`` prints, and writes ``doc/crossings_table.rst``. The script exits with an error
when a run crashes, a figure is missing or a row has no verdict. Such a run reads "run failed" or
"missing" in the table, never a blank. A missed row does not stop the script, because the misses
are results and are kept.

To look at one case, run its bench alone, for example::

    signoff sim crossings/crossings.toml loop --corner ff_1v98_m40_low

Results
-------

The table below is generated. It comes from the schematic netlists until the layout is
extracted, and every figure in it is from a simulation at the crossing named in its row.

.. include:: crossings_table.rst

The slicer and follower are shown at the filter output's own rest level, which follows the supply
(about 1.00 V at 1.62 V and 0.80 V at 1.98 V). During the ``offset`` ramps the filter output moves
by the filter gain times 25 mV about that level, so the crossings drive the slicer and the
follower from about 0.75 to 1.06 V. The ends of the 0.75 to 1.15 V input-range budget are not
driven on their own. Every bias start-up settles, and after the 1 ms and 20 ms ramps the bias
has settled before the ramp ends.

Misses
------

The misses of this revision and their reasons are below. Nothing was eased to meet them.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Crossing
     - Figure
     - Reason
   * - ff 1.98 V 85 C high, tt 1.8 V 85 C high
     - -3 dB 32.0 and 33.6 kHz (34 to 60)
     - The R·C spread over the crossings (1.81) is wider than the 34 to 60 kHz window (1.76), so
       no fixed design meets both ends. The edge is placed so that the cold low-passive end stays
       inside (58.0 kHz at ss 1.62 V -40 C low), and the miss falls on the hot high-passive end.
       A filter trim that centres R·C is the way to meet it. ss 1.62 V 85 C high reads 34.0 kHz,
       just inside.
   * - ss 1.62 V 85 C high, tt 1.8 V 85 C high, ff 1.98 V 85 C high
     - noise 56.2, 56.9 and 58.4 uV (at most 40)
     - With high passives at 85 C the filter edge falls into the fixed 38 kHz noise band, and
       the resistors are hot. The prescribed ladder alone gives 45.8 uV there, so no change
       outside the ladder meets it.
   * - ss 1.98 V -40 C high
     - noise 42.1 uV (at most 40)
     - The slow-cold noise miss of the sign-off corners (41.1 uV at 1.62 V) grows by 1 uV at the
       high supply. The bias group rises from 4.4 to 9.1 uV, because the op-amp's output device
       is starved as in the next row.
   * - ff 1.98 V -40 C low
     - phase margin 52.1 deg (at least 55)
     - At 1.98 V the op-amp output rests at 0.80 V, below the gain network's mid level, so the
       network feeds current into the output. Cold, the sink carries only 6.0 uA, which leaves
       1.8 uA in the output PMOS (gm 32 uS against 52 uS at fast_hot). The loop gain falls to
       35.7 dB and the second pole moves in. ss 1.98 V -40 C high reads 56.2 deg for the same
       reason. The op-amp needs mending.

Two of these cases lie next to the sign-off corners, so rows there can hold them: fast_hot with
``at = {temp = [-40]}`` is exactly ff 1.98 V -40 C low, and slow_cold with ``at = {vdd = [1.98]}``
is exactly ss 1.98 V -40 C high.
