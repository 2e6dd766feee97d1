# ------------------------------------------------------------------------------
# test_raw_cases.py  synthetic raw cases from their generator
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

from measure import rawfile

ROOT = pathlib.Path(__file__).parent.parent
GENERATOR = "tests/cases/make_raw_cases.py"
NAMES = ["channel_flag.raw", "early_gain_75.raw"]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    subprocess.run([sys.executable, GENERATOR, str(folder)], cwd=ROOT, check=True)
    return folder


@pytest.mark.parametrize("name", NAMES)
def test_generator_writes_a_readable_case(generated, name):
    title = (generated / name).read_text().split("\n")[0]
    assert title.startswith("Title: synthetic ")
    assert title.endswith(f"written by {GENERATOR}")
    assert len(rawfile.read(generated / name)["time"]) > 10


def test_generator_is_repeatable(generated, tmp_path):
    subprocess.run([sys.executable, GENERATOR, str(tmp_path)], cwd=ROOT, check=True)
    for name in NAMES:
        assert (tmp_path / name).read_bytes() == (generated / name).read_bytes()
