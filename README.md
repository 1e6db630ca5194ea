# Rakline

Rakline is a rail-to-rail class-B column buffer for an LCD source driver. It takes a gray level from a resistor-string DAC and drives one column line of 30 pF to 1 nF. It is built from SKY130 g5v0d10v5 devices, runs from 3.0 to 3.6 V and covers -20 to 85 °C. Its main figure is a full-swing step into 600 pF that settles to within 5 mV in 5 us, well inside the 9.877 us line.

The buffer uses the dual output stage of C.-W. Lu, "High-Speed Driving Scheme and Compact High-Speed Low-Power Rail-to-Rail Class-B Buffer Amplifier for LCD Applications" (IEEE JSSC, November 2004, Sections II and III). Two push-pull stages share their gate drive. The loop stage drives OUT1, which is the inverting input, and the drive stage (six times larger) drives the panel at OUT. The compensation resistor Rc sits between OUT1 and OUT. Two skewed comparators turn both stages on during a transient and hold both off at rest. Until the reference current flows, a small clamp cell holds the comparators and both output stages off.

```
               IBIAS (1 uA in)
                  |
               [bias] -- VBN VBNC VBP VBPC VFN VFP --> input_stage
                                                          |
  DAC --20k-- IN = INP --+--[input_stage]-- GP, GN --+--[cmp_pull]-- VGN --+--> NMOS gates of both stages
                  INN ---+  (class-AB gates)          +--[cmp_push]-- VGP --+--> PMOS gates of both stages
                   ^                                                        |
                   |                                  [stage_loop] -- OUT1 -+-- Rc --+-- OUT -- panel
                   +-------------------------------------------- OUT1                |
                                                      [stage_drive] -----------------+
```

The comparators sit behind the folded cascode on the class-AB gates GP and GN, and each carries a 0.1 pF Miller capacitor from its output back to the gate it senses. The design is explained in the Rakline design note.

## Results at the typical corner

Every figure below comes from `signoff run signoff/rakline.toml`, run on 2026-12-23 on the commit that added this table, and is a schematic figure (no layout exists yet). The typical corner is tt, 3.3 V, 27 °C.

| Row | Limit | tt figure | Status |
|---|---|---|---|
| function_tt, gray-level lines into 600 pF | at most 6 mV | 0.98 mV | met |
| settle_rise, 600 pF | at most 5 us | 1.07 us | met |
| settle_fall, 600 pF | at most 5 us | 1.95 us | met |
| slew_rise, 600 pF | at least 3 V/us | 9.8 V/us | met |
| slew_fall, 600 pF | at least 3 V/us | 14.6 V/us | met |
| overshoot, 1 nF | at most 15 % | 0.005 % | met |
| overshoot, 30 pF | at most 15 % | limit cycle | open |
| static_error, 600 pF | at most 6 mV | 0.77 mV | met |
| static_error, 30 pF | at most 6 mV | limit cycle | open |
| offset_sigma (30 pF bench) | at most 4 mV | limit cycle | open |
| offset_iq (30 pF bench) | at most 20 uA | 213 to 279 uA | open |
| iq | at most 20 uA | 10.0 uA | met |
| model_settling | within 15 % | no model yet | open |
| settle_rise_1n and settle_fall_1n (stretch) | at most 5 us | 2.38 and 2.08 us | met |
| iq_stretch (stretch) | at most 10 uA | 10.0 uA | missed |

The rows of our own and the figures at the other corners are listed in the design note. At 600 pF and 1 nF every row holds at all five corners. At 30 pF the buffer falls into a rail-to-rail limit cycle after a step, so every row measured at 30 pF is open. `signoff/pending` lists each open item with its best figure and reason.

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs the `line` bench at tt and prints its figures |
| `make test` | prints `signoff/pending`, draws the layout, then runs `signoff run signoff/rakline.toml` over every corner on the leaves' extracted layouts |
| `make layout` | draws the layout with Magic into `build/layout/rakline.gds`, with a picture in `build/layout/rakline.png` |
| `make layout-check` | runs signoff's DRC, LVS and extraction on every leaf (`signoff/rakline_leaves.toml`) and on the whole buffer (`signoff/rakline_core.toml`) |
| `make crossings` | runs the shortest case of each bench once at the crossing corners of `crossings/rakline_crossings.toml`, outside CI, and writes the figures to `build/crossings/figures.txt` |

`.ci/run` installs what CI needs and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the sign-off command: simulates the benches at every corner and holds each figure to its limit |
| ngspice | the simulator that signoff drives |
| SKY130 PDK in `$PDK_ROOT` | the g5v0d10v5 MOS, `res_high_po` and MIM capacitor models |
| Magic and KLayout | the layout script, and the picture of the layout |
| GNU make | the commands above |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `schematic/` | one hand-written subcircuit per block, and the top cell `rakline` |
| `bench/` | the ngspice testbenches |
| `layout/` | the Magic script that draws the layout, and the script for its picture |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which CI does not run |
| `doc/` | the design note, the design review and the design failures |
