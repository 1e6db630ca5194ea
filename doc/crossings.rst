Rakline crossing runs
=====================

The corners of CI move the passives with the transistors. The crossings below are the combinations that the specification's ranges allow but CI does not run: the skewed processes at both temperatures, ss hot with low resistors and capacitors, ff at both temperatures with high ones, and ff hot at the low supply. They live in ``crossings/rakline_crossings.toml``, outside ``signoff/``. That configuration includes ``signoff/rakline.toml`` and adds eight corners with names of their own, because a corner of an included file can't be changed.

``make crossings`` runs the shortest case of ``small`` (30 pF and 1 nF), ``step`` (600 pF), ``powerup``, ``idle`` (600 pF) and ``static`` (600 pF) once at each crossing with ``signoff sim``, one run at a time. Every figure below comes from that target, run once on 2026-12-24 on the commit that added this note, with every leaf simulated from its extracted layout. The ``loop``, ``comparator``, ``line`` and ``offset`` benches were not run at the crossings.

================ ======== ======= ======= =========
Corner           Process  Supply  Temp    Passives
================ ======== ======= ======= =========
sf_cold          sf       3.3 V   -20 °C  typical
sf_hot           sf       3.3 V   85 °C   typical
fs_cold          fs       3.3 V   -20 °C  typical
fs_hot           fs       3.3 V   85 °C   typical
ss_hot_rc_low    ss       3.0 V   85 °C   low
ff_cold_rc_high  ff       3.6 V   -20 °C  high
ff_hot_rc_high   ff       3.6 V   85 °C   high
ff_hot_3v0       ff       3.0 V   85 °C   low
================ ======== ======= ======= =========

================================= ======= ======= ======= ======= ======= ======= ======= ======= ============
Figure                            sf      sf      fs      fs      ss hot  ff cold ff hot  ff hot  Limit
                                  cold    hot     cold    hot     rc low  rc high rc high 3.0 V
================================= ======= ======= ======= ======= ======= ======= ======= ======= ============
overshoot, 30 pF (%)              15.1    1.69    22.4    9.39    18.8    2.72    1.64    11.2    at most 15
overshoot, 1 nF (%)               0.28    0.36    0.26    0.34    0.21    0.39    0.51    0.23    at most 15
overshoot_rails, 30 pF (%)        27.9    11.9    32.9    6.54    22.8    17.8    7.05    17.0    at most 15
settle_rise, 600 pF (us)          2.85    4.29    0.62    3.95    3.87    3.75    4.28    4.03    at most 5
settle_fall, 600 pF (us)          2.46    3.66    0.57    4.06    3.57    0.94    4.35    3.90    at most 5
slew_rise, 600 pF (V/us)          6.40    4.80    7.08    5.16    3.53    8.74    6.68    4.20    at least 3
slew_fall, 600 pF (V/us)          7.63    5.77    7.08    5.39    4.17    9.12    6.97    4.79    at least 3
supply without reference (uA)     0.013   0.038   0.004   0.023   0.027   0.018   0.033   0.023   at most 20
settling after power-up (us)      2.85    4.29    0.62    3.95    3.88    3.71    4.28    4.04    at most 5
held-line current, 600 pF (uA)    16.7    17.3    18.0    18.3    16.9    18.2    18.8    17.1    at most 20
held-line ripple, 600 pF (mV)     0.03    0.20    0.02    0.06    0.06    0.04    0.16    0.14    at most 2
static_error, 600 pF (mV)         2.79    4.04    2.15    2.07    2.09    3.08    4.31    3.11    at most 6
================================= ======= ======= ======= ======= ======= ======= ======= ======= ============

Every 600 pF, 1 nF and power-up figure holds at every crossing. The 20 mV steps into 30 pF miss at the cold crossings with a slow NMOS or slow passives (sf_cold 15.1 %, fs_cold 22.4 %) and at ss hot with low passives (18.8 %), and the steps near VDD miss at five crossings. These are the same two misses as at the CI corners (overshoot and ``overshoot_rails``, both in ``signoff/pending``), with the fs_cold crossing the worst mid-scale case found (22.4 %, against 19.2 % at ff_cold). No block stopped working at any crossing.

Third cut
---------

``make crossings`` was run once more on the third cut (commit a3a55ae, every leaf extracted), with the ``transitions`` bench at 30 pF added to its cases. The ``loop``, ``comparator``, ``line`` and ``offset`` benches were again not run at the crossings.

================================= ======= ======= ======= ======= ======= ======= ======= ======= ============
Figure                            sf      sf      fs      fs      ss hot  ff cold ff hot  ff hot  Limit
                                  cold    hot     cold    hot     rc low  rc high rc high 3.0 V
================================= ======= ======= ======= ======= ======= ======= ======= ======= ============
overshoot, 30 pF (%)              3.72    7.43    0.31    3.52    20.1    0.01    4.40    16.5    at most 15
overshoot_rails, 30 pF (%)        12.6    23.6    7.81    18.7    30.7    0.07    14.9    29.1    at most 15
settle_rise, 600 pF (us)          2.16    3.89    2.36    3.37    3.77    4.69    3.67    3.94    at most 5
settle_fall, 600 pF (us)          2.88    3.90    2.69    4.50    4.01    3.71    4.96    4.32    at most 5
static_error, 600 pF (mV)         2.79    4.02    2.20    2.05    2.04    3.11    4.36    3.07    at most 6
transitions, 30 pF (mV)           1.76    3.70    1.82    1.17    1.72    2.01    3.45    2.71    at most 6
transitions ripple, 30 pF (mV)    0.14    1.12    0.12    0.03    0.12    0.003   0.20    0.15    at most 2
================================= ======= ======= ======= ======= ======= ======= ======= ======= ============

Every 600 pF, 1 nF, power-up and ``transitions`` figure holds at every crossing, and no line cycles. The 20 mV mid-scale step into 30 pF misses at two hot crossings, slow devices with low passives (ss hot, 20.1 %) and fast devices at the low supply (ff hot at 3.0 V, 16.5 %), and the steps near the rails miss at five crossings. Both are listed in ``signoff/pending``.
