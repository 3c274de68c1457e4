"""Where the tests' input files are: tests/cases/"""

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def case(path):
    """A case file or folder by its path below tests/cases/; it must be there."""
    found = CASES / path
    if not found.exists():
        raise FileNotFoundError(f"{found}: no such test case; python3 tests/cases/make_cases.py writes the generated ones")
    return found


def text(path):
    return case(path).read_text()
