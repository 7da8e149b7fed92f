import pytest

from paildo import reset_test

RTL = reset_test.ROOT / "rtl/ldo_controller.sv"


def test_known_outputs_count_zero(tmp_path):
    # The RTL stands in for a netlist, its gates then taken from the kit's cell models.
    assert reset_test.reset_unknown_bits(RTL) == 0


def test_register_without_reset_counted(tmp_path):
    mutant = tmp_path / "mutant.sv"
    text = RTL.read_text()
    assert "if (!run) bits <= '0;" in text
    mutant.write_text(text.replace("if (!run) bits <= '0;", "if (!run) bits <= 'x;"))
    report = {}
    assert reset_test.reset_unknown_bits(mutant, report) > 0
    assert report["netlist"]["unknown_in_reset"] > 0
    assert report["rtl"]["unknown_bits"] == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError, match="no synthesised netlist"):
        reset_test.reset_unknown_bits(tmp_path / "none.v")
