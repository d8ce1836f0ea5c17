"""Model bench: fits the macromodel to block benches of the transistors at one corner.

Run by signoff as a command bench, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set. It simulates the blocks, fits
ccsense.model.Conveyor to them, predicts the bandwidth from the Y source to OUT,
simulates that bandwidth on the transistors, and prints the model's figures as
``name = value`` lines. Any failed simulation, table or fit exits non-zero.
"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ccsense import model
from ccsense.measure import MeasureError, f3db, read_table
from ccsense.model import TWO_PI, Conveyor, ModelError, Noise, integrated_noise

ROOT = Path(__file__).resolve().parent.parent
VY = 0.3
FIT_LIMIT = 0.10
FIT_STOP = 1.5e8
CHECK_STOP = 1e8
LOG_REACH = 1e4
SIGNED_REACH = 1e4
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class FitError(Exception):
    pass


# decks

def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def prepare_deck(deck, folder, header, netlist, parameters):
    """Copy of a bench deck that runs on signoff's models and cells.

    Includes of files that define the listed cells are dropped, because the netlist
    supplies those cells. Any other included file is copied beside the deck without
    its own includes of listed cells.
    """
    cells = subckt_names(Path(netlist).read_text())
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise FitError(f"{deck}: empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    out += [f".param {name}={value}" for name, value in parameters.items()]
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        included = (ROOT / match.group(1)).resolve()
        if not included.is_file():
            raise FitError(f"{deck}: included file {match.group(1)} not found")
        text = included.read_text()
        if subckt_names(text) & cells:
            continue
        kept = [own for own in text.splitlines() if not _includes_cell(own, included.parent, cells)]
        copy = Path(folder) / f"top_{included.name}"
        copy.write_text("\n".join(kept) + "\n")
        out.append(f".include {copy}")
    path = Path(folder) / Path(deck).name
    path.write_text("\n".join(out) + "\n")
    return path


def _includes_cell(line, base, cells):
    match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
    if not match:
        return False
    target = (base / match.group(1)).resolve()
    if not target.is_file():
        raise FitError(f"included file {match.group(1)} not found")
    return bool(subckt_names(target.read_text()) & cells)


def run_ngspice(deck, folder):
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {Path(deck).name} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE):
            raise FitError(f"ngspice reported '{line.strip()}' on {Path(deck).name}")
    return text


def complex_table(path, names):
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    data = read_table(path, ["frequency"] + columns)
    table = {"frequency": data["frequency"]}
    for name in names:
        table[name] = data[f"{name}_re"] + 1j * data[f"{name}_im"]
    return table


def read_raw(path):
    """Vectors of an ascii ngspice rawfile (real data)."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such rawfile")
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise FitError(f"{path}: not an ascii rawfile ({error})") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise FitError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise FitError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: non-finite value")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


# fitting

def fit_response(model, guess, s, data, weight, signed=()):
    """Least squares of a complex response, returning the parameters and the worst weighted error.

    Parameters are fitted in logarithm, so they stay positive, within LOG_REACH of
    their guess either way, except those named in ``signed``, which are fitted in
    units of their guess, within SIGNED_REACH of it.
    """
    names = list(guess)
    scale = np.array([abs(guess[name]) or 1.0 for name in names])

    def unpack(vector):
        return {name: (value * scale[index] if name in signed else math.exp(value))
                for index, (name, value) in enumerate(zip(names, vector))}

    def residual(vector):
        error = (model(unpack(vector), s) - data) * weight
        return np.concatenate([error.real, error.imag])

    start = np.array([guess[name] / scale[index] if name in signed else math.log(guess[name])
                      for index, name in enumerate(names)])
    reach = np.array([SIGNED_REACH if name in signed else math.log(LOG_REACH) for name in names])
    result = least_squares(residual, start, bounds=(start - reach, start + reach), max_nfev=4000)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    parameters = unpack(result.x)
    return parameters, np.abs((model(parameters, s) - data) * weight)


def fit_ports(gains, xport, yport, zport, rx_load, rz_load, source):
    """Parameters of every port relation, and the worst weighted error of each fit.

    The y port is weighted by the source resistance, the x port against Rx and the
    z port against Rz, so each error reads as a share of the signal that it moves.
    Gains are weighted by their own size.
    """
    frequency = gains["frequency"]
    for table in (xport, yport, zport):
        if len(table["frequency"]) != len(frequency) or np.any(table["frequency"] != frequency):
            raise FitError("port tables do not share one frequency grid")
    band = frequency <= FIT_STOP
    check = frequency[band] <= CHECK_STOP
    s = TWO_PI * 1j * frequency[band]
    fits = {}
    errors = {}

    def keep(name, parameters, error):
        fits.update(parameters)
        errors[name] = float(error[check].max())

    # y port
    yy = yport["yy"][band]
    gy = float(yy[0].real)
    cy = max(yy[0].imag / s[0].imag, 1e-15)
    parameters, error = fit_response(
        lambda p, s: model.y_admittance(s, gy, **p),
        {"cy": cy / 2, "cy1": cy, "f_y1": 4e7, "gy2": -1e-4, "f_y2": 8e7, "q_y2": 0.5},
        s, yy, source, signed=("cy1", "gy2"))
    keep("y port", {"gy": gy, **parameters}, error)

    # x port
    zx = xport["zx"][band]
    rx = float(zx[0].real)
    at_1mhz = np.argmin(np.abs(frequency[band] - 1e6))
    lx = max(zx[at_1mhz].imag / s[at_1mhz].imag, 1e-9)
    rp = float(np.max(np.abs(zx)))
    parameters, error = fit_response(
        lambda p, s: model.x_impedance(s, rx, **p),
        {"lx": lx, "rp": rp / 2, "l2": lx / 3, "r2": rp / 2, "cx": 50e-15},
        s, zx, 1 / rx_load)
    keep("x port", {"rx": rx, **parameters}, error)

    # z port
    yo = zport["yo"][band]
    if not yo[0].real > 0:
        raise FitError("z port conductance is not positive at the lowest frequency")
    ro = float(1 / yo[0].real)
    parameters, error = fit_response(
        lambda p, s: model.z_admittance(s, ro, **p),
        {"co": max(yo[0].imag / s[0].imag, 1e-16), "mo": 1e-23, "f_o": 1e9},
        s, yo, rz_load, signed=("mo",))
    keep("z port", {"ro": ro, **parameters}, error)

    # voltage gain, from vx/vy and the x port
    beta = gains["hx"][band] * (zx + rx_load) / rx_load
    beta_dc = float(beta[0].real)
    parameters, error = fit_response(
        lambda p, s: model.voltage_gain(s, beta_dc, **p),
        {"f_beta": 1e8, "f_beta_zero": 1e8, "f_beta2": 5e8},
        s, beta, 1 / np.abs(beta))
    keep("voltage gain", parameters, error)

    # current gain, with the share that the core's own output admittance takes back
    alpha = gains["alpha"][band] + yo * gains["vzix"][band]
    parameters, error = fit_response(
        lambda p, s: model.current_gain(s, p["alpha_ac"], p["f_d2"], p["q_d2"], p["f_zero"]),
        {"alpha_ac": abs(alpha[0]), "f_d2": 8e7, "q_d2": 0.5, "f_zero": 2e8},
        s, alpha, 1 / np.abs(alpha))
    parameters.pop("alpha_ac")
    keep("current gain", parameters, error)

    # buffer
    hb = gains["hb"][band]
    parameters, error = fit_response(
        lambda p, s: model.buffer_response(s, **p),
        {"buffer_gain": abs(hb[0]), "f_buffer": 1e8, "f_buffer2": 1e9, "f_buffer_zero": 5e8},
        s, hb, 1 / np.abs(hb))
    if parameters["f_buffer2"] < parameters["f_buffer"]:
        parameters["f_buffer"], parameters["f_buffer2"] = parameters["f_buffer2"], parameters["f_buffer"]
    keep("buffer", parameters, error)

    yb = gains["yb"][band]
    response = model.buffer_response(s, **parameters)
    parameters, error = fit_response(
        lambda p, s: model.buffer_admittance(s, response, **p),
        {"cgd_buffer": 10e-15, "cgs_buffer": 100e-15},
        s, yb, 1 / np.abs(yb))
    keep("buffer input", parameters, error)

    for name, worst in errors.items():
        if not worst <= FIT_LIMIT:
            raise FitError(f"{name} fit misses the transistors by {100 * worst:.1f}% below "
                           f"{CHECK_STOP / 1e6:g} MHz (limit {100 * FIT_LIMIT:g}%)")
    return fits, errors


def fit_dc(sweep, rx, low=5e-6, high=50e-6):
    """Gains, offsets and loads from the dc sweep, over iX from low to high."""
    ix, iz, vx, vy, vz = (sweep[name] for name in ("ix", "iz", "vx", "vy", "vz"))
    inside = (ix >= low) & (ix <= high)
    if ix.min() > low or ix.max() < high or inside.sum() < 5:
        raise FitError(f"dc sweep does not cover iX from {low * 1e6:g} to {high * 1e6:g} uA")
    alpha, z_offset = np.polyfit(ix[inside], iz[inside], 1)
    design = np.column_stack([vy[inside], np.ones(inside.sum())])
    (beta, offset), *_ = np.linalg.lstsq(design, vx[inside] + rx * ix[inside], rcond=None)
    rx_load = np.polyfit(ix[inside], vx[inside], 1)[0]
    rz_load = np.polyfit(iz[inside], vz[inside], 1)[0]
    if not (rx_load > 0 and rz_load > 0):
        raise FitError("dc sweep gives a load resistance that is not positive")
    return {"alpha": float(alpha), "z_offset": float(z_offset), "beta": float(beta), "offset": float(offset),
            "rx_load": float(rx_load), "rz_load": float(rz_load)}


# noise

NOISE_PART = re.compile(r"^(.*?)([._])(1overf|id|ig[bds]|rb[a-z]{2}|r[dgs]|thermal)$")


def noise_generators(vectors):
    """Total output noise of every generator, without the parts that ngspice also lists."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        match = NOISE_PART.match(name)
        if match and match.group(1) in present:
            continue
        totals[name] = vectors[name]
    return totals


def core_roles(netlist):
    """Noise group of each device of ccsense_core: 'followers' for MN1 and MN2, else 'mirror'."""
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+ccsense_core\b.*?$(.*?)^\s*\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise FitError("netlist holds no ccsense_core")
    roles = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        name, drain, gate, source, _, model = (field.lower() for field in fields[:6])
        channel = {drain, source}
        follower = "nfet" in model and gate == "kick" and channel in ({"kick", "y"}, {"d2", "x"})
        roles[name] = "followers" if follower else "mirror"
    if not any(role == "followers" for role in roles.values()):
        raise FitError("no follower devices found in ccsense_core")
    return roles


def noise_group(name, roles):
    """Model group of one generator of the macro's .noise."""
    path = re.sub(r"^onoise[._]", "", name)
    parts = path.split(".")
    if len(parts) == 1:
        element = parts[0]
        if element == "rysrc":
            return "source"
        if element in ("rsupply", "ren") or re.fullmatch(r"r[gt]\d", element):
            return "bench"
        raise FitError(f"noise generator {name} belongs to no group")
    if parts[1] != "xdut":
        raise FitError(f"noise generator {name} lies outside the macro")
    block = parts[2]
    if block == "xcore":
        device = parts[3]
        if device not in roles:
            raise FitError(f"noise generator {name} is not a device of ccsense_core")
        return roles[device]
    groups = {"xbias": "bias", "xbuffer": "buffer", "xrx1": "rx", "xrx2": "rx", "xrz": "rz"}
    if block not in groups:
        raise FitError(f"noise generator {name} belongs to no group")
    return groups[block]


def fit_noise_density(frequency, density, with_roll_off=False):
    """Noise through a referred density, in logarithm, with a roll-off where asked."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise FitError("noise density is not positive")

    def noise(vector):
        roll_off = math.exp(vector[2]) if with_roll_off else math.inf
        return Noise(math.exp(vector[0]), math.exp(vector[1]), roll_off)

    def residual(vector):
        return np.log(noise(vector).density(frequency)) - np.log(density)

    start = [math.log(density[len(density) // 2]), math.log(max(frequency[0], 1.0))]
    if with_roll_off:
        start.append(math.log(frequency[-1]))
    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise FitError(f"noise fit did not converge: {result.message}")
    return noise(result.x)


def fit_noise(conveyor, vectors, roles):
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"]
    generators = noise_generators(vectors)
    power = {}
    for name, density in generators.items():
        group = noise_group(name, roles)
        power[group] = power.get(group, 0) + density ** 2
    summed = sum(power.values())
    if np.max(np.abs(summed / total ** 2 - 1)) > 0.01:
        raise FitError("the noise generators do not add up to the total output noise")
    for group in ("followers", "mirror", "buffer", "bias", "rx", "rz", "source"):
        if group not in power or not np.all(power[group] > 0):
            raise FitError(f"no noise from the {group} group")

    s = TWO_PI * 1j * frequency
    paths = {
        "followers": np.abs(conveyor.x_path(s)) ** 2,
        "rx": np.abs(conveyor.x_path(s)) ** 2,
        "mirror": np.abs(conveyor.z_path(s)) ** 2,
        "rz": np.abs(conveyor.z_path(s)) ** 2,
        "buffer": np.abs(conveyor.buffer_response(s)) ** 2,
        "bias": np.ones(len(frequency)),
    }
    referred = {group: fit_noise_density(frequency, power[group] / path, with_roll_off=(group == "bias"))
                for group, path in paths.items()}
    return replace(conveyor, follower_noise=referred["followers"], mirror_noise=referred["mirror"],
                   buffer_noise=referred["buffer"], bias_noise=referred["bias"], rx_noise=referred["rx"],
                   rz_noise=referred["rz"])


# bench

def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise FitError(f"{', '.join(missing)} not set: run as a signoff command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
            float(os.environ["SIGNOFF_TEMP"]) + 273.15)


def simulate(deck, folder, header, netlist):
    path = prepare_deck(ROOT / deck, folder, header, netlist, {"vy": VY})
    run_ngspice(path, folder)


def build_model(folder, temperature):
    gains = complex_table(folder / "gains.dat", ["hx", "alpha", "vzix", "hb", "yb"])
    xport = complex_table(folder / "xport.dat", ["zx"])
    yport = complex_table(folder / "yport.dat", ["yy"])
    zport = complex_table(folder / "zport.dat", ["yo"])
    sweep = read_table(folder / "sweep.dat", ["vy", "vx", "vz", "iy", "ix", "iz"])

    # rx is the x port at its lowest frequency, which the dc fit of beta needs
    dc = fit_dc(sweep, float(xport["zx"][0].real))
    ports, errors = fit_ports(gains, xport, yport, zport, dc["rx_load"], dc["rz_load"], 1e3)
    conveyor = Conveyor(**dc, **ports, temperature=temperature)
    return conveyor, errors


def report(conveyor, errors, f3db_transistors, noise):
    f3db_model = conveyor.bandwidth()
    frequency = noise["frequency"]
    model_noise = conveyor.output_noise(frequency)
    at = {spot: int(np.argmin(np.abs(frequency - spot))) for spot in (1e6, 1e7)}
    thermal = conveyor.thermal_noise()
    figures = {
        "bw_error_pct": 100 * abs(f3db_model / f3db_transistors - 1),
        "f3db_transistors_mhz": f3db_transistors / 1e6,
        "f3db_model_mhz": f3db_model / 1e6,
        "alpha": conveyor.alpha,
        "z_offset_na": conveyor.z_offset * 1e9,
        "beta": conveyor.beta,
        "f_beta_mhz": conveyor.f_beta / 1e6,
        "f_beta_zero_mhz": conveyor.f_beta_zero / 1e6,
        "f_beta2_mhz": conveyor.f_beta2 / 1e6,
        "offset_mv": conveyor.offset * 1e3,
        "rx_ohm": conveyor.rx,
        "lx_uh": conveyor.lx * 1e6,
        "rp_ohm": conveyor.rp,
        "l2_uh": conveyor.l2 * 1e6,
        "r2_ohm": conveyor.r2,
        "cx_ff": conveyor.cx * 1e15,
        "gy_us": conveyor.gy * 1e6,
        "cy_ff": conveyor.cy * 1e15,
        "ro_mohm": conveyor.ro / 1e6,
        "co_ff": conveyor.co * 1e15,
        "f_d2_mhz": conveyor.f_d2 / 1e6,
        "q_d2": conveyor.q_d2,
        "f_zero_mhz": conveyor.f_zero / 1e6,
        "buffer_gain": conveyor.buffer_gain,
        "f_buffer_mhz": conveyor.f_buffer / 1e6,
        "f_buffer2_mhz": conveyor.f_buffer2 / 1e6,
        "cgs_buffer_ff": conveyor.cgs_buffer * 1e15,
        "rx_load_kohm": conveyor.rx_load / 1e3,
        "rz_load_kohm": conveyor.rz_load / 1e3,
        "transfer_error_pct": conveyor.worst_transfer_error(),
        "follower_noise_nv": math.sqrt(conveyor.follower_noise.white) * 1e9,
        "mirror_noise_pa": math.sqrt(conveyor.mirror_noise.white) * 1e12,
        "buffer_noise_nv": math.sqrt(conveyor.buffer_noise.white) * 1e9,
        "bias_noise_nv": math.sqrt(conveyor.bias_noise.white) * 1e9,
        "rx_noise_ratio": conveyor.rx_noise.white / thermal["rx"].white,
        "rz_noise_ratio": conveyor.rz_noise.white / thermal["rz"].white,
        "noise_transistors_1mhz_nv": noise["onoise_spectrum"][at[1e6]] * 1e9,
        "noise_model_1mhz_nv": model_noise[at[1e6]] * 1e9,
        "noise_error_10mhz_pct": 100 * (model_noise[at[1e7]] / noise["onoise_spectrum"][at[1e7]] - 1),
        "noise_transistors_uv": integrated_noise(frequency, noise["onoise_spectrum"]) * 1e6,
        "noise_model_uv": integrated_noise(frequency, model_noise) * 1e6,
        "fit_error_pct": 100 * max(errors.values()),
    }
    return figures, model_noise


def main():
    header, netlist, folder, temperature = environment()
    for deck in ("benches/model/ports.sp", "benches/model/sweep.sp", "benches/model/noise.sp",
                 "benches/bandwidth.sp"):
        simulate(deck, folder, header, netlist)

    conveyor, errors = build_model(folder, temperature)
    bandwidth = read_table(folder / "bandwidth.dat", ["frequency", "hout"])
    f3db_transistors = f3db(bandwidth["frequency"], bandwidth["hout"])
    noise = read_raw(folder / "noise.raw")
    conveyor = fit_noise(conveyor, noise, core_roles(netlist))

    figures, model_noise = report(conveyor, errors, f3db_transistors, noise)
    table = np.column_stack([noise["frequency"], noise["onoise_spectrum"], model_noise])
    np.savetxt(folder / "noise.dat", table, header="frequency onoise onoise_model", comments="")
    (folder / "model.json").write_text(json.dumps(conveyor.to_dict(), indent=1, default=float) + "\n")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise FitError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError, ModelError) as error:
        print(f"model error: {error}", file=sys.stderr)
        sys.exit(1)
