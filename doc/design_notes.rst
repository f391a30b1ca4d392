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
   filter edge that moves into the fixed noise band. The op-amp gives 19.6 uV of it at slow_cold:
   its white noise is 21.6 nV/rtHz at tt, against the 14 nV/rtHz of the plan, because the kit's
   channel noise is about 1.7 times 2qI even in weak inversion, so 14 nV/rtHz takes about a
   20 uA tail. Open; see the pending list.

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
   The channel's offset at slow_cold has a sigma of 2.09 mV against 0.41 mV at tt. The slicer's
   second stage has 18 mV of systematic offset at its input at slow_cold with the real bias of
   0.35 uA, where its diode loads leave the pair with little drain voltage. Open; the row is met
   (6.74 mV at 3 sigma) but not the 5 mV design target of the offset budget.
