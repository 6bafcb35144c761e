# Abecurve

Abecurve is a curvature-compensated 1.2 V bandgap reference for SKY130, for the ADC and LDOs of an automotive sensor-interface chip. It runs from a 3.0 to 3.6 V rail over -40 to 125 C and has two outputs: vref, the unbuffered reference with a static 4-bit trim of its temperature coefficient, loaded with 5 pF, and vrefb, a buffered copy trimmed in magnitude to 1.500 V at 27 C by a static 6-bit code, which drives 2 to 50 pF and up to 1 uA sourced. It is built from 5 V MOS (nfet_g5v0d10v5, pfet_g5v0d10v5), the vertical pnp_05v5 with the 3.4 um emitter, res_high_po and a MIM loop capacitor. The reference itself has no op-amp; the buffer is a two-stage amplifier whose feedback string sets vrefb = G(m) (vref + Vos).

Three currents meet in the output string, which ends in the emitter of Q4:

    Vref = VEB4 + (R2 + R3k) * M1 * dVEB / R1  +  R2 * M3 * VGS6 / R4  +  R2 * M4 * IE(T)

A first-order PTAT core holds its two emitters equal with a local loop (Q3, MN3 and a low-voltage cascoded PMOS mirror) around a 1:8 PNP pair. A threshold-referenced CTAT current VGS6 / R4 feeds R5, whose voltage beta * VGS6 (beta = 222/311 = 0.714) holds MN10 in weak inversion, so that MN10's drain current IE rises exponentially with temperature and cancels the bow of VEB4. A second small loop holds MN10's drain. The trim selects one of sixteen taps of R3, which changes the PTAT gain in 1.6% steps. Every resistor is a string of one res_high_po_1p41 unit (l = 3.2 um, 1.01 kOhm), so each ratio in the equation is a ratio of unit counts.

## Block diagram

```
        vdd ──┬──────────────┬───────────────┬───────────────┬──────────────┐
              │              │               │               │              │
        ┌─────┴─────┐  ┌─────┴─────┐   ┌─────┴─────┐   ┌─────┴─────┐  ┌─────┴─────┐
        │bgr_startup│  │ bgr_ptat  │pg │ bgr_bias  │   │ bgr_ctat  │  │  bgr_exp  │
        │ injectors ├pg┤ MN1-3,    ├───┤ pcas ncas ├───┤ MN5, PMOS │  │ drain loop│
        │ on pg pcas│  │ MP1-4,    │   └───────────┘   │ mirror    │  │ MN8 MN9,  │
        │ pgc and a ├──┤ MIM Cc    │                   │           │  │ IE mirror │
        └─────┬─────┘  └──┬─────┬──┘                   └──┬─────┬──┘  └──┬─────┬──┘
             pup   e1 e2 e3  iptat r1t                g6 d6  ir5 ictat  d10   iexp
              │  ┌────────┴┐  ┌─┴─────┴──────────────────┴──────┴─┐  ┌───┴─────┐
              │  │ bgr_pnp │  │ bgr_res: R1, R2, R3 with 16 taps,  │  │ bgr_vgs │
              │  │ Q1, 8 Q2│  │ R4, R5, one interleaved array      │  │ MN6 in  │
              │  │ Q3, Q4  │  └───────────────┬───────────────────┘  │ 12 MN10 │
              │  └─────────┘            tap0..tap15                  └─────────┘
              │                       ┌─────┴─────┐
              ├───────────────────────┤ bgr_trim  ├──────┬── vref (5 pF)
              │                       │ 30 NMOS   │      │
              │                       └─────┬─────┘  ┌───┴──────┐  pg
              │                        trim3..trim0  │ bgr_buf  ├────
              │   ┌───────────┐  fb                  │ PMOS pair│
              └───┤ bgr_mtrim ├──────────────────────┤ 2 stages ├──┬── vrefb (2 to 50 pF)
                  │ 126 NMOS  │                      └──────────┘  │
                  └─────┬─────┘       ┌─────────────────────────┐  │
                        │ mtap0..63   │ bgr_fb: 710 units,      ├──┘
                        └─────────────┤ 64 taps, vrefb to vss   │
                      mtrim5..mtrim0  └─────────────────────────┘
```

| Port | Type | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | substrate and PNP collectors |
| vrefb | output | buffered reference, 1.500 V at 27 C after the magnitude trim, 2 to 50 pF, up to 1 uA sourced; its feedback string is its only pull-down (1.26 uA at tt) |
| vref | output | reference, unbuffered, 5 pF load; output impedance 117 to 179 kOhm at 1 kHz over codes 0, 8 and 15 at the three corners (rows zout_code0, zout_code8, zout_code15) |
| trim3 ... trim0 | input | static TC trim code; a high is 1.8 V up to vdd, a low is 0 V; pins left open give code 8 (1000), the design centre; strapped to the supply or ground a pin draws no current, and a pin may sit at up to 3.6 V while vdd is 0 V |
| mtrim5 ... mtrim0 | input | static magnitude trim code of vrefb, pins as trim3 ... trim0; pins left open give code 32 (100000); vrefb rises with the code |

Each block is one SPICE subcircuit in `cells/`, hand-written except `cells/bgr_res.spice` and `cells/bgr_fb.spice`, which `tools/gen_res.py` and `tools/gen_fb.py` generate from their unit counts, and the switch tree of `cells/bgr_mtrim.spice`, which `tools/gen_mtrim.py` writes below the cell's hand-written pin stages. The matched groups are leaves of their own (`bgr_pnp`, `bgr_res`, `bgr_vgs`, `bgr_fb`), so each is drawn and checked as one array. The top level is `cells/abecurve.spice`; `cells/bgr_ref.spice` is the reference as drawn, the nine leaves without the buffered output, which the top cell's layout follows until the buffer's three leaves are drawn. Every device carries the reason for its size in a comment beside it.

The buffer (`bgr_buf`) is a PMOS pair under one long tail PMOS on pg, with a self-cascoded NMOS mirror load and a transconductor that drives a 1:1 PMOS mirror, whose output device is the pull-up of vrefb. Its Miller capacitor runs from vrefb into the mirror's diode side, and a lead network (190 kOhm in series with 11 pF) from the mirror's output to ground keeps the loops through that capacitor stable with 2 to 50 pF on vrefb (rows `buf_pm`, `buf_pm_local` and `buf_pm_all`). The feedback string `bgr_fb` (710 units of one res_high_po_0p69 device, 1.68 kOhm, 64 taps) is the pull-down. `bgr_mtrim` connects the tap of magnitude code m to the buffer's inverting input through a six-level NMOS tree, so the switches carry no DC current. Until they are drawn, these three leaves are simulated as schematics with estimated wire loads, and every other leaf from its extraction.

The trim pins are pulled to code 8 (trim3 up, trim2 to trim0 down) only while the core starts: `bgr_trim` takes a power-up level from the start-up's injector gate (port `pup`), and `bgr_mtrim` does the same for code 32 of the magnitude pins. Afterwards a keeper gated by each pin's own decoded level holds an open pin, so undriven pins give code 8 and code 32 after a power-up from zero and after a supply dip (rows `trim_open`, `open_code` and `mtrim_open`), and a pin strapped to either rail draws no current of its own (row `iq_pins`, the supply current at the worst pattern of the ten pins, each low, at 1.8 V or at the supply). trim3's and mtrim5's pull-ups and keepers are NMOS followers, so no pin has a p+ diffusion: with vdd at 0 V the ten pins at 1.8 V draw under 1 uA (row `pin_unpowered`) and cannot power the reference or inject into its wells. A low-threshold input stage makes a 1.8 V logic high give its code (row `trim_low_high`); such a high draws a fraction of a microampere per pin from vdd (figure input_ua_1v8 of bench trim_levels), and a magnitude pin, whose weak PMOS is a stack of three, about 0.04 uA at tt.

The kit's combined models, which every run loads, draw an IS spread (0.22%) and a BF spread (2.5%) for each pnp_05v5 unit, so the sigma rows below include Q1 to Q4. The runs tie the XTI spread to the IS spread, and leave out the 0.3 that the commented-out mismatch statements of the device's own model file state; the error-budget model adds it.

## Results

Every figure below comes from the clean-clone run of `.ci/run` on commit a9f3e6e, that is `signoff run signoff/abecurve.toml`, in which every drawn leaf is simulated from its capacitance-only extraction and `bgr_buf`, `bgr_fb` and `bgr_mtrim` from their schematics with estimated wire loads (the report calls a row's netlist "configured" when its benches hold drawn leaves only and "schematic" when they hold one of the three). That run passed every configuration but `signoff/crossings.toml`, which is open on its pending row `saturation_low_r`, and it gives on the flat extraction of the whole drawn reference (`signoff run signoff/abecurve_top.toml`) Vref of 1.2432 V at tt, 1.2449 V at ss_cold and 1.2419 V at ff_hot, and a supply-to-vref gain of -51.6, -50.6 and -50.9 dB at 10 kHz, -32.7, -32.5 and -32.4 dB at 100 kHz, and -30.8, -30.6 and -30.6 dB at its largest (rows psrr_10k, psrr_100k and psrr_peak). Later commits change only documents, their plots, the datasheet and, without a change of result, the measurement code that checks a loop-gain sweep. Rows model_vref, model_code, model_code_samples and model_mcode compare the error-budget model with these transistors, and every other figure is the transistors' own. `doc/datasheet.md` gives the same rows with their conditions and sources.

<!-- results table: written by tools/datasheet.py --readme from the run named above -->

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| tc_trimmed: Box-method TC over -40 to 125 C at the best of the sixteen trim codes (ppm/C) | at most 40 | 4.32 | 9.677 | 4.174 | met |
| vref_sigma: Untrimmed Vref sigma at mid code, 27 C, 20 fixed-seed mismatch samples (mV) | at most 8 | 4.892 |  |  | met |
| line: Vref change over a 3.0 to 3.6 V supply at mid code (mV) | at most 4 | 0.03823 | 0.01621 | 0.1133 | met |
| psrr_dc: Supply rejection at DC with no filter capacitor (dB) | at most -45 | -83.96 | -91.06 | -74.59 | met |
| startup: Vref within 1% of its final value after the supply reaches 3.0 V (us) | at most 100 | 37.67 | 60.1 | 23.36 | met |
| pm_ptat: Phase margin of the PTAT core's local loop (deg) | at least 45 | 66.24 | 68.42 | 63.78 | met |
| pm_ctat: Phase margin of the threshold-current generator's local loop (deg) | at least 45 | 83.81 | 83.76 | 83.8 | met |
| pm_exp: Phase margin of the loop that holds the subthreshold drain (deg) | at least 45 | 69.75 | 66.5 | 72.79 | met |
| iq: Supply current at typical, 3.3 V, 27 C (uA) | at most 40 | 38.02 |  |  | met |
| vref_typ: Vref at typical, 3.3 V, 27 C, mid code, 5 pF load (V) | 1.18 to 1.28 | 1.243 |  |  | met |
| vref_corners: Vref at mid code with a 5 pF load at every corner (V) | 1.16 to 1.3 | 1.243 | 1.245 | 1.242 | met |
| model_vref: Largest difference between model and transistors over the temperature points (mV) | at most 1.5 | 0.4986 | 0.445 | 0.6271 | met |
| model_code: Distance from the model's trim code to the transistors' best code (codes) | at most 1 | 0 | 0 | 0 | met |
| tc_untrimmed: Box-method TC over -40 to 125 C at mid code, untrimmed (ppm/C) | at most 12 | 4.32 |  |  | met (stretch) |
| noise_1k: Output noise density at 1 kHz, estimated from .noise (nV/rtHz) | at most 500 | 1243 | 1243 | 1221 | missed (stretch) |
| branch_floor: Lowest branch current at 125 C over every branch, the start-up bleeder and sense copies, each side of the buffer's pair, its output stage and the string included (uA) | at least 1 | 1.184 | 1.028 | 1.349 | met |
| startup_overshoot: Peak of Vref over its final value during a supply ramp, since Vref feeds the LDOs (of final) | at most 1.1 | 1.029 | 1 | 1.04 | met |
| dip_recovery: Settling of Vref after the supply source dips to 1.5 V for 10 us, from its return through 3.0 V (us) | at most 100 | 21.52 | 35.98 | 13.05 | met |
| startup_samples: Settling after a 1 us ramp at -40 C for 20 fixed-seed mismatch samples (us) | at most 100 |  | 71.01 |  | met |
| tc_trimmed_samples: Box TC of each of 20 fixed-seed mismatch samples at its own best code, from the whole reference's temperature sweep in the model bench (ppm/C) | at most 40 | 10.38 |  |  | met |
| model_code_samples: Share of 20 fixed-seed mismatch samples in which the model's code misses the transistors' best by more than one code (of samples) | at most 0.1 | 0 |  |  | met (stretch) |
| saturation: Smallest VDS - VDSAT over every stack at ss, -40 C, 3.0 V (mV) | at least 100 |  | 131.4 |  | met |
| mn10_weak_inversion: MN10's gm/ID at 125 C against the weak-inversion peak of the same device (of 1/(n VT)) | at least 0.8 | 0.9526 | 0.9503 | 0.9555 | met |
| trim_monotonic: Every step of Vref over code at 27 C has the same sign (flag) | at least 1 | 1 | 1 | 1 | met |
| trim_step: Smallest Vref step between neighbouring codes at 27 C (mV) | at least 4 | 8.06 | 8.062 | 8.058 | met |
| injector_off: Start-up injector current after power-up (nA) | at most 1 | 0.06841 | 0.05362 | 0.1046 | met |
| injector_gate: Injector gate after power-up, held low by the series pull-downs (mV) | at most 200 | 6.878 | 5.208 | 11.2 | met |
| pulldown_margin: Injector gate with three more bleeders pulling it up, so the series pull-downs sink at least four bleeders (mV) | at most 200 | 30.64 | 23.35 | 52.12 | met |
| trim_open: Vref with the four trim pins left open against Vref at code 8 driven, one trim step allowed (mV) | at most 4 | 0 | 0 | 0 | met |
| trim_low_high: Largest Vref change over the sixteen codes when the highs are driven at 1.8 V instead of vdd (mV) | at most 1 | 7.5e-10 | 2.8e-10 | 6.9e-09 | met |
| zout_code0: Output impedance of vref at 1 kHz, code 0, printed for the load it can drive (kOhm) | at most 1000 | 127 | 141.4 | 116.9 | met (stretch) |
| zout_code8: Output impedance of vref at 1 kHz, code 8, printed for the load it can drive (kOhm) | at most 1000 | 144.2 | 161.1 | 132.4 | met (stretch) |
| zout_code15: Output impedance of vref at 1 kHz, code 15, printed for the load it can drive (kOhm) | at most 1000 | 159.3 | 178.7 | 146 | met (stretch) |
| dveb_ln8: dVEB of the core against VT ln 8 at the corner's own temperature (-40 C at ss_cold, 27 C at tt, 125 C at ff_hot) (%) | at most 2 | 1.232 | 1.188 | 1.502 | met (stretch) |
| mn1_weak_inversion: Inversion coefficient of MN1 at the corner's own temperature, from its gm/ID against the weak-inversion peak (IC) | at most 1 | 0.3471 | 0.23 | 0.5964 | met |
| mn2_weak_inversion: Inversion coefficient of MN2 at the corner's own temperature, from its gm/ID against the weak-inversion peak (IC) | at most 1 | 0.3476 | 0.2302 | 0.5972 | met |
| vref_sigma_cold: Untrimmed Vref sigma at mid code at ss_cold, 20 fixed-seed mismatch samples (mV) | at most 8 |  | 4.624 |  | met |
| vref_sigma_hot: Untrimmed Vref sigma at mid code at ff_hot, 20 fixed-seed mismatch samples (mV) | at most 8 |  |  | 5.64 | met |
| psrr_10k: Supply-to-Vref gain at 10 kHz, mid code, no filter capacitor, trim3 strapped to the supply (dB) | at most -40 | -53.94 | -52.52 | -52.85 | met |
| psrr_100k: Supply-to-Vref gain at 100 kHz, mid code, no filter capacitor, trim3 strapped to the supply (dB) | at most -30 | -35.31 | -34.46 | -34.7 | met |
| psrr_peak: Largest supply-to-Vref gain from 1 Hz to 10 MHz, mid code, no filter capacitor, trim3 strapped to the supply (dB) | at most -20 | -33.67 | -32.74 | -33.64 | met |
| iq_pins: Supply current at the worst pattern of the ten pins, each strapped low, to 1.8 V or to the supply, at the end of a power-up from zero (uA) | at most 40 | 39.01 |  |  | met |
| pin_unpowered: Current into the ten pins held at 1.8 V through 1 kOhm with vdd at 0 V (uA) | at most 1 | 4.4e-05 | 3.9e-05 | 0.00016 | met |
| open_code: Code read from the selector's decoded selects with the four trim pins left open, after a power-up from zero and again after the supply dips to 1.5 V for 10 us (code) | 8 to 8 | 8 | 8 | 8 | met |
| vref_buffer_shift: Change of vref with the buffered output attached, against the reference alone (bgr_ref) that benches tc and line simulate, at the end of a power-up (mV) | at most 0.1 | 4.8e-05 | 2.7e-05 | 9.4e-06 | met |
| vrefb_trimmed: Largest distance of vrefb from 1.500 V at 27 C after the magnitude trim, TC code 8, 20 fixed-seed mismatch samples (mV) | at most 1.5 | 1.24 | 1.23 | 1.24 | met |
| vrefb_trimmed_codes: Distance of vrefb from 1.500 V at 27 C after the magnitude trim at TC codes 0, 8 and 15, without mismatch (mV) | at most 1.5 | 1.25 | 0.77 | 1.2 | met |
| vrefb_tc: Box TC of vrefb over -40 to 125 C at TC code 8 and the magnitude code trimmed at 27 C (ppm/C) | at most 40 | 3.728 | 8.741 | 5.099 | met |
| vrefb_tc_excess: Difference between the box TC of vrefb and that of vref at the same codes in the same sweep, either sign (ppm/C) | at most 2 | 0.5919 | 0.9338 | 0.9257 | met |
| buf_pm: Phase margin of the buffer's loop, broken between the magnitude selector and the buffer's input (deg) | at least 45 | 56.93 | 56.31 | 57.27 | met |
| buf_pm_local: Phase margin of the buffer's loop through its compensation capacitor, broken at the capacitor's vrefb terminal with the main loop open for AC at fb, magnitude code 32, the worst over every unity crossing (deg) | at least 45 | 71.33 | 70.81 | 73.19 | met |
| buf_pm_all: Phase margin with every loop of the buffer broken at once at its output device's drain, magnitude code 0, the worst over every unity crossing (deg) | at least 45 | 62.46 | 62.1 | 61.96 | met |
| vrefb_load: Change of vrefb from 0 to 1 uA sourced (mV) | at most 0.15 | 0.02172 | 0.01486 | 0.0432 | met |
| vrefb_ripple: Peak-to-peak vrefb over the last 100 us of a 500 us power-up with 1 uA sourced, since the loop through the compensation capacitor is not broken by the probe of row buf_pm (mV) | at most 0.1 | 0.002974 | 0.002418 | 0.003925 | met |
| vrefb_psrr_dc: Supply-to-vrefb gain at DC, 50 pF on vrefb, no filter capacitor (dB) | at most -60 | -82.11 | -89.01 | -72.86 | met |
| vrefb_psrr_10k: Supply-to-vrefb gain at 10 kHz, 50 pF on vrefb, no filter capacitor, trim3 and mtrim5 strapped to the supply (dB) | at most -40 | -51.9 | -48.81 | -51.02 | met |
| vrefb_psrr_100k: Supply-to-vrefb gain at 100 kHz, 50 pF on vrefb, no filter capacitor, trim3 and mtrim5 strapped to the supply (dB) | at most -30 | -43.48 | -40.31 | -43.61 | met |
| vrefb_startup: vrefb within 1% of its final value after the supply reaches 3.0 V, 50 pF on vrefb (us) | at most 100 | 45.48 | 65.64 | 30.11 | met |
| vrefb_overshoot: Peak of vrefb over its final value during a supply ramp, since vrefb feeds the LDOs (of final) | at most 1.1 | 1.011 | 1.008 | 1.022 | met |
| mtrim_monotonic: vrefb rises at every step of the magnitude code at 27 C (flag) | at least 1 | 1 | 1 | 1 | met |
| mtrim_open: Magnitude code read from the selector's decoded selects with the six magnitude pins left open, after a power-up from zero and again after the supply dips to 1.5 V for 10 us (code) | 32 to 32 | 32 | 32 | 32 | met |
| model_mcode: The model's magnitude code against the one the trim search finds on the transistors, TC code 8, 27 C (codes) | at most 1 | 0 | 0 | 0 | met |
| vrefb_noise_1k: Output noise of vrefb at 1 kHz, the reference's 500 nV/rtHz times the buffer's gain (nV/rtHz) | at most 600 | 1519 | 1516 | 1496 | missed (stretch) |

<!-- end of results table -->

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high R and C) and ff_hot (ff, 3.6 V, 125 C, low R and C). Rows with a temperature of their own (start-up, phase margins, trim, branch floor) run at it at each corner's process and supply; where a row runs at several conditions at one corner, the worst is given. The overshoot rows (startup_overshoot and vrefb_overshoot) hold for the 1 us and 100 us supply ramps that they are run with, and bound no other ramp. With a 1 ms ramp, vrefb was seen to exceed 1.1 of its final value before the supply reaches 3.0 V on the buffer before its lead network (design notes, "Compensation"). On the present buffer a trial run outside the project's benches with a 1 ms ramp stayed under 1.1, but no row holds it, so a slower ramp is not covered. The 20-sample sigma includes the PNPs' IS and BF spreads (see above). Over 100 fixed-seed samples at tt on the extracted leaves (`make spread`, run once outside CI on this circuit) the sigma is 4.57 mV with a one-sided 95% upper bound of 5.18 mV, under the specification's 8 mV and just over the 5 mV aim; before the start-up's second MSC3 unit, which moves every later device's draw, the same run gave 4.09 mV, and the schematic 4.40 mV. The extraction draws the same devices as the schematic, and the 6.50 mV of the 20-sample row in the run of commit d17eb60 was the scatter of its first 20 samples: over 100, that commit gives 5.11 mV extracted and 4.68 mV on the schematic (design notes, "Extracted against schematic spread").

## Error-budget model

`abecurve/model.py` computes Vref(T, k) term by term from the equation above. Bench `model` (`python3 -m abecurve.model_bench`) runs `benches/model_blocks.sp`, in which every leaf is instantiated as at the top level but the current generators drive held nodes in place of the output string, Q4 and the string run on test currents, and .noise reads each output's current noise. The model takes from that run, at the corner being judged, dVEB(T) and the core's loop offset, M1, M3 and M4 as mirror ratios, VGS6(T), a fit of IE(T) to B exp(-C/T), VEB4(T) with its slope factor, R2 and every R3k of the drawn array, the operating points that its mismatch sensitivities need, and the noise densities. The bench then runs the whole reference's temperature sweep (`benches/tc.sp`) and compares.

| Corner | Model's code | Transistors' best | Largest difference over -40 to 125 C (mV) | Vertex of the compensation (C) |
|---|---|---|---|---|
| tt | 8 | 8 | 0.50 | -5.4 |
| ss_cold | 8 | 8 | 0.45 | 1.5 |
| ff_hot | 8 | 8 | 0.63 | -12.1 |

The vertex is the minimum of M3 VGS6 / R4 + M4 IE. The principal branch of Lambert W gives the maximum of that current (near 4900 C at tt), so the model evaluates both real branches and keeps the minimum, on branch W(-1) at every corner. Each code is picked by the box TC of the predicted curve.

The block deck instantiates the leaves in the top cell's order, so each mismatch sample draws the same device values in its block run as in its whole-reference run. Over the 20 fixed-seed samples at tt (row `tc_trimmed_samples`), the worst sample trimmed to its own best code has a box TC of 10.4 ppm/C, the model's code misses the transistors' best by more than one code in none of them (row `model_code_samples`) and by one code in one, and the model follows each sample within 0.52 mV.

The untrimmed sigma at mid code from the model's sensitivities is 4.20 mV for MOS and resistor mismatch, 4.25 mV with the PNP spreads that the runs draw, and 4.42 mV with the XTI spread that the kit's commented-out statements state, against 4.97 mV on the transistors (row `vref_sigma`), where the samples' own block runs give the model the same 4.97 mV at 25 C. The sensitivities fall short because the budget reads each series-pair mirror's gm/ID from its top device, which is in triode, so it gives M1 0.12% where the kit's draws give 0.23% (design notes, "Extracted against schematic spread"). The stated XTI spread is small at 27 C, near the PNP model's 30 C reference, but would raise the sigma to 15.8 mV at -40 C and 27.4 mV at 125 C, and the datasheet gives what that would take of the trim.

The model gives vrefb(T, k, m) = G(m) (Vref(T, k) + Vos(T)), with G(m) from the string's block run (`benches/fb_block.sp`, which reads the ratio at every tap of the simulated string, so the unit's mismatch and heads are in it) and Vos(T) from the buffer's block run (`benches/buf_block.sp`). It rounds to the nearest magnitude code at 27 C and TC code 8 as the search does, and bench `model` runs the search on the whole product in its nominal run (row `model_mcode`):

| Corner | Model's magnitude code | Trim search's code | vrefb at that code, model against transistors (mV) |
|---|---|---|---|
| tt | 30 | 30 | 0.15 |
| ss_cold | 29 | 29 | 0.18 |
| ff_hot | 30 | 30 | 0.06 |

The model's noise at 1 kHz, summed from the block runs' .noise densities, is 1241 nV/rtHz at tt against 1243 nV/rtHz from the noise bench. The three largest terms are the flicker noise of Q1 (898 nV/rtHz) and of the eight Q2 units (684 nV/rtHz), both through the PTAT gain, and MN1 (274 nV/rtHz). The stretch row `noise_1k` (500 nV/rtHz) is missed by a factor of 2.5.

All figures in this section come from the model bench of one run of `signoff run signoff/abecurve.toml` on the extracted leaves, the same run as the table above.

## Layout

`layout/abecurve.py` draws every drawn leaf and the drawn reference `bgr_ref` into `build/gds` (`make layout`, about 12 s). It writes a Magic script for each cell, places the kit's generated devices (nfet and pfet_g5v0d10v5, res_high_po_1p41, cap_mim_m3_2 and the kit's pnp_05v5 cell), writes out the wires of that cell's floorplan and labels every port on metal. It has no general router: each leaf's rows, straps and channels are written for its own floorplan, and the top cell drops one metal4 line from every leaf port into a metal3 channel track of its net below or above the row of leaves.

| Leaf | Floorplan and matching | Area (um2) |
|---|---|---|
| bgr_pnp | 5 x 5 units: Q1 in the centre ringed by the eight Q2 units, Q3 and Q4 on the middle row, dummies around, in a continuous collector ring with its own vss rail | 1 682 |
| bgr_res | 52 x 16 units of one res_high_po_1p41 device: R1, R2 and R3 (every trim segment) and R4 and R5 cut into 20 stripes and interleaved, a dummy border | 13 739 |
| bgr_vgs | one row: dummy, six MN10, MN6, six MN10, dummy, each with its body ring | 1 277 |
| bgr_ptat | MN1/MN2 common-centroid (D A B B A A B B A D), mirror rows D MP1 MP4 MP2 MP4 MP3 D, cascode row with MN3 beside it, sixteen MIM units from node a to vss over the mirror on a metal3 sheet on vdd, the mirror's well under the pg lines | 34 729 |
| bgr_ctat | mirror rows interleaved 5 6 7 8 8 7 6 5 with end dummies, cascodes in a row | 19 743 |
| bgr_exp | IE mirror pairs crossed common-centroid, cascodes ABBA, end dummies | 19 461 |
| bgr_bias | the bias pair and diodes, NMOS dummies | 2 615 |
| bgr_startup | resistor reference, two gate stages, the two cascoded senses in rows | 39 259 |
| bgr_trim | the sixteen first-level switches in tap order, the tree below, the pin stages and the power-up level beside it | 4 827 |
| bgr_ref | the nine leaves in one row between two wiring channels, bgr_exp beside the core; in each channel the supply-following tracks (vdd, pg, pgc, pcas) lie on a metal2 sheet on vdd, 4 um from vss and the rest | 331 934 |

The drawn reference spends most of its area on the row floorplan and its channels; the leaves together take 137 332 um2 (areas from `signoff run signoff/abecurve_top.toml` in the CI run of commit ad55c54). The buffered output's three leaves (`bgr_buf`, `bgr_fb`, `bgr_mtrim`) are not drawn yet, so the top cell with vrefb and the magnitude pins has no layout.

![Layout of the drawn reference bgr_ref](doc/img/layout.png)

Every leaf has a configuration of kind analog (`signoff/bgr_*.toml`) with zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, and one row on that block alone, simulated on its extraction. `signoff/abecurve_top.toml` checks the drawn reference the same way and runs the `op` row and the supply-rejection rows (`psrr_10k`, `psrr_100k`, `psrr_peak`) on its flat extraction, where the top cell's wiring adds its own coupling from the supply. In `signoff/abecurve.toml` and `signoff/crossings.toml` every drawn leaf is simulated from its capacitance-only extraction, and the three leaves of the buffered output from their schematics with estimated wire loads. The planted layout fault `tests/faults/layout_dummy_gate_open.patch` leaves the gates of the MN6/MN10 row's end dummies unconnected, and LVS of `bgr_vgs` catches it.

## Using it

Set up once and run the main bench at typical:

```
bash .ci/run                                   # installs what CI uses and runs everything
make sim BENCH=op CORNER=tt                    # one bench at one corner while you work
make sim BENCH=model CORNER=tt                 # the error-budget model against the transistors (about 6 minutes on 3 cores with its 20 samples)
```

Run the tests the way CI does (measurement tests, then every configuration in `signoff/`, whole):

```
make check
```

On 8 cores the whole of `.ci/run` took 44.4 minutes (2666 s) in the fresh-clone run of commit a9f3e6e with an empty HOME (one ngspice run of about 15 s shared the machine during it), over the 30 minutes CI aims at. The run of `signoff/abecurve.toml` took 2001 s for its spec rows and 307 s for its four planted faults, and `signoff/crossings.toml` 152 s. The buffered output's string and selector double the time of every simulation of the whole product (design notes, "Sign-off time with the buffered output"); the buffer's two loop-break benches add about 1000 s of one core over their 48 runs, and bench `model` (three corners and 20 mismatch samples) takes up to about four minutes of one core a run. Expect three to four times as long on 2 cores.

| Target | What it does |
|---|---|
| `make netlists` | regenerates `cells/bgr_res.spice` from `tools/gen_res.py`, `cells/bgr_fb.spice` from `tools/gen_fb.py` and the switch tree of `cells/bgr_mtrim.spice` from `tools/gen_mtrim.py` |
| `make layout` | draws every drawn leaf and the drawn reference `bgr_ref` into `build/gds` with `layout/abecurve.py` |
| `make gmid` | sweeps the kit's 5 V MOS in ngspice and writes gm/ID tables to `build/gmid` (`python3 tools/gmid.py --query nfet 20 125 gm_id=10` looks one up) |
| `make test` | runs the measurement and probe tests in `tests/` with pytest |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make check` | `make test`, then `make signoff`; this is the test command CI runs |
| `make sim BENCH=... CORNER=...` | `signoff sim` of one bench at one corner |
| `make crossings` | `signoff run sweeps/crossings.toml`: every bench that a row uses, and each block's own bench, at the eight crossings of process, resistors, supply and temperature, outside CI (`JOBS=5` limits the cores; record in `doc/crossings.rst`) |
| `make spread` | bench `op` at tt over 100 fixed-seed samples on the extracted leaves, outside CI; prints the sigma of Vref and its one-sided 95% upper bound (`JOBS=3` limits the cores; record in `doc/design_notes.rst`) |
| `make docs` | plots, the layout picture and `doc/datasheet.md` from the last sign-off runs (needs matplotlib) |
| `make clean` | removes `build/` |

## Testbenches

The benches in `benches/` are plain ngspice decks. Each drives vdd and the ten pins through a source resistance with real edges, loads vref with 5 pF and vrefb with 50 pF. The temperature and supply sweeps of vref (`tc`, `line`, and the model's) simulate the reference alone (`cells/bgr_ref.spice`), because the buffer's string and selector double their time and the buffer moves vref by microvolts (row `vref_buffer_shift`); bench `vrefb_tc` sweeps the whole product. Where a deck cannot measure a figure itself, `python3 -m abecurve.post KIND` reads what it wrote (box TC and best code, the supply sweep's spread, settling time, overshoot, dip recovery, Tian's loop gain and phase margin, trim steps, the noise contributors). The temperature and supply sweeps (`tc`, `line` and the model's block deck) solve each point from the one before it, and a point that fails every stepping method stops the sweep; a point more than 0.2 mV off the curve of the points solved before it fails the bench with its temperature or supply named. Benches that probe devices by name (`op`, `points`, `pulldown`) run through `python3 -m abecurve.probe`, which finds each device of a drawn leaf in the extracted netlist by its model, size and terminal nets.

| Bench | Figures |
|---|---|
| op | vref_v, vref_mv, iq_ua (the whole product's supply current) and the injector figures at the end of a 200 us power-up from zero |
| tc | tc_best_ppm, best_code, tc_mid_ppm from temperature sweeps of the reference at code 8 that read all sixteen taps |
| line, psrr | dvref_mv over 3.0 to 3.6 V (the reference alone), psrr_db and vrefb_psrr_dc_db at 1 Hz |
| psrr_ac | the supply-to-vref and supply-to-vrefb gain at 10 kHz, at 100 kHz and at its largest from 1 Hz to 10 MHz, with trim3 and mtrim5 strapped to the supply so that they carry the ripple |
| iq_pins | the supply current with every pin low, each pin alone at 1.8 V and at the supply, all at 1.8 V, all at the supply, and each pin at the level that cost most on its own, at the end of a power-up from zero |
| pin_unpowered | the current into the ten pins at 1.8 V (and at 3.6 V) through 1 kOhm with vdd held at 0 V |
| open_code | the TC and magnitude codes that open pins read after a power-up from zero and after the supply dip |
| startup | settle_us and overshoot of vref and of vrefb for 1 us and 100 us ramps at -40 and 125 C, timed from the source reaching 3.0 V |
| dip | recover_us after the supply source dips to 1.5 V for 10 us |
| stab_ptat, stab_ctat, stab_exp | pm_deg from Tian's double injection at a loop-break port pair of the block |
| noise | vn_1k_nv and vrefb_vn_1k_nv from .noise, with vref's largest contributors and each block's share |
| trim, trim_open, trim_levels | Vref against code at 27 C; open pins against code 8; the selector with 1.8 V highs |
| zout | vref's output impedance at 1 kHz at codes 0, 8 and 15 |
| points | lowest branch current at 125 C, saturation margins, MN1/MN2 inversion coefficient, MN10's weak-inversion ratio, dVEB against VT ln 8, each read at the end of a power-up from zero |
| pulldown | each injector gate with three more bleeders pulling it up |
| mtrim_search | the magnitude code that a tester finds from vrefb (code 32, the computed code, and its neighbour unless the computed code must be the nearest) and vrefb_err_mv, the kept code's distance from 1.500 V; it runs `benches/vrefb_point.sp` once a point |
| vrefb_tc | the same search, then temperature sweeps of the whole product at the kept code (`benches/vrefb_tc.sp`): vrefb_tc_ppm, vref_tc_ppm and their difference |
| stab_buf | pm_deg of the buffer's loop from Tian's double injection between the selector's output and the buffer's input, with {cload} and {iload} |
| stab_buf_local, stab_buf_all | pm_deg, the worst phase margin over every unity crossing, of the loop through the buffer's compensation capacitor (broken at the capacitor's vrefb terminal, the main loop open for AC at fb, magnitude code 32) and of every loop of the buffer broken at once at its output device's drain (magnitude code 0); `python3 -m abecurve.loop_break` finds those devices in the simulated netlist by their terminal nets and runs `benches/stab_buf_local.sp` or `benches/stab_buf_all.sp` |
| vrefb_load | the change of vrefb from 0 to 1 uA sourced, and its peak-to-peak over the last 100 us with 1 uA sourced, with {cload} |
| mtrim | vrefb at each of the 64 magnitude codes, counted up by the pins, and whether every step rises |
| buffer_shift | vref of the product against vref of the reference alone |
| model | the error-budget model against the transistors: vref_err_mv, code_err, code_miss, the model's and the transistors' codes, the vertex, the untrimmed sigma from the sensitivities and the noise at 1 kHz from the block runs, and the magnitude code from vrefb = G(m) (Vref + Vos) against the trim search's; it runs `benches/model_blocks.sp`, `benches/tc.sp`, `benches/fb_block.sp`, `benches/buf_block.sp` and the search itself |
| pnp_block, res_block, vgs_block, ptat_block, bias_block, ctat_block, exp_block, startup_block, trim_block | one row on each drawn leaf alone, in its own configuration |
| blk_trim, blk_ctat_exp | block testbenches for `signoff sim` with `--schematic` while a block is worked on; they carry no row |
| fb_block, mtrim_block | block testbenches of the feedback string and the magnitude selector, still schematics with estimated wire loads: the string's ratios G(m) (written to `fb_ratios.dat`) and current, and the selector's tree error, open-pin code and pin current at a 1.8 V high; they carry no row |
| blk_buf, blk_buf_stab, blk_buf_start, buf_block | block testbenches of the buffer with ideal stand-ins for the string and the selector; `buf_block` writes the offset Vos(T) for the model; they carry no row |

## Sign-off

The project needs the `signoff` command, which is installed on the machine: it simulates every bench at every corner and judges each figure against the specification's limits in `signoff/abecurve.limits.toml`, a locked copy that the project includes and does not edit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, and CI accepts it while the design is unfinished.

| Configuration | What it checks |
|---|---|
| `signoff/abecurve.toml` | every locked row and the project's rows, every leaf from its extraction, the planted circuit faults |
| `signoff/crossings.toml` | the start-up pull-down and Vref at ff, -40 C, 3.6 V, high R; pm_ptat at ss, -40 C, 3.6 V and at ff, 125 C, 3.0 V; the saturation margin at ss, -40 C, 3.0 V, low R; the trimmed TC at fs, -40 C, 3.0 V, high R |
| `signoff/bgr_*.toml` | each leaf: DRC, LVS, extraction and one row; `bgr_vgs` carries the planted layout fault |
| `signoff/abecurve_top.toml` | the drawn reference `bgr_ref` (the nine leaves without the buffered output): DRC, LVS, Vref and the supply-rejection rows on its flat extraction |

The planted circuit fault `tests/faults/r1_unit_count.patch` types R1 as 17 units in `tools/gen_res.py`, which writes both the schematic and the layout's counts, and row `vref_corners` catches it. The model's fault `tests/faults/tap_bus_reversed.patch` wires the tap bus into the trim selector in reverse order at the top level: every trim step keeps its size and all share one sign, so the trim rows pass, and row `model_vref` catches it. The magnitude selector's fault `tests/faults/mtap_bus_reversed.patch` wires the string's tap bus into `bgr_mtrim` in reverse order at the top level, so vrefb falls as the code rises, and row `mtrim_monotonic` catches it. The start-up fault `tests/faults/startup_injector_on_pgc.patch` wires the PTAT injector's drain to pgc, as a copied CTAT line would be, in the start-up's schematic and in its row of the layout script alike, so LVS still matches; its build step redraws the leaf, so the extracted start-up carries the slip, and row `startup_overshoot` catches it.

What is not met or not built is listed in `signoff/pending`, which CI prints: the two noise stretch rows, the three leaves of the buffered output, which are not drawn yet, and the top cell's drawing with them.

`signoff run signoff/abecurve.toml --release` was run on commit ad55c54 in its CI clone right after that CI run, on 8 cores with the machine to itself, and took 1490 s. Its verdict lines were:

```
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         53 of 53 items passed, 1254 s
N/A   goals        no [[goal]] has a bound
PASS  faults       4 of 4 items passed, 234 s
SIGNOFF PASS abecurve: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

bgr_buf, bgr_fb and bgr_mtrim were simulated as schematics in it (the report's note). The CI run's own `signoff run signoff/abecurve.toml` of the same rows and faults ended SIGNOFF PASS, 53 of 53 rows and 4 of 4 faults. The figures it reports as missed are the stretch rows noise_1k (1221 to 1243 nV/rtHz against 500) and vrefb_noise_1k (1496 to 1519 nV/rtHz against 600), which gate nothing and stand in `signoff/pending`.

See `doc/design_review.rst` for the review findings and the runs that cover them, `doc/design_notes.rst` for the failures met during design and their fixes, `doc/crossings.rst` for the crossing run, and `doc/datasheet.md` for every row at every corner.
