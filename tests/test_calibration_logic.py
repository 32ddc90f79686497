# ----------------------------------------------------------------------
# test_calibration_logic.py  Weight reading: logic and sequence agree
# ----------------------------------------------------------------------

import os
import random
import subprocess
from pathlib import Path

import pytest

from benches.calibration_reading import PAIRS, TAPS, TEST_CODE, reading, reading_cycles

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "logic" / "equalizer_control.sv", ROOT / "build" / "logic" / "sg13g2_lgcp_1.v",
           ROOT / "build" / "logic" / "sg13g2_or2_1.v",
           ROOT / "tests" / "cases" / "calibration_replay_tb.sv"]
PRIMITIVES = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"
STEP_UV = 1600


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    sources = SOURCES + [Path(os.environ["PDK_ROOT"]) / PRIMITIVES]
    for path in sources:
        assert path.is_file(), "%s is missing; run make first" % path
    folder = tmp_path_factory.mktemp("calibration")
    built = {}

    def image(pairs, test_code):
        if (pairs, test_code) not in built:
            out = folder / ("replay_%d_%d.vvp" % (pairs, test_code))
            subprocess.run(["iverilog", "-g2012", "-s", "calibration_replay_tb",
                            "-Pcalibration_replay_tb.PAIRS=%d" % pairs,
                            "-Pcalibration_replay_tb.TEST_CODE=%d" % test_code, "-o", str(out)]
                           + [str(p) for p in sources], check=True)
            built[pairs, test_code] = out
        return built[pairs, test_code]
    return image


def noise_draws(sigma_uv, count, seed):
    draw = random.Random(seed)
    return [round(draw.gauss(0.0, sigma_uv)) if sigma_uv else 0 for _ in range(count)]


def logic_run(image, model, tap, state, noise_file):
    arguments = ["+%s=%d" % (name, value) for name, value in model.items()]
    arguments += ["+tap=%d" % tap, "+state=%d" % state, "+noise=%s" % noise_file]
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, check=True)
    trials, cycles, value = [], None, None
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0].startswith("error"):
            raise AssertionError(line)
        if words and words[0] == "trial":
            numbers = [int(word) for word in words[1:]]
            trials.append((tuple(numbers[:TAPS]), numbers[TAPS], numbers[TAPS + 1]))
        elif words and words[0] == "cycles":
            cycles = int(words[1])
        elif words and words[0] == "result":
            value = int(words[1])
    assert value is not None and cycles is not None, result.stdout[-500:]
    return trials, cycles, value


def behaviour(model, noise):
    """The replay bench's output, in microvolts, with one noise draw a decision."""
    trials = []

    def decide(codes, test, trim):
        index = len(trials)
        trials.append((tuple(codes), test, trim))
        output = model["offset"] + model["feed"] * test - trim * STEP_UV + model["comparator"]
        output += sum(model["gain%d" % k] * codes[k] * test for k in range(TAPS))
        return 1 if output + noise[index] > 0 else 0
    return decide, trials


MODEL = {"offset": 3700, "comparator": 270, "feed": 15,
         "gain0": 47, "gain1": -38, "gain2": 29, "gain3": 55, "gain4": -21}


@pytest.mark.parametrize("tap, state, changes, sigma_uv, pairs, test_code", [
    (0, 5, {}, 0, PAIRS, TEST_CODE),
    (1, 10, {}, 900, PAIRS, TEST_CODE),
    (2, 0, {}, 900, PAIRS, TEST_CODE),
    (3, 4, {"offset": -2100}, 900, PAIRS, TEST_CODE),
    (4, 6, {"comparator": -1400}, 900, PAIRS, TEST_CODE),
    (3, 5, {"offset": 41000}, 900, PAIRS, TEST_CODE),
    (2, 8, {}, 900, 4, 20),
    (0, 0, {"feed": -120}, 900, 5, 9)])
def test_same_trials_and_result(images, tmp_path, tap, state, changes, sigma_uv, pairs, test_code):
    model = dict(MODEL, **changes)
    noise = noise_draws(sigma_uv, 2 * 2 * pairs * 6, seed=tap * 16 + state)
    noise_file = tmp_path / "noise.txt"
    noise_file.write_text("".join("%d\n" % value for value in noise))

    trials, cycles, value = logic_run(images(pairs, test_code), model, tap, state, noise_file)
    decide, expected_trials = behaviour(model, noise)
    expected = reading(decide, tap, state, pairs=pairs, test_code=test_code)
    assert trials == expected_trials
    assert value == expected
    assert cycles == reading_cycles(pairs)


def test_saturated_searches_still_agree(images, tmp_path):
    # offset beyond the full code: every plus and minus search ends at 31
    model = dict(MODEL, offset=60000)
    noise_file = tmp_path / "noise.txt"
    noise_file.write_text("0\n" * (4 * PAIRS * 6))
    trials, _, value = logic_run(images(PAIRS, TEST_CODE), model, 1, 3, noise_file)
    decide, expected_trials = behaviour(model, [0] * len(trials))
    assert value == reading(decide, 1, 3) == 0
    assert trials == expected_trials


def test_short_noise_file_fails(images, tmp_path):
    noise_file = tmp_path / "noise.txt"
    noise_file.write_text("0\n" * 10)
    with pytest.raises(AssertionError, match="more decisions than noise draws"):
        logic_run(images(PAIRS, TEST_CODE), MODEL, 0, 1, noise_file)


def test_missing_model_fails(images, tmp_path):
    with pytest.raises(AssertionError, match="model not given"):
        logic_run(images(PAIRS, TEST_CODE), {"offset": 0}, 0, 1, tmp_path / "none.txt")
