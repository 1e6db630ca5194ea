Rakline design note
===================

This note describes the second cut of the Rakline buffer, the one that is drawn. Unless a figure says otherwise it comes from ``signoff run signoff/rakline.toml``, run on 2026-12-24 with every leaf simulated from its extracted layout (Magic, capacitance only) under the top netlist, whose few nets between leaves carry wire loads taken from the extraction of the whole buffer. Hand estimates are said to be so.

How the buffer works
--------------------

The input stage is a complementary folded cascode. Its pairs fold into a cascoded summing circuit whose output nodes GP and GN are joined by a floating class-AB control, biased by VFP and VFN from translinear stacks in ``bias``. GP and GN are the only high-impedance node ahead of the output stages.

Each comparator is a PMOS on GP against an NMOS on GN, ratioed 2:1 against its replica in ``bias``. In ``cmp_pull`` the NMOS is the stronger device, so at rest it sits in triode and holds VGN near VSS. In ``cmp_push`` the PMOS is the stronger and holds VGP near VDD. Both output stages are then off. Unlike the first cut, the comparator's output is not a high-impedance node. Each comparator drives a diode (``xmd``) that both output stages mirror, so a comparator that wins passes its excess current into the diode and the output stages carry a fixed multiple of it. VGN and VGP therefore swing only as far as the output current needs, and the diode is the swing clamp that the plan asks for.

When IN rises above OUT1, GP and GN rise, the push comparator's NMOS overpowers its PMOS and the PMOS sides of both output stages turn on. A falling input does the mirror image through ``cmp_pull``. The loop stage closes the loop at OUT1, the drive stage carries six times its current into the panel, and Rc between OUT1 and OUT adds the zero that keeps the loop stable at small loads.

Four details are not in the reference paper, and each answers a failure recorded in the Rakline design failures note:

- Rest loads (long thin MOS, about 0.5 to 1 Mohm) return GP and GN to their rest levels, so the front end has a finite gain of 20 to 40. The output then rests inside the dead zone instead of the integrator hunting from one comparator to the other. GP's load returns to a diode of its own in ``bias`` (``xmp6``), GN's to the comparator replica's level VRN.
- A Miller capacitor of 8 fF from each comparator's output to the gate that it senses (VGN to GP, VGP to GN) pulls GP and GN back while the comparator turns round after a large step. Without it a full step into 30 pF could leave a sustained cycle of about 1 V.
- A source resistor of about 1.1 kohm under each diode raises the mirror ratio at hundreds of microamperes.
- Source resistors of about 3 kohm under the loop stage's devices let the drive stage take more than six times the loop stage's current during a large step. Reff = Rc/(1+N) then shrinks while the error is large, which sets the slew rate, and returns to its small-signal value near the end of a step.

Blocks and currents
-------------------

================ ==================================================================== ============
Cell             Branches at rest                                                     Current
================ ==================================================================== ============
``bias``         1 uA reference, 0.5 uA for VBP, 0.3 and 0.2 uA for VBNC and VBPC,    3.3 uA
                 0.5 uA each for the VFN and VFP stacks, 0.25 uA for GP's rest level
``input_stage``  2 uA PMOS tail and two 3 uA top fold sources from VDD                8.0 uA
``cmp_pull``     PMOS unit on GP (12/1) against the NMOS (10/1) on GN                 about 3 uA
``cmp_push``     PMOS (16/1) on GP against the NMOS unit (4/1) on GN                  about 2 uA
output stages    off at rest                                                          leakage only
``clamp``        detector latch and six clamps, all off once the reference flows      leakage only
``rakline``      the ``iq`` figure of the ``idle`` bench at tt, reference included    17.5 uA
================ ==================================================================== ============

The 30 mismatch samples of the ``offset`` bench draw 14.3 to 18.8 uA. The 10 uA stretch row is given up, as the plan allows.

Sizes
-----

=============================== ======================= ==================================================
Devices                         W/L (um)                Reason
=============================== ======================= ==================================================
NMOS input pair                 20/3, two fingers       60 um² each for the input pairs' offset share
PMOS input pair                 40/3, two fingers       120 um² each, the same share
tails                           8/8 (N), 24/8 (P)       2 uA each, four bias units
top fold sources                36/8, two fingers       3 uA each, so each cascode carries about 2 uA
summing mirror                  1.2/3.3                 strong inversion with a small gate, for a fast gni
floating control                8/0.5 (P), 4/0.5 (N)    1 uA each at the density of the replicas in bias
rest loads                      0.42/20                 two in parallel on GP, three in series on GN
comparators                     12/1, 10/1, 16/1, 4/1   L = 1 um, because L = 0.5 um lost the skew to DIBL
diodes                          4.5/0.5 (N), 16/0.5 (P) mirror ratio 1.3 and 2 to the loop stage
Miller capacitors               MIM 2 x 2               about 8 fF
loop stage                      8/0.5 (P), 3.5/0.5 (N)  one seventh of the slew current
drive stage                     6 x loop stage          N = 6
Rc                              res_high_po 1.41 x 64   15.0 kohm at tt
=============================== ======================= ==================================================

Rc moved from 12 kohm on the schematic to 15 kohm once the extracted layout was simulated (see the Design failures note). An operating-point run of ``rcomp`` at the earlier 50.9 um length gave 12.0 kohm at tt, 14.0 kohm at ss_hot and 10.1 kohm at ff_cold, so the 64 um body is about 15.0, 17.5 and 12.6 kohm, and Reff = Rc/7 is 2.1, 2.5 and 1.8 kohm (hand scaling of that run). The loop-stage source resistors are 12 um long, about 3.0 kohm.

Loop gain
---------

The ``loop`` bench breaks the loop at INN, sets the output stages' current with a DC load current at OUT (3 uA and 300 uA, sunk and sourced), and injects a voltage and then a current at the break, because OUT1 drives the large input pair through Rc and a voltage injection alone reads high above 30 MHz. It prints the worst phase margin of the four loads and, for the light load (3 uA sourced), the crossover, the margin and the phase of each segment of the loop at that crossover: the front end (GN over INN), the push comparator with its diode (VGP over GN) and the output (OUT1 over VGP). The ideal phases are +90° (an inverting integrator), 180° (an inverting flat stage) and 90° plus the Rc zero's lead, so the lag of each segment is the distance from those.

=========== ====== ========== ========== ========== ========== ========== ===============
Corner      Load   Crossover  Margin,    Front end  Comparator Output     Worst margin
                   (MHz)      3 uA       (deg)      (deg)      (deg)      of four (deg)
=========== ====== ========== ========== ========== ========== ========== ===============
tt          30 pF  10.2       8.7        75.6       143.4      149.7      -85
tt          1 nF   9.1        33.9       78.1       146.7      168.1      -47
ss_cold     30 pF  7.3        28.5       74.0       162.4      151.4      -92
ss_hot      30 pF  5.4        28.2       77.1       161.6      148.8      -243
ff_cold     30 pF  13.1       -1.2       75.9       134.1      148.8      -66
ff_hot      30 pF  8.9        8.7        80.5       138.9      149.2      -45
=========== ====== ========== ========== ========== ========== ========== ===============

At 30 pF the Rc zero sits at 1/(2π·Reff·CL), 2.5 MHz at tt and 3.0 MHz at ff_cold (hand estimate from the Reff above), so the output segment should read about 90° + 76° = 166° at tt. It reads 150°, about 17° of lag from the OUT1 node. The comparator with its diode lags 18° to 46° and the front end 10° to 16°. Together that is a lag of 41° to 79° at the crossover, a Στ of 17 to 21 ns against the plan's 6 ns. The integrating speed of the front end is far below the plan's 1.5 Grad/s as well. An AC impedance run of the GN node at 5 MHz, with the loop opened by an inductor at INN (exploratory, on the schematic one tuning step before the final Rc), gave an effective 420 to 610 fF, most of it the Miller capacitors multiplied by the comparator's gain, so gm1/Cint (gm1 is 20 to 43 uS over the corners) is 0.04 to 0.07 Grad/s.

The light-load margins are 21° to 61° at 1 nF and 28° at ss with 30 pF, but -1° to 9° at tt and ff with 30 pF. At 300 uA every corner is unstable in the linear sense, with crossovers of 22 to 35 MHz, because the comparator's and the loop stage's transconductances have grown about tenfold. The buffer is stable in the time domain all the same, because a step passes through the high-current state in tens of nanoseconds, and the rows at 30 pF and 1 nF show it (below). The ``phase_margin`` row of our own stays in ``signoff/pending`` with these figures and the attempts of the Design failures note.

Rest margins
------------

The ``idle`` bench prints VGN and VGP at the end of each held line. The largest excursions from the rails are at 1 nF. The output devices' nominal thresholds are about 0.8 V (NMOS) and 0.9 V (PMOS) at tt, and higher at the slow corners.

=========== ================= =================
Corner      VGN, worst (V)    VDD - VGP, worst (V)
=========== ================= =================
tt          0.39              0.54
ss_cold     0.53              0.72
ss_hot      0.31              0.45
ff_cold     0.45              0.61
ff_hot      0.23              0.37
=========== ================= =================

At 30 pF the gates rest within 0.15 V of VSS and 0.33 V of VDD. The held-line current stays at 16.1 to 19.1 uA at every corner (``hold_iq``), so no output stage conducts at rest.

Results at every corner
-----------------------

================== ========= ======== ======== ======== ======== ======== ==============
Row                Load      tt       ss_cold  ss_hot   ff_cold  ff_hot   Limit
================== ========= ======== ======== ======== ======== ======== ==============
function (mV)      600 pF    2.11     1.09     2.19     2.26     3.56     at most 6
settle_rise (us)   600 pF    3.24     3.36     4.76     2.81     3.70     at most 5
settle_fall (us)   600 pF    2.10     0.62     4.38     1.68     3.68     at most 5
slew_rise (V/us)   600 pF    5.86     5.15     3.79     8.24     6.24     at least 3
slew_fall (V/us)   600 pF    6.51     5.85     4.38     8.75     6.73     at least 3
overshoot (%)      30 pF     11.5     17.2     3.46     19.2     7.84     at most 15
overshoot (%)      1 nF      0.30     0.39     0.48     0.17     0.23     at most 15
static_error (mV)  30 pF     1.12     941      1.72     1.56     3.27     at most 6
static_error (mV)  600 pF    2.49     1.30     2.41     2.83     3.90     at most 6
overshoot_rails    30 pF     18.6     29.0     4.38     33.5     11.4     at most 15 %
hold_ripple (mV)   30 pF     0.04     0.01     0.29     0.02     0.10     at most 2
hold_ripple (mV)   1 nF      0.10     0.08     0.21     0.07     0.18     at most 2
hold_iq (uA)       1 nF      17.6     16.4     17.0     18.3     19.1     at most 20
powerup_settle     600 pF    3.25     3.36     4.77     2.79     3.71     at most 5 us
comparator_edge    600 pF    1656     6657     1615     2390     232      at most 200 ns
settle, 1 nF (us)  stretch   7.13     7.21     7.83     6.48     7.14     at most 5
================== ========= ======== ======== ======== ======== ======== ==============

The offset at 1.65 V has a sigma of 2.79 mV over the 30 samples (the limit is 4 mV), and the quiescent current at tt is 17.5 uA (at most 20 uA). Without the reference the supply draws at most 0.033 uA at any corner.

Two binding rows are missed. The 20 mV step into 30 pF overshoots by 17.2 % at ss_cold and 19.2 % at ff_cold. One of the seventeen lines of the ``static`` bench at ss_cold and 30 pF (the fall from 1.65 V to 1.275 V) ends in a large-signal cycle and reads 941 mV. Rc sets the trade between the overshoot and the 600 pF settling. At 12 kohm the schematic met both. On the extracted layout, 16 kohm (with 2.6 kohm loop-stage resistors) brought the overshoot down to 15.7 % but settled the 600 pF step in 5.56 us at ss_hot, a row that the first cut had met, so 15 kohm was kept. Both misses stay in ``signoff/pending``.

The ``step`` bench also prints the full step's overshoot in millivolts. At 600 pF it is zero at every corner (the output approaches its level from one side), and at 1 nF under 0.005 mV.

The ``comparator`` bench measures the turn-off in closed loop after the 600 pF full step, from OUT1 first reaching IN to the gate back at the output devices' nominal threshold. The gate cannot be back within 200 ns in this structure, because the settling tail after OUT1 has reached IN is carried by the output stages at the current (IN - OUT)/Reff, which the gate holds until the output is within millivolts. The figure is therefore about the length of the tail (0.2 to 6.7 us).

Power-up
--------

Without the reference every current source of the buffer is off, and GP and GN are left floating. In the ``powerup`` bench without clamps (first cut) they settled at 0.83 V and 2.10 V at tt, which turns on both devices of both comparators, and the supply drew 250 to 322 uA. The ``clamp`` cell therefore cuts the comparators off at their inputs and then holds the output gates.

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

The clamps are driven by a small latch that senses VBN (the IBIAS line of the top cell). While VBN carries no current, a long PMOS chain gated by VBN holds the latch in its hold state, and two 30 fF MIM capacitors make sure that it starts there while VDD ramps. Once the reference flows, an 8/8 mirror of the reference diode flips the latch, which then cuts its own pull-up, so the cell carries only leakage in operation.

The ``powerup`` bench ramps VDD from 0 in 10 us, starts IBIAS 50 us after VDD is up, holds the input at 0.15 V for two lines and then steps it to VDD-0.15 V into 600 pF. The supply current without the reference stays under 0.04 uA at every corner, and the step after it settles as the ``step`` bench does (at most 4.77 us, at ss_hot). Note that the clamps cannot help while the reference is present but small. On the first cut a reference ramped over 40 us released the latch near 0.12 uA and the buffer went through a relaxation cycle until the reference passed 0.35 to 0.5 uA. That case has not been run on the second cut.

Steps near the rails
--------------------

The ``small`` bench also steps 20 mV up and down at 0.25 V and at VDD-0.25 V, and ``overshoot_rails`` (a row of our own, at most 15 % at 30 pF) holds the worst of the four edges. Near a rail only one input pair is on and the loop stage's device is in triode, so the loop has half its front-end gain and a slower output segment. The row is met at ss_hot (4.4 %) and ff_hot (11.4 %) and missed at tt (18.6 %), ss_cold (29.0 %) and ff_cold (33.5 %), on the rising step near VDD. It stays in ``signoff/pending``.

Layout
------

The layout is drawn by ``layout/rakline.tcl`` and described in its own notes beside the script. The whole buffer covers 34411 um² (signoff's figure from the whole buffer's extraction). The input stage, both comparators, both output stages and Rc stand side by side in one band of two rows, so GP, GN, VGN, VGP and OUT1 run straight from leaf to leaf. The extraction of the whole buffer gives them 32 to 61 fF of wiring each, and the input stage's fold nodes 22 to 45 fF. ``signoff run signoff/rakline_core.toml`` runs DRC, LVS and extraction of the whole buffer and its one row, ``core_settle``.

.. image:: layout.png

The picture was drawn by ``klayout -zz -r layout/snapshot.py`` from the GDS that ``make layout`` writes.

Crossing corners
----------------

The crossings outside CI are recorded in the Rakline crossing runs note.
