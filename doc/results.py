"""Datasheet results tables."""
import csv
import os
import re
import sys

CORNERS = ["typical", "slow_cold", "fast_hot", "low_bias", "high_vdsat"]
START = "<!-- results: made by doc/results.py; do not edit by hand -->"
END = "<!-- end of results -->"

# row, words, limit, unit, digits
ROWS = [
    ("threshold", "Gain-decision threshold, mean +/- 3 sigma (30 samples)", "80 to 120", "mV", 1),
    ("settle_g8", "Gain-8 settling to 0.8 mV of a 0.8 V step", "<= 2", "us", 3),
    ("offset_g8", "Gain-8 output offset, sigma (30 samples)", "<= 4", "mV", 2),
    ("noise_g8", "Input-referred noise at gain 8, 85 C (estimate)", "<= 150", "uV", 1),
    ("wake", "Wake-up to a settled first sample", "<= 10", "us", 2),
    ("i_active", "Active current, VDDA", "<= 80", "uA", 1),
    ("i_pd", "Power-down current, VDDA", "<= 200", "nA", 2),
    ("ota_pm", "OTA phase margin, least loop state", ">= 60", "deg", 1),
    ("bias_start", "Bias start-up", "starts", "us", 2),
    ("job_g8", "Whole column, gain at 50 mV", "7.6 to 8.4", "V/V", 4),
    ("job_g1", "Whole column, gain at 500 mV", "0.95 to 1.05", "V/V", 4),
    ("job_bits", "Whole column, gain-bit errors", "0", "", 0),
    ("model_g8", "Model against transistors at 50 mV", "<= 2", "mV", 2),
    ("inl_g8", "Gain-8 INL, 0 to 0.8 V (stretch)", "<= 0.5", "mV", 3),
    ("fpn", "Residual column FPN after correction (stretch)", "<= 50", "uV", 1),
    ("job_err", "Worst row error, input-referred (project)", "<= 5", "mV", 2),
    ("ipd_drift", "Power-down current drift (project)", "<= 20", "%", 1),
    ("noise_27c", "Input-referred noise at gain 8, 27 C (project, estimate)", "<= 150", "uV", 1),
    ("model_dark", "Model against transistors, dark row (project)", "<= 1", "mV", 3),
    ("model_gain1_err", "Model against transistors, gain-1 rows (project)", "<= 1", "mV", 3),
    ("model_bits", "Model against transistors, gain bits (project)", "0", "", 0),
    ("model_settle", "Model against transistors, OUT_A while settling (project)", "<= 20", "mV", 2),
    ("cal_gain8", "Gain 8 through VTST against through the pixel (project)", "+/- 0.05", "%", 4),
    ("cal_gain1", "Gain 1 through VTST against through the pixel (project)", "+/- 0.05", "%", 4),
    ("cal_offset8", "Gain-8 offset through VTST against through the pixel (project)", "+/- 50", "uV", 1),
    ("cal_offset1", "Gain-1 offset through VTST against through the pixel (project)", "+/- 50", "uV", 1),
    ("cal_flags", "Wrong GAIN or OVR flags, fifteen rows (project)", "0", "", 0),
    ("cal_recovery", "Row after a clipped gain-8 row against a dark row (project)", "+/- 100", "uV", 2),
    ("cal_recovery_step", "Clipped row's held output above the recovery row's (project)", ">= 1.8", "V", 2),
]


def values(spec):
    path = os.path.join(spec, "values.csv")
    if not os.path.exists(path):
        raise SystemExit(f"Error: {path} is missing")
    out = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            corner = r["where"].split(",")[0].split(" ")[0]
            out.setdefault((r["row"], corner), []).append(float(r["value"]))
    return out


# rows whose figure a failed corner kept out of values.csv: read the log
FROM_LOG = {"ota_pm": ("ota_loop", "pm_deg")}
SPEC = {}


def cell(vals, row, corner, digits):
    v = vals.get((row, corner))
    if not v and row in FROM_LOG and id(vals) in SPEC:
        bench, name = FROM_LOG[row]
        path = os.path.join(SPEC[id(vals)], bench, corner, "run.log")
        m = re.findall(rf"^{name} = (\S+)", open(path).read(), re.M) if os.path.exists(path) else []
        return f"{float(m[-1]):.{digits}f}" if m else "timed out"
    if not v:
        return ""
    if len(v) == 2 and row == "threshold":
        return f"{min(v):.{digits}f} to {max(v):.{digits}f}"
    return f"{max(v, key=abs):.{digits}f}"


def command_log(spec, bench, corner):
    path = os.path.join(spec, bench, corner, "command.log")
    return open(path).read() if os.path.exists(path) else ""


def model_rows(spec, corner):
    text = command_log(spec, "model_check", corner)
    m = re.search(r"^row 1: drop (\S+) mV, transistors (\S+) V, model (\S+) V", text, re.M)
    fit = dict(re.findall(r"^(fit_\w+) = (\S+)", text, re.M))
    return (m.groups() if m else None), fit


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: doc/results.py CI_SPEC CI_RUN SCHEMATIC_SPEC SCHEMATIC_RUN")
    ci, ci_run, sch, sch_run = sys.argv[1:]
    v, s = values(ci), values(sch)
    SPEC[id(v)] = ci
    lines = [START, "", f"Every row at every corner: {ci_run}. The OTA and the capacitor array",
             "are simulated from their extracted layouts; the other blocks from their schematics.",
             "", "| Row | Limit | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for row, words, limit, unit, digits in ROWS:
        cells = [cell(v, row, c, digits) for c in CORNERS]
        if any(cells):
            lines.append(f"| {words} | {limit} | {unit} | " + " | ".join(cells) + " |")
    lines += ["", f"Schematic against extracted against model, corner by corner. Schematic: {sch_run}.",
              f"Extracted and model: {ci_run}. Model figures are the real-number model's, with",
              "the parameters that model_check fitted at that corner.", ""]
    for corner in CORNERS:
        ref, fit = model_rows(ci, corner)
        sref, _ = model_rows(sch, corner)
        tau8 = float(fit["fit_tau8_ns"]) if fit else None
        lines += [f"**{corner}**", "", "| Figure | Schematic | Extracted | Model |", "|---|---|---|---|"]
        lines.append(f"| Gain-8 settling, us | {cell(s, 'settle_g8', corner, 3)} | {cell(v, 'settle_g8', corner, 3)} | "
                     + (f"{tau8 * 6.908e-3:.3f} (7 tau)" if tau8 else "") + " |")
        lines.append(f"| OTA phase margin, deg | {cell(s, 'ota_pm', corner, 1)} | {cell(v, 'ota_pm', corner, 1)} | |")
        lines.append(f"| Noise at gain 8, 85 C, uV | {cell(s, 'noise_g8', corner, 1)} | {cell(v, 'noise_g8', corner, 1)} | |")
        lines.append("| OUT at a 50 mV row, V | " + (f"{float(sref[1]):.5f}" if sref else "") + " | "
                     + (f"{float(ref[1]):.5f}" if ref else "") + " | " + (f"{float(ref[2]):.5f}" if ref else "") + " |")
        lines.append(f"| Gain 8, V/V | | {cell(v, 'job_g8', corner, 4)} | " + (f"{float(fit['fit_g8']):.4f}" if fit else "") + " |")
        lines.append(f"| Gain 1, V/V | | {cell(v, 'job_g1', corner, 4)} | " + (f"{float(fit['fit_g1']):.4f}" if fit else "") + " |")
        lines.append("| Threshold, mV | | | " + (f"{float(fit['fit_thr_mv']):.2f}" if fit else "") + " |")
        lines.append("")
    lines.append(END)
    path = "doc/datasheet.md"
    text = open(path).read()
    if START not in text or END not in text:
        raise SystemExit(f"Error: {path} has no results markers")
    a, b = text.index(START), text.index(END) + len(END)
    open(path, "w").write(text[:a] + "\n".join(lines) + text[b:])
    print(f"{path}: results rewritten")


main()
