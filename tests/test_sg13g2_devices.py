import pytest

from dacprims import DeviceError, kits
from dacprims.devices import Batch, Request, check_sizes


@pytest.mark.parametrize("width", [0.255, 0.2999])
def test_narrow_finger_off_step_refused(width):
    with pytest.raises(DeviceError, match="multiple of 10 nm"):
        check_sizes(kits.load("sg13g2"), Request.make("sg13g2", "nmos", w=width, l=1.0))


@pytest.mark.parametrize("width", [0.3, 0.305, 0.31])
def test_finger_at_or_above_step_limit_accepted(width):
    check_sizes(kits.load("sg13g2"), Request.make("sg13g2", "nmos", w=width, l=1.0))


def test_finger_on_step_below_minimum_refused():
    with pytest.raises(DeviceError, match="w is below"):
        check_sizes(kits.load("sg13g2"), Request.make("sg13g2", "nmos", w=0.26, l=1.0))


def test_below_minimum_length_refused():
    with pytest.raises(DeviceError, match="l is below"):
        check_sizes(kits.load("sg13g2"), Request.make("sg13g2", "nmos", w=1.0, l=0.44))


def test_pcell_refuses_unknown_parameter():
    batch = Batch("sg13g2")
    batch.ask("nmos", w=2.0, l=1.0, bogus=1)
    with pytest.raises(DeviceError, match="refused .*bogus"):
        batch.generate()


# the kit's PCell library writes fixed-name files to the temporary folder while it loads,
# so concurrent generators (the fault builds of signoff) broke each other's libraries
def test_each_generator_run_has_its_own_temporary_folder(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from dacprims import devices as module
    seen = {}

    def fake(command, **options):
        seen.update(options)
        return SimpleNamespace(stdout="", stderr="", returncode=0)

    monkeypatch.setattr(module.subprocess, "run", fake)
    batch = module.Batch("sg13g2")
    request = batch.ask("nmos", w=1.0, l=1.0)
    batch._run_klayout(kits.load("sg13g2"), [request], tmp_path)
    assert seen["env"]["TMPDIR"] == str(tmp_path)
