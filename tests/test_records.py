import pytest

from scripts import records


def test_overrides_read_in_order(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model_top.sv").write_text("  spelt_whip_model #(\n    .GAIN(1.99e+00),\n    .LSB_V(-5.6e-04)\n  ) dut (...);\n")
    assert records.overrides("tt", tmp_path) == [("GAIN", "1.99e+00"), ("LSB_V", "-5.6e-04")]


def test_missing_or_empty_parameter_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.overrides("ss_hot", tmp_path)
    (tmp_path / "ss_hot").mkdir()
    (tmp_path / "ss_hot" / "model_top.sv").write_text("module model_top; endmodule\n")
    with pytest.raises(records.RecordError, match="no parameter"):
        records.overrides("ss_hot", tmp_path)
