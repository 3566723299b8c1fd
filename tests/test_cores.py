import threading
import time

from benches import cores


def test_slots_run_out_and_come_back(tmp_path):
    held = [cores.try_take(tmp_path, 2) for _ in range(2)]
    assert all(held)
    assert cores.try_take(tmp_path, 2) is None
    held[0].close()
    again = cores.try_take(tmp_path, 2)
    assert again is not None
    again.close()
    held[1].close()


def test_pool_is_named_by_the_cores(monkeypatch, tmp_path):
    monkeypatch.setenv("DAEDAL_CORE_POOL", str(tmp_path))
    assert cores.pool_folder([0, 1]) == tmp_path / "cpus-0-1"
    assert cores.pool_folder([2, 3]) != cores.pool_folder([0, 1])


def test_no_more_runs_than_cores(monkeypatch, tmp_path):
    monkeypatch.setenv("DAEDAL_CORE_POOL", str(tmp_path))
    monkeypatch.setattr(cores, "given", lambda: [0, 1])
    monkeypatch.setattr(cores, "POLL_SECONDS", 0.01)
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
