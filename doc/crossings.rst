Crossings
=========

The five corners pair the slow process with the low supply and the fast process with the
high one. The crossings that the corner list leaves out are run once, outside CI, with the
shortest bench of each block, by crossings/crossings.toml:

=============== ======= ======= ====== ========= =======================================
Crossing        Process Supply  Temp   Passives  Why
=============== ======= ======= ====== ========= =======================================
ss_cold_bcs     ss      1.08 V  −40 °C bcs       slow devices with the smallest R and C
ff_hot_low      ff      1.08 V  85 °C  wcs       most leakage at the least supply
tt_hot_low      tt      1.08 V  85 °C  typical   typical devices, hot, low supply
=============== ======= ======= ====== ========= =======================================

Run
---

``make crossings CORES=2``, which runs ``signoff run crossings/crossings.toml -j 2``, on
the tree of commit 84d0370 (2026-12-23). The comparator core is the extracted layout; the
sampler and the arrays are schematics. The spec check took 1831 s of wall time on two
cores. Its verdict is SIGNOFF FAIL, on the overstress row alone, which stands in
signoff/pending for every corner (see the design note Voltage stress).

Figures
-------

================================ ============ ============ ============ =========
Bench and figure                 ss_cold_bcs  ff_hot_low   tt_hot_low   Limit
================================ ============ ============ ============ =========
conversions: dc_error_lsb        0            0            0            ≤ 3 LSB
trim: span_mv                    26.20        25.77        27.76        ≥ 20 mV
trim: weight_drift_pct           −8.5         +3.5         +3.9         ±12 %
tracking: settle_error_lsb       0.00007      0.018        0.003        ≤ 0.5 LSB
stress: peak_ratio               1.192        1.172        1.178        ≤ 1.0
stress: top_min_v, top_max_v     −0.11, 1.07  −0.02, 1.05  −0.05, 1.05
startup: bias_ratio              1.000        1.000        1.000        0.95–1.05
headroom: margin_mv              37.6         122.1        150.9        ≥ 0 mV
headroom: latch pair mV          37.6         181.3        150.9
stability: phase_margin_deg      78.8         152.0        136.5        ≥ 60°
stability: loop_gain_db          15.0         0.7          1.8
================================ ============ ============ ============ =========

Every block works at every crossing, and every row but overstress is met. The worst
device of the stress bench is the same at all three, the gate-drain of the PMOS of the
latch's set inverter (Miller overshoot of an ordinary gate), as at the corners.

Two things are tighter here than at the corners:

- The latch pair's headroom at ss_cold_bcs is 37.6 mV against 58.8 mV at ss_cold (worst-
  case passives). Only the passives differ between the two; which of the resistors and
  capacitors takes the 21 mV was not separated. It stays above the 30 mV margin.
- At 1.08 V and 85 °C the regulator's pass device is near dropout and its loop gain falls
  to 0.7 dB (ff) and 1.8 dB (tt), so the rail follows vdda there rather than vref; the
  phase margin is large because the loop barely has gain. The trim weight still drifts
  only +3.5 % and +3.9 %, and the conversions are exact, so no row moves.

No block stopped or missed a binding row other than overstress, so no new row was added
to the project's configuration. The fast-hot-low crossing with the corner list's own
passives is a row of signoff/sar10.toml already (dc_ff_hot_low_supply).

Bias capacitor
--------------

The PMOS capacitor from pbias to vdda (design note Supply ripple moves the trim weight)
came after the run above. The comparator's short testbenches were run again at the
three crossings on the extracted core with it (``signoff sim crossings/crossings.toml
BENCH --corner CROSSING`` for startup, headroom, trim and stability, on the tree of
commit 675ab1b):

================================ ============ ============ ============
Bench and figure                 ss_cold_bcs  ff_hot_low   tt_hot_low
================================ ============ ============ ============
startup: bias_ratio              1.000        1.000        1.000
headroom: margin_mv              37.6         122.2        149.2
trim: span_mv                    26.20        25.77        27.76
trim: weight_drift_pct           −8.5         +3.5         +3.9
stability: phase_margin_deg      78.8         152.0        136.5
================================ ============ ============ ============

Every figure is within 2 mV or 0.1 % of the run before. The conversions, tracking and
stress testbenches were not run again at the crossings.
