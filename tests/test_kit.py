import pytest

from pyrite_sizer import kit


def test_kit_name_passes():
    assert kit.check_name("ihp-sg13g2") == "ihp-sg13g2"


def test_other_kit_name_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.check_name("nokit")


def test_device_names():
    assert kit.DEVICES == {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def test_paths_follow_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ngspice = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert kit.models() == ngspice / "models"
    assert kit.spiceinit() == ngspice / ".spiceinit"
    assert kit.corner_lib() == ngspice / "models" / "cornerMOSlv.lib"


def test_pdk_root_default(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert str(kit.pdk_root()) == "/opt/pdk"


def test_installed_kit_is_complete():
    assert kit.check_files().name == "ihp-sg13g2"


def test_missing_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit folder .*ihp-sg13g2 not found"):
        kit.check_files()


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ngspice = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    (ngspice / "osdi").mkdir()
    (ngspice / ".spiceinit").write_text("* spiceinit\n")
    (ngspice / "osdi" / "psp103.osdi").write_bytes(b"")
    with pytest.raises(kit.KitError, match="lacks .*cornerMOSlv.lib"):
        kit.check_files()
