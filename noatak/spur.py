"""Reference spur at the oscillator from the ripple on vctrl."""

import math
import numbers


class SpurError(ValueError):
    """A ripple figure or loop value that cannot give a spur."""


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, str)):
        raise SpurError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except ValueError:
        raise SpurError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise SpurError(f"{name} must be positive and finite, got {number!r}")
    return number


def spur_dbc(ripple_v, kvco_hz_per_v, fref_hz):
    """First sideband of a sinusoidal vctrl ripple of amplitude ripple_v at fref, in dBc.

    Narrowband FM: the sideband is beta / 2 with beta = Kvco A / fref.
    """
    ripple = _positive(ripple_v, "ripple_v")
    kvco = _positive(kvco_hz_per_v, "kvco_hz_per_v")
    fref = _positive(fref_hz, "fref_hz")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def ref_spur_dbc(figures, kvco_hz_per_v, fref_hz=100e6):
    """The reference spur from the spur bench's spur_vctrl_h1_uv figure."""
    if "spur_vctrl_h1_uv" not in figures:
        raise SpurError("the spur bench printed no spur_vctrl_h1_uv figure")
    ripple = _positive(figures["spur_vctrl_h1_uv"], "spur_vctrl_h1_uv") * 1e-6
    return spur_dbc(ripple, kvco_hz_per_v, fref_hz)
