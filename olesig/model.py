"""Model bench: short block characterisations at the run's corner, then the real-number model's spectra."""

import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from olesig import loop, spectrum, testmode, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_BINARY = ROOT / "build" / "model" / "olesig_model"
PERIOD = loop.PERIOD

# Record plan of the model testbench: the loop closes at the 32nd rising edge, and 512 cycles of start-up are
# dropped before the spectrum
LOOP_CLOSED_CYCLE = 33
SETTLE_CYCLES = 512
SPECTRUM_CYCLES = 32768

TONES = (61e3, 125e3, 185e3)
LEVELS_DBFS = tuple(range(-12, 0))
ALIAS_OFFSET = 300e3
ALIAS_LEVEL_DBFS = -6.0
SUBSTEPS = 16
SEED = 1


class ModelError(RuntimeError):
    pass


# Figures of ngspice logs
def parse_figures(text, names):
    try:
        return testmode.parse_figures(text, names)
    except testmode.TestModeError as error:
        raise ModelError(str(error)) from None


def run_deck(text, folder, name):
    try:
        return testmode.run_ngspice(text, folder, name)
    except testmode.TestModeError as error:
        raise ModelError(str(error)) from None


def deck(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def bench_body(name):
    """A block bench of benches/ without its title line, for a deck of our own."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return "\n".join(lines[1:]).replace("$ROOT", str(ROOT)) + "\n"


# CT integrator in run mode with the bit at 1, the SC stage as its load and the clock held in the phi1 state, as
# in the stability bench. The DM loop has no DC path, so a bisection on the input holds y1 at zero before the
# small-signal runs.
CT_CIRCUIT = """\
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 100p
vtp vtp_source 0 0.9
rtp vtp_source vtp 10
ctp vtp 0 100p
vtn vtn_source 0 0.9
rtn vtn_source vtn 10
ctn vtn 0 100p
vrefp vrefp_source 0 1.4
rrefp vrefp_source vrefp 10
crefp vrefp 0 100p
vrefn vrefn_source 0 0.4
rrefn vrefn_source vrefn 10
crefn vrefn 0 100p
vinp inp_source 0 0.9
rinp inp_source inp 100
vinn inn_source 0 0.9
rinn inn_source inn 100

.subckt level out value=0
vlevel source 0 {value}
rlevel source out 1k
.ends
xbit bit level value={vdd}
xbitb bitb level value=0
xprer prer level value=0
xin_en in_en level value={vdd}
xt_swap t_swap level value=0
xres_en res_en level value={vdd}
xclkr clkr level value=0
xcdac_en cdac_en level value={vdd}
xpass pass level value=0
xtrim0 trim0 level value={vdd}
xtrim1 trim1 level value={vdd}
xtrim2 trim2 level value=0
xdacon dacon level value={vdd}
xphi1 phi1 level value={vdd}
xphi1b phi1b level value=0
xphi1e phi1e level value={vdd}
xphi1eb phi1eb level value=0
xphi2 phi2 level value=0
xphi2b phi2b level value={vdd}
xphi2e phi2e level value=0
xphi2eb phi2eb level value={vdd}

xct vdd 0 ibias ib_sc inp inn vcm vrefp vrefn vtp vtn outp outn x2p x2n phi1 phi1b phi2 phi2b
+ bit bitb dacon prer in_en t_swap res_en aop aon cmo cmo ct_integrator
xsc vdd 0 ib_sc outp outn x2p x2n vcm vrefp vrefn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkr
+ bit bitb cdac_en pass trim0 trim1 trim2 sc_integrator
cw_y1p outp 0 25f
cw_y1n outn 0 25f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f
cw_ib ib_sc 0 30f

vprobep outp aop dc 0 ac 0
iprobep 0 outp dc 0 ac 0
vproben outn aon dc 0 ac 0
iproben 0 outn dc 0 ac 0
"""

BALANCE = """\
op
let supply = v(vdd)
set supply = $&supply
destroy $curplot
setplot const
let low = {centre} - {span}
let high = {centre} + {span}
let middle = {centre}
let step = 0
while step < {steps}
  let middle = (low + high) / 2
  alter vinp dc = 0.9 + middle
  alter vinn dc = 0.9 - middle
  op
  let y1 = v(outp) - v(outn)
  set balance = $&y1
  destroy $curplot
  setplot const
  if $balance > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
if abs($balance) > 0.02
  echo "Error: the DC point did not balance, y1 = $balance V"
end
"""

CT_LOOP_CONTROL = """\
.options klu
.control
set num_threads=1
{balance}
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 40 1 10g
set run1 = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 40 1 10g
set run2 = $curplot
let tv = -({{$run1}}.v(aop) - {{$run1}}.v(aon)) / ({{$run1}}.v(outp) - {{$run1}}.v(outn))
let ix = ({{$run2}}.i(vprobep) - {{$run2}}.i(vproben)) / 2
let ti = ix / (1 - ix)
let tdm = (tv * ti - 1) / (tv + ti + 2)
let adm = ({{$run1}}.v(aop) - {{$run1}}.v(aon)) / ({{$run1}}.v(xct.sump) - {{$run1}}.v(xct.sumn))
let dm_db = db(tdm)
let adm_db = db(adm)
let dm_re = real(tdm)
let dm_im = imag(tdm)
let f_dm = -1
let f_ota = -1
let gain = -1
meas ac f_dm when dm_db=0 fall=1 from=1e6 to=2e9
meas ac f_ota when adm_db=0 fall=1 from=1e5 to=5e9
meas ac gain find adm_db at=10
if f_dm < 0 or f_ota < 0 or gain < 0
  echo "Error: a crossover or the gain was not found"
else
  meas ac re_dm find dm_re at=f_dm
  meas ac im_dm find dm_im at=f_dm
  let ph_dm = 180 / pi * ph(re_dm + j(im_dm))
  if ph_dm > 0
    let ph_dm = ph_dm - 360
  end
  let pm_dm = 180 + ph_dm
  let loop_mhz = f_dm / 1e6
  let ota_mhz = f_ota / 1e6
  echo "ct_gain_db = $&gain"
  echo "ct_ota_ugf_mhz = $&ota_mhz"
  echo "ct_loop_mhz = $&loop_mhz"
  echo "ct_pm_dm_deg = $&pm_dm"
  echo "ct_balance_v = $&middle"
end
.endc
.end
"""

# .noise runs on the default solver, because KLU breaks it, and makes its own bisection: on this solver an
# operating point at the loop deck's balance, or a bisection over a narrow bracket around it, can settle with y1
# railed. Its operating points need more gmin steps than the default. The band starts at the bin width of a 32768-point record,
# and the summary of the second plot gives each device's share over the band.
NOISE_LOW = 40e6 / 32768
CT_NOISE_CONTROL = """\
.options itl1=500 gminsteps=50
.control
set num_threads=1
{balance}
noise v(outp,outn) vinp dec 20 {low} {high} 1
setplot noise2
print all
.endc
.end
"""


def ct_loop_deck(header, netlist):
    return deck("CT OTA open-loop response on its load (ct_integrator, sc_integrator): gain, crossovers",
                header, netlist, CT_CIRCUIT + CT_LOOP_CONTROL.format(
                    balance=BALANCE.format(centre=0.5, span=0.025, steps=22)))


def ct_noise_deck(header, netlist):
    circuit = CT_CIRCUIT.replace("vinp inp_source 0 0.9", "vinp inp_source 0 dc 0.9 ac 1")
    return deck("CT integrator input-referred noise (ct_integrator, sc_integrator), .noise over the band",
                header, netlist, circuit + CT_NOISE_CONTROL.format(
                    balance=BALANCE.format(centre=0.5, span=0.025, steps=22), low=NOISE_LOW, high=spectrum.BAND))


def noise_shares(text, band_low=NOISE_LOW, band_high=spectrum.BAND):
    """Input-referred noise density of the CT integrator over the band: all of its devices, and its kit resistors.

    ngspice prints each device's rms share over the band as inoise_total.DEVICE (MOS) or inoise_total_DEVICE
    (resistors), followed by its components (DEVICE.id, DEVICE_thermal and so on), which are skipped. Devices of the
    CT integrator sit under xct. and its kit resistors are r.xct.*, so the bench's own source resistors and the SC
    load are left out. Densities are the rms over the band divided by the root of its width.
    """
    shares = {}
    for line in text.splitlines():
        match = re.match(r"^\s*inoise_total[._](\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            shares.setdefault(match.group(1), float(match.group(2)))
    def component(name):
        return any(separator in name and name.rsplit(separator, 1)[0] in shares for separator in "._")

    devices = {name: value for name, value in shares.items() if not component(name)}
    if not devices:
        raise ModelError("the noise run printed no device shares")
    width = math.sqrt(band_high - band_low)
    block = [value for name, value in devices.items() if name.split(".", 2)[1:2] == ["xct"]]
    resistors = [value for name, value in devices.items() if name.startswith("r.xct.")]
    if not block or len(block) == len(resistors):
        raise ModelError("the noise summary lacks the CT integrator's transistors or resistors")
    total = math.sqrt(sum(value * value for value in block)) / width
    resistor = math.sqrt(sum(value * value for value in resistors)) / width
    return total, resistor


def resistor_noise_expected(resistance, temperature_c, count=4):
    """Thermal noise density of the input and R-DAC resistors, both sides, referred to the input."""
    return math.sqrt(4 * 1.380649e-23 * (temperature_c + 273.15) * resistance * count)


# Driver and legs: a short version of the skew bench. The pattern 1100 twice, a lone 1 and 1010 three times gives
# two 8-cycle windows with equal ones and zeros and one more pair of changes in the second.
DRIVER_RESET = 2
DRIVER_ZERO = 2
DRIVER_SEGMENTS = ((1, 1, 0, 0) * 2, (1,), (1, 0) * 3, (0,))
DRIVER_WINDOWS = ((3, 11), (11, 19))
DRIVER_SAMPLE_LEAD = 0.3e-9


def driver_bits():
    bits = [0] * (DRIVER_RESET + DRIVER_ZERO)
    for segment in DRIVER_SEGMENTS:
        bits += list(segment)
    return np.array(bits)


def forced_bit_source(bits):
    """PWL of the forced bit, changing 0.4 ns after each clock rise as the sequencer's flops do."""
    points = ["0 0"]
    for cycle in range(1, bits.size):
        if bits[cycle] != bits[cycle - 1]:
            start = 5 + 25 * cycle + 0.4
            old, new = ("{vdd}", "0") if bits[cycle] == 0 else ("0", "{vdd}")
            points.append(f"{start:.2f}n {old} {start + 0.15:.2f}n {new}")
    return "vforce_bit force_bit_source 0 pwl(" + " ".join(points) + ")"


def driver_deck(header, netlist):
    bits = driver_bits()
    body = bench_body("rdac_skew")
    body = re.sub(r"vforce_bit force_bit_source 0 pwl\((?:.|\n)*?\)\n(?=rforce_bit)", forced_bit_source(bits) + "\n",
                  body)
    stop = 5 + 25 * (bits.size - 1) + 14
    body = re.sub(r"^\.tran 1n \S+ 0 50p$", f".tran 1n {stop}n 0 50p", body, flags=re.M)
    body = body.replace(".save v(clk) v(bit) v(y1p) v(y1n) v(xct.legp) v(xct.legn)",
                        ".save v(clk) v(bit) v(y1p) v(y1n) v(xct.legp) v(xct.legn) v(phi1e) v(phi2)")
    body = body.replace("wrdata rdac_skew.txt clk bit y1 leg", "let phi1e = v(phi1e)\nlet phi2 = v(phi2)\n"
                        "wrdata driver.txt clk bit y1 leg phi1e phi2")
    body = body.replace('echo "cycles = 36"', f'echo "cycles = {bits.size}"')
    if "driver.txt" not in body or forced_bit_source(bits) not in body or f"{stop}n" not in body:
        raise ModelError("the skew bench no longer has the shape that the driver deck edits")
    return deck("R-DAC driver and legs, short (clock_gen, ct_integrator, sc_integrator, comparator): loop delay, "
                "skew and wander", header, netlist, body)


DRIVER_COLUMNS = ("clk", "bit", "y1", "leg", "phi1e", "phi2")


def driver_figures(data, vdd, bits=None, windows=DRIVER_WINDOWS):
    """Edges of the R-DAC against the clock, the skew as charge, the wander, and the clock phases' timing.

    As in the skew bench, each window holds as many ones as zeros, and the second window has more changes of the
    bit, so the difference of y1 over the two windows, over the DAC's own slope, is the skew.
    """
    if bits is None:
        bits = driver_bits()
    time = data["time"]
    rises = waves.crossings(time, data["clk"], vdd / 2, +1)
    falls = waves.crossings(time, data["clk"], vdd / 2, -1)
    if rises.size < bits.size:
        raise ModelError(f"only {rises.size} clock cycles simulated, the deck needs {bits.size}")
    rises = rises[:bits.size]
    after = np.searchsorted(falls, rises)
    if after[-1] >= falls.size or np.any(np.diff(rises) > 1.25 * PERIOD):
        raise ModelError("the clock is not a steady square wave to the end of the deck")
    falls = falls[after]

    levels = waves.sample(time, data["bit"], falls)
    if np.any((levels > vdd / 2).astype(int) != bits):
        raise ModelError("BIT differs from the forced pattern")

    y1 = waves.sample(time, data["y1"], falls - DRIVER_SAMPLE_LEAD)
    slopes = {0: [], 1: []}
    for cycle in range(DRIVER_RESET + DRIVER_ZERO, falls.size - 1):
        if bits[cycle] == bits[cycle + 1]:
            slopes[bits[cycle]].append((y1[cycle + 1] - y1[cycle]) / (falls[cycle + 1] - falls[cycle]))
    if not slopes[0] or not slopes[1]:
        raise ModelError("no cycle pair with a steady bit")
    swing = float(np.mean(slopes[1]) - np.mean(slopes[0]))
    if not swing < 0:
        raise ModelError("y1 does not fall for a 1 and rise for a 0")

    deltas, pairs = [], []
    for first, last in windows:
        if bits[first] != bits[last] or 2 * np.sum(bits[first:last]) != last - first:
            raise ModelError("a window does not start and end on the same bit with equal ones and zeros")
        deltas.append(y1[last] - y1[first])
        pairs.append(int(np.sum((bits[first + 1:last + 1] == 1) & (bits[first:last] == 0))))
    if pairs[1] == pairs[0]:
        raise ModelError("the windows have the same number of changes")
    skew = (deltas[0] - deltas[1]) / ((pairs[1] - pairs[0]) * swing)

    start = rises[DRIVER_RESET + DRIVER_ZERO - 1]
    delays = {}
    for name, value in (("up", 1), ("down", 0)):
        expected = [c for c in range(DRIVER_RESET + DRIVER_ZERO, bits.size) if bits[c] == value and bits[c - 1] != value]
        found = None
        for direction in (+1, -1):
            edges = waves.crossings(time, data["leg"], 0.0, direction)
            edges = edges[edges > start]
            cycle = np.searchsorted(rises, edges) - 1
            if edges.size == len(expected) and np.array_equal(cycle, expected):
                found = edges - rises[cycle]
        if found is None:
            raise ModelError(f"the legs do not cross once at every {name} change of the bit")
        delays[name] = found
    spread = np.concatenate([delays["up"] - delays["up"].mean(), delays["down"] - delays["down"].mean()])

    phi1e_falls = waves.crossings(time, data["phi1e"], vdd / 2, -1)
    lags = [float(phi1e_falls[np.searchsorted(phi1e_falls, fall)] - fall) for fall in falls[DRIVER_RESET:]
            if np.searchsorted(phi1e_falls, fall) < phi1e_falls.size]
    phi2_rises = waves.crossings(time, data["phi2"], vdd / 2, +1)
    phi2_falls = waves.crossings(time, data["phi2"], vdd / 2, -1)
    widths = []
    for rise in phi2_rises[2:]:
        index = np.searchsorted(phi2_falls, rise)
        if index < phi2_falls.size:
            widths.append(float(phi2_falls[index] - rise))
    if not lags or not widths:
        raise ModelError("PHI1E or PHI2 does not switch")
    edge = 0.5 * (float(delays["up"].mean()) + float(delays["down"].mean()))
    return {
        "edge_ns": 1e9 * edge,
        "skew_ps": 1e12 * skew,
        "wander_ps": 1e12 * float(np.sqrt(np.mean(spread ** 2))),
        "edge_skew_ps": 1e12 * float(delays["up"].mean() - delays["down"].mean()),
        "sample_lag_ns": 1e9 * float(np.median(lags)),
        "phi2_ns": 1e9 * float(np.median(widths)),
    }


def characterise(header, netlist, folder, vdd, temperature):
    """Every block figure that the model takes, from ngspice at the run's corner."""
    folder = pathlib.Path(folder)
    figures = {}

    text = run_deck(ct_loop_deck(header, netlist), folder, "ct_loop")
    figures.update(parse_figures(text, ["ct_gain_db", "ct_ota_ugf_mhz", "ct_loop_mhz", "ct_pm_dm_deg",
                                        "ct_balance_v"]))

    text = run_deck(ct_noise_deck(header, netlist), folder, "ct_noise")
    total, resistor = noise_shares(text)
    expected = resistor_noise_expected(loop.R_NOMINAL, temperature)
    # The poly resistors must make noise: their share is held to a third of the thermal noise of four nominal ones
    if not resistor > expected / 3:
        raise ModelError(f"the resistors' noise reads {resistor * 1e9:.3g} nV/rtHz, expected about "
                         f"{expected * 1e9:.3g}")
    figures["ct_noise_nv"] = total * 1e9
    figures["ct_noise_resistors_nv"] = resistor * 1e9
    figures["ct_noise_ota_nv"] = math.sqrt(max(total * total - resistor * resistor, 0.0)) * 1e9

    r_pre_path, c_int = testmode.measure_elements(header, netlist, folder)
    figures["r_kohm"] = r_pre_path / 1e3
    figures["c_int_pf"] = c_int * 1e12

    text = run_deck(deck("SC OTA loop gain in the integrating phase (sc_ota)", header, netlist,
                         bench_body("sc_ac")), folder, "sc_ac")
    sc = parse_figures(text, ["gain_db", "ugf_mhz"])
    figures["sc_gain_db"] = sc["gain_db"]
    figures["sc_loop_mhz"] = sc["ugf_mhz"]

    text = run_deck(deck("Comparator offset by bisection (comparator)", header, netlist,
                         bench_body("comparator_offset")), folder, "comparator_offset")
    figures["comparator_offset_mv"] = parse_figures(text, ["offset_mv"])["offset_mv"]

    run_deck(driver_deck(header, netlist), folder, "driver")
    data = waves.read_wrdata(folder / "driver.txt", DRIVER_COLUMNS)
    figures.update({f"driver_{key}": value for key, value in driver_figures(data, vdd).items()})
    return figures


def model_parameters(figures, temperature, design_tau=None):
    """The model's parameters from the characterisation figures.

    Capacitor ratios are the design's, since every capacitor is the same MIM, and their absolute size follows the
    measured C_int for kT/C. The R-DAC edge is taken against the sampling instant, so the lag of PHI1E behind CLK
    fall comes off the driver's edge delay.
    """
    r = figures["r_kohm"] * 1e3
    c_int = figures["c_int_pf"] * 1e-12
    scale = c_int / loop.C_INT_EXTRACTED
    ladder = loop.trim_ladder(design_tau if design_tau is not None else 0.5 + loop.T_D / PERIOD)
    return {
        "r_in": r,
        "r_dac": r,
        "r_pre": r,
        "c_int": c_int,
        "c_g": loop.G * c_int,
        "cs": loop.C1 * loop.CF2 * scale,
        "cf2": loop.CF2 * scale,
        "cdac_base": ladder[0] * loop.CF2 * scale,
        "cdac_step": (ladder[1] - ladder[0]) * loop.CF2 * scale,
        "ct_gain_db": figures["ct_gain_db"],
        "ct_loop_hz": figures["ct_loop_mhz"] * 1e6,
        "ct_noise": figures["ct_noise_nv"] * 1e-9,
        "sc_gain_db": figures["sc_gain_db"],
        "sc_tau": 1.0 / (2 * math.pi * figures["sc_loop_mhz"] * 1e6),
        "sc_time": figures["driver_phi2_ns"] * 1e-9,
        "loop_delay": (figures["driver_edge_ns"] - figures["driver_sample_lag_ns"]) * 1e-9,
        "skew": figures["driver_skew_ps"] * 1e-12,
        "wander": figures["driver_wander_ps"] * 1e-12,
        "comp_offset": figures["comparator_offset_mv"] * 1e-3,
        "temperature": temperature,
    }


def corner_trim(figures):
    """Trim code that the RC-test table gives for the RC and DAC edge measured at this corner."""
    count = testmode.predicted_sum(loop.V_TEST, loop.V_RT, figures["r_kohm"] * 1e3, figures["c_int_pf"] * 1e-12,
                                   figures["driver_edge_ns"] * 1e-9)
    design_tau = 0.5 + loop.T_D / PERIOD
    return count, loop.trim_table(design_tau)[count]


# Model runs
def plusarg_value(key, value):
    """A plusarg's text. Numbers of every kind go as plain decimals, since the model reads them with %d and %f and
    takes anything else for zero without a word (the repr of a NumPy float is np.float64(...))."""
    if isinstance(value, (bool, np.bool_)):
        raise ModelError(f"{key} = {value!r} is not a number or a name")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        if not math.isfinite(value):
            raise ModelError(f"{key} = {value!r} is not finite")
        return repr(float(value))
    if isinstance(value, (str, pathlib.Path)) and re.fullmatch(r"[\w./-]+", str(value)):
        return str(value)
    raise ModelError(f"{key} = {value!r} is not a number or a name")


def run_model(parameters, folder, name, cycles, binary=MODEL_BINARY, **bench):
    """One model testbench run; returns its record."""
    binary = pathlib.Path(binary)
    if not binary.is_file():
        raise ModelError(f"{binary} is not built (make model)")
    out = pathlib.Path(folder) / f"{name}.txt"
    arguments = [str(binary), f"+cycles={cycles}", f"+out={out}"]
    arguments += [f"+{key}={plusarg_value(key, value)}" for key, value in {**parameters, **bench}.items()]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model stopped: {result.stderr.strip() or result.stdout.strip()}")
    try:
        record = spectrum.read_model_record(out)
    except spectrum.SpectrumError as error:
        raise ModelError(str(error)) from None
    if record["cycle"].size != cycles:
        raise ModelError(f"{out} holds {record['cycle'].size} cycles, expected {cycles}")
    return record


def spectrum_levels(record):
    bits = record["comp"][LOOP_CLOSED_CYCLE + SETTLE_CYCLES:]
    if bits.size != SPECTRUM_CYCLES:
        raise ModelError(f"the record holds {bits.size} bits after start-up, expected {SPECTRUM_CYCLES}")
    return spectrum.bits_to_levels(bits)


def tone_run(parameters, folder, name, tone_hz, level_dbfs, substeps=SUBSTEPS, seed=SEED, **bench):
    amplitude = 10 ** (level_dbfs / 20)
    stimulus = {"tone_amplitude": amplitude, "tone_hz": float(tone_hz), "tone_phase": 0.1, "seed": seed,
                "substeps": substeps}
    record = run_model({**parameters, **stimulus}, folder, name,
                       LOOP_CLOSED_CYCLE + SETTLE_CYCLES + SPECTRUM_CYCLES, **bench)
    return spectrum_levels(record)


def sndr_sweep(parameters, folder, trim, tones=TONES, levels=LEVELS_DBFS):
    """SNDR of every tone at every level; the peak of each tone over level, and the worst peak."""
    rows, peaks = [], {}
    for tone_hz in tones:
        best = None
        for level in levels:
            figures = spectrum.analyse(tone_run(parameters, folder, "tone", tone_hz, level, trim_code=trim), tone_hz)
            rows.append((tone_hz, level, figures["sndr_db"]))
            if best is None or figures["sndr_db"] > best[1]["sndr_db"]:
                best = (level, figures)
        peaks[tone_hz] = {"level_dbfs": best[0], **best[1]}
    worst_tone, worst_figures = spectrum.worst(peaks)
    return rows, peaks, worst_tone, worst_figures


def alias_run(parameters, folder, trim, substeps=SUBSTEPS):
    tone_hz = spectrum.CLOCK - ALIAS_OFFSET
    levels = tone_run(parameters, folder, "alias", tone_hz, ALIAS_LEVEL_DBFS, substeps=substeps, trim_code=trim)
    return spectrum.alias_rejection(levels, tone_hz, 10 ** (ALIAS_LEVEL_DBFS / 20)), levels


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def spectrum_rows(levels):
    frequency, dbfs = spectrum.spectrum_dbfs(levels)
    return [(f"{f:.1f}", f"{d:.2f}") for f, d in zip(frequency, dbfs)]


def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise ModelError(f"the run's environment is incomplete: {error}") from None


def print_figures(prefix, figures):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, temperature = environment()
        figures = characterise(header, netlist, folder, vdd, temperature)
        print_figures("", figures)
        parameters = model_parameters(figures, temperature)
        print_figures("parameter_", parameters)
        count, trim = corner_trim(figures)
        print(f"rc_test_count = {count}")
        print(f"trim_code = {trim}")

        rows, peaks, worst_tone, worst_figures = sndr_sweep(parameters, folder, trim)
        for tone_hz, figures_tone in peaks.items():
            print(f"sndr_peak_{tone_hz / 1e3:.0f}k_db = {figures_tone['sndr_db']:.4g}")
            print(f"sndr_peak_{tone_hz / 1e3:.0f}k_level_dbfs = {figures_tone['level_dbfs']:.4g}")
        print(f"sndr_peak_db = {worst_figures['sndr_db']:.4g}")
        print(f"worst_tone_khz = {worst_tone / 1e3:.4g}")
        print(f"worst_level_dbfs = {worst_figures['level_dbfs']:.4g}")
        print(f"worst_noise_dbfs = {worst_figures['noise_dbfs']:.4g}")
        print(f"worst_floor_dbfs = {worst_figures['floor_dbfs']:.4g}")
        print(f"worst_h2_dbc = {worst_figures['h2_dbc']:.4g}")
        print(f"worst_h3_dbc = {worst_figures['h3_dbc']:.4g}")

        write_csv(folder / "sndr_levels.csv", ("tone_hz", "level_dbfs", "sndr_db"),
                  [(f"{tone:.0f}", level, f"{sndr:.3f}") for tone, level, sndr in rows])
        worst_levels = tone_run(parameters, folder, "worst", worst_tone, worst_figures["level_dbfs"], trim_code=trim)
        write_csv(folder / "spectrum_worst.csv", ("freq_hz", "dbfs"), spectrum_rows(worst_levels))

        rejection, alias_levels = alias_run(parameters, folder, trim)
        rejection_half, _ = alias_run(parameters, folder, trim, substeps=2 * SUBSTEPS)
        write_csv(folder / "alias_spectrum.csv", ("freq_hz", "dbfs"), spectrum_rows(alias_levels))
        print(f"alias_rejection_db = {rejection:.4g}")
        print(f"alias_rejection_half_step_db = {rejection_half:.4g}")
        print(f"alias_step_change_db = {abs(rejection - rejection_half):.4g}")
    except (ModelError, spectrum.SpectrumError, testmode.TestModeError, waves.WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
