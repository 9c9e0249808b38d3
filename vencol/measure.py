"""Figures computed from column reads and noise spectra."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15


class MeasureError(ValueError):
    """A figure that cannot be computed from the data given."""


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{what}: no data")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: not a number in the data")
    return array


def finite_number(text, where):
    """A number read from a log; text that is not a finite number fails."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not a finite number: {text!r}")
    return value


def bolometer_ohm(temp_c, r_ref=20e3, temp_ref_c=27.0, tcr=-0.02):
    """Bench bolometer resistance at a substrate temperature."""
    return r_ref * math.exp(tcr * (temp_c - temp_ref_c))


def ideal_gain_v_per_a(tint, cc, ch, cint):
    """CDS transfer from the drawn values, out volts per ampere of difference current."""
    return tint * cc / ((cc + ch) * cint)


def gain_error_pct(out_plus, out_minus, current_plus, current_minus, ideal_v_per_a):
    """Measured transfer of a read pair against the ideal one, in per cent."""
    _finite([out_plus, out_minus, current_plus, current_minus, ideal_v_per_a], "gain error")
    span = current_plus - current_minus
    if span == 0 or ideal_v_per_a == 0:
        raise MeasureError("gain error: the two reads have the same input")
    measured = (out_plus - out_minus) / span
    return 100.0 * (measured / ideal_v_per_a - 1.0)


def inl_pct(inputs, outputs, zero_output, full_scale=0.15, min_points=15):
    """Largest deviation from the least-squares line, per cent of full scale.

    Only reads within full scale of the zero read count.
    """
    x = _finite(inputs, "inl inputs")
    y = _finite(outputs, "inl outputs")
    if x.shape != y.shape:
        raise MeasureError("inl: inputs and outputs differ in length")
    _finite([zero_output], "inl zero read")
    keep = np.abs(y - zero_output) <= full_scale
    if np.count_nonzero(keep) < min_points:
        raise MeasureError(
            f"inl: {np.count_nonzero(keep)} reads within full scale, {min_points} needed")
    xs, ys = x[keep], y[keep]
    slope, offset = np.polyfit(xs, ys, 1)
    if slope == 0:
        raise MeasureError("inl: the output does not move")
    deviation = ys - (slope * xs + offset)
    return 100.0 * float(np.max(np.abs(deviation))) / full_scale


def rejection_db(pixel_change, common_change):
    """Pixel-alone output change over the common-change output change, in dB."""
    _finite([pixel_change, common_change], "rejection")
    if pixel_change == 0:
        raise MeasureError("rejection: the pixel change moved nothing")
    # a zero common change is a degenerate pair of reads, such as two clipped ones
    if common_change == 0:
        raise MeasureError("rejection: the common change moved nothing, so the reads say nothing")
    return 20.0 * math.log10(abs(pixel_change) / abs(common_change))


def settle_time(wakes, reads, reference, tolerance=1e-3):
    """Smallest wake after which every longer wake reads within tolerance of the reference.

    wakes and reads are parallel lists; a read of None is missing and fails.
    """
    if len(wakes) != len(reads) or not wakes:
        raise MeasureError("settle: wakes and reads differ in length or are empty")
    if any(read is None for read in reads):
        raise MeasureError("settle: a read is missing")
    _finite([reference], "settle reference")
    order = np.argsort(_finite(wakes, "settle wakes"))
    wake = np.asarray(wakes, dtype=float)[order]
    read = _finite(reads, "settle reads")[order]
    inside = np.abs(read - reference) <= tolerance
    if not inside[-1]:
        raise MeasureError("settle: the longest wake is still outside the tolerance")
    index = len(inside) - 1
    while index > 0 and inside[index - 1]:
        index -= 1
    return float(wake[index])


def chop_signs(tint_cycles):
    """Chop sign of each integrate cycle, +1 in state A and -1 in B.

    The pattern A B B A is counted back from the last cycle: cycle i is in B
    where (tint - 1 - i) mod 4 is 1 or 2.
    """
    if tint_cycles < 1:
        raise MeasureError("chop: tint must be one cycle or more")
    back = (tint_cycles - 1 - np.arange(tint_cycles)) % 4
    return np.where((back == 1) | (back == 2), -1.0, 1.0)


def window_power(freq, signs, cycle):
    """|W(f)|^2 of a read's weighting: one cycle's box of each sign in turn."""
    f = np.asarray(freq, dtype=float)
    box = cycle * np.sinc(f * cycle)

    # sum the signed, shifted boxes as a polynomial in one cycle's delay
    delay = np.exp(-2j * np.pi * f * cycle)
    total = np.zeros_like(delay)
    for sign in np.asarray(signs, dtype=float)[::-1]:
        total = total * delay + sign
    return (box * np.abs(total)) ** 2


def folded_integrator_rms(freq, density, weight, tint, signs=None, cycle=None):
    """rms of a noise density after integration over tint, times a weight.

    density is one-sided (units per root hertz). With signs, the read's
    weighting is a chopped one, one sign a cycle; without, it is uniform.
    The density is interpolated on its log scale onto a grid fine enough
    for the window's lobes, from its lowest frequency to its highest.
    """
    f = _finite(freq, "noise frequencies")
    s = _finite(density, "noise density")
    if f.shape != s.shape or f.size < 2:
        raise MeasureError("noise: frequency and density differ in length")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("noise: frequencies are not positive and increasing")
    if signs is None:
        cycle = tint
        signs = np.ones(1)
    elif cycle is None or abs(len(signs) * cycle - tint) > 1e-3 * tint:
        raise MeasureError("noise: the chop signs do not fill tint")

    # grid: log below a tenth of 1/tint, then a fortieth of 1/tint a step
    split = min(max(0.1 / tint, f[0]), f[-1])
    low = np.geomspace(f[0], split, 2000)
    high = np.arange(split, f[-1], 1.0 / (40.0 * tint))[1:]
    grid = np.concatenate([low, high, [f[-1]]]) if high.size else low
    positive = np.all(s > 0)
    if positive:
        fine = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    else:
        fine = np.interp(grid, f, s)
    integrand = (fine * weight) ** 2 * window_power(grid, signs, cycle)
    return math.sqrt(float(np.trapezoid(integrand, grid)))


def chopped_offset_to_out(offset, weight, signs, cycle):
    """Output of a constant input under a chopped read: what its unpaired cycles leave."""
    return weight * offset * cycle * float(np.sum(signs))


def otavoltage_to_out_rms(freq, density, conductance, cint, transfer, tint):
    """OTA input noise at col folded to the CDS output."""
    return folded_integrator_rms(freq, density, transfer * conductance / cint, tint)


def current_to_out_rms(freq, density, cint, transfer, tint):
    """Current noise into col folded to the CDS output."""
    return folded_integrator_rms(freq, density, transfer / cint, tint)


def cds_weight(freq, delay):
    """Power weight of the difference of two point samples of one process, delay apart."""
    return 4.0 * np.sin(np.pi * np.asarray(freq, dtype=float) * delay) ** 2


def cds_sampled_rms(freq, density, delay, top_decade=0.05):
    """rms of the difference of two samples of a noise density, delay apart.

    density is one-sided (units per root hertz) and is interpolated on its
    log scale onto a grid fine enough for the weight's lobes. A spectrum
    whose top decade still holds more than top_decade of the weighted power
    was cut off short of its band and fails.
    """
    f = _finite(freq, "noise frequencies")
    s = _finite(density, "noise density")
    if f.shape != s.shape or f.size < 10:
        raise MeasureError("noise: frequency and density differ in length or are too short")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("noise: frequencies are not positive and increasing")
    if not delay > 0:
        raise MeasureError("noise: the two samples must be apart in time")
    if np.any(s < 0):
        raise MeasureError("noise: a negative density")

    # grid: log below a tenth of 1/delay, a fortieth of 1/delay a step up to
    # 400/delay, then log again with the weight at its mean of 2
    split = min(max(0.1 / delay, f[0]), f[-1])
    knee = min(max(400.0 / delay, split), f[-1])
    low = np.geomspace(f[0], split, 2000)
    middle = np.arange(split, knee, 1.0 / (40.0 * delay))[1:]
    top = np.geomspace(knee, f[-1], 2000)[1:] if knee < f[-1] else np.empty(0)
    grid = np.concatenate([low, middle, [knee], top]) if knee > split else np.concatenate([low, top])
    if np.all(s > 0):
        fine = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    else:
        fine = np.interp(grid, f, s)
    weight = np.where(grid > knee, 2.0, cds_weight(grid, delay))
    integrand = fine ** 2 * weight
    total = float(np.trapezoid(integrand, grid))
    if not total > 0:
        raise MeasureError("noise: the sampled spectrum holds no power")

    # check the band reaches past the noise
    last = grid >= f[-1] / 10.0
    share = float(np.trapezoid(integrand[last], grid[last])) / total
    if share > top_decade:
        raise MeasureError(f"noise: {100 * share:.1f} % of the sampled power lies in the top"
                           f" decade, so the band stops short of the noise")
    return math.sqrt(total)


def ktc_rms(capacitance, temp_c):
    """Sampled thermal noise on a capacitor, volts rms."""
    return math.sqrt(BOLTZMANN * (temp_c + CELSIUS) / capacitance)


def band_rms(freq, density):
    """Total rms of a one-sided density over its band."""
    f = _finite(freq, "noise frequencies")
    s = _finite(density, "noise density")
    if f.shape != s.shape or f.size < 2:
        raise MeasureError("noise: frequency and density differ in length")
    return math.sqrt(float(np.trapezoid(s ** 2, f)))


def quadrature(*terms):
    """Root sum of squares."""
    values = _finite(terms, "noise terms")
    return float(np.sqrt(np.sum(values ** 2)))


def print_figures(figures):
    """Prints each figure as 'name = number', the form signoff reads.

    A figure that is not a finite number fails before anything is printed.
    """
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {value!r}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
