"""Agreement bench: the model beside a whole-modulator transistor conversion at the same input, window, trim and corner.

The transistor run is the conversion deck at +0.5 of full scale. The model runs twice with the parameters that its
characterisations give at this corner, and without noise as the transient has none: once on its own, for the bit
density, and once with the transistor run's bits forced through its mux, so that its x2 at every comparator instant
can be set against the transistor x2.

With the loop open, a state that differs at the start of the window stays in x2 for good. At tt the transistor y1
steps by about 18 mV at the clock edge that closes the loop, which the model does not do, and x2 integrates that into
tens of % of full scale over the window. The difference is therefore taken after removing the loop filter's free response (a y1 and an x2 at the
window's start, and a constant charge into y1 each cycle), fitted by least squares. A wrong coefficient leaves an
error that follows the signal, which the fit cannot remove.
"""

import argparse
import re
import sys

import numpy as np

from olesig import conversion, loop, model, testmode, waves

ROOT = model.ROOT
VIN = 0.5
TRIM = 3
WINDOW_START = conversion.WINDOW_START
WINDOW_BITS = conversion.WINDOW_BITS
# x2 stands still 1 ns before CLK rise, where the conversion bench also reads it
DECISION_LEAD = conversion.DECISION_LEAD
# A transient in ngspice has no noise, so the model that stands beside it has none either
NOISELESS = {"ct_noise": 0.0, "ktc_noise": 0, "wander": 0.0}


class AgreementError(RuntimeError):
    pass


def conversion_deck(header, netlist):
    """The conversion bench at +0.5 of full scale, with the top level and bench inlined for $ROOT."""
    lines = (ROOT / "benches" / "conversion.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param input_level={vin}"):
            line = line.replace("{vin}", f"{VIN}")
        elif re.match(r"^\.include \$ROOT/(spice/olesig\.spice|benches/olesig_bench\.spice)$", line):
            line = testmode.inline(line.split(None, 1)[1].replace("$ROOT", str(ROOT)))
        body.append(line)
    text = "\n".join(body) + "\n"
    if f"input_level={VIN}" not in text or "subckt olesig" not in text or "wrdata conversion.txt" not in text:
        raise AgreementError("the conversion bench no longer has the shape that this deck edits")
    return model.deck("Olesig conversion at +0.5 FS for the model agreement: whole modulator (olesig with "
                      "ct_integrator, sc_integrator, comparator, clock_gen) and its sequencer", header, netlist, text)


def transistor_record(data, vdd, last_cycle):
    """Bits read on the falling edges of cycles 1 .. last_cycle, and x2 before every rise of cycles 1 .. last_cycle."""
    bits, _ = waves.bits_on_falling_edges(data, "clk", "rst_n", "dout", vdd, 1, last_cycle)
    rises, _ = waves.clock_edges(data, "clk", "rst_n", vdd)
    if rises.size < last_cycle:
        raise AgreementError(f"only {rises.size} clock rises, the comparison needs {last_cycle}")
    x2 = waves.sample(data["time"], data["x2p"] - data["x2n"], rises[:last_cycle] - DECISION_LEAD)
    cycles = np.arange(1, last_cycle + 1)
    return cycles, bits, x2


def write_replay(path, cycles, bits):
    path.write_text("".join(f"{cycle} {bit}\n" for cycle, bit in zip(cycles, bits)))


def x2_error_pct(model_x2, transistor_x2):
    """Largest difference of x2 over the window, in % of full scale (1 V differential), and its rms."""
    model_x2, transistor_x2 = np.asarray(model_x2, float), np.asarray(transistor_x2, float)
    if model_x2.shape != transistor_x2.shape or model_x2.size == 0:
        raise AgreementError("x2 records of different lengths")
    if not (np.all(np.isfinite(model_x2)) and np.all(np.isfinite(transistor_x2))):
        raise AgreementError("an x2 record holds a value that is not a number")
    difference = model_x2 - transistor_x2
    return 100.0 * float(np.max(np.abs(difference))), 100.0 * float(np.sqrt(np.mean(difference ** 2)))


def free_responses(count, c1=loop.C1, g=loop.G):
    """x2 of the open loop filter over count cycles for a unit y1 at the start, a unit x2 at the start, and a unit
    charge into y1 every cycle, in the order of loop.loop_bits (sample, resonator packet, SC step)."""
    columns = []
    for y1_start, x2_start, drive in ((1.0, 0.0, 0.0), (0.0, 1.0, 0.0), (0.0, 0.0, 1.0)):
        y1, x2 = y1_start, x2_start
        column = []
        for _ in range(count):
            column.append(x2)
            sample = y1
            y1 += drive - g * x2
            x2 += c1 * sample
        columns.append(column)
    return np.column_stack(columns)


def x2_residual_pct(model_x2, transistor_x2):
    """Largest difference of x2 over the window after the free response is fitted out, in % of full scale, and the
    fitted y1 and x2 at the start and charge a cycle."""
    x2_error_pct(model_x2, transistor_x2)
    difference = np.asarray(model_x2, float) - np.asarray(transistor_x2, float)
    if difference.size < 8:
        raise AgreementError(f"{difference.size} cycles are too few to fit the free response")
    basis = free_responses(difference.size)
    coefficients, *_ = np.linalg.lstsq(basis, difference, rcond=None)
    residual = difference - basis @ coefficients
    return 100.0 * float(np.max(np.abs(residual))), coefficients


def replay_x2(parameters, folder, cycles, bits, trim=TRIM, vin=VIN, name="replay"):
    """Model x2 at the comparator instants of the given cycles, with those cycles' bits forced."""
    replay = folder / f"{name}_bits.txt"
    write_replay(replay, cycles, bits)
    record = model.run_model({**parameters, **NOISELESS, "input_dc": vin}, folder, name, int(cycles[-1]) + 1,
                             trim_code=trim, replay=str(replay))
    return record["x2"][cycles]


def model_density(parameters, folder, trim=TRIM, vin=VIN):
    record = model.run_model({**parameters, **NOISELESS, "input_dc": vin}, folder, "density",
                             WINDOW_START + WINDOW_BITS, trim_code=trim)
    bits = record["comp"][WINDOW_START:WINDOW_START + WINDOW_BITS]
    return waves.density_error_pct(bits, vin) + 100.0 * vin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, temperature = model.environment()
        figures = model.characterise(header, netlist, folder, vdd, temperature)
        model.print_figures("", figures)
        parameters = model.model_parameters(figures, temperature)
        model.print_figures("parameter_", parameters)

        testmode.run_ngspice(conversion_deck(header, netlist), folder, "conversion")
        data = waves.read_wrdata(folder / "conversion.txt", conversion.COLUMNS)
        last = WINDOW_START + WINDOW_BITS - 1
        cycles, bits, transistor_x2 = transistor_record(data, vdd, last)
        window = cycles >= WINDOW_START
        transistor_density = 100.0 * float(np.mean(2 * bits[window] - 1))
        model_density_pct = model_density(parameters, folder)

        model_x2 = replay_x2(parameters, folder, cycles, bits)
        raw, rms = x2_error_pct(model_x2[window], transistor_x2[window])
        worst, (y1_start, x2_start, charge) = x2_residual_pct(model_x2[window], transistor_x2[window])
    except (model.ModelError, AgreementError, testmode.TestModeError, waves.WaveError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"transistor_density_pct_fs = {transistor_density:.4g}")
    print(f"model_density_pct_fs = {model_density_pct:.4g}")
    print(f"density_error_pct_fs = {model_density_pct - transistor_density:.4g}")
    print(f"x2_error_pct_fs = {worst:.4g}")
    print(f"x2_error_raw_pct_fs = {raw:.4g}")
    print(f"x2_error_raw_rms_pct_fs = {rms:.4g}")
    print(f"x2_fit_y1_start_mv = {1e3 * y1_start:.4g}")
    print(f"x2_fit_x2_start_mv = {1e3 * x2_start:.4g}")
    print(f"x2_fit_charge_mv = {1e3 * charge:.4g}")
    print(f"transistor_x2_peak_v = {float(np.max(np.abs(transistor_x2[window]))):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
