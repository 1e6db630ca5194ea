Rakline design review
=====================

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. The plan was fixed before the first cut. A second review of the plan later added two cases (S1 and S2), which we checked by simulating the first cut.

The last column says what has been run. A figure there comes from ``signoff run signoff/rakline.toml`` on 2026-12-23, on the schematic.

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
     - Run. 600 pF static error at most 1.10 mV, held-line current 10.2 uA at worst (tt). The 30 pF half of ``static`` is open (S1).
   * - R2
     - The summing branches had no defined current, so the comparator rest current followed mismatch or the supply.
     - serious
     - A floating class-AB control between GP and GN, biased by VFN and VFP from translinear stacks in ``bias``.
     - ``idle`` at every corner, ``offset_iq``
     - Run. 9.9 to 10.5 uA at 1 nF over all corners. ``offset_iq`` is open (S1).
   * - R3
     - A comparator that mirrors a 1.25 uA branch takes 0.5 to 1.7 us to swing the output gates.
     - serious
     - GP and GN swing by volts during a transient, so the replica current grows.
     - ``comparator`` bench, VGN and VGP in ``step``
     - Run, unmet. Open-loop turn-off takes 951 to 1235 ns against the 200 ns row, because GP and GN wind up once a comparator output is at its rail. The 600 pF step still settles in at most 2.2 us.
   * - R4
     - Skew and replica mismatch reach the input through the same factor, so a skew large enough for mismatch makes an 8 to 16 mV dead zone.
     - serious
     - Behind the folded cascode both are divided by its gain. The Miller capacitor of the first cut removes the dead zone altogether.
     - ``static`` at the range ends, ``offset``
     - Run at 600 pF (see R1). ``offset`` is open (S1).
   * - R5
     - No Rc and N met both the 30 pF overshoot and the 600 pF tail with a current-mirror comparator.
     - serious
     - gmc includes the folded cascode's gain, Rc = 3.3 kohm and N = 6 to start.
     - ``small`` at 30 pF, ``step`` at 600 pF
     - Run. 600 pF settles at every corner. 30 pF limit-cycles (S1), so this case is still open.
   * - R6
     - The damping target, the worst corner and the Rc spread were wrong.
     - moderate
     - Design for ζ of at least 0.55 at ff_hot with low Rc, and use the temperature-inclusive spread.
     - crossing runs outside CI
     - Pending. ``make crossings`` and its configuration exist, but the crossing set has not been run. The ζ estimates per corner are in the Design note.
   * - R7
     - A late reference current could leave VGN and VGP floating and turn both stages on.
     - serious
     - Clamps hold VGN at VSS and VGP at VDD until the bias mirror carries current. Without the reference GP and GN float to levels that turn both comparators on, so GP, GN, VFP and VFN are clamped too.
     - ``powerup`` bench, rows ``powerup_iq`` and ``powerup_settle``
     - Run with ``signoff sim`` at the five corners. Without the reference the supply draws at most 0.006 uA (ff_hot), against 250 to 322 uA unclamped, and the step after power-up settles in 1.02 to 2.05 us.
   * - R8
     - Stability near the rails was never shown.
     - moderate
     - 20 mV steps at 0.25 V and VDD-0.25 V at 30 pF.
     - ``small`` rail steps, row ``overshoot_rails``
     - Run with ``signoff sim`` at the five corners. 30 pF limit-cycles (S1), so the row is open. 1 nF gives at most 3.2 % (ff_hot).
   * - R9
     - The offset budget left a 30-sample sigma near the limit.
     - moderate
     - Aim at 3.0 mV.
     - ``offset``
     - Run, but the 30 pF bench reads the limit cycle (S1).
   * - R10
     - Kind models judges no layout.
     - moderate
     - A second configuration of kind analog for the drawn core.
     - ``signoff run`` on the core's configuration
     - Pending. No layout yet.
   * - S1
     - GP and GN are a second high-impedance node ahead of the output stages, so the loop has more poles than the second-order damping estimate counts, and a 20 mV step at 30 pF rings or limit-cycles.
     - serious
     - The plain plan limit-cycled at every load. A Miller capacitor across each comparator cured 600 pF and 1 nF, but 30 pF still limit-cycles: the comparator's Miller stage keeps a pole near 3 MHz, below the Rc zero at 9 to 12 MHz.
     - ``small``, ``static``, ``offset`` and ``idle`` at 30 pF
     - Still open. Every 30 pF row fails and is listed in ``signoff/pending``.
   * - S2
     - A sustained oscillation could pass every row, because the held-line ripple had no row, and the overshoot took its final value at one instant.
     - moderate
     - Rows of our own for held-line ripple (``hold_ripple``, at most 2 mV) and supply current (``hold_iq``, at most 20 uA) at 30 pF and 1 nF, at every corner, each level reached by a full step. ``small`` takes its final value as the mean of the last microsecond.
     - ``idle`` at 30 pF and 1 nF, ``small``
     - Run. The first ``small`` bench read the 30 pF limit cycle as 0.8 % and 3 % overshoot. The rows now fail it (3.0 to 3.6 V of ripple).
