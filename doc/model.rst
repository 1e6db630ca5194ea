Rakline behavioural model
=========================

``model/rakline.va`` is a Verilog-A model of the buffer for OpenVAF, with the buffer's own pins (VDD VSS IBIAS IN OUT). A source-driver team can put a thousand of them on a panel netlist where the transistors would be far too slow. It follows the blocks of the buffer node for node from the input pairs to the output, and its parameters are fitted from block simulations of the extracted leaves at the corner in question, apart from the few named below. The model is continuous in time, because OpenVAF here compiles ``cross``, ``timer``, ``transition``, ``idtmod`` and ``absdelay`` but runs them wrong, so the comparators are plain device equations and not events.

How it works
------------

The model keeps the circuit's own internal nodes: GP and GN with the floating control between them, the gate lines VGP and VGN, and OUT1. Four more nodes (SDP, SDN, SLP, SLN) are the sources of the comparator diodes and of the loop stage, under their resistors. Every transistor of the signal path is one drain-current equation,

``I = k (F(forward) - F(forward - Vds,eff)) (1 + clm |Vds|) / (1 + theta Vov)``, with ``F(v) = (s ln(1 + exp(v/s)))² / 2``,

where ``forward`` is the gate overdrive seen from the source and ``Vov`` its smoothed value. ``Vds,eff`` is Vds limited smoothly to the saturation voltage ``Vov vsat / (Vov + vsat) + s``, which velocity saturation shortens. The same expression covers weak inversion, saturation, triode and a reversed device, so a comparator's current follows the swing of both GP and GN, and a stage leaves saturation near the rail without a switch in the model.

============== ==========================================================================================
Block          Model
============== ==========================================================================================
input pairs    Each pair splits its tail between its two gates and its tail switch as
               ``exp(v/slope)`` weights, and the switch's share goes half to each side. The NMOS pair's
               INN side takes its current from the fold into GP, and the summing mirror takes the NMOS
               pair's IN side and the PMOS pair's difference from GN.
folds          ``fold_top tanh((VDD - GP)/v_top)`` into GP, less the NMOS pair's share. Out of GN the
               summing side carries ``fold_bottom tanh(GN/v_bottom)`` less the pairs' signal, cut off
               smoothly at zero through a softplus of width ``clip``.
rest loads     ``i_load tanh(g (V - rest)/i_load)`` from GP and from GN, since the long rest-load devices
               saturate a few tenths of a volt from rest.
floating       A PMOS and an NMOS from GP to GN, with their gates at fixed levels (``on_float_p`` below
control        VDD and ``on_float_n``).
comparators    ``cmp_push``: a PMOS on GP and an NMOS on GN into VGP, with a PMOS diode and its source
               resistor to VDD. ``cmp_pull`` is the mirror image into VGN. The Miller capacitors run from
               VGP to GN and from VGN to GP.
stages         The drive stage's PMOS and NMOS on VGP and VGN, and the loop stage's under their source
               resistors.
passives       Rc (``r_comp``) from OUT1 to OUT, the node capacitances to VSS, ``c_float`` from GP to GN,
               ``c_in`` at IN, IBIAS into ``r_ibias``, and ``i_quiescent`` from VDD to VSS. Near VDD
               GP gains ``c_fold_top`` through a logistic step at ``edge_top``, because the top cascode
               leaves saturation and hands GP its fold node, and GN gains ``c_fold_bottom`` near VSS.
============== ==========================================================================================

A few values are not fitted. The floating devices use neither ``theta``, ``clm`` nor ``vsat``, because the sweeps that fit them hold one of their ends at rest and cannot tell those effects apart. ``clip`` is kept above 20 nA, because a sharper knee only slows the simulator. ``fold_top`` and ``fold_bottom`` are not fitted either, but set so that GP and GN rest exactly where the transistors rest, and ``i_quiescent`` is the measured supply current less the branches that the model already draws.

The fit
-------

The ``model`` bench (``scripts/model_bench.py``, a command bench that signoff runs once a corner) writes seven ngspice decks around the extracted leaves, fits the parameters with numpy (``scripts/fit.py``) and writes them to ``model.inc`` in its run folder. ngspice runs in signoff's HSPICE compatibility mode, in which every point of a DC sweep started again from gmin stepping and a sweep took minutes, so every sweep is a 200 us transient ramp.

=============== ============================================================================================ ===========================================================
Deck            Block simulation                                                                             Parameters
=============== ============================================================================================ ===========================================================
``rest``        every block, IN, OUT1 and OUT held at VDD/2                                                  rest levels of GP and GN, supply current, ``r_ibias``
``pairs``       bias, input stage and clamps with GP and GN held at rest, IN at 0.15 V, VDD/2 and            tails, ``slope``, ``switch``, ``clip``
                VDD-0.15 V, OUT1 swept over the whole range
``floating``    the same with the pairs balanced, GP swept with GN at rest, GN swept with GP at rest,        floating devices, ``v_top``, ``v_bottom``, rest loads
                and both swept as one node
``comparators`` each comparator device with its output held at 1.2 V and at 2.5 V from the rail it          ``k``, ``vt``, ``s``, ``theta``, ``clm`` and ``vsat`` of each
                pulls to and the other device off, then each diode with its output swept                     device and diode, and the diodes' resistors
``stages``      both stages with their outputs at VDD/2 and at 0.3 V and 0.1 V from the rail they pull to    the same for the drive and loop stages
``nodes``       every block, every node held and one driven by AC                                            node and coupling capacitances at 10 MHz, Rc
``rails``       every block, GP and GN tied and ramped towards each rail in 1 us and in 100 us               ``c_fold_top``, ``c_fold_bottom``, their edges and widths
=============== ============================================================================================ ===========================================================

Each device is fitted by least squares with the error taken relative to its own current, so that the microamperes at rest weigh as much as the milliamperes of a step. The fit starts from three thresholds and two velocity-saturation voltages and keeps the best, because both have local minima, and it searches ``k`` on a log scale from a square-law estimate.

The capacitances are read at 10 MHz and not lower, because the rest loads are 20 um channels whose far ends stop loading GP and GN within a few hundred nanoseconds. At tt GN reads 253 fF at 100 kHz and 147 fF at 10 MHz, and with the lower figure the model's GP and GN followed the transistors' to within about 20 ns through a full step, where with the 100 kHz figure they were about half as fast (attempt 4 below). The ``rails`` deck gives the capacitance of GP and GN together as the difference of the currents of the fast and the slow ramp over the fast ramp's rate. At tt it rises from about 290 fF at 2.2 V to 476 fF at 3.16 V, and from 310 fF at 1.2 V to 530 fF at 0.05 V.

Then the bench runs the transistors (the extracted leaves under the top netlist, exactly as the ``step`` bench, with the full step of ``bench/full_step.inc``) and the model on the same 600 pF full step, and prints ``settle_error_pct``, the larger of the two edges' relative differences in settling time between the model and the transistors. It also prints every fitted parameter as ``model_NAME``, the four settling times, and the model's overshoot on 20 mV mid-scale steps into 30 pF and 1 nF. A simulation that fails, a figure that is not printed or a file that cannot be read stops the bench with a non-zero exit.

Agreement
---------

The row ``model_settling`` asks for at most 15 % on both edges at every corner, and it is not met. The table gives the figures of the release run (``signoff run signoff/rakline.toml --release`` on 2026-12-24 at commit b3e2981), with times in us, on the extracted leaves.

======= ================= =========== ========== ================= =========== ========== ================
Corner  Transistors, rise Model, rise Rise error Transistors, fall Model, fall Fall error settle_error_pct
======= ================= =========== ========== ================= =========== ========== ================
tt      1.94              0.74        61.6 %     2.39              2.89        21.0 %     61.6 % (missed)
ss_cold 1.78              0.74        58.6 %     0.70              2.25        221.9 %    221.9 % (missed)
ss_hot  4.47              3.50        21.7 %     4.65              5.02        8.1 %      21.7 % (missed)
ff_cold 3.50              3.94        12.5 %     3.31              3.58        8.1 %      12.5 %
ff_hot  3.34              1.68        49.6 %     4.18              3.72        10.9 %     49.6 % (missed)
======= ================= =========== ========== ================= =========== ========== ================

Settling to 5 mV is a sensitive figure for this buffer. The transistors stop slewing abruptly some 4 to 15 mV short of the target and then creep in along Reff·CL with a time constant near 1.4 us at tt, so a stop point 15 mV further out adds about a microsecond. The model's internal nodes follow the transistors closely (the datasheet's 600 pF plot shows OUT), and the misses come from that stop point. The falling edge at ss_cold settles in 0.70 us on the transistors, because it stops inside the band, which makes the relative figure there the largest.

The attempts, each run with ``signoff sim signoff/rakline.toml model`` on the extracted leaves on 2026-12-24. Each keeps the change of the one before, and each figure is the larger edge error. Where only tt is given, the other corners were not run.

== ================================================================== =============== ==============================================================
#  Change                                                             tt, rise / fall settle_error_pct
== ================================================================== =============== ==============================================================
1  two nodes, capacitances at 100 kHz, linear rest loads              2.67 / 2.55 us  38.1 at tt
2  rest loads as saturating conductances                              2.07 / 1.95 us  18.4 at tt
3  the cascodes' headroom limits the fold sources, not the pairs      2.68 / 0.80 us  66.7 at tt
4  capacitances at 10 MHz                                             2.89 / 2.60 us  49.1 at tt
5  mobility term ``theta`` for every fitted device                    3.39 / 2.03 us  75.1 at tt
6  stages fitted at two drain levels                                  3.64 / 0.76 us  87.9 at tt
7  comparator devices fitted at two output levels                     3.49 / 1.18 us  80.5 at tt
8  channel-length modulation ``clm``                                  2.87 / 2.81 us  48.1 tt, 641.8 ss_cold, 16.1 ss_hot, 81.0 ff_cold, 55.4 ff_hot
9  thresholds fitted from four starting values                        2.96 / 0.71 us  70.3 tt, 166.1 ss_cold, 16.7 ss_hot, 81.7 ff_cold, 55.1 ff_hot
10 velocity saturation ``vsat``                                       3.31 / 3.04 us  71.1 at tt
11 stages fitted at a third drain level, 0.1 V from the rail          2.88 / 0.88 us  62.9 tt, 410.5 ss_cold, 10.4 ss_hot, 7.4 ff_cold, 26.3 ff_hot
12 headroom and rest loads fitted to three sweeps at once             2.94 / 1.44 us  51.8 tt, 412.5 ss_cold, 11.5 ss_hot, 7.5 ff_cold, 4.6 ff_hot
13 the fold nodes' capacitance near the rails                         0.74 / 0.72 us  69.7 tt, 168.1 ss_cold, 21.7 ss_hot, 6.7 ff_cold, 11.7 ff_hot
14 device fits from six starts, ``k`` on a log scale (the model kept) 0.74 / 2.89 us  61.6 tt, 221.9 ss_cold, 21.7 ss_hot, 12.5 ff_cold, 49.6 ff_hot
== ================================================================== =============== ==============================================================

The transistors settled in 1.94 us (rise) and 2.39 us (fall) at tt in every attempt, in 1.78 and 0.70 us at ss_cold, 4.47 and 4.65 us at ss_hot, 3.50 and 3.31 us at ff_cold, and 3.34 and 4.18 us at ff_hot. In attempt 8 the drive PMOS fit at ss_cold had run to a threshold of 4.7 V, so the model hardly slewed, which the later starting values cured.

Attempt 2 came closest at tt, but its GP and GN rose at half the transistors' speed and its figure came from errors that cancelled. From attempt 4 on, the model's GP, GN, VGP, VGN and OUT1 follow the transistors' through the whole step. In attempt 11, measured from the instant OUT1 crosses IN on the rising edge at tt, the two outputs agree within 12 mV for the first 200 ns and part only in the last 50 mV of travel. In attempt 10, the push comparator's VGP, solved from the fitted devices at the transistors' own GP and GN, agreed with the transistors' VGP within 15 mV at ten instants of that edge. The figures still swing widely from one attempt to the next, because a change of a few millivolts in where the output stops decides whether it still has to creep along Reff·CL for a microsecond. We kept attempt 14 because its device fits are the most faithful (it recovers a known device exactly, where the earlier fits could stop in a local minimum), not because its figure is the best, which was attempt 13's at ss_cold and attempt 12's at the other corners.

What is left inside the model is the last 20 to 30 ns of the turn-round. Once OUT1 has crossed IN, the model's GP and GN fall back from the rail about 25 ns sooner than the transistors', and the measured capacitance near the rail (attempt 13) closed only part of that gap.

Small steps
-----------

The bench also runs the model on the first three lines of the ``small`` bench (20 mV steps at mid-scale) into 30 pF and 1 nF, at every corner. The table sets the model beside the transistors of the ``small`` bench of the same release run, at tt and ff_cold. The overshoots are the figures that the two benches print. The 10 % to 90 % rise and the time to stay within 1 mV were read from the same waveforms with a short numpy script outside the repository, and the plot below is ``make plots`` from that run. This is a record for the reader and not a row.

======= ====== ============ ======================= ======================= ======================= =======================
Corner  Load   Edge         Overshoot, transistors  Overshoot, model        10-90 %, transistors    10-90 %, model
======= ====== ============ ======================= ======================= ======================= =======================
tt      30 pF  rising       0.08 %                  0.01 %                  39 ns                   115 ns
tt      30 pF  falling      0.01 %                  0.00 %                  126 ns                  119 ns
tt      1 nF   rising       0.31 %                  0.34 %                  4.53 us                 4.65 us
tt      1 nF   falling      0.29 %                  0.28 %                  4.49 us                 4.49 us
ff_cold 30 pF  rising       0.00 %                  0.00 %                  27 ns                   102 ns
ff_cold 30 pF  falling      0.01 %                  0.00 %                  48 ns                   109 ns
ff_cold 1 nF   rising       0.17 %                  0.23 %                  3.95 us                 4.22 us
ff_cold 1 nF   falling      0.17 %                  0.24 %                  3.90 us                 4.23 us
======= ====== ============ ======================= ======================= ======================= =======================

Within 1 mV, the transistors took 0.16 and 0.33 us at tt and 30 pF (rising, falling) and the model 0.24 and 0.25 us. At 1 nF they took 6.06 and 5.94 us and the model 6.19 and 5.90 us, and at ff_cold 5.31 and 5.23 us against 5.70 and 5.63 us.

.. image:: plots/model_small.png

At 1 nF the model can be trusted to a few percent, because the step is a slew-free linear tail along Reff·CL, and Rc, the stages and the comparators' small-signal gain are what the fit measures. At 30 pF its edge is two to four times slower than the transistors' over the first 20 mV, though it is inside 1 mV about as soon, and neither overshoots at mid-scale. The model's capacitances are single numbers and its loop is not fitted to the transistors' loop gain, so it must not be used to judge the buffer's stability. The open ``phase_margin`` and ``overshoot_rails`` rows are the transistors' and were not run on the model.

The planted fault
-----------------

The fault ``drive_stage_short`` draws the drive stage with five units instead of six. We applied its patch to a copy of the tree at the commit of the release run and ran ``signoff sim signoff/rakline.toml model --corner tt`` there. The fitted drive stage shrinks by five sixths, and its threshold and velocity saturation stay where they were, so a model fitted on such a layout shows the fault.

========================= =============== ===============
Parameter at tt           Six units       Five units
========================= =============== ===============
``k_drive_p``             3.97 mA/V²      3.30 mA/V²
``k_drive_n``             5.73 mA/V²      4.76 mA/V²
``vt_drive_p``            0.925 V         0.925 V
``vsat_drive_n``          0.198 V         0.202 V
========================= =============== ===============

Running the model
-----------------

``make build/model/rakline.osdi`` compiles the model. A netlist loads it with ``pre_osdi build/model/rakline.osdi`` in its control block and instantiates it as an N element, for example::

    .include build/signoff/rakline/spec/model/tt/model.inc
    ndut vdd 0 ib in out rakline_model

``make triangle`` is such a run (``model/triangle.sp``).
