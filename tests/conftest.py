import os

import pytest


@pytest.fixture
def stand_in_tool(monkeypatch, tmp_path):
    """Puts a shell script of the given name and body first on PATH."""
    def install(name, body):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / name
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install
