Rakline design note
===================

This note describes the first cut of the Rakline buffer as transistors and shows how it meets the design budgets. Every figure comes either from a hand calculation (said so) or from ``signoff run signoff/rakline.toml``, run on 2026-12-23 on the schematic with estimated wire loads. No layout exists yet, so no figure here is extracted.

How the buffer works
--------------------

The input stage is a complementary folded cascode. Its two pairs fold into a cascoded summing circuit whose output nodes GP and GN are joined by a floating class-AB control. GP and GN are therefore the gates of a class-AB pair with a defined rest current, set by two translinear loops in ``bias``. Each comparator is a copy of that pair with a 2:1 skew. In ``cmp_pull`` the NMOS is the stronger, so at rest it sits in triode and holds VGN about 20 mV above VSS. In ``cmp_push`` the PMOS is the stronger and holds VGP near VDD. Both output stages are then off.

When IN rises above OUT1, the folded cascode pushes GP and GN up. The floating control holds GP near its rest level while GN rises, so the NMOS of ``cmp_push`` overpowers its PMOS and pulls VGP down, and the PMOS sides of both stages turn on. A falling input does the mirror image through GP and ``cmp_pull``. The loop stage closes the loop at OUT1, the drive stage carries six times its current into the panel, and Rc between OUT1 and OUT adds the stabilising zero without throttling the drive stage.

Each comparator carries a 0.1 pF MIM capacitor from its output back to the gate that it senses (VGN to GP, VGP to GN). Without it GP and GN wind up by volts during a step, and the buffer limit-cycles rail to rail at every load (see the Design failures note). With it the comparator becomes a Miller integrator of the input stage's current. The skew still decides which output stage may turn on, and the integrator removes the dead zone, so the line error at 600 pF stays under 1.2 mV at every corner.

Blocks and currents
-------------------

The designed rest currents follow from the device ratios. The measured total is the ``iq`` figure of the ``idle`` bench.

================ ==================================================================== ============
Cell             Branches                                                             Rest current
================ ==================================================================== ============
``bias``         1 uA reference, 0.5 uA for VBP, 0.25 uA each for VBNC and VBPC,      3.0 uA
                 0.5 uA each for the VFN and VFP stacks
``input_stage``  2 uA PMOS tail and two 2 uA top fold sources from VDD                6.0 uA
``cmp_pull``     unit PMOS on GP against a double NMOS on GN                          0.5 uA
``cmp_push``     double PMOS on GP against a unit NMOS on GN                          0.5 uA
output stages    off at rest                                                          leakage only
``clamp``        detector latch and six clamps, all off once the reference flows      leakage only
``rakline``      sum, reference included                                              10.0 uA
================ ==================================================================== ============

The ``idle`` bench measured 10.02 uA at 1.65 V and 10.22 uA as the worst of 0.15 V, 1.65 V and VDD-0.15 V (tt, 600 pF). This is 2 uA above the 8 uA first planned, because the tails were doubled from 1 uA to 2 uA to speed up the Miller integrator. It meets the 20 uA limit and just misses the 10 uA stretch row.

Sizes
-----

All devices are g5v0d10v5. The current sources are long (L = 8 um) for matching, and the NMOS unit is 2/8 and the PMOS unit 6/8, each at 0.5 uA.

=============================== ======================= ==================================================
Devices                         W/L (um)                Reason
=============================== ======================= ==================================================
NMOS input pair                 30/2                    60 um² each for the 2.2 mV share of the offset
PMOS input pair                 60/2                    120 um² each, the same share
tail switches                   as their pair           switch the tail at VBNC and VBPC
tails, folds, summing mirror    24/8 (P), 8/8 (N)       2 uA each, long for matching
cascodes                        6/1 (P), 4/1 (N)        weak inversion, little headroom
floating control                8/1 (P), 4/1 (N)        the density of the stack replicas in ``bias``    
comparator unit                 4/1 (P), 2/1 (N)        0.5 uA at the replica's gate voltage
loop stage                      12/0.5 (P), 5/0.5 (N)   one seventh of the slew current
drive stage                     6 x loop stage          N = 6, repeated instances
Rc                              res_high_po 1.41 x 14.3 3.57 kohm at tt
Miller capacitors               MIM 7 x 7               about 0.1 pF
=============================== ======================= ==================================================

Rc came out at 3.57 kohm rather than the planned 3.3 kohm, because the contacts add to the body. With N = 6 this gives Reff = Rc/(1+N) = 510 ohm at tt and 594 ohm at ss_hot, inside the 560 ohm (tt) and 660 ohm (ss_hot) bounds of the settling budget (the values below come from a one-point operating-point run of ``rcomp`` at each corner's models).

========== ========== ==========
Corner     Rc (kohm)  Reff (ohm)
========== ========== ==========
tt         3.57       510
ss_cold    3.95       564
ss_hot     4.16       594
ff_cold    3.01       430
ff_hot     3.17       453
========== ========== ==========

Settling and slew
-----------------

The 600 pF step settles in 1.07 us (rising) and 1.95 us (falling) at tt, and in at most 2.24 us at ss_hot, against 5 us. Slew is 6.7 V/us at worst (rising, ss_cold) against 3 V/us. The 1 nF stretch rows settle in at most 2.66 us.

Damping at 30 pF
----------------

With the Miller capacitor Cc in place, the loop is two integrators and one zero, so the estimate of the reference (Section II-C) becomes

    ζ = (Reff/2) · √(gm1 · (1+N) · gmo · CL / Cc)

where gm1 is the input stage's transconductance and gmo that of the loop stage. For a 20 mV step into 30 pF we take 10 uA of output current, so the loop stage carries 1.4 uA in weak inversion, and both pairs are on at mid-scale (gm1 = 2 uA/(n·UT), n = 1.4). This is a hand calculation, not a simulation.

========== ============ ============ ======= =================
Corner     gm1 (uS)     7·gmo (uS)   ζ       zero 1/(2π·Reff·CL)
========== ============ ============ ======= =================
tt         55           276          0.55    10.4 MHz
ss_cold    66           328          0.72    9.4 MHz
ss_hot     46           232          0.53    8.9 MHz
ff_cold    66           328          0.55    12.3 MHz
ff_hot     46           232          0.41    11.7 MHz
========== ============ ============ ======= =================

The estimate is wrong in practice. The simulated buffer limit-cycles at 30 pF at every corner. An AC run of the loop, opened at INN with 10 uA to 300 uA of load current, shows the reason. The comparator's Miller stage has a second pole near 3 MHz, because the comparator carries only 0.5 uA at rest, and the loop crosses 0 dB between 4 MHz and 13 MHz, below the Rc zero. The phase at crossover lies between -213° and -263°. The second-order formula leaves out exactly that pole. The attempts to move it are recorded in the Design failures note.

Results at every corner
-----------------------

From ``signoff run signoff/rakline.toml`` on 2026-12-23, on the schematic.

================= ========= ======== ======== ======== ======== ======== ==============
Row               Load      tt       ss_cold  ss_hot   ff_cold  ff_hot   Limit
================= ========= ======== ======== ======== ======== ======== ==============
function (mV)     600 pF    0.98     0.81     1.19     0.75     0.86     at most 6
settle_rise (us)  600 pF    1.07     1.75     1.83     1.44     1.55     at most 5
settle_fall (us)  600 pF    1.95     2.10     2.24     1.66     1.72     at most 5
slew_rise (V/us)  600 pF    9.8      6.7      7.9      12.0     12.9     at least 3
slew_fall (V/us)  600 pF    14.6     12.8     10.6     18.6     15.9     at least 3
overshoot (%)     1 nF      0.005    0        0.005    0.005    2.3      at most 15
overshoot (%)     30 pF     cycles   cycles   cycles   cycles   cycles   at most 15
static_error (mV) 600 pF    0.77     0.82     1.10     0.59     0.88     at most 6
static_error      30 pF     cycles   cycles   cycles   cycles   cycles   at most 6
hold_ripple (mV)  1 nF      0.02     0.78     0.06     0.02     0.78     at most 2
hold_iq (uA)      1 nF      10.1     9.9      10.0     10.5     10.4     at most 20
comparator_edge   open loop 1070     1209     1235     951      1151     at most 200 ns
================= ========= ======== ======== ======== ======== ======== ==============

The offset rows use a 30 pF load, so they read the limit cycle as well (sigma 1129 mV, supply 213 to 279 uA). The offset of a stable buffer has not been measured yet.

The ``comparator`` bench runs the input stage open loop with INN held at 1.65 V. Once a comparator output reaches its rail, GP and GN wind up, and the reversal has to undo that first, which takes about 1 us. In closed loop the Miller capacitor keeps GP and GN near their rest levels, and the 600 pF step shows no such delay. The same bench gave a turn-on of 1468 ns and a peak comparator current of 3.2 uA at tt (``signoff sim signoff/rakline.toml comparator --corner tt``).

Power-up
--------

Without the reference every current source of the buffer is off, and GP and GN are left floating. In the ``powerup`` bench without clamps they settled at 0.83 V and 2.10 V at tt, which turns on both devices of both comparators. The supply then drew 250 uA (ss_cold), 293 uA (tt) and 322 uA (ff_hot), while VGN and VGP sat 0.2 to 0.5 V inside the rails with the output stages just below threshold. Holding VGN and VGP alone does not help, because a small clamp can't hold against a comparator that is fully on (309 uA at tt in that trial). The ``clamp`` cell therefore cuts the comparators off at their inputs and then holds the output gates.

============ ============ ================================================================
Net          Held at      Why
============ ============ ================================================================
GP           VDD          both comparator PMOS off
GN           VSS          both comparator NMOS off
VFP          VDD          the floating-control PMOS stays off between the clamped GP and GN
VFN          VSS          the floating-control NMOS stays off
VGP          VDD          PMOS of both output stages off
VGN          VSS          NMOS of both output stages off
============ ============ ================================================================

The clamps are driven by a small latch that senses VBN (the IBIAS line of the top cell). While VBN carries no current, a long PMOS chain gated by VBN holds the latch in its hold state, and two 30 fF MIM capacitors make sure that it starts there while VDD ramps. Once the reference flows, an 8/8 mirror of the reference diode sinks about 2 uA and flips the latch, which then cuts its own pull-up, so the whole cell carries only leakage in operation. The reason for each size is given beside the device in the netlist. ``bias`` is unchanged.

The ``powerup`` bench ramps VDD from 0 in 10 us, starts IBIAS 50 us after VDD is up (at 60 us, with a 50 ns edge), holds the input at 0.15 V for two lines, and then steps it to VDD-0.15 V into 600 pF. It prints the worst 1 us average of the supply current between 11 us and 60 us, and the settling time to 5 mV of the step. Two rows of our own hold these at every corner (``powerup_iq`` at most 20 uA and ``powerup_settle`` at most 5 us). The figures below come from ``signoff sim signoff/rakline.toml powerup --corner CORNER``, on the schematic.

====================== ======== ======== ======== ======== ========
Figure                 tt       ss_cold  ss_hot   ff_cold  ff_hot
====================== ======== ======== ======== ======== ========
iq_nobias_ua (uA)      0.0003   0.0001   0.0008   0.0002   0.0056
settle_us (us)         1.73     1.02     2.05     1.42     1.53
====================== ======== ======== ======== ======== ========

The latch releases about 0.35 us after the reference edge. The settling times differ from the ``step`` bench's rising edge (1.07 us at tt) only in where the correction pulses land after the output overshoots into the rail. The clamps leave normal operation alone. At tt the 600 pF step settles in 1.07 us and 1.97 us, the ``idle`` current is 10.02 uA, the ``line`` error is 0.98 mV and the 600 pF static error is 0.77 mV. At ss_hot the step settles in 1.83 us and 2.25 us, and at ff_hot in 1.55 us and 1.74 us, against 1.83, 2.24, 1.55 and 1.72 us in the results table above.

Note that the clamps cannot help while the reference is present but small. With the reference ramped from 0 to 1 uA over 40 us, the latch released near 0.12 uA at tt, ss_hot and ff_cold, and the buffer then went through a relaxation cycle at 600 pF, drawing up to 600 uA in 2 us averages (mostly over 100 uA) until the reference passed 0.35 to 0.5 uA. The comparators' rest current scales with the reference, so this belongs to the loop at low bias. A 1 ms supply ramp still left the latch in its hold state, with 1 nA or less of supply current.

Steps near the rails
--------------------

The ``small`` bench also steps 20 mV up and down at 0.25 V and at VDD-0.25 V, each pair after a line that takes the output there. ``overshoot_pct`` stays the mid-scale figure, and ``overshoot_rails_pct`` is the worst of the four rail edges, held to 15 % at 30 pF by a row of our own (``overshoot_rails``). Every final value is the mean of the last microsecond of its line. At 30 pF the buffer limit-cycles after these steps as after the mid-scale ones. At 330 pF (tt) the figures were 13.9 % mid-scale and 13.8 % at the rails, which were checked by hand against the printed peaks and means.

========================== ======== ======== ======== ======== ========
overshoot_rails_pct (%)    tt       ss_cold  ss_hot   ff_cold  ff_hot
========================== ======== ======== ======== ======== ========
30 pF                      13270    12659    10467    15648    14826
1 nF                       0.005    0.005    0.01     0.005    3.23
========================== ======== ======== ======== ======== ========

Crossing corners
----------------

The corners of CI move the passives with the transistors. The crossings (sf and fs at -20 °C and 85 °C and 3.3 V, ss at 85 °C with low resistors and capacitors, ff at -20 °C and 85 °C with high ones, and ff at 85 °C and 3.0 V) live in ``crossings/rakline_crossings.toml``, outside ``signoff/``, so CI does not run them. That configuration includes ``signoff/rakline.toml`` and adds eight corners with names of their own, because a corner of an included file can't be changed. It holds the same cells, benches and rows, and the lock check passes on it. ``make crossings`` runs the shortest case of ``small`` (30 pF and 1 nF), ``step`` (600 pF), ``powerup``, ``idle`` (600 pF) and ``static`` (600 pF) once at each crossing, one run at a time, and collects the figures in ``build/crossings/figures.txt``. The crossing figures will be recorded once the loop is redesigned.
