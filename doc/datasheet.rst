Umari read-data receiver: datasheet
===================================

First cut, pre-layout. Every figure names the bench that made it and comes from the transistor
schematics unless it says otherwise. Block figures are from the block benches in
``benches/blocks/`` (run with ``benches/blocksim.tcl``), which drive each cell through real
edges and load it with its next stage. Lane figures are from the ``lane`` bench.

Operation
---------

The receiver takes one byte: eight DQ pins at 8 Gb/s (UI 125 ps) and a strobe pair that the
DRAM toggles every bit, edge-aligned with the data. Each DQ pin is compared with both strobes.
Comparator A compares the pin with ``strobe_t`` and comparator B with ``strobe_c``, each
through a low-gain NMOS pair with a built-in trip point near -40 mV of pin less strobe, a NAND
with the read gate and a matched delay. The steering XNOR keeps the connected comparator on the
held node when the data changes together with the strobe, and swaps to the other comparator
when it does not. The swap instant, the slice, is the per-bit strobe copy ``sl_copy``, which
the deskew places inside the time gap. ``held`` is buffered to ``sn`` and split four ways by
the demux, which hands ``q[3:0]`` to the logic once every four UI.

While the read gate is low both comparator outputs are forced high, ``held`` is high, the
steering has chosen A, and the demux and ``rclk`` dividers are in reset. The gate rises during
the static preamble, so the first strobe edge after it is a rising edge of ``sl`` and bit 0 of
the toggling preamble. Data begins eight bits later.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Level
     - Function
   * - ``dq[7:0]``
     - in
     - 0.70 V high, 0.45 V static low at the pad
     - Read data, terminated to ``vddq`` on chip
   * - ``dqs_t``, ``dqs_c``
     - in
     - 0.70 V high, 0.55 V static low at the pad
     - Forwarded strobe pair, toggles every bit during the burst
   * - ``odt_n``
     - in
     - CMOS
     - Low turns every termination on
   * - ``gate_in``
     - in
     - CMOS, ``clk`` domain
     - Read gate from the logic
   * - ``fine[2:0]``
     - in
     - CMOS, static
     - Fine delay of the read gate, about 62 ps a step at tt
   * - ``trim[4:0]``
     - in
     - CMOS, static
     - Strobe receiver offset trim, code 16 is no added offset
   * - ``code[4:0]``, one set a bit
     - in
     - CMOS, static
     - Per-bit deskew code
   * - ``q[3:0]``, one set a bit
     - out
     - CMOS
     - Four bits, ``q[0]`` first, valid for 4 UI
   * - ``rclk``
     - out
     - CMOS
     - Strobe divided by two, the logic's FIFO write clock, low while the gate is low
   * - ``vdd``, ``vddq``, ``vss``
     - supply
     - 0.70 V +-5 %
     - Receiver supply, termination supply, ground

Signal levels
-------------

The bench DRAM pulls the pins down open-drain (90 ohm data, 180 ohm strobes, 25 ps edges)
against the 50 ohm termination. The comparators sit on ``rx``, behind the 10 ohm protection
resistor.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
     - Source
   * - Static data swing at the pad (mV)
     - 248.1
     - 284.4
     - 218.2
     - ``channel`` bench
   * - Static strobe swing at the pad (mV)
     - 149.0
     - 176.8
     - 127.2
     - ``channel`` bench
   * - Channel loss at 4 GHz (dB)
     - 8.00
     -
     -
     - ``channel`` bench, fixed model
   * - FEXT from each neighbour at 4 GHz (dB)
     - -28.0
     -
     -
     - ``channel`` bench, fixed model

The termination is a 400-fin PMOS (about 20 ohm on) in series with 20 ohm, which halves the
PMOS share of the 50 ohm and keeps both swings near the middle of their windows at tt. At the
slow and hot corner the PMOS is weaker and the swings grow.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Per byte
     - Devices
     - Key figures at tt (block bench)
   * - ``termination``
     - 10
     - 1 PMOS, 2 R
     - 50 ohm at the pad at the static data level
   * - ``comparator``
     - 16
     - 53
     - Trip point -39.7 mV, gain 4.4, pin-to-out 116 / 124 ps (rise / fall), 91 uA
   * - ``strobe_receiver``
     - 1
     - 79
     - Trim step 2.6 mV, range -42 to +39 mV, duty 49.8 %, 673 uA
   * - ``gate_delay``
     - 1
     - 99
     - Gate step 61.9 ps, code 0 delay 149 ps, ``rclk`` on every second rising ``sl``, 667 uA
   * - ``deskew``
     - 8
     - 44
     - Step 2.38 to 3.18 ps, range 84.2 ps, code 16 at 164 ps from the byte wire, 157 uA
   * - ``steering``
     - 8
     - 44
     - Break 12.5 ps, make after break 17 to 25 ps, 24.5 uA
   * - ``demux``
     - 8
     - 108
     - Setup 58 ps, hold 56 ps, ``q`` 75 ps after the edge of bit 4k+3, 31 uA

Strobe path
-----------

Delays from the strobe receiver's input crossing, stage by stage, at deskew code 0, from the
block benches.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - ``strobe_receiver``, inputs to ``sl``
     - 21.8
     - 34.5
     - 18.0
   * - ``gate_delay``, ``sl`` to the far end of the byte wire
     - 36.8
     - 50.7
     - 28.2
   * - ``deskew`` at code 0, from the far end of the byte wire
     - 120.5
     - 167.1
     - 90.9
   * - ``deskew`` step, least and largest
     - 2.38, 3.18
     - 3.38, 4.83
     - 1.47, 2.03
   * - ``deskew`` range, code 0 to 31
     - 84.2
     - 118.6
     - 54.8
   * - Steering XNOR break from ``sl_copy``
     - 12.5
     - 17.1
     - 9.8

The data path is matched to it at tt: comparator to ``out`` is 116 to 124 ps, of which the
four-inverter matched delay is 90 to 96 ps, then the transmission gate (4.3 ps) onto ``held``.
The matched delay was set in the lane so that code 16 puts the slice in the middle of the gap
at tt. The deskew figures come from its block bench, not from the sign-off ``deskew`` bench,
which is not built yet. At ff the least step (1.47 ps) is below the specification's 1.5 ps.

Lane
----

The ``lane`` bench drives one read burst (8 UI static preamble, 8 UI toggling preamble, 128
PRBS7 bits from the all-ones state, 4 UI toggling postamble, 6 UI static postamble) from the
bench DRAM through the 8 dB channel into the byte. DQ1 is the victim and is complete. Its
neighbours DQ0 and DQ2 switch their own seeded patterns through the coupled channel, and the
other five are driven at their pads. The other seven bits keep their terminations, comparator
pairs and deskew cells as loads. Codes are fixed until the logic trains them: deskew code 16,
gate fine code 3 and strobe trim 16. The demux nibbles are compared with the bits sent at the
latency that the gate sets: nibble k is read at the victim's strobe-copy edge 4k+5 after the
gate rises, and data starts at nibble 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bit errors in 128 PRBS7 bits
     - 0
     - 10
     - 0
   * - Time gap at ``held`` (ps)
     - 48.0
     - not measurable
     - 53.6
   * - Latest change, earliest departure from the slice (ps)
     - -22.8, +25.2
     -
     - -21.4, +32.2
   * - Energy, victim bit and an eighth of the strobe path (fJ/bit)
     - 38.4
     - 29.5
     - 50.7
   * - CPU seconds of the run
     - 688 to 792
     - 738 to 766
     - 832 to 833

These are from the transistor schematics in ngspice (``lane`` bench under ``signoff run``, and
``make lane`` for the tt eye). 128 bits prove no low error rate, and the simulator's devices
are noiseless. At ss the codes chosen at tt put the slice outside the gap, which training is
meant to correct.
