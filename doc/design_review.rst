Design review
=============

The plan was reviewed twice before circuits existed, by reading alone. The first round had three
reviewers, each looking for one kind of fault; the second was one reader working cases through the
plan and the specification. No limit was eased. The status of each fix, with its figure, is kept in
the project's review table (docs/review.md).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Latches transparent while the clock is low open at the falling edge, before the write's word
       line and WE_P fall: a write of word 15 followed by a read of word 0 fires row 0 on bitlines at
       0 V and flips the data under a live write driver.
     - serious
     - Rising-edge flops for ADDR, CS, WE, SLEEP and DIN; word lines and WE_P fall before precharge.
     - pattern, with its highest unselected word line
   * - DR2
     - The replica loop held no state and RBL had no precharge: a second read never fires, and
       precharging from RWL or WLEN oscillates.
     - serious
     - pw_pre on RBL; a latch in pw_rtim, set by the detector and cleared by WLGO low.
     - read (two reads back to back), pattern (16 reads in a row)
   * - DR3
     - The replica fired early for the far column at ss: RWL lighter than a word line, RBL without
       the column periphery, precharge released with WLGO; about 80 mV.
     - serious
     - RWL loaded like a word line, RBL with the same precharge, write-driver and SA loads, WLGO after
       PRE_N.
     - sense at every corner
   * - DR4
     - DOUT not held through a write: with SAE low the isolation is open and a driven bitline pulls
       SO to about 0.5 V.
     - serious
     - SAE on reads only; pw_dout is a latch that only a resolved read sets.
     - pattern, DOUT checked through every write
   * - DR5
     - A pattern of W and ~W cannot show swapped predecode lines, a stuck address bit or a dead row.
     - serious
     - Word n = {n, ~n, n, ~n} by nibble over its preloaded complement, read in reverse order.
     - pattern; a predecode swap applied once to a copy
   * - DR6
     - A legal ADDR or DIN change after a write's edge corrupts two rows (DR1 from the limits).
     - serious
     - As DR1.
     - As DR1.
   * - DR7
     - An access at a sleep or wake edge was not ignored: the FSM's state races the clock, and a late
       word line fires on collapsed bitlines.
     - serious
     - The access is registered from CS and READY before the edge, and not SLEEP.
     - wake (CS held across the wake edge, a write at the sleep edge)
   * - DR8
     - At sf the detector's trip moves with P/N skew, RWL leads and the row's statistic gives about
       95 mV.
     - serious
     - Detector threshold set by its NMOS; RWL loaded like a word line; k chosen against the row's
       statistic at sf with the swing at fs.
     - sense at every corner
   * - DR9
     - Reset skipped the wake sequence: a read 3 ns after the header turns on.
     - serious
     - Reset enters the wake sequence and READY rises as after a wake.
     - logic bench reset cases; wake, which starts from reset
   * - DR10
     - DOUT left sleep in a random state: pw_dout on VDDP powers up at random.
     - serious
     - Latch forced to 0 and DOUT clamped while ISO; ISO held until VDDP settles; the two wakes read
       complementary words.
     - wake
   * - DR11
     - The swing was set by logic delay: 2.5 V/ns and 0.3 ns from detector to word line off give
       0.75 VDD.
     - serious
     - Cell current for about 1 V/ns with long-L access devices; WLEN straight from the latch into
       the row NAND3s; differential and swing budgeted at every corner.
     - read (bl_swing), sense (bl_diff)
   * - DR12
     - The simulation budget was 4 to 5 times low.
     - serious
     - The pattern starts awake; the differential under mismatch moved to the short sense bench; each
       bench's CPU time at tt measured.
     - the README's bench table and CI's time
   * - DR13
     - The clock ran through sleep: about 340 nA a bit.
     - serious
     - A static gate stops the clock at the pin, its enable changing only while CLK is low; wake
       starts from SLEEP's level.
     - leak, with CLK toggling at 100 MHz
   * - DR14
     - Read energy undercounted the sequencer: about 2.0 pJ.
     - serious
     - DIN flops on a clock gated by CS and WE, ADDR on one gated by CS; every clocked cell budgeted.
     - energy
   * - DR15
     - A length slip in the SAE driver could not fail a row.
     - moderate
     - The model-moving fault is a length slip in the RBL detector's input device.
     - the fault entry itself

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - The sequencer holds the delay that keeps WLGO behind the decoded address, yet only its
       unrouted netlist is simulated with the array. A clock tree that makes the address clock 0.4 ns
       later than the branch that starts WLGO would fire word 3 with word 4's data after a write of
       word 3 and a write of word 4, while every flop's slack stays positive.
     - serious
     - The ADDR flops and the delay chain hang off the same gated clock, so the gate's delay is common
       to both. The pattern bench measures the strobe order at the periphery (WLGO after the last
       predecoder move, PRE_N before WLGO, WLGO down before PRE_N, WE_P after the last D_Q) at every
       corner as a row of the project's configuration. Once pw_seq is routed, its final netlist with
       extracted wires replaces the Yosys netlist in every macro bench, and the delay cells are kept
       through the flow.
     - pattern (strobe_order); the routed netlist is listed as open
   * - SR2
     - The sense bench had no write drivers on its data bitlines, so they fell about 25% faster than
       in the macro while RBL kept its dummy write-driver load, and with one row driver both reads took
       the same word, so each column saw one data value.
     - serious
     - The sense bench puts the whole column periphery, write drivers idle, on every data column, and
       reads a word from row 0 and then its complement from row 15, each differential taken with its
       expected sign.
     - sense
