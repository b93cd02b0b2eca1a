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

## Area

The drawn core, 16 x 16 cells and the replica column with their ties, measures 2,149 um2 over its
bounding box; the bitcell is 2.94 x 2.33 um (6.85 um2).

![Drawn core](img/pw_array.png)

## Known limits of this version

- The read energy at tt exceeds the specification's 2 pJ (2.50 pJ at tt), about 0.7 pJ of it in the sequencer.
