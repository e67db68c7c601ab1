# Junction geometry of the FinFET symbols

The ASAP7 BSIM-CMG cards give no junction geometry and set `cfs = cfd = 0`, so an instance that
carries only `nfin` has no source or drain capacitance at all. The `nfet` and `pfet` symbols here
write the junction area and perimeter from `nfin` on every instance, and a transistor written by
hand in a SPICE file must carry the same four values.

We treat each source and drain as its own diffusion of n fins at the 27 nm fin pitch, 33 nm long
(the 54 nm contacted gate pitch less the 21 nm gate). The perimeter counts the outer edge and the
two sides but not the edge along the gate. No diffusion is shared with a neighbouring device, so
the figures are conservative for a layout that merges drains.

| Parameter      | Value for nfin = n              |
|----------------|---------------------------------|
| `asej`, `adej` | n × 27 nm × 33 nm = n × 891e-18 m² |
| `psej`, `pdej` | n × 27 nm + 2 × 33 nm = (27 n + 66) nm |

The values are written as plain numbers, for example nfin = 4 gives
`asej=3564e-18 adej=3564e-18 psej=174n pdej=174n`. On the TT card a 4-fin `nmos_lvt` with
these values shows `cjdt` of about 0.08 fF at 0.35 V after `op`, and 0 without them.
