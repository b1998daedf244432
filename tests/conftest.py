import pytest

from tauquench import kits
from tauquench.layout import build


@pytest.fixture(scope="module")
def kit_name():
    return "sky130"


@pytest.fixture(scope="module")
def kit(kit_name):
    return kits.load(kit_name, pdk_root="unused", check_paths=False)


@pytest.fixture(scope="module")
def table(kit):
    return kit.layout()


@pytest.fixture(scope="module")
def rules(table):
    return build.internal(table)
