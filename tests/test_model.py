"""Cases for the deck that the agree benches write for the transistor converter."""

import pytest

from meas import model


def test_cosim_image_is_copied_under_a_lowercase_name(tmp_path):
    # ngspice lowercases the deck's strings, so the image must not be named by a path with capitals
    source = tmp_path / "Checkout" / "build" / "logic" / "sar_logic10.vvp"
    source.parent.mkdir(parents=True)
    source.write_bytes(b"image")
    run = tmp_path / "run"
    run.mkdir()
    lines = ["title", f'.model sar_logic10_rtl d_cosim(simulation="ivlng" sim_args=["{source}"])', ".end"]

    localised = model.local_images(lines, str(run))

    assert localised[1] == '.model sar_logic10_rtl d_cosim(simulation="ivlng" sim_args=["./sar_logic10.vvp"])'
    assert localised[0] == "title" and localised[2] == ".end"
    assert (run / "sar_logic10.vvp").read_bytes() == b"image"


def test_missing_cosim_image_stops_the_bench(tmp_path):
    lines = [f'.model sar_logic_rtl d_cosim(simulation="ivlng" sim_args=["{tmp_path}/none.vvp"])']
    with pytest.raises(model.ModelError, match="does not exist"):
        model.local_images(lines, str(tmp_path))
