import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a shell script named ngspice first on PATH."""
    def install(script):
        folder = tmp_path / "bin"
        folder.mkdir()
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install
