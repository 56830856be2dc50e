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
the tree of commit d3d9ba6 (2026-12-25), the tree of the CI run on commit 4938c86 with the
supply step testbench's vref figure added. The comparator core is the extracted layout;
the sampler and the arrays are schematics. The spec check took 1848 s of wall time on two
cores (61.4 run-minutes), beside the CI run on the six other cores. Its verdict is
SIGNOFF FAIL, on the overstress row alone, which stands in signoff/pending at every corner
(see the design note Voltage stress).

Figures
-------

================================ ============ ============ ============ =========
Bench and figure                 ss_cold_bcs  ff_hot_low   tt_hot_low   Limit
================================ ============ ============ ============ =========
conversions: dc_error_lsb        0            1            0            ≤ 3 LSB
trim: span_mv                    25.70        29.58        30.98        ≥ 20 mV
trim: weight_drift_pct           −12.0        +9.0         +9.3         ±12 %
tracking: settle_error_lsb       0.0004       0.019        0.003        ≤ 0.5 LSB
stress: peak_ratio               1.093        1.079        1.065        ≤ 1.0
stress: top_min_v, top_max_v     −0.07, 1.05  0.08, 1.04   0.03, 1.04
startup: bias_ratio              1.000        1.000        1.000        0.95–1.05
headroom: margin_mv              55.2         84.0         163.1        ≥ 0 mV
headroom: latch pair mV          55.2         226.5        180.8
stability: phase_margin_deg      77.8         87.0         86.3         ≥ 60°
stability: loop_gain_db          45.3         30.6         31.7         ≥ 20 dB
================================ ============ ============ ============ =========

Every block works at every crossing, and every row but overstress is met. The regulator
now keeps 30.6 to 45.3 dB of loop gain at the crossings (0.7 to 15.0 dB before its error
amplifier gained its second path), so the rail stays at vref at 1.08 V and 85 °C.

Two things are tighter here than at the corners:

- The trim weight drifts −12.0 % at ss_cold_bcs (−11.97 % to four digits) against −10.7 %
  at ss_cold, at the edge of the 12 % that the trim budget allows (−8.5 % on the tree before). The
  rail at vref raised it: at ss_cold the drift was −6.2 % with the former regulator and
  −11.4 % with the new one before the trim array changed (trim testbench, commits 0c3c6e3
  and 27f592b).
- The latch pair's headroom at ss_cold_bcs is 55.2 mV against 53.0 mV at ss_cold.

No block stopped or missed a binding row other than overstress, so no new row was added
to the project's configuration. The fast-hot-low crossing with the corner list's own
passives is a row of signoff/sar10.toml already (dc_ff_hot_low_supply).
