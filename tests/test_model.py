import math
import os
from dataclasses import replace

import numpy as np
import pytest

from ccsense import fit, model
from ccsense.fit import FitError
from ccsense.measure import MeasureError
from ccsense.model import Conveyor, ModelError, Noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = np.logspace(4, 9, 101)


# a conveyor near the fitted one at tt
def typical(**changes):
    parameters = dict(
        alpha=0.995, z_offset=30e-9, beta=0.994, offset=3e-3,
        f_beta=1.2e8, f_beta_zero=1.1e8, f_beta2=5e8,
        gy=0.3e-6, cy=130e-15, cy1=880e-15, f_y1=4e7, gy2=-4.6e-4, f_y2=9e7, q_y2=0.43,
        rx=31.0, lx=10e-6, rp=2400.0, l2=0.8e-6, r2=1000.0, cx=190e-15,
        ro=30e6, co=9e-15, mo=2.6e-23, f_o=2e8,
        f_d2=7.4e7, q_d2=0.51, f_zero=1.7e8,
        buffer_gain=0.989, f_buffer=9.1e7, f_buffer2=3.7e9, f_buffer_zero=1e9,
        cgd_buffer=14e-15, cgs_buffer=190e-15,
        rx_load=1e4, rz_load=5e3)
    parameters.update(changes)
    return Conveyor(**parameters)


# a conveyor with one pole left
def single_pole(f_pole):
    return typical(f_beta=1e12, f_beta_zero=1e12, f_beta2=1e12, gy=0.0, cy=0.0, cy1=0.0, gy2=0.0,
                   rx=0.0, lx=1e-15, l2=1e-15, cx=0.0, ro=1e15, co=0.0, mo=0.0,
                   f_d2=1e12, q_d2=0.5, f_zero=1e13, f_buffer=f_pole, f_buffer2=1e12, f_buffer_zero=1e13,
                   cgd_buffer=0.0, cgs_buffer=0.0)


@pytest.mark.parametrize("f_pole", [1e7, 2e7])
def test_single_pole_gives_its_own_bandwidth(f_pole):
    assert single_pole(f_pole).bandwidth() == pytest.approx(f_pole, rel=1e-3)


def test_gain_at_low_frequency():
    conveyor = single_pole(1e7)
    expected = conveyor.beta * conveyor.alpha * conveyor.rz_load / conveyor.rx_load * conveyor.buffer_gain
    assert abs(conveyor.transfer([1e3])[0]) == pytest.approx(expected, rel=1e-6)


def test_inductive_x_port_lowers_the_gain_at_high_frequency():
    plain = single_pole(1e9)
    inductive = replace(plain, lx=20e-6, rp=5000.0)
    ratio = abs(inductive.transfer([5e7])[0] / plain.transfer([5e7])[0])
    rise = abs(model.x_impedance(2j * math.pi * 5e7, 0.0, 20e-6, 5000.0, 1e-15, 1000.0, 0.0))
    assert ratio == pytest.approx(1e4 / abs(1e4 + rise), rel=0.05)
    assert ratio < 0.9


def test_dc_relations():
    conveyor = typical()
    ix = conveyor.x_current(0.3)
    assert ix == pytest.approx((0.994 * 0.3 + 3e-3) / (1e4 + 31.0))
    assert conveyor.transfer_error(5e-6) == pytest.approx(100 * (0.995 - 1 + 30e-9 / 5e-6))
    assert conveyor.transfer_error(50e-6) > conveyor.transfer_error(5e-6) - 1


def test_parameter_checks():
    with pytest.raises(ModelError):
        typical(rx_load=0.0)
    with pytest.raises(ModelError):
        typical(f_d2=float("nan"))


def test_noise_of_a_resistor_alone():
    conveyor = single_pole(1e9)
    terms = conveyor.noise_terms([1e3])
    gain = abs(conveyor.transfer([1e3])[0])
    kt4 = 4 * model.BOLTZMANN * conveyor.temperature
    assert terms["source"][0] == pytest.approx(kt4 * 1e3 * gain ** 2, rel=1e-9)
    assert terms["rz"][0] == pytest.approx(kt4 / 5e3 * (5e3 * conveyor.buffer_gain) ** 2, rel=1e-3)


def test_integrated_noise_known_answer():
    frequency = np.linspace(0, 1e6, 1001)[1:]
    assert model.integrated_noise(frequency, np.full(len(frequency), 10e-9)) == pytest.approx(
        10e-9 * math.sqrt(1e6 - 1e3), rel=1e-6)
    with pytest.raises(ModelError):
        model.integrated_noise(frequency[::-1], np.full(len(frequency), 10e-9))


# fitting, on tables that a known conveyor writes

def write_table(path, frequency, columns):
    names = list(columns)
    table = np.column_stack([frequency] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["frequency"] + names), comments="")


def write_complex(path, frequency, columns):
    parts = {}
    for name, values in columns.items():
        parts[f"{name}_re"] = values.real
        parts[f"{name}_im"] = values.imag
    write_table(path, frequency, parts)


def write_benches(folder, conveyor):
    s = 2j * math.pi * FREQUENCY
    gain = conveyor.current_gain(s)
    vzix = gain * conveyor.z_impedance(s)
    write_complex(folder / "gains.dat", FREQUENCY, {
        "hx": conveyor.voltage_gain(s) * conveyor.rx_load / (conveyor.x_impedance(s) + conveyor.rx_load),
        "alpha": gain - conveyor.z_admittance(s) * vzix,
        "vzix": vzix,
        "hb": conveyor.buffer_response(s),
        "yb": conveyor.buffer_admittance(s),
    })
    write_complex(folder / "xport.dat", FREQUENCY, {"zx": conveyor.x_impedance(s)})
    write_complex(folder / "yport.dat", FREQUENCY, {"yy": conveyor.y_admittance(s)})
    write_complex(folder / "zport.dat", FREQUENCY, {"yo": conveyor.z_admittance(s)})

    vy = np.linspace(0.03, 0.7, 68)
    ix = conveyor.x_current(vy)
    iz = conveyor.z_current(ix)
    sweep = {"vy": vy, "vx": conveyor.rx_load * ix, "vz": conveyor.rz_load * iz, "iy": conveyor.gy * vy,
             "ix": ix, "iz": iz}
    np.savetxt(folder / "sweep.dat", np.column_stack(list(sweep.values())), header=" ".join(sweep),
               comments="")


MAIN = ["alpha", "beta", "offset", "rx", "f_d2", "f_buffer", "cgs_buffer", "rx_load", "rz_load"]


def test_fit_recovers_a_known_conveyor(tmp_path):
    truth = typical()
    write_benches(tmp_path, truth)
    fitted, errors = fit.build_model(tmp_path, truth.temperature)
    for name in MAIN:
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.02), name
    assert fitted.bandwidth() == pytest.approx(truth.bandwidth(), rel=0.01)
    assert max(errors.values()) < 0.01


@pytest.mark.parametrize("name", ["f_d2", "f_buffer", "lx", "cgs_buffer"])
def test_fit_follows_a_factor_of_two(tmp_path, name):
    truth = typical()
    changed = replace(truth, **{name: 2 * getattr(truth, name)})
    write_benches(tmp_path, changed)
    fitted, _ = fit.build_model(tmp_path, truth.temperature)
    assert getattr(fitted, name) / getattr(truth, name) == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("name, factor", [("f_d2", 2.0), ("f_d2", 0.5), ("f_buffer", 0.5), ("cgs_buffer", 2.0)])
def test_factor_of_two_moves_the_bandwidth_past_the_row(name, factor):
    truth = typical()
    wrong = replace(truth, **{name: factor * getattr(truth, name)})
    assert abs(wrong.bandwidth() / truth.bandwidth() - 1) > 0.10


@pytest.mark.parametrize("table", ["gains.dat", "xport.dat", "yport.dat", "zport.dat", "sweep.dat"])
def test_missing_table_fails(tmp_path, table):
    write_benches(tmp_path, typical())
    (tmp_path / table).unlink()
    with pytest.raises(MeasureError):
        fit.build_model(tmp_path, 300.0)


def test_garbled_table_fails(tmp_path):
    write_benches(tmp_path, typical())
    lines = (tmp_path / "xport.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "xport.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        fit.build_model(tmp_path, 300.0)


def test_fit_that_misses_fails(tmp_path):
    write_benches(tmp_path, typical())
    table = np.loadtxt(tmp_path / "gains.dat", skiprows=1)
    header = (tmp_path / "gains.dat").read_text().splitlines()[0]
    names = header.split()
    rising = np.linspace(1, 3, len(table))
    for part in ("hb_re", "hb_im"):
        table[:, names.index(part)] *= rising
    np.savetxt(tmp_path / "gains.dat", table, header=header, comments="")
    with pytest.raises(FitError, match="buffer"):
        fit.build_model(tmp_path, 300.0)


def test_sweep_short_of_50ua_fails(tmp_path):
    write_benches(tmp_path, typical())
    table = np.loadtxt(tmp_path / "sweep.dat", skiprows=1)
    header = (tmp_path / "sweep.dat").read_text().splitlines()[0]
    np.savetxt(tmp_path / "sweep.dat", table[:40], header=header, comments="")
    with pytest.raises(FitError, match="50 uA"):
        fit.build_model(tmp_path, 300.0)


# noise

def test_noise_density_fit_known_answer():
    frequency = np.logspace(3, 8, 51)
    truth = Noise(1e-16, 2e4)
    fitted = fit.fit_noise_density(frequency, truth.density(frequency))
    assert fitted.white == pytest.approx(1e-16, rel=1e-3)
    assert fitted.corner == pytest.approx(2e4, rel=1e-3)
    rolling = Noise(4e-16, 1e3, 3e7)
    fitted = fit.fit_noise_density(frequency, rolling.density(frequency), with_roll_off=True)
    assert fitted.roll_off == pytest.approx(3e7, rel=1e-3)


def test_noise_density_not_positive_fails():
    with pytest.raises(FitError):
        fit.fit_noise_density([1e3, 1e4], [1e-16, 0.0])


ROLES = {"x1": "followers", "x2": "mirror"}


def noise_vectors(conveyor, frequency, densities):
    """A .noise result in which each group makes exactly the density given, at its own entry."""
    s = 2j * math.pi * frequency
    x_gain = np.abs(conveyor.x_path(s))
    z_gain = np.abs(conveyor.z_path(s))
    vectors = {
        "frequency": frequency,
        "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": math.sqrt(densities["followers"]) * x_gain,
        "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.id": 0.5 * math.sqrt(densities["followers"]) * x_gain,
        "onoise.m.xdut.xcore.x2.msky130_fd_pr__pfet_01v8_lvt": math.sqrt(densities["mirror"]) * z_gain,
        "onoise.m.xdut.xbuffer.xfollower0.msky130_fd_pr__pfet_01v8_lvt":
            math.sqrt(densities["buffer"]) * np.abs(conveyor.buffer_response(s)),
        "onoise.m.xdut.xbias.xref1.msky130_fd_pr__nfet_01v8": np.full(len(frequency), math.sqrt(densities["bias"])),
        "onoise_r.xdut.xrx1.rbody": math.sqrt(densities["rx"]) * x_gain,
        "onoise_r.xdut.xrx1.rbody_thermal": math.sqrt(densities["rx"]) * x_gain,
        "onoise_r.xdut.xrz.rbody": math.sqrt(densities["rz"]) * z_gain,
        "onoise_rysrc": np.full(len(frequency), 1e-9),
    }
    totals = [value for name, value in vectors.items()
              if name != "frequency" and not name.endswith((".id", "_thermal"))]
    vectors["onoise_spectrum"] = np.sqrt(sum(value ** 2 for value in totals))
    return vectors


DENSITIES = {"followers": 1.7e-16, "mirror": 1.0e-23, "buffer": 4e-17, "bias": 8e-16, "rx": 1.6e-16,
             "rz": 3.3e-24}


def test_noise_fit_known_answer():
    conveyor = typical()
    frequency = np.logspace(3, 8, 51)
    fitted = fit.fit_noise(conveyor, noise_vectors(conveyor, frequency, DENSITIES), ROLES)
    assert fitted.follower_noise.white == pytest.approx(DENSITIES["followers"], rel=1e-3)
    assert fitted.mirror_noise.white == pytest.approx(DENSITIES["mirror"], rel=1e-3)
    assert fitted.buffer_noise.white == pytest.approx(DENSITIES["buffer"], rel=1e-3)
    assert fitted.rx_noise.white == pytest.approx(DENSITIES["rx"], rel=1e-3)


def test_noise_that_does_not_add_up_fails():
    conveyor = typical()
    frequency = np.logspace(3, 8, 51)
    vectors = noise_vectors(conveyor, frequency, DENSITIES)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(FitError, match="add up"):
        fit.fit_noise(conveyor, vectors, ROLES)


def test_silent_resistor_fails():
    conveyor = typical()
    frequency = np.logspace(3, 8, 51)
    vectors = noise_vectors(conveyor, frequency, DENSITIES)
    vectors["onoise_spectrum"] = np.sqrt(vectors["onoise_spectrum"] ** 2 - vectors["onoise_r.xdut.xrz.rbody"] ** 2)
    del vectors["onoise_r.xdut.xrz.rbody"]
    with pytest.raises(FitError, match="rz"):
        fit.fit_noise(conveyor, vectors, ROLES)


def test_noise_generators_drop_the_parts():
    vectors = {"onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": 1,
               "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.1overf": 2,
               "onoise_r.xdut.xrz.rbody": 3, "onoise_r.xdut.xrz.rbody_thermal": 4,
               "onoise_d.xdut.xbuffer.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw_rs": 5,
               "onoise_d.xdut.xbuffer.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw": 6,
               "onoise_spectrum": 7, "frequency": 8}
    assert sorted(fit.noise_generators(vectors).values()) == [1, 3, 6]


def test_noise_groups():
    roles = {"x3": "followers", "x7": "mirror"}
    assert fit.noise_group("onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8", roles) == "followers"
    assert fit.noise_group("onoise.m.xdut.xcore.x7.msky130_fd_pr__pfet_01v8_lvt", roles) == "mirror"
    assert fit.noise_group("onoise_r.xdut.xrx2.rbody", roles) == "rx"
    assert fit.noise_group("onoise.m.xdut.xbias.xref1.msky130_fd_pr__nfet_01v8", roles) == "bias"
    assert fit.noise_group("onoise_rysrc", roles) == "source"
    assert fit.noise_group("onoise_rg1", roles) == "bench"
    assert fit.noise_group("onoise_rt8", roles) == "bench"
    with pytest.raises(FitError):
        fit.noise_group("onoise.m.xdut.xcore.x99.msky130_fd_pr__nfet_01v8", roles)
    with pytest.raises(FitError):
        fit.noise_group("onoise_rstray", roles)
    with pytest.raises(FitError):
        fit.noise_group("onoise_rt10", roles)


CORE = """.subckt ccsense_core VDD VSS Y X Z NB ENI ENB KICK
X3 Y KICK KICK X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5
X1 X KICK d2 X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5
X9 e KICK c X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5
X2 VDD d2 d2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6
.ends
"""


def test_core_roles_from_the_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    assert fit.core_roles(tmp_path / "cells.spice") == {"x3": "followers", "x1": "followers",
                                                          "x9": "mirror", "x2": "mirror"}
    (tmp_path / "cells.spice").write_text(CORE.replace("KICK KICK X", "D2 KICK X"))
    roles = fit.core_roles(tmp_path / "cells.spice")
    assert roles["x3"] == "mirror"
    (tmp_path / "cells.spice").write_text(CORE.replace("ccsense_core", "other"))
    with pytest.raises(FitError):
        fit.core_roles(tmp_path / "cells.spice")


# rawfile and decks

def test_read_raw_known_values():
    vectors = fit.read_raw(os.path.join(CASES, "model_noise_rawfile.txt"))
    assert list(vectors) == ["frequency", "onoise_spectrum", "onoise_rysrc"]
    assert vectors["frequency"].tolist() == [1e3, 1e4]
    assert vectors["onoise_spectrum"].tolist() == [4e-7, 1.5e-7]


@pytest.mark.parametrize("case", ["model_noise_rawfile_garbled.txt", "model_noise_rawfile_short.txt", "missing.txt"])
def test_read_raw_bad_input_fails(case):
    with pytest.raises(FitError):
        fit.read_raw(os.path.join(CASES, case))


def test_prepare_deck_drops_the_listed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ccsense_core A B\n.ends\n.subckt ccsense_bias A\n.ends\n"
                       ".subckt ccsense_buffer A\n.ends\n")
    deck = fit.prepare_deck(os.path.join(ROOT, "benches", "bandwidth.sp"), tmp_path, "header.spice", netlist,
                            {"vy": 0.3})
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("ccsense bandwidth")
    assert lines[1:4] == [".include header.spice", f".include {netlist}", ".param vy=0.3"]
    top = (tmp_path / "top_ccsense.spice").read_text()
    assert ".subckt ccsense VDD" in top
    assert ".include" not in top
    assert f".include {tmp_path / 'top_ccsense.spice'}" in lines


def test_prepare_deck_with_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include spice/nothing.spice\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(FitError):
        fit.prepare_deck(tmp_path / "deck.sp", tmp_path, "header.spice", tmp_path / "cells.spice", {})


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(FitError, match="not set"):
        fit.environment()


def test_parameters_round_trip():
    conveyor = replace(typical(), follower_noise=Noise(1e-16, 1e4), bias_noise=Noise(1e-15, 1e3, 3e7))
    assert Conveyor.from_dict(conveyor.to_dict()) == conveyor
    values = conveyor.to_dict()
    del values["f_d2"]
    with pytest.raises(ModelError):
        Conveyor.from_dict(values)
    with pytest.raises(ModelError):
        Conveyor.from_dict({**conveyor.to_dict(), "f_d3": 1.0})
