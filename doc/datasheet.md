# Pinwake datasheet

Pinwake is a 16-word by 16-bit synchronous SRAM on IHP SG13G2 sg13_lv devices, with one supply from
1.08 to 1.32 V and a power-gated periphery. Every figure below comes from transistor-level simulation
in ngspice of the drawn core as extracted (capacitance only) beside the schematic of the periphery,
and names its run.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 100 MHz; an access starts at the rising edge; it may run during sleep |
| RST_N | in | asynchronous reset, active low; the macro then wakes as after a sleep, and READY rises after the first edge |
| CS, WE | in | sampled at a rising edge with READY high and SLEEP low: CS=1 WE=0 reads, CS=1 WE=1 writes, CS=0 idles |
| ADDR[3:0] | in | word address, sampled at the rising edge |
| DIN[15:0] | in | write data, sampled at the rising edge |
| SLEEP | in | 1: no access from the edge that sees it, the periphery powers down after that cycle; 0: wake |
| READY | out | 1 when an access at the next rising edge will be accepted |
| DOUT[15:0] | out | read data, valid t_access after the edge and held until the next read; 0 in sleep and after a wake until the first read |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

An access is accepted at a rising edge where CS is high, READY was high before the edge and SLEEP is
low. A read's data appears t_access after the edge and holds through writes, idle cycles and
precharge. A write takes effect within the cycle; the word line and the write drivers are on from
about 1 ns after the edge until the falling edge.

SLEEP high at an edge drops READY, clamps the periphery's outputs (ISO) and, at the next edge, opens
the header and stops the clock inside the macro, so nothing toggles while asleep. SLEEP low turns the
header on at once, before any edge. The first edge after that (the wake edge) raises READY, ISO is
released at the following falling edge, and the next edge takes the first access. An access at a sleep
or a wake edge is ignored. The array keeps its data throughout.

ADDR, DIN, CS, WE and SLEEP pass a delay cell on their way to flops and latches behind one clock
gate, so that their hold time at the pins stays short. The table gives setup and hold at the pins
by corner from the pins bench, which moves ADDR around the edge in steps of 35 ps and DIN in steps
of 12.5 ps. A setup of 0 means that a move at the edge itself is still taken.

| corner | ADDR setup | ADDR hold | DIN setup | DIN hold | CS, WE, SLEEP |
|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.000 | 0.041 | 0.042 | 0.025 | right outcome with moves 0.3 ns before and 0.15 ns after the edge |
| ss, 1.08 V, 105 C | 0.000 | 0.061 | 0.077 | 0.040 | as tt |
| ff, 1.32 V, -40 C | 0.000 | 0.045 | 0.036 | 0.002 | as tt |
| sf, 1.08 V, -40 C | 0.000 | 0.065 | 0.000 | 0.088 | as tt |
| fs, 1.32 V, 105 C | 0.000 | 0.045 | 0.064 | 0.000 | as tt |
| ss, 1.08 V, -40 C | 0.000 | 0.059 | 0.000 | 0.139 | as tt |

Times are in ns (`signoff sim signoff/pinwake.toml pins --samples 0`, schematic; the pins bench
simulates the sequencer with the decoder and the loads that its outputs drive, no array). Setup is at
most 0.3 ns and hold at most 0.15 ns at every corner; hold is longest at ss and -40 C.

![Read cycle at tt](img/read_tt.png)

The plot shows the second read of the read bench at tt: the word line and RWL rise about 1 ns after
the edge, RBL falls to the detector's threshold, SAE fires and DOUT follows (read bench, made before
the core was drawn, on the schematic).

## Figures

| figure | tt | ss | ff | sf | fs | limit | run |
|---|---|---|---|---|---|---|---|
| read access, clock pin to the slowest DOUT at 50% (ns) | 1.93 | 3.13 | 1.27 | 2.40 | 1.73 | at most 5.0 | read |
| bitline differential at SAE, mean less 3 sigma of 8 mismatch samples (mV) | 278 | 233 | 316 | 248 | 293 | at least 100 | sense |
| largest bitline swing in a read (VDD) | 0.285 | 0.269 | 0.294 | 0.291 | 0.276 | at most 0.45 | read |
| wake edge to the first correct read (ns) | 11.9 | 13.1 | 11.3 | 12.4 | 11.7 | at most 20 | wake |
| read energy, average of eight reads at 100 MHz (pJ): VDD + VDDP | 0.70 + 1.80 = 2.50 | | | | | at most 2.0 | energy |
| sleep current of the whole macro (nA a bit) | | | 21.2 at 1.32 V, 105 C | | | at most 25 | leak |

Each figure is from a `signoff sim` run of its bench over the five corners on this tree, with the
drawn core extracted (capacitance only) and the periphery from its schematic.

Corners: tt 1.20 V 27 C; ss 1.08 V 105 C; ff 1.32 V -40 C; sf 1.08 V -40 C; fs 1.32 V 105 C. The
sleep current is taken at ff, 1.32 V and 105 C. The read energy is the average of eight reads of
varied words at 100 MHz and tt, from both supplies: VDD feeds the array and the sequencer, VDDP the
periphery behind the header.

## Timed model

model/pinwake.sv is a timed SystemVerilog model of the macro's pins for the chip's logic simulation.
You instantiate it as `pinwake` with the pins above (no supplies) and, for a corner other than tt,
its delays from the table below. It follows the sequencer cycle for cycle: an access is taken at a
rising edge only with CS high, READY high before the edge and SLEEP low; READY falls after an edge
that sees SLEEP, the clock stops one edge later, and READY rises after the first edge that sees
SLEEP low, so the first access is taken at the edge after the wake edge. RST_N low acts like a wake.
A read drives DOUT to X at its edge and to the word T_CLK_WLGO + T_WLGO_SAE + T_SAE_DOUT after it.
DOUT holds through writes and idle cycles, and is 0 from the falling edge after a sleep edge, in
reset, and after a wake until the first read.

At every edge the macro takes, the model checks setup and hold of CS, WE and SLEEP, of ADDR for an
access and of DIN for a write. A violation prints the pin and the time, and puts X on DOUT for a
read or into the word for a write. An access taken less than T_WAKE after the header turns on is
treated the same way. Icarus Verilog 13 compiles the model with `iverilog -g2012 -Wall` and no
warning.

| parameter (ns) | meaning | default |
|---|---|---|
| T_CLK_WLGO | clock pin to WLGO at pw_rtim | 0.777 |
| T_WLGO_SAE | WLGO through the word line and the replica loop to SAE | 0.915 |
| T_SAE_DOUT | SAE to the slowest DOUT at 50%, 10 fF and a kit inverter | 0.238 |
| T_SETUP, T_HOLD | setup and hold of every input at the clock pin | 0.300, 0.150 |
| T_CLK_READY | clock pin to READY | 0.472 |
| T_WAKE | header on to VDDP within 5% of VDD | 0.583 |

The defaults are the tt figures. The model bench (`signoff sim signoff/pinwake.toml model --corner
CORNER --samples 0`) gives the delays at each corner from three ngspice decks: the sequencer with
its decoder, pw_rtim, precharge and write-driver loads (schematic); the read path with the header,
the extracted core, decoder, pw_rtim and all 16 columns with their output loads, from a discharged
VDDP; and the whole macro reading one word on the extracted core. It writes the delays into the
model, times the model's read in Icarus, and compares it with the whole macro's read. T_SETUP and
T_HOLD are the guaranteed limits above, not a corner's figure. Every figure in the next table is
from one such run at its corner on this tree (schematic periphery, extracted core; the model's
access from Icarus).

| figure (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| T_CLK_WLGO | 0.777 | 1.255 | 0.516 | 0.995 | 0.670 |
| T_WLGO_SAE | 0.915 | 1.480 | 0.601 | 1.101 | 0.849 |
| T_SAE_DOUT | 0.238 | 0.386 | 0.155 | 0.298 | 0.211 |
| T_CLK_READY | 0.472 | 0.741 | 0.311 | 0.581 | 0.424 |
| T_WAKE | 0.583 | 0.855 | 0.405 | 0.775 | 0.508 |
| read access of the model | 1.930 | 3.121 | 1.273 | 2.394 | 1.730 |
| read access of the whole macro, extracted core | 1.935 | 3.131 | 1.276 | 2.407 | 1.730 |
| model error (%, at most 10) | 0.28 | 0.31 | 0.21 | 0.56 | 0.02 |

The whole macro's read here is one word read after reset, so only the outputs that rise are
timed; the read bench times both directions and gives the same figures within 0.01 ns.

## Area

The drawn core, 16 x 16 cells and the replica column with their ties, measures 2,149 um2 over its
bounding box; the bitcell is 2.94 x 2.33 um (6.85 um2).

![Drawn core](img/pw_array.png)

## Known limits of this version

- The read energy at tt exceeds the specification's 2 pJ (2.50 pJ at tt), about 0.7 pJ of it in the sequencer.
