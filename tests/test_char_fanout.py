import json

import pytest

import fanoutcheck
from handcheck import HandCheckError


@pytest.fixture(scope="module")
def delays():
    return fanoutcheck.fanout_check()


@pytest.mark.parametrize("cell", list(fanoutcheck.COMPARED))
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_char_fo4_agrees_with_signoff(delays, cell, corner):
    char, signoff = delays[cell, corner]
    assert fanoutcheck.agrees(char, signoff), f"{cell} at {corner}: {char:.1f} ps by char, {signoff:.1f} ps by signoff"


# limits
@pytest.mark.parametrize("char, inside", [(104.9, True), (105.1, False), (95.1, True), (94.9, False)])
def test_agreement_bound(char, inside):
    assert fanoutcheck.agrees(char, 100.0) is inside


@pytest.fixture
def results(tmp_path):
    def write(content):
        (tmp_path / "cml_buf_x1").mkdir(exist_ok=True)
        (tmp_path / "cml_buf_x1" / "typ.json").write_text(content)
        return str(tmp_path)
    return write


def test_reads_a_fanout(results):
    folder = results(json.dumps({"fanout": [1, 2, 4, 8], "delay_ps": [24.1, 31.7, 46.4, 76.0]}))
    assert fanoutcheck.fanout_delay("cml_buf_x1", "typ", 4, folder) == 46.4


@pytest.mark.parametrize("content", [
    "{",
    json.dumps({"fanout": [1, 2, 8], "delay_ps": [24.1, 31.7, 76.0]}),
    json.dumps({"fanout": [1, 2, 4, 8], "delay_ps": [24.1, 31.7]}),
    json.dumps({"fanout": [1, 2, 4, 8], "delay_ps": [24.1, 31.7, -1.0, 76.0]}),
    json.dumps({"fanout": [1, 2, 4, 8], "delay_ps": [24.1, 31.7, "x", 76.0]}),
])
def test_bad_results_fail(results, content):
    with pytest.raises(HandCheckError):
        fanoutcheck.fanout_delay("cml_buf_x1", "typ", 4, results(content))


def test_missing_results_fail(tmp_path):
    with pytest.raises(HandCheckError):
        fanoutcheck.fanout_delay("cml_buf_x1", "typ", 4, str(tmp_path))


@pytest.fixture
def log(tmp_path):
    def write(content):
        folder = tmp_path / "cml_dff" / "typ"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(content)
        return str(tmp_path)
    return write


def test_reads_a_printed_figure(log):
    assert fanoutcheck.printed("cml_dff", "typ", "delay_ps", log("swing_mv = 3.1e+02\ndelay_ps = 3.0427e+02\n")) == pytest.approx(304.27)


@pytest.mark.parametrize("content", ["swing_mv = 3.1e+02\n", "delay_ps = 3.04.27e+02\n", "delay_ps = nan\n", "delay_ps = 1\ndelay_ps = 2\n"])
def test_missing_garbled_or_repeated_figure_fails(log, content):
    with pytest.raises(HandCheckError):
        fanoutcheck.printed("cml_dff", "typ", "delay_ps", log(content))
