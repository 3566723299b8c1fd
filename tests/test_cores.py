import threading
import time

from benches import cores


def test_signoff_share_is_one_core_a_bench():
    assert cores.share(2, under_signoff=True) == 1
    assert cores.share(8, under_signoff=True) == 1
    assert cores.share(1, under_signoff=True) == 1


def test_by_hand_a_bench_has_every_core():
    assert cores.share(2, under_signoff=False) == 2
    assert cores.share(8, under_signoff=False) == 8


def test_share_follows_the_environment(monkeypatch):
    monkeypatch.setattr(cores, "given", lambda: [0, 1, 2, 3])
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/somewhere")
    assert cores.share() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert cores.share() == 4


def test_no_more_runs_than_the_share(monkeypatch):
    monkeypatch.setattr(cores, "_slots", threading.BoundedSemaphore(2))
    running = []
    most = []
    lock = threading.Lock()

    def run():
        with cores.core():
            with lock:
                running.append(1)
                most.append(len(running))
            time.sleep(0.05)
            with lock:
                running.pop()

    threads = [threading.Thread(target=run) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(most) == 6
    assert max(most) == 2
