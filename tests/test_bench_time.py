import pytest

import bench_time


def run_folder(out, name, text=None):
    folder = out / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("")
    if text is not None:
        (folder / bench_time.FILE).write_text(text)
    return folder


def test_reads_wall_and_cpu_in_order(tmp_path):
    path = tmp_path / bench_time.FILE
    path.write_text("wall_s = 120.5\ncpu_s = 30.0\n")
    assert bench_time.read(path) == (120.5, 30.0)
    path.write_text("cpu_s = 120.5\nwall_s = 30.0\n")
    assert bench_time.read(path) == (30.0, 120.5)


@pytest.mark.parametrize("text", ["", "wall_s = 1\n", "wall_s = 1\ncpu_s = fast\n", "wall_s = -1\ncpu_s = 2\n",
                                  "wall_s = 1\ncpu_s = 2\nextra = 3\n"])
def test_garbled_time_fails(tmp_path, text):
    path = tmp_path / bench_time.FILE
    path.write_text(text)
    with pytest.raises(ValueError):
        bench_time.read(path)


def test_missing_time_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_time.read(tmp_path / bench_time.FILE)


def test_table_sums_runs_and_lists_a_run_without_time(tmp_path):
    run_folder(tmp_path, "spec/vco/tt", "wall_s = 100\ncpu_s = 400\n")
    run_folder(tmp_path, "spec/vco/ss_hot", "wall_s = 50\ncpu_s = 20\n")
    run_folder(tmp_path, "spec/pump/tt")
    text = bench_time.table(tmp_path)
    assert "spec/pump/tt" in text and "not recorded" in text
    last = [line for line in text.splitlines() if line.startswith("total")][0].split()
    assert last[-2:] == ["150", "420"]
    assert "1 runs recorded no time" in text


def test_table_of_a_garbled_run_fails(tmp_path):
    run_folder(tmp_path, "spec/vco/tt", "wall_s = 100\n")
    with pytest.raises(ValueError):
        bench_time.table(tmp_path)


def test_table_without_runs_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_time.table(tmp_path)


def test_start_writes_the_time_file(tmp_path, monkeypatch):
    registered = []
    monkeypatch.setattr(bench_time.atexit, "register", registered.append)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv(bench_time.OWNER, raising=False)
    bench_time.start()
    registered[0]()
    wall, cpu = bench_time.read(tmp_path / bench_time.FILE)
    assert 0 <= wall < 60 and cpu > 0


def test_a_bench_run_by_another_writes_no_file(tmp_path, monkeypatch):
    registered = []
    monkeypatch.setattr(bench_time.atexit, "register", registered.append)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(bench_time.OWNER, "1")
    bench_time.start()
    registered[0]()
    assert not (tmp_path / bench_time.FILE).exists()
