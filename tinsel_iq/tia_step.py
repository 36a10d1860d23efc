"""Step response of the I TIA loops with the LO chain running, a sign-off command bench.

The deck is bench/tia_step.sp around tinsel_iq_probed, a copy of the top level that this
command writes from circuit/tinsel_iq.spice with bbip and bbin as ports.
"""

import sys
from pathlib import Path

from tinsel_iq.command import TOP, build_deck, run_ngspice, signoff_environment
from tinsel_iq.measure import MeasurementError, print_figures, read_wrdata
from tinsel_iq.netlist import NetlistError
from tinsel_iq.powerup_post import running_mean
from tinsel_iq.step_response import (MARGIN_WITHOUT_OVERSHOOT, decay_time, equivalent_margin,
                                     pulse_figures, step_figures)
from tinsel_iq.variant import with_ports

STIMULUS = Path("bench/tia_step.sp")
VARIANT = "tinsel_iq_probed"

# 5 uA a side gives about 22 mV of differential output through 2 x 2.2 kohm, small enough to
# keep the loop linear
STEP_A = 5e-6
STEP_S = 20e-9
STOP_S = 100e-9
MAX_STEP_S = 10e-12

# below this the overshoot is within what is left of the lo ripple after the average
OVERSHOOT_FLOOR = 1e-3

NODES = ("outipdm", "outindm", "outipcm", "outincm", "bbipdm", "bbindm", "bbipcm", "bbincm")
COLUMNS = ("dm", "cm", "cm_in")


def control_lines():
    return [
        f"tran {MAX_STEP_S:.6g} {STOP_S:.6g} 0 {MAX_STEP_S:.6g}",
        "let dm = (v(outipdm) - v(outindm)) - (v(outipcm) - v(outincm))",
        "let cm = (v(outipcm) + v(outincm))/2 - (v(outipdm) + v(outindm))/2",
        "let cm_in = (v(bbipcm) + v(bbincm))/2 - (v(bbipdm) + v(bbindm))/2",
        "wrdata tia_step.txt " + " ".join(COLUMNS),
    ]


def figures(time, waves, flo):
    """Figures of the differential step and of the common-mode response.

    The output common mode swings back past its baseline by about a fifth of its peak and
    returns slowly, so it gets a peak and no recovery time. The TIA input common mode, which the
    Gm CM loop pulls back, gets both.

    Each difference is averaged over one LO period first, because the two copies' LO ripple
    cancels only where their operating points agree. The mean over the period that ends at
    each step lags by half a period, which the time axis takes back.
    """
    period = 1 / flo
    centred = time - period / 2
    dm = step_figures(centred, running_mean(time, waves["dm"], period), STEP_S)
    cm = pulse_figures(centred, running_mean(time, waves["cm"], period), STEP_S, fraction=None)
    cm_in_mean = running_mean(time, waves["cm_in"], period)
    cm_in = pulse_figures(centred, cm_in_mean, STEP_S)
    result = {
        "dm_step_mv": dm["step"] * 1e3,
        "dm_zt_kohm": dm["step"] / (2 * STEP_A) / 1e3,
        "dm_overshoot_pct": dm["overshoot"] * 100,
        "dm_settle_ns": dm["settle"] * 1e9,
        "cm_peak_mv": cm["peak"] * 1e3,
        "cm_in_peak_mv": cm_in["peak"] * 1e3,
        "cm_in_recover_ns": cm_in["recovery"] * 1e9,
        "cm_in_decay_ns": decay_time(centred, cm_in_mean, STEP_S) * 1e9,
    }
    if dm["overshoot"] > OVERSHOOT_FLOOR:
        result["pm_step_deg"] = equivalent_margin(dm["overshoot"])
    return result


def main():
    try:
        header, netlist, workdir, flo = signoff_environment()
        variant = workdir / f"{VARIANT}.spice"
        variant.write_text(with_ports(TOP.read_text(), "tinsel_iq", ["bbip", "bbin"], VARIANT))
        deck = build_deck("tia_step command deck", header, netlist, variant.resolve(), STIMULUS.read_text(),
                          {"istep": STEP_A, "tstep": STEP_S}, [f"v({node})" for node in NODES],
                          control_lines())
        (workdir / "tia_step_run.sp").write_text(deck)
        run_ngspice(workdir, "tia_step_run.sp")
        time, waves = read_wrdata(workdir / "tia_step.txt", COLUMNS)
        result = figures(time, waves, flo)
    except (MeasurementError, NetlistError, OSError) as error:
        print(f"tia_step: {error}", file=sys.stderr)
        return 2

    print_figures(result)
    if "pm_step_deg" not in result:
        print(f"tia_step: no overshoot above {OVERSHOOT_FLOOR * 100:g} % of the step, so the matching "
              f"second-order margin is at least {MARGIN_WITHOUT_OVERSHOOT:.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
