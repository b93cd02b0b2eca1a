# Crossings

The corners hold each of the specification's ranges at one end with the others at theirs. Before
the corners were closed, each block's shortest bench ran once at the crossings that no corner
covers: ss transistors at 1.08 V and -40 C, ff at 1.08 V and 105 C, ff transistors with the wcs
resistors and capacitors at 1.32 V and -40 C, and ss transistors with the bcs ones at 1.08 V and
105 C. You can repeat them with `make crossings`, which writes build/crossings/results.md; CI does
not run them. Every figure below is from that run of this tree, with the drawn core extracted
(capacitance only), the periphery from its schematic and the sequencer from its routed netlist.

| bench (block) | figure | ss, 1.08 V, -40 C | ff, 1.08 V, 105 C | ff, wcs, 1.32 V, -40 C | ss, bcs, 1.08 V, 105 C | limit |
|---|---|---|---|---|---|---|
| array_read (pw_array) | far cell's read current (uA) | 13.9 | 16.0 | 35.1 | 10.2 | at least 10 |
| array_read (pw_array) | replica column's current over a far cell's | 6.98 | 6.94 | 6.91 | 7.03 | at least 6.5 |
| sense (read path) | bitline differential at SAE, no mismatch (mV) | 302 | 256 | 345 | 260 | at least 100 |
| pins (pw_seq) | setup, hold (ns) | 0.065, 0.103 | 0.059, 0.051 | 0.057, 0.006 | 0.065, 0.103 | at most 0.3, 0.15 |
| pins (pw_seq) | wrong outcomes of CS, WE and SLEEP | 0 | 0 | 0 | 0 | 0 |
| pins (pw_seq) | WLGO after the last predecoder move (ns) | 0.311 | 0.191 | 0.116 | 0.311 | at least 0.05 |
| read (whole macro) | read access (ns) | 3.04 | 1.98 | 1.28 | 3.12 | at most 5.0 |
| read (whole macro) | bitline swing (VDD) | 0.320 | 0.287 | 0.299 | 0.274 | at most 0.45 |
| read (whole macro) | RBL's lowest level (V) | -0.099 | +0.040 | -0.035 | -0.008 | at least -0.1 |
| wake (pw_hdr, sleep sequence) | wake edge to the first correct read (ns) | 13.1 | 12.0 | 11.3 | 13.2 | at most 20 |
| wake (pw_hdr, sleep sequence) | bits retained | 256 | 256 | 256 | 256 | 256 |

Every row holds at every crossing. The read access at ss and -40 C and at ss with bcs passives is
above 3 ns, but the stretch row that asks for 3 ns applies at tt alone. The thinnest margin is RBL's
lowest level at ss and -40 C, 0.6 mV above the project's own limit (-0.096 V before the sequencer
was routed): there the detector trips lowest (0.532 VDD) and RWL's fall couples RBL down from nearer
ground. A first set of narrower WLEN and SAE drivers, tried for the read energy, took it to -0.116 V
there and was taken back (see the design failures).

## Detector alone

`make crossings-detector` runs the detector with WLEN loaded by its row drivers, at each corner and
at the crossings. The trip is the RBL level at which DET crosses half the supply in a DC sweep; the
delays are taken from RBL passing that level while it falls at 4 V/ns.

| condition | VDD (V) | T (C) | trip (VDD) | to DET (ps) | to WLEN (ps) | to word line off (ps) | to SAE (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 0.573 | 84 | 128 | 209 | 215 |
| ss | 1.08 | 105 | 0.564 | 102 | 159 | 285 | 294 |
| ff | 1.32 | -40 | 0.586 | 69 | 102 | 158 | 164 |
| sf | 1.08 | -40 | 0.583 | 93 | 145 | 246 | 256 |
| fs | 1.32 | 105 | 0.567 | 78 | 114 | 188 | 194 |
| ss, cold | 1.08 | -40 | 0.532 | 105 | 160 | 284 | 295 |
| ff, hot, low supply | 1.08 | 105 | 0.605 | 78 | 121 | 203 | 212 |
| fs, low supply | 1.08 | 105 | 0.553 | 91 | 137 | 240 | 248 |
