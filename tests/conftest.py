# Shared test fixtures

import pytest

from thaw import models


@pytest.fixture(scope="session")
def specialisers():
    """One specialiser per kit section, made on first use."""
    made = {}

    def get(section: str) -> models.Specialiser:
        if section not in made:
            made[section] = models.Specialiser(section)
        return made[section]
    return get
