"""Operating-point fallbacks read from run logs"""

import pytest

from tinsel import oplog


def write_logs(root, text_at):
    for corner in oplog.CORNERS:
        folder = root / "cfg" / "spec" / "wakeup" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text_at.get(corner, "Initial Transient Solution\nNo. of Data Rows : 1201\n"))


def test_clean_logs_pass(tmp_path):
    write_logs(tmp_path, {})
    assert oplog.fallbacks(tmp_path, ["cfg"], ["wakeup"]) == []


def test_fallback_is_found(tmp_path):
    write_logs(tmp_path, {"ss_cold": "Warning: source stepping failed\nNote: Transient op started\n"})
    found = oplog.fallbacks(tmp_path, ["cfg"], ["wakeup"])
    print(f"found: {found}")
    assert len(found) == 1 and "ss_cold" in found[0]


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path, {})
    (tmp_path / "cfg" / "spec" / "wakeup" / "ff_hot" / "run.log").unlink()
    with pytest.raises(oplog.LogError, match="1 run logs missing"):
        oplog.fallbacks(tmp_path, ["cfg"], ["wakeup"])


def test_missing_bench_fails(tmp_path):
    write_logs(tmp_path, {})
    with pytest.raises(oplog.LogError, match="5 run logs missing"):
        oplog.fallbacks(tmp_path, ["cfg"], ["wakeup", "sleep"])
