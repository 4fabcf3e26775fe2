import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import figures  # noqa: E402
from measure.data import MeasureError, trapezoid  # noqa: E402
from measure.noise import HELD, LANES, LINES, noise_bench, row_noise_bench  # noqa: E402

FREQUENCY = np.logspace(1, 9, 161)
META = {"rf": 31000, "cs_cf": 6.0, "rest_cf": 0.2, "adc_c": 0.5e-12, "interval": 2e-6, "cs_used": 6.0, "rest_used": 0.2}


def _table(path, name, values, complex_values=False):
    with open(path, "w") as handle:
        names = list(values)
        header = [name]
        for vector in names:
            header += [vector, vector] if complex_values else [vector]
        handle.write(" " + " ".join(header) + "\n")
        scale = FREQUENCY[:1] if complex_values else FREQUENCY
        for k in range(scale.size):
            row = [scale[k]]
            for vector in names:
                value = values[vector] if complex_values else values[vector][k]
                row += [complex(value).real, complex(value).imag] if complex_values else [value]
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def _white(path, density):
    _table(path, "frequency", {"onoise_spectrum": np.full(FREQUENCY.size, density)})


def _meta_lines(meta):
    return meta if meta is not None else [f"{name} = {value}" for name, value in META.items()]


def _hold_lines(holds=None):
    lines = []
    for held, lines_held in HELD.items():
        for lane in LANES:
            for line in LINES:
                value = 1.0 if line in lines_held else 1e-18
                if holds and (held, lane, line) in holds:
                    value = holds[(held, lane, line)]
                lines.append(f"hold_{held}_{lane}_{line} = {value}")
    return lines


def _run(folder, gain=6.0, reset=1e-7, amplify=1e-7, pixel=2e-7, clamp=(6.2, 7.2), meta=None):
    """White densities at out from 10 Hz to 1 GHz."""
    _white(folder / "noise_reset.dat", reset)
    _white(folder / "noise_amp.dat", amplify)
    _white(folder / "noise_pixel.dat", pixel)
    _table(folder / "noise_gain.dat", "frequency", {"v(out_amp)": gain, "v(col_amp)": 1.0}, complex_values=True)
    _table(folder / "noise_clamp.dat", "frequency",
           {"v(qsum_rst)": clamp[0], "v(vclamp_rst)": 1.0, "v(out_ni)": clamp[1], "v(vclamp_ni)": 1.0},
           complex_values=True)
    (folder / "noise.meta").write_text("\n".join(_meta_lines(meta)) + "\n")


def _row_run(folder, gain=6.0, live=1e-7, quiet=0.6e-7, vbs=0.8e-7, vclamp=0.9e-7, clamp_density=1e-8,
             meta=None, holds=None):
    """White densities at out, the same in the reset and the amplify run of each configuration."""
    for held, density in (("live", live), ("quiet", quiet), ("vbs", vbs), ("vclamp", vclamp)):
        for run in ("noise_reset", "noise_amp"):
            _white(folder / f"{run}_{held}.dat", density)
    _white(folder / "noise_vclamp.dat", clamp_density)
    _table(folder / "noise_gain.dat", "frequency", {"v(out_amp)": gain, "v(col_amp)": 1.0}, complex_values=True)
    lines = _meta_lines(meta) + (_hold_lines(holds) if holds is not False else [])
    (folder / "row_noise.meta").write_text("\n".join(lines) + "\n")


def _figures(folder, bench=noise_bench):
    return {name: value for name, value, _ in bench(str(folder))}


def _sampled(density):
    weight = figures.sampled_weight(FREQUENCY, 2e-6)
    return float(trapezoid(density ** 2 * weight, FREQUENCY))


@pytest.fixture(autouse=True)
def _warm(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


# read noise

@pytest.mark.parametrize("gain", [6.0, 4.0])
def test_known_answer(tmp_path, gain):
    _run(tmp_path, gain=gain)
    result = _figures(tmp_path)
    ktc = 1.380649e-23 * 300.15 / 0.5e-12
    assert result["hcg_noise_uv"] == pytest.approx(math.sqrt(2 * _sampled(1e-7) + ktc) / gain * 1e6, rel=1e-6)
    assert result["adc_ktc_uv"] == pytest.approx(91.0 / gain, rel=0.01)
    assert result["pixel_noise_uv"] == pytest.approx(math.sqrt(2 * _sampled(2e-7)) * 1e6, rel=1e-6)
    if gain == 6.0:
        # about 1 GHz of 100 nV/rtHz: 3.16 mV a sample at out, 745 uV at col
        assert result["hcg_noise_uv"] == pytest.approx(745.5, rel=0.01)
        assert result["reset_sample_uv"] == pytest.approx(527.0, rel=0.01)
        assert result["amplify_uv"] == pytest.approx(527.0, rel=0.01)
        assert result["clamp_reset_gain"] == pytest.approx(6.2 / 6.0, rel=1e-6)
        assert result["clamp_amplify_gain"] == pytest.approx(1.2, rel=1e-6)


def test_reset_and_amplify_parts_apart(tmp_path):
    for reset, amplify in ((1e-7, 0.5e-7), (0.5e-7, 1e-7)):
        _run(tmp_path, reset=reset, amplify=amplify)
        result = _figures(tmp_path)
        assert result["reset_sample_uv"] / result["amplify_uv"] == pytest.approx(reset / amplify, rel=1e-6)


def test_ktc_follows_the_measured_capacitor(tmp_path):
    _run(tmp_path, reset=1e-12, amplify=1e-12,
         meta=[f"{name} = {1e-12 if name == 'adc_c' else value}" for name, value in META.items()])
    assert _figures(tmp_path)["adc_ktc_uv"] == pytest.approx(64.4 / 6.0, rel=0.01)


def test_clamp_transfers_in_the_wrong_order_fail(tmp_path):
    _run(tmp_path, clamp=(7.2, 6.2))
    with pytest.raises(MeasureError):
        noise_bench(str(tmp_path))


GARBLED_META = [
    ["rf = 31000", "rest_cf = 0.2", "adc_c = 5e-13", "interval = 2e-6"],
    ["rf = 31000", "cs_cf = six", "rest_cf = 0.2", "adc_c = 5e-13", "interval = 2e-6"],
    ["rf = 31000", "cs_cf = nan", "rest_cf = 0.2", "adc_c = 5e-13", "interval = 2e-6"],
    ["rf = 31000", "cs_cf = 6", "rest_cf = -0.2", "adc_c = 5e-13", "interval = 2e-6"],
    ["rf = 31000", "cs_cf = 6", "rest_cf = 0.2", "adc_c = 5e-10", "interval = 2e-6"],
    ["cs_cf = 6", "rest_cf = 0.2", "adc_c = 5e-13", "interval = 2e-6", "rest_used = 0.2"],
    ["cs_cf = 6", "rest_cf = 0.2", "adc_c = 5e-13", "interval = 2e-6", "cs_used = 0", "rest_used = 0.2"],
]


@pytest.mark.parametrize("meta", GARBLED_META)
def test_a_missing_or_garbled_measurement_fails(tmp_path, meta):
    _run(tmp_path, meta=meta)
    with pytest.raises(MeasureError):
        noise_bench(str(tmp_path))


@pytest.mark.parametrize("name", ["noise_reset", "noise_amp", "noise_pixel", "noise_clamp", "noise_gain"])
def test_a_missing_spectrum_fails(tmp_path, name):
    _run(tmp_path)
    os.remove(tmp_path / f"{name}.dat")
    with pytest.raises(MeasureError):
        noise_bench(str(tmp_path))


def test_needs_a_temperature_and_a_plausible_gain(tmp_path, monkeypatch):
    _run(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError):
        noise_bench(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(MeasureError):
        noise_bench(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    _run(tmp_path, gain=60.0)
    with pytest.raises(MeasureError):
        noise_bench(str(tmp_path))


# row noise

@pytest.mark.parametrize("gain", [6.0, 4.0])
def test_row_known_answer(tmp_path, gain):
    _row_run(tmp_path, gain=gain)
    result = _figures(tmp_path, row_noise_bench)
    ktc = 1.380649e-23 * 300.15 / 0.5e-12
    assert result["read_noise_uv"] == pytest.approx(math.sqrt(2 * _sampled(1e-7) + ktc) / gain * 1e6, rel=1e-6)
    assert result["row_noise_uv"] == pytest.approx(math.sqrt(2 * (_sampled(1e-7) - _sampled(0.6e-7))) / gain * 1e6,
                                                   rel=1e-6)
    if gain == 6.0:
        # 80% of the 745 uV read noise is common to the row
        assert result["row_noise_uv"] == pytest.approx(596.2, rel=0.01)
        assert result["row_vbs_uv"] == pytest.approx(447.2, rel=0.01)
        assert result["row_rest_uv"] == pytest.approx(394.4, rel=0.01)
        assert result["row_vclamp_uv"] == pytest.approx(324.9, rel=0.01)
        # 10 nV/rtHz over 1 GHz: 447 uV double sampled, so its 324.9 uV part is a transfer of 0.727
        assert result["clamp_noise_uv"] == pytest.approx(447.2, rel=0.01)
        assert result["clamp_transfer"] == pytest.approx(0.7265, rel=0.01)


def test_row_parts_follow_their_own_runs(tmp_path):
    _row_run(tmp_path, vbs=0.9e-7, vclamp=0.8e-7)
    result = _figures(tmp_path, row_noise_bench)
    assert result["row_vbs_uv"] == pytest.approx(324.9, rel=0.01)
    assert result["row_vclamp_uv"] == pytest.approx(447.2, rel=0.01)


def test_row_live_and_quiet_swapped_fail(tmp_path):
    _row_run(tmp_path, live=0.6e-7, quiet=1e-7, vbs=0.5e-7, vclamp=0.5e-7)
    with pytest.raises(MeasureError):
        row_noise_bench(str(tmp_path))


@pytest.mark.parametrize("held", [{"vbs": 0.5e-7, "vclamp": 0.9e-7}, {"vbs": 0.9e-7, "vclamp": 0.5e-7}])
def test_a_line_larger_than_the_row_fails(tmp_path, held):
    # with quiet at 0.6, a line held at 0.5 removes more than holding every line
    _row_run(tmp_path, **held)
    with pytest.raises(MeasureError):
        row_noise_bench(str(tmp_path))


@pytest.mark.parametrize("holds", [
    {("quiet", "rst", "vcn"): 1e-18},
    {("quiet", "amp", "vclamp"): 1e-18},
    {("vbs", "amp", "vbs"): 1e-18},
    {("vclamp", "rst", "vclamp"): 1e-18},
    {("live", "amp", "vbt"): 1.0},
    {("vbs", "rst", "vclamp"): 1.0},
    {("vclamp", "amp", "vbs"): 1.0},
    {("live", "rst", "vcs"): 0.0},
])
def test_a_hold_that_was_not_applied_fails(tmp_path, holds):
    _row_run(tmp_path, holds=holds)
    with pytest.raises(MeasureError):
        row_noise_bench(str(tmp_path))


def test_the_holds_must_be_reported(tmp_path):
    _row_run(tmp_path, holds=False)
    with pytest.raises(MeasureError):
        row_noise_bench(str(tmp_path))
    _row_run(tmp_path)
    text = (tmp_path / "row_noise.meta").read_text().replace("hold_vclamp_amp_vcp = 1e-18\n", "")
    (tmp_path / "row_noise.meta").write_text(text)
    with pytest.raises(MeasureError):
        row_noise_bench(str(tmp_path))


@pytest.mark.parametrize("meta", GARBLED_META)
def test_row_a_missing_or_garbled_measurement_fails(tmp_path, meta):
    _row_run(tmp_path, meta=meta)
    with pytest.raises(MeasureError):
        row_noise_bench(str(tmp_path))


@pytest.mark.parametrize("name", ["noise_amp_vbs", "noise_reset_quiet", "noise_reset_live", "noise_vclamp",
                                  "noise_gain"])
def test_row_a_missing_spectrum_fails(tmp_path, name):
    _row_run(tmp_path)
    os.remove(tmp_path / f"{name}.dat")
    with pytest.raises(MeasureError):
        row_noise_bench(str(tmp_path))


def test_row_needs_a_temperature(tmp_path, monkeypatch):
    _row_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError):
        row_noise_bench(str(tmp_path))
