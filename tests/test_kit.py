import os
import subprocess
import sys
from pathlib import Path

import pytest

from edrix import kit, netlist
from edrix.cells import cml_buf_1

ROOT = Path(__file__).resolve().parents[1]
KIT_MODULES = kit.kit_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "ihp"


@pytest.fixture
def buffer_netlist(tmp_path):
    folder = tmp_path / "netlist"
    netlist.write(cml_buf_1.cml_buf_1, "edrix/cells/cml_buf_1.py", folder)
    return folder


def start_build(netlist_folder, gds_folder, temp):
    environment = os.environ | {"TMPDIR": str(temp)}
    command = [sys.executable, "-m", "edrix.build", "gds", "--netlist", str(netlist_folder), "--gds", str(gds_folder),
               "cml_buf_1"]
    return subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


def finish(process):
    output, _ = process.communicate(timeout=600)
    return process.returncode, output


def test_two_builds_at_once(buffer_netlist, tmp_path):
    temp = tmp_path / "temp"
    temp.mkdir()
    builds = [start_build(buffer_netlist, tmp_path / f"gds_{index}", temp) for index in (1, 2)]
    results = [finish(process) for process in builds]
    for index, (code, output) in enumerate(results, 1):
        assert code == 0, f"build {index} failed:\n{output}"
        assert (tmp_path / f"gds_{index}" / "cml_buf_1.gds").stat().st_size > 0
    assert list(temp.iterdir()) == []


# A folder under each NAME_pre.py name makes the kit's loader fail wherever it writes into the shared temp folder.
@pytest.fixture
def blocked_temp(tmp_path):
    temp = tmp_path / "temp"
    temp.mkdir()
    modules = sorted(path.stem for path in KIT_MODULES.glob("*_code.py"))
    assert "npn13G2_code" in modules and "rppd_code" in modules
    for module in modules:
        (temp / f"{module}_pre.py").mkdir()
    return temp


def test_shared_temp_folder_unused(buffer_netlist, blocked_temp, tmp_path):
    code, output = finish(start_build(buffer_netlist, tmp_path / "gds", blocked_temp))
    assert code == 0, output
    assert (tmp_path / "gds" / "cml_buf_1.gds").stat().st_size > 0


def test_blocked_folder_fails_without_own_folder(blocked_temp):
    """The same blocker stops a bare import of the kit's library, so the case above tests something."""
    klayout = kit.kit_root() / "libs.tech" / "klayout" / "python"
    script = (f"import sys; sys.path[:0] = [{str(klayout / 'pycell4klayout-api' / 'source' / 'python')!r}, "
              f"{str(klayout)!r}]; import klayout.db; import sg13g2_pycell_lib")
    result = subprocess.run([sys.executable, "-c", script], env=os.environ | {"TMPDIR": str(blocked_temp)},
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert f"Is a directory: '{blocked_temp}" in result.stdout + result.stderr


def test_no_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 kit"):
        kit.kit_root()
