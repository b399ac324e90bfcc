# Model against transistors
import os
import re
import resource
import subprocess

from decks import compose, fail, leaf_cells

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

# rows of the project (signoff/sakavel.toml) hold these
G8_NOM, G1_NOM = 8.0, 1.0
# model_ref's rows: wanted drop (V), gain-8 bit the plan expects, the
# settling read after P2 closes (ns; 0: none)
REF_ROWS = ((0.0, 1, 0), (0.050, 1, 0), (0.090, 1, 200), (0.110, 0, 0), (0.400, 0, 300))
DARK, ROW50 = 0, 1


def deck(bench, leaves):
    name = os.path.splitext(os.path.basename(bench))[0]
    return name, compose(RUN, name, bench, HEADER, NETLIST, leaves)


def cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def simulate(name, sp):
    start = cpu()
    with open(os.path.join(RUN, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", sp], cwd=RUN, stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(RUN, name + ".log")).read()
    if rc != 0 or re.search(r"^Error", text, re.M):
        print(text[-3000:])
        fail(f"{name} failed (exit {rc})")
    print(f"{name}: {cpu() - start:.1f} CPU-s")
    return text


def figure(text, name, bench):
    m = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not m:
        fail(f"{bench} printed no {name}")
    return float(m.group(1))


def main():
    # signoff's start-up file: the kit's models, one thread
    if not os.environ.get("SPICE_USERINIT_DIR"):
        fail("no SPICE_USERINIT_DIR: run under signoff")
    leaves = leaf_cells(NETLIST)
    # simulate one at a time: signoff gives this bench one core
    blk_text = simulate(*deck("benches/model_blocks.spice", leaves))
    thr_text = simulate(*deck("benches/cmp_threshold.spice", leaves))
    ref_text = simulate(*deck("benches/model_ref.spice", leaves))

    # fit: gain and offset from two inputs a gain; tau from the smaller,
    # whose settling is least slewed; the start from the first row
    pts = {1: [], 0: []}
    for m in re.finditer(r"^blk_row\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", blk_text, re.M):
        g8, x_uv, y_uv, tau = (float(v) for v in m.groups())
        pts[round(g8)].append((x_uv * 1e-6, y_uv * 1e-6, tau))
    if len(pts[1]) != 2 or len(pts[0]) != 2:
        fail("model_blocks printed no four rows")
    fit = {}
    for g8, key in ((1, "8"), (0, "1")):
        (x1, o1, tau), (x2, o2, _) = sorted(pts[g8])
        gain = (o2 - o1) / (x2 - x1)
        fit["G" + key] = gain
        fit["VOS" + key] = o1 - gain * x1
        fit["TAU" + key] = tau
    fit["KH"] = figure(blk_text, "kh", "model_blocks")
    # OUT_A's levels, driven past each end
    fit["VOH"] = figure(blk_text, "voh_v", "model_blocks")
    fit["VOL"] = figure(blk_text, "vol_v", "model_blocks")
    fit["THR"] = figure(thr_text, "thr_mv", "cmp_threshold") * 1e-3
    # LAT to DEC 5 mV inside the threshold, LAT's shifter left out
    fit["TDEC"] = figure(thr_text, "dec_ns", "cmp_threshold")

    # VR, VS, OUT, gain-8 bit; OUT_A while it settles
    rows = []
    for m in re.finditer(r"^ref_row\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", ref_text, re.M):
        vr, drop_uv, out_uv, bit = (float(v) for v in m.groups())
        rows.append((vr, vr - drop_uv * 1e-6, 0.9 + out_uv * 1e-6, round(bit)))
    if len(rows) != len(REF_ROWS):
        fail(f"model_ref printed {len(rows)} rows, not {len(REF_ROWS)}")
    settle_ref = {}
    for m in re.finditer(r"^ref_settle\s+(\S+)\s+(\S+)\s+(\S+)", ref_text, re.M):
        settle_ref[(int(m.group(1)), round(float(m.group(2))))] = 0.9 + float(m.group(3)) * 1e-6
    want = [(k, r[2]) for k, r in enumerate(REF_ROWS) if r[2] > 0]
    if any(w not in settle_ref for w in want):
        fail("model_ref printed no settling read for a row that wants one")

    # run the model on the reference's own VR and VS
    with open(os.path.join(RUN, "model_params.txt"), "w") as f:
        for k, v in fit.items():
            f.write(f"{k} = {v:.9g}\n")
    with open(os.path.join(RUN, "rows.txt"), "w") as f:
        for (vr, vs, _, _), (_, _, dt) in zip(rows, REF_ROWS):
            f.write(f"{vr:.9f} {vs:.9f} {dt}\n")
    vvp = os.path.join(RUN, "column_tb.vvp")
    params = [f"-Pcolumn_tb.{k}={v:.9g}" for k, v in fit.items()]
    cmd = ["iverilog", "-g2012", "-o", vvp] + params + \
          ["rtl/seq.sv", "model/column.sv", "model/column_tb.sv"]
    if subprocess.run(cmd, cwd=ROOT).returncode != 0:
        fail("the model did not compile")
    sim = subprocess.run(["vvp", "-n", vvp, "+rows=" + os.path.join(RUN, "rows.txt")],
                         capture_output=True, text=True)
    print(sim.stdout, end="")
    if sim.returncode != 0:
        fail("the model run failed")
    model = [(float(m.group(1)), round(float(m.group(2))))
             for m in re.finditer(r"^model_row\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(\S+)", sim.stdout, re.M)]
    if len(model) != len(rows):
        fail(f"the model printed {len(model)} rows, not {len(rows)}")
    settle_model = {int(m.group(1)): float(m.group(2))
                    for m in re.finditer(r"^model_settle\s+(\S+)\s+(\S+)", sim.stdout, re.M)}
    if sorted(settle_model) != [k for k, _ in want]:
        fail("the model printed no settling read for a row that wants one")

    # the reference holds each row at its planned gain
    for k, (r, want_bit) in enumerate(zip(rows, (p[1] for p in REF_ROWS))):
        if r[3] != want_bit:
            fail(f"the transistors took gain {8 if r[3] else 1} on model_ref's row {k}")
    # gain bits: the model's against the transistors'
    bit_errors = sum(1 for r, m in zip(rows, model) if r[3] != m[1])
    err = [abs(m[0] - r[2]) * 1e3 for r, m in zip(rows, model)]
    g1_rows = [k for k, r in enumerate(REF_ROWS) if r[1] == 0]
    for k, (vr, vs, vo, bit) in enumerate(rows):
        print(f"row {k}: drop {(vr - vs) * 1e3:.3f} mV, transistors {vo:.5f} V, model {model[k][0]:.5f} V, "
              f"gain8 bit {bit} / model {model[k][1]}")
    settle_err = 0.0
    for k, dt in want:
        e = abs(settle_model[k] - settle_ref[(k, dt)]) * 1e3
        settle_err = max(settle_err, e)
        print(f"row {k}: OUT_A {dt} ns after P2, transistors {settle_ref[(k, dt)]:.5f} V, "
              f"model {settle_model[k]:.5f} V")
    print(f"g8_err_mv = {err[ROW50]:.4f}")
    print(f"dark_err_mv = {err[DARK]:.4f}")
    print(f"g1_err_mv = {max(err[k] for k in g1_rows):.4f}")
    print(f"bit_errors = {bit_errors}")
    print(f"settle_err_mv = {settle_err:.4f}")
    print(f"fit_g8 = {fit['G8']:.5f}")
    print(f"fit_g1 = {fit['G1']:.5f}")
    print(f"fit_g8_err_pct = {(fit['G8'] / G8_NOM - 1) * 100:.4f}")
    print(f"fit_g1_err_pct = {(fit['G1'] / G1_NOM - 1) * 100:.4f}")
    print(f"fit_vos8_mv = {fit['VOS8'] * 1e3:.4f}")
    print(f"fit_vos1_mv = {fit['VOS1'] * 1e3:.4f}")
    print(f"fit_thr_mv = {fit['THR'] * 1e3:.4f}")
    print(f"fit_tau8_ns = {fit['TAU8']:.3f}")
    print(f"fit_tau1_ns = {fit['TAU1']:.3f}")
    print(f"fit_kh = {fit['KH']:.4f}")
    print(f"fit_tdec_ns = {fit['TDEC']:.3f}")
    print(f"fit_voh_v = {fit['VOH']:.4f}")
    print(f"fit_vol_v = {fit['VOL']:.4f}")


main()
