from pathlib import Path

from hyaline_loop.blocks import record


def test_record_holds_against_the_extracted_ota():
    extracted = Path("build/extracted/ota.spice")
    assert extracted.is_file(), "no extracted ota; run make extract"
    written = record.read("sizes/ota.record.toml")["iq_ua"]
    measured = record.currents("sizes/ota.toml", extracted, "benches/iq.sp", "signoff/ctdsm.limits.toml")
    distance, corner = record.disagreement(written, measured)
    assert distance <= 0.05, f"{corner}: {measured[corner]:.3f} uA extracted against {written[corner]:.3f} uA"
