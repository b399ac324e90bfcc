"""cds_noise: gain-8 noise estimate from the .noise spectra."""
import math
import os
import re
import sys

F_WHITE = 500e3  # Hz, white level; flicker is the excess below it
DT = 3.5e-6      # s, reset to signal sample: counts 30 to 101, less P2's wait
# event weights by unit count: Cf/(Cf + C7), C7/(Cf + C7), 1, 1
W_P1 = 1.0 / 8.0
W_P2 = 7.0 / 8.0
W_G1 = 1.0
W_SH = 1.0
# a live event (R25): the OTA in unity feedback holds OUT_A and SUM at VCM
# (no mismatch here: microvolts); a dead one had OUT_A 0.4 to 0.6 V away
# and its tail at VDDA, where a live tail sits 1.4 V or more below it
LEVEL_TOL = 5e-3   # V, OUT_A and SUM from VCM
TAIL_DROP = 0.5    # V, least VDDA - TL
EVENTS = ("amp", "p1", "p2", "g1")


def spectrum(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2:
                rows.append((float(words[0]), float(words[1]) ** 2))
    if len(rows) < 10:
        raise SystemExit(f"Error: {path} holds no spectrum")
    return rows


def level_at(rows, freq):
    for (f0, s0), (f1, s1) in zip(rows, rows[1:]):
        if f0 <= freq <= f1:
            return s0 + (s1 - s0) * (freq - f0) / (f1 - f0)
    raise SystemExit(f"Error: the spectrum does not reach {freq} Hz")


def integrate(rows, weight):
    total = 0.0
    for (f0, s0), (f1, s1) in zip(rows, rows[1:]):
        total += 0.5 * (s0 * weight(f0, s0) + s1 * weight(f1, s1)) * (f1 - f0)
    return total


def split(rows):
    """White variance and the flicker excess as a list of (f, S_excess)."""
    white = level_at(rows, F_WHITE)
    white_rows = [(f, s if f >= F_WHITE else min(s, white)) for f, s in rows]
    excess = [(f, max(s - white, 0.0) if f < F_WHITE else 0.0) for f, s in rows]
    return integrate(white_rows, lambda f, s: 1.0), excess


def value(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise SystemExit(f"Error: run.log has {len(found)} lines of {name}, not 1")
    return float(found[0])


def check_states(log):
    """Refuse a run in which any event solved to a dead OTA."""
    vdda, vcm = value(log, "vdda_v"), value(log, "vcm_v")
    for ev in EVENTS:
        out_a, vsum, tail = (value(log, f"{ev}_{n}") for n in ("out_a", "sum", "tl"))
        if abs(out_a - vcm) > LEVEL_TOL or abs(vsum - vcm) > LEVEL_TOL or vdda - tail < TAIL_DROP:
            raise SystemExit(f"Error: the {ev} event is not live: OUT_A {out_a:.4f} V, SUM {vsum:.4f} V, "
                             f"tail {tail:.4f} V (VCM {vcm:.4f}, VDDA {vdda:.4f})")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    log = open(os.path.join(folder, "run.log")).read()
    # a DC solution that fell back to a transient is not a solved state
    if "Transient op started" in log:
        raise SystemExit("Error: an operating point fell back to a transient: its state is not solved")
    check_states(log)
    a_col, a_vcm = value(log, "acol"), value(log, "avcm")
    # far from 8, the amplify-phase operating point is wrong
    if not 7.0 < a_col < 9.0:
        raise SystemExit(f"Error: gain from the column {a_col:.4f} at 1 kHz: the amplify-phase operating point is wrong")
    refer_rst = (a_vcm - 1.0) / a_col  # (Cin + Cp) / Cin, printed for the record
    var_p1, _ = split(spectrum(os.path.join(folder, "noise_reset.txt")))
    var_p2, _ = split(spectrum(os.path.join(folder, "noise_p2.txt")))
    var_g1, _ = split(spectrum(os.path.join(folder, "noise_g1.txt")))
    var_sh, excess = split(spectrum(os.path.join(folder, "noise_amp.txt")))
    # flicker: the amplify excess, CDS weighted
    var_1f = integrate(excess, lambda f, s: 4.0 * math.sin(math.pi * f * DT) ** 2)
    # one term a sampling event, each with its own weight
    terms = {
        "p1": W_P1 * math.sqrt(var_p1),
        "p2": W_P2 * math.sqrt(var_p2),
        "g1": W_G1 * math.sqrt(var_g1),
        "sh": W_SH * math.sqrt(var_sh) / a_col,
        "flicker": math.sqrt(var_1f) / a_col,
    }
    total = math.sqrt(sum(e * e for e in terms.values()))
    print("cds_noise: an ESTIMATE from .noise, each sampling event with its own weight")
    print(f"gain_col = {a_col:.4f}")
    print(f"refer_rst = {refer_rst:.4f}")
    for name, term in terms.items():
        print(f"vn_{name}_uv = {term * 1e6:.2f}")
    print(f"vn_in_uvrms = {total * 1e6:.2f}")


if __name__ == "__main__":
    main()
