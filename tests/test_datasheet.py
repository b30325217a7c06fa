import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402


def test_printed_figures_reads_each_line(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("interval_60_us = 13.9\nmem_min_60_v = 0.235\n\n")
    assert datasheet.printed_figures(str(path)) == {"interval_60_us": 13.9, "mem_min_60_v": 0.235}


def test_printed_figures_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("interval_60_us = 13.9\nreset_sweep: no spike\n")
    with pytest.raises(datasheet.DataError):
        datasheet.printed_figures(str(path))


def test_printed_figures_refuses_a_missing_or_empty_log(tmp_path):
    with pytest.raises(datasheet.DataError):
        datasheet.printed_figures(str(tmp_path / "post.log"))
    (tmp_path / "post.log").write_text("\n")
    with pytest.raises(datasheet.DataError):
        datasheet.printed_figures(str(tmp_path / "post.log"))


def test_printed_figures_skips_notes(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("jitter_ns = 10.6\nnote: jitter_ns is an estimate\n")
    assert datasheet.printed_figures(str(path)) == {"jitter_ns": 10.6}
