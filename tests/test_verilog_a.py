# ----------------------------------------------------------------------
# test_verilog_a.py     Verilog-A parameters, compiled model and stored fits
# ----------------------------------------------------------------------

import json
import shutil
import subprocess

import numpy as np
import pytest

from benches.blocks import difference_db, model_responses
from benches.measure import MeasureError
from benches.model import compare
from model import codes as code_command
from model import fit as fit_module
from model.fit import Constant, Currents, EqualizerModel, Rational
from model.search import find_codes, ranked_codes
from model.verilog_a import SOURCE, coefficients, netlist, stage_parameters, tap_parameters

FREQ = np.logspace(8, 10.3, 40)


def second_order(f0, q):
    w = f0 / 10e9
    return Rational([1.0], [1.0, 1 / (w * q), 1 / w ** 2], 10e9)


def compressed(code, k):
    x = code / 32
    return x / (1 + k * (1 - x * x))


def known_model():
    """Unequal stages and taps, a compression that turns with frequency, and
    DACs whose negative steps are not the mirror of the positive ones."""
    stages = [Rational([0.62, -0.05], [1.0, 0.35, 0.04], 10e9)]
    stages += [Rational([1.0 + 0.02 * k, -0.08], [1.0, 0.45, 0.08, 0.004], 10e9) for k in range(4)]
    gain = [Rational([0.5, 0.02 * k], [1.0, 0.3, 0.03], 10e9) for k in range(5)]
    feedthrough = [Rational([0.01, 0.004], [1.0, 0.25], 10e9) for _ in range(5)]
    k_dc = 1.2
    nominal = Currents.nominal()
    currents = [Currents(0.001 * k, nominal.positive, [-(0.97 - 0.01 * k) * s for s in nominal.positive])
                for k in range(5)]
    shape = [[-0.03, 0.01 * k, -0.02] for k in range(5)]
    compression = [Rational([k_dc, 0.3], [1.0, 0.2], 10e9) for _ in range(5)]
    return EqualizerModel(stages, gain, feedthrough, currents, compression, [k_dc] * 5, shape,
                          [0.33] * 5, [0.0] * 5)


# ----------------------------------------------------------------------
# Parameter writer
# ----------------------------------------------------------------------

def test_known_rational_gives_known_parameters():
    numerator, denominator, scale = coefficients(Rational([2.0, 0.5], [1.0, 0.3, 0.02], 20e9), 4)
    assert numerator == [2.0, 0.5, 0.0, 0.0, 0.0]
    assert denominator == [0.3, 0.02, 0.0, 0.0]
    assert scale == 20e9


def test_buffer_is_referred_to_its_terminated_pins():
    model = known_model()
    buffer = stage_parameters(model, 0)
    assert buffer["n0"] == pytest.approx(1.24) and buffer["n1"] == pytest.approx(-0.1)
    assert buffer["d1"] == pytest.approx(0.35) and buffer["rterm"] == 50
    stage = stage_parameters(model, 2)
    assert stage["n0"] == pytest.approx(1.02) and stage["d3"] == pytest.approx(0.004)


def test_tap_carries_its_dac_law_and_compression():
    values = tap_parameters(known_model(), 3)
    assert values["xz"] == pytest.approx(0.003)
    assert values["xp4"] == pytest.approx(0.5)
    assert values["xn4"] == pytest.approx(-0.47)
    assert (values["s3"], values["s5"], values["s7"]) == pytest.approx((-0.03, 0.03, -0.02))
    assert values["kn0"] == 1.2 and values["kn1"] == 0.3 and values["kd1"] == 0.2
    assert values["kdc"] == 1.2 and values["gn1"] == pytest.approx(0.06)


def test_real_constant_is_a_gain_and_a_complex_one_fails():
    numerator, denominator, _ = coefficients(Constant(0.7), 2)
    assert numerator == [0.7, 0.0, 0.0] and denominator == [0.0, 0.0]
    with pytest.raises(MeasureError):
        coefficients(Constant(0.7 + 0.2j), 2)


@pytest.mark.parametrize("response", [
    Rational([1.0], [1.0, -0.3, 0.02], 10e9),          # unstable pole
    Rational([1.0, 0.1, 0.1], [1.0, 0.3], 10e9),       # more zeros than poles
    Rational([1.0], [1.0, 0.1, 0.1, 0.1, 0.1, 0.1], 10e9),
    Rational([1.0], [2.0, 0.3], 10e9),                 # not one at DC
    Rational([np.nan], [1.0, 0.3], 10e9),
])
def test_response_the_model_cannot_build_fails(response):
    with pytest.raises(MeasureError):
        coefficients(response, 4)


def test_garbled_dac_or_law_fails():
    model = known_model()
    model.shape[1] = [0.1, 0.2]
    with pytest.raises(MeasureError):
        tap_parameters(model, 1)
    model = known_model()
    model.dc_gain[1] = float("nan")
    model.compression_dc[1] = float("nan")
    with pytest.raises(MeasureError):
        tap_parameters(model, 1)


def test_compression_unstable_at_some_code_fails():
    model = known_model()
    model.compression[0] = Rational([1.2, -0.5], [1.0, 0.1], 10e9)
    with pytest.raises(MeasureError):
        tap_parameters(model, 0)


def test_netlist_names_every_block_and_code():
    text = netlist(known_model(), [31, -9, 0, 4, -31], ("a", "b", "c", "d"))
    assert text.count(".model") == 11
    assert "xequalizer a b c d equalizer_model code0=31 code1=-9 code2=0 code3=4 code4=-31" in text
    with pytest.raises(MeasureError):
        netlist(known_model(), [32, 0, 0, 0, 0], ("a", "b", "c", "d"))
    with pytest.raises(MeasureError):
        netlist(known_model(), [0, 0, 0, 0], ("a", "b", "c", "d"))


# ----------------------------------------------------------------------
# Compiled model against the fit
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if not (shutil.which("openvaf") and shutil.which("ngspice")):
        pytest.fail("openvaf and ngspice must be on the path")
    folder = tmp_path_factory.mktemp("va")
    osdi = folder / "equalizer.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    return folder, osdi


def test_compiled_model_follows_the_fit(compiled):
    folder, osdi = compiled
    model = known_model()
    code_sets = [[31, 0, 0, 0, 0], [0, -31, 0, 0, 0], [0, 0, 12, 0, 0], [0, 0, 0, -12, 0],
                 [0, 0, 0, 0, 0], [29, -9, -30, -13, 29]]
    freq, responses = model_responses(folder, model, code_sets, "ac lin 6 1e9 6e9", osdi=osdi)
    assert freq == pytest.approx([1e9, 2e9, 3e9, 4e9, 5e9, 6e9])
    for codes, va in zip(code_sets, responses):
        assert difference_db(va, model.response(codes, freq)) < 0.05
        assert np.allclose(va, model.response(codes, freq), rtol=1e-6)
    # a code of the other sign is a different response, not its mirror
    assert not np.allclose(responses[0], -responses[1], rtol=1e-3)


def test_compiled_model_settles_to_its_dc_gain(compiled):
    folder, osdi = compiled
    model = known_model()
    codes = [29, -9, -30, -13, 29]
    text = "step through the model\n" + netlist(model, codes, ("i_p", "i_n", "o_p", "o_n"))
    text += ("vs_p s_p 0 pulse(0 0.05 0.1n 20p 20p 10n 20n)\nvs_n s_n 0 pulse(0 -0.05 0.1n 20p 20p 10n 20n)\n"
             "rs_p s_p i_p 50\nrs_n s_n i_n 50\n.control\npre_osdi %s\ntran 2p 4n\n"
             "let y = v(o_p)-v(o_n)\nmeas tran early find y at=50p\nmeas tran final find y at=4n\n"
             ".endc\n.end\n" % osdi)
    (folder / "step.sp").write_text(text)
    log = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, capture_output=True, text=True).stdout
    values = dict(line.split()[:3:2] for line in log.splitlines() if line.startswith(("early ", "final ")))
    dc = 0.1 * model.response(codes, np.array([1.0]))[0].real
    assert float(values["final"]) == pytest.approx(dc, rel=1e-3)
    assert float(values["early"]) == pytest.approx(0.0, abs=1e-9)


def test_missing_compiled_model_fails(tmp_path):
    from benches.ngspice import SimulationError
    with pytest.raises(SimulationError):
        model_responses(tmp_path, known_model(), [[0] * 5], "ac lin 2 1e9 2e9", osdi=tmp_path / "none.osdi")


# ----------------------------------------------------------------------
# Comparison, search and stored fits
# ----------------------------------------------------------------------

def test_difference_in_db_is_the_larger_of_either_way():
    one = np.array([1.0, 1.0, 1.0])
    assert difference_db(one * 2, one) == pytest.approx(6.0206, abs=1e-4)
    assert difference_db(one, one * 2) == pytest.approx(6.0206, abs=1e-4)
    assert difference_db(np.array([1.0, 0.5, 1.1]), one) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        difference_db(np.array([0.0, 1.0]), np.array([1.0, 1.0]))


def test_comparison_picks_each_case_and_needs_one_grid():
    plan = [(0, 31, None), (1, -12, None)]
    freq = np.array([1e9, 6e9])
    core = [np.array([1.0, 1.0]), np.array([1.0, 1.0])]
    model = [np.array([1.0, 1.1]), np.array([0.5, 1.0])]
    errors = compare(plan, freq, core, freq, model)
    assert errors["tap0_p31"] == pytest.approx(0.8279, abs=1e-4)
    assert errors["tap1_m12"] == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        compare(plan, freq, core, freq * 1.01, model)
    with pytest.raises(MeasureError):
        compare(plan, freq * 2, core, freq * 2, model)


def test_ranked_codes_start_with_the_chosen_codes():
    model = known_model()
    ranked = ranked_codes(model, 5e9, 3)
    assert (ranked[0][0], ranked[0][1]) == find_codes(model, 5e9)
    assert len({tuple(entry[0]) for entry in ranked}) == len(ranked)
    assert all(a[2] >= b[2] for a, b in zip(ranked, ranked[1:]))


@pytest.fixture
def fits(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_module, "FITS", tmp_path)
    monkeypatch.setattr(code_command, "ROOT", tmp_path.parent)
    return tmp_path


def test_codes_from_a_stored_fit(fits, capsys):
    known_model().save(fit_module.stored_fit("typical", 27), corner="typical", temp=27.0)
    code_command.main(["5", "typical"])
    out = capsys.readouterr().out
    codes = [int(x) for x in out.split("codes (tap 0 to 4):")[1].split("\n")[0].split()]
    assert codes == find_codes(known_model(), 5e9)[0]
    assert "predicted notch at 5 GHz" in out


@pytest.mark.parametrize("arguments", [["3.9", "typical"], ["6.1", "typical"], ["five", "typical"],
                                       ["5", "nominal"], ["5", "slow"]])
def test_codes_with_bad_input_or_no_fit_fail(fits, arguments):
    known_model().save(fit_module.stored_fit("typical", 27))
    with pytest.raises(MeasureError):
        code_command.main(arguments)


def test_garbled_fit_fails(fits):
    path = fit_module.stored_fit("typical", 27)
    path.write_text('{"stages": [1, 2]')
    with pytest.raises(MeasureError):
        code_command.main(["5", "typical"])
    data = json.loads(json.dumps({"stages": []}))
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError):
        EqualizerModel.load(path)


def test_core_deck_that_stops_runs_again_with_the_default_limit(tmp_path, monkeypatch):
    from benches import model as bench
    from benches.ngspice import SimulationError
    calls = []

    def run(folder, includes, plan, name, options):
        calls.append(options)
        (folder / (name + ".log")).write_text("log\n")
        if options:
            raise SimulationError("%s: gmin stepping failed" % name)
        return np.array([1e9]), [np.array([1.0])]

    monkeypatch.setattr(bench, "core_run", run)
    freq, responses, again = bench.core_alone(tmp_path, "", [(0, 31, [31, 0, 0, 0, 0])], "core0")
    assert calls == [bench.QUICK_STEPS, ""] and again
    assert (tmp_path / "core0_quick.log").is_file()
    calls.clear()
    monkeypatch.setattr(bench, "core_run", lambda *args: (calls.append(args[-1]), (freq, responses))[1])
    assert bench.core_alone(tmp_path, "", [], "core1")[2] is False and calls == [bench.QUICK_STEPS]
