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
raises WLGO. The selected word line and the replica word line rise together; eight replica cells pull
RBL down, and when RBL crosses the detector's threshold, a latch in pw_rtim ends the word lines and
fires the sense amplifiers. The output latch takes only a resolved read, so DOUT holds through writes
and idle cycles. At the falling edge WLGO falls, and precharge returns once the word lines are off.

## Results

Every figure comes from the transistor-level schematic in ngspice, with estimated wire loads: nothing
is drawn or extracted yet, so rows that the specification asks of the extracted core are still held to
the schematic. Each run leaves its figures in build/signoff/pinwake/report.json.

The figures below are from one `signoff run signoff/pinwake.toml` of this tree (8 cores, 83
minutes for the rows), made before the decks' absolute tolerances were set to 0.1 nA and 10 uV; CI's
run gives the current figures and prints what stays open. Mismatch rows give the range over their
samples.

| row | limit | tt | other corners (ss / ff / sf / fs) | status |
|---|---|---|---|---|
| function_tt: pattern on the full array | 256 of 256 bits | 256 | (tt only) | met |
| function: pattern, 2 mismatch samples a corner | 256 of 256 bits | 256, 256 | ss 256 and one run stopped; ff 256, 256; sf both runs stopped; fs 256 and one run stopped | runs stopped with "timestep too small" as the sense amplifiers fired; see below |
| read_access: clock edge to the slowest output | at most 5.0 ns | 1.99 ns | 3.18 / 1.33 / 2.42 / 1.84 ns | met on the schematic |
| read_access_tt (stretch) | at most 3.0 ns at tt | 1.99 ns | | met on the schematic |
| bl_diff: differential at SAE, 8 mismatch samples | at least 100 mV, mean less 3 sigma | 383 to 399 mV | 322-333 / 442-459 / 359-373 / 402-417 mV | met on the schematic |
| bl_swing: largest bitline swing in a read | at most 0.45 VDD | 0.554 | 0.504 / 0.586 / 0.578 / 0.520 | not met (signoff/pending) |
| wake_time: wake edge to the first correct read | at most 20 ns | 12.0 ns | 13.2 / 11.3 / 12.4 / 11.8 ns | met |
| wake_retained | 256 bits | 256 | 256 at every corner | met |
| sleep_leakage at ff, 1.32 V, 105 C | at most 25 nA a bit | | 19.0 nA a bit (ff) | met |
| read_energy at tt, 100 MHz | at most 2 pJ | 2.42 pJ | (tt only) | not met (signoff/pending) |
| model_access | at most 10% | | | not built (signoff/pending) |
| logic_bench, logic_checks, logic_reset | 0 mismatches, 1000 checks, 0 unknown outputs | | | not built (signoff/pending) |
| flow rows: routing, derate, slack at slow and fast | 0 violations, 5%, no negative slack | | | not built (signoff/pending) |
| core_area (stretch) | reported | | | not drawn |
| strobe_order (the project's own) | at least 0.05 ns | 0.27 ns | 0.40 (ss, sample 2) / 0.18 (ff) ns | met where the runs finished |
| dout_hold (the project's own) | 256 bits | 256 | 256 where the runs finished | met where the runs finished |
| wordline_glitch (the project's own) | at most 0.2 V | 2.7 mV | 2.2 mV (ss) / 4.1 mV (ff) | met where the runs finished |
| dout_cleared (the project's own) | 32 bits | 32 | 32 at every corner | met |

In that run, four of the ten mismatch runs of the pattern (ss sample 1, sf samples 1 and 2, fs sample
2) stopped with "timestep too small" or ran past their limit, each about 2.3 ns after a read's edge,
as the sense amplifiers fired. The cause was the solver's pivot order, and every simulation now uses
KLU (see the design failures). Every figure is from the schematic with estimated wire loads; the
rows that the specification asks of the extracted core are held to the schematic until the core is
drawn.

## Commands

On a fresh machine of the project's kind (Debian with the EDA tools and the IHP kit under $PDK_ROOT):

| what | command |
|---|---|
| main job: build, then write and read the pattern at tt, with the words | `bash tools/setup.sh && make run` |
| tests: the project's own tests, `signoff run` on every configuration, the open items | `bash tools/setup.sh && make test` |

`.ci/run` runs the second command. `make generated` types out the regular netlists and decks again
(macro/gen_array.py, macro/gen_pinwake.py, benches/gen_benches.py); the files they write say so.

`signoff` is a tool that the project needs: it runs the benches over the specification's corners and
mismatch and judges each figure against the locked limits. Its last line decides. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Simulation time

Every simulation runs on one thread with KLU and Gear integration, from the periphery's own reset,
with ngspice's default tolerances and a 1 ns step ceiling. The table gives the time of one run at tt
with the decks as they stand, while other simulations shared the machine's eight cores. A run
takes one core, so its wall time equals its CPU time.

| bench | what it runs | time of one run at tt |
|---|---|---|
| pattern | 16 writes and 17 reads of the whole macro, 345 ns (3,961 points, 24,589 iterations) | 720 s |
| read | a read and its complement, 35 ns | 91 s |
| sense | the read path alone, two reads, 19 ns (about 220 points) | 43 s (sample 1) |
| wake | two sleeps and wakes with a read after each, 85 ns | 239 s |
| leak | asleep with the clock running, 205 ns (at ff, 1.32 V, 105 C) | 154 s |
| energy | eight reads, 95 ns | 381 s |

The pattern's mismatch runs took from 620 s (ss) to 758 s (ff, sample 2), 6,700 s in all for the
ten that finish and the run at tt. The run at sf, sample 1, stops at 247 ns (see the design
failures). The read path alone took from 34 s to 43 s at ff and sf, and 62 s at fs (samples 1 and
2). Each whole-macro run spends about 40 s (tt) to 90 s (-40 C) in its operating point.

CI's time has not been measured on this tree. From the runs above, CI's runs (11 pattern, 40 sense,
5 read and 5 more for the replica fault, 5 wake, one leak, one energy) add up to about 200 CPU
minutes, and the slowest run is 13 minutes.

A whole-macro bench simulates 3,567 devices, and every one costs about the same at each Newton
iteration (about 7 us), so a block's share of a run follows its device count.

| block | devices | share of a pattern run at tt |
|---|---|---|
| pw_array, 256 cells and 16 replica cells | 1,632 | 46% |
| pw_seq, the sequencer in kit cells | 924 | 26%, about 190 s |
| 16 pw_colio (precharge, write driver, sense amplifier, output latch) | 624 | 17% |
| pw_decoder | 200 | 6% |
| bench pin buffers and output loads | 134 | 4% |
| pw_rtim, replica column periphery and header | 53 | 1% |

## Layout

| path | contents |
|---|---|
| cells/ | leaf cells in xschem (symbols generated by tools/mksym.py) |
| macro/ | the levels above in SPICE: array, column periphery, decoder, top |
| rtl/pw_seq.sv | the sequencer, mapped to kit cells by tools/synth_seq.tcl and tools/verilog2spice.py |
| benches/ | ngspice decks; tools/stimulus.py writes their sources and expected words, tools/measure.py their figures |
| signoff/ | the locked limits, the configuration and the open items |
| tests/ | tests of the project's own scripts, their inputs, and planted faults |
| doc/ | datasheet, design review record, design failures, plots |
