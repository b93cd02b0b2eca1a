# Review table

Each finding of the design review (doc/design_review.rst) with the test or run that shows its fix,
the figure that run gives at tt now, and its status. Figures are from the schematic; the run is named
in each row. Where a finding's run covers only part of its case, the row says which part.

| finding | test or run | figure at tt | status |
|---|---|---|---|
| DR1 latches open during a write | pattern: the last write (word 15) followed by the reads; highest unselected word line over every access | 256 of 256 bits; unselected word lines at most 2.7 mV (`signoff sim ... pattern --corner tt`) | fixed and shown at tt; every corner in CI |
| DR2 replica loop without state or precharge | read (a read and its complement back to back); pattern (16 reads in a row) | both reads correct, 1.99 ns; 16 reads correct | fixed and shown |
| DR3 replica early for the far column | sense: whole column periphery on RBL and every bitline, RWL loaded like a word line | 420 mV without mismatch; least sample 322 mV at ss | fixed and shown on the schematic |
| DR4 DOUT not held through a write | pattern: DOUT sampled at the end of each of the 16 writes against the word read before them | 256 of 256 bits (dout_hold) | fixed and shown |
| DR5 pattern blind to decoder faults | pattern with word n = {n, ~n, n, ~n} over its complement, reversed reads; predecode swap (tests/faults/predecode_swap.patch) applied once to a copy | the swap still reads 256 of 256 bits, because a consistent row permutation writes and reads the same rows; the highest unselected word line reaches 1.23 V, so the wordline_glitch row fails and catches it (`signoff sim` of the pattern at tt on a patched copy, one nominal run and two mismatch samples) | fixed; the slip is caught by the word-line check, not by the bit count |
| DR6 address or data change after a write | as DR1 | as DR1 | fixed and shown |
| DR7 access at a sleep or wake edge | wake: CS held across both wake edges, a write at the sleep edge | 256 of 256 bits retained, the write ignored | fixed and shown |
| DR8 differential at sf | sense at every corner with 8 mismatch samples | 383 to 399 mV at tt; 359 to 373 mV at sf, the least corner after ss (322 mV) | fixed and shown on the schematic |
| DR9 reset skipped the wake sequence | wake, which starts from reset; the logic bench's reset cases | wake starts from reset and reads correctly; the logic bench is not built yet | partly shown; the logic bench is open |
| DR10 DOUT random after sleep | wake: both wakes read complementary words; DOUT checked at 0 before each first read | 32 of 32 bits at 0 (dout_cleared); 12.0 ns to the first read | fixed and shown |
| DR11 swing set by logic delay | read (bl_swing) and sense (bl_diff) at every corner | swing 0.55 VDD, differential 420 mV | not met: the swing misses its limit at every corner (signoff/pending) |
| DR12 simulation budget | the bench table in the README and CI's time | pattern 1,311 s a run at tt with eight runs sharing the cores; the whole sign-off run took 89 minutes, 60 of them spent on pattern runs that stopped or stalled | measured; over the 45-minute aim |
| DR13 clock running through sleep | leak, with CLK at 100 MHz | 19.0 nA a bit at ff 1.32 V 105 C | fixed and shown |
| DR14 sequencer energy undercounted | energy | 2.43 pJ a read | not met (signoff/pending) |
| DR15 planted fault that moves no row | the detector-length fault entry | not planted: it must make bl_swing fail, which is not met yet | open (signoff/pending) |
| SR1 routed sequencer not simulated | pattern: strobe order at the periphery (strobe_order row) at every corner; routed netlist in the macro benches | least margin 0.27 ns at tt, 0.18 ns at ff, 0.40 ns at ss (the WLGO-after-decode margin is the least at every corner) | order shown on the Yosys netlist; the routed netlist is open (signoff/pending) |
| SR2 sense bench overstated the differential | sense: whole column periphery with write drivers idle, a word from row 0 and its complement from row 15 | first read 420 mV, second 421 mV | fixed and shown |
