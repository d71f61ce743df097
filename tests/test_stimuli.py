"""Stimulus generator: bit pattern, pulse spectrum, and that ngspice 45 reads the PWL files."""
from __future__ import annotations

import numpy as np
import pytest

from conftest import needs_sim

from edtil import stimuli as st


@pytest.fixture(scope="module")
def gen(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases")
    paths = st.generate(out)
    return out, paths


def test_files_written(gen):
    out, paths = gen
    names = {p.name for p in paths}
    for c in st.case_names():
        assert f"{c}_vid.inc" in names
    assert {"id.inc", "ph.inc", "README.md"} <= names
    text = (out / "train_11001_a100m_n20_vid.inc").read_text()
    assert "Vid_grid vid_grid 0 PWL(" in text and "Bvid vid 0 V=" in text
    assert "{vlogic}" in (out / "id.inc").read_text()
    readme = (out / "README.md").read_text()
    assert "sqrt(5) / (2 pi fc)" in readme and "11001" in readme


@pytest.mark.parametrize("name", st.case_names())
def test_bit_pattern(name):
    case = st.get_case(name)
    e = st.bit_energies(case)
    for bit, eb in zip(case.bits, e):
        if bit == "1":
            assert eb > 0
            assert eb == pytest.approx(st.bit_energy(case.amp, case.npulses, case.fc), rel=1e-9)
        else:
            assert eb == 0.0
    # pulses stay inside [T_WIN_START, T_WIN_END) of the bit, i.e. inside the integration window
    t, v = st.grid_points(case)
    tb = np.mod(t[v != 0], st.T_BIT)
    assert np.all((tb >= st.T_WIN_START) & (tb < st.T_WIN_END))
    # the gate holds a breakpoint at least every T_GRID inside each pulse
    if len(st.centres(case)):
        inner = np.diff(t[v != 0])
        assert np.max(inner[inner < 1e-9]) <= st.T_GRID * (1 + 1e-9)
        assert len(st.centres(case)) == case.bits.count("1") * case.npulses


def test_timing_constants():
    assert st.T_DUMP == pytest.approx(50e-9)
    assert st.T_INT_START == pytest.approx(st.T_DUMP)
    assert st.T_INT_END == pytest.approx(st.T_BIT)
    assert st.T_W == pytest.approx(950e-9)
    assert st.N_CHOP == 32
    assert not hasattr(st, "T_PH_RISE") and not hasattr(st, "T_PH_FALL")
    assert st.T_INT_START < st.T_WIN_START < st.T_WIN_END < st.T_READ < st.T_INT_END
    assert st.T_READ == pytest.approx(999e-9)


def _ph_ref(tb):
    """Reference PH level (0/1) at times tb inside a bit, ignoring the edge ramps."""
    n = np.zeros_like(tb, dtype=int)
    for e in st.chop_edges(st.T_INT_START, st.T_W):
        n += (tb >= e)
    return (n % 2).astype(float)


def _level(pts, t):
    tp = np.array([p[0] for p in pts])
    vp = np.array([0.0 if p[1] == "0" else 1.0 for p in pts])
    assert np.all(np.diff(tp) > 0)
    return np.interp(t, tp, vp)


@pytest.mark.parametrize("nbits", [1, 5])
def test_control_points(nbits):
    pid = st.control_points(nbits, "id")
    pph = st.control_points(nbits, "ph")
    end = nbits * st.T_BIT + 1e-9
    assert pid[0] == (0.0, "0") and pph[0] == (0.0, "0")
    assert pid[-1][0] >= end - 1e-15 and pph[-1][0] >= end - 1e-15
    tb = np.linspace(0, st.T_BIT, 20001)[:-1]
    for b in range(nbits):
        t = b * st.T_BIT + tb
        # stay away from edges (ramp of T_EDGE after each nominal instant)
        ok = np.ones_like(tb, dtype=bool)
        for e in (0.0, st.T_INT_START, *st.chop_edges(st.T_INT_START, st.T_W)):
            ok &= ~((tb >= e) & (tb <= e + 2 * st.T_EDGE))
        id_ref = ((tb >= st.T_INT_START) & (tb < st.T_INT_END)).astype(float)
        ph_ref = _ph_ref(tb)
        assert np.array_equal(_level(pid, t[ok]), id_ref[ok])
        assert np.array_equal(_level(pph, t[ok]), ph_ref[ok])
    assert _level(pid, st.T_READ) == 1.0 and _level(pph, st.T_READ) == 0.0
    assert _level(pid, 25e-9) == 0.0 and _level(pph, 25e-9) == 0.0


def test_chop_edges():
    e = st.chop_edges(st.T_INT_START, st.T_W)
    assert len(e) == st.N_CHOP
    seg = np.diff([st.T_INT_START, *e, st.T_INT_END])
    assert seg[0] == pytest.approx(st.T_W / 64) and seg[-1] == pytest.approx(st.T_W / 64)
    assert np.allclose(seg[1:-1], st.T_W / 32)
    assert len(seg) == 33
    # PH low in segments 0, 2, ..., 32 and high in 1, 3, ..., 31: equal time, centred
    low, high = seg[0::2].sum(), seg[1::2].sum()
    assert abs(low - high) < 1e-9 and low + high == pytest.approx(st.T_W)
    assert e[0] == pytest.approx(st.T_INT_START + 950e-9 / 64)
    assert st.chop_edges(0.0, 1.0, 2) == pytest.approx([0.25, 0.75])


@pytest.mark.parametrize("nbits", [1, 5])
def test_ph_toggles_and_duty(nbits):
    pph = st.control_points(nbits, "ph")
    tp = np.array([p[0] for p in pph])
    lv = [p[1] for p in pph]
    for b in range(nbits):
        t0, t1 = b * st.T_BIT, (b + 1) * st.T_BIT
        # toggles = level changes whose ramp starts inside this bit
        tog = [tp[i] for i in range(1, len(pph)) if lv[i] != lv[i - 1] and t0 <= tp[i - 1] < t1]
        assert len(tog) == st.N_CHOP, b
        # high/low time inside the integration window (fine grid, includes ramps)
        t = np.linspace(t0 + st.T_INT_START, t0 + st.T_INT_END, 950001)[:-1]
        v = _level(pph, t)
        dt = st.T_W / len(t)
        high = v.sum() * dt
        assert abs(high - (st.T_W - high)) < 1e-9, b
        # low during the dump
        assert np.all(_level(pph, np.linspace(t0, t0 + st.T_INT_START, 101)[:-1]) == 0.0)


def test_ph_pwl():
    text = st.ph_pwl(0.0, st.T_W, "{vdd}")
    tok = text.split()
    assert len(tok) % 2 == 0
    t = np.array([float(x) for x in tok[0::2]])
    v = tok[1::2]
    assert t[0] == 0.0 and v[0] == "0" and v[-1] == "0"
    assert t[-1] == pytest.approx(st.T_W)
    assert np.all(np.diff(t) > 0)
    assert set(v) == {"0", "{vdd}"}
    changes = [t[i - 1] for i in range(1, len(v)) if v[i] != v[i - 1]]
    assert changes == pytest.approx(st.chop_edges(0.0, st.T_W), abs=1e-15)
    assert all(t[i] - t[i - 1] == pytest.approx(st.T_EDGE) for i in range(1, len(v)) if v[i] != v[i - 1])
    assert "e-" in text and "PWL" not in text


def test_generated_text_has_no_stale_numbers(gen):
    out, _ = gen
    for name in ("id.inc", "ph.inc", "README.md"):
        text = (out / name).read_text()
        if name.endswith(".inc"):      # only the (generated prose) header; the PWL data are numbers
            text = "\n".join(l for l in text.splitlines() if l.startswith("*"))
        for stale in ("[950", "950 ns)", "475", "930", "[20", "+ 20 ns"):
            assert stale not in text, (name, stale)
    readme = (out / "README.md").read_text()
    assert "999 ns" in readme and "[t_bit, t_bit + 50 ns)" in readme
    assert "525 ns" not in readme and "N_CHOP = 32" in readme and "64.8438" in readme
    assert "14.8438 ns low" in readme and "31 x 29.6875 ns alternating" in readme
    ph = "\n".join(l for l in (out / "ph.inc").read_text().splitlines() if l.startswith("*"))
    assert "32 phases per window [50, 1000 ns)" in ph and "525" not in ph


def test_peak_amplitude_and_energy():
    _, v = st.sampled_pulse(0.2)
    assert np.max(np.abs(v)) == pytest.approx(0.2, rel=2e-3)
    # gated at +-5 sigma: the analytic continuous value
    assert st.bit_energy(0.2, 20) == pytest.approx(20 * st.pulse_energy(0.2), rel=1e-6)


@pytest.mark.parametrize("fc", [st.FC_DEFAULT, 4e9])
def test_spectral_peak(fc):
    dt = 1e-12
    t = np.arange(-2e-9, 2e-9, dt)
    v = st.pulse(t, 0.1, fc)
    nfft = 1 << 20
    spec = np.abs(np.fft.rfft(v, nfft))
    f = np.fft.rfftfreq(nfft, dt)
    assert f[np.argmax(spec)] == pytest.approx(fc, rel=0.05)
    # and the simulated pulse (gated at +-5 sigma)
    rel, vs = st.sampled_pulse(0.1, fc, dt=1e-12)
    spec = np.abs(np.fft.rfft(vs, nfft))
    f = np.fft.rfftfreq(nfft, rel[1] - rel[0])
    assert f[np.argmax(spec)] == pytest.approx(fc, rel=0.05)


@pytest.mark.parametrize("name", ["train_11001_a100m_n20", "train_11001_a300m_n40", "quiet_5bit"])
@needs_sim
def test_ngspice_reads(gen, name):
    from edtil import sim
    out, _ = gen
    case = st.get_case(name)
    c = st.pulse_centres(case.npulses)
    sig = st.sigma_of(case.fc)
    probes = [c[0], c[0] + 0.3 * sig, c[1] - 0.6 * sig, 3e-6 + c[-1] + 0.2 * sig,
              2.5e-6 + c[2], 300e-9, 960e-9, 1.6e-6, 25e-9, 2e-6 + 25e-9, 4e-6 + st.T_READ,
              4e-6 + 600e-9, 100e-9, 1e-6 + 120e-9, 2e-6 + 940e-9, 3e-6 + 941e-9, 4e-6 + 500e-9]
    deck = st.check_deck(case, out / f"{name}_vid.inc", out / "id.inc", out / "ph.inc", probes,
                         vlogic=1.2)
    res = sim.run_deck(deck, name=f"stim_{name}", timeout=None)   # bounded by the deck, not by a clock
    ref_v = st.evaluate(case, probes)
    for i, t in enumerate(probes):
        assert res.values[f"v{i}"] == pytest.approx(ref_v[i], abs=0.01 * max(case.amp, 1e-3)), t
        tb = t % st.T_BIT
        id_ref = 1.2 if st.T_INT_START <= tb < st.T_INT_END else 0.0
        ph_ref = 1.2 * float(_ph_ref(np.array([tb]))[0])
        assert res.values[f"id{i}"] == pytest.approx(id_ref, abs=1e-3), t
        assert res.values[f"ph{i}"] == pytest.approx(ph_ref, abs=1e-3), t
    ebit = st.bit_energy(case.amp, case.npulses, case.fc)
    for k, bit in enumerate(case.bits):
        e = res.values[f"e{k}"]
        if bit == "1":
            assert e == pytest.approx(ebit, rel=0.01)
        else:
            assert abs(e) <= 1e-6 * max(ebit, 1e-30)
