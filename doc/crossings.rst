Crossings
=========

The three sign-off corners pair slow MOS with high resistors at 3.0 V and
-40 C, and fast MOS with low resistors at 3.6 V and 125 C. The crossings
below take the other pairings that the specification's ranges allow. Each
block's shortest bench ran once at each of them, with the whole reference's
``op`` (300 us power-up) and ``startup`` (1 us ramp, the crossing's own
temperature), outside CI.

Run
---

``make crossings`` on 2026-12-25, which is
``signoff sim sweeps/crossings.toml op startup pnp_block res_block vgs_block
bias_block ctat_block exp_block --samples 0``. Every leaf was simulated from
its capacitance-only extraction (``Configured netlists``), with the circuit
of this commit. All crossings are at 3.0 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistors
     - Temperature (C)
   * - ss_cold_3v0
     - ss
     - high
     - -40
   * - ff_hot_3v0
     - ff
     - low
     - 125
   * - ff_high_r_cold, ff_high_r_hot
     - ff
     - high
     - -40, 125
   * - ss_low_r_cold, ss_low_r_hot
     - ss
     - low
     - -40, 125
   * - sf_cold, fs_cold
     - sf, fs
     - high
     - -40

Whole reference
---------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Vref (V)
     - Supply current (uA)
     - Injector current (nA)
     - Injector gates (mV)
     - Settling, 1 us ramp (us)
     - Overshoot
   * - ss_cold_3v0
     - 1.2449
     - 29.2
     - 0.029
     - 5.7, 3.8
     - 61.7
     - 1.000
   * - ff_hot_3v0
     - 1.2418
     - 45.5
     - 0.063
     - 6.9, 8.7
     - 27.8
     - 1.001
   * - ff_high_r_cold
     - 1.2416
     - 28.1
     - 0.029
     - 5.9, 4.2
     - 50.8
     - 1.000
   * - ff_high_r_hot
     - 1.2432
     - 34.4
     - 0.065
     - 6.4, 8.3
     - 47.9
     - 1.000
   * - ss_low_r_cold
     - 1.2443
     - 38.7
     - 0.027
     - 6.1, 4.1
     - 34.7
     - 1.001
   * - ss_low_r_hot
     - 1.2420
     - 46.4
     - 0.061
     - 6.7, 7.7
     - 31.3
     - 1.001
   * - sf_cold
     - 1.2386
     - 27.4
     - 0.028
     - 5.6, 4.1
     - 51.9
     - 1.000
   * - fs_cold
     - 1.2465
     - 29.9
     - 0.03
     - 6.0, 3.9
     - 60.2
     - 1.000

Every figure is inside its limit (Vref 1.16 to 1.30 V, injectors below 1 nA,
settling below 100 us). The supply-current limit of 40 uA applies at typical
only; at ss and ff with low resistors and 125 C the reference draws 45 to 46 uA.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - dVEB - VT ln 8 (%)
     - R5 / R4
     - Code-8 gain
     - VGS6 at 2.5 uA (V)
     - pcas headroom (V)
     - CTAT current (uA)
     - IE copy
   * - ss_cold_3v0
     - 1.18
     - 0.71383
     - 4.5185
     - 0.907
     - 0.321
     - 2.62
     - 1.0000
   * - ff_hot_3v0
     - 1.39
     - 0.71383
     - 4.5185
     - 0.614
     - 0.610
     - 2.08
     - 1.0005
   * - ff_high_r_cold
     - 1.13
     - 0.71383
     - 4.5185
     - 0.840
     - 0.310
     - 2.37
     - 1.0001
   * - ff_high_r_hot
     - 1.42
     - 0.71383
     - 4.5185
     - 0.614
     - 0.610
     - 1.50
     - 1.0005
   * - ss_low_r_cold
     - 1.11
     - 0.71383
     - 4.5185
     - 0.907
     - 0.321
     - 3.55
     - 1.0000
   * - ss_low_r_hot
     - 1.41
     - 0.71383
     - 4.5185
     - 0.682
     - 0.632
     - 2.38
     - 1.0005
   * - sf_cold
     - 1.09
     - 0.71383
     - 4.5185
     - 0.799
     - 0.318
     - 2.27
     - 1.0000
   * - fs_cold
     - 1.20
     - 0.71383
     - 4.5185
     - 0.947
     - 0.314
     - 2.72
     - 1.0001

The CTAT current of the ``ctat_block`` bench leaves the block's own bounds of
1.7 to 3.0 uA at ss_low_r_cold (3.55 uA) and ff_high_r_hot (1.50 uA). Those
bounds were set for the three sign-off corners. The current is VGS6 / R4 by
design, so it follows R4 across the resistor corners, and the whole
reference at the same crossings regulates with Vref within 1.2386 to
1.2465 V and every branch above its floor. No block stopped working, so no
crossing was added as a row beyond those already in ``signoff/crossings.toml``.

An earlier run of the same target, with the first start-up and before the
PTAT core, start-up and trim selector were drawn, settled in 103 us at
ff_high_r_hot, which the present start-up brings to 47.9 us (the previous
record of this table, before the PTAT core and start-up changes of commits
d3a3f36 and e71b7f1, gave 19.5 us; the slowest crossing is now ss_cold_3v0
at 61.7 us).
