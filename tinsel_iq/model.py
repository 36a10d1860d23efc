"""Model of the demodulator's conversion gain and input noise, from block runs at one corner.

Every noise density is referred to the RF pins, differential, in the double-sideband convention:
the output noise at IF, which holds both sidebands around every LO harmonic, over sqrt(2) times
the conversion gain of a single tone. The Gm noise and the source impedance are per side of the
half circuit; gm is the short-circuit transconductance of one Gm output from its gate, and Cpar
the total capacitance of that output node.
"""

import argparse
import csv
import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
FOLDED_HARMONICS = (1, 3, 5, 7)
SQUARE_WAVE_FOLDING = math.pi ** 2 / 8


class ModelError(Exception):
    pass


@dataclass
class Spectrum:
    """A quantity sampled against frequency, interpolated on log axes."""

    frequency: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.value = np.asarray(self.value)
        if self.frequency.ndim != 1 or self.frequency.shape != self.value.shape or len(self.frequency) < 2:
            raise ModelError("a spectrum needs matching frequency and value vectors of two points or more")
        if not (np.all(np.isfinite(self.frequency)) and np.all(np.isfinite(self.value))):
            raise ModelError("a spectrum holds NaN or infinite values")
        if np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("a spectrum's frequencies must be positive and increasing")

    def at(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            raise ModelError(f"{np.min(frequency):g} to {np.max(frequency):g} Hz lies outside the "
                             f"spectrum's {low:g} to {high:g} Hz")
        position = np.log(np.clip(frequency, low, high))
        grid = np.log(self.frequency)
        if np.iscomplexobj(self.value):
            return (np.interp(position, grid, self.value.real)
                    + 1j * np.interp(position, grid, self.value.imag))
        if np.any(self.value <= 0):
            return np.interp(position, grid, self.value)
        return np.exp(np.interp(position, grid, np.log(self.value)))


@dataclass
class Inputs:
    """Figures of the block runs at one corner and one LO frequency."""

    flo: float
    gm: float
    rout: float
    cpar: float
    ron: float
    rf_input_ratio: float
    rf: float
    cf: float
    gm_noise: Spectrum
    gm_transfer: Spectrum
    opamp_noise: Spectrum
    opamp_gain: Spectrum
    opamp_input: Spectrum
    rf_noise: Spectrum

    def __post_init__(self):
        for name in ("flo", "gm", "rout", "cpar", "ron", "rf_input_ratio", "rf", "cf"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} = {value!r} is not a positive number")


# gain

def feedback_impedance(frequency, rf, cf):
    return rf / (1 + 2j * math.pi * frequency * rf * cf)


def source_impedance(flo, cpar, rout, ron, input_admittance=0):
    """Impedance at the TIA input: the switches, rout and Cpar as 2*pi*fLO*Cpar, beside the op-amp input."""
    return 1 / (1 / (ron + 1 / (1 / rout + 2 * math.pi * flo * cpar)) + input_admittance)


def loop_gain(opamp_gain, source, feedback):
    """TIA loop gain A*Zs/(Zs + Zf)."""
    return opamp_gain * source / (source + feedback)


def tia_loop_gain(inputs, frequency):
    feedback = feedback_impedance(frequency, inputs.rf, inputs.cf)
    source = source_impedance(inputs.flo, inputs.cpar, inputs.rout, inputs.ron, inputs.opamp_input.at(frequency))
    return loop_gain(inputs.opamp_gain.at(frequency), source, feedback)


def conversion_gain(gm, ratio, feedback, loop=None):
    """(2/pi)*gm*Zf from the RF pins, with the TIA's closed-loop share T/(1 + T) where T is given."""
    gain = 2 / math.pi * gm * ratio * feedback
    return gain if loop is None else gain * loop / (1 + loop)


def model_gain(inputs, f_if):
    feedback = feedback_impedance(f_if, inputs.rf, inputs.cf)
    return conversion_gain(inputs.gm, inputs.rf_input_ratio, feedback, tia_loop_gain(inputs, f_if))


def loop_margin(inputs, frequency):
    """Unity-gain frequency and phase margin of the model's TIA loop gain over a frequency grid."""
    loop = tia_loop_gain(inputs, frequency)
    magnitude = np.log(np.abs(loop))
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not len(falls):
        raise ModelError("the model's TIA loop gain never falls through unity on the grid")
    k = falls[0]
    log_frequency = np.log(frequency)
    unity = math.exp(brentq(lambda x: float(np.interp(x, log_frequency, magnitude)),
                            log_frequency[k], log_frequency[k + 1]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return unity, 180 + float(np.interp(math.log(unity), log_frequency, phase))


# noise factors of the op-amp

def first_order_factor(flo, cpar, gm, rf):
    """The specification's first-order factor 2*pi*fLO*Cpar/gm + 1/(gm*Rf)."""
    return 2 * math.pi * flo * cpar / gm + 1 / (gm * rf)


def fuller_factor(flo, cpar, gm, rf, rout):
    """(pi/2)*(2*pi*fLO*Cpar/gm + 1/(gm*Rf) + 1/(gm*rout)), with the 2/pi of the gain and rout."""
    return math.pi / 2 * (2 * math.pi * flo * cpar / gm + 1 / (gm * rf) + 1 / (gm * rout))


# noise terms, each in V/rtHz at the pins

def gm_term(gm_noise, gm_transfer, flo, f_if):
    """Gm noise folded from the sidebands of every odd LO harmonic, weighted 1/k^2.

    gm_noise is the PSD of half the differential current into the TIA inputs with one phase held,
    gm_transfer that current over the differential pin voltage. Harmonics above the last are
    taken at the last harmonic's density, up to the square-wave sum pi^2/8.
    """
    f_if = np.asarray(f_if, dtype=float)
    folded = sum((gm_noise.at(k * flo - f_if) + gm_noise.at(k * flo + f_if)) / k ** 2
                 for k in FOLDED_HARMONICS)
    rest = SQUARE_WAVE_FOLDING - sum(1 / k ** 2 for k in FOLDED_HARMONICS)
    last = FOLDED_HARMONICS[-1]
    folded = folded + rest * (gm_noise.at(last * flo - f_if) + gm_noise.at(last * flo + f_if))
    return np.sqrt(folded / (2 * abs(gm_transfer.at(flo)) ** 2))


def opamp_term(opamp_density, factor, ratio):
    return opamp_density * factor / (math.sqrt(2) * ratio)


def rf_term(rf_noise_psd, gm, ratio):
    """Rf noise current (PSD of half the differential current) over (2/pi) times gm*ratio/2."""
    transfer = 2 / math.pi * gm * ratio / 2
    return np.sqrt(rf_noise_psd / (2 * transfer ** 2))


def noise_terms(inputs, f_if, factor):
    f_if = np.asarray(f_if, dtype=float)
    gm = gm_term(inputs.gm_noise, inputs.gm_transfer, inputs.flo, f_if)
    opamp = opamp_term(inputs.opamp_noise.at(f_if), factor, inputs.rf_input_ratio)
    rf = rf_term(inputs.rf_noise.at(f_if), inputs.gm, inputs.rf_input_ratio)
    return {"gm": gm, "opamp": opamp, "rf": rf, "total": np.sqrt(gm ** 2 + opamp ** 2 + rf ** 2)}


def factors(inputs):
    return {
        "first_order": first_order_factor(inputs.flo, inputs.cpar, inputs.gm, inputs.rf),
        "fuller": fuller_factor(inputs.flo, inputs.cpar, inputs.gm, inputs.rf, inputs.rout),
    }


def higher_estimate(estimates):
    """Name of the estimate with the higher total density, from a mapping of name to density."""
    if not estimates:
        raise ModelError("no noise estimate to choose from")
    for name, value in estimates.items():
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"the {name} estimate {value!r} is not a density")
    return max(estimates, key=estimates.get)


# flicker corner

def flicker_corner(frequency, density, f_ref):
    """IF at which the 1/f part of the noise PSD equals its white part.

    The white part is taken from the density at f_ref less the 1/f tail that reaches it: for a
    PSD w + a/f the corner a/w solves psd(f)*(1 + f/f_ref) = 2*psd(f_ref). The lowest such f
    below f_ref is returned, with False, or the lowest frequency of the grid with True where the
    PSD never rises that far (the corner then lies below the grid).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 3:
        raise ModelError("the corner finder needs matching frequency and density vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("the noise spectrum holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(density <= 0):
        raise ModelError("the noise spectrum must have positive, increasing frequencies and positive densities")
    if not frequency[0] < f_ref <= frequency[-1] * (1 + 1e-9):
        raise ModelError(f"the reference {f_ref:g} Hz lies outside the spectrum")

    psd = density ** 2
    reference = Spectrum(frequency, psd).at(f_ref)
    below = frequency < f_ref * (1 - 1e-6)
    excess = psd[below] * (1 + frequency[below] / f_ref) - 2 * reference
    if excess[0] <= 0:
        return float(frequency[0]), True
    falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if not len(falls):
        raise ModelError("the 1/f part of the noise stays above the white part up to the reference frequency")
    k = falls[0]
    spectrum = Spectrum(frequency, psd)

    def excess_at(log_frequency):
        f = math.exp(log_frequency)
        return float(spectrum.at(f)) * (1 + f / f_ref) - 2 * reference

    return math.exp(brentq(excess_at, math.log(frequency[k]), math.log(frequency[k + 1]))), False


# reading the block runs

def read_columns(path, count):
    """Columns of an ngspice wrdata file: the scale, then count values, each with its own scale copy."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such block-run file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable block-run data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise ModelError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: block-run data holds NaN or infinite values")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_inputs(folder, figures):
    """Inputs from the files that the block runs wrote in folder and the figures that they printed."""
    folder = Path(folder)
    needed = ("flo", "gm_ms", "rout_ohm", "cpar_ff", "ron_ohm", "rf_db", "rf_ohm", "cf_pf")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ModelError(f"the block runs printed no {', '.join(missing)}")

    frequency, (current_re, current_im, pins_re, pins_im) = read_columns(folder / "gm_ac.txt", 4)
    pins = pins_re + 1j * pins_im
    if np.any(np.abs(pins) == 0):
        raise ModelError("the Gm run shows no voltage at the pins")
    gm_transfer = Spectrum(frequency, (current_re + 1j * current_im) / pins)
    noise_frequency, (onoise,) = read_columns(folder / "gm_noise.txt", 1)
    opamp_frequency, (gain_re, gain_im, input_re, input_im) = read_columns(folder / "opamp_gain.txt", 4)
    opamp_noise_frequency, (opamp_density,) = read_columns(folder / "opamp_noise.txt", 1)
    rf_frequency, (rf_density,) = read_columns(folder / "feedback_noise.txt", 1)

    return Inputs(
        flo=figures["flo"], gm=figures["gm_ms"] * 1e-3, rout=figures["rout_ohm"],
        cpar=figures["cpar_ff"] * 1e-15, ron=figures["ron_ohm"],
        rf_input_ratio=10 ** (figures["rf_db"] / 20), rf=figures["rf_ohm"], cf=figures["cf_pf"] * 1e-12,
        gm_noise=Spectrum(noise_frequency, onoise ** 2), gm_transfer=gm_transfer,
        opamp_noise=Spectrum(opamp_noise_frequency, opamp_density),
        opamp_gain=Spectrum(opamp_frequency, gain_re + 1j * gain_im),
        opamp_input=Spectrum(opamp_frequency, input_re + 1j * input_im),
        rf_noise=Spectrum(rf_frequency, rf_density ** 2))


# the estimate

SPECTRUM_IF = np.logspace(3, 7, 81)


@dataclass
class Estimate:
    f_if: float
    factors: dict
    chosen: str
    terms: dict
    totals: dict
    corner_hz: float
    corner_below_grid: bool
    spectrum: dict
    inputs: Inputs

    def with_factor(self, factor):
        return float(noise_terms(self.inputs, self.f_if, factor)["total"])


def estimate(inputs, f_if):
    """Input noise at f_if and the flicker corner with each factor; the higher total counts."""
    if f_if >= SPECTRUM_IF[-1] or f_if <= SPECTRUM_IF[0]:
        raise ModelError(f"an IF of {f_if:g} Hz lies outside the model's {SPECTRUM_IF[0]:g} to {SPECTRUM_IF[-1]:g} Hz")
    forms = factors(inputs)
    totals = {name: float(noise_terms(inputs, f_if, factor)["total"]) for name, factor in forms.items()}
    chosen = higher_estimate(totals)
    terms = {name: float(value) for name, value in noise_terms(inputs, f_if, forms[chosen]).items()}
    grid = np.unique(np.concatenate((SPECTRUM_IF, [f_if])))
    spectrum = noise_terms(inputs, grid, forms[chosen])
    corner, below = flicker_corner(grid, spectrum["total"], f_if)
    return Estimate(f_if, forms, chosen, terms, totals, corner, below, {"if_hz": grid, **spectrum}, inputs)


def report(inputs, result, corner_name=None, transistor_factor=None):
    where = f" at {corner_name}" if corner_name else ""
    lines = [
        f"model estimate{where}, LO {inputs.flo / 1e9:g} GHz, IF {result.f_if / 1e6:g} MHz "
        "(.noise block runs, DSB, referred to the RF pins, source excluded)",
        f"  inputs: gm {inputs.gm * 1e3:.4g} mS, rout {inputs.rout:.4g} ohm, Cpar {inputs.cpar * 1e15:.4g} fF, "
        f"Ron {inputs.ron:.4g} ohm, rf_input {20 * math.log10(inputs.rf_input_ratio):.3g} dB, "
        f"Rf {inputs.rf:.5g} ohm, Cf {inputs.cf * 1e12:.4g} pF",
        f"  op-amp factor, first order 2*pi*fLO*Cpar/gm + 1/(gm*Rf): {result.factors['first_order']:.4g}",
        f"  op-amp factor, fuller (pi/2)*(2*pi*fLO*Cpar/gm + 1/(gm*Rf) + 1/(gm*rout)): {result.factors['fuller']:.4g}",
    ]
    if transistor_factor is not None:
        lines.append(f"  op-amp factor, transistor run (tone in series with one op-amp input): {transistor_factor:.4g}")
        lines.append(f"  input noise with the transistor run's factor: {result.with_factor(transistor_factor) * 1e9:.4g} nV/rtHz")
    for name in ("first_order", "fuller"):
        lines.append(f"  input noise with the {name.replace('_', ' ')} factor: {result.totals[name] * 1e9:.4g} nV/rtHz")
    lines.append(f"  terms with the {result.chosen.replace('_', ' ')} factor (the higher estimate): "
                 f"Gm {result.terms['gm'] * 1e9:.4g}, op-amp {result.terms['opamp'] * 1e9:.4g}, "
                 f"Rf {result.terms['rf'] * 1e9:.4g} nV/rtHz")
    lines.append(f"  input noise estimate (the higher of the two forms, as the noise row): {result.terms['total'] * 1e9:.4g} nV/rtHz")
    bound = "below " if result.corner_below_grid else ""
    lines.append(f"  flicker corner estimate: {bound}{result.corner_hz / 1e3:.4g} kHz")
    return "\n".join(lines)


def write_spectrum(path, result, corner):
    with open(path, "w", newline="") as handle:
        handle.write(f"# model estimate, {result.chosen} factor\n")
        handle.write(f"# corner = {corner}\n")
        handle.write(f"# fc_hz = {result.corner_hz:.6g}\n")
        writer = csv.writer(handle)
        writer.writerow(["if_hz", "total_nv", "gm_nv", "opamp_nv", "rf_nv"])
        spectrum = result.spectrum
        for row in zip(spectrum["if_hz"], spectrum["total"], spectrum["gm"], spectrum["opamp"], spectrum["rf"]):
            writer.writerow([f"{row[0]:.6g}"] + [f"{value * 1e9:.6g}" for value in row[1:]])


# command line

def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive frequency")
    return value


def run_bench(bench, corner, flo, config, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"flo={flo:g}",
               "--samples", "0", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise ModelError(f"{' '.join(command)} failed:\n{result.stdout[-3000:]}")
    found = sorted(Path(out).glob(f"spec/{bench}/**/model_inputs.json"))
    if len(found) != 1:
        raise ModelError(f"{out}: expected one run folder of {bench}, found {len(found)}")
    return found[0].parent, result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tinsel_iq.model", description=__doc__.splitlines()[0])
    parser.add_argument("--lo", type=positive, required=True, help="LO frequency in Hz, 0.7e9 to 2.5e9")
    parser.add_argument("--if", dest="f_if", type=positive, default=5e6, help="IF in Hz (default 5e6)")
    parser.add_argument("--corner", default="tt", help="a corner of the configuration (default tt)")
    parser.add_argument("--config", default="signoff/tinsel_iq.toml")
    parser.add_argument("--spectrum", help="write the noise against IF to this CSV file")
    parser.add_argument("--transistor", action="store_true",
                        help="also run model_gain: the whole circuit with a tone in series with one op-amp input")
    args = parser.parse_args(argv)
    if not 0.7e9 <= args.lo <= 2.5e9:
        parser.error(f"--lo {args.lo:g} lies outside the 0.7 to 2.5 GHz band")

    try:
        out = Path("build/signoff") / f"model_noise_{args.corner}_{args.lo:g}"
        folder, _ = run_bench("model_noise", args.corner, args.lo, args.config, out)
        saved = json.loads((folder / "model_inputs.json").read_text())
        inputs = read_inputs(folder, saved)
        result = estimate(inputs, args.f_if)
        transistor = None
        if args.transistor:
            gain_out = Path("build/signoff") / f"model_gain_{args.corner}_{args.lo:g}"
            gain_folder, _ = run_bench("model_gain", args.corner, args.lo, args.config, gain_out)
            transistor = json.loads((gain_folder / "model_inputs.json").read_text()).get("opamp_factor_tr")
            if transistor is None:
                raise ModelError(f"{gain_folder}: the transistor run gave no op-amp factor")
        print(report(inputs, result, args.corner, transistor))
        if args.spectrum:
            write_spectrum(args.spectrum, result, args.corner)
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
