Rakline design failures
=======================

Each failure met while building the first cut, with its cause and fix. Figures come from ``signoff sim signoff/rakline.toml BENCH --corner tt`` on the schematic, or from an AC run of the loop where that is said.

Reference current with nowhere to go
------------------------------------

The first ``idle`` run left IBIAS at 185 V and the supply at 1 uA. The reference diode's gate line was named VBN inside ``bias``, separate from the IBIAS port, so nothing tied the two. The top cell now joins IBIAS to VBN, because the diode's drain is its gate line.

VBNC stack fed at the wrong node
--------------------------------

The PMOS source of the VBNC stack was wired to the middle of the stack, so VBNC sat at 0.12 V and the NMOS cascodes were off. It now feeds the top of the stack, and VBNC is 1.20 V at tt.

A zero-current state in the bias
--------------------------------

This one was found by reading the netlist, not by simulation. The VBP sink was cascoded by VBNC, and the VBNC stack is fed from VBP, so VBP at VDD and VBNC at VSS was a second operating point. The VBP sink has no cascode now, so VBP follows the reference alone.

Power-up clamps on the output gates alone
-----------------------------------------

The first clamps held only VGN and VGP. Without the reference GP and GN floated to levels that turned on both devices of both comparators, so the ``powerup`` bench still drew 309 uA at tt, and VGN sat at 0.22 V against its clamp. Clamping GP to VDD and GN to VSS as well brought that down to 0.03 to 8.2 uA over the corners (8.2 uA at ff_hot), because the floating-control PMOS still conducted from the clamped GP to the clamped GN. Its gate, VFP, floats at 1.9 to 2.4 V without the reference. With VFP and VFN clamped too, the supply draws at most 0.006 uA.

Rail-to-rail limit cycle of the plain plan
------------------------------------------

With the comparators directly on GP and GN and no other compensation, the ``line`` bench oscillated rail to rail with a period of about 0.6 us and a worst line error of 825 mV. GP and GN are high-impedance nodes with megohms of cascode resistance, and each comparator output is another. During a step GP swung by 2 V past the comparator's threshold, and undoing that took longer than the output needed to cross the target. A Miller capacitor from each comparator output back to the gate it senses (VGN to GP, VGP to GN) stops the wind-up. The ``line`` error fell to 5.6 mV with 0.3 pF.

Slow tail and rail overshoot at 600 pF
--------------------------------------

With 1 uA tails and a 0.3 pF Miller capacitor the 600 pF step overshot into the rail and the line ends sat 3 to 5 mV off, because the integrator slews at only 3 V/us and the output stages kept pulling while it turned round. Doubling the tails to 2 uA and cutting the capacitor to 0.1 pF gave 0.97 mV of line error, and 1.08 us and 1.94 us of settling. A 0.05 pF capacitor gave 0.42 mV, but a 0.025 pF one already oscillated at 600 pF, so 0.1 pF keeps a margin.

An overshoot measure that an oscillation passes
-----------------------------------------------

The first ``small`` bench took the final value at the last instant of the line and divided by the output's own step. A 30 pF limit cycle then read as 0.8 % and 3 % in two runs, because the line happened to end near the top of a swing. The final value is now the mean of the line's last microsecond and the step is the 20 mV of the input, so the same limit cycle reads over 7000 %.

Limit cycle at 30 pF (open)
---------------------------

After any step into 30 pF the buffer oscillates rail to rail at about 2 MHz, at every corner, while 600 pF and 1 nF are well damped. An AC run of the loop opened at INN, with 3 uA to 300 uA of load current to set the output stages' bias, shows the cause. The loop has two integrators (the Miller comparator and the load) and the Rc zero sits at 1/(2π·Reff·CL), 9 to 12 MHz at 30 pF. The crossover lies between 4 and 13 MHz, and the comparator's Miller stage adds a pole near 3 MHz because its rest current is 0.5 uA. The phase at crossover was -213° to -263°.

Five attempts were recorded, each with ``small`` at 30 pF and 1 nF and ``step`` at 600 pF at tt:

#. Miller capacitor from 0.025 pF to 1.2 pF. 30 pF oscillated at every value, and at 0.025 pF 600 pF oscillated too.
#. A nulling resistor of 0.1 to 3 Mohm in series with the 0.1 pF capacitor. At 1 Mohm the 30 pF overshoot read 13 %, but the 30 pF ``static`` bench still oscillated, and 1.5 Mohm broke 1 nF.
#. A resistive load of 0.1 to 1 Mohm on GP and GN in place of the Miller capacitor (AC only). The phase at crossover stayed between -200° and -261°.
#. A second capacitor of 0.2 to 2 pF from OUT1 into the input-side top fold node, which feeds back through the summing mirror. 0.5 pF read 3 % overshoot with the old measure, but the waveform showed the limit cycle.
#. Indirect compensation into the cascode sources, with the comparators at two and four times their width and with output stages of half the width (AC only). The phase at crossover improved to between -186° and -240°, still short of -180°.

None is kept. The fix must move the comparator's second pole well above the Rc zero at 30 pF, or put the loop's crossover above that zero at the small output currents of a 20 mV step, without raising the rest current past the 20 uA limit. Every 30 pF row stays in ``signoff/pending`` with its figure.
