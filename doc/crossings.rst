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
     - 27.4
     - 0.0086
     - 6.0, 3.9
     - 55.0
     - 1.003
   * - ff_hot_3v0
     - 1.2423
     - 42.3
     - 0.013
     - 7.1, 8.8
     - 18.7
     - 1.007
   * - ff_high_r_cold
     - 1.2416
     - 26.2
     - 0.0080
     - 6.4, 4.3
     - 39.6
     - 1.003
   * - ff_high_r_hot
     - 1.2436
     - 31.9
     - 0.013
     - 6.6, 8.5
     - 19.5
     - 1.001
   * - ss_low_r_cold
     - 1.2444
     - 36.4
     - 0.0083
     - 6.4, 4.1
     - 40.2
     - 1.005
   * - ss_low_r_hot
     - 1.2424
     - 43.3
     - 0.013
     - 6.8, 7.8
     - 25.0
     - 1.008
   * - sf_cold
     - 1.2386
     - 25.6
     - 0.0083
     - 5.9, 4.2
     - 43.2
     - 1.003
   * - fs_cold
     - 1.2464
     - 28.0
     - 0.0083
     - 6.4, 4.0
     - 49.9
     - 1.003

Every figure is inside its limit (Vref 1.16 to 1.30 V, injectors below 1 nA,
settling below 100 us). The supply-current limit of 40 uA applies at typical
only; at ss and ff with low resistors and 125 C the reference draws 43 uA.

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
1.2464 V and every branch above its floor. No block stopped working, so no
crossing was added as a row beyond those already in ``signoff/crossings.toml``.

An earlier run of the same target, with the first start-up and before the
PTAT core, start-up and trim selector were drawn, settled in 103 us at
ff_high_r_hot, which the present start-up brings to 19.5 us.
