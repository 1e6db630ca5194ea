# Rakline layout

The layout is drawn by one Magic Tcl script, `rakline.tcl`, from the SKY130 kit's device generators. `make layout` runs it and writes every cell into one file, `build/layout/rakline.gds`, with a picture of the top cell in `build/layout/rakline.png`. `make layout-check` then runs signoff's DRC, LVS and extraction on the eight leaves (`signoff/rakline_leaves.toml`) and on the whole buffer (`signoff/rakline_core.toml`).

## Floor plan

The buffer is drawn for short signal nets. The input stage, both comparators, both output stages and Rc stand side by side in one band, in that order from left to right, so that GP and GN run only from the input stage's right end into the comparators, VGN and VGP only from the comparators into the output stages, and OUT1 from the input pairs past the comparators to the loop stage and Rc. OUT leaves at the right end of Rc and IN at the left end of the input stage.

Below the band lie `bias` and `clamp`, with a channel of m3 tracks between them and the band. The bias lines, the clamp's four outputs and the supplies rise on m4 from that channel and land on the band's own tracks. The clamp sits with its switches under the comparators, so each of GP, GN, VGN and VGP gets only a short stub from it. `bias` lies to its left, under the input stage.

The comparators' PMOS take the finger width of the class-AB reference `mp5a` in `bias`. Their NMOS have fingers of 2 um, twice those of `mn4a`, since a finger of a multi-finger device needs 1.2 um for its two straps. The comparators do not stand beside the references. There they would be 90 to 110 um from the end of the input stage where GP and GN are formed, so they stand beside that end instead, 100 to 150 um from the references. The references set the comparators' rest current only to first order anyway. The comparators' PMOS devices are drawn upside down, while `mp5a` is upright, and the current flows along x in both.

The supplies reach the band at its left end and in the gap between the drive stage and Rc, where the drive stage's current enters its own rails. VDD, VSS and IBIAS are labelled at the left end of their tracks in the channel, IN at the left edge and OUT at the right edge. OUT1, VGN, VGP, GP and GN are labelled on their levels in the band, and VBNC, VBP, VBPC, VFN and VFP on their tracks in the channel.

## The band

Each leaf of the band has two rows. The NMOS devices (and the resistors) face up from a VSS rail below, and the PMOS devices, drawn upside down, face down from a VDD rail above, so that the leaf's channel of m2 tracks lies between its rows. Every terminal leaves its device on an m3 stub into that channel, from below or from above. A stub from below must end under a stub from above at the same x, and the script orders the tracks to suit.

The nets that pass from leaf to leaf keep one level of the channel all along the band:

| Level, from the bottom | Nets | Width (um) |
|---|---|---|
| 1 | GN | 0.3 |
| 2 | OUT1 | 0.3 |
| 3 | VGN | 0.3 |
| 4 | VGP | 0.3 |
| 5 | GP, OUT | 0.3, 1.0 |

The levels are 1 um apart, so that the fast nets couple little to each other. A leaf runs such a track on to its left or right edge where the net goes on, and the top cell joins the leaves with straight m2 at that level. The leaf's other nets are packed above the shared levels. Where a stub of a shared net from above would have to pass one of the leaf's own nets from below, the script shifts the upper row a little along x until no stub crosses. Where stubs of one net from both rows meet on their track closer than two pads may stand, their pads are joined on m3.

The comparators' Miller capacitors open the upper row at its left end, because the m4 stubs that the top cell raises from the channel below pass the lower row. In the pull comparator the capacitor fits over the longer lower row, and it makes the push comparator about 5 um wider.

Within a row the devices are lined up on their channel side rather than on their rail, so that a short device's stubs do not run the height of the tallest one. The rail rises in m1 to the bottom of each shorter ring. Both rows end together at the right, next to the following leaf, and the rows of neighbouring leaves are joined by m1 steps in the 2 um gaps.

The input stage closes both rows at the right with the devices on GP and GN: `mln3`, `mln2`, `mln1`, `mncb` and `mnfb` below, and `mlp1`, `mpcb`, `mpfb` and `mlp2` above. `mln3`, `mln2`, `mln1` and `mlp1` are mirrored, so that the rest loads' drains face that group. The pairs sit as close to it as the summing mirror, the cascodes and the floating control allow, since OUT1 runs from them.

## One-row cells

`bias` and `clamp` are each one row of devices, the NMOS group first and the PMOS group after it. Every device sits in its own guard ring, and the rings are placed with their bottoms on one line, so that an m1 rail under the NMOS group ties their bodies to VSS and one under the PMOS group ties theirs to VDD. The PMOS group shares one n-well. A source on the body net is strapped to its ring and through m1 to the rail.

Every other terminal leaves its device on an m3 stub going straight up, to an m2 track in a channel above the row. A gate or drain on a supply lands on that supply's track, which a stub from the rail's exit joins to the rail. Ports leave at one end of their tracks through a via stack up to m4, the right end in `bias` and the left end in `clamp`. The clamp's outputs GP, GN, VGN and VGP leave instead straight up from the top of their stubs, since their switches stand next to each other in the middle of the row.

## Devices

The drain of a MOS leaves at the ring's left side, the gate at the centre and the source at the right side. A mirrored device has its drain on the right and its source on the left. With an even number of fingers the sources take the outer columns, so that the drain, which is the signal node, has the smaller junction. The straps end on their vias, so that wider fingers do not bring the straps of neighbours together.

A resistor (`res_high_po`, 1.41 um wide) is a straight body along y in its own substrate ring, at the end of the NMOS row. Its upper end leaves on a stub over the body, its lower end on a stub beside it, or, if it is on VSS, straight down to the ring. Rc is the same resistor laid along x, with a stub up from each end. A MIM capacitor from the kit's generator ends the clamp's row and opens the upper row of each comparator. Its bottom plate leaves on an m3 stub from the plate, and its top plate rises on m4 past the plate before it drops to an m3 stub, since a bottom plate must keep 1.34 um from any other m3.

## Device tables

Each cell has one table in the script, with a line per device of the schematic. In the band, the NMOS lines form the lower row and the PMOS lines the upper row, each in table order.

| Column | Meaning |
|---|---|
| name | the device's name in the layout |
| type | `n` or `p` (g5v0d10v5) |
| W, L | the schematic's width and length of one instance, in um |
| count | how many schematic instances the drawn device stands for |
| fingers | the fingers it is drawn with; each finger is W·count/fingers wide, rounded to 10 nm |
| drain, gate, source | nets |

A new W or L in a schematic is therefore a change in one line. For example, the drive stage is six loop stages: its PMOS line is `mp p 8 0.5 6 12`, which draws one device of 12 fingers of 4 um. LVS merges parallel devices, so the schematic's six instances of 8 um match it. The script has been built with the comparators' devices and the input stage's pairs, tails, fold devices, cascodes and floating control at 0.7 and at 1.5 times their widths, and both passed DRC.

The resistors, the capacitors, the matched pairs and the mirrored devices are options of the cell, next to its table: `diode_resistor` is the length of the comparators' source resistors, `pull_capacitor` and `push_capacitor` are their Miller capacitors, `source_resistor` is the length of the loop stage's source resistors, `clamp_capacitors` lists the clamp's MIMs, and `rcomp_length` is Rc's length. The table `band_nets` gives each leaf of the band its ports' nets in the top cell, and `band_edges` the ports that run on to the leaf's edges.

## Matching

A matched pair is given as its two devices and a pattern, A for the first and B for the second. Each letter is one unit, which takes an equal share of its device's fingers, and a one-finger dummy of the same size, with every terminal on the body net, stands at each end. LVS drops the dummies as shorted devices.

| Pair | Pattern | Units |
|---|---|---|
| `mn1`, `mn2` (NMOS input pair) | ABBA | two units of 2 x 5 um each |
| `mp1`, `mp2` (PMOS input pair) | ABBA | two units of 2 x 10 um each |
| `mpa`, `mpb` (fold sources) | ABBA | two units of 2 x 9 um each |
| `mna`, `mnb` (summing mirror) | AB | one unit each |

The schematic draws the pairs and the fold sources as two-finger devices, with the drain between the fingers. Each unit keeps that form at half the width, so the drain and source areas of a device are those of the schematic. Each unit has its own ring, so the common centroid holds along the row but the units do not share a diffusion.

## Wiring of the fast nets

Wiring capacitance of each net, the sum of every extracted capacitor on it, in signoff's extraction of the whole buffer (`build/signoff/rakline_core/netlists/rakline.spice`) and of the leaves (`build/signoff/rakline_leaves/netlists/`). The leaves' column adds up the leaves' ports on the net. The difference is what the top cell's wiring adds, which the leaves' extracted netlists leave out.

| Net | Whole buffer (fF) | In the leaves (fF) | Added by the top cell (fF) |
|---|---|---|---|
| GP | 39.6 | 35.1 | 4.5 |
| GN | 31.3 | 26.2 | 5.1 |
| VGN | 30.9 | 23.7 | 7.2 |
| VGP | 35.6 | 31.6 | 3.9 |
| OUT1 | 60.9 | 52.9 | 7.9 |
| OUT | 26.1 | 19.8 | 6.2 |
| IN | 57.6 | 56.6 | 0.9 |

In the first floor plan, with every leaf drawn as one row, the same nets carried 53 to 121 fF. Part of what is left is in the devices themselves, which the extraction counts as wiring: the gate contacts, and the contacted source and drain columns beside the gate fingers. In an extraction of the bare generated devices, the gates alone carry about 10 fF on GP (the comparators' PMOS) and 21 fF on each of OUT1 and IN (the input pairs).

## Traps

Magic drops a res_high_po's RPM layer (86/20) from every GDS that it writes after the first one holding that resistor, in the same session. The resistor then extracts as a plain poly resistor. The script therefore writes one GDS at the end and never one per cell.

LVS does not compare a resistor's body terminal, so a guard ring of `rcomp` that is not tied to VSS still passes. The ring's tie to its rail is drawn on m1 over the ring's mcon strip.

The MOS generator puts m1 on the gate contacts at both ends of every finger. In a row lined up on its channel side, that m1 at the rail's end of a tall device comes close to a shorter neighbour's rising rail, so the rail rises only under the middle of each ring, 0.5 um inside it.

Magic names a generated device's cell by a hash of its parameters' values, and two different devices can get one name. The loop stage's PMOS (two fingers of 4 um) and the input stage's floating PMOS (one finger of 8 um, both 0.5 um long) did, and the second was drawn into the first one's cell, on top of it. The script keeps the parameters of every name that it has made, and on a clash writes the length with one more zero, which draws the same device under another name.
