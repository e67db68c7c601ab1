Design notes
============

Failures met while building the receiver, each with its cause and the fix. Figures come from
the named bench at the typical corner unless stated.

Channel
-------

Empty fit branch
   One choice of skin-loss poles left a branch with zero weight, and its element values came
   out as NaN. The fit now raises when a weight is not positive, and the poles were moved.

Slow tail and overshoot
   With the loss mostly from skin effect (loss tangent 0.03) the pad reached only 0.89 of a
   step after 7 UI, and the 20 to 40 nH of low-frequency skin inductance overshot the rail by
   11 to 14 mV when a long low run ended. Taking about half of the 8 dB from the dielectric
   gives 0.95 of the step and 3.4 mV of overshoot (``channel`` bench, transient at tt).

Coupling warnings
   The three-line board section made ngspice warn once per section about missing mutual
   inductances between the outer lines. A zero coupling between them removes the warnings.

Comparator
----------

DC sweep through the trip point
   A DC sweep of ``pin`` would not converge through the trip point, where the pair and the
   NAND gain in cascade. The trip point is read from slow up and down transient ramps
   (30 mV/ns) and averaged, because the two differ by about 4.6 mV through the NAND's Miller
   lag.

Weak high with both inputs at the rail
   With ``pin`` and the strobe both at 0.70 V the amplifier sat at 0.41 V, only 12 mV below the
   first NAND's 0.42 V threshold. The NAND's amplifier input now drives a 6-fin PMOS against a
   three-high NMOS stack, a 0.44 V threshold and 36 mV of room.

Offset of eight units a side
   With 8 + 8 input units the offset sigma was 5.3 to 6 mV and the worst of 57 draws 16.8 mV,
   over the 12 mV design target. 10 pin units against 13 strobe units gave 5.0 mV sigma and
   11.3 mV worst in a quick draw of 64 (60 converged; not the ``offset`` bench, which was not
   built then). The landed cell has 10 pin units against 6 strobe units, because the trip
   current now moves the trip point (see Trip point moved by a code), and the ``offset`` bench
   gives 13.8 mV worst on it.

Trip point against temperature
   The trip point moves about -0.25 mV/K: -39.7 mV at tt, -59.4 mV at ss (105 C), -33.7 mV
   at ff. This is open. The trip point is to be set from the model's waveforms at the slow
   corner, and the typical corner will then sit near -27 mV.

Trip point moved by a code
   The trip point is now moved by a byte-level code. ``trip_bias`` turns ``tcode`` into the bias
   ``vtrip``, a PMOS binary DAC into a degenerated replica diode, and every comparator sinks
   eight times the replica current through a 5 kohm resistor in series with its pin input, which
   raises its trip point by about 5 mV per uA. The model bench trains the code at each corner.

A temperature-compensated trip_bias that wandered in the lane
   A second ``trip_bias`` added a PTAT current and an OTA-regulated reference to cancel the
   comparator's -0.3 mV/K. On the model it held the trained code within 0.4 mV from 0 to
   105 C, and the trained ``tcode`` was 16 to 20 at every corner. In the lane it lost 12 bits
   at tt: started from its operating point with ``uic``, its slow internal loop did not come
   back to that point within the burst, and ``vtrip`` wandered from 0.32 to 0.39 V, which moved
   every trip point. Alone, from the same initial conditions, it rang between 0.37 and 0.40 V
   for 20 ns. The first ``trip_bias`` was restored, and the temperature slope is open again.

A lone bit swallowed by the matched delay
   At ss the lane missed every single 1 after a run of 0s (bits 14, 42, 77 of the burst),
   whatever the trip code from 22 to 30. A playback of the lane's own ``rx`` and strobe into one
   comparator showed the amplifier and the NAND answering, but the matched delay's second stage
   reaching only 0.42 V before the pulse ended: three minimum inverters, each loaded with
   1.3 fF, filter anything much shorter than a UI at ss. The matched delay is now eight minimum
   stages with 0.5 fF each. It passes the lone bit in the same playback and is about 20 ps
   longer at tt, which also moves the trained deskew code of an unskewed bit from 8 or 9 up to
   the middle of its range.

Trip bias settling
------------------

``vtrip`` used to sit on 250 fF of decoupling behind the 80 kohm degenerated replica, so it
settled in 35 to 40 ns after a code step while the trainer moves ``tcode`` every 6 ns burst
(design review DR30). The DAC and the replica now set an internal ``vtrip_ref``, and a
two-stage amplifier copies it onto ``vtrip``. The loop compares the source of a second replica,
a diode on ``vtrip`` with its own 80 kohm, with the source of the first one, so the PMOS input
pair works between 0.03 and 0.24 V while ``vtrip`` itself spans 0.22 to 0.50 V over codes and
corners. The 250 fF capacitor is gone and the load is the lane's: 360 um of route, sixteen
comparators and a 10 fF capacitor at every bit. Figures below are from
``benches/blocks/trip_bias_settling.sp`` (transistors) or from operating-point sweeps of the
cell alone, at ss unless stated.

First follower
   A 4-fin NMOS mirror, a 24-fin output stage and 30 fF of Miller capacitance gave 74 degrees
   but a 166 MHz crossover at ss with doubled wires, too slow for a few ns. Its code steps
   below code 16 shrank to 0.76 of the reference's, and code 0 sat 11.5 mV high, because the
   input device that drives the second stage ran out of drain voltage when ``vtrip_ref`` was
   low.

Stacked devices
   Two fins in series in the mirror, the input pair and the output stage raised the loop gain
   from 32 to 37 dB at ss, but the stacks took the headroom that the low codes need and code 0
   ended 158 mV off. Dropped.

Low-Vgs mirror
   A 16-fin mirror with a 96-fin output device at the same current density keeps the input
   pair in saturation down to code 0. The copy's steps stay within 0.9989 and 0.945 of the
   reference's at ss, the top half within 0.2 %. With 15 fF the loop had 64 degrees at ss with
   doubled wires, but a 28-code step still took 4.3 ns, and ``vtrip_ref`` alone took 3.1 to
   3.8 ns. A bit switched off left its unit's drain floating to the rail and the 2.7 Mohm
   degeneration node recovered slowly when the bit came back.

A 36-fin output stage
   More output current with 10 fF brought the crossover to 480 MHz but the 28-code steps still
   took 4 to 4.5 ns, and the output device's density no longer matched the mirror, so code 0
   moved 19.7 mV off. Dropped.

Idle bits steered away
   Every bit now has a second switch that sends its unit current to ``vss`` while the bit is
   off, so the unit never leaves saturation. ``vtrip_ref`` then settles in 1.4 ns after a
   28-code step down. Steering the idle current into ``vtrip`` instead was no faster (3.2 ns)
   and loaded the copy, so ``vss`` it is. This version, with 10 fF of Miller capacitance and a
   1 kohm zero resistor, landed.

The landed cell settles as follows after the step, within 0.5 mV at the far and the near tap,
worst of the two. Steps are 16 to 17, 16 to 20 and 2 to 30 and back.

=========================  =========  =========  =========  =========  =========  =========
Corner, wire_scale         1 up       1 down     4 up       4 down     28 up      28 down
=========================  =========  =========  =========  =========  =========  =========
tt, 1                      1.58 ns    0.85 ns    1.81 ns    1.49 ns    2.95 ns    1.19 ns
tt, 2                      1.99 ns    0.96 ns    2.18 ns    1.75 ns    3.59 ns    1.21 ns
ss, 1                      1.44 ns    1.19 ns    2.55 ns    1.39 ns    3.27 ns    2.04 ns
ss, 2                      2.37 ns    1.38 ns    3.24 ns    1.49 ns    4.77 ns    2.16 ns
ff, 1                      1.12 ns    0.81 ns    1.44 ns    1.12 ns    2.47 ns    1.13 ns
ff, 2                      1.37 ns    0.75 ns    1.60 ns    1.27 ns    2.80 ns    1.27 ns
=========================  =========  =========  =========  =========  =========  =========

The loop is broken at the second replica's source, at code 16.

=========================  ===============  ===============  ===============  ===============
Corner, wire_scale         Loop gain        Crossover        Phase margin     Cell current
=========================  ===============  ===============  ===============  ===============
tt, 1                      44.7 dB          873 MHz          55.7 deg         70.7 uA
tt, 2                      44.7 dB          751 MHz          54.0 deg
ss, 1                      39.9 dB          488 MHz          59.4 deg         58.8 uA
ss, 2                      39.9 dB          422 MHz          57.1 deg
ff, 1                      45.5 dB          1420 MHz         54.3 deg         94.2 uA
ff, 2                      45.5 dB          1222 MHz         53.2 deg
=========================  ===============  ===============  ===============  ===============

The 3 ns aim is met at tt and ff with wire_scale 1 and missed on the 28-code rise at ss
(3.27 ns) and with doubled wires. With the old two-cycle lead ``tcode`` changed only 1 ns
before the gate, which no corner settles within. The logic bench therefore judges a burst whose
gate opens less than 4.8 ns (the worst ss figure above, rounded up) after a ``tcode`` change at
the code before the change, and the burst scheduler applies a code that moves ``tcode`` 5 ns
ahead of the gate, waiting that much longer behind the burst before it. Training takes 1.96 us
at tt and ss and 2.00 us at ff in the logic bench, against 1.78 to 1.83 us before.

The trip points per code come from the block characterisation (``benches/characterise.py``),
which runs a lone ``trip_bias`` to its operating point at every code, and from its check of
code 16 through a real ``trip_bias`` and route. That check needed a ``.nodeset`` on the route at
the lone cell's level, because without it the operating point of the amplifier and the
comparator failed at tt.

==========  ================  ==================  ==================  ====================
Corner      Largest step      Reach above 16      Reach below 16      Real-bias error
==========  ================  ==================  ==================  ====================
tt          2.90 mV           35.21 mV            44.17 mV            -0.007 mV
ss          2.98 mV           29.77 mV            45.19 mV            0.0004 mV
ff          2.97 mV           38.89 mV            45.68 mV            0.035 mV
==========  ================  ==================  ==================  ====================

The codes stay monotonic at every corner. The landed cell, characterised the same way at tt,
gave 2.88 mV, 35.32 mV and 44.54 mV, so the copy costs 0.02 mV on the largest step and 0.1 to
0.4 mV of reach at tt, while ss is better than the landed 3.12 mV and 29.6 mV. The remaining
loss is the copy's finite loop gain, which compresses the low codes most. The trip bench ``benches/blocks/trip_bias.sp``
centres its windows on the typical trip points, so at ss every output had switched before
its ramp began (run by hand). Its wait before the ramps is now 20 ns instead of 80 ns, and at
ss ``vtrip`` had reached its operating-point level by then at every code.

Strobe receiver
---------------

Trim not monotonic
   Trimming one side only (code times a unit against a fixed 16 units) moved the first stage's
   common mode by about 60 mV and reversed the step between codes 15 and 16. Every bit now
   steers its current between the two sides, so the total stays constant, plus one fixed unit.

Uneven step at mid code
   Steps of 1.5 and 3.2 mV either side of code 16 came from unequal current density in the
   steering switches. The switches are now 1, 1, 1, 2 and 4 fins.

Slow restore
   Two inverters after the mirror amplifiers gave 27 to 30 ps. One larger inverter straight
   from each amplifier gives 21.6 ps, and a 6p/11n ratio brings the sl/slb skew from 3.6 to
   0.9 ps.

Split of sl and slb under mismatch
   A quick draw of 24 seeds (not the ``offset`` bench) gave an untrimmed offset of 8.5 mV
   sigma, well inside the trim, but a split of 8.3 mV sigma (about 6 ps) between the ``sl`` and
   ``slb`` trip points, from the single-device mirror amplifiers, which the trim cannot
   remove. The deskew takes ``sl_delayed`` alone, so only ``rclk`` and the dummy route see
   ``slb``. This is open until the offset bench runs.

Stuck at the slow corner with fast passives
   Run at ss with ``res_scale`` 0.8 and ``cap_scale`` 0.85 (a crossed corner), ``sl`` moved only
   between 0.01 and 0.31 V on the block bench's 4 GHz strobe. The 15k bias resistor gave about
   25 % more tail current while the gate-grounded PMOS loads were at their weakest, so the first
   stage sat at 0.255 V with a gain of 0.33. The tail, OTA and trim currents are now mirrored
   from a replica of one load unit into a 2-fin NMOS diode, so the first stage's common mode is
   set by ratio (0.43 to 0.48 V at the seven corners) and ``sl`` swings fully at each of them.

Lopsided trim with slow passives
   At ff with ``res_scale`` 1.2 and ``cap_scale`` 1.15 the trim reached only -35.6 and
   +25.5 mV at codes 0 and 31, because the trim's own 75k resistor set its step and the first
   stage sat at 0.574 V. The trim reference is now a second replica unit into a 12-fin diode,
   and the trim covers -44.7 to +41.8 mV there, and at least 33 mV either side of code 16 at
   every corner.

Gate delay
----------

Fine span at the fast corner
   The eight fine steps are 62 ps at tt but 40.5 ps at ff, so they cover 284 ps of the 500 ps
   cycle there. The gate trainer must step whole ``clk`` cycles as well as fine codes.

First preamble edge lost with doubled wires
   At ss with every wire doubled the lane counted 138 of 140 strobe-copy edges. The channel's
   baseline wander makes the first strobe pulse after the static preamble short (76 ps at
   ``rx``), the strobe receiver and ``gate_delay`` pass it at full swing (70 and 67 ps), but the
   far end of the byte wire reaches only 0.43 V and the deskew swallows the pulse. With doubled
   wires that far end never reaches full swing even on the steady strobe (0.08 to 0.58 V), so
   no cell after the wire can mend it. ``gate_delay`` now holds ``sl_delayed`` low for the first
   two strobe cycles after the gate rises and then raises it before the strobe's third rising
   edge, so the first pulse on the wire is about a strobe period wide (150 ps at ss with
   doubled wires). Every demux and the ``rclk`` divider then start two strobe cycles into the
   toggling preamble on the same edge for every deskew code, and the data begins 4 strobe-copy
   edges after the gate. By hand at ss with doubled wires (tcode 18, deskew 15) every edge
   arrived and the narrowest strobe-copy half-period was 97.9 ps at full swing. The gate must
   now reach ``gate_delay`` before the strobe's first rising edge at ``sl``, and the model's
   gate table and the gate trainer follow that window.

rclk too close to q
   ``rclk`` rose 60.5 ps before the next change of ``q`` at tt and code 16 in the first cut, and
   with the blanking in place its hold side spread from 0.5 to 207 ps over corners and codes,
   more than a 500 ps window with 150 ps on each side can hold. The divider now leaves reset
   one strobe cycle after the strobe copy starts, and a weak inverter into 7.5 fF adds about
   95 ps at tt, 147 ps at ss and 59 ps at ff, which grows with the corner as the ``q`` path
   does. The ``rclk`` bench gives at least 164.2 ps on both sides over codes 0, 16 and 31 at tt,
   ss and ff. With doubled wires at ss the setup side falls to 133 ps at code 15, because
   ``q`` crosses the byte wire and ``rclk`` does not.

rclk setup lost to junction capacitance
   With junctions the demux's ``q`` and the deskew's slow codes came later, and the ``rclk``
   bench at ss gave 124.4 ps of setup at code 31 against 241.3 ps of hold at code 0. ``rclk``
   had to move about 58 ps later at ss. ``Crclk_slow`` went from 7.5 to 12 fF, which gave
   167.4 and 190.8 ps at ss (about 9.5 ps per fF), and then to 13 fF, which gives 228.6 and
   180.0 ps at tt, 175.6 and 176.6 ps at ss, and 264.5 and 175.3 ps at ff (``signoff sim signoff/umari.toml rclk``, by
   corner, transistors).

rclk placed again behind the spine repeaters
   The repeaters bring ``q`` about 26 ps later at ss, and the ``rclk`` bench there gave 145.9 ps
   of setup against 205.6 ps of hold (in the ``.ci/run`` at ef13c33, stopped before its faults
   check for this). ``Crclk_slow`` went from 13 to 16 fF, which gives 225.0 and 182.4 ps at tt,
   168.7 and 175.7 ps at ss, and 263.9 and 175.8 ps at ff; 17 fF gave 176.2 and 157.4 ps at ss
   (``signoff sim signoff/umari.toml rclk`` on copies, transistors).

rclk rises lost at the slow corner
   ``rclk`` was delayed by a one-fin inverter into ``Crclk_slow`` of 16 fF. At ss its slew was
   longer than the 250 ps half-period of the divider, so from its reset level the node peaked at
   only 0.29, 0.36 and 0.38 V on the first pulses, and ``rclk`` made its first rise two divider
   cycles late (one late at ss and 0 C). The FIFO then took every burst one word early, and the
   lane read at ``rclk`` made 66 errors in 128 PRBS7 bits at ss, though the demux itself read
   none. The lane bench had read the demux at strobe-copy edges and never at ``rclk``. The delay
   is now three weak inverters into 2.6 fF each, each followed by a restoring inverter. Every
   node reaches the rails on every pulse (10 to 90 % in about 120 ps at ss), and ``rclk`` rises
   on the divider's first cycle at tt, ss, ff, ss at 0 C and ss at 0.735 V
   (``benches/blocks/gate_delay.sp`` by hand). The ``rclk`` bench gives at least 181.5 ps of
   setup and 183.5 ps of hold over codes 0, 16 and 31 at tt, ss and ff.

Fine-code bench stalled
   The characterisation's gate deck stopped with "timestep too small" once the blanking
   latches were in ``gate_delay``. A 1 ps step limit in that deck mends it.

Strobe path
-----------

Byte routes without coupling
   The byte routes had no coupling capacitance, and ``vtrip``, a high-impedance bias, ran beside
   the full-swing ``sl``, ``slb`` and ``gate``. We now describe all six routes with one coupled
   section, ``byte_bundle``, used by the lane deck and by every bench that copies the routes.
   The tracks are placed in this order across the byte:

   .. list-table::
      :header-rows: 1

      * - Track
        - Neighbours
      * - supply
        -
      * - ``strobe_t``
        - supply, ``strobe_c``
      * - ``strobe_c``
        - ``strobe_t``, ``gate``
      * - ``gate``
        - ``strobe_c``, ``sl``
      * - ``sl``
        - ``gate``, ``slb``
      * - ``slb``
        - ``sl``, supply
      * - supply
        -
      * - ``vtrip``
        - supply on both sides
      * - supply
        -

   Each route keeps the byte wire's 3 ohm/um and 0.2 fF/um. A four-track M7 wire has about half
   its capacitance to the layers above and below, so 0.1 fF/um goes to ground and 0.05 fF/um to
   each neighbour. This is the figure behind the 18 fF that the design review estimated from
   ``vtrip`` to its switching neighbours over 360 um. Every part scales with ``wire_scale`` and
   ``cap_scale``, and a supply neighbour counts as ground. The static ``gate`` keeps the
   full-swing spine away from the strobe pair, and ``sl`` beside its own complement sees the
   same load as ``slb``. Note that the pair couples in opposite phase, so each spine sees about
   0.25 fF/um while it toggles. ``vtrip`` has no signal neighbour at all and is decoupled by
   10 fF at each bit. In the lane at tt (``signoff sim signoff/umari.toml lane --corner tt`` at
   commit 87827a1, transistors) ``vtrip`` at the victim's comparators moved 0.93 mV peak to peak
   during the data, and the lane made 0 errors in 128 bits with a time gap of 52.1 ps and a
   narrowest strobe-copy half-period of 114.5 ps. The model's margin at tt had no value in that
   run, because the worst offset of 13.8 mV closes its gap. The last sign-off figure (1.94 ps)
   came before both the junction geometry and the coupling, and the two have not been run apart.
   With the closed-loop ``vtrip`` driver of ``trip_bias`` as well, the same run gave 0.14 mV at
   tt, 0.41 mV at ss and 0.11 mV at ff (``signoff sim`` at each corner on the landed cells).

Spine too slow for doubled wires
   With doubled wires at ss the far end of the ``sl_delayed`` spine swung only 11 to 87 % on the
   steady strobe, because ``gate_delay`` drives 180 um of spine on each side in one piece. The
   repeaters below are landed. A first trial behind the first comparator was not landed,
   because the ss lane behind them lost its training (see Training lost at ss behind the
   repeaters), and the coarse search of the training logic now finds the region there (see
   Repeaters landed with the coarse search). Each
   spine (``sl`` and its dummy ``slb``) had non-inverting repeaters at taps 3 and 1 on the
   left and at taps 6 and 8 on the right, so the pieces are 60 um from ``gate_delay`` to the
   first repeater, 80 um to the second and 40 um to the end. The bit at a repeater's tap hangs
   on its output. The bits at taps 3, 2, 6 and 7 are behind one repeater and the outer four
   behind two, and their deskew codes take that skew. The victim at tap 1 is behind two, and
   that delay is part of the strobe path that the characterisation measures and the training
   centres. Both spines carry the same repeaters, so they stay matched. We sized the repeater on
   a 60 ps pulse of each sign at ss with doubled wires (the spine deck of the ``deskew`` bench,
   by hand, transistors): a 32/24-fin output stage reached only 84 % and 22 % of ``vdd`` at its
   own output, 64/48 fins left tap 2 at 10.5 %, and 80/60 fins behind a 20/15-fin input stage
   gives full swing at every deskew input.

   .. list-table::
      :header-rows: 1

      * - Run (``deskew`` bench, transistors)
        - Lowest pulse peak
        - Highest pulse trough
        - Narrowest ``sl_copy`` half-period
      * - ss, ``signoff sim signoff/umari.toml deskew --corner ss``
        - 101.5 %
        - -0.4 %
        - 102.5 ps
      * - ss with doubled wires, ``benches/deskew.py --corner ss --wire-scale 2``
        - 93.4 % (``slb`` at tap 2)
        - 6.4 % (``sl`` at tap 2)
        - 100.4 ps

   The narrowest half-period with doubled wires was 84.2 ps before the repeaters. The row run
   of the doubled-wire case under ``signoff sim`` stopped in the step deck (next note), so its
   figures come from the run by hand with ``wire_scale`` 2, which sets the same corner.

Step deck not settled with doubled wires
   At ss with doubled wires the step deck of the ``deskew`` bench stopped because ``sl_copy`` at
   code 24 sat at 0.075 V when the strobe started. The deck carries no byte route, so the spine
   is not the cause. Its slow codes come down from the power-up only after about 400 ps, so the
   steady strobe now starts at 500 ps. This change is landed.

Power-up pulse through the repeaters
   The repeaters restore the glitch that ``gate_delay`` makes during the supply ramp (0.36 V at
   the spine's start at ss) to a full pulse, which the deskew passes until about 350 ps. The
   characterisation's strobe-path deck checked ``sl_copy`` at 250 ps, found 0.174 V and stopped
   the ``lane`` bench at ss. The strobe-path decks now start their stimulus at 400 ps. In the
   lane the gate holds everything in reset for the first 0.8 ns, so the pulse reaches nothing.
   Without the repeaters the model bench at ss with doubled wires stopped on the same check
   (``sl_copy`` at 0.073 V at 250 ps), so the 400 ps start is landed as well.

Blanking kept
   ``gate_delay`` still blanks the first two strobe cycles after the gate and widens the first
   pulse. With the repeaters the spine no longer needs it, since even the first narrowed pulse
   arrives at full swing. The model's gate table, the gate trainer and the ``lane``, ``deskew``
   and ``rclk`` benches all count the data from the third strobe cycle, and cutting the blanking
   back means changing them together and training again at every corner, which was not done
   here. Until then the hazards of the blanking stand: a gate that reaches ``gate_delay`` after
   the first rising edge of ``sl`` shifts the burst by two bits, and a runt counted by the hold
   counter moves the blanking by a cycle.

Training lost at ss behind the repeaters
   In the lane at ss (``signoff sim signoff/umari.toml lane --corner ss`` on that copy)
   training on the model failed at the gate step (flags 0x21ff), and the lane ran on the codes
   the logic holds (``tcode`` 16, deskew 16, trim 16, gate cycle 3 and fine 3). It made 14 errors
   in 128 bits, and no time gap could be read because the change of bit 47 had no ``held``
   crossing. The narrowest strobe-copy half-period was 108.6 ps, ``vtrip`` moved 0.79 mV during
   the data, and ``rclk`` had 150.3 ps of setup and 319.9 ps of hold. The characterisation in
   that run puts the spine from ``gate_delay`` to the victim's deskew at 42.6 ps, against
   13.2 ps before the coupling and the repeaters, and the whole path at code 0 at 284 ps against
   223.7 ps (the junction geometry adds to the deskew as well). The data path did not grow with
   it, so the deskew cannot bring the slice early enough. This is open. The likely fix is to take
   the repeaters' delay back out of the strobe path, for example by shortening the driver chain
   of ``gate_delay``, which now drives only 60 um of spine on each side, or by inverting
   repeaters that cross ``sl`` and ``slb`` so that each costs one stage.

Read gate one fine step late
   On the same held codes with the gate fine code at 4 instead of 3 (``benches/lane.py --corner
   ss`` by hand, transistors) the strobe copy made 134 of its 136 edges after the gate and the
   bench stopped, so no bit was compared. At ss a fine step is about 120 ps (fine 3 at 525 ps
   and fine 4 at 648 ps from ``gate_in``), and the later gate reached ``gate_delay`` after the
   first rising edge of ``sl``, so the blanking took one more cycle. This is the hazard of the
   kept blanking above, and it stays open until the blanking is cut back.

Repeaters landed with the coarse search
   On the second comparator the repeaters put the strobe path at code 0 at 284 ps at ss (byte
   wire 42.6 ps) and 373 ps with doubled wires (byte wire 70.4 ps), against the comparator's
   281 and 266 ps. The pass region at ss then lies at deskew codes 4 to 13, so the first trip
   sweep at deskew 16 found nothing and training stopped in the trip step (flags 0x23ff, and
   0x21ff in the gate step with doubled wires). On the codes the logic then held (``tcode``
   16, deskew 16) the ss lane made 0 errors with a gap of 65.7 ps. With the coarse search ahead
   of the first trip sweep, training on the model succeeds at every corner, doubled wires at
   ss included, and the cells with the repeaters are landed. Lane figures on the trained codes
   (``signoff sim signoff/umari.toml lane --corner ss -j 2`` and ``benches/receiver.py lane``
   at tt and ff, by hand, transistors):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Trained codes (tcode, deskew, trim, gate)
        - Errors in 128
        - Lane gap
        - Agreement gap / margin
      * - ss
        - 20, 8, 17, 3/2
        - 1 (bit 0)
        - 43.7 ps
        - 15.1 % / 61.5 %
      * - ss, doubled wires
        - 20, 8, 16, 3/2
        - 10
        - none
        - none
      * - tt
        - 14, 9, 16, 3/3
        - 0
        - 54.6 ps
        - 4.1 % / 1.0 %
      * - ff
        - 14, 15, 15, 3/5
        - 0
        - 45.3 ps
        - 12.1 % / 14.2 %

   At ss the lane is good at deskew 16 but the model centres the slice at 8: the model's
   margin there is 17.0 ps against the lane's 10.5 ps, so the model's picture of the strobe
   path behind the repeaters is about 8 deskew codes late, which is open. With doubled wires
   every strobe-copy edge arrives after the gate, but five pulses in the burst stop 5 to 20 mV
   short of the full-swing bounds (``min_half_period_ps`` 0) and the lane makes 10 errors. The
   gate line at the victim rises to 576 mV at ss (464 mV with doubled wires) during the
   supply ramp, coupled from the spine that the repeaters restore to full swing, and the lane
   now looks for the read gate only after the logic raises it and prints that peak
   (``gate_before_rise_peak_mv``; 685 mV at tt and 745 mV at ff). The bench ramps the supplies
   in 100 ps, far faster than a chip powers up, and the lane trains and receives after it at
   every corner, but the peak is large and is recorded here. Energy at tt is 63.4 fJ/bit (59.4
   before the repeaters) and 85.5 fJ/bit at ff. The ``deskew`` bench with the repeaters
   (``signoff sim signoff/umari.toml deskew``, every corner) meets its rows: least step
   1.51 ps at ff, largest 4.27 ps at ss, range at least 52.9 ps, narrowest first half-period
   102.7 ps at ss and 102.6 ps at ss with doubled wires. The blanking in ``gate_delay`` stays
   for the reason above.

Short low half-periods with doubled wires
   With the equaliser, the lane at ss with doubled wires trained trim 10, and the strobe copy's
   low half-periods in the burst came out at 96 to 98 ps. Twenty-one of them bottomed out at 66.5
   to 67.9 mV, just above 10 % of ``vdd``, so ``min_half_period_ps`` read 0
   (``benches/receiver.py lane --corner ss --wire-scale 2`` by hand, transistors). The ``deskew``
   bench with doubled wires passed, since it runs the strobe receiver at trim 16, where the two
   half-periods are near equal. ``sl_copy`` falls through the pass gate's
   single-fin NMOS, which with junction capacitance and doubled wires was too slow for a 97 ps
   pulse. The NMOS now has two fins. The same run then gives a narrowest half-period of 107.2 ps
   at full swing (codes boost 1, tcode 21, deskew 6, trim 11) and 13 errors in 128 PRBS7 bits
   with 6 in the directed burst, against 20 and 14 before. The larger junction at ``x`` took the
   least deskew step at ff to 1.499 ps (``signoff sim signoff/umari.toml deskew --corner ff``),
   so the two code0 capacitors went from 0.2789 to 0.2880 fF, which gives 1.562 ps there.

Steering
--------

Control made too early
   The first controls were stacked XOR gates driving the transmission gates directly. The wire
   capacitance on each stack node dumped charge into the control and made the gate 4 to 8 ps
   after the edge. The controls are now ``sn``-selected transmission-gate muxes followed by
   ratioed inverters, with the weak stack on the output side.

Late half of a transmission gate
   The inverter for the complementary control broke one half of each gate 7 ps late, depending
   on the data. An always-on pass gate matched to that inverter now carries the true control.

Slow sn
   The ``sn`` buffer carried the demux load and the mux selects, so ``held`` to ``sn`` took 20
   to 37 ps and the XOR glitched on changes. A separate local copy of ``sn`` now drives the
   selects.

Float on change bits
   On a change ``sn`` reaches the controls about 17 ps before the strobe copy, breaks the
   connected gate, and only the slow make after the edge reconnects it, so ``held`` floats for
   36.6 ps on change bits at tt (12.7 mV droop) against 25 ps on no-change bits. This is the
   early change that the slice is built on and ``held`` is already at its new rail, so it was
   kept. The budget's 25 ps is met on no-change bits only.

Junction load at the slow corner
   With junctions the cell fails its block bench at ss (break 256 ps after ``sn``, 666 mV on
   ``held``). The waveforms of ``build/blocksim/steering_ss`` show two causes. First, the
   starved make is far slower than its 53 ps crossing suggests. Every node of the four-PMOS and
   five-NMOS stacks now carries two drain junctions (about 0.04 fF each at ss) beside its
   0.15 fF wire, so ``on_a`` and ``off_b`` creep to the rail over most of a UI and the gate just
   made conducts weakly. ``held`` then follows the comparator 32 ps late instead of 13 ps.
   Second, even with a quick make the change path loses its race with the strobe. The
   comparator flips 35 ps before the edge, ``held`` crosses 6 ps later, but ``snb`` and
   ``sn_local`` take another 22 ps, so the selects reach the muxes only 6 ps ahead of
   ``sl_copy``. The rising mux output waits for the later select while its early NMOS passes
   the high level weakly, so ``differ`` peaks at 0.3 V and the connected gate never breaks.
   On a change that is harmless for the data, but the bench then measures the next event and
   reports the long break and the large swing. Before junctions the same race was won narrowly
   at ss (break 9.2 ps after ``sn``).

   Attempts, run on copies of the cell under ``build/debug/runs`` (transistors, not the
   committed schematic), with figures as break / float on no change / droop:

   .. list-table::
      :header-rows: 1

      * - Change
        - tt
        - ss
      * - As landed
        - 17.4 ps / 34.7 ps / 18.1 mV
        - 24.3 ps / 53.1 ps / 666 mV
      * - Stacks of two PMOS and two NMOS
        - 17.2 ps / 9.5 ps / 11.0 mV
        - 24.1 ps / 14.3 ps / 668 mV
      * - Stacks of three, break devices 4 and 5 fins, light select inverter, ``Cheld`` 0.2 fF
        - not run
        - 21.6 ps / 33.1 ps / 662 mV
      * - Stacks of two and a light select inverter from ``held`` beside ``snb``
        - 17.2 ps / 9.5 ps / 14.2 mV
        - 24.1 ps / 14.3 ps / 667 mV
      * - Stacks of two and ``held`` itself as the true select
        - 17.2 ps / 9.5 ps / 82.9 mV
        - 24.2 ps / 14.3 ps / 87.6 mV
      * - Selects matched with a pass gate, one or two stages from ``held``
        - fails (about 710 mV) in three of four sizings
        - fails (about 675 mV)

   Shorter stacks mend the make at both corners but make it faster than the 15 ps floor of the
   budget. With ``held`` as a select the break comes 4 to 8 ps after ``sn``, before ``held``
   has settled, so the droop reaches 83 to 99 mV. The break on no change stays at 16 to 17 ps
   at tt whatever the break devices, because ``sl``/``slb`` take 5 ps and the muxes 4 ps of
   it. No change tried meets the ss bench, so the cell is left as landed. The open fix is a
   select path that arrives between ``held`` settling and the strobe edge at ss, about an 11 ps
   window, together with a faster ``sl``/``slb`` stage for the break.

   The landed cell at ff (``build/blocksim/steering_ff``) gives a break of 13.2 ps, 23.8 ps
   float on no change and 10.9 mV droop. Its least make after break prints as -237 ps, so on
   one edge the bench pairs a make with an earlier break, which was not looked into.

Select path ahead of the strobe
   A later round of copies of the cell (block bench outside the project, transistors) looked
   for the select path that the previous paragraph asks for. Stacks of three PMOS and four NMOS,
   no ``Cheld``, a 7/6-fin ``snb`` and a 5/4-fin ``sn_local`` win the race at ss, and replacing
   the starved stacks by a make that waits for a two-inverter delay of ``same`` and ``differ``
   (a NOR for ``on_x``, a NAND for ``off_x``) keeps the make in its budget. That cell passes the
   block bench at all three corners (break / float on no change / droop: 17.1 ps / 22.3 ps /
   10.8 mV at tt, 23.8 ps / 32.3 ps / 20.1 mV at ss, 12.9 ps / 16.5 ps / 14.2 mV at ff) and
   still passes at ss with ``vdd`` at 0.64 V. Its earlier select breaks the connected gate
   sooner on a change, so ``held`` floats for 45.3 ps on change bits at tt against 34.7 ps, and
   at ss the bench again pairs a make with an earlier break (-221 ps) on an early-data bit. It
   was not landed, because the lane was not run with it. Seventeen other variants were run
   (keepers, ``held`` as the select, the strobe as the mux select, grids over ``Cheld`` and the
   select inverters); they lost the race at ss (600 mV or more on
   ``held``), drooped by 36 to 82 mV, floated for up to 67 ps, or lost the race just below the
   nominal supply at ss.

Excursion of ``held``
   The block deck ``benches/blocks/steering_excursion.sp`` dips ``out_a`` on no-change bits,
   with the drivers' own edge, 10, 25 and 40 ps before the ``sl_copy`` edge, and raises the dip
   until ``sn`` or ``sn_local`` leaves its rail by 10 % of ``vdd``. On the landed cell the
   largest harmless dip is 563 mV (0.80 of ``vdd``) at tt, 565 mV (0.85) at ss and 552 mV
   (0.75) at ff (``tclsh benches/blocksim.tcl benches/blocks/steering_excursion.sp`` at each
   corner), because ``sn`` is buffered by inverters whose thresholds sit near mid-rail. The
   model and the lane keep 10 % of ``vdd`` as the departure threshold. The bench shows that
   this is conservative by a factor of seven or more, but moving it changes the gap's definition
   in the model and the lane together, which has not been done. Only dips from the high rail
   were injected.

Demux
-----

Sampling too early
   The ``snb`` inverter and the master latch used up the clock delay, so the demux sampled
   about 8 ps after the edge. Four clock-delay stages, two of them loaded with 0.6 fF, put the
   sampling instant about 28 ps after the edge at tt.

Unequal phases
   Phases 2 and 3 had one more inversion than phases 0 and 1. Pass gates in the paths of phases
   0 and 1 match them.

Deskew
------

Long intrinsic delay
   The cell meets its steps at tt with eight loaded nodes in cascade, each a 4-fin inverter
   into 6 kohm and its share of the switched capacitors, restored every second node so that
   each node swings fully within a UI. That makes code 0 about 120 ps at tt from the far end of
   the byte wire, against the plan's budget of a few tens of ps, and it moved the whole strobe
   path late (see the lane notes below). A shorter cell is open work.

Step at the fast corner
   The block bench gave a least step of 1.47 ps at ff, under the specification's 1.5 ps,
   with 54.8 ps of range, and 3.38 to 4.83 ps at ss. The slow to fast step ratio of
   transistor-only stages is the cause. The mended cell, run in the ``deskew`` bench by hand,
   gives least steps of 2.55, 3.72 and 1.63 ps at tt, ss and ff, largest steps of 3.07, 4.29
   and 2.15 ps and ranges of 85.1, 122.1 and 55.6 ps.

Lane
----

Closing on behavioural blocks
   The lane deck and its bench were first closed with every block but the termination as a
   behavioural stand-in (``benches/lane.py --stand-ins``, never part of a sign-off run): 128
   PRBS7 bits with 0 errors, a time gap of 65 ps and 161 CPU seconds at tt. This proved the
   burst, the channel hook-up, the gate timing and the fixed nibble latency before any
   transistor cell was in.

Strobe receiver in
   With the transistor strobe receiver in place of its stand-in the lane stayed at 0 errors in
   128 bits. The slice moved about 15 ps earlier against the changes.

Gate delay in
   With the transistor ``gate_delay`` the strobe copies arrived about 37 ps later and the lane
   made one error, at the lone 1 after six 0s (data bit 6). The stand-in comparators had no
   matched delay, so the slice sat on the no-change departures. It was left for the
   comparator's matched delay to fix.

No operating point with the steering and the demux
   With either transistor cell in, ngspice returned NaN at every node before the first time
   step, with or without ``rshunt``. The steering loop through ``sn`` is bistable and the
   demux has dynamic nodes. The lane now powers up from zero (``uic``) with the supplies
   ramped over 100 ps, as silicon does, and the read gate holds everything in reset until the
   burst.

Power-up gate pulse
   During the supply ramp the gate delay line passed a 200 ps pulse to ``gate``, and the bench,
   which requires exactly one rise of the gate, stopped. Gate edges before half the idle time
   are now ignored by the measurement. The pulse reaches nothing stored, because the strobes are
   static then.

CPU time
   With a 1 ps step the lane with every cell as transistors ran past 15 minutes (wall, at about
   48 s per simulated ns). A 2.5 ps step (about 2 % on a gate delay against 0.5 ps) and the KLU
   solver bring it to about 33 s per ns.

Comparator in
   With the transistor comparators and the stand-in deskew the lane made 1 error in 128 bits.
   The latest change crossed ``held`` 6 ps after the slice and the earliest departure came
   59 ps after it, so the slice sat early in a gap of 53 ps.

Deskew in, slice on the departures
   With the transistor deskew the lane made 39 errors. The deskew's code 16 is about 164 ps from
   the byte wire, about 85 ps more than the stand-in, so changes crossed ``held`` 80 to 90 ps
   before the slice and the slice fell on the no-change departures, the case of finding DR4.
   The comparator's matched delay was lengthened from about 41 to 90 ps by loading its first
   three inverters with 1.3 fF in place of 0.2 fF, which moves the data path by the 52 ps that
   centred the slice in the gap of the previous run.

Typical codes at the slow corner
   With the matched delay set at tt, the first ``signoff run`` gave 0 errors at tt and ff but
   10 errors in 128 bits at ss, where a change of bit 51 had no ``held`` crossing near its
   slice, so no gap could be read. The strobe path (about 230 ps of deskew at code 16 alone at
   ss) stretches more than the data path over the corner. The codes are now trained at every
   corner by the RTL on the model, and the sign-off lane at ss makes no error on them. A shorter
   deskew cell would also shrink the spread.

Doubled wires ran out of time
   At ss with every wire load doubled, the run ended before the victim's strobe copy made its
   last two postamble edges, and the bench stopped on 138 of 140 edges. The static postamble is
   now 6 UI with no idle after it, the gate falls one ``clk`` cycle earlier, still inside the
   static postamble at every corner, and the run goes on 0.8 ns past the burst. The next run
   still counted 138 edges: the strobe difference at the victim's tap crosses zero only 138
   times after the gate, and the strobe copy shows a 17 ps runt at the start of the toggling
   preamble. The cause is open.

Doubled wires at the slow corner
   With the strobe blanking every edge arrives at ss with doubled wires, but on the codes
   trained at wire_scale 1 (tcode 18, deskew 15, trim 16) the lane made 18 errors in 128 bits,
   and 26 and 45 at deskew 20 and 25. Trained on the model at that corner, the byte does not
   train at all. At ``tcode`` 16 the gate pattern passes only at deskew codes 0 to 3 on the odd
   bits and nowhere on the even bits, so the gate step fails (flags 0x21ff), and the PRBS7
   table of the victim has no passing setting at ``tcode`` 12 to 24 at the centred trim. The
   doubled wires also pull ``rclk`` setup down to 133 ps at code 15, because ``q`` crosses the
   byte wire and ``rclk`` does not. Which stage closes the window is not found yet.

Doubled wires one block at a time
   ``make wire-sweep`` doubled the wires of one block at a time at ss. The byte wires, the
   comparator, the deskew and the steering each break training on their own. The comparator's
   doubled wires add 41 and 49 ps to its pin-to-``out`` delay, the byte wires 28 ps to the
   strobe and the deskew's 47 ps at code 16. The steering's break moves only 5 ps, yet the
   deskew window is lost, while the lane on the held codes makes only 3 errors with a 50.1 ps
   gap. Since the lane now runs on the codes that the logic holds after a failed training, the
   every-wire case reads 17 errors in 128 bits instead of stopping. Which window closes first
   under each block's wires is not found yet.

Supply meters in the bit
   Zero-volt sources on each block's supply inside ``bit`` and ``strobe_path``, for the energy by
   block, stopped the lane 34 ps after its start (timestep too small at a load bit's pad). Each
   set alone ran, both together did not. The lane keeps its three supplies (bit, strobe path,
   ``trip_bias``), and the split inside the bit comes from the block benches' currents.

A finished deskew that failed the slow corner
   A reworked deskew (bottom-plate switches, every bit on one rising and one falling stage,
   least step 1.60 ps at ff and largest 4.52 ps at ss in its block bench) was tried in a
   second sign-off run. tt and ff stayed at 0 errors with gaps of 53.6 and 53.4 ps, but at ss
   the victim's strobe copy made only 138 edges after the gate and the bench stopped, so the
   ``prbs_bits`` row had no value at ss. The earlier cell was kept for this landing and the
   reworked one waits until the slow corner's missing edges are understood.

vtrip from a power-up
   ``vtrip`` is a high-impedance bias on a 250 fF decoupling capacitor, so from the lane's
   power-up from zero it would not settle within the burst. The lane bench runs an operating
   point of ``trip_bias`` at the lane's code first and starts ``vtrip`` and the cell's nodes
   there with ``.ic``. During the burst ``vtrip`` at the victim moves by 1.3 mV (tt, 128 bits).

Slow corner on the model's codes
   With the model's codes at ss (tcode 30, deskew 8, trim 17) the lane made 15 errors in 128
   bits, and 5 and 10 at tcodes 22 and 26: every single 1 after 0s was lost (see the comparator
   note on the matched delay). With the eight-stage matched delay, tcode 18 and deskew 15 gave
   0 errors in 128 bits at ss, by hand outside the sign-off run, with the cells that landed.
   With the comparator's inertia in the model, training on the model at ss gives tcode 18,
   deskew 14 and trim 18, and the sign-off lane makes no error there (gap 45.2 ps).

Model
-----

Gap 35 % wider than the lane
   The first model put the latest change 8.4 ps early and the earliest departure 8.9 ps late
   against the transistor lane at tt, a gap of 67.0 ps against 49.7 ps. The waveforms at
   ``rx`` and the strobe path agreed within 2 mV and 2 ps, so the difference was the
   comparator's delay, which had been measured on the wrong comparator (the one the steering
   had already taken off ``held``), with a pin edge twice as steep as the channel's, and added
   to departures at mid-rail instead of where the output leaves its rail. The characterisation
   now times changes on the connected comparator with the channel's own edge slope and with a
   70 ps edge, and the model takes each crossing's delay from these two points at the input's
   slope, and each departure's from the leave delay. At tt the model then predicts the lane's
   gap within 4.3 % and its sampling margin within 1.7 %.

No inertia
   The model answered any crossing of the trip point, however brief, so at ss it passed every
   tcode from 14 to 31 at deskew 15 while the lane lost every single 1 after 0s above tcode 21,
   and the trained code (24) made 4 errors. The characterisation now runs a pulse deck at the
   corner (four comparators at code 16, each fed one- and two-UI pulses of the channel's own
   shape up and down) and fits a one-pole law: the overdrive, clipped, passes through a pole of
   time constant tau, and the output moves only when that response passes a threshold, a fixed
   delay later. At ss a one-UI pulse from the data low must pass the trip point by 20 to 25 mV
   and a two-UI pulse by 7 to 10 mV.

   The law alone left the model about 10 mV high on single 1s, because the model drove each
   line from a source behind 90 ohm while the bench DRAM is open-drain. The model now solves the
   open-drain currents through the channel's open-ended transimpedances, and ``rx`` of the
   victim comes within 3.6 mV rms of the lane (7.8 mV before). By hand at ss (deskew 15, trim
   16, 128 bits) the lane and the model agree on errors at tcodes 14, 18, 20, 22 and 24; at 21
   the model predicts 3 errors where the lane makes none, one code cautious.

Trip code below the middle of the equal states
   Lone 1s after 0s end the trip-code window at the top and lone 0s after 1s at the bottom, and
   a lone 1 needs less overdrive, so the code that centres the passing window sits 8.1 mV below
   the middle of the equal states at ss (-1.9 mV at tt, +3.5 mV at ff). The model and the trip
   trainer therefore centre the passing window, not the voltage middle.

Margin closed by offset at ss
   With the law in place the ss window is only about 6 codes (12 mV) wide at the trained deskew
   codes, and a trip point moved by more than 5 to 6 mV loses single bits altogether, so the
   worst offset of the bench's own draw (14.6 mV) closes the gap and the margin at 1e-12 has no
   value. With no offset the margin at ss is 5.6 ps. The row needs a comparator that answers a
   single bit with far less overdrive, or an offset of a few mV.

Offset draw
-----------

Operating point at the slow corner
   The undrawn comparator's operating point failed at ss (``DC solution failed``) with the
   comparator and ``trip_bias`` together, and again once the matched delay had eight stages. A
   1 Tohm ``rshunt`` fixed the first. For the second the read gate now rises 10 ps after the
   operating point, which is taken with the NAND forced high, and the ramps start 400 ps later
   so that the delay chain has settled.

Margin at the slow corner
   The margin row asks for 7.5 ps at ss from the model with the worst offset of the bench's own
   draw. Three designs were run through the ``model`` bench at ss by hand, each with its own
   offset draw of 32 comparators:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Gap, after offset
        - Margin
      * - 1
        - ``trip_bias`` and ``vtrip`` with the first matched delay
        - 34.6 ps, 20.2 ps
        - -2.91 ps
      * - 2
        - matched delay of eight light stages
        - 45.0 ps, 24.1 ps
        - -0.95 ps
      * - 3
        - ``trip_bias`` with a PTAT current that cancels the comparator's slope
        - 44.5 ps, 27.4 ps
        - 0.70 ps

   Attempt 3's ``trip_bias`` was withdrawn because it wandered in the lane (see the comparator
   notes), so the landed cells are those of attempt 2, which give -0.96 ps at ss with the
   bench's own draw of 24 comparators. The gap loses 1.4 to 1.5 ps per mV of offset at ss. On the parameters of attempt 2 the
   model ranks the levers as unit arrays four times larger (+5.6 ps), twice larger (+3.3 ps),
   a strobe low-pass twice as long (+1.4 ps) and 1.5 times as long (+0.8 ps), with the trip
   point already centred (0 ps). Even the best lever leaves the margin near 6 ps, so the row
   stays open with 0.70 ps as its best figure. The deterministic gap of 45 ps at ss is what
   must grow, and the model still lacks the comparator's inertia, which makes its ss figures
   optimistic.


Logic
-----

Cut windows placed at their edge
   The deskew rule of DR5 places a window cut by code 0 or 31 half the minimum width inside its
   visible edge. At ff every unskewed bit's window runs past code 31, so every bit trained to
   code 8 against the model's 18. ``deskew_trainer`` now centres a cut window on its visible
   part, which is never less than half the minimum width inside the visible edge and sits
   nearer the true centre.

Gate placed late at the fast corner
   The gate trainer took eight fine steps for a ``clk`` cycle to place the gate 2 UI before the
   window's late edge, but at ff the eight steps cover less than a cycle, and the gate landed
   356 ps before the edge. The trainer now counts the settings just after the window whose data
   arrive one strobe cycle late, which span 2 UI, and places the gate with that count.

Gate training judged on PRBS7
   The closed-loop bench first judged every burst with the PRBS7 pass table, so at ss and 0 C
   the untrained codes failed a parity and every valid gate setting still showed errors, and
   training stopped in the gate step. The gate pattern holds each level four bits and has no
   single bits for the comparator to miss, so the model now writes a pass table for that
   pattern too, and the bench judges gate bursts with it.

Strobe trim before the trip code
   At ss and 0 C the even PRBS7 bits pass only at trip codes 4 to 14, so the strobe trim, swept
   at code 16, found no even window and training stopped in the trim step. The trip code is
   now trained before the trim (majority of lines, every deskew code at 16), and the trim and
   the deskew follow at that code. Training at that corner then ends with ``tcode`` 9, trim 18
   and deskew 12, against the model's own 9, 17 and 13.

A stale first FIFO entry
   Once ``gate_delay`` blanks the first two strobe cycles, the first ``rclk`` edge of a burst
   writes whatever the demux last held, and only one preamble nibble follows. The gate trainer
   checks the preamble nibble and the data, not that stale entry. The ``logic`` bench does not
   catch a trainer that checks the stale entry too, because inside the passing window every
   burst follows one that ended on 1111.

Coarse search ahead of the first trip sweep
   The first trip sweep ran with every deskew code at 16. On the sign-off block parameters the
   pass region (every data bit read on a majority of lines, trim 16) leans, because a higher
   trip code wants a later slice, and at ss with every path 20 ps early it lies at deskew 4 to
   13, so no trip code passed at 16. The trip step now opens with a coarse search on a grid of
   trip and deskew codes 2, 6, ... 30 (64 bursts, trip code in the outer loop so that ``vtrip``
   settles once per column). We take the trip codes whose run of passing deskew codes is the
   longest, with the adjacent ones that tie, and hand on the middle of those trip codes and
   the mean centre of the first and last runs. The first trip sweep then covers 4 codes either
   side of that trip code at that deskew code. A byte with no passing grid point ends with the
   window flag of the trip step and every line that never passed (0x23ff in the ``no_region``
   case).

   The grid step comes from the region's extent on the model (``make coarse-grid``, sign-off
   parameters, trim 16). It must be at most half the smallest extent, which is 5 codes at ss,
   so we chose 4, which also packs a grid point into the burst's value as two 3-bit indices.
   With every path 20 ps early the ss extent along the deskew falls to 9 codes, still at least
   twice the step.

   ======  ===================  =====================  ======================================
   Corner  Extent in trip code  Extent in deskew code  Grid points in the region with every
                                                       path moved -20, -15, +15, +20 ps
   ======  ===================  =====================  ======================================
   tt      26                   20                     15, 16, 19, 22
   ss      21                   10                     6, 7, 10, 10
   ff      25                   30                     22, 26, 25, 23
   ======  ===================  =====================  ======================================

   A first version kept only the first widest column and swept the trip code over 0 to 31 at
   its deskew code. For PRBS7 start state 0x18 at ss that centred the trip code at 16, where
   the deskew window was 7 codes wide, under the minimum width of 8, and the deskew step
   failed. With the middle of the tied columns it trains to 19. The step's watchdog restarts
   when the trip sweep follows the coarse search, so the step limit holds for each of them.

Deskew centred again at the final trip code
   The deskew was centred at the first trip code only, so a second trip sweep that moved the
   code left the slice off the gap's centre. The deskew step now runs again after the second
   trip sweep, and a flag from that run names the deskew step. The model's centring takes the
   same order. In the runs below the second trip sweep did not move the code, so the second
   deskew run gave the same codes as the first.

   Training takes 2.35 us in the ``logic`` bench at tt and ss and 2.39 us at ff (1.96 us
   before). On the model with the sign-off parameters (tables at the model's centring, then
   ``benches/training.py``) it trains with no flag at tt (``tcode`` 14, deskew 13, trim 17), ss
   (22, 13, 17) and ff (12, 16, 19) in 2.35 us.

Gate pattern at untrained codes
   The gate step reads its 0000 1111 pattern at ``tcode`` 16, deskew 16 and trim 16. On the
   model with the sign-off parameters both parities pass there at tt, ss and ff
   (``tests/test_model_search.py``). With every path 20 ps early at ss the odd bits fail there
   (they pass only at trip codes 18 to 20). Note that the ``logic`` bench does not see that
   failure, because its lane reads a failing parity as each bit taking the one before it, and
   no odd bit of the gate pattern changes. The ``early_ss`` case therefore passes the gate step
   in the bench, and would not be expected to in the lane.

Training over PRBS7 start states
   ``make start-states`` writes the tables beside the lane's burst from eight PRBS7 start
   states, each with its own neighbour seeds, trains the RTL on them at ss and reads each burst
   with the model at the trained codes. The training bursts are the logic's own, so only the
   host table and the centring that the tables start from follow the start state. Run by hand
   on the block parameters of the ``lane`` bench at ss (``--blocks``, because the committed
   sign-off parameters carry no equaliser), every one trains with no flag, and the model reads
   every burst with no error. Start states 0x18 and 0x1c open with lone 0s after the
   preamble's 1s.

   ======  ==========  =====  =====  ==========  =====  ====  ======  ==========  ======
   State   Neighbours  Flags  tcode  Model's     boost  Trim  Deskew  Time (us)   Errors
                                     ``tcode``
   ======  ==========  =====  =====  ==========  =====  ====  ======  ==========  ======
   0x7f    701, 702    0      24     22          1      14    6       3.999       0
   0x18    801, 802    0      22     24          3      14    6, 7    3.999       0
   0x1c    803, 804    0      22     24          3      14    6, 7    3.999       0
   0x01    805, 806    0      20     20          0      14    6, 7    3.728       0
   0x2a    807, 808    0      20     22          3      13    6, 7    3.999       0
   0x40    809, 810    0      20     22          3      13    6, 7    3.999       0
   0x55    811, 812    0      20     20          0      14    6, 7    3.728       0
   0x33    813, 814    0      20     22          3      13    6, 7    3.999       0
   ======  ==========  =====  =====  ==========  =====  ====  ======  ==========  ======

   Deskew gives the even and then the odd lines' codes. The codes still move with the start
   state, because the bench moves each table by the trim from the trim at which the model wrote
   it, and that trim follows the lane's burst.

Training bursts that bounded one parity
   The trip, trim and deskew bursts once carried 16 PRBS7 bits from all ones, in which every
   no-change bit that departs is odd, while the tables that the benches trained on judged the
   lane's 128-bit burst. On tables of the real bursts the even windows reached code 31 at every
   trim, and in the ``logic`` bench the normal byte at tt trained trim 31 with no flag and read
   296 bits of its 128-bit host burst wrong. The bursts
   now carry 32 bits from 0x74 on even lines and 0x7d on odd lines (two UI apart in the same
   sequence), chosen on the model over every pair of start states as the pair whose pass grids
   at tt, ss and ff on both cuts come nearest the lane's burst, and the trim trainer compares
   only window edges that the code range does not cut. Neighbours carrying the same bits widen
   the windows by about 5 codes, and inverted ones narrow the departure side but widen the
   change side by about 10 ps, so neither was kept.

Logic layout
------------

Setup at the slow corner
   On the super-low-threshold cells, with adders left to ABC, a 45 % core and no setup margin in
   the flow's repair, the routed logic missed setup at the slow corner by 21.5 ps. The flow
   repairs both corners in one session on estimated parasitics, and the extracted routes then
   take about 20 ps more. A 40 % core gave -6.9 ps with a 20 ps setup margin in the repair and
   14.4 ps with 40 ps, which landed.

A layout fault that the flow catches
   Three slips were tried as the planted layout fault, none landed. With clocks routed on M2
   and M3 the slow setup slack was -2.3 ps against -6.9 ps without the slip (both with the
   earlier 20 ps margin), so it moved nothing that a passing flow would lose. A core of aspect ratio 10
   did not finish in the time there was. A 4 % core utilisation spread the cells so far that the
   first detailed-route pass still had 1433 violations at 70 % after 8 minutes, which is too slow
   for a fault run. The fault stays open.

   A fourth slip was run in a copy: the repair's setup margin written as 0.04, as if the
   libraries timed in ns. The routed slow setup slack was still 5.00 ps (14.4 ps with the 40 ps
   margin), so the flow bench did not catch it. That flow took 89 minutes on a loaded machine,
   67 of them in detailed routing (about 7600 CPU seconds), so any fault that the ``flow``
   bench catches costs a whole detailed route in the fault run. A slip that leaves routing
   violations (the router's iteration limit cut to one) would be caught, but at that price it
   was not tried.

   A fifth slip, the placement density written as 0.06 for 0.60, was run in a copy in the hope
   that the flow would stop at global placement. It did not: the placer warned that the target
   density was too low for the free area (GPL-0302), set it to 0.46 itself and went on, so the
   run was stopped after placement and the slip is not a catch.

   The landed slip is the detailed router's last iteration left at 2 in ``flow/config.mk``, a
   setting for a quick look at a route that then gets committed
   (``tests/faults/flow_route_iterations_cut.patch``). In a copy of the project with the patch
   applied, the flow was rerun from placement on the landed floorplan (``benches/flow.py`` by
   hand, about 20 minutes on four cores): the router stopped after its third pass with 158
   violations, so ``flow_violations`` fails, while the slacks stayed where they were (9.32 ps
   slow setup, 13.28 ps fast hold) and the area did not move. The fault run in CI reruns the
   whole flow, about 45 minutes on four cores, less the router passes it skips.

Crossed corners
---------------

The block benches and the ``model`` bench were run once by hand, outside CI, at ss and 0 C, at ff
with 105 C and 0.665 V, at ss with fast passives (``res_scale`` 0.8, ``cap_scale`` 0.85) and at
ff with slow passives (1.2, 1.15).

Strobe receiver
   It stopped toggling at ss with fast passives and its trim was lopsided at ff with slow
   passives (see its notes above). After the replica bias it toggles at full swing at all seven
   corners, with at least 33 mV of trim either side of code 16.

Deskew
   Unchanged, and inside the specification's step and range at every crossed corner in its
   block bench: least and largest steps of 3.54 and 4.76 ps at ss 0 C (123.1 ps of range), 1.74
   and 2.28 ps at ff 105 C 0.665 V (60.6 ps), 2.29 and 2.84 ps with fast passives at ss
   (76.3 ps), 2.65 and 3.51 ps with slow passives at ff (96.0 ps).

Comparator
   Its block bench gave a trip point of -35.1 mV at code 16, gain 5.3 and 187 / 200 ps at ss 0 C,
   and -62.7 mV, gain 3.7 and 162 / 176 ps at ss with fast passives. At ff 105 C 0.665 V and at
   ff with slow passives the bench's own operating point did not converge (its transient at
   the first, its ac analysis at the second), so it printed no full set there. The ``model``
   bench's characterisation of the same cell ran at all four, so its figures stand in: the
   trained ``tcode`` is 12 to 28 and the trip point within 1 mV of the window middle at each,
   and the trained deskew code of an unskewed bit is 12 to 21. The lane at the crossed corners
   is not run yet.

Junction capacitance
--------------------

The ASAP7 cards carry no junction geometry, so until now every source and drain had no
capacitance at all and the estimated wire loads were the only parasitics. Every transistor now
carries its junction area and perimeter from ``nfin`` (the rule is given beside the xschem device
symbols), and the 28 stack nodes of the ``gate_delay`` hold latches carry the same 0.15 fF wire
estimate as the rest of the cell. The block benches were rerun on the schematics (transistors)
at tt and ss, with and without the change, under ``build/blocksim`` of each tree. The figures
before the change come from the same benches on the cells of the previous commit, not from the
characterisation files, whose figures are measured differently.

.. list-table:: Block benches before and after junctions (schematic)
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - Comparator trip point at code 16 (mV)
     - -35.7
     - -35.8
     - -59.9
     - -60.0
   * - Comparator delay, rise / fall (ps)
     - 134 / 144
     - 157 / 173
     - 202 / 218
     - 233 / 263
   * - Strobe receiver delay, rise / fall (ps)
     - 21.6 / 21.9
     - 25.9 / 26.3
     - 28.4 / 28.8
     - 34.4 / 34.9
   * - ``gate_delay`` strobe copy to the far wire end (ps)
     - 37.9
     - 40.5
     - 51.9
     - 55.7
   * - ``gate_delay`` gate at code 0 / mean fine step (ps)
     - 149 / 61.9
     - 172 / 70.8
     - 227 / 95.7
     - 260 / 109.2
   * - ``rclk`` lag after ``sl`` (ps)
     - 163
     - 175
     - 244
     - 259
   * - Deskew least / largest step (ps)
     - 2.58 / 3.04
     - 2.41 / 3.00
     - 3.29 / 4.38
     - 3.17 / 4.36
   * - Deskew range / code 0 delay (ps)
     - 85.1 / 127
     - 81.7 / 145
     - 118.4 / 176
     - 113.1 / 202
   * - Steering break / make after break (ps)
     - 12.5 / 25.0
     - 17.4 / 34.7
     - 17.1 / 39.0
     - 24.3 / 53.1
   * - Steering ``held`` float / droop (ps, mV)
     - 36.6 / 12.7
     - 34.7 / 18.1
     - 39.0 / 24.3
     - 319 / 666
   * - Demux ``q`` after the edge / hold (ps)
     - 74.9 / 56.3
     - 89.3 / 50.0
     - 111 / 37.5
     - 132 / 31.3

The trip points do not move, because the junctions add no DC path worth counting. Everything that
switches is slower by about the share of its load that is now drain junction, which is largest
where multi-fin drains drive little else, as expected.

Comparator
   The delay grows by 17 to 20 % at both corners (139 to 165 ps mean at tt, 210 to 248 ps at
   ss), about half of it in the NAND and delay chain. Deskew code 16 less the comparator delay
   falls from 31.5 to 22.8 ps at tt and from 31.1 to 17.5 ps at ss, so the trained codes will
   move. At tt with junctions the bench's ac operating point returned NaN on every node, so it
   printed no gain, low-pass or input capacitance. The same failure occurs without junctions at
   ss, where the run with junctions passes, so we take it as the known convergence trouble of
   that operating point (see Crossed corners) and not as damage to the cell.

Strobe receiver
   Its delay grows by 20 % at tt and 21 % at ss, the largest relative move of any path, because
   its output stages are wide. Trim, offset and swing are unchanged.

Gate delay
   The gate at code 0 and the fine step both grow by about 14 %. The ``rclk`` lag after ``sl``
   grows by 12 to 15 ps. At ss the bench flags ``rclk_ok`` = 0 and a code-7 gate after its
   1 ns window both before and after the change (lag 244 and 259 ps against its 250 ps check),
   so those flags are not caused by the junctions.

Deskew
   The steps shrink slightly, because each stage now carries fixed junction capacitance beside
   its switched capacitors. The cell stays inside the specification at tt and ss (least step at
   least 1.5 ps, largest at most 5 ps, range at least 45 ps). Its code 0 delay grows by 15 %.
   The ``deskew`` command bench at ss with junctions gives steps of 3.45 to 4.27 ps, 117.3 ps of
   range and a narrowest strobe-copy half-period of 101.0 ps. Its run with doubled wires stopped
   before measuring, because at code 24 ``sl_copy`` still sat at 0.075 V when the stimulus
   started, above the bench's 10 % of the supply. That run was not repeated without junctions,
   so we do not yet know whether it is new. The ff corner and the ``rclk`` command bench were
   not rerun.

Steering
   Break and make grow by about 40 % at tt, and ``held`` now floats for 34.7 ps on no-change
   bits, over the 25 ps budget that it met before (25.0 ps). At ss the cell fails. In one case
   the transmission gate breaks 256 ps after ``sn`` instead of 9 ps, and ``held`` moves by
   666 mV in that window, so the held level is lost. The likely cause is the ratioed control
   inverters with their weak stacks, which the added drain junctions slow past the strobe
   cycle at ss. This is open and not mended here.

Demux
   ``q`` follows the edge about 14 ps later at tt and its hold side falls from 56.3 to 50.0 ps.
   Setup is unchanged and no bit is lost.

Trip bias
   Not rerun. Its bench runs 83 ns with 32 comparators and had reached 2.6 ns after 11 minutes,
   so the steps of the trip code are not compared here.

Training at the slow corner with junctions
------------------------------------------

With junction geometry on every transistor, training on the model at ss stopped in the gate step
(``signoff sim signoff/umari.toml model --corner ss``, flags 0x21ff, ``model_tcode`` 25 in our
run). Its pass tables show why. ``pass.hex`` has no passing entry at any deskew or trip code, so
no PRBS7 burst is ever read. In ``pattern.hex`` at deskew 16 the even bits pass only from tcode
23 up and the odd bits only up to tcode 20, so nothing passes at the gate step's codes (tcode 16,
deskew 16, trim 16). The even bit that fails is the first data bit, a 0 after the eight preamble
1s, which never crosses the trip point at all at tcode 22 or below. That failure does not depend
on the deskew code, so it is not the slice.

The cause is the comparator's inertia, not its delay. The pulse law fitted by the
characterisation at ss went from a 45 ps time constant with clips of 66 and 121.5 mV (the ss
parameter set of the unit tests, before junctions) to 80 ps with clips of 44 and 66 mV. We swapped
groups of parameters between the two sets on the model and trained each mix with the RTL:

.. list-table:: Parameter groups moved from the junction set into the older ss set (model only)
   :header-rows: 1

   * - Group moved
     - Training at ss
   * - None
     - trained, tcode 18, trim 18, deskew 14
   * - Comparator delays only
     - trained, tcode 18, deskew 17
   * - Steering break and make only
     - trained, tcode 18, deskew 13
   * - Strobe path only
     - fails in the strobe step (0x23ff), centred deskew 3
   * - Inertia law only
     - fails in the gate step (0x21ff), no tcode window
   * - Law time constant only, 55 / 65 / 80 ps
     - trained (window 17 to 18) / 0x21ff / 0x21ff

Moving every comparator delay by the same amount on the parameters of the attempts below, from
20 ps earlier to 90 ps later, never restored training while the time constant stayed at 60 ps or
more. The matched delay's length only places the slice. What has to come back is the
comparator's answer to a single UI.

We found where the UI is lost by replaying the characterisation's pulse deck with the internal
nodes saved (ss, cells of attempt 2 below). ``amp`` rests at 0.265 and 0.645 V, and a one-UI
pulse moves it only partly across the NAND's 0.445 V threshold. Rising pulses need 35 mV of
overdrive to move ``out`` and falling ones 40 mV. On falling pulses the NAND's one-fin, three-high
pull-down is the slow part, and its output also carries the drain junction of the 6-fin PMOS.

.. list-table:: Smallest one-UI pulse that moves ``out`` at ss (pulse deck replay, transistors)
   :header-rows: 1

   * - NAND variant
     - Rising (mV)
     - Falling (mV)
     - Threshold (V)
   * - 1-fin pull-down, 6-fin PMOS
     - 35
     - 40
     - 0.445
   * - 2-fin stack foot only
     - 35
     - 40
     -
   * - 2-fin pull-down
     - 40
     - 25
     - 0.416
   * - 2-fin pull-down, 8-fin PMOS
     - 40
     - 35
     -
   * - 2-fin pull-down, 4-fin PMOS
     - 50
     - 20
     -
   * - 3-fin pull-down
     - 50
     - 20
     -

A stronger pull-down lowers the threshold and trades rising pulses for falling ones. The 2-fin
pull-down gives the smallest sum. With ``pin`` and the strobe both at the rail (``vtrip`` at
0.37 V) ``amp`` sits at 0.33, 0.35 and 0.38 V at ss, tt and ff, and the 2-fin NAND's threshold
is 0.416, 0.414 and 0.420 V, so the weak high keeps at least 42 mV of room (36 mV when it was
fixed). The 2-fin NAND also raises the trip point at code 16 from -52.0 to -44.6 mV at ss, which
the trained code absorbs.

Each attempt below was run by hand as ``python3 benches/receiver.py model --corner ss --run
build/NAME`` (the model bench's own script outside ``signoff``, schematic cells). None of
them trained, so none printed ``model_gap_ps`` or a tcode window.

.. list-table:: Attempts at ss on the model bench
   :header-rows: 1

   * - Attempt
     - Change
     - Law (tau, clips)
     - Result
   * - Before
     - eight stages of 0.5 fF, 1-fin NAND pull-down
     - 80 ps, 44 / 66 mV
     - 0x21ff, ``model_tcode`` 25, no PRBS7 pass at any code
   * - 1
     - matched delay 0.3 fF a stage
     - 60 ps, 72.6 / 99 mV
     - 0x21ff, ``model_tcode`` 20, 56 PRBS7 passes in the table
   * - 2
     - matched delay without its capacitors
     - 60 ps, 75 / 99 mV
     - 0x21ff, ``model_tcode`` 16, odd bits of the gate pattern never pass (slice late)
   * - 3
     - 0.3 fF a stage and a 2-fin NAND pull-down
     - 54 ps, 82.5 / 101.3 mV
     - 0x21ff, ``model_tcode`` 13, PRBS7 passes at deskew 0 to 6 and tcode 14 to 16 only
   * - 4
     - attempt 3 with ten stages instead of eight
     - 54 ps, 82.5 / 101.3 mV
     - passes the gate step (gate 3/2), fails in the strobe step (0x23ff), ``model_tcode`` 14,
       PRBS7 passes only at tcode 14
   * - 5
     - attempt 4 with a 3-fin tail
     - 54 ps, 82.5 / 112.5 mV
     - 0x21ff, ``model_tcode`` 31, trip range moved to -132 to -57 mV at ss

Attempt 4 was kept in a copy of the cells, outside the landed ones. ``signoff sim signoff/umari.toml model --corner ss`` on it
gives the same result as the run by hand (0x23ff, ``model_tcode`` 14, law time constant 54 ps, gate
3/2 held), and its doubled-wire run stops before measuring with ``sl_copy`` at 0.073 V, as it did
before the change. Its comparator block bench at ss is given below. It is not landed, because
training at ss still fails.

The two extra light stages add delay without adding inertia (the law is the same as in attempt
3), and at tcode 14 the victim's even bits pass at deskew 7 to 15 and its odd bits at 5 to 13.
The window in trip code is only one code wide, however. With every comparator delay moved 10 to
30 ps later on the model (not a circuit) training gets through the strobe and trip steps and stops in the deskew step (0x24ff), and 10 ps earlier it stops in the
strobe step again. More matched delay therefore cannot finish the job. Before junctions the
window at ss was six codes wide (15 to 20) with a 45 ps law.

What remains is the first stage. ``amp`` now carries the drain junctions of ten pair units and
four load units besides the NAND's inputs, and its swing in one UI sets the law's time constant.
A wider tail (attempt 5, not kept) did not shorten the law at all and moved the whole trip range
down by 42 mV. The levers left are more tail current with the loads rescaled to keep the
``amp`` levels and the trip range, and fewer, wider units on ``amp``. The second one costs
offset, because the ``offset`` bench draws every unit device with the same sigma whatever its size.

.. list-table:: Comparator block bench at ss (``tclsh benches/blocksim.tcl benches/blocks/comparator.sp ss``, schematic)
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1
     - Attempt 4
   * - Trip point (mV)
     - -60.6
     - -60.6
     - -52.6
   * - Delay, rise / fall (ps)
     - 233 / 263
     - 197 / 225
     - 232 / 241
   * - Matched delay, rise / fall (ps)
     - 180 / 192
     - 145 / 154
     - 179 / 183
   * - First-stage gain
     - 3.66
     -
     - 3.82
   * - Supply current at 8 Gb/s (uA)
     - 72.7
     -
     - 73.6
   * - Lowest ``out`` 200 to 500 ps after the gate falls (V)
     - 0.665
     - 0.665
     - 0.220

The last row is new with attempt 4. The bench's pin keeps toggling until the gate falls, and the
last bit that entered the chain before the gate fell (11.52 ns) leaves it at 11.66 ns. ``out`` is
back high at 11.71 ns, 193 ps after the gate, and stays there (same deck run to 12.5 ns by hand),
so the row only shows that the window opens 10 ps too soon for the longer chain. The deskew cell is unchanged, and the deskew block and command benches were not
rerun, nor was the model bench at tt or ff, because ss does not train.

Comparator second cut
---------------------

The first comparator lost lone bits at ss for three reasons, each found by replaying the
characterisation's pulse deck at ss (pulses through the channel from the far rail, the strobe at
its DC level) into candidate cells outside the project's benches. The pin side's load was a
stack of eight PMOS with their gates at ``vss``, a resistor made of channel, whose gate
capacitance made ``amp`` a distributed RC line: ``amp`` had a 2.9 GHz pole and a gain of 3.8 at
ss. A resistor load alone moved that pole to 6 GHz. Second, the matched delay swallowed short
pulses: with faster front ends the NAND already answered a 20 mV lone UI, but ``out`` did not.
Third, and largest, a lone UI after a long run is the channel's own ISI: a single pole of any
speed the kit allows at ss loses a large share of a 125 ps pulse that starts 110 mV beyond the
trip point, so no plain amplifier reaches a few mV.

.. list-table:: Smallest lone pulse past the trip point that moves ``out`` at ss (pulse deck replay outside the benches, schematic)
   :header-rows: 1

   * - Cell
     - One UI rise / fall (mV)
     - Two UI rise / fall (mV)
   * - First cut (landed before)
     - 35 / 65
     - 13 / 20
   * - Twice the tail current, loads rescaled
     - 30 / 50
     - 13 / 16
   * - Resistor loads
     - 30 / 40
     - 10 / 13
   * - Equal 8 + 8 arrays, resistor loads, mirror stage, 16 light stages
     - 20 / 30
     - 7 / 10
   * - The same with an RC-degenerated first pair (DC gain 0.8)
     - below 14 / below 14
     - below 4 / below 4
   * - Landed: gain pair, then a peaking pair with Rdeg 3 kohm
     - 8 / 2
     - 0 / 0
   * - Landed: Rdeg 5 kohm
     - 0 / -4
     - -5 / -5

A negative figure means that a pulse which stops short of the DC trip point still moves ``out``:
the peaking pair equalises the channel, so the comparator answers a lone UI as it answers a
long run. Peaking in the first pair itself (the fifth row) cut its DC gain below 1 and let the
later stages' offsets through, so the peaking went into a second pair behind a first pair with
its full gain.

The landed cell, ``xschem/comparator.sch``: eight pin units against eight strobe units (1 fin
each) on resistor loads of 6 kohm; a second pair of four units a side with split tails joined by
5 kohm and 20 fF; a current-mirror stage of four units a side, whose balanced output sits near
the threshold of the next inverter (2 fins against 6); a second inverter restores the sense into
the gate NAND (2 fins a side); and a matched delay of eighteen 1-fin stages with 0.1 fF each,
which passes a lone UI where eight stages of 0.5 fF did not. With equal arrays the trip point
without trip current sits within 10 mV of the strobe level at every corner, and the trip current
now sinks from ``strobe_filtered`` through ``Rlp`` (four units, degenerated as trip_bias's
replica by 20 kohm), so a higher code lowers the trip point by about 3 mV. The trip point moves
0.03 mV for a mV of strobe level at ss in the block bench (it was set by the arrays' ratio
before).

The model bench at ss with Rdeg 5 kohm (``signoff sim signoff/umari.toml model --corner ss``)
trains: flags 0, ``tcode`` 24, deskew 14, trim 17, 1.96 us. Its gap is 35.0 ps; the margin has
no value, because the worst offset of its draw of 24 (17.0 mV) closes the gap. At tt and ff the
model bench trained with Rdeg 3 kohm (tt: gap 50.3 ps, margin 0.41 ps) and ff with 5 kohm (gap
49.4 ps, margin -2.32 ps). With 5 kohm the single-pole law fitted nonsense at tt (tau 113 ps,
clips of 5 mV, thresholds at -5 mV, two wrong calls) and training there stopped in the gate step
(flags 0x21ff), so the law gained a zero: response = r * clipped + (1 - r) * lowpass(clipped),
with r fitted from 0 to 3 beside tau and the clips. On the same pulse decks it fits tt with r
1.8, tau 58 ps, clips 12 and 18 mV and no wrong call, and ff with r 1.5 (refits of the saved
decks by hand). The pulse deck's heights moved down to -8 to 30 mV (one UI) and -10 to 20 mV
(two UI), so that they bracket the new cell, and the law's thresholds may now sit inside
(-clip, clip).

The lane at ss on the model's codes (``signoff sim signoff/umari.toml lane --corner ss``, before
the zero was added to the law): with Rdeg 3 kohm 3 errors in 128 bits, all lone 0s after runs of
1s whose output pulse came late and narrow; with 5 kohm 1 error (the first data bit, a 0 after
the eight preamble 1s, whose change reached ``out`` at the slice), a gap of 34.3 ps against the
model's 35.0 ps, and a lane margin of 8.3 ps. In a replay of that lane's ``rx`` and strobes into
cells with Rdeg from 3 to 6 kohm, the lone 0 after seven 1s left ``out`` 21 ps sooner and stayed
33 ps longer at 6 kohm than at 3 kohm, while the long-run edges moved by 6 ps.

With the zero in the law the model trains at every corner (``signoff sim signoff/umari.toml
model``): ss ``tcode`` 24, deskew 14, gap 32.5 ps, no margin under the 17.0 mV worst offset;
tt ``tcode`` 15, deskew 14, gap 51.7 ps, margin 1.85 ps; ff ``tcode`` 11, deskew 17, gap
52.1 ps, margin 1.27 ps. The lane at ss on those codes again makes 1 error, the first data bit,
and now measures no time gap (no ``held`` crossing for the change of bit 4, inside the run of 0s
that follows the preamble). The same lane run in a copy with Rdeg at 6 kohm also lost the first
data bit (1 error), so 5 kohm stays. What the first bit lacks is the recovery after the static
preamble, which the model does not see; the worst-pattern search and the departure law of the
next steps are where it belongs.

The comparator's block bench (``tclsh benches/blocksim.tcl benches/blocks/comparator.sp``) runs
its transient at ss on the second cut: trip point -49.2 mV, 0.034 mV of trip point for a mV of
strobe level, 274 / 263 ps of delay and 151 uA at 8 Gb/s with its trip current of 4.9 uA. Its
AC operating point at ss, and its whole operating point at tt and ff, do not converge on the new
cell, with or without a shunt, a gmin floor or a hint on ``vtrip``, so it prints no gain or
input capacitance and nothing at tt and ff. The characterisation's decks, which power up or
start from given conditions, run at every corner.

The second cut draws 166 uA at tt with the pin low (116 uA at ss), against about 75 uA before.
Its offset is larger: the ``offset`` bench gives 23.0 mV worst and 8.9 mV sigma over 64 at tt
(13.8 mV before), because the later stages' units add to the first pair's, behind its gain of
about 2.4. The specification's row (45 mV) is met, the design target of 12 mV is not.

Two kit traps came with the cell. The trip decks' 10 ps time step gave up at ff as the supply
came up on the peaking pair (``Timestep too small`` at ``tail_b``), so the trip decks now step
5 ps. And the ``offset`` bench's deck of 65 drawn comparators needed gmin stepping for its
operating point, 14 minutes of it, where decks of eight converge in seconds; the bench now runs
its comparators eight to a deck, four decks at a time.

The whole ``.ci/run`` on a clean clone at 38f59c3 then failed in three places, the ``lane``
bench at tt and ss and the ``model`` bench at ss, all in the comparator offset draw. Its decks
now run side by side in one folder, and each rewrote the folder's ``.spiceinit`` before starting;
a deck that read the file while another was writing it started without the device models
(``Unknown model type bsimcmg_va``). The runs by hand had not hit it. The draw now writes the
file under a name of its own and moves it into place whole, and the three benches were rerun by
hand with ``signoff sim`` after the fix.

First data bit at ss
   The one error of the ss lane is data bit 0, the first 0 after the preamble's sixteen 1s. We
   ran the lane at ss by hand (``benches/lane.py --corner ss`` on the sign-off cells and header
   of the ``signoff sim`` run at e041285, transistors) on codes around the trained ones (tcode 24,
   deskew 14, trim 16, gate cycle 3, fine 2):

   .. list-table::
      :header-rows: 1

      * - Codes changed
        - Errors (bits)
        - Lane gap
        - Latest change / earliest departure
      * - deskew 16
        - 1 (bit 0)
        - 30.7 ps
        - 16.0 / 46.8 ps
      * - deskew 18
        - 2 (bits 87 and 127)
        - -52.3 ps
        - 8.0 / -44.3 ps
      * - tcode 22
        - 1 (bit 0)
        - 36.1 ps
        - 20.3 / 56.4 ps
      * - tcode 20
        - 0
        - -16.3 ps
        - 13.8 / -2.5 ps

   The pin waveform is not the cause: the model's ``rx`` and the lane's agree within 1 mV from
   the bit's driver edge on, and the comparator's delay from ``rx`` crossing 0.53 V to ``out_a``
   is 287 ps for bit 0 against 286 ps for a fall after four 1s. What differs is ``out_a`` itself,
   which falls slowly on bit 0 (34 ps from 90 to 10 %, against 17 ps on most changes), so ``held`` is still at 0.37 V
   when the connected gate breaks 27 ps after the strobe-copy edge. The next gate then takes
   ``held`` to 0 V, too late for the demux. The model places this change 11.7 ps after the edge,
   the latest of the burst but 16 ps before the break, so it trains to codes that lose it. A
   higher trip point (tcode 20) saves bit 0 but brings the no-change departures in before the
   break. The fix belongs with the departure law's slope-dependent delay (the inertia law that
   reads the response's slope at its threshold), which would put the slow first change where
   the lane has it, or with a comparator whose last stages answer a slow input as fast as a
   steep one.

Worst patterns and the margin at the slice
------------------------------------------

One PRBS7 burst of 128 bits holds only a few lone bits after long runs, so the model also
searches the patterns that close the gap (``model/patterns.py``). A candidate is a lone bit or
a two-UI pulse of either value after a run of the other value, from 1 UI out to the channel's
settling time, on an even or an odd bit, with the coupled neighbours dq0 and dq2 held static,
switching with the victim or switching against it over the candidate. The comparator on
``held`` follows from a bit's parity and the value before it, because a change keeps the
comparator and a no-change swaps it, so the two parities put each candidate on A and on B. The
settling time comes from the victim's step response at ``rx``: from the step's 50 % point until
the pin stays within 1 % of its swing (2.3 mV at ss, under one trip step). On the 8 dB channel
it is 14 UI at ss and 15 UI at tt and ff, which gives 336 and 360 candidates.

The candidates are packed into bursts of 216 data bits, the longest that the model's frequency
grid holds, with 3 to 18 PRBS7 bits and a guard of one or two bits before each run. The
filler's length puts the pulse on its parity. Only each candidate's own bits are timed (the
run's last bit, the pulse and the bit after it), because the run's first bits have the filler's
history and would be named after the wrong candidate. The neighbour modes are set over the
candidate's bits only, and the neighbours carry their usual random data between candidates
(``waveform.lane_pattern`` now takes a neighbour's bits as well as its seed).

The gap, the bathtub and the margin of ``margin.figures`` now cover the searched bits as well as
the PRBS7 burst. The margin is taken at the trained slice, which sits ``break_ps`` after each
bit's strobe-copy edge. The latest change and the earliest departure are found after the worst
offset plus half a trip step on both comparators, each side at its own worst signs, and half a
deskew step is taken off each side. ``margin_ps`` is then the smaller side less 7.03 ps of
jitter at 1e-12, 5 ps of residual skew and the strobe receiver's residual after trim. The model
bench has no receiver offset, so its edges do not hold that residual. The old figure, half the
gap less the same terms, is printed as ``margin_gap_centre_ps``.

The figures below are from the model alone, run by hand on the committed sign-off block
parameters (``tests/cases/signoff_blocks_*.json``) at the codes trained on them. The trip-code
windows are at those deskew and trim codes.

.. list-table:: Model at the sign-off block parameters, 8 dB, worst offset of each file's draw
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tcode, deskew, trim
     - 15, 14, 16
     - 24, 14, 16
     - 11, 16, 16
   * - PRBS7 tcode window
     - 3 to 25
     - 12 to 31
     - 1 to 21
   * - Searched-pattern tcode window
     - 4 to 23
     - none
     - 2 to 20
   * - PRBS7 gap (ps)
     - 51.7
     - 32.5
     - 54.5
   * - Gap with the searched patterns (ps)
     - 39.0
     - closed
     - 51.2
   * - Change side, departure side (ps)
     - 1.90, 4.64
     - closed, -20.9
     - 6.99, 16.25
   * - ``margin_ps`` (ps)
     - -11.1
     - none
     - -6.2
   * - ``margin_ps`` on PRBS7 alone (ps)
     - -6.6
     - none
     - -3.7
   * - Offset that closes the PRBS7 gap (mV)
     - 33.4
     - 12.8
     - 37.0
   * - Latest change
     - first bit of 00 after 14 1s, odd, B, neighbours switching with it
     - bit after a lone 0 after 11 1s, odd, B, neighbours static
     - first bit of 11 after 5 0s, even, B, neighbours switching with it
   * - Earliest departure
     - second bit of 00 after 15 1s, odd, B, neighbours against it
     - second bit of 00 after 14 1s, odd, B, neighbours against it
     - second bit of 11 after 4 0s, odd, A, neighbours against it

At ss no trip code passes every searched pattern at deskew 14. From tcode 18 to 22 every change
comes in time, but the earliest departure (22.3 to 26.1 ps) always falls before the slice at
27.7 ps, so the searched patterns would need the slice about two deskew codes earlier. From
tcode 23 up the bit after a lone 0 after eleven or more 1s is never answered. For that bit the
law's response dips to about -4 mV during the lone 0, past the falling threshold (+4.7 mV) but
never back below the rising one (-5.7 mV), so by the law ``out`` stays low through the next 1.

The search costs 13 to 24 CPU s a corner in these runs (build 8 to 11 s, the trip-code sweep 1
to 9 s, figures and the directed burst the rest). The model part of the bench (``run_model`` of
``benches/receiver.py``, with training by the RTL on the model's tables) was also run by hand on
the same three files. Training landed on tcode 15, deskew 14, trim 17 at tt, on 24, 14, 16 at
ss and on 11, 16, 18 at ff. The bench then printed a ``margin_ps`` of -13.1 ps at tt (sides
-0.10 and 2.64 ps) and -10.9 ps at ff (sides 2.32 and 11.57 ps), none at ss, and a
``cpu_pattern_search_s`` of 24.8, 14.7 and 31.6 s.

For the transistor lane, ``patterns.directed`` builds a burst of 128 bits from the search at the
trained codes: the worst lone bit and two-UI pulse of each value on each parity (of each kind the
shortest run within 1 ps of the worst), worst first, with PRBS7 between them and the neighbours'
bits in their worst mode. ``patterns.directed_verdicts`` gives the model's change, departure and
verdict for every bit of it. The model bench writes the burst and the model's verdicts to
``directed_burst.json`` in its run folder. At the codes above the burst holds 8 patterns at tt
and ff, and 7 at ss, where the even-bit 11 pulse no longer fits. The model reads every bit right
at tt and ff, and misreads one bit at ss, the second bit of a 00 pulse after eleven 1s, which
departs 23.3 ps after its edge.

Equaliser
---------

At ss the data lines' ISI closed the window before any offset (17.4 ps with no offset, closed
from about 8 mV). The equaliser boosts the pin alone. Each comparator's strobe low-pass
capacitor (``Clp``, 6.5 fF behind the 10 kohm ``Rlp``) no longer returns to ground but to a port
``boost``, and the equaliser drives that port with minus K times a high-pass copy of the pin.
The comparator then sees

    pin - filtered strobe = pin * (1 + K c s tau / (1 + s tau)) - strobe / (1 + s tau)

with tau the strobe low-pass and c the share of ``Clp`` in the node's capacitance (about 0.9).
The strobe's own path is unchanged, the pin reaches the comparator directly, and the drive is
coupled through capacitors only, so no DC level that the first pair sees moves, at any code.
The equaliser's devices have no DC path to the trip point, so their mismatch cannot reach the
offset (the ``offset`` draw confirms it, below).

Each comparator has its own driver, because one driver shared by A and B would couple their
strobe low-passes through its output, which leaks ``strobe_c`` into A's reference. A driver is
one 8-fin inverter with shunt feedback, AC-coupled from ``rx`` through 60 fF and 20 kohm. The
feedback resistor is 12 kohm at code 0 and grows by 10 and 22 kohm with ``boost[0]`` and
``boost[1]`` (transmission gates short the segments), so K runs from about 0.7 to 1.6.

.. list-table:: Equaliser block bench (``benches/blocks/equaliser.sp``), gain of pin less filtered strobe over pin at 4 GHz
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - 0
     - 3.7 dB
     - 4.0 dB
     - 3.2 dB
   * - 1
     - 4.9 dB
     - 5.0 dB
     - 4.3 dB
   * - 2
     - 6.5 dB
     - 6.5 dB
     - 5.8 dB
   * - 3
     - 7.2 dB
     - 7.2 dB
     - 6.6 dB
   * - Supply current (both drivers)
     - 78 uA
     - 60 uA
     - 120 uA

The DC gain is 0.999 at every code and corner, and both drivers sit at 0.33 to 0.35 V whether
the pin is at ``vddq`` or at its lowest level, with at least 0.13 V of Vds - Vdsat on every
driver device at ss. At the crossed corners (``make crossed``) code 3 gives 7.4 dB at ss and
0 C and 6.3 dB at ff and 105 C with 0.665 V.

Problems found, with cause and fix:

- A separate stage on the pin with DC gain 1 was tried first on paper and in a scratch bench:
  the pin fed the comparators through a resistor and a non-inverting driver boosted it through
  a capacitor. The boost on a node whose capacitance the driver must swing needs a driver gain
  above the boost itself, so for 6 to 8 dB its output swung 0.05 to 0.57 V on the lone bits
  after long runs at ss and clipped (up to 80 mV away from a linear filter on the first bits
  after the preamble). Injecting into the strobe low-pass needs only the boost less one from the
  driver, and keeps the driver within 0.16 to 0.56 V at code 3 on the same waveform (16 mV at
  most from the linear filter, 4 mV rms on the first bits, 1 mV rms later).
- Summing a high-pass current into the first stage's loads was not taken: the boost current
  would take its share of the loads' 0.14 V drop at ss, so the first stage's DC gain, already
  1.24 at ss, would fall by the boost ratio, and its tails' mismatch would add offset.
- The fitted transfer first came out with a DC gain of 0.96. The coupling capacitors leave a
  pole and zero near 90 MHz and a shallow dip below 0 dB, which a low-order fit averages away,
  and a 4 % low DC gain moves every long run's level. The characterisation now tries orders
  from 2 over 2 upward and keeps the first within 3 % of the response that also holds the DC
  gain within 0.2 %. The driver's feedback loop also leaves a complex pair near 13 to 20 GHz,
  so the model takes complex pairs of zeros and poles as well as real ones.
- ngspice takes a net called ``eq`` for an operator, so the cell has none.

Logic timing with the boost step
--------------------------------

The boost trainer and the directed-burst checker grew the logic from 13309 to 15164 generic
cells, and the stock flow then closed at -9.6 ps of setup slack at the slow corner (``flow``
bench by hand), on a path from the burst scheduler's slot pointer through the new choice
between the PRBS7 and directed verdicts into the coarse search's window. The line verdicts are
now registered: the close comes a spare cycle after a burst's last word, so the registered
verdict is already whole at the close, and the logic bench passed unchanged. The next run
closed at -8.3 ps on the path from ``close_value`` through the code windows' two subtractions;
each window now keeps its width in a register, which leaves one subtraction on that path. After
that the worst path ran from the override register through the gate cycle's 16-bit add into the
scheduler's burst rise time (-7.2 ps after global routing); the add now covers the low four bits
only and takes a precomputed increment of the upper bits on a carry.

The clean-clone ``.ci/run`` on that logic (at 1b60880) then closed at -22.2 ps, on four
endpoints only, all in the strobe trainer's sum of even-minus-odd centres: the line pointer
chose a line's four window edges, added them and subtracted, in one cycle. Each line's split is
now registered from its windows, which stand still from the sweep's last close until the sum,
so the sum only looks it up. The next endpoints in that run had 6 to 10 ps, all code windows
fed by ``close_value``, whose one register drove every window of every trainer through four
buffers. The strobe, deskew and boost trainers now take their own copies, each loaded only in
its trainer's step, which keeps synthesis from merging them.

A flow run by hand on that logic left -14.5 ps after global routing on the boost trainer, whose
reading of the narrowest line window chose a line's edges and subtracted them in one cycle, as
the strobe trainer had. Each line's width is now registered from its window, which has taken
the code's last burst by the cycle ``code_end`` is high. The upper increment of the burst rise
time, which had chained two adders, now comes from one. The ``flow`` bench by hand on that logic
then gave 13.2 ps of setup slack slow and 135.3 ps fast, 25.4 and 12.8 ps of hold, no route
violation and 3017 um2 of placed cells, and the logic bench still passed its 252 checks.

Comparator third cut
--------------------

On the second cut the first pair had a gain of 1.24 at ss, so the units of the peaking pair,
the mirror stage and even ``inv1`` reached the input almost one to one. The ``offset`` bench at
ss gave 10.6 mV of sigma and 28.5 mV worst over its 64 comparators, and the margin at ss was -4.82 ps
in the clean-clone ``.ci/run`` at 5200de8. We studied candidates outside the benches with a DC sweep of the cell cut after
``inv1``, which does converge, drawn exactly as the ``offset`` bench draws them. On the second
cut that sweep gave 10.58 mV of sigma and 28.40 mV worst on the bench's own samples at ss,
against the bench's 10.6 and 28.51 mV from ramps. A shift of each device group on its own put
about 5 mV of the sigma on the eight input units a side and about 7 mV on the later stages.

Resistor loads cannot give a gain of 3 at ss. With the strobe at 0.64 V the tail sits near
0.35 V, and a load dropping the 0.3 V such a gain needs would leave the input units in triode.
The third cut therefore bleeds most of each side's current from PMOS units, so that a 30 kohm
load carries an eighth of it and ``amp`` still sits near 0.49 V at ss. The tail and the bleeds
are set by a replica current (``Rbias`` into two diode units, about 10 uA at ss). The tail has
eight times it, and the bleeds take seven times it through an eight-unit PMOS diode. The loads'
drop is then a ratio of resistors at every corner. Every stage whose mismatch reaches the input
is now an array of one-fin units: 32 input units a side, 8 bleed units a side, 8 peaking units
a side, 8 units in each part of the mirror stage, and ``inv1`` as 2 + 6 units. The trip current
comes from 16 units over a 30 kohm ``Rtrip``, which moves code 16 to about -56 mV at ss.

.. list-table:: Candidates at ss, DC sweep of the cut cell on the offset bench's 64 samples (strobe 0.64 V, gain at 0.605 V unless stated, transistors)
   :header-rows: 1

   * - Candidate
     - First-stage gain
     - Sigma / worst (mV)
   * - Second cut (landed before)
     - 1.23
     - 10.58 / 28.40
   * - 32 units a side, 30 kohm loads, nine-unit bleeds, replica tail (earlier study, ramps)
     - 2.94
     - not measured
   * - 32 units a side, 20 kohm loads, eight bleeds, replica tail
     - 3.13 (2.88 at 0.64 V)
     - 4.77 / 16.18
   * - The same with bleeds of three stacked units
     - 2.94
     - 5.52 / 16.61
   * - Unit arrays in every stage, 16 trip units
     - 3.09 (2.87 at 0.64 V)
     - 3.00 / 7.32
   * - The same with 16 bleeds a side and 26 kohm loads
     - 3.54
     - 5.02 / 15.61
   * - Third cut: 30 kohm loads, bleeds at seven replica currents
     - 3.23 at 0.64 V
     - 3.25 / 9.39, and 4.02 / 13.29 netlisted from the schematic

The last row shows how much 64 samples move with the draw. The generated copy and the
schematic's netlist hold the same devices in another order, so each device takes another
value of the same seeded stream. The bench runs on the schematic's netlist.

The bled first stage settles later after power-up, and the characterisation's bit and inertia
trains found ``out`` still at 0.41 V when their stimulus started, so they were started 200 ps
later for this cell (750 and 800 ps).

On this cell the ``offset`` bench at ss gives 4.03 mV of sigma and 13.24 mV worst, and the
characterisation gives a first-stage gain of 3.57 at the lane's strobe level at ss. The lone
UI after a long run that moves ``out`` grew from 0 / -4 mV to 16 / 10 mV (rising / falling)
at ss, which we put down to the lower pole of the 30 kohm loads. The model at ss trained
``tcode`` 28, trim 14, deskew 10 and boost 1 with a window of 45.1 ps over the searched patterns
with no offset and 35.0 ps after the worst offset, against 47.1 and 26.3 ps on the second cut
in the run at 5200de8, so the margin rose from -4.82 to -1.10 ps, with 11.94 ps on the change side and 18.39 ps on the
departure side of the slice (``signoff sim signoff/umari.toml model --corner ss``). The lane at
ss reads every bit of both bursts with a gap of 57.3 ps and 58.0 fJ/bit, and the model agrees
with it within 10.5 % on the gap and 4.2 % on the margin (11.1 and 16.0 % at 5200de8). With doubled
wires it loses 4 of 128 PRBS7 bits and 7 of the directed burst, against 13 and 7 at 5200de8
(``signoff sim signoff/umari.toml lane --corner ss``, both transistors).

At tt the clean-clone ``.ci/run`` of that commit (74b9f85) gave the same picture: 3.74 mV of
sigma and 11.41 mV worst in the ``offset`` bench with a first-stage gain of 4.75, a model margin
of 6.41 ps (25.52 and 19.45 ps either side of the slice), and a lane with no error, a 62.3 ps gap
and 74.3 fJ/bit. At ff it failed. The first-stage gain is 5.18 there and the model's inertia
law has a 54.7 ps time constant (48.1 at tt, 40.5 at ss), and the model's worst pattern there
is a two-UI 0 after fifteen 1s. The law's clips at ff are 33.8 and 18.0 mV against 89.1 and
54.0 mV at ss (and 16.5 and 15.0 mV on the second cut at ff, whose zero ratio of 1.35 made up for
them, against 0.61 here), so the third cut's higher gain at ff saturates its first stage on a
small input and its peaking no longer restores a short pulse after a long run. The model found no window at ff (-14.4 ps over the searched patterns,
-7.0 ps on PRBS7, six predicted PRBS7 errors), the strobe trainer ended at trim 0, and the lane
lost 78 of its 136 strobe-copy edges after the gate. The run was stopped in its lane benches
and the cell was withdrawn, so the second cut stays. A fourth cut must hold the first stage's
pole at ff as well, for example with its gain set by a replica rather than by the bleeds'
output resistance, and must limit how far ``amp`` falls on a fully steered pair after a long
run.
