# ============================================================================
# test_noise_records.py    known answers for the noise record script
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_records  # noqa: E402
from measure import MeasureError  # noqa: E402


def figures(enc, onoise_uv):
    values = {"onoise_uv": onoise_uv, "enc_e": enc}
    values.update({name: enc / 3 for name in noise_records.ENC_GROUPS})
    return values


# ----------------------------------------------------------------------------
# ENC against detector capacitance
# ----------------------------------------------------------------------------

def test_peak_comes_back_from_noise_and_enc():
    # 651.875 uV over 164.646 e- is 24.71 mV per fC
    row = noise_records.enc_row(1, figures(164.646, 651.875))
    assert row["peak_mv_fc"] == pytest.approx(24.7117, rel=1e-4)


def test_enc_row_refuses_a_missing_group():
    values = figures(164.6, 651.9)
    del values["enc_detector_e"]
    with pytest.raises(MeasureError):
        noise_records.enc_row(1, values)


@pytest.mark.parametrize("reference", [164.0, 166.0])
def test_reference_must_agree_from_either_side(reference):
    rows = [noise_records.enc_row(cdet, figures(enc, 600.0)) for cdet, enc in ((0.5, 140.0), (1, 165.0))]
    assert noise_records.check_reference(rows, 165.1) == 165.0
    with pytest.raises(MeasureError):
        noise_records.check_reference(rows, reference)


def test_reference_needs_its_own_capacitance():
    rows = [noise_records.enc_row(2, figures(220.0, 600.0))]
    with pytest.raises(MeasureError):
        noise_records.check_reference(rows, 220.0)


# ----------------------------------------------------------------------------
# Formatting and failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log_value, text", [(-127.45, "3.5e-128 Hz"), (2.0, "1.0e+2 Hz"),
                                             (2.999, "1.0e+3 Hz"), (-0.5, "3.2e-1 Hz")])
def test_scientific_from_a_log(log_value, text):
    assert noise_records.scientific(log_value, "Hz") == text


def test_failed_simulation_writes_a_failed_record(tmp_path, monkeypatch):
    document = tmp_path / "noise_hits.md"
    monkeypatch.setattr(noise_records, "SIGNOFF", "false")
    monkeypatch.setitem(noise_records.RECORDS, "noise-hits",
                        (noise_records.record_hits, str(tmp_path / "runs"), str(document), "noise hits"))
    assert noise_records.main(["noise-hits"]) == 1
    assert "failed" in document.read_text()
    assert "Hz" not in document.read_text()
