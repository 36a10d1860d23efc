"""Block runs behind the model, as sign-off command benches.

python3 -m tinsel_iq.model_runs noise   .ac and .noise block runs, then the noise estimate
python3 -m tinsel_iq.model_runs gain    the same block runs, the model's gain and a whole-circuit
                                        transient with a tone in series with one op-amp input

Each deck is a template in bench/ whose own includes of circuit/ are replaced by $SIGNOFF_HEADER
and $SIGNOFF_NETLIST, so that the extracted core stands in wherever the configuration says.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

from tinsel_iq.command import run_ngspice, signoff_environment
from tinsel_iq.measure import MeasurementError, iq_figures, print_figures, printed_figures, read_wrdata, tone
from tinsel_iq.netlist import NetlistError
from tinsel_iq.variant import with_series_source
from tinsel_iq.model import ModelError, estimate, feedback_impedance, loop_margin, model_gain, read_inputs, report

BLOCK_DECKS = ("bench/core.sp", "bench/model_gm_noise.sp", "bench/model_opamp.sp", "bench/model_feedback.sp")
TRANSIENT_DECK = Path("bench/model_gain.sp")
TOP_LEVEL = Path("circuit/tinsel_iq.spice")
UPPER_LEVELS = (Path("circuit/divider.spice"), Path("circuit/prescaler.spice"))
NOISE_IF_HZ = 5e6
GAIN_IF_HZ = 10e6
TONE_HZ = 5e6
WINDOW_S = (50e-9, 250e-9)
FLO_PARAMETER = re.compile(r"^\s*\.param\s+flo\s*=", re.IGNORECASE)


class RunError(Exception):
    pass


def block_deck(template_text, header, netlist, flo, includes=()):
    """The template with its own circuit includes, flo and .end replaced by the run's."""
    lines = template_text.splitlines()
    if not lines:
        raise RunError("empty deck template")
    body = [line for line in lines[1:]
            if not line.strip().lower().startswith(".include circuit/")
            and not FLO_PARAMETER.match(line)
            and line.strip().lower() != ".end"]
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".include {Path(path).resolve()}" for path in includes]
    head.append(f".param flo = {flo:.9g}")
    return "\n".join(head + body + [".end"]) + "\n"


def run_deck(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    try:
        log = run_ngspice(workdir, deck.name)
    except MeasurementError as error:
        raise RunError(str(error)) from None
    return printed_figures(log.read_text(errors="replace"))


def block_runs(workdir, header, netlist, flo):
    figures = {"flo": flo}
    for path in BLOCK_DECKS:
        name = Path(path).stem
        figures.update(run_deck(workdir, f"block_{name}", block_deck(Path(path).read_text(), header, netlist, flo)))
    return figures


def tone_top_level(text):
    """The top level with a source in series with the I op-amp's positive input."""
    try:
        return with_series_source(text, "tinsel_iq", "tinsel_iq", "xopampi", "bbip",
                                  "vtone {inside} {outside} dc 0 sin(0 {{vtone}} {{ftone}})")
    except NetlistError as error:
        raise RunError(f"{TOP_LEVEL}: {error}") from None


def transistor_run(workdir, header, netlist, flo):
    top = workdir / "tinsel_iq_tone.spice"
    top.write_text(tone_top_level(TOP_LEVEL.read_text()))
    text = block_deck(TRANSIENT_DECK.read_text(), header, netlist, flo, UPPER_LEVELS + (top,))
    figures = run_deck(workdir, "transient", text)
    time, waves = read_wrdata(workdir / "model_gain.txt", ("rf", "out_i", "out_q"))
    gains = iq_figures(time, waves["rf"], waves["out_i"], waves["out_q"], flo + GAIN_IF_HZ, GAIN_IF_HZ, *WINDOW_S)
    if "vtone" not in figures:
        raise RunError("the transient deck printed no vtone")
    noise_gain = abs(tone(time, waves["out_i"], TONE_HZ, *WINDOW_S)) / figures["vtone"]
    return gains, noise_gain


def noise(workdir, header, netlist, flo):
    figures = block_runs(workdir, header, netlist, flo)
    (workdir / "model_inputs.json").write_text(json.dumps(figures, indent=1))
    inputs = read_inputs(workdir, figures)
    result = estimate(inputs, NOISE_IF_HZ)
    print(report(inputs, result, os.environ.get("SIGNOFF_CORNER")))
    unity, margin = loop_margin(inputs, inputs.opamp_gain.frequency)
    printed = {
        "vn_5m_nv": result.terms["total"] * 1e9,
        "fc_khz": result.corner_hz / 1e3,
        "vn_gm_nv": result.terms["gm"] * 1e9,
        "vn_opamp_nv": result.terms["opamp"] * 1e9,
        "vn_rf_nv": result.terms["rf"] * 1e9,
        "vn_first_order_nv": result.totals["first_order"] * 1e9,
        "vn_fuller_nv": result.totals["fuller"] * 1e9,
        "factor_first_order": result.factors["first_order"],
        "factor_fuller": result.factors["fuller"],
        "model_loop_fc_mhz": unity / 1e6,
        "model_loop_pm_deg": margin,
    }
    return printed


def gain(workdir, header, netlist, flo):
    figures = block_runs(workdir, header, netlist, flo)
    inputs = read_inputs(workdir, figures)
    model_db = 20 * math.log10(abs(model_gain(inputs, GAIN_IF_HZ)))
    gains, noise_gain = transistor_run(workdir, header, netlist, flo)
    transistor_db = gains["gain_db"]

    # the conversion gain at the tone's IF, from the I gain at 10 MHz scaled by Rf||Cf
    scale = abs(feedback_impedance(TONE_HZ, inputs.rf, inputs.cf) / feedback_impedance(GAIN_IF_HZ, inputs.rf, inputs.cf))
    pins_gain = 10 ** (gains["gain_i_db"] / 20) * scale
    factor = noise_gain / pins_gain * inputs.rf_input_ratio

    figures["opamp_factor_tr"] = factor
    (workdir / "model_inputs.json").write_text(json.dumps(figures, indent=1))
    result = estimate(inputs, NOISE_IF_HZ)
    return {
        "gain_err_db": abs(model_db - transistor_db),
        "gain_model_db": model_db,
        "gain_tr_db": transistor_db,
        "gain_tr_i_db": gains["gain_i_db"],
        "gain_tr_q_db": gains["gain_q_db"],
        "opamp_noise_gain": noise_gain,
        "opamp_factor_tr": factor,
        "factor_first_order": result.factors["first_order"],
        "factor_fuller": result.factors["fuller"],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"noise": noise, "gain": gain}
    if len(argv) != 1 or argv[0] not in commands:
        print("usage: python3 -m tinsel_iq.model_runs noise|gain", file=sys.stderr)
        return 2
    try:
        header, netlist, workdir, flo = signoff_environment()
        printed = commands[argv[0]](workdir, header, netlist, flo)
    except (RunError, ModelError, MeasurementError, OSError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 2
    print_figures(printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
