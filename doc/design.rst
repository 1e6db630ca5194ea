Rakline design note
===================

This note describes the third cut of the Rakline buffer, the one that is drawn. Unless a figure says otherwise it comes from ``signoff run signoff/rakline.toml``, run on 2026-12-24 at commit 681e148 with every leaf simulated from its extracted layout (Magic, capacitance only) under the top netlist, whose few nets between leaves carry wire loads taken from the extraction of the whole buffer. Hand estimates are said to be so.

How the buffer works
--------------------

The input stage is a complementary folded cascode. Its pairs fold into a cascoded summing circuit whose output nodes GP and GN are joined by a floating class-AB control, biased by VFP and VFN from translinear stacks in ``bias``. GP and GN are the only high-impedance node ahead of the output stages.

Each comparator is a PMOS on GP against an NMOS on GN, ratioed 2:1 against its replica in ``bias``. In ``cmp_pull`` the NMOS is the stronger device, so at rest it sits in triode and holds VGN near VSS. In ``cmp_push`` the PMOS is the stronger and holds VGP near VDD. Both output stages are then off. Unlike the first cut, the comparator's output is not a high-impedance node. Each comparator drives a diode (``xmd``) that both output stages mirror, so a comparator that wins passes its excess current into the diode and the output stages carry a fixed multiple of it. VGN and VGP therefore swing only as far as the output current needs, and the diode is the swing clamp that the plan asks for.

When IN rises above OUT1, GP and GN rise, the push comparator's NMOS overpowers its PMOS and the PMOS sides of both output stages turn on. A falling input does the mirror image through ``cmp_pull``. The loop stage closes the loop at OUT1, the drive stage carries six times its current into the panel, and Rc between OUT1 and OUT adds the zero that keeps the loop stable at small loads.

Four details are not in the reference paper, and each answers a failure recorded in the Rakline design failures note:

- Rest loads (long thin MOS, about 0.5 to 1 Mohm) return GP and GN to their rest levels, so the front end has a finite gain of 20 to 40. The output then rests inside the dead zone instead of the integrator hunting from one comparator to the other. GP's load returns to a diode of its own in ``bias`` (``xmp6``), GN's to the comparator replica's level VRN.
- A Miller capacitor of about 32 fF from each comparator's output to the gate that it senses (VGN to GP, VGP to GN) makes the front end and the comparator a Miller integrator. It pulls GP and GN back while the comparator turns round after a large step, which is what keeps a large step into 30 pF from ending in a cycle, and it drives OUT1 a little past IN while a 600 pF step approaches its level, which shortens the tail.
- A source resistor under each diode (about 1.3 kohm for the pull diode and 1 kohm for the push diode) raises the mirror ratio at hundreds of microamperes. Both diodes are two loop-stage widths, so the push and pull paths have the same loop gain.
- Source resistors of about 2.2 kohm under the loop stage's devices let the drive stage take more than six times the loop stage's current during a large step. Reff = Rc/(1+N) then shrinks while the error is large and returns to its small-signal value near the end of a step. They are shorter than the second cut's 3 kohm, because a smaller Reff at high current shortens the Rc lead that the 30 pF loop needs for its hand-over.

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
diodes                          7/0.5 (N), 16/0.5 (P)   two loop-stage widths each, mirror ratio 0.5
Miller capacitors               MIM 4.4 x 3.65          about 32 fF
loop stage                      8/0.5 (P), 3.5/0.5 (N)  one seventh of the slew current
drive stage                     6 x loop stage          N = 6
Rc                              res_high_po 1.41 x 64   15.0 kohm at tt
=============================== ======================= ==================================================

Rc moved from 12 kohm on the schematic to 15 kohm once the extracted layout was simulated (see the Design failures note). An operating-point run of ``rcomp`` at the earlier 50.9 um length gave 12.0 kohm at tt, 14.0 kohm at ss_hot and 10.1 kohm at ff_cold, so the 64 um body is about 15.0, 17.5 and 12.6 kohm, and Reff = Rc/7 is 2.1, 2.5 and 1.8 kohm (hand scaling of that run). The loop-stage source resistors are 9 um long, about 2.2 kohm.

Loop gain
---------

The ``loop`` bench breaks the loop at INN and sets the output stages' current with a DC load current at OUT (3, 30, 100, 300, 500 and 1000 uA, sunk and sourced). It injects a voltage and then a current at the break, so both sides keep their loads and INN's gates stay on OUT1 in the loop that is measured. A voltage injection alone would read high above 30 MHz, because OUT1 drives the large input pair through Rc. The script ``scripts/loop_margin.py`` combines the two injections on 200 points a decade from 1 Hz to 2 GHz.

The branch of the phase is fixed at the bottom of the sweep. The rest loads give the front end a finite gain, so the loop's phase starts near 0 degrees, and at 1 Hz it lies within 0.3 degrees of 0 in every case at tt (the lowest pole is near 200 Hz, at 1 nF and 3 uA). A case whose first point, taken on its principal branch, lies more than 45 degrees from 0 fails, and the phase is unwrapped from there. Stability is then decided by the Nyquist criterion. Every crossing of -180 degrees (mod 360) while \|T\| exceeds 1 is counted, +1 when the phase falls through it and -1 when it rises, and a net count other than zero means that the loop encircles -1. The margin is the smallest distance from -180 degrees (mod 360) at any 0 dB crossing, and it is negative when the loop encircles. For example, a loop that crosses 0 dB at -135, -181 and -213 degrees and encloses no -1 reads 1 degree, which is its real hazard, where 180 plus the worst phase would read -33 degrees. A case with no 0 dB crossing fails, and so does one that is still above 0 dB at 2 GHz.

Each case also steps IN by 10 mV in closed loop at the same load current and records at least 10 us after the step, because a bump near 50 MHz grows slowly. The overshoot is taken past the final value (the mean of the last microsecond) in percent of the step. The ringing is the peak to peak over the last microsecond about a straight-line fit, so that a slow tail does not count. A case agrees when its step rings by more than 1 mV exactly when the count says that the loop encircles. The transient runs on a 2 ns step, ten points a period at 50 MHz. At tt a 1 ns run moved overshoot and ringing by at most 4 %, except in limit cycles of a volt or more.

The script also prints how well the two injections are conditioned near the crossing that sets the margin, and the lag split at the crossover (the first 0 dB crossing). The split reads the front end (INN to the node that drives the active comparator, GN when sourcing and GP when sinking) against an ideal inverting integrator, the comparator (from that node to its gate line) against an inverting stage, and the output path (gate line to OUT1) against 90 degrees plus the lead that the Rc zero really gives (the phase of OUT1 over OUT). The lead and the three lags add up to 180 degrees plus the phase at the crossover within about a degree, which is the margin whenever the loop crosses 0 dB once. Each case prints these figures, where CASE is for example ``sink_300u``:

=========================================== =================================================================================================
Figure                                      Meaning
=========================================== =================================================================================================
``pm_CASE``                                 margin in degrees, negative when the loop encircles -1
``fpm_CASE_mhz``                            frequency of the 0 dB crossing that sets the margin
``nyquist_CASE``, ``encircles_CASE``        net count, and 1 when it is not zero
``fc_CASE_mhz``, ``crossings_CASE``         crossover, and the number of 0 dB crossings
``phase_low_CASE``                          phase at 1 Hz in degrees
``conditioning_CASE``                       smallest \|Tv+Ti+2\| / (\|Tv\|+\|Ti\|+2) within a decade around the crossing that sets the margin
``ill_CASE``                                1 where that ratio falls under 5 %
``ill_low_CASE_mhz``, ``ill_high_CASE_mhz`` the band where it does, printed only then
``step_overshoot_CASE_pct``                 overshoot of the closed-loop step
``step_ringing_CASE_mv``                    ringing of the closed-loop step
``agree_CASE``                              1 when the step agrees with the count
``lag_front_CASE``, ``lag_comparator_CASE`` lags of the front end and the comparator at the crossover
``lag_output_CASE``, ``lead_zero_CASE``     lag of the output path and lead of the Rc zero
=========================================== =================================================================================================

The rows take the worst case of a set at 30 pF and at 1 nF. The two loaded-step rows and ``loop_agreement`` are our own. The 1 mA cases are printed and count only towards ``loop_agreement``, and ``phase_margin_all`` (the worst margin of all twelve cases) is printed alone.

======================== ======================== ======================================== ===================
Row                      Figure                   Cases                                    Limit
======================== ======================== ======================================== ===================
``phase_margin``         ``phase_margin``         3 and 300 uA, sunk and sourced           at least 45 degrees
``load_step_overshoot``  ``step_overshoot_pct``   3, 30, 100, 300 and 500 uA, both ways    at most 15 %
``load_step_ringing``    ``step_ringing_mv``      3, 30, 100, 300 and 500 uA, both ways    at most 1 mV
``loop_agreement``       ``disagreements``        all twelve                               at most 0
======================== ======================== ======================================== ===================

The table gives the row's four cases at every corner, from the same ``signoff run``. That run still read the margin as 180 degrees plus the worst phase at a 0 dB crossing, on a sweep from 10 kHz. Every case of the third cut crosses 0 dB once, where both readings agree, and the run at tt described below gives the same margins. The last column is the hand estimate of the Rc zero's lead at that crossover, atan(fc/fz) with fz = 1/(2π·Reff·CL) and Reff = Rc/7, where Rc is the ``comparator`` bench's measurement of ``rcomp`` at that corner. All angles are in degrees.

=========== ====== ================ ========= ======= ====== ====== ====== ====== ======
Corner      Load   Load current     fc (MHz)  Margin  Front  Comp.  Output Lead   Hand
=========== ====== ================ ========= ======= ====== ====== ====== ====== ======
tt          30 pF  3 uA sourced     6.5       27.7    4      28     2      61     69
tt          30 pF  3 uA sunk        7.2       29.6    21     11     2      63     71
tt          30 pF  300 uA sourced   25.2      -55.8   74     6      2      53     84
tt          30 pF  300 uA sunk      23.5      -37.5   76     -0     1      51     84
ss_cold     30 pF  3 uA sourced     4.8       36.6    9      13     1      58     65
ss_cold     30 pF  3 uA sunk        5.8       35.4    13     13     1      61     69
ss_cold     30 pF  300 uA sourced   23.8      -149.3  82     6      1      54     85
ss_cold     30 pF  300 uA sunk      21.9      -45.6   75     1      1      50     84
ss_hot      30 pF  3 uA sourced     3.6       33.4    7      13     1      54     60
ss_hot      30 pF  3 uA sunk        4.0       34.3    11     10     1      56     62
ss_hot      30 pF  300 uA sourced   18.1      -82.8   78     5      1      54     83
ss_hot      30 pF  300 uA sunk      16.5      -32.2   74     0      1      51     83
ff_cold     30 pF  3 uA sourced     8.5       21.9    2      37     2      62     71
ff_cold     30 pF  3 uA sunk        9.2       27.0    20     15     2      63     72
ff_cold     30 pF  300 uA sourced   30.0      -47.9   72     6      2      52     84
ff_cold     30 pF  300 uA sunk      28.1      -31.7   73     0      1      51     84
ff_hot      30 pF  3 uA sourced     5.9       24.6    -0     32     2      58     65
ff_hot      30 pF  3 uA sunk        6.0       29.8    18     10     1      59     65
ff_hot      30 pF  300 uA sourced   22.5      -31.7   71     5      1      54     83
ff_hot      30 pF  300 uA sunk      20.9      -23.1   73     -1     1      53     82
tt          1 nF   3 uA sourced     5.7       58.5    3      25     1      85     89
tt          1 nF   3 uA sunk        6.4       57.9    18     10     1      85     89
tt          1 nF   300 uA sourced   26.4      -33.7   76     7      2      59     90
tt          1 nF   300 uA sunk      24.3      -21.6   77     -0     2      59     90
ss_cold     1 nF   3 uA sourced     4.1       71.4    7      11     1      87     89
ss_cold     1 nF   3 uA sunk        5.1       65.7    11     12     1      86     89
ss_cold     1 nF   300 uA sourced   24.7      -67.1   85     6      2      62     90
ss_cold     1 nF   300 uA sunk      22.9      -25.7   78     1      2      58     90
ss_hot      1 nF   3 uA sourced     2.9       74.2    4      11     1      87     89
ss_hot      1 nF   3 uA sunk        3.4       71.5    9      9      1      87     89
ss_hot      1 nF   300 uA sourced   19.1      -37.8   82     5      2      63     90
ss_hot      1 nF   300 uA sunk      16.9      -14.1   75     0      2      63     90
ff_cold     1 nF   3 uA sourced     7.5       51.2    1      33     2      84     89
ff_cold     1 nF   3 uA sunk        8.2       54.4    18     13     1      84     89
ff_cold     1 nF   300 uA sourced   31.3      -30.2   75     7      2      59     90
ff_cold     1 nF   300 uA sunk      28.7      -17.9   74     0      2      60     90
ff_hot      1 nF   3 uA sourced     5.0       60.5    -1     28     1      86     89
ff_hot      1 nF   3 uA sunk        5.2       64.0    15     9      1      86     89
ff_hot      1 nF   300 uA sourced   23.1      -16.7   72     6      2      64     90
ff_hot      1 nF   300 uA sunk      20.8      -7.1    72     -1     2      66     90
=========== ====== ================ ========= ======= ====== ====== ====== ====== ======

At 3 uA the hand estimate reads 2 to 9 degrees above the measured lead (it takes N as exactly six, which was not measured at 3 uA), and the margin is 22 to 37 degrees at 30 pF and 51 to 74 degrees at 1 nF. The comparator lags most when sourcing near rest (28 to 37 degrees at tt and ff), and the front end most when sinking (11 to 21 degrees). At 300 uA the crossover moves to 17 to 31 MHz, the front end lags 71 to 85 degrees, and the measured lead falls below the estimate because the loop-stage resistors raise N at that current. Sourcing 300 uA, GN sits far above its rest level while GP hardly moves, so the floating control's NMOS is cut off and GN is fed through one fold path. The margin is negative at 300 uA at every corner and keeps falling to 1 mA (at ff_hot and 30 pF, -107 degrees sourced). The ``phase_margin`` row therefore stays in ``signoff/pending``. The current and voltage injections were ill-conditioned near the crossover (|Tv+Ti+2| under 5 % of the sum of the magnitudes) only at 1 mA sourced, at tt and ss_hot with 30 pF and at ss_cold with 1 nF, and the closed-loop step at that current failed there too. None of the row's four cases was ill-conditioned.

The bench as described above was then run at every corner, one corner at a time, with ``signoff sim signoff/rakline.toml loop --corner C`` on 2026-12-24 at commit 9bf65e8, with every leaf extracted from its layout. The first table gives the margin in degrees and, in brackets, the frequency in MHz of the 0 dB crossing that sets it, for every load current. Every case of the third cut crosses 0 dB once.

=========== ====== ========= ============== ============== ============== ============== ============== ==============
Corner      Load   Current   3 uA           30 uA          100 uA         300 uA         500 uA         1000 uA
=========== ====== ========= ============== ============== ============== ============== ============== ==============
tt          30 pF  sourced   28 (6.5)       4 (14.9)       -24 (21.6)     -56 (25.2)     -88 (26.7)     -171 (28.5)
tt          30 pF  sunk      30 (7.2)       -1 (16.3)      -20 (20.8)     -38 (23.5)     -50 (24.7)     -84 (26.5)
ss_cold     30 pF  sourced   37 (4.8)       7 (12.7)       -35 (19.9)     -149 (23.8)    -95 (26.3)     18 (32.0)
ss_cold     30 pF  sunk      35 (5.8)       4 (14.0)       -21 (19.0)     -46 (21.9)     -69 (23.1)     -120 (24.8)
ss_hot      30 pF  sourced   33 (3.6)       17 (8.7)       -21 (14.9)     -83 (18.1)     -158 (19.8)    18 (24.2)
ss_hot      30 pF  sunk      34 (4.0)       14 (9.6)       -13 (14.1)     -32 (16.5)     -48 (17.3)     -97 (18.6)
ff_cold     30 pF  sourced   22 (8.5)       4 (17.8)       -22 (25.5)     -48 (30.0)     -73 (31.7)     -141 (33.8)
ff_cold     30 pF  sunk      27 (9.2)       -0 (19.5)      -17 (24.5)     -32 (28.1)     -41 (29.6)     -61 (31.9)
ff_hot      30 pF  sourced   25 (5.9)       14 (12.3)      -11 (18.5)     -32 (22.5)     -49 (23.8)     -107 (25.4)
ff_hot      30 pF  sunk      30 (6.0)       11 (13.3)      -9 (17.9)      -23 (20.9)     -30 (22.0)     -45 (23.5)
tt          1 nF   sourced   59 (5.7)       30 (13.1)      -13 (21.6)     -34 (26.4)     -45 (27.9)     -65 (29.6)
tt          1 nF   sunk      58 (6.4)       21 (14.6)      -6 (20.3)      -22 (24.3)     -28 (25.9)     -39 (28.0)
ss_cold     1 nF   sourced   71 (4.1)       37 (10.7)      -23 (20.6)     -67 (24.7)     -117 (26.4)    -142 (28.8)
ss_cold     1 nF   sunk      66 (5.1)       33 (11.9)      -4 (18.3)      -26 (22.9)     -35 (24.4)     -49 (26.0)
ss_hot      1 nF   sourced   74 (2.9)       50 (7.4)       -5 (14.5)      -38 (19.1)     -60 (20.4)     -116 (21.9)
ss_hot      1 nF   sunk      71 (3.4)       45 (8.2)       13 (12.6)      -14 (16.9)     -22 (18.2)     -33 (19.6)
ff_cold     1 nF   sourced   51 (7.5)       28 (15.8)      -10 (25.4)     -30 (31.3)     -40 (33.2)     -58 (35.2)
ff_cold     1 nF   sunk      54 (8.2)       22 (17.5)      -1 (23.5)      -18 (28.7)     -24 (30.8)     -33 (33.7)
ff_hot      1 nF   sourced   60 (5.0)       42 (10.7)      10 (17.0)      -17 (23.1)     -25 (25.0)     -36 (26.7)
ff_hot      1 nF   sunk      64 (5.2)       37 (11.8)      13 (16.3)      -7 (20.8)      -13 (22.5)     -21 (24.7)
=========== ====== ========= ============== ============== ============== ============== ============== ==============

The second table gives the closed-loop 10 mV step of each case from the same runs, overshoot in percent and, after the slash, the ringing over the last microsecond in millivolts (0 where it is under 5 uV).

=========== ====== ========= ============== ============== ============== ============== ============== ==============
Corner      Load   Current   3 uA           30 uA          100 uA         300 uA         500 uA         1000 uA
=========== ====== ========= ============== ============== ============== ============== ============== ==============
tt          30 pF  sourced   0.3 / 0        4.0 / 0        706 / 140      2619 / 497     5255 / 1086    13069 / 2485
tt          30 pF  sunk      18.7 / 0       74.9 / 15.57   607 / 116      1786 / 357     3206 / 643     6335 / 1354
ss_cold     30 pF  sourced   0.1 / 0        5.2 / 0        580 / 119      3116 / 659     8889 / 1846    9565 / 2065
ss_cold     30 pF  sunk      16.7 / 0       4.1 / 0        478 / 101      2489 / 535     4826 / 1054    9243 / 2080
ss_hot      30 pF  sourced   7.4 / 0        4.8 / 0        606 / 123      2704 / 574     6186 / 1175    7702 / 1590
ss_hot      30 pF  sunk      25.6 / 0       3.7 / 0        495 / 106      1727 / 378     3033 / 662     6048 / 1349
ff_cold     30 pF  sourced   0.7 / 0        1.0 / 0        614 / 117      2302 / 429     4220 / 822     9368 / 1887
ff_cold     30 pF  sunk      22.9 / 0       6.3 / 1.28     470 / 93.60    1390 / 277     2414 / 478     4784 / 868
ff_hot      30 pF  sourced   1.9 / 0        2.2 / 0        540 / 107      2072 / 384     3951 / 735     8573 / 1608
ff_hot      30 pF  sunk      30.1 / 0       2.5 / 0        437 / 87.03    1279 / 261     1978 / 392     3377 / 673
tt          1 nF   sourced   0.0 / 0        0.0 / 0        8.8 / 1.71     27.6 / 5.28    42.2 / 8.18    75.8 / 13.35
tt          1 nF   sunk      0.0 / 0        0.0 / 0        7.1 / 1.23     19.3 / 3.76    27.1 / 5.43    44.0 / 8.83
ss_cold     1 nF   sourced   0.0 / 0        0.0 / 0        9.1 / 1.80     34.0 / 6.57    52.8 / 10.40   82.1 / 16.62
ss_cold     1 nF   sunk      0.0 / 0        0.0 / 0        6.0 / 0.61     18.0 / 3.64    28.2 / 5.82    45.1 / 9.32
ss_hot      1 nF   sourced   0.0 / 0        0.0 / 0        4.2 / 0.86     30.2 / 5.82    45.1 / 9.17    68.2 / 12.87
ss_hot      1 nF   sunk      0.0 / 0        0.0 / 0        0.0 / 0        14.0 / 2.90    22.0 / 4.70    35.0 / 7.47
ff_cold     1 nF   sourced   0.0 / 0        0.0 / 0        6.8 / 1.30     23.3 / 4.45    35.2 / 6.53    280 / 11.52
ff_cold     1 nF   sunk      0.0 / 0        0.0 / 0        5.2 / 0.53     14.7 / 3.01    20.9 / 4.19    34.5 / 7.03
ff_hot      1 nF   sourced   0.0 / 0        0.0 / 0        0.0 / 0        20.0 / 3.81    31.6 / 6.10    151 / 9.71
ff_hot      1 nF   sunk      0.0 / 0        0.0 / 0        0.0 / 0        10.2 / 2.09    17.3 / 3.39    27.8 / 5.77
=========== ====== ========= ============== ============== ============== ============== ============== ==============

The loop encircles -1 from 30, 100 or 300 uA up at every corner and both loads, and the margin falls with the current. The crossover climbs from 2.9 to 9.2 MHz at 3 uA to 18.6 to 35.2 MHz at 1 mA. Both loaded-step rows are missed at every corner: the worst overshoot and ringing are 8889 % and 1846 mV at ss_cold and 30 pF (500 uA sourced), and 52.8 % and 10.4 mV at ss_cold and 1 nF. The 3 uA sunk step into 30 pF overshoots 16.7 to 30.1 % without ringing. The count agrees with the step in 115 of the 120 cases. Three cases that encircle at -1 to -5 degrees into 1 nF (100 uA, at ss_cold, ss_hot and ff_cold) ring by only 0.53 to 0.86 mV in their last microsecond, under the 1 mV that counts as ringing, and 1 mA sourced into 30 pF reads 18 degrees at ss_cold and ss_hot while its step cycles by 1.6 and 2.1 V, which is a large-signal cycle that the small-signal count does not see. ``loop_agreement`` is therefore missed at ss_cold, ss_hot and ff_cold. The injections are ill-conditioned near the crossing only at 500 uA or 1 mA sourced (tt, ss_cold and ss_hot). ``phase_margin``, ``load_step_overshoot``, ``load_step_ringing`` and ``loop_agreement`` stay in ``signoff/pending``. The designs that were tried on the loop are in the Rakline design failures note, section Fourth cut: Cf into the summing mirror.

The buffer is stable in the time domain at every corner all the same. No ``static`` or ``transitions`` line cycles, the held-line ripple is at most 0.27 mV, and the 20 mV steps overshoot at most 10.7 %. A transient passes through the high-current state in tens of nanoseconds, and the Miller integrator limits how far GP and GN wind up.

The second cut's note put most of the GN node's effective capacitance on its 8 fF Miller capacitors. That was not so. In an exploratory AC run of the second cut's extracted leaves at tt with 3 uA of load current, deleting the two capacitors from the netlist raised the front end's gain at 3 MHz by a factor of 1.29 at GN and 1.45 at GP, so the capacitors and the comparator's gain behind them made 23 to 31 % of the integrating capacitance, not most of it. With the third cut's 32 fF the same run gives a factor of 2.1 and 2.4, a share of 52 to 58 %.

Hand-over
---------

After a large step into 30 pF the node that drives the active comparator must swing back before the output has covered the Rc lead, which is about 2·Reff·CL. The ``comparator`` bench prints the hand-over on a 0.33 V step into 30 pF, from OUT1 crossing IN to the active gate line back within a tenth of its swing of its rest level. It prints the comparator's turn-round after the 600 pF full step as well, from OUT1 crossing IN to the active gate line leaving its slewing level by a tenth of its swing (``comparator_edge``, at most 200 ns).

=========== ================ ================ ============== ===================
Corner      Hand-over, rise  Hand-over, fall  2·Reff·CL      comparator_edge
            (ns)             (ns)             (ns)           (ns)
=========== ================ ================ ============== ===================
tt          67.4             52.7             128.7          134.9
ss_cold     87.5             57.9             142.4          151.3
ss_hot      87.8             64.1             150.2          153.5
ff_cold     55.4             45.9             108.3          83.4
ff_hot      51.6             51.9             114.3          110.6
=========== ================ ================ ============== ===================

The hand-over is shorter than 2·Reff·CL at every corner. The ``step`` bench prints the full step's overshoot past its final value. At 600 pF it is at most 2.8 mV (ss_cold), and into 30 pF, from a second buffer on the same source, 151 to 154 mV at every corner, because the output outruns the turn-round at that load.

Where the full step stops
-------------------------

The settling time of the 600 pF full step is close to t_stop + τ·ln(short/5 mV). Here t_stop is the instant at which the slewing edge stops, the short is how far the output then still has to go, and τ is the time constant of the tail that follows. A factor of 2 in the short moves the settling time by about τ·ln 2, so the ``step`` bench prints all three for each edge. The deck writes OUT, OUT1 and the bias lines to ``step_edges.txt``, and ``scripts/step_edges.py`` reads them:

- t_stop is the first instant after the 90 % crossing at which the output's slope falls under 0.2 V/us, counted from the input edge. The output is resampled at 2 ns and the slope at each sample is taken between the means of the 20 ns on either side of it, which keeps single samples from deciding it.
- The short is the final value (the output 2 ns before the next edge, as in the settling measure) minus the output at t_stop. It is positive on both edges when the edge stops before its level, and its margin to the band is 5 mV minus its magnitude.
- τ is fitted to the log of the error on 20 ns means, from t_stop until the error falls to a tenth of the short. For a short under 0.5 mV, or one past the final value, no τ is printed and the script says why.
- The drift is the peak-to-peak of OUT1-IN from 1 us after t_stop to the end of the line (``step_drift_mv`` is the worse edge), printed beside the instant at which OUT1 last crosses IN.
- Each bias line's excursion is its largest departure from its level just before an edge, with its sign, over the worse edge. The lines are listed once in the deck, and the script takes every column that the file holds after OUT1.

These were run at every corner with ``signoff sim signoff/rakline.toml step --corner C`` on 2026-12-24 at commit 9bf65e8, with every leaf extracted from its layout. Each bias line's excursion is given for the worse edge, with its sign. n.f. marks a τ that was not fitted, because the ss_cold fall ends 0.14 mV past its level.

=========================== =============== =============== =============== =============== ===============
Figure (600 pF)             tt              ss_cold         ss_hot          ff_cold         ff_hot
=========================== =============== =============== =============== =============== ===============
t_stop, rise / fall (us)    0.78 / 0.72     0.79 / 0.72     0.97 / 0.89     0.63 / 0.61     0.80 / 0.75
short, rise / fall (mV)     13.8 / 18.6     11.8 / -0.1     53.1 / 65.1     55.1 / 48.0     37.1 / 79.2
τ, rise / fall (us)         1.46 / 1.46     1.51 / n.f.     1.52 / 1.49     1.20 / 1.22     1.33 / 1.24
OUT1 last crosses IN (us)   0.83 / 0.77     0.83 / 0.45     1.02 / 0.94     0.65 / 0.63     0.84 / 0.78
drift, rise / fall (mV)     0.76 / 1.15     0.41 / 2.84     1.94 / 2.40     3.48 / 3.28     2.68 / 4.96
VRP (mV)                    906             1072            860             678             702
VRN (mV)                    -165            -264            -101            -101            -79
VFN (mV)                    -191            -308            -119            -115            -91
VBPC (mV)                   -158            -127            -142            -170            -188
VBNC (mV)                   91              77              79              103             105
=========================== =============== =============== =============== =============== ===============

The shorts are 11.8 to 79.2 mV on the edges that stop before their level, against the 2 mV that the plan aims for, and τ is 1.2 to 1.5 us. OUT1 last crosses IN 0.45 to 1.02 us after the edge, before every drift window starts. VRP rises by 0.68 to 1.07 V, and VFN and VRN fall by up to 0.31 and 0.26 V (ss_cold). The drift of OUT1-IN misses the project's own ``step_drift`` row (at most 0.5 mV at 600 pF) at every corner, 1.15 mV at tt and 4.96 mV at ff_hot, and the row is open in ``signoff/pending``. At 1 nF the edges stop 142 to 228 mV short, with τ of 1.59 to 2.02 us. The rest loads that cause the kick, and the cross-gated loads that were tried on them, are in the Rakline design failures note, section Bias lines kicked by the full step.

Slew with Cf
------------

The fourth-cut designs of the Rakline design failures note (section Fourth cut: Cf into the summing mirror) add Cf from INN into ``ba``. The figures below come from the exploratory runs described there (extracted leaves of this commit with the tried capacitors written into the netlists, outside signoff), and from an exploratory block run and two diagnostic runs described below. None of them is a ``signoff`` run.

Hand estimate of the crossover. Where the gain A from VGP or VGN to OUT1 is large enough that A·Cf is much larger than Cc, the loop is gm/(s·Cf), with gm the transconductance of one input pair (each pair's output reaches GN or GP through its own fold and the summing mirror). At 1 uA per device in weak inversion, gm = I/(n·Ut) with n about 1.4 is about 28 uS at 27 °C and 33 uS at -20 °C, so Cf of 300 fF gives 14.6 and 17.4 MHz. With Cc of 200 fF (design 4) the crossover at 300 uA sourced is 8.3 MHz at ss_cold and 13.3 MHz at ff_cold, and 9.4 and 15.3 MHz at 500 uA sourced, under the estimate, as gm·A/(s·(Cc + A·Cf)) gives where A·Cf is not yet much larger than Cc. At 3 uA A is small, and the same design crosses at 1.9 to 3.4 MHz.

Slew budget at ss_hot and 3.0 V:

- Block run of ``input_stage`` and ``bias`` alone (ss_hot, 3.0 V), with GN held at 1.0 V by a source, GP free and INP swept from 0.5 V below INN to 0.5 V above it: the current that the front end pushes into GN spans -3.48 to +2.58 uA. With GN held at 0.7 or 1.3 V the span is -3.07 to +3.02 uA and -3.59 to +2.48 uA.
- Full steps into 600 pF with Cf (designs 1 to 9 of that note): the rising edge slews at 2.74 to 3.00 V/us, so Cf carries 0.71 to 1.10 uA, a third to a half of what the front end gives in the block run. Splitting Cf between ``ba`` and ``fa`` leaves the rate where it was. With the pull diode's resistor shortened and longer loop-stage resistors (designs 18 to 20) the rate is 3.24 to 3.34 V/us on the rise and 3.06 to 3.36 V/us on the fall, over the row but with less margin than the third cut.
- Cc: a gate line that swings 2 V through 128 fF holds 256 fC, about 0.1 us of the front end's 2.5 uA. That delays the edge but does not set the rate in the middle of it.
- Without Cf the third cut slews at 3.74 and 4.01 V/us at ss_hot, set by the comparators' mirrored current.

So the front end's own current does not explain the bound. Two more exploratory runs at ss_hot locate it:

- With the rest loads cut off (their gates tied to the far rail, a diagnostic and not a design), design 1 slews at 3.10 and 3.33 V/us and design 2 at 3.27 and 3.51 V/us, against 2.94 and 3.05, and 3.00 and 3.17 V/us with the loads. The loads take some of the front end's current while GN and GP are far from rest, but not most of it.
- The gate nodes during the rising edge: in the third cut GN reaches 2.90 V (VDD is 3.0 V) 0.3 us after the input edge and VGP falls to its slewing level of 0.76 V, so the comparator's full current drives the output for the whole edge. In design 1 GN climbs at 1.6 to 3.9 V/us (1.05, 1.82, 2.14 and 2.53 V at 0.1, 0.3, 0.5 and 0.7 us) and VGP only reaches 0.83 V at 0.9 us, as the edge ends. OUT1 jumps ahead of OUT through Rc (1.56 V at 0.3 us, when OUT is at 0.39 V), so Cf draws its current early, and Cc, with GN rising while VGP falls, takes about Cc·4 V of charge.

So with Cf the output current builds up over most of the edge instead of in its first 0.3 us, and the 10 to 90 % rate falls. The rate is then set by the front end's current against the charge of Cc and Cf, spread over the edge, and not by the comparators' full current. A slew of 3 V/us with margin (3.6 V/us, say) and Cf of 300 fF needs about 1.1 uA in Cf, so either that share must grow (an adaptive tail, or rest loads that carry no current while the gates slew) or Cf must shrink, which raises the crossover at 300 and 500 uA back towards the third cut's. No design with a Cc above the third cut's 32 fF was kept, as the plan's design review asks (R42).

Rest margins
------------

The ``idle`` bench prints VGN and VGP at the end of each held line. The largest excursions from the rails are at 1 nF. The output devices' nominal thresholds are about 0.8 V (NMOS) and 0.9 V (PMOS) at tt, and higher at the slow corners.

=========== ================= =================
Corner      VGN, worst (V)    VDD - VGP, worst (V)
=========== ================= =================
tt          0.38              0.54
ss_cold     0.53              0.71
ss_hot      0.31              0.45
ff_cold     0.45              0.61
ff_hot      0.23              0.36
=========== ================= =================

At 30 pF the gates rest within 0.13 V of VSS and 0.25 V of VDD. The held-line current stays at 16.1 to 19.1 uA at every corner (``hold_iq``), so no output stage conducts at rest.

Results at every corner
-----------------------

================== ========= ======== ======== ======== ======== ======== ==============
Row                Load      tt       ss_cold  ss_hot   ff_cold  ff_hot   Limit
================== ========= ======== ======== ======== ======== ======== ==============
function (mV)      600 pF    2.13     1.15     2.27     2.26     3.55     at most 6
settle_rise (us)   600 pF    1.93     1.79     4.47     3.50     3.34     at most 5
settle_fall (us)   600 pF    2.39     0.70     4.65     3.31     4.18     at most 5
slew_rise (V/us)   600 pF    5.74     5.05     3.74     7.81     6.09     at least 3
slew_fall (V/us)   600 pF    5.97     5.37     4.02     7.78     6.11     at least 3
overshoot (%)      30 pF     0.08     8.23     10.7     0.01     10.2     at most 15
overshoot (%)      1 nF      0.31     0.40     0.49     0.17     0.24     at most 15
static_error (mV)  30 pF     1.61     0.62     1.72     1.92     3.41     at most 6
static_error (mV)  600 pF    2.48     1.33     2.42     2.81     3.87     at most 6
transitions (mV)   30 pF     1.33     1.07     1.72     2.54     3.41     at most 6
transitions (mV)   100 pF    1.64     0.62     1.72     2.22     3.07     at most 6
transitions (mV)   330 pF    2.15     0.96     1.81     2.62     3.53     at most 6
trans. ripple (mV) 30 pF     0.06     0.07     0.07     0.04     0.19     at most 2
overshoot_rails    30 pF     14.2     19.3     24.5     5.64     24.6     at most 15 %
hold_ripple (mV)   30 pF     0.04     0.01     0.27     0.02     0.13     at most 2
hold_ripple (mV)   1 nF      0.12     0.11     0.26     0.08     0.20     at most 2
hold_iq (uA)       1 nF      17.6     16.4     17.0     18.3     19.1     at most 20
powerup_settle     600 pF    1.93     1.78     4.48     3.62     3.34     at most 5 us
comparator_edge    600 pF    135      151      154      83       111      at most 200 ns
phase_margin       30 pF     -55.8    -149     -82.8    -47.9    -31.7    at least 45°
phase_margin       1 nF      -33.7    -67.1    -37.8    -30.2    -16.7    at least 45°
settle, 1 nF (us)  stretch   see below                                    at most 5
================== ========= ======== ======== ======== ======== ======== ==============

The ``transitions`` rows are the worst line-end error over the last 200 ns, and the trans. ripple row the worst peak-to-peak over the last microsecond of any line, at most 0.19 mV at 30 pF and 0.08 mV at 100 and 330 pF.

The offset at 1.65 V has a sigma of 2.78 mV over the 30 samples (the limit is 4 mV), with 14.8 to 18.9 uA of supply current in the samples, and the quiescent current at tt is 17.5 uA (at most 20 uA). Without the reference the supply draws at most 0.033 uA at any corner. The 1 nF stretch rows settle in 6.6 to 8.0 us and are not met.

Every binding row of the specification that the transistors carry is met at every corner. Two rows stay open: ``phase_margin`` (see Loop gain) and the project's own ``overshoot_rails`` (see Steps near the rails). ``model_settling`` is open as well: the two-node behavioural model follows the third cut node for node, but its 5 mV settling time agrees within 15 % at ss_hot only in the release run at commit aba1706 (see the Rakline behavioural model note). The rows of the project's own that the loop and step benches added later (``load_step_overshoot``, ``load_step_ringing``, ``loop_agreement`` and ``step_drift``) are open too (see Loop gain and Where the full step stops).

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

The ``small`` bench also steps 20 mV up and down at 0.25 V and at VDD-0.25 V, and ``overshoot_rails`` (a row of our own, at most 15 % at 30 pF) holds the worst of the four edges. Near a rail only one input pair is on and the loop stage's device is in triode, so the loop has half its front-end transconductance and crosses closer to the Rc zero.

On the second cut the worst edge was the falling step near VDD (33.5 % at ff_cold), not the rising one as this note and the pending list said. Only the NMOS pair is on there, and the falling step runs through the pull path, which had 1.6 times the push path's gain. With equal mirror ratios that edge is at most 13 % at every corner.

The larger Miller capacitors of the third cut cost damping at the rails instead. The row is met at tt (14.2 %) and ff_cold (5.6 %) and missed at ss_cold (19.3 %, falling step near 0.25 V), ss_hot (24.5 %) and ff_hot (24.6 %, both on the rising step near VDD). It stays in ``signoff/pending`` with the attempts of the design failures note.

Layout
------

The layout is drawn by ``layout/rakline.tcl`` and described in its own notes beside the script. The whole buffer covers 33439 um² (signoff's figure from the whole buffer's extraction). The input stage, both comparators, both output stages and Rc stand side by side in one band of two rows, so GP, GN, VGN, VGP and OUT1 run straight from leaf to leaf. The extraction of the whole buffer gives them 32 to 61 fF of wiring each, and the input stage's fold nodes 22 to 45 fF. ``signoff run signoff/rakline_core.toml`` runs DRC, LVS and extraction of the whole buffer and its one row, ``core_settle``, which is at most 4.59 us (ss_hot) on the whole buffer's extraction. The wire loads between the leaves in the top netlist are each net's capacitance in the whole buffer's extraction less its capacitance in the leaves' own extractions, every capacitor on the net counted. They were measured again when the layout script was rewritten as tables and straps, which left every drawn shape as it was, and came out at 0.9 to 8.2 fF per net, against the 0.9 to 7.9 fF that the top netlist had carried since the second cut.

.. image:: layout.png

The picture was drawn by ``klayout -zz -r layout/snapshot.py`` from the GDS that ``make layout`` writes.

Crossing corners
----------------

The crossings outside CI are recorded in the Rakline crossing runs note.
