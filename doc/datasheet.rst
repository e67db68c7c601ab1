Umari read-data receiver: datasheet
===================================

Pre-layout. Every figure names the bench or run that made it and comes from the transistor
schematics unless it says otherwise. Margins are model estimates. Nothing analog is drawn on
this kit, so doubled wire loads stand in for extraction, and the logic's figures come from its
routed layout.

Junction area and perimeter on every transistor, coupled byte routes and the closed-loop
``vtrip`` driver entered the cells after the previous sign-off run. The Lane and Area sections
give figures on the cells with them. The Blocks and Strobe path tables, the trip point and
slice over corners, the doubled-wire sweep, the crossed corners and the Model and offset section
still give the figures of the cells without them, and the design notes (Junction capacitance)
give how far each block moved. Their runs have not been repeated yet.

Operation
---------

The receiver takes one byte: eight DQ pins at 8 Gb/s (UI 125 ps) and a strobe pair that the
DRAM toggles every bit, edge-aligned with the data. Each DQ pin is compared with both strobes.
Comparator A compares the pin with ``strobe_t`` and comparator B with ``strobe_c``, each
through a resistor-loaded NMOS pair with equal arrays, a second pair whose RC-degenerated tails
peak it against the channel's loss, a mirror stage, two inverters, a NAND with the read gate
and a matched delay. The trip current through the strobe low-pass's resistor sets the trip
point, near -50 mV of pin less strobe at code 16. The steering XNOR keeps the connected comparator on the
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

The byte holds the cells below. Figures at tt, ss and ff are from the block characterisation
that the ``model`` and ``lane`` benches run at their corner on the committed cells (steady 4 GHz
strobe, each stage loaded as in the lane, pin edges with the channel's own slope); the
comparator's and ``trip_bias``'s rows are from ``signoff sim signoff/umari.toml lane`` at tt
and ss and ``model`` at ff on its second cut, the others from the earlier runs written into
``tests/cases/blocks_*.json`` by ``benches/receiver.py model``, whose cells did not change.
Currents are from the block benches in ``benches/blocks/`` at tt.

.. list-table::
   :header-rows: 1

   * - Cell (per byte, devices)
     - Figure
     - tt
     - ss
     - ff
   * - ``termination`` (10, 1 PMOS and 2 R)
     - Impedance at the static low, data and strobe (ohm)
     - 49.7, 48.8
     - 67.6, 65.4
     - 38.2, 37.8
   * - ``equaliser`` (8, 16)
     - Gain of pin less filtered strobe at 4 GHz, ``boost`` 0 to 3 (dB)
     - 3.7, 4.9, 6.5, 7.2
     - 4.0, 5.0, 6.5, 7.2
     - 3.2, 4.3, 5.8, 6.6
   * -
     - DC gain, driver level (V), supply current, both drivers
     - 0.999, 0.337, 78 uA
     - 0.999, 0.326, 60 uA
     - 0.999, 0.351, 120 uA
   * - ``comparator`` (16, 96)
     - Trip point at ``tcode`` 16 (mV of pin less strobe)
     - -51.1
     - -45.9
     - -52.1
   * -
     - First-pair gain, strobe low-pass (ps), inertia time constant (ps) and zero ratio
     - 1.53, 72.4, 72.0, 2.0
     - 1.24, 98.3, 27.5, 0.69
     - 1.60, 50.4, 33.8, 1.35
   * -
     - Lone UI after a long run that moves ``out``, rising and falling (mV past the trip point)
     - 0, -4
     - 0, -4
     - 0, 0
   * -
     - Pin to ``out``, rise and fall (ps)
     - 190.2, 178.9
     - 281.0, 266.4
     - 138.2, 131.2
   * -
     - Worst offset of the model bench's draw of 24 (mV)
     - 17.0
     - 17.0
     - 16.9
   * - ``trip_bias`` (1, 59)
     - Trip point at ``tcode`` 0 and 31 (mV)
     - -6.1, -86.8
     - +0.2, -76.1
     - -4.7, -91.8
   * -
     - Least and largest step (mV), monotonic, falling with the code
     - 1.81, 2.95
     - 1.42, 3.05
     - 2.22, 3.08
   * - ``strobe_receiver`` (1, 81)
     - Crossing to ``sl``, rise and fall (ps)
     - 21.2, 21.0
     - 27.2, 25.2
     - 18.9, 19.0
   * -
     - Trim step (mV), current at tt
     - 2.58, 697 uA
     - 2.68
     - 2.84
   * - ``gate_delay`` (1, 99)
     - ``sl`` to ``sl_delayed`` (ps)
     - 26.1
     - 35.2
     - 21.5
   * -
     - Gate at fine code 0, fine step (ps), current at tt
     - 111.1, 58.3 to 65.7, 667 uA
     - 170.8, 90.5 to 102.0
     - 77.5, 37.7 to 43.4
   * - ``deskew`` (8, 44)
     - Delay at codes 0, 16 and 31, rising (ps)
     - 109.8, 153.6, 195.0
     - 149.8, 214.0, 274.3
     - 84.2, 112.9, 139.9
   * -
     - Step (ps), current at tt
     - 2.51 to 3.03, 157 uA
     - 3.87 to 4.31
     - 1.62 to 2.00
   * - ``steering`` (8, 44)
     - Break after ``sl_copy``, transmission gate (ps)
     - 15.5, 2.8
     - 20.0, 4.2
     - 11.9, 2.0
   * - ``demux`` (8, 108)
     - Setup and hold at tt (ps), ``q`` after the edge of bit 4k+3, current at tt
     - 58, 56, 75 ps, 31 uA
     -
     -

The equaliser boosts the pin alone. Each comparator's strobe low-pass capacitor returns to the
equaliser's drive instead of ground, and the drive is an inverted high-pass copy of the pin, so
the comparator sees the pin with 1 + K c s tau / (1 + s tau), tau the strobe low-pass and c
about 0.9, and the strobe as before. Each comparator has its own driver, a self-biased inverter
with shunt feedback, AC-coupled from ``rx``; ``boost`` widens its feedback resistor (K about 0.7
to 1.6). The drive is coupled through capacitors only, so no DC level the comparator sees moves
with the pin or the code, and the equaliser's mismatch cannot reach the trip point. Its figures
are from ``benches/blocks/equaliser.sp``; the model takes the transfer fitted at its own corner
(real and complex zeros and poles, with the DC gain held within 0.2 %). At the crossed corners
code 3 gives 7.4 dB at ss and 0 C and 6.3 dB at ff, 105 C and 0.665 V (``make crossed``).

.. figure:: equaliser.png

   The equaliser's transfer at the four codes at tt, ss and ff, measured and fitted
   (``make equaliser-plot``, block characterisation decks, schematic).

At ss the termination's PMOS is weaker and the resistors 20 % higher, so its impedance rises
to 68 ohm and both swings grow. The trained ``tcode`` takes up the trip point's move with the
corner. A negative lone-UI figure means that the peaking pair moves ``out`` on a pulse that
stops short of the DC trip point.

Strobe path
-----------

Delays from the strobe pair's crossing at the strobe terminations' ``rx``, stage by stage, from
the same characterisation.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - ``strobe_receiver``, crossing to ``sl`` (rise, fall)
     - 21.2, 21.0
     - 27.2, 25.2
     - 18.9, 19.0
   * - ``gate_delay``, ``sl`` to ``sl_delayed``
     - 26.1
     - 35.2
     - 21.5
   * - Byte wire to the victim's deskew input
     - 9.4
     - 13.2
     - 6.3
   * - ``deskew`` at codes 0, 16 and 31 (rising)
     - 109.8, 153.6, 195.0
     - 149.8, 214.0, 274.3
     - 84.2, 112.9, 139.9
   * - Whole path at code 0, ``rx`` to ``sl_copy`` (rise, fall)
     - 165.3, 166.0
     - 223.7, 221.3
     - 130.0, 131.3
   * - Steering XNOR break from ``sl_copy``
     - 15.5
     - 20.0
     - 11.9

The data path is the comparator and the transmission gate onto ``held``. The comparator's
matched delay is eighteen minimum inverters, each loaded with 0.1 fF, so that a single bit after
a long run passes it at ss, which eight stages with 0.5 fF did not behind the second cut's
faster front end (design notes, Comparator second cut).

The ``deskew`` bench gives the steps and the range with the steady strobe, and the narrowest
half-period of a burst's strobe after the static preamble at each stage, at full swing (10 %
and 90 % of ``vdd``), with ``gate_delay`` blanking the first two strobe cycles. From the
``deskew`` bench in the last ``signoff run``:

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss
     - ff
     - ss, doubled wires
   * - Least and largest step, range
     - 2.55, 3.07, 85.1
     - 3.72, 4.29, 122.1
     - 1.63, 2.15, 55.6
     - 2.63, 4.94, 103.0
   * - Strobe pair at ``rx``, first half-period
     - 82.8
     - 66.5
     - 95.2
     - 63.9
   * - ``sl``
     - 80.2
     - 60.4
     - 93.9
     - 56.4
   * - ``sl_delayed`` after the blanking
     - 122.1
     - 113.2
     - 119.9
     - 111.2
   * - ``sl_copy`` at codes 0 and 31
     - 122.1, 121.9
     - 108.8, 102.9
     - 120.6, 120.6
     - 98.7, 84.2

With doubled wires the far end of the byte wire never reaches full swing on the steady strobe
(about 11 % to 87 % of ``vdd``), but the deskew restores it. ``rclk`` is placed against the
demux outputs by the ``rclk`` bench, which drives one bit's deskew and demux at codes 0, 16
and 31 with ``sn`` from a real driver (setup, hold in ps, ``signoff sim signoff/umari.toml rclk``
by hand at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
   * - tt
     - 296.1, 194.0
     - 253.7, 236.3
     - 214.0, 276.1
   * - ss
     - 300.0, 183.5
     - 238.8, 244.6
     - 181.5, 301.9
   * - ff
     - 298.0, 194.6
     - 270.8, 221.5
     - 245.4, 247.1

Trip point and slice over corners
---------------------------------

Every code is trained by the RTL on the model at the corner (see Logic and training). The
trip trainer centres the window of ``tcode`` that passes, and the deskew trainer the window of
each bit's deskew code. Because a single 1 after 0s needs less overdrive than a single 0 after
1s, the centred trip point sits below the middle of the two equal states. On the comparator's
second cut, whose higher codes lower the trip point, the windows are three times wider than
before. The first three rows are from the ``model`` bench at tt and ff in ``.ci/run`` at
38f59c3 and from ``signoff sim`` of the ``lane`` at ss at e041285; the crossed corners below
were run by hand on the first comparator and were not run again (the margins are model
estimates with the assumptions of the Results):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``tcode`` (window)
     - Trim
     - Deskew code
     - Gate cycle / fine
     - Training (us)
     - Margin (ps, estimate)
   * - tt
     - 15 (3 to 25)
     - 17
     - 14
     - 3 / 3
     - 1.96
     - 1.85
   * - ss
     - 24 (12 to 31)
     - 16
     - 14
     - 3 / 2
     - 1.96
     - none, the gap closes under 17.0 mV of offset
   * - ff
     - 11 (1 to 21)
     - 18
     - 16
     - 3 / 3
     - 1.96
     - 1.27
   * - ss, 0 C
     - 9
     - 18
     - 12
     - 3 / 2
     - 1.78
     - none, the gap closes under offset
   * - ff, 105 C, 0.665 V
     - 23
     - 16
     - 18
     - 3 / 3
     - 1.78
     - 0.93
   * - ss, fast passives (0.8, 0.85)
     - 22
     - 17
     - 18
     - 3 / 2
     - 1.78
     - -2.10
   * - ff, slow passives (1.2, 1.15)
     - 12
     - 17
     - 9
     - 3 / 5
     - 1.83
     - 3.60
   * - ss, doubled wires
     - training fails in the gate step (flags 0x21ff)
     -
     -
     -
     -
     -

The crossed corners are from ``make crossed-lane``. Three of them ran with the earlier training
order (trim before the trip code), which failed at ss and 0 C, so that corner was rerun with
the order above. The trained deskew code of an unskewed bit stays within 9 to 18 there. With doubled wires at ss the passing deskew codes fall to 0 to 3
at ``tcode`` 16, so not even the gate step finds a setting (DR12 is not held with doubled
wires).

``make temperature`` trains ``tcode`` at 0 C and runs it at 105 C, and the other way round, at
the tt process. On the previous model the trip point moved by -24.6 and +22.9 mV: ``trip_bias``
carries no temperature slope, so the code must be trained again after the part has warmed
(DR16 is open).

Lane
----

The ``lane`` bench drives one read burst (8 UI static preamble, 8 UI toggling preamble, 128
PRBS7 bits from the all-ones state, 4 UI toggling postamble, 6 UI static postamble) from the
bench DRAM through the 8 dB channel into the byte. DQ1 is the victim and is complete. Its
neighbours DQ0 and DQ2 switch their own seeded patterns through the coupled channel, and the
other five are driven at their pads. The other seven bits keep their terminations, equalisers,
comparator pairs and deskew cells as loads. The bench first runs the block simulations and the
model at its corner, trains every code with the RTL on the model's tables, and drives the
trained ``tcode``, trim, ``boost``, victim's deskew code and gate setting into the lane through
logic drivers. ``trip_bias`` starts from its operating point at that code. The first two
strobe cycles after the gate are blanked, so the victim's demux takes the last 4 preamble bits
and then the data. The bits are read from ``q`` at every ``rclk`` rise after the gate, as the
read FIFO writes them, and the data is taken from the third entry on, as the word builder takes
it. A nibble that ``rclk`` never writes counts four errors. The bench also prints the bits read
at the demux two UI after each update (``demux_errors``) and the ``rclk`` rises against the
nibbles that the strobe copy carries (``rclk_rises``, ``rclk_rises_expected``).

Beside the PRBS7 burst, as a second ngspice run of one thread at the same codes, the lane
carries the model's directed burst: 128 bits that place the worst lone bits and two-UI pulses
of the pattern search, of each value on each parity, with PRBS7 between them and the coupled
neighbours in their worst mode. Its bits are compared one by one, and the lane's gap is the
smaller of the two bursts'.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Codes (``tcode``, deskew, trim, ``boost``, gate cycle / fine), trained on the model
     - 16, 9, 15, 1, 3 / 3
     - 24, 6, 14, 1, 3 / 2
     - 12, 14, 16, 0, 3 / 5
   * - Bit errors in 128 PRBS7 bits, and in the 128-bit directed burst
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``rclk`` rises after the gate, for the burst's 34 nibbles
     - 34
     - 34
     - 34
   * - Time gap at ``held`` on PRBS7 and on the directed burst (ps)
     - 67.8, 71.8
     - 62.8, 76.3
     - 70.2, 65.7
   * - Latest change, earliest departure from the strobe-copy edge on PRBS7 (ps)
     - -29.0, +38.8
     - -9.2, +53.6
     - -36.6, +33.5
   * - Model's gap on the PRBS7 bits, and its error
     - 67.0 ps, 1.1 %
     - 58.5 ps, 6.9 %
     - 67.8 ps, 3.4 %
   * - Sampling margin on PRBS7, model's, and its error
     - 19.0 ps, 20.3 ps, 7.1 %
     - 27.6 ps, 24.5 ps, 11.1 %
     - 18.4 ps, 15.5 ps, 16.1 %
   * - ``vtrip`` ripple at the victim during data (mV)
     - 0.08
     - 0.59
     - 0.01
   * - Narrowest strobe-copy half-period after the gate (ps)
     - 116.7
     - 117.1
     - 120.2
   * - Peak of the gate line at the victim before the logic raises it (mV)
     - 683
     - 566
     - 745
   * - Energy, victim bit and an eighth of the strobe path and ``trip_bias`` (fJ/bit)
     - 70.3
     - 53.4
     - 96.7
   * - CPU seconds, model part and the two lane runs
     - 446, 1046
     - 332, 1025
     - 615, 1099

These runs were made by hand with ``benches/receiver.py lane`` at each corner on the logic with
the 32-bit training bursts and the ``gate_delay`` whose ``rclk`` delay stages reach the rails.
Every transistor carries junction area and perimeter, the byte routes are coupled, ``vtrip``
is driven by its closed loop and both strobe spines carry repeaters. The gate line's peak comes
from the 100 ps supply ramp of the bench, coupled from the spine.

The lane measures its energy on four supplies: the victim's equaliser, the rest of the victim
bit, the strobe path and ``trip_bias``, the last two shared over eight bits. At tt the
equaliser takes 6.8 fJ/bit, the rest of the bit 42.8 fJ/bit, an eighth of the strobe path
20.0 fJ/bit and an eighth of ``trip_bias`` 0.78 fJ/bit, 70.3 fJ/bit in all (11.0, 59.1, 25.6
and 1.10 fJ/bit at ff).

128 bits prove no low error rate, and the simulator's devices are noiseless. The eyes at
``held`` on the PRBS7 burst are in ``doc/eye_held_tt.png`` and ``doc/eye_held_ss.png``, and the
training trace at ss, the RTL on the model, in ``doc/training_ss.png``, each drawn by the
``lane`` bench in the runs above.

Doubled wire loads
------------------

Nothing analog is drawn on this kit, so every estimated wire load (the ``Cw_*`` capacitors in
the cells, the byte-wire RC sections, the strobe-copy wires and the logic drivers' outputs) is
doubled to stand in for extraction. On the landed cells, with the spine repeaters and the
coarse search, the ``lane`` bench at ss with every wire doubled (``.ci/run`` at 3b66be3) trains
on the model with no flag (``tcode`` 20, deskew 8, trim 16, gate 3 / 2) and makes 10 errors in
128 PRBS7 bits. Every strobe-copy edge arrives after the gate, but five pulses in the burst stop
5 to 20 mV short of the full-swing bounds, so the narrowest half-period has no value, and no
time gap is measured. The model's gap over PRBS7 there is 27.2 ps, and its worst offset of
28.6 mV closes it. The sweep below is older: it ran on the cells before junction capacitance,
the second comparator and the repeaters, and ``make wire-sweep`` has not been run since.

``make wire-sweep`` reruns the whole ``lane`` bench at ss
(blocks, model, training on the RTL, transistor lane) with the wires of one block doubled at a
time, the steering first, and then with every wire doubled. When training fails, the lane still
runs, on the codes that the logic holds after the failure, as the part would. The table is from
one run of ``make wire-sweep`` by hand on the committed cells (inputs digest 89b9f36c67), 128
PRBS7 bits a case. The model's margin at ss has no value in any case, because the worst offset
closes its gap even with the wires as estimated, so the model's deterministic gap is given.

.. list-table::
   :header-rows: 1

   * - Wires doubled
     - Training
     - ``tcode``, trim, deskew
     - Errors
     - Gap (ps)
     - Sampling margin (ps)
     - Model's gap (ps)
   * - none
     - passes
     - 18, 18, 14
     - 0
     - 45.2
     - 21.3
     - 37.3
   * - ``steering``
     - fails in the deskew step
     - 16, 17, 16 (held)
     - 3
     - 50.1
     - 23.2
     - 30.0 (held codes)
   * - ``strobe_receiver``
     - passes
     - 18, 18, 13
     - 0
     - 44.9
     - 22.2
     - 37.3
   * - ``gate_delay``
     - passes
     - 18, 18, 13
     - 0
     - 44.9
     - 21.2
     - 37.3
   * - byte wires
     - fails in the gate step
     - 16, 16, 16 (held)
     - 3
     - none
     - none
     - closed
   * - ``deskew``
     - fails in the trip code step
     - 16, 16, 16 (held)
     - 8
     - none
     - none
     - 31.5 (held codes)
   * - ``comparator``
     - fails in the gate step
     - 16, 16, 16 (held)
     - 16
     - none
     - none
     - closed
   * - ``demux``, ``termination``, ``trip_bias``, logic drivers (each alone)
     - passes
     - 18, 18, 14
     - 0
     - 45.2
     - 21.3
     - 37.3
   * - every wire
     - fails in the gate step
     - 16, 16, 16 (held)
     - 17
     - none
     - none
     - closed

"None" means that some change never crossed at ``held``, so no gap could be measured. Four
blocks each break training on their own: the doubled comparator wires add about 41 and 49 ps
to the pin-to-``out`` delay, the byte wires 28 ps to the strobe, and the deskew 47 ps at code
16, while the steering's break moves only 5 ps but removes the deskew window. The strobe
receiver, ``gate_delay``, demux, termination, ``trip_bias`` and logic drivers leave training
and the lane as they were to within a code. ``doc/wire_sweep.png`` draws the table as a margin
scan. The rows at ss with doubled wires (``prbs_wire2x``, ``time_gap_wire2x``,
``margin_wire2x``) are therefore unmet or without a value.

Area
----

The lane bench estimates the active area from the netlists. Every FinFET finger takes
(nfin + 2) fin pitches of 27 nm by two poly pitches of 54 nm, and every designed capacitor
counts as a MOS capacitor at 15 fF/um2 (an ``nmos_lvt`` of ten fins at half the supply, under
the same rule). Estimated wire loads are routing and have no area. The ideal resistors (24 in a
bit, 16 in the strobe path) are left out, because the kit has no resistor device to size them.

.. list-table::
   :header-rows: 1

   * - Part
     - Fins
     - FinFETs (um2)
     - Capacitors (fF, um2)
     - Total (um2)
   * - One bit
     - 1109
     - 5.63
     - 202.1, 13.47
     - 19.10
   * - Strobe path, ``trip_bias`` and the eight spine repeaters
     - 3673
     - 13.03
     - 46.5, 3.10
     - 16.13
   * - ``active_area_um2`` (one bit and the strobe path)
     -
     -
     -
     - 35.23

A byte is then eight bits and one strobe path, about 169 um2. The spine repeaters take 1400 of
the strobe path's fins. From ``benches/area.py``'s ``lane_area`` on the landed netlists
(three ``rclk`` delay stages of 2.6 fF), the function that the ``lane`` bench prints from, and
the same figure that the ``lane`` bench printed by hand at tt.

Crossed corners
---------------

``make crossed-lane`` runs the whole ``lane`` bench (block simulations, model, training on the
RTL, transistor lane) once at each crossed corner, outside CI. Every figure below is from the
transistor lane with 128 PRBS7 bits, except the model's gap and margin. Codes are in the table
of Trip point and slice over corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Gap (ps)
     - Model's gap, its error
     - Narrowest half-period (ps)
     - ``rclk`` setup, hold (ps)
     - Energy (fJ/bit)
   * - ss, 0 C
     - 0
     - 43.3
     - 44.2 ps, 2.1 %
     - 108.7
     - 243.0, 233.3
     - 29.5
   * - ff, 105 C, 0.665 V
     - 0
     - 60.1
     - 57.3 ps, 4.6 %
     - 119.8
     - 264.9, 219.7
     - 37.7
   * - ss, fast passives (0.8, 0.85)
     - 0
     - 51.2
     - 46.5 ps, 9.2 %
     - 112.2
     - 264.9, 212.7
     - 27.1
   * - ff, slow passives (1.2, 1.15)
     - 0
     - 58.6
     - 55.7 ps, 5.1 %
     - 117.2
     - 262.9, 224.7
     - 52.7

Training at ss and 0 C failed twice before the run above: first in the gate step, while the
gate pattern was still judged on the PRBS7 pass table, and then in the strobe trim, which ran
before the trip code and found no even window at ``tcode`` 16. The gate pattern now has a pass
table of its own and the trip code comes first (see the design notes), and the rerun trained
and ran with no error. The model's sampling margin agrees with the lane's within 3.0 to
16.4 % at these corners.

Logic and training
------------------

The logic in ``rtl/`` runs on the 2 GHz host clock ``clk``, except the write side of the read
FIFO, which runs on ``rclk``. A read burst writes one FIFO entry of 32 bits (four from each
demux) on every ``rclk`` rising edge. Because ``gate_delay`` blanks the first two strobe cycles,
the first entry of a burst holds whatever the demux last held, the second is the preamble
nibble and the data begins at the third, which is word 1 of the burst. ``word_builder`` pairs
entries into the 64-bit byte word, restarts its pairing at every first-nibble flag and drops a
leftover entry. One PRBS7 checker a line is loaded with the known starting state at the first
data nibble and counts even and odd errors apart.

Training requests its own bursts and runs seven steps in order. The trip code comes before the
strobe trim, because far from it the even or odd windows that the trim compares can be empty,
and it opens with a coarse search over the trip and deskew codes together, because the pass
region leans and at ss behind the spine repeaters it lies at deskew codes 4 to 13:

.. list-table::
   :header-rows: 1

   * - Step
     - Bursts
     - What is set
   * - Gate
     - about 50, pattern holding each level four bits
     - clk cycle and fine code of the read gate, 2 UI before the passing window's late edge;
       a setting passes when the preamble nibble and the data land in place on a majority
       of lines
   * - Trip code
     - 64 for the coarse search, then 9, PRBS7
     - a grid of trip and deskew codes 2, 6, ... 30 passing on a majority of lines; the middle
       of the trip codes with the longest run of passing deskew codes, and the centre of those
       runs; then ``tcode`` over 4 codes either side at that deskew code, the centre of the
       window passing on a majority of lines
   * - Strobe trim
     - 32 a trial, up to 160, PRBS7
     - the strobe receiver's trim, by successive approximation on the sum over the lines of
       the even window's place less the odd one's: the centres where the code range cuts no
       window, else the edges that it cuts in neither parity; a line with no such edge is left
       out, and the search stops at a trial whose windows meet or are wider than the range
   * - Deskew
     - 32, PRBS7
     - each line's deskew code, the centre of its window (a window cut by code 0 or 31 is
       centred on its visible part, and flagged only when that part is narrower than the
       minimum width)
   * - Boost
     - 4 times 32, directed
     - the equaliser's ``boost``: every code is swept over deskew codes 0 to 31 at the trained
       trip code on one directed burst of 32 data bits (``00111111100100000000110000000110``,
       pulses of both values on both parities after runs of 7 to 8), and the code whose
       narrowest line window is widest is kept (ties to the lower code); no code with a window
       ends training with a flag
   * - Trip code again
     - 9, PRBS7
     - ``tcode`` over 4 codes either side, centred on the window passing on every line
   * - Deskew again
     - 32, PRBS7
     - each line's deskew code at the final trip code, as in the first deskew step

During training the DRAM is in its read-training mode. The trip, trim and deskew bursts carry
32 PRBS7 bits, restarted at every burst from state 0x74 on the even lines and 0x7d on the odd
lines, so that the even lines run two UI ahead of the odd ones in the same sequence and every
line has neighbours that switch unlike itself, much as in a host read. On each line and parity
the 32 bits hold changes of both values after runs of two to four bits and no-change bits of
both values that depart, so every window is bounded on both sides. The gate bursts carry 16
bits of the gate pattern and the boost bursts the 32 directed bits, each the same on every
line. Host reads carry PRBS7 from all ones on every line. The model's pass tables are judged
on exactly the bits, framing and neighbours of each kind of burst.

Training bursts start every 15 ``clk`` cycles, gate bursts every 11. A step that does not
finish within its limit, or a byte with no strobe, ends training with a flag. The model bench
prints each step's time. At ss (``benches/receiver.py lane --corner ss`` by hand) they are
0.27 us for the gate, 0.68 us for the trip code with the coarse search, 1.36 us for the trim,
0.27 us for the deskew, 1.04 us for the boost and 0.39 us for the trip code and deskew again,
4.00 us in all, against the specification's 5 us. At ff the trim search stops at its first
trial, because every window is wider than the deskew range there, and training takes 2.96 us.
The plan's 0.25 us of termination calibration is not built yet.

.. list-table:: Registers (word addresses; read data one cycle late)
   :header-rows: 1

   * - Address
     - Name
     - Fields
   * - 0
     - CONTROL
     - bit 0 train, bit 1 host read, bit 2 clear error counters (all pulses), bit 3 override,
       [13:8] host read nibbles (32)
   * - 1
     - STATUS
     - bit 0 busy, bit 1 done, bit 2 fail, [7:4] step, bit 8 FIFO overflow
   * - 2
     - FLAGS
     - [7:0] lines, [10:8] step (1 gate, 2 strobe trim, 3 trip with the coarse search,
       4 deskew either time, 5 trip again, 7 boost),
       bit 11 no strobe, bit 12 step time-out, bit 13 window, bit 14 overflow
   * - 3
     - CODES
     - codes in use: [4:0] ``tcode``, [12:8] trim, [18:16] gate fine, [23:20] gate cycle,
       [25:24] ``boost``
   * - 4, 5
     - DESKEW_LOW, DESKEW_HIGH
     - deskew codes of lines 0 to 3 and 4 to 7, a byte each
   * - 6, 7, 8
     - OVERRIDE
     - the layouts of 3, 4 and 5, applied while CONTROL bit 3 is set
   * - 9
     - LIMITS
     - [15:0] step limit (4000 cycles), [31:16] strobe limit (1024 cycles)
   * - 10
     - SETTINGS
     - [5:0] read latency (10 cycles), [12:8] deskew minimum width (8 codes)
   * - 11
     - TRAINING_CYCLES
     - ``clk`` cycles of the last training
   * - 12
     - TRIP_FIRST
     - the trip code of the first pass
   * - 16 to 23
     - ERRORS
     - line b: [15:0] even errors, [31:16] odd errors, host bursts only

The ``logic`` bench runs the RTL in Verilator around pass tables that the model writes in its
own run folder from the block parameters in ``tests/cases`` (written by the characterisation
at tt, ss and ff). Run by hand on the logic with the 32-bit training bursts, it passed 292
checks over 24 cases with no failure and one listed miss, and the reset test in Icarus left no
output unknown. The listed miss is ``lone_zeros_ss``, whose byte's own burst starts from PRBS7
state 0x18, which no host read carries. The cases are a normal byte at tt, ss and ff on the
first cut's and on the second cut's parameters, a line
skewed beyond the deskew range (flagged), a window cut by code 31 (not flagged), a gate table
with no valid setting (time-out), a 10 mV strobe offset, one line skewed by 30 ps, a line
shorted low after training, back-to-back bursts, a lost preamble edge, a step time-out and the
code override.

Logic layout
------------

The logic goes through the kit's stock OpenROAD flow (``make flow``) with the constraints in
``flow/constraint.sdc``: ``clk`` and ``rclk`` at 2 GHz with no phase relation, each crossing of
the read FIFO bounded by one period of datapath delay (two for the FIFO entries, which are read
two ``clk`` edges after their pointer), the controller's ports at 30 % of the period and a 5 %
derate. Synthesis maps to the super-low-threshold cells at the slow corner, and the flow
repairs both corners. The ``flow`` bench reads the routed block with one corner loaded at a
time. From the ``flow`` bench by hand (routed layout), on the logic with the 32-bit training
bursts:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack, 5 % derate (ps)
     - 29.4
     - 139.1
   * - Worst hold slack, 5 % derate (ps)
     - 28.3
     - 14.6
   * - Detailed-route violations
     - 0
     -
   * - Placed cell area (um2)
     - 3047
     -

The coarse search added about 108 um2 of cells, and the trip code that the burst scheduler asks
for comes from a register. The run above took 3910 CPU seconds, most of them in detailed
routing. Receiver pins sit on the bottom edge and controller pins on the top, and signals route
on M2 to M7. The routed block of that run is drawn in ``doc/logic_layout.png`` (M3 to M7).

Model and offset
----------------

The model (``model/``) superposes the channel's responses with open-drain drivers and the
lane's terminations, low-passes the strobes as the comparators do, and times every bit's
change crossing and no-change departure against the trip point. The comparator answers an
excursion through a law fitted at the corner to a pulse deck (see the design notes): a clip, one
pole and, for the second cut's peaking pair, a zero, so a short, small excursion does not move
its output and a weak one moves it late. The model
moves the trip point by the worst offset of its own draw of 64 (the ``offset`` bench's seeds at
its corner) for both crossings and departures, on both comparators with the worst signs, and
adds half a trip-code step to it. Besides the PRBS7 burst it times the worst patterns that it
searches: lone bits and two-UI pulses of either value after runs out to the channel's settling
time (14 UI at ss, 15 at tt and ff), on even and odd bits, with the coupled neighbours static,
switching with the victim or against it. The margin is taken at the trained slice: the room from
the latest change to the slice and from the slice to the earliest departure, each less half a
deskew step, and the smaller side less 7.03 ps of jitter at 1e-12 (1 ps rms), 5 ps of residual
skew and half a trim step of strobe-receiver residual.

The equaliser enters the model as a stage between the channel's waveforms and the comparator
law: the transfer fitted at the corner for the boost code in use is applied to the pin at
``rx``, and the strobes pass as before. The model builds the channel's waveforms once and makes
the byte at each of the four codes from them, and it writes the pass tables of every code.

.. list-table:: Model at the trained codes (``model`` bench at ss by ``signoff sim``, the ``lane`` bench's model part at tt and ff, by hand on the cells of 955e05f)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Worst offset of the draw of 64, each comparator with its equaliser (mV)
     - 22.9
     - 28.5
     - 21.6
   * - PRBS7 gap, no offset (ps)
     - 61.0
     - 57.9
     - 65.8
   * - Gap over PRBS7 and the searched patterns, no offset, and after the offset (ps)
     - 55.5, 37.2
     - 46.7, 25.5
     - 56.5, 26.1
   * - Offset that closes the PRBS7 gap (mV)
     - 56.5
     - 53.5
     - 39.9
   * - Change side, departure side at the slice, after the offset (ps)
     - 30.2, 3.1
     - 17.3, 3.4
     - 23.5, -2.1
   * - Margin at an estimated 1e-12 (ps)
     - -10.0
     - -9.65
     - -15.3
   * - ``tcode`` window over PRBS7, over the searched patterns
     - 0 to 31, 0 to 31
     - 5 to 31, 7 to 31
     - 0 to 31, 0 to 31

With the equaliser the window over the searched patterns at ss opens from 8.1 ps (before, at
3b66be3) to 46.7 ps with no offset, and stays open at 25.5 ps after the worst offset, but no
corner has margin yet: the margin row needs about 39 ps after the offset, and at every corner the
departure side is the short one, because the trained slice sits closer to the earliest departure
than the window's centre (the margin at the window's centre is -0.3 ps at ss). The comparator's
offset is what holds the row now. ``doc/bathtub_tt.png`` draws the estimated error rate at tt
against the slice, over PRBS7 and the searched patterns after the worst offset (the ``lane``
bench's model part at tt above).

The ``offset`` bench draws 32 fixed seeds at tt, comparators A and B of a bit at each (64
samples), each comparator with its own drawn equaliser, every unit device with its own 10 mV
sigma threshold shift (``delvtrand``). The figures below are from before the equaliser; the
model's own draw with the equaliser gives 22.9 mV at tt, where the run below gave 23.0 mV. On the
second cut in ``.ci/run`` at 3b66be3: worst 23.0 mV and 8.9 mV sigma, against the
specification's 45 mV and the design target of 12 mV, which is missed (13.8 mV and 5.3 mV sigma
on the first comparator). Its comparators run eight to a deck, four decks at a time. The strobe receiver's untrimmed worst is 31.2 mV of 32
draws, inside its trim, with a worst split of 17.3 mV (11.7 ps) between ``sl`` and ``slb``. The
bench took 605 CPU seconds.

Simulation cost
---------------

Every bench prints the CPU seconds of its own process and of every tool it waited for
(``cpu_s``, and for the ``lane`` bench ``total_cpu_s`` with its model part as
``model_cpu_s``). From the ``.ci/run`` at 3b66be3 on 8 cores:

.. list-table:: CPU seconds per bench run
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - ss, doubled wires
   * - ``lane`` (model part included)
     - 1917
     - 1686
     - 2125
     - 1621
   * - ``model``
     - 907
     - 615
     - 1110
     - 591
   * - ``deskew``
     - 501
     - 488
     - 507
     - 498
   * - ``rclk``
     - 300
     - 296
     - 253
     -
   * - ``offset``
     - 605
     -
     -
     -
   * - ``logic``
     - 139
     -
     -
     -
   * - ``flow``
     - 8449
     -
     -
     -
   * - ``channel``
     - 3
     -
     -
     -

The ``flow`` bench takes about 45 minutes on four cores (``NUM_CORES`` 4), most of it in
detailed routing, and the faults check runs it once more for the layout fault. CI's aim of
30 minutes does not hold: the benches alone take about an hour of wall time on 8 cores, because
each transistor lane is one ngspice thread of 15 to 20 minutes behind about 10 minutes of block
simulations and offset draw, and the faults check adds a whole flow and three more model runs
after them.
