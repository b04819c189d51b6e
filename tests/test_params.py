import pytest

import rawwrite  # noqa: F401  (puts the repository root on the path)
from colamp.params import ParamError, read_params


def write(tmp_path, text):
    path = tmp_path / "bench.params"
    path.write_text(text)
    return path


def test_scalars_lists_and_comments(tmp_path):
    params = read_params(write(tmp_path, """
* written by the deck
# and a comment
c1_f = 2.5e-14
read_start_s = 0 2.4E-05  4.8e-05
"read_role = 0 1 0"
op_ok=1
"""))
    assert params.scalar("c1_f") == 2.5e-14
    assert params.values("read_start_s").tolist() == [0, 2.4e-5, 4.8e-5]
    assert params.values("read_role").tolist() == [0, 1, 0]
    assert params.scalar("op_ok") == 1
    assert "c2_f" not in params


@pytest.mark.parametrize("line", [
    "c1_f 25e-15",
    "c1_f = 25f",
    "c1_f = ",
    "= 3",
    "c1 f = 3",
    "c1_f = nan",
    "c1_f = 1 ; high range",
])
def test_unparsed_line_fails(tmp_path, line):
    with pytest.raises(ParamError):
        read_params(write(tmp_path, f"c2_f = 75e-15\n{line}\n"))


def test_missing_key_and_shape(tmp_path):
    params = read_params(write(tmp_path, "read_range = 0 1\nc1_f = 0\n"))
    with pytest.raises(ParamError, match="missing"):
        params.scalar("c2_f")
    with pytest.raises(ParamError, match="one number"):
        params.scalar("read_range")
    with pytest.raises(ParamError, match="positive"):
        params.positive("c1_f")


def test_duplicate_and_missing_file(tmp_path):
    with pytest.raises(ParamError, match="twice"):
        read_params(write(tmp_path, "c1_f = 1\nc1_f = 2\n"))
    with pytest.raises(ParamError, match="cannot read"):
        read_params(tmp_path / "absent.params")
