import stat

import pytest

from arnbg import ngspice


def stub(folder, body):
    """A stand-in ngspice on PATH: a shell script with the given body."""
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(folder)


def fake_kit(root, names):
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in names:
        (osdi / name).write_text("")
    return str(root)


def test_run_returns_stdout_and_keeps_deck_and_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stub(tmp_path / "bin", 'echo "ran $2"; echo note >&2'))
    out = ngspice.run(tmp_path / "run", "deck", "* a deck\n", init=False)

    assert out == "ran deck.sp\n"
    assert (tmp_path / "run" / "deck.sp").read_text() == "* a deck\n"
    assert (tmp_path / "run" / "deck.log").read_text() == "ran deck.sp\nnote\n"
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_run_fails_on_a_non_zero_exit_and_keeps_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stub(tmp_path / "bin", "echo 'Error: no such model'; exit 1"))
    with pytest.raises(ngspice.NgspiceError, match=r"exit 1.*deck\.log"):
        ngspice.run(tmp_path / "run", "deck", "* a deck\n", init=False)

    assert "no such model" in (tmp_path / "run" / "deck.log").read_text()


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run(tmp_path / "run", "deck", "* a deck\n", init=False)


def test_spiceinit_loads_every_osdi_model_on_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", fake_kit(tmp_path, ["r3_cmc.osdi", "psp103.osdi", "readme.txt"]))
    lines = ngspice.spiceinit().splitlines()

    osdi = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    assert lines == ["set num_threads=1", "set ng_nomodcheck",
                     f"osdi {osdi / 'psp103.osdi'}", f"osdi {osdi / 'r3_cmc.osdi'}"]


def test_run_with_init_writes_the_init_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", fake_kit(tmp_path / "kit", ["psp103.osdi"]))
    monkeypatch.setenv("PATH", stub(tmp_path / "bin", "/bin/cat .spiceinit"))
    out = ngspice.run(tmp_path / "run", "deck", "* a deck\n")

    assert out == ngspice.spiceinit()


def test_spiceinit_fails_without_osdi_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", fake_kit(tmp_path, []))
    with pytest.raises(ngspice.NgspiceError, match="no OSDI models"):
        ngspice.spiceinit()


def test_kit_folder_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT is not set"):
        ngspice.kit_folder()
