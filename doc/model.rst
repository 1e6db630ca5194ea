Rakline behavioural model
=========================

``model/rakline.va`` is a Verilog-A model of the buffer for OpenVAF, with the buffer's own pins (VDD VSS IBIAS IN OUT). A source-driver team can put a thousand of them on a panel netlist where the transistors would be far too slow. It follows the blocks of the buffer node for node from the input pairs to the output, and its parameters are fitted from block simulations of the extracted leaves at the corner in question, apart from the few named below. The model is continuous in time, because OpenVAF here compiles ``cross``, ``timer``, ``transition``, ``idtmod`` and ``absdelay`` but runs them wrong, so the comparators are plain device equations and not events.

How it works
------------

The model keeps the circuit's own internal nodes: GP and GN with the floating control between them, the gate lines VGP and VGN, and OUT1. Four more nodes (SDP, SDN, SLP, SLN) are the sources of the comparator diodes and of the loop stage, under their resistors. Every transistor of the signal path is one drain-current equation,

``I = k (F(f) - F(f - Vds,eff)) (1 + clm |Vds|) / (1 + theta Vov)``, with ``F(v) = (s ln(1 + exp(v/s)))² / 2`` and ``f = forward + eta |Vds|``,

where ``forward`` is the gate overdrive seen from the source, ``eta`` lowers the threshold with the drain voltage as drain-induced barrier lowering does, and ``Vov`` is the smoothed value of ``f``. ``Vds,eff`` is Vds limited smoothly to the saturation voltage ``Vov vsat / (Vov + vsat) + s`` as ``Vds / (1 + (|Vds| / Vdsat)^knee)^(1/knee)``, where velocity saturation shortens ``Vdsat`` and ``knee`` sets how sharply the channel saturates. The same expression covers weak inversion, saturation, triode and a reversed device, so a comparator's current follows the swing of both GP and GN, and a stage leaves saturation near the rail without a switch in the model.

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
Cf             ``c_feedback`` times the slope of OUT1, drawn out of GN, which is what Cf's current into
               ``ba`` becomes after the summing mirror. Cf's own load on OUT1 is part of ``c_out1``.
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

The ``model`` bench (``scripts/model_bench.py``, a command bench that signoff runs once a corner) writes nine ngspice decks around the extracted leaves, fits the parameters with numpy (``scripts/fit.py``) and writes them to ``model.inc`` in its run folder. ngspice runs in signoff's HSPICE compatibility mode, in which every point of a DC sweep started again from gmin stepping and a sweep took minutes, so every sweep is a 200 us transient ramp.

=============== ============================================================================================ ===========================================================
Deck            Block simulation                                                                             Parameters
=============== ============================================================================================ ===========================================================
``rest``        every block, IN, OUT1 and OUT held at VDD/2                                                  rest levels of GP and GN, supply current, ``r_ibias``
``pairs``       bias, input stage and clamps with GP and GN held at rest, IN at 0.15 V, VDD/2 and            tails, ``slope``, ``switch``, ``clip``
                VDD-0.15 V, OUT1 swept over the whole range
``floating``    the same with the pairs balanced, GP swept with GN at rest, GN swept with GP at rest,        floating devices, ``v_top``, ``v_bottom``, rest loads
                and both swept as one node
``floors``      the same with IN 0.15 V from a rail and OUT1 0.2 V beyond it, GP and GN left free            ``v_top`` and ``v_bottom`` again (see below)
``comparators`` each comparator device with its output held at 1.2 V and at 2.5 V from the rail it           every parameter of each device and diode, and the diodes'
                pulls to and the other device off, then each diode with its output swept                     resistors
``turn_off``    each comparator with its output free, the node that returns after a step (GP for the         the threshold of the device on that node (see below)
                pull comparator, GN for the push comparator) swept 0.4 V either side of rest
``stages``      both stages with their outputs at VDD/2 and at 0.3 V and 0.1 V from the rail they pull to,   every parameter of the drive and loop stages' devices
                then with each gate held 1.0, 1.25, 1.5, 2.0 and 2.5 V and VDD from its rail and the
                output swept over the whole range
``nodes``       every block, every node held and one driven by AC, then IN and OUT1                          node and coupling capacitances at 10 MHz, Rc,
                driven together                                                                              ``c_feedback``
``rails``       every block, GP and GN tied and ramped towards each rail in 1 us and in 100 us               ``c_fold_top``, ``c_fold_bottom``, their edges and widths
=============== ============================================================================================ ===========================================================

Each device is fitted by least squares with the error taken relative to its own current, so that the microamperes at rest weigh as much as the milliamperes of a step. The fit starts from three thresholds, two velocity-saturation voltages and two knees and keeps the best, because all three have local minima, and it searches ``k`` on a log scale from a square-law estimate. The output sweeps of the stages are needed for the knee. With the three drain levels alone, the fit at ss_cold put the drive NMOS's saturation voltage at 0.25 V and made up for it with a channel-length modulation of 0.73 per volt, so with 2.0 to 2.25 V on its gate its current was 9 to 18 % low from 0.5 to 1.0 V of drain and 36 to 51 % high at 2.8 V. With ``eta`` and a fitted knee the same device is within 6 % over the whole sweep, and ``clm`` falls to almost nothing.

The capacitances are read at 10 MHz and not lower, because the rest loads are 20 um channels whose far ends stop loading GP and GN within a few hundred nanoseconds. At tt GN reads 253 fF at 100 kHz and 147 fF at 10 MHz, and with the lower figure the model's GP and GN followed the transistors' to within about 20 ns through a full step, where with the 100 kHz figure they were about half as fast (attempt 4 below). ``c_feedback`` is read in a copy that drives IN together with OUT1, so that the pairs' currents, which follow the difference of the two, stay where they are and what reaches GN is Cf's current through the summing mirror with the pairs' own capacitive coupling. It reads 66 to 80 fF over the corners, 73 fF at tt. The ``rails`` deck gives the capacitance of GP and GN together as the difference of the currents of the fast and the slow ramp over the fast ramp's rate. At tt it rises from about 290 fF at 2.2 V to 476 fF at 3.16 V, and from 310 fF at 1.2 V to 530 fF at 0.05 V.

Two more steps set the front end's large-signal state. While the output slews, one input pair is driven hard and GP and GN sit at a floor near one rail, set by the cascodes' headroom against the pair's whole tail. The headroom sweeps of the ``floating`` deck hold the pairs balanced, and with them alone the model's floors at tt lay 63 to 67 mV deeper near VSS and 10 to 19 mV closer to VDD than the transistors'. The ``floors`` deck measures the transistors' floors, and the bench then solves the model's own front-end equations for its floor and moves ``v_bottom`` and ``v_top`` until GN's floor near VSS and GP's near VDD land on the transistors'. Then each comparator's turn-off edge is set from the ``turn_off`` deck. The edge is the level of the returning node at which the gate line crosses the stages' fitted threshold (VGN at ``vt_drive_n``, VGP at VDD less ``vt_drive_p``). The device fits leave it 3 to 8 mV off, and the bench moves the threshold of the device on the returning node until the model's edge is within 0.01 mV of the transistors'. The bench prints the floors and both edges, before and after.

Then the bench runs the transistors (the extracted leaves under the top netlist, exactly as the ``step`` bench, with the full step of ``bench/full_step.inc``) and the model on the same 600 pF full step, and prints ``settle_error_pct``, the larger of the two edges' relative differences in settling time between the model and the transistors. It also prints every fitted parameter as ``model_NAME``, then for both edges of the model and of the transistors where the edge stops (``stop``, from the edge), how far short of its final value (``short``, negative past it), that short's margin to the 5 mV band and the time constant ``tau`` of the tail after it, then the four settling times, and the model's overshoot on 20 mV mid-scale steps into 30 pF and 1 nF. The stop and the tail are measured as in the ``step`` bench (Rakline design note, section Where the full step stops). A simulation that fails, a figure that is not printed or a file that cannot be read stops the bench with a non-zero exit.

Agreement
---------

The row ``model_settling`` asks for at most 15 % on both edges at every corner, and it is not met. The datasheet's last table (section Settling, bias lines and DC load) gives the figures of the release run, ``signoff run signoff/rakline.toml --release`` on 2026-12-25 at commit 9883b27, on the extracted leaves: for each edge of the model and of the transistors where it stops, how far short of its final value (negative past it), the time constant of its tail and its settling time to 5 mV, and the error at each corner, the larger of the two edges' relative differences in settling time.

The model agrees within 15 % at tt (14.7 %) and ss_cold (12.5 %). There both edges of the transistors end 17 to 46 mV past their level and those of the model 22 to 32 mV past, and both settle as that overshoot decays. It agrees at ff_hot too (9.4 %), where the transistors' rise stops 5.6 mV short and the model's 9.9 mV short, and both falls stop 23.9 mV short. It misses at ss_hot (217.0 %) and ff_cold (257.9 %), on the edges that end within a few millivolts of the band. At ss_hot the transistors' edges stop 12.4 and 10.8 mV short and settle in 1.65 and 1.13 us, while the model's stop 4.1 and 35.2 mV short. At ff_cold the transistors' fall ends 1.1 mV past its level and settles in 0.64 us, while the model's ends 17.7 mV past and settles in 2.29 us. The release run at commit 13d4a15, on the same circuit and model, read 132.0 % at ff_hot, with the transistors' figures the same to the last digit and the model's rise ending 7.0 mV past its level. ``signoff sim signoff/rakline.toml model --corner ff_hot`` at commit 9883b27, on a fresh build, gave 9.4 % again. What moved that fit was not found. The two runs' fits at tt differ too, in the last digits and in a few parameters that sit near zero (``theta_pull_n`` 5.1e-9 against 2.9e-10), with the same 14.7 %.

Settling to 5 mV is a sensitive figure for this buffer. Each edge stops abruptly, short of its level or past it, and then closes in along Reff·CL, so the settling time is close to t_stop + tau ln(short / 5 mV) when the short is well outside the band. Near the band each millivolt of short costs a large share of the settling time, and an edge that ends inside the band settles at its stop. The model must therefore put each edge within a few millivolts of the transistors' wherever the transistors' edge ends near the band.

The figure is sensitive enough that the arithmetic of the fit decided it. The first release run, at commit c105a11 in a shell that set OpenBLAS's CPU type, read 47.6 % at tt and 39.7 % at ff_hot, and ``.ci/run`` on a later commit with the same model code, in an empty environment, read 28.4 % and 10.1 %. The block simulations were identical to the last digit, but OpenBLAS rounded the fit's sums differently, and the headroom fit at ff_hot landed in another of its near-equal minima (``g_gp`` of 0.42 against 0.87 uS). The fit now forms its sums and solves its steps with numpy's own loops, so it gives the same parameters in either environment.

Where the ss_cold fall stops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third cut's model (attempt 14 below) stopped 17.4 mV short on the ss_cold fall and the transistors 0.9 mV past their final value, in ``signoff sim signoff/rakline.toml model --corner ss_cold`` at commit aa44398, whose two step decks we ran again from the same run folder with the internal nodes saved. Fitting the pull comparator's edge alone had moved the model's short by only about 0.27 mV per millivolt of edge, so most of the error had another cause, and we looked for it in the two runs' node voltages.

At the instant each edge stops, the comparators were turning round at the same point: VGN was at 1.106 V in the transistors and 1.109 V in the model, GP at 1.53 and 1.55 V, and OUT1 about 0.1 V below OUT in both. Aligned on the instant at which OUT1 crosses IN, the model's GP passed 0.5, 1.0 and 1.5 V and its VGN passed 1.5 and 1.0 V 6 to 20 ns after the transistors'. What differed was the output current over the 300 ns before the stop. Driven with the transistors' own VGN and OUT, the model's drive NMOS carried 13 to 18 % less than the transistors' drive stage (the current into the load and Rc, from the transistors' waveforms) while OUT fell from 1.0 V to 0.45 V with 2.1 to 2.2 V on VGN. That region lies between the stage fit's drain levels of 0.3 V and VDD/2, where the equation had no knee to follow (see The fit). The model's output therefore arrived later and stopped 20 mV higher, where its GP settled about 30 mV lower than the transistors' and left VGN parked at 0.89 V instead of falling through the drive's threshold, so the output crept down over the next microseconds.

With drain-induced lowering, a fitted knee and the output sweeps (attempt 15), the model's drive NMOS follows the transistors' within 2.5 % along the same 400 ns, and the charge of those 400 ns differs by the equivalent of 8.2 mV at 600 pF on the fall and 6.5 mV on the rise. The ss_cold fall then ran 11 mV past its final value. The second cause was the front end's floor. While the output slews, the model's GP and GN sat 44 to 50 mV lower than the transistors' at tt as OUT1 crossed IN, so they had further to climb and the pull comparator turned round 14 to 18 ns later. Fitting the floors (attempt 16) put GP and GN within 5 mV of the transistors' at the crossing at ss_cold, and the tt edges came within 3.3 mV (rise) and 3.1 mV (fall) of the transistors' shorts. At ss_cold, however, the model's GP then climbed from 0.5 to 1.5 V in 176 ns against the transistors' 188 ns, and at tt in 166 ns against 153 ns, so its turn-round was 9 ns early at ss_cold and 2 to 5 ns late at tt. The climb is set by a net current of one to three microamperes, the difference of the fold source, the summing mirror and the driven pair, into the capacitance of GP and GN near a rail. An exploratory block run outside the bench shows its error directly. With GP and GN tied and held, IN at 0.15 V and OUT1 10 to 100 mV below it (the state just after OUT1 crosses IN on a fall), the model's front-end equations drive 16 to 23 % more current into the tied node than the transistors at 0.2 V, at both tt and ss_cold, and at 0.7 to 0.9 V from 12 % less (tt) to 17 % more (ss_cold). The tanh headroom and the pairs' fixed split cannot follow that shape, and no deck of the bench fits it yet, so that is where the remaining error lies and where the next attempt must start.

Where the ss_hot fall stops
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot the model misses on the fall. ``signoff sim signoff/rakline.toml model --corner ss_hot`` at commit a63cabc, on the circuit and model of the release run at 9883b27, gave 217.0 %: the transistors' fall stops 10.8 mV short and settles in 1.13 us, the model's stops 35.2 mV short and settles in 3.58 us. The figures below come from that run folder and from the run folders of attempts 20 to 24, whose decks we ran again with exploratory decks of our own outside the bench (they are not in the repository), all on the extracted leaves.

Aligned on OUT, the model's GP sat 18 mV above the transistors' on the floor (OUT at 1.2 V) and 68 mV above with OUT at 0.5 V, so its pull comparator turned round earlier and its fall stopped higher. With GP and GN held together near VSS, IN at 0.15 V and OUT1 swept across it, the model's front end drove 0.50 uA (26 %) more into them than the transistors at 0.2 V with OUT1 50 mV below IN, while on the floor curve (OUT1 0.2 V above IN) it was within 10 %. The floor fit had widened ``v_bottom`` from 208 to 266 mV to land the floor, and the tanh headroom then passes too much of the pair's swing near VSS. Fitting the headroom to that whole map (attempt 20 below) brought it within 56 nA rms, and in the step the model's GP within 3 mV of the transistors' on the floor, but still 47 mV above with OUT at 0.3 V.

To find the rest, the transistors' blocks and the model were each driven open loop with the transistors' own IN, OUT1, OUT, VGP and VGN from the step, GP and GN left free. The transistors' replay follows their step within 1 mV. The model of attempt 20 climbs from the floor 7 % faster, with VGN held or Cf taken out alike, although along that path its static current is within 56 nA of the transistors' and below it, and its capacitance of GP and GN near VSS is within 3 % of the rails deck's. With OUT1 stepped from 0.15 V above to 0.05 V below IN and held, the transistors' GP answers about 7 ns later than the model's and then climbs at the same rate (VGN held and Cf taken out in both). The lag is the pairs': with OUT1 alone driven at rest, the current into GP and GN lags the pairs' transconductance by 6.2 to 8.9 ns over the corners at 1 MHz (the quadrature part with Cf's taken out), and after a 10 mV step of OUT1 it settles with a time constant of 6.8 to 10.9 ns. The model's pairs answer at once. Two smaller couplings were measured as well. Cf's current reaches GN less than the summing mirror's headroom passes: with OUT1 ramped at 1 V/us and the PMOS pair switched, 38 % of its rest value reaches GN at 0.2 V, 67 % at 0.3 V and 87 % at 0.4 V (ss_hot). And the pull comparator's PMOS, in triode while the output slews, couples GP to VGN by a further 9.4 fF (AC at 10 MHz with VGN held at VDD-0.8 V, ss_hot).

With the map fit, both couplings and the pairs' lag (attempt 23), the ss_hot fall stops 10.9 mV short against the transistors' 10.8 mV and settles in 1.17 us against 1.13 us, and tt and ss_cold agree within 10.1 and 13.6 %. The rise at ss_hot still stops 3.4 mV short against the transistors' 12.4 mV (39.5 %), and at ff_hot and ff_cold the model's edges now run 8 to 33 mV further than the transistors' (87.8 and 331.9 %). There the map-fitted front end drives 6 to 12 % less current into GP and GN than the transistors along the climb from 0.6 V up after OUT1 crosses IN (1.76 against 1.89 uA at 0.7 V at ff_hot), an error that the missing lag had hidden. A rest load that levels off at its own current on each side of rest (attempt 24) fitted the map near VDD more closely (35 to 48 nA rms at the four corners that finished, against 34 to 212 nA) but did not cure the fast corners.

The attempts
~~~~~~~~~~~~

Each attempt was run with ``signoff sim signoff/rakline.toml model`` on the extracted leaves on 2026-12-24 and 2026-12-25 (attempts 15 to 17 at every corner on the tree that became commit 1a5f8d8, attempt 18 at tt on a tree that was not committed, the earlier ones as noted). Attempt 19 is the release run at commit 13d4a15, with ``signoff run``. Attempts 20 to 24 were run on 2026-12-26 at all five corners at once, with ``--corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, each on a working tree of commit a63cabc that was not committed. Where the tt column gives no times, the tt run did not finish. Each keeps the change of the one before, and each figure is the larger edge error. Where only tt is given, the other corners were not run.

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
14 device fits from six starts, ``k`` on a log scale                  0.74 / 2.89 us  61.6 tt, 221.9 ss_cold, 21.7 ss_hot, 12.5 ff_cold, 49.6 ff_hot
15 drain-induced lowering ``eta`` and a fitted ``knee`` for every     0.76 / 1.80 us  60.7 tt, 264.5 ss_cold, 17.0 ss_hot, 58.1 ff_cold, 51.0 ff_hot
   device, the stages also fitted on output sweeps at six gate drives
16 ``v_top`` and ``v_bottom`` set to the front end's floors during a  1.26 / 2.46 us  35.0 tt, 288.1 ss_cold, 10.7 ss_hot, 51.5 ff_cold, 36.9 ff_hot
   step, device fits also started from two knees
17 each comparator's turn-off edge set within 0.01 mV of the          1.23 / 2.38 us  36.7 tt, 281.2 ss_cold, 11.3 ss_hot, 52.4 ff_cold, 37.8 ff_hot
   transistors'
18 VRP as a node of its own (diode from VDD, sink, 47 fF read at      2.53 / 4.78 us  116.7 at tt, not kept
   100 kHz), GP's rest load as one conductance from GP to VRP
19 17 with ``c_feedback`` for Cf, on the circuit with Cf and longer   2.44 / 2.93 us  14.7 tt, 12.5 ss_cold, 217.0 ss_hot, 257.9 ff_cold, 132.0 ff_hot
   loop-stage resistors (the model kept)
20 19 with the folds' headroom split in two: the mirror's output      2.41 / 3.18 us  15.6 tt, 16.9 ss_cold, 142.0 ss_hot, 260.5 ff_cold,
   passes its input and Cf in proportion to tanh(GN/v_bottom), the                    22.4 ff_hot, not kept
   pair current at the fold node beneath GP or GN over a width of its
   own, and both widths of each side fitted to the current into GP
   and GN held together near its rail with OUT1 swept across IN, in
   place of the floors
21 20 with each comparator device on GP or GN coupling it to its      not finished    17.2 ss_cold; at the other four corners ngspice ran out of
   gate line in triode, read by AC near each rail                                     memory (five corners at once), not kept
22 21 with Cf's share at GN a logistic step in GN, read from fast     stopped         17.4 ss_cold; at tt, ss_hot, ff_cold and ff_hot the model's
   and slow ramps of OUT1 with the PMOS pair switched                                 step stopped with the time step too small, not kept
23 22 with the channels' coupling written as a charge, and each       2.57 / 3.47 us  10.1 tt, 13.6 ss_cold, 39.5 ss_hot, 331.9 ff_cold,
   pair's split lagged by ``tau_pair``, read at 1 MHz from the                        87.8 ff_hot, not kept
   current into GP and GN with OUT1 alone driven at rest
24 23 with each rest load levelling off at its own current above      2.60 / 3.42 us  9.2 tt, 14.5 ss_cold, 38.7 ss_hot, 127.9 ff_hot; at ff_cold
   and below rest                                                                     the model's step stopped, time step too small; not kept
== ================================================================== =============== ==============================================================

Attempts 1 to 18 ran on the third cut without Cf, whose transistors settled in 1.94 us (rise) and 2.39 us (fall) at tt in every attempt, in 1.78 and 0.70 us at ss_cold, 4.47 and 4.65 us at ss_hot, 3.50 and 3.31 us at ff_cold, and 3.34 and 4.18 us at ff_hot. In attempt 8 the drive PMOS fit at ss_cold had run to a threshold of 4.7 V, so the model hardly slewed, which the later starting values cured. For attempts 15 to 17 the bench printed where each edge stops, and the table below gives the short of each edge in mV (rise / fall), with the transistors' in the first line.

==================== ============ ============ ============ ============ ============
Run                  tt           ss_cold      ss_hot       ff_cold      ff_hot
==================== ============ ============ ============ ============ ============
transistors          13.8 / 18.6  11.8 / -0.2  53.1 / 65.1  55.2 / 48.0  37.2 / 79.2
attempt 15           4.9 / -3.9   3.7 / -11.0  34.5 / 66.3  91.4 / 12.4  15.4 / 34.5
attempt 16           10.5 / 21.7  3.8 / 23.1   40.5 / 94.8  87.2 / 14.4  20.0 / 51.3
attempt 17           10.3 / 20.7  3.5 / 22.5   40.0 / 93.2  87.1 / 14.1  19.7 / 50.1
==================== ============ ============ ============ ============ ============

Attempt 2 came closest at tt, but its GP and GN rose at half the transistors' speed and its figure came from errors that cancelled. From attempt 4 on, the model's GP, GN, VGP, VGN and OUT1 follow the transistors' through the whole step. Of attempts 14 to 17, attempt 16 is the best at tt, ss_hot and ff_hot and met the row at ss_hot, and attempt 14 is the best at ss_cold and ff_cold. The turn-off edges of attempt 17 hardly move the figures, as expected from the 0.27 mV per millivolt measured before, but each comparator now turns off within 0.01 mV of the transistors' edge at every corner, so the errors that remain lie in the drive of the output and the front end's climb, not in the comparators' static edges. We kept attempt 17 because its parts each match a block run of the transistors, not because its figure is the best, and attempt 19 adds to it only what the circuit gained. On the circuit with Cf the transistors settle in 2.86 and 3.18 us at tt, 3.29 and 3.95 us at ss_cold, 1.65 and 1.13 us at ss_hot, 3.47 and 0.64 us at ff_cold, and 0.86 and 2.67 us at ff_hot. The short errors that remain change sign from corner to corner (the model stops further from its final value on the ff_cold rise and the ss_cold fall, and nearer to it on the ff_cold fall and both ff_hot edges), so no single scale on the front end's currents removes them. None of attempts 20 to 24 was kept: attempts 20, 23 and 24 each lose ff_hot, where the kept model agrees (9.4 %), and 20 and 23 make ff_cold worse than 257.9 %, while 21 and 22 did not finish at four corners. The model keeps attempt 19, and it misses the row at ss_hot and at ff_cold. Attempt 23 mends the ss_hot fall at its cause, and the next attempt should start from it and from the front end's current along the climb at the fast corners.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

The model holds every bias line at its rest level. In the transistors the full step kicks VRP, the gate line of GP's rest load, by 0.47 to 1.06 V and VFN and VRN by up to 0.31 V, and while they recover OUT1-IN drifts by 0.4 to 3.4 mV (datasheet, section Settling, bias lines and DC load). VRN and VFN are back within a few millivolts 0.3 us after the edge stops, but VRP takes several microseconds.

Attempt 18 gave VRP a node of its own: its diode from VDD and its sink fitted from a block run of ``bias`` with VRP swept, its capacitance read at 100 kHz (47 fF at tt), and GP's rest load refitted as one conductance from GP to VRP with VRP held. At tt the model's VRP then followed the transistors' kick (up to 3.06 V on the rise against 3.13 V, down to 2.03 V on the fall against 2.10 V), but after the fall it was back only to 2.163 V 0.8 us after the edge, where the transistors' was at 2.222 V, and the rest took several microseconds. GP's balance moved with it, and the fall stopped 138 mV short (``signoff sim signoff/rakline.toml model --corner tt`` on a working tree of commit fe6a068 that was not committed). The rest load is a 20 um channel whose gate charge spreads along its length, so one conductance and one capacitance do not recover like it. The attempt was not kept, and the model keeps its bias lines fixed until the load is modelled as a line of a few sections.

Small steps
-----------

The bench also runs the model on the first three lines of the ``small`` bench (20 mV steps at mid-scale) into 30 pF and 1 nF, at every corner. The table sets the model's overshoot, the worse of the two edges in percent of the step, beside the transistors' from the ``small`` bench of the same release run (commit 13d4a15). The plot below is ``make plots`` from that run. This is a record for the reader and not a row.

======= ====== ======================== ==================
Corner  Load   Overshoot, transistors   Overshoot, model
======= ====== ======================== ==================
tt      30 pF  0.31                     0.02
tt      1 nF   0.30                     0.24
ss_cold 30 pF  8.47                     0.00
ss_cold 1 nF   0.39                     0.42
ss_hot  30 pF  11.66                    3.42
ss_hot  1 nF   0.48                     0.41
ff_cold 30 pF  0.01                     0.00
ff_cold 1 nF   0.17                     0.12
ff_hot  30 pF  9.08                     7.17
ff_hot  1 nF   0.23                     0.14
======= ====== ======================== ==================

.. image:: plots/model_small.png

At 1 nF the model can be trusted to a few tenths of a percent, because the step is a slew-free linear tail along Reff·CL, and Rc, the stages and the comparators' small-signal gain are what the fit measures. At 30 pF it misses the overshoot at ss_cold, ss_hot and ff_hot, where the transistors ring a little and the model hardly does. The model's capacitances are single numbers and its loop is not fitted to the transistors' loop gain, so it must not be used to judge the buffer's stability or its overshoot into small loads. The open ``phase_margin`` and ``overshoot_rails`` rows are the transistors' and were not run on the model. The 10 to 90 % times that an earlier version of this note gave were read with a script outside the repository and were not read again for this model.

The planted fault
-----------------

The fault ``drive_stage_short`` draws the drive stage with three units instead of six. We applied its patch to a copy of the tree at the commit of the release run (13d4a15) and ran ``signoff sim signoff/rakline.toml model --corner tt`` there. The fitted drive stage shrinks by half, and its threshold, velocity saturation, ``eta`` and knee stay where they were, so a model fitted on such a layout shows the fault. The six-unit figures are those of the release run.

========================= =============== =================
Parameter at tt           Six units       Three units
========================= =============== =================
``k_drive_p``             4.62 mA/V²      2.28 mA/V²
``k_drive_n``             6.52 mA/V²      3.20 mA/V²
``vt_drive_p``            0.934 V         0.932 V
``vsat_drive_n``          1.026 V         1.033 V
``eta_drive_n``           0.0392          0.0387
``knee_drive_n``          2.265           2.274
========================= =============== =================

On that copy ``model_settling`` read 1.9 % at tt, against 14.7 % on the circuit itself. The weaker drive stage stops the transistors' edges 112.0 mV (rise) and 117.4 mV (fall) short and the model's 104.2 and 120.3 mV, where a few millivolts of difference cost little, which shows again that the row's conditioning decides it as much as the model does. An earlier version of the fault drew five units, but with the loop-stage resistors of 14 um a drive stage of five units still settles within 5 us at every corner (at most 4.79 us, in the fault check of ``signoff run`` on the tree that became commit 13d4a15), so it was no fault of the specification any more.

Running the model
-----------------

``make build/model/rakline.osdi`` compiles the model. A netlist loads it with ``pre_osdi build/model/rakline.osdi`` in its control block and instantiates it as an N element, for example::

    .include build/signoff/rakline/spec/model/tt/model.inc
    ndut vdd 0 ib in out rakline_model

``make triangle`` is such a run (``model/triangle.sp``).
