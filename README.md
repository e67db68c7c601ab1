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

The receiver has two references, and both are trained at every corner. The trip point is
moved by a byte-level 5-bit code `tcode`: the `trip_bias` cell turns it into the bias `vtrip`,
which sets a small current through a resistor in every comparator's pin input. The slice is
placed by the per-bit deskew code. The training logic in `rtl/` (SystemVerilog, on the 2 GHz
host clock) trains the read gate, the strobe receiver's trim, `tcode` and the eight deskew
codes in that order, then `tcode` again at the trained deskew codes. A timing model in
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
| Bit errors, 128 PRBS7 bits, 8 dB channel, neighbours switching, model's codes | 0 at tt and ff, 4 at ss | 0 at every corner | `lane` bench in `signoff run` | transistors |
| Time gap at `held` | 56.6 ps at tt, 60.6 ps at ff, not measurable at ss | at least 30 ps at ss | `lane` bench in `signoff run` | transistors |
| Receiver energy, strobe path and `trip_bias` shared over eight bits | 37.9 fJ/bit at tt | at most 100 fJ/bit at tt | `lane` bench in `signoff run` | transistors |
| Worst comparator offset, 64 samples, untrimmed | 13.8 mV at tt (sigma 5.3 mV); strobe receiver 31.2 mV of 32, inside its trim | at most 45 mV | `offset` bench in `signoff run` | transistors, seeded draw |
| Timing margin at an estimated 1e-12 | -0.96 ps at ss (0.60 at tt, 6.43 at ff) | at least 7.5 ps at ss | `model` bench in `signoff run` | model on block simulations |
| Model's deterministic gap, and after the worst offset | 45.1 and 24.1 ps at ss, 51.1 and 27.2 ps at tt | | `receiver.py model` by hand | model |
| Model against transistors, gap and sampling margin | 9.8 % and 9.9 % at tt (model 51.1 and 25.4 ps, lane 56.6 and 28.2 ps), 5.6 % and 5.3 % at ff, no lane gap at ss | within 20 % | `lane` bench in `signoff run` | model and transistors |
| Trip point less window middle at the trained `tcode` | within 1 mV at tt, ss, ff and the four crossed corners | within 8 mV | `receiver.py model` by hand | comparator block simulation and model |
| Trained deskew code of an unskewed bit | 12 to 21 over those seven corners | 8 to 24 | `receiver.py model` by hand | model |
| Channel loss and FEXT at 4 GHz | 8.00 dB, -28.0 dB | 7.5 to 8.5 dB, -29 to -27 dB | `channel` bench | channel model |
| Static data and strobe swing at the pad | 248.1 mV, 149.0 mV at tt | 240 to 260 mV, 140 to 160 mV | `channel` bench | transistor termination |
| Lane bench CPU time, model part and lane | 200 to 235 s and 641 to 675 s | model part within 240 s | `lane` bench in `signoff run` | |

The last `signoff run` (CI on a clean clone, about 17 minutes on 8 cores) ends SIGNOFF OPEN
with 11 of its 29 spec items passed and every failure on the pending list.

Open rows and parts not yet built are listed, each with its reason, in `signoff/pending`,
which CI prints. The slow corner is not closed: the model has no comparator inertia yet, so
at ss its trip code sits where the transistor comparator misses a single 1 after 0s, and the
margin row is out of reach so far (-0.96 ps on the landed cells, best 0.70 ps over three
recorded attempts, see `doc/design_notes.rst`). The trip code also carries no temperature
slope yet, so a code trained at one end of 0 to 105 C is 23 to 25 mV off at the other.

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the eight leaf cells from `xschem/` into `build/netlist/`, writes the channel subcircuits from `model/channel.py` into `build/channel/` and builds the logic's Verilator bench into `build/logic/` |
| `make lane` | The transistor lane alone at the typical corner with fixed codes (`CORNER=ss` for another) |
| `make logic` | The logic bench: the RTL in Verilator around the model's pass tables, and the reset test in Icarus |
| `make test` | The unit tests, then `signoff run signoff/umari.toml` whole |
| `make crossed` | The comparator, `trip_bias`, strobe receiver and deskew block benches at the four crossed corners, outside CI |
| `make crossed-lane` | The lane bench (blocks, model, training on the RTL, transistor lane) at the four crossed corners, outside CI |
| `make temperature` | `tcode` trained on the model at 0 C and run at 105 C, and the other way round, outside CI |

`.ci/run` installs the pinned Python packages of `requirements.txt` and runs `make` and
`make test`. A block bench can be run alone while designing with
`tclsh benches/blocksim.tcl benches/blocks/CELL.sp CORNER [temp=T vdd=V res_scale=R ...]`,
and the model bench by hand with `python3 benches/receiver.py model --corner ss [--temp T ...]`.

The project needs `signoff`, the sign-off tool installed on the machine, besides ngspice 45,
xschem, Python 3.11 and Tcl. It judges every figure against the locked corners and rows in
`signoff/umari.limits.toml`. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells and their symbols, device symbols, `xschemrc` |
| `spice/` | Hand-written bit, load bit, strobe path, byte wire and lane subcircuits, the bench DRAM driver, behavioural stand-ins used only while closing the lane |
| `benches/` | The `channel`, `offset`, `model` and `lane` command benches (the last two in `receiver.py`), the block characterisation at a corner, the seeded mismatch draw, the lane measurements, block benches in `benches/blocks/`, the crossed-corner and temperature scripts |
| `model/` | Channel generator, read-burst patterns, and the timing model: edge responses, per-bit crossings and departures, offset and jitter, margin and bathtub, centring search, pass tables |
| `signoff/` | `umari.toml`, the locked `umari.limits.toml` and `pending` |
| `tests/` | Unit tests of the measurements, the channel, the burst, the model, the characterisation and the mismatch draw; test inputs in `tests/cases/` |
| `doc/` | Datasheet, design review, design notes, plots |
