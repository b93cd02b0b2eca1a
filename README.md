# Pinwake

Pinwake is a 256-bit SRAM macro, 16 words of 16 bits, on the IHP SG13G2 kit's sg13_lv devices. It
holds descriptor state in a chip that power-gates the macro's periphery between bursts: a PMOS header
cuts the periphery's supply while the array and the sequencer stay powered, and the macro wakes to its
first read within two clock cycles. A replica bitline times sense enable and ends a pulsed word line,
so the bitlines swing a fraction of the supply and the timing follows the cells over corners.

```
  CLK RST_N CS WE SLEEP ADDR DIN               VDD (always on)
    |                                             |
  +-v--------------------------+   HDR_N   +---------+
  | pw_seq: input flops, clock |---------->| pw_hdr  |---> VDDP, the gated periphery
  | gates, strobes, sleep FSM  |--> READY  +---------+
  +--+-------+--------+--------+
     | A_Q   | WLGO   | PRE_N WE_P D_Q ISO
  +--v-------v-+   +--v-----------------------------------+
  | pw_decoder |   | 16 x pw_colio: precharge, write      |--> DOUT[15:0]
  | 2 predec,  |   | driver, sense amplifier, output latch|
  | 16 wldrv   |   +--^-----------------------^-----------+
  +-----+------+      | BL/BLB x 16           | SAE
        | WL[15:0]  +-+--------------------+  |  +---------+
        +---------->| pw_array: 16 x 16    |--+--| pw_rtim |<-- WLGO, RD
            WLEN <--| cells + replica      | RBL | detect, |
                    | column on RWL, RBL   |<----| latch   |
                    +----------------------+ RWL +---------+
```

A read starts at the rising clock edge. The sequencer releases precharge, waits for the decode, and
raises WLGO. The selected word line and the replica word line rise together; seven replica cells pull
RBL down, and when RBL crosses the detector's threshold, a latch in pw_rtim ends the word lines and
fires the sense amplifiers. The output latch takes only a resolved read, so DOUT holds through writes
and idle cycles. At the falling edge WLGO falls, and precharge returns once the word lines are off.

## Results

Every macro bench simulates the drawn core, pw_array with its replica column, as Magic extracts it
(capacitance only), beside the transistor-level schematic of the periphery and the sequencer's
netlist of kit cells. The figures below are from `signoff sim` runs of this tree, one bench over its
corners at a time (for example `signoff sim signoff/pinwake.toml read --samples 0`, or
`--samples 8` for the sense bench); CI's run, `signoff run signoff/pinwake.toml`, repeats them with
every mismatch sample and leaves its figures in build/signoff/pinwake/report.json.

| row | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| function_tt, function: pattern on the full array, bits | 256 | 256 | | | 256, 256, 256 | | met where run (tt, and sf with 2 samples); the other samples run in CI |
| read_access: clock edge to the slowest DOUT, ns | at most 5.0 | 1.93 | 3.13 | 1.27 | 2.40 | 1.73 | met |
| read_access_tt (stretch), ns | at most 3.0 at tt | 1.93 | | | | | met |
| bl_diff: differential at SAE, mean less 3 sigma of 8 samples, mV | at least 100 | 278 | 233 | 316 | 248 | 293 | met |
| bl_swing: largest bitline swing in a read, VDD | at most 0.45 | 0.285 | 0.269 | 0.294 | 0.291 | 0.276 | met |
| wake_time: wake edge to the first correct read, ns | at most 20 | 11.9 | 13.1 | 11.3 | 12.4 | 11.7 | met |
| wake_retained, bits | 256 | 256 | 256 | 256 | 256 | 256 | met |
| sleep_leakage at ff, 1.32 V, 105 C, nA a bit | at most 25 | | | 21.2 | | | met |
| read_energy at tt, 100 MHz, pJ (VDD + VDDP) | at most 2.0 | 2.50 (0.70 + 1.80) | | | | | not met (signoff/pending) |
| strobe_order, ns (the project's own) | at least 0.05 | 0.141 | | | 0.165 | | met where run |
| dout_hold, bits (the project's own) | 256 | 256 | | | 256 | | met where run |
| wordline_glitch, V (the project's own) | at most 0.2 | 0.004 | | | 0.004 | | met where run |
| dout_cleared, bits (the project's own) | 32 | 32 | 32 | 32 | 32 | 32 | met |
| rbl_undershoot: RBL's lowest level in a read, V (the project's own) | at least -0.1 | -0.013 | +0.006 | -0.024 | -0.056 | +0.053 | met |
| pin_setup and pin_hold at the pins, ns (the project's own) | at most 0.3 and 0.15 | 0.042, 0.041 | 0.077, 0.061 | 0.036, 0.045 | 0.000, 0.088 | 0.064, 0.045 | met; at ss -40 C 0.000, 0.139 |
| far_read_current of the core alone, uA (pw_array's own) | at least 10 | 20.0 | 10.3 | 35.1 | 16.0 | 21.5 | met |

The model, the logic bench and the flow (model_access, logic_bench, logic_checks, logic_reset and
the flow's six rows) are not built yet and stand in signoff/pending with the read energy. The read
energy is over its limit after four recorded attempts; the design failures give its breakdown.

The drawn core (`make layout`, layout/pw_array.tcl) measures 2,149 um2 over its bounding box, and
the bitcell 2.94 x 2.33 um (6.85 um2). signoff/pw_array.toml signs the core off on its own: DRC with
no error, LVS matched, and the far cell's read current through the extracted bitline at every corner
(10.3 uA at ss against 10 uA).

## Commands

On a fresh machine of the project's kind (Debian with the EDA tools and the IHP kit under $PDK_ROOT):

| what | command |
|---|---|
| main job: build, then write and read the pattern at tt, with the words | `bash tools/setup.sh && make run` |
| tests: the project's own tests, `signoff run` on every configuration, the open items | `bash tools/setup.sh && make test` |

`.ci/run` runs the second command. `make generated` types out the regular netlists and decks again
(macro/gen_array.py, macro/gen_pinwake.py, benches/gen_benches.py); the files they write say so.
`make layout` draws the core and writes build/layout/pw_array.gds. `make crossings` runs each
block's shortest bench once at the crossings of the specification's ranges (slow and cold, fast and
hot at low supply, passives against transistors), outside CI; the design's results there are in
doc/crossings.md.

`signoff` is a tool that the project needs: it runs the benches over the specification's corners and
mismatch and judges each figure against the locked limits. Its last line decides. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Simulation time

Every simulation runs on one thread with KLU and Gear integration, ngspice's default tolerances and
a step ceiling of its own; the macro benches add 1e-17 F on every node (cshunt) against the runs
that stopped with "timestep too small" (see the design failures). The whole-macro benches start from the periphery's own reset and find
their operating point by gmin stepping; the read path alone starts without one, from its supplies,
precharged bitlines and cells. CI's last run on a clean clone took 37 minutes on 8 cores and 271 CPU
minutes in all (`time bash .ci/run`: real 37m21s, user 270m2s, sys 0m35s), against the
project's 200; an earlier run of the same benches took 34 minutes and 243 CPU minutes, 159 of
them in the pattern's eleven runs. The table gives one run of each bench at tt from the
`signoff sim` runs above, made while six to eight simulations shared the cores; a run takes one
core, so its wall time is its CPU time.

| bench | what it runs | runs in CI | time of one run at tt |
|---|---|---|---|
| pattern | 16 writes and 17 reads of the whole macro, 345 ns | 11 | 804 s |
| read | a read and its complement, 35 ns | 5, and 5 more with the planted replica fault | 138 s |
| sense | the read path alone, two reads, 19 ns | 40 (8 samples a corner) | 33 s |
| wake | two sleeps and wakes with a read after each, 85 ns | 5 | 227 s |
| leak | asleep with the clock running, 205 ns | 1 (at ff, 1.32 V, 105 C) | 196 s at ff |
| energy | eight reads at 100 MHz, 95 ns | 1 | 286 s |
| pins | ADDR, DIN, CS, WE and SLEEP moved around the edge, 88.5 ns | 6 (and ss at -40 C) | 118 s |
| array_read | the core alone, a far cell's read current, 4 ns | 5 | 16 s |

A whole-macro bench simulates 3,583 devices, and every one costs about the same at each Newton
iteration, so a block's share of a run follows its device count.

| block | devices | share of a pattern run |
|---|---|---|
| pw_array, 256 cells and 16 replica cells (extracted) | 1,632 | 46% |
| pw_seq, the sequencer in kit cells | 944 | 26% |
| 16 pw_colio (precharge, write driver, sense amplifier, output latch) | 640 | 18% |
| pw_decoder | 200 | 6% |
| bench pin buffers and output loads | 134 | 4% |
| pw_rtim, replica column periphery and header | 53 | 1% |

## Layout

| path | contents |
|---|---|
| cells/ | leaf cells in xschem (symbols generated by tools/mksym.py) |
| layout/pw_array.tcl | the core drawn in Magic: bitcell, replica cell, ties and the array |
| macro/ | the levels above in SPICE: array, column periphery, decoder, top |
| rtl/pw_seq.sv | the sequencer, mapped to kit cells by tools/synth_seq.tcl and tools/verilog2spice.py |
| benches/ | ngspice decks; tools/stimulus.py writes their sources and expected words, tools/measure.py their figures |
| signoff/ | the locked limits, the configuration and the open items |
| tests/ | tests of the project's own scripts, their inputs, and planted faults |
| doc/ | datasheet, design review record, design failures, plots |
