Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic, and the plan was fixed for every finding.
A second reading of the plan and the specification added R1 to R4, all in the logic. No limit
was eased for any of them.

The last column says which test or run covers the case today. A case whose part is not built
yet is also listed in ``signoff/pending``, and the part's rule is written there so that it is
built in.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The worst offset closes the time gap. After the 8 dB channel the two equal states are
       only about 33 mV apart at ``rx``, and a one-device pair at 64 samples reaches 38 to
       45 mV of offset, so no-change bits flip within 20 ps of the latest change.
     - high
     - 70 ps low-pass on each comparator's strobe input, trip point built in between the
       equal states, input and load devices of at least eight separately drawn units, first
       stage gain of 3 or more, design target 12 mV worst; the model moves the trip point for
       crossings and departures alike.
     - Not built yet: the ``offset`` bench and the ``model`` bench's margin row. The
       comparator's units and low-pass are in the schematic.
   * - DR2
     - The strobe receiver's offset moves the rising and falling crossings of ``sl`` in
       opposite directions and splits the even-bit and odd-bit slices by 14 to 21 ps, which one
       deskew code per bit cannot centre.
     - high
     - Unit-device arrays in the strobe receiver, a 5-bit offset trim over about +-40 mV,
       ``strobe_trainer`` before the deskew, residual in the model.
     - Trim built into ``strobe_receiver`` and held at code 16 in the lane. Not built yet:
       the ``offset`` bench's receiver figure, ``strobe_trainer``, the model term.
   * - DR3
     - A single switched-capacitor node driven at 4 GHz cannot swing fully, so the deskew
       range compresses to 35 to 42 ps and the steps fall below 1.5 ps from about code 10,
       while an isolated-edge bench would pass.
     - high
     - At least two cascaded loaded stages share the five bits, each node swings fully within
       a UI at the slow corner, 2.7 ps typical step, bench driven by the steady 4 GHz strobe.
     - Two-stage cell built; its block bench is driven at 4 GHz. Not built yet: the
       ``deskew`` bench at every corner.
   * - DR4
     - The strobe path at code 16 was longer than the middle of the gap, so the slice fell on
       the departure, trained codes ran to 0 and the demux had 16 ps of hold.
     - high
     - A matched delay after each comparator's NAND, the strobe path budgeted stage by stage,
       trained codes within 12 to 20 at the slow corner.
     - The ``lane`` run at typical with code 16 (``gap_ps``, ``latest_change_ps``,
       ``earliest_departure_ps``). Not built yet: trained codes from the ``model`` bench, the
       slow corner with doubled wires.
   * - DR5
     - The deskew window is nearly as wide as the code range, so a bit 4 codes off centre
       touched an end and was flagged by the rule "flag a window that touches an end".
     - medium
     - A window cut by code 0 or 31 is accepted when its visible part reaches a minimum width
       held in a register, and the code is placed half that width inside the visible edge.
     - Not built yet: the logic bench case with a window touching code 31.
   * - DR6
     - The gap cannot be seen at ``held``, because the steering takes a no-change comparator
       off the node before it departs.
     - medium
     - Change crossings are read at ``held``, no-change departures at the connected
       comparator's ``out``, referred to ``held`` by the transmission gate delay measured on
       change edges of the same run.
     - ``lane`` bench ``gap_ps``, and its unit test on waveforms of known answer in both
       orders.
   * - DR7
     - With a static postamble no ``rclk`` edge follows the last nibble, so every burst lost
       its last four bits per pin.
     - medium
     - 4 UI of toggling postamble with DQ high, then at least 4 UI of static postamble in
       which the gate falls; the dividers drop the partial nibble.
     - The ``lane`` run ends with the postamble and compares the last data nibble. Not built
       yet: the logic bench's burst case.
   * - DR8
     - Three full bits, the strobe path and five loaded bits did not fit 15 CPU minutes for
       the lane.
     - medium
     - Only the victim bit is complete; the other seven keep terminations, comparator pairs
       and deskew cells as loads; ``minutes`` set on the lane bench; lane runs first in CI.
     - CPU seconds printed by every ``lane`` run and recorded in the README.
   * - R1
     - Each burst writes an odd number of FIFO entries. A 16-bit burst makes 28 strobe edges
       with the gate high, so ``rclk`` writes 7 entries (the demux's reset contents, two
       preamble nibbles and four data nibbles), and ``word_builder`` pairs the next burst's
       halves across words.
     - high
     - Each FIFO entry carries a first-nibble flag; ``word_builder`` restarts its pairing at
       the flag and drops a leftover entry, and the burst's data entries are defined.
     - Not built yet (logic). Listed in ``signoff/pending``.
   * - R2
     - Gate training can centre the gate in the idle time before the static preamble when an
       offset holds ``sl`` low while the strobes idle equal. The window then runs from 8 UI
       before to 8 UI after the preamble's start, its centre closes the gate 6 UI early and
       the last nibble is lost, while only the first nibbles are checked.
     - high
     - Place the gate a fixed 2 UI before the window's late edge (the first strobe toggle)
       instead of centring it, and require the last nibble as well as the first.
     - Not built yet (logic). Listed in ``signoff/pending``.
   * - R3
     - Gate training needs correct data before strobe trim and deskew have made it correct.
       22 ps of bit skew, 30 mV of receiver offset and 12 mV of comparator offset add to
       about 42 ps against the 35 ps either side of code 16, so every gate setting fails on a
       correctable byte, and one bit beyond the deskew range stops gate training for all eight.
     - high
     - Train the gate on a pattern that holds each level for four bits, check only the middle
       bits of each nibble, and accept a setting on a majority of the DQ lines.
     - Not built yet (logic). Listed in ``signoff/pending``.
   * - R4
     - A self-seeding PRBS checker passes a DQ line shorted low (it seeds with zeros and
       predicts zeros), and mixes even-bit with odd-bit errors, so ``strobe_trainer`` can leave
       the receiver offset uncorrected.
     - high
     - Load each checker with the known PRBS7 starting state at the first data nibble, let it
       run freely, and count even-bit and odd-bit errors apart.
     - Not built yet (logic). Listed in ``signoff/pending``.
