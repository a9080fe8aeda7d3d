# =============================================================================
# test_model.py   Pump and filter fits and the model deck
# =============================================================================

import numpy as np
import pytest

from caudal import model
from caudal.measure import MeasureError

FREQUENCY = np.geomspace(1e3, 1e9, 121)
DRAWN = model.Filter(r=8.4e3, c1=45e-12, c2=2.3e-12, conductance=2e-9)


def impedance(filter, frequency=FREQUENCY):
    return 1 / (model.filter_model(frequency, filter) + 1 / model.BIAS_RESISTOR)


# -----------------------------------------------------------------------------
# Filter fit
# -----------------------------------------------------------------------------

def test_filter_fit_recovers_the_elements():
    fitted = model.fit_filter(FREQUENCY, impedance(DRAWN))
    assert fitted.r == pytest.approx(8.4e3, rel=1e-3)
    assert fitted.c1 == pytest.approx(45e-12, rel=1e-3)
    assert fitted.c2 == pytest.approx(2.3e-12, rel=1e-2)
    assert fitted.conductance == pytest.approx(2e-9, rel=1e-2)


def test_filter_fit_follows_a_doubled_resistor():
    fitted = model.fit_filter(FREQUENCY, impedance(model.Filter(r=16.8e3, c1=45e-12, c2=2.3e-12, conductance=0)))
    assert fitted.r == pytest.approx(16.8e3, rel=1e-3)


def test_filter_fit_refuses_a_shape_it_cannot_follow():
    # a second pole on the series branch, near the loop bandwidth
    s = 2j * np.pi * FREQUENCY
    branch = 1 / (8.4e3 + 1 / (s * 45e-12)) / (1 + s / (2 * np.pi * 2e6))
    with pytest.raises(MeasureError):
        model.fit_filter(FREQUENCY, 1 / (s * 2.3e-12 + branch + 1 / model.BIAS_RESISTOR))


@pytest.mark.parametrize("frequency, values", [
    (FREQUENCY[:5], impedance(DRAWN)[:5]),
    (FREQUENCY, impedance(DRAWN)[:-1]),
    (FREQUENCY[60:], impedance(DRAWN)[60:]),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, impedance(DRAWN))),
])
def test_filter_fit_refuses_garbled_sweeps(frequency, values):
    with pytest.raises(MeasureError):
        model.fit_filter(frequency, values)


# -----------------------------------------------------------------------------
# Pump results
# -----------------------------------------------------------------------------

LOG = """
result up 0 0.00011796
result dn 0 -0.000117941
result idle 0 2.39832E-12
"""


def test_pump_results_signs():
    pump, = model.read_results(LOG, 1)
    assert pump.up == pytest.approx(117.96e-6)
    assert pump.dn == pytest.approx(117.941e-6)
    assert pump.icp == pytest.approx(117.9505e-6)
    # sourced into the meter, so the model sinks a negative leakage
    assert pump.leak == pytest.approx(-2.39832e-12)


@pytest.mark.parametrize("text", [LOG.replace("result dn 0 -0.000117941\n", ""),
                                  LOG.replace("0.00011796", "-0.00011796"),
                                  LOG.replace("0.00011796", "nan"),
                                  ""])
def test_pump_results_refused(text):
    with pytest.raises(MeasureError):
        model.read_results(text, 1)


def test_pump_results_need_every_point():
    with pytest.raises(MeasureError):
        model.read_results(LOG, 2)


# -----------------------------------------------------------------------------
# Model deck
# -----------------------------------------------------------------------------

LOOP = model.Loop(vdd=1.8, ratio=20, f0=625e6, v0=0.748, kvco=238e6,
                  pump=model.Pump(up=118e-6, dn=117e-6, leak=1e-9), filter=DRAWN)


def test_model_deck_carries_the_fitted_figures():
    stimulus = model.Stimulus(first_ref=40e-9, start_error=0.15e-9, offset=0.002, stop_time=3.3e-6)
    deck = model.model_deck(LOOP, stimulus)
    assert "caudal_vco f0=625000000 v0=0.748 kvco=238000000" in deck
    assert "gup       0 vctrl up 0 0.000118" in deck
    assert "gdn       vctrl 0 dn 0 0.000117" in deck
    assert "ileak     vctrl 0 1e-09" in deck
    assert "r1        vctrl vz 8400" in deck
    assert "c1        vz 0 4.5e-11" in deck
    assert ".ic v(vctrl)=0.746 v(vz)=0.746" in deck
    # FB first rises where phase / N passes zero, 0.15 ns after the first REF edge
    phase = float(deck.split("v(phase)=")[1].split()[0])
    assert -phase / (2 * np.pi * 625e6) == pytest.approx(40.15e-9, rel=1e-9)
    assert "tran 3.2e-11 3.3e-06 uic" in deck
