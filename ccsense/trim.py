"""Figures of the trim testbenches. The gain and trim codes are decoded from the code pins'
voltages in each table, never taken from the deck's parameters."""

import os
import re
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from ccsense.measure import MeasureError, gain_code, gain_of_code, read_table, transfer_errors

TRIM_PINS = [f"t{bit}" for bit in range(9)]
WEIGHTS = (1, 2, 3, 5, 8, 13, 21, 34, 55)
MID_CODE = 292
CODES = 2 ** len(TRIM_PINS)
SINGLE_BITS = [1 << bit for bit in range(len(TRIM_PINS))]
REQUIRED_CODES = sorted({0, CODES - 1, *SINGLE_BITS, *[(CODES - 1) ^ code for code in SINGLE_BITS]})
PRINTED_CODE = re.compile(r"^trim_code = (\S+)\s*$", re.MULTILINE)


def level_of_code(code):
    """Nominal level of a trim code, the sum of the weights of its set bits."""
    if not 0 <= code < CODES:
        raise MeasureError(f"trim code {code} lies outside 0 to {CODES - 1}")
    return sum(weight for bit, weight in enumerate(WEIGHTS) if code >> bit & 1)


def pin_bits(vdd, level, pin, name):
    """Bit of a code pin at every row, 1 near VDD and 0 near ground; a level between fails."""
    vdd = np.asarray(vdd, dtype=float)
    if len(vdd) == 0 or np.any(vdd <= 0):
        raise MeasureError(f"{name}: no supply level to read the code pins against")
    share = np.asarray(level, dtype=float) / vdd
    between = (share >= 0.1) & (share <= 0.9)
    if np.any(between):
        raise MeasureError(f"{name}: code pin {pin} at {share[between][0]:.2f} of VDD, not at a rail")
    return (share > 0.9).astype(int)


def trim_codes(vdd, pins, name):
    """Trim code at every row, from the levels of the pins T0 to T8."""
    if len(pins) != len(TRIM_PINS):
        raise MeasureError(f"{name}: {len(pins)} trim pins, wanted {len(TRIM_PINS)}")
    codes = 0
    for bit, (pin, level) in enumerate(zip(TRIM_PINS, pins)):
        codes = codes + (pin_bits(vdd, level, pin, name) << bit)
    return np.asarray(codes, dtype=int)


def trim_code(vdd, pins, name):
    """The one trim code that the pins hold throughout the table."""
    codes = trim_codes(vdd, pins, name)
    if np.any(codes != codes[0]):
        raise MeasureError(f"{name}: trim code moves from {codes.min()} to {codes.max()} within the sweep")
    return int(codes[0])


# search

def read_transfer(path, name):
    """Transfer errors of one dc sweep of Y against the gain that its code pins select."""
    data = read_table(path, ["vy", "ix", "iz", "vdd", "g0", "g1", *TRIM_PINS])
    gain = gain_code(data["vdd"], data["g0"], data["g1"], name)
    kg = gain_of_code(gain)
    code = trim_code(data["vdd"], [data[pin] for pin in TRIM_PINS], name)
    error, at_low, at_high = transfer_errors(data["ix"], data["iz"] / kg)
    return {"gain": gain, "kg": kg, "code": code, "error": error, "at_low": at_low, "at_high": at_high}


def printed_code(log_path):
    """The trim code that the deck printed, which must appear exactly once."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such log")
    with open(log_path, errors="replace") as handle:
        found = PRINTED_CODE.findall(handle.read())
    if len(found) != 1:
        raise MeasureError(f"{log_path}: trim_code printed {len(found)} times, wanted once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{log_path}: unparsed trim_code {found[0]!r}") from None
    if value != int(value) or not 0 <= value < CODES:
        raise MeasureError(f"{log_path}: trim_code {found[0]} is not a code")
    return int(value)


def search_figures(trimmed, code):
    """Figures of one trimmed sample, checked against the code the deck printed."""
    if trimmed["code"] != code:
        raise MeasureError(f"search: the pins hold trim code {trimmed['code']}, the deck printed {code}")
    return {
        "trimmed_error_pct": trimmed["error"],
        "err5_pct": trimmed["at_low"],
        "err50_pct": trimmed["at_high"],
        "trim_level": level_of_code(code),
        "kg": trimmed["kg"],
    }


def bench_search(folder):
    trimmed = read_transfer(os.path.join(folder, "trim.dat"), "trim")
    return search_figures(trimmed, printed_code(os.path.join(folder, "run.log")))


# step

def code_bits(codes):
    """One row a code, one column a bit from T0 up."""
    codes = np.asarray(codes, dtype=int)
    return (codes[:, None] >> np.arange(len(TRIM_PINS))) & 1


def fit_wells(codes, wells):
    """Well difference at every trim code from the measured codes, with the worst residuals.

    A set bit steers its splitter's share of IT from the NWD resistor to the NWZ resistor, so the
    difference is linear in the bits, and the worst residual of a linear fit shows whether
    superposition holds. The splitters' channel-length modulation still bends the difference by a few tens of
    microvolts towards both ends of the range, alike for every code of the same sum, which would
    move k by a tenth of a step at codes between the measured ones. The difference of every code
    is therefore a cubic of the bits' linear sum, fitted to the measured codes together with it.

    Returns the differences of all codes, the worst residual of the linear fit and that of the
    cubic, all in volts.
    """
    bits = code_bits(codes)
    design = np.column_stack([np.ones(len(codes)), bits])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("step: the codes do not separate the contribution of every bit")
    linear = np.linalg.lstsq(design, wells, rcond=None)[0]
    linear_residual = float(np.max(np.abs(design @ linear - wells)))

    span = float(np.ptp(wells))
    if span == 0:
        raise MeasureError("step: the well difference does not move with the code")

    def bent(parameters, rows):
        total = rows @ parameters[1:-2]
        return parameters[0] + total + parameters[-2] * total**2 + parameters[-1] * total**3

    start = np.concatenate([linear / span, [0.0, 0.0]])
    fit = least_squares(lambda parameters: bent(parameters, bits) - wells / span, start, method="lm",
                        xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not fit.success:
        raise MeasureError(f"step: the fit of the well difference did not converge ({fit.message})")
    every = span * bent(fit.x, code_bits(np.arange(CODES)))
    return every, linear_residual, span * float(np.max(np.abs(fit.fun)))


def k_of_wells(codes, wells, k):
    """Monotonic cubic through the measured k against the measured well difference.

    The characteristic is read only at the measured codes, so a k that turns back between two of
    them would be a fold that no interpolation can show: it fails here.
    """
    order = np.argsort(wells)
    x = wells[order]
    y = k[order]
    if np.any(np.diff(x) <= 0):
        first = int(np.nonzero(np.diff(x) <= 0)[0][0])
        pair = codes[order][first:first + 2]
        raise MeasureError(f"step: codes {pair[0]} and {pair[1]} give the same well difference")
    rises = np.diff(y)
    direction = np.sign(y[-1] - y[0])
    against = np.nonzero(np.sign(rises) != direction)[0]
    if direction == 0 or len(against):
        first = int(against[0]) if len(against) else 0
        raise MeasureError(
            f"step: k folds against the well difference between codes {codes[order][first]} and "
            f"{codes[order][first + 1]}, which interpolation between measured codes cannot see"
        )
    return PchipInterpolator(x, y, extrapolate=True)


def step_figures(codes, k, wells, kg, mid=MID_CODE):
    """Resolution and range of k = iZ/iX over every trim code, against k at the mid code.

    k depends on the code only through the well difference, which a fit over the measured codes
    gives at all 512; k at each follows from the measured k against the well difference. Every
    code of REQUIRED_CODES must appear, and none twice. The step is the largest gap between
    neighbouring values of k once sorted, so it counts wherever it lies.
    """
    codes = np.asarray(codes, dtype=int)
    k = np.asarray(k, dtype=float)
    wells = np.asarray(wells, dtype=float)
    if not len(codes) == len(k) == len(wells):
        raise MeasureError("step: columns of unequal length")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError(f"step: trim code outside 0 to {CODES - 1}")
    if len(set(codes.tolist())) != len(codes):
        raise MeasureError("step: a trim code measured twice")
    missing = sorted(set(REQUIRED_CODES) - set(codes.tolist()))
    if missing:
        raise MeasureError(f"step: codes {missing} not measured")
    if not np.all(np.isfinite(k)) or np.any(k <= 0):
        raise MeasureError("step: k not positive at every code")
    if not np.all(np.isfinite(wells)):
        raise MeasureError("step: well difference not finite at every code")

    every, linear_residual, residual = fit_wells(codes, wells)
    beyond = np.maximum(wells.min() - every, every - wells.max())
    if np.any(beyond > residual + 1e-12):
        worst = int(np.argmax(beyond))
        raise MeasureError(f"step: the well difference of code {worst} lies outside the measured span")

    by_code = k_of_wells(codes, wells, k)(every)
    k_mid = by_code[mid]
    return {
        "step_pct": 100 * float(np.max(np.diff(np.sort(by_code)))) / k_mid,
        "range_low_pct": 100 * (by_code[0] / k_mid - 1),
        "range_high_pct": 100 * (by_code[-1] / k_mid - 1),
        "mid_error_pct": 100 * (k_mid / kg - 1),
        "linear_residual_mv": 1e3 * linear_residual,
        "fit_residual_mv": 1e3 * residual,
    }


def bench_step(folder):
    columns = ["code", "ix", "iz", "wells", "vdd", "g0", "g1", *TRIM_PINS]
    data = read_table(os.path.join(folder, "trim_step.dat"), columns)
    codes = trim_codes(data["vdd"], [data[pin] for pin in TRIM_PINS], "step")
    set_codes = np.rint(data["code"]).astype(int)
    if np.any(codes != set_codes):
        first = int(np.nonzero(codes != set_codes)[0][0])
        raise MeasureError(f"step: the pins hold code {codes[first]} where the bench sets {set_codes[first]}")
    ix = data["ix"]
    if np.any(ix <= 0):
        raise MeasureError("step: iX not positive")
    kg = gain_of_code(gain_code(data["vdd"], data["g0"], data["g1"], "step"))
    figures = step_figures(codes, data["iz"] / ix, data["wells"], kg)
    figures["ix_ua"] = float(np.mean(ix)) * 1e6
    return figures


READERS = {"search": bench_search, "step": bench_step}


def main(argv):
    if len(argv) != 2 or argv[1] not in READERS:
        raise MeasureError(f"usage: python3 -m ccsense.trim {'|'.join(READERS)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    for name, value in READERS[argv[1]](folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"trim error: {error}", file=sys.stderr)
        sys.exit(1)
