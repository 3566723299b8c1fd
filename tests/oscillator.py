from benches import blocks


def fake_ring(monkeypatch, curve):
    """Oscillator runs that read f_vco = curve(band, vctrl), one after another, each recorded with
    what it started from and how many periods it measured."""
    calls = []

    def run(c, band, vctrl, nodes, start, periods):
        calls.append({"band": band, "vctrl": round(vctrl, 9), "start": start, "periods": periods})
        return {"frequency": curve(band, vctrl), "state": {"ck": vctrl, "band": band}, "edge": "fall"}

    monkeypatch.setattr(blocks, "ring_run", run)
    monkeypatch.setattr(blocks.vco, "list_nodes", lambda c, name, loads: ["ck"])
    monkeypatch.setattr(blocks.spice, "run_many", lambda jobs, workers=None: [f(*a) for f, a in jobs])
    return calls
