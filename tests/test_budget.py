"""Budget equation and parser tests"""

import math
import os
import pathlib
import re
import subprocess

import pytest

from aurim import budget, matching

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CASES = pathlib.Path(__file__).parent / "cases"


# Ratio spread

def equal_units(gm_over_id):
    """Unit bench figures for stacks whose cascodes add nothing and whose half unit carries half."""
    figures = {"half_current_ratio": 0.5}
    for group in ("reference", "output", "half"):
        figures.update({f"gm_id_{group}": gm_over_id, f"gds_id_{group}": 0.0, f"cascode_share_{group}": 0.0,
                        f"bottom_share_{group}": 1.0})
    return figures


def test_kit_threshold_sigma_by_hand():
    # 3.356 mV um over 6 um, times 1.021333 x 0.985417 x 1.000556 = 0.999110
    factor = (0.008 * 8 / 3 + 0.992) * (0.035 * 7 / 12 + 0.965) * (0.001 * 56 / 36 + 0.999)
    assert factor == pytest.approx(0.999110, abs=1e-6)
    assert budget.nfet_vth_sigma(12, 3) == pytest.approx(3.356e-3 / 6 * factor, rel=1e-12)
    assert budget.nfet_vth_sigma(12, 0.5) / budget.nfet_vth_sigma(12, 3) == pytest.approx(6 ** 0.5 * 1.112864 / 0.999110, rel=1e-5)


def test_ratio_spread_of_equal_units():
    # Ten outputs over 21 units and a half unit, each with gm/I of 10 /V and no cascode term.
    unit = 10 * budget.nfet_vth_sigma(12, 3)
    half = 10 * budget.nfet_vth_sigma(6, 3)
    expected = math.sqrt(unit**2 / 10 + (21 * unit**2 + (0.5 * half) ** 2) / 21.5**2)
    assert budget.ratio_spread(equal_units(10.0)) == pytest.approx(expected, rel=1e-12)

    # A dropped half unit or a doubled gm/I must show.
    assert abs(budget.ratio_spread(equal_units(10.0)) / (unit * math.sqrt(0.1 + 1 / 21)) - 1) > 3e-3
    assert budget.ratio_spread(equal_units(20.0)) == pytest.approx(2 * expected, rel=1e-12)


def test_ratio_spread_counts_the_cascodes():
    # gds/I of 0.8 /V and a share of 0.75 move each unit's current by 0.6 times the cascode's threshold.
    figures = equal_units(10.0)
    for group in ("reference", "output", "half"):
        figures[f"gds_id_{group}"] = 0.8
        figures[f"cascode_share_{group}"] = 0.75
    # A bottom share of 0.96 cuts each bottom's term by 4 %.
    for group in ("reference", "output", "half"):
        figures[f"bottom_share_{group}"] = 0.96
    unit = math.hypot(0.96 * 10 * budget.nfet_vth_sigma(12, 3), 0.6 * budget.nfet_vth_sigma(12, 0.5))
    half = math.hypot(0.96 * 10 * budget.nfet_vth_sigma(6, 3), 0.6 * budget.nfet_vth_sigma(6, 0.5))
    expected = math.sqrt(unit**2 / 10 + (21 * unit**2 + (0.5 * half) ** 2) / 21.5**2)
    assert budget.ratio_spread(figures) == pytest.approx(expected, rel=1e-12)


def test_ratio_spread_against_aurim_formula():
    # With the half unit at sqrt(2) times the unit's sigma, the ratio is 0.383 times the unit's.
    spread = matching.ratio_spread(0.01, 10, 21, 0.5, 0.01 * math.sqrt(2))
    assert spread / 0.01 == pytest.approx(0.383, abs=5e-4)


# Output noise

def test_noise_powers_add():
    assert budget.output_noise({"mirror": 3e-6, "fold": 4e-6}) == pytest.approx(5e-6, rel=1e-12)
    assert budget.output_noise({"mirror": 30e-6, "fold": 18e-6, "load": 8.4e-6, "buffer": 35e-6}) == pytest.approx(
        math.sqrt(30**2 + 18**2 + 8.4**2 + 35**2) * 1e-6, rel=1e-12)
    assert budget.output_noise({"only": 7e-6}) == pytest.approx(7e-6, rel=1e-12)


def test_noise_referred_to_vout():
    # 7 nA rms into 4.3 kohm through a fold of gain 1.001 and a buffer of gain 0.999
    assert budget.mirror_noise_at_vout(7e-9, 4300, 1.001, 0.999) == pytest.approx(7e-9 * 4300 * 1.001 * 0.999, rel=1e-12)
    assert budget.fold_noise_at_vout(4e-9, 4300, 0.5) == pytest.approx(8.6e-6, rel=1e-12)
    assert budget.load_noise_at_vout(8.4e-6, 1.0) == pytest.approx(8.4e-6, rel=1e-12)


@pytest.mark.parametrize("contributions, message", [
    ({}, "no noise contributions"),
    ({"mirror": -1e-6}, "mirror must not be negative"),
    ({"mirror": float("nan")}, "mirror must be finite"),
    ({"mirror": "loud"}, "mirror must be a number"),
])
def test_noise_bad_input(contributions, message):
    with pytest.raises(ValueError, match=message):
        budget.output_noise(contributions)


# Supply rejection

def test_paths_in_and_out_of_phase():
    # In phase at 1 MHz: 0.01 + 0.01 is -33.98 dB. Opposed at 100 MHz: 0.01 - 0.005 is -46.02 dB.
    first, second = budget.supply_rejection({"fold": (0.01, 0.01), "buffer": (0.01, -0.005)})
    assert first == pytest.approx(-20 * math.log10(0.02), abs=1e-9)
    assert second == pytest.approx(-20 * math.log10(0.005), abs=1e-9)


def test_paths_in_quadrature():
    first, second = budget.supply_rejection({"fold": (0.01, 1e-3), "bias": (0.01j, 1e-3j)})
    assert first == pytest.approx(-20 * math.log10(0.01 * math.sqrt(2)), abs=1e-9)
    assert second == pytest.approx(-20 * math.log10(1e-3 * math.sqrt(2)), abs=1e-9)


def test_path_equations_share_the_vcasp_term():
    # The four paths add back to what the three supplies give together.
    fold_load, vcasp_load, ripple, gain = 0.002 + 0.009j, 0.0005 - 0.008j, 0.95 - 0.03j, 0.98 - 0.01j
    bias_vout, buffer_vout = 0.0004 - 0.007j, 0.0002j
    fold = budget.fold_path(fold_load, vcasp_load, gain)
    vcasp = budget.vcasp_path(vcasp_load, ripple, gain)
    bias = budget.bias_path(bias_vout, vcasp_load, ripple, gain)
    assert fold == pytest.approx(gain * (fold_load + vcasp_load), rel=1e-12)
    assert vcasp == pytest.approx(gain * vcasp_load * (ripple - 1), rel=1e-12)
    assert fold + vcasp + bias + buffer_vout == pytest.approx(gain * fold_load + bias_vout + buffer_vout, rel=1e-12)

    # A VCASP that follows VDDA exactly leaves no VCASP path.
    assert budget.vcasp_path(vcasp_load, 1.0, gain) == 0


@pytest.mark.parametrize("paths, message", [
    ({}, "no supply paths"),
    ({"fold": (0.01,)}, "fold must be a pair"),
    ({"fold": (0.01, 0.01), "bias": (-0.01, 0.01)}, "add to zero"),
    ({"fold": (0.01, float("inf"))}, "fold must be finite"),
])
def test_supply_bad_input(paths, message):
    with pytest.raises(ValueError, match=message):
        budget.supply_rejection(paths)


# Printed figures

def test_figures_are_read():
    text = "iin_ua = 0.0001\nvdda_bias_load_1mhz_re = 9.89959E-05\nDoing analysis at TEMP = 27\n"
    figures = budget.parse_figures(text, "budget_supply")
    assert figures == {"iin_ua": 1e-4, "vdda_bias_load_1mhz_re": 9.89959e-05}


def test_garbled_figure_fails():
    with pytest.raises(budget.BudgetError, match="budget_unit printed gm_id_reference = '1.6e1x', which is not a number"):
        budget.parse_figures("gm_id_reference = 1.6e1x\n", "budget_unit")
    with pytest.raises(budget.BudgetError, match="printed load_ohm = '', which is not a number"):
        budget.parse_figures("load_ohm = \n", "budget_noise")


def test_missing_figure_fails():
    # A dead operating point prints gm/I as 0 and nothing else.
    text = "iin_ua = 0.0001\noperating point not reached, so gm/I is reported as 0\ngm_id_reference = 0\n"
    with pytest.raises(budget.BudgetError, match="budget_unit printed no gds_id_reference, .*operating point"):
        budget.unit_budget(text)


def test_dead_unit_bench_fails():
    figures = "\n".join(f"{name} = 0" for name in budget.UNIT_FIGURES)
    with pytest.raises(budget.BudgetError, match="gm_over_id must be positive"):
        budget.unit_budget(figures)


def test_missing_transfer_fails():
    text = "chain_psrr_1mhz_db = 51\nchain_psrr_100mhz_db = 36\n"
    with pytest.raises(budget.BudgetError, match="budget_supply printed no iload_injection_vout_1mhz_re"):
        budget.supply_budget(text)


def test_contributions_add_by_block():
    text = (CASES / "budget_contributions.txt").read_text()
    found = budget.parse_contributions(text, "budget_noise")
    assert sorted(found) == ["mirror_current"]
    assert found["mirror_current"]["mirror"] == pytest.approx(5e-9, rel=1e-12)
    assert found["mirror_current"]["bias"] == pytest.approx(math.sqrt(1e-18 + 2e-18), rel=1e-12)
    assert found["mirror_current"]["load"] == pytest.approx(1e-10, rel=1e-12)


def test_contributions_that_do_not_add_up_fail():
    text = (CASES / "budget_contributions.txt").read_text().replace("onoise_total = ", "onoise_total = 2")
    with pytest.raises(budget.BudgetError, match="adds to 5.292e-09, not to the total 2.529e-08"):
        budget.parse_contributions(text, "budget_noise")


# Block decks

def test_run_budget_refuses_missing_files(tmp_path):
    with pytest.raises(budget.BudgetError, match="header.spice is missing"):
        budget.run_budget(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 100e-6)
    with pytest.raises(budget.BudgetError, match="iin must lie between 5 and 200 uA"):
        budget.run_budget(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1e-3)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    # A bench that reads a vector it never made must stop the budget.
    broken = tmp_path / "benches"
    broken.mkdir()
    (broken / "budget_broken.sp").write_text("broken\n.param iin=100u\nR1 a 0 1k\nI1 0 a {iin}\n"
                                             ".control\nop\nlet x = v(nowhere)\necho \"x = $&x\"\n.endc\n.end\n")
    monkeypatch.setattr(budget, "BENCHES", broken)
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    print("test: running ngspice on a deck with a missing vector")
    with pytest.raises(budget.BudgetError, match="ngspice failed on .*budget_broken.sp"):
        budget.run_deck(tmp_path, "budget_broken", tmp_path / "header.spice", tmp_path / "cells.spice", 100e-6)


# Kit coefficients

def test_kit_coefficients_match_the_model_files():
    continuous = PDK / "continuous"
    global_text = (continuous / "models_global.spice").read_text()
    coefficient = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)", global_text)
    assert coefficient and float(coefficient[1]) * 1e3 == pytest.approx(budget.NFET_AVT_MV_UM, rel=1e-9)

    # The subcircuit draws the threshold only, through its size factor.
    fet_text = (continuous / "models_fet.spice").read_text()
    body = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", fet_text)[0]
    live = [line for line in body.splitlines() if not line.lstrip().startswith("*")]
    drawn = [line for line in live if "AGAUSS" in line]
    assert len(drawn) == 1 and "swx_vth" in drawn[0] and "sw_mm_vth0_sky130_fd_pr__nfet_01v8*" in drawn[0]
    delvto = "".join(line for line in live if "delvto" in line)
    assert "swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)" in delvto.replace(" ", "")


def test_kit_threshold_sigma_by_a_run(tmp_path):
    # Draw 300 bottoms and 300 cascodes with the kit's mismatch switched on and read their delvto.
    count = 300
    header = [
        "kit mismatch draw",
        ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
    ]
    header += [f".include {PDK}/continuous/{name}.spice" for name in (
        "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")]
    header += [
        f".include {PDK}/corners/tt.spice",
        ".option seed=7",
        "V1 g 0 0.7",
    ]
    devices, reads = [], []
    for index in range(count):
        devices.append(f"XB{index} g g 0 0 sky130_fd_pr__nfet_01v8 L=3 W=12")
        devices.append(f"XC{index} g g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12")
        for kind in ("b", "c"):
            reads.append(f"let d = @m.x{kind}{index}.msky130_fd_pr__nfet_01v8[delvto]")
            reads.append(f'echo "{kind} $&d"')
    deck = tmp_path / "draw.sp"
    deck.write_text("\n".join(header + devices + [".control", "op"] + reads + [".endc", ".end"]) + "\n")
    print(f"test: drawing {2 * count} devices with ngspice")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {"b": [], "c": []}
    for kind, value in re.findall(r"(?m)^([bc]) (\S+)$", result.stdout):
        values[kind].append(float(value))
    assert len(values["b"]) == count and len(values["c"]) == count, result.stderr[-2000:]

    # The kit offsets delvto by its corner's threshold shift; the spread about it is the mismatch.
    def sigma(draws):
        mean = sum(draws) / len(draws)
        return math.sqrt(sum((x - mean) ** 2 for x in draws) / (len(draws) - 1))

    print(f"test: delvto sigma {sigma(values['b']) * 1e3:.4f} mV at W 12 L 3 against {budget.nfet_vth_sigma(12, 3) * 1e3:.4f}, "
          f"{sigma(values['c']) * 1e3:.4f} mV at W 12 L 0.5 against {budget.nfet_vth_sigma(12, 0.5) * 1e3:.4f}")
    assert sigma(values["b"]) == pytest.approx(budget.nfet_vth_sigma(12, 3), rel=0.15)
    assert sigma(values["c"]) == pytest.approx(budget.nfet_vth_sigma(12, 0.5), rel=0.15)


def test_benches_off_one_operating_point_fail():
    found = {"op_vcasn_v": 0.769, "noise_vcasn_v": 0.770, "supply_vcasn_v": 0.769}
    budget.same_operating_point(found)
    found["supply_vcasn_v"] = 0.78
    with pytest.raises(budget.BudgetError, match="VCASN reads 0.7800 V in supply .* do not share one operating point"):
        budget.same_operating_point(found)


@pytest.mark.parametrize("text, value", [("100u", 1e-4), ("5e-6", 5e-6), ("0.2m", 2e-4), (" 10U ", 1e-5)])
def test_signoff_current_is_read(text, value):
    assert budget.spice_current(text) == pytest.approx(value, rel=1e-12)


def test_range_ends_are_accepted():
    # 5 times 1e-6 lands a hair below 5e-6 in floating point.
    assert budget.spice_current("5u") < 5e-6
    with pytest.raises(budget.BudgetError, match="is missing"):
        budget.run_budget("/nowhere", "/nowhere/header.spice", "/nowhere/cells.spice", budget.spice_current("5u"))


def test_unreadable_signoff_current_fails():
    with pytest.raises(budget.BudgetError, match="cannot read '100 uA' as a current"):
        budget.spice_current("100 uA")


def test_unreadable_transfer_fails():
    with pytest.raises(ValueError, match="transfer fold must be a number, got 'loud'"):
        budget.supply_rejection({"fold": ("loud", 0.01)})


# Runs on the schematic

def schematic_files(folder):
    """A typical-corner header in the sign-off's form and the five blocks' schematics."""
    names = ["continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
             "continuous/models_global", "continuous/models_fet", "continuous/models_bjt",
             "continuous/models_diodes", "continuous/models_resistors", "continuous/models_capacitors",
             "corners/tt", "corners/tt/specialized_cells", "rescap/res_typical__cap_typical",
             "rescap/res_typical__cap_typical__lin"]
    header = ["* tt_1v80_27", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    header += [f".include {PDK}/{name}.spice" for name in names]
    header += [".option seed=1", ".temp 27", ".param vdd=1.8", ".param vdd_domain=1.8"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [(budget.ROOT / "spice" / f"aurim_{block}.spice").read_text()
             for block in ("bias", "mirror", "fold", "load", "buffer")]
    (folder / "cells.spice").write_text("\n".join(cells))
    return folder / "header.spice", folder / "cells.spice"


def test_budget_agrees_with_its_own_chain_on_the_schematic(tmp_path):
    header, cells = schematic_files(tmp_path)
    print("test: running the budget's decks on the schematic at tt_1v80_27")
    found = budget.run_budget(tmp_path, header, cells, 100e-6)

    # The block sums must land on the whole chain's own figures in the same decks.
    assert found["noise_uvrms"] == pytest.approx(found["noise_chain_uvrms"], rel=5e-3)
    assert found["psrr_1mhz_db"] == pytest.approx(found["psrr_chain_1mhz_db"], abs=0.05)
    assert found["psrr_100mhz_db"] == pytest.approx(found["psrr_chain_100mhz_db"], abs=0.1)
    assert 0.002 < found["ratio_spread"] < 0.005
    assert found["mirror_ratio"] == pytest.approx(1 / 2.15, rel=0.01)


def test_dead_bias_stops_the_budget(tmp_path, monkeypatch):
    # Hold PD high in copies of the decks, so that the bias never runs.
    header, cells = schematic_files(tmp_path)
    asleep = tmp_path / "benches"
    asleep.mkdir()
    for bench in budget.DECKS:
        text = (budget.BENCHES / f"{bench}.sp").read_text()
        assert "\nVpd pd 0 0\n" in text, f"{bench} has no line Vpd pd 0 0"
        (asleep / f"{bench}.sp").write_text(text.replace("\nVpd pd 0 0\n", "\nVpd pd 0 {vdd}\n"))
    monkeypatch.setattr(budget, "BENCHES", asleep)
    readers = {"budget_unit": budget.unit_budget, "budget_noise": budget.noise_budget, "budget_supply": budget.supply_budget}
    for bench in budget.DECKS:
        print(f"test: running {bench} with PD held high")
        text = budget.run_deck(tmp_path, bench, header, cells, 100e-6)
        assert "operating point not reached" in text
        with pytest.raises(budget.BudgetError, match=f"{bench} printed no"):
            readers[bench](text)
