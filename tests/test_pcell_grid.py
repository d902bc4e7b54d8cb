import pytest

from obpulse import pcell_grid


@pytest.mark.parametrize("w, l, ng", [
    (0.15, 0.13, 1),
    (0.16, 0.135, 1),
    (0.305, 0.13, 1),
    (0.74, 0.13, 1),
    (0.50, 0.13, 2),
])
def test_drawable_sizes(w, l, ng):
    assert pcell_grid.problems(w, l, ng) == []


@pytest.mark.parametrize("w, l, ng, reason", [
    (0.16, 0.125, 1, "below"),
    (0.16, 0.1325, 1, "5 nm"),
    (0.145, 0.13, 1, "below"),
    (0.155, 0.13, 1, "10 nm"),
    (0.295, 0.13, 1, "10 nm"),
    (0.51, 0.13, 2, "10 nm"),
    (0.3025, 0.13, 1, "5 nm"),
    (0.16, 0.13, 0, "ng"),
])
def test_sizes_the_pcell_would_change(w, l, ng, reason):
    found = pcell_grid.problems(w, l, ng)
    assert found and reason in " ".join(found)


def test_check_names_the_device():
    with pytest.raises(pcell_grid.GridError, match="MFB"):
        pcell_grid.check(0.16, 0.1349, 1, name="MFB")


@pytest.mark.parametrize("w, l, ng, expected", [
    (0.151, 0.1349, 1, (0.16, 0.135)),
    (0.10, 0.10, 1, (0.15, 0.13)),
    (0.2951, 0.13, 1, (0.30, 0.13)),
    (0.3001, 0.131, 1, (0.305, 0.135)),
    (0.51, 0.13, 2, (0.52, 0.13)),
])
def test_decode_lands_on_the_grid(w, l, ng, expected):
    decoded = pcell_grid.decode(w, l, ng)
    assert decoded == expected
    assert pcell_grid.problems(*decoded, ng) == []
