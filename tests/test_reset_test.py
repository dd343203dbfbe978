import re
import shutil

import pytest

from benches import reset_test

CHECKS = f"reset_checks = {reset_test.EXPECTED_CHECKS}\n"


# PARSER

def test_unknown_count_read_from_its_line():
    output = "VCD info: nothing\n" + CHECKS + "reset_unknown = 17\nreset_tb.sv:97: $finish called\n"
    assert reset_test.parse_unknown(output) == 17


def test_zero_read_as_zero():
    assert reset_test.parse_unknown(CHECKS + "reset_unknown = 0\n") == 0


def test_missing_line_fails():
    with pytest.raises(reset_test.ResetTestError, match="found 0"):
        reset_test.parse_unknown(CHECKS + "reset_tb.sv:97: $finish called\n")


@pytest.mark.parametrize("value", ["", "x", "-3", "2.5", "12 unknown", "0x10"])
def test_garbled_value_fails(value):
    with pytest.raises(reset_test.ResetTestError, match="garbled"):
        reset_test.parse_unknown(CHECKS + f"reset_unknown = {value}\n")


def test_two_result_lines_fail():
    with pytest.raises(reset_test.ResetTestError, match="found 2"):
        reset_test.parse_unknown(CHECKS + "reset_unknown = 0\nreset_unknown = 4\n")


def test_half_the_checks_fails():
    output = f"reset_checks = {reset_test.EXPECTED_CHECKS // 2}\nreset_unknown = 0\n"
    with pytest.raises(reset_test.ResetTestError, match="checks"):
        reset_test.parse_unknown(output)


def test_missing_check_count_fails():
    with pytest.raises(reset_test.ResetTestError, match="reset_checks"):
        reset_test.parse_unknown("reset_unknown = 0\n")


# RUNNER

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(reset_test.ResetTestError, match="iverilog not found"):
        reset_test.run(tmp_path)


def test_missing_source_fails(tmp_path):
    listing = tmp_path / "files.f"
    listing.write_text("rtl/hueds_ctrl.sv\nrtl/nothing_here.sv\n")
    with pytest.raises(reset_test.ResetTestError, match="nothing_here"):
        reset_test.run(tmp_path / "run", source_list=listing)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "rtl" / "hueds_ctrl.sv"
    broken.parent.mkdir()
    broken.write_text((reset_test.ROOT / "rtl" / "hueds_ctrl.sv").read_text().replace("endmodule", ""))
    listing = tmp_path / "files.f"
    sources = reset_test.source_files()
    listing.write_text("\n".join(str(path) for path in sources[:-1]) + f"\n{broken}\n")
    with pytest.raises(reset_test.ResetTestError, match="iverilog failed"):
        reset_test.run(tmp_path / "run", source_list=listing, root=tmp_path)


def test_rtl_has_no_unknown_output(tmp_path):
    assert reset_test.run(tmp_path) == 0


def test_unreset_band_register_is_caught(tmp_path):
    sources = reset_test.source_files()
    top = sources[-1]
    text, removed = re.subn(r"^ *band_q +<= 4'b1000;\n", "", top.read_text(), flags=re.MULTILINE)
    assert removed == 1
    copy = tmp_path / top.name
    copy.write_text(text)
    listing = tmp_path / "files.f"
    listing.write_text("\n".join(str(path) for path in sources[:-1]) + f"\n{copy}\n")
    assert reset_test.run(tmp_path / "run", source_list=listing, root=tmp_path) > 0
