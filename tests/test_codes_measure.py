# ------------------------------------------------------------------
# test_codes_measure.py     INL, DNL and AM-PM of a code sweep
# ------------------------------------------------------------------
import pytest

from sailet.measure.codes import linearity, wrap_deg

FLAT = [0.0] * 32


def ramp(offset=0.0, bends=None):
    amplitude = [offset + n for n in range(32)]
    for code, error in (bends or {}).items():
        amplitude[code] += error
    return amplitude


# ------------------------- endpoint line --------------------------
def test_offset_at_code_zero_is_removed():
    """A(0) = 0.10, A(31) = 31.10, A(16) = 15.55: the endpoint INL is 0.55 LSB, not 0.45."""
    result = linearity(ramp(0.10, {16: -0.55}), FLAT)
    assert result.inl_lsb == pytest.approx(0.55)
    assert result.inl_code == 16


@pytest.mark.parametrize("error", [0.49, 0.51, -0.49, -0.51])
def test_either_side_of_half_lsb(error):
    assert linearity(ramp(0.0, {10: error}), FLAT).inl_lsb == pytest.approx(abs(error))


def test_half_area_unit_one_by_hand():
    """Unit 1 at half weight: INL and DNL of 30/61 = 0.492 LSB at code 1 (design review 1.7)."""
    amplitude = [0.0] + [n - 0.5 for n in range(1, 32)]
    result = linearity(amplitude, FLAT)
    assert result.inl_lsb == pytest.approx(30 / 61)
    assert result.inl_code == 1
    assert result.dnl_lsb == pytest.approx(30 / 61)


# --------------------- worst in both orders -----------------------
@pytest.mark.parametrize("bends, inl, code", [
    ({5: 0.3, 20: -0.4}, 0.4, 20),
    ({5: 0.4, 20: -0.3}, 0.4, 5),
    ({5: -0.3, 20: 0.4}, 0.4, 20),
    ({5: -0.4, 20: 0.3}, 0.4, 5),
])
def test_inl_picks_largest_magnitude(bends, inl, code):
    result = linearity(ramp(0.2, bends), FLAT)
    assert (result.inl_lsb, result.inl_code) == (pytest.approx(inl), code)


@pytest.mark.parametrize("first, second, dnl, codes", [
    (0.3, -0.2, 0.3, (5, 10)),
    (0.2, -0.3, 0.3, (20, 25)),
])
def test_dnl_picks_largest_magnitude(first, second, dnl, codes):
    amplitude = ramp()
    for n in range(5, 10):
        amplitude[n] += first
    for n in range(20, 25):
        amplitude[n] += second
    result = linearity(amplitude, FLAT)
    assert result.dnl_lsb == pytest.approx(dnl)
    assert result.dnl_code in codes


@pytest.mark.parametrize("phases, ampm, code", [
    ({3: 2.0, 25: -4.0}, 4.0, 25),
    ({3: -4.0, 25: 2.0}, 4.0, 3),
])
def test_ampm_picks_largest_magnitude(phases, ampm, code):
    phase = [30.0] * 32
    for n, delta in phases.items():
        phase[n] += delta
    result = linearity(ramp(), phase)
    assert (result.ampm_deg, result.ampm_code) == (pytest.approx(ampm), code)


def test_ampm_wraps_at_180():
    phase = [179.0] * 32
    phase[7] = -179.0
    assert linearity(ramp(), phase).ampm_deg == pytest.approx(2.0)
    assert wrap_deg(-181.0) == pytest.approx(179.0)


# ------------------------- garbled input --------------------------
@pytest.mark.parametrize("amplitude, phase, words", [
    (ramp()[:31], FLAT, "32 codes"),
    (ramp(), FLAT[:31], "32 codes"),
    (ramp(0.0, {4: float("nan")}), FLAT, "not finite"),
    (["x"] * 32, FLAT, "sequence of numbers"),
    (None, FLAT, "sequence of numbers"),
    ([1.0] * 32, FLAT, "more amplitude"),
    (list(reversed(ramp())), FLAT, "more amplitude"),
])
def test_garbled_input_fails(amplitude, phase, words):
    with pytest.raises(ValueError, match=words):
        linearity(amplitude, phase)
