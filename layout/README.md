# Rakline layout

The layout is drawn by one Magic Tcl script, `rakline.tcl`, from the SKY130 kit's device generators. Each leaf is described by a device table and a strap table, and the top cell by the positions of its leaves and a few tables of explicit straps. The script holds no track assignment or other routing procedure, so a change of the circuit is a change of table lines and straps. `make layout` runs the script and writes every cell into one file, `build/layout/rakline.gds`, with a picture of the top cell in `build/layout/rakline.png` (copied to `doc/layout.png`). `make layout-check` then runs signoff's DRC, LVS and extraction on the eight leaves (`signoff/rakline_leaves.toml`) and on the whole buffer (`signoff/rakline_core.toml`).

## Floor plan

The buffer is drawn for short signal nets. The input stage, both comparators, both output stages and Rc stand side by side in one band, in that order from left to right, so that GP and GN run only from the input stage's right end into the comparators, VGN and VGP only from the comparators into the output stages, and OUT1 from the input pairs past the comparators to the loop stage and Rc. OUT leaves at the right end of Rc and IN at the left end of the input stage. The output stages stand in their own guard rings next to Rc, where OUT leaves.

Below the band lie `bias` and `clamp`, with a channel of m3 straps between them and the band. The bias lines, the clamp's four outputs and the supplies rise on m4 from the cells below to the channel, and from the channel on to the band's straps and rails. The clamp is placed with its switches centred under the comparators, so each of GP, GN, VGN and VGP gets only a short stub from it. `bias` lies 4 um to its left, under the input stage.

The comparators' PMOS take the finger width of the class-AB reference `mp5a` in `bias`. Their NMOS have fingers of 2 um, twice those of `mn4a`, since a finger of a multi-finger device needs 1.2 um for its two straps. The comparators do not stand beside the references. There they would be 90 to 110 um from the end of the input stage where GP and GN are formed, so they stand beside that end instead, 100 to 150 um from the references. The references set the comparators' rest current only to first order anyway. The comparators' PMOS devices are drawn upside down, while `mp5a` is upright, and the current flows along x in both.

The supplies reach the band at its left end and in the gap between the drive stage and Rc, where the drive stage's current enters its own rails. VDD, VSS and IBIAS are labelled at the left end of their straps in the channel, IN at the left edge and OUT at the right edge. OUT1, VGN, VGP, GP and GN are labelled on their levels in the band, and VBNC, VBP, VBPC, VFN and VFP on their straps in the channel.

## Devices

Each cell has one device table, with a line per device of the schematic.

| Column | Meaning |
|---|---|
| name | the device's name in the layout |
| type | `n` or `p` (g5v0d10v5), `r` (res_high_po along y), `rx` (res_high_po along x), `c` (MIM) |
| W, L | the schematic's width and length of one instance, in um (1.41 um for a resistor) |
| count | how many schematic instances the drawn device stands for |
| fingers | the fingers it is drawn with, each W·count/fingers wide, rounded to 10 nm |
| drain, gate, source | nets; a resistor's upper (or left) end is its drain, a MIM's top plate its drain, and neither has a gate (`-`) |

A new W or L in a schematic is therefore a change in one line. For example, the drive stage is six loop stages, and its PMOS line `mp p 8 0.5 6 12 OUT VGP VDD` draws one device of 12 fingers of 4 um. LVS merges parallel devices, so the schematic's six instances of 8 um match it.

The drain of a MOS leaves at the ring's left side, the gate at the centre and the source at the right side. A mirrored device (the cell's `mirrored` list) has its drain on the right. With an even number of fingers the sources take the outer columns, so that the drain, which is the signal node, has the smaller junction. A source on the body net is strapped to its ring and through m1 to the rail. A resistor along y leaves on a stub over its upper end and beside its lower end, or straight down to its ring if the lower end is on VSS. Rc is the same straight body laid along x, with a stub up from each end. A MIM's top plate rises on m4 past the bottom plate before it drops to its stub, since a bottom plate must keep 1.34 um from any other m3.

## Straps

A strap is an m2 track at a fixed level, fed by an m3 stub from every terminal of its net. The track spans its stubs and runs on to the ends given for it. A strap table has one line per level, the level first and then the straps on it, each a net with its ends. The input stage's table, for example, contains these lines:

```
    OUT1  {INN right}
    3     gpi  nl2  nl1  VBP
    7     {INP left}
```

INN lies on the band's OUT1 level and runs on to the leaf's right edge, four nets share level 3 side by side, and INP runs on to the left edge, where the top cell joins IN to it. A terminal whose net has no strap stops the script with "no strap for NET".

Stubs are drawn straight, so a table must keep them apart. Two stubs of different nets at one x short where they overlap. The devices of a row stand far enough apart that the row's own stubs do not meet. In the band, a stub from the lower row must end below any stub from the upper row at the same x, so a level is chosen with that in mind, and the leaf's `shift` moves the upper row along x where two rows' stubs would meet. DRC and LVS report any overlap.

## The band

Each leaf of the band has two rows. The NMOS devices and the resistors face up from a VSS rail below, and the MIM and the PMOS devices, drawn upside down, face down from a VDD rail above, so that the leaf's straps lie between its rows. The devices of a row are lined up on their channel side rather than on their rail, so that a short device's stubs do not run the height of the tallest one, and the rail rises in m1 under the middle of each shorter ring. Both rows end together at the right, next to the following leaf, and the top cell joins the rails of neighbouring leaves with m1 steps in the 2 um gaps.

The nets that pass from leaf to leaf keep one level all along the band, and the top cell joins them with straight m2 at that level.

| Level | Nets | Height (um) | Width (um) |
|---|---|---|---|
| GN | GN | 1.05 | 0.3 |
| OUT1 | OUT1 | 2.55 | 0.3 |
| VGN | VGN | 4.05 | 0.3 |
| VGP | VGP | 5.55 | 0.3 |
| GP | GP, OUT | 7.42 | 0.3, 1.0 |

Neighbouring levels keep 1 um between their via pads, so that the fast nets couple little to each other. A leaf's own levels lie above them, level k at 8.59 + 0.58·k um, and the upper row starts 0.6 um above the highest level used. A supply's ends say at which end of its rail a stub rises to its strap. A port is labelled at the end of its strap that runs on, and a supply on its rail.

The input stage closes both rows at the right with the devices on GP and GN: `mln3`, `mln2`, `mln1`, `mncb` and `mnfb` below, and `mlp1`, `mpcb`, `mpfb` and `mlp2` above. `mln3`, `mln2`, `mln1` and `mlp1` are mirrored, so that the rest loads' drains face that group. The pairs sit as close to it as the summing mirror, the cascodes and the floating control allow, since OUT1 runs from them. The comparators' Miller capacitors open the upper row at its left end, because the m4 stubs that the top cell raises from the channel below pass the lower row. Cf opens the input stage's upper row in the same way, so the VDD feed at the band's left end rises 11 um past the end of the PMOS rail, clear of Cf's top plate on m4, which it would otherwise short to VDD.

## One-row cells

`bias` and `clamp` are each one row of devices, the NMOS group first, then the PMOS group, then any MIM. The rings are placed with their bottoms on one line, so that an m1 rail under the NMOS group ties their bodies to VSS and one under the PMOS group ties theirs to VDD. The PMOS group shares one n-well. Each rail leaves through a via stack to m4 beyond its group's outer end, and a supply that a gate or drain needs gets a strap fed from that stack.

The straps lie in a channel above the row, level k at 0.99 + 0.58·k um over the tallest device. A port leaves through a via stack up to m4, either a given distance past the row's end (`{right 3.0}` in `bias`, `{left 3.0}` in `clamp`) or, for the clamp's GP, GN, VGN and VGP, straight up from the top of its stub (`up`), since their switches stand next to each other in the middle of the row.

## Top cell

The top cell places the band from x = 6 um, with 2 um between leaves and 3.5 um more before Rc for the supply feeds, and the lower cells at y = 0. Its straps are given in four tables.

| Table | Line |
|---|---|
| `joined` | a port of `bias` or `clamp` that joins the channel strap of a net with another name (VBN joins IBIAS). Every other port rises on m4 to the strap of its own net. |
| `channel` | a height above the taller lower cell plus 1 um, and the straps at that height (0.5 um wide, or as given) |
| `landings` | net, leaf, the leaf's strap and an x in the leaf, where an m4 stub from the channel lands on the band |
| `feeds` | net, leaf, rail (`n` or `p`), its end and a distance past it, where a supply rises from the channel and joins the rail on m1 |

VDD, VSS and IBIAS run on to the cell's left edge at x = -4 um, IN runs from there on m2 to the input stage's INP strap, and OUT runs on to the right edge.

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

The table gives each net's wiring capacitance, the sum of every extracted capacitor on it, in signoff's extraction of the whole buffer (`build/signoff/rakline_core/netlists/rakline.spice`) and of the leaves (`build/signoff/rakline_leaves/netlists/`). The leaves' column adds up the leaves' ports on the net, and the difference is what the top cell's wiring adds.

| Net | Whole buffer (fF) | In the leaves (fF) | Added by the top cell (fF) |
|---|---|---|---|
| GP | 43.4 | 36.9 | 6.6 |
| GN | 34.8 | 28.0 | 6.8 |
| VGN | 34.4 | 25.7 | 8.7 |
| VGP | 38.2 | 33.1 | 5.0 |
| OUT1 | 77.3 | 69.0 | 8.3 |
| OUT | 27.3 | 19.8 | 7.5 |
| IN | 58.8 | 57.2 | 1.6 |
| fa | 49.2 | 49.2 | 0.0 |
| fb | 48.5 | 48.3 | 0.2 |
| ba | 45.1 | 45.0 | 0.1 |
| bb | 28.9 | 28.2 | 0.8 |
| gni | 24.2 | 24.1 | 0.1 |

OUT1 and `ba` carry Cf's straps as well, since Cf stands at the left end of the input stage's upper row and both its plates run on along their levels to the rest of their nets. Part of this is in the devices themselves, which the extraction counts as wiring: the gate contacts, and the contacted source and drain columns beside the gate fingers. In an extraction of the bare generated devices, the gates alone carry about 10 fF on GP (the comparators' PMOS) and 21 fF on each of OUT1 and IN (the input pairs).

## Traps

Magic drops a res_high_po's RPM layer (86/20) from every GDS that it writes after the first one holding that resistor, in the same session. The resistor then extracts as a plain poly resistor. The script therefore writes one GDS at the end and never one per cell.

LVS does not compare a resistor's body terminal, so a guard ring of `rcomp` that is not tied to VSS still passes. The ring's tie to its rail is drawn on m1 over the ring's mcon strip.

The MOS generator puts m1 on the gate contacts at both ends of every finger. In a row lined up on its channel side, that m1 at the rail's end of a tall device comes close to a shorter neighbour's rising rail, so the rail rises only under the middle of each ring, 0.5 um inside it.

Magic names a generated device's cell by a hash of its parameters' values, and two different devices can get one name. The loop stage's PMOS (two fingers of 4 um) and the input stage's floating PMOS (one finger of 8 um, both 0.5 um long) did, and the second was drawn into the first one's cell, on top of it. The script keeps the parameters of every name that it has made, and on a clash writes the length with one more zero, which draws the same device under another name.
