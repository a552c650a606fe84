"""RC test: the summed count of the transistor circuit against the count predicted from its own R and C.

The command measures R_pre,path (R_pre with S_pre) and C_int of the CT integrator in ngspice at the run's corner,
predicts the count of each ramp from them and the bench voltages, runs the whole modulator in mode 01, and prints
count_error, the summed count minus the prediction.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from olesig import loop, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = loop.PERIOD
HOLD_CYCLES = 64
LATENCY = loop.TEST_LATENCY

# Bench voltages of the production test
V_TEST = loop.V_TEST
V_RT = loop.V_RT
VIN = 0.05


class TestModeError(RuntimeError):
    pass


def ramp_count(v_test, v_rt, r_pre_path, c_int, edge_delay, period=PERIOD):
    """Count of one ramp.

    y1 starts at V_TEST R_pre,path / R_dac and falls at V_RT / (R_dac C_int), so R_dac cancels and zero is crossed
    V_TEST R_pre,path C_int / V_RT after the R-DAC edge, which comes edge_delay after the clock edge that starts the
    ramp. The SC stage samples y1 on each falling clock edge, and the first sample past zero is counted with the
    sequencer's latency.
    """
    for name, value in (("V_TEST", v_test), ("V_RT", v_rt), ("R_pre,path", r_pre_path), ("C_int", c_int)):
        if not value > 0 or math.isinf(value):
            raise TestModeError(f"{name} = {value} must be positive")
    if not 0 <= edge_delay < period / 2:
        raise TestModeError(f"R-DAC edge {edge_delay} s after the clock lies outside the first half period")
    crossing = v_test * r_pre_path * c_int / v_rt
    first_sample_time = period / 2 - edge_delay
    first_sample = math.floor((crossing - first_sample_time) / period) + 1
    return max(first_sample, 0) + LATENCY


def predicted_sum(v_test, v_rt, r_pre_path, c_int, edge_delay, period=PERIOD):
    one = ramp_count(v_test, v_rt, r_pre_path, c_int, edge_delay, period)
    return min(2 * one, 255)


def read_count(levels, vdd):
    """COUNT[7:0] from the analog levels of its bits, MSB first."""
    if len(levels) != 8:
        raise TestModeError(f"{len(levels)} count bits, expected 8")
    value = 0
    for level in levels:
        if abs(level - vdd / 2) < 0.25 * vdd:
            raise TestModeError(f"count bit at {level:.3g} V is neither 0 nor 1")
        value = 2 * value + (1 if level > vdd / 2 else 0)
    return value


def parse_figures(text, names):
    """name = number lines of an ngspice log, each present exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise TestModeError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TestModeError(f"{line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise TestModeError(f"the simulation printed no {', '.join(missing)}")
    return found


def inline(path, root=ROOT):
    return pathlib.Path(path).read_text().replace("$ROOT", str(root))


def run_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise TestModeError(f"ngspice failed on {deck}; see {log}")
    return text


# The OTA drives OUTN through vsensen, so the current that it measures is what flows through R_pre,path into the
# virtual ground. The legs step from VCM to the test voltage after STEP_TIME, and y1 settles with the time constant
# R_pre,path C_int. Both figures are electrical, so they hold for the extracted core as for the schematic.
STEP_TIME = 20e-9
SETTLE_TIME = 3e-6

ELEMENT_DECK = """\
RC test elements of ct_integrator: R_pre,path and C_int at the corner, from the precharge
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vcm vcm 0 0.9
vtp vtp_source 0 pwl(0 0.9 {step} 0.9 {step_end} {vtp})
rtp vtp_source vtp 10
vtn vtn_source 0 pwl(0 0.9 {step} 0.9 {step_end} {vtn})
rtn vtn_source vtn 10
vrefp vrefp 0 0.9585
vrefn vrefn 0 0.8415
ibias vdd ibias 10u
vhigh high 0 {{vdd}}
xct vdd 0 ibias ib_sc vcm vcm vcm vrefp vrefn vtp vtn y1p y1n x2p x2n 0 high 0 high
+ 0 high 0 high 0 0 0 ota_p ota_n ct_cm ct_cm ct_integrator
vsensep ota_p y1p 0
vsensen ota_n y1n 0
vib ib_sc_load ib_sc 0
rib vdd ib_sc_load 50k
cx2p x2p 0 1p
cx2n x2n 0 1p
rx2p x2p vcm 1meg
rx2n x2n vcm 1meg
.save v(y1p) v(y1n) v(xct.sump) i(vsensen)
.tran 1n {stop}
.control
set num_threads=1
run
let y1 = v(y1p) - v(y1n)
let outn = v(y1n)
let sump = v(xct.sump)
let sense = i(vsensen)
set wr_singlescale
set wr_vecnames
wrdata elements.txt y1 outn sump sense
.endc
.end
"""

ELEMENT_COLUMNS = ("y1", "outn", "sump", "sense")


def settling_time_constant(time, value, start):
    """Time constant of a first-order step response that starts at start and ends at the record's last value.

    The times at which 30 % and 90 % of the step are reached fix it without knowing exactly when the step began.
    """
    final = float(value[-1])
    initial = float(np.interp(start, time, value))
    step = final - initial
    if abs(step) < 1e-3:
        raise TestModeError(f"y1 moved only {step * 1e3:.3g} mV after the step")
    tail = time >= time[-1] - 0.05 * (time[-1] - start)
    if np.max(np.abs(value[tail] - final)) > 1e-3 * abs(step):
        raise TestModeError("y1 has not settled by the end of the record")
    progress = (value - initial) / step
    after = time >= start
    levels = []
    for fraction in (0.3, 0.9):
        times = waves.crossings(time[after], progress[after], fraction, +1)
        if times.size == 0:
            raise TestModeError(f"y1 never reaches {fraction:.0%} of its step")
        levels.append(float(times[0]))
    return (levels[1] - levels[0]) / math.log(0.7 / 0.1)


def element_values(data):
    """R_pre,path from the settled precharge current and C_int from the time constant, INP side."""
    current = float(data["sense"][-1])
    if not abs(current) > 0:
        raise TestModeError("no current flows through R_pre,path")
    r_pre_path = (float(data["outn"][-1]) - float(data["sump"][-1])) / current
    if not r_pre_path > 0:
        raise TestModeError(f"R_pre,path = {r_pre_path:.4g} Ohm")
    tau = settling_time_constant(data["time"], data["y1"], STEP_TIME)
    return r_pre_path, tau / r_pre_path


def measure_elements(header, netlist, folder):
    deck = ELEMENT_DECK.format(header=header, netlist=netlist, vtp=0.9 + V_TEST / 2, vtn=0.9 - V_TEST / 2,
                               step=STEP_TIME, step_end=STEP_TIME + 0.1e-9, stop=SETTLE_TIME)
    run_ngspice(deck, folder, "elements")
    return element_values(waves.read_wrdata(folder / "elements.txt", ELEMENT_COLUMNS))


def test_deck(header, netlist, stop_time):
    return "\n".join([
        "Olesig RC test: whole modulator (olesig) with its sequencer in mode 01",
        f".include {header}",
        f".include {netlist}",
        f".param input_level={VIN} vref_span={V_RT} vtest={V_TEST} mode_code=1 trim_code=3",
        ".param ramp_start=1 ramp_time=1p clock_start=5n reset_release=20n",
        inline(ROOT / "spice" / "olesig.spice"),
        inline(ROOT / "benches" / "olesig_bench.spice"),
        ".save v(clk) v(rst_n) v(done) v(xdut.dacon) v(xdut.y1p) v(xdut.y1n) v(count7) v(count6) v(count5) v(count4)"
        " v(count3) v(count2) v(count1) v(count0)",
        # The conversion deck's tolerances. On KLU the count and ramp error match the default solver's (+2 and
        # 1.11 cycles at tt) in about two thirds of the time, and the operating point needs true gmin stepping.
        ".options klu chgtol=5e-14 reltol=2e-3",
        f".tran 1n {stop_time:.4g}",
        ".control",
        "set num_threads=1",
        # DONE and COUNT leave the same bridge together. Above 1.6 V DONE is near its top at every supply, and so is COUNT
        "stop when v(done) > 1.6",
        "run",
        "let clk = v(clk)",
        "let rst_n = v(rst_n)",
        "let done = v(done)",
        "let dacon = v(xdut.dacon)",
        "let y1 = v(xdut.y1p) - v(xdut.y1n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata testmode.txt clk rst_n done dacon y1",
        "let last = length(done) - 1",
        "let done_level = done[last]",
        "echo \"done_level = $&done_level\"",
        *[f"let bit{index} = v(count{index})\nlet bit{index}_level = bit{index}[last]\n"
          f"echo \"count_bit{index} = $&bit{index}_level\"" for index in range(7, -1, -1)],
        ".endc",
        ".end",
        "",
    ])


def ramp_edge_delay(data, vdd):
    """Clock edge to the R-DAC enable at the start of the first ramp (DACON rises for the first time)."""
    rises, _ = waves.clock_edges(data, "clk", "rst_n", vdd)
    dacon = waves.crossings(data["time"], data["dacon"], vdd / 2, +1)
    dacon = dacon[dacon > rises[0]]
    if dacon.size == 0:
        raise TestModeError("the R-DAC is never enabled")
    before = rises[rises < dacon[0]]
    return float(dacon[0] - before[-1])


def ramp_errors(data, vdd, ramp_time):
    """Zero crossing of y1 in each ramp minus the ramp time predicted from R_pre,path and C_int, in clock periods.

    Each ramp starts when DACON rises. Unlike the count, this is not rounded to a cycle, so it shows a shift in the
    simulated ramp that is far smaller than one code.
    """
    time = data["time"]
    starts = waves.crossings(time, data["dacon"], vdd / 2, +1)
    if starts.size < 2:
        raise TestModeError(f"{starts.size} ramps found, expected 2")
    errors = []
    for start in starts[:2]:
        after = time >= start
        crossings = np.concatenate([waves.crossings(time[after], data["y1"][after], 0.0, direction)
                                    for direction in (+1, -1)])
        if crossings.size == 0:
            raise TestModeError(f"y1 never crosses zero after the ramp at {start * 1e9:.1f} ns")
        errors.append((float(crossings.min()) - start - ramp_time) / PERIOD)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        r_pre_path, c_int = measure_elements(header, netlist, folder)

        # Longest test: two holds and two ramps that time out
        stop_time = 5e-9 + (2 * HOLD_CYCLES + 2 * 256 + 8) * PERIOD
        text = run_ngspice(test_deck(header, netlist, stop_time), folder, "testmode")
        levels = parse_figures(text, ["done_level"] + [f"count_bit{index}" for index in range(7, -1, -1)])
        if levels["done_level"] < vdd / 2:
            raise TestModeError("DONE never rose")
        count = read_count([levels[f"count_bit{index}"] for index in range(7, -1, -1)], vdd)
        data = waves.read_wrdata(folder / "testmode.txt", ("clk", "rst_n", "done", "dacon", "y1"))
        edge = ramp_edge_delay(data, vdd)
        predicted = predicted_sum(V_TEST, V_RT, r_pre_path, c_int, edge)
        errors = ramp_errors(data, vdd, V_TEST * r_pre_path * c_int / V_RT)
    except (KeyError, ValueError, TestModeError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    print(f"predicted = {predicted}")
    print(f"count_error = {count - predicted}")
    print(f"r_pre_path_kohm = {r_pre_path / 1e3:.6g}")
    print(f"c_int_pf = {c_int * 1e12:.6g}")
    print(f"edge_delay_ns = {edge * 1e9:.4g}")
    # An offset moves the two ramps apart and cancels in the summed count, so the mean is the figure to read
    print(f"ramp_error_cycles = {max(errors, key=abs):.4f}")
    print(f"ramp_error_first_cycles = {errors[0]:.4f}")
    print(f"ramp_error_second_cycles = {errors[1]:.4f}")
    print(f"ramp_error_mean_cycles = {(errors[0] + errors[1]) / 2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
