Rakline behavioural model
=========================

``model/rakline.va`` is a Verilog-A model of the buffer for OpenVAF, with the buffer's own pins (VDD VSS IBIAS IN OUT). A source-driver team can put a thousand of them on a panel netlist where the transistors would be far too slow. It follows the blocks of the buffer, and every parameter is fitted from block simulations of the extracted leaves at the corner in question. The model is continuous in time, because OpenVAF here compiles ``cross``, ``timer``, ``transition``, ``idtmod`` and ``absdelay`` but runs them wrong, so the comparators are smooth thresholds and not events.

How it works
------------

The model has four internal nodes. X stands for the shift of GP and GN from their rest levels, moved together. OUT1 is the loop stage's output, as in the circuit. VOVP and VOVN carry the two comparators' currents after a first-order lag, in mA, so that the gate lines do not respond at once.

============== ==========================================================================================
Block          Equation
============== ==========================================================================================
input stage    ``I(X) = i_in tanh(gm vid / i_in)`` with ``vid = V(IN) - V(OUT1)``, into ``r_int`` and ``c_int``
               to VSS. ``i_in`` is ``i_in_rise`` for a positive vid and ``i_in_fall`` for a negative one.
               gm follows V(IN) on a parabola through ``gm_low``, ``gm_mid`` and ``gm_high``, the values at
               0.15 V, VDD/2 and VDD-0.15 V.
rails          X stops at ``x_high`` (GN at VDD) and ``x_low`` (GP at VSS) through a soft knee.
comparators    ``i_push = i_push_peak tanh(k_push (X - origin_push)² s_push / (2 i_push_peak))``, with the
               threshold ``s_push = (1 + tanh((X - th_push)/w_push))/2``. The pull side is the mirror image
               about its own origin and threshold. Each current is the drive stage's current at that X.
gate lines     ``tau_gate dVOVP/dt = 1e3 i_push - VOVP``, and the same for VOVN.
drive stage    ``I = k_drive vov² tanh(2 Vds / vov) / 2``, with ``vov = sqrt(2 i / k_drive)`` from the lagged
               comparator current, so the drive stage carries exactly the comparator's current in saturation
               and leaves it along a triode edge.
loop stage     The square law under a source resistor, ``I = (1 + a - sqrt(1 + 2a)) / (k_loop r_source²)`` with
               ``a = k_loop r_source vov``, times the same triode edge. The resistor is what lets the drive stage
               carry more than six times the loop stage's current during a large step.
passives       Rc (``r_comp``) from OUT1 to OUT, ``c_out1`` from OUT1 and ``c_in`` from IN to VSS.
supply         ``i_quiescent`` from VDD to VSS, and IBIAS into ``r_ibias``.
============== ==========================================================================================

Four parameters are numerical and not fitted: ``v_edge`` (20 mV, the least overdrive of the triode edge), ``v_floor`` (1 uV, which keeps the slope of the overdrive finite at zero current), and ``w_rail`` and ``g_rail`` (10 mV and 1 mS, the knee of the rail limits). ``tau_gate`` is not fitted either. It stays at its default of 5 ns, an estimate of the gate lines' lag at a few hundred microamperes, because fitting it together with the input stage's speed made the agreement worse (see the attempts below). The model takes IBIAS at its nominal 1 uA and does not follow a different reference current.

The fit
-------

The ``model`` bench (``scripts/model_bench.py``, a command bench that signoff runs once a corner) writes five ngspice decks around the extracted leaves, fits the parameters with numpy (``scripts/fit.py``) and writes them to ``model.inc`` in its run folder. ngspice runs in signoff's HSPICE compatibility mode, in which every point of a DC sweep started again from gmin stepping and a sweep took minutes, so every sweep is a slow transient ramp (200 us for the input stage, 400 us for the comparators).

==================== ========================================================================================================== =====================================================================================================
Deck                 Block simulation                                                                                           Parameters
==================== ========================================================================================================== =====================================================================================================
``rest``             every block, OUT1 and OUT held at VDD/2, 4 us to rest                                                      rest levels of GP and GN, ``i_quiescent``, ``r_ibias``
``transconductance`` bias and input stage with GP and GN held at rest, IN ramped ±0.4 V about 0.15 V, VDD/2 and VDD-0.15 V      ``gm_low``, ``gm_mid``, ``gm_high``
``front``            every block, INN and OUT held at VDD/2: AC from IN, then 1 V steps up and down                             ``r_int`` (DC gain over gm), ``c_int`` (unity-gain frequency), ``c_in``, ``i_in_rise``, ``i_in_fall``
``stage``            comparators and both output stages, GP and GN moved together from rail to rail, OUT1 and OUT held at VDD/2 comparator curves and peaks, ``x_high``, ``x_low``, ``k_drive_*``, ``k_loop_*``, ``r_source_*``
``out1``             input stage's INN, loop stage held off and Rc to a held OUT, AC at OUT1                                    ``c_out1``, ``r_comp``
==================== ========================================================================================================== =====================================================================================================

The comparator curve is fitted in two steps. The square law, its origin and the threshold come from the part of the sweep where GP and GN are both off the rails, and the peak from the whole sweep. The input stage's large-signal currents are read through those curves. The 1 V step of the ``front`` deck turns a comparator on, and the time its current takes from 10 % to 90 % of its peak, together with the span of X over which the fitted curve does the same, gives the speed of X and so ``i_in = c_int ΔX / Δt``. At tt this current is two to three times the input stage's DC limit of 3.3 uA, because in a large step GN moves well ahead of GP, which one node X cannot show.

Then the bench runs the transistors (the extracted leaves under the top netlist, exactly as the ``step`` bench) and the model on the same 600 pF full step, and prints ``settle_error_pct``, the relative difference between the worse edge's settling time of the model and that of the transistors. It also prints every fitted parameter as ``model_NAME`` and the four settling times as ``transistor_settle_*`` and ``model_settle_*``. A simulation that fails, a figure that is not printed or a file that cannot be read stops the bench with a non-zero exit.

Agreement
---------

From ``signoff sim signoff/rakline.toml model --corner CORNER``, one corner at a time, run on 2026-12-24 on the extracted leaves. Times are in us. The transistor times equal those of the ``step`` bench at 600 pF.

======= =============== =============== ========== ========== ================ ===========
Corner  Transistor rise Transistor fall Model rise Model fall settle_error_pct Limit
======= =============== =============== ========== ========== ================ ===========
tt      3.24            2.10            3.57       2.86       10.0             within 15 %
ss_cold 3.36            0.62            3.60       2.20       7.2              within 15 %
ss_hot  4.76            4.37            4.22       0.91       11.2             within 15 %
ff_cold 2.81            1.68            3.46       2.81       23.2 (missed)    within 15 %
ff_hot  3.70            3.68            2.90       3.44       7.1              within 15 %
======= =============== =============== ========== ========== ================ ===========

The worse edge agrees within 15 % at four corners, and the row stays open at ff_cold. Note that the edges one at a time agree less well than the worse edge does. Settling to 5 mV is a sensitive figure for a class-B buffer, because the transistors stop slewing abruptly some 30 mV short of the target and then creep in along Reff·CL, while a small change in how far the model's X has wound up moves its stop point past the target or short of it. The falling edge is the clearest case. At ss_cold it settles in 0.62 us on the transistors and 2.20 us on the model, and at ss_hot in 4.37 us and 0.91 us.

The attempts on the input stage's speed, each with the worse edge's error:

1. ``i_in`` from the input stage's DC current limit (3.3 uA at tt): 45 to 47 % at tt, with the model slewing at 2.5 V/us against 6.5 V/us.
2. ``i_in_rise`` and ``i_in_fall`` from the 10 % to 90 % time of the comparator current after 1 V steps at mid-scale, read through the comparator curves (the method kept): the table above.
3. ``i_in_rise``, ``i_in_fall`` and ``tau_gate`` fitted together by a least-squares match of the model's own front end, stepped in Python, to the comparator currents of the same 1 V steps: 8.5 % at ff_cold, but ``tau_gate`` ran to the 50 ns end of its range (72 ns, and 19 % at ff_cold, once the range was opened to 300 ns). At tt, with ``tau_gate`` near 50 ns, the model overshot the full step by 16 mV and its falling edge took about 3.5 us against the transistors' 2.1 us.
4. The same as 2, with steps from rest at 0.15 V to VDD-0.15 V and back instead of 1 V at mid-scale: 29 % at tt and 51 % at ff_cold.
5. The same as 2, with the rest loads as a saturating current (limit 0.86 uA at tt) instead of ``r_int``: 45 % at tt, because X then stayed wound up and the model overshot.

Attempts 1 and 3 to 5 were run with the bench's script on the extracted leaves of tt and ff_cold, outside signoff. Only attempt 2 was run at all five corners.

Running the model
-----------------

``make build/model/rakline.osdi`` compiles the model. A netlist loads it with ``pre_osdi build/model/rakline.osdi`` in its control block and instantiates it as an N element, for example::

    .include build/signoff/rakline.sim.model/spec/model/tt/model.inc
    ndut vdd 0 ib in out rakline_model

``make triangle`` is such a run (``model/triangle.sp``).
