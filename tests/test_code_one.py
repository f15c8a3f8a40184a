import pytest

from hemqad import code_one
from hemqad.linearity import MeasurementError


@pytest.mark.parametrize("text, value", [("0", 0), ("511.0", 511), ("1023", 1023)])
def test_the_code_comes_from_the_parameter(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    assert code_one.code() == value


@pytest.mark.parametrize("text", ["1024", "-1", "511.5", "x"])
def test_a_code_that_is_not_ten_bits_is_refused(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(MeasurementError):
        code_one.code()


def test_a_run_without_the_parameter_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    with pytest.raises(MeasurementError):
        code_one.code()
