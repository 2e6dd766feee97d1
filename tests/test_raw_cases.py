# ------------------------------------------------------------------------------
# test_raw_cases.py  committed raw cases against their generator
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

from measure import rawfile

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
GENERATOR = "tests/cases/make_raw_cases.py"
NAMES = ["channel_flag.raw", "early_gain_75.raw"]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    subprocess.run([sys.executable, GENERATOR, str(folder)], cwd=ROOT, check=True)
    return folder


@pytest.mark.parametrize("name", NAMES)
def test_committed_case_is_the_generated_one(generated, name):
    assert (generated / name).read_bytes() == (CASES / name).read_bytes()


@pytest.mark.parametrize("name", NAMES)
def test_title_names_the_generator(name):
    title = (CASES / name).read_text().split("\n")[0]
    assert title.startswith("Title: synthetic ")
    assert title.endswith(f"written by {GENERATOR}")
    assert "time" in rawfile.read(CASES / name)
