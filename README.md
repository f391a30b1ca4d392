# Wake-up receiver baseband channel

This is a transistor-level IP on SKY130 (sky130A): the baseband channel of a sub-GHz wake-up
receiver. It takes the envelope detector's on-off keyed output (40 mV peak-to-peak at 10 kb/s,
resting at 0.9 V behind 20 kohm) and returns a CMOS wake bit, from 1.62 to 1.98 V and -40 to 85 C,
within 80 uW.

```
           20 kohm (detector)        FILT
  IN ───/\/\/───┬─[ filter: class-4 Sallen-Key, beta 2.1 ]──┬──────────────[+ slicer ]──▷▷── WAKE
     0.9 V      │     one two-stage Miller op-amp           └─[ follower ]── R_T ─┬─[-  no latch ]
     at rest    │                                                               C_T   THR
                └── on-chip R1 is the filter's R less 20 kohm   [ bias: beta multiplier + start-up ] ──▶ every block
```

The third-order Chebyshev low-pass (0.5 dB ripple to 38 kHz) is sized by minimum total
resistance: C1 + C2 + C3 = 100 pF of cap_mim_m3_1, three equal res_high_po resistors, and the
design frequency w0 swept for the least R_TOT (*Low-Noise Low-Power Allpole Active-RC Filters
Minimizing Resistor Level*, Section 3.2). The threshold is the filter output itself, buffered
and smoothed over 2 ms, so the filter's own offset reaches both slicer inputs and cancels.

The gain network's lower string returns to a diode-connected NMOS at about 0.58 V instead of VSS.
Its upper string then spans only VDD - 0.9 V and carries 12 uA at tt (the sizing's figure) rather
than the 18 uA of a divider across the supply. MINUS's open-circuit level reads 0.89 V at tt and 0.88 to 0.92 V at
the other sign-off corners (`model` bench), so FILT rests near 0.9 V, and every die stays within
80 uW at 1.8 V and 27 C.

A four-bit R·C trim lowers the three ladder resistors together by one 5 kohm unit a code. The
code is chosen once at test from the edge read at ATEST (TEST high) and held in the chip's trim
register, so that every die meets the -3 dB window and the noise limit at every corner crossing.
Code 0 is the untrimmed design, and the specification's rows are judged there.

WAKE is a data stream. It is valid after a settling preamble (64 bits of 1010 in the benches);
with no transmission the slicer sees only its offset, so WAKE then rests high or low. The
receiving logic must qualify it (for example by a wake pattern) before it wakes the chip.

## Results

The datasheet, `doc/datasheet.rst`, holds the full electrical tables with schematic and extracted
figures side by side, the model's agreement and error rate, the crossings, the planted faults and
the plots. The table below is its summary.

Every figure below comes from one `signoff run signoff/channel.toml` of this revision, with the
op-amp and the filter network extracted from their Magic layouts and the bias, tracker and slicer
simulated from their schematics ("extracted" below). Schematic figures are from
`signoff sim signoff/channel.toml BENCH --corner C --schematic`, with every cell from its
schematic. Offset is the mean minus and plus 3 sigma of 40 mismatch samples; its design target
of 5 mV comes from the decision margin that a dense legal pattern leaves. The model rows come
from the `model` bench of the same run, with the same cells extracted, and `doc/model.rst`
describes the model and its parameters. Every row is judged at trim code 0, the untrimmed design,
except the trim rows, which the `trim` bench takes at the code it picks for the corner. The
supply-rejection stretch row is missed at every corner and listed in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| -3 dB frequency (kHz) | 34 to 60 | 44.4 | 37.5 | 53.6 | extracted, `filter_ac` |
| -3 dB frequency (kHz) | 34 to 60 | 47.7 | 39.9 | 58.4 | schematic, `filter_ac` |
| Attenuation at 300 kHz (dB) | at least 45 | 58.8 | 65.1 | 51.9 | extracted, `filter_ac` |
| Least attenuation, 300 kHz to 10 MHz (dB) | at least 45 | 58.8 | 65.1 | 51.9 | extracted, `filter_ac` |
| Input noise, 100 Hz to 38 kHz (uV) | at most 40 | 34.66 | 39.52 | 29.81 | extracted, `noise` (.noise estimate) |
| Input noise at 1.98 V (uV) | at most 40 |  | 39.66 |  | extracted, `noise` |
| Input noise, 100 Hz to 38 kHz (uV) | at most 40 | 33.61 | 38.06 | 29.12 | schematic, `noise` |
| Sizing noise prediction against .noise (%) | at most 15 | 0.66 | |  | extracted, `sizing` |
| Offset, 3 sigma about the mean (mV) | -10 to 10 | -1.05 / 0.90 | -1.13 / 0.91 | -0.98 / 0.93 | extracted, `offset` |
| Offset design target, same runs (mV) | -5 to 5 | -1.05 / 0.90 | -1.13 / 0.91 | -0.98 / 0.93 | extracted, `offset` |
| Bit errors, 300 data bits | 0 | 0 | 0 | 0 | extracted, `ook` |
| Bit errors, each of 40 mismatch samples | 0 | 0 | 0 | 0 | extracted, `ook` |
| Supply power at 1.8 V, 27 C (uW) | at most 80 | 66.8 | |  | extracted, `ook` |
| Op-amp phase margin (deg) | at least 55 | 64.4 | 68.7 | 63.2 | extracted, `loop` |
| Op-amp phase margin at -40 C (deg) | at least 55 |  | | 63.4 | extracted, `loop` |
| Follower closed-loop peaking (dB) | at most 1 | 0.00 | 0.00 | 0.05 | extracted, `follower` |
| Follower peaking with TEST high and the test bus (dB) | at most 1 | 0.00 | 0.00 | 0.00 | extracted, `follower` |
| Op-amp tail current lost over INP 0.88 to 0.96 V (%) | at most 2 | 0.48 | 0.68 | 0.37 | extracted, `inrange` |
| Input pair's least VDS over the same range (mV) | at least 100 | 591 | 335 | 834 | extracted, `inrange` |
| Bias settling after a 1 ms ramp (us) | at most 100 | 0 | 0 | 0 | extracted, `startup` |
| Power at rest, 10 samples, worse of both slicer states (uW) | at most 80 | 64.1 to 67.5 | |  | extracted, `rest` |
| Power at rest at 1.8 V and 27 C, the corner's process and passives (uW) | at most 80 | 65.5 | 57.5 | 76.8 | extracted, `rest` |
| Supply rejection at 1 kHz, referred to IN (dB) | at least 30 (stretch) | 16.6 | 16.6 | 16.6 | extracted, `psrr` |
| Trim code chosen at 27 C, 1.8 V | at most 14 | 1 | 7 | 0 | extracted, `trim` |
| Trimmed -3 dB frequency (kHz) | 34 to 60 | 45.8 | 48.0 | 53.6 | extracted, `trim` |
| Trimmed input noise (uV) | at most 40 | 33.36 | 27.80 | 29.81 | extracted, `trim` |
| Trim steps, least to largest (%) | 1.67 to 6.67 | 3.02 to 5.29 | 3.08 to 5.47 | 2.86 to 5.08 | extracted, `trim` |
| Model against transistors, -3 dB (%) | at most 3 | 0.64 | 0.86 | 0.68 | model and extracted, `model` |
| Model against transistors, DC gain (%) | at most 1 | 0.02 | 0.02 | 0.02 | model and extracted, `model` |
| Model -3 dB frequency (kHz) | 34 to 60 | 44.10 | 37.14 | 53.24 | model, `model` |
| Model bit errors, 10,000 random bits | printed | 0 | 0 | 0 | model, `model` |

The rows at fast_hot and -40 C and at slow_cold and 1.98 V are the project's own, for two corner
crossings next to the sign-off corners. So is the row at rest at 1.8 V and 27 C, which holds the
power of every die at the supply and temperature that the specification names, with the process
and passives of each sign-off corner. The other crossings are run once outside CI and listed
with their misses in `doc/crossings.rst`. `signoff run signoff/filter.toml` checks the drawn
cells: DRC clean, LVS matched, and `filter_ac` at three corners. `signoff/pending` lists every
figure not met and every part not built yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and ground |
| IN | input | detector output through its own 20 kohm, resting at 0.9 V |
| WAKE | output | CMOS wake bit, drives one standard-cell input |
| TRIM0 to TRIM3 | input | static R*C trim code from the chip's trim register, TRIM3 the MSB; code 0 is untrimmed |
| TEST | input | static test enable; high puts the buffered filter output on ATEST |
| ATEST | output | buffered filter output while TEST is high. While TEST is low, hold it at VSS or leave it on the test bus's 1 Mohm to VSS. Driven towards VDD it leaks into the follower, and at fast_hot WAKE then sticks low |

## Blocks

| Cell | Ports | Schematic |
|---|---|---|
| `bias` | VDD VSS IB_OPAMP IB_TRACKER IB_SLICER | `xschem/bias.sch` |
| `opamp` | VDD VSS INP INN OUT IB | `xschem/opamp.sch`; layout `layout/opamp.tcl` |
| `filter_network` | IN OUT PLUS MINUS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 | `xschem/filter_network.sch`, written by `sizing/filter_network.tcl`; layout `layout/filter_network.tcl` |
| `tracker` | VDD VSS IN THR IB TEST ATEST | `xschem/tracker.sch` |
| `slicer` | VDD VSS INP INN OUT IB | `xschem/slicer.sch` |
| `filter` | VDD VSS IN OUT IB TRIM0 TRIM1 TRIM2 TRIM3 | `xschem/filter.sch` |
| `channel` | VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST | `xschem/channel.sch` |

## Use

You need the sky130A kit under `$PDK_ROOT`, xschem, ngspice, OpenVAF, Tcl, Magic, Netgen,
KLayout's Python module (for the pictures), gnuplot (for the plots and the waterfall) and the `signoff`
command.
`signoff` is the project's sign-off tool. The last line of `signoff run` decides: only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

Run the channel at the typical corner and print its figures:

    make tt

Run the project's tests and then the whole sign-off:

    make check

`make sizing` solves the filter again and rewrites `sizing/filter_values.tcl`,
`sizing/rtot_curve.csv` (R_TOT against w0) and `xschem/filter_network.sch`; these generated files
are committed and the sign-off checks that they match their generators.

`make model` compiles the Verilog-A model `model/channel.va` into `build/model/channel.osdi`;
`make test` and `make signoff` build it first. `make waterfall` runs the model's error rate
against the input step at tt (outside CI) and writes `doc/waterfall_table.rst` and
`doc/waterfall.png`.

`make layout` draws the op-amp and the filter network in Magic into `build/layout/`, and
`make picture` draws their PNGs in `doc/`. `make schematic-pictures` draws every block's
schematic into `doc/schematic_CELL.png` with xschem on a virtual display. It needs Xvfb (Debian's
`xvfb`) and ImageMagick's `convert`, and is not part of CI. `make crossings` runs each block's
shortest bench and the `trim` bench at the corner crossings (outside CI, `crossings/crossings.toml`)
and writes `doc/crossings_table.rst`, with the trimmed figures beside the untrimmed ones. `make switch` measures the trim switches' on-resistance and leakage in the network's schematic
at three corners (outside CI, `sizing/switch.toml`). `make ripple` runs a copy of the `ook` deck with a sine on VDD at 1 and
30 kHz at the three sign-off corners, steps the amplitude at each of them (outside CI,
`ripple/ripple.toml`) and writes `doc/ripple_table.rst`. `make plots` runs the datasheet's simulations (outside CI,
`plots/plots.toml`) and draws its plots with gnuplot.

## Documents

- `doc/datasheet.rst`: the datasheet, written as a user guide.
- `doc/plots.rst`: the datasheet's plots, with the runs that made them (`make plots`).
- `doc/design_review.rst`: the review of the plan, with each case and its test.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the corner crossings, their table and their misses.
- `doc/model.rst`: the Verilog-A model, its parameters at three corners, its agreement and its
  error rate.
- `doc/opamp_layout.png`, `doc/filter_network_layout.png`: the drawn cells, made by `make picture`.
- `doc/schematic_CELL.png`: each block's schematic, made by `make schematic-pictures`.
