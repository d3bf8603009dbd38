import json
import math
import os
import shutil

import pytest

from kuras import model, noise

CASES = os.path.join(os.path.dirname(__file__), "cases")
CONTRIBUTIONS = os.path.join(CASES, "noise_contrib.txt")


def grouped():
    total, entries = noise.read_contributions(CONTRIBUTIONS)
    return total, noise.group(total, entries)


def test_bus_bits_add_in_power():
    total, (rows, blocks) = grouped()
    assert total == pytest.approx(5e-12)
    devices = {(block, device): value for block, device, value, _ in rows}
    assert devices[("ota_ctrl", "xm5")] == pytest.approx(3e-12, rel=1e-6)
    assert blocks["ota_we"] == pytest.approx(3e-12, rel=1e-6)
    assert devices[("bench", "cell Rct")] == pytest.approx(2.6457513e-12, rel=1e-6)


def test_parts_are_not_devices():
    _, (rows, _) = grouped()
    names = [device for _, device, _, _ in rows]
    assert sorted(names) == sorted(["xmp1", "xm5", "xr0", "cell Rct"])
    flicker = {device: value for _, device, _, value in rows}
    assert flicker["xmp1"] == pytest.approx(2e-12)
    assert flicker["xm5"] == 0.0


def test_largest_first_in_both_orders():
    for first, second in ((4e-12, 3e-12), (3e-12, 4e-12)):
        entries = {"n.xdut.xcore.xwe.xmp1.nsg13_hv_pmos": first,
                   "n.xdut.xcore.xctrl.xm5.nsg13_hv_nmos": second}
        rows, _ = noise.group(5e-12, entries)
        assert rows[0][2] == max(first, second)
        assert rows[1][2] == min(first, second)


def test_total_must_match(tmp_path):
    text = open(CONTRIBUTIONS).read().replace("inoise_total = 5.0e-12", "inoise_total = 10.0e-12")
    path = tmp_path / "noise_contrib.txt"
    path.write_text(text)
    total, entries = noise.read_contributions(str(path))
    with pytest.raises(noise.NoiseError):
        noise.group(total, entries)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_contributions(str(tmp_path / "none.txt"))
    path = tmp_path / "garbled.txt"
    path.write_text("inoise_total = 5e-12\ninoise_total_rct = five\n")
    with pytest.raises(noise.NoiseError):
        noise.read_contributions(str(path))
    path.write_text("inoise_total_rct = 1e-12\n")
    with pytest.raises(noise.NoiseError):
        noise.read_contributions(str(path))


def test_record_reads_every_corner(tmp_path):
    for corner in ("tt", "fast"):
        run = tmp_path / "spec" / "noise" / corner
        run.mkdir(parents=True)
        shutil.copy(CONTRIBUTIONS, run / noise.CONTRIBUTIONS)
    lines = noise.record(str(tmp_path), "a test").splitlines()
    assert "a test" in lines[0]
    assert "fast,total,,5.000," in lines
    assert "tt,ota_ctrl,xm5,3.000,0.000" in lines
    with pytest.raises(noise.NoiseError):
        noise.record(str(tmp_path / "empty"), "a test")


def test_model_split_known_answer(tmp_path):
    data = json.load(open(os.path.join(CASES, "model_parameters.json")))
    count = len(data["frequency"])
    data["ctrl_noise_psd"] = [(200e-9) ** 2] * count
    data["ranges"]["1"]["we_noise_psd"] = [(100e-9) ** 2] * count
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    split = noise.model_split(model.load(str(path)))

    # white voltage noise v across 1 nF to 1 kHz gives about 2 pi 1 nF v sqrt(1 kHz^3 / 3)
    assert split["ota_we"] == pytest.approx(11.5e-12, rel=0.05)
    assert split["ota_ctrl"] == pytest.approx(22.9e-12, rel=0.05)

    # each part is integrated on its own as a power law between grid points, so the parts add up
    # to the total only roughly where a flat and a rising spectrum meet
    parts = [value for name, value in split.items() if name != "total"]
    assert math.sqrt(sum(value ** 2 for value in parts)) == pytest.approx(split["total"], rel=0.1)
