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
