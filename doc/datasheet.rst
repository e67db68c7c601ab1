Umari read-data receiver: datasheet
===================================

Pre-layout. Every figure names the bench that made it and comes from the transistor
schematics unless it says otherwise; margins are model estimates. Block figures are from the block benches in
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
     - Key figures at tt (block bench, or the model bench's characterisation by hand)
   * - ``termination``
     - 10
     - 1 PMOS, 2 R
     - 50 ohm at the pad at the static data level
   * - ``comparator``
     - 16
     - 70
     - Trip point -36.2 mV at ``tcode`` 16, gain 4.1, strobe low-pass 68 ps, pin to ``out``
       151 / 156 ps (rise / fall) on the channel's own edge slope
   * - ``trip_bias``
     - 1
     - 59
     - ``tcode`` 0 to 31 moves the trip point from -80.8 to -0.9 mV, monotonic, in steps of
       1.81 to 2.87 mV, 250 fF on ``vtrip``
   * - ``strobe_receiver``
     - 1
     - 81
     - Trim step 2.58 mV, -41.5 to +38.5 mV, duty 49.7 %, 697 uA, bias from a replica load unit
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

Delays from the strobe pair's crossing at the strobe terminations' ``rx``, stage by stage, at
deskew code 0, from the ``model`` bench's characterisation by hand (steady 4 GHz strobe after
8 UI, each stage loaded as in the lane).

.. list-table::
   :header-rows: 1

   * - Stage
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - ``strobe_receiver``, crossing to ``sl`` (rise, fall)
     - 20.8, 20.5
     - 26.7, 24.7
     - 18.5, 18.6
   * - ``gate_delay``, ``sl`` to ``sl_delayed``
     - 24.0
     - 32.4
     - 19.7
   * - Byte wire to the victim's deskew input
     - 9.4
     - 13.2
     - 6.4
   * - ``deskew`` at codes 0, 16 and 31 (rising)
     - 103.7, 147.2, 188.0
     - 140.8, 204.4, 264.1
     - 80.3, 108.6, 135.2
   * - Whole path at code 0, ``rx`` to ``sl_copy``
     - 157.0
     - 210.1
     - 124.6
   * - Steering XNOR break from ``sl_copy``
     - 15.5
     - 19.9
     - 11.9

The data path is the comparator (pin to ``out``: 151 / 156 ps at tt, 218 / 235 ps at ss,
109 / 112 ps at ff) and the transmission gate (2.8 ps at tt) onto ``held``. Its matched delay
is eight minimum inverters, each loaded with 0.5 fF, so that a single bit after a long run
passes it at ss, which three stages with 1.3 fF did not. The deskew figures are from the
characterisation, not from the sign-off ``deskew`` bench, which is not built yet.

Trip point and slice over corners
---------------------------------

The ``model`` bench trains ``tcode`` so that the trip point sits at the middle of the two equal
states (taken from the model's waveforms with crosstalk), and the deskew code so that the slice
is centred in the gap. By hand, with the landed cells and a draw of 24 comparators at each
corner (the margins are model estimates with the assumptions of the Results):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``tcode``
     - Trip less middle (mV)
     - Deskew code
     - Margin (ps, estimate)
   * - tt
     - 15
     - -0.19
     - 18
     - 0.60
   * - ss
     - 24
     - 0.73
     - 15
     - -0.96
   * - ff
     - 15
     - 0.09
     - 21
     - 6.43
   * - ss, 0 C
     - 12
     - -0.89
     - 14
     - -2.48
   * - ff, 105 C, 0.665 V
     - 25
     - -0.69
     - 19
     - 3.19
   * - ss, fast passives (0.8, 0.85)
     - 28
     - 0.70
     - 21
     - -0.91
   * - ff, slow passives (1.2, 1.15)
     - 12
     - -0.94
     - 12
     - 2.24

``make temperature`` trains ``tcode`` at 0 C and runs it at 105 C, and the other way round, at
the tt process. The trip point moves by -24.6 and +22.9 mV and ends 30.3 and 27.9 mV from the
middle there, far outside the 4 mV asked: ``trip_bias`` carries no temperature slope yet, so
the code must be trained again after the part has warmed (DR16 is open). The crossed corners
ran once outside CI.

The equal states are not the whole story at ss. A single 1 after a run of 0s reaches only about
-12 mV of pin less filtered strobe there, and the transistor comparator needs more overdrive
than the model's trip point leaves it, so the lane loses such bits at ss on the model's codes.

Lane
----

The ``lane`` bench drives one read burst (8 UI static preamble, 8 UI toggling preamble, 128
PRBS7 bits from the all-ones state, 4 UI toggling postamble, 6 UI static postamble) from the
bench DRAM through the 8 dB channel into the byte. DQ1 is the victim and is complete. Its
neighbours DQ0 and DQ2 switch their own seeded patterns through the coupled channel, and the
other five are driven at their pads. The other seven bits keep their terminations, comparator
pairs and deskew cells as loads. The bench first runs the ``model`` bench's block simulations
and model at its corner and takes the model's own centring codes (``tcode``, deskew, trim and
the gate's fine code) until the logic trains them. ``trip_bias`` starts from its operating
point at that code. The demux nibbles are compared with the bits sent at the latency that the
gate sets: nibble k is read at the victim's strobe-copy edge 4k+5 after the gate rises, and
data starts at nibble 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Codes (``tcode``, deskew, trim, gate fine)
     - 15, 18, 16, 4
     - 24, 15, 16, 4
     - 15, 21, 17, 5
   * - Bit errors in 128 PRBS7 bits
     - 0
     - 4
     - 0
   * - Time gap at ``held`` (ps)
     - 56.6
     - not measurable
     - 60.6
   * - Latest change, earliest departure from the strobe-copy edge (ps)
     - -12.9, +43.7
     -
     -
   * - Model's prediction of the gap (ps), and its error
     - 51.1, 9.8 % low
     -
     - 5.6 %
   * - Energy, victim bit and an eighth of the strobe path and ``trip_bias`` (fJ/bit)
     - 37.9
     - 28.9
     - 50.3
   * - CPU seconds of the lane
     - 665
     - 641
     - 675

These are from the ``lane`` bench in the last ``signoff run`` on the landed cells; the latest
change and earliest departure at tt are from the same code run by hand. 128 bits prove no low
error rate, and the simulator's devices are noiseless. At ss no design tried so far carries the
burst on the model's codes: the landed cells made 4 errors and earlier versions 5 to 68, all on
single 1s after 0s that the comparator never answered, while tcode 18 with deskew 15 chosen by
hand gave 0 errors with the same cells. The model's trip point at ss is too high for those bits because the model
has no comparator inertia. At ss with every wire doubled the strobe copy still loses two edges
after the gate (138 of 140), so that run stops.
The eye at ``held`` at tt is in ``doc/eye_held_tt.png``.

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

Training requests its own bursts and runs five steps in order. The trip code comes before the
strobe trim, because far from it the even or odd windows that the trim compares can be empty:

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
     - 32, PRBS7
     - ``tcode``, the centre of the window passing on a majority of lines, every deskew code
       at 16
   * - Strobe trim
     - 160
     - the strobe receiver's trim, so that the even and odd windows share a centre
   * - Deskew
     - 32, PRBS7
     - each line's deskew code, the centre of its window (a window cut by code 0 or 31 is
       centred on its visible part, and flagged only when that part is narrower than the
       minimum width)
   * - Trip code again
     - 9, PRBS7
     - ``tcode`` over 4 codes either side, centred on the window passing on every line

Bursts carry 16 PRBS7 bits and start every 12 ``clk`` cycles. A step that does not finish
within its limit, or a byte with no strobe, ends training with a flag.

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
     - bit 0 busy, bit 1 done, bit 2 fail, [6:4] step, bit 8 FIFO overflow
   * - 2
     - FLAGS
     - [7:0] lines, [10:8] step (1 gate, 2 strobe trim, 3 trip, 4 deskew, 5 trip again),
       bit 11 no strobe, bit 12 step time-out, bit 13 window, bit 14 overflow
   * - 3
     - CODES
     - codes in use: [4:0] ``tcode``, [12:8] trim, [18:16] gate fine, [23:20] gate cycle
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
at tt, ss and ff). By hand it passed 139 checks over 13 cases with no failure, and the reset
test in Icarus left no output unknown. The cases are a normal byte at tt, ss and ff, a line
skewed beyond the deskew range (flagged), a window cut by code 31 (not flagged), a gate table
with no valid setting (time-out), a 10 mV strobe offset, one line skewed by 30 ps, a line
shorted low after training, back-to-back bursts, a lost preamble edge, a step time-out and the
code override.

Model and offset
----------------

The model (``model/``) superposes the channel's edge responses with the lane's terminations,
low-passes the strobes as the comparators do, and times every bit's change crossing and
no-change departure against the trip point with the comparator's delay taken from its block
simulation at the input's own slope. It moves the trip point by the worst offset of its own
draw for both crossings and departures, and adds 5 ps of residual skew, half a trim step of
strobe-receiver residual and 1 ps rms Gaussian jitter. At ss it gives a deterministic gap of
45.1 ps, 24.1 ps after 14.6 mV of offset (1.44 ps per mV) and a margin of -0.96 ps at an
estimated 1e-12, against 7.5 ps asked (``doc/bathtub_ss.png``, ``receiver.py model`` by hand).
The trip point against the window middle over the corners is in ``doc/trip_window.png``.

The ``offset`` bench draws 32 fixed seeds at tt, comparators A and B of a bit at each (64
samples), every unit device with its own 10 mV sigma threshold shift (``delvtrand``). By hand
on the landed cells: worst 13.8 mV, sigma 5.3 mV, against the specification's 45 mV and the
design target of 12 mV, which is missed. The strobe receiver's untrimmed worst is 31.2 mV of 32
draws, inside its trim, with a worst split of 17.3 mV (11.7 ps) between ``sl`` and ``slb``. The
bench took 358 CPU seconds.
