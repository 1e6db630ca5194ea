# Rakline layout

The layout is drawn by one Magic Tcl script, `rakline.tcl`, from the SKY130 kit's device generators. `make layout` runs it and writes every cell into one file, `build/layout/rakline.gds`, with a picture of the top cell in `build/layout/rakline.png`. `make layout-check` then runs signoff's DRC, LVS and extraction on the drawn leaves through `signoff/rakline_leaves.toml`.

## How a cell is built

Each leaf is one row of devices. Every MOS sits in its own guard ring, and the rings are placed with their bottom sides on one line, so that an m1 rail under the NMOS group ties their bodies to VSS and one under the PMOS group ties theirs to VDD. The PMOS group shares one n-well. A source on the body net is strapped to its ring and through m1 to the rail.

Every other terminal leaves its device on an m3 stub going straight up: the drain at the ring's left side, the gate at the centre and the source at the right side. The stubs land on m2 tracks in a channel above the row, one track per net, packed left to right. Since every stub runs upwards, no two stubs may share an x, and the script stops with an error if two come too close. Ports leave at the right end of their tracks through a via stack up to m4, and the supplies at the outer end of their rails.

The top cell `rakline` uses the same scheme one level up. The bias cell and the output section (`stage_loop`, `rcomp`, `stage_drive`) form the bottom row, with OUT at the right. The input stage, the two comparators and the clamp form the top row. A channel of m3 tracks runs between the rows, and m4 stubs reach it from the leaves' exits. A stub from below and one from above that share an x are resolved by putting the lower net's track below the upper one's.

## Changing sizes

Each MOS cell has one table in the script, with a line per drawn device:

| Column | Meaning |
|---|---|
| name | the device's name in the layout |
| type | `n` or `p` (g5v0d10v5) |
| W, L | the schematic's width and length of one instance, in um |
| count | how many schematic instances the drawn device stands for |
| fingers | the fingers it is drawn with; each finger is W·count/fingers wide, rounded to 10 nm |
| drain, gate, source | nets |

A new W or L in a schematic is therefore a change in one line. For example, the drive stage is six loop stages: its PMOS line is `mp p 12 0.5 6 12`, which draws one device of 12 fingers of 6 um, 72 um in all. LVS merges parallel devices, so the schematic's six instances of 12 um match it. Rc's length is `rcomp_length`.

## Reserved areas

`input_stage`, `cmp_pull`, `cmp_push` and `clamp` are drawn elsewhere. Until then each is an empty cell of the size given in the `reserved` table, with only its outline, and the top cell runs an m4 stub to each of its ports on the bottom edge. A drawn cell replaces its empty one under the same name. It must bring each port up to m4 at the point that the table gives, or the table must follow the cell.

| Cell | Size (um) | Ports on the bottom edge (um from the left) |
|---|---|---|
| `input_stage` | 72 x 60 | VDD 3, VSS 7, INP 11, INN 15, VBN 19, VBNC 23, VBP 27, VBPC 31, VFN 35, VFP 39, GP 43, GN 47 |
| `cmp_pull` | 22 x 20 | VDD 3, VSS 7, GP 11, GN 15, VGN 19 |
| `cmp_push` | 22 x 20 | VDD 3, VSS 7, GP 11, GN 15, VGP 19 |
| `clamp` | 20 x 14 | VDD 3, VSS 7, VBN 11, VBP 14, VGN 17, VGP 20 |

The comparators sit side by side above the class-AB reference devices of `bias` (`mn4a`, `mn4b`, `mp5a`, `mp5b`), with the same orientation.

## Traps

Magic drops a res_high_po's RPM layer (86/20) from every GDS that it writes after the first one holding that resistor, in the same session. The resistor then extracts as a plain poly resistor. The script therefore writes one GDS at the end and never one per cell.

LVS does not compare a resistor's body terminal, so a guard ring of `rcomp` that is not tied to VSS still passes. The ring's tie to its rail is drawn on m1 over the ring's mcon strip.
