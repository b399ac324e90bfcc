"""Datasheet plots."""
import csv
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot", "low_bias", "high_vdsat"]
VCM = 0.9
SIZE = (6.4, 3.6)
DPI = 100


def log(spec, bench, where):
    folder = os.path.join(spec, bench, where)
    text = ""
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            text += open(path).read()
    if not text:
        raise SystemExit(f"Error: no log of {bench} at {where} in {spec}")
    return text


def figure(text, name):
    m = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not m:
        raise SystemExit(f"Error: no {name}")
    return float(m[-1])


def save(fig, name):
    fig.tight_layout()
    fig.savefig(f"doc/{name}.png", dpi=DPI)
    plt.close(fig)
    print(f"doc/{name}.png")


def transfer(spec):
    # transistor rows of column_job, model lines of model_check, both typical
    rows = re.findall(r"^row \d+: drop (\S+) mV, out (\S+) V, gain8 bit ([0-9.]+)",
                      log(spec, "column_job", "typical"), re.M)
    mc = log(spec, "model_check", "typical")
    fit = {k: figure(mc, f"fit_{k}") for k in ("g8", "g1", "vos8_mv", "vos1_mv", "thr_mv")}
    fig, (a8, a1) = plt.subplots(1, 2, figsize=SIZE)
    for ax, g8, top in ((a8, True, 0.14), (a1, False, 1.1)):
        g = fit["g8"] if g8 else fit["g1"]
        vos = (fit["vos8_mv"] if g8 else fit["vos1_mv"]) * 1e-3
        xs = [top * i / 50 for i in range(51)]
        ax.plot([x * 1e3 for x in xs], [VCM + vos + g * x for x in xs], "-", color="tab:blue",
                label=f"model, G = {g:.4f}")
        pts = [(float(d), float(o)) for d, o, b in rows if (float(b) > 0.5) == g8 and float(d) < top * 1e3]
        ax.plot([d for d, _ in pts], [o for _, o in pts], "o", color="tab:red", label="transistors")
        ax.set_xlabel("column drop VR - VS (mV)")
        ax.set_title("gain 8" if g8 else "gain 1")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    a8.set_ylabel("held OUT (V)")
    a8.axvline(fit["thr_mv"], color="grey", ls=":")
    save(fig, "transfer")


def settling(spec):
    fig, ax = plt.subplots(figsize=SIZE)
    t0 = 3e-6 + 61 * 50e-9
    for corner, style in (("typical", "-"), ("slow_cold", "--")):
        for start in ("0.8", "2.1"):
            path = os.path.join(spec, "cds_settle", corner, f"settle_{start}")
            if not os.path.exists(path):
                raise SystemExit(f"Error: {path} is missing")
            data = [tuple(map(float, line.split()[:2])) for line in open(path) if line.strip()]
            fin = data[-1][1]
            ts = [(t - t0) * 1e6 for t, v in data if t >= t0]
            es = [max(abs(v - fin) * 1e3, 1e-4) for t, v in data if t >= t0]
            ax.semilogy(ts, es, style, label=f"{corner}, hold cap from {start} V")
    ax.axhline(0.8, color="grey", ls=":", label="0.8 mV")
    ax.axvline(2.0, color="k", ls=":")
    ax.set_xlim(0, 2.2)
    ax.set_ylim(1e-3, 2e3)
    ax.set_xlabel("time after P2 closes (us)")
    ax.set_ylabel("|OUT - final| (mV)")
    ax.set_title("gain-8 settling, 0.8 V step, extracted core")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    save(fig, "settling")


def noise(spec):
    names = ["p1", "p2", "g1", "sh", "flicker"]
    fig, ax = plt.subplots(figsize=SIZE)
    width = 0.15
    for i, corner in enumerate(CORNERS):
        text = log(spec, "cds_noise", corner + "_temp_85")
        terms = re.findall(r"^vn_(\w+)_uv = (\S+)", text, re.M)
        got = dict(terms)
        vals = [float(got.get(n, "nan")) for n in names]
        total = figure(text, "vn_in_uvrms")
        ax.bar([j + (i - 2) * width for j in range(len(names))], vals, width,
               label=f"{corner} ({total:.0f} uV)")
    ax.set_xticks(range(len(names)))
    ax.set_xticklabels(names)
    ax.set_ylabel("input-referred (uVrms)")
    ax.set_title("gain-8 noise by sampling event at 85 C (an estimate from .noise)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, axis="y")
    save(fig, "noise")


def samples(spec, bench, name):
    out = []
    for path in sorted(glob.glob(os.path.join(spec, bench, "*_sample_*"))):
        corner = os.path.basename(path).split("_sample_")[0]
        out.append((corner, figure(log(spec, bench, os.path.basename(path)), name)))
    if not out:
        raise SystemExit(f"Error: no samples of {bench}")
    return out


def threshold(spec, mc):
    fig, ax = plt.subplots(figsize=SIZE)
    vals = samples(spec, "cmp_threshold", "thr_mv")
    for corner in CORNERS:
        xs = [v for c, v in vals if c == corner]
        if xs:
            ax.hist(xs, bins=15, histtype="step", label=f"{corner}, {len(xs)} samples")
    if mc:
        xs = [float(r["thr_mv"]) for r in mc]
        ax.hist(xs, bins=20, alpha=0.3, color="grey", label=f"make mc, typical, {len(xs)} samples")
    ax.axvline(80, color="k", ls=":")
    ax.axvline(120, color="k", ls=":")
    ax.set_xlabel("gain-decision threshold at the column (mV)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    save(fig, "threshold")


def spread(spec, mc):
    fig, (ao, ag) = plt.subplots(1, 2, figsize=SIZE)
    vals = [v for _, v in samples(spec, "cds_offset", "vos_mv")]
    ao.hist(vals, bins=12, histtype="step", label=f"cds_offset, {len(vals)}")
    if mc:
        xs = [float(r["vos8_mv"]) for r in mc]
        ao.hist(xs, bins=20, alpha=0.3, color="grey", label=f"make mc, {len(xs)}")
        gs = [(float(r["g8"]) / 8 - 1) * 100 for r in mc]
        g1 = [(float(r["g1"]) - 1) * 100 for r in mc]
        ag.hist(gs, bins=20, histtype="step", label="gain 8")
        ag.hist(g1, bins=20, histtype="step", label="gain 1")
        ag.legend(fontsize=7)
    ao.set_xlabel("gain-8 output offset (mV)")
    ao.set_ylabel("samples")
    ao.legend(fontsize=7)
    ag.set_xlabel("gain error (%)")
    for ax in (ao, ag):
        ax.grid(alpha=0.3)
    ao.set_title("typical")
    ag.set_title("typical, make mc")
    save(fig, "spread")


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: doc/plots.py SPEC_FOLDER [MC_CSV]")
    spec = sys.argv[1]
    mc = None
    if len(sys.argv) > 2:
        with open(sys.argv[2]) as f:
            mc = [r for r in csv.DictReader(f) if r["status"] == "ok"]
    transfer(spec)
    settling(spec)
    noise(spec)
    threshold(spec, mc)
    spread(spec, mc)


main()
