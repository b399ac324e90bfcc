# Column Monte Carlo at typical
import csv
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fpn  # noqa: E402

SAMPLES = tuple(range(1, 101))   # mismatch seeds, one a sample
THR_DECK = "benches/cmp_threshold.spice"
OUT = "build/mc"
FIELDS = ("sample", "seed", "g8", "vos8_mv", "g1", "vos1_mv", "thr_mv", "status")
FIGURES = ("g8", "vos8_mv", "g1", "vos1_mv", "thr_mv")


def thr_job(run, seed, leaves):
    header = os.path.join(run, f"header_s{seed}.spice")
    name = f"cmp_threshold_s{seed}"
    sp = fpn.compose(run, name, THR_DECK, header, os.environ["SIGNOFF_NETLIST"], leaves)
    return name, sp, run


def read_thr(text):
    """thr_mv, refused if the bench failed or its sample was redrawn."""
    if re.search(r"failed checks", text):
        raise fpn.BenchError("the threshold search failed its checks")
    found = {}
    for key in ("thr_mv", "redraw_uv"):
        m = re.search(rf"^{key}\s*=\s*(\S+)\s*$", text, re.M)
        if not m:
            raise fpn.BenchError(f"cmp_threshold printed no {key}")
        found[key] = float(m.group(1))
    if abs(found["redraw_uv"]) > 1.0:
        raise fpn.BenchError(f"the comparator was redrawn during the search ({found['redraw_uv']} uV)")
    return found["thr_mv"]


def main():
    run = fpn.env("SIGNOFF_DIR")
    fpn.env("SPICE_USERINIT_DIR")
    fpn.env("SIGNOFF_HEADER")
    if os.environ.get("SIGNOFF_CORNER") != "typical":
        fpn.fail("the Monte Carlo runs at typical only")
    leaves = fpn.leaf_cells(fpn.env("SIGNOFF_NETLIST"))
    xs = fpn.deck_inputs()

    # every sample's column and comparator, then sample 1's column again
    jobs = []
    for seed in SAMPLES:
        jobs.append(fpn.column_job(run, seed, leaves))
        jobs.append(thr_job(run, seed, leaves))
    name, sp, folder = fpn.column_job(run, SAMPLES[0], leaves)
    repeat = fpn.compose(run, name + "_again", fpn.COLUMN_DECK,
                         os.path.join(run, f"header_s{SAMPLES[0]}.spice"),
                         os.environ["SIGNOFF_NETLIST"], leaves)
    jobs.append((name + "_again", repeat, run))
    logs = fpn.run_jobs(jobs, strict=False)

    rows, failed = [], 0
    for i, seed in enumerate(SAMPLES, 1):
        row = {"sample": i, "seed": seed, "status": "ok"}
        try:
            col = logs[f"fpn_column_s{seed}"]
            thr = logs[f"cmp_threshold_s{seed}"]
            if col is None or thr is None:
                raise fpn.BenchError("a simulation failed")
            fit = fpn.fit_column(col, xs, f"sample {i}")
            row.update(g8=f"{fit['G8']:.6f}", vos8_mv=f"{fit['VOS8'] * 1e3:.4f}",
                       g1=f"{fit['G1']:.6f}", vos1_mv=f"{fit['VOS1'] * 1e3:.4f}",
                       thr_mv=f"{read_thr(thr):.4f}")
        except fpn.BenchError as err:
            failed += 1
            row["status"] = f"failed: {err}"
            print(f"sample {i} (seed {seed}) failed: {err}")
        rows.append(row)

    # the same seed gives the same column
    first, again = logs[f"fpn_column_s{SAMPLES[0]}"], logs[name + "_again"]
    same = None
    if first is not None and again is not None:
        rows_of = [re.findall(r"^fpn_row .*$", t, re.M) for t in (first, again)]
        same = rows_of[0] == rows_of[1] and len(rows_of[0]) == len(fpn.ROWS)

    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "mc.csv"), "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)

    good = [r for r in rows if r["status"] == "ok"]
    lines = [f"Column Monte Carlo at typical: {len(good)} of {len(rows)} samples "
             f"(mismatch seeds {SAMPLES[0]} to {SAMPLES[-1]}), {failed} failed",
             "gain and offset from two inputs a gain (benches/fpn_column.spice), "
             "threshold from benches/cmp_threshold.spice",
             f"seed {SAMPLES[0]} run twice: " + {True: "identical", False: "DIFFERENT", None: "not compared"}[same],
             f"{'figure':10} {'mean':>12} {'sigma':>12} {'min':>12} {'max':>12}"]
    summary = {}
    if len(good) >= 2:
        for key in FIGURES:
            vals = [float(r[key]) for r in good]
            summary[key] = (statistics.mean(vals), statistics.stdev(vals), min(vals), max(vals))
            lines.append(f"{key:10} " + " ".join(f"{v:12.5f}" for v in summary[key]))
    with open(os.path.join(OUT, "summary.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))

    if failed or same is not True or len(good) < 2:
        fpn.fail(f"{failed} samples failed, repeat {same}: no figure (build/mc holds the record)")
    print(f"mc_samples = {len(good)}")
    for key, (mean, sigma, lo, hi) in summary.items():
        print(f"mc_{key}_mean = {mean:.5f}")
        print(f"mc_{key}_sigma = {sigma:.5f}")


if __name__ == "__main__":
    try:
        main()
    except fpn.BenchError as err:
        fpn.fail(str(err))
