"""The generated test cases equal what their script writes now"""

from case_files import CASES
from cases import make_cases


def test_generated_cases_are_current(tmp_path):
    make_cases.main(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    assert len(written) > 50
    for path in written:
        committed = CASES / path
        assert committed.is_file(), f"{path}: written by make_cases.py, not committed"
        assert committed.read_bytes() == (tmp_path / path).read_bytes(), f"{path}: stale"


def test_readme_names_every_case_folder():
    readme = (CASES / "README.md").read_text()
    for folder in sorted(path.name for path in CASES.iterdir() if path.is_dir() and path.name != "__pycache__"):
        assert f"`{folder}/" in readme, folder
