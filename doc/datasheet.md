# Pinwake datasheet

Pinwake is a 256-bit synchronous SRAM macro, 16 words of 16 bits, on the IHP SG13G2 PDK's sg13_lv
devices. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C with a 100 MHz clock. Its
periphery sits behind a PMOS header that SLEEP opens between bursts, while the array keeps its data. A replica bitline times sense enable and ends a pulsed word line, so the
bitlines swing less than a third of the supply and the read timing follows the cells over corners.

Every figure below comes from ngspice at the transistor level: the drawn core as extracted
(capacitance only), the periphery from its schematics, and the sequencer from its routed netlist
with each net's wire capacitance. Each figure names the bench that made it. The timed model's
figures come from Icarus Verilog and say so.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 100 MHz. An access starts at the rising edge. CLK may run during sleep. |
| RST_N | in | asynchronous reset, active low. The macro then wakes as after a sleep, and READY rises after the first edge. |
| CS, WE | in | sampled at a rising edge with READY high and SLEEP low: CS=1 WE=0 reads, CS=1 WE=1 writes, CS=0 idles |
| ADDR[3:0] | in | word address, sampled at the rising edge |
| DIN[15:0] | in | write data, sampled at the rising edge |
| SLEEP | in | 1: no access from the edge that sees it, and the periphery powers down after that cycle. 0: wake. |
| READY | out | 1 when an access at the next rising edge will be accepted |
| DOUT[15:0] | out | read data, valid t_access after the edge and held until the next read. 0 in sleep and after a wake until the first read. |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

An access is accepted at a rising edge where CS is high, READY was high before the edge and SLEEP is
low. A read's data appears t_access after the edge and holds through writes, idle cycles and
precharge. A write takes effect within the cycle. Its word line and write drivers are on from about
1 ns after the edge until the falling edge. You can follow any access with any other at the next
edge, a read of the word just written included.

Raise SLEEP before an edge to power the periphery down. That edge drops READY and, at its falling
edge, clamps the word lines and DOUT (ISO). The next edge opens the header and stops the clock inside
the macro, so nothing toggles while it sleeps. Lower SLEEP to wake it: the header turns on at once,
before any edge. The first edge after that (the wake edge) raises READY, ISO is released at the
following falling edge, and the next edge takes the first access. An access offered at a sleep or a
wake edge is ignored. The array keeps its data throughout.

RST_N low puts the macro into the same wake sequence from any state, with precharge on and DOUT at
0. READY rises after the first edge with RST_N high.

## Timing

ADDR, DIN, CS, WE and SLEEP pass a kit delay cell on their way to flops and latches behind one clock
gate, so that their hold at the pins stays short. The pins bench moves ADDR in steps of 35 ps and
DIN in steps of 12.5 ps around the edge, and moves CS, WE and SLEEP 0.3 ns before the edge and
within 0.15 ns after it. A setup of 0 means that a move at the edge itself is still taken.

| corner | ADDR setup | ADDR hold | DIN setup | DIN hold | clock to DOUT (t_access) | wake edge to data | clock to READY |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.094 | 0.000 | 0.060 | 0.008 | 1.96 | 12.0 | 0.45 |
| ss, 1.08 V, 105 C | 0.099 | 0.000 | 0.095 | 0.006 | 3.13 | 13.2 | 0.71 |
| ff, 1.32 V, -40 C | 0.055 | 0.000 | 0.030 | 0.008 | 1.30 | 11.3 | 0.30 |
| sf, 1.08 V, -40 C | 0.064 | 0.000 | 0.013 | 0.072 | 2.36 | 12.4 | 0.56 |
| fs, 1.32 V, 105 C | 0.091 | 0.000 | 0.085 | 0.000 | 1.81 | 11.8 | 0.40 |
| ss, 1.08 V, -40 C | 0.101 | 0.000 | 0.000 | 0.123 | | | |

Times are in ns. Setup and hold come from the pins bench (the routed sequencer with the decoder and
the loads that its outputs drive, no array), clock to DOUT from the read bench, wake from the wake
bench (both with the extracted core), and clock to READY from the model bench's sequencer deck. CS,
WE and SLEEP give the right outcome at every corner with their moves at 0.3 ns before and within
0.15 ns after the edge. CI's run of `signoff run signoff/pinwake.toml` on this tree made every
figure here.

Setup is at most 0.3 ns and hold at most 0.15 ns at every corner. Hold is longest at ss and -40 C,
where the clock gate's insertion is longest. Read access is from the clock pin to the slowest DOUT
at 50%, with every DOUT loaded by 10 fF and a kit inverter. Wake is from the wake edge to the first
read's slowest DOUT. READY follows an edge by T_CLK_READY of the timed model below.

## Figures

| figure | tt | ss | ff | sf | fs | limit | bench |
|---|---|---|---|---|---|---|---|
| pattern on the whole array, bits right (2 mismatch samples a corner, and the nominal run at tt) | 256 | 256 | 256 | 256 | 256 | 256 | pattern |
| read access, clock pin to the slowest DOUT at 50% (ns) | 1.96 | 3.13 | 1.30 | 2.36 | 1.81 | at most 5.0 | read |
| bitline differential at SAE, mean less 3 sigma of 8 mismatch samples (mV) | 278 | 235 | 317 | 248 | 294 | at least 100 | sense |
| largest bitline swing in a read (VDD) | 0.288 | 0.272 | 0.298 | 0.294 | 0.278 | at most 0.45 | read |
| RBL's lowest level in a read (V) | -0.022 | -0.005 | -0.032 | -0.061 | +0.045 | at least -0.1 | read |
| RBL at the detector's trip to the word line off (ps) | 230 | 380 | 149 | 284 | 204 | at most 384 | loop |
| wake edge to the first correct read (ns) | 12.0 | 13.2 | 11.3 | 12.4 | 11.8 | at most 20 | wake |
| bits retained through two sleeps | 256 | 256 | 256 | 256 | 256 | 256 | wake |
| sleep current of the whole macro (nA a bit) | | | 21.0 at 1.32 V, 105 C | | | at most 25 | leak |
| read energy, average of eight reads at 100 MHz with DIN held at 0 (pJ): VDD + VDDP | 0.75 + 1.78 = 2.54 | | | | | at most 2.0 | energy |
| energy of an awake cycle with CS low, average of four, with DIN held at 0 (pJ): VDD + VDDP | 0.68 + 0.14 = 0.81 | | | | | at most 0.2 | energy |
| least strobe margin of the sequencer over the pattern (ns) | 0.158 | 0.229 | 0.114 | 0.131 | 0.186 | at least 0.05 | pattern |
| highest unselected word line (V) | 0.004 | 0.003 | 0.006 | 0.004 | 0.005 | at most 0.2 | pattern |
| model's read access against the whole macro's (%) | 0.09 | 0.34 | 0.10 | 0.16 | 0.14 | at most 10 | model |

Every bench that holds the array simulates the drawn core as extracted. The periphery comes from its
schematics and the sequencer from its routed netlist.

Corners: tt 1.20 V 27 C, ss 1.08 V 105 C, ff 1.32 V -40 C, sf 1.08 V -40 C, fs 1.32 V 105 C. The
sleep current is taken at ff, 1.32 V and 105 C. The read energy is the average of eight reads of
varied words at 100 MHz and tt, from both supplies: VDD feeds the array, the replica column and the
sequencer, VDDP the periphery behind the header.

![Read at tt and ss](img/read_tt_ss.png)

A read of word 6 after word 9 at tt and at ss (read bench, extracted core). The word line and RWL
rise with WLGO, RBL falls to the detector's threshold, the word lines end and SAE fires, and DOUT0
falls about 0.2 ns later. The bitlines stop below a third of the supply.

![Bitline differential by corner](img/bl_diff.png)

The least differential over all 16 columns and both data values of the sense bench's two reads,
for each of eight mismatch samples a corner (dots), and their mean less three standard deviations
(bars), which the specification holds to at least 100 mV (sense bench, extracted core).

![Energy by block](img/energy.png)

## Energy

The energy bench reads eight words of varied data at 100 MHz and tt, then idles for four cycles
with CS low while ADDR keeps moving; DIN is held at 0 throughout. DIN is latched only in a write,
so a DIN move in a read or an idle cycle reaches the write drivers' inputs and costs energy on top
of these figures. `make energy-split` reruns the bench with a 0 V source in each block's supplies,
one block a run, and gives the energy by block (extracted core, schematic periphery, routed
sequencer). An idle cycle still clocks the sequencer, so it costs about a third of a read.

| block | a read (pJ) | an idle cycle (pJ) |
|---|---|---|
| pw_seq, the sequencer on VDD | 0.746 | 0.676 |
| pw_rtim: RWL, detector, latch, WLEN and SAE drivers | 0.646 | 0.001 |
| 16 pw_dout with their output loads | 0.519 | 0.000 |
| 17 pw_pre, the bitlines' and RBL's precharge | 0.326 | 0.000 |
| 2 pw_predec | 0.124 | 0.135 |
| 16 pw_wldrv, the word line | 0.121 | 0.001 |
| 17 pw_sa | 0.051 | 0.000 |
| pw_array, write drivers and the rest | 0.003 | 0.000 |
| total, VDD and VDDP | 2.535 | 0.812 |

The bench itself gives 2.535 pJ a read (0.751 on VDD and 1.784 on VDDP) and 0.812 pJ an idle cycle,
against the specification's 2.0 pJ and the project's own 0.2 pJ.

## Timed model

model/pinwake.sv is a timed SystemVerilog model of the macro's pins for the chip's logic simulation.
You instantiate it as `pinwake` with the pins above (no supplies) and, for a corner other than tt,
its delays from the table below. It follows the sequencer cycle for cycle. An access is taken at a
rising edge only with CS high, READY high before the edge and SLEEP low. READY falls after an edge
that sees SLEEP, the clock stops one edge later, and READY rises after the first edge that sees
SLEEP low, so the first access is taken at the edge after the wake edge. RST_N low acts like a
wake. A read drives DOUT to X at its edge and to the word T_CLK_WLGO + T_WLGO_SAE + T_SAE_DOUT
after it. DOUT holds through writes and idle cycles, and is 0 from the falling edge after a sleep
edge, in reset, and after a wake until the first read.

At every edge that the macro takes, the model checks setup and hold of CS, WE and SLEEP, of ADDR for
an access and of DIN for a write. A violation prints the pin and the time, and puts X on DOUT for a
read or into the word for a write. An access taken less than T_WAKE after the header turns on is
treated the same way. Icarus Verilog 13 compiles the model with `iverilog -g2012 -Wall` and no
warning.

| parameter (ns) | meaning | default |
|---|---|---|
| T_CLK_WLGO | clock pin to WLGO at pw_rtim | 0.789 |
| T_WLGO_SAE | WLGO through the word line and the replica loop to SAE | 0.929 |
| T_SAE_DOUT | SAE to the slowest DOUT at 50%, 10 fF and a kit inverter | 0.239 |
| T_SETUP, T_HOLD | setup and hold of every input at the clock pin | 0.300, 0.150 |
| T_CLK_READY | clock pin to READY | 0.447 |
| T_WAKE | header on to VDDP within 5% of VDD | 0.574 |

The defaults are the tt figures. The model bench (`signoff sim signoff/pinwake.toml model --corner
CORNER --samples 0`) takes the delays at each corner from three ngspice decks: the routed sequencer
with its decoder, pw_rtim, precharge and write-driver loads; the read path with the header, the
extracted core, the decoder, pw_rtim and all 16 columns with their output loads, from a discharged
VDDP; and the whole macro reading one word on the extracted core. It writes the delays into the
model, times the model's read in Icarus, and compares it with the whole macro's read. T_SETUP and
T_HOLD are the limits that the pins bench holds at every corner, not a corner's figure.

| figure (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| T_CLK_WLGO | 0.789 | 1.237 | 0.533 | 0.939 | 0.738 |
| T_WLGO_SAE | 0.929 | 1.497 | 0.608 | 1.115 | 0.860 |
| T_SAE_DOUT | 0.239 | 0.385 | 0.155 | 0.300 | 0.209 |
| T_CLK_READY | 0.447 | 0.707 | 0.295 | 0.555 | 0.397 |
| T_WAKE | 0.574 | 0.842 | 0.397 | 0.768 | 0.495 |
| read access of the model (Icarus) | 1.957 | 3.118 | 1.297 | 2.354 | 1.806 |
| read access of the whole macro (extracted core) | 1.959 | 3.129 | 1.298 | 2.358 | 1.809 |
| model error (%, at most 10) | 0.09 | 0.34 | 0.10 | 0.16 | 0.14 |

The block delays come from the schematic periphery and the routed sequencer, with the extracted
core in the read path, at each corner of CI's run.

The whole macro's read here is one word read after reset, so only the outputs that rise are timed.
The read bench times both directions and gives the same access at every corner.

## Area

| part | area (um2) | source |
|---|---|---|
| drawn core, 16 x 16 cells and the replica column with their ties | 2,149 | bounding box of the layout |
| bitcell, 2.94 x 2.33 um | 6.85 | layout |
| sequencer cells | 1,557 | routed flow, without filler |
| sequencer at 70% utilisation | 2,224 | estimate |
| undrawn periphery (decoder, 16 column peripheries, pw_rtim, replica column periphery, header) | 3,068 | estimate from its devices |
| macro | about 7,450 | estimate |

`make area` prints the estimate. Each undrawn finger takes its gate pitch (L + 0.54 um) by its width
plus 0.8 um of diffusion, and wiring and wells double the devices' area.

![Drawn core](img/pw_array.png)

## Known limits of this version

- The read energy at tt exceeds the specification's 2 pJ: 2.54 pJ a read (energy bench,
  extracted core). An awake idle cycle takes 0.81 pJ against the project's own 0.2 pJ, because the
  sequencer's clock gate opens at every awake edge. The design failures give the energy by block
  before and after the energy revision and every attempt to lower both.
- The column periphery, the decoder and pw_rtim are simulated from their schematics with estimated
  wire loads. They are not drawn yet.
