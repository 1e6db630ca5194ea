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

Each comparator drives a diode that both output stages mirror, so the gates swing only as far as the output current needs. Rest loads on GP and GN give the front end a finite gain, and an 8 fF Miller capacitor from each comparator's output to the gate it senses bounds the swing after a full step. The design is explained in the Rakline design note, and its failures and their fixes in the Rakline design failures note.

## Results

Every figure below comes from `signoff run signoff/rakline.toml --release`, run on 2026-12-24 at commit ea81b99, with every leaf simulated from its extracted layout (Magic, capacitance only). The commits after it changed documents, plots and the layout of the model bench's script, whose decks stayed the same. The typical corner is tt, 3.3 V, 27 °C. The worst corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function, gray-level lines into 600 pF | at most 6 mV | 2.11 mV | 3.56 mV (ff_hot) | met |
| settle_rise, 600 pF | at most 5 us | 3.24 us | 4.76 us (ss_hot) | met |
| settle_fall, 600 pF | at most 5 us | 2.10 us | 4.38 us (ss_hot) | met |
| slew_rise, 600 pF | at least 3 V/us | 5.86 V/us | 3.79 V/us (ss_hot) | met |
| slew_fall, 600 pF | at least 3 V/us | 6.51 V/us | 4.38 V/us (ss_hot) | met |
| overshoot, 30 pF | at most 15 % | 11.5 % | 19.2 % (ff_cold) | missed at ss_cold and ff_cold |
| overshoot, 1 nF | at most 15 % | 0.30 % | 0.48 % (ss_hot) | met |
| static_error, 30 pF | at most 6 mV | 1.12 mV | 941 mV (ss_cold, one line cycles) | missed at ss_cold |
| static_error, 600 pF | at most 6 mV | 2.49 mV | 3.90 mV (ff_hot) | met |
| offset_sigma, 30 samples | at most 4 mV | 2.79 mV | | met |
| offset_iq, 30 samples | at most 20 uA | 14.2 to 18.8 uA | | met |
| iq | at most 20 uA | 17.5 uA | | met |
| model_settling, Verilog-A model against the extracted leaves | within 15 % | 10.0 % | 23.2 % (ff_cold) | missed at ff_cold |
| settle_rise_1n and settle_fall_1n (stretch) | at most 5 us | 7.13 and 6.81 us | 7.83 us (ss_hot) | missed |
| iq_stretch (stretch) | at most 10 uA | 17.5 uA | | missed |

`signoff run signoff/rakline_core.toml` on the whole buffer's extraction passes DRC, LVS and its planted layout fault, and gives `core_settle` of 3.10 us at tt and at most 4.71 us (ss_hot), so it ends in SIGNOFF PASS. The rows of our own and every corner are in the design note. `signoff/pending` lists each open item with its best figure and reason.

## Release run

`signoff run signoff/rakline.toml --release` was run once, on 2026-12-24 at commit ea81b99. It ended in SIGNOFF FAIL (exit 1), because a release allows no open item. The lock check passed (2 of 2). The spec check met 14 of 20 rows and missed the six that `signoff/pending` lists, and both planted circuit faults were caught (`push_skew_reversed` by `iq`, `drive_stage_short` by `settle_rise`). `signoff run signoff/rakline_core.toml` on the same tree ended in SIGNOFF PASS.

Each of these rows missed after three or more recorded attempts, so each can be considered for `out_of_reach`:

| Row | Best figure | Attempts |
|---|---|---|
| overshoot, 30 pF | 19.2 % at ff_cold, 17.2 % at ss_cold | Rakline design failures, section Overshoot and settling on the extracted layout |
| static_error, 30 pF | 941 mV on one of 17 lines at ss_cold, at most 3.90 mV elsewhere | Rakline design failures, section Large-signal cycle at 30 pF |
| overshoot_rails (our own) | 33.5 % at ff_cold | Rakline design failures, section Open: phase margin at 300 uA and at the rails |
| phase_margin (our own) | 61° at best, negative at 300 uA at every corner | Rakline design failures, section Open: phase margin at 300 uA and at the rails |
| model_settling | 23.2 % at ff_cold, 7.1 to 11.2 % elsewhere | Rakline behavioural model note, section Agreement |

`comparator_edge` (our own, 232 to 6657 ns) is open for another reason. Its measure follows the Rc-limited settling tail rather than the comparator, as `signoff/pending` says, so its definition is the next thing to mend and not the circuit.

## Model and datasheet

The Verilog-A model `model/rakline.va` follows the blocks, with the comparators as smooth thresholds, and takes its parameters from block simulations of the extracted leaves that the `model` bench makes at each corner. The Rakline behavioural model note explains its equations, the fit and its agreement with the transistors. Every row at every corner, the main waveforms and the triangle record on the model are in the [Rakline column buffer datasheet](doc/datasheet.rst).

## Layout

The buffer is drawn by `layout/rakline.tcl` from the kit's device generators. Its area is 33439 um², from signoff's extraction of the whole buffer. The picture below is a copy of `build/layout/rakline.png`, which `make layout` draws.

![Rakline layout](doc/layout.png)

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs the `line` bench at tt and prints its figures |
| `make test` | prints `signoff/pending`, runs the pytest tests, draws the layout, compiles the model, then runs `signoff run` on `signoff/rakline.toml` (every row at every corner on the leaves' extracted layouts), `signoff/rakline_core.toml` (the whole buffer) and `signoff/rakline_leaves.toml` (each leaf) |
| `make layout` | draws the layout with Magic into `build/layout/rakline.gds`, with a picture in `build/layout/rakline.png` |
| `make layout-check` | runs signoff's DRC, LVS and extraction on every leaf (`signoff/rakline_leaves.toml`) and on the whole buffer (`signoff/rakline_core.toml`) |
| `make plots` | runs the `step`, `small`, `offset` and `model` benches at tt with `signoff sim` and draws the datasheet plots into `doc/plots/` |
| `make triangle` | runs the Verilog-A model on a 20 kHz triangle into 600 pF (`model/triangle.sp`) and writes the plot and `doc/triangle_record.rst` |
| `make script-test` | runs the pytest tests of the scripts in a virtual environment under `build/venv` |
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
| OpenVAF | compiles the Verilog-A model for ngspice |
| Python 3 with numpy, matplotlib and pytest | the model bench's measurements and fits, the datasheet scripts, and their tests |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `schematic/` | one hand-written subcircuit per block, and the top cell `rakline` |
| `bench/` | the ngspice testbenches |
| `layout/` | the Magic script that draws the layout, and the script for its picture |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which CI does not run |
| `model/` | the Verilog-A model and its triangle deck |
| `scripts/` | the measurement of the `loop` bench (margins, Middlebrook conditioning, lag split and closed-loop steps), the model bench with its measurements and fits, and the scripts of the datasheet: its table, its plots and the triangle record |
| `doc/` | the datasheet with its plots, the design note, the model note, the design review, the design failures, the crossing runs and the layout picture |
| `tests/` | the pytest tests of the scripts, with their inputs in `tests/cases/` |
| `tests/faults/` | the planted faults that signoff applies to a copy of the project |
