Rakline design note
===================

This note describes the drawn Rakline buffer, the third cut with a feedback capacitor Cf added. Unless a figure says otherwise it comes from the release run ``signoff run signoff/rakline.toml --release``, made on 2026-12-25 at commit 9883b27 with every leaf simulated from its extracted layout (Magic, capacitance only) under the top netlist, whose few nets between leaves carry wire loads taken from the extraction of the whole buffer. Hand estimates are said to be so.

How the buffer works
--------------------

The input stage is a complementary folded cascode. Its pairs fold into a cascoded summing circuit whose output nodes GP and GN are joined by a floating class-AB control, biased by VFP and VFN from translinear stacks in ``bias``. GP and GN are the only high-impedance node ahead of the output stages.

Each comparator is a PMOS on GP against an NMOS on GN, ratioed 2:1 against its replica in ``bias``. In ``cmp_pull`` the NMOS is the stronger device, so at rest it sits in triode and holds VGN near VSS. In ``cmp_push`` the PMOS is the stronger and holds VGP near VDD. Both output stages are then off. Unlike the first cut, the comparator's output is not a high-impedance node. Each comparator drives a diode (``xmd``) that both output stages mirror, so a comparator that wins passes its excess current into the diode and the output stages carry a fixed multiple of it. VGN and VGP therefore swing only as far as the output current needs, and the diode is the swing clamp that the plan asks for.

When IN rises above OUT1, GP and GN rise, the push comparator's NMOS overpowers its PMOS and the PMOS sides of both output stages turn on. A falling input does the mirror image through ``cmp_pull``. The loop stage closes the loop at OUT1, the drive stage carries six times its current into the panel, and Rc between OUT1 and OUT adds the zero that keeps the loop stable at small loads.

Five details are not in the reference paper, and each answers a failure recorded in the Rakline design failures note:

- Rest loads (long thin MOS, about 0.5 to 1 Mohm) return GP and GN to their rest levels, so the front end has a finite gain of 20 to 40. The output then rests inside the dead zone instead of the integrator hunting from one comparator to the other. GP's load returns to a diode of its own in ``bias`` (``xmp6``), GN's to the comparator replica's level VRN.
- A Miller capacitor of about 32 fF from each comparator's output to the gate that it senses (VGN to GP, VGP to GN) makes the front end and the comparator a Miller integrator. It pulls GP and GN back while the comparator turns round after a large step, and it drives OUT1 a little past IN while a 600 pF step approaches its level, which shortens the tail.
- A source resistor under each diode (about 1.3 kohm for the pull diode and 1 kohm for the push diode) raises the mirror ratio at hundreds of microamperes. Both diodes are two loop-stage widths, so the push and pull paths have the same loop gain.
- Source resistors of about 3.4 kohm under the loop stage's devices let the drive stage take more than six times the loop stage's current during a large step. Reff = Rc/(1+N) then shrinks while the error is large and returns to its small-signal value near the end of a step.
- Cf, a MIM of about 73 fF from INN (OUT1) into ``ba``, the fold node where the PMOS pair's IN device meets the input side of the summing mirror. Its current, Cf times the slope of OUT1, reaches GN through the mirror with the sign that turns the active comparator off. A full step into 30 pF moves OUT1 at tens of volts per microsecond, so Cf then carries a few microamperes and turns the comparators round before the output overshoots. Without it a full-scale fall into 30 pF that lands low in the range could end in a rail-to-rail cycle at 3.0 V and -20 °C, because the smaller Reff that the loop-stage resistors give at high current leaves the 30 pF loop too little lead for its hand-over. A 600 pF step moves OUT1 at about 6 V/us, so Cf takes only a few tenths of a microampere from the front end there.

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

The 30 mismatch samples of the ``offset`` bench draw 15.6 to 19.5 uA at the end of its steps to 1.65 V, 100 mV either way into 30 pF and 300 mV either way into 600 pF (release run at commit 9883b27, which adds the 600 pF steps to the bench; see Results at every corner). The worst approach is the 300 mV fall into 600 pF, which ends with the output resting on the pull comparator's edge of the dead zone, where that comparator draws about twice its unit current. On the schematic one sample exceeds 20 uA there (20.6 uA), and that case is listed in ``signoff/pending``. The 10 uA stretch row is given up, as the plan allows.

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
loop-stage resistors            res_high_po 1.41 x 14   about 3.4 kohm, N grows while a 600 pF step slews
drive stage                     6 x loop stage          N = 6
Rc                              res_high_po 1.41 x 64   15.0 kohm at tt
Cf                              MIM 3.65 x 9.4          about 73 fF, turns the comparators round after a
                                                        fast swing of OUT1
=============================== ======================= ==================================================

Rc moved from 12 kohm on the schematic to 15 kohm once the extracted layout was simulated (see the Design failures note). An operating-point run of ``rcomp`` at the earlier 50.9 um length gave 12.0 kohm at tt, 14.0 kohm at ss_hot and 10.1 kohm at ff_cold, so the 64 um body is about 15.0, 17.5 and 12.6 kohm, and Reff = Rc/7 is 2.1, 2.5 and 1.8 kohm (hand scaling of that run). The loop-stage source resistors are 14 um long, about 3.4 kohm (the 9 um of the third cut gave about 2.2 kohm).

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

The tables below come from the release run. Every case crosses 0 dB once, no case is ill-conditioned near its crossing (``|Tv+Ti+2|`` stays above 5 % of the sum of the magnitudes), and the count agrees with the step in all 120 cases, so ``loop_agreement`` is met at every corner.

The first table gives the row's four cases at every corner, with the lag split at the crossover. All angles are in degrees.

======= ===== ============== ======== ====== ===== ===== ====== ====
Corner  Load  Load current   fc (MHz) Margin Front Comp. Output Lead
======= ===== ============== ======== ====== ===== ===== ====== ====
tt      30 pF 3 uA sourced   6.1      33.8   -3    27    2      59
tt      30 pF 3 uA sunk      6.8      36.7   14    10    1      60
tt      30 pF 300 uA sourced 24.4     -25.0  52    6     1      38
tt      30 pF 300 uA sunk    22.4     -22.0  58    -1    1      38
ss_cold 30 pF 3 uA sourced   4.5      43.8   1     12    1      56
ss_cold 30 pF 3 uA sunk      5.3      44.9   3     12    1      59
ss_cold 30 pF 300 uA sourced 22.8     -25.9  50    6     1      33
ss_cold 30 pF 300 uA sunk    21.0     -17.2  49    0     1      33
ss_hot  30 pF 3 uA sourced   3.4      39.6   -1    13    1      51
ss_hot  30 pF 3 uA sunk      3.8      41.5   3     10    1      54
ss_hot  30 pF 300 uA sourced 17.3     -17.6  49    5     1      38
ss_hot  30 pF 300 uA sunk    15.5     -8.9   47    0     0      38
ff_cold 30 pF 3 uA sourced   8.0      27.9   -5    36    2      60
ff_cold 30 pF 3 uA sunk      8.6      33.8   14    13    2      61
ff_cold 30 pF 300 uA sourced 28.3     -21.8  52    6     1      39
ff_cold 30 pF 300 uA sunk    25.8     -17.2  55    -1    1      39
ff_hot  30 pF 3 uA sourced   5.6      29.3   -6    32    2      56
ff_hot  30 pF 3 uA sunk      5.8      34.7   12    10    1      57
ff_hot  30 pF 300 uA sourced 20.9     -12.7  50    5     1      44
ff_hot  30 pF 300 uA sunk    19.3     -10.9  55    -1    1      44
tt      1 nF  3 uA sourced   5.3      68.2   -3    24    1      86
tt      1 nF  3 uA sunk      5.9      68.3   12    9     1      85
tt      1 nF  300 uA sourced 22.3     0.7    49    6     2      57
tt      1 nF  300 uA sunk    19.6     9.7    52    -1    1      62
ss_cold 1 nF  3 uA sourced   3.7      82.3   0     10    1      87
ss_cold 1 nF  3 uA sunk      4.6      78.8   3     10    1      87
ss_cold 1 nF  300 uA sourced 18.1     20.2   39    4     1      65
ss_cold 1 nF  300 uA sunk    15.5     38.0   36    0     1      72
ss_hot  1 nF  3 uA sourced   2.7      83.3   -2    10    1      87
ss_hot  1 nF  3 uA sunk      3.1      81.6   2     8     1      87
ss_hot  1 nF  300 uA sourced 12.6     37.1   35    3     1      74
ss_hot  1 nF  300 uA sunk    11.1     47.3   33    0     0      77
ff_cold 1 nF  3 uA sourced   7.0      60.6   -5    31    1      85
ff_cold 1 nF  3 uA sunk      7.5      64.4   12    11    1      85
ff_cold 1 nF  300 uA sourced 25.5     5.3    47    6     1      60
ff_cold 1 nF  300 uA sunk    22.0     16.9   49    -1    1      66
ff_hot  1 nF  3 uA sourced   4.7      68.1   -6    27    1      86
ff_hot  1 nF  3 uA sunk      4.9      71.7   10    8     1      86
ff_hot  1 nF  300 uA sourced 17.4     24.6   42    4     1      71
ff_hot  1 nF  300 uA sunk    15.8     27.8   47    -1    1      73
======= ===== ============== ======== ====== ===== ===== ====== ====

At 3 uA the margin is 28 to 45 degrees at 30 pF and 61 to 83 degrees at 1 nF. The comparator lags most when sourcing near rest (24 to 36 degrees at tt and the ff corners), and the front end most when sinking (10 to 14 degrees there). At 300 uA the crossover moves to 11 to 28 MHz, the front end lags 33 to 58 degrees, and at 30 pF the Rc zero's lead falls to 33 to 44 degrees, because the loop-stage resistors raise N at that current. Sourcing 300 uA, GN sits far above its rest level while GP hardly moves, so the floating control's NMOS is cut off and GN is fed through one fold path. At 30 pF the margin at 300 uA is -9 to -26 degrees at every corner, so ``phase_margin`` stays in ``signoff/pending``. At 1 nF every case from 3 to 300 uA keeps a positive margin, the smallest 0.7 degrees (tt, 300 uA sourced).

The second table gives the margin in degrees and, in brackets, the frequency in MHz of the 0 dB crossing that sets it, for every load current.

======= ===== ======= ======== ========= =========== ========== ========== ==========
Corner  Load  Current 3 uA     30 uA     100 uA      300 uA     500 uA     1000 uA
======= ===== ======= ======== ========= =========== ========== ========== ==========
tt      30 pF sourced 34 (6.1) 26 (12.1) -2 (18.6)   -25 (24.4) -34 (26.5) -49 (28.5)
tt      30 pF sunk    37 (6.8) 20 (13.5) -4 (18.3)   -22 (22.4) -29 (24.1) -42 (26.6)
ss_cold 30 pF sourced 44 (4.5) 38 (9.4)  10 (15.3)   -26 (22.8) -40 (25.3) -61 (27.6)
ss_cold 30 pF sunk    45 (5.3) 35 (10.6) 12 (15.0)   -17 (21.0) -29 (23.6) -43 (26.1)
ss_hot  30 pF sourced 40 (3.4) 38 (7.0)  17 (11.2)   -18 (17.3) -31 (19.5) -50 (21.4)
ss_hot  30 pF sunk    42 (3.8) 37 (7.8)  16 (11.2)   -9 (15.5)  -20 (17.4) -33 (19.6)
ff_cold 30 pF sourced 28 (8.0) 24 (14.7) -0.3 (21.7) -22 (28.3) -31 (30.9) -45 (33.5)
ff_cold 30 pF sunk    34 (8.6) 20 (16.2) -0.5 (21.0) -17 (25.8) -24 (28.0) -33 (31.2)
ff_hot  30 pF sourced 29 (5.6) 29 (10.6) 10 (15.4)   -13 (20.9) -22 (23.1) -34 (25.3)
ff_hot  30 pF sunk    35 (5.8) 26 (11.6) 6 (15.5)    -11 (19.3) -17 (20.9) -25 (23.1)
tt      1 nF  sourced 68 (5.3) 59 (10.4) 36 (15.3)   0.7 (22.3) -14 (25.7) -26 (29.0)
tt      1 nF  sunk    68 (5.9) 52 (11.6) 35 (15.0)   10 (19.6)  -4 (22.5)  -20 (26.5)
ss_cold 1 nF  sourced 82 (3.7) 74 (8.0)  55 (11.9)   20 (18.1)  -13 (24.0) -34 (28.2)
ss_cold 1 nF  sunk    79 (4.6) 71 (8.9)  59 (11.5)   38 (15.5)  17 (19.1)  -15 (25.0)
ss_hot  1 nF  sourced 83 (2.7) 77 (5.9)  62 (8.7)    37 (12.6)  10 (16.4)  -21 (21.4)
ss_hot  1 nF  sunk    82 (3.1) 74 (6.6)  63 (8.7)    47 (11.1)  35 (12.9)  6 (17.1)
ff_cold 1 nF  sourced 61 (7.0) 56 (12.7) 36 (18.0)   5 (25.5)   -10 (29.6) -24 (33.8)
ff_cold 1 nF  sunk    64 (7.5) 51 (13.9) 37 (17.2)   17 (22.0)  5 (25.1)   -11 (30.0)
ff_hot  1 nF  sourced 68 (4.7) 63 (9.0)  48 (12.6)   25 (17.4)  9 (20.5)   -10 (24.6)
ff_hot  1 nF  sunk    72 (4.9) 59 (9.9)  45 (12.6)   28 (15.8)  18 (17.7)  4 (21.0)
======= ===== ======= ======== ========= =========== ========== ========== ==========

The third table gives the closed-loop 10 mV step of each case from the same runs, overshoot in percent and, after the slash, the ringing over the last microsecond in millivolts (0 where it is under 5 uV).

======= ===== ======= ======== ======= =========== =========== =========== ===========
Corner  Load  Current 3 uA     30 uA   100 uA      300 uA      500 uA      1000 uA
======= ===== ======= ======== ======= =========== =========== =========== ===========
tt      30 pF sourced 0.1 / 0  0.3 / 0 180 / 36.35 1394 / 251  2374 / 448  5197 / 988
tt      30 pF sunk    18.3 / 0 0.7 / 0 211 / 43.01 969 / 194   1433 / 290  2668 / 459
ss_cold 30 pF sourced 0.2 / 0  0.0 / 0 3.0 / 0     1006 / 191  1974 / 376  3698 / 662
ss_cold 30 pF sunk    14.9 / 0 0.0 / 0 2.7 / 0     536 / 110   993 / 194   2084 / 350
ss_hot  30 pF sourced 7.6 / 0  0.3 / 0 6.3 / 0     1034 / 209  1887 / 357  3096 / 591
ss_hot  30 pF sunk    22.8 / 0 0.0 / 0 5.8 / 0     479 / 98.63 910 / 186   1610 / 309
ff_cold 30 pF sourced 0.2 / 0  0.1 / 0 11.8 / 2.38 1176 / 224  2355 / 455  5338 / 1022
ff_cold 30 pF sunk    22.6 / 0 0.2 / 0 43.6 / 8.72 718 / 139   1031 / 209  1684 / 332
ff_hot  30 pF sourced 1.0 / 0  0.4 / 0 3.1 / 0     1207 / 230  2244 / 432  5231 / 907
ff_hot  30 pF sunk    29.0 / 0 0.5 / 0 4.8 / 0     687 / 138   1049 / 212  1693 / 314
tt      1 nF  sourced 0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     20.3 / 3.81 36.4 / 6.89
tt      1 nF  sunk    0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     6.8 / 1.36  20.4 / 4.10
ss_cold 1 nF  sourced 0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     15.1 / 2.92 34.2 / 6.51
ss_cold 1 nF  sunk    0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     0.0 / 0     11.5 / 2.27
ss_hot  1 nF  sourced 0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     0.0 / 0     29.3 / 5.54
ss_hot  1 nF  sunk    0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     0.0 / 0     0.0 / 0
ff_cold 1 nF  sourced 0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     15.5 / 2.93 32.6 / 5.67
ff_cold 1 nF  sunk    0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     0.0 / 0     11.2 / 2.25
ff_hot  1 nF  sourced 0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     0.0 / 0     25.3 / 4.69
ff_hot  1 nF  sunk    0.0 / 0  0.0 / 0 0.0 / 0     0.0 / 0     0.0 / 0     0.0 / 0
======= ===== ======= ======== ======= =========== =========== =========== ===========

Into 30 pF the loop encircles -1 from 300 uA up at every corner, and from 100 uA at tt and ff_cold. The crossover climbs from 2.7 to 8.6 MHz at 3 uA to 17.1 to 33.8 MHz at 1 mA. Into 1 nF it encircles from 500 uA at tt, ss_cold and ff_cold, and at ss_hot and ff_hot only at 1 mA sourced. The loaded-step rows are therefore missed into 30 pF at every corner (worst 2374 % at tt and 455 mV at ff_cold, both with 500 uA sourced) and into 1 nF at tt, ss_cold and ff_cold (worst 20.3 % and 3.81 mV, tt, 500 uA sourced), and met into 1 nF at ss_hot and ff_hot. The 3 uA sunk step into 30 pF overshoots 14.9 to 29.0 % without ringing. ``phase_margin``, ``load_step_overshoot`` and ``load_step_ringing`` stay in ``signoff/pending``.

Most of the gain over the third cut without Cf comes from Cf. Run with the same bench at commit 9bf65e8, that circuit encircled from 30, 100 or 300 uA up at every corner and both loads, its worst 300 uA margin was -149 degrees at 30 pF and -67 degrees at 1 nF (both ss_cold, sourced), its worst loaded step into 30 pF rang by 1846 mV, and its count disagreed with the step in five cases. The designs that were tried on the loop before Cf are in the Rakline design failures note, section Fourth cut: Cf into the summing mirror.

Without a DC load the buffer settles in the time domain at every corner. No ``static``, ``transitions`` or ``landing`` line cycles, and the held lines ripple by at most 0.31 mV. A transient still passes through the 100 to 1000 uA states in which the 30 pF loop encircles, and a full-scale fall into 30 pF that lands low in the range passes through them at the lowest front-end gain. The ``landing`` bench lands such falls on 0.9 to 1.3 V and settles at every corner, in all 20 mismatch samples at ss_cold, and at the crossings at 3.0 V and -20 °C (Rakline crossing runs note), because Cf turns the comparators round while OUT1 still moves fast.

The second cut's note put most of the GN node's effective capacitance on its 8 fF Miller capacitors. That was not so. In an exploratory AC run of the second cut's extracted leaves at tt with 3 uA of load current, deleting the two capacitors from the netlist raised the front end's gain at 3 MHz by a factor of 1.29 at GN and 1.45 at GP, so the capacitors and the comparator's gain behind them made 23 to 31 % of the integrating capacitance, not most of it. With the third cut's 32 fF the same run gives a factor of 2.1 and 2.4, a share of 52 to 58 %.

Hand-over
---------

After a large step into 30 pF the node that drives the active comparator must swing back before the output has covered the Rc lead, which is about 2·Reff·CL. The ``comparator`` bench prints the hand-over on a 0.33 V step into 30 pF, from OUT1 crossing IN to the active gate line back within a tenth of its swing of its rest level. It prints the comparator's turn-round after the 600 pF full step as well, from OUT1 crossing IN to the active gate line leaving its slewing level by a tenth of its swing (``comparator_edge``, at most 200 ns).

=========== ================ ================ ============== ===================
Corner      Hand-over, rise  Hand-over, fall  2·Reff·CL      comparator_edge
            (ns)             (ns)             (ns)           (ns)
=========== ================ ================ ============== ===================
tt          63.0             52.6             128.7          128.6
ss_cold     103.6            55.0             142.4          144.4
ss_hot      91.7             61.7             150.2          146.8
ff_cold     52.6             544.3            108.3          64.3
ff_hot      50.3             51.1             114.3          103.4
=========== ================ ================ ============== ===================

The hand-over is shorter than 2·Reff·CL at every corner but on the ff_cold fall. There VGN first drops only to 0.36 V, just short of a tenth of its swing, and then carries the 30 pF step's tail at 0.4 to 0.6 V, under the drive stage's threshold, so the figure measures that tail. The step itself ends 21 mV past its level and settles without a second overshoot (an exploratory run of the same step on the whole buffer's extraction), and the 20 mV steps of ``small`` overshoot 0.01 % there. The ``step`` bench prints the full step's overshoot past its final value. At 600 pF it is up to 49.4 mV (ss_cold), because several edges now end past their level (see the next section), and into 30 pF, from a second buffer on the same source, 132 to 139 mV at every corner, because the output outruns the turn-round at that load.

Where the full step stops
-------------------------

The settling time of the 600 pF full step is close to t_stop + τ·ln(short/5 mV). Here t_stop is the instant at which the slewing edge stops, the short is how far the output then still has to go, and τ is the time constant of the tail that follows. A factor of 2 in the short moves the settling time by about τ·ln 2, so the ``step`` bench prints all three for each edge. The deck writes OUT, OUT1 and the bias lines to ``step_edges.txt``, and ``scripts/step_edges.py`` reads them:

- t_stop is the first instant after the 90 % crossing at which the output's slope falls under 0.2 V/us, counted from the input edge. The output is resampled at 2 ns and the slope at each sample is taken between the means of the 20 ns on either side of it, which keeps single samples from deciding it.
- The short is the final value (the output 2 ns before the next edge, as in the settling measure) minus the output at t_stop. It is positive on both edges when the edge stops before its level, and its margin to the band is 5 mV minus its magnitude.
- τ is fitted to the log of the error on 20 ns means, from t_stop until the error falls to a tenth of the short. For a short under 0.5 mV, or one past the final value, no τ is printed and the script says why.
- The drift is the peak-to-peak of OUT1-IN from 1 us after t_stop to the end of the line (``step_drift_mv`` is the worse edge), printed beside the instant at which OUT1 last crosses IN.
- Each bias line's excursion is its largest departure from its level just before an edge, with its sign, over the worse edge. The lines are listed once in the deck, and the script takes every column that the file holds after OUT1.

The datasheet gives these figures for both edges at every corner and at 600 pF and 1 nF, generated from the release run (section Settling, bias lines and DC load).

At 600 pF the edges no longer all stop short. At tt and ss_cold both edges end past their level, by 17 to 46 mV, and come back within the band in 2.9 to 4.0 us, and the ff_cold fall ends 1.1 mV past. The edges that stop short do so by 5.6 to 54 mV (the ff_cold rise is the largest), with τ of 0.28 to 1.63 us. The longer loop-stage resistors let the drive stage outrun the loop stage for longer while the step slews, and Cf turns the comparators round a little earlier, so where the edge stops now depends on both. OUT1 last crosses IN 0.48 to 1.16 us after the edge, before every drift window starts. VRP rises by 0.47 to 1.06 V, and VFN and VRN move by up to 0.31 and 0.26 V (ss_cold). The drift of OUT1-IN is 0.41 mV at ss_hot, within the project's own ``step_drift`` row of 0.5 mV, and 0.64 to 3.39 mV at the other corners (ff_cold the largest), so the row stays open in ``signoff/pending``. At 1 nF the edges stop 54 to 138 mV short, with τ of 1.76 to 2.07 us. The rest loads that cause the kick, and the cross-gated loads that were tried on them, are in the Rakline design failures note, section Bias lines kicked by the full step.

Slew with Cf
------------

The drawn Cf is about 73 fF. While the 600 pF step slews at ss_hot it carries about 0.27 uA, and the release run slews at 3.65 and 3.99 V/us there, against 3.74 and 4.01 V/us for the third cut without Cf (release run at commit aba1706). The rest of this section is the budget of the fourth-cut designs of the Rakline design failures note (section Fourth cut: Cf into the summing mirror), which put 150 to 400 fF from INN into ``ba`` and were not kept. The figures below come from the exploratory runs described there (extracted leaves of the third cut with the tried capacitors written into the netlists, outside signoff), and from an exploratory block run and two diagnostic runs described below. None of them is a ``signoff`` run.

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
tt          0.38              0.53
ss_cold     0.52              0.70
ss_hot      0.30              0.44
ff_cold     0.44              0.60
ff_hot      0.23              0.36
=========== ================= =================

At 30 pF the gates rest within 0.17 V of VSS and 0.34 V of VDD. The held-line current stays at 16.1 to 19.0 uA at every corner (``hold_iq``), so no output stage conducts at rest.

Results at every corner
-----------------------

The landing rows come from the release run of ``signoff/rakline_core.toml`` on the whole buffer's extraction at the same commit, and every other row from the release run of ``signoff/rakline.toml`` on the extracted leaves.

=================== ======= ========= ======= ====== ======= ====== ==============
Row                 Load    tt        ss_cold ss_hot ff_cold ff_hot Limit
=================== ======= ========= ======= ====== ======= ====== ==============
function (mV)       600 pF  2.26      1.11    2.08   2.64    3.50   at most 6
settle_rise (us)    600 pF  2.86      3.29    1.64   3.47    0.86   at most 5
settle_fall (us)    600 pF  3.18      3.95    1.13   0.64    2.67   at most 5
slew_rise (V/us)    600 pF  5.43      4.81    3.65   6.95    5.75   at least 3
slew_fall (V/us)    600 pF  5.83      5.24    3.99   7.40    5.93   at least 3
overshoot (%)       30 pF   0.30      8.47    11.65  0.01    9.07   at most 15
overshoot (%)       1 nF    0.30      0.39    0.48   0.17    0.23   at most 15
static_error (mV)   30 pF   1.65      0.77    1.91   2.01    3.47   at most 6
static_error (mV)   600 pF  2.45      1.27    2.34   2.80    3.85   at most 6
transitions (mV)    30 pF   1.46      0.93    1.91   2.44    3.35   at most 6
transitions (mV)    100 pF  1.64      0.62    1.72   2.21    3.06   at most 6
transitions (mV)    330 pF  2.15      0.95    1.81   2.62    3.53   at most 6
trans. ripple (mV)  30 pF   0.06      0.08    0.08   0.01    0.19   at most 2
landing (mV)        30 pF   2.01      0.91    1.86   2.47    3.06   at most 6
landing ripple (mV) 30 pF   0.038     0.008   0.125  0.009   0.104  at most 2
overshoot_rails     30 pF   14.1      19.4    24.2   6.2     22.8   at most 15 %
hold_ripple (mV)    30 pF   0.03      0.01    0.27   0.02    0.31   at most 2
hold_ripple (mV)    1 nF    0.10      0.08    0.21   0.07    0.18   at most 2
hold_iq (uA)        1 nF    17.6      16.4    17.0   18.3    19.0   at most 20
powerup_settle      600 pF  2.87      3.30    1.66   3.47    0.86   at most 5 us
comparator_edge     600 pF  129       144     147    64      103    at most 200 ns
phase_margin        30 pF   -25.0     -25.9   -17.6  -21.8   -12.7  at least 45°
phase_margin        1 nF    0.7       20.2    37.1   5.3     24.6   at least 45°
step_drift (mV)     600 pF  0.64      0.73    0.41   3.39    1.82   at most 0.5
model_settling (%)  600 pF  14.7      12.5    217.0  257.9   9.4    at most 15
settle, 1 nF (us)   stretch see below                               at most 5
=================== ======= ========= ======= ====== ======= ====== ==============

The ``transitions`` rows are the worst line-end error over the last 200 ns, and the trans. ripple row the worst peak-to-peak over the last microsecond of any line, at most 0.19 mV at 30 pF and 0.08 mV at 100 and 330 pF. The landing rows hold the same two figures over the landing lines, and the 20 mismatch samples at ss_cold ripple by at most 0.73 mV and land at most 1.60 mV apart from where the same sample's rise lands.

The offset at 1.65 V has a sigma of 2.69 mV over the 30 samples (the limit is 4 mV), with 15.6 to 19.5 uA of supply current in the samples on the extracted leaves at the end of its steps to 1.65 V (100 mV either way into 30 pF and 300 mV either way into 600 pF, release run at commit 9883b27, see Blocks and currents), and the quiescent current at tt is 17.5 uA (at most 20 uA). Without the reference the supply draws at most 0.037 uA at any corner. The 1 nF stretch rows settle in 5.7 to 7.4 us and are not met.

Every binding row of the specification that the transistors carry is met at every corner. Two rows stay open: ``phase_margin`` (see Loop gain) and the project's own ``overshoot_rails`` (see Steps near the rails). ``model_settling`` is open as well. The behavioural model follows the buffer node for node, and its 5 mV settling time agrees within 15 % at tt, ss_cold and ff_hot but not at ss_hot and ff_cold (see the Rakline behavioural model note). The project's own ``load_step_overshoot``, ``load_step_ringing`` and ``step_drift`` are open too (see Loop gain and Where the full step stops), and ``loop_agreement`` is met at every corner.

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

The ``powerup`` bench ramps VDD from 0 in 10 us, starts IBIAS 50 us after VDD is up, holds the input at 0.15 V for two lines and then steps it to VDD-0.15 V into 600 pF. The supply current without the reference stays under 0.04 uA at every corner, and the step after it settles as the ``step`` bench does (at most 3.47 us, at ff_cold). Note that the clamps cannot help while the reference is present but small. On the first cut a reference ramped over 40 us released the latch near 0.12 uA and the buffer went through a relaxation cycle until the reference passed 0.35 to 0.5 uA. That case has not been run on the second cut.

Steps near the rails
--------------------

The ``small`` bench also steps 20 mV up and down at 0.25 V and at VDD-0.25 V, and ``overshoot_rails`` (a row of our own, at most 15 % at 30 pF) holds the worst of the four edges. Near a rail only one input pair is on and the loop stage's device is in triode, so the loop has half its front-end transconductance and crosses closer to the Rc zero.

On the second cut the worst edge was the falling step near VDD (33.5 % at ff_cold), not the rising one as this note and the pending list said. Only the NMOS pair is on there, and the falling step runs through the pull path, which had 1.6 times the push path's gain. With equal mirror ratios that edge is at most 13 % at every corner.

The larger Miller capacitors of the third cut cost damping at the rails instead. The row is met at tt (14.1 %) and ff_cold (6.2 %) and missed at ss_cold (19.4 %), ss_hot (24.2 %) and ff_hot (22.8 %). It stays in ``signoff/pending`` with the attempts of the design failures note.

Layout
------

The layout is drawn by ``layout/rakline.tcl`` and described in its own notes beside the script. The whole buffer covers 36075 um² (signoff's figure from the whole buffer's extraction). The input stage, both comparators, both output stages and Rc stand side by side in one band of two rows, so GP, GN, VGN, VGP and OUT1 run straight from leaf to leaf. The extraction of the whole buffer gives them 34 to 77 fF of wiring each, and the input stage's fold nodes 29 to 49 fF. Cf stands at the left end of the input stage's upper row, so ``ba`` runs about 120 um further along its strap to reach it. ``signoff run signoff/rakline_core.toml`` runs DRC, LVS and extraction of the whole buffer and its rows, ``core_settle``, which is at most 3.96 us (ss_cold) on the whole buffer's extraction, and the ``landing`` rows. The wire loads between the leaves in the top netlist are each net's capacitance in the whole buffer's extraction less its capacitance in the leaves' own extractions, every capacitor on the net counted. They were measured again once Cf and the longer loop-stage resistors were drawn and came out at 1.6 to 8.7 fF per net.

.. image:: layout.png

The picture was drawn by ``klayout -zz -r layout/snapshot.py`` from the GDS that ``make layout`` writes.

Crossing corners
----------------

The crossings outside CI are recorded in the Rakline crossing runs note.
