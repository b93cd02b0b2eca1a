# Crossings

The corners hold each of the specification's ranges at one end with the others at theirs. Before
the corners were closed, each block's shortest bench ran once at the crossings that no corner
covers: ss transistors at 1.08 V and -40 C, ff at 1.08 V and 105 C, ff transistors with the wcs
resistors and capacitors at 1.32 V and -40 C, and ss transistors with the bcs ones at 1.08 V and
105 C. You can repeat them with `make crossings`, which writes build/crossings/results.md; CI does
not run them. Every figure below is from that run, made before the sequencer was routed and before
the read, sense and model benches took their tighter charge tolerance, with the drawn core extracted
(capacitance only), the periphery from its schematic and the sequencer from its Yosys netlist. The
crossings have not been run again on the routed sequencer.

| bench (block) | figure | ss, 1.08 V, -40 C | ff, 1.08 V, 105 C | ff, wcs, 1.32 V, -40 C | ss, bcs, 1.08 V, 105 C | limit |
|---|---|---|---|---|---|---|
| array_read (pw_array) | far cell's read current (uA) | 13.8 | 16.0 | 35.1 | 10.3 | at least 10 |
| sense (read path) | bitline differential at SAE, no mismatch (mV) | 297 | 253 | 341 | 256 | at least 100 |
| pins (pw_seq) | setup, hold (ns) | 0.000, 0.139 | 0.016, 0.045 | 0.036, 0.045 | 0.000, 0.139 | at most 0.3, 0.15 |
| pins (pw_seq) | wrong outcomes of CS, WE and SLEEP | 0 | 0 | 0 | 0 | 0 |
| pins (pw_seq) | WLGO after the last predecoder move (ns) | 0.336 | 0.204 | 0.125 | 0.336 | at least 0.05 |
| read (whole macro) | read access (ns) | 3.08 | 1.97 | 1.27 | 3.13 | at most 5.0 |
| read (whole macro) | bitline swing (VDD) | 0.319 | 0.284 | 0.294 | 0.269 | at most 0.45 |
| read (whole macro) | RBL's lowest level (V) | -0.096 | +0.049 | -0.024 | +0.006 | at least -0.1 |
| wake (pw_hdr, sleep sequence) | wake edge to the first correct read (ns) | 13.1 | 12.0 | 11.3 | 13.1 | at most 20 |
| wake (pw_hdr, sleep sequence) | bits retained | 256 | 256 | 256 | 256 | 256 |

Every row holds at every crossing. The read access at ss and -40 C and at ss with bcs passives is
above 3 ns, but the stretch row that asks for 3 ns applies at tt alone. The thinnest margin is RBL's
lowest level at ss and -40 C, 4 mV above the project's own limit: there the detector trips lowest
(0.532 VDD) and RWL's fall couples RBL down from nearer ground. A first set of narrower WLEN and SAE
drivers, tried for the read energy, took it to -0.116 V there and was taken back (see the design
failures).

## Detector alone

`make crossings-detector` runs the detector with WLEN loaded by its row drivers, at each corner and
at the crossings. The trip is the RBL level at which DET crosses half the supply in a DC sweep; the
delays are taken from RBL passing that level while it falls at 4 V/ns.

| condition | VDD (V) | T (C) | trip (VDD) | to DET (ps) | to WLEN (ps) | to word line off (ps) | to SAE (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 0.573 | 82 | 125 | 207 | 209 |
| ss | 1.08 | 105 | 0.564 | 100 | 156 | 282 | 285 |
| ff | 1.32 | -40 | 0.586 | 67 | 100 | 156 | 159 |
| sf | 1.08 | -40 | 0.583 | 90 | 142 | 243 | 248 |
| fs | 1.32 | 105 | 0.567 | 76 | 112 | 185 | 189 |
| ss, cold | 1.08 | -40 | 0.532 | 102 | 157 | 281 | 286 |
| ff, hot, low supply | 1.08 | 105 | 0.605 | 76 | 118 | 201 | 205 |
| fs, low supply | 1.08 | 105 | 0.553 | 89 | 134 | 237 | 241 |
