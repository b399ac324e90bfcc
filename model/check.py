# Model against transistors
import os
import re
import subprocess

from decks import compose, fail, leaf_cells

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

# rows of the project (signoff/sakavel.toml) hold these
G8_NOM, G1_NOM = 8.0, 1.0


def deck(bench, leaves):
    name = os.path.splitext(os.path.basename(bench))[0]
    return name, compose(RUN, name, bench, HEADER, NETLIST, leaves)


def simulate(name, sp):
    with open(os.path.join(RUN, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", sp], cwd=RUN, stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(RUN, name + ".log")).read()
    if rc != 0 or re.search(r"^Error", text, re.M):
        print(text[-3000:])
        fail(f"{name} failed (exit {rc})")
    return text


def main():
    # signoff's start-up file: the kit's models, one thread
    if not os.environ.get("SPICE_USERINIT_DIR"):
        fail("no SPICE_USERINIT_DIR: run under signoff")
    leaves = leaf_cells(NETLIST)
    # simulate one at a time: signoff gives this bench one core
    blk_text = simulate(*deck("benches/model_blocks.spice", leaves))
    thr_name, thr_sp = deck("benches/cmp_threshold.spice", leaves)
    thr_text = simulate(thr_name, thr_sp)
    ref_text = simulate(*deck("benches/model_ref.spice", leaves))

    # fit: gain and offset from two inputs a gain; tau from the smaller,
    # whose settling is least slewed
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

    m = re.search(r"^thr_mv\s*=\s*(\S+)", thr_text, re.M)
    if not m:
        fail("cmp_threshold printed no thr_mv")
    fit["THR"] = float(m.group(1)) * 1e-3

    # VR, VS, OUT, gain-8 bit
    rows = []
    for m in re.finditer(r"^ref_row\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", ref_text, re.M):
        vr, drop_uv, out_uv, bit = (float(v) for v in m.groups())
        rows.append((vr, vr - drop_uv * 1e-6, 0.9 + out_uv * 1e-6, bit))
    if len(rows) != 2:
        fail("model_ref printed no two rows")
    if any(r[3] < 0.5 for r in rows):
        fail("a reference row did not take gain 8")

    # run the model on the reference's own VR and VS
    with open(os.path.join(RUN, "model_params.txt"), "w") as f:
        for k, v in fit.items():
            f.write(f"{k} = {v:.9g}\n")
    with open(os.path.join(RUN, "rows.txt"), "w") as f:
        for vr, vs, _, _ in rows:
            f.write(f"{vr:.9f} {vs:.9f}\n")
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
    model = [tuple(float(v) for v in m.groups())
             for m in re.finditer(r"^model_row\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(\S+)", sim.stdout, re.M)]
    if len(model) != 2:
        fail("the model printed no two rows")
    if any(g < 0.5 for _, g in model):
        fail("the model took gain 1 on a reference row")

    dark_err = abs(model[0][0] - rows[0][2]) * 1e3
    g8_err = abs(model[1][0] - rows[1][2]) * 1e3
    for i, (vr, vs, vo, _) in enumerate(rows):
        print(f"row {i}: drop {(vr - vs) * 1e3:.3f} mV, transistors {vo:.5f} V, model {model[i][0]:.5f} V")
    print(f"g8_err_mv = {g8_err:.4f}")
    print(f"dark_err_mv = {dark_err:.4f}")
    print(f"fit_g8 = {fit['G8']:.5f}")
    print(f"fit_g1 = {fit['G1']:.5f}")
    print(f"fit_g8_err_pct = {(fit['G8'] / G8_NOM - 1) * 100:.4f}")
    print(f"fit_g1_err_pct = {(fit['G1'] / G1_NOM - 1) * 100:.4f}")
    print(f"fit_vos8_mv = {fit['VOS8'] * 1e3:.4f}")
    print(f"fit_vos1_mv = {fit['VOS1'] * 1e3:.4f}")
    print(f"fit_thr_mv = {fit['THR'] * 1e3:.4f}")
    print(f"fit_tau8_ns = {fit['TAU8']:.3f}")
    print(f"fit_tau1_ns = {fit['TAU1']:.3f}")


main()
