Design notes
============

Each note records a failure met while the first whole circuit was built, its
cause and its fix. Figures come from the schematic in ngspice: runs named
``signoff sim`` or ``signoff run`` used the project's configuration, the
others were scratch decks run with the kit's models at the corner named.

PTAT loop oscillated without compensation
-----------------------------------------

The first core settled into a relaxation oscillation with a period near
1.7 ms at tt, 27 C. Node a is an integrator (MN1 and the cascoded MP1 both
present a high impedance there), and pg has a pole near 50 kHz because its
20 pF of mirror gate sits on a PMOS diode at gm/ID near 3. Two poles and an
integrator left no phase margin. A Miller capacitor from a to pg splits the
poles. Because a and pg sit within 0.5 V of each other, a single MOS gate
capacitor would be in depletion, so two PMOS gate capacitors were placed in
anti-parallel, each in its own well. Those wells loaded node a with their
diodes to the substrate, and the capacitor is now a kit MIM capacitor (see
below).

A large MN1 and MN2 cost the phase margin
-----------------------------------------

With MN1 and MN2 at 2400 um2 each, the Miller capacitor left 12 to 37 degrees
(Tian's probe, scratch decks at five corners). The loop's sign depends on the
slower path through MN2 and node ng, so the pole of ng (57 kOhm against the
pair's gate capacitance) acts close to the crossover. The pair is now 400 um2
each and the Miller capacitor about 10 pF: row ``pm_ptat`` gives 55 to 80
degrees. The untrimmed sigma rose from 4.5 to 6.4 mV (row ``vref_sigma``),
which is still inside 8 mV.

Start-up from a fast ramp was slow
----------------------------------

With 20 pF of Miller capacitance, start-up took 90 us at tt, 125 C with a
1 us ramp. The ramp leaves pg far below vdd, the core overshoots to twice its
current, node a is pulled into MN1's triode region, and the core then creeps
back up from a low-current state through the Miller capacitor. A weaker
injector did not help, because the overshoot comes from the ramp. The
smaller pair and capacitor above brought the worst case to 65 us.

Start-up against the pull-down margin
-------------------------------------

The series pull-downs must hold the injectors off where the bleeder is
strongest and the PTAT sense weakest (ff, -40 C, 3.6 V, high resistors), and
release the injectors late enough that the loops do not creep up from a few
percent of their current. The bleeder is a long PMOS whose current spreads by
2.8 times over the corners, so the two demands conflict. Three attempts were
made to hold four bleeders at that crossing:

#. Gain 20 on each pull-down, with full copies of IP and IC as senses:
   4.5 bleeders at the crossing, but the injectors release at 6% of IP and
   row ``startup`` took 147 us at ss_cold, -40 C, 1 us ramp.
#. A bleeder of 40 res_high_po units, which spreads only 1.3 times, with a
   gain of 11: start-up took 137 us, because a resistor gives less current
   as s falls and so releases the injectors even earlier.
#. Hysteresis, a second pull-down stack enabled by an inverter once s has
   fallen: 135 us, because s starts low at power-up and the second stack is
   enabled from the start.

The circuit keeps a gain of 12 with full-copy senses. The injectors turn off
at every corner and at the crossing (rows ``injector_off`` and
``injector_gate``), and the pull-downs sink 2.7 bleeders at the crossing,
short of the four the review asked for. Halving the injectors to W/L 0.05
then brought the worst start-up from 93.6 to 91.5 us, and from 55.6 to
42.8 us at tt: a strong kick overshoots the PTAT loop, pulls node a into
MN1's triode region and restarts the climb each time the injectors chatter
near their release point. Row
``pulldown_margin`` of ``signoff/crossings.toml`` is listed in
``signoff/pending`` with that figure.

Saturation margin at ss, -40 C, 3.0 V
-------------------------------------

The CTAT mirror pairs run at a higher current density than the PTAT pairs at
-40 C (IC rises as IP falls), and with the first cascode bias they kept only
43 mV above VDSAT. The PMOS diode that sets pcas went from W/L 0.2 to 0.125:
every pair now keeps at least 139 mV at ss_cold and every cascode at least
0.2 V at ff_hot (row ``saturation`` and bench ``points``).

Saturation at ss with low resistors
-----------------------------------

A margin of -25 mV in a stack of ``bgr_exp`` was quoted for bench ``points``
at ss MOS with low resistors and capacitors, -40 C, 3.0 V (crossing
ss_low_r_cold), which the locked row ``saturation`` does not cover because it
runs at ss_cold with high resistors. The runs below do not reproduce it.

On commit 77e765d, ``signoff sim build/cross_points.toml points --corner
ss_low_r_cold --samples 0`` (a scratch configuration with the library, the
drawn leaves and bench ``points`` of ``signoff/abecurve.toml``, every leaf
from its capacitance-only extraction) gives ``sat_margin_mv`` = 125.1 mV. The
tightest stack is MSC2, the lower device of the start-up's CTAT sense copy
under its cascode MSC3, not a device of ``bgr_exp``. The schematic gives the
same figure, and so does commit d3a3f36 (125.3 mV). A scratch copy of the
bench's saturation loop that prints every device it checks, run through
``python3 -m abecurve.probe`` in the same way, gives these margins for
``bgr_exp`` (VDS - VDSAT in mV, extracted leaves, all at 3.0 V):

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold
     - ss_low_r_cold
     - sf_cold
     - fs_cold
     - ss_low_r_hot
   * - MP9b
     - 144
     - 171
     - 140
     - 144
     - 335
   * - MC9
     - 504
     - 406
     - 706
     - 440
     - 224
   * - MN9
     - 1959
     - 1978
     - 1763
     - 2031
     - 1639
   * - MN8
     - 807
     - 782
     - 822
     - 909
     - 785
   * - MP10b, MP12b
     - 419
     - 483
     - 383
     - 423
     - 483
   * - MC10a
     - 670
     - 612
     - 763
     - 539
     - 316
   * - MC12a
     - 1583
     - 1514
     - 1608
     - 1583
     - 1392
   * - Whole reference
     - 106.0 (MSC2)
     - 125.1 (MSC2)
     - 124.0 (MSC2)
     - 95.4 (MSC2)
     - 224.3 (MC9)

The cold columns are at -40 C, with high resistors and capacitors at sf_cold
and fs_cold, and ss_low_r_hot is ss with low ones at 125 C. Low resistors
raise IP (dVEB / R1), so against ss_cold pg falls from 1.566 to 1.526 V and
pcas, which the bias block's PMOS diode sets on 0.6 IP, from 1.261 to
1.167 V. A lower pcas gives each mirror device under a cascode more VDS (MP9b
rises from 144 to 171 mV) and takes it from the cascodes. MC9 loses most,
from 504 to 406 mV, because g8 also rises by 27 mV with the larger currents
in MN9 and MN8. The upper devices of the series pairs (MP9t, MP10t, MP12t)
read -180, -41 and -41 mV at ss_low_r_cold. They work in triode by design as
the top half of one long device, and the bench judges each pair at its lower
device.

No stack of ``bgr_exp`` needs a change, so the cell and its layout are as
they were. The crossing is now row ``saturation_low_r`` of
``signoff/crossings.toml`` (at least 100 mV at ss_low_r_cold), and
``signoff run signoff/crossings.toml`` passes with 125.1 mV on the extracted
leaves. You can rerun the case alone with ``signoff sim signoff/crossings.toml
points --corner ss_low_r_cold``.

At fs_cold the whole reference reads 95.4 mV, under the 100 mV of row
``saturation``, at the start-up's MSC2 (VDS 287 mV, VDSAT 192 mV). No row
covers that crossing, and the start-up was not changed.
The start-up's CTAT sense copy at fs, -40 C, 3.0 V
--------------------------------------------------

Row ``saturation`` is judged at ss_cold only. Bench ``points`` on the
extracted leaves at fs
(fast NMOS, slow PMOS), high resistors and capacitors, -40 C, 3.0 V gave
95.4 mV, under the 100 mV that every stack must keep. The tightest device was
MSC2, the lower PMOS of the start-up's CTAT sense copy, with VDS of 287 mV
against VDSAT of 192 mV. The figures come from ``signoff sim
build/cross_points.toml points --corner ...``, a scratch configuration
outside CI that lists the same extracted leaves and bench as
``signoff/abecurve.toml`` at five cold 3.0 V corners, together with a copy
of the bench that prints every stack's margin.

MSC2 and MSC1 copy the core's CTAT pair (W/L 1.25 at IC), but the sense
cascode MSC3 was a single 50/4 unit, half the W/L of the core's cascodes MC5
to MC8 at the same current. Its larger VSG held sc2, MSC2's drain, further
above pcas than the core pairs' drains, so MSC2 kept about 35 mV less margin
than those pairs (95.4 against 130.0 mV at fs, 106.0 against 139.5 mV at
ss_cold). MSC2's VDS was 10 mV lower at fs than at ss_cold, so fs was
the worst corner. What lowers it there was not traced.

MSC3 is now two 50/4 units in parallel (``XMSC3a``, ``XMSC3b``), at the
core's cascode density. The sense is still a full copy of IC behind a cascode
from pcas. The second unit sits beside the first in the CTAT sense row of
``bgr_startup``, and the leaf's outline (38 462 um2) and ports are unchanged.
MSC2's margin on the extracted leaves, before and after:

=====================================  ========  ========
Corner (-40 C, 3.0 V)                  Before    After
=====================================  ========  ========
fs, high R and C                       95.4 mV   124.6 mV
ss, high R and C (ss_cold)             106.0 mV  135.2 mV
sf, high R and C                       124.0 mV  152.3 mV
ff, high R and C                       112.6 mV  141.0 mV
ss, low R and C                        125.1 mV  156.7 mV
=====================================  ========  ========

The PTAT sense's lower device MSP2 keeps 156 to 195 mV at the same corners
and was left as it is. The figure ``points.sat_margin_mv`` over every stack
is now 124.6 mV at fs (MSC2), 124.8 mV at ff, 129.2 mV at sf and 133.1 mV at
ss_cold (the core's MP3 at all three), and 156.7 mV at ss with low R and C
(MSC2). At sf the bench's first operating point converged by source
stepping, but after the change its later fresh operating points (after
MN1's replica sweep and at 125 C) fell back to transient ones, and MN2's
gm/ID read 45.1 against a peak of 25.6 (an inversion coefficient of -0.25,
which is not a valid reading). With the transient fallback switched off,
the later operating point failed every stepping method instead. The bench
now reads the reference at the end of a 200 us power-up from zero, at the
corner's temperature and again at 125 C, reads both MN1 and MN2 before it
sweeps their replicas, and takes no fresh operating point of the whole
reference; at sf it gives 129.2 mV and inversion coefficients of 0.22 for
both devices. At the three corners (``signoff sim signoff/abecurve.toml
points``) its branch floor, MN10 ratio, dVEB error and inversion
coefficients agree with the CI run of e71b7f1 to the third digit, and the
saturation margin at ss_cold is 133.1 mV with the change above.

The following rows were run with every leaf extracted, and each is met:

==========================================================  ======================  ==================================
Run                                                         Corner                  Result
==========================================================  ======================  ==================================
``signoff sim signoff/abecurve.toml points``                ss_cold                 ``saturation`` 133.1 mV, ``branch_floor`` 1.09 uA
``signoff sim signoff/abecurve.toml startup``               ss_cold                 settling 61.7 us, overshoot at most 1.0001, 20 samples at most 75.6 us
``signoff sim signoff/abecurve.toml startup``               ff_hot                  settling 21.2 us, overshoot at most 1.0025
``signoff sim signoff/abecurve.toml startup``               tt                      settling 35.8 us, overshoot at most 1.0004
``signoff sim signoff/abecurve.toml op``                    tt                      Iq 35.66 uA, Vref 1.2432 V, injector 0.040 nA, gate 7.3 mV
``signoff sim signoff/abecurve.toml pulldown``              tt                      32.6 mV
``signoff sim signoff/abecurve.toml dip``                   ss_cold                 31.8 us
``signoff sim signoff/crossings.toml pulldown``             ff_cold_high_r          40.2 mV
``signoff run signoff/bgr_startup.toml``                    tt, ss_cold, ff_hot     DRC clean, LVS match, ``sgate`` at most 16.1 mV
``signoff run signoff/abecurve_top.toml --only drc,lvs``    (none)                  DRC clean, LVS match
==========================================================  ======================  ==================================

The worst of the 20 start-up samples moved from 69.7 us (the CI run of
e71b7f1 behind README.md) to 75.6 us, and ``vref_sigma`` at tt (``op``) from
4.76 to 4.97 mV. The start-up is the top cell's first leaf, and the added
device is expected to shift the mismatch draw of every device after it, so
these are likely not the same samples as before. This was not traced further.

With the planted start-up fault applied to a copy of the project and the
leaf redrawn (``python3 layout/abecurve.py bgr_startup``, LVS still matches),
``signoff sim signoff/abecurve.toml startup --corner tt`` gives overshoots of
1.207 to 1.584 at the four ramp and temperature points, so row
``startup_overshoot`` still catches it.

A half copy of IC fell below 1 uA
---------------------------------

The CTAT sense copy of the start-up was 0.5 IC, which is 0.88 uA at ss, 125 C.
It is now a full copy of IC, and row ``branch_floor`` is 1.31 uA at its
weakest.

L = 2 PMOS cascodes leak impact-ionisation current at ss
--------------------------------------------------------

In the ss model a pfet_g5v0d10v5 with L = 2 um and about 2 V across it adds
about 5% of impact-ionisation current. The R5 feed read 4% high and IE moved
35% over the supply range in the block testbench. Every cascode that sees more
than about 1 V is now L = 4 um (the core's MC1 to MC4, the CTAT outputs and
the IE mirror). MC9 sees about 0.5 V and stays at L = 2 um.

The weak-inversion slope of the 5 V NMOS
----------------------------------------

The kit's nfet_g5v0d10v5 has a slope factor near 2.1 in weak inversion, not
1.3 to 1.5. IE(125 C) / IE(27 C) is therefore about 3.7 at tt instead of 4.6,
and IE is about 0.5 uA at 27 C. MN6 is a 20/1 device in weak inversion, R4 is
311 resistor units (316 kOhm) and beta is 222/311 = 0.714, which keeps V5 0.24 V or
more below VTH10 at 125 C (row ``mn10_weak_inversion``).

Code 8 was not the design centre
--------------------------------

With R3's lower part at 102 units the best code at tt was 7, and code 8 gave
31.7 ppm/C. The lower part is now 99 units, code 8 is the best code at tt and
stretch row ``tc_untrimmed`` reads 2.7 ppm/C.

A loop inside a block cannot be broken from a testbench
-------------------------------------------------------

A deck reaches a block only through its ports, so the first stability
benches carried edited copies of the blocks, which would drift from the
cells. Each loop now crosses a port pair of its block: ``a`` and ``ag`` on
``bgr_ptat``, ``d6`` and ``d6g`` on ``bgr_ctat``, ``g8`` and ``g8g`` on
``bgr_exp``. The top level joins each pair, and the stability benches put
Tian's probe between them.

Noise at 1 kHz
--------------

Stretch row ``noise_1k`` reads 1.30 to 1.33 uV/rtHz against 500 nV/rtHz. The
noise bench ranks the contributors: the flicker noise of Q1, which carries
all of IP in one 3.4 um unit, is about half of the power, and the PTAT core is
nearly all of it. The plan's noise budget did not count the PNPs' flicker
noise. The row is listed in ``signoff/pending``. At ss_cold one trim switch
reports an undefined (negative) thermal noise, a known property of the kit's
on 5 V NMOS; the noise post-processing names it and leaves it out of the
ranking.

Open observations
-----------------

At -40 C the start-up waveform stalls for 20 to 90 us with Vref near 0.92 V
and a ripple of 60 to 140 mV at a period of 5 to 8 us, before it rises to its
final value (``doc/img/startup.png``, from the same run as the table in
README.md). During the stall the PTAT loop runs at a few percent of its
current while the CTAT loop overshoots (pgc near 0.9 V against 1.48 V at
ss_cold), because the cascode bias pcas follows the PTAT current. The
ripple is the injector gate chattering (s swings by 1.8 V) while the loops
hover near the release point, and a DC point started from the stalled state
with the injectors held off lands on the normal operating point, so the
stall is slow dynamics and not a second equilibrium. The settling row is met,
at 91.5 us in the worst case, but with little margin.

The best code is 8 at all three corners. One code moves the box TC by about
23 ppm/C, which is coarser than the 6.7 and 8.6 ppm/C left at ss_cold and
ff_hot, where the residual is curvature rather than slope.

Matched groups cut across two leaves
------------------------------------

Q4 must match Q1 and Q2, R1 must match R2 and R3, R4 must match R5, and MN6
must match MN10, but each pair sat in two different leaves, and a listed leaf
is drawn and checked on its own. The leaves are now cut by matched group, the
same way in the schematic and the layout:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Leaf
     - Contents
   * - ``bgr_pnp``
     - Q1, the eight Q2 units, Q3 and Q4, with dummies, in one collector ring
   * - ``bgr_res``
     - every resistor (R1, R2, R3 with its taps, R4, R5) from one unit,
       generated by ``tools/gen_res.py``
   * - ``bgr_vgs``
     - MN6 and the twelve MN10 units in one row
   * - ``bgr_ptat``, ``bgr_ctat``, ``bgr_exp``
     - the MOS of each loop, with the arrays' nodes as ports

``bgr_output`` is gone, and the top level joins the arrays to the loops.

Resistors from two units did not track
--------------------------------------

R1, R2, R3 and the trim segments were w = 2, l = 5 units and R4 and R5 were
w = 2, l = 68 units. The kit's head resistance (its own temperature
coefficient and mismatch term) was 16% of one unit and 1.5% of the other, so
R2/R4 and R2/R5 neither tracked nor matched, and the units could not be
interdigitated. Every resistor is now a series string of one device,
``sky130_fd_pr__res_high_po_1p41`` with l = 3.2 um (1.01 kOhm at 27 C), the
fixed-width device that Magic draws and extracts under the same name. The
unit counts of the old string were kept (R1 27, R2 7, R3 2 + 15 x 2 + 99), and
R4 and R5 became 311 and 222 units, so the trim step stays 8.06 mV. On the
extracted array ``res_block`` gives beta = 0.71383 and the code-8 gain
4.51852 at all three corners, the unit-count ratios exactly
(``signoff run signoff/bgr_res.toml``).

Common-gate pair out of weak inversion
--------------------------------------

MN1 and MN2 were W/L 1 at about 2 uA, an inversion coefficient of 5 to 8, and
the 20-sample sigma of 6.44 mV had a 95% upper bound of 8.8 mV. A weak-
inversion pair of 1600 um2 with a 7.3 pF MIM capacitor left 11 to 17 degrees
of PTAT phase margin: weak inversion lowers MN2's 1/gm, so the slow negative
path through ng gains on the fast positive one through MP1, and 3200 um2 of
gate on ng puts its pole near crossover. At equal area a wider, shorter pair
cost more margin (45.5 against 49.4 degrees at 800 um2). Twelve MIM units
restored 52 to 59 degrees but slowed start-up to 98 us. The pair is now four
14/14 units per side (784 um2 each) at 0.5 uA a unit, with eight 30 x 30 um
MIM units (14.6 pF, bottom plate on pg). ``bench points`` gives an inversion
coefficient of 0.35, 0.23 and 0.60 at tt, ss_cold and ff_hot (schematic).
Over 100 fixed-seed samples at tt (``signoff sim signoff/abecurve.toml op
--corner tt --samples 100``, schematic, run once outside CI) Vref spans 1231.8
to 1253.6 mV with a sample sigma of 3.99 mV. Its one-sided 95% upper bound is
3.99 x sqrt(99 / 77.05) = 4.52 mV. These figures include the PNPs' IS and
BF spreads, which the combined models draw (see the PNPs' mismatch in the
runs below).

Trim pins left open or driven at 1.8 V
--------------------------------------

With no pulls, open pins floated to 1.0 to 1.5 V, both halves of each tree
level were half on, and Vref moved by 50 to 86 mV. A 1.8 V high left the
selected switch with too little gate drive, so Vref moved by up to 273 mV and
each pin drew up to 17 uA. Each pin now has a long pull that sets code 8
when the pins are open and carries no current at code 8 with driven pins, and
a skewed input inverter (a weak PMOS gated by the pin) before a full-swing
inverter. Every switch gate swings from vss to vdd, and a 1.8 V high costs
about 0.3 uA per pin at 3.6 V. A first ``trim_open`` bench took one DC point
of two whole references and converged at ss_cold on a state with Vref at
0.913 V, which a transient leaves. It now compares both at the end of a
300 us power-up.

Those pulls still conducted whenever their pin was strapped to the other
rail: at code 7 the supply current was 41.5 uA at tt on the extracted leaves,
over the specification's 40 uA, and the trim3 pull-up put a p+ drain on the
pin in an n-well on vdd, so with vdd at 0 V and the pins at 1.8 V through
1 kOhm 336 to 432 uA flowed from the pins into vdd, a latch-up trigger. The
pulls are now gated by a power-up level that ``bgr_trim`` makes from the
start-up's injector gate (port ``pup``, high while the core starts, under
20 mV once it runs), so they conduct only during power-up and after a dip.
After it, a keeper gated by the pin's own decoded level holds an open pin at
code 8 and is off at either rail. A keeper alone has two stable states: an
open pin that couples up through the input PMOS's gate during the supply
ramp could latch the wrong code, which is why the strong pull comes from the
start-up's state. trim3's pull-up and keeper are NMOS followers (vdd less a
threshold), so no pin has a p+ diffusion. With every leaf extracted
(``signoff sim signoff/abecurve.toml iq_pins pin_unpowered open_code --corner
tt,ss_cold,ff_hot``): the supply current is the same at all sixteen
strapped patterns, 35.66 uA at tt (29.22 uA at ss_cold, 46.89 uA at ff_hot,
where the specification sets no limit); the four pins at 1.8 V with vdd at
0 V draw at most 6.3e-5 uA; and open pins read code 8 at the end of a
power-up from zero and after the dip, at both ramps and both temperature
ends of the three corners.

DC sweeps under the kit's compatibility mode
--------------------------------------------

Every point of a temperature sweep fell back to gmin stepping, and once the
arrays were extracted the tc bench took minutes a corner and bench
``model`` about 9 minutes a run. signoff runs the kit's decks with
``ngbehavior=hsa``, and in HSPICE compatibility mode ngspice's dc analysis
solves every point from scratch, through its whole operating-point ladder
(Newton from initial junction voltages, gmin stepping, source stepping and
last a 10 us transient), instead of starting Newton from the point before.
The exception in ngspice's dc analysis is a circuit that holds an
event-driven instance, for which each point tries Newton from the one
before first. The sweep benches (``tc``, ``line`` and the model's block
deck) therefore carry one ``adc_bridge`` from ground to an unused digital
node, which draws no current.

On the tc deck at tt, extracted leaves, one core, 27 to 67 C in 5 C steps:

.. list-table::
   :header-rows: 1

   * - Deck
     - Solves through gmin stepping
     - Time (s)
   * - every point from scratch (hsa as before)
     - 10 of 10
     - 57
   * - each point from the one before
     - 4 of 10
     - 9

At the default reltol of 1e-3 the two ways reached vref values 0.107 mV
apart from 42 C on, both inside Newton's tolerance, so a sweep read a
0.1 mV step wherever a point fell back to a solve from scratch. At reltol
1e-5 the two agree within 0.12 uV, and the benches use it. The 1 TOhm node
shunt that the tc bench carried is gone: it moved vref by 10.7 uV at tt,
not by well under a microvolt as this note said before, and it slowed the
sparse solver fourfold. KLU is gone too.

At fs, high R, -40 C, 3.0 V, Newton from the neighbour needed more than the
default 100 iterations at some points, the solve from scratch then failed
every stepping method at -30 C, and the transient step wrote 0.82 V there,
after which the sweep alternated between values of 0.9 to 2.3 V. These
were never DC solutions. With Newton's limits at 500 the same sweep holds
the running state from -40 to 125 C (5.1 ppm/C at code 9, 18.9 ppm/C at
code 8, ``signoff sim sweeps/crossings.toml tc --corner fs_cold``). The
transient step is switched off in every sweep (``optran 1 1 1 0 0 0``), so a
point that fails every stepping method stops the sweep and signoff voids the
run on ngspice's error, and the deck names how far it got. A point that
converges to another state fails the bench's post-processing, which checks
each point against the curve of the points before it in the order they were
solved (0.2 mV) and names its temperature or supply. No sweep at the
sign-off corners or the eight crossings found another state, so no circuit
was changed for this.

Probes on extracted netlists
----------------------------

An extracted leaf renumbers its devices, so a probe such as
``@m.xdut.xvgs.xmn6...[id]`` fails once the leaf is drawn. Benches that probe
devices (``points``) run through ``python3 -m abecurve.probe``, which finds
each named device of a drawn leaf in the simulated netlist by its model, size
and terminal nets and rewrites the name before ngspice runs. Benches of
schematic leaves keep their names. ``tests/test_probe.py`` covers it.

Start-up stalled at -40 C and overshot at 125 C
-----------------------------------------------

The first start-up stalled at ss_cold, -40 C, 1 us ramp: Vref reached 0.9 V
within 5 us and settled at 91.5 us (87 to 98 us over 20 samples). The series
pull-downs released the injectors at about 10% of IP, and node a, the Miller-
compensated integrator, then charged by about 0.07 uA and climbed 0.7 V at 5
to 9 mV/us. At ff the injectors carried about 10 uA once their gate reached
the supply, and Vref peaked at 1.92 times its final value at 125 C with a
1 us ramp. With a 100 us ramp at 125 C it still peaked at 1.15 times with the
injectors off, because pg lagged the supply through the Miller capacitor to
node a, which sits at a roughly fixed voltage.

Attempts, each with ``signoff sim signoff/abecurve.toml startup`` at the
three corners (schematic):

#. An NMOS follower from the injector gate onto node a: 49 us at ss_cold,
   but 2.0 overshoot at ff_hot, because the gate reached the supply.
#. A bleeder referenced to 28 units of res_high_po_1p41 (l = 200 um) with
   hysteresis, one injector gate and series pull-downs: 58 us and 1.98,
   because the CTAT loop, with 25 pF of mirror gate on pgc, was slow to start
   and the series stack kept the node-a injector on.
#. Separate injector gates for the two loops, each a diode so its injectors
   taper, a 4x hysteresis copy of the bleeder and a PMOS injector into node a:
   at most 27 us, but 1.80 overshoot at ff_hot, 125 C, 1 us, and 1.35 at tt,
   -40 C, because node a was pushed up while the core could not yet conduct.
#. The senses cascoded from pcas (so they see no current until the core
   conducts), an injector into pcas, the node-a injector at half the pg
   injector, and a supply-slew sink (a 1.2 pF PMOS gate capacitor from vdd
   into an NMOS diode, mirrored four times out of node a) that cancels the
   current the Miller capacitor pushes into node a while vdd rises. With the
   MIM capacitor in the core this gave at most 52.8 us (ss_cold, -40 C,
   1 us ramp) and an overshoot of at most 1.13 (ss_cold, 125 C, 100 us ramp)
   on the schematic, and 55.0 us and 1.136 with every leaf extracted (the
   clean-clone CI run behind README.md).
   A slew sink of 8x holds every overshoot to 1.063 but takes 138 us at
   ss_cold, 125 C, 1 us ramp, because node a starts too low.

The fourth circuit turned off its injectors at every corner and at the
crossing of ``signoff/crossings.toml``, where the pull-downs hold each gate
against four bleeders (``pulldown_margin``), but row ``startup_overshoot``
(limit 1.10) stayed at 1.136 on the slow ramps.

With the dominant capacitor moved from a-to-pg to a-to-vss (see the supply
rejection note below), a rising supply no longer pushes current into node a,
and the slew sink had nothing left to cancel: it was taken out, with the
senses shortened to the mirror's W/L (MSP 10/5, MSC 15/6) so that their gate
area does not load pg and pgc. Node a's 29 pF to ground must then be charged
by the node-a injector MIA until MN3 takes over. Its width against settling
at ss_cold, -40 C, 1 us ramp and the worst overshoot (``signoff sim
signoff/abecurve.toml startup``, extracted leaves): W = 2 um, 180 us; 8 um,
87 us; 12 um, 62 us; 16 um, overshoot 1.0745 at ff, -40 C; 32 um, 1.82. It
is 12 um.

Each device that stays has a row that shows its job: the injectors MIP, MIB
and MIC and the node-a injector MIQ/MQ/MIA start the loops (``startup``,
``startup_samples``; with MIP's drain on pgc Vref overshoots, see the
planted fault below), the senses and pull-downs turn the injectors off
(``injector_off``, ``injector_gate``, ``pulldown_margin``) and the bleeder
string and hysteresis set where they release and re-engage (``dip_recovery``,
``pulldown_margin``). The leaf is 38 462 um2 (``signoff run
signoff/bgr_startup.toml``), down from 41 171 um2; most of it is the
28-unit bleeder string.

With MN3 at 8/8 and every leaf extracted (``signoff sim
signoff/abecurve.toml startup dip --corner tt,ss_cold,ff_hot``): settling
3.3 to 61.7 us (ss_cold, -40 C, 1 us ramp the slowest), overshoot at most
1.0022 (ff_hot, -40 C, 1 us ramp), dip recovery 11.0 to 31.9 us, and over 20
fixed-seed mismatch samples at each of the three corners (1 us ramp, -40 C)
at most 69.8 us (ss_cold). The schematic gives at most 59.3 us and 1.0028.

The planted start-up fault
--------------------------

``tests/faults/startup_injector_on_pgc.patch`` wires the PTAT injector MIP's
drain to pgc, as a copied CTAT line would be. The start-up is drawn, so the
patch changes both the schematic and its row in the layout script's
``STARTUP_ROWS``; LVS of the patched leaf still matches, and the fault's
build step redraws it, so the extracted start-up carries the slip. The
pcas and node-a injectors still start the PTAT loop, pgc gets a second
injector, and Vref overshoots (which loop carries the overshoot was not
traced): on the schematic (``signoff sim ... op startup
dip pulldown --schematic --samples 0`` at the three corners) row
``startup_overshoot`` reads 1.168 to 1.826 at all twelve ramp and
temperature points, while ``startup``, ``dip_recovery``, ``injector_off``,
``injector_gate``, ``pulldown_margin`` and ``vref_corners`` stay met (the
clean schematic gives at most 1.0028). The fault's row is
``startup_overshoot``; with the patched leaf redrawn and extracted (its LVS
matches) the row reads 1.184 to 1.836.

Crossings
---------

``make crossings`` runs ``signoff run sweeps/crossings.toml``: every bench
that a row uses, tc and points included, and each block's own bench, at the
eight crossings that the three corners do not pair. Its record is in
``doc/crossings.rst``.

Operating points that stop in the start-up's low-current state
--------------------------------------------------------------

With every leaf extracted, a DC operating point taken afresh at some codes,
corners or temperatures fell back to a transient operating point, which
stops partway through start-up, and Vref read 0.8 to 1.06 V. The tc bench
then gave thousands of ppm/C at ss_cold, and the trim_levels bench reported
errors of 0.35 to 0.47 V at single codes. The same code, corner and
temperature read normally when reached by a power-up transient or by small
steps from the corner's own operating point, so these states are taken to be
solver artefacts; no run searched for a second DC equilibrium, and the
transient from such a state was not simulated. The benches were changed so that no figure depends on a fresh
operating point of the whole reference away from its corner temperature:

- ``tc`` reads every code from one sweep at code 8, since the tree carries
  only leakage and each code's Vref is its tap's voltage (the bench prints
  the tree's own error on the code-8 path, about 1 uV). The sweeps start
  from the operating point at the corner's temperature and move in 5 C
  steps, with raised iteration limits.
- ``points`` sweeps its replica devices with the reference's supply off,
  which also cut it from 13 to 2 minutes a corner, and reads dVEB at the
  corner's own temperature.
- ``trim_levels`` drives the trim selector on a stand-in string of the same
  resistor unit, because the row is a property of the selector.

The error-budget model
----------------------

``abecurve/model.py`` writes Vref(T, k) as the four terms of the equation in
README.md, each taken from block runs at the same corner
(``benches/model_blocks.sp``, run by ``python3 -m abecurve.model_bench``):

- The blocks are cut where their currents enter the output string. The PTAT
  output is held at 1.25 V and the joined CTAT and exponential outputs near
  node x, each through a noiseless 1 kOhm for the noise runs, and zero-volt
  sources sense the currents in R1, R4, R5 and MN10.
- Q4 runs on a 5 uA test current over temperature, and at 10 uA at the corner
  temperature for its slope factor, so VEB4 is moved to the current that the
  three generators would put through it.
- The output string and selector run on test currents, so R2 and every R3k
  are the resistances of the drawn array and not a ratio of design counts.
- IE(T) is fitted to B exp(-C/T). The fit leaves up to 2.7% at the ends of
  the range (0.38 mV of Vref at 125 C at tt), the largest part of the
  model's error.

The block deck instantiates the leaves in the order of the top cell. A
mismatch sample then draws the same value for every device as the whole
reference does under the same seed, and the model can pick the code of each
sample from that sample's own blocks. The draws also depend on the
``.spiceinit`` that signoff writes: a block deck run by hand outside it drew
different values and read VEB4 42 uV away.

At typical, the first block run, without node sets, landed in a low-current
state at -35 and -40 C, so the loop nodes pg, pgc and a are now seeded. In
mismatch sample 2 of a two-sample run of bench ``model`` at tt (``signoff
sim signoff/abecurve.toml model --corner tt --samples 2``), the point at
-15 C then failed every stepping method under KLU with the 1 TOhm shunts,
and ngspice wrote it anyway (IP 0.24 uA). The same operating point
converges under the sparse solver, without the shunts, or with gmin at
1e-11. The bench checks every point (the loop offset between Q1 and R1, M1,
and each current and voltage against a quadratic through the three points
before it on its side), and the whole reference's sweep the same way as the
tc bench. It used to sweep a failing side again under the sparse solver;
since each point now starts from the one before it (see the note on DC
sweeps above), a failing point fails the bench with its temperature named.
With this, sample 2 agrees with its transistors to 0.51 mV at the same code.

The same sims gave these agreements (extracted leaves, 5 C points over -40 to
125 C, largest difference at mid code and at the model's code):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's code
     - Transistors' best
     - Largest difference (mV)
     - Vertex (C)
   * - tt
     - 8
     - 8
     - 0.52
     - -5.4
   * - ss_cold
     - 8
     - 8
     - 0.47
     - 1.4
   * - ff_hot
     - 8
     - 8
     - 0.64
     - -12.1

At ss_cold the block run's dVEB steps by about 13 uV between 30 and 45 C
(``doc/img/dveb.png``), within the bench's checks, and shows as a 0.1 mV blip
in the model's curve there. It is taken to be a point that the solver left
short of full convergence; it was not run down.

The vertex is the minimum of M3 VGS6 / R4 + M4 IE with the CTAT current
fitted to a line. It comes from the lower branch W(-1) at every corner. The
principal branch gives the maximum, at about 5200 K at tt.

The PNPs' mismatch in the runs
------------------------------

The plan held that the kit's pnp_05v5 mismatch statements are commented out,
so that the mismatch runs see none. That holds for the device's own model
file, but the combined models that the runs load draw an IS and a BF spread
for every pnp_05v5_W3p40L3p40 unit (0.22% and 2.5%), and tie the XTI spread
to the IS spread (XTI = 5 (1 + mm_is), 0.011). Three units on equal
currents in a one-off deck outside the project read VEB differences of 0.14
and 0.27 mV. The
20-sample sigma rows therefore include the PNPs. What the runs leave out is
the XTI spread that the commented-out statements state, 0.06 on a slope of
5 (0.3). At 27 C, three degrees from the model's 30 C reference, it adds
little, but at the ends of the range it moves each VEB by VT 0.3 ln(T/303 K)
and would dominate: the model's sigma with the stated spreads is 4.4 mV at
27 C, 15.8 mV at -40 C (ss_cold) and 27.4 mV at 125 C (ff_hot).

The model fault
---------------

The model reads the resistor array as drawn and the blocks as simulated, so a
slip inside a leaf, such as a wrong unit count in ``tools/gen_res.py``, moves
the model with the transistors and is for other rows to catch (the R1 fault
fails ``vref_corners``). What the model adds is the design's intent for how
the blocks meet: code k selects tap k, two units per code above the bottom
of R3.
``tests/faults/tap_bus_reversed.patch`` wires the tap bus into the selector
in reverse at the top level. Every trim step keeps its size and all share
one sign, so the trim rows pass, while Vref at mid code sits one step low and
``model_vref`` fails.

Untrimmed spread against the model's sensitivities
--------------------------------------------------

The model's sensitivities, with the kit's mismatch coefficients and the
operating points of the block run, give 4.20 mV of untrimmed sigma at mid
code (4.25 mV with the PNP spreads), while row ``vref_sigma`` reads 6.50 mV
on the extracted leaves. The 20 samples' own block runs account for the
transistors' figure (the model's Vref over the samples has the same 6.50 mV
sigma) and put nearly all of it in the PTAT term (6.23 mV). Within it, read
at 25 C from the samples' block-run files by a one-off script, the
loop offset between Q1 and the top of R1 has a sigma of 0.49 mV, against
0.41 mV that the kit's coefficient gives for MN1 and MN2 and 0.42 mV with the
core mirror, and M1 has 0.24%, twice the 0.12% from MP4 and MP2 alone. The
excess was not traced further. The specification's 8 mV row is met, and the
plan's 5 mV aim is met on the schematic only, where 100 samples gave
3.99 mV.

These figures are from the run of commit d17eb60. In the CI run of commit
e71b7f1, after the PTAT core's changes (MP3 at 20/5, MN3 at 8/8, node a's
capacitor to ground), row ``vref_sigma`` reads 4.76 mV, and the samples'
block runs give the model the same 4.76 mV (4.62 mV in the PTAT term)
against 4.25 mV from its sensitivities. Which change removed most of the
excess was not traced.
The next note traces the excess: the two netlists draw the same mismatch.

Extracted against schematic spread
----------------------------------

Both netlists of each leaf were compared device by device (``signoff extract
signoff/bgr_ptat.toml bgr_ptat``, the same for ``bgr_pnp``, and the other
leaves as simulated in bench ``op``), with the kit's threshold draw for each
device, sw_mm_vth0 / sqrt(l w mult) in its delvto (8.2 mV um for the NMOS,
12 mV um for the PMOS), and for each pnp_05v5 unit mm_is and mm_bf over
sqrt(mult):

.. list-table::
   :header-rows: 1

   * - Devices
     - Schematic
     - Extracted
     - Draw of each device
   * - MN1, MN2
     - 4 + 4 x 14/14
     - 4 + 4 x 14/14
     - 0.586 mV
   * - MN3
     - 2 x 8/8
     - 2 x 8/8
     - 1.025 mV
   * - MP1, MP2 (top and bottom)
     - 2 + 2 x 40/20
     - 2 + 2 x 40/20
     - 0.424 mV
   * - MP4
     - 4 x 40/20, two at each level
     - 4 x 40/20, two at each level
     - 0.424 mV
   * - MP3
     - 2 x 20/5
     - 2 x 20/5
     - 1.200 mV
   * - MC1, MC2, MC3, MC4
     - 1, 1, 1, 2 x 40/4
     - 1, 1, 1, 2 x 40/4
     - 0.949 mV
   * - Q1, Q2, Q3, Q4
     - 1, 8, 1, 1 units
     - 1, 8, 1, 1 units
     - IS 0.22%, BF 2.5%
   * - Dummies
     - none
     - 2 x 14/14, 4 x 40/20, 2 x 40/4, 14 PNP units
     - tied off

No device in either netlist has m, mult or nf. The junction areas and
perimeters differ (ad = 11.6 and pd = 80.58 extracted for a 40 um PMOS,
against 20 and 81 typed in the schematic), but the draws do not read them.
The dummies draw too, with every terminal on one rail, and carry no current.
The other leaves have the same devices in both netlists, except that the
start-up draws two 64/4 NMOS as four 16/4 each (the same area) and three
0.664 um widths as 0.66 um, and its devices are off once it has started. The
same holds at commit d17eb60 (its tree rebuilt and extracted under
``build/``).

The draws were also read: a scratch deck outside the project with 20 copies
each of the schematic and the extracted core, run at 20 seeds, read every
device's delvto with ``show m : delvto``. Over the 400 draws each device's
sigma is within 8% of the kit's figure in both netlists (XMP4ta 0.425 and
0.430 mV against 0.424 mV), as 400 draws allow. The threshold offset behind
M1, the mean of MP4's four against that of MP2's two, has 0.367 mV on the
schematic and 0.359 mV extracted against 0.367 mV from the kit, and MN1
against MN2 0.415 and 0.405 mV against 0.414 mV.

Vref sigma at tt from bench ``op`` (``signoff sim signoff/abecurve.toml op
--corner tt --samples N -j 3``, with ``--schematic`` for the schematic):

.. list-table::
   :header-rows: 1

   * - Circuit
     - Netlist
     - 20 samples (mV)
     - 100 samples (mV)
   * - d17eb60
     - schematic
     - 4.64
     - 4.68
   * - d17eb60
     - extracted
     - 6.50
     - 5.11
   * - 77e765d
     - schematic
     - 4.46
     - 4.40
   * - 77e765d
     - extracted
     - 4.76
     - 4.09

The excess was sampling scatter. Sample k runs at seed k in both netlists,
but the draws fall on the devices in netlist order, so the two netlists are
two independent sets of samples. Two sigmas from 20 samples each differ by a
ratio of more than 1.47 one time in ten (F(19, 19) at 95% is 2.17), and the
ratio of 6.50 to 4.64 is 1.40. The five 20-sample blocks of the d17eb60
extraction's 100 samples give 6.50, 5.30, 4.06, 4.41 and 4.66 mV: its first
20 are the widest, with sample 20 at 1226.0 mV. The present extraction's
blocks give 4.76, 4.67, 3.88, 4.74 and 1.93 mV. Over 100 samples the two
netlists differ by a factor of 1.09 at d17eb60 and 0.93 now, inside the 1.18
that F(99, 99) allows one time in ten. The schematic's 3.99 mV above is not
a reference for later circuits: that commit (39c3eed) gives 4.22 mV over the
same 100 seeds today.

M1's 0.24% in the note above is what the kit draws. The 0.12% expected came
from the model's sensitivity, which takes the gm/ID of MP1's top device,
3.37 at tt: that device is in triode (VDS 87 mV), and the saturated bottom
device of each series pair carries twice its weight. Moving each device's
delvto by 1 mV in the schematic at tt moves M1 by 0.19% (MP2 top), 0.40%
(MP2 bottom), 0.097% (each MP4 top) and 0.198% (each MP4 bottom), which with
the draws above gives 0.23%. The model's terms for the core mirror, the CTAT
mirror and the IE mirror read the top device in the same way
(``benches/model_blocks.sp``), so its sensitivities underrate those mirrors
too. The model is left as it is here.

Nothing was changed in the layout, the extraction or the schematics. Over
100 fixed-seed samples at tt on the extracted leaves (``make spread
JOBS=3``, which runs ``signoff sim signoff/abecurve.toml op --corner tt
--samples 100 --out build/signoff/spread -j 3``, outside CI, about 10
minutes on three cores) Vref spans 1231.3 to 1253.0 mV with a sample sigma
of 4.09 mV. Its one-sided 95% upper bound is 4.09 x sqrt(99 / 77.05) =
4.63 mV, under the specification's 8 mV and the 5 mV design aim.

The start-up's second MSC3 unit (see the note on its CTAT sense copy) adds
a device ahead of the core in netlist order, so every later device draws
other values under the same seeds. On that circuit the same ``make spread``
run gives Vref from 1231.7 to 1253.6 mV with a sigma of 4.57 mV and a
one-sided 95% upper bound of 5.18 mV, under the 8 mV and just over the
5 mV aim. The two 100-sample figures differ by 1.12, inside the 1.18 that
F(99, 99) allows one time in ten, and this is the record for the released
circuit.

Supply rejection over frequency
-------------------------------

Row ``psrr_dc`` held -75 to -87 dB at 1 Hz, but with a Miller capacitor from
node a to pg the gain from the supply to vref rose at 20 dB a decade and
reached +8.5 dB at 100 kHz (schematic, tt): above the PTAT loop's bandwidth
the capacitor makes MN3 a diode, which ties pg to ground through 1/gm3, so
the mirrors' gate-source voltages carry the ripple (v(pg) - v(vdd) was 1.1%,
11% and 103% of the ripple at 1 kHz, 10 kHz and 100 kHz). pgc followed vdd
to 0.01% at 1 kHz, so the CTAT mirror was not the path. Rows ``psrr_10k``,
``psrr_100k`` and ``psrr_peak`` (bench ``psrr_ac``: the whole reference, no
filter capacitor, trim3 strapped to the supply pin through 1 kOhm so that it
carries the ripple) now hold it at every corner, and the same bench runs on
the flat extraction of the top cell in ``signoff/abecurve_top.toml``.

The dominant pole moved to node a, with a capacitor to ground: MN3 then stays
a current source at frequency, and pg sits on MP3's diode (about 31 kOhm)
with its mirror gates' capacitance to the supply, so it follows vdd except for
the current that capacitance to nodes that do not follow vdd pushes into it.
Trials, each with ``signoff sim signoff/abecurve.toml stab_ptat psrr_ac``:

#. The capacitor from pg into MC1's source p1c (a cascode-split Miller path):
   the loop was unstable (the Tian probe gave -123 and -254 degrees).
#. Node a to vss with 8, 16 and 24 MIM units in the first trials: 23 to 25,
   41 to 44 and 52 to 55 degrees. The circuit that followed, with 16 units
   and MP3 at 20/5, gave 58.4 to 65.9 degrees (extracted leaves).
#. The kit's metal3-metal4 MIM over the core with a vss sheet under it cost
   about 6 dB of ``psrr_100k``: 0.2 pF of pg wiring to that sheet, which is
   a path to ground. The capacitor is now the metal4-metal5 MIM, with a
   metal3 sheet on vdd under it over the mirror.
#. That circuit, extracted, gave ``psrr_100k`` of -30.49, -29.94 and -30.15
   dB at tt, ss_cold and ff_hot, a miss at ss_cold. On the extracted ss_cold
   deck, probe runs outside CI that add elements to the top cell (one thread
   each) showed: with pg held to vdd by 1 uF the gain at 100 kHz is -41.4 dB,
   and with pgc, pcas or ncas held instead it moves by less than 0.25 dB, so
   pg is the path still; the schematic gives -33.7 dB and the extraction
   without the PTAT leaf's wiring -33.2 dB. A real capacitor from pg to vdd
   pushes pg's pole down: 20 and 40 pF gave -32.0 and -35.7 dB but 45.4 and
   37.8 degrees at ff_hot, -40 C. On the deck without wiring, taking 40 fF
   off pg to node a gave 3.4 dB and 60 fF off pg to ground 2.4 dB: MN3's
   gate-drain overlap and drain junction, two units of 60/20.
#. MN3 at two units of 8/8: its match only sets node a and MN1's VDS, Vref
   moved by under 0.1 mV, and MC1 keeps 0.46 V at ss, 3.0 V, -40 C. On the
   old wiring it gave -33.4 dB (12/8 gave -32.8 dB, 6/2 -32.1 dB), and its
   lower gm raised the margin at ff_hot to 63.8 and 66.7 degrees.

The fifth is the circuit in ``cells/bgr_ptat.spice``, redrawn with MN3 above
node a's cascode-row track (and with the core's wiring changes of the top-level
list below). With every leaf extracted (``signoff sim signoff/abecurve.toml
psrr_ac stab_ptat psrr ... --corner tt,ss_cold,ff_hot``): ``psrr_100k``
-35.50, -35.32 and -34.80 dB at tt, ss_cold and ff_hot, ``psrr_10k`` -54.2,
-53.1 and -53.0 dB, ``psrr_peak`` -33.9, -33.9 and -33.4 dB (near 200 kHz),
and ``pm_ptat`` 66.2/68.8, 68.4/70.8 and 63.7/66.7 degrees at -40/125 C,
with unity gain at 38 to 69 kHz; ``signoff/crossings.toml`` gives 68.3 and
66.7 degrees at its two pm_ptat crossings. The loop's gain break is that of
bench ``stab_ptat`` (Tian's probe between node a and MN3's gate): a single
dominant pole at node a, and pg's pole (MP3's 1/gm, about 31 kOhm at
ss_cold, against some 12 pF of mirror gate: near 400 kHz by a hand estimate)
above the crossover. The reference paper reports -72 dB at 10 Hz and
-50 dB at 100 kHz for its core without a filter capacitor; row ``psrr_dc``
gives -75 to -91 dB here, and at 100 kHz this core is about 15 dB short of
the paper. Probe runs on the new ss_cold extraction put the rest on pg still
(held to vdd: -41.4 dB) and on node a (held to ground: -37.2 dB), whose
ripple MN3 carries into pg.

On the flat extraction of the whole drawn top cell (``signoff run
signoff/abecurve_top.toml``, bench ``psrr_ac``) the same leaves first gave
-28.2 to -28.4 dB at 100 kHz: the top cell's channel tracks couple the nets
that follow the supply (vdd, pg, pgc, pcas) into the output string and pg to
ground. A first-order ranking of every extracted capacitor by its share of
vref's ripple at 100 kHz (one AC run with the supply ripple and one with a
unit current into each net, on the ss_cold deck, outside CI) put 7.3 mV of
the 27.3 mV on the 86 fF from pg to vss, then pg to tap14, iptat to vdd and
node a to vdd. Changes, each followed by the top run (three corners):

#. bgr_exp moved beside the core, so that pg spans four leaves: -27.7 to
   -27.9 dB (pg's neighbours in the channel got worse).
#. In each channel the supply-following tracks first, then vss, then the
   rest: -29.9 to -30.2 dB; with a 4 um gap before vss and the rest, and
   the bridges ordered the same way: -31.1 to -31.4 dB.
#. A metal2 sheet on vdd under the supply-following tracks: -31.3 to
   -31.6 dB. vdd as the last track before the gap, iptat's line in the
   core's channel beside vss and not vdd, and the core's vdd sheet 3 um
   from node a's line: -31.4 to -31.7 dB.
#. pg dropped into the lower channel from every leaf, so that it needs no
   upper track and no bridge: -32.2 to -32.5 dB.
#. The core's mirror well extended under the pg track above the cascode row
   and under the channel's pg and pcas lines (the core's pg-to-vss wiring
   from 37.7 to 27.9 fF): -32.4 to -32.7 dB, the figure of the top rows.

Feedback string and magnitude selector
--------------------------------------

The buffered output is ``vrefb = G(m) (vref + Vos)`` with ``G(m) = Rfb /
Rlow(m)``. ``bgr_fb`` is the string from vrefb to vss and ``bgr_mtrim``
connects the tap of magnitude code m (mtrim5 the MSB) to fb, the buffer's
inverting input. Both are schematics with estimated wire loads (capacitors
marked as estimated in each cell) until they are drawn, and every figure
below comes from those schematics.

The string is 710 units of one ``sky130_fd_pr__res_high_po_0p69`` device
with l = 2.45 um (1.68 kOhm at 27 C, tt), one unit a segment between
neighbouring taps, so the string is monotonic by construction and G carries
no temperature coefficient. ``tools/gen_fb.py`` writes
``cells/bgr_fb.spice`` from the counts below, and ``make netlists`` runs it.

=====================  ======  ==============================================
Part                   Units   Sets
=====================  ======  ==============================================
vrefb to mtap0         92      G(32) = 710 / 586 = 1.2116
mtap0 to mtap63        63      one unit a step, 0.162 to 0.180% of G
mtap63 to vss (N0)     555     G(63) = 1.2793, G(0) = 710 / 618 = 1.1489
=====================  ======  ==============================================

The reach is set by the TC codes, not by the spread alone. At tt and 27 C,
TC code 0 puts vref at 1.1787 V and code 15 at 1.2996 V (bench
``mtrim_search`` at TC codes 0 and 15), and every one of them must trim to
1.500 V. The string brings vref from 1.1725 to 1.3056 V to 1.500 V, about
6 mV beyond each end, with the reach centred on those codes. Code 32
therefore gives 1.506 V for vref at TC code 8 (1.2432 V) at tt, and the
search keeps code 30 there. With one unit a step, a span of 11.3% over 63
steps makes the largest step 1 / N0 = 0.180% (2.7 mV at 1.5 V), so the
nearest code leaves at most 1.35 mV, inside the 1.5 mV of row
``vrefb_trimmed`` but above the plan's 0.9 mV target (note "Magnitude trim
reach").

The string carries 1.26 uA at tt, 27 C and 1.075 uA at 125 C with high
resistors. Half of each unit is its two heads, which have a mismatch term
of their own, so every segment is the same unit. The 0.35 um device of the
same value has twice the mismatch, and the 1.41 um device needs a body
about three times as long at twice the width.

``bgr_mtrim`` copies the pin stages of ``bgr_trim``. The power-up level from
pup pulls the pins to code 32 (mtrim5 up through an NMOS follower, the
others down) only during start-up, and keepers gated by each pin's decoded
level hold an open pin afterwards. No pin has a p+ diffusion. Each input
stage's weak PMOS is a stack of three L = 20 um devices, and the mtrim5
keeper, a follower that conducts into a 1.8 V high, is a stack of three as
well. The input threshold is 0.67 to 0.92 V over tt, 27 C and ss and ff at
both temperature ends (a scratch DC sweep of mtrim0 in plain ngspice with
the kit's models, outside the configuration).

The tree has six levels and 126 NMOS switches (W/L 0.5/0.5), mtrim0 choosing
between neighbouring taps and mtrim5 at the root. ``tools/gen_mtrim.py``
writes the tree into ``cells/bgr_mtrim.spice`` below its marker line, and the
pin stages above it are hand-written. The two switches of each pair share
their output diffusion, so each carries half of it in the netlist, and the
layout must draw every pair with one common drain. Only the buffer's gate
loads fb, so the switches carry no DC current. Their junctions at 125 C draw
leakage from the taps, which the buffer has to supply through the string's
upper part.

For the buffer's loop, note that the selected path puts six switches in
series with the tap. They add 47 kOhm at tt (code 32) and up to 90 kOhm at
ss, -40 C, 3.0 V (code 0, with 0.45 V of overdrive on the first switch). The
tap's own resistance is about 170 kOhm at code 32. These come from scratch
operating points of the two cells in plain ngspice with the kit's models,
outside the configuration.

Results
~~~~~~~

The string's figures come from ``signoff sim signoff/abecurve.toml fb_block
--corner C -j 2`` (add ``--at temp=125`` for the 125 C rows). Bench
``fb_block`` holds vrefb at an ideal 1.5 V and writes G(m) for every code to
``fb_ratios.dat`` in its run folder (code, G).

================================  ==========  ==========  ==========
Figure                            tt          ss_cold     ff_hot
================================  ==========  ==========  ==========
fb_ua, corner's temperature (uA)  1.258       1.150       1.380
fb_ua at 125 C (uA)               1.202       1.075       1.380
g32                               1.2116      1.2116      1.2116
g_min, g_max                      1.1489,     1.1489,     1.1489,
                                  1.2793      1.2793      1.2793
step_min_pct, step_max_pct        0.1621,     0.1621,     0.1621,
                                  0.1802      0.1802      0.1802
================================  ==========  ==========  ==========

Over 20 fixed-seed mismatch samples at tt (``signoff sim
signoff/abecurve.toml fb_block --corner tt --samples 20 -j 4``), the sigma
of g32 is 0.00044 (0.036%, 0.55 mV at 1.5 V), the steps stay between 0.152
and 0.189%, and the string current spreads by 0.001 uA.

The selector's figures come from ``signoff sim signoff/abecurve.toml
mtrim_block --corner C -j 2``, and again with ``--at temp=-40,125 --at
ramp=1u,100u``. Bench ``mtrim_block`` drives the string from an ideal
1.5 V and the pins through 1 kOhm, and reads the open-pin code before and
after a supply dip to 1.5 V for 10 us. Its pup stand-in has the shape that
pup has in the whole reference's schematic at tt (a scratch copy of bench
``open_code`` that writes pup, run with ``--schematic`` outside the
configuration). It rises to 1.2 V late in the ramp, falls to 7 mV about
22 us after it, and rises again for 6 us when the supply returns from the
dip. The supply current of a pin is the current that a 1.8 V high adds to
the supply over all pins low. For mtrim5 it includes what the keeper pushes
into the driver (11 nA at tt).

==============================================  ========  ========  ========
Figure                                          tt        ss_cold   ff_hot
==============================================  ========  ========  ========
mopen_code, both ramps, both temperature ends   32        32        32
Wrongly decoded codes of 0, 31, 32, 33 and 63   0         0         0
tree_error_uv, worst temperature (uV)           4.2       6.9       3.0
tree_leak_na at 125 C (nA)                      1.07      1.07      1.07
pin_ua, worst pin at 1.8 V (uA)                 0.047     0.003     0.179
Six pins at 1.8 V (uA)                          0.227     0.019     0.655
Six pins at the supply (uA)                     < 1e-4    < 1e-4    < 1e-4
unpowered_ua, six pins at 1.8 V, vdd 0 V (uA)   2.2e-5    2.2e-5    8.6e-5
==============================================  ========  ========  ========

mopen_code is the code farther from 32 of the two read before and after the
dip. The pin rows are at each corner's own supply and temperature.

The pin figures at 3.3 V and 27 C meet the budget of 0.1 uA a pin and
0.6 uA for the six. At ff, -40 C and 3.6 V a 1.8 V high costs up to 0.195 uA
a pin (0.720 uA for the six), where the supply budget does not apply. The
tree leakage at 27 C and -40 C is below the 3 pA that the bench's own gmin
draws. The 1.07 nA at 125 C leaks through the units above the selected tap
and lifts vrefb by a fraction of a millivolt. Row ``vrefb_tc_excess``
holds it with the buffer's offset drift (note "The buffer amplifier").

The benches ``fb_block`` and ``mtrim_block`` carry no row. You can rerun
every figure above with the commands given, and regenerate both cells with
``make netlists``.

Magnitude trim reach
--------------------

The plan sized the magnitude trim for vref from 1.20 to 1.29 V, with 840
units below the lowest tap and steps of 0.12%. The first run of bench
``mtrim_search`` on that string at tt, 27 C (row ``vrefb_trimmed_codes``)
trimmed TC code 8 to 0.2 mV but left TC code 0 25.1 mV low and TC code 15
12.7 mV high, because each TC code moves vref by 8.06 mV and codes 0 and 15
put it at 1.1787 and 1.2996 V, outside the reach.

The string now reaches vref from 1.1725 to 1.3056 V (555 units below the
lowest tap, 92 above, one unit a step, section "Feedback string and
magnitude selector"). Sixty-four codes over that span make steps of 0.162
to 0.180%, so the trimmed output is within 1.35 mV of 1.500 V at the worst
step against the 1.5 mV limit, and within 1.28 mV near code 32. A seventh
magnitude pin, or steps of equal ratio, which one unit a step cannot give,
would be needed for the plan's 0.9 mV target.

The start-up's supply current
-----------------------------

The reference drew 35.66 uA at tt, 3.3 V, 27 C, and the buffered output
needs about 4.5 uA more, with up to 1 uA for its pins at a 1.8 V high, inside
the 40 uA of row ``iq``. The start-up drew 9.05 uA of it. A scratch deck
outside the project powers the reference up from zero for 300 us, as bench
``op`` does, with a zero-volt source in each leaf's vdd, and reads the
currents at the end. Every leaf is taken from its extraction in the run
folder of ``signoff sim signoff/abecurve.toml op --corner tt``:

.. list-table::
   :header-rows: 1

   * - Leaf (tt, 3.3 V, 27 C, extracted)
     - Before (uA)
     - After (uA)
   * - bgr_ptat
     - 12.10
     - 12.10
   * - bgr_ctat
     - 9.90
     - 9.90
   * - bgr_startup
     - 9.05
     - 7.02
   * - bgr_bias
     - 2.43
     - 2.43
   * - bgr_exp
     - 2.18
     - 2.18
   * - bgr_trim
     - 0.00
     - 0.00
   * - Whole reference
     - 35.66
     - 33.63

The same deck with the start-up's schematic in place of its extraction (the
other leaves extracted, and the start-up's total within 0.1 nA of the
extracted one) splits the start-up's current by branch. The two sense copies
were full copies of IP and IC, and they took half of the leaf's current. The
last two columns are the lowest values at 125 C: at ss, 3.0 V, high R (the
125 C point of corner ss_cold) and at ff, high R (the crossing
``ff_high_r_hot`` at 3.0 V, and the same at 3.6 V for the sense copies).

.. list-table::
   :header-rows: 1

   * - Branch (uA)
     - tt, before
     - tt, after
     - ss, 125 C, after
     - ff, high R, 125 C, after
   * - Reference (MR and its string)
     - 1.448
     - 1.361
     - 1.028
     - 1.060
   * - Each bleeder (MBLp, MBLc)
     - 1.483
     - 1.395
     - 1.049
     - 1.084
   * - PTAT sense (MSP1 to MSP3)
     - 2.090
     - 1.080
     - 1.166
     - 1.171
   * - CTAT sense (MSC1 to MSC3)
     - 2.547
     - 1.789
     - 1.250
     - 1.098

Every branch must keep 1 uA at 125 C at its weakest corner, and that sets
how much can be given back. IP is lowest at 125 C with high resistors
(2.28 uA), so the PTAT sense can be half a copy. IC falls to 0.61 of its
typical value at ff, 125 C, high R, so the CTAT sense must be at least 0.64
of IC. It is 0.7, which leaves 1.10 uA there and would leave 1.03 uA if IC
fell to 0.58 of typical. The two copies alone give back 1.77 uA. The
reference and the bleeders carried 1.09 and 1.12 uA at ss, 125 C, so the
string was lengthened from 28 to 30 units, which gives back another 0.26 uA
and leaves 1.03 uA.

The changes in ``cells/bgr_startup.spice``, redrawn with ``python3
layout/abecurve.py bgr_startup``:

- MSP1 and MSP2 are 5/5 (from 10/5), half the mirror's W/L. The cascode MSP3
  is kept at 40/4, so MSP2 gains headroom.
- MSC1 and MSC2 are 10.5/6 (from 15/6). The two 50/4 units of MSC3 are kept.
- The sense diodes are MDP 4.4/4 and MDC 6/4 (from 8/4). MPDp's gain is then
  14.5 over 0.52 IP and MPDc's 10.7 over 0.70 IC, 7.5 times the loop current
  in each, so that against bleeders 6% weaker the gates release at about the
  share of each loop's current that they did before. In a first trial with
  MDP at 4/4 and MDC at 5.6/4, ss_cold settled in 70.7 us at -40 C after a
  1 us ramp.
- The reference string is 30 units (``STARTUP_UNITS`` in the layout script).
- The node-a injector MIA is 12.8/4 (from 12/4), because its current follows
  the bleeders. The pg, pcas and pgc injectors, the gate diodes, the
  hysteresis stages and the pull-downs are unchanged, and so are the gate
  logic and port ``pup``.

The leaf is 39 259 um2 (from 38 462 um2) and its ports are unchanged.
``signoff run signoff/bgr_startup.toml -j 2`` passes (DRC clean, LVS match,
row ``sgate``). No device was renamed, so bench ``points`` is unchanged.

The rows below come from ``signoff sim signoff/abecurve.toml BENCH --corner
C --samples 0 -j 2`` at each corner, with every leaf extracted. The figures
before the change are those of the CI run of fd7d8e5 behind README.md, and
each entry gives tt, ss_cold and ff_hot in that order.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - Before
     - After
   * - ``iq`` (op, tt only)
     - at most 40 uA
     - 35.66
     - 33.63
   * - ``startup`` (startup)
     - at most 100 us
     - 35.76, 61.72, 21.24
     - 36.40, 64.07, 20.41
   * - ``startup_overshoot`` (startup)
     - at most 1.10
     - 1.0004, 1.0001, 1.0025
     - 1.0004, 1.0002, 1.0069
   * - ``dip_recovery`` (dip)
     - at most 100 us
     - 18.98, 31.76, 12.50
     - 21.50, 35.90, 12.52
   * - ``injector_off`` (op)
     - at most 1 nA
     - 0.040, 0.029, 0.065
     - 0.044, 0.032, 0.071
   * - ``injector_gate`` (op)
     - at most 200 mV
     - 7.26, 5.68, 11.46
     - 6.88, 5.21, 11.20
   * - ``pulldown_margin`` (pulldown)
     - at most 200 mV
     - 32.6, 25.8, 53.3
     - 30.6, 23.4, 52.1
   * - ``branch_floor`` (points)
     - at least 1 uA
     - 1.437, 1.092, 1.753
     - 1.323, 1.028, 1.509
   * - ``saturation`` (points, ss_cold only)
     - at least 100 mV
     - 133.1
     - 133.1
   * - ``open_code`` (open_code)
     - 8
     - 8, 8, 8
     - 8, 8, 8

The weakest branch at 125 C is now MSP2 at tt, the reference MR at ss_cold
and MSC2 at ff_hot. The tightest stack at ss_cold is still the core's MP3.

At the crossings, ``signoff sim sweeps/crossings.toml points --corner
ff_high_r_hot`` gives a branch floor of 1.060 uA (the reference MR), and
``signoff sim signoff/crossings.toml op pulldown --corner ff_cold_high_r``
gives ``pulldown_margin`` 36.8 mV (40.2 mV before), ``injector_gate``
7.6 mV, ``injector_off`` 0.033 nA and Vref 1.2416 V, all on the extracted
leaves. Row ``startup_samples`` (``signoff sim signoff/abecurve.toml startup
--corner ss_cold --samples 20 --at temp=-40 --at ramp=1u -j 2``) gives 58.5 to
71.9 us over the 20 samples (75.6 us at most before). The start-up is the top
cell's first leaf and now has two more resistor units, so every later device
draws other values under the same seeds and these are not the same samples
as before. Bench ``op`` with its 20 samples (``signoff sim
signoff/abecurve.toml op --corner C -j 2``) gives 4.89, 4.63 and 5.64 mV at
tt, ss_cold and ff_hot (rows ``vref_sigma``, ``vref_sigma_cold`` and
``vref_sigma_hot``, 4.97, 4.98 and 5.09 mV before).

At ss_cold the injector gate reads 5.2 mV (5.7 mV before), which ``signoff
sim`` reported as not measured, before the change as after, because the
figure seemed to lack its unit's prefix. It is right in mV, since the series
pull-downs hold the gate a few millivolts above ground, so bench ``op`` lists
``sgate_mv`` in ``as_printed`` beside ``inj_na``.

The planted fault ``tests/faults/startup_injector_on_pgc.patch`` plants the
same slip as before, with its context lines taken from the changed files so
that it applies. On a copy of the project with the patch applied and the
leaf redrawn (``signoff run signoff/bgr_startup.toml`` passes there, so LVS
still matches), ``signoff sim signoff/abecurve.toml startup --corner C
--samples 0 -j 2`` at the three corners gives overshoots of 1.20 to 1.84 at
all twelve ramp and temperature points, so row ``startup_overshoot`` still
catches it. In ``signoff run signoff/abecurve.toml --only faults -j 2`` the
patch applies, its build step redraws the leaf, and the fault's run fails
``startup_overshoot`` at all twelve points (1.20 to 1.84). That run was
stopped after 40 minutes on two cores, before its clean run of the rows and
the R1 fault had finished, so it gave no verdict.

The start-up's injectors are off in operation, and the change only takes
gate area off pg and pgc (the PTAT sense from 100 to 50 um2, the CTAT sense
from 180 to 126 um2), so the rows that read the running reference should not
move. Those rerun in the same way, with every leaf extracted, agree with the
CI run of fd7d8e5 to the third digit:

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt
     - ss_cold
     - ff_hot
   * - ``iq_pins`` (iq_pins, tt only)
     - 33.63 uA
     -
     -
   * - ``tc_trimmed`` (tc)
     - 4.320 ppm/C
     - 9.677 ppm/C
     - 4.174 ppm/C
   * - ``line`` (line)
     - 0.0382 mV
     - 0.0162 mV
     - 0.1133 mV
   * - ``psrr_dc`` (psrr)
     - -83.96 dB
     - -91.06 dB
     - -74.59 dB
   * - ``psrr_100k`` (psrr_ac)
     - -35.50 dB
     - -35.31 dB
     - -34.79 dB
   * - ``pm_ptat`` (stab_ptat)
     - 66.2 deg
     - 68.4 deg
     - 63.8 deg
   * - ``pm_ctat`` (stab_ctat)
     - 83.8 deg
     - 83.8 deg
     - 83.8 deg
   * - ``pm_exp`` (stab_exp)
     - 69.8 deg
     - 66.5 deg
     - 72.8 deg
   * - ``trim_open`` (trim_open)
     - 0 mV
     - 0 mV
     - 0 mV
   * - ``zout_code8`` (zout)
     - 144.2 kOhm
     - 161.1 kOhm
     - 132.4 kOhm

``signoff run signoff/abecurve_top.toml --only drc,lvs -j 2`` passes on the
redrawn top cell (331 934 um2, from 330 882 um2). Not rerun: ``noise``,
``trim``, ``trim_levels``, ``pin_unpowered``, ``model`` and its samples, and
the top cell's own rows on its flat extraction.

The buffer amplifier (bgr_buf)
------------------------------

``cells/bgr_buf.spice`` drives vrefb = G(m) (vref + Vos) from vref, with the
feedback string of ``bgr_fb`` as its only pull-down. It is a schematic with
estimated wire loads (20 fF on each internal net, 50 fF on vrefb, marked in
the cell) until the leaf is drawn. Every figure below is from that schematic,
with the nine reference leaves from their capacitance-only extraction.

==========  =========  =====================================================
Port        Type       Description
==========  =========  =====================================================
vdd         supply     3.0 to 3.6 V
vss         ground
pg          input      the PTAT core's mirror gate, the source of every bias
pcas        input      the PMOS cascode line; no device of bgr_buf uses it yet
vref        input      non-inverting input, a gate only
fb          input      inverting input, from the magnitude selector
vrefb       output     buffered reference, 2 to 50 pF, up to 1 uA sourced
==========  =========  =====================================================

The first stage is a PMOS pair (two 24/20 devices in series a side, its well
on the common source cs) under one long tail PMOS on pg (17.5/20, 1.88 uA at
tt, 27 C). PMOS cascodes with their gates on vss sit in the pair's well, so
the body effect holds their sources near 1.5 V and no bias line is needed.
The load is a self-cascoded NMOS mirror (40/20 under 40/2), whose diode side
d1 takes vref's device. Its output n1 drives the transconductor MNT, a
self-cascoded pair at the mirror's current density and 4/3 its composite W/L
(13.3/0.5 over 13.3/5), so n1 balances at the voltage of d1 when MNT carries
the string's 1.2 uA. MNT feeds the PMOS diode MPD, mirrored 1:1 to the output
device MPO, so n1 to vrefb is non-inverting and MPO carries only the string
current and the load. The Miller capacitor (seven 40/20 PMOS in
accumulation, 15 pF) runs from vrefb into d1, four more 40/20 units (8.7 pF)
load vrefb inside the leaf, and a lead network, 190 kOhm of
res_high_po_0p35 in series with five 40/20 units (11 pF), runs from n1 to
vss.

The amplifier draws 3.06 uA at tt, 3.3 V, 27 C (string excluded), so the
string and the amplifier together add 4.26 uA to the reference.

Compensation
~~~~~~~~~~~~

With 50 pF on vrefb the output stage's transconductance (1.2 uA in weak
inversion, 25 to 35 uS) puts the output pole near 100 kHz, so a plain Miller
capacitor would need about 40 pF. The stage from n1 to vrefb is
non-inverting, so the capacitor runs from vrefb into the mirror's diode side
d1 and its current reaches n1 through the mirror. The pair runs near gm/ID 7
to keep gm1 low against the capacitor. A pair at 30/20 a side cost 20
degrees, and one at 18/20 left the tail 96 mV of saturation margin at ss,
-40 C, 3.0 V.

The capacitor also closes a loop of its own: vrefb, the capacitor, d1, the
mirror, n1, MNT, MPD and MPO. The diode d1 and the 15 pF form a pole near
100 kHz, above which the capacitor no longer differentiates, and n1 and vrefb
then both integrate. Without a lead network that loop crossed 0 dB at
318 kHz with 19.8 degrees of margin, and every loop broken at once 6.2
degrees, at ss_cold, -40 C, 2 pF and 1 uA sourced (benches
``stab_buf_local`` and ``stab_buf_all`` on the leaf without it), while the
probe at fb, which leaves that loop closed, read about 90 degrees. Rows
``buf_pm_local`` and ``buf_pm_all`` hold both breaks beside ``buf_pm``.

The lead network from n1 to vss (190 kOhm and 11 pF, zero near 80 kHz) makes
n1 resistive above its zero, so each loop crosses 0 dB on the integration of
vrefb alone. Its sizes come from trial runs of the whole product with copies
of the leaf, which are not kept:

* The resistor and n1's own capacitance form a pole, so MNT is drawn at a
  quarter of the mirror's lengths (0.2 pF of gate). At the mirror's size
  (53/2 over 53/20) that pole fell under the crossings. A smaller MNT at a
  higher current density lifted n1 0.2 to 0.45 V above d1 and cost 7 to
  15 dB of DC loop gain.
* A larger resistor raises the crossing of every loop with 2 pF towards that
  pole: 320 kOhm left 44 degrees at ss_cold, -40 C, 2 pF and 1 uA.
* A larger capacitor adds margin to the main loop with 50 pF but holds more
  of n1's start-up swing, which vrefb then settles out slowly: with 210 kOhm
  and 22 pF, vrefb settled within 1% 86.5 us after a 1 us ramp at ss_cold,
  -40 C (bench ``startup``).
* The internal 8.7 pF on vrefb keeps the crossing of every loop with 2 pF
  below 1 MHz.

The self-cascoded mirror and MNT raised the DC loop gain at 125 C from 75.7
to 83.8 dB (tt, 50 pF, no load) against a single 40/20 device. A 40/4 upper
device gave 80.9 dB.

Results
~~~~~~~

The table comes from the block benches, with ideal stand-ins for the string
and the selector, on the leaf before the n1 clamp and the lead network. Both
are off at balance and carry no DC current, and the tail, the pair and the
mirror that set these figures are unchanged. You can rerun each figure with
``signoff sim signoff/abecurve.toml BENCH --corner C -j 2``. The stability,
power-up, load and supply-rejection figures of the present leaf are the whole
product's rows in README.

=============================================  ==========  =========  =========  =========  ==================
Figure                                         Target      tt         ss_cold    ff_hot     Bench
=============================================  ==========  =========  =========  =========  ==================
Amplifier current, string excluded (uA)        3.2 at tt   3.06       2.50       3.94       blk_buf
Offset sigma, 20 samples (mV)                  0.5         1.24                             blk_buf
Offset drift, -40 to 125 C (mV)                            0.027      0.026      0.026      buf_block
=============================================  ==========  =========  =========  =========  ==================

Each side of the pair carries 1.05 uA at ss, 3.0 V, high R and 125 C
(``blk_buf --corner ss_cold --at temp=125``, amplifier current 3.30 uA less
the string's 1.20 uA, split in two). The offset sigma is from ``blk_buf
--corner tt --samples 20`` and the drift from ``buf_block``, which writes
Vos(T) to ``buf_vos.dat`` for the error-budget model.

In the whole product
~~~~~~~~~~~~~~~~~~~~

With the real string and selector in place of the block benches' stand-ins,
two faults showed that the stand-ins hid, and each was fixed in the leaf:

* With 2 pF on vrefb and 1 uA sourced at ss_cold, vrefb rang at 124 mV
  peak to peak 400 us after power-up (row ``vrefb_ripple``, bench
  ``vrefb_load``), and the load step read 23 mV. The loop through the
  compensation capacitor closes around n1, and the lead network on n1
  (section "Compensation") holds it.
* At ff_hot, 125 C, 1 us ramp, vrefb peaked at 1.114 of its final value.
  The tail wakes with the PTAT loop after vref has risen on the CTAT
  current, the pair is then steered fully to one side, and n1 rises to
  about 2.5 V before vrefb moves, so MNT drives MPO hard. A 1/4 NMOS from
  n1 to d1, off at balance where n1 sits at d1, holds n1 within a threshold
  of d1 (row ``vrefb_overshoot``).

These figures come from ``signoff sim signoff/abecurve.toml BENCH --corner
C`` on the whole product, the three new leaves as schematics and the others
from their extraction; the rows' figures at every corner are in the README.

Open items
~~~~~~~~~~

* The offset sigma is 1.24 mV against the plan's 0.5 mV. The mirror's
  mismatch enters at gm_n / gm1, about 2, because the mirror runs near weak
  inversion to match MNT. The trim reads the offset with vref, and the
  offset's drift is in row ``vrefb_tc_excess`` at nominal only.
* The gate area is about 17 000 um2, 12 800 um2 of it the compensation,
  load and lead-network capacitors, which is large against the 30 000 um2 of
  the three new leaves.
* ``pcas`` is a port that no device of the buffer uses.

Sign-off time with the buffered output
--------------------------------------

The first whole run of ``signoff run signoff/abecurve.toml -j 8`` with the
three new leaves took 1813 s for its rows alone, against 747 s before, so CI
would have taken well over 30 minutes. The string's 710 resistor units, the
126 switches and the buffer doubled the time of every sweep of the whole
product (bench tc at tt took 131 s against 67 s for the reference alone, with
the same figures to four digits), and the model bench ran the trim search in
each of its 20 mismatch samples.

The tc and line benches and the model's sweep now simulate the reference
alone (``cells/bgr_ref.spice``); row ``vref_buffer_shift`` holds what the
buffer's gate does to vref, and bench ``vrefb_tc`` still sweeps the whole
product and prints vref's TC beside vrefb's. The model searches the
magnitude code only in its nominal run, which is the run row
``model_mcode`` judges. The search reads the neighbour of the computed code
only when the computed code may not be the nearest, and its power-ups, and
those of benches op and startup, are 150, 200 and 400 us long. The second
whole run, with every change here but the shorter power-ups, took 1367 s for
the rows and 222 s for the faults (186 CPU-minutes in all).

The clean-clone ``.ci/run`` of commit a9f3e6e, with the buffer's loop-break
benches ``stab_buf_local`` and ``stab_buf_all``, took 2001 s for the rows and
307 s for the faults, 44.4 minutes in all, against 1276 s and 249 s in the run
of commit 1153dfb. The two benches take about 1000 s of one core over their
48 runs. Timed on the same machine with both leaves (``signoff sim
signoff/abecurve.toml BENCH --corner tt --samples 0 -j 1``), bench op took
29.7 s with the lead network and 33.1 s without it, and bench model 233 s
with either, against the two and a half minutes noted for it before. The
leaf's change does not slow those benches, and the rest of the increase was
not traced further.
