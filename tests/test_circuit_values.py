"""The committed schematics hold the loop script's R, C and capacitor ratios."""

import pathlib

import pytest

from olesig import loop, schematic

XSCHEM = pathlib.Path(__file__).resolve().parent.parent / "xschem"
RES = "sky130_fd_pr/res_high_po.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"
DESIGN = loop.design()


def mim(properties):
    width = schematic.number(properties, "W")
    length = schematic.number(properties, "L")
    return loop.mim_value(width, length) * schematic.number(properties, "MF")


def test_resistor_units():
    units = schematic.devices(XSCHEM / "ct_integrator.sch", RES)
    assert len(units) == 6 * loop.R_UNITS
    for properties in units.values():
        assert schematic.number(properties, "W") == 1.0
        assert schematic.number(properties, "L") == pytest.approx(DESIGN["r_unit_length_um"], rel=5e-4)
        assert schematic.number(properties, "mult") == 1


def test_ct_capacitors():
    caps = schematic.devices(XSCHEM / "ct_integrator.sch", MIM)
    for name in ("C1", "C2"):
        assert mim(caps[name]) == pytest.approx(DESIGN["c_int_f"], rel=2e-3)
    for name in ("C3", "C4"):
        assert mim(caps[name]) == pytest.approx(DESIGN["c_g_drawn_f"], rel=5e-3)


def test_drawn_c_g_with_its_wiring_gives_g():
    # The drawn MIM is short of g C_int by the wiring that extraction finds across it
    assert DESIGN["c_g_drawn_f"] + loop.C_G_WIRING == pytest.approx(loop.G * loop.C_INT_EXTRACTED, rel=1e-9)
    assert DESIGN["c_g_drawn_f"] < DESIGN["c_g_f"]
    assert loop.mim_value(DESIGN["c_g_drawn_side_um"], DESIGN["c_g_drawn_side_um"]) == pytest.approx(
        DESIGN["c_g_drawn_f"], rel=1e-9)


def test_committed_c_dac_gives_the_designed_a2():
    caps = schematic.devices(XSCHEM / "sc_integrator.sch", MIM)
    for side in "PN":
        base = mim(caps[f"CDBASE{side}"])
        steps = [mim(caps[f"CDT{bit}{side}"]) for bit in range(3)]
        ladder = [(base + sum(step for bit, step in enumerate(steps) if code >> bit & 1)) / mim(caps[f"CF2{side}"])
                  for code in range(8)]
        for committed, designed in zip(ladder, DESIGN["trim_a2_dac"]):
            assert committed == pytest.approx(designed, rel=3e-3)
        assert ladder[DESIGN["trim_nominal_code"]] == pytest.approx(DESIGN["a2_dac"], rel=0.03)


def test_sc_capacitors():
    caps = schematic.devices(XSCHEM / "sc_integrator.sch", MIM)
    for side in "PN":
        assert mim(caps[f"CS{side}"]) == pytest.approx(DESIGN["cs_f"], rel=2e-3)
        assert mim(caps[f"CF2{side}"]) == pytest.approx(DESIGN["cf2_f"], rel=2e-3)
        assert mim(caps[f"CDBASE{side}"]) == pytest.approx(DESIGN["c_dac_base_f"], rel=2e-3)
        for bit in range(3):
            assert mim(caps[f"CDT{bit}{side}"]) == pytest.approx(2 ** bit * DESIGN["c_dac_step_f"], rel=5e-3)


def test_parser_refuses_what_is_not_a_schematic(tmp_path):
    bad = tmp_path / "bad.sch"
    bad.write_text("* not xschem\n")
    with pytest.raises(schematic.SchematicError):
        schematic.instances(bad)
    with pytest.raises(schematic.SchematicError):
        schematic.instances(tmp_path / "missing.sch")
    with pytest.raises(schematic.SchematicError):
        schematic.number({"name": "R1", "L": "long"}, "L")
