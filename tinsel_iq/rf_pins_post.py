"""Input impedance at the RF pins and gain from the source EMF, from the rf_pins transient."""

import math
import sys

from tinsel_iq.measure import MeasurementError, iq_figures, run_post, tone

IF_HZ = 10e6
WINDOW_S = (50e-9, 150e-9)
SOURCE_OHM = 200.0
COLUMNS = ("emf", "rf", "out_i", "out_q")
RUNNING_NAMES = {"zin_re_ohm": "zin_re_running_ohm", "zin_im_ohm": "zin_im_running_ohm",
                 "rin_par_ohm": "rin_par_running_ohm", "cin_par_ff": "cin_par_running_ff",
                 "pin_emf_db": "pin_emf_running_db"}


def input_impedance(time, emf, pin, frequency, start, stop, source_ohm=SOURCE_OHM):
    """Differential impedance at the pins behind a source of source_ohm, and the pin share of the EMF."""
    if not source_ohm > 0:
        raise MeasurementError(f"source resistance {source_ohm!r} is not positive")
    emf_tone = tone(time, emf, frequency, start, stop)
    pin_tone = tone(time, pin, frequency, start, stop)
    if abs(emf_tone) == 0:
        raise MeasurementError("no tone in the source EMF")
    if abs(pin_tone) == 0:
        raise MeasurementError("no tone at the pins")
    current = (emf_tone - pin_tone) / source_ohm
    if abs(current) < 1e-9 * abs(emf_tone) / source_ohm:
        raise MeasurementError("no current into the pins, so no finite impedance")
    impedance = pin_tone / current
    admittance = 1 / impedance
    if admittance.real <= 0:
        raise MeasurementError(f"input conductance {admittance.real:g} S is not positive")
    return {
        "zin_re_ohm": impedance.real,
        "zin_im_ohm": impedance.imag,
        "rin_par_ohm": 1 / admittance.real,
        "cin_par_ff": admittance.imag / (2 * math.pi * frequency) * 1e15,
        "pin_emf_db": 20 * math.log10(abs(pin_tone) / abs(emf_tone)),
    }


def figures(time, waves, flo):
    """Impedance, pin share of the EMF and gain from the pins and from the EMF, with the LO running."""
    f_rf = flo + IF_HZ
    impedance = input_impedance(time, waves["emf"], waves["rf"], f_rf, *WINDOW_S)
    result = {RUNNING_NAMES[name]: value for name, value in impedance.items()}
    pins = iq_figures(time, waves["rf"], waves["out_i"], waves["out_q"], f_rf, IF_HZ, *WINDOW_S)
    source = iq_figures(time, waves["emf"], waves["out_i"], waves["out_q"], f_rf, IF_HZ, *WINDOW_S)
    result["gain_pins_db"] = pins["gain_db"]
    result["gain_emf_db"] = source["gain_db"]
    return result


def main(argv=None):
    return run_post(argv, "rf_pins_post", __doc__, "rf_pins.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
