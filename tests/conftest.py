"""Shared test fixtures"""

import pytest


@pytest.fixture
def scratch_block(tmp_path):
    """Writer of a block folder in tmp_path with one cell and one bench whose template is empty.

    rest is the block.toml text that follows the bench's figures, such as more bench keys and the search rows.
    """
    def write(cell, bench, figures, rest):
        # Write the empty template
        (tmp_path / "templates").mkdir()
        (tmp_path / "templates" / f"{bench}.sp.j2").write_text("* empty\n")

        # Write the block file
        names = ", ".join(f'"{figure}"' for figure in figures)
        (tmp_path / "block.toml").write_text(
            f'spec = "signoff/modulator.limits.toml"\ncells = ["{cell}"]\n'
            f'[[bench]]\nname = "{bench}"\ntemplate = "{bench}.sp.j2"\nfigures = [{names}]\n' + rest)
        print(f"scratch block in {tmp_path}: cell {cell}, bench {bench} printing {names}")
        return tmp_path

    return write
