Rakline design failures
=======================

Each failure met while building the buffer, with its cause and fix. Figures of the first cut come from ``signoff sim signoff/rakline.toml BENCH --corner tt`` on the schematic, or from an AC run of the loop where that is said. Figures of the second cut come from exploratory ngspice runs of the schematic outside signoff (one 20 mV or full step from rest into the given load, at the corner named, with the kit's corner models and the project's cells), unless a ``signoff run`` is named.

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

Limit cycle at 30 pF in the first cut
-------------------------------------

After any step into 30 pF the buffer oscillates rail to rail at about 2 MHz, at every corner, while 600 pF and 1 nF are well damped. An AC run of the loop opened at INN, with 3 uA to 300 uA of load current to set the output stages' bias, shows the cause. The loop has two integrators (the Miller comparator and the load) and the Rc zero sits at 1/(2π·Reff·CL), 9 to 12 MHz at 30 pF. The crossover lies between 4 and 13 MHz, and the comparator's Miller stage adds a pole near 3 MHz because its rest current is 0.5 uA. The phase at crossover was -213° to -263°.

Five attempts were recorded, each with ``small`` at 30 pF and 1 nF and ``step`` at 600 pF at tt:

#. Miller capacitor from 0.025 pF to 1.2 pF. 30 pF oscillated at every value, and at 0.025 pF 600 pF oscillated too.
#. A nulling resistor of 0.1 to 3 Mohm in series with the 0.1 pF capacitor. At 1 Mohm the 30 pF overshoot read 13 %, but the 30 pF ``static`` bench still oscillated, and 1.5 Mohm broke 1 nF.
#. A resistive load of 0.1 to 1 Mohm on GP and GN in place of the Miller capacitor (AC only). The phase at crossover stayed between -200° and -261°.
#. A second capacitor of 0.2 to 2 pF from OUT1 into the input-side top fold node, which feeds back through the summing mirror. 0.5 pF read 3 % overshoot with the old measure, but the waveform showed the limit cycle.
#. Indirect compensation into the cascode sources, with the comparators at two and four times their width and with output stages of half the width (AC only). The phase at crossover improved to between -186° and -240°, still short of -180°.

None was kept. The second cut below changes the structure instead.

Second cut: where the lag sat
-----------------------------

The second cut first kept the Miller comparators and moved their capacitors to the fold cascode sources. An AC run at tt, 30 pF and 3 uA of load current crossed at 7.6 to 7.8 MHz with a phase margin of 0 to 6 degrees. The segments showed three lags of similar size at 10 MHz: the comparator's second pole (about 40 degrees), the summing mirror's gate node gni (about 40 degrees, with the mirror in triode because VBNC left it too little drain voltage) and the fold nodes (about 20 degrees, with only 0.76 uA in each cascode). Raising the fold sources to 3 uA, giving VBNC and VBPC a larger triode drop and shrinking the mirror moved the margin by only a few degrees, because the comparator pole stayed.

With L = 0.5 um in the comparators both comparators conducted at rest (4.7 uA each, with both output stages on). Drain-induced barrier lowering at the different output voltages ate the 2:1 skew. The comparator devices now use L = 1 um.

Diode-loaded comparators
------------------------

Each comparator now drives a diode that both output stages mirror, so VGN and VGP swing only as far as the output current needs and GP and GN are the only high-impedance node ahead of the output stages. The first version (no Miller capacitor, Rc 5.6 kohm) cycled around the dead zone at 30 pF with about 10 mV of amplitude near 2.5 MHz (tt). The loop's phase stays near -180 degrees below the Rc zero, because GP and GN integrate, so any gain that the dead zone removes leaves the loop at that phase.

Fix: rest loads of about 0.5 to 1 Mohm from GP and GN to their rest levels give the front end a finite gain (about 20 to 40). The output can then rest inside the dead band, and below the front end's own pole the loop has one integrator only. With the loads, the tt step overshot by 12 % instead of cycling. The band costs a static error of the dead zone divided by that gain, under 1 mV at mid-scale.

Slew limited by the comparators
-------------------------------

With the diodes the output current is a mirror of the comparator current, and the first diode version slewed at 1.6 to 2.2 V/us into 600 pF at ss_hot (the limit is 3 V/us). The pull comparator's PMOS on GP limited the falling edge at about 280 uA. Four attempts were made:

#. A diode ratio of one instead of two: 3.1 and 2.5 V/us, and the 30 pF step overshot by 35 %.
#. A source resistor on each diode (about 1 to 2.6 kohm), which raises the mirror ratio only at high current: up to 4.0 and 3.2 V/us, but with 2.6 kohm the 30 pF full step went into a large-signal cycle at tt.
#. A slew booster (a comparator device stacked on a diode, so that it conducts only for a large GP or GN swing): no gain in slew at ss_cold and 10 points more overshoot at 30 pF, from its gate load on GP and GN.
#. Source resistors on the loop stage (kept): the loop stage then falls behind the drive stage at high current, so the drive stage takes more than six times the loop stage's current during a full step, and Reff shrinks while the error is large. Slew rose to 3.8 V/us and more at ss_hot, and the 600 pF settling fell below 4.5 us.

Large-signal cycle at 30 pF
---------------------------

A full step into 30 pF left the buffer in a sustained cycle of about 1 V at 8 to 10 MHz at ss_cold and sometimes ss_hot (for example a final level of 1.70 V for 1.65 V). GP and GN swing by half a volt in that cycle, and the folded cascode slews them at only a few volts per microsecond, so the turn-round comes too late. The loop bench shows the same thing linearly. At 300 uA of load current the loop crosses near 40 MHz with a negative phase margin.

Raising every bias current by half removed the cycle at every corner, but drew 24 uA (the limit is 20 uA). Raising only the input stage's currents did not remove it. A Miller capacitor of about 8 fF from each comparator's output back to the gate that it senses (VGN to GP, VGP to GN) did: the comparator's own output swing pulls GP and GN back during the turn-round. At small signals the same capacitors slow the front end, which Rc of 12 kohm and the loop-stage resistors pay for.

On the extracted layout one case is left. At ss_cold and 30 pF the ``static`` bench's fall from 1.65 V to 1.275 V still ends in the cycle (941 mV at the end of the line), while every other line and corner settles. Three settings were run on it with ``signoff run`` (Rc 12, 15 and 16 kohm with their loop-stage resistors) and all three cycled on that line. In an exploratory run with 4.5 fF Miller capacitors the full step from 0.15 V to 1.65 V into 30 pF at ss_cold cycled as well. The row stays in ``signoff/pending``.

Static error from the rest loads
--------------------------------

The first rest loads returned GP to the comparator replica's level in ``bias``. GP rests 20 to 70 mV below that level once the floating control shares the fold current, so the load carried a current that the front end had to match with an input error. Falling lines ended 4 to 6.7 mV high (``signoff run`` on the schematic, 600 pF, ff_cold and ff_hot), against 1 to 2 mV on rising lines. GP's load now returns to a diode of its own in ``bias`` that sits about 40 mV lower, and the worst static error fell to 3.9 mV (ff_cold, 600 pF, ``signoff run`` on the schematic with the layout's wire loads).

Wire loads from the first layout
--------------------------------

The first full layout put 114 to 121 fF of wiring on GP and GN. With 30 fF instead of the schematic's 5 fF on each, the 20 mV step at ss_hot overshot by 25 %. The layout was redrawn as one band of two rows, which brought GP and GN down to 36 and 28 fF, and Rc went from 10 to 12 kohm, with the loop-stage resistors at 1.6 kohm, to restore the margin.

Overshoot and settling on the extracted layout
----------------------------------------------

The first ``signoff run`` on the extracted leaves (Rc 12 kohm, loop-stage resistors 1.6 kohm) overshot the 20 mV step into 30 pF by 13 to 23 % at four corners, against 0.5 to 9 % on the schematic with its estimated wire loads. Exchanging one leaf at a time for its extraction in an exploratory run showed the input stage as the cause (the drive stage, when paired with the schematic's loop stage, gave a false figure, because the layout draws both stages with 4 um PMOS fingers and the schematic with 8 um ones, which fall in other model bins). The extraction puts 22 to 48 fF of wiring on the fold nodes fa, fb, ba and bb and on gni, and narrower tracks there gained only 1 to 3 fF.

Rc was raised to buy the damping back, and the loop-stage resistors with it to keep the 600 pF tail short:

============================== ================== ==================== ========================
Rc, loop-stage resistors       600 pF settling,   20 mV into 30 pF,    Run
                               ss_hot (us)        worst (%)
============================== ================== ==================== ========================
12 kohm, 1.6 kohm              4.54               23.1 (ff_cold)       ``signoff run``
15 kohm, 3.0 kohm (kept)       4.76               19.2 (ff_cold)       ``signoff run``
16 kohm, 2.6 kohm              5.56               15.7 (ss_cold)       ``signoff run``
============================== ================== ==================== ========================

No setting met both rows. The settling rows were met by the first cut, so the kept setting holds them (at most 4.76 us) and misses the overshoot at ss_cold and ff_cold, which stays in ``signoff/pending``. The next step is a shorter fold-node route (the fold sources sit at the far end of the input stage's row from the cascodes that they feed) or more current in the input stage, for which the 20 uA budget leaves about 1 uA.

Second cut: phase margin at 300 uA and at the rails
---------------------------------------------------

The ``loop`` bench's row of our own asks for 45 degrees at 3 uA and 300 uA, sunk and sourced. The second cut gives 14 to 55 degrees at 3 uA and negative margins at 300 uA, where the comparator's transconductance and the loop stage's have grown about tenfold and the crossover sits near 40 MHz, above the fold nodes' and the comparator's poles. Three attempts were recorded on AC at tt and 30 pF (3 uA / 300 uA margins, sourced):

#. Loop-stage resistors 1.1 kohm, Miller capacitors 8 fF, diode resistors 1.1 kohm: 23 / -98 degrees.
#. Loop-stage resistors 2.6 kohm: 23 / -40 degrees.
#. Loop-stage resistors 2.6 kohm, Miller capacitors 18 fF, diode resistors 0.5 kohm: 28 / -16 degrees, but with the layout's wire loads the 20 mV step at ss_hot then overshot by 32 %.

The time-domain rows hold at every corner all the same, because a transient passes through the high-current state in tens of nanoseconds. The row stays in ``signoff/pending`` with its best figure. The steps near the rails have the same cause: at VDD-0.25 V only the NMOS pair is on and the output PMOS is in triode. Three settings of the Miller capacitor gave 12, 14.5 and 17.6 % on the rising step at ff_hot and 26, 15 and 2.5 % on the falling step at ff_cold, so no single value met both. That row stays in ``signoff/pending`` too.

DC sweeps that restart from gmin stepping
-----------------------------------------

The first ``model`` bench swept the input stage and the comparators with ``dc``. Run by hand the sweeps took seconds, but under signoff every point of them started again from gmin stepping and one corner took over eight minutes. signoff runs ngspice with ``ngbehavior=hsa``, and the same deck with that one setting in a ``.spiceinit`` reproduced it (261 gmin steppings and a minute for one sweep, against 6 and 4 s without it). The operating point also moves by about 1 mV in VBNC between the two modes, so the block simulations keep signoff's settings and sweep by slow transient ramps instead.

Model agreement at ff_cold
--------------------------

The ``model`` bench meets ``model_settling`` at tt, ss_cold, ss_hot and ff_hot (7.1 to 11.2 %) but reads 23.2 % at ff_cold, where the model's rising edge settles in 3.46 us against the transistors' 2.81 us. The model's single node X cannot follow GN running ahead of GP in a large step, so its wind-up is slower than the transistors'. Five ways of setting the input stage's large-signal speed are recorded in the Rakline behavioural model note (section Agreement), and the row stays in ``signoff/pending`` with this figure.

Third cut: the loop at every output current
-------------------------------------------

The second cut missed the 20 mV overshoot at 30 pF (19.2 % at ff_cold), cycled on one ``static`` line at ss_cold and 30 pF, and overshot the 20 mV steps near the rails by up to 33.5 %. Every design below was tried on the extracted leaves. Each one changed only lines of the layout script's device tables, which ``make layout`` drew and ``signoff sim`` extracted, and the blocks were then run in exploratory ngspice decks built from that extraction with the kit's corner models and signoff's settings. The decks were a 20 mV step at mid-scale and 20 mV steps near both rails into 30 pF, five lines into 30 pF at ss_cold (1.65 V to 1.275 V, on to 0.15 V, 1.65 V, 1.83 V and 1.5 V, worst ``|Vout-Vin|`` over the last 200 ns), the hand-over on a 0.33 V step into 30 pF (as the ``comparator`` bench defines it), the loop broken at INN with 3 uA and 300 uA of load current (margin read as the ``loop`` bench reads it), and the full step into 600 pF at ss_hot. None of these runs is a ``signoff run``. The kept design was then run with ``signoff run``, and its figures are in the design note.

A first try changed the schematics instead and added the extracted wiring capacitance to them. It read the pull path's fix as a cure of every overshoot, because the schematic's single wide devices fall in other model bins than the layout's fingers (the second cut had met the same trap, see Overshoot and settling on the extracted layout). Those runs were discarded.

===== ============================================ ============ ============ ========= ============ ============= ============== ============ ==========
#     Design                                       20 mV, 30 pF Rails, 30 pF Lines,    Hand-over    Margin at     Margin at      600 pF       Slew,
                                                   ss_cold /    ss_cold /    30 pF,    ss_cold /    3 uA, ss_cold 300 uA,        settling,    ss_hot
                                                   ff_cold (%)  ff_cold (%)  ss_cold   ff_cold (ns) / ff_cold     ss_cold /      ss_hot (us)  (V/us)
                                                                                                    (deg)         ff_cold (deg)
===== ============================================ ============ ============ ========= ============ ============= ============== ============ ==========
0     second cut                                   18.7 / 19.2  30.0 / 33.5  1175 mV   61 / 33      -14 / -12     -226 / -68     4.76         3.84
1     pull diode 7 um (mirror ratio 0.5, as push), 9.1 / 12.2   3.8 / 12.4   1157 mV   61 / 38      5 / -2        -225 / -68     4.84         3.84
      its resistor 4.5 um
2     1 with loop-stage resistors of 1.5 kohm      4.4 / 8.6    0.0 / 8.8    1.1 mV    61 / 63      3 / -3        -183 / -114    5.97         3.78
3     1 with Miller capacitors of about 16 fF      0.2 / 5.3    7.5 / 0.0    1035 mV   70 / 44      21 / 11       -175 / -56     4.50         3.83
4     1 with Miller capacitors of about 40 fF      7.6 / 0.0    24.0 / 11.3  1.0 mV    95 / 60      34 / 27       -72 / -35      1.14         3.81
5     1 with Miller capacitors of about 32 fF      5.8 / 0.0    19.3 / 6.5   717 mV    87 / n.r.    33 / 24       -94 / -40      3.14         3.81
6     5 with loop-stage resistors of 2 kohm        6.8 / 0.0    18.6 / 5.5   0.8 mV    87 / 55      33 / 24       -143 / -52     4.99         3.79
7     5 with loop-stage resistors of 2.2 kohm      6.6 / 0.0    18.7 / 5.8   0.8 mV    87 / 861     33 / 24       -128 / -48     4.65         3.81
      (kept)
===== ============================================ ============ ============ ========= ============ ============= ============== ============ ==========

Each figure is the worse edge or the worse direction. The hand-over is the worse of the rising and falling 0.33 V steps; n.r. means that the deck's measure found no return of the gate within the line. The 861 ns of design 7 at ff_cold is the falling step, where the gate line drifts back towards rest on the output's own settling instead of turning round, so the measure follows that drift.

Other runs on the same base, not tabulated:

- Rc of 12.7 to 14.1 kohm with loop-stage resistors of 1.5 to 2 kohm (design 1's comparators) settled the 600 pF step in 4.87 to 5.58 us and cycled on the first ``static`` line (490 to 820 mV). Rc of 12.7 kohm with 1.5 kohm gave 4.96 us and 15.4 % at ff_cold.
- A drive stage of seven or eight loop-stage units (N = 7 or 8) settled 600 pF in 4.3 to 5.1 us but overshot 30 pF by 30 to 46 %, because the larger gate load slows the diode node at small currents.
- Longer diode resistors on both comparators (1.6 kohm) cycled on four of the five lines.
- A pull comparator with a 2 uA rest current (8/1 and 6/1) slowed the falling 600 pF edge to 5.78 us.

Cause. The pull path had 1.6 times the push path's loop gain, because its diode was 1.3 loop-stage NMOS widths against the push diode's two PMOS widths. Giving it two widths (design 1) removed the falling-edge overshoot and the 33.5 % falling step near VDD, which was the edge that the design note had misnamed. The ``static`` line cycle is the large-signal hand-over. After a large step the driving node (GP for a falling step) is far past its rest level, and the front end slews it back at a few volts per microsecond while the output keeps moving. A larger Miller capacitor pulls GP and GN back with the comparator's own output swing during the turn-round, and shorter loop-stage resistors keep Reff(I), and with it the Rc lead, large at high current. The capacitor also speeds the 600 pF tail, because the Miller integrator drives OUT1 past IN while the output approaches its level, so the two levers together met both ends. The cost is at the rails, where only one input pair is on and the larger capacitor leaves the loop with half its front-end gain (see Open: steps near the rails).

Fix. Design 7 is kept: the pull diode at 7 um with a 4.5 um resistor, Miller capacitors of 4.4 by 3.65 um (about 32 fF, a shape that the comparators' layout can wire without an m4 spacing error, where 4 by 4 um gave one), and loop-stage resistors of 9 um (about 2.2 kohm).

Open: phase margin at 300 uA
----------------------------

The ``loop`` bench now reads the margin at every 0 dB crossing with the phase unwrapped from 10 kHz. On the third cut at 30 pF it gives 22 to 37 degrees at 3 uA and negative margins from 100 uA up at every corner, with the front end lagging its ideal integrator by 70 to 80 degrees at the 20 to 25 MHz crossovers. Designs 3 to 7 above moved the 300 uA margin from -226 to between -72 and -143 degrees at ss_cold, and design 4, with the largest capacitor, came closest, but none reached the floor. The lag sits in the front end, where the floating control's device on the driving node is cut off at high current, so the driving node is fed through one fold path. The row stays in ``signoff/pending``. The time-domain rows at 30 pF and 1 nF, the ``transitions`` bench and the held-line ripple all hold at every corner.

Open: steps near the rails
--------------------------

With the 32 fF Miller capacitors the 20 mV steps near the rails overshoot by up to 24.6 % (``signoff run``, ff_hot), while the mid-scale steps stay under 10.7 %. Near a rail only one input pair conducts, so the front end's transconductance halves and the loop crosses lower, closer to the Rc zero. Designs 1 and 3 met the rails at ss_cold (3.8 and 7.5 %) but cycled on the ``static`` line, and designs 4 to 7 traded the line for the rails. With the second cut's three Miller-capacitor settings these are the attempts recorded on the row, which stays in ``signoff/pending``. A front end whose transconductance stays constant over the input range (the tail of a cut-off pair steered into the other pair) is the next thing to try, and it changes the structure, so it needs its own review.

Fourth cut: Cf into the summing mirror
--------------------------------------

The revised plan gives the loop a feedback capacitor Cf from INN into ``ba``, inside ``input_stage``, so that the gain from the front end's current to OUT1 is set by Cf, and asks for the comparator Miller capacitors Cc to be chosen from the slew budget and the loaded steps together. None of the designs below was drawn or kept. The drawn Cf of about 73 fF came later (section Landing cycle after a full-scale fall into 30 pF).

How they were run. Each design was added to the third cut's extracted leaves (the cells that ``signoff sim`` extracted from this commit's layout), as kit MIM capacitors and poly resistors written into the extracted netlists, or as gate and capacitor connections changed there, and run outside signoff through the project's own ``loop``, ``small`` and ``step`` decks with the kit's corner models and signoff's ngspice settings, one ngspice thread per run. The margins and loaded steps were read with the functions of ``scripts/loop_margin.py``, and the full step with ``scripts/step_edges.py``. Run unchanged, these decks gave the third cut the same figures as ``signoff sim`` (ss_cold, 30 pF: 36.6, 35.4, -149.3 and -45.6 degrees; ss_hot, 600 pF: 4.47 and 4.65 us, 3.74 and 4.01 V/us). Only the corners and loads named in the tables and the text were run, and 1 nF was not run on any of these designs.

The first table is the loop at 30 pF, margins sourced / sunk in degrees, and the worst closed-loop 10 mV step over 3, 30, 100, 300 and 500 uA both ways, overshoot in percent / ringing over the last microsecond in mV (0 where under 0.05 mV).

==== ============================================ =============== =============== =============== =============== =============== ===============
#    Design                                       3 uA, ss_cold   3 uA, ff_cold   300 uA,         300 uA,         Loaded steps,   Loaded steps,
                                                  (deg)           (deg)           ss_cold (deg)   ff_cold (deg)   ss_cold         ff_cold
==== ============================================ =============== =============== =============== =============== =============== ===============
0    third cut (kept, for reference)              37 / 35         22 / 27         -149 / -46      -48 / -32       8889 / 1846     4220 / 822
1    Cf 300 fF into ``ba``, Cc 128 fF (the plan's 45 / 49         40 / 44         90 / 60         55 / 29         1502 / 258      1227 / 214
     probe)
2    1 with Cc 32 fF (the third cut's)            69 / 76         47 / 56         -154 / -105     -66 / -54       6674 / 883      5281 / 909
3    1 with 5 kohm in series with Cf              45 / 50         40 / 45         76 / 12         19 / 11         1957 / 356      1509 / 260
4    1 with Cc 200 fF                             37 / 40         34 / 38         72 / 56         51 / 31         35.3 / 0        38.8 / 0
5    Cf 400 fF, Cc 160 fF, loop-stage resistors   44 / 48         39 / 44         92 / 65         66 / 39         29.3 / 0        34.5 / 0
     13.5 um
6    Cf 236 fF, Cc 32 fF push and 160 fF pull,    54 / 46         40 / 45         -43 / 69        -16 / 37        5733 / 1071     3373 / 608
     loop-stage resistors 13.5 and 6.75 um, 400
     fF on GP and 100 fF on GN
7    1 with Cf split, 150 fF into ``ba`` and 150  42 / 45         37 / 42         63 / 50         41 / 24         28.9 / 0        32.9 / 0
     fF into ``fa``
8    4 with Cf split, 150 fF into ``ba`` and 150  34 / 38         32 / 36         52 / 44         38 / 24         37.2 / 0        39.8 / 0
     fF into ``fa``
9    5 with Cf split, 200 fF into ``ba`` and 200  40 / 44         37 / 41         65 / 51         47 / 30         31.7 / 0        35.7 / 0
     fF into ``fa``
10   third cut with cross-gated rest loads        31 / 33         17 / 24         -159 / -48      -72 / -37       10512 / 2495    16116 / 3207
11   1 with cross-gated rest loads                42 / 48         38 / 44         85 / 56         45 / 18         1222 / 224      1411 / 255
12   third cut with each Cc moved from GN or GP   38 / 38         22 / 30         73 / -95        -74 / -42       5485 / 1076     3773 / 698
     to its cascode source (``bb``, ``fb``), 32
     fF
13   2 with each Cc moved to its cascode source   75 / 84         51 / 62         -131 / -167     -92 / -72       7400 / 1374     5191 / 996
14   1 with each Cc moved to its cascode source   53 / 58         46 / 52         -67 / -64       -40 / -33       5193 / 824      4082 / 646
15   4 with each Cc moved to its cascode source   45 / 49         41 / 46         -17 / -20       -10 / 10        3143 / 618      1768 / 339
18   Cf 300 fF, Cc 64 fF, pull diode resistor 1.5 54 / 60         44 / 50         70 / 42         37 / 24         9228 / 1797     5383 / 942
     um, loop-stage resistors 24 um
19   18 with Cc 48 fF and loop-stage resistors 30 58 / 64         45 / 52         58 / 33         26 / 19         11213 / 2286    13343 / 2495
     um
20   18 with the pull diode resistor at 3 um      54 / 60         44 / 50         70 / 39         37 / 22         9228 / 1797     5253 / 924
==== ============================================ =============== =============== =============== =============== =============== ===============

The second table is the 20 mV steps of ``small`` into 30 pF (mid-scale, and the worse of the four steps near the rails) and the full step into 600 pF at ss_hot, with the drift of OUT1-IN that the project's own ``step_drift`` row reads.

==== =============== =============== =============== =============== ===============
#    20 mV,          Rails,          600 pF settle,  600 pF slew,    Drift,
     ss_cold /       ss_cold /       ss_hot, rise /  ss_hot, rise /  ss_hot (mV)
     ff_cold (%)     ff_cold (%)     fall (us)       fall (V/us)
==== =============== =============== =============== =============== ===============
0    8.2 / 0.0       19.3 / 5.6      4.47 / 4.65     3.74 / 4.01     2.40
1    17.9 / 16.6     32.5 / 32.2     4.34 / 4.14     2.94 / 3.05     13.20
2    8.0 / 0.0       14.4 / 1.3      5.29 / 5.55     3.00 / 3.17     3.51
3    17.8 / 16.6     32.8 / 32.1     4.31 / 4.12     2.93 / 3.05     12.41
4    24.1 / 22.0     60.8 / 46.0     5.52 / 5.50     2.79 / 2.87     1.47
5    20.9 / 19.2     46.6 / 36.4     5.25 / 5.28     2.74 / 2.85     0.95
6    22.6 / 20.9     43.1 / 38.2     5.60 / 5.75     3.00 / 2.66     1.13
7    18.2 / 16.7     33.1 / 34.0     4.53 / 4.11     2.94 / 3.05     11.71
8    24.4 / 22.4     61.4 / 46.2     5.57 / 5.49     2.77 / 2.87     1.67
9    21.4 / 19.6     47.7 / 34.2     5.35 / 5.26     2.74 / 2.85     1.03
10   13.3 / 10.6     31.1 / 17.5     2.55 / 3.65     3.78 / 4.14     0.14
11   40.6 / 25.5     52.2 / 39.1     5.41 / 5.64     3.08 / 3.28     1.31
12   8.1 / 0.0       13.9 / 0.5      5.24 / 5.33     3.76 / 4.03     3.69
13   7.5 / 0.0       11.9 / 0.1      5.68 / 5.82     3.02 / 3.28     4.29
14   15.3 / 18.0     40.2 / 24.9     5.02 / 5.12     2.94 / 3.28     2.69
15   20.6 / 19.3     57.1 / 40.0     3.93 / 4.02     3.00 / 3.20     1.37
18   11.8 / 6.7      27.8 / 15.6     4.55 / 4.13     3.24 / 3.06     0.63
19   11.8 / 1.8      23.6 / 10.2     4.38 / 4.01     3.34 / 3.14     0.65
20   11.8 / 6.7      27.8 / 15.6     4.55 / 4.50     3.24 / 3.36     0.86
==== =============== =============== =============== =============== ===============

What they show.

- The loop. With Cc of 160 or 200 fF (designs 4, 5, 8 and 9), Cf holds the crossover between 4.3 and 17.7 MHz from 30 to 500 uA at ss_cold and ff_cold, where the third cut reaches 22 to 32 MHz at 300 and 500 uA, and those designs and design 7 (20.6 MHz at most) ring at no load current from 3 to 500 uA. With Cc of 128 fF and all of Cf into ``ba`` (designs 1, 3 and 11), 500 uA still rings. With Cc of 32 fF (design 2) 100 uA and up still ring. A hand reading: above the Rc zero the output path from VGP to OUT1 has a flat gain A = gm·Rc that grows with the output current, the comparator with Cc is an integrator 1/(s·Cc), and the Cf path returns sCf·OUT1 to the same node. The loop through Cf alone then has the flat gain A·Cf/Cc, and the outer loop is gm_in·A/(s·(Cc + A·Cf)), which tends to gm_in/(s·Cf) only where A·Cf is much larger than Cc. A flat inner loop gain of several crosses 0 dB wherever the next poles put it, which is what design 2 does at 30 to 40 MHz, so Cc must stay near Cf or above, and that costs the 3 uA margin (34 to 49 degrees) and the 3 uA steps (next point).
- The 3 uA sunk step (R47 of the plan's design review). With Cc of 128 fF or more, the 3 uA sunk step into 30 pF overshoots 26.8 to 39.8 %, and in designs 1, 3 to 5 and 7 to 9 the 20 mV steps of ``small`` overshoot 16.6 to 24.4 % at mid-scale and 32.1 to 61.4 % near the rails (design 11, 40.6 and 52.2 %), against 8.2 and 19.3 % for the third cut at ss_cold. The overshoot rows at 30 pF, met by the third cut, would be lost.
- Slew (R42). Designs 1 to 9 slew at 3.00 V/us or less on at least one edge at ss_hot (2.66 to 3.00 V/us), and design 11 at 3.08 V/us, against 3.74 V/us for the third cut. In designs 1 to 9 Cf times the rising rate is 0.71 to 1.10 uA, and splitting Cf between ``ba`` and ``fa`` (designs 7 to 9), which gives each pair's fold its own share, left the rate where it was, so the bound is not one pair's half tail. The Slew with Cf section of the design note has the budget.
- Settling. Designs 2, 4 to 6, 8, 9 and 11 settle the 600 pF step in 5.25 to 5.75 us at ss_hot. Designs 1, 3 and 7 settle in time, but OUT1-IN drifts by 11.7 to 13.2 mV after the falling edge, and their edges end 1.2 to 16.4 mV past their level. The cause of that drift was not traced.
- Each Cc moved from the gate node (GN for the push comparator, GP for the pull one) to that node's cascode source (``bb``, ``fb``), which feeds the same node through the cascode (designs 12 to 15). The comparator then no longer holds its own gate node, and every one of these designs encircles at 300 uA in at least one direction (worst -167 degrees). The 20 mV steps near the rails improved instead: design 12 read 13.9 % at ss_cold, 18.1 % at ss_hot and 18.3 % at ff_hot, and the same design with 24 fF (run at tt, ss_hot and ff_hot only) read 3.3, 13.0 and 15.2 %, against the third cut's 14.2, 24.5 and 24.6 %. Both settle the 600 pF step in 5.24 to 5.40 us at ss_hot, over the 5 us row, and 48 fF gave 5.11 and 5.18 us with 26.2 % near the rails. Halving the loop-stage resistors (7 um) with 32 fF made the settling 5.61 and 5.73 us.
- Shorter comparator diode resistors (designs 18 to 20, and a grid of 112 variants run at 3 and 300 uA at ss_cold, most of them at ff_cold too with the 600 pF step at ss_hot: Cf of 0 to 350 fF, Cc of 32 to 64 fF, or 48 and 64 fF push with 96 and 128 fF pull, diode resistors of 0.5 to 4.5 um, loop-stage resistors of 9 to 30 um). A diode without much resistance makes each comparator more of a plain mirror at high current, so less Cc holds the 300 uA case. Two of the 88 variants run at both corners kept every 3 and 300 uA margin at 30 degrees or more, and none at 45. At ff_cold the 3 uA margins were 37 to 51 degrees, the 3 uA sunk step overshot 17 to 33 %, and the 600 pF step slewed at 2.65 to 3.56 V/us on the rise and 2.90 to 3.39 V/us on the fall at ss_hot. The three candidates that were run further (18 to 20) still ring at 500 uA sourced at ss_cold and ff_cold, and design 19 at 300 uA sourced at tt too. Their 20 mV steps overshoot 16.2 to 18.1 % at ss_hot, and 18.3 % at ff_hot for designs 18 and 20, where the third cut meets the 15 % ``overshoot`` row.
- 5 kohm in series with Cf (design 3), the plan's cure for a bump near 50 MHz, lowered the 300 uA margins to 12 and 11 degrees sunk (ss_cold, ff_cold) and to 19 degrees sourced at ff_cold, and left the rest about where design 1 had it. None of designs 1 to 9 crossed 0 dB more than once at 3 or 30 uA at ss_cold or ff_cold, so the bump was not seen on the extracted leaves.

The rows ``phase_margin``, ``load_step_overshoot``, ``load_step_ringing`` and ``loop_agreement`` stay in ``signoff/pending`` with the third cut's figures, after these attempts and those of the earlier sections. The next step is a front end whose large-signal current grows with the input difference (an adaptive tail), so that Cf and a Cc near Cf no longer bound the slew, and a Cc that falls at small output currents. Both change the structure, so they need their own review first.

Bias lines kicked by the full step
----------------------------------

The rest loads pass several microamperes between GP or GN and their rest lines VRP and VRN, which are diode lines of 0.25 uA. During the full step GP and GN swing by volts, and at 600 pF VRP rises by 0.68 to 1.07 V and VRN and VFN fall by up to 0.26 and 0.31 V (``signoff sim`` at every corner, design note, section Where the full step stops). They recover with a τ of about 2 us, and OUT1-IN drifts by 1.15 mV (tt) to 4.96 mV (ff_hot) after the edge, against the project's own ``step_drift`` row of 0.5 mV.

Each diode can take current in one direction only: VRP's PMOS diode pulls up and its 0.25 uA sink cannot pull down, and VRN's NMOS diode the other way. Four designs were run on it, as in the section above, with the full step into 600 pF at all five corners, ``small`` at the corners named below and the 3 uA loop at ss_cold and ff_cold. Designs 10 and 11 are in the tables above. Design 10 gates each rest load from the other class-AB node instead of a rail (the PMOS loads on GP from GN, the NMOS loads on GN from GP). GP and GN move together, so a load is cut off exactly when it would push current against its diode. Design 16 does that for the PMOS loads alone, and design 17 raises VRP's sink instead, at 0.75 uA of extra supply current.

==== ============================ ================================== ================== ==============
#    Rest loads                   Drift, tt / ss_cold / ss_hot /     Largest VRP and    Largest VFN
                                  ff_cold / ff_hot (mV)              VRN kick (mV)      kick (mV)
==== ============================ ================================== ================== ==============
0    third cut (``signoff sim``)  1.15 / 2.84 / 2.40 / 3.48 / 4.96   1072, -264         -308
10   cross-gated rest loads       0.04 / 0.40 / 0.14 / 1.26 / 0.66   210, -97           -105
16   PMOS rest loads gated from   0.63 / 0.40 / 1.09 / 0.85 / 1.85   -195, -279         -326
     GN, NMOS loads as before
17   VRP sink raised from 0.25 to 4.93 / 2.60 / 3.90 / 7.10 / 8.26   814, -281          -328
     1 uA
==== ============================ ================================== ================== ==============

- Design 10 cut the kick to 210 mV at most and the drift to 0.04 to 0.40 mV at tt, ss_cold and ss_hot, but left 1.26 and 0.66 mV at ff_cold and ff_hot. It was not kept, because in the same runs its 20 mV step at ff_hot overshot 15.3 % (the ``overshoot`` row allows 15 %), the steps near the rails rose to 23.6 to 31.1 % at four corners, and the 3 uA margins at ff_cold fell to 17 and 24 degrees. It also moved where the edges stop: nine of its ten full-step edges end 14 to 113 mV past their level, with settling of 2.55 to 4.41 us at every corner. With Cf (design 11) the drift was 1.31 mV at ss_hot.
- Design 16 removed VRP's kick, but VRN and VFN still fall by up to 0.28 and 0.33 V, and the drift is 0.40 to 1.85 mV. Its 20 mV step reads 14.0 % at ss_hot and its rail steps 16.9 to 29.6 % (tt not run).
- Design 17 only lowered VRP's kick to 0.20 to 0.81 V. The drift rose to 2.60 to 8.26 mV and the 600 pF rise at ss_hot settled in 5.73 us.
- Designs 4 and 5, whose edges end past their level, read 0.95 to 1.47 mV at ss_hot.

``step_drift`` stays in ``signoff/pending``. The kick of VRN and VFN remains in every design but 10, and design 10's residue at the ff corners was not traced. Limiting each load's current instead of gating it, and a VFN stack that does not stand on VRN, are what is left to try.

Landing cycle after a full-scale fall into 30 pF
------------------------------------------------

A full-scale fall from VDD-0.15 V into 30 pF that lands on 0.9 to 1.3 V could end its line in a rail-to-rail cycle at 3.0 V and -20 °C. The ``landing`` bench of the whole drawn buffer (``signoff sim signoff/rakline_core.toml landing --corner ss_cold`` at commit ccb74fd) found it in 7 of the 20 mismatch samples at ss_cold (samples 1, 3, 7, 8, 10, 17 and 19). Sample 7 cycled by 1918 mV peak to peak at 1.1 V with about 230 uA of supply current. Every corner settled without mismatch, but exploratory runs of the same extraction cycled without mismatch at ss, 3.0 V and -20 °C with low or typical passives, and at tt, 3.0 V and -20 °C in sample 7. The corners of CI carry high passives at 3.0 V, and no bench had landed a large fall into 30 pF low in the range, so nothing had shown it.

The cycle is a late hand-over. In sample 7 at 1.1 V the period was 380 ns. The pull comparator drove OUT1 about 1 V below IN before it let go, because GP climbed back from about 1.2 V at about 6 V/us, and the push comparator then drove the output about 0.9 V above IN at up to 1.2 mA, the same way round. Both half-cycles run through the 100 to 1000 uA states in which the ``loop`` bench finds the 30 pF loop encircling -1.

The levers were first tried one at a time in exploratory runs outside signoff, on the whole buffer's extraction with the change written into the netlist and with the kit's mismatch draws left in place. Each ran one fall from VDD-0.15 V to the level into 30 pF, held for a line, on eight cases that all cycled: ss_cold samples 1, 7 and 17 at 1.1 V and 19 at 1.0 V, ss at 3.0 V and -20 °C with low passives at 0.9 and 1.1 V and with typical passives at 1.1 V, and tt at 3.0 V and -20 °C, sample 7, at 1.1 V. A case cycles where the output's peak to peak over the last microsecond exceeds 2 mV.

============================================== ============== ============================
Change                                         Cases that     600 pF settling, ss_hot,
                                               cycle (of 8)   rise / fall (us)
============================================== ============== ============================
none                                           8              4.36 / 4.59
Cc 64 fF                                       4              1.07 / 0.95
Cc 128 fF                                      2              5.36 / 5.40
loop-stage resistors 7.5 um (9 um drawn)       4              4.86 / 5.11
loop-stage resistors 4.5 um                    0              5.68 / 5.96
Rc 80 um (64 um drawn)                         1              6.17 / 6.37
tails and fold sources doubled (diagnostic)    8              not run
rest loads 10 um (20 um drawn)                 2              5.48 / 5.73
ideal 10 or 15 fF from OUT1 into ``ba``        2              not run
ideal 20 fF from OUT1 into ``ba``              0              4.40 / 4.64
ideal 30 fF from OUT1 into ``ba``              0              4.42 / 4.66
============================================== ============== ============================

Doubling the front end's currents changed nothing, so the front end's slewing current alone does not set the hand-over. Shorter loop-stage resistors stop the cycle but undo the shrinking Reff that settles the 600 pF step. Cc of 64 fF leaves half the cases cycling, and Cc of 128 fF or a longer Rc costs the 600 pF settling. A capacitor from OUT1 into ``ba`` works on the cause. It is the plan's Cf at a fraction of the plan's 300 fF, and it feeds OUT1's own slope through the summing mirror into GN, so the comparators turn round while OUT1 is still moving fast instead of after it has overshot.

Three designs with Cf were then drawn or run:

#. Cf of about 35 fF (the MIM of each Cc) with the drawn loop-stage resistors. At every corner of CI every row held that had held before, and all 20 ss_cold samples settled at every landing level (``signoff run signoff/rakline_core.toml``, worst ripple 0.78 mV). The independent review of the revision then found two faults at crossings that CI does not run. At ss, 3.0 V and -20 °C with low passives, where the MIM is at its smallest (29 fF), samples still cycled (the review's samples 7 and 17 at 1.2 V, 915 and 743 mV, and sample 6 of the drawn layout's own draw, 1050 mV, in ``make crossings``). At ff with high passives the 600 pF step settled in 5.40 us (rise, ff at -20 °C) and 5.30 us (fall, ff at 85 °C), against 4.63 and 4.89 us without Cf, because Cf's 0.25 uA during the 600 pF slew turns the comparators round earlier and the edge stops up to twice as far short.
#. Cf of about 60 fF with Rc shortened to 56 um to win the settling back. No case cycled in 80 runs at the low-passive crossing and tt at 3.0 V and -20 °C, but the 20 mV step into 30 pF overshot 15.9 % at ss_hot and 17.2 % at ff_hot, over the 15 % row.
#. Cf of about 73 fF with loop-stage resistors of 14 um (kept). The longer resistors let the drive stage take more of the current while the 600 pF step slews, which wins back what Cf costs there, and Cf keeps the 30 pF hand-over in time. The steps towards it are in the table below, each on the cases that had failed before (the eight above plus the low-passive crossing's samples 1, 3, 7, 17 and 19 at 1.1 and 1.2 V).

========================================== ============= ===================== ====================== ================
Cf, loop-stage resistors, Rc               Cases that    600 pF settling, ff,  600 pF settling, ff,   20 mV into 30 pF,
                                           cycle, of run -20 °C, high passives 85 °C, high passives   ss_hot (%)
                                                         (us)                  (us)
========================================== ============= ===================== ====================== ================
none, 9 um, 64 um                          all           4.63 / 3.54           3.45 / 4.89            11.95
48 fF, 9 um, 64 um                         0 of 3 run    5.53 / 4.65           5.08 / 5.44            not run
48 fF, 13.5 um, 64 um                      5 of 22       4.36 / 2.86           0.83 / 1.58            not run
60 fF, 11 um, 64 um                        0 of 10       5.15 / 3.31           4.26 / 4.71            11.89
60 fF, 9 um, 60 um                         0 of 10       5.17 / 4.15           4.62 / 4.99            15.54
73 fF, 12 um, 64 um                        0 of 10       5.06 / 2.65           4.03 / 4.43            12.09
73 fF, 13 um, 64 um                        0 of 10       4.84 / 0.67           3.24 / 3.77            12.38
73 fF, 14 um, 64 um (kept)                 0 of 10       4.61 / 2.21           1.79 / 2.71            12.69
86 fF, 14 um, 64 um                        0 of 10       4.80 / 0.67           3.02 / 3.42            12.54
========================================== ============= ===================== ====================== ================

Drawn, the kept design meets every binding row at every corner of CI in the release runs at commit 13d4a15, and the ``landing`` rows at every corner and in all 20 mismatch samples at ss_cold (worst ripple 0.73 mV). At the crossings every landing line of every sample settles and the 600 pF step settles in at most 4.69 us (Rakline crossing runs note, section With Cf). Cf moved the loop too. At 30 pF the worst 300 uA margin rose from -149 to -26 degrees, at 1 nF every case up to 300 uA now has a positive margin, and ``loop_agreement`` is met. ``step_drift`` fell at every corner and is met at ss_hot (0.41 mV). Two figures moved the other way. The 600 pF edges at tt and ss_cold now end 17 to 46 mV past their level and settle in 2.9 to 4.0 us, where they settled in 0.7 to 2.4 us before, still within the 5 us rows. ``model_settling`` is met at tt and ss_cold but no longer at ss_hot (217 %, against 11.8 % before), because the transistors' edges there now stop only 11 to 12 mV short, where a few millivolts of the model's error decide the figure (Rakline behavioural model note, section Agreement).

Rest current after a 300 mV fall into 600 pF
--------------------------------------------

The ``offset`` bench read the supply current only at the end of its 100 mV fall into 30 pF. With the 300 mV steps into 600 pF added (1.35, 1.65, 1.95 and 1.65 V, one line each), ``signoff sim signoff/rakline.toml offset --corner tt --samples 30 --schematic`` at commit 9883b27 gave 15.25 to 20.63 uA, and sample 10 drew 20.63 uA at the end of the fall to 1.65 V, against 20 uA. On the extracted leaves the same command gave 15.57 to 19.47 uA (sample 21), so ``offset_iq`` is met in CI, where the leaves are extracted and the mismatch draws differ from the schematic's.

Cause. A probe of sample 10 on the schematic (the bench deck with the devices' currents written out, outside signoff) shows the output at rest on the pull comparator's edge of the dead zone after the fall: VGN at 0.449 V, the output stages carrying about 50 nA into 600 pF, and GP 62 mV lower than after the rise. The pull comparator's PMOS then carries 6.98 uA, all of it taken by its NMOS, which has left triode and saturated, against 3.06 uA after the rise. A fall that ends by creeping into 600 pF stops where the output current fades, which is at the edge, so the pull comparator draws its NMOS's saturation current, about twice its unit. Without mismatch the same edge costs 4.61 uA against 2.35 uA. The spread between samples comes from GN's level, which the translinear stacks in ``bias`` set through devices of 1 to 2 um²: at the edge GN sat 24 mV above its level without mismatch.

Four changes were tried on copies of the schematics, each with ``offset`` (30 samples) and ``loop``, ``step``, ``small`` and ``transitions`` at the five corners, all with ``--schematic`` on 2026-12-25. The columns give the worst figure of the rows that are listed as missed, and the reference line is the circuit as drawn.

======================================================= ========== ========== ========== ========== ========== ==========
Change                                                  offset_iq  overshoot  phase      load step  load step  step
                                                        (uA)       near the   margin (°) overshoot  ringing    drift (mV)
                                                                   rails (%)             (%)        (mV)
======================================================= ========== ========== ========== ========== ========== ==========
none                                                    20.63      16.92      -8.2       1133       203.8      5.08
F: pull NMOS 10/1 to 7.5/1, a skew of 1.5               19.08      20.50      not run    not run    not run    not run
E: the pull comparator and its diode at two thirds      18.35      17.16      -14.4      1176       213.2      5.56
L: pull PMOS 10/1, NMOS 8.3/1, diode kept               19.45      17.01      -4.4       1148       206.6      7.43
M: bias replicas 2/2, 4/1, 4/2 and 8/1                  40.82      not run    not run    not run    not run    not run
======================================================= ========== ========== ========== ========== ========== ==========

F narrows the pull side of the dead zone, and the steps near the rails overshoot 21 % more at ss_hot. E (PMOS 8/1, NMOS 6.7/1, diode 4.7/0.5 over a 7.4 um resistor) keeps the skew and the slew but moves the pull diode's pole down, so the margins fall by up to 9.4 degrees and the loop's count disagrees with its step at ss_cold. L lowers the pull path's gain: the margins rise, but the step drift grows by 46 % at ff_hot, the 600 pF fall at ss_hot settles in 4.95 us, and the count disagrees at tt into 1 nF. M lengthens the translinear replicas to shrink their mismatch, and the changed lengths move every sample's rest current to 34 to 41 uA. Each worsens a listed miss by more than a tenth or loses a met row, so none was kept. The row holds on the extracted leaves, and the schematic's miss is listed in ``signoff/pending``.
