# Residual column FPN after correction
import math
import os
import re
import statistics
import subprocess
import sys
import time

from decks import ROOT, compose, env, fail, flatten, leaf_cells  # noqa: F401

COLUMN_DECK = "benches/fpn_column.spice"
NOISE_DECK = "benches/cds_noise.spice"
# the deck's rows, in order: kind, gain-8 bit and the .param of its input.
# cal: through TST at zero or the known input, the known input counts;
# check: through a pixel, COL's measured drop counts
ROWS = (("cal", 1, None), ("cal", 1, "xc8"), ("cal", 0, None), ("cal", 0, "xc1"),
        ("check", 1, "xe8a"), ("check", 1, "xe8b"), ("check", 1, "xe8c"), ("check", 0, "xe1a"))
G8_NOM, G1_NOM = 8.0, 1.0
# the kit's sections with a mismatch variant (the column has no HBT)
MISMATCH_LIBS = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP")
# mismatch seeds of the columns, the same at every corner
SEEDS = tuple(range(1001, 1009))
FRAMES = 32        # frames a known input in the bank's calibration
JOBS = 1           # simulators at once: signoff gives this bench one core
NOISE_TEMP = 85    # the noise row's temperature, C
# a fit outside these is a broken column, not a pattern
G8_RANGE, G1_RANGE, VOS_MAX = (7.0, 9.0), (0.9, 1.1), 0.1


class BenchError(Exception):
    pass










def mismatch_header(header, seed):
    """signoff's header with the kit's mismatch sections and a seed of its own."""
    text = open(header).read()
    for lib in MISMATCH_LIBS:
        text, n = re.subn(rf"^(\.lib\s+\S+/{lib}\.lib\s+\w+?)\s*$", r"\1_mismatch", text, flags=re.M)
        if n != 1:
            raise BenchError(f"the header has {n} {lib} sections, not 1")
    text, n = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if n != 1:
        raise BenchError(f"the header has {n} seeds, not 1")
    return text




def column_job(run, seed, leaves):
    header = os.path.join(run, f"header_s{seed}.spice")
    with open(header, "w") as f:
        f.write(mismatch_header(os.environ["SIGNOFF_HEADER"], seed))
    name = f"fpn_column_s{seed}"
    sp = compose(run, name, COLUMN_DECK, header, os.environ["SIGNOFF_NETLIST"], leaves)
    return name, sp, run


def run_jobs(jobs, limit=JOBS, strict=True):
    """Run (name, deck, folder) through ngspice, at most limit at once; name ->
    log text. strict: the first failure stops all; else its text is None."""
    queue, running, logs = list(jobs), [], {}
    while queue or running:
        while queue and len(running) < limit:
            name, sp, folder = queue.pop(0)
            log_path = os.path.join(folder, name + ".log")
            log = open(log_path, "w")
            proc = subprocess.Popen(["ngspice", "-b", sp], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT)
            running.append((name, proc, log, log_path))
        time.sleep(0.5)
        for item in list(running):
            name, proc, log, log_path = item
            if proc.poll() is None:
                continue
            running.remove(item)
            log.close()
            text = open(log_path).read()
            if proc.returncode != 0 or re.search(r"^Error", text, re.M):
                if not strict:
                    print(f"{name} failed (exit {proc.returncode}): {log_path}")
                    logs[name] = None
                    continue
                for _, other, olog, _ in running:
                    other.kill()
                    other.wait()
                    olog.close()
                print(text[-3000:])
                fail(f"{name} failed (exit {proc.returncode})")
            logs[name] = text
    return logs


def deck_inputs():
    """Each row's nominal input, from the column deck's .param lines."""
    text = open(os.path.join(ROOT, COLUMN_DECK)).read()
    xs = []
    for _, _, key in ROWS:
        if key is None:
            xs.append(0.0)
            continue
        m = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.M)
        if not m:
            raise BenchError(f"{COLUMN_DECK} has no .param {key}")
        xs.append(float(m.group(1)))
    return xs


def read_column(text, xs, what):
    """One column's log: the line through each gain's two calibration rows
    at their known inputs, and the check rows at COL's measured drops."""
    ys, drops = {}, {}
    for m in re.finditer(r"^fpn_row\s+(\d+)\s+(\S+)\s+(\S+)\s*$", text, re.M):
        ys[int(m.group(1))] = float(m.group(2)) * 1e-6
        drops[int(m.group(1))] = float(m.group(3)) * 1e-6
    if sorted(ys) != list(range(len(ROWS))):
        raise BenchError(f"{what} printed rows {sorted(ys)}, not {len(ROWS)}")
    pts = {1: [], 0: []}
    checks = []
    for k, (kind, g8, _) in enumerate(ROWS):
        if kind == "cal":
            pts[g8].append((xs[k], ys[k]))
        else:
            checks.append((g8, k, drops[k], ys[k]))
    fit = {}
    for g8, tag in ((1, "8"), (0, "1")):
        (x1, y1), (x2, y2) = sorted(pts[g8])
        if x1 != 0.0:
            raise BenchError(f"{COLUMN_DECK}: gain {tag}'s calibration has no zero row")
        gain = (y2 - y1) / (x2 - x1)
        fit["G" + tag] = gain
        fit["VOS" + tag] = y1
        fit["X" + tag] = x2
    if not (G8_RANGE[0] < fit["G8"] < G8_RANGE[1] and G1_RANGE[0] < fit["G1"] < G1_RANGE[1]
            and abs(fit["VOS8"]) < VOS_MAX and abs(fit["VOS1"]) < VOS_MAX):
        raise BenchError(f"{what}: a broken column, fit {fit}")
    # TST's path: COL's drop against the known input, calibration rows
    tst = max(abs(drops[k] - xs[k]) for k, (kind, _, _) in enumerate(ROWS) if kind == "cal")
    return fit, checks, tst


def noise_figures(run, leaves):
    """The noise row's estimate at this corner's process and supply, at the
    row's 85 C (no mismatch): gain 8, and gain 1 from its terms."""
    folder = os.path.join(run, "noise")
    os.makedirs(folder, exist_ok=True)
    text, n = re.subn(r"^\.temp\s+\S+\s*$", f".temp {NOISE_TEMP}", open(os.environ["SIGNOFF_HEADER"]).read(),
                      flags=re.M)
    if n != 1:
        fail(f"the header has {n} .temp lines, not 1")
    header = os.path.join(folder, "header_85c.spice")
    with open(header, "w") as f:
        f.write(text)
    sp = compose(run, "cds_noise", NOISE_DECK, header, os.environ["SIGNOFF_NETLIST"], leaves, folder)
    return "cds_noise", sp, folder


def read_noise(folder, text):
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(text)
    post = subprocess.run(["python3", os.path.join(ROOT, "benches/cds_noise.py"), folder],
                          capture_output=True, text=True)
    if post.returncode != 0:
        print(post.stdout + post.stderr)
        fail("benches/cds_noise.py failed")
    vals = {}
    for key in ("gain_col", "vn_p1_uv", "vn_p2_uv", "vn_g1_uv", "vn_sh_uv", "vn_flicker_uv", "vn_in_uvrms"):
        m = re.search(rf"^{key} = (\S+)\s*$", post.stdout, re.M)
        if not m:
            print(post.stdout)
            fail(f"the noise estimate printed no {key}")
        vals[key] = float(m.group(1))
    vn8 = vals["vn_in_uvrms"] * 1e-6
    # gain 1, where G1 stays closed: P1's event weighs 1 (not 1/8); P2's 0,
    # since the feedback that took its charge is the one that gives it back
    # when P2 closes (at gain 8, C7 keeps 7/8); G1's is absent. The amplify
    # terms keep their gain-8 output level over a gain of 1: a bound, as
    # gain 1's noise gain is 2 against 9
    a = vals["gain_col"]
    vn1 = 1e-6 * math.sqrt((8.0 * vals["vn_p1_uv"]) ** 2 + (a * vals["vn_sh_uv"]) ** 2
                           + (a * vals["vn_flicker_uv"]) ** 2)
    return vn8, vn1


def build_model(run, tag, fit, checks, vn8, vn1, seed):
    """The model of one column, with its check rows to correct."""
    vvp = os.path.join(run, f"fpn_tb_{tag}.vvp")
    rows = os.path.join(run, f"fpn_checks_{tag}.txt")
    with open(rows, "w") as f:
        for g8, _, x, y in checks:
            f.write(f"{8 if g8 else 1} {x:.12g} {y:.12g}\n")
    params = dict(G8=fit["G8"], G1=fit["G1"], VOS8=fit["VOS8"], VOS1=fit["VOS1"],
                  X8=fit["X8"], X1=fit["X1"], VN8=vn8, VN1=vn1)
    cmd = ["iverilog", "-g2012", "-o", vvp]
    cmd += [f"-Pfpn_tb.{k}={v:.12g}" for k, v in params.items()]
    cmd += [f"-Pfpn_tb.F={FRAMES}", f"-Pfpn_tb.SEED={seed}", f'-Pfpn_tb.EVAL="{rows}"',
            "rtl/seq.sv", "model/column.sv", "model/fpn_tb.sv"]
    return cmd, vvp


def run_model(run, columns, vn8, vn1):
    """Calibrate each column in the model, correct its check rows."""
    results = {}
    for tag, (seed, fit, checks, _) in columns.items():
        cmd, vvp = build_model(run, tag, fit, checks, vn8, vn1, seed)
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if p.returncode != 0:
            print(p.stdout + p.stderr)
            fail(f"the model of column {tag} did not compile")
        p = subprocess.run(["vvp", "-n", vvp], cwd=run, capture_output=True, text=True)
        if p.returncode != 0:
            print(p.stdout + p.stderr)
            fail(f"the model run of column {tag} failed")
        results[tag] = parse_model(p.stdout, tag, len(checks))
    return results


def parse_model(out, tag, n):
    m = re.search(r"^fpn_errors (\d+)\s*$", out, re.M)
    if not m or int(m.group(1)) != 0:
        print(out)
        fail(f"the model run of column {tag} did not finish clean")
    evals = [(int(m.group(1)), float(m.group(2)), tuple(float(v) for v in m.group(3, 4, 5)))
             for m in re.finditer(r"^fpn_eval (\d) (\S+) (\S+) (\S+) (\S+)\s*$", out, re.M)]
    cals = {(m.group(1), int(m.group(2))) for m in re.finditer(r"^(fpn_cal0?) (\d) ", out, re.M)}
    if len(evals) != n or len(cals) != 4:
        print(out)
        fail(f"the model of column {tag} printed {len(evals)} checks and {len(cals)} calibrations")
    return evals


def spread(results, gain, which):
    """Across the columns, input-referred, at each check row of a gain: the
    sigma of error which (0 before correction, 1 after, 2 after the
    noise-free calibration, 3 the calibration noise's part, 1 less 2)."""
    sig = {}
    tags = list(results)
    for i, (g, _, _) in enumerate(results[tags[0]]):
        if g != gain:
            continue
        vals = []
        for t in tags:
            e = results[t][i][2]
            vals.append(e[1] - e[2] if which == 3 else e[which])
        sig[i] = statistics.stdev(vals)
    return sig


def main():
    run = env("SIGNOFF_DIR")
    env("SPICE_USERINIT_DIR")  # signoff's start-up file: the kit's models, one thread
    env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    leaves = leaf_cells(netlist)
    xs = deck_inputs()
    t0 = time.time()

    # simulate: the noise estimate beside the seeded columns
    noise_job = noise_figures(run, leaves)
    jobs = [noise_job] + [column_job(run, s, leaves) for s in SEEDS]
    logs = run_jobs(jobs)
    vn8, vn1 = read_noise(noise_job[2], logs["cds_noise"])
    columns = {f"s{s}": (s,) + read_column(logs[f"fpn_column_s{s}"], xs, f"column seed {s}")
               for s in SEEDS}
    t_spice = time.time() - t0

    for tag, (seed, fit, checks, tst) in columns.items():
        print(f"column {tag}: G8 {fit['G8']:.5f} VOS8 {fit['VOS8'] * 1e3:+.4f} mV "
              f"G1 {fit['G1']:.5f} VOS1 {fit['VOS1'] * 1e3:+.4f} mV (through TST); "
              f"COL off VTST's step by at most {tst * 1e6:.1f} uV")

    # calibrate in the model, correct the transistor check rows
    results = run_model(run, columns, vn8, vn1)
    terms = {}
    for gain in (8, 1):
        terms[gain] = [spread(results, gain, w) for w in range(4)]
        nominal = [xs[k] for _, k, _, _ in next(iter(columns.values()))[2]]
        for i in sorted(terms[gain][0]):
            before, after, bow, caln = (t[i] * 1e6 for t in terms[gain])
            print(f"gain {gain} at {nominal[i] * 1e3:6.1f} mV: sigma across columns {before:8.2f} uV "
                  f"before, {after:6.2f} uV after correction ({bow:6.2f} uV with a noise-free "
                  f"calibration, {caln:6.2f} uV from the calibration's noise)")

    def worst(gain, which):
        return max(terms[gain][which].values()) * 1e6

    def sig(key):
        return statistics.stdev(c[1][key] for c in columns.values())

    print("model_fpn: residual column FPN after the bank's correction, input-referred,")
    print(f"  sigma across {len(columns)} seeded columns of the corrected transistor rows at inputs")
    print("  the calibration never saw, the worst input; fpn_uvrms is gain 8; each column")
    print(f"  calibrated in the model from {FRAMES} frames at zero and a known input through TST,")
    print("  each frame with the noise estimate's temporal noise (gain 1: derived from its terms,")
    print("  a bound). bow: the same after a noise-free calibration (the columns' own shapes);")
    print("  cal_noise: the corrected rows' move from that calibration to the noisy one")
    print(f"fpn_uvrms = {worst(8, 1):.2f}")
    print(f"fpn_g1_uvrms = {worst(1, 1):.2f}")
    print(f"fpn_bow_g8_uvrms = {worst(8, 2):.2f}")
    print(f"fpn_bow_g1_uvrms = {worst(1, 2):.2f}")
    print(f"fpn_caln_g8_uvrms = {worst(8, 3):.2f}")
    print(f"fpn_caln_g1_uvrms = {worst(1, 3):.2f}")
    print(f"fpn_raw_g8_uvrms = {worst(8, 0):.2f}")
    print(f"fpn_raw_g1_uvrms = {worst(1, 0):.2f}")
    print(f"fpn_frames = {FRAMES}")
    print(f"fpn_columns = {len(columns)}")
    print(f"fpn_noise_g8_uvrms = {vn8 * 1e6:.2f}")
    print(f"fpn_noise_g1_uvrms = {vn1 * 1e6:.2f}")
    print(f"fpn_tst_uv = {max(c[3] for c in columns.values()) * 1e6:.2f}")
    print(f"col_g8_sigma_pct = {sig('G8') / G8_NOM * 100:.4f}")
    print(f"col_vos8_sigma_mv = {sig('VOS8') * 1e3:.4f}")
    print(f"col_g1_sigma_pct = {sig('G1') / G1_NOM * 100:.4f}")
    print(f"col_vos1_sigma_mv = {sig('VOS1') * 1e3:.4f}")
    print(f"(simulators: {t_spice:.0f} s wall)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        fail(str(err))
