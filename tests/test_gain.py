"""Tests of the logic's gain arithmetic"""

import pytest

from ringinject import gain


def test_reset_gain_target_reads_the_rtl():
    print("reading GAIN_TARGET from the register block's reset")
    value = gain.reset_gain_target()
    assert 256 <= value < 4096


@pytest.mark.parametrize("text", [
    "always_ff @(posedge clk) begin\n  trim <= 6'd32;\nend\n",
    "  gain_target <= 16'd1050;\n  gain_target <= 16'd900;\n",
    "  gain_target <= 4'd20;\n",
    "  gain_target <= 16'd0;\n"],
    ids=["no reset value", "two reset values", "value over its width", "zero"])
def test_reset_gain_target_refuses_a_garbled_block(tmp_path, text):
    path = tmp_path / "ctrl_regs.sv"
    path.write_text(text)
    with pytest.raises(gain.GainError):
        gain.reset_gain_target(path)


def test_reset_gain_target_of_a_known_block(tmp_path):
    path = tmp_path / "ctrl_regs.sv"
    path.write_text("    if (!rst_n) begin\n      gain_target   <= 16'd1260;\n")
    assert gain.reset_gain_target(path) == 1260
    with pytest.raises(gain.GainError):
        gain.reset_gain_target(tmp_path / "missing.sv")


def test_ki_of_known_counts():
    print("checking mantissa and shift against hand arithmetic")
    # (1050 16 << 4) // 55 = 4887, and 4887 / 256 rounds to 19 at shift 8
    assert gain.ki_setting(1050, 16, 55) == (19, 8)
    # twice the difference halves KI, which the next shift takes up
    assert gain.ki_setting(1050, 16, 110) == (19, 9)
    # 8145 / 256 rounds to 32, over 31, so the shift drops to 7
    assert gain.ki_setting(1050, 16, 33) == (16, 7)
    # KI goes as N and as GAIN_TARGET
    assert gain.ki_setting(1050, 13, 55) == (16, 8)
    assert gain.ki_setting(2100, 16, 55) == (19, 7)


def test_ki_holds_the_target_within_its_rounding():
    for target, ndiv, difference in ((1050, 16, 55), (1260, 19, 48), (900, 13, 61)):
        mantissa, shift = gain.ki_setting(target, ndiv, difference)
        exact = target * ndiv / (4096 * difference)
        assert mantissa / 2 ** shift == pytest.approx(exact, rel=1 / 32)


@pytest.mark.parametrize("difference", [0, -3])
def test_ki_refuses_a_fine_code_without_gain(difference):
    with pytest.raises(gain.GainError):
        gain.ki_setting(1050, 16, difference)


def test_window_count_floors_whole_cycles():
    print("96 reference cycles at 4.0 GHz and just under")
    assert gain.window_count(4.0e9, 96, 250e6) == 1536
    assert gain.window_count(3.999e9, 96, 250e6) == 1535
    with pytest.raises(gain.GainError):
        gain.window_count(float("nan"), 96, 250e6)
    with pytest.raises(gain.GainError):
        gain.window_count(-1.0, 96, 250e6)
