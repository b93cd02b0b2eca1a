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

Every macro bench simulates the drawn core as Magic extracts it (capacitance only), beside the
transistor-level schematics of the periphery and the routed sequencer. The figures below are from
CI's run of this tree on a clean clone (`signoff run signoff/pinwake.toml` and `signoff run
signoff/pw_array.toml`, every mismatch sample included), which leaves them in
build/signoff/NAME/report.json. Times are in ns.

| row | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| function_tt and function: pattern on the whole array, bits (nominal, and 2 mismatch samples a corner) | 256 | 256 | 256 | 256 | 256 | 256 | met |
| read_access: clock edge to the slowest DOUT | at most 5.0 | 1.96 | 3.13 | 1.30 | 2.36 | 1.81 | met |
| read_access_tt (stretch) | at most 3.0 at tt | 1.96 | | | | | met |
| bl_diff: differential at SAE, mean less 3 sigma of 8 samples, mV | at least 100 | 278 | 235 | 317 | 248 | 294 | met |
| bl_swing: largest bitline swing in a read, VDD | at most 0.45 | 0.288 | 0.272 | 0.298 | 0.294 | 0.278 | met |
| wake_time: wake edge to the first correct read | at most 20 | 12.0 | 13.2 | 11.3 | 12.4 | 11.8 | met |
| wake_retained, bits | 256 | 256 | 256 | 256 | 256 | 256 | met |
| sleep_leakage at ff, 1.32 V, 105 C, nA a bit | at most 25 | | | 21.0 | | | met |
| read_energy at tt, 100 MHz, DIN held at 0, pJ (VDD + VDDP) | at most 2.0 | 2.54 (0.75 + 1.78) | | | | | not met (signoff/pending) |
| idle_energy: an awake cycle with CS low, ADDR moving and DIN held at 0, pJ (the project's own) | at most 0.2 | 0.81 (0.68 + 0.14) | | | | | not met (signoff/pending) |
| model_access: the timed model's read access against the extracted macro's, % | at most 10 | 0.09 | 0.34 | 0.10 | 0.16 | 0.14 | met |
| logic_bench, logic_checks, logic_reset: mismatches, checks, unknown outputs after reset | 0, at least 1,000, 0 | 0, 60,502, 0 | | | | | met |
| flow_routed, flow_derate: route violations, derate % | 0, at least 5 | 0, 5 | | | | | met |
| setup and hold slack of the routed pw_seq at the slow and fast Liberty | at least 0 | slow 0.000 and 0.028, fast 0.000 and 0.093 | | | | | met |
| strobe_order on the routed pw_seq, least over the samples (the project's own) | at least 0.05 | 0.158 | 0.229 | 0.114 | 0.131 | 0.186 | met |
| dout_hold, bits (the project's own) | 256 | 256 | 256 | 256 | 256 | 256 | met |
| wordline_glitch, V (the project's own) | at most 0.2 | 0.004 | 0.003 | 0.006 | 0.004 | 0.005 | met |
| dout_cleared, bits (the project's own) | 32 | 32 | 32 | 32 | 32 | 32 | met |
| rbl_undershoot: RBL's lowest level in a read, V (the project's own) | at least -0.1 | -0.022 | -0.005 | -0.032 | -0.061 | +0.045 | met |
| kill_path: RBL at the detector's trip to the word line off, replica loop bench, ps (the project's own) | at most 384 | 230 | 380 | 149 | 284 | 204 | met |
| pin_setup and pin_hold at the pins (the project's own) | at most 0.3 and 0.15 | 0.094, 0.008 | 0.099, 0.006 | 0.055, 0.008 | 0.064, 0.072 | 0.091, 0.000 | met; at ss -40 C 0.101, 0.123 |
| pin_control, wrong outcomes of CS, WE, SLEEP (the project's own) | 0 | 0 | 0 | 0 | 0 | 0 | met, and 0 at ss -40 C |
| far_read_current of the core alone, uA (pw_array's own) | at least 10 | 20.0 | 10.2 | 35.1 | 16.0 | 21.5 | met |
| replica_ratio: replica column's current over a far cell's (pw_array's own) | at least 6.5 | 6.99 | 7.03 | 6.91 | 7.01 | 7.00 | met |

The setup slacks of 0.000 are latches that borrow time by design; their real margin shows further
along the path. The read energy and the idle energy are over their limits after the attempts that
the design failures record, with the energy by block before and after the energy revision.

Four planted faults, each a patch applied to a copy, are caught: the replica cells' storage tied the
wrong way (replica_ratio), a ten-times length slip on the detector's PMOS (kill_path on the replica
loop bench, 488 ps to no word-line fall within 4 ns at the five corners against 384 ps), a mirrored row of the core (LVS), and
READY one cycle early after a wake (logic_bench). A fifth, two predecoder outputs swapped, runs
outside CI (`make fault-predecode`) and lifts an unselected word line to 1.22 V (wordline_glitch).

The drawn core measures 2,149 um2 over its bounding box and the bitcell 2.94 x 2.33 um (6.85 um2).
The whole macro comes to about 7,450 um2 by estimate (`make area`: the core, the routed sequencer's
cells at 70% utilisation, and the undrawn periphery from its devices). signoff/pw_array.toml signs
the core off on its own: DRC with no error, LVS matched, and its read currents at every corner.

## Views

| view | where | what it is |
|---|---|---|
| transistors | cells/*.sch, macro/*.spice | the leaf cells in xschem and the levels above in SPICE |
| drawn core | layout/pw_array.tcl | pw_array drawn in Magic and extracted (capacitance only) for every macro bench |
| sequencer | rtl/pw_seq.sv, flow/ | SystemVerilog on kit cells, placed and routed by the kit's stock OpenROAD flow (`make flow`); its routed netlist, with each net's wire capacitance lumped, is pw_seq in every macro bench |
| timed model | model/pinwake.sv | the macro's pins with their delays as parameters, for the chip's logic simulation; the model bench gives the delays at each corner |

## Commands

On a fresh machine of the project's kind (Debian with the EDA tools and the IHP kit under $PDK_ROOT):

| what | command |
|---|---|
| main job: build, then write and read the pattern at tt on the whole macro, with the words (about 9 minutes of one core, silent while ngspice runs) | `bash tools/setup.sh && make run` |
| tests: the project's own tests, `signoff run` on every configuration, the open items | `bash tools/setup.sh && make test` |

`.ci/run` runs the second command. `make generated` types out the regular netlists and decks again
(macro/gen_array.py, macro/gen_pinwake.py, benches/gen_benches.py); the files they write say so.
`make layout` draws the core and writes build/layout/pw_array.gds. `make crossings` runs each
block's shortest bench once at the crossings of the specification's ranges (slow and cold, fast and
hot at low supply, passives against transistors), outside CI; the document Crossings gives the
design's results there. `make flow` runs the sequencer through the kit's ORFS flow and writes its
routed netlist as SPICE, `make logic` runs the logic testbench and the reset test, and `make area`
prints the area estimate. `make energy-split` runs the energy bench at tt and then a scratch copy
of it with a 0 V source in each block's supplies, and prints the energy of a read and of an idle
cycle by block (about 10 minutes on 4 cores). `make plots` redraws every PNG in doc/img from
`signoff sim` runs, and `make fault-predecode` runs the pattern at tt on a copy with two predecoder
outputs swapped (the review's DR5 case). `signoff sim signoff/pinwake.toml model --corner tt --samples 0` runs
the model bench at one corner.

`signoff` is a tool that the project needs: it runs the benches over the specification's corners and
mismatch and judges each figure against the locked limits. Its last line decides. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Simulation time

Every simulation runs on one thread with KLU and Gear integration, ngspice's default tolerances and
a step ceiling of its own. The macro benches add 1e-17 F on every node (cshunt), and the read,
sense and model benches take a charge tolerance of 1e-15 C, against the runs that stopped with
"timestep too small" (see the design failures). Every macro bench but pins starts without an
operating point, from its supplies, the periphery's own reset and the cells' storage, which saves
from a fifteenth (pattern) to a third (wake) of a run. The pins bench keeps its operating point by
gmin stepping, because without it a figure moved by 2.3%. Each bench stops once its last figure is
taken: the read and wake benches 0.5 ns after their last read's falling edge, and each sense run
when SAE has risen in its last read.

CI's last run on a clean clone took 22 minutes on 8 cores and 154 CPU minutes in all (`time bash
.ci/run`: real 21m38s, user 152m51s, sys 0m57s), against the project's 190 CPU minutes, and a
second run of the same circuits, which shared the machine with one more pattern run, 24 minutes
and 162 CPU minutes. On a machine with 2 cores that is about 80 minutes. The pattern's eleven runs took about 95 of them.
The table gives one run of each bench at tt in that run, with eight runs sharing the cores. A run
takes one core, so its wall time is its CPU time.

| bench | what it runs | runs in CI | time of one run at tt |
|---|---|---|---|
| pattern | 16 writes and 17 reads of the whole macro, 345 ns | 11 | 502 s |
| read | a read and its complement, 30.5 ns | 5 | 76 s |
| sense | the read path alone, two reads, stopped once SAE has risen in the second | 40 (8 samples a corner) | 26 s |
| loop | one read of the replica loop, then the second detector swept in DC, 4 ns | 5, and 5 more with the planted detector fault | 31 s |
| wake | two sleeps and wakes with a read after each, 80.5 ns | 5 | 92 s |
| leak | asleep with the clock running, 205 ns | 1 (at ff, 1.32 V, 105 C) | 100 s at ff |
| energy | eight reads and four idle cycles at 100 MHz, 135 ns | 1 | 198 s |
| pins | ADDR, DIN, CS, WE and SLEEP moved around the edge, 88.5 ns | 6 (and ss at -40 C) | 73 s |
| model | the sequencer, the read path from a sleep and the whole macro's read, then the model in Icarus | 5 | 95 s |
| logic | the logic testbench and the reset test in Icarus, on the RTL and the routed netlist | 1 | 2 s |
| flow | OpenSTA on the routed pw_seq at the slow and fast Liberty (the flow itself runs in `make all`, 40 s) | 1 | 1 s |
| array_read | the core alone, the far cells' and the replica column's read current, 4 ns | 5, and 5 more with the planted replica fault | 9 s |

A whole-macro bench simulates 3,625 devices, and every one costs about the same at each Newton
iteration, so a block's share of a run follows its device count.

| block | devices | share of a pattern run |
|---|---|---|
| pw_array, 256 cells and 16 replica cells (extracted) | 1,632 | 45% |
| pw_seq, the routed sequencer in kit cells | 938 | 26% |
| 16 pw_colio (precharge, write driver, sense amplifier, output latch) | 640 | 18% |
| pw_decoder (2 predecoders, 16 row drivers) | 224 | 6% |
| bench pin buffers and output loads | 134 | 4% |
| pw_rtim (37), replica column periphery (16) and header (4) | 57 | 2% |

## Layout

| path | contents |
|---|---|
| cells/ | leaf cells in xschem (symbols generated by tools/mksym.py) |
| layout/pw_array.tcl | the core drawn in Magic: bitcell, replica cell, ties and the array |
| macro/ | the levels above in SPICE: array, column periphery, decoder, top |
| rtl/pw_seq.sv | the sequencer, run through the kit's ORFS flow by flow/run.sh and written as SPICE by tools/verilog2spice.py |
| flow/ | the flow's configuration, constraints, kept cells and sign-off timing script |
| model/pinwake.sv | the timed model of the macro's pins |
| benches/ | ngspice decks, the model bench's decks and Icarus bench (benches/model/), the logic testbenches (benches/logic/); tools/stimulus.py writes the decks' sources and expected words, tools/measure.py their figures |
| signoff/ | the locked limits, the configurations and the open items |
| tests/ | tests of the project's own scripts, their inputs, and planted faults |
| doc/ | datasheet, design review record, design failures, plots |
