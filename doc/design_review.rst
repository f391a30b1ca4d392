Design review
=============

The channel plan was reviewed before design work by reading and hand calculation, and fixed as
below. A second reading of the plan and the specification added the cases SR1 to SR3. Results are
from the schematic, in one ``signoff run signoff/channel.toml`` of this revision unless a cell
says otherwise, with figures in the order tt, slow_cold and fast_hot. "Not run yet" means exactly that.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 18 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - DR1
     - high
     - Noise at slow_cold reaches 41 to 43 uV because R*C grows by 1.24 and the filter edge moves
       into the fixed 38 kHz band. The budget had been checked at tt only.
     - Noise budgeted at slow_cold; ripple edge at 40 kHz; RG||RF at most 14 kohm; op-amp at most
       14 nV/rtHz at tt; MIM units of 20 um. The 25 uV stretch is out of reach by topology
       (ladder alone at least 26.6 uV).
     - ``noise`` at all corners; ``sizing`` prediction; ``ook`` power
     - 35.5, 41.1 and 30.5 uV at tt, slow_cold and fast_hot, so slow_cold misses and is pending.
       Sizing within 0.61%. 71.9 uW
   * - DR2
     - high
     - Op-amp 1/f noise and the slicer's own noise were not budgeted, and noise taken at the slicer
       input leaves the slicer out.
     - Op-amp input devices of at least 1000 um2, slicer input devices of at least 200 um2; noise
       probed at the slicer preamp's differential output with per-device contributions.
     - ``noise`` with its post script listing blocks and devices
     - At slow_cold the op-amp gives 19.6 uV (pair 12.5 and 11.7), the slicer 3.2, the follower and
       R_T 2.0
   * - DR3
     - high
     - The RC threshold follows bit density. Repeated 11110 holds it at 0.64 of the half swing,
       leaving 7.2 mV, so a 9.9 mV offset makes errors.
     - Offset design target of abs(mean) + 3 sigma at most 5 mV. ``ook`` sends dense and sparse
       records and prints the smallest overdrive.
     - ``ook`` at every corner, nominal and on the 40 mismatch seeds of ``offset``, the worst
       one included
     - No errors at any corner, nominal or in any of 40 mismatch samples. Smallest overdrive at the
       slicer 15.6, 15.9 and 15.1 mV nominal, 13.9, 14.1 and 13.5 mV over the samples. Offset
       abs(mean) + 3 sigma 1.31, 1.34 and 1.37 mV against the 5 mV target
   * - DR4
     - high
     - A bias that never starts passes a start-up test whose target is its own final value.
     - Target from an operating point with nodesets on the working state; the whole window is
       printed when the current never settles.
     - ``startup`` at every corner, with and without the start-up fault
     - Settles at once at every corner against 502, 349 and 687 nA. The planted start-up fault
       reads the whole 500 us window and fails the row
   * - DR5
     - high
     - A ramp up from the settled point never trips samples with a negative offset, and a slow
       ramp lets the threshold follow.
     - Step 25 mV below rest, ramp 50 mV over 250 us, correct for the threshold's own move.
     - ``offset``, 40 samples at every corner
     - Every one of the 40 samples trips on both ramps at every corner
   * - DR6
     - medium
     - A design on a 9.9 mV offset budget reads over 10 mV on about half of 40-seed sets.
     - Covered by the 5 mV target of DR3.
     - ``offset`` prints mean and sigma
     - Mean and sigma 0.03 and 0.43 mV at tt, -0.02 and 0.44 at slow_cold, 0.09 and 0.43 at
       fast_hot
   * - DR7
     - medium
     - The R*C spread over the crossings (1.79) is wider than the 34 to 60 kHz window (1.76).
     - Run both crossings outside CI, record them, list misses with their figures.
     - ``filter_ac`` and ``noise`` at ff/85 C/high passives and ss/-40 C/low passives
     - not run yet
   * - DR8
     - medium
     - The op-amp's input capacitance (about 1 pF) on node 3 moves the -3 dB frequency by 8.8% a pF.
     - C3's MIM is the solved C3 less the op-amp input and wire capacitance.
     - ``filter_ac`` at slow_cold; ``model`` at every corner (model not built yet)
     - INP reads 1.32 pF at tt at 10 kHz (a copy of ``filter_ac`` with a meter at INP) against
       the 1.0 pF taken off C3. 35.9 kHz at slow_cold. Model not built yet
   * - DR9
     - medium
     - A C1 unit wired to C3's node moves -3 dB by only 4%, so no row catches it, and kind models
       runs no LVS.
     - A configuration of kind analog for ``opamp`` and ``filter_network``.
     - ``signoff run`` of that configuration with and without the fault
     - not built yet
   * - DR10
     - low
     - An inductive closed-loop output impedance of 30 kohm at 300 kHz leaves 43.7 dB at fast_hot.
     - abs(Zout) at most 15 kohm at 300 kHz at fast_hot, printed by ``loop``.
     - ``loop`` and ``filter_ac`` at fast_hot
     - 2.55 kohm at 300 kHz at fast_hot; 51.2 dB there
   * - SR1
     - high
     - Six repeats of 11110 (1.2 time constants) never reach the worst legal threshold at
       slow_cold, which hides about 4 mV of lost margin.
     - ``ook`` sends 11110 twenty times and the sparse pattern twenty times as separate 100-bit
       records, plus 100 PRBS9 bits, all after the preamble.
     - ``ook`` at every corner
     - No errors at any corner, nominal or in any of 40 mismatch samples, with the overdrives of
       DR3
   * - SR2
     - high
     - A one-way ramp adds the filter's and slicer's delay (about 2 mV) to the offset.
     - Each sample ramps up and down from settled points; the two corrected trips are averaged.
     - ``offset`` prints both trips and their mean
     - The rising trip reads 3.9, 4.7 and 3.3 mV above the falling one on average over 40 samples,
       and the mean removes it
   * - SR3
     - medium
     - With no transmission the slicer sees only offset, so WAKE sits at the offset's sign or
       toggles on noise.
     - WAKE is a data stream, valid after the preamble; the receiving logic must qualify it. A
       resting-input run records WAKE and power over mismatch samples.
     - ``rest`` at tt with 10 samples
     - WAKE rests high in 8 samples and low in 2, with no toggles; 70.2 to 72.9 uW
