Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic, and the plan was fixed for every finding.
A second reading of the plan and the specification added R1 to R4, all in the logic. No limit
was eased for any of them. The first transistor cut was then read against its own runs, and
DR9 to DR16 came from that reading and a review of the amended plan. The trained lane was read again as a
design review, with a second reading of the amended plan, and gave DR17 to DR32. A fourth
reading, of the lane after junction capacitance and the comparator's second cut, made a budget of
the time window at ss with the model and gave DR33 to DR40, and a reading of the amended plan
gave DR41 to DR45.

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
     - The ``offset`` bench (64 comparators at tt, every unit device drawn on its own):
       13.8 mV worst by hand. The ``model`` bench's margin row at ss, unmet (see DR14). A
       model test in which 45 mV of offset closes the gap.
   * - DR2
     - The strobe receiver's offset moves the rising and falling crossings of ``sl`` in
       opposite directions and splits the even-bit and odd-bit slices by 14 to 21 ps, which one
       deskew code per bit cannot centre.
     - high
     - Unit-device arrays in the strobe receiver, a 5-bit offset trim over about +-40 mV,
       ``strobe_trainer`` before the deskew, residual in the model.
     - The ``offset`` bench prints the receiver's untrimmed worst (31.2 mV of 32 by hand,
       inside the trim's reach) and its even/odd split. The model carries the residual, half a
       trim step. ``strobe_trainer`` sets the trim in the ``model`` bench's training, and the
       ``logic`` bench case ``strobe_offset`` (10 mV) moves it to 13 with the even and odd
       centres within a trim step.
   * - DR3
     - A single switched-capacitor node driven at 4 GHz cannot swing fully, so the deskew
       range compresses to 35 to 42 ps and the steps fall below 1.5 ps from about code 10,
       while an isolated-edge bench would pass.
     - high
     - At least two cascaded loaded stages share the five bits, each node swings fully within
       a UI at the slow corner, 2.7 ps typical step, bench driven by the steady 4 GHz strobe.
     - The ``deskew`` bench at every corner, driven by the steady 4 GHz strobe through a real
       driver. In the last sign-off run the mended cell's least step is 2.55, 3.72 and 1.63 ps
       at tt, ss and ff (1.48 ps at ff before, by hand).
   * - DR4
     - The strobe path at code 16 was longer than the middle of the gap, so the slice fell on
       the departure, trained codes ran to 0 and the demux had 16 ps of hold.
     - high
     - A matched delay after each comparator's NAND, the strobe path budgeted stage by stage,
       trained codes within 12 to 20 at the slow corner.
     - The ``model`` bench prints the centring codes at every corner (12 to 21 by hand at tt, ss,
       ff and the crossed corners), and the ``lane`` runs on the codes that the RTL trains on
       the model at its corner, also at ss with doubled wires.
   * - DR5
     - The deskew window is nearly as wide as the code range, so a bit 4 codes off centre
       touched an end and was flagged by the rule "flag a window that touches an end".
     - medium
     - A window cut by code 0 or 31 is accepted when its visible part reaches a minimum width
       held in a register, and the code is placed half that width inside the visible edge.
       As built, ``deskew_trainer`` centres a cut window on its visible part, which keeps the
       code at least half the minimum width inside the visible edge and nearer the true centre.
       The literal rule put every unskewed bit at ff on code 8, against the model's 18.
     - ``logic`` bench cases in the last sign-off run: ``window_31`` (line 2 skewed by 20 ps,
       window 10 to 31, not flagged) and ``beyond_range`` (line 5 skewed by 80 ps, flagged in
       the deskew step).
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
     - The ``lane`` run ends with the postamble and compares the last data nibble. The
       ``logic`` bench's ``back_to_back`` case (16 and 16 bits, then 20 and 16 bits) checks the
       last nibble of each burst in the host words.
   * - DR8
     - Three full bits, the strobe path and five loaded bits did not fit 15 CPU minutes for
       the lane.
     - medium
     - Only the victim bit is complete; the other seven keep terminations, comparator pairs
       and deskew cells as loads; ``minutes`` set on the lane bench; lane runs first in CI.
     - CPU seconds printed by every ``lane`` run and recorded in the README.
   * - DR9
     - The trip point built in by device ratio drifted from -33.7 mV at ff to -59.5 mV at ss
       (about -0.25 mV/K), next to the slow corner's equal-low state, and the lane made 10
       errors in 128 bits at ss.
     - high
     - ``trip_bias`` and ``vtrip``: a byte-level 5-bit code moves every comparator's trip point,
       and the model bench trains it at each corner from block simulations at that corner.
     - ``model`` bench at every corner (``trip_mv``, ``window_middle_mv``, ``trip_error_mv``,
       ``tcode``); block bench ``benches/blocks/trip_bias.sp``; crossed-corner runs of
       ``make crossed``.
       By hand at the three corners and the four crossed ones, the model's trip code lands on
       12 to 28 and puts the trip point within 1 mV of the middle of the equal states. At ss
       that middle is above what a single 1 after 0s reaches in the transistor comparator, so
       the lane lost single 1s after 0s there until the model gained the comparator's inertia
       (a one-pole law fitted to a pulse deck at the corner), which moved the trained code at
       ss from 24 to 18. By hand at ss (deskew 15, trim 16) the lane gave 0 errors at tcodes 18
       and 20 and 3 to 4 errors at 14, 22 and 24, and the model agreed at every one of them but
       21, where it is one code cautious.
   * - DR10
     - The strobe copy's first half-periods are narrow, and at ss with doubled wires one is
       lost.
     - high
     - Every stage passes the narrowest first half-period at full swing, or the dividers leave
       reset inside the toggling preamble.
       As built, ``gate_delay`` holds ``sl_delayed`` low for the first two strobe cycles after
       the gate rises and then raises it early, so the first pulse on the byte wire is about a
       strobe period wide. Every divider starts on the same edge for every deskew code, and the
       data begins 4 strobe-copy edges after the gate.
     - ``lane`` bench ``min_half_period_ps`` at every corner and at ss with doubled wires, and
       the project's ``first_half_period`` rows on it; the ``deskew`` bench's
       ``min_half_period_ps`` at codes 0 and 31. By hand at ss with doubled wires, every edge
       arrives (136 after the gate) and the narrowest strobe-copy half-period is 97.9 ps at
       full swing, against a lost edge before. The lane still makes errors there
       (``prbs_wire2x`` in ``signoff/pending``).
   * - DR11
     - ``rclk`` rose 60.5 ps before the next change of ``q`` at tt.
     - medium
     - ``rclk`` placed near the middle of the ``q`` window over codes 0 to 31. As built, the
       ``rclk`` divider leaves reset one strobe cycle after the strobe copy starts, and a weak
       inverter into 7.5 fF adds a delay that grows with the corner as the ``q`` path does.
     - ``rclk`` bench at every corner (codes 0, 16 and 31) with the project's ``rclk_setup``
       and ``rclk_hold`` rows, and ``rclk_setup_ps`` and ``rclk_hold_ps`` of every ``lane`` run.
       In the last sign-off run the worst is 164.2 ps (setup at ss, code 31). With doubled wires at ss the setup
       side falls to 133 ps at code 15, because ``q`` crosses the byte wire and ``rclk`` does
       not.
   * - DR12
     - Data path and strobe path spread differently over corners, so an unskewed bit's
       deskew code could leave the 8 to 24 band at a crossed corner.
     - medium
     - The model prints the centring code at every corner; the data path's matched delay was
       lengthened so that the band holds.
     - The matched delay was lengthened by about 20 ps at tt with eight light inverter stages,
       not the deskew's RC stage, which would filter a single bit as the old chain did. The
       ``model`` bench's centring code of an unskewed bit, by hand: 18 at tt, 15 at ss, 21 at ff,
       14 at ss 0 C, 19 at ff 105 C 0.665 V, 21 at ss with fast passives, 12 at ff with slow
       passives, all inside 8 to 24.
   * - DR13
     - The trip trainer tests skewed bits at deskew code 16, so one bit skewed by 30 ps stops
       training.
     - high
     - Train ``tcode`` on a majority at code 16, then again on every bit at the trained deskew
       codes. The model's search follows that order.
     - ``logic`` bench case ``skew30`` in the last sign-off run (line 6 skewed by 30 ps trains to
       deskew 22 against 15 for the others, no flag), and the ``model`` bench's training on the
       RTL at every corner.
   * - DR14
     - The measured gap cannot carry the margin row after the worst offset.
     - high
     - The model measures the gap's sensitivity to offset at ss and ranks the levers, which
       are applied until the row is met or three recorded attempts show it out of reach.
     - ``model`` bench at ss (``margin_ps``, ``ps_per_mv``).
       Unmet: 0.70 ps at ss after three recorded attempts (-2.91, -0.95, 0.70 ps), with
       1.52 ps of gap lost per mV of offset. The model's best lever, unit arrays four times
       larger, adds 5.6 ps. Listed in ``signoff/pending``.
   * - DR15
     - High deskew codes lose the first preamble edge at ss.
     - high
     - The deskew passes the narrowest first half-period at codes 0 and 31 at ss with doubled
       wires, or the dividers leave reset later.
       The blanking of DR10 is the second fix: it sits before the byte wire and the deskew, so
       the dividers start between the same two strobe-copy edges at every code and corner.
     - ``deskew`` bench at every corner with the burst's own strobe at codes 0 and 31, and the
       project's ``deskew_first_half_period`` rows, also at ss with doubled wires.
   * - DR16
     - ``tcode`` is trained once, and a trip point with the comparator's own temperature slope
       ends 8 mV from the equal-low state after moving from 25 C to 105 C.
     - high
     - ``vtrip`` is to carry a temperature slope that cancels the comparator's.
     - ``make temperature`` (trains at one end of 0 to 105 C and runs at the other on the
       model), recorded in the datasheet.
       Unmet: trained at 0 C and run at 105 C the trip point moves -24.6 mV, and +22.9 mV the
       other way (tt process). A PTAT ``trip_bias`` held it within 0.4 mV on the model but
       wandered in the lane and was withdrawn. A second compensated ``trip_bias``, tried by
       hand outside the sign-off run, held it within 0.42 and 0.91 mV on the model with steps
       of 2.05 to 2.44 mV, and made no error in the lane at tt and ss, but its lane at ss
       showed a no-change departure 55 ps before the strobe-copy edge, so it was not landed.
       Listed in ``signoff/pending``.
   * - DR17
     - At ss a lone one-UI bit must pass the trip point by 20 to 25 mV in the lane's edge shape
       before the comparator answers, so the trip window there is about 12 mV wide and the worst
       offset of 14.6 mV loses lone bits.
     - high
     - A second cut of the comparator: equal unit arrays on both inputs with the trip point set
       by the trip current alone, a tail from a replica bias, a lower-resistance first-stage
       load, a second stage before the NAND, a matched delay of a few stages and the strobe
       reference that the model ranks best. Target: a lone bit after a long run flips the
       output with at most 8 mV of overdrive at ss.
     - Built in part (design notes, Comparator second cut): equal 8 + 8 arrays with the trip
       point from the trip current, resistor loads, a peaking second pair, a mirror stage before
       the NAND and eighteen light delay stages. The characterisation's pulse deck, printed by
       the ``model`` and ``lane`` benches, gives a lone UI after a long run at ss 0 mV rising
       and -4 mV falling (``overdrive_up_one_mv``, ``overdrive_down_one_mv``). Training on the
       model succeeds at ss again; the lane there makes 1 error in 128 bits (runs:
       ``signoff sim signoff/umari.toml lane --corner ss`` and ``model --corner ss`` at
       e041285, and the ``.ci/run`` on a clean clone at ef493f4). Not built: the
       replica-biased tail and the choice of strobe reference. Listed in ``signoff/pending``.
   * - DR18
     - No transistor had junction capacitance. The ASAP7 cards zero ``cfs`` and ``cfd`` and the
       instances carried only ``nfin``, so every operating point showed ``cjst = cjdt = 0``, and
       gate_delay's 28 hold-latch stack nodes had no wire load.
     - high
     - Every transistor carries source and drain junction area and perimeter per fin from the
       kit's fin and gate pitch, written by the xschem device symbols from ``nfin`` and by hand
       in the SPICE files, with the rule stated beside the symbols. The stack nodes carry the
       cell's 0.15 fF wire estimate.
     - ``tests/test_junctions.py`` reads every transistor line of every netlist and runs an
       operating point with non-zero ``cjdt``. Every block bench was rerun at tt and ss (design
       notes, Junction capacitance). The ``lane`` bench in ``.ci/run`` on a clean clone at
       commit e8ad640 makes no error at tt and ff (gaps 51.2 and 61.2 ps).
       At ss the comparator's answer to a lone UI slowed (the model's inertia law went from 45
       to 80 ps), training on the model fails and the lane runs on the codes the logic holds.
       Open, listed in ``signoff/pending`` (design notes, Training at the slow corner with
       junctions).
   * - DR19
     - One PRBS7 burst hides the worst patterns. At ss on the trained codes a lone 1 after six
       0s mid-burst is received only at ``tcode`` 17 or below and a lone 0 after ten 1s only at
       20 or above, and a directed burst on transistors lost two such bits.
     - high
     - The model searches the worst patterns (lone bits and two-UI pulses after long runs, both
       parities, both comparators, neighbours at their worst), its margin and pass tables cover
       them, and the lane carries a directed burst built from that search at every corner.
     - Built in part. The model's search (lone bits and two-UI pulses after runs out to the
       channel's settling time, both parities, neighbours static, with or against the victim)
       and the gap, margin and bathtub over it are covered by ``tests/test_model_patterns.py``
       (a single-pole channel worked by hand) and ``tests/test_model_signoff_cases.py``. The
       directed burst is written by the ``model`` bench but not yet run in the lane. Listed in
       ``signoff/pending``.
   * - DR20
     - The margin is taken at the gap's centre. At ss the trained slice sits 4.4 ps off it,
       because the deskew is centred at the first trip code and not again at the final one.
     - medium
     - The margin is taken at the trained slice after the worst offset, and the deskew is
       centred again after the final trip code, in the model and in the RTL.
     - Built. ``tests/test_model_patterns.py`` moves a slice 4 ps either way off a known gap's
       centre; the ``logic`` bench's normal cases compare the deskew at the final trip code.
       In the runs so far the second trip sweep did not move the code.
   * - DR21
     - The model's no-change departures come about 7 ps early at ss, which is the whole of the
       33 % disagreement on the sampling margin.
     - medium
     - The inertia law's delay depends on the response's slope at the threshold, fitted on a
       departure deck from the equal state with the strobe toggling, and pulse heights are
       bisected to 0.5 mV.
     - Not built yet. ``agreement_margin`` stays in ``signoff/pending``.
   * - DR22
     - The first trip-code sweep runs at deskew 16 and has no capture range at ss. With every
       path shifted by 20 ps no trip code passes there.
     - medium
     - A first sweep over ``tcode`` and deskew together, with at least 15 ps of capture either
       side at every corner.
     - Built: a coarse search over trip and deskew codes 2, 6, ... 30 opens the trip step. The
       ``logic`` bench's ``late_ss`` and ``early_ss`` cases (every path 20 ps late or early on
       the ss parameters) train, and ``make coarse-grid`` prints the grid points inside the
       region with every path moved by 15 and 20 ps either way at tt, ss and ff.
   * - DR23
     - The byte routes had no coupling, while ``vtrip``, a high-impedance bias, runs beside the
       full-swing ``sl``, ``slb`` and ``gate``.
     - medium
     - One coupled bundle section describes every byte route in the lane and in the benches:
       0.1 fF/um to ground and 0.05 fF/um to each neighbour, scaled with ``wire_scale`` and
       ``cap_scale``. ``vtrip`` lies between supply tracks and has 10 fF of decoupling at each
       bit.
     - The ``lane`` bench prints ``vtrip_ripple_mv``, the peak-to-peak ripple at the victim's
       comparators during data: 0.14 mV at tt, 0.41 mV at ss and 0.11 mV at ff in ``.ci/run``
       on a clean clone at commit e8ad640.
   * - DR24
     - The strobe spine is RC-limited. With doubled wires its far end swings 11 to 87 %, and
       ``gate_delay``'s blanking of the first two strobe cycles works round it.
     - medium
     - Repeaters on both spines are landed. They bring a 60 ps pulse to full swing at every
       deskew input at ss with doubled wires and add about 26 ps to the strobe path at ss,
       which the coarse search of the training logic finds. The blanking stays, because the
       gate trainer, the model's gate table and the benches count the data from the third
       strobe cycle and must change together.
     - Built in part. The ``deskew`` bench's spine check and narrowest half-period with doubled
       wires (102.6 ps at ss), and the ``lane`` bench with doubled wires at ss (trains, 10
       errors). The lane with the gate one fine step late is not rerun. Listed in
       ``signoff/pending`` (design notes, Spine too slow for doubled wires, Repeaters landed
       with the coarse search).
   * - DR25
     - The comparator's block bench uses a strobe at 0.64 V against the lane's mean of about
       0.62 V at tt and 0.58 V at ss, times the delay with 60 mV or more of overdrive, and hides
       the tail's poor common-mode rejection (the trip point moves -0.19 mV per mV of strobe
       level).
     - low
     - The block bench drives the comparator at the lane's strobe level and prints the lone-bit
       overdrive and the trip point's slope against the strobe level.
     - Built in part: the block bench prints the trip point's slope against the strobe level,
       0.03 mV/mV at ss on the second cut's equal arrays (``tclsh benches/blocksim.tcl
       benches/blocks/comparator.sp ss`` by hand; its operating point does not converge at tt
       and ff), and the lone-bit overdrive comes from
       the characterisation's pulse deck at the lane's strobe level and edge shape. The block
       bench still drives the strobe at 0.64 V. Listed in ``signoff/pending``.
   * - DR26
     - Comments disagreed with their devices: 13 strobe units, a 70 uA tail, an 11 ps steering
       break, four demux delay stages of 0.6 fF, a logic driver fan-out of four, and the
       comparators' energy by subtraction.
     - low
     - Each comment now gives the value at the corner it names: 6 strobe units, about 47 uA of
       tail at ss, a 17 ps break at tt, two loaded delay stages, a fan-out of about 3.3. The
       datasheet's energy split inside the bit says that the subtraction understates the
       comparators.
     - Read in the changed cells and documents.
   * - DR27
     - The comparator's targets do not reach the margin row. Each side of the trained slice
       needs 19.5 ps after the worst offset, which asks for a gap of about 73 ps at ss with no
       offset against 45.2 ps in the lane.
     - high
     - The comparator's target is the row itself: at ss both sides of the slice at least
       19.5 ps after the worst offset and both quantisations.
     - Built in part: the ``model`` bench prints both sides of the trained slice
       (``margin_change_side_ps``, ``margin_departure_side_ps``) at every corner. The target is
       not met, and the ``margin`` row stays in ``signoff/pending``.
   * - DR28
     - Training bursts restart PRBS7 from all ones, so they carry no lone 0 after 1s, while the
       pass tables judge the lane's 128-bit burst.
     - high
     - Pass tables computed on exactly the bits each training burst carries, and trip and
       deskew bursts that carry lone bits of both polarities after long runs, within 5 us.
     - Built: 32-bit bursts, even lines two UI ahead, bound both parities; the trim trainer
       compares uncut edges. The ``logic`` bench on tables of each burst, the
       ``trained_codes_model_errors`` row, and the lane at the trained codes.
   * - DR29
     - A coarse sweep in steps of four codes can step over the ss pass region, a diamond of
       about 6 trip codes by 9 to 11 deskew codes.
     - high
     - A grid step of at most half the smallest extent of the region that the model prints at
       each corner, or a staggered grid.
     - Built: a grid step of 4 codes against the smallest extent of 10 deskew codes at ss
       (``make coarse-grid``, design notes, Coarse search ahead of the first trip sweep). The
       ``logic`` bench's ``between_grid_ss`` case puts the region's centre midway between grid
       codes and trains.
   * - DR30
     - ``vtrip`` settled in 35 to 40 ns behind 250 fF of decoupling and an 80 kohm replica, while
       the trainer changes ``tcode`` every 6 ns burst.
     - high
     - A closed-loop copy drives ``vtrip`` from the DAC's internal reference and settles within
       0.5 mV in at most 4.8 ns after a step of 1, 4 or 28 codes at tt, ss and ff, also with
       doubled wires, at 53 to 59 degrees of phase margin. The burst scheduler moves ``tcode``
       5 ns before the gate of a burst that changes it, and the logic bench judges a burst that
       starts sooner after a change at the code before it.
     - Block bench ``benches/blocks/trip_bias_settling.sp`` at tt, ss and ff with
       ``wire_scale`` 1 and 2, run by hand (design notes, Trip bias settling), and the ``logic``
       bench in the sign-off run.
   * - DR31
     - The model bench draws 24 comparators against the offset bench's 64, about 1.9 mV less
       worst offset, and the CPU budgets are out of date.
     - medium
     - The model and lane benches draw 64 comparators at their corner, the seeds of the
       ``offset`` bench, and every bench prints its CPU seconds (``cpu_s``). The CPU table per
       bench is in the datasheet.
     - Built; its figures come from the sign-off run named in the datasheet.
   * - DR32
     - Training at ss depends on the burst's start state. From another PRBS7 start state the
       gate step fails at ss and the lane makes 2 errors.
     - high
     - The gate step passes on its own pattern at untrained codes at every corner (or the
       coarse search runs first), and training is run at ss over eight start states.
     - Built in part: the training bursts are the logic's own and no longer follow the lane's
       start state; ``make start-states`` trains at ss beside eight start states and the model
       reads each at the trained codes with no error; ``tests/test_model_search.py`` passes the
       gate pattern at untrained codes at tt, ss and ff. The ``logic`` bench's ``lone_zeros_ss``
       case is a listed miss, and the lane on two other start states is not run yet. Listed in
       ``signoff/pending``.
   * - DR33
     - The data lines' ISI closes the window at ss before any offset: 17.4 ps with no offset,
       closed from about 8 mV, and an instantaneous comparator only reaches 18.5 ps. The
       latest changes are lone bits and two-UI pulses after 13- to 14-bit runs.
     - high
     - A per-bit equaliser boosts the pin alone. It drives each comparator's strobe low-pass
       capacitor with minus a high-pass copy of the pin, so pin less strobe sees the pin boosted
       by 3.2 to 7.2 dB at 4 GHz over the four ``boost`` codes and corners while the strobe's
       path and every DC level stay as they were. ``boost`` is trained.
     - ``benches/blocks/equaliser.sp`` at tt, ss, ff and ``make crossed``; the model applies the
       fitted transfer of every code; the ``model`` bench at ss (window 46.7 ps with no offset,
       25.5 ps after 28.5 mV); the ``lane`` bench at every corner on PRBS7 and the directed
       burst.
   * - DR34
     - The comparator's first stage has a gain of 1.24 at ss, so its later stages set a sigma of
       10.7 mV and a worst of 28.6 mV over 64 at ss.
     - high
     - A first-stage gain of at least 3 and unit arrays in every stage whose mismatch reaches the
       input (comparator's third cut).
     - The ``offset`` bench runs at tt and ss (28.5 mV worst and 10.6 mV sigma at ss in the
       clean-clone ``.ci/run`` at 5200de8). A third cut was built and withdrawn: 4.03 mV sigma
       and 13.24 mV worst at ss (``signoff sim signoff/umari.toml offset --corner ss`` by hand),
       but no window at ff in the clean-clone run of 74b9f85 (design notes, Comparator third
       cut). Listed in ``signoff/pending``.
   * - DR35
     - Rows that were met stood in the pending list: ``prbs`` (1 error at ss) and
       ``first_half_period_wire2x``.
     - high
     - Mend the design; a met row never returns to the pending list.
     - ``prbs`` is met at tt, ss and ff with the equaliser, and ``first_half_period_wire2x``
       is met again at ss (107.2 ps, two-fin pass gate in deskew); both have left
       ``signoff/pending`` (clean-clone ``.ci/run`` at 5200de8). ``prbs_wire2x`` is still
       missed (13 errors) and stays listed.
   * - DR36
     - The termination is not calibrated: 49.7, 67.6 and 38.2 ohm at tt, ss and ff.
     - high
     - Termination legs switched by ``zcode`` and calibrated against the board's precision
       resistor by the ``zq`` cell and the logic.
     - Not built yet. Listed in ``signoff/pending``.
   * - DR37
     - The time-gap row reads the PRBS7 burst only, where the worst patterns give much less.
     - medium
     - The lane also runs the model's directed burst of the worst patterns at the same codes, and
       its ``gap_ps`` is the smaller of the two bursts' gaps.
     - ``lane`` bench at every corner: ``directed_errors``, ``directed_gap_ps``,
       ``lane_prbs7_gap_ps`` and ``gap_ps``; the project row ``directed``.
   * - DR38
     - A departure is counted at 10 % off the rail and a change at mid-rail, and nothing shows
       which excursion of ``held`` disturbs ``sn``.
     - medium
     - A steering bench that injects excursions of ``held`` before the slice decides the
       departure threshold.
     - Built in part: ``benches/blocks/steering_excursion.sp`` (``tclsh benches/blocksim.tcl``
       by hand at tt, ss and ff) leaves ``sn`` and ``sn_local`` within 10 % for dips up to
       0.80, 0.85 and 0.75 of ``vdd``. The threshold stays at 10 % in the model and the lane.
       Listed in ``signoff/pending``.
   * - DR39
     - Training places the trim and trip code away from the worst patterns' best (trim 16 or 17
       where 14 aligns the even and odd windows at ss).
     - medium
     - The trim trainer aligns the even and odd windows' centres on the bursts it is judged on.
     - Built in part: the trainer aligns the windows on the 32-bit PRBS7 training bursts, which
       bound both parities. Judging the trim and the deskew on the directed burst together is not
       built. The ``model`` bench prints the trained codes beside the best ones on the searched
       patterns. Listed in ``signoff/pending``.
   * - DR40
     - Setup fails on a stock Debian or Ubuntu Python, which refuses ``pip install``.
     - low
     - The Makefile makes a virtual environment under ``build/`` and runs every Python step
       through it.
     - ``.ci/run`` on a clean clone with the system Python first on the PATH.
   * - DR41
     - A DC-gain-1 equaliser stage at ss drops the comparator below its input range, and one zero
       gives at most 9.1 dB at 4 GHz.
     - high
     - No separate stage: the boost enters through the strobe low-pass capacitor, so every DC
       level the comparator sees stays; the code switches the drivers' feedback resistors, not a
       DC path.
     - ``benches/blocks/equaliser.sp``: DC gain 0.999, drivers at 0.33 to 0.35 V with the pin at
       ``vddq`` and at its lowest level, at least 0.13 V of Vds - Vdsat at ss.
   * - DR42
     - One shared strobe copy per strobe cannot drive the byte's route.
     - high
     - No strobe copy is needed, since no DC level moves; each comparator has its own driver.
     - ``lane`` bench at ss, first data bit read right on both bursts.
   * - DR43
     - The boost step with a deskew sweep at each code breaks the 5 us row, and a 16-bit burst
       holds none of the worst patterns.
     - high
     - The boost step judges every point on one directed burst of 32 data bits, and the model
       bench prints each step's time.
     - Built in part: ``model`` bench (3.39 us at ss, boost step 1.04 us); ``logic`` bench cases
       ``boost_high_ss``, ``boost_middle_ss`` and ``no_boost``. The other steps still judge PRBS7.
   * - DR44
     - The calibrated termination does not hold 10 % without unit arrays, swapped passes and
       recalibration.
     - medium
     - As planned for the ``zq`` cell and ``zq_calibrator``.
     - Not built yet. Listed in ``signoff/pending``.
   * - DR45
     - Offset ahead of the comparator is in no draw.
     - medium
     - The equaliser's devices are drawn with each comparator in the ``offset`` bench and the
       model's draw. Its drive is coupled through capacitors, so they cannot move the trip point.
     - ``offset`` bench and the ``model`` bench's draw (28.5 mV worst and 10.6 mV sigma over 64
       at ss, against 28.6 mV without the equaliser).
   * - R1
     - Each burst writes an odd number of FIFO entries. A 16-bit burst makes 28 strobe edges
       with the gate high, so ``rclk`` writes 7 entries (the demux's reset contents, two
       preamble nibbles and four data nibbles), and ``word_builder`` pairs the next burst's
       halves across words.
     - high
     - Each FIFO entry carries a first-nibble flag; ``word_builder`` restarts its pairing at
       the flag and drops a leftover entry, and the burst's data entries are defined.
     - ``logic`` bench case ``back_to_back``: 16 and 16 bits give four aligned words, and a
       20-bit burst drops its leftover nibble while the next burst stays aligned.
   * - R2
     - Gate training can centre the gate in the idle time before the static preamble when an
       offset holds ``sl`` low while the strobes idle equal. The window then runs from 8 UI
       before to 8 UI after the preamble's start, its centre closes the gate 6 UI early and
       the last nibble is lost, while only the first nibbles are checked.
     - high
     - Place the gate a fixed 2 UI before the window's late edge (the first strobe toggle)
       instead of centring it, and require the last nibble as well as the first.
     - ``logic`` bench: every training case checks that the gate lands about 2 UI before the
       late edge, and ``lost_edge`` checks that a lost strobe edge fails the gate step.
   * - R3
     - Gate training needs correct data before strobe trim and deskew have made it correct.
       22 ps of bit skew, 30 mV of receiver offset and 12 mV of comparator offset add to
       about 42 ps against the 35 ps either side of code 16, so every gate setting fails on a
       correctable byte, and one bit beyond the deskew range stops gate training for all eight.
     - high
     - Train the gate on a pattern that holds each level for four bits, check only the middle
       bits of each nibble, and accept a setting on a majority of the DQ lines.
     - ``logic`` bench: gate training runs before trim and deskew in every case, including
       ``strobe_offset`` (10 mV) and ``beyond_range`` (one line beyond the deskew range), and
       ``gate_never`` times out with a flag.
   * - R4
     - A self-seeding PRBS checker passes a DQ line shorted low (it seeds with zeros and
       predicts zeros), and mixes even-bit with odd-bit errors, so ``strobe_trainer`` can leave
       the receiver offset uncorrected.
     - high
     - Load each checker with the known PRBS7 starting state at the first data nibble, let it
       run freely, and count even-bit and odd-bit errors apart.
     - ``logic`` bench case ``short_low``: line 3 held low after training counts 37 even and
       27 odd errors, and no other line counts any.
