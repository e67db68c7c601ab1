# Umari

Umari is the read-data receiver of a host-side LPDDR-style DRAM interface: eight DQ pins at
8 Gb/s and one forwarded strobe pair, on ASAP7 low-threshold FinFETs at 0.7 V. Each bit is
decided as a change or no change from the bit before, after the JAZiO receiver (JAZiO High
Speed Digital I/O Signal Switching Technology, sections II and III), instead of against a
VREF. It is a pre-layout design: leaf cells are xschem schematics on the kit's predictive
models, the lane is simulated in ngspice, and the logic and the model follow.

```
                              ┌─ equaliser (boost[1:0]) ─ drive_a, drive_b (to each strobe low-pass)
 DQ pad ─ termination ─ rx ──┼─ comparator A (pin vs strobe_t) ─┐
                             └─ comparator B (pin vs strobe_c) ─┤
                                                                steering ── held ── sn ── demux ── q[3:0]
 DQS_t/DQS_c pads ─ terminations ─ strobe_receiver ─ gate_delay ─ spine, repeaters ─ deskew ─ sl_copy ─┘
                                                         │
 gate_in (logic) ───────────────────────────────────────┴─ gate (to all NANDs and demux resets), rclk
```

The strobe pair toggles every bit. Every bit compares its pin with both strobes, each through a
resistor-loaded N-type pair, a second pair that peaks against the channel's loss, a mirror
stage and a NAND with the read gate. Each comparator's strobe low-pass capacitor is driven by
the bit's equaliser with an inverted high-pass copy of the pin, which boosts the pin alone by 3
to 7 dB at 4 GHz, set by the byte-level code `boost`, and moves no DC level. An XNOR of the per-bit
strobe copy and the serial output keeps the comparator with the full differential on the held
node on a change, and swaps to the other comparator on no change. The per-bit deskew places
that swap, the slice, inside the time gap between the latest change and the earliest
no-change departure.

The receiver has two references, and both are trained at every corner. The trip point is
moved by a byte-level 5-bit code `tcode`: the `trip_bias` cell turns it into the bias `vtrip`,
which sets a small current through the resistor of every comparator's strobe low-pass. The slice is
placed by the per-bit deskew code. The training logic in `rtl/` (SystemVerilog, on the 2 GHz
host clock) trains the read gate, then `tcode` after a coarse search over `tcode` and deskew
together, the strobe receiver's trim and the eight deskew codes, the boost code on a directed
burst of the worst patterns, then `tcode` again at the trained deskew codes and the deskew codes
once more. The trip, trim and deskew steps read bursts of 32 PRBS7 bits in which the even lines
run two UI ahead of the odd ones, so that each line meets crosstalk from its neighbours, and the
model's pass tables are judged on exactly the bits of each step's bursts. A timing model in
`model/`, fed by block simulations at the same corner, writes per-bit pass tables, and the
`model` and `lane` benches run the RTL in Verilator around those tables and hand the trained
codes to the transistor lane.

## Results

Pre-layout, on the transistor schematics and the model. Limits are the specification's. Every
lane figure is from ngspice on the transistor lane (128 PRBS7 bits, which prove no low error
rate; ngspice's devices are noiseless in transient). Every margin is a model estimate at 1e-12
that assumes 1 ps rms Gaussian strobe-to-data jitter, 5 ps residual skew, half a trim step of
strobe-receiver residual and the worst comparator offset of the model bench's own seeded draw.

| Figure | Result | Limit | Run | Source |
|---|---|---|---|---|
| Bit errors, 128 PRBS7 bits, 8 dB channel, neighbours switching, codes trained by the RTL on the model | 0 at tt, ss and ff, read from the FIFO entries that `rclk` writes, as the logic takes them, with 34 `rclk` rises for 34 nibbles | 0 at every corner | `lane` bench by hand | transistors |
| Bit errors in the model's directed burst of worst lone bits and two-UI pulses, 128 bits, same codes | 0 at tt, ss and ff, read as above | 0 at every corner (project row) | `lane` bench by hand | transistors |
| Bit errors that the model predicts in the lane's 128 PRBS7 bits at the trained codes | 0 at tt, ss and ff | 0 at every corner (project row) | `model` and `lane` benches by hand | model on block simulations |
| Bit errors at ss with every wire load doubled | 4 of 128 PRBS7 bits, 4 of the directed burst's 128 | 0 | `lane` bench by hand | model and transistors |
| Time gap at `held`, the smaller of the two bursts' | 62.8 ps at ss, 67.8 ps at tt, 65.7 ps at ff; -37.1 ps at ss with doubled wires | at least 30 ps at ss | `lane` bench by hand | transistors |
| Equaliser boost of the pin at 4 GHz, `boost` 0 to 3 | 3.7 to 7.2 dB at tt, 4.0 to 7.2 dB at ss, 3.2 to 6.6 dB at ff, DC gain 0.999 | about 4 to 8 dB (plan) | `benches/blocks/equaliser.sp` by hand | transistors |
| Training time, read gate included | 4.00 us at tt and ss, 2.96 us at ff, where the trim search stops at its first trial | at most 5 us | `model` and `lane` benches by hand | RTL in Verilator on the model |
| Trained codes (`tcode`, deskew, trim, `boost`, gate cycle / fine) | tt 16, 9, 15, 1, 3 / 3; ss 24, 6, 14, 1, 3 / 2; ff 12, 14, 16, 0, 3 / 5 | | `lane` bench by hand | RTL on the model |
| `vtrip` settling within 0.5 mV after a step of 1, 4 or 28 codes | at most 3.6 ns at tt and ff, 3.3 ns at ss, 4.8 ns at ss with doubled wires; phase margin 53 to 59 degrees (before the equaliser) | a few ns | `benches/blocks/trip_bias_settling.sp` by hand | transistors |
| `vtrip` ripple at the victim during data | 0.11 mV at tt, 0.70 mV at ss, 0.02 mV at ff | | `lane` bench | transistors |
| Deskew least and largest step, range | 2.45, 2.84 and 81.9 ps at tt, 3.49, 4.07 and 117.6 ps at ss, 1.56, 1.91 and 53.0 ps at ff; 2.59, 4.81 and 99.3 ps at ss with doubled wires | 1.5 to 5 ps, at least 45 ps | `deskew` bench | transistors |
| Narrowest strobe-copy half-period after the gate | 116.7 ps in the lane at tt, 117.1 ps at ss, 120.2 ps at ff, 112.3 ps at ss with doubled wires (by hand); 120.0, 100.7 and 122.6 ps in the deskew bench, 98.9 ps there at ss with doubled wires | at least 40 ps (project row) | `lane` and `deskew` benches | transistors |
| `rclk` against the demux outputs, codes 0, 16 and 31 | at least 181.5 ps of setup and 183.5 ps of hold over tt, ss and ff; in the lane at its code at least 266.7 and 206.9 ps; `rclk` rises on the divider's first cycle after the blanking at tt, ss and ff, and at ss at 0 C and 0.735 V | at least 150 ps (project row) | `rclk` and `lane` benches and `benches/blocks/gate_delay.sp` by hand | transistors |
| Receiver energy, strobe path and `trip_bias` shared over eight bits | 70.3 fJ/bit at tt: 6.8 in the equaliser, 42.8 in the rest of the bit, 20.0 in the strobe path, 0.8 in `trip_bias` (96.8 at ff, 53.4 at ss) | at most 100 fJ/bit at tt | `lane` bench by hand | transistors |
| Worst comparator offset, 64 samples, untrimmed, each comparator with its equaliser drawn | 22.9 mV at tt (8.8 mV sigma) and 28.5 mV at ss (10.6 mV sigma) in the `offset` bench; 22.9, 28.5 and 21.6 mV at tt, ss and ff in the model bench's draw | at most 45 mV | `offset` bench at tt and ss, model bench's draw | transistors, seeded draw |
| Timing margin at an estimated 1e-12, at the trained slice, over PRBS7 and the searched worst patterns | -6.40 ps at ss (change side 14.2 ps, departure side 6.6 ps), after the 28.5 mV worst offset; -8.23 ps at tt (31.5, 4.8 ps), -11.26 ps at ff (30.4, 1.9 ps) | at least 7.5 ps at ss | `model` and `lane` benches by hand | model on block simulations |
| Model against transistors, gap and sampling margin | 1.1 % and 7.1 % at tt, 6.9 % and 11.1 % at ss, 3.4 % and 16.1 % at ff | within 20 % | `lane` bench by hand | model and transistors |
| Logic bench | 292 checks over 24 cases, no failure, and one listed miss (`lone_zeros_ss`, whose burst no host read carries); no output unknown after reset in Icarus | no failure | `logic` bench by hand | RTL |
| Logic after the stock OpenROAD flow, 5 % derate | setup slack 29.4 ps slow and 139.1 ps fast, hold slack 28.3 and 14.6 ps, no route violation, 3047 um2 of placed cells (`flow` bench by hand on the logic with the 32-bit training bursts) | no negative slack, no violation | no negative slack, no violation | `flow` bench | routed layout |
| Active area, one bit and the shared strobe path | 35.2 um2 (19.1 and 16.1 um2, the spine repeaters included), from fin counts and capacitor sizes | | `lane` bench, `benches/area.py` | netlists |
| Planted faults | four, each caught by its row | four, every one caught | faults check of `signoff run` | |
| Channel loss and FEXT at 4 GHz | 8.00 dB, -28.0 dB | 7.5 to 8.5 dB, -29 to -27 dB | `channel` bench | channel model |
| Static data and strobe swing at the pad | 248.1 mV, 149.0 mV at tt | 240 to 260 mV, 140 to 160 mV | `channel` bench | transistor termination |

Every transistor carries source and drain junction area and perimeter (see
`xschem/devices/README.md`), the byte routes are coupled to their neighbours, `vtrip` is driven
by a closed loop that settles in a few ns, and both strobe spines carry repeaters. The figures
in the table are from a clean-clone `.ci/run` at 5200de8 with an empty HOME, unless a row names
another run. It passed its 517 unit tests, met 37 of the 40 spec items (the three misses,
`prbs_wire2x`, `margin` and `agreement_margin`, are on the pending list) and caught all four
planted faults, and its verdict was SIGNOFF OPEN. Its spec check took 3256 s and its faults
check 1757 s. Rows marked by hand are from the benches run one corner at a time on the logic
whose training bursts carry 32 PRBS7 bits (`benches/receiver.py lane --corner tt`, `ss` and
`ff`, and `benches/logic.py`).

The equaliser boosts the pin alone: each comparator's strobe low-pass capacitor returns to the
equaliser's drive, an inverted high-pass copy of the pin, so the comparator sees the pin boosted
and the strobe as before, and no DC level moves (design notes, Equaliser). The comparator is in
its second cut: equal input arrays on resistor loads, a second pair that peaks against the
channel's loss, a mirror stage, and a matched delay of eighteen light stages. Its first stage
has a gain of only 1.24 at ss, so the later stages set most of the 28.5 mV worst offset, and
that offset is what holds the margin row. A third cut with 32 input units a side on bled loads
brought the worst offset at ss to 13.2 mV and the margin there to -1.10 ps, but found no window
at ff and was withdrawn (design notes, Comparator third cut). With doubled wires at ss every
strobe-copy pulse reaches full swing after the gate, since the deskew's pass gate pulls
`sl_copy` down through two fins (design notes, Short low half-periods with doubled wires), but
the lane there still loses 4 bits. The steering cell's block bench still fails at ss (design
notes, Steering).

Open rows are listed, each with its reason, its best figure and its recorded attempts, in
`signoff/pending`, which CI prints. It also lists the design-review cases that are not built
yet.

The release check, `signoff run signoff/umari.toml --release`, has not been run. A release
admits no open item, and `signoff/pending` holds open rows, so its verdict could only be a
failure; it is left until the open rows are closed or carry their three recorded attempts.

## Getting started

On a machine with the tools below, two commands set up what they use and run the receiver:

```
make lane      # the lane at tt: blocks, model, training on the RTL, transistor lane (CORNER=ss for another)
make test      # the unit tests, then the whole sign-off run
```

Both first check that every tool is on the PATH and that the ASAP7 kit is under `PDK_ROOT`
(default `/opt/pdk`), and stop naming the one that is missing. The Makefile makes a virtual
environment in `build/venv` with the first `python3` on the PATH and installs the packages pinned
in `requirements.txt` into it, again whenever that file changes. Every Python step of the Makefile
and of the sign-off benches runs with `build/venv/bin/python`. The project needs
ngspice 45, xschem, Verilator 5, Icarus Verilog, g++, Tcl, Python 3.11 or later with its `venv`
module (`python3-venv` on Debian or Ubuntu), OpenROAD with
the OpenROAD flow scripts under `FLOW_HOME`, Yosys, KLayout's Python module, and `signoff`, the
sign-off tool installed on the machine. `signoff` judges every figure against the locked corners
and rows in `signoff/umari.limits.toml`. Only its last line `SIGNOFF PASS` is a sign-off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the nine leaf cells from `xschem/` into `build/netlist/`, writes the channel subcircuits from `model/channel.py` into `build/channel/` and builds the logic's Verilator bench into `build/logic/` |
| `make lane` | The lane bench by hand at the typical corner (`CORNER=ss` for another), in `build/lane/` |
| `make logic` | The logic bench: the RTL in Verilator around the model's pass tables, and the reset test in Icarus |
| `make flow` | The logic through the stock OpenROAD flow into `build/flow/`, then the `flow` bench's figures and `doc/logic_layout.png` |
| `make test` | The unit tests, then `signoff run signoff/umari.toml` whole |
| `make wire-sweep` | The lane at ss with the wires of one block doubled at a time, then every wire, outside CI (about 95 minutes) |
| `make crossed` | The comparator, `trip_bias`, strobe receiver and deskew block benches at the four crossed corners, outside CI |
| `make crossed-lane` | The lane bench at the four crossed corners with codes trained there, outside CI |
| `make temperature` | `tcode` trained on the model at 0 C and run at 105 C, and the other way round, outside CI |
| `make coarse-grid` | The pass region's extent in trip and deskew codes on the model at tt, ss and ff, and the coarse grid's points inside it with every path moved, outside CI |
| `make start-states` | Training on the model at ss over eight PRBS7 start states with their own neighbour seeds, outside CI |
| `make equaliser-plot` | The equaliser's measured and fitted transfer at every boost code at tt, ss and ff into `doc/equaliser.png`, outside CI |

`.ci/run` installs what it uses and runs `make` and `make test`. A block bench can be run alone
while designing with `tclsh benches/blocksim.tcl benches/blocks/CELL.sp CORNER [temp=T vdd=V ...]`,
and the model bench by hand with `build/venv/bin/python benches/receiver.py model --corner ss [--temp T ...]`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells and their symbols, device symbols, `xschemrc` |
| `rtl/` | The logic in SystemVerilog: read FIFO, word builder, PRBS checkers, the gate, trip, strobe, deskew and boost trainers, the directed-burst checker, time-outs, registers, burst scheduler and the top `umari_logic` |
| `spice/` | Hand-written bit, load bit, strobe path, byte wire and lane subcircuits, the bench DRAM driver, behavioural stand-ins used only while closing the lane |
| `benches/` | The `channel`, `offset`, `deskew`, `rclk`, `logic`, `flow`, `model` and `lane` command benches (the last two in `receiver.py`), the wire sweep, the area estimate, the training harness, the block characterisation at a corner, the seeded mismatch draw, the lane measurements, block benches in `benches/blocks/`, the logic's Verilator and Icarus benches in `benches/logic/`, the crossed-corner and temperature scripts |
| `model/` | Channel generator, read-burst patterns, and the timing model: open-drain edge responses, per-bit crossings and departures through the comparator's inertia law, offset and jitter, margin and bathtub, centring search, pass tables for the logic |
| `flow/` | The logic's stock OpenROAD flow: `config.mk`, the SDC, pin placement, the routing settings, `flow.sh` that runs it, the report script of the `flow` bench and the layout drawing |
| `signoff/` | `umari.toml`, the locked `umari.limits.toml` and `pending` |
| `tests/` | Unit tests of the measurements, the channel, the burst, the model, the characterisation, the mismatch draw, the deskew and rclk benches, the training harness, the area, the wire sweep and the flow bench's parser; test inputs in `tests/cases/` (block parameters written by the characterisation, flow reports); the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design notes, plots |
