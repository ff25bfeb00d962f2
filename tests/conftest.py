from pathlib import Path

import pytest
import yaml

SIZES = Path(__file__).resolve().parents[1] / "build" / "sizes.yaml"


@pytest.fixture(scope="module")
def sizes():
    if not SIZES.exists():
        pytest.fail("build/sizes.yaml is missing; run make")
    return yaml.safe_load(SIZES.read_text())
