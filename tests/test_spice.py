"""The benches' .spiceinit, written by threads that share a run folder."""

import threading

from alnyx.spice import SPICEINIT, write_spiceinit


def test_spiceinit_is_written(tmp_path):
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT


def test_spiceinit_replaces_a_stale_copy(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=4\n")
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_spiceinit_is_never_read_partial(tmp_path):
    """Readers beside writers that keep replacing the file see it whole every time."""
    path = tmp_path / ".spiceinit"
    seen = []
    stop = threading.Event()

    def write():
        for _ in range(300):
            path.unlink(missing_ok=True)  # force a fresh write each time
            write_spiceinit(tmp_path)
        stop.set()

    def read():
        while not stop.is_set():
            if path.exists():
                try:
                    seen.append(path.read_text())
                except FileNotFoundError:
                    pass

    threads = [threading.Thread(target=write), threading.Thread(target=write), threading.Thread(target=read)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert seen, "the reader never saw the file"
    assert all(text == SPICEINIT for text in seen)
