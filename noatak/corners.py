"""Process, supply and temperature corners."""

CORNERS = {
    "tt": dict(process="tt", vdd=1.20, temp=27, res="typ", cap="typ", hbt="typ"),
    "ss_hot": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "ff_cold": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    # crossings, run outside CI
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ss_passives_bcs": dict(process="ss", vdd=1.20, temp=27, res="bcs", cap="bcs", hbt="bcs"),
    "ff_passives_wcs": dict(process="ff", vdd=1.20, temp=27, res="wcs", cap="wcs", hbt="wcs"),
}
