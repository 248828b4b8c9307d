import pytest

from crivet import cli, template as templates


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The library's cells and LEF built into a folder of the test session's own."""
    build = tmp_path_factory.mktemp("build")
    template = templates.load()
    for name in cli.LIBRARY:
        cli.build_cell(name, template, build)
    return build, cli.write_lef(cli.LIBRARY, template, build)
