import pytest

from matcid import MeasureError
from matcid.tone_model import RECORD, record_length, tone_frequency


def test_record_length(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CLOCKS", raising=False)
    assert record_length() == RECORD
    monkeypatch.setenv("SIGNOFF_CLOCKS", "1024.0")
    assert record_length() == 1024


@pytest.mark.parametrize("text", ["many", "100"])
def test_bad_record_length_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CLOCKS", text)
    with pytest.raises(MeasureError):
        record_length()


def test_tone_is_the_deck_tone():
    # the deck's ftone: bin 7 of 2048 clocks of 6.25 ns
    assert tone_frequency(160e6) == pytest.approx(546875.0)
