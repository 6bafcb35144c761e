Design review
=============

The plan was reviewed before design work by reading it against the
specification (F rows), the first circuits by simulation (S rows), and the
drawn reference and the plan of its repair once more (R and P rows), and the
plan of the buffered output and magnitude trim before its design (B rows). The
table keeps each finding, its failing case, how serious it
was, the fix now in the circuit, and the run or test of this project that
covers it. Runs named here are rows of ``signoff run signoff/abecurve.toml``
(or ``signoff/crossings.toml``), which simulate every leaf from its
extracted layout, unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With ports vdd, vss, pg and pgc only, a PMOS sense copy can only pull
       the injector gate up, so the injector never turns off and latches
       current into pg.
     - serious
     - Each loop has its own injector gate. A cascoded sense copy of part of
       the loop's current runs into an NMOS diode, and an NMOS mirror pulls
       the gate down with 7.5 times the loop's current against a bleeder
       referenced to a res_high_po string (``bgr_startup``).
     - Rows ``injector_off`` and ``injector_gate`` (bench ``op``, every
       corner), row ``startup`` (both ramps, both temperature ends).
   * - F2
     - At ff, 125 C and high resistors, the drain loop, the bleeders and the
       cascode bias lines carried 0.7 to 1.2 uA.
     - serious
     - Auxiliary branches are fed from the PTAT mirror, IC is about 2.5 uA,
       and the CTAT sense copy is 0.7 of IC (1.10 uA at ff, 125 C, high R)
       after a half copy gave 0.88 uA.
     - Row ``branch_floor`` (bench ``points``, a DC point at 125 C at every
       corner, bleeder and sense copies included).
   * - F3
     - An uncascoded R5 feed moves IE by its Early effect times about 12 at
       125 C, 2 to 4.4 mV of Vref over the supply range.
     - serious
     - The R5 feed, the ictat output and the iexp output are cascoded, with
       L = 4 cascodes (see the design notes on impact ionisation).
     - Rows ``line`` and ``psrr_dc`` at every corner, ff_hot included.
   * - F4
     - The principal Lambert W branch gives the maximum of the compensating
       current, not its minimum.
     - serious
     - The error-budget model (``abecurve/model.py``) evaluates both real
       branches of Lambert W, checks that -1/e < -s < 0, keeps the root
       whose second derivative is positive and reports its branch. Each
       corner's code is picked by the box TC of the predicted curve.
     - ``tests/test_model.py``: ``test_vertex_closed_form`` (a curve whose
       minimum is placed at 300 K), ``test_vertex_principal_branch_is_the_maximum``,
       ``test_pick_minimum_in_both_orders`` and
       ``test_vertex_without_a_root_fails``. Bench ``model`` prints the
       vertex (``vertex_c``) at every corner, and rows ``model_vref`` and
       ``model_code`` hold the model to the transistors.
   * - F5
     - At ss_cold the supply pin never reaches 3.0 V behind its source
       resistance, so a settling time counted from the pin has no start.
     - serious
     - Settling is timed from the moment the supply source, before its
       resistance, reaches 3.0 V.
     - ``tests/test_measure.py`` (a ramp through a resistor whose pin never
       reaches 3.0 V, and a source that never does, which must fail); row
       ``startup``.
   * - F6
     - The kit's PNP gives a dVEB about 1% away from VT ln 8.
     - serious
     - The model takes dVEB(T), and the loop offset between Q1's emitter
       and the top of R1, from the core's block run at the same corner
       (``benches/model_blocks.sp``). R3's lower part was set from the
       simulated gain.
     - Stretch row ``dveb_ln8`` (bench ``points``, at each corner's own
       temperature) and row ``dveb_ln8`` of ``signoff/bgr_pnp.toml`` on the
       extracted PNP array print the error. Rows ``model_vref`` and
       ``model_code`` (bench ``model``) hold the model that uses the
       simulated dVEB(T) to the transistors, and the datasheet plots dVEB(T)
       beside VT ln 8.
   * - F7
     - With beta = 0.8, MN10 sits 0.10 V below threshold at 125 C and IE is
       no longer exponential.
     - serious
     - beta = 20/28 = 0.714. MN10 sits 0.24 to 0.27 V below threshold at
       125 C.
     - Row ``mn10_weak_inversion`` (bench ``points``): 0.95 of the
       weak-inversion peak at every corner. Bench ``blk_ctat_exp`` prints
       VTH10 - V5.
   * - F8
     - Sixteen equal steps from -12% to +12% centre between codes 7 and 8.
     - moderate
     - Code 8 is the design centre at typical and the span runs from -12.8%
       to +11.2% of it.
     - Stretch row ``tc_untrimmed`` (code 8 is the best code at tt), rows
       ``trim_monotonic`` and ``trim_step``.
   * - F9
     - A long PMOS bleeder of 1 uA falls to 0.57 uA at ss, 125 C, 3.0 V.
     - serious
     - The bleeder is a PMOS copy of a current set by 30 res_high_po_1p41
       units, so it scales with R as IP does, and each gate's pull-down sinks
       7.5 times its loop's current from a cascoded copy of half of IP or
       0.7 of IC.
     - Row ``branch_floor`` (bleeder included); ``signoff/crossings.toml``
       at ff, -40 C, 3.6 V, high resistors.
   * - F10
     - The noise at 1 kHz was budgeted from R1 and the pair's thermal noise
       only.
     - moderate
     - The noise bench lists the largest contributors and a sum for each
       block. The plan's budget also left out the PNPs' flicker noise,
       which is now the largest term.
     - Stretch row ``noise_1k`` (bench ``noise``), missed and listed in
       ``signoff/pending``. Bench ``model`` sums the block runs' .noise
       densities into the output noise and names its three largest terms
       (``doc/datasheet.md``).
   * - F11
     - The core mirror's mismatch alone was 2.2 to 3.9 mV.
     - serious
     - MP1 and MP2 are 1600 um2 each at gm/ID near 3.5, and MN1 and MN2 are
       in weak inversion (S7).
     - Rows ``vref_sigma``, ``vref_sigma_cold`` and ``vref_sigma_hot`` (20
       fixed-seed samples each).
   * - S1
     - Second review, case 1: at ff, -40 C, 3.6 V with high resistors the
       bleeder is strongest and the PTAT sense weakest, so a pull-down gain
       of 4 in series leaves the injectors on.
     - serious
     - The resistor-referenced bleeder spreads far less over the corners
       than the long PMOS did, and each gate's pull-down (7.5 times its
       loop's current) now holds its gate against four bleeders at the
       crossing (design notes on the start-up).
     - ``signoff/crossings.toml`` at ff, -40 C, 3.6 V, high resistors: rows
       ``injector_off``, ``injector_gate``, ``vref_crossing`` and
       ``pulldown_margin``.
   * - S2
     - Review of the first circuit: at ss_cold, -40 C, 1 us ramp, Vref
       stalls near 0.9 V and settles at 91.5 us (87 to 98 us over 20
       samples). The injectors release at about 10% of IP and node a then
       climbs through the Miller capacitor at 5 to 9 mV/us.
     - serious
     - See the design notes on start-up.
     - Rows ``startup`` and ``startup_samples`` (20 samples at ss_cold,
       -40 C, 1 us ramp), row ``dip_recovery`` where built.
   * - S3
     - Review of the first circuit: Vref overshoots to 1.92 times its final
       value at ff_hot, 125 C, 1 us ramp, and 1.15 times with a 100 us ramp,
       where pg lags the supply through its Miller capacitor.
     - serious
     - See the design notes on start-up.
     - Row ``startup_overshoot`` (every corner, both ramps, both temperature
       ends), listed in ``signoff/pending`` while it is missed.
   * - S4
     - Review of the first circuit: the kit's pnp_05v5 model has its
       mismatch statements commented out, so ``vref_sigma`` leaves out Q1
       and Q2.
     - moderate
     - The case does not hold for the runs: the kit's combined models, which
       every run loads, draw IS and BF spreads for each pnp_05v5 unit (a
       two-line deck of three units read VEB differences of 0.14 and
       0.27 mV), and only the device's own model file has its statements
       commented out. What the runs leave out is that file's XTI spread of
       0.3; the error-budget model prints the sigma with and without it
       (design notes, the PNPs' mismatch in the runs).
     - Rows ``vref_sigma``, ``vref_sigma_cold`` and ``vref_sigma_hot``
       (PNPs included); bench ``model`` figures ``sigma_mv``,
       ``sigma_pnp_mv`` and ``sigma_pnp_stated_mv``.
   * - S5
     - Review of the first circuit: R1, R2 and R3 used a w = 2, l = 5 unit
       and R4 and R5 a w = 2, l = 68 unit, whose heads are 16% and 1.5% of
       the unit, so R2/R4 and R2/R5 neither track nor match.
     - serious
     - Every resistor is a string of one ``res_high_po_1p41`` unit (l = 3.2)
       in one interleaved array leaf, ``bgr_res``.
     - ``signoff/bgr_res.toml``: DRC, LVS and rows ``beta`` and ``gain8`` on
       the extracted array.
   * - S6
     - Review of the first circuit: the PMOS Miller capacitor put 8000 um2
       of well diode on node a, coupled the substrate into it, and changed
       with the supply.
     - serious
     - Kit MIM units, first eight (14.6 pF) from pg to node a, now sixteen
       (29 pF) from node a to vss (finding R1).
     - Row ``pm_ptat`` (every corner, both temperature ends), rows
       ``pm_ptat_ss_high_v`` and ``pm_ptat_ff_low_v`` of
       ``signoff/crossings.toml``.
   * - S7
     - Review of the first circuit: MN1 and MN2 at an inversion coefficient
       of 5 to 8, and a 20-sample sigma of 6.44 mV whose 95% upper bound is
       8.8 mV.
     - serious
     - Four 14/14 units per side in weak inversion. 100 samples at tt give a
       sigma of 3.99 mV, upper bound 4.52 mV (design notes).
     - Rows ``mn1_weak_inversion`` and ``mn2_weak_inversion`` (bench
       ``points``), ``vref_sigma``.
   * - S8
     - Review of the first circuit: an open trim pin half-turns both sides
       of a tree level, and a high below about 2.4 V leaves vref floating.
     - serious
     - Pulls to code 8 and a low-threshold input stage with a full-swing
       buffer on every pin; the pulls now act only during power-up and
       keepers hold open pins after it (findings R2, R3 and P1).
     - Rows ``trim_open`` and ``trim_low_high`` (every corner).
   * - S9
     - Review of the first circuit: 13 to 17 uA of PNP collector current
       enters the substrate that is the body of MN1, MN2, MN6 and MN10, and a
       millivolt of local rise between MN1 and MN2 moves Vref by about 9 mV.
     - serious
     - The PNPs sit in ``bgr_pnp`` inside a continuous collector ring with
       its own return to vss, and MN1/MN2 (``bgr_ptat``) and MN6/MN10
       (``bgr_vgs``) are separate leaves with their own body rings. A
       capacitance-only extraction cannot show substrate resistance.
     - Layout only (``signoff/bgr_pnp.toml``, ``signoff/bgr_vgs.toml``); no
       simulation covers it.
   * - S10
     - Review of the first circuit: vref's output impedance, about 150 kOhm
       behind four switches, was reported nowhere.
     - moderate
     - Reported, not changed: the output is unbuffered by design.
     - Printed rows ``zout_code0``, ``zout_code8`` and ``zout_code15`` (bench
       ``zout``, every corner).
   * - S11
     - Review of the second start-up, made from the specification and the
       circuit alone: ramps of 1 and 100 us at both temperature ends, a dip
       to 1.5 V for 20 us, release and re-engage thresholds (release at 4.5
       bleeders of sensed current, re-engage below a sixteenth of normal),
       mismatch in the 1:8 pull-downs, injector leakage at 125 C, partly
       running states and a 0.6 V supply step. Three scratch simulations at
       ff with high resistors, with stand-ins for the arrays. No fault was
       shown.
     - none
     - No change. The case left open by that review, ss at 125 C and 3.0 V
       after a 1 us ramp, is part of row ``startup``.
     - Rows ``startup``, ``startup_samples``, ``dip_recovery``,
       ``injector_off``, ``injector_gate`` and ``pulldown_margin``.
   * - R1
     - Review of the drawn reference: the supply-to-vref gain was -49.8 dB at
       100 Hz and +8.5 dB at 100 kHz (schematic, tt), because the Miller
       capacitor from node a to pg made MN3 a diode at frequency and tied pg
       to ground; v(pg) - v(vdd) was 103% of the ripple at 100 kHz.
     - serious
     - The dominant capacitor goes from node a to vss (16 MIM units, a
       metal3 sheet on vdd under them over the mirror), and MN3 is two 8/8
       units, whose small overlap and drain junction no longer tie pg to
       node a and ground; the top cell's channels keep the supply-following
       tracks apart from the rest. Extracted leaves: -34.8 to -35.5 dB at
       100 kHz and 63.7 to 70.8 degrees; flat top extraction: -32.4 to
       -32.7 dB (design notes, supply rejection over frequency).
     - Rows ``psrr_10k``, ``psrr_100k`` and ``psrr_peak`` (bench
       ``psrr_ac``, every corner) in ``signoff/abecurve.toml`` and on the
       flat top extraction in ``signoff/abecurve_top.toml``; ``pm_ptat``.
   * - S12
     - Review of the drawn reference: Vref peaked at 1.136 times its final
       value (ss_cold, 125 C, 100 us ramp), because the Miller capacitor
       pushed current into node a while vdd rose.
     - serious
     - With node a's capacitor to ground nothing couples the supply slew
       into node a; the supply-slew sink was taken out and a node-a
       injector (MIA, 12 um) charges the capacitor. Extracted: at most
       1.0022, settling at most 61.7 us.
     - Rows ``startup_overshoot`` (every corner, both ramps, both
       temperature ends), ``startup``, ``startup_samples`` and
       ``dip_recovery``.
   * - R2
     - Review of the drawn reference: the pulls on trim2 to trim0 (gate at
       vdd) and on trim3 conducted whenever their pin sat at the other rail;
       at code 7 with strapped pins the supply current was 41.5 uA at tt
       against the specification's 40 uA, and row ``iq`` ran at code 8 only.
     - serious
     - The pulls are gated by a power-up level from the start-up's injector
       gate, so they conduct only while the core starts; afterwards a keeper
       gated by the pin's own decoded level holds an open pin and is off at
       either rail.
     - Rows ``iq_pins`` (worst of the sixteen patterns, tt) and
       ``open_code`` (open pins after a power-up from zero and after the
       dip, both ramps, both temperature ends).
   * - P1
     - Review of the repair plan: a keeper gated by the pin's own decoded
       level has two stable states, and an open pin coupled up during the
       supply ramp could latch the wrong code; a DC point puts every open
       pin at 0 V and cannot show it.
     - serious
     - The strong pulls act only during power-up, from the start-up's
       state, and the keepers only hold what they set.
     - Row ``open_code``: the code read at the end of transient power-ups
       from zero (1 and 100 us ramps, -40 and 125 C) and after the dip.
   * - P2
     - Review of the repair plan: inverting bit 3 inside the selector would
       make pins 1000 give code 0 and move Vref by about 65 mV.
     - serious
     - The pin map is unchanged: pins 1000 give code 8; only the pulls
       changed.
     - Rows ``trim_open``, ``trim_step``, ``trim_monotonic`` and
       ``model_code`` (every bench drives pins 1000 for code 8).
   * - R3
     - Review of the drawn reference: the trim3 pull-up put a p+ drain on
       the pin in an n-well on vdd; with vdd at 0 V and the pins at 1.8 V
       through 1 kOhm, 336 to 432 uA flowed from the pins into vdd.
     - serious
     - No p+ diffusion on any pin: trim3's pull-up and keeper are NMOS
       followers, and the input stages see the pin on gates only.
     - Row ``pin_unpowered`` (every corner; the bench also prints the
       current at 3.6 V).
   * - R4
     - Review of the drawn reference: the untrimmed sigma over 20 samples at
       tt was 6.50 mV extracted against 3.99 mV over 100 schematic samples,
       with a 95% upper bound of 8.9 mV, and M1's spread was twice what
       MP4:MP2 should give.
     - serious
     - No fix needed. The extracted leaves have the schematic's devices,
       and each draws the kit's spread in both netlists; the 6.50 mV was
       the scatter of the first 20 samples (over 100, that commit gives
       5.11 mV extracted and 4.68 mV on the schematic). M1's 0.24% is the
       kit's draw, which the model's sensitivity halves by reading the
       gm/ID of the mirror's top device, in triode (design notes).
     - Rows ``vref_sigma``, ``vref_sigma_cold`` and ``vref_sigma_hot`` (20
       samples each); ``make spread`` outside CI, where 100 samples on the
       extracted leaves give 4.57 mV, upper bound 5.18 mV.
   * - R5
     - Review of the drawn reference: the kit's commented-out XTI spread of
       0.3 a unit would give 15.8 mV at -40 C and 27.4 mV at 125 C of
       opposite sign, about nine codes at one sigma; the combined models do
       not draw it.
     - moderate
     - Stated in the datasheet with the model's figures (finding S4): the
       sigma at each corner with the stated spread, and the tilt it gives
       between -40 and 125 C at one sigma in trim codes, against the eight
       below and seven above code 8 that the trim reaches. The
       specification fixes the 1:8 ratio and the trim span.
     - Bench ``model`` figures ``sigma_pnp_stated_mv``; the datasheet's
       model section, written by ``tools/datasheet.py`` from the bench
       ``model`` and ``tc`` runs.
   * - R6
     - Review of the drawn reference: crossings outside the project's set
       showed an unconverged tc sweep at a skew corner at -40 C, 3.0 V, and a
       stack of ``bgr_exp`` out of saturation at ss with low resistors,
       -40 C, 3.0 V; ``make crossings`` runs neither tc nor points.
     - serious
     - Under the kit's compatibility mode ngspice solves every point of a dc
       sweep from scratch. The tc, line and block sweeps now hold an
       event-driven bridge on ground, so each point starts from the one
       before it, at reltol 1e-5 with Newton limits of 500 and the transient
       operating point off. A point that fails stops the sweep, and a point
       off the curve of the points before it fails the bench with its
       temperature or supply named. At fs, -40 C, 3.0 V the sweep now holds
       the running state (5.1 ppm/C at code 9). ``bgr_exp`` keeps 171 mV or
       more at ss with low resistors, -40 C, 3.0 V on the present circuit,
       so it is unchanged. ``make crossings`` runs every bench that a row
       uses at the eight crossings of ``sweeps/crossings.toml``.
     - Rows ``tc_trimmed_fs_cold`` and ``saturation_low_r`` of
       ``signoff/crossings.toml``; ``tests/test_measure.py``
       (``test_sweep_break_*``, ``test_post_tc``, ``test_post_line``) and
       ``tests/test_model.py`` (``test_point_off_the_running_state_fails_named``);
       the crossing record in ``doc/crossings.rst``.
   * - R7
     - Review of the drawn reference: a clean-clone ``.ci/run`` took 55
       minutes on 8 cores against the specification's 30-minute aim, most of
       it in bench ``model``, whose whole-reference sweeps took about 9
       minutes a run through gmin stepping at nearly every point.
     - serious
     - The sweep change of R6. A run of bench ``model`` (block deck and the
       whole reference's sweep) takes about a minute of one core, and the tc
       bench about 25 s a corner.
     - The clean-clone ``.ci/run`` of commit fd7d8e5: 1187 s on 8 cores
       with an empty HOME (README).
   * - B1
     - Review of the buffered output plan: an NMOS common-source output under
       a PMOS source copied from pg must carry the string, the load and its
       own current from that source, which falls to 0.70 of its 27 C value
       at ss_cold, so with 1 uA sourced the loop opens (vrefb near 1.38 V),
       and power-up into 50 pF takes 139 to 158 us at -40 C.
     - serious
     - The pull-up is the driven device: the transconductor MNT feeds a 1:1
       PMOS mirror whose output device MPO pulls vrefb up, and the string is
       the pull-down, so MPO carries the string current and the load and no
       more (``bgr_buf``). A clamp from n1 to the mirror's diode keeps MNT
       from driving the output hard when the tail wakes after vref, and a
       lead network on n1 keeps the loops through the compensation capacitor
       stable (design notes, "The buffer amplifier").
     - Rows ``vrefb_load`` and ``vrefb_ripple`` (2 and 50 pF, 1 uA
       sourced), ``buf_pm``, ``buf_pm_local`` and ``buf_pm_all`` (2 and
       50 pF, 0 and 1 uA, both temperature ends), ``vrefb_startup`` and
       ``vrefb_overshoot`` (50 pF, 1 and 100 us ramps, both temperature
       ends), every corner.
   * - B2
     - Review of the buffered output plan: six comparisons against 1.500 V
       stop on the code next to the target, not the nearest, so the error
       reaches a whole step; with vref + Vos at 1.2408 V the search keeps a
       code 1.65 mV low.
     - serious
     - The search (``abecurve/mtrim_search.py``) reads vrefb at code 32,
       computes the code from it and the string's nominal ratios, reads that
       code and, unless the reading is within half a step that every part's
       string exceeds, its neighbour towards 1.500 V, and keeps the nearest
       code it read. The model rounds to the nearest code the same way.
     - ``tests/test_mtrim_search.py`` (the 1.2408 V case, 301 levels over
       the reach, a 3% unit spread); rows ``vrefb_trimmed`` (20 samples at
       each corner), ``vrefb_trimmed_codes`` (TC codes 0, 8 and 15) and
       ``model_mcode``.
   * - B3
     - Review of the buffered output plan: a 1 uA tail gives 0.56 uA a side
       at 125 C with high R, and a string under 1 uA at 27 C gives 0.84 uA
       there.
     - serious
     - The tail is 1.88 uA at tt, 27 C, so each side of the pair carries
       1.05 uA at ss, 3.0 V, high R, 125 C, and the string's 1.68 kOhm unit
       gives 1.26 uA at tt, 27 C and 1.075 uA at 125 C with high R.
     - Row ``branch_floor`` (bench ``points``, each side of the pair, the
       transconductor branch and the output stage, which carries the
       string current), every corner.
   * - B4
     - Review of the buffered output plan: 35.66 uA of reference plus the
       buffer is 39.2 uA, and ten pins at a 1.8 V high add 1.0 to 1.3 uA, so
       the product would draw 40.2 to 40.8 uA.
     - serious
     - The start-up's sense copies are now 0.52 of IP and 0.7 of IC, with
       their diodes scaled to keep each pull-down's gain, and its reference
       string has 30 units: the start-up draws 7.02 uA against 9.05 uA
       (design notes, "The start-up's supply current"). Each magnitude pin's
       input stage is a stack of three L = 20 um PMOS, so a 1.8 V high adds
       about 0.04 uA a pin at tt. The whole product's supply current at the
       worst pattern of the ten pins is in row ``iq_pins``; the 37 uA aim is
       not reached, and the start-up cannot give more without a branch under
       the 1 uA floor.
     - Rows ``iq`` (bench ``op``) and ``iq_pins`` (every pin low, each pin
       alone at 1.8 V and at the supply, all at 1.8 V, all at the supply,
       and each at its costliest level), tt.
   * - B5
     - Review of the buffered output plan: seven operating points for each
       of 20 samples at three corners plus a temperature sweep a sample would
       add over ten minutes to CI.
     - serious
     - At most three power-ups a part, the samples at TC code 8 only, and
       TC codes 0 and 15 at nominal. The tc and line benches sweep the
       reference alone (``bgr_ref``), since the buffer's string and selector
       doubled their time and move vref by microvolts (row
       ``vref_buffer_shift``); bench ``vrefb_tc`` sweeps the whole product.
       The model searches the magnitude code in its nominal run only.
     - The clean-clone ``.ci/run`` wall time in README.
   * - B6
     - Review of the buffered output plan: about 1 nA of junction leakage
       from the tap region through the string's upper part lifts vrefb by
       0.22 to 0.29 mV at 125 C (1.1 ppm/C).
     - minor
     - The string stays at the floor of B3, and the two switches of each
       pair of the tree share their output node. The selector's tree
       leakage is 1.07 nA at 125 C (bench ``mtrim_block``).
     - Row ``vrefb_tc_excess`` (vrefb's box TC against vref's in the same
       sweep of the whole product), every corner.
   * - B7
     - Review of the buffered output plan: a tail mirrored from pg and
       cascoded from pcas leaves -0.16 to +0.06 V of margin at ss, -40 C,
       3.0 V.
     - minor
     - The tail is one long PMOS (17.5/20) on pg without a cascode, and the
       pair's well is tied to its common source; the pair's cascodes take
       their gates from vss inside that well, so no bias line is needed.
     - Row ``saturation`` (bench ``points``, the buffer's tail, pair,
       cascodes, mirror, transconductor and output device), ss_cold.
   * - B8
     - Review of the buffered output plan: about 1 050 units of the
       reference's 1.41 by 3.2 um unit would draw 1.40 uA and take about
       17 400 um2, over the budget with the selector.
     - minor
     - The string is 710 units of ``res_high_po_0p69`` with l = 2.45 um
       (1.68 kOhm), one unit a segment; the reach that TC codes 0 and 15 need
       sets 555 units below the lowest tap (design notes, "Magnitude trim
       reach"). The model takes the string's ratios from its block run
       (bench ``fb_block``), not from unit counts. The three leaves are not
       drawn yet, so their area is open (``signoff/pending``).
     - Bench ``fb_block`` in the model bench; row ``model_mcode``.
   * - B9
     - Built buffer, ss_cold, 2 pF, 1 uA sourced: the loop through the
       compensation capacitor kept 20 degrees, every loop broken at once 6.
     - serious
     - Lead network on n1 (design notes, "Compensation").
     - Rows ``buf_pm_local`` and ``buf_pm_all``.
   * - P3
     - Review of the drawn reference: the planted start-up fault patched the
       schematic of ``bgr_startup``, which the runs no longer simulate once
       the leaf is drawn, so it reached no simulation.
     - serious
     - The patch plants the slip in the schematic and in the layout script's
       row of the start-up alike, and the fault's build step redraws the
       leaf, so the extracted start-up carries it.
     - ``[[fault]]`` of ``signoff/abecurve.toml``: row
       ``startup_overshoot`` (1.168 to 1.826 with the slip, schematic).
