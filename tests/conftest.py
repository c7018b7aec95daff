import os

import pytest

from vukka import library, verify


@pytest.fixture(scope="session")
def verified():
    """Every cell drawn from source and verified once (Magic full DRC and KLayout in
    context, netgen LVS), in parallel."""
    results, secs = verify.verify(library.names(), jobs=os.cpu_count() or 2)
    return {r["cell"]: r for r in results}
