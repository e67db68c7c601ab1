# Umari

Umari is the read-data receiver of a host-side LPDDR-style DRAM interface: eight DQ pins at
8 Gb/s and one forwarded strobe pair, on ASAP7 low-threshold FinFETs at 0.7 V. Each bit is
decided as a change or no change from the bit before, after the JAZiO receiver (JAZiO High
Speed Digital I/O Signal Switching Technology, sections II and III), instead of against a
VREF. It is a pre-layout design: leaf cells are xschem schematics on the kit's predictive
models, the lane is simulated in ngspice, and the logic and the model follow.

```
 DQ pad ─ termination ─ rx ──┬─ comparator A (pin vs strobe_t) ─┐
                             └─ comparator B (pin vs strobe_c) ─┤
                                                                steering ── held ── sn ── demux ── q[3:0]
 DQS_t/DQS_c pads ─ terminations ─ strobe_receiver ─ gate_delay ─ byte wire ─ deskew ─ sl_copy ─┘
                                                         │
 gate_in (logic) ───────────────────────────────────────┴─ gate (to all NANDs and demux resets), rclk
```

The strobe pair toggles every bit. Every bit compares its pin with both strobes through a
low-gain N-type differential amplifier and a NAND with the read gate. An XNOR of the per-bit
strobe copy and the serial output keeps the comparator with the full differential on the held
node on a change, and swaps to the other comparator on no change. The per-bit deskew places
that swap, the slice, inside the time gap between the latest change and the earliest
no-change departure.

## Results

First cut on the transistor schematics, pre-layout. Limits are the specification's. Each
figure comes from ngspice on the transistor schematics unless the source says otherwise.

| Figure | Result | Limit | Run | Source |
|---|---|---|---|---|
| Bit errors, 128 PRBS7 bits, 8 dB channel, neighbours switching | 0 at tt and ff, 10 at ss | 0 at every corner | `lane` bench in `signoff run` | transistors, untrained codes |
| Change/no-change time gap at `held` | 48.0 ps at tt, 53.6 ps at ff, not measurable at ss | at least 30 ps at ss | `lane` bench in `signoff run` | transistors |
| Receiver energy, strobe path shared over eight bits | 38.4 fJ/bit at tt | at most 100 fJ/bit at tt | `lane` bench in `signoff run` | transistors |
| Deskew step and range | 2.38 to 3.18 ps and 84.2 ps at tt; 3.38 to 4.83 ps and 118.6 ps at ss; 1.47 to 2.03 ps and 54.8 ps at ff | 1.5 to 5 ps, at least 45 ps | `benches/blocks/deskew.sp` | transistors, block bench outside sign-off |
| Comparator trip point, gain | -39.7 mV, 4.4 at tt | | `benches/blocks/comparator.sp` | transistors |
| Channel loss and FEXT at 4 GHz | 8.00 dB, -28.0 dB | 7.5 to 8.5 dB, -29 to -27 dB | `channel` bench | channel model |
| Static data and strobe swing at the pad | 248.1 mV, 149.0 mV at tt | 240 to 260 mV, 140 to 160 mV | `channel` bench | transistor termination |
| Lane CPU time | 688 to 833 s | 900 s | `lane` bench | |

128 bits prove no low error rate, and ngspice's devices are noiseless in transient. The codes
are fixed (deskew 16, gate fine 3, strobe trim 16) until the training logic and the model
exist, so the slow corner is not closed yet. The offset, margin, training, agreement, logic
and flow rows have no bench yet.

Open rows and parts not yet built are listed, each with its reason, in `signoff/pending`,
which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the seven leaf cells from `xschem/` into `build/netlist/` and writes the channel subcircuits from `model/channel.py` into `build/channel/` |
| `make lane` | The transistor lane at the typical corner (`CORNER=ss` for another): prints errors, bits, time gap, energy and CPU seconds and writes `doc/eye_held_tt.png` |
| `make test` | The unit tests, then `signoff run signoff/umari.toml` whole |

`.ci/run` installs the pinned Python packages of `requirements.txt` and runs `make` and
`make test`. A block bench can be run alone while designing with
`tclsh benches/blocksim.tcl benches/blocks/CELL.sp CORNER`.

The project needs `signoff`, the sign-off tool installed on the machine, besides ngspice 45,
xschem, Python 3.11 and Tcl. It judges every figure against the locked corners and rows in
`signoff/umari.limits.toml`. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells and their symbols, device symbols, `xschemrc` |
| `spice/` | Hand-written bit, load bit, strobe path, byte wire and lane subcircuits, the bench DRAM driver, behavioural stand-ins used only while closing the lane |
| `benches/` | The `channel` and `lane` command benches and their measurements, block benches in `benches/blocks/` |
| `model/` | Channel generator and the read-burst patterns |
| `signoff/` | `umari.toml`, the locked `umari.limits.toml` and `pending` |
| `tests/` | Unit tests of the measurements, the channel and the burst |
| `doc/` | Datasheet, design review, design notes, plots |
