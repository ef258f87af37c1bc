import pytest

from aalbiasprims.cells import CELLS
from aalbiasprims.tile import TILES
from aalbiasprims.views import write_views


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    """Views of every cell and of the tile, written once for the session."""
    folder = tmp_path_factory.mktemp("build")
    for cell in (*CELLS.values(), *TILES.values()):
        write_views(cell, folder)
    return folder
