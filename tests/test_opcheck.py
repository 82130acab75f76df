# =============================================================================
# test_opcheck.py    operating-point fallback check
# =============================================================================

from pathlib import Path

import opcheck

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_log_passes():
    assert opcheck.main(["opcheck", str(CASES / "run_clean.log")]) == 0


def test_fallback_log_fails():
    assert opcheck.main(["opcheck", str(CASES / "run_fallback.log")]) == 1


def test_log_without_analysis_fails():
    assert opcheck.main(["opcheck", str(CASES / "hits_empty.txt")]) == 1


def test_missing_log_fails(tmp_path):
    try:
        opcheck.main(["opcheck", str(tmp_path / "absent.log")])
    except FileNotFoundError:
        return
    raise AssertionError("a missing log passed")
