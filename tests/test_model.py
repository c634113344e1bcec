"""Tests of the model"""

import copy
import json
import math

import numpy as np
import pytest
import skrf

from radka28 import model

BAND = [26e9, 28e9, 30e9]
GM = 0.2
IC1, IC2 = 5e-3, 3e-3
ITRIM = 20e-6


# A core whose input and output pins are matched to 50 ohm and whose only gain is a
# transconductance from rfin to output2 that grows with stage 2's current

def core_y(gm, reverse=0.0):
    size = len(model.PINS)
    y = np.eye(size, dtype=complex) / model.Z0
    y[model.PINS.index("output2"), model.PINS.index("rfin")] = gm
    y[model.PINS.index("rfin"), model.PINS.index("output2")] = reverse
    return np.repeat(y[None], len(BAND), axis=0)


def stored(matrices):
    return {"re": matrices.real.tolist(), "im": matrices.imag.tolist()}


def currents(itrim1, itrim2, vdd=1.2, temperature=27.0):
    ic1, ic2 = IC1 * itrim1 / ITRIM, IC2 * itrim2 / ITRIM
    return {"vdd": vdd, "temperature": temperature, "itrim1": itrim1, "itrim2": itrim2,
            "ic1": ic1, "ic2": ic2, "idd": ic1 + ic2 + 0.5e-3}


def parameters(gm=GM, ripple=(1e-3, 0.0)):
    """A parameter set with known answers: gain 25 gm, and gm in proportion to stage 2."""
    codes = list(range(32))
    y_points = []
    for ic1, ic2, vdd in ((IC1, IC2, 1.2), (0.8 * IC1, IC2, 1.2), (1.2 * IC1, IC2, 1.2),
                          (IC1, 0.8 * IC2, 1.2), (IC1, 1.2 * IC2, 1.2),
                          (IC1, IC2, 1.14), (IC1, IC2, 1.26)):
        y_points.append({"vdd": vdd, "ic1": ic1, "ic2": ic2,
                         "y": stored(core_y(-gm * ic2 / IC2))})
    device = {"ic": IC1, "ib": 0.0, "base_ohm": 0.0, "emitter_ohm": 0.0}
    return {
        "corner": "tt", "vdd": 1.2, "temperature": 27.0, "q": 15.0,
        "pad_farad": 0.0, "strap_henry": 1e-16,
        "inductors": [{"plus": "output2", "minus": "rfout", "henry": 1e-16}],
        "dac": [{"vdd": vdd, "temperature": degrees, "codes": codes,
                 "itrim1": [ITRIM * (0.84 + 0.01 * code) for code in codes],
                 "itrim2": [ITRIM * (0.84 + 0.01 * code) for code in codes],
                 "idd": [0.0] * 32}
                for vdd in (1.08, 1.32) for degrees in (-40.0, 85.0)],
        "bias": {"points": [currents(ITRIM, ITRIM), currents(0.84 * ITRIM, ITRIM),
                            currents(ITRIM, 1.16 * ITRIM)],
                 "conditions": [currents(ITRIM, ITRIM, vdd, degrees)
                                for vdd in (1.08, 1.32) for degrees in (-40.0, 85.0)],
                 "ripple": {"frequency": 10e6, "ic1": [0.0, 0.0], "ic2": list(ripple)}},
        "stages": {"frequency": BAND, "pins": list(model.PINS), "points": y_points,
                   "enable_low": stored(np.zeros((len(BAND), len(model.PINS),
                                                  len(model.PINS)))),
                   "stage1": device, "stage2": dict(device, ic=IC2)},
    }


def load(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return model.load_parameters(path)


# Two-ports

def test_stage_with_known_y21_reads_its_gain():
    # Matched at both ports, |S21| = 2 |y21| Z0 / 4
    y = np.array([[1 / 50, 0], [-0.2, 1 / 50]])
    assert model.gain_db(y) == pytest.approx(20 * math.log10(5), abs=0.1)
    assert model.gain_db(y * [[1, 1], [0.5, 1]]) == pytest.approx(20 * math.log10(2.5), abs=0.1)


def test_y_to_s_matches_scikit_rf():
    y = np.array([[0.03 + 0.01j, -0.002j], [-0.15 + 0.05j, 0.01 - 0.02j]])
    expected = skrf.network.y2s(y[None], z0=50)[0]
    assert np.allclose(model.y_to_s(y), expected)


def test_cascade_matches_scikit_rf_in_both_orders():
    frequency = skrf.Frequency.from_f(BAND, unit="Hz")
    omega = 2 * np.pi * np.array(BAND)
    first = model.cascade(model.series(10 + 1j * omega * 200e-12),
                          model.shunt(1j * omega * 80e-15))
    second = model.y_to_abcd(np.repeat(np.array([[[0.02, -0.001j], [-0.12, 0.015 + 0.004j]]]),
                                       len(BAND), axis=0))
    networks = [skrf.Network(frequency=frequency, s=model.abcd_to_s(chain), z0=50)
                for chain in (first, second)]
    forward = model.abcd_to_s(model.cascade(first, second))
    backward = model.abcd_to_s(model.cascade(second, first))
    assert np.allclose(forward, (networks[0] ** networks[1]).s)
    assert np.allclose(backward, (networks[1] ** networks[0]).s)
    assert not np.allclose(forward, backward)


def test_nothing_to_cascade_fails():
    with pytest.raises(ValueError):
        model.cascade()


# Nodal figures

def pad(kelvin):
    """A pi pad of 150.48 and 37.35 ohm, matched to 50 ohm at 6 dB, as a noisy two-port."""
    circuit = model.Circuit(["in", "out"])
    for plus, minus, ohms in (("in", model.REFERENCE, 150.48), ("in", "out", 37.35),
                              ("out", model.REFERENCE, 150.48)):
        circuit.thermal(plus, minus, 1 / ohms, kelvin)
    return model.chain_noise(*circuit.reduce(("in", "out")))


def test_matched_6db_pad_reads_its_gain_and_noise_figure():
    chain, noise = pad(model.T0)
    s = model.abcd_to_s(chain)
    assert 20 * math.log10(abs(s[1, 0])) == pytest.approx(-6.0, abs=0.1)
    assert 10 * math.log10(model.noise_factor(noise)) == pytest.approx(6.0, abs=0.1)
    assert abs(s[0, 0]) < 0.01


def test_hot_pad_reads_a_higher_noise_figure():
    _, noise = pad(358.15)
    assert 10 * math.log10(model.noise_factor(noise)) == pytest.approx(6.72, abs=0.05)


def test_two_pads_in_cascade_add_their_noise_as_friis_does():
    # Two matched 6 dB pads: F = F1 + (F2 - 1) / G1 = 4 + 3 x 4 = 16, 12 dB
    chain, noise = pad(model.T0)
    total = noise + chain @ noise @ chain.conj().T
    assert 10 * math.log10(model.noise_factor(total)) == pytest.approx(12.04, abs=0.1)
    assert 20 * math.log10(abs(model.abcd_to_s(model.cascade(chain, chain))[1, 0])) \
        == pytest.approx(-12.04, abs=0.1)


def test_reduced_circuit_keeps_a_shunt_branch():
    circuit = model.Circuit(["a", "b", "c"])
    circuit.branch("a", "b", 0.1)
    circuit.branch("b", "c", 0.1)
    circuit.branch("c", model.REFERENCE, 0.05)
    reduced, _ = circuit.reduce(("a", "c"))
    # Two 10 ohm resistors in series between a and c, 20 ohm from c to VSS
    assert reduced == pytest.approx(np.array([[0.05, -0.05], [-0.05, 0.1]]))


def test_strap_in_the_return_acts_as_a_series_element():
    # The same core with the pad and strap drawn node by node, against the cascade
    data = parameters()
    data["pad_farad"], data["strap_henry"] = 50e-15, 50e-12
    predicted = model.Model(model.Parameters(data))
    index = BAND.index(28e9)
    frequency, omega = BAND[index], 2 * math.pi * BAND[index]
    y = predicted.stage_y(IC1, IC2, 1.2)
    circuit = model.Circuit([*model.PINS, "pad_ground", model.OUTPUT])
    circuit.block(model.PINS, y[index])
    circuit.branch("output2", model.OUTPUT, model.inductor_admittance(1e-16, 15, frequency))
    circuit.branch("rfin", "pad_ground", 1j * omega * 50e-15 + 1 / model.Z0)
    circuit.branch("pad_ground", model.REFERENCE, 1 / (1j * omega * 50e-12))
    circuit.branch(model.OUTPUT, model.REFERENCE, 1 / model.Z0)
    impedance = np.linalg.inv(circuit.admittance)
    port = circuit.vector("rfin", "pad_ground")
    forward = 2 * impedance[circuit.index[model.OUTPUT]] @ port / model.Z0
    assert predicted.response(ic1=IC1, ic2=IC2)["s21"][index] == pytest.approx(forward)


def test_model_reads_the_known_gain_of_its_core(tmp_path):
    predicted = model.Model(load(tmp_path, parameters()))
    response = predicted.response(ic1=IC1, ic2=IC2)
    assert np.allclose(response["gain_db"], 20 * math.log10(25 * GM), atol=0.1)
    assert np.all(response["s11_db"] < -40)


def test_model_gain_follows_stage_2_current(tmp_path):
    predicted = model.Model(load(tmp_path, parameters()))
    response = predicted.response(ic1=IC1, ic2=1.1 * IC2)
    assert predicted.at(response["gain_db"]) == pytest.approx(
        20 * math.log10(25 * GM * 1.1), abs=0.01)


def test_model_sets_stage_current_from_the_code(tmp_path):
    predicted = model.Model(load(tmp_path, parameters()))
    itrim1, itrim2, _ = predicted.dac_currents(31, 1.2, 27.0)
    assert itrim1 == pytest.approx(1.15 * ITRIM)
    ic1, ic2 = predicted.stage_currents(itrim1, itrim2, 1.2, 27.0)
    assert (ic1, ic2) == pytest.approx((1.15 * IC1, 1.15 * IC2))
    assert predicted.supply_current(0, 1.2, 27.0) == pytest.approx(
        0.84 * (IC1 + IC2) + 0.5e-3)


def test_am_sideband_of_a_known_ripple(tmp_path):
    # Gain in proportion to ic2: a ripple of a volts moving ic2 by h a gives sidebands
    # of h a / (2 ic2) each
    ripple = 1e-3
    predicted = model.Model(load(tmp_path, parameters(ripple=(ripple, 0.0))))
    sideband = predicted.am_sideband_dbc(0.02, code=16)
    ic2 = predicted.response(16)["ic2"]
    assert sideband == pytest.approx(20 * math.log10(ripple * 0.02 / (2 * ic2)), abs=0.05)


def test_am_sideband_doubles_with_twice_the_transfer(tmp_path):
    single = model.Model(load(tmp_path, parameters(ripple=(1e-3, 0.0))))
    double = model.Model(load(tmp_path, parameters(ripple=(0.0, 2e-3))))
    assert double.am_sideband_dbc(0.02) - single.am_sideband_dbc(0.02) == pytest.approx(
        20 * math.log10(2), abs=0.05)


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

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters())[:-40])
    with pytest.raises(model.ModelError, match="not a readable parameter file"):
        model.load_parameters(path)


@pytest.mark.parametrize("where, name", [((), "vdd"), (("bias",), "ripple"),
                                         (("stages",), "enable_low"),
                                         (("stages", "stage1"), "base_ohm")])
def test_missing_field_fails_and_names_it(tmp_path, where, name):
    data = copy.deepcopy(parameters())
    part = data
    for key in where:
        part = part[key]
    del part[name]
    with pytest.raises(model.ModelError, match=f"field {name} is missing"):
        load(tmp_path, data)


@pytest.mark.parametrize("value", ["1.2", None, float("nan"), True])
def test_garbled_number_fails(tmp_path, value):
    data = parameters()
    data["vdd"] = value
    with pytest.raises(model.ModelError, match="field vdd is not a number"):
        load(tmp_path, data)


def test_matrix_of_the_wrong_shape_fails(tmp_path):
    data = parameters()
    data["stages"]["points"][0]["y"]["re"] = data["stages"]["points"][0]["y"]["re"][:2]
    with pytest.raises(model.ModelError, match="shape"):
        load(tmp_path, data)


def test_pins_in_another_order_fail(tmp_path):
    data = parameters()
    data["stages"]["pins"] = list(reversed(model.PINS))
    with pytest.raises(model.ModelError, match="stages.pins"):
        load(tmp_path, data)


def test_stage_without_two_points_off_nominal_fails(tmp_path):
    data = parameters()
    del data["stages"]["points"][2]
    with pytest.raises(model.ModelError, match="stage 1 needs two admittance points"):
        model.Model(load(tmp_path, data))
