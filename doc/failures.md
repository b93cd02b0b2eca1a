# Design failures

Each failure met while designing, with its cause and its fix. Open ones say so.

## Bitcell and array

- **Cell hold leakage over its budget (open).** The cell leaks 12.6 nA at ff 1.32 V 105 C with BL,
  BLB and WL at 0 V, against a budget of 5 nA a cell. On sg13_lv the NMOS off-current rises with L
  (1.1 nA at L = 0.13 um, 11 nA at L = 0.6 to 1.0 um), so the long-L access device that sets the
  20 uA read current leaks 11 nA into the grounded bitline by itself. The macro as a whole still
  meets the sleep limit (see the README). Ways out, measured on one cell: three 0.15/0.2 access
  devices in series a side (22 uA, 2.4 nA, weaker write), or a short-L access device (3.9 nA, but
  66 uA, a bitline three times faster).
- **Pull-up at minimum L did not write.** A 0.15/0.13 pull-up was stronger than the 0.15/0.9
  access device, so grounding BL did not flip the cell even at tt. Fix: pull-up L = 0.3 um; the
  cell now flips with BL below 0.21 V at sf 1.08 V -40 C, 0.44 ns after WE_P.
- **False precharge time from a start-up glitch (block bench).** A `when` measure caught the kit
  buffer settling 10 ps after a `uic` start and gave 7.4 ns for a 0.78 ns precharge. Fix: a `from=`
  window on every `when` measure.

## Sense path and replica timing

- **The replica loop was too slow with k = 4.** At tt the detector took 390 ps to reach SAE, the
  word line ended 630 ps after RBL crossed the detector's threshold and the swing was 0.56 VDD. Each
  gate in the loop takes 45 to 70 ps at tt, and RBL fell through the detector's low trip slowly.
  Fix: k = 8 (the RWL dummy load became 32 - 2k = 16 gates), a wider detector at the same ratio and
  wider latch, WLEN and SAE gates. The block bench then gave 0.38 VDD at tt.
- **Bitline swing over the limit in the whole macro (open).** With the macro's own bitlines (about
  14 fF, lighter than the 20 fF of the block bench) the slope is about 1.2 V/ns, and the word line
  stays on about 0.27 ns after SAE, so a read swings 0.56 VDD at tt (limit 0.45). The differential
  at SAE is 420 mV against the 100 mV row, so there is room to end the word line much earlier: the
  path from the detector to the word line's fall has six gates.
- **pw_dout was slow on a read of 0.** The first latch drove one node from each side, so a 0 took
  four stages (258 ps from SA to DOUT at tt). Fix: PMOS pairs gated by SO/SOB and a local not-SAE
  drive both latch nodes on every read (160 ps).
- **Word-line gate load underestimated.** The first estimate was 0.5 fF a gate; the access device
  (0.15 x 0.9 um) is about 0.67 fF of gate, 1.3 to 1.6 fF with overlap, so a word line carries about
  50 fF. Fix: the RWL dummy load is 16 copies of the access gate.

- **RBL driven below ground (open).** When RWL falls at the end of a read, the eight replica cells'
  access devices couple RBL, which then floats near 0 V, down to about -0.24 V at tt (read bench). The
  precharge restores it before the next access; it has not caused a failure, but it sits close to
  forward-biasing the junctions on RBL at a faster corner.
- **A swap of two predecode lines reads back correctly.** The pattern bench's bit count cannot see a
  row permutation, because writes and reads go through the same wrong decode. The bench's check of
  unselected word lines sees it (1.23 V on a row the cycle does not select), so the word-line glitch
  row of the project's configuration catches the slip.

## Sequencer, decoder and header

- **Header buffer shorted to its own input.** An internal net `hdr_n` beside the port `HDR_N` became
  one node in SPICE, which ignores case; HDR_N sat at 1.07 V and the clock gate stayed shut. Fix:
  tools/verilog2spice.py renames an internal net that matches another in all but case, and the RTL
  net is `hdr_n_i`.
- **Predecoder too slow.** First sizes gave 201 ps from A to P at tt. Fix: wider input inverters
  and NOR devices (134 ps tt, 212 ps ss). Each address input now carries about 10 um of gate.
- **Yosys reorders the module's ports** (ADDR first). Fix: verilog2spice.py takes the port order
  and checks it against the module's ports.
- **Sequencer budgets missed (open).** CLK to PRE_N released is 543 ps at tt (budget 250 ps): two
  latch clock gates in series, then an OR and a buffer. Its read energy is 0.74 to 0.77 pJ (budget
  0.50 pJ) and its sleep leakage 5.3 nA a bit (budget 2 nA a bit), both mostly from 24 reset flops.
  Fixes to try: the address flops and PRE_N on one gate level, DIN captured in the write drivers on
  VDDP, no reset on A_Q and D_Q.

## Integration

- **Operating point took 1,000 iterations.** The output latches and the replica latch had no start
  state, so Newton's method found no single answer and gmin stepping took 127 s of a 220 s sense run.
  Fix: every bench starts with the periphery in its own reset (RST_N low, so ISO is high and WLGO
  low; the read path alone drives ISO high for its first 2 ns), which clears both latches. Only the
  cells' storage takes .ic. An earlier fix put .ic on the latches instead, which caused the sense
  stall described below.
- **Sense run at fs stuck in its operating point.** With .ic on every pw_dout latch and ISO low, the
  sense run at fs, mismatch sample 2, spent more than 17 minutes in gmin stepping (stopped by hand),
  while sample 1 took 2.5 minutes. Fix: the reset start above. The same run then takes 64 s of CPU
  with source stepping and gives the same differential (404.331 mV) as an operating point found
  by gmin stepping.
- **Direct Newton fails on the operating point.** From zero, Newton's method meets a singular matrix
  at the internal gate node of a PSP device, even with 1,000 iterations. Source stepping alone took
  103 iterations (16 s of a read at tt), but at -40 C it failed on three of the four pattern runs at
  ff and sf: nodes held only by devices that are off carry too little current there, and the matrix
  is singular at them (in pw_seq and at the devices' internal noise nodes). ngspice's transient op
  was faster on the read path alone (6 s), but it stops at its first step on the whole macro and
  ends in NaN on the read path at tt, sample 2. Fix: gmin stepping first, with source stepping
  behind it (`.option noopiter`) on the whole macro, which finds every operating point there, with
  about 600 iterations at -40 C (82 s of the pattern at ff, sample 2). The read path alone keeps
  source stepping alone: it has no sequencer, it converged at ff, sf and fs (two samples each,
  about 20 s), and gmin stepping there made the eight runs at fs take from 50 s to 7 minutes.
- **Fifty points a nanosecond everywhere.** ngspice capped the time step at the 20 ps print step.
  Fix: a ceiling of its own in every deck. 100 ps moved the differential by 1.2% for a third of the
  points. With KLU, 1 ns gives the pattern's figures at tt within 0.4% of 100 ps, with 3,961 points
  in place of 5,746 and 604 s of CPU in place of 831 s, and the read path's differential within
  0.03 mV.
- **Wire loads counted twice.** ISO and WLEN carried a wire estimate both in pw_decoder and at the
  top level. Fix: the top level keeps only its own stretch of each net.
- **Pattern runs that stall or stop at the sense event.** Some mismatch runs of the pattern ran
  three to four times slower than the others and reached their time limit, and which runs did so
  moved with every change of the solver's settings. The cause was ngspice's default sparse solver,
  which picks its pivot order from the matrix values at the first factorization and keeps it. For
  the same circuit (tt, sample 2) the factors held 9,600 to 200,851 fill-in entries, and with the
  worst order each factorization took 18 times as long (246 s against 14 s for the first 40 ns).
  The .ic lines on the output latches set that order, and `rshunt=1e12` (52,642 entries) or
  `cshunt=1e-17` (9,600 entries) only moved it, so neither option mended a node. No node of the
  netlist lacks capacitance or a DC path. Fix: KLU, which orders the matrix by its structure alone
  (12,163 entries in each pattern run measured), for every simulation, and the reset start above.
  The stops with "timestep too small" at node vdd_macro are a separate fault (below). With KLU,
  the trapezoidal rule with a 1 ns step ceiling stops that way at a read's sense event even at tt
  (287 ns), so the benches keep Gear integration.
- **Pattern run at sf, sample 1, stops at a read's sense event (open).** With KLU, Gear and the
  1 ns ceiling, the run stops with "timestep too small" at node vdd_macro at 247.3 ns, 2.3 ns after
  the edge of the read of word 9, as SAE rises; the step falls to 1e-21 s without Newton's method
  converging, which points at an unknown with neither capacitance nor conductance rather than at
  the circuit. The other ten pattern runs finish. `rshunt=1e12` moves the stop to 197.3 ns (the
  read of word 14); `cshunt=1e-17` carried the run past 250 ns, but it adds capacitance to every
  node and is not used. The singular-matrix warnings of the operating point name the PSP devices'
  internal noise nodes, which the next step is to check in a small deck at sf, -40 C.
- **Absolute tolerances loosened to get past the stalls.** The decks ran with 0.1 nA and 10 uV. With
  KLU, ngspice's defaults (1 pA, 1 uV) give the pattern's figures at tt within 0.1% for the same cost
  (831 s against 820 s), so the decks use the defaults again.
- **The kit named in the environment was not this one.** The machine sets PDK to another kit, which
  the Makefile's `?=` kept. Fix: the Makefile sets PDK to ihp-sg13g2 outright.
