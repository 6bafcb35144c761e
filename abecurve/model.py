"""Abecurve error-budget model

    Vref(T, k) = VEB4(T) + (R2 + R3k) M1 dVEB(T) / R1 + R2 M3 VGS6(T) / R4 + R2 M4 IE(T)
    vrefb(T, k, m) = G(m) (Vref(T, k) + Vos(T))
"""

import math
import os
import re

import numpy as np
from scipy.special import lambertw

from abecurve.measure import MeasureError, best_code, box_tc_ppm, read_wrdata, vector

K_OVER_Q = 8.617333262e-5
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
CODES = 16
MID_CODE = 8

# Block-run files in the run folder
BLOCK_FILES = ("blocks.dat", "blocks_hot.dat")
BLOCK_LOG = "blocks.log"
NOISE_FILES = {"ptat": "noise_ptat.dat", "x": "noise_x.dat"}
GAIN_FILE = "fb_ratios.dat"
OFFSET_FILE = "buf_vos.dat"
MAGNITUDE_CODES = 64
VREFB_TARGET = 1.5
TRIM_TEMP = 27.0
NOISE_LOAD = 1e3
OP_FIGURES = ("corner_temp", "gm_id_mn1", "gm_id_mp1", "gm_id_mp5", "gm_id_mp10", "gm_id_mn10",
              "veb4_low", "iq4_low", "veb4_high", "iq4_high", "noise_temp")

# The loop must hold Q1's emitter on the top of R1, M1 must stay a clean mirror ratio,
# and every current and voltage must lie on a smooth curve over temperature, or the
# block run has landed off the running state or stopped short of convergence there.
MAX_LOOP_OFFSET = 2e-3
MAX_M1_SPREAD = 0.02
SMOOTH_CURRENT = 0.01
SMOOTH_VOLTAGE = 1e-3

# Kit mismatch per device, typed in from the kit's statistical model statements
# (the sw_mm_* parameters of its global model file): VTH in V um, resistor sheet
# spreads in relative units um, and the pnp_05v5_W3p40L3p40 spreads of one unit.
NFET_VTH_AREA = 8.2e-3
PFET_VTH_AREA = 12.0e-3
RES_BODY_AREA = 2.06e-2
RES_HEAD_WIDTH = 6.3e-2
RES_BODY_SHEET = 317.4
RES_HEAD_SHEET = 345.83
RES_UNIT_W = 1.41
RES_UNIT_L = 3.2
RES_BODY_DL = 0.247
RES_HEAD_DW = 0.1558
PNP_TREF = 30.0
PNP_BF = 16.603 * 1.1288
PNP_IS_SPREAD = 0.13 * 1.662e-2
PNP_BF_SPREAD = 0.45 * 5.537e-2
# The mismatch runs tie the XTI spread to the IS spread (XTI = 5 (1 + mm_is)), while the
# commented-out statements of the device's own model file state 0.06 on a slope of 5.
PNP_XTI_SPREAD_RUNS = 5.0 * PNP_IS_SPREAD
PNP_XTI_SPREAD_STATED = 5.0 * 0.06


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return K_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


# Block-run data

def block_table(folder):
    """Join the sweeps of the block run into one table in rising temperature."""
    tables = []
    for name in BLOCK_FILES:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            try:
                tables.append(read_wrdata(path))
            except MeasureError as error:
                raise ModelError(str(error)) from None
    if not tables:
        raise ModelError(f"{folder}: no block-run sweep ({' or '.join(BLOCK_FILES)})")
    names = list(tables[0])
    columns = {}
    for name in names:
        try:
            columns[name] = np.concatenate([np.real(vector(table, name)) for table in tables])
        except MeasureError as error:
            raise ModelError(f"{folder}: {error}") from None
    temp = columns["v(tempsense)"]
    temp, index = np.unique(np.round(temp, 6), return_index=True)
    if len(temp) < 3:
        raise ModelError(f"{folder}: the block run has fewer than three temperature points")
    return temp, {name: values[index] for name, values in columns.items()}


def read_op_figures(path):
    """The name = value lines that the block run echoes."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    figures = {}
    for line in open(path):
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in OP_FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: {match.group(1)} reads {match.group(2)!r}") from None
    missing = [name for name in OP_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return figures


class Blocks:
    """Parameters of the model at one corner, each against temperature."""

    def __init__(self, temp, columns, op):
        def column(name):
            if name not in columns:
                raise ModelError(f"block run: no vector {name}")
            values = np.asarray(columns[name], dtype=float)
            if not np.all(np.isfinite(values)):
                raise ModelError(f"block run: {name} is not finite")
            return values

        self.temp = np.asarray(temp, dtype=float)
        self.op = op

        # PTAT core
        self.dveb = column("v(e1)") - column("v(e2)")
        self.v_os = column("v(e1)") - column("v(r1t)")
        self.r1 = (column("v(r1t)") - column("v(e2)")) / column("i(vr1)")
        self.m1 = column("i(vhp)") / column("i(vr1)")

        # threshold current
        self.vgs6 = column("v(g6)")
        self.r4 = self.vgs6 / column("i(vic)")
        self.m3 = column("i(vico)") / column("i(vic)")
        self.vth6 = column("vth_mn6")

        # exponential current
        self.ie = column("i(vie)")
        self.m4 = column("i(vieo)") / column("i(vie)")
        self.v5 = column("v(ir5)")
        self.vth10 = column("vth_mn10")
        self.ie_b, self.ie_c = fit_exponential(self.temp, self.ie)

        # output string as drawn
        self.r2 = column("v(sx)") / column("i(vse)")
        self.r3k = np.array([(column(f"v(tap{code})") - column("v(sx)")) / column("i(vsp)") for code in range(CODES)])

        # Q4 on its test current, and its slope factor from a second current
        self.veb4_ref = column("v(e4)")
        self.iq4 = column("i(vq4)")
        vt = float(thermal_voltage(op["corner_temp"]))
        self.n4 = (op["veb4_high"] - op["veb4_low"]) / (vt * math.log(op["iq4_high"] / op["iq4_low"]))

        self.check_running()

    def check_running(self):
        """Fail on a temperature point where the core's loop is not in regulation."""
        median = float(np.median(self.m1))
        offset = [(t, v) for t, v in zip(self.temp, self.v_os) if abs(v) > MAX_LOOP_OFFSET]
        ratio = [(t, m) for t, m in zip(self.temp, self.m1) if abs(m / median - 1) > MAX_M1_SPREAD]
        start = self.temp[int(np.argmin(np.abs(self.temp - self.op["corner_temp"])))]
        rough = []
        for label, values, tolerance in (("PTAT current", np.log(self.m1 * self.ptat_current()), SMOOTH_CURRENT),
                                         ("CTAT current", np.log(self.vgs6 / self.r4), SMOOTH_CURRENT),
                                         ("IE", np.log(self.ie), SMOOTH_CURRENT),
                                         ("dVEB", self.dveb, SMOOTH_VOLTAGE),
                                         ("VEB4", self.veb4_ref, SMOOTH_VOLTAGE)):
            rough += [(t, label) for t in off_curve(self.temp, values, tolerance, start)]
        if offset or ratio or rough:
            message = "block run off the running state: " + ", ".join(
                [f"loop offset {v * 1e3:.2f} mV at {t:g} C" for t, v in offset] + [f"M1 {m:.3f} at {t:g} C" for t, m in ratio]
                + [f"{label} off its curve at {t:g} C" for t, label in rough])
            raise ModelError(message)
        if not 0 < self.n4 < 2:
            raise ModelError(f"Q4 slope factor {self.n4:.3f} is out of range")

    # the four terms of Vref

    def ptat_current(self):
        """Current through R1, (dVEB - VOS) / R1 with VOS the loop's offset from Q1's emitter to the top of R1."""
        return (self.dveb - self.v_os) / self.r1

    def ie_fit(self, temp=None):
        temp = self.temp if temp is None else np.asarray(temp, dtype=float)
        return self.ie_b * np.exp(-self.ie_c / (temp + KELVIN))

    def q4_current(self):
        return self.m1 * self.ptat_current() + self.m3 * self.vgs6 / self.r4 + self.m4 * self.ie_fit()

    def veb4(self):
        return self.veb4_ref + self.n4 * thermal_voltage(self.temp) * np.log(self.q4_current() / self.iq4)

    def vref(self, code):
        if not 0 <= code < CODES:
            raise ModelError(f"no trim code {code}")
        ptat = (self.r2 + self.r3k[code]) * self.m1 * self.ptat_current()
        ctat = self.r2 * self.m3 * self.vgs6 / self.r4
        exponential = self.r2 * self.m4 * self.ie_fit()
        return self.veb4() + ptat + ctat + exponential

    def terms(self, code=MID_CODE):
        """The four terms of Vref at one code, for plots and the budget."""
        return {
            "veb4": self.veb4(),
            "ptat": (self.r2 + self.r3k[code]) * self.m1 * self.ptat_current(),
            "ctat": self.r2 * self.m3 * self.vgs6 / self.r4,
            "exponential": self.r2 * self.m4 * self.ie_fit(),
        }

    def pick_code(self):
        """Trim code of the smallest box TC of the predicted curve, and every code's TC."""
        tc_by_code = {code: box_tc_ppm(self.temp, self.vref(code)) for code in range(CODES)}
        code, tc = best_code(tc_by_code)
        return code, tc, tc_by_code

    def curvature_fit(self):
        """(b, B, C) of the CTAT plus exponential current a - b T + B exp(-C / T)."""
        ctat = self.m3 * self.vgs6 / self.r4
        slope, _ = np.polyfit(self.temp + KELVIN, ctat, 1)
        return -slope, float(np.mean(self.m4)) * self.ie_b, self.ie_c

    def curvature_vertex(self):
        """Vertex of the CTAT plus exponential current, with the branch it came from."""
        return vertex(*self.curvature_fit())


def off_curve(temp, values, tolerance, start):
    """First point in each direction from start that leaves the curve of the points before it.

    The sweeps run outward from start, so each point is checked against a quadratic through
    the three before it on its side.
    """
    temp = np.asarray(temp, dtype=float)
    values = np.asarray(values, dtype=float)
    found = []
    for side in (1, -1):
        order = [int(i) for i in np.argsort(side * temp) if side * (temp[i] - start) >= 0]
        for position in range(3, len(order)):
            before = order[position - 3:position]
            guess = np.polyval(np.polyfit(temp[before], values[before], 2), temp[order[position]])
            if abs(values[order[position]] - guess) > tolerance:
                found.append(float(temp[order[position]]))
                break
    return found


def load_blocks(folder):
    """Model parameters from the block run."""
    temp, columns = block_table(folder)
    op = read_op_figures(os.path.join(folder, BLOCK_LOG))
    return Blocks(temp, columns, op)


def load_gain(folder):
    """G(m) for every magnitude code, from the feedback string's block run."""
    path = os.path.join(folder, GAIN_FILE)
    data = read_wrdata(path)
    codes = np.real(list(data.values())[0])
    gain = np.real(vector(data, "gain", path))
    if len(gain) != MAGNITUDE_CODES or not np.array_equal(codes, np.arange(MAGNITUDE_CODES)):
        raise ModelError(f"{path}: needs G for codes 0 to {MAGNITUDE_CODES - 1} in order")
    if np.any(np.diff(gain) <= 0):
        raise ModelError(f"{path}: G does not rise at every code")
    return gain


def load_offset(folder):
    """The buffer's offset Vos(T) from its block run, as (temperature in C, volts)."""
    path = os.path.join(folder, OFFSET_FILE)
    data = read_wrdata(path)
    temp = np.real(vector(data, "temperature", path))
    offset = np.real(vector(data, "vos", path))
    if len(temp) < 2 or np.any(np.diff(temp) == 0):
        raise ModelError(f"{path}: needs Vos at two or more distinct temperatures")
    order = np.argsort(temp)
    return temp[order], offset[order]


def vrefb(blocks, gain, offset, code, mcode):
    """vrefb(T, k, m) = G(m) (Vref(T, k) + Vos(T)) at the block run's temperatures."""
    offset_temp, offset_values = offset
    if blocks.temp.min() < offset_temp.min() - 1e-6 or blocks.temp.max() > offset_temp.max() + 1e-6:
        raise ModelError("the buffer's block run does not span the reference's temperatures")
    return gain[mcode] * (blocks.vref(code) + np.interp(blocks.temp, offset_temp, offset_values))


def pick_mcode(blocks, gain, offset, code=MID_CODE, temp=TRIM_TEMP):
    """The magnitude code that brings vrefb nearest its target at the trim temperature."""
    vref_trim = float(np.interp(temp, blocks.temp, blocks.vref(code)))
    offset_trim = float(np.interp(temp, *offset))
    predicted = gain * (vref_trim + offset_trim)
    mcode = int(np.argmin(np.abs(predicted - VREFB_TARGET)))
    return mcode, predicted[mcode]


def fit_exponential(temp_c, current):
    """Fit current = B exp(-C / T) by least squares on its logarithm; returns (B, C)."""
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ModelError("the exponential current is not positive at every point")
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    slope, intercept = np.polyfit(1.0 / kelvin, np.log(current), 1)
    return float(math.exp(intercept)), float(-slope)


# Vertex of the compensation

def vertex_candidates(b, big_b, c):
    """Both real roots of the slope of a - b T + B exp(-C / T).

    Zero slope means (C / T^2) exp(-C / T) = b / B, that is u exp(-u) = s with u = C / 2T
    and s = sqrt(b C / 4B). Each real branch of Lambert W gives one root, u = -W(-s).
    Returns [(T in K, branch, second derivative)] in branch order 0, -1.
    """
    if b <= 0 or big_b <= 0 or c <= 0:
        raise ModelError(f"no bow to compensate: b = {b:g}, B = {big_b:g}, C = {c:g}")
    s = math.sqrt(b * c / (4.0 * big_b))
    if not -1.0 / math.e < -s < 0.0:
        raise ModelError(f"-s = {-s:.4g} lies outside (-1/e, 0), so the slope never reaches zero")
    candidates = []
    for branch in (0, -1):
        u = float(-lambertw(-s, branch).real)
        kelvin = c / (2.0 * u)
        second = big_b * math.exp(-c / kelvin) * c / kelvin ** 3 * (c / kelvin - 2.0)
        candidates.append((kelvin, branch, second))
    return candidates


def pick_minimum(candidates):
    """The root that is a minimum of the current, whatever order the roots come in."""
    minima = [candidate for candidate in candidates if candidate[2] > 0]
    if len(minima) != 1:
        raise ModelError(f"expected one minimum among {len(candidates)} roots, found {len(minima)}")
    return minima[0]


def vertex(b, big_b, c):
    """Temperature (C) and Lambert W branch of the minimum of a - b T + B exp(-C / T)."""
    kelvin, branch, _ = pick_minimum(vertex_candidates(b, big_b, c))
    return kelvin - KELVIN, branch


# Untrimmed spread

def resistor_unit_sigma():
    """Relative sigma of one res_high_po_1p41 unit, body and heads together."""
    w_body = RES_UNIT_W
    l_body = RES_UNIT_L + RES_BODY_DL
    w_head = RES_UNIT_W + RES_HEAD_DW
    body = RES_BODY_SHEET * l_body / w_body
    head = RES_HEAD_SHEET / w_head
    body_sigma = body * RES_BODY_AREA / math.sqrt(w_body * l_body)
    head_sigma = head * RES_HEAD_WIDTH / math.sqrt(w_head)
    return math.hypot(body_sigma, head_sigma) / (body + head)


def pnp_veb_sigma(temp_c, xti_spread):
    """Sigma of VEB for one pnp unit on a forced emitter current."""
    vt = float(thermal_voltage(temp_c))
    xti_term = xti_spread * math.log((temp_c + KELVIN) / (PNP_TREF + KELVIN))
    return vt * math.sqrt(PNP_IS_SPREAD ** 2 + (PNP_BF_SPREAD / (1.0 + PNP_BF)) ** 2 + xti_term ** 2)


def sigma_terms(blocks, counts, code=MID_CODE):
    """Vref sigma of each mismatch source at the corner's temperature, in V.

    counts gives the drawn unit counts: {"r1": N1, "string": units of R2 + R3k at the code}.
    """
    index = int(np.argmin(np.abs(blocks.temp - blocks.op["corner_temp"])))
    temp = float(blocks.temp[index])
    vt = float(thermal_voltage(temp))
    terms = blocks.terms(code)
    ptat = float(terms["ptat"][index])
    gain = ptat / float(blocks.ptat_current()[index] * blocks.r1[index])
    exponential = float(terms["exponential"][index])
    ctat = float(terms["ctat"][index])
    op = blocks.op

    # MN1 and MN2, four 14/14 units a side
    vos_pair = NFET_VTH_AREA / math.sqrt(14 * 14) / 2 * math.sqrt(2)
    # MP1 and MP2, each a series pair of 40/20, so each side averages two devices
    vos_core_mirror = PFET_VTH_AREA / math.sqrt(40 * 20)
    # MP4 is two such pairs in parallel against MP2
    vos_output_mirror = PFET_VTH_AREA / math.sqrt(40 * 20) / math.sqrt(2) * math.sqrt(1 + 1 / 2)
    # CTAT mirror, each side four 25/20 devices; IE mirror, each side a series pair of 40/20
    vos_ctat_mirror = PFET_VTH_AREA / math.sqrt(25 * 20) / 2 * math.sqrt(2)
    vos_ie_mirror = PFET_VTH_AREA / math.sqrt(40 * 20) / math.sqrt(2) * math.sqrt(2)
    # MN6 one 20/1 unit, MN10 twelve
    vth6 = NFET_VTH_AREA / math.sqrt(20)
    vth10 = NFET_VTH_AREA / math.sqrt(20 * 12)
    beta = float(blocks.v5[index] / blocks.vgs6[index])
    n10 = 1.0 / (vt * op["gm_id_mn10"])

    unit = resistor_unit_sigma()
    ratio = unit * math.sqrt(1.0 / counts["string"] + 1.0 / counts["r1"])

    mos = {
        "MN1:MN2 offset": gain * vos_pair,
        "MP1:MP2 core mirror": gain * (vt + 1.0 / op["gm_id_mn1"]) * op["gm_id_mp1"] * vos_core_mirror,
        "MP4:MP2 output mirror (M1)": ptat * op["gm_id_mp1"] * vos_output_mirror,
        "string against R1 (resistor units)": ptat * ratio,
        "CTAT mirror (M3)": ctat * op["gm_id_mp5"] * vos_ctat_mirror,
        "IE mirror (M4)": exponential * op["gm_id_mp10"] * vos_ie_mirror,
        "R5 feed mirror (M2)": exponential * float(blocks.v5[index]) / (n10 * vt) * op["gm_id_mp5"] * vos_ctat_mirror,
        "MN6 and MN10 thresholds (IE)": exponential * math.hypot(beta * vth6, vth10) / (n10 * vt),
    }
    pnp = {}
    for label, spread in (("runs", PNP_XTI_SPREAD_RUNS), ("stated", PNP_XTI_SPREAD_STATED)):
        unit_veb = pnp_veb_sigma(temp, spread)
        pnp[label] = {
            "Q1 against eight Q2": gain * unit_veb * math.sqrt(1 + 1 / 8),
            "Q4": unit_veb,
        }
    return temp, mos, pnp


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


# Output noise

def read_noise(path):
    """Output noise density and each device's share from one .noise point, in V/rtHz."""
    data = read_wrdata(path, allow_nan=True)
    total = float(np.real(vector(data, "onoise_spectrum", path))[0])
    if not math.isfinite(total) or total <= 0:
        raise ModelError(f"{path}: the total output noise is undefined")
    names = {name for name in data if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        # keep one total per device, not its separate noise sources
        if name.rpartition(".")[0] in names or name.rpartition("_")[0] in names:
            continue
        value = float(np.real(data[name])[0])
        if math.isfinite(value):
            devices[name[len("onoise."):]] = value
    if not devices:
        raise ModelError(f"{path}: no per-device noise vectors")
    return total, devices


def noise_budget(blocks, noise, code=MID_CODE):
    """Vref noise density at 1 kHz from the block runs' output current noise.

    noise maps "ptat" and "x" to (total, devices) of the PTAT output and of the joined CTAT
    and exponential outputs, each read across the noiseless 1 kOhm load. The currents reach
    Vref through the string and Q4's small-signal resistance; the string's own thermal noise
    and Q4's shot noise are added by formula. Terms are summed in power, so the correlation
    between the two outputs is left out.
    """
    index = int(np.argmin(np.abs(blocks.temp - blocks.op["noise_temp"])))
    kelvin = float(blocks.temp[index] + KELVIN)
    i4 = float(blocks.q4_current()[index])
    r_q4 = blocks.n4 * K_OVER_Q * kelvin / i4
    r2 = float(blocks.r2[index])
    r3k = float(blocks.r3k[code][index])
    gains = {"ptat": r2 + r3k + r_q4, "x": r2 + r_q4}
    terms = {}
    for output, (_, devices) in noise.items():
        for device, density in devices.items():
            terms[(output, device)] = density / NOISE_LOAD * gains[output]
    terms[("string", "R2 + R3k thermal")] = math.sqrt(4 * BOLTZMANN * kelvin * (r2 + r3k))
    terms[("string", "Q4 shot")] = math.sqrt(2 * CHARGE * i4) * r_q4
    total = root_sum_square(terms.values())
    return total, terms
