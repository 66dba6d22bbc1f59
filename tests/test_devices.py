import os
import subprocess
import sys

import klayout.db as db
import pytest
from laygo2.object.database import Design

from gaunt import devices, gds, tech
from gaunt.devices import DeviceError

# The template origin is snapped down to the 10 nm placement grid, so the template may be up to
# 10 nm larger than the PCell on each axis, never smaller.
SNAP_TOLERANCE = 10  # database units (nm)


@pytest.mark.parametrize("emitters", [1, 2])
def test_npn13g2_template_size_matches_pcell(emitters, tmp_path):
    template = devices.template("npn13G2")
    width, height = (int(value) for value in template.size({"Nx": emitters}))

    design = Design(name="single_npn", libname="gaunt_test")
    design.place(template.generate(name="Q0", params={"Nx": emitters}), tech.placement_grid(), [0, 0])
    path = gds.write(design, tmp_path / "single_npn.gds")

    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(tech.DBU)
    bbox = layout.top_cell().bbox()
    assert not bbox.empty()
    assert 0 <= width - bbox.width() <= SNAP_TOLERANCE
    assert 0 <= height - bbox.height() <= SNAP_TOLERANCE
    assert bbox.inside(db.Box(0, 0, width, height))


@pytest.mark.parametrize("emitters", [0, 11])
def test_npn13g2_rejects_emitter_count_out_of_range(emitters):
    with pytest.raises(DeviceError, match=f"Nx = {emitters} is outside the kit's range 1 to 10"):
        devices.template("npn13G2").generate(name="Q0", params={"Nx": emitters})


def test_device_array_is_refused(tmp_path):
    design = Design(name="array", libname="gaunt")
    design.append(devices.template("npn13G2").generate(name="Q0", shape=[2, 1], pitch=[6700, 0], params={"Nx": 1}))

    with pytest.raises(ValueError, match="arrays of devices"):
        gds.write(design, tmp_path / "array.gds")
    assert not (tmp_path / "array.gds").exists()


def test_library_import_leaves_the_shared_temp_folder_alone(tmp_path):
    # Another build's copy of a kit module, half way through its import
    other = tmp_path / "bondpad_code_pre.py"
    other.write_text("# another process\n")
    script = "from gaunt import devices; devices.pcell_library(); print('loaded')"
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR=str(tmp_path)))

    assert done.returncode == 0 and "loaded" in done.stdout, done.stderr[-2000:]
    assert other.read_text() == "# another process\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]
