"""Tests of the model"""

import copy
import json
import math

import numpy as np
import pytest
from scipy.constants import Boltzmann as BOLTZMANN
from scipy.constants import elementary_charge as CHARGE

from radka28 import flat, hbt, model
from radka28.netlist import NetlistError

from conftest import CASES

CASE = CASES / "model"
ITRIM, IC = 20e-6, 2.8e-3
Z0 = model.Z0


def elements(name):
    return flat.flatten((CASE / name).read_text(), [], {"vdd": 1.2}, model.KIT_DEVICES)


def load(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return model.load_parameters(path)


def case_data():
    return json.loads((CASE / "parameters.json").read_text())


# Flat circuit

def test_flatten_names_nets_by_path_and_evaluates_parameters():
    top = "\n".join([".param size=2", "Xa in out cell gain={size*3}", "Rtop out 0 1k"])
    cell = "\n".join([".subckt cell a b gain=1", ".param half={gain/2}", "R1 a mid {half*1k}",
                      "C1 mid b 10f", "Xq b mid 0 0 npn13g2 nx={gain+2}", ".ends cell"])
    found = {element.name: element for element in flat.flatten(top, [cell], {},
                                                                model.KIT_DEVICES)}
    assert found["xa.r1"].nodes == ("in", "xa.mid")
    assert found["xa.r1"].value == pytest.approx(3e3)
    assert found["xa.c1"].value == pytest.approx(10e-15)
    assert found["xa.xq"].parameters["nx"] == pytest.approx(8)
    assert found["rtop"].value == pytest.approx(1e3)


def test_flatten_refuses_an_element_it_cannot_place():
    with pytest.raises(NetlistError, match="kind e"):
        flat.flatten("Ebuffer a 0 b 0 1", [], {}, model.KIT_DEVICES)


# Hybrid-pi stage against its closed form

def stage_fit(emitter_ohm=1e-3):
    """A stage whose only elements are rbx, rbi, rpi, Cpi, gm and, where given, re."""
    return hbt.Fit(27.0, 0.9, [1e-3, 2e-3, 4e-3],
                   {"cje": 20e-15, "tauf": 200e-15, "rbx": 4.0, "rc": 1e-3, "cmu_inner": 0.0,
                    "cmu_outer": 0.0, "ccs": 0.0, "early": 1e9},
                   {"n": [1.0] * 3, "beta": [100.0] * 3, "rbi": [6.0] * 3},
                   {"cbeo": 0.0, "cbco": 0.0, "re": emitter_ohm, "rth": 0.0, "rbp": 1e-3,
                    "rcx_share": 0.5})


def stage_response(emitter_ohm=1e-3, weights=None, frequency=(10e9, 28e9)):
    amplifier = model.Amplifier(elements("stage.spice"), [stage_fit(emitter_ohm)], [27.0], {})
    return amplifier.response(list(frequency), 27.0, {"xq": (2e-3, None, 0.9)},
                              weights=weights)


def closed_form(frequency=np.array([10e9, 28e9])):
    kelvin = 27.0 + model.KELVIN
    gm = 2e-3 / hbt.thermal_voltage(kelvin)
    pi = 1 / (gm / 100 + 2j * math.pi * frequency * (20e-15 + 200e-15 * gm))
    base = 10.0
    transfer = pi / (Z0 + base + pi)
    source = 4 * BOLTZMANN * model.T0 * Z0
    shares = {"xq:rbx": kelvin * 4.0 / (model.T0 * Z0),
              "xq:rbi": kelvin * 6.0 / (model.T0 * Z0),
              "xq:ib": 2 * CHARGE * 2e-5 * abs(Z0 + base) ** 2 / source,
              "xq:ic": 2 * CHARGE * 2e-3 / (source * gm ** 2 * np.abs(transfer) ** 2)}
    return -2 * Z0 * gm * transfer, shares


def test_stage_reads_its_closed_form_gain():
    s21, _ = closed_form()
    response = stage_response()
    assert response["s21"] == pytest.approx(s21, rel=1e-4)
    assert response["gain_db"][1] == pytest.approx(20 * np.log10(abs(s21[1])), abs=1e-3)


def test_stage_reads_its_closed_form_noise_figure():
    _, shares = closed_form()
    factor = 1 + sum(shares.values())
    assert stage_response()["nf_db"] == pytest.approx(10 * np.log10(factor), abs=2e-3)


@pytest.mark.parametrize("owner", ["xq:rbx", "xq:rbi", "xq:ib", "xq:ic"])
def test_doubled_noise_source_moves_the_noise_figure_by_its_share(owner):
    _, shares = closed_form()
    before = 10 ** (stage_response()["nf_db"] / 10)
    after = 10 ** (stage_response(weights={owner: 2.0})["nf_db"] / 10)
    assert after - before == pytest.approx(shares[owner], rel=2e-3)


def test_doubled_emitter_noise_acts_as_a_series_source():
    # A noise voltage in series with re reaches the output as the source's voltage does
    before = 10 ** (stage_response(2.0)["nf_db"] / 10)
    after = 10 ** (stage_response(2.0, weights={"xq:re": 2.0})["nf_db"] / 10)
    kelvin = 27.0 + model.KELVIN
    assert after - before == pytest.approx(kelvin * 2.0 / (model.T0 * Z0), rel=2e-3)


def test_collector_shot_noise_follows_the_current():
    # 2qIc: a stage at twice the current, with its gm, carries twice the shot noise
    amplifier = model.Amplifier(elements("stage.spice"), [stage_fit()], [27.0], {})
    net = amplifier.network([28e9], 27.0, {"xq": (4e-3, None, 0.9)})
    shot = [density for owner, (_, _, density) in zip(net.owners, net.sources)
            if owner == "xq:ic"]
    assert shot[0][0] == pytest.approx(2 * CHARGE * 4e-3)


def test_hybrid_pi_fits_its_own_admittance():
    fit = stage_fit()
    fit.shared.update(cmu_inner=2e-15, cmu_outer=6e-15, ccs=7e-15, early=300.0, rc=12.0)
    fit.fixed.update(re=3.5, rbp=2.75, cbeo=1.5e-15, cbco=4.7e-15)
    frequency = np.linspace(1e9, 90e9, 30)
    currents = [1e-3, 2e-3, 4e-3]
    measured = np.array([hbt.device_y(frequency, fit.values(current), 8, current, None, 0.9,
                                      300.15) for current in currents])
    initial = {name: value * 1.3 for name, value in {**fit.shared, "n": 1.0, "beta": 100.0,
                                                     "rbi": 6.0}.items()}
    result = hbt.fit(frequency, 27.0, 0.9, currents, [current / 100 for current in currents],
                     measured, initial, fit.fixed)
    assert result.error < 1e-3
    assert result.shared["tauf"] == pytest.approx(200e-15, rel=0.02)
    assert result.per_current["n"][1] == pytest.approx(1.0, rel=0.01)


# Noise figure referred to 290 K

@pytest.mark.parametrize("degrees", [16.85, 85.0])
def test_matched_pad_reads_its_noise_figure_at_its_temperature(degrees):
    # A matched pad of loss L at T has F = 1 + (L - 1) T / 290 K
    amplifier = model.Amplifier(elements("pad.spice"), [stage_fit()], [27.0], {})
    response = amplifier.response([28e9], degrees, {})
    loss = 10 ** (-response["gain_db"][0] / 10)
    assert response["gain_db"][0] == pytest.approx(-6.0, abs=0.01)
    assert response["s11_db"][0] < -40
    expected = 10 * math.log10(1 + (loss - 1) * (degrees + model.KELVIN) / model.T0)
    assert response["nf_db"][0] == pytest.approx(expected, abs=1e-3)


# Currents from the code

def case_model(tmp_path, data=None):
    return model.Model(load(tmp_path, data or case_data()), elements("stage.spice"))


def test_model_sets_device_current_from_the_code(tmp_path):
    predicted = case_model(tmp_path)
    itrim1, itrim2, _ = predicted.dac_currents(31, 1.2, 27.0)
    assert itrim2 == pytest.approx(1.15 * ITRIM)
    ic, ib, vce = predicted.operating_points(itrim1, itrim2, 1.2, 27.0)["xq"]
    assert ic == pytest.approx(1.15 * IC)
    assert ib == pytest.approx(1.15 * IC / 700)
    assert vce == pytest.approx(0.97)
    assert predicted.supply_current(0, 1.2, 27.0) == pytest.approx(2 * 0.84 * IC + 0.5e-3)


def test_model_gain_rises_with_the_code(tmp_path):
    predicted = case_model(tmp_path)
    low = predicted.response([28e9], code=0)["gain_db"][0]
    high = predicted.response([28e9], code=31)["gain_db"][0]
    assert high > low + 0.5


def test_am_sideband_doubles_with_twice_the_transfer(tmp_path):
    single = case_model(tmp_path)
    data = case_data()
    data["bias"]["ripple"]["ic"] = [[2e-3, 0.0]]
    double = case_model(tmp_path, data)
    assert double.am_sideband_dbc(0.02) - single.am_sideband_dbc(0.02) == pytest.approx(
        20 * math.log10(2), abs=0.05)


def test_bias_devices_must_be_the_netlist_devices(tmp_path):
    data = case_data()
    data["bias"]["devices"] = ["xother"]
    with pytest.raises(model.ModelError, match="not the netlist's npn13G2"):
        case_model(tmp_path, data)


def test_passive_without_figures_fails():
    cells = flat.flatten("Xc rfin rfout cap_cmim w=10u l=10u", [], {}, model.KIT_DEVICES)
    with pytest.raises(model.ModelError, match="no figures of cap_cmim"):
        model.Amplifier(cells, [stage_fit()], [27.0], {})


# DAC and the supply current of a draw

def test_dac_line_reads_its_weights():
    weights = [1e-6, 2.1e-6, 3.9e-6, 8.2e-6, 15.8e-6]
    codes = [0, 1, 2, 4, 8, 16]
    values = [16.8e-6 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
              for code in codes]
    line = model.dac_line(codes, values)
    assert line == pytest.approx([16.8e-6, *weights])
    assert model.dac_current(line, 31) == pytest.approx(16.8e-6 + sum(weights))


@pytest.mark.parametrize("code", [-1, 32, 1.5])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(model.ModelError, match="outside"):
        model.bits(code)


def test_dac_line_needs_six_codes():
    with pytest.raises(model.ModelError, match="6 distinct codes"):
        model.dac_line([0, 1, 2, 4, 8], [1, 2, 3, 4, 5])


def test_draw_currents_predict_other_codes():
    codes = [0, 1, 2, 4, 8, 16]
    itrim1 = [16.8e-6 + 0.2e-6 * code for code in codes]
    itrim2 = [16.6e-6 + 0.21e-6 * code for code in codes]
    ic1 = [280 * value for value in itrim1]
    ic2 = [150 * value for value in itrim2]
    idd = [a + b + 1.1 * (c + d) + 0.4e-3 for a, b, c, d in zip(ic1, ic2, itrim1, itrim2)]
    currents = model.DrawCurrents(codes, itrim1, itrim2, ic1, ic2, idd)
    code = 13
    first, second = 16.8e-6 + 0.2e-6 * code, 16.6e-6 + 0.21e-6 * code
    assert currents.supply(code) == pytest.approx(280 * first + 150 * second
                                                  + 1.1 * (first + second) + 0.4e-3)


# Parameter files

def test_case_parameter_file_reads():
    parameters = model.load_parameters(CASE / "parameters.json")
    assert parameters.devices == ["xq"]
    assert parameters.transistors[0].per_current["n"][1] == pytest.approx(1.14)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text((CASE / "parameters.json").read_text()[:-40])
    with pytest.raises(model.ModelError, match="not a readable parameter file"):
        model.load_parameters(path)


@pytest.mark.parametrize("where, name", [
    ((), "vdd"), (("bias",), "ripple"), (("bias",), "devices"), (("bias", "points", 0), "vce"),
    (("transistors", 0, "shared"), "tauf"), (("transistors", 0, "per_current"), "beta"),
    (("transistors", 0, "fixed"), "rbp"), (("passives",), "temperatures"),
    (("passives", "sizes", "cap_cmim w=3e-05 l=3e-05", 0), "farad")])
def test_missing_field_fails_and_names_it(tmp_path, where, name):
    data = copy.deepcopy(case_data())
    part = data
    for key in where:
        part = part[key]
    del part[name]
    with pytest.raises(model.ModelError, match=f"field {name} is missing"):
        load(tmp_path, data)


@pytest.mark.parametrize("value", ["1.2", None, float("nan"), True])
def test_garbled_number_fails(tmp_path, value):
    data = case_data()
    data["transistors"][0]["shared"]["cje"] = value
    with pytest.raises(model.ModelError, match="field cje is not a number"):
        load(tmp_path, data)


def test_per_current_list_of_the_wrong_length_fails(tmp_path):
    data = case_data()
    data["transistors"][0]["per_current"]["rbi"] = [8.6, 8.4]
    with pytest.raises(model.ModelError, match="field rbi has 2 values, not 3"):
        load(tmp_path, data)


def test_ripple_of_the_wrong_count_fails(tmp_path):
    data = case_data()
    data["bias"]["ripple"]["ic"] = [[1e-3, 0.0], [0.0, 0.0]]
    with pytest.raises(model.ModelError, match="field ic of ripple has 2 entries"):
        load(tmp_path, data)


def test_negative_fitted_value_fails(tmp_path):
    data = case_data()
    data["transistors"][0]["shared"]["rbx"] = -3.6
    with pytest.raises(model.ModelError, match="not positive"):
        load(tmp_path, data)
