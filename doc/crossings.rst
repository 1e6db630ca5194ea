Rakline crossing runs
=====================

The corners of CI move the passives with the transistors. The crossings below are the combinations that the specification's ranges allow but CI does not run: the skewed processes at both temperatures, ss hot with low resistors and capacitors, ff at both temperatures with high ones, and ff hot at the low supply. They live in ``crossings/rakline_crossings.toml``, outside ``signoff/``. That configuration includes ``signoff/rakline.toml`` and adds eight corners with names of their own, because a corner of an included file can't be changed.

``make crossings`` runs the shortest case of ``small`` (30 pF and 1 nF), ``step`` (600 pF), ``powerup``, ``idle`` (600 pF), ``static`` (600 pF) and ``transitions`` (30 pF) once at each crossing with ``signoff sim``, one run at a time. It also runs the ``landing`` bench of the whole buffer, with the 20 mismatch samples of CI, at three crossings of its own in ``crossings/rakline_core_crossings.toml``: ss devices at 3.0 V and -20 °C with low and with typical passives, and tt devices at 3.0 V and -20 °C. The first table below comes from that target, run once on 2026-12-24 on the second cut, with every leaf simulated from its extracted layout. The ``loop``, ``comparator``, ``line`` and ``offset`` benches were not run at the crossings.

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

Every 600 pF, 1 nF and power-up figure holds at every crossing. The 20 mV steps into 30 pF miss at the cold crossings with a slow NMOS or slow passives (sf_cold 15.1 %, fs_cold 22.4 %) and at ss hot with low passives (18.8 %), and the steps near VDD miss at five crossings. These are the same two misses as at the CI corners of the second cut (overshoot and ``overshoot_rails``, both then in ``signoff/pending``), with the fs_cold crossing the worst mid-scale case found (22.4 %, against 19.2 % at ff_cold). No block stopped working at any of these runs, but these cases did not include a full-scale fall into 30 pF that lands low in the range (see the last section).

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

Every 600 pF, 1 nF, power-up and ``transitions`` figure holds at every crossing, and no line of these benches cycles. The 20 mV mid-scale step into 30 pF misses at two hot crossings, slow devices with low passives (ss hot, 20.1 %) and fast devices at the low supply (ff hot at 3.0 V, 16.5 %), and the steps near the rails miss at five crossings. Both were listed in ``signoff/pending``.

With Cf
-------

Cf and the loop-stage resistors of 14 um were run at the crossings at commit 13d4a15, every leaf extracted, and the ``landing`` bench on the whole buffer's extraction. The commands were those of ``make crossings``, each given its own ``--out`` folder so that several could run side by side, on 2026-12-25.

================================= ======= ======= ======= ======= ======= ======= ======= ======= ============
Figure                            sf      sf      fs      fs      ss hot  ff cold ff hot  ff hot  Limit
                                  cold    hot     cold    hot     rc low  rc high rc high 3.0 V
================================= ======= ======= ======= ======= ======= ======= ======= ======= ============
overshoot, 30 pF (%)              4.67    8.04    1.93    3.29    19.18   0.01    4.83    15.72   at most 15
overshoot, 1 nF (%)               0.28    0.35    0.26    0.34    0.21    0.40    0.50    0.23    at most 15
overshoot_rails, 30 pF (%)        12.8    21.8    8.6     17.5    29.5    0.1     14.6    27.2    at most 15
settle_rise, 600 pF (us)          0.77    0.95    3.40    1.82    2.40    4.69    2.41    2.57    at most 5
settle_fall, 600 pF (us)          3.80    0.82    2.74    2.09    2.77    1.60    3.14    3.28    at most 5
slew_rise, 600 pF (V/us)          5.70    4.52    6.47    4.90    3.47    6.85    5.79    4.07    at least 3
slew_fall, 600 pF (V/us)          6.79    5.23    6.17    4.84    3.75    7.26    5.88    4.36    at least 3
supply without reference (uA)     0.009   0.040   0.007   0.022   0.025   0.017   0.037   0.023   at most 20
settling after power-up (us)      0.75    0.96    3.41    1.82    2.41    4.69    2.40    2.57    at most 5
held-line current, 600 pF (uA)    16.8    17.5    18.0    18.4    17.0    18.3    19.0    17.2    at most 20
held-line ripple, 600 pF (mV)     0.02    0.20    0.02    0.06    0.05    0.04    0.16    0.13    at most 2
static_error, 600 pF (mV)         2.76    3.98    2.16    2.00    2.03    3.04    4.26    3.05    at most 6
transitions, 30 pF (mV)           2.11    3.79    1.82    1.25    1.72    2.36    3.35    2.65    at most 6
transitions ripple, 30 pF (mV)    0.098   1.080   0.036   0.024   0.088   0.004   0.192   0.144   at most 2
================================= ======= ======= ======= ======= ======= ======= ======= ======= ============

Every 600 pF, 1 nF, power-up, held-line and ``transitions`` figure holds at every crossing, and no line cycles. The 600 pF step settles in at most 4.69 us (ff with high passives at -20 °C). The 20 mV mid-scale step into 30 pF misses at the same two hot crossings as before, slow devices with low passives (19.18 %) and fast devices at the low supply (15.72 %), and the steps near the rails miss at four crossings. Both are listed in ``signoff/pending``.

The ``landing`` bench lands full-scale falls and rises into 30 pF on 0.9, 1.0, 1.1, 1.2 and 1.3 V, each at the crossing without mismatch and in the 20 fixed-seed mismatch samples of CI.

All three crossings are at 3.0 V and -20 °C.

========================= ============ ============ ========================= ==========================
Devices and passives      Ripple (mV)  Error (mV)   Ripple, 20 samples (mV)   Split, 20 samples (mV)
========================= ============ ============ ========================= ==========================
ss, low passives          0.49         0.65         0.04 to 1.03              0.34 to 2.17
ss, typical passives      0.61         1.26         0.004 to 0.82             0.79 to 2.04
tt, typical passives      0.01         1.36         0.001 to 0.40             0.27 to 1.72
========================= ============ ============ ========================= ==========================

No landing line cycles at any of the three crossings, and every figure is within its row (at most 2 mV of ripple and 6 mV of error or split).
