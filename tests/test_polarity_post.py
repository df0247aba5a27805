import pytest

from matcid.polarity_post import polarity


def test_negative_feedback_signs_pass():
    figures = polarity((200e6, 200e6), (194.4e6, 200e6), (222e6, 178e6))
    assert figures["polarity_ok"] == 1
    assert figures["input_shift_mhz"] == pytest.approx(-5.6)
    assert figures["unit_shift_mhz"] == pytest.approx(22.0)


def test_wrong_input_sign_fails():
    assert polarity((200e6, 200e6), (205.6e6, 200e6), (222e6, 178e6))["polarity_ok"] == 0


def test_wrong_unit_sign_fails():
    assert polarity((200e6, 200e6), (194.4e6, 200e6), (178e6, 222e6))["polarity_ok"] == 0


def test_no_change_fails():
    assert polarity((200e6, 200e6), (200e6, 200e6), (200e6, 200e6))["polarity_ok"] == 0
