import pytest

from crivet import devices


def test_nmos_is_drawn(tmp_path):
    layout, cell = devices.read(devices.Device("sg13_hv_nmos", 1.0, 0.45, 2), tmp_path)
    activ = layout.find_layer(1, 0)
    box = cell.bbox_per_layer(activ)
    assert box.height() == 1000
    assert layout.find_layer(44, 0) is not None


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="nokit"):
        devices.generate(devices.Device("sg13_hv_nmos", 1.0, 0.45, 1), tmp_path, kit="nokit")


def test_unknown_device_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="unknown device 'sg13_lv_nfet'"):
        devices.generate(devices.Device("sg13_lv_nfet", 1.0, 0.45, 1), tmp_path)


@pytest.mark.parametrize("w, l", [(0.295, 0.45), (1.0, 0.445), (10.005, 0.45)])
def test_size_past_model_range_fails(tmp_path, w, l):
    with pytest.raises(devices.DeviceError, match="outside the model's range"):
        devices.generate(devices.Device("sg13_hv_nmos", w, l, 1), tmp_path)


def test_magic_error_is_raised(tmp_path):
    with pytest.raises(devices.DeviceError, match="Magic failed on broken"):
        devices.run_magic("sg13g2::sg13_hv_nokit_draw {}\ngds write device.gds\nquit -noprompt\n", tmp_path, "broken")
