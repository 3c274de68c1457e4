"""The generated test cases equal what their script writes now"""

import numpy as np

from case_files import CASES
from cases import make_cases


def same_case(committed, written):
    """Byte for byte, except a binary raw file's values: a float written from sin or exp may
    differ in its last bit between machines whose processors take different vector routines, so
    those agree to 1e-12 of each value. A raw file cut short or garbled is compared byte for byte."""
    if committed == written:
        return True
    marker = b"Binary:\n"
    if marker not in committed or marker not in written:
        return False
    head_c, data_c = committed.split(marker, 1)
    head_w, data_w = written.split(marker, 1)
    if head_c != head_w or len(data_c) != len(data_w) or len(data_c) % 8:
        return False
    values_c, values_w = np.frombuffer(data_c, "<f8"), np.frombuffer(data_w, "<f8")
    return bool(np.allclose(values_c, values_w, rtol=1e-12, atol=0.0))


def test_generated_cases_are_current(tmp_path):
    make_cases.main(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    assert len(written) > 50
    for path in written:
        committed = CASES / path
        assert committed.is_file(), f"{path}: written by make_cases.py, not committed"
        assert same_case(committed.read_bytes(), (tmp_path / path).read_bytes()), f"{path}: stale"


def test_readme_names_every_case_folder():
    readme = (CASES / "README.md").read_text()
    for folder in sorted(path.name for path in CASES.iterdir() if path.is_dir() and path.name != "__pycache__"):
        assert f"`{folder}/" in readme, folder


def test_same_case_takes_a_last_bit_only_in_raw_values():
    head = b"Title: t\nNo. Points: 1\nBinary:\n"
    value = np.array([0.1, 2.0]).tobytes()
    nudged = np.array([np.nextafter(0.1, 1.0), 2.0]).tobytes()
    assert same_case(head + value, head + nudged)
    assert not same_case(head + value, head + np.array([0.1001, 2.0]).tobytes())
    assert not same_case(b"text 0.1\n", b"text 0.10000000000000002\n")
    assert not same_case(head + value, head + nudged[:-1])
