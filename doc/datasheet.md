# Pinwake datasheet

Pinwake is a 16-word by 16-bit synchronous SRAM on IHP SG13G2 sg13_lv devices, with one supply from
1.08 to 1.32 V and a power-gated periphery. Every figure below comes from transistor-level simulation of
the schematic with estimated wire loads; the run that made it is named beside it. No layout exists
yet, so no figure here is extracted.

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

The input flops clock about 0.5 ns (tt) to 0.85 ns (ss) after the CLK pin, behind the macro's clock
gates. ADDR, DIN, CS and WE must therefore be held that long after the edge. The benches change them
at the falling edge.

![Read cycle at tt](img/read_tt.png)

The plot shows the second read of the read bench at tt: the word line and RWL rise about 1 ns after
the edge, RBL falls to the detector's threshold, SAE fires and DOUT follows (read bench, schematic).

## Figures

| figure | tt | ss | ff | sf | fs | limit | run |
|---|---|---|---|---|---|---|---|
| read access, clock pin to the slowest DOUT at 50% (ns) | 1.99 | 3.18 | 1.33 | 2.42 | 1.84 | at most 5.0 | read |
| bitline differential at SAE, least of 8 mismatch samples (mV) | 383 | 322 | 442 | 359 | 402 | at least 100 | sense |
| largest bitline swing in a read (VDD) | 0.554 | 0.504 | 0.586 | 0.578 | 0.520 | at most 0.45 | read |
| wake edge to the first correct read (ns) | 12.0 | 13.2 | 11.3 | 12.4 | 11.8 | at most 20 | wake |
| read energy, average of eight reads at 100 MHz (pJ) | 2.42 | | | | | at most 2.0 | energy |
| sleep current of the whole macro (nA a bit) | | | 19.0 at 105 C | | | at most 25 | leak |
| strobe margin of the sequencer, least over the pattern (ns) | 0.27 | 0.40 | 0.18 | | | | pattern |

The figures come from one sign-off run of the schematic with estimated wire loads (see the README),
made before the decks' absolute tolerances were set to 0.1 nA and 10 uV. The sf and fs strobe margins
are missing because those mismatch runs of the pattern did not finish in that run.

Corners: tt 1.20 V 27 C; ss 1.08 V 105 C; ff 1.32 V -40 C; sf 1.08 V -40 C; fs 1.32 V 105 C. The
sleep current is taken at ff, 1.32 V and 105 C.

## Known limits of this version

- The bitline swing exceeds the specification's 0.45 VDD at every corner, because the word line stays
  on about 0.27 ns after sense enable.
- The read energy at tt exceeds the specification's 2 pJ, mostly in the sequencer's flops.
- The array is not drawn, so no figure is extracted, and the area is not known yet. The bitcell is
  estimated at 6.7 um2 (2.9 x 2.3 um) from its devices.
