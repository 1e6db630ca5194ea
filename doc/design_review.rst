Rakline design review
=====================

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. The plan was fixed before the first cut. A second review of the plan later added two cases (S1 and S2), which we checked by simulating the first cut.

The first cut was then simulated at every corner and its AC runs were read. A second review, of the first cut and of a revised loop, added R11 to R18. The loop was then redesigned (the second cut), and the buffer was drawn.

The second cut was then simulated on its extracted leaves by a reviewer with no part in it, with runs of the benches in which only the loop stage or Rc was changed, and the revised plan by one more reviewer, who ran the loop at more load currents. Their findings are R19 to R33. The third cut answers them.

The last column says what has been run. For R1 to R18 a figure there comes from ``signoff run signoff/rakline.toml`` on 2026-12-24 on the second cut, and for R19 to R33 from the same command on the third cut (commit 681e148), in both cases with every leaf extracted from its layout, unless the entry says otherwise.

The third cut was then probed on copies with single changes, and a revised plan was reviewed by one more reviewer with no part in it and run on the third cut's schematics. Their findings are R34 to R47, taken from the design review of the plan (section Review of the third cut). For them a figure comes from ``signoff sim signoff/rakline.toml BENCH --corner C``, run on 2026-12-24 and 2026-12-25 at commit 9bf65e8 for the ``loop`` and ``step`` benches at all five corners, with every leaf extracted from its layout, or, where the entry says so, from the exploratory runs of the fourth-cut designs that the Rakline design failures note describes (section Fourth cut: Cf into the summing mirror). Those runs are not ``signoff`` runs, and none of their designs was drawn.

A full-scale fall into 30 pF that landed low in the range was later found to end in a cycle (R48). Cf from INN into ``ba`` was then added to the drawn design, and that revision was reviewed by one more reviewer with no part in it, who read the specification and the revised plan and ran the revision on the extracted layout. Its findings are R49 and R50, and it found no fault in the ``loop`` bench at 3, 30 and 300 uA at ss_cold and ff_cold, in the 20 mV steps at every corner, in the 600 pF step at ss_hot and ss_cold, or in power-up at ff_cold. For R48 to R50 a figure comes from the release runs at commit 13d4a15 or from the crossing runs in the Rakline crossing runs note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Comparators that mirror the fold devices see a rest balance that moves with the input level, because a cut-off pair removes half its tail from each fold. At 0.15 V and VDD-0.15 V the compared currents stand at 0.6:1 and 1.67:1, so the dead zone or the rest error reaches tens of mV.
     - serious
     - Comparators sit on GP and GN, behind the folded cascode's gain. Tail switches at VBNC and VBPC steer a cut-off pair's tail through its own fold nodes.
     - ``static`` at nine levels, ``idle`` at three levels
     - Run. Static error at most 3.90 mV at 600 pF and 3.27 mV at 30 pF over the nine levels, except one line at ss_cold and 30 pF that ends in a large-signal cycle (see R11). Held-line current 16.1 to 19.1 uA at every corner.
   * - R2
     - The summing branches had no defined current, so the comparator rest current followed mismatch or the supply.
     - serious
     - A floating class-AB control between GP and GN, biased by VFN and VFP from translinear stacks in ``bias``.
     - ``idle`` at every corner, ``offset_iq``
     - Run. Held-line current 16.1 to 19.1 uA over the corners, and 15.6 to 19.5 uA over the 30 mismatch samples after 100 mV steps into 30 pF and 300 mV steps into 600 pF (extracted leaves, release run at commit 9883b27). On the schematic one sample draws 20.6 uA, so ``offset_iq`` is missed there and listed (R51).
   * - R3
     - A comparator that mirrors a 1.25 uA branch takes 0.5 to 1.7 us to swing the output gates.
     - serious
     - GP and GN swing by volts during a transient, so the replica current grows.
     - ``comparator`` bench, VGN and VGP in ``step``
     - Run. Each comparator now drives a diode that the output stages mirror, and delivers hundreds of microamperes in a full step (slew at least 3.79 V/us at ss_hot). The closed-loop ``comparator_edge`` reads 232 to 6657 ns, because the gate carries the settling tail after OUT1 reaches IN (see R18).
   * - R4
     - Skew and replica mismatch reach the input through the same factor, so a skew large enough for mismatch makes an 8 to 16 mV dead zone.
     - serious
     - Behind the folded cascode both are divided by its gain. The Miller capacitor of the first cut removes the dead zone altogether.
     - ``static`` at the range ends, ``offset``
     - Run. ``offset`` sigma 2.79 mV over the 30 samples, and no sample turns an output stage on at rest.
   * - R5
     - No Rc and N met both the 30 pF overshoot and the 600 pF tail with a current-mirror comparator.
     - serious
     - gmc includes the folded cascode's gain, Rc = 3.3 kohm and N = 6 to start.
     - ``small`` at 30 pF, ``step`` at 600 pF
     - Run. The second cut uses Rc = 15 kohm with N = 6. The 600 pF step settles in at most 4.76 us (ss_hot). The 30 pF overshoot misses 15 % at ss_cold (17.2 %) and ff_cold (19.2 %), listed in ``signoff/pending``.
   * - R6
     - The damping target, the worst corner and the Rc spread were wrong.
     - moderate
     - Design for ζ of at least 0.55 at ff_hot with low Rc, and use the temperature-inclusive spread.
     - crossing runs outside CI
     - Run once outside CI with ``make crossings``, recorded in the Rakline crossing runs note.
   * - R7
     - A late reference current could leave VGN and VGP floating and turn both stages on.
     - serious
     - Clamps hold VGN at VSS and VGP at VDD until the bias mirror carries current. Without the reference GP and GN float to levels that turn both comparators on, so GP, GN, VFP and VFN are clamped too.
     - ``powerup`` bench, rows ``powerup_iq`` and ``powerup_settle``
     - Run at the five corners in CI. Without the reference the supply draws at most 0.033 uA, and the step after power-up settles in 2.79 to 4.77 us.
   * - R8
     - Stability near the rails was never shown.
     - moderate
     - 20 mV steps at 0.25 V and VDD-0.25 V at 30 pF.
     - ``small`` rail steps, row ``overshoot_rails``
     - Run. ``overshoot_rails`` is met at ss_hot (4.4 %) and ff_hot (11.4 %) and missed at tt (18.6 %), ss_cold (29.0 %) and ff_cold (33.5 %). Listed in ``signoff/pending``.
   * - R9
     - The offset budget left a 30-sample sigma near the limit.
     - moderate
     - Aim at 3.0 mV.
     - ``offset``
     - Run. Sigma 2.79 mV against 4 mV.
   * - R10
     - Kind models judges no layout.
     - moderate
     - A second configuration of kind analog for the drawn core.
     - ``signoff run`` on the core's configuration
     - Run in CI. ``signoff run signoff/rakline_core.toml``: DRC, LVS and extraction pass on the whole buffer, the planted layout fault is caught by LVS, and ``core_settle`` is 2.68 to 4.71 us.
   * - S1
     - GP and GN are a second high-impedance node ahead of the output stages, so the loop has more poles than the second-order damping estimate counts, and a 20 mV step at 30 pF rings or limit-cycles.
     - serious
     - The plain plan limit-cycled at every load. A Miller capacitor across each comparator cured 600 pF and 1 nF, but 30 pF still limit-cycles: the comparator's Miller stage keeps a pole near 3 MHz, below the Rc zero at 9 to 12 MHz.
     - ``small``, ``static``, ``offset`` and ``idle`` at 30 pF
     - Fixed by the second cut (R11). Every 30 pF row now gives a settled figure.
   * - S2
     - A sustained oscillation could pass every row, because the held-line ripple had no row, and the overshoot took its final value at one instant.
     - moderate
     - Rows of our own for held-line ripple (``hold_ripple``, at most 2 mV) and supply current (``hold_iq``, at most 20 uA) at 30 pF and 1 nF, at every corner, each level reached by a full step. ``small`` takes its final value as the mean of the last microsecond.
     - ``idle`` at 30 pF and 1 nF, ``small``
     - Run. Held-line ripple at most 0.29 mV at every corner and both loads.
   * - R11
     - Two high-impedance nodes ahead of the output stages made the loop unstable at light loads. First cut: a rail-to-rail limit cycle near 2 MHz at 30 to 150 pF.
     - serious
     - The comparators drive diodes that both output stages mirror, so GP and GN are the only high-impedance node. Rest loads give the front end a finite gain, and Miller capacitors of 8 fF stop a large-signal cycle after a full step.
     - ``loop`` with ``phase_margin``, ``small`` and ``idle`` at 30 pF at every corner
     - Run. No limit cycle after any 20 mV step or in any held line (ripple at most 0.29 mV). Overshoot at 30 pF 3.5 to 19.2 %, missed at ss_cold and ff_cold. One ``static`` line at ss_cold and 30 pF still ends in a large-signal cycle (listed).
   * - R12
     - A small sustained oscillation could pass the overshoot and static rows.
     - serious
     - Final values are the mean of the last microsecond, and ``hold_ripple`` and ``hold_iq`` hold the held lines.
     - ``small``, ``idle``
     - Run. Both rows met at every corner (ripple at most 0.29 mV).
   * - R13
     - The second pole of a plain Miller comparator was estimated without the GP and GN nodes.
     - serious
     - The comparator's output is a diode node, so its pole is gm/C of the diode and rises with the current. The Miller capacitor is kept small (8 fF) and only bounds large swings.
     - ``loop``, the comparator segment's phase
     - Run. The comparator with its diode lags 15 to 46 degrees at the light-load crossover.
   * - R14
     - The right-half-plane zero of a plain Miller capacitor was left out.
     - serious
     - With a diode-loaded output and 8 fF the zero sits above 1 GHz (gm of the comparator over 8 fF, hand estimate).
     - ``loop``
     - Run, no sign of it below 100 MHz.
   * - R15
     - The loop gain of a 20 mV step was overstated, and the rail steps are worse.
     - serious
     - The rail steps are in ``small`` with the ``overshoot_rails`` row.
     - ``small`` rail steps
     - Run, unmet at ss_cold and ff_cold (see R8).
   * - R16
     - The input stage's own lag made small-current stability impossible (Στ of 17 to 20 ns).
     - serious
     - The summing mirror is small and in strong inversion, the fold currents went up to put 2 uA in each cascode, and the layout keeps GP and GN to 32 to 40 fF of wiring.
     - ``loop`` at 3 uA, segment phases in the Design note
     - Run. The front end lags 10 to 16 degrees, but the whole loop still lags 41 to 79 degrees at the crossover (Στ 17 to 21 ns). The plan's 6 ns was not reached. Rc of 15 kohm buys the damping instead.
   * - R17
     - The class-B loop gain grows about fivefold with output current.
     - serious
     - The diode-loaded comparator makes the gain at small currents nearly independent of the output current. At high current the comparator's own transconductance still grows.
     - ``loop`` at 300 uA
     - Run, unmet. Negative margin at 300 uA at every corner (crossover 22 to 35 MHz). Three attempts are recorded. The time-domain rows hold at every load, and the row is listed in ``signoff/pending``.
   * - R18
     - The full step overshot into the rail, and the comparator turn-off was measured where the loop never goes.
     - moderate
     - The diodes bound the gate swing to what the output current needs. The ``comparator`` bench measures the turn-off in closed loop.
     - ``step`` (``overshoot_mv``), ``comparator``
     - Run. The full step no longer overshoots at 600 pF or 1 nF (0 mV). ``comparator_edge`` reads 232 to 6657 ns, because the gate holds the settling tail until the output is within millivolts, so the 200 ns row cannot be met by this structure. Listed in ``signoff/pending``.
   * - R19
     - The loop stage's source resistors let N grow to 24 to 28 at a few hundred microamperes, so the Rc lead shrinks and the high-current state cycles at 30 pF (3.8 MHz on two ``static`` lines at ss_cold, 941 to 1082 mV).
     - serious
     - The resistors are cut from 3 to 2.2 kohm, and 32 fF Miller capacitors pull GP and GN back during the turn-round.
     - ``loop``, ``static`` and ``transitions`` at 30 pF, every corner
     - Run. ``static_error`` met at every corner (at most 3.87 mV, at 600 pF, ff_hot), ``transitions`` met (at most 3.53 mV and 0.19 mV of ripple). ``phase_margin`` is still negative at 300 uA (listed, see R28).
   * - R20
     - A constant N leaves no window for Reff between the 30 pF overshoot and the 600 pF tail.
     - serious
     - Neither end was given up. The larger Miller capacitor shortens the 600 pF tail and the shorter loop-stage resistors keep the 30 pF lead, so both ends are met together. Eight designs are recorded with both ends' figures.
     - ``small``, ``static``, ``step`` at every corner
     - Run. The 20 mV step into 30 pF overshoots at most 10.7 % (ss_hot) and the 600 pF step settles in at most 4.65 us (ss_hot).
   * - R21
     - The pull path had about twice the push path's loop gain, so the falling 20 mV step overshot most (19.3 % at ff_cold).
     - serious
     - The pull diode is two loop-stage NMOS widths (7 um), as the push diode is two PMOS widths, so both mirror ratios are 0.5.
     - ``loop`` sunk against sourced, ``small`` both edges
     - Run. At 3 uA the sunk and sourced margins lie within 6 degrees of each other at every corner at 30 pF (for example 27.7 and 29.6 degrees at tt), and the falling mid-scale step no longer overshoots most.
   * - R22
     - The falling 20 mV step near VDD overshot 33.7 % at ff_cold, for a cause of its own, and the design note called it the rising step.
     - serious
     - Its cause was the pull path's excess gain of R21: only the NMOS pair is on there, and the falling step is the pull path's. The design note now names the edge.
     - ``small`` rail steps
     - Run. The falling step near VDD is at most 13.8 % in the exploratory runs (ss_hot). The rail row is still missed on other edges (R8).
   * - R23
     - At 300 uA the node that drives the active comparator lags by 75 to 93 degrees, at 3 uA the comparator adds 17 to 46 degrees.
     - serious
     - The ``loop`` bench prints the lag split for every case, and the design note tabulates it for the third cut.
     - ``loop``
     - Run. The comparator's lag at 3 uA fell to 10 to 37 degrees. The front end still lags 70 to 80 degrees at 300 uA, so that term is not cut.
   * - R24
     - The loop bench read its margin at the first 0 dB crossing, and its phase was not wrapped.
     - serious
     - Replaced by R30.
     - ``loop`` with tests
     - Run, see R30.
   * - R25
     - The static bench read one instant a line, so a cycle could cross the input there.
     - moderate
     - The worst error over the last 200 ns of each line.
     - ``static``
     - Run. At most 3.87 mV at every corner and both loads.
   * - R26
     - The comparator turn-off measure followed the settling tail (232 to 6657 ns).
     - moderate
     - Replaced by R31.
     - ``comparator``
     - Run, see R31.
   * - R27
     - One lumped front-end node made the model 23 % slow at ff_cold.
     - serious
     - GP and GN as two nodes in the model, fitted on the third cut.
     - ``model``
     - Done. The model has GP and GN as nodes with the floating control between them, and every device as one drain-current equation. Its nodes follow the transistors through a full step, but ``model_settling`` is met at ff_cold only (12.5 %) and stays listed, worst 221.9 % at ss_cold. See the model note, section Agreement.
   * - R28
     - 300 uA is not the worst load current: the margin keeps falling to 1 mA.
     - serious
     - The ``loop`` bench prints 3, 30, 100, 300 and 1000 uA, both ways.
     - ``loop``
     - Run. The margin falls with the current at every corner (at ff_hot and 30 pF, 25 and 30 degrees at 3 uA, -32 and -23 degrees at 300 uA, -107 and -45 degrees at 1 mA). ``phase_margin`` is missed and listed.
   * - R29
     - The AC margin cannot see the 30 pF cycle, which is a late hand-over between the comparators.
     - serious
     - The ``comparator`` bench prints the hand-over on a 0.33 V step into 30 pF next to 2·Reff·CL, and the cure is judged on ``static``, ``transitions`` and a full step into 30 pF.
     - ``comparator``, ``static``, ``transitions``, ``step``
     - Run. No cycle in any ``static`` or ``transitions`` line at any corner, and the hand-over is shorter than 2·Reff·CL at every corner (design note).
   * - R30
     - A wrapped phase passes the second cut, and the Middlebrook result is ill-conditioned at high current.
     - serious
     - The phase is unwrapped from 10 kHz on 200 points a decade, the worst of all 0 dB crossings is taken, the ill-conditioned band is printed, and a small closed-loop step at each load current is printed beside it.
     - ``loop``, ``tests/test_loop_margin.py``
     - Run. The tests read -30 degrees for a loop at -210 degrees and fail one that crosses at -200 degrees. The row takes the AC margin, and the step's verdict is printed beside it.
   * - R31
     - Drive current at a tenth of its peak is a tail measure too.
     - serious
     - ``comparator_edge`` runs from OUT1 crossing IN to the active gate line leaving its slewing level by a tenth of its swing. ``step`` prints the full step's overshoot at 30 pF and 600 pF.
     - ``comparator``, ``step``
     - Run. ``comparator_edge`` met at every corner (at most 153.5 ns, ss_hot).
   * - R32
     - 45 degrees still allows about 23 % overshoot.
     - moderate
     - The target is 55 to 60 degrees at 3 uA and 30 pF.
     - ``loop``, ``small``
     - Run, not reached. The third cut gives 22 to 37 degrees at 3 uA and 30 pF. The 20 mV steps overshoot at most 10.7 %, because the front end's rest loads and the dead zone leave the step less than linear.
   * - R33
     - The 600 pF bound on Reff was too tight, and the Settling budget was out of date.
     - moderate
     - Reff of about 1.6 kohm at ss_hot is allowed, and the budget was rewritten.
     - ``step`` at ss_hot
     - Run. 4.47 and 4.65 us at ss_hot with Reff of about 2.1 kohm at tt, because the Miller integrator drives OUT1 past IN during the approach.
   * - R34
     - The ``loop`` bench's phase branch followed the sign of its first point. Probe variants whose phase at 10 kHz sat near ±180 degrees printed margins such as 222 degrees while their closed-loop steps rang.
     - serious
     - The sweep starts at 1 Hz, where the rest loads' finite DC gain holds the phase near 0. A case whose first point lies more than 45 degrees from 0 fails, and the phase is unwrapped from there.
     - ``loop``, ``tests/test_loop_margin.py``
     - Run at every corner and both loads: the phase at 1 Hz lies within 0.30 degrees of 0 in all 120 cases. The tests read 45 degrees for one crossing at -135 degrees, and the same from first points shifted by -360 and +360 degrees, fail a first point far from 0, and fail a sweep that starts at 10 kHz.
   * - R35
     - The crossover climbs with the output current, and the loop rings under a steady load: ``phase_margin`` is -149 degrees at ss_cold (300 uA sourced, 30 pF).
     - serious
     - Cf from INN into ``ba``, so that the gain from the front end's current to OUT1 is set by Cf.
     - ``loop`` at every corner, rows ``load_step_overshoot`` and ``load_step_ringing``
     - Open. With the drawn Cf of about 73 fF (release run at commit 13d4a15) the worst 300 uA margin is -25.9 degrees (ss_cold, 30 pF), and every 1 nF case up to 300 uA keeps a positive margin, but the 30 pF loop still encircles from 300 uA up at every corner. Before that, Sixteen designs with Cf, and a grid of 112 variants with shorter comparator diode resistors, were run on the extracted leaves outside signoff. With Cc of 160 or 200 fF the crossover stays between 4.3 and 17.7 MHz from 30 to 500 uA and no loaded step from 3 to 500 uA rings at ss_cold or ff_cold, but those two designs slew at 2.74 and 2.79 V/us at ss_hot and settle in 5.25 to 5.52 us, and designs 1 to 9 read 3.00 V/us or less on at least one edge at ss_hot. With shorter diode resistors designs 18 to 20 kept the slew (3.06 to 3.36 V/us), but no variant kept every margin at 45 degrees at ss_cold and ff_cold, 500 uA still rang, and the 20 mV step overshot 16 to 18 % at ss_hot, so none was kept. Rows listed in ``signoff/pending``.
   * - R36
     - The full step kicks the bias lines, because the rest loads pass several microamperes into 0.25 uA diode lines.
     - serious
     - Return the rest loads to nodes that can take their current, or limit it, and keep VFN off a disturbed line.
     - ``step`` (bias-line excursions), row ``step_drift``
     - Open. In the release run at commit 13d4a15 VRP rises 465 to 1056 mV and the drift of OUT1-IN is 0.41 mV at ss_hot, within the 0.5 mV, and 0.64 to 3.39 mV (ff_cold) at the other corners. Four rest-load designs were run in exploratory decks. The closest, each load gated from the other class-AB node, cut the largest kick to 210 mV and the drift to 0.04 to 0.40 mV at tt, ss_cold and ss_hot, but left 1.26 and 0.66 mV at ff_cold and ff_hot and overshot the 20 mV step by 15.3 % at ff_hot, so it was not kept (design failures note, section Bias lines kicked by the full step). Row listed.
   * - R37
     - The settling figure turns on where the slewing edge stops.
     - serious
     - ``step`` prints t_stop, the short and τ per edge, with the short's margin to the 5 mV band.
     - ``step``
     - Run at every corner in the release run at commit 13d4a15 (``signoff run signoff/rakline.toml --release``, extracted leaves), and tabled in the datasheet. At 600 pF the edges that stop short do so by 5.6 to 54.2 mV, against the aim of 2 mV, and both edges at tt and ss_cold and the ff_cold fall end 1.1 to 46.5 mV past their level. The aim is not reached. The settling rows are met (at most 3.95 us, ss_cold).
   * - R38
     - The model misses where each edge stops.
     - serious
     - Fit each comparator's current from a block run with GP and GN forced, and print t_stop, the short and τ of model and transistors side by side.
     - ``model``
     - Run at every corner. The ``model`` bench now sets each comparator's turn-off edge from a block run with its output free and the returning node swept (3 to 8 mV off before, within 0.01 mV after), and prints t_stop, the short and τ of the model and the transistors side by side. The rest of the short error was found in the two runs' node voltages: the drive stage's current 13 to 18 % low between the fitted drain levels, and the front end's floor 44 to 50 mV deep at tt (behavioural model note, section Where the ss_cold fall stops). Both were fixed, and the remaining error of the third cut's model was traced to the front end's climb from its floor. With Cf in the circuit and in the model (attempt 19) ``model_settling`` is met at tt (14.7 %), ss_cold (12.5 %) and ff_hot (9.4 %) and missed at ss_hot and ff_cold (217 and 258 %), release run at commit 9883b27. Row listed after twenty-four attempts; attempts 20 to 24, for ss_hot, were not kept.
   * - R39
     - The quiescent current has about 1.2 uA of room in the worst mismatch sample.
     - moderate
     - The state near rest is mended by sizing, not by idle current.
     - ``offset``, ``idle``
     - No idle current was added. Cf carries no DC current, and in the release run at commit 9883b27 the buffer draws 17.5 uA at tt and at most 19.5 uA over the 30 samples. On the schematic one sample draws 20.6 uA after a 300 mV fall into 600 pF (see R51).
   * - R40
     - A voltage injection alone at INN moves OUT1's largest load out of the measured loop.
     - moderate
     - The bench injects voltage and current in turn, and each margin is checked against the closed-loop step at the same bias.
     - ``loop``, row ``loop_agreement``
     - Run at every corner. With Cf (release run at commit 13d4a15) every case crosses 0 dB once, and the count and the step agree in all 120 cases, so ``loop_agreement`` is met. The third cut without Cf disagreed in five cases.
   * - R41
     - The model's agreement is most sensitive at the short that the plan aimed for.
     - serious
     - Aim for a short of 2 mV or less on both edges, and print each short's margin to the band.
     - ``step``, ``model``
     - The margins are printed at every corner, by ``step`` and, for model and transistors alike, by ``model`` (release run at commit aba1706). The aim is not reached (see R37). The turn-off edges are fitted within 0.01 mV and the remaining short error was found (see R38), but the model's shorts still differ from the transistors' by 3.6 to 24.4 mV in the release run at commit 13d4a15, so the row is missed.
   * - R42
     - The slew budget named a bound that does not bind.
     - serious
     - Budget the slew from runs at ss_hot and 3.0 V, and keep no larger Cc unless ss_hot reads at least 3 V/us on both edges with margin.
     - ``step`` at ss_hot
     - Run in exploratory decks (design note, section Slew with Cf). With Cf the 600 pF rise at ss_hot reads 2.74 to 3.00 V/us in designs 1 to 9, and Cf times that rate is 0.71 to 1.10 uA whether Cf goes to ``ba`` alone or is split between ``ba`` and ``fa``. Designs 18 to 20 (Cc of 48 and 64 fF, shorter pull diode resistor) read 3.24 to 3.36 V/us on both edges. No design with a Cc above 32 fF was kept. The drawn Cf of about 73 fF, with Cc of 32 fF, slews at 3.65 and 3.99 V/us at ss_hot (release run at commit 13d4a15).
   * - R43
     - The drift window held the comparators' turn-round.
     - moderate
     - Read the drift from 1 us after t_stop to the line's end at 600 pF, and print the last crossing of OUT1 and IN beside it.
     - ``step``, row ``step_drift``
     - Run at every corner: OUT1 last crosses IN 0.48 to 1.16 us after the edge at 600 pF, before every drift window starts (release run at commit 13d4a15).
   * - R44
     - The linear tail starts above the load currents that were checked.
     - moderate
     - The ``loop`` bench adds 500 uA, and the loaded-step rows run from 3 to 500 uA.
     - ``loop``
     - Run at every corner. With Cf the 500 uA margins are -17 to -40 degrees at 30 pF and -14 to 35 degrees at 1 nF (release run at commit 13d4a15), against -13 to -158 degrees for the third cut without Cf.
   * - R45
     - 180 degrees plus the worst phase at a crossing misjudges a loop with several crossings.
     - serious
     - Stability by the Nyquist count on the fixed branch, the margin as the smallest distance from -180 degrees at any crossing, negative when the loop encircles.
     - ``loop``, ``tests/test_loop_margin.py``
     - Run. The tests read about 1 degree and stable for crossings at -135, -181 and -213 degrees, and a negative margin for a loop that crosses -180 degrees above 0 dB.
   * - R46
     - Cf opens a high-frequency path that lifts the loop back to 0 dB at 3 uA sourced.
     - serious
     - Find the path node by node and cut it.
     - ``loop`` at 3 and 30 uA
     - Not found on the extracted leaves. In the exploratory runs every design with Cf that was run at 3 uA and 30 uA crossed 0 dB once there at ss_cold and ff_cold (1.9 to 16.0 MHz), with no second crossing near 40 to 55 MHz, so the bump of the schematic probe was not seen on the extracted leaves. With the drawn Cf of about 73 fF every case from 3 uA to 1 mA crosses 0 dB once at every corner and both loads (release run at commit 13d4a15).
   * - R47
     - A larger comparator Miller capacitor overshoots the 3 uA sunk step.
     - moderate
     - Choose Cc from the slew budget and the loaded steps together.
     - ``loop`` steps, ``small``
     - Open. With Cf the 3 uA sunk step into 30 pF overshoots 5.4 and 16.6 % with Cc of 32 fF (ss_cold and ff_cold), 27 to 32 % with 128 fF and 35 to 39 % with 200 fF, and with Cc of 128 fF or more the 20 mV steps of ``small`` overshoot 16.6 to 24.1 % at mid-scale (8.0 % with 32 fF). The third cut reads 16.7 to 30.1 % on the 3 uA sunk step at its own five corners, and with the drawn Cf of about 73 fF it reads 14.9 to 29.0 % (release run at commit 13d4a15).
   * - R48
     - Full-scale falls into 30 pF landing on 0.9 to 1.3 V cycled at ss_cold in 7 of 20 mismatch samples.
     - serious
     - Cf of about 73 fF into ``ba``, loop-stage resistors of 14 um.
     - ``landing``
     - Met at every corner and sample.
   * - R49
     - With Cf of about 35 fF, ss at 3.0 V and -20 °C with low passives still cycled (samples 7 and 17, 1.2 V).
     - serious
     - Cf of about 73 fF.
     - ``landing`` crossing runs
     - Run at the three crossings, 20 samples each: no line cycles, worst ripple 1.03 mV.
   * - R50
     - With Cf of about 35 fF, the 600 pF step at ff with high passives settled in 5.40 us.
     - serious
     - Loop-stage resistors from 9 to 14 um.
     - ``step`` crossing runs
     - Run at the eight crossings: at most 4.69 us (ff, -20 °C, high passives).
   * - R51
     - On the schematic, mismatch sample 10 drew 20.6 uA at rest after a 300 mV fall into 600 pF (commit 9883b27).
     - moderate
     - Not mended: four sizings failed (design failures note).
     - ``offset``
     - Listed. Extracted leaves: at most 19.5 uA.
