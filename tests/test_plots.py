import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """trim_search.TrimError is not raised here
code = 13
i_array_ua = 0.381
i_standby_array_ua = 0.962
note = text
"""


def test_printed_reads_the_named_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    assert plots.printed(log, ["i_standby_array_ua", "i_array_ua"]) == {"i_array_ua": 0.381, "i_standby_array_ua": 0.962}


@pytest.mark.parametrize("text, names", [
    (LOG, ["i_array_ua", "i_vdd_ua"]),      # a figure the bench did not print
    (LOG.replace("0.381", "nan?"), ["i_array_ua"]),  # garbled
])
def test_printed_fails_on_a_missing_or_garbled_figure(tmp_path, text, names):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        plots.printed(log, names)


def test_printed_fails_without_a_log(tmp_path):
    with pytest.raises(MeasureError):
        plots.printed(tmp_path / "command.log", ["i_array_ua"])
