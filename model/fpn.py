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
# the deck's rows: gain-8 bit and the .param of each row's input
ROWS = ((1, "xa8"), (1, "xb8"), (0, "xa1"), (0, "xb1"))
G8_NOM, G1_NOM = 8.0, 1.0
# the kit's sections with a mismatch variant (the column has no HBT)
MISMATCH_LIBS = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP")
# mismatch seeds of the columns, the same at every corner
SEEDS = tuple(range(1001, 1017))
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
    """The known inputs, from the column deck's .param lines."""
    text = open(os.path.join(ROOT, COLUMN_DECK)).read()
    xs = {}
    for _, key in ROWS:
        m = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.M)
        if not m:
            raise BenchError(f"{COLUMN_DECK} has no .param {key}")
        xs[key] = float(m.group(1))
    return xs


def fit_column(text, xs, what):
    """Gain and offset a gain from the four rows of one column's log."""
    ys = {}
    for m in re.finditer(r"^fpn_row\s+(\d+)\s+(\S+)\s*$", text, re.M):
        ys[int(m.group(1))] = float(m.group(2)) * 1e-6
    if sorted(ys) != list(range(len(ROWS))):
        raise BenchError(f"{what} printed rows {sorted(ys)}, not {len(ROWS)}")
    pts = {1: [], 0: []}
    for k, (g8, key) in enumerate(ROWS):
        pts[g8].append((xs[key], ys[k]))
    fit = {}
    for g8, tag in ((1, "8"), (0, "1")):
        (x1, y1), (x2, y2) = sorted(pts[g8])
        gain = (y2 - y1) / (x2 - x1)
        fit["G" + tag] = gain
        fit["VOS" + tag] = y1 - gain * x1
    if not (G8_RANGE[0] < fit["G8"] < G8_RANGE[1] and G1_RANGE[0] < fit["G1"] < G1_RANGE[1]
            and abs(fit["VOS8"]) < VOS_MAX and abs(fit["VOS1"]) < VOS_MAX):
        raise BenchError(f"{what}: a broken column, fit {fit}")
    return fit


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


def build_model(run, tag, fit, xs, vn8, vn1, seed):
    vvp = os.path.join(run, f"fpn_tb_{tag}.vvp")
    params = dict(fit, XA8=xs["xa8"], XB8=xs["xb8"], XA1=xs["xa1"], XB1=xs["xb1"],
                  VN8=vn8, VN1=vn1)
    cmd = ["iverilog", "-g2012", "-o", vvp]
    cmd += [f"-Pfpn_tb.{k}={v:.12g}" for k, v in params.items()]
    cmd += [f"-Pfpn_tb.F={FRAMES}", f"-Pfpn_tb.SEED={seed}",
            "rtl/seq.sv", "model/column.sv", "model/fpn_tb.sv"]
    return cmd, vvp


def run_model(run, fits, xs, vn8, vn1):
    """Calibrate and correct each column in the model; per-column rows."""
    builds = {tag: build_model(run, tag, fit, xs, vn8, vn1, seed)
              for tag, (seed, fit) in fits.items()}
    results = {}
    tags = list(builds)
    for i in range(0, len(tags), JOBS):
        batch = tags[i:i + JOBS]
        procs = [(t, subprocess.Popen(builds[t][0], cwd=ROOT, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True)) for t in batch]
        for t, p in procs:
            out, _ = p.communicate()
            if p.returncode != 0:
                print(out)
                fail(f"the model of column {t} did not compile")
        procs = [(t, subprocess.Popen(["vvp", "-n", builds[t][1]], cwd=run, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True)) for t in batch]
        for t, p in procs:
            out, _ = p.communicate()
            if p.returncode != 0:
                print(out)
                fail(f"the model run of column {t} failed")
            results[t] = parse_model(out, t)
    return results


def parse_model(out, tag):
    m = re.search(r"^fpn_errors (\d+)\s*$", out, re.M)
    if not m or int(m.group(1)) != 0:
        print(out)
        fail(f"the model run of column {tag} did not finish clean")
    evals = {}
    for m in re.finditer(r"^fpn_eval (\d) (\S+) (\S+) (\S+)\s*$", out, re.M):
        evals[(int(m.group(1)), float(m.group(2)))] = (float(m.group(3)), float(m.group(4)))
    cals = {int(m.group(1)): tuple(float(v) for v in m.group(2, 3, 4, 5))
            for m in re.finditer(r"^fpn_cal (\d) (\S+) (\S+) (\S+) (\S+)\s*$", out, re.M)}
    if len(evals) != 10 or sorted(cals) != [1, 8]:
        print(out)
        fail(f"the model of column {tag} printed {len(evals)} checks and {len(cals)} calibrations")
    return evals, cals


def spread(results, gain, which):
    """Across the columns, input-referred: the sigma at each check input, and the worst."""
    xs = sorted(x for g, x in next(iter(results.values()))[0] if g == gain)
    sig = {}
    for x in xs:
        vals = [res[0][(gain, x)][which] for res in results.values()]
        sig[x] = statistics.stdev(vals)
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
    fits = {f"s{s}": (s, fit_column(logs[f"fpn_column_s{s}"], xs, f"column seed {s}")) for s in SEEDS}
    t_spice = time.time() - t0

    for tag, (seed, fit) in fits.items():
        print(f"column {tag}: G8 {fit['G8']:.5f} VOS8 {fit['VOS8'] * 1e3:+.4f} mV "
              f"G1 {fit['G1']:.5f} VOS1 {fit['VOS1'] * 1e3:+.4f} mV")

    # calibrate and correct in the model
    results = run_model(run, fits, xs, vn8, vn1)
    after8, after1 = spread(results, 8, 1), spread(results, 1, 1)
    before8, before1 = spread(results, 8, 0), spread(results, 1, 0)
    for gain, before, after in ((8, before8, after8), (1, before1, after1)):
        for x in sorted(after):
            print(f"gain {gain} at {x * 1e3:6.1f} mV: sigma across columns "
                  f"{before[x] * 1e6:9.2f} uV before, {after[x] * 1e6:7.2f} uV after correction")

    def sig(key):
        return statistics.stdev(f[key] for _, f in fits.values())

    print("model_fpn: residual column FPN after the bank's correction, input-referred,")
    print(f"  sigma across {len(fits)} seeded columns, the worst check input; fpn_uvrms is gain 8;")
    print(f"  calibration from {FRAMES} frames at each of two known inputs a gain, each frame with")
    print("  the noise estimate's temporal noise (gain 1: derived from its terms, a bound)")
    print(f"fpn_uvrms = {max(after8.values()) * 1e6:.2f}")
    print(f"fpn_g1_uvrms = {max(after1.values()) * 1e6:.2f}")
    print(f"fpn_frames = {FRAMES}")
    print(f"fpn_columns = {len(fits)}")
    print(f"fpn_raw_g8_uvrms = {max(before8.values()) * 1e6:.2f}")
    print(f"fpn_raw_g1_uvrms = {max(before1.values()) * 1e6:.2f}")
    print(f"fpn_noise_g8_uvrms = {vn8 * 1e6:.2f}")
    print(f"fpn_noise_g1_uvrms = {vn1 * 1e6:.2f}")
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
