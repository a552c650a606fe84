"""Loop coefficients of the Olesig modulator, from its DT prototype to R, C and capacitor ratios."""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

# DT prototype: delaying CIFB loop with a resonator
#   x1[k+1] = x1[k] + a1 (u[k] - v[k]) - g x2[k]
#   x2[k+1] = x2[k] + c1 x1[k] - a2 v[k],   v[k] = sgn x2[k]
A1 = 2.0 / 15.0
C1 = 0.45
A2 = 0.15
G = 0.0071

PERIOD = 25e-9
BAND = 625e3


class LoopError(ValueError):
    pass


# Loop delay as the SC stage sees it, per corner: the effective edge of the R-DAC charge after the rising clock
# edge, less the lag of the sampling instant (PHI1E falling) behind the falling clock edge. Conversion runs on the
# extracted core, CI run of commit 22e4349, read by `python3 -m olesig.loopdelay RECORD VDD --sample-lag NS`: each
# cycle's step of y1, read where PHI1E falls, is split by least squares between the old and the new bit, and the
# three inputs agree within 0.02 ns. In the same run the legs
# cross 3.83, 4.32 and 4.24 ns after the clock (rdac_skew), y1 bends about 1 ns after them, and PHI1E falls 0.58,
# 0.80 and 0.49 ns after the clock (clock_gen).
LOOP_DELAY = {"tt": 4.19e-9, "ss_cold": 4.50e-9, "ff_hot": 4.66e-9}


def design_delay(delays):
    """Middle of the spread of the loop delay over the corners.

    TRIM corrects RC only, so whatever the delay moves by is left in b. Centering the design on the spread halves the
    worst error compared with designing at one end of it.
    """
    values = list(delays.values())
    if not values or any(not 0.0 < value < PERIOD / 2 for value in values):
        raise LoopError(f"loop delays {values} must lie in the first half period")
    return 0.5 * (min(values) + max(values))


T_D = design_delay(LOOP_DELAY)

# Capacitors and resistors
R_NOMINAL = 125e3
R_UNITS = 10
CF2 = 0.8e-12

# RC test voltages (production bench)
V_TEST = 0.5
V_RT = 0.117
TEST_LATENCY = 1

# RC product over corners and temperature, relative to nominal
RC_MIN = 0.72
RC_MAX = 1.39
TRIM_CODES = 8
B_TARGET = A1 * C1 / A2
B_TOLERANCE = 0.07

# Kit constants of res_high_po and cap_mim_m3_1 at the typical corner
RES_SHEET = 325.0
RES_HEAD = 345.8312
RES_LENGTH_ADD = 0.247
RES_WIDTH_ADD = -0.001
RES_HEAD_WIDTH_ADD = 0.1558
RES_TC1 = 0.514e-3
RES_TC2 = 0.122e-5
RES_TNOM = 30.0
MIM_DENSITY = 2e-15
MIM_GROW = 0.15

# Extracted core (Magic, capacitance only), differential: C_int with its wiring, and the wiring across each C_g,
# which is the coupling of its own plates less that to the other side's plates. Read from the netlist that
# `signoff sim` extracts from the drawing with C_g at 9.77 fF.
C_INT_EXTRACTED = 1.5653e-12
C_G_WIRING = 1.354e-15


def prototype_pulse_response(count, a1=A1, c1=C1, a2=A2, g=G):
    """x2 at comparator instants 1..count for v = 1 at instant 0 only, u = 0."""
    x1 = x2 = 0.0
    out = []
    for k in range(count):
        v = 1.0 if k == 0 else 0.0
        x1, x2 = x1 - a1 * v - g * x2, x2 + c1 * x1 - a2 * v
        out.append(x2)
    return np.array(out)


def hybrid_pulse_response(count, a1, a2_dac, tau, c1=C1, g=G):
    """The same response for the CT/DT loop.

    The R-DAC pulse runs from tau to tau + T after the sampling instant t_k (tau in units of T), the SC stage samples
    y1 once a period, the C-DAC acts in the following integrating phase, and the resonator packet reaches the
    CT integrator after the sample.
    """
    if not 0.0 <= tau <= 1.0:
        raise LoopError(f"R-DAC delay {tau} T lies outside one period")
    dac_integral = lambda t: -a1 * min(max(t - tau, 0.0), 1.0)
    resonator = 0.0
    x2 = 0.0
    out = []
    for k in range(count):
        y1 = dac_integral(k + 1.0) + resonator
        v = 1.0 if k == 0 else 0.0
        resonator -= g * x2
        x2 = x2 + c1 * y1 - a2_dac * v
        out.append(x2)
    return np.array(out)


def solve_coefficients(tau, count=16, c1=C1, g=G, target=None):
    """a1 and the C-DAC a2' that make the sampled CT/DT response equal the prototype's.

    The response is linear in a1 and a2', so a least-squares fit over the first samples is exact when the
    structure matches, and the residual tells when it does not.
    """
    if target is None:
        target = prototype_pulse_response(count, c1=c1, g=g)
    count = len(target)
    basis_a1 = hybrid_pulse_response(count, 1.0, 0.0, tau, c1, g)
    basis_a2 = hybrid_pulse_response(count, 0.0, 1.0, tau, c1, g)
    matrix = np.column_stack([basis_a1, basis_a2])
    (a1, a2_dac), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ [a1, a2_dac] - target)))
    if residual > 1e-9 * max(1.0, float(np.max(np.abs(target)))):
        raise LoopError(f"no match to the prototype, residual {residual:.3g}")
    return float(a1), float(a2_dac)


def rc_product(a1, period=PERIOD):
    return period / a1


def a1_from_rc(resistance, capacitance, period=PERIOD):
    return period / (resistance * capacitance)


def ntf_zero_hz(c1=C1, g=G, period=PERIOD):
    """Frequency of the NTF zeros, the poles of the loop filter's resonator."""
    eigen = np.linalg.eigvals(np.array([[1.0, -g], [c1, 1.0]]))
    angle = float(np.max(np.angle(eigen)))
    return angle / (2.0 * math.pi * period)


def effective_a2(a2_dac, rc, tau, a1=A1, c1=C1):
    """Prototype-equivalent a2 when the real RC is rc times nominal."""
    return a2_dac + c1 * (a1 / rc) * (1.0 - tau)


def loop_b(a2_dac, rc, tau, a1=A1, c1=C1):
    return (a1 / rc) * c1 / effective_a2(a2_dac, rc, tau, a1, c1)


def trim_ladder(tau, codes=TRIM_CODES):
    """C-DAC a2' for each trim code, evenly stepped so that b = 0.4 at both RC extremes."""
    nominal = A2 - C1 * A1 * (1.0 - tau)
    low, high = nominal / RC_MAX, nominal / RC_MIN
    return [low + (high - low) * code / (codes - 1) for code in range(codes)]


def ramp_count(rc, tau, offset_cycles=0.0):
    """Cycles counted in one RC-test ramp.

    The precharged y1 = V_TEST ramps back at V_RT / (R C), and the SC stage samples it (1 - tau) periods after the
    ramp starts at the R-DAC edge. The first sample past zero trips the comparator, and the sequencer sees that
    decision two clock edges later, so the count is the index of that sample plus the latency.
    """
    cycles = V_TEST * rc * rc_product(A1) / (V_RT * PERIOD) + offset_cycles
    first_sample = max(0, math.floor(cycles - (1.0 - tau)) + 1)
    return first_sample + TEST_LATENCY


def trim_table(tau, counts=range(0, 256)):
    """Summed RC-test count to trim code, the code whose b lies closest to the target."""
    ladder = trim_ladder(tau)
    per_ramp_nominal = V_TEST * rc_product(A1) / (V_RT * PERIOD)
    table = {}
    for total in counts:
        rc = max(total / 2.0 - TEST_LATENCY + (1.0 - tau) - 0.5, 0.5) / per_ramp_nominal
        errors = [abs(loop_b(a2_dac, rc, tau) / B_TARGET - 1.0) for a2_dac in ladder]
        table[total] = int(np.argmin(errors))
    return table


def trimmed_b(rc, tau, design_tau=None):
    """b of a part whose RC is rc times nominal and whose loop delay gives tau, with the code its RC test reads."""
    if design_tau is None:
        design_tau = 0.5 + T_D / PERIOD
    code = trim_table(design_tau)[min(2 * ramp_count(rc, tau), 255)]
    return loop_b(trim_ladder(design_tau)[code], rc, tau)


def loop_bits(vin, count, rc=1.0, a2_dac=None, tau=None, a1=A1, c1=C1, g=G):
    """Bits (+-1) of the CT/DT loop from a zero state, with the R-DAC pulse split at tau and RC scaled by rc.

    Over each period y1 gains a1/rc of the input, tau of the previous bit's pulse and 1 - tau of the new one. The
    resonator packet of x2[k] reaches y1 one sample later, as in hybrid_pulse_response.
    """
    if rc <= 0.0 or count <= 0:
        raise LoopError(f"no loop run for rc {rc} and {count} bits")
    if tau is None:
        tau = 0.5 + T_D / PERIOD
    if a2_dac is None:
        a2_dac = A2 - c1 * a1 * (1.0 - tau)
    gain = a1 / rc
    integral = resonator = x2 = 0.0
    previous = 0.0
    bits = np.empty(count)
    for k in range(count):
        bit = 1.0 if x2 >= 0.0 else -1.0
        integral += gain * (vin - (1.0 - tau) * bit - tau * previous)
        y1 = integral + resonator
        resonator -= g * x2
        x2 += c1 * y1 - a2_dac * bit
        bits[k] = bit
        previous = bit
    return bits


# Conversion window of the transistor bench, counted from the first bit after the loop closes
WINDOW_FIRST_BIT = 15
WINDOW_BITS = 200
CORNER_RC = {"tt": 1.0, "ss_cold": 0.74, "ff_hot": 1.35}
CONVERSION_INPUTS = (-0.5, 0.0, 0.5)


def conversion_error_pct(vin, rc=1.0, trim_code=3, tau=None, design_tau=None):
    """Mean of the bench's 200-bit window minus the input, in % of full scale, for the DT loop."""
    if design_tau is None:
        design_tau = 0.5 + T_D / PERIOD
    if tau is None:
        tau = design_tau
    if not 0 <= trim_code < TRIM_CODES:
        raise LoopError(f"trim code {trim_code} out of range")
    if not -1.0 <= vin <= 1.0:
        raise LoopError(f"input {vin} lies outside full scale")
    a2_dac = trim_ladder(design_tau)[trim_code]
    bits = loop_bits(vin, WINDOW_FIRST_BIT + WINDOW_BITS, rc, a2_dac, tau)
    return 100.0 * (float(np.mean(bits[WINDOW_FIRST_BIT:])) - vin)


def resistor_unit_length(resistance, width=1.0, temperature=27.0):
    """Drawn length in um of one res_high_po unit that gives resistance at the typical corner."""
    width_eff = width + RES_WIDTH_ADD
    head = RES_HEAD / (width_eff + RES_HEAD_WIDTH_ADD)
    delta = temperature - RES_TNOM
    body = (resistance - head) / (1.0 + RES_TC1 * delta + RES_TC2 * delta * delta)
    return body * width_eff / RES_SHEET - RES_LENGTH_ADD


def resistor_unit_value(length, width=1.0, temperature=27.0):
    width_eff = width + RES_WIDTH_ADD
    head = RES_HEAD / (width_eff + RES_HEAD_WIDTH_ADD)
    delta = temperature - RES_TNOM
    body = RES_SHEET * (length + RES_LENGTH_ADD) / width_eff
    return head + body * (1.0 + RES_TC1 * delta + RES_TC2 * delta * delta)


def mim_value(width, length):
    return MIM_DENSITY * (width + MIM_GROW) * (length + MIM_GROW)


def mim_square_side(capacitance):
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_GROW


def design(t_d=T_D, t_ota=0.0):
    tau = 0.5 + (t_d + t_ota) / PERIOD
    a1, a2_dac = solve_coefficients(tau)
    rc = rc_product(a1)
    c_int = rc / R_NOMINAL
    ladder = trim_ladder(tau)
    nominal_code = int(np.argmin([abs(loop_b(a, 1.0, tau) / B_TARGET - 1.0) for a in ladder]))
    corner_tau = {corner: 0.5 + delay / PERIOD for corner, delay in LOOP_DELAY.items()}
    return {
        "tau_periods": tau,
        "a1": a1,
        "c1": C1,
        "a2_dac": a2_dac,
        "g": G,
        "b": B_TARGET,
        "ntf_zero_hz": ntf_zero_hz(),
        "r_ohm": R_NOMINAL,
        "r_unit_ohm": R_NOMINAL / R_UNITS,
        "r_unit_length_um": resistor_unit_length(R_NOMINAL / R_UNITS),
        "c_int_f": c_int,
        "c_int_side_um": mim_square_side(c_int),
        "cs_f": C1 * CF2,
        "cf2_f": CF2,
        "c_g_f": G * c_int,
        "c_g_drawn_f": G * C_INT_EXTRACTED - C_G_WIRING,
        "c_g_drawn_side_um": mim_square_side(G * C_INT_EXTRACTED - C_G_WIRING),
        "c_dac_nominal_f": a2_dac * CF2,
        "c_dac_base_f": ladder[0] * CF2,
        "c_dac_step_f": (ladder[1] - ladder[0]) * CF2,
        "trim_nominal_code": nominal_code,
        "trim_a2_dac": ladder,
        "trim_table": trim_table(tau),
        "v_test": V_TEST,
        "v_rt": V_RT,
        "ramp_count_nominal": ramp_count(1.0, tau),
        "pulse_response": prototype_pulse_response(8).tolist(),
        "loop_delay_s": LOOP_DELAY,
        "trimmed_b": {corner: trimmed_b(rc, corner_tau[corner], tau) for corner, rc in CORNER_RC.items()},
        "conversion_error_pct_fs": {corner: {str(vin): conversion_error_pct(vin, rc, tau=corner_tau[corner],
                                                                  design_tau=tau)
                                             for vin in CONVERSION_INPUTS}
                                    for corner, rc in CORNER_RC.items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--t-d", type=float, default=T_D, help="loop delay after the clock in s")
    parser.add_argument("--t-ota", type=float, default=0.0, help="CT OTA delay in s")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="output folder")
    args = parser.parse_args(argv)
    if not (0.0 <= args.t_d < PERIOD / 2 and 0.0 <= args.t_ota < PERIOD / 2):
        parser.error("delays must lie in [0, T/2)")
    values = design(args.t_d, args.t_ota)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "loop.json").write_text(json.dumps(values, indent=1) + "\n")
    for key in ("tau_periods", "a1", "a2_dac", "r_ohm", "r_unit_length_um", "c_int_f", "c_int_side_um", "cs_f",
                "cf2_f", "c_g_f", "c_g_drawn_f", "c_g_drawn_side_um", "c_dac_base_f", "c_dac_step_f",
                "trim_nominal_code", "ntf_zero_hz", "ramp_count_nominal"):
        print(f"{key} = {values[key]:.6g}")
    for corner, b in values["trimmed_b"].items():
        print(f"trimmed_b {corner} = {b:.6g}")
    for corner, errors in values["conversion_error_pct_fs"].items():
        for vin, error in errors.items():
            print(f"conversion_error_pct_fs {corner} vin {vin} = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
