"""Corner loop bench"""

import subprocess
import sys

import pytest

from bluetank.loop import LoopSetup
import numpy as np

from bluetank.loop_bench import behaviour, main, preset_codes, release_cycle
from bluetank.spice import SimulationError

FITTED = {"coarse": 71, "frequency_hz": 3.9832e9, "fine_gain_hz": 572.5e3, "coarse_step_hz": 6.8e6,
          "needed": 29.34}


def test_behaviour_takes_the_mode_and_the_middle_of_the_bank():
    high = behaviour(FITTED, 32)
    assert float(high["f4g"]) == pytest.approx(3.9832e9 + 32 * 572.5e3)
    assert float(high["kf4"]) == pytest.approx(572.5e3)
    assert high["cref"] == 71
    low = behaviour(FITTED, 24)
    assert "f3g" in low and "kf3" in low and "f4g" not in low


def test_presets_split_the_fine_code():
    setup = preset_codes(LoopSetup(), FITTED)
    assert (setup.coarse, setup.fine_integer) == (71, 29)
    assert setup.fine_fraction == round(0.34 * 4096)


@pytest.mark.parametrize("argv, fault", [(["--corner", "nokit"], "nokit"), (["--ndiv", "16"], "16"),
                                         (["--ndiv", "thirty"], "thirty")])
def test_bad_input_ends_with_one_line(argv, fault, capsys):
    print(f"loop bench with {argv}")
    assert main(argv) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and fault in error[0]


def test_command_line_refuses_an_unknown_corner():
    result = subprocess.run([sys.executable, "-m", "bluetank.loop_bench", "--corner", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr and "nokit" in result.stderr


def square_waves(release):
    time = np.linspace(0, 5e-9, 5001)
    reference = np.where((time % 1e-9) >= 0.5e-9, 0.0, 1.2)
    reference[time < 0.9e-9] = 0.0
    return {"time": time, "v(ref)": reference, "v(div_rst_n)": np.where(time > release, 1.2, 0.0)}


@pytest.mark.parametrize("release, edge", [(2.3e-9, 1), (3.3e-9, 2)])
def test_release_cycle_names_the_edge_ahead_of_the_release(release, edge):
    print(f"release at {release * 1e9:.1f} ns")
    assert release_cycle(square_waves(release), 1.2) == edge


def test_release_cycle_fails_without_a_release():
    waves = square_waves(9e-9)
    with pytest.raises(SimulationError):
        release_cycle(waves, 1.2)
    waves = square_waves(0.5e-9)
    with pytest.raises(SimulationError):
        release_cycle(waves, 1.2)
