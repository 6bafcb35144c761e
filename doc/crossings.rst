Crossings
=========

The three sign-off corners pair slow MOS with high resistors at 3.0 V and
-40 C, and fast MOS with low resistors at 3.6 V and 125 C. The crossings
below take the other pairings that the specification's ranges allow, all at
the bottom of the supply. Every bench that a row of
``signoff/abecurve.toml`` or its locked limits uses, tc and points
included, ran at each of them, with the rows that hold at every corner and
the same limits, and so did each block's own bench.

This record is of the reference before the buffered output was added, and
``make crossings`` has not been run since. The buffered output's rows
(``vrefb_*``, ``buf_pm``, ``mtrim_*``) are judged at the three sign-off
corners only, and ``sweeps/crossings.toml`` does not hold them yet.

Run
---

``make crossings JOBS=5`` on commit 7168420, which is ``signoff run
sweeps/crossings.toml -j 5``, outside CI. Every leaf was simulated from its
capacitance-only extraction. The run ended ``SIGNOFF PASS crossing_sweep``
with 29 of 29 items passed in 803 s of wall time on five cores. Rows that
need mismatch samples (``vref_sigma``, ``startup_samples``,
``tc_trimmed_samples``, ``model_code_samples``) and rows held at typical
only (``iq``, ``iq_pins``, ``vref_typ``, ``tc_untrimmed``) were not run at
the crossings. Row ``saturation`` was run at the four crossings with a slow
device type at -40 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistors and capacitors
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

Rows with temperatures of their own (start-up, dip, phase margins, trim)
run at those temperatures with each crossing's process and supply, so the
cold and hot crossings of one process share them. The worst value is
given.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Vref (V)
     - Best code, TC (ppm/C)
     - TC at code 8 (ppm/C)
     - Settling, dip (us)
     - Smallest phase margin (deg)
     - Saturation (mV)
     - Branch floor (uA)
     - Model against transistors (mV)
   * - ss_cold_3v0
     - 1.2449
     - 8, 9.68
     - 9.68
     - 61.7, 31.8
     - 66.5 (exp)
     - 133.1
     - 1.09
     - 0.45
   * - ff_hot_3v0
     - 1.2418
     - 8, 3.70
     - 3.70
     - 28.7, 16.1
     - 63.8 (PTAT)
     -
     - 1.45
     - 0.63
   * - ff_high_r_cold
     - 1.2416
     - 8, 7.76
     - 7.76
     - 50.8, 28.4
     - 68.5 (PTAT)
     -
     - 1.13
     - 0.68
   * - ff_high_r_hot
     - 1.2432
     - 8, 7.76
     - 7.76
     - 50.8, 28.4
     - 68.5 (PTAT)
     -
     - 1.13
     - 0.82
   * - ss_low_r_cold
     - 1.2443
     - 9, 10.17
     - 12.84
     - 34.8, 18.9
     - 63.6 (PTAT)
     - 156.7
     - 1.41
     - 0.21
   * - ss_low_r_hot
     - 1.2420
     - 9, 10.18
     - 12.84
     - 34.8, 18.9
     - 63.6 (PTAT)
     -
     - 1.41
     - 0.43
   * - sf_cold
     - 1.2386
     - 7, 2.23
     - 20.59
     - 51.9, 87.1
     - 68.3 (PTAT)
     - 129.2
     - 1.06
     - 0.86
   * - fs_cold
     - 1.2465
     - 9, 5.12
     - 18.90
     - 60.2, 30.4
     - 62.3 (exp)
     - 124.6
     - 1.16
     - 0.36

Every row is met at every crossing. The model's code lies one step from the
transistors' best at ff_high_r_hot and ss_low_r_hot and on it elsewhere.
Across the crossings the worst figures of the other rows are: line 0.136 mV
and psrr_dc -72.7 dB (ff_high_r_hot), overshoot 1.0014 (ff_hot_3v0), injector
current 0.065 nA and gate 8.7 mV, pull-down margin 38.6 mV, supply rejection
-49.7 dB at 10 kHz, -33.3 dB at 100 kHz and -32.7 dB at its peak
(ff_high_r_hot), MN10's ratio 0.949 (fs_cold), MN1 and MN2 inversion
coefficients 0.62 (ss_low_r_hot), trim steps at least 8.05 mV, the open-pin
code 8 everywhere and the unpowered pin current 6.3e-5 uA. The supply
current limit of 40 uA applies at typical only; at the hot crossings with
low resistors the reference draws 45.5 uA (ff_hot_3v0) and 46.4 uA
(ss_low_r_hot).

The dip recovery at sf_cold, 87.1 us at -40 C, is the closest any row comes
to its limit (100 us), against 31.8 us at ss_cold. The stretch row
``noise_1k`` is missed at every crossing, as at the sign-off corners, with
1007 to 2060 nV/rtHz (the largest at sf_cold).

Blocks
------

Each block's own bench ran with the bounds it was given for the sign-off
corners, printed as stretch rows. dVEB lies 1.09 to 1.42% above VT ln 8,
R5 / R4 is 0.71383 and the code-8 gain 4.5185 at every crossing, VGS6 at
2.5 uA is 0.614 to 0.947 V, the pcas headroom 0.310 to 0.632 V and the IE
copy 1.0000 to 1.0005. The CTAT current of ``ctat_block`` leaves its 1.7 to
3.0 uA bounds at ss_low_r_cold (3.55 uA) and ff_high_r_hot (1.50 uA),
because it is VGS6 / R4 by design and follows R4 across the resistor
corners; the whole reference at the same crossings meets every row above.

Earlier records
---------------

Before the sweeps solved each point from the one before it, this run
covered only ``op``, ``startup`` and the block benches, and a temperature
sweep at fs, -40 C, 3.0 V wrote points after a 10 us transient operating
point, where Vref read 0.82 to 2.3 V (design notes, DC sweeps under the
kit's compatibility mode). Row ``tc_trimmed_fs_cold`` of ``signoff/crossings.toml``
now holds that case in CI. Before the start-up's second MSC3 unit, the
start-up's CTAT sense copy kept 95.4 mV at fs_cold, under the 100 mV that
row ``saturation`` asks for (design notes, the start-up's CTAT sense copy
at fs, -40 C, 3.0 V).
