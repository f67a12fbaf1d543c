# ==============================================================================
# test_model.py -- fit, trim and noise of the sense model
# ==============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import bench, profiles, sense

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

GAIN_ERROR = 0.01
OFFSET = 0.002
BEND = -0.02
FIT_CURRENTS = np.array([0.2e-3, 2e-3, 5e-3, 15e-3, 20e-3])


def case_text(name):
    return (CASES / name).read_text()


def known_readings():
    return bench.parse_readings(case_text("model_output_known.txt"), [-40.0, 27.0, 85.0])


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_error, offset, bend", [
    (GAIN_ERROR, OFFSET, BEND), (-GAIN_ERROR, -OFFSET, -BEND), (2 * GAIN_ERROR, OFFSET, 0.0)])
def test_fit_recovers_known_chain(gain_error, offset, bend):
    chain = sense.Transfer(gain_error, offset, bend)
    fitted = sense.fit_transfer(FIT_CURRENTS, chain.vsns(FIT_CURRENTS))
    assert fitted.gain_error == pytest.approx(gain_error, abs=1e-12)
    assert fitted.offset == pytest.approx(offset, abs=1e-12)
    assert fitted.bend == pytest.approx(bend, abs=1e-12)


def test_transfer_at_full_scale_and_midscale():
    chain = sense.Transfer(GAIN_ERROR, OFFSET, BEND)
    assert chain.vsns(20e-3) == pytest.approx(0.5 * (1 + GAIN_ERROR + OFFSET), rel=1e-12)
    assert chain.vsns(10e-3) == pytest.approx(0.5 * (0.5 * (1 + GAIN_ERROR) + OFFSET + 0.25 * BEND), rel=1e-12)
    assert float(sense.sense_error_pct_fs(10e-3, chain.vsns(10e-3))) == pytest.approx(0.2, abs=1e-9)


def test_fit_needs_three_loads():
    with pytest.raises(ValueError, match="three different loads"):
        sense.fit_transfer([2e-3, 20e-3, 20e-3], [0.05, 0.5, 0.5])


def test_fit_refuses_nonfinite_reading():
    with pytest.raises(ValueError, match="not finite"):
        sense.fit_transfer(FIT_CURRENTS, [0.005, 0.05, math.nan, 0.375, 0.5])


def test_bench_figures_from_known_chain():
    results = bench.figures(known_readings(), {"0.2m": 20e-6, "20m": 80e-6}, 27.0)
    assert results["gain_error_pct_fs"] == pytest.approx(100 * GAIN_ERROR, abs=1e-7)
    assert results["offset_pct_fs"] == pytest.approx(100 * OFFSET, abs=1e-7)
    assert results["bend_pct_fs"] == pytest.approx(100 * BEND, abs=1e-7)
    assert results["model_err_10ma_pct_fs"] == pytest.approx(0.2, abs=1e-7)
    assert results["transistor_err_10ma_pct_fs"] == pytest.approx(0.4, abs=1e-7)
    assert results["agree_10ma_pct_fs"] == pytest.approx(0.2, abs=1e-7)
    assert results["dr_db"] == pytest.approx(20 * math.log10(0.5 / 80e-6), abs=1e-9)
    assert results["vsns_tc_ppm_per_k"] == pytest.approx((0.51 - 0.5025) / 0.506 / 125 * 1e6, rel=1e-6)



def test_agreement_figures_are_those_of_the_full_run():
    full = bench.figures(known_readings(), {"0.2m": 20e-6, "20m": 80e-6}, 27.0)
    agreement = bench.agreement_figures(known_readings(), 27.0)
    assert set(agreement) < set(full)
    for name, value in agreement.items():
        assert value == pytest.approx(full[name], abs=1e-12)


def test_agreement_deck_takes_one_temperature_and_no_noise():
    full = bench.control_block(85.0)
    agreement = bench.control_block(85.0, agreement_only=True)
    assert agreement.count("option temp = 85") == 2
    assert "option temp = 27" not in agreement and "option temp = -40" not in agreement
    assert "noise v(vsns)" not in agreement
    assert full.count("noise v(vsns)") == 2


def test_unknown_argument_fails():
    assert bench.main(["--noise-only"]) == 2

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_trim_takes_out_gain_and_offset():
    chain = sense.Transfer(GAIN_ERROR, OFFSET, 0.0)
    gain, offset = sense.trim_at(chain)
    assert gain == pytest.approx(25 * (1 + GAIN_ERROR), rel=1e-12)
    assert offset == pytest.approx(0.5 * OFFSET, abs=1e-12)
    errors = sense.trimmed_errors_pct_fs(chain, np.linspace(0.2e-3, 20e-3, 11), gain, offset)
    assert np.max(np.abs(errors)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bend", [0.01, -0.01])
def test_trim_leaves_bend_at_midscale(bend):
    chain = sense.Transfer(0.0, 0.0, bend)
    gain, offset = sense.trim_at(chain)
    error = float(sense.trimmed_errors_pct_fs(chain, [10e-3], gain, offset)[0])
    assert error == pytest.approx(100 * 0.2 * bend / (1 - 0.1 * bend), rel=1e-9)


def test_trim_at_27c_against_gain_drift():
    drift = 0.5e-3
    model = sense.TemperatureModel((0.0, drift, -27 * drift), (0.0, 0.0, 0.0), (0.0, 0.0, 0.0))
    gain, offset = sense.trim_at(model.at(27))
    hot = sense.trimmed_errors_pct_fs(model.at(85), [20e-3], gain, offset)[0]
    cold = sense.trimmed_errors_pct_fs(model.at(-40), [20e-3], gain, offset)[0]
    assert hot == pytest.approx(100 * 58 * drift, rel=1e-9)
    assert cold == pytest.approx(-100 * 67 * drift, rel=1e-9)
    worst = sense.temperature_error_pct_fs(model, [2e-3, 20e-3], [-40, 27, 85])
    assert worst == pytest.approx(100 * 67 * drift, rel=1e-9)


def test_temperature_fit_through_three_points():
    transfers = {t: sense.Transfer(1e-4 * t + 2e-6 * t * t, 0.001 - 1e-5 * t, -0.02)
                 for t in (-40.0, 27.0, 85.0)}
    model = sense.fit_temperature(transfers)
    at_60 = model.at(60.0)
    assert at_60.gain_error == pytest.approx(6e-3 + 2e-6 * 3600, abs=1e-12)
    assert at_60.offset == pytest.approx(0.001 - 6e-4, abs=1e-12)
    assert at_60.bend == pytest.approx(-0.02, abs=1e-12)


def test_temperature_fit_needs_three_temperatures():
    with pytest.raises(ValueError, match="three temperatures"):
        sense.fit_temperature({27.0: sense.Transfer(0, 0, 0), 85.0: sense.Transfer(0, 0, 0)})


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_white_noise_integration():
    frequency = np.logspace(2, 6, 81)
    density = np.full_like(frequency, 10e-9)
    assert sense.integrated_noise(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e6 - 100), rel=1e-9)


def test_flicker_noise_integration():
    frequency = np.logspace(2, 6, 81)
    density = 1e-6 / np.sqrt(frequency)
    assert sense.integrated_noise(frequency, density) == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-9)


def test_noise_integration_refuses_bad_spectrum():
    with pytest.raises(ValueError, match="rising"):
        sense.integrated_noise([1e3, 1e2], [1e-8, 1e-8])
    with pytest.raises(ValueError, match="not finite"):
        sense.integrated_noise([1e2, 1e3], [1e-8, math.nan])


def test_bench_spectrum_file_point_count(tmp_path):
    spectrum = tmp_path / "noise_spectrum_20m.txt"
    spectrum.write_text("".join(f" {f:.8e}  1.0e-08 \n" for f in np.logspace(2, 6, bench.NOISE_POINTS)))
    frequency, density = bench.parse_spectrum(spectrum)
    assert sense.integrated_noise(frequency, density) == pytest.approx(1e-8 * math.sqrt(1e6 - 100), rel=1e-9)
    spectrum.write_text("".join(f" {f:.8e}  1.0e-08 \n" for f in np.logspace(2, 6, 41)))
    with pytest.raises(ValueError, match="41 spectrum points"):
        bench.parse_spectrum(spectrum)


# ------------------------------------------------------------------------------
# Worst of unequal values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("noise", [[20e-6, 80e-6], [80e-6, 20e-6]])
def test_dynamic_range_takes_the_noisier_load(noise):
    assert sense.dynamic_range_db(noise) == pytest.approx(20 * math.log10(0.5 / 80e-6), rel=1e-12)


@pytest.mark.parametrize("errors", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_worst_magnitude_in_any_order(errors):
    assert sense.worst_magnitude(errors) == pytest.approx(0.3)


# ------------------------------------------------------------------------------
# Simulation results
# ------------------------------------------------------------------------------

def test_reads_every_known_reading():
    readings = known_readings()
    assert len(readings) == 18
    assert readings[bench.reading_key(27.0, 20e-3)] == pytest.approx(0.5 * (1 + GAIN_ERROR + OFFSET))


@pytest.mark.parametrize("name, message", [
    ("model_output_missing_10ma.txt", "no reading at 10mA and 85 C"),
    ("model_output_nonfinite.txt", "not finite"),
    ("model_output_short.txt", "garbled reading"),
    ("model_output_garbled.txt", "garbled value '0.05O1'"),
])
def test_bad_readings_fail(name, message):
    with pytest.raises(ValueError, match=message):
        bench.parse_readings(case_text(name), [-40.0, 27.0, 85.0])


def test_implausible_operating_point_fails():
    text = case_text("model_output_known.txt").replace("1.8001 0.02\n", "0.9 0.02\n", 1)
    with pytest.raises(ValueError, match="implausible operating point"):
        bench.parse_readings(text, [-40.0, 27.0, 85.0])


def test_poly_resistors_by_path():
    cells = bench.headroom.read_subckts(case_text("model_cells.spice"))
    resistors, dummies = bench.poly_resistors(cells, top="chip")
    assert resistors == ["xdut.xa", "xdut.xb.x7.x0"]
    assert dummies == ["xdut.xb.x9.x0"]


def test_resistor_noise_all_present():
    totals = bench.parse_totals(CASES / "model_totals_known.txt")
    assert bench.check_resistor_noise(totals, ["xdut.xa", "xdut.xb.x7.x0"]) == []
    assert bench.unread_devices(totals) == ["m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5"]


@pytest.mark.parametrize("name, problem", [
    ("missing", "onoise_total_r.xdut.xb.x7.x0.rhead is missing"),
    ("zero", "onoise_total_r.xdut.xb.x7.x0.rbody is 0.0"),
    ("negative", "onoise_total_r.xdut.xa.rhead is -4.5e-08"),
    ("nan", "onoise_total_r.xdut.xa.rbody is nan"),
    ("total_nan", "onoise_total is nan"),
])
def test_resistor_noise_problems(name, problem):
    totals = bench.parse_totals(CASES / f"model_totals_{name}.txt")
    assert bench.check_resistor_noise(totals, ["xdut.xa", "xdut.xb.x7.x0"]) == [problem]


def test_garbled_noise_total_fails():
    with pytest.raises(ValueError, match="garbled noise total"):
        bench.parse_totals(CASES / "model_totals_garbled.txt")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run_bench(tmp_path, ngspice_folder):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    environment = dict(os.environ,
                       PATH=f"{CASES / ngspice_folder}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / "model_stub_cells.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def test_failed_simulation_exits_nonzero(tmp_path):
    done = run_bench(tmp_path, "model_ngspice_fails")
    assert done.returncode == 1
    assert "ngspice failed, see model.log" in done.stderr
    assert "agree_10ma_pct_fs" not in done.stdout


def test_garbled_simulation_exits_nonzero(tmp_path):
    done = run_bench(tmp_path, "model_ngspice_garbled")
    assert done.returncode == 1
    assert "garbled reading" in done.stderr
    assert "agree_10ma_pct_fs" not in done.stdout


# ------------------------------------------------------------------------------
# Profiles
# ------------------------------------------------------------------------------

def test_profile_parameters_from_run_log():
    transfer, noise = profiles.model_from(profiles.read_figures(CASES / "model_run_log.txt"))
    assert transfer == sense.Transfer(GAIN_ERROR, OFFSET, BEND)
    assert noise.rms(0.2e-3) == pytest.approx(20e-6)
    assert noise.rms(20e-3) == pytest.approx(80e-6)
    assert noise.rms(10.1e-3) == pytest.approx(50e-6)


@pytest.mark.parametrize("name, message", [
    ("model_run_log_no_bend.txt", "no bend_pct_fs"), ("model_run_log_garbled.txt", "garbled reading")])
def test_profile_parameters_missing_or_garbled(name, message):
    with pytest.raises(ValueError, match=message):
        profiles.read_figures(CASES / name)


@pytest.mark.parametrize("name, make", profiles.PROFILES)
def test_profiles_stay_in_range(name, make):
    current = make(np.random.default_rng(1))
    assert current.size == profiles.POINTS
    assert current.min() >= profiles.LOW_A - 1e-12 and current.max() <= profiles.HIGH_A + 1e-12
    assert current.max() - current.min() > 0.9 * (profiles.HIGH_A - profiles.LOW_A)


def test_noiseless_profile_error_after_trim():
    chain = sense.Transfer(GAIN_ERROR, OFFSET, 0.0)
    gain, offset = sense.trim_at(chain)
    result = profiles.run_profile(profiles.ramps, chain, None, gain, offset, np.random.default_rng(1))
    assert result["worst"] == pytest.approx(0, abs=1e-9)
    bent = sense.Transfer(0.0, 0.0, 0.01)
    gain, offset = sense.trim_at(bent)
    result = profiles.run_profile(profiles.ramps, bent, None, gain, offset, np.random.default_rng(1))
    assert result["worst"] == pytest.approx(100 * 0.01 * 0.45 ** 2 / (1 - 0.001), rel=1e-3)
    assert result["mean"] > 0
