import pytest

from gaunt import build, picture


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "ring_bias.gds"
    assert build.main(["layout", "designs/primitives/ring_bias.yaml", str(path)]) == 0
    return path


def test_picture_is_a_small_png_of_the_cell(layout, tmp_path):
    out = picture.draw(layout, tmp_path / "ring_bias.png")

    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) <= picture.LARGEST_BYTES


def test_picture_over_the_size_limit_fails_and_leaves_nothing(layout, tmp_path):
    out = tmp_path / "large.png"

    with pytest.raises(picture.PictureError, match="more than 200000"):
        picture.draw(layout, out, side=8000)
    assert not out.exists()


@pytest.mark.parametrize("name, message", [("missing.gds", "no such layout"), ("garbled.gds", "cannot be read")])
def test_missing_or_garbled_layout_fails(cases, tmp_path, capsys, name, message):
    assert picture.main([str(cases / "picture" / name), str(tmp_path / "cell.png")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "cell.png").exists()
