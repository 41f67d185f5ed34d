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
