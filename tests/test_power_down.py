"""Power-down current measurement"""

from pathlib import Path

import pytest

from bluetank import power_down, spice

CASES = Path(__file__).parent / "cases"
RESISTORS = ("rhigh", "rppd", "rsil")
# blocks whose every divider must open when disabled
SWITCHED = ["dco_core", "coarse_bank", "fine_bank", "dco_buf"]


def log(name):
    return (CASES / f"power_down_{name}.log").read_text()


def grounded_resistors(text):
    """Kit resistors with a terminal on vss, which no enable can open."""
    names = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0].lower().startswith("x") and fields[4] in RESISTORS:
            if "vss" in fields[1:3]:
                names.append(fields[0])
    return names


def test_known_log_gives_both_supplies():
    figures = power_down.currents(log("tt"))
    assert figures["idd_off_ua"] == pytest.approx(606.9817, rel=1e-6)
    assert figures["icc_off_ua"] == pytest.approx(137.3965, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("garbled", "idd_mean"),
    ("missing", "icc_mean"),
    ("wrong_sign", "does not deliver"),
    ("aborted", "Timestep too small"),
])
def test_bad_log_fails(name, message):
    print(f"checking that the {name} log fails on {message}")
    with pytest.raises(power_down.MeasureError, match=message):
        power_down.currents(log(name))


def test_deck_holds_the_blocks_and_both_enables_low():
    text = power_down.bench_deck(Path("head.spice"), Path("cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("power-down bench")
    assert lines[1:5] == [".include head.spice", ".include cells.spice",
                          f".include {power_down.LEVELS[0]}", f".include {power_down.LEVELS[1]}"]
    assert "xren_bias 0 en_bias 0 rppd w=1u l=3u" in lines
    assert "xren_dco 0 en_dco 0 rppd w=1u l=3u" in lines
    assert lines[-1] == ".end"


def test_grounded_resistor_is_found():
    print("checking the search for a divider leg on vss")
    text = ("xrmt vdd vmid vss rhigh w=0.5u l=10u\n"
            "xrmb vmid vss vss rhigh w=1.5u l=10u\n"
            "xcmid vmid vss cap_cmim w=37u l=37u\n")
    assert grounded_resistors(text) == ["xrmb"]
    assert grounded_resistors(text.replace("xrmb vmid vss", "xrmb vmid vmidf")) == []


@pytest.mark.parametrize("block", SWITCHED)
def test_every_divider_opens_when_disabled(block):
    print(f"checking that no resistor in {block} ends on vss")
    text = (spice.ROOT / "blocks" / f"{block}.sp").read_text()
    assert any(line.split()[4:5] == ["rhigh"] for line in text.splitlines())
    assert grounded_resistors(text) == []
