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

Each comparator drives a diode that both output stages mirror, so the gates swing only as far as the output current needs. Rest loads on GP and GN give the front end a finite gain, and a Miller capacitor of about 32 fF from each comparator's output to the gate it senses makes the front end and comparator a Miller integrator, which pulls GP and GN back while a comparator turns round after a large step. A feedback capacitor Cf of about 73 fF from OUT1 into the summing mirror's input turns the comparators round after a fast swing of OUT1, so that a full-scale step into a light load does not end in a cycle. The design is explained in the Rakline design note, and its failures and their fixes in the Rakline design failures note.

The project is signed off with `signoff`, a sign-off command that the project needs and that this repository does not contain. Its last line is its verdict, and only SIGNOFF PASS is signed off.

## Results

Every figure below comes from the release run `signoff run signoff/rakline.toml --release`, made on 2026-12-25 at commit 9883b27, with every leaf simulated from its extracted layout (Magic, capacitance only). The `landing` row comes from the release run of `signoff/rakline_core.toml` at the same commit, on the whole buffer's extraction. The typical corner is tt, 3.3 V, 27 °C. The worst corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function, gray-level lines into 600 pF | at most 6 mV | 2.26 mV | 3.50 mV (ff_hot) | met |
| settle_rise, 600 pF | at most 5 us | 2.86 us | 3.47 us (ff_cold) | met |
| settle_fall, 600 pF | at most 5 us | 3.18 us | 3.95 us (ss_cold) | met |
| slew_rise, 600 pF | at least 3 V/us | 5.43 V/us | 3.65 V/us (ss_hot) | met |
| slew_fall, 600 pF | at least 3 V/us | 5.83 V/us | 3.99 V/us (ss_hot) | met |
| overshoot, 20 mV step about mid-scale, 30 pF | at most 15 % | 0.30 % | 11.7 % (ss_hot) | met |
| overshoot, 20 mV step about mid-scale, 1 nF | at most 15 % | 0.30 % | 0.48 % (ss_hot) | met |
| static_error, 30 pF | at most 6 mV | 1.65 mV | 3.47 mV (ff_hot) | met |
| static_error, 600 pF | at most 6 mV | 2.45 mV | 3.85 mV (ff_hot) | met |
| offset_sigma, 30 samples | at most 4 mV | 2.69 mV | | met |
| offset_iq, 30 samples, at the end of 100 mV steps into 30 pF and 300 mV steps into 600 pF, either way | at most 20 uA | 15.6 to 19.5 uA | on the schematic, sample 10 draws 20.6 uA after the 300 mV fall into 600 pF | missed on the schematic (listed), met on the extracted leaves |
| iq | at most 20 uA | 17.5 uA | | met |
| phase_margin, 3 uA and 300 uA, 30 pF and 1 nF | at least 45° | -25.0° | -25.9° (ss_cold, 30 pF) | missed |
| powerup_settle | at most 5 us | 2.87 us | 3.47 us (ff_cold) | met |
| model_settling, Verilog-A model against the extracted leaves, both edges | within 15 % | 14.7 % | 257.9 % (ff_cold) | missed, met at tt, ss_cold and ff_hot |
| transitions (our own), 30, 100 and 330 pF | at most 6 mV, ripple at most 2 mV | 2.15 mV | 3.53 mV, ripple 0.19 mV (ff_hot) | met |
| landing (our own), full-scale falls and rises into 30 pF landing on 0.9 to 1.3 V | at most 6 mV, ripple at most 2 mV | 2.01 mV | 3.06 mV (ff_hot), ripple at most 0.73 mV in 20 mismatch samples (ss_cold) | met |
| overshoot_rails (our own), 20 mV steps about 0.25 V and VDD-0.25 V, 30 pF | at most 15 % | 14.1 % | 24.2 % (ss_hot) | missed |
| comparator_edge (our own), 600 pF | at most 200 ns | 129 ns | 147 ns (ss_hot) | met |
| load_step_overshoot (our own), 10 mV steps with 3 to 500 uA of DC load, 30 pF and 1 nF | at most 15 % | 2374 % | 2374 % (tt, 30 pF) | missed |
| load_step_ringing (our own), the same steps, last microsecond | at most 1 mV | 448 mV | 455 mV (ff_cold, 30 pF) | missed |
| loop_agreement (our own), Nyquist count against the step, 3 uA to 1 mA | no case | 0 | 0 | met |
| step_drift (our own), OUT1-IN after the 600 pF full step | at most 0.5 mV | 0.64 mV | 3.39 mV (ff_cold) | missed |
| settle_rise_1n and settle_fall_1n (stretch) | at most 5 us | 6.43 us | 7.37 us (ss_hot) | missed |
| iq_stretch (stretch) | at most 10 uA | 17.5 uA | | missed |

Mid-scale is VDD/2 (1.5 V at 3.0 V, 1.65 V at 3.3 V, 1.8 V at 3.6 V), where the `small` bench centres its 20 mV steps. Away from mid-scale the same step overshoots more: about 0.25 V and VDD-0.25 V it reaches 24.2 % at ss_hot (`overshoot_rails`). On a 3.0 V supply a step about 1.65 V into 30 pF overshoots by more than 15 % at ss_hot.

Without a DC load the buffer settles in the time domain at every corner: no `static`, `transitions` or `landing` line cycles, and the held lines ripple by at most 0.31 mV. A full-scale fall into 30 pF that lands low in the range settles too, in every mismatch sample of the `landing` run and at the crossing corners at 3.0 V and -20 °C (Rakline crossing runs note), because Cf turns the comparators round after a fast swing of OUT1. With a steady load current the loop is not stable at every current. Into 30 pF it encircles from 300 uA up at every corner (from 100 uA at tt and ff_cold), and into 1 nF from 500 uA at tt, ss_cold and ff_cold, so `phase_margin` and the loaded-step rows are missed. The buffer holds no steady DC load within the 6 mV static limit (3 uA leaves 5.8 to 9.4 mV of error). Its loaded steps meet the project's rows into 1 nF from 3 to 300 uA at every corner and to 500 uA at ss_hot and ff_hot, and into 30 pF with 30 uA at every corner, but the 3 uA sunk step overshoots 18.3 to 29.0 % at four corners and the loop rings from 100 or 300 uA up. So the buffer should not drive a column that carries a steady current, and a test fixture should load it with no more than a few microamperes. Every row at every corner is in the datasheet, the attempts behind the open rows in the design failures note and the model note, and `signoff/pending` lists each open item with its best figure and reason.

## Release run

| Run | Date | Commit | Verdict |
|---|---|---|---|
| `signoff run signoff/rakline.toml --release` | 2026-12-25, 20:20 to 20:32 UTC | 9883b27 | SIGNOFF FAIL |
| `signoff run signoff/rakline_core.toml --release` | 2026-12-25, 20:40 to 20:44 UTC | 9883b27 | SIGNOFF PASS |
| `signoff run signoff/rakline_leaves.toml --release` | 2026-12-25, 20:58 UTC | 9883b27 | SIGNOFF PASS |

The whole buffer's own configuration, `signoff/rakline_core.toml`, is signed off: DRC, LVS and extraction of the drawn buffer pass, `core_settle` is at most 3.96 us (ss_cold) on the whole buffer's extraction, the `landing` rows hold at every corner and in all 20 mismatch samples at ss_cold, and its planted layout fault is caught. Each leaf passes DRC, LVS and extraction in `signoff/rakline_leaves.toml`, whose `core_settle` row runs on the leaves under the top netlist. `signoff/rakline.toml` is not signed off. A release allows no open item, and its spec check passed 20 of 26 items: `phase_margin`, `model_settling` and `overshoot_rails` and the project's own `load_step_overshoot`, `load_step_ringing` and `step_drift` are missed, each listed in `signoff/pending` with its best figure and attempts. The lock of the limits and both planted circuit faults pass (caught). The stretch rows (`settle_rise_1n`, `settle_fall_1n`, `iq_stretch`) are printed as they fall and do not decide the verdict. The commits after 9883b27 change only the documents, the plots, the generated tables and the triangle record. `.ci/run` reruns every row on the final commit.

## Model and datasheet

The Verilog-A model `model/rakline.va` follows the circuit node for node: the input pairs, GP and GN with the floating control between them, both comparators into their gate lines, and both output stages, each transistor as one drain-current equation with drain-induced threshold lowering and a fitted knee. Its parameters come from block simulations of the extracted leaves that the `model` bench makes at each corner. The bench also sets the cascodes' headroom so that GP and GN rest where the transistors' do while the output slews, and puts each comparator's turn-off edge within 0.01 mV of the transistors'. It prints where each edge of the 600 pF step stops, its short and its tail for the model and the transistors side by side. Cf enters the model as OUT1's transcapacitance into GN, read from the same block simulations. The 5 mV settling time agrees within 15 % at tt (14.7 %), ss_cold (12.5 %) and ff_hot (9.4 %). The model misses the row at ss_hot (217.0 %), where its fall stops 35.2 mV short against the transistors' 10.8 mV, and at ff_cold (257.9 %, the worst), where the transistors' fall ends 1.1 mV past its level and settles in 0.64 us. The Rakline behavioural model note gives the equations, the fit, the earlier attempts and where the model can be trusted. Every row at every corner, where each edge stops, the bias lines' excursions, the DC load, the main waveforms and the triangle record on the model are in the [Rakline column buffer datasheet](doc/datasheet.rst).

## Layout

The buffer is drawn by `layout/rakline.tcl` from the kit's device generators, with a device table and a strap table for each leaf and explicit coordinates in the top cell. It holds no track-assignment or routing procedure, so a change of the circuit changes table lines and straps. It is 838 lines, against the 700 that were aimed for. The whole buffer covers 36075 um² (signoff's figure from the whole buffer's extraction), against 2650 um² (46.5 um by 57 um) for the buffer of the reference paper (Section IV), which was built in a 0.35 um CMOS process. The picture below is a copy of `build/layout/rakline.png`, which `make layout` draws.

![Rakline layout](doc/layout.png)

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs the `line` bench at tt and prints its figures |
| `make test` | prints `signoff/pending`, runs the pytest tests, draws the layout, compiles the model, then runs `signoff run` on `signoff/rakline.toml` (every row at every corner on the leaves' extracted layouts), `signoff/rakline_core.toml` (the whole buffer) and `signoff/rakline_leaves.toml` (each leaf) |
| `make layout` | draws the layout with Magic into `build/layout/rakline.gds`, with a picture in `build/layout/rakline.png` |
| `make layout-check` | runs signoff's DRC, LVS and extraction on every leaf (`signoff/rakline_leaves.toml`) and on the whole buffer (`signoff/rakline_core.toml`) |
| `make plots RUN="..."` | draws the datasheet plots into `doc/plots/` and writes the datasheet's tables of the step edges, bias lines, DC load and model (`doc/datasheet_figures.rst`) from the last whole run's folder `build/signoff/rakline/spec`, with the run named by `RUN` (for example `RUN="signoff run signoff/rakline.toml, 2026-12-24, commit abc1234"`) |
| `make triangle` | runs the Verilog-A model with the last whole run's fit at tt on a 20 kHz triangle into 600 pF (`model/triangle.sp`) and writes the plot and `doc/triangle_record.rst` |
| `make script-test` | runs the pytest tests of the scripts in a virtual environment under `build/venv` |
| `make crossings` | runs the shortest case of each bench once at the crossing corners of `crossings/rakline_crossings.toml`, and the `landing` bench of the whole buffer with its 20 mismatch samples at those of `crossings/rakline_core_crossings.toml`, outside CI, and writes the figures to `build/crossings/figures.txt` |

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
| `crossings/` | the configurations of the crossing corners, which CI does not run |
| `model/` | the Verilog-A model and its triangle deck |
| `scripts/` | the measurement of the `loop` bench (margins, Middlebrook conditioning, lag split and closed-loop steps), the full step's edges (`step_edges.py`), the model bench with its measurements and fits, and the scripts of the datasheet: its tables, its plots and the triangle record |
| `doc/` | the datasheet with its plots, the design note, the model note, the design review, the design failures, the crossing runs and the layout picture |
| `tests/` | the pytest tests of the scripts, with their inputs in `tests/cases/` |
| `tests/faults/` | the planted faults that signoff applies to a copy of the project |
