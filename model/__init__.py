"""Timing model of the read receiver, its modules in signal-path order.

1. burst: read bursts of the bench DRAM and its driver controls
2. channel, pulse: the bench channel's ladders and their terminated responses
3. waveform: pin and strobe waveforms at rx
4. front_end: the data equaliser on the pin
5. inertia: the comparator's law
6. timing: change crossings and departures at the comparators, steering and the slice at held
7. search, patterns: the logic's centring on the model and the worst read patterns
8. margin: gap after offset, margin at 1e-12 and bathtub

blocks holds the block parameters that every stage reads, tables writes the logic's pass tables,
and report runs the whole chain at one corner.
"""
