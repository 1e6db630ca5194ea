# Rakline layout

The layout is drawn by one Magic Tcl script, `rakline.tcl`, from the SKY130 kit's device generators. `make layout` runs it and writes every cell into one file, `build/layout/rakline.gds`, with a picture of the top cell in `build/layout/rakline.png`. `make layout-check` then runs signoff's DRC, LVS and extraction on the eight leaves (`signoff/rakline_leaves.toml`) and on the whole buffer (`signoff/rakline_core.toml`).

## How a cell is built

Each leaf is one row of devices, the NMOS group first and the PMOS group after it. Every device sits in its own guard ring, and the rings are placed with their bottom sides on one line, so that an m1 rail under the NMOS group ties their bodies to VSS and one under the PMOS group ties theirs to VDD. The PMOS group shares one n-well. A source on the body net is strapped to its ring and through m1 to the rail.

Every other terminal leaves its device on an m3 stub going straight up: the drain at the ring's left side, the gate at the centre and the source at the right side. The stubs land on m2 tracks in a channel above the row, one track per net, packed left to right. Since every stub runs upwards, no two stubs may share an x, and the script stops with an error if two come too close. A gate or drain on a supply lands on that supply's track, which a stub from the rail's exit joins to the rail. Ports leave at one end of their tracks through a via stack up to m4, the right end except in `input_stage`, whose ports leave at the left end next to the comparators. The supplies leave at the outer end of their rails.

A resistor (`res_high_po`, 1.41 um wide) is a straight body along y in its own substrate ring, at the end of the NMOS group. Its upper end leaves on a stub over the body, its lower end on a stub beside it, or, if it is on VSS, straight down to the ring. A MIM capacitor from the kit's generator ends the row. Its bottom plate leaves on an m3 stub from the plate, and its top plate rises on m4 past the plate before it drops to an m3 stub, since a bottom plate must keep 1.34 um from any other m3.

## Device tables

Each cell has one table in the script, with a line per device of the schematic:

| Column | Meaning |
|---|---|
| name | the device's name in the layout |
| type | `n` or `p` (g5v0d10v5) |
| W, L | the schematic's width and length of one instance, in um |
| count | how many schematic instances the drawn device stands for |
| fingers | the fingers it is drawn with; each finger is W·count/fingers wide, rounded to 10 nm |
| drain, gate, source | nets |

A new W or L in a schematic is therefore a change in one line. For example, the drive stage is six loop stages: its PMOS line is `mp p 8 0.5 6 12`, which draws one device of 12 fingers of 4 um. LVS merges parallel devices, so the schematic's six instances of 8 um match it. With an even number of fingers the sources take the outer columns, so that the drain, which is the signal node, has the smaller junction.

The resistors, the capacitors and the matched pairs are options of the cell, next to its table: `diode_resistor` is the length of the comparators' source resistors, `clamp_capacitors` lists the clamp's MIMs, and `rcomp_length` is Rc's length.

## Matching

A matched pair is given as its two devices and a pattern, A for the first and B for the second. Each letter is one unit, which takes an equal share of its device's fingers, and a one-finger dummy of the same size, with every terminal on the body net, stands at each end. LVS drops the dummies as shorted devices.

| Pair | Pattern | Units |
|---|---|---|
| `mn1`, `mn2` (NMOS input pair) | ABBA | two units of 2 x 5 um each |
| `mp1`, `mp2` (PMOS input pair) | ABBA | two units of 2 x 10 um each |
| `mpa`, `mpb` (fold sources) | ABBA | two units of 2 x 9 um each |
| `mna`, `mnb` (summing mirror) | AB | one unit each |

The schematic draws the pairs and the fold sources as two-finger devices, with the drain between the fingers. Each unit keeps that form at half the width, so the drain and source areas of a device are those of the schematic. Each unit has its own ring, so the common centroid holds along the row but the units do not share a diffusion.

The comparators take the finger widths of the devices that they mirror: 2 um fingers at L = 1 um like the class-AB references `mn4a` and `mp5a` in `bias` (whose 1 um NMOS is too narrow for two straps), and the output stages' 3.5 um and 4 um fingers in their diodes.

## Floor plan

The top cell `rakline` has two rows with a channel of m3 tracks between them, and m4 stubs reach the channel from the leaves' exits. The bottom row holds `bias` and the output section (`stage_loop`, `rcomp`, `stage_drive`), with OUT at the right. The top row holds `clamp`, the two comparators and `input_stage`. The comparators sit side by side over the class-AB references of `bias`, in the same orientation, with the clamp to their left and the input stage to their right, so that GP and GN run only from the clamp's ports to the input stage's. A stub from below and one from above that share an x are resolved by putting the lower net's track below the upper one's.

The ports VDD, VSS, IBIAS and IN are labelled at the left end of their tracks, and OUT at the right end. OUT1, VGN, VGP, GP, GN and the bias lines are labelled on their tracks.

## Traps

Magic drops a res_high_po's RPM layer (86/20) from every GDS that it writes after the first one holding that resistor, in the same session. The resistor then extracts as a plain poly resistor. The script therefore writes one GDS at the end and never one per cell.

LVS does not compare a resistor's body terminal, so a guard ring of `rcomp` that is not tied to VSS still passes. The ring's tie to its rail is drawn on m1 over the ring's mcon strip.
