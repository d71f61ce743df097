"""The conditions the checker actually simulates under, read back from what it writes.

Run as a script on a source tree (`python tests/conditions_probe.py ROOT FORM OUT.json`): it
imports edtil from ROOT, runs the checker (edtil.check.run_check, every corner of FORM) and the
extraction (edtil.pex.extract) with the subprocess of each replaced by a recorder, which reads
the deck file ngspice would have been given (`<name>.cir` in its run folder, as written by
edtil.sim.run_deck) and the kpex command line, then stops that run. Nothing is simulated: every
bench of the table writes its first batch of decks (all decks of a Monte Carlo or of the RF
sweep, which are queued together) before the stop (a simulation error) comes back to it. The decks are parsed
here (.temp, the supply's .param and source, .lib sections, setseed, dies per deck, the RF
sweep's frequency and amplitude) and compared with spec/detector.yaml of ROOT; OUT.json gets
{"problems": [...], "decks": n, "kpex": [...], "edtil": path}.

tests/test_conditions.py runs it on the tree (no problem allowed) and on copies with one
condition of the writer changed (tests/planted/conditions.py: each must show a problem).
"""
from __future__ import annotations

import json
import re
import sys
import tempfile
import types
from pathlib import Path


def corner_of(name: str, corners) -> str | None:
    for c in sorted(corners, key=len, reverse=True):
        if f"_{c}_" in f"_{name}_":
            return c
    return None


def _si(x: str) -> float:
    """A SPICE number with its scale suffix (2u, 100n, 1e+11)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", x.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {x}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def parse_deck(text: str) -> dict:
    """The conditions written in one ngspice deck."""
    def one(pattern):
        return re.findall(pattern, text, flags=re.M)
    temp = one(r"^\.temp\s+(\S+)\s*$")
    vdd = one(r"^\.param\s+vdd=(\S+)")
    seed = one(r"^\s*setseed\s+(\S+)\s*$")
    dies = one(r"^\s*dowhile\s+run\s*<\s*(\S+)\s*$")
    rf = one(r"^\.param\s+.*\bamp=(\S+)\s+freq=(\S+)")
    ac = one(r"^\s*ac\s+dec\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
    step = one(r"^I\S*\s+0\s+o[pn]\s+pulse\(0\s+(\S+)\s+(\S+)\s")
    tran = one(r"^\s*tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$")
    return {"temp": [float(t) for t in temp], "vdd": [float(v) for v in vdd],
            "ac": [(int(n), _si(a), _si(b)) for n, a, b in ac], "step": [(_si(i), _si(t)) for i, t in step],
            "tran": [(_si(a), _si(b), _si(c)) for a, b, c in tran],
            "supply_source": len(re.findall(r"^VDD\s+vdd\s+0\s+\{vdd\}\s*$", text, flags=re.M)),
            "libs": sorted(re.findall(r"^\.lib\s+(\S+)\s+(\S+)\s*$", text, flags=re.M)),
            "seed": [int(s) for s in seed], "dies": [int(d) for d in dies],
            "rf": [(float(a), float(f)) for a, f in rf]}


def expected_libs(cond: dict, cname: str, mismatch: bool) -> list:
    lib, c = cond["libraries"], cond["corners"][cname]
    suf = cond.get("mismatch_suffix", {})
    sec = {k: c[k] + (suf.get(k, "") if mismatch else "") for k in ("mos", "hbt", "cap", "res")}
    return sorted((lib[k], sec[k]) for k in ("mos", "hbt", "cap", "res"))


def problems(decks: list[tuple[str, str]], spec: dict, form: str) -> list[str]:
    """Every difference between the decks' conditions and the spec's for `form`."""
    cond = spec["conditions"]
    rows = {r["id"]: r for r in spec["rows"]}
    want_corners = list(spec["corners"][form])
    out = []
    seen_corners, mc = set(), {}
    rf_points: dict[str, set] = {}
    for name, text in decks:
        c = corner_of(name, cond["corners"])
        if c is None:
            out.append(f"{name}: names no corner of the spec")
            continue
        seen_corners.add(c)
        d = parse_deck(text)
        cc = cond["corners"][c]
        if d["temp"] != [float(cc["temp"])]:
            out.append(f"{name}: .temp {d['temp']}, spec {cc['temp']} at {c}")
        if d["vdd"] != [float(cc["vdd"])] or d["supply_source"] != 1:
            out.append(f"{name}: supply {d['vdd']} V ({d['supply_source']} source(s) VDD on it), spec {cc['vdd']} V at {c}")
        is_mc = bool(d["seed"])
        if d["libs"] != expected_libs(cond, c, is_mc):
            out.append(f"{name}: .lib {d['libs']}, spec {expected_libs(cond, c, is_mc)}")
        if is_mc:
            kind = name.split("_")[0]
            m = re.search(r"_(\d+)$", name)
            if len(d["seed"]) != 1 or len(d["dies"]) != 1 or not m:
                out.append(f"{name}: a Monte Carlo deck must hold one setseed and one die loop and end in its index")
                continue
            mc.setdefault((kind, c), []).append((int(m.group(1)), d["seed"][0], d["dies"][0]))
        elif d["dies"]:
            out.append(f"{name}: a die loop without setseed")
        if name.startswith("rf_"):
            rf_points.setdefault(c, set()).update(d["rf"])
        cm = cond["cm_loop"]
        if name.startswith("cm_loop_"):
            want = (int(cm["points_per_decade"]), float(cm["f_start_Hz"]), float(cm["f_stop_Hz"]))
            if d["ac"] != [want, want]:
                out.append(f"{name}: AC sweeps {d['ac']}, spec two runs of (points/decade, start, stop) {want}")
        if name.startswith("cm_step_"):
            want = [(float(cm["step_uA"]) * 1e-6, float(cm["t_step_ns"]) * 1e-9)] * 2
            if [(round(i, 12), round(t, 15)) for i, t in d["step"]] != [(round(i, 12), round(t, 15)) for i, t in want]:
                out.append(f"{name}: common-mode step (A, s) {d['step']}, spec {want}")
            tw = (float(cm["max_step_ns"]) * 1e-9, (float(cm["t_step_ns"]) + float(cm["t_after_ns"])) * 1e-9,
                  float(cm["max_step_ns"]) * 1e-9)
            if len(d["tran"]) != 1 or any(abs(a - b) > 1e-15 for a, b in zip(d["tran"][0], tw)):
                out.append(f"{name}: tran (step, stop, max step) {d['tran']}, spec {tw}")
    if sorted(seen_corners) != sorted(want_corners):
        out.append(f"decks at corners {sorted(seen_corners)}, spec {form} form {sorted(want_corners)}")
    # Monte Carlo: which row each bench serves, its dies and seeds
    per_deck = int(cond["mc_dies_per_deck"])
    for kind, rid in (("mc", "offset_mean"), ("trmc", "sensitivity")):
        row = rows[rid]
        corners = (row.get("corners") or {}).get(form, want_corners)
        for c in want_corners:
            got = sorted(mc.get((kind, c), []))
            if c not in corners:
                if got:
                    out.append(f"{kind} decks at {c}: the {rid} row measures only at {corners}")
                continue
            dies, seed = row["mc"][form], row["seed"][form]
            if sum(n for _, _, n in got) != dies:
                out.append(f"{rid} at {c}: {sum(n for _, _, n in got)} dies in the decks, spec {dies} ({form})")
            want = [(k, seed * 1000 + k, min(per_deck, dies - per_deck * k)) for k in range(-(-dies // per_deck))]
            if got != want:
                out.append(f"{rid} at {c}: decks (index, setseed, dies) {got[:3]}..., spec {want[:3]}... "
                           f"(seed {seed}, {per_deck} dies per deck)")
    sw = cond["sweeps"][form]
    want_rf = {(float(a), f * 1e9) for f in sw["fit_GHz"] for a in sw["amp_V"]} | \
              {(float(sw["bw_amp_V"]), f * 1e9) for f in sw["bw_GHz"]}
    for c in want_corners:
        got = rf_points.get(c, set())
        norm = lambda s: {(round(a, 6), round(f / 1e6, 3)) for a, f in s}
        if norm(got) != norm(want_rf):
            out.append(f"RF sweep at {c}: {len(got)} points, spec {len(want_rf)}; "
                       f"differ: {sorted(norm(got) ^ norm(want_rf))[:4]}")
    return out


def kpex_problems(cmd: list[str], spec: dict) -> list[str]:
    x = spec["conditions"]["extraction"]
    out = []
    if not cmd:
        return ["no kpex command recorded"]
    if Path(cmd[0]).name != x["tool"]:
        out.append(f"extraction tool {Path(cmd[0]).name}, spec {x['tool']}")

    def opt(flag):
        return cmd[cmd.index(flag) + 1] if flag in cmd and cmd.index(flag) + 1 < len(cmd) else None
    engines = [a for a in cmd if a in ("--2.5D", "--fastercap", "--fastcap", "--magic")]
    if engines != [f"--{x['engine']}"]:
        out.append(f"extraction engine flags {engines}, spec --{x['engine']}")
    if opt("--mode") != x["mode"]:
        out.append(f"extraction mode {opt('--mode')}, spec {x['mode']}")
    if opt("--blackbox") != ("true" if x["blackbox"] else "false"):
        out.append(f"blackbox {opt('--blackbox')}, spec {x['blackbox']}")
    if opt("--pdk") != "ihp-sg13g2":
        out.append(f"kpex --pdk {opt('--pdk')}")
    if x["rc_corners"] != ["nominal"]:
        out.append(f"spec RC corners {x['rc_corners']}: kpex's ihp-sg13g2 technology has only its nominal values")
    if x["wire_resistance"] != (x["mode"] != "CC"):
        out.append(f"spec wire_resistance {x['wire_resistance']} does not follow mode {x['mode']}")
    return out


def capture(root: Path, form: str, work: Path) -> dict:
    sys.path.insert(0, str(root))
    import edtil
    if Path(edtil.__file__).resolve().parent != (root / "edtil").resolve():
        raise SystemExit(f"edtil imported from {edtil.__file__}, not from {root}")
    from edtil import check, circuit, pex, sim
    from edtil.spec import load_spec

    class Captured(sim.SimulationError):
        """The recorder's stop: the deck or command was read, nothing is run. A simulation error,
        so that a batch of decks (edtil.sim.run_many) still writes every deck before it fails."""
    decks: list[tuple[str, str]] = []
    cmds: list[list[str]] = []

    def fake_ngspice(args, cwd=None, **kw):
        deck = Path(cwd) / args[-1]
        decks.append((deck.stem, deck.read_text()))
        raise Captured(deck.stem)

    def fake_kpex(args, **kw):
        cmds.append([str(a) for a in args])
        raise Captured("kpex")

    sim.subprocess = types.SimpleNamespace(run=fake_ngspice, TimeoutExpired=TimeoutError)
    pex.subprocess = types.SimpleNamespace(run=fake_kpex)
    tempfile.tempdir = str(work)
    det = circuit.build(2, 4)
    spec = load_spec()
    try:
        check.run_check(det, form=form, jobs=4, out_dir=work / "check", plots=False)
        raise SystemExit("the checker ran to its end with no deck recorded: the recorder is not in its path")
    except sim.SimulationError as exc:
        if not decks:
            raise SystemExit(f"the checker failed before writing a deck: {exc}")
    cell = work / "cell"
    cell.mkdir()
    for ext in ("gds", "cdl"):
        (cell / f"{det.name}.{ext}").write_text("not read: the recorder stops kpex before it starts\n")
    try:
        pex.extract(det, cell)
    except Captured:
        pass
    return {"problems": problems(decks, spec, form) + kpex_problems(cmds[0] if cmds else [], spec),
            "decks": len(decks), "names": sorted(n for n, _ in decks), "kpex": cmds[0] if cmds else [],
            "edtil": str(Path(edtil.__file__).parent)}


if __name__ == "__main__":
    root, form, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    with tempfile.TemporaryDirectory() as w:
        res = capture(root, form, Path(w))
    out.write_text(json.dumps(res, indent=1))
