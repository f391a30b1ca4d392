Design review
=============

The channel plan was reviewed before design work by reading and hand calculation, and fixed as
below. A second reading of the plan and the specification added the cases SR1 to SR3, a
review of the revised plan the cases RR1 to RR5, a review of the landed channel the cases LR1 to
LR5, a review of the trim and macro plan the cases PR1 to PR5, of which PR1, PR2 and PR5
are built in this revision, and a review of the landed trim the cases RV1 and RV3. Results come from one
``signoff run signoff/channel.toml`` of this revision, with ``opamp`` and ``filter_network``
extracted from their layouts and the other cells simulated from their schematics, unless a cell
says otherwise. Figures are in the order tt, slow_cold and fast_hot.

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
     - 34.66, 39.52 and 29.81 uV, and 39.66 uV at slow_cold and 1.98 V. Sizing within 0.66%.
       66.8 uW
   * - DR2
     - high
     - Op-amp 1/f noise and the slicer's own noise were not budgeted, and noise taken at the slicer
       input leaves the slicer out.
     - Op-amp input devices of at least 1000 um2, slicer input devices of at least 200 um2; noise
       probed at the slicer preamp's differential output with per-device contributions.
     - ``noise`` with its post script listing blocks and devices
     - At slow_cold the filter network gives 36.0 uV, the op-amp 15.9, the slicer 3.1, the
       tracker 2.0 and the bias 0.8
   * - DR3
     - high
     - The RC threshold follows bit density. Repeated 11110 holds it at 0.64 of the half swing,
       leaving 7.2 mV, so a 9.9 mV offset makes errors.
     - Offset design target of abs(mean) + 3 sigma at most 5 mV. ``ook`` sends dense and sparse
       records and prints the smallest overdrive.
     - ``ook`` at every corner, nominal and on the 40 mismatch seeds of ``offset``, the worst
       one included
     - No errors at any corner, nominal or in any of 40 mismatch samples. Smallest overdrive at the
       slicer 15.6, 16.0 and 15.2 mV nominal, 14.5, 14.6 and 14.2 mV over the samples. Offset
       abs(mean) + 3 sigma 1.05, 1.13 and 0.98 mV against the 5 mV target
   * - DR4
     - high
     - A bias that never starts passes a start-up test whose target is its own final value.
     - Target from an operating point with nodesets on the working state; the whole window is
       printed when the current never settles.
     - ``startup`` at every corner, with and without the start-up fault
     - Settles at once at every corner against 502, 349 and 687 nA. The planted start-up fault
       reads the whole 500 us window and fails the row. Supply ramps of 10 us and 20 ms are run
       in the crossings (``doc/crossings.rst``)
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
     - Mean and sigma -0.07 and 0.33 mV at tt, -0.11 and 0.34 at slow_cold, -0.03 and 0.32 at
       fast_hot
   * - DR7
     - medium
     - The R*C spread over the crossings (1.79) is wider than the 34 to 60 kHz window (1.76).
     - Run both crossings outside CI, record them, list misses with their figures.
     - ``filter_ac`` and ``noise`` at ff/85 C/high passives and ss/-40 C/low passives
     - ``make crossings`` (``doc/crossings.rst``), at code 0: 58.1 kHz and 22.2 uV at ss, 1.62 V,
       -40 C, low passives. 34.6 kHz and 55.5 uV at ff, 1.98 V, 85 C, high passives, the noise
       missed. Trimmed (PR1), the second reads 44.7 kHz and 37.9 uV at code 7
   * - DR8
     - medium
     - The op-amp's input capacitance (about 1 pF) on node 3 moves the -3 dB frequency by 8.8% a pF.
     - C3's MIM is the solved C3 less the op-amp input and wire capacitance.
     - ``filter_ac`` at slow_cold; ``model`` at every corner
     - INP reads 1.33 pF on the op-amp's schematic and 1.50 pF extracted, in the closed loop at
       tt and 11 kHz (a copy of the ``loop`` deck's channel with a 0 V meter in series with INP,
       not kept). C3 is corrected for 1.50 pF. 44.4, 37.5 and 53.6 kHz. The ``model`` bench reads
       1.499, 1.529 and 1.491 pF, and the model agrees within 0.64, 0.86 and 0.68%
   * - DR9
     - medium
     - A C1 unit wired to C3's node moves -3 dB by only 4%, so no row catches it, and kind models
       runs no LVS.
     - A configuration of kind analog for ``opamp`` and ``filter_network``.
     - ``signoff run signoff/filter.toml`` with and without the fault
     - DRC clean and LVS matched on both cells (31 and 220 devices). The fault is caught by LVS:
       C1's area in the layout is one unit short and C3's one unit over
   * - DR10
     - low
     - An inductive closed-loop output impedance of 30 kohm at 300 kHz leaves 43.7 dB at fast_hot.
     - abs(Zout) at most 15 kohm at 300 kHz at fast_hot, printed by ``loop``.
     - ``loop`` and ``filter_ac`` at fast_hot
     - 1.82 kohm at 300 kHz at fast_hot (1.96 and 2.31 at tt and slow_cold); 51.9 dB there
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
     - The rising trip reads 5.5, 6.4 and 4.5 mV above the falling one on average over 40 samples
       (the slicer's hysteresis adds to the delay), and the mean removes it
   * - SR3
     - medium
     - With no transmission the slicer sees only offset, so WAKE sits at the offset's sign or
       toggles on noise.
     - WAKE is a data stream, valid after the preamble; the receiving logic must qualify it. A
       resting-input run records WAKE and power over mismatch samples.
     - ``rest`` at tt with 10 samples, each from both slicer states (see LR4)
     - Seven samples hold whichever state they start in, two rest low and one high from either
       start, so the resting level is set by history, as the datasheet states. 64.1 to 67.5 uW,
       the worse state on every sample
   * - RR1
     - high
     - With ``filter_network`` drawn, a C2 fault in the schematic writer alone leaves the extracted
       netlist clean, so no row would catch it.
     - The patch plants the same slip in the schematic writer and in
       ``layout/filter_network.tcl``; its build is ``make netlists layout``.
     - ``signoff run signoff/channel.toml``, faults ``c2_to_ground`` and ``c2_to_ground_model``
     - Caught by ``f3db``: 7.86, 6.47 and 9.84 kHz. The faulted extracted netlist holds the 29 C2
       units between n2 and VSS, where the clean one holds them between n2 and OUT. Caught by
       ``model_f3db`` too: 453, 468 and 429%, the model staying at 43.4, 36.7 and 52.1 kHz
   * - RR2
     - high
     - An open-loop run reads INP's capacitance with the first stage's Miller term, several pF
       instead of the closed loop's 1.3 to 1.5 pF.
     - The model bench measures INP in the closed loop inside the band.
     - ``model``, C_INP at tt
     - 1.499 pF at tt in the closed loop at 10 kHz (1.529 and 1.491 pF at slow_cold and
       fast_hot), against 1.50 pF from the ``loop`` deck's copy of DR8
   * - RR3
     - medium
     - Mirror degeneration and a wider pair can break the loop at fast_hot.
     - Degeneration only with the second stage's VSG raised to match; the pair at most twice its
       area, capped by the phase margin at fast_hot.
     - ``loop``, ``filter_ac`` at fast_hot and ``noise`` at slow_cold for each lever, in
       ``doc/design_notes.rst`` (noise attempts 1 to 8, phase margin attempts 1 to 6)
     - Kept: bias-line filter, wide degenerated mirror with a 12/1 um output device, 21 tail
       units, 12 sink units. Phase margin 64.4, 68.7 and 63.2 deg, and 63.4 deg at fast_hot and
       -40 C; noise 39.52 uV at slow_cold, with the gain network's diode (RV1)
   * - RR4
     - medium
     - Raising the edge moves the ss, -40 C, low-passive crossing over 60 kHz.
     - The edge is set so that the realised network is 0.5 dB down at 39 kHz, 44.4 kHz at tt
       extracted; the miss stays at the hot high-passive end, where the R·C trim (PR1) closes it.
     - ``filter_ac`` at both crossings, schematic and extracted (``doc/crossings.rst``)
     - Extracted at code 0, 58.1 kHz at ss, 1.62 V, -40 C, low passives and 34.6 kHz at ff,
       1.98 V, 85 C, high passives, both met (44.7 kHz trimmed). On the schematic 63.4 and 36.8 kHz, because the drawn
       cells' schematics carry no wire loads
   * - RR5
     - low
     - The 40-sample ``ook`` rows at three corners may take CI past 30 minutes once the core is
       extracted.
     - Each bench's time and the whole CI's recorded with the core drawn.
     - ``.ci/run`` on a clean clone; times in ``doc/design_notes.rst``
     - With the model in: 23 min 4 s for the whole CI on a clean clone, of which 19 min 32 s is
       the channel's ``spec`` check and 2 min 56 s its planted faults. The 123 ``ook`` runs took
       7955 s of run time (87 s the longest). Before the model: 20 min 8 s. This revision's
       times are under PR5
   * - LR1
     - high
     - The extracted filter met 45 dB at 300 kHz only through a transmission zero made by
       coupling between resistor strings that shared metal channels (R1' to R2 25 fF, R1' to R3
       23 fF, IN to N2 20 fF). Above the zero the response climbed back to 40.7 dB down at
       4.57 MHz at tt.
     - Strings grouped by node: R1' and R2 as rows of their own, a dummy row on VSS, then R3
       and the interleaved gain network, each row with its own channels. ``filter_ac`` prints the
       worst attenuation from 300 kHz to 10 MHz.
     - Project row ``atten_wide`` at every corner, extracted; DRC and LVS in
       ``signoff run signoff/filter.toml``
     - 58.8, 65.1 and 51.9 dB, the worst point at 300 kHz itself at every corner. The
       extraction gives 0.62 fF from R1' to R2 and nothing from R1' or IN to R3, N2, PLUS or
       MINUS. DRC clean and LVS matched (220 devices with the trim and the gain diode). 40.7 dB at 4.57 MHz at tt on the old
       layout (``filter_ac`` on a copy of it)
   * - LR2
     - high
     - ``tests/all.tcl`` dropped the result of ``runAllTests``, so a test file that failed while
       it was sourced ran none of its tests and the harness exited 0.
     - The harness exits non-zero on that result too, and takes a test folder as its argument.
     - ``tests/harness.test`` runs the harness on scratch folders
     - A folder with one passing file exits 0; the same folder with a file that fails to source
       exits 1 and still prints "1 passed, 0 failed"; an empty folder exits 1. The old harness,
       run by hand on the second folder, exits 0
   * - LR3
     - medium
     - The model's op-amp took its gain at 1 Hz and its output resistance as the real part at
       40 kHz, so its loaded DC loop gain read about 58 dB at fast_hot against 34.6 dB from
       ``loop``, and the model's DC gain 2.097 against the transistors' 2.0625.
     - Gain and output resistance both at 1 Hz, with the output resistance falling to its
       in-band value above the gain's pole. The network's node-to-node couplings enter the model
       too, because the corrected loop exposed their share of the -3 dB error (2.9% at fast_hot).
     - Project row ``model_gain`` at every corner; ``model_f3db``
     - Model against transistors on the DC gain 0.02, 0.02 and 0.02%, on the -3 dB frequency
       0.64, 0.86 and 0.68%. The model's loaded loop gain at fast_hot, from its parameters,
       40.1 dB, as ``loop`` reads at 100 Hz in the same CI run
   * - LR4
     - medium
     - WAKE at rest is set by history. On seven of ten tt samples the slicer's drive at rest lies
       inside its hysteresis, and ``rest_power`` read whichever state the solver left.
     - ``rest`` solves the operating point twice, with the slicer's second stage held high and
       then low, releases it, and takes the worse power. A run that does not start in the state
       it was set to leaves the figure unprinted.
     - ``rest_power`` over 10 samples at tt, both states
     - 64.1 to 67.5 uW. Seven samples hold either state, samples 4 and 10 rest low and sample 6
       high from either start. The low state draws 0.19 to 0.26 uW more
   * - LR5
     - medium
     - FILT moves by about 0.55 of the supply through the gain network's divider, and the
       op-amp's own rejection falls above its dominant pole, so supply ripple reaches the slicer
       at about -11.6 dB of the input at 1 kHz and near 0 dB at 30 kHz.
     - Measured and stated in the datasheet with the supply ripple that the channel tolerates.
       Nothing in the circuit is weakened for it. Since the gain network's diode (RV1), FILT
       moves by about 0.31 of the supply.
     - ``psrr`` at every corner with the stretch row ``psrr_1k`` (at least 30 dB at 1 kHz);
       ``make ripple`` outside CI
     - 16.6, 16.6 and 16.6 dB at 1 kHz and +4.3, +1.9 and +6.7 dB at 30 kHz, the stretch row
       listed as unmet. With 20 mV peak-to-peak of ripple (``make ripple``, nominal die): no
       error at 1 kHz or 30 kHz. Largest error-free ripple of the steps run at least 80 mV at
       1 kHz and 20 mV at 30 kHz at every corner
   * - PR1
     - high
     - The trim code was to be read from FILT's -3 dB through an analog test access that no port
       reached. The filter also absorbs its source into R1, so a 1 kohm test source reads the edge
       4.8% high, about one step, and a die 1.4% above nominal R·C would keep code 0 and read
       about 40.3 uV at 85 C.
     - TEST and ATEST ports. With TEST high a transmission gate puts the follower's output, a
       buffered FILT, on ATEST. The code is read there with IN driven through the detector's own
       20 kohm, and the ``trim`` bench models that path and the test bus (10 pF and 1 Mohm).
     - ``trim`` at three corners and at every filter crossing (``make crossings``);
       ``follower_peaking_test``
     - Codes 1, 7 and 0. Trimmed -3 dB 45.79, 47.95 and 53.61 kHz, noise 33.36, 27.80 and
       29.81 uV. ATEST reads the edge about 2% under FILT (43.43 against 44.38 kHz at code 0,
       tt), because the test bus slows the follower, so f_lo is 44.5 kHz as ATEST reads it.
       Follower peaking with the test bus 0, 0 and 0 dB. Crossings in the datasheet
   * - PR2
     - high
     - Switches sized for ss, -40 C, 1.62 V carry 0.1 to 0.3 pF while on. On PLUS (-8.8% a pF)
       or N2 (-4.9%) that breaks the step row or makes code 1 read below code 0, and each gate
       couples its TRIM line into the ladder.
     - R1' and R2 segments at their N1 ends, R3's at its N2 end with a complement-gated dummy
       beside each switch, the fixed capacitance (1.67 pF) counted in C3's correction, switches
       sized from an on-resistance sweep, each TRIM bit through an RC and two inverters on the
       channel's supply, TRIM lines routed off N1, N2, PLUS and MINUS
     - ``trim_steps`` and ``trim_steps_max`` at three corners; the planted fault
       ``trim_bits_exchanged``; ``make switch``
     - Steps 3.02 to 5.29%, 3.08 to 5.47% and 2.86 to 5.08%, every one rising. TRIM-side nets
       couple nothing into PLUS or MINUS and 18 fF into N1 and N2 (extraction). The on-resistance
       is 373 ohm at 0.90 V and 226 ohm at 1.00 V at ss, -40 C, 1.62 V (``make switch``, schematic),
       under a tenth of a unit. The fixed capacitance costs about 6 degrees of phase margin on the
       schematic (design notes)
   * - PR5
     - medium
     - The planned additions were estimated to take CI past the 30 minute aim on 8 cores, and
       every ``ook`` run gets slower as more cells are extracted.
     - Each bench's time and the whole CI's recorded with every change, without easing a bench.
     - ``.ci/run`` on a clean clone; times in ``doc/design_notes.rst``
     - 28 min 0 s and 36 min 59 s for the whole CI in two runs on a clean clone on 8 cores with
       the gain network's diode, of which 24 min 19 s and 32 min 13 s is the channel's ``spec``
       check. The 123 ``ook`` runs take 9573 and 12484 s of run time, against 7719 s before the
       diode, when CI took 23 min 11 s. The first drawing of the trim took CI to 30 min 31 s, and
       its switches were redrawn in wider fingers for it
   * - RV1
     - high
     - Low-passive dice drew 88 to 90 uW at 1.8 V, 27 C.
     - RG's bottom string returns to a diode near 0.58 V.
     - ``rest_power_dice``
     - 65.5, 57.5 and 76.8 uW
   * - RV3
     - high
     - ATEST held at VDD with TEST low leaks into the follower, and WAKE sticks low at fast_hot.
     - Port tables: hold ATEST at VSS or on the bus's 1 Mohm while TEST is low.
     - none
     - Documented only
