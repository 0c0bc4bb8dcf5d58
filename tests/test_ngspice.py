import pytest

from slotank import ngspice
from slotank.ngspice import SimulationError

DIVIDER = """divider
V1 a 0 dc 1 ac 1
R1 a b 3k
R2 b 0 1k
.control
op
let half = v(b) * 2
print half
ac lin 3 1meg 2meg
wrdata response.txt v(b)
.endc
.end
"""


def test_divider_runs_in_its_own_folder(tmp_path):
    output = ngspice.run(DIVIDER, tmp_path / "divider")
    # 1 V over 3k and 1k gives 0.25 V
    assert ngspice.figures(output, ["half"]) == {"half": pytest.approx(0.5)}
    frequency, value = ngspice.complex_table(tmp_path / "divider" / "response.txt")
    assert list(frequency) == pytest.approx([1e6, 1.5e6, 2e6])
    assert list(value) == pytest.approx([0.25, 0.25, 0.25])
    assert "set num_threads=1" in (tmp_path / "divider" / ".spiceinit").read_text()


def test_kit_set_up_is_copied(tmp_path):
    ngspice.run(DIVIDER, tmp_path)
    ngspice.run(DIVIDER, tmp_path / "kit", kit=True)
    assert "osdi" in (tmp_path / "kit" / ".spiceinit").read_text()


def test_missing_kit_set_up_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="set-up .* is missing"):
        ngspice.run(DIVIDER, tmp_path / "run", kit=True)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on the PATH"):
        ngspice.run(DIVIDER, tmp_path / "run")


@pytest.mark.parametrize(
    "line, message",
    [("Q7 a b", "exited with 1"), (".include nofile.sp", "exited with 1")],
)
def test_broken_deck_fails_naming_its_folder(tmp_path, line, message):
    deck = DIVIDER.replace("R2 b 0 1k", f"R2 b 0 1k\n{line}")
    with pytest.raises(SimulationError, match=message) as error:
        ngspice.run(deck, tmp_path / "broken")
    assert str(tmp_path / "broken") in str(error.value)


def test_figures_must_all_be_printed_and_readable():
    with pytest.raises(SimulationError, match="no value printed for gain"):
        ngspice.figures("half = 5.0e-01\n", ["half", "gain"])
    with pytest.raises(SimulationError, match="cannot read 'half = 5,0'"):
        ngspice.figures("half = 5,0\n", ["half"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        (" 1e6 0.25 0.0\n 2e6 0.25\n", ":2: 2 columns"),
        (" 1e6 0.25 0.0\n 2e6 0.2x5 0.0\n", ":2: cannot read"),
    ],
)
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "response.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        ngspice.complex_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        ngspice.complex_table(tmp_path / "response.txt")
