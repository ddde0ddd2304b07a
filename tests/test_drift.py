import pytest

from measure import drift


def test_worst_picks_largest_magnitude_in_either_order():
    assert drift.worst({"a": 0.4, "b": -1.3, "c": 1.2}) == ("b", -1.3)
    assert drift.worst({"c": 1.2, "b": -1.3, "a": 0.4}) == ("b", -1.3)
    assert drift.worst({"a": -0.2, "b": 0.9}) == ("b", 0.9)
    assert drift.worst({"b": 0.9, "a": -0.2}) == ("b", 0.9)


def test_worst_of_nothing_fails():
    with pytest.raises(drift.DriftError):
        drift.worst({})


def test_values_reads_names_and_numbers():
    text = "noise line\ncode_found = 37\noffset_search_mv = -0.0123\n  x=1e-3  \n"
    assert drift.values(text) == {"code_found": 37.0, "offset_search_mv": -0.0123, "x": 0.001}


@pytest.mark.parametrize("text", ["offset_mv = \n", "offset_mv = nonsense\n", "a = 1\na = 2\n"])
def test_values_refuses_garbled_lines(text):
    with pytest.raises(drift.DriftError):
        drift.values(text)


LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"


def test_temperatures_in_order():
    assert drift.temperatures(LOG) == [27.0, -40.0]
    drift.check_temperatures(LOG, [27, -40], "hold")


@pytest.mark.parametrize("meant", [[-40, 27], [27], [27, -40, 85], [27, 85]])
def test_wrong_or_missing_temperature_fails(meant):
    with pytest.raises(drift.DriftError, match="ran at"):
        drift.check_temperatures(LOG, meant, "hold")


def test_no_temperature_fails():
    with pytest.raises(drift.DriftError):
        drift.check_temperatures("nothing ran\n", [27], "search")


def test_code_bits_lsb_first():
    assert drift.code_bits(37) == {"bit0": 1, "bit1": 0, "bit2": 1, "bit3": 0, "bit4": 0, "bit5": 1}
    assert drift.code_bits(0) == dict.fromkeys(["bit0", "bit1", "bit2", "bit3", "bit4", "bit5"], 0)


@pytest.mark.parametrize("code", [-1, 64, 12.5])
def test_code_bits_refuses_what_is_no_code(code):
    with pytest.raises(drift.DriftError):
        drift.code_bits(code)


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert drift.main() == 2
    assert capsys.readouterr().out.startswith("error:")
