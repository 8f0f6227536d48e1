"""The INL/DNL extractor: a planted bow comes back at its size; broken sweeps fail clearly."""

import numpy as np
import pytest

from dac8ref.cli import main
from dac8ref.linearity import inl_dnl

CODES = np.arange(256)


def ramp(v0=0.1, lsb=0.8 / 255):
    return v0 + CODES * lsb


def test_ideal_ramp_is_zero():
    result = inl_dnl(ramp())
    assert result["inl_max"] < 1e-9 and result["dnl_max"] < 1e-9
    assert result["lsb"] == pytest.approx(0.8 / 255)


@pytest.mark.parametrize("size", [0.3, 0.75, 1.4, -0.6])
def test_planted_bow_returns_its_size(size):
    # A parabolic bow of `size` LSB at mid-scale, zero at both ends, so the endpoint fit
    # leaves it whole: the extractor must return exactly the bow.
    lsb = 0.8 / 255
    bow = 4 * size * CODES * (255 - CODES) / 255 ** 2
    result = inl_dnl(ramp(lsb=lsb) + bow * lsb)
    np.testing.assert_allclose(result["inl"], bow, atol=1e-9)
    assert result["inl_max"] == pytest.approx(abs(bow).max(), abs=1e-9)
    assert result["inl_max"] == pytest.approx(abs(size), rel=1e-4)
    np.testing.assert_allclose(result["dnl"][1:], np.diff(bow), atol=1e-9)


def test_gain_and_offset_do_not_change_inl():
    bow = 0.5 * np.sin(np.pi * CODES / 255)
    a = inl_dnl(ramp() + bow * 0.8 / 255)
    b = inl_dnl(3.0 * (ramp() + bow * 0.8 / 255) - 0.7)
    np.testing.assert_allclose(a["inl"], b["inl"], atol=1e-9)


def test_single_step_error_shows_in_dnl():
    lsb = 1.0
    v = CODES * lsb
    v[128:] += 0.51   # code 128 steps 1.51 LSB; the endpoint LSB grows by 0.51/255
    result = inl_dnl(v)
    lsb_fit = (255 + 0.51) / 255
    assert result["dnl"][128] == pytest.approx(1.51 / lsb_fit - 1)
    assert result["dnl"][0] == 0.0
    assert result["dnl_max"] == pytest.approx(1.51 / lsb_fit - 1)


@pytest.mark.parametrize("n", [0, 1, 128, 255])
def test_truncated_sweep_fails(n):
    with pytest.raises(ValueError, match="truncated"):
        inl_dnl(ramp()[:n])


def test_padded_sweep_fails():
    with pytest.raises(ValueError, match="padded"):
        inl_dnl(np.append(ramp(), 1.0))


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_value_fails(bad):
    v = ramp()
    v[77] = bad
    with pytest.raises(ValueError, match="non-finite.*77"):
        inl_dnl(v)


@pytest.mark.parametrize("v", [np.full(256, 0.4), ramp()[::-1]])
def test_zero_or_negative_full_scale_fails(v):
    with pytest.raises(ValueError, match="not positive"):
        inl_dnl(v)


def test_cli_inl(tmp_path, capsys):
    path = tmp_path / "sweep.txt"
    bow = 4 * 0.42 * CODES * (255 - CODES) / 255 ** 2
    np.savetxt(path, np.column_stack([CODES, ramp() + bow * 0.8 / 255]))
    assert main(["inl", str(path)]) == 0
    out = capsys.readouterr().out
    assert "inl_lsb = 0.4200" in out
    np.savetxt(path, np.column_stack([CODES[:200], ramp()[:200]]))
    assert main(["inl", str(path)]) == 2
    assert "truncated" in capsys.readouterr().err
